sawreg preamplifier: DC gain and pair headroom with the latch precharged

.param vref=0.9
.csparam vdd={vdd}

.include ../spice/sawreg_cmp.sp

VSUPPLY VIN 0 {vdd}
VCLK CLK 0 0
VREFSRC VREF 0 {vref}
VRST RST_N 0 {vdd}

* VOUT a small step either side of VREF, so the gain is the slope through the trip region
.param side=0.5m
VSENSE VOUT 0 {vref + side}

XDUT CLK VREF VOUT RST_N UP CKR PEN VIN 0 sawreg_cmp
XWUP UP 0 cparasitic c=10f
XWCKR CKR 0 cparasitic c=10f
XWPEN PEN 0 cparasitic c=20f

.control
op
let pair_vds_mv = 1e3 * (v(xdut.amp_vref) - v(xdut.amp_tail))
let other_vds = 1e3 * (v(xdut.amp_vout) - v(xdut.amp_tail))
if other_vds < pair_vds_mv
  let pair_vds_mv = other_vds
end
alterparam side = -0.5m
reset
op
let gain_dc = ((op1.v(xdut.amp_vout) - op1.v(xdut.amp_vref)) - (v(xdut.amp_vout) - v(xdut.amp_vref))) / 1m
let pair_vds_mv = op1.pair_vds_mv
print gain_dc pair_vds_mv
.endc

.end

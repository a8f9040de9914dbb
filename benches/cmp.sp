sawreg comparator bench

.param vref=0.9
.param vos=0
.param ramp=1
.param step=0
.csparam vdd={vdd}
.csparam vref_set={vref}

.include ../spice/sawreg_cmp.sp
.include ../spice/sawreg_unit.sp

* supplies, the pair on its own so that VSUPPLY carries the block alone
VSUPPLY VIN 0 {vdd}
VUNITS vin_units 0 {vdd}

* clock, rising 50 % points at 1.025 ns + k * 2 ns
VCLK clk_source 0 PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
RCLK clk_source CLK 50

* reference and reset
VREFSRC vref_source 0 {vref}
RREF vref_source VREF 1k
VRST rst_source 0 {vdd}
RRST rst_source RST_N 1k

* sensed output
* The first run ramps VOUT by 0.2 mV a cycle, up from 20 ns and down from 240 ns. The second
* run steps it 2 mV either side of the trip point, below in odd cycles and above in even ones,
* each step 0.1 ns after the falling clock edge.
VRAMP vout_ramp 0 PWL(0 {vref+vos-ramp*10m} 20n {vref+vos-ramp*10m} 220n {vref+vos+ramp*10m} 240n {vref+vos+ramp*10m} 440n {vref+vos-ramp*10m})
VSTEP vout_source vout_ramp PULSE({step} {-step} 2.1n 50p 50p 1.95n 4n)
RVOUT vout_source VOUT 1
XCOUT VOUT 0 cap_cmim w=365u l=365u

XDUT CLK VREF VOUT RST_N UP CKR PEN VIN 0 sawreg_cmp

* loads: the proportional pair and the register's D and clock pins
XPAIR0 PEN vin_units unit_out 0 sawreg_unit
XPAIR1 PEN vin_units unit_out 0 sawreg_unit
VUNITOUT unit_out 0 {vref}
XCUP UP 0 cparasitic c=2f
XCCKR CKR 0 cparasitic c=3f

.control
let half = vdd / 2
set wr_singlescale
set wr_vecnames

* ramp run for the offset and kickback
save v(VIN) v(CLK) v(UP) v(VREF) v(vref_source) v(vout_ramp)
tran 50p 440n
wrdata cmp.dat v(VIN) v(CLK) v(UP) v(VREF) v(vref_source) v(vout_ramp)

* trip point of the ramp run
* The step run must straddle the trip point, so the deck finds that point itself, by the rule
* behind offset_mv. Its meas lines go to /dev/null to keep them out of the figures.
let t_up = -1
let t_down = -1
meas tran t_up when v(UP)=$&half fall=1 td=20n > /dev/null
meas tran t_down when v(UP)=$&half rise=1 td=240n > /dev/null
let found = 0
if t_up > 20n
  if t_down > 240n
    let found = 1
  end
end

* step run at 2 mV overdrive
* It runs to 41 ns so that the supply current is averaged over whole cycles up to 40.025 ns.
if found
  let edge_up = floor((t_up - 1.025n) / 2n) * 2n + 1.025n
  let edge_down = floor((t_down - 1.025n) / 2n) * 2n + 1.025n
  let trip_up = vref_set - 10m + 20m * (edge_up - 20n) / 200n
  let trip_down = vref_set + 10m - 20m * (edge_down - 240n) / 200n
  let centre = (trip_up + trip_down) / 2 - vref_set
  alterparam vos = $&centre
  alterparam ramp = 0
  alterparam step = 2m
  reset
  save v(VIN) v(CLK) v(UP) v(CKR) v(xpair0.gate) i(VSUPPLY)
  tran 50p 41n
  wrdata cmp_step.dat v(VIN) v(CLK) v(UP) v(CKR) v(xpair0.gate) i(VSUPPLY)
end
.endc

.end

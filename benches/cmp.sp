sawreg comparator offset bench

.param vref=0.9
.param trial_a=-30m
.param trial_b=30m
.csparam vdd={vdd}

.include ../spice/sawreg_cmp.sp
.include ../spice/sawreg_unit.sp
.include ../spice/sawreg_cout.sp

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
* Each run sets VOUT 0.1 ns after every falling clock edge. The edges at 1, 5 and 9 ns see
* VREF + 30 mV or - 30 mV, which sets the previous decision, and the edges at 7 and 11 ns see the
* trials: trial A after a low UP, trial B after a high one. The 0.1 Ohm source settles the 200 pF
* stage in 20 ps.
VOUTSRC vout_source 0 PWL(0 {vref+30m} 2.1n {vref+30m} 2.15n {vref-30m} 4.1n {vref-30m}
+ 4.15n {vref+30m} 6.1n {vref+30m} 6.15n {vref+trial_a} 8.1n {vref+trial_a} 8.15n {vref-30m}
+ 10.1n {vref-30m} 10.15n {vref+trial_b})
RVOUT vout_source VOUT 0.1
XCOUT VOUT 0 sawreg_cout

XDUT CLK VREF VOUT RST_N UP CKR PEN VIN 0 sawreg_cmp

* loads of sawreg_top: wires, the register's UP pin (the select buffer, sg13g2_buf_8 A), its clock root
* (sg13g2_buf_8 A), and the proportional pair
XWUP UP 0 cparasitic c=10f
XCUP UP 0 cparasitic c=8f
XWCKR CKR 0 cparasitic c=10f
XCCKR CKR 0 cparasitic c=8f
XWPEN PEN 0 cparasitic c=20f
XPAIR0 PEN vin_units unit_out 0 sawreg_unit
XPAIR1 PEN vin_units unit_out 0 sawreg_unit
VUNITOUT unit_out 0 {vref}

.control
let half = vdd / 2
set wr_singlescale
set wr_vecnames

* bisection of both trip points
* The first run puts trial A below and trial B above the search range's ends, the second the
* other way round, so the ends are tried for both. Every later run halves both brackets, which
* leaves 0.12 mV after nine halvings. UP is read 1.8 ns after each trial's clock edge, and
* measure.py judges every run from the waveforms and fails when an end does not bracket.
set low_a = -30m
set high_a = 30m
set low_b = -30m
set high_b = 30m
let run = 0
while run < 11
  if run = 1
    alterparam trial_a = 30m
    alterparam trial_b = -30m
    reset
  end
  if run > 1
    let next_a = ($low_a + $high_a) / 2
    let next_b = ($low_b + $high_b) / 2
    set next_a = "$&next_a"
    set next_b = "$&next_b"
    alterparam trial_a = $next_a
    alterparam trial_b = $next_b
    reset
  end
  * Some mismatch samples stop with a time step too small at reltol 1e-3. The tighter option is
  * set before every transient, because set once above the loop it did not hold past a reset.
  option reltol=1e-4
  save v(VIN) v(CLK) v(UP) v(VOUT) v(VREF) v(vref_source)
  tran 50p 12.9n
  wrdata cmp.dat v(VIN) v(CLK) v(UP) v(VOUT) v(VREF) v(vref_source)
  set appendwrite
  meas tran up_a find v(UP) at=8.825n > /dev/null
  meas tran up_b find v(UP) at=12.825n > /dev/null
  if run > 1
    if up_a > half
      set low_a = $next_a
    else
      set high_a = $next_a
    end
    if up_b > half
      set low_b = $next_b
    else
      set high_b = $next_b
    end
  end
  let run = run + 1
end
.endc

.end

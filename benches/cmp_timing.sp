sawreg comparator timing bench

.param vref=0.9
.param trial_a=-30m
.param trial_b=30m
.param mode=0
.param centre=0
.param overdrive=0
.csparam vdd={vdd}

.include ../spice/sawreg_cmp.sp
.include ../spice/sawreg_unit.sp
.include ../spice/sawreg_cout.sp

* supplies, the pair on its own so that VSUPPLY carries the block alone
VSUPPLY VIN 0 {vdd}
VUNITS vin_units 0 {vdd}

* clock, rising 50 % points at 1.025 ns + k * 2 ns, duty 45 to 55 %
.param duty=0.5
VCLK clk_source 0 PULSE(0 {vdd} 1n 50p 50p {duty * 2n - 50p} 2n)
RCLK clk_source CLK 50

* reference and reset
VREFSRC vref_source 0 {vref}
RREF vref_source VREF 1k
VRST rst_source 0 {vdd}
RRST rst_source RST_N 1k

* sensed output
* The search runs (mode 0) drive VOUT as the offset bench does. The step runs (mode 1) put it
* overdrive either side of the trip point that the search found, below it for the edges at
* 3.025 + 4k ns and above it for the others, each change 0.1 ns after the falling clock edge.
VSEARCH vout_search 0 PWL(0 {vref+30m} 2.1n {vref+30m} 2.15n {vref-30m} 4.1n {vref-30m}
+ 4.15n {vref+30m} 6.1n {vref+30m} 6.15n {vref+trial_a} 8.1n {vref+trial_a} 8.15n {vref-30m}
+ 10.1n {vref-30m} 10.15n {vref+trial_b})
VSTEP vout_step 0 PULSE({vref+centre+overdrive} {vref+centre-overdrive} 2.1n 50p 50p 1.95n 4n)
BVOUT vout_source 0 V = {mode} > 0.5 ? v(vout_step) : v(vout_search)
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

* trip point
* The same bisection as the offset bench. The step runs follow only when both ends of the
* search range bracket both trip points, so a trip point outside it leaves no tables and fails.
set low_a = -30m
set high_a = 30m
set low_b = -30m
set high_b = 30m
set bracketed = 1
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
  save v(UP)
  tran 50p 12.9n
  meas tran up_a find v(UP) at=8.825n > /dev/null
  meas tran up_b find v(UP) at=12.825n > /dev/null
  if run = 0
    if up_a < half
      set bracketed = 0
    end
    if up_b > half
      set bracketed = 0
    end
  end
  if run = 1
    if up_a > half
      set bracketed = 0
    end
    if up_b < half
      set bracketed = 0
    end
  end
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

if $bracketed = 1
  set wr_singlescale
  set wr_vecnames
  let trip = (($low_a + $high_a) / 2 + ($low_b + $high_b) / 2) / 2
  set trip = "$&trip"
  alterparam mode = 1
  alterparam centre = $trip

* step run at 2 mV overdrive
* It runs to 41 ns so that the supply current is averaged over whole cycles up to 40.025 ns.
  alterparam overdrive = 2m
  reset
  save v(VIN) v(CLK) v(UP) v(CKR) v(xpair0.gate) i(VSUPPLY)
  tran 50p 41n
  wrdata cmp_step.dat v(VIN) v(CLK) v(UP) v(CKR) v(xpair0.gate) i(VSUPPLY)

* flip run at 0.5 mV overdrive
  alterparam overdrive = 0.5m
  reset
  save v(VIN) v(CLK) v(UP)
  tran 50p 13n
  wrdata cmp_flip.dat v(VIN) v(CLK) v(UP)
end
.endc

.end

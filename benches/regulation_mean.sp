* sawreg mean output: error at 0.1 and 1.5 mA alone, for the mismatch samples

.param vref=0.9
.include harness.sp

VREFS vref_source 0 {vref}

* reset and precharge as in the regulation deck, so the 0.1 mA window sees the same start
VRST rst_source 0 pwl(0 0 5n 0 5.05n {vdd})
.ic v(vout)={vref + 0.01}

* 0.1 mA to 240 ns as in the regulation deck, then a single ramp to 1.5 mA, whose error is judged
* over the last 100 ns. The ramp of 250 ns keeps the regulation deck's 5.6 uA/ns, which the
* register follows at ss_hot and VREF 0.95 V (a 52 uA unit every 8 ns) with under 2 mV of
* droop. The bench shortens the ramp where the weakest unit is stronger.
VPROFILE load_ma 0 pwl(0 0.1 240n 0.1 490n 1.5)

.control
save v(vout) v(vref_source) v(load_ma)
tran 50p 610n
set wr_singlescale
set wr_vecnames
wrdata regulation.dat v(vout) v(vref_source) v(load_ma)
.endc

.end

* sawreg regulation: error at 0.1 and 1.5 mA, ripple at 1 mA, supply current at 0.1 mA

.param vref=0.9
.include harness.sp

VREFS vref_source 0 {vref}

* RST_N rises between two CKR edges, 0.6 ns or more from either at every corner (CKR 1.23 to
* 1.56 ns after CLK, and 0.313 ns later in the register's bridge)
VRST rst_source 0 pwl(0 0 5n 0 5.05n {vdd})

* 0.1 mA to 240 ns, 1 mA from 400 to 600 ns, 1.5 mA from 690 ns. The error at 1.5 mA is judged
* over the last 100 ns, the rest over the last 200 ns of their plateaus.
* The ramps (5.6 uA/ns) are no faster than the register follows at ss_hot and VREF 0.95 V (a
* 52 uA unit every 8 ns), because a faster one leaves a deficit that the loop overshoots and
* takes 60 ns or more to settle.
* VOUT starts 10 mV above VREF, so the load brings it down to the trip point whatever the
* offset. Precharged to VREF, a sample with +8.6 mV of offset overshot and read 1.15 mV high.
VPROFILE load_ma 0 pwl(0 0.1 240n 0.1 400n 1 600n 1 690n 1.5)

.ic v(vout)={vref + 0.01}

.control
save v(vout) v(vref_source) v(load_ma) i(vload) i(vsupply)
tran 50p 790n
set wr_singlescale
set wr_vecnames
wrdata regulation.dat v(vout) v(vref_source) v(load_ma) i(vload) i(vsupply)
.endc

.end

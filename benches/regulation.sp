* sawreg regulation: error at 0.1 and 1.5 mA, ripple at 1 mA, supply current at 0.1 mA

.param vref=0.9
.include harness.sp

VREFS vref_source 0 {vref}
VRST rst_source 0 pwl(0 0 11n 0 11.05n {vdd})

* 0.1 mA to 260 ns, 1 mA from 330 to 630 ns, 1.5 mA from 670 ns, each judged over its last 200 ns
VPROFILE load_ma 0 pwl(0 0.1 260n 0.1 330n 1 630n 1 670n 1.5)

.ic v(vout)={vref}

.control
save v(vout) v(vref_source) v(load_ma) i(vload) i(vsupply)
tran 50p 970n
set wr_singlescale
set wr_vecnames
wrdata regulation.dat v(vout) v(vref_source) v(load_ma) i(vload) i(vsupply)
.endc

.end

* sawreg load step: 0.2 to 0.8 mA with 1 ns edges, midpoint 0.25 ns after a clock edge

.param vref=0.9
.include harness.sp

VREFS vref_source 0 {vref}
VRST rst_source 0 pwl(0 0 11n 0 11.05n {vdd})

* clock edge at 400.525 ns, step midpoint at 400.775 ns
VPROFILE load_ma 0 pwl(0 0.2 400.275n 0.2 401.275n 0.8)

.ic v(vout)={vref}

.control
save v(vout) v(vref_source) v(load_ma) v(vin_source) v(clk) v(xdut.ckr) v(xdut.pen) v(xdut.phase0) v(xdut.phase1)
+ v(xdut.dir) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.en5) v(xdut.en6)
+ v(xdut.en7) v(xdut.en8) v(xdut.en9) v(xdut.en10) v(xdut.en11) v(xdut.en12) v(xdut.en13)
+ v(xdut.en14) v(xdut.en15) v(xdut.en16) v(xdut.en17) v(xdut.en18) v(xdut.en19) v(xdut.en20)
+ v(xdut.en21) v(xdut.en22) v(xdut.en23) v(xdut.en24) v(xdut.en25) v(xdut.en26) v(xdut.en27)
+ v(xdut.en28) v(xdut.en29) v(xdut.en30) v(xdut.en31)
tran 50p 700n
set wr_singlescale
set wr_vecnames
wrdata step.dat v(vout) v(vref_source) v(load_ma) v(vin_source) v(clk) v(xdut.ckr) v(xdut.pen) v(xdut.phase0)
+ v(xdut.phase1) v(xdut.dir) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.en5)
+ v(xdut.en6) v(xdut.en7) v(xdut.en8) v(xdut.en9) v(xdut.en10) v(xdut.en11) v(xdut.en12)
+ v(xdut.en13) v(xdut.en14) v(xdut.en15) v(xdut.en16) v(xdut.en17) v(xdut.en18) v(xdut.en19)
+ v(xdut.en20) v(xdut.en21) v(xdut.en22) v(xdut.en23) v(xdut.en24) v(xdut.en25) v(xdut.en26)
+ v(xdut.en27) v(xdut.en28) v(xdut.en29) v(xdut.en30) v(xdut.en31)
.endc

.end

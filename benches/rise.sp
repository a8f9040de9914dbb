* sawreg rise time: reference from 0.90 to 0.95 V at 0.3 mA

.include harness.sp

VREFS vref_source 0 pwl(0 0.90 300n 0.90 301n 0.95)
VRST rst_source 0 pwl(0 0 11n 0 11.05n {vdd})
VPROFILE load_ma 0 0.3

.ic v(vout)=0.90

.control
save v(vout) v(vref_source)
tran 50p 450n
set wr_singlescale
set wr_vecnames
wrdata rise.dat v(vout) v(vref_source)
.endc

.end

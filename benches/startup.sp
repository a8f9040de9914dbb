* sawreg start-up from reset with VOUT at 0 V and 0.1 mA

.param vref=0.9
.include harness.sp

VREFS vref_source 0 {vref}
VRST rst_source 0 pwl(0 0 11n 0 11.05n {vdd})
VPROFILE load_ma 0 0.1

* The record ends 1.19 us after the release, so the bench is stricter than the start-up row's
* 2 us. An output still outside the band at the end gives no start-up time and fails the run.
.ic v(vout)=0

.control
save v(vout) v(vref_source) v(rst_source)
tran 50p 1.2u
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout) v(vref_source) v(rst_source)
.endc

.end

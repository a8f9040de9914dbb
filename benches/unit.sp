* sawreg unit bench: each power unit on alone, output held at vout

.include ../spice/sawreg_unit.sp
.include ../spice/sawreg_array.sp
.include ../spice/sawreg_cout.sp

.param vout=0.95

* supply and held output
VSUPPLY supply 0 {vdd}
RSUPPLY supply vin 0.5
VHOLD hold 0 {vout}
RHOLD hold vout 0.5

XARRAY en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ pen0 pen1 vin vout 0 sawreg_array
XCOUT vout 0 sawreg_cout

* enables
* Unit k is on from 2.2 ns + k * 5 ns for 4.3 ns. The 3 kOhm stands for a flip-flop's output.
VDRIVE0 drive0 0 pulse(0 {vdd} 2.2n 50p 50p 4.3n 1)
RDRIVE0 drive0 en0 3k
VDRIVE1 drive1 0 pulse(0 {vdd} 7.2n 50p 50p 4.3n 1)
RDRIVE1 drive1 en1 3k
VDRIVE2 drive2 0 pulse(0 {vdd} 12.2n 50p 50p 4.3n 1)
RDRIVE2 drive2 en2 3k
VDRIVE3 drive3 0 pulse(0 {vdd} 17.2n 50p 50p 4.3n 1)
RDRIVE3 drive3 en3 3k
VDRIVE4 drive4 0 pulse(0 {vdd} 22.2n 50p 50p 4.3n 1)
RDRIVE4 drive4 en4 3k
VDRIVE5 drive5 0 pulse(0 {vdd} 27.2n 50p 50p 4.3n 1)
RDRIVE5 drive5 en5 3k
VDRIVE6 drive6 0 pulse(0 {vdd} 32.2n 50p 50p 4.3n 1)
RDRIVE6 drive6 en6 3k
VDRIVE7 drive7 0 pulse(0 {vdd} 37.2n 50p 50p 4.3n 1)
RDRIVE7 drive7 en7 3k
VDRIVE8 drive8 0 pulse(0 {vdd} 42.2n 50p 50p 4.3n 1)
RDRIVE8 drive8 en8 3k
VDRIVE9 drive9 0 pulse(0 {vdd} 47.2n 50p 50p 4.3n 1)
RDRIVE9 drive9 en9 3k
VDRIVE10 drive10 0 pulse(0 {vdd} 52.2n 50p 50p 4.3n 1)
RDRIVE10 drive10 en10 3k
VDRIVE11 drive11 0 pulse(0 {vdd} 57.2n 50p 50p 4.3n 1)
RDRIVE11 drive11 en11 3k
VDRIVE12 drive12 0 pulse(0 {vdd} 62.2n 50p 50p 4.3n 1)
RDRIVE12 drive12 en12 3k
VDRIVE13 drive13 0 pulse(0 {vdd} 67.2n 50p 50p 4.3n 1)
RDRIVE13 drive13 en13 3k
VDRIVE14 drive14 0 pulse(0 {vdd} 72.2n 50p 50p 4.3n 1)
RDRIVE14 drive14 en14 3k
VDRIVE15 drive15 0 pulse(0 {vdd} 77.2n 50p 50p 4.3n 1)
RDRIVE15 drive15 en15 3k
VDRIVE16 drive16 0 pulse(0 {vdd} 82.2n 50p 50p 4.3n 1)
RDRIVE16 drive16 en16 3k
VDRIVE17 drive17 0 pulse(0 {vdd} 87.2n 50p 50p 4.3n 1)
RDRIVE17 drive17 en17 3k
VDRIVE18 drive18 0 pulse(0 {vdd} 92.2n 50p 50p 4.3n 1)
RDRIVE18 drive18 en18 3k
VDRIVE19 drive19 0 pulse(0 {vdd} 97.2n 50p 50p 4.3n 1)
RDRIVE19 drive19 en19 3k
VDRIVE20 drive20 0 pulse(0 {vdd} 102.2n 50p 50p 4.3n 1)
RDRIVE20 drive20 en20 3k
VDRIVE21 drive21 0 pulse(0 {vdd} 107.2n 50p 50p 4.3n 1)
RDRIVE21 drive21 en21 3k
VDRIVE22 drive22 0 pulse(0 {vdd} 112.2n 50p 50p 4.3n 1)
RDRIVE22 drive22 en22 3k
VDRIVE23 drive23 0 pulse(0 {vdd} 117.2n 50p 50p 4.3n 1)
RDRIVE23 drive23 en23 3k
VDRIVE24 drive24 0 pulse(0 {vdd} 122.2n 50p 50p 4.3n 1)
RDRIVE24 drive24 en24 3k
VDRIVE25 drive25 0 pulse(0 {vdd} 127.2n 50p 50p 4.3n 1)
RDRIVE25 drive25 en25 3k
VDRIVE26 drive26 0 pulse(0 {vdd} 132.2n 50p 50p 4.3n 1)
RDRIVE26 drive26 en26 3k
VDRIVE27 drive27 0 pulse(0 {vdd} 137.2n 50p 50p 4.3n 1)
RDRIVE27 drive27 en27 3k
VDRIVE28 drive28 0 pulse(0 {vdd} 142.2n 50p 50p 4.3n 1)
RDRIVE28 drive28 en28 3k
VDRIVE29 drive29 0 pulse(0 {vdd} 147.2n 50p 50p 4.3n 1)
RDRIVE29 drive29 en29 3k
VDRIVE30 drive30 0 pulse(0 {vdd} 152.2n 50p 50p 4.3n 1)
RDRIVE30 drive30 en30 3k
VDRIVE31 drive31 0 pulse(0 {vdd} 157.2n 50p 50p 4.3n 1)
RDRIVE31 drive31 en31 3k
VDRIVE32 drive32 0 pulse(0 {vdd} 162.2n 50p 50p 4.3n 1)
RDRIVE32 drive32 pen0 3k
VDRIVE33 drive33 0 pulse(0 {vdd} 167.2n 50p 50p 4.3n 1)
RDRIVE33 drive33 pen1 3k

.tran 50p 172n

.control
save i(VHOLD) v(xarray.xunit0.gate)
run

* The probe's name changes once the array is extracted, so the table names the gate itself.
let gate0 = v(xarray.xunit0.gate)
set wr_singlescale
set wr_vecnames
wrdata unit.dat i(VHOLD) gate0
.endc

.end

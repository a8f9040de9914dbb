* sawreg top level: comparator, register, power array and output capacitor

.include sawreg_cmp.sp
.include sawreg_shift.sp
.include sawreg_unit.sp
.include sawreg_array.sp
.include sawreg_cout.sp

.subckt sawreg_top VIN VSS VOUT VREF CLK RST_N

* comparator, sensing VOUT on its own line
XCMP CLK VREF sense RST_N up ckr pen VIN VSS sawreg_cmp
XWSENSE sense VSS cparasitic c=15f $ 150 um sense line from the capacitor edge
XRSENSE VOUT sense Rparasitic r=1 $ 150 um of Metal2 at 0.1 Ohm/sq, 1.5 um wide

* register
XREG RST_N up ckr
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ phase0 phase1 dir VIN VSS sawreg_shift

* power array and output capacitor
XARRAY en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ pen pen VIN VOUT VSS sawreg_array
XCOUT VOUT VSS sawreg_cout

* routes between the blocks
XWUP up VSS cparasitic c=10f $ 100 um from the latch to the register
XWCKR ckr VSS cparasitic c=10f $ 100 um, the register's clock trunk is inside the register
XWPEN pen VSS cparasitic c=20f $ 200 um to the two pair units at the row's ends
XWVOUT VOUT VSS cparasitic c=50f $ array rail to the capacitor

.ends sawreg_top

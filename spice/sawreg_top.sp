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
XWEN0 en0 VSS cparasitic c=15f $ 150 um of Metal2 from the register's edge to the array's pins
XWEN1 en1 VSS cparasitic c=15f
XWEN2 en2 VSS cparasitic c=15f
XWEN3 en3 VSS cparasitic c=15f
XWEN4 en4 VSS cparasitic c=15f
XWEN5 en5 VSS cparasitic c=15f
XWEN6 en6 VSS cparasitic c=15f
XWEN7 en7 VSS cparasitic c=15f
XWEN8 en8 VSS cparasitic c=15f
XWEN9 en9 VSS cparasitic c=15f
XWEN10 en10 VSS cparasitic c=15f
XWEN11 en11 VSS cparasitic c=15f
XWEN12 en12 VSS cparasitic c=15f
XWEN13 en13 VSS cparasitic c=15f
XWEN14 en14 VSS cparasitic c=15f
XWEN15 en15 VSS cparasitic c=15f
XWEN16 en16 VSS cparasitic c=15f
XWEN17 en17 VSS cparasitic c=15f
XWEN18 en18 VSS cparasitic c=15f
XWEN19 en19 VSS cparasitic c=15f
XWEN20 en20 VSS cparasitic c=15f
XWEN21 en21 VSS cparasitic c=15f
XWEN22 en22 VSS cparasitic c=15f
XWEN23 en23 VSS cparasitic c=15f
XWEN24 en24 VSS cparasitic c=15f
XWEN25 en25 VSS cparasitic c=15f
XWEN26 en26 VSS cparasitic c=15f
XWEN27 en27 VSS cparasitic c=15f
XWEN28 en28 VSS cparasitic c=15f
XWEN29 en29 VSS cparasitic c=15f
XWEN30 en30 VSS cparasitic c=15f
XWEN31 en31 VSS cparasitic c=15f
XWVOUT VOUT VSS cparasitic c=50f $ array rail to the capacitor

.ends sawreg_top

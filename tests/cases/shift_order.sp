sawreg_shift bit order, stepping, saturation and reset through d_cosim

.param vdd=1.2
.include sawreg_shift.sp

* Supplies
VVIN vin_src 0 {vdd}
RVIN vin_src vin 1
VVSS vss 0 0

* CKR rises at 1 ns + k x 2 ns (edge k)
VCKR ckr_src 0 PULSE(0 {vdd} 0.975n 50p 50p 0.95n 2n)
RCKR ckr_src ckr 50

* Reset released at 4.5 ns, asserted again at 332.5 ns and released at 338.5 ns
VRST rst_src 0 PWL(0 0 4.475n 0 4.525n {vdd} 332.475n {vdd} 332.525n 0
+ 338.475n 0 338.525n {vdd})
RRST rst_src rst_n 1k

* Decisions change 1 ns after an edge. Edges 2 and 3 feed the synchroniser, and from edge 4
* on the pattern is 8 DN, 12 UP, 4 DN, UP UP DN DN DN DN, then UP to the end.
VUP up_src 0 PWL(0 0 23.975n 0 24.025n {vdd} 47.975n {vdd} 48.025n 0
+ 55.975n 0 56.025n {vdd} 59.975n {vdd} 60.025n 0 67.975n 0 68.025n {vdd})
RUP up_src up 1k

XREG rst_n up ckr
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ phase0 phase1 dir vin vss sawreg_shift

* Unit driver input and wire on every EN line
XCL0 en0 0 cparasitic c=7f
XCL1 en1 0 cparasitic c=7f
XCL2 en2 0 cparasitic c=7f
XCL3 en3 0 cparasitic c=7f
XCL4 en4 0 cparasitic c=7f
XCL5 en5 0 cparasitic c=7f
XCL6 en6 0 cparasitic c=7f
XCL7 en7 0 cparasitic c=7f
XCL8 en8 0 cparasitic c=7f
XCL9 en9 0 cparasitic c=7f
XCL10 en10 0 cparasitic c=7f
XCL11 en11 0 cparasitic c=7f
XCL12 en12 0 cparasitic c=7f
XCL13 en13 0 cparasitic c=7f
XCL14 en14 0 cparasitic c=7f
XCL15 en15 0 cparasitic c=7f
XCL16 en16 0 cparasitic c=7f
XCL17 en17 0 cparasitic c=7f
XCL18 en18 0 cparasitic c=7f
XCL19 en19 0 cparasitic c=7f
XCL20 en20 0 cparasitic c=7f
XCL21 en21 0 cparasitic c=7f
XCL22 en22 0 cparasitic c=7f
XCL23 en23 0 cparasitic c=7f
XCL24 en24 0 cparasitic c=7f
XCL25 en25 0 cparasitic c=7f
XCL26 en26 0 cparasitic c=7f
XCL27 en27 0 cparasitic c=7f
XCL28 en28 0 cparasitic c=7f
XCL29 en29 0 cparasitic c=7f
XCL30 en30 0 cparasitic c=7f
XCL31 en31 0 cparasitic c=7f

.control
save v(ckr) v(phase0) v(phase1) v(dir)
save v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10) v(en11) v(en12) v(en13) v(en14) v(en15)
save v(en16) v(en17) v(en18) v(en19) v(en20) v(en21) v(en22) v(en23) v(en24) v(en25) v(en26) v(en27) v(en28) v(en29) v(en30) v(en31)
tran 50p 350.5n

* Levels
let half = vecmax(v(ckr)) / 2
let en_high = vecmax(v(en0))

* Loop state as numbers
* misplaced counts the EN lines that break a thermometer code filled from EN0, so a swapped
* or shifted node order shows up even where the count is right.
let count = 0 * v(ckr)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let count = count + (v(en$bit) gt half)
end
let misplaced = 0 * v(ckr)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let misplaced = misplaced + abs((v(en$bit) gt half) - (count gt $bit))
end
let phase = (v(phase0) gt half) + 2 * (v(phase1) gt half)
let direction = v(dir) gt half

* Samples 0.9 ns after the edge that completes each sequence
compose times values 7.9n 9.9n 23.9n 25.9n 27.9n 29.9n 31.9n 39.9n 47.9n 55.9n 61.9n 67.9n
+ 311.9n 315.9n 331.9n 333.4n 345.9n 347.9n 349.9n
let index = 0
foreach sample sync dn1 dn8 up1 up2 up3 up4 up8 up12 dn4 hold back full31 full32 sat reset release2 release3 release4
  let at = times[index]
  foreach quantity count misplaced phase direction
    unlet value
    meas tran value find $quantity at=$&at
    echo {$quantity}_$sample = $&value
  end
  let index = index + 1
end

* Clock to EN, rising at edge 15 and falling at edge 27
unlet value
meas tran value trig v(ckr) val=$&half rise=16 targ v(en0) val=$&half rise=1
let delay = value * 1e9
echo ckr_to_en_rise_ns = $&delay
unlet value
meas tran value trig v(ckr) val=$&half rise=28 targ v(en2) val=$&half fall=1
let delay = value * 1e9
echo ckr_to_en_fall_ns = $&delay
echo en_high_v = $&en_high
.endc

.end

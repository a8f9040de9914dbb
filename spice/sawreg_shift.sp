* Shift register, rtl/sawreg_shift.sv in Verilator through d_cosim

.subckt sawreg_shift RST_N UP CKR
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31
+ PHASE0 PHASE1 DIR VIN VSS

* Input pins
* Pin loads from sg13g2_stdcell_slow_1p08V_125C.lib. RST_N clears both synchroniser stages
* (2 x sg13g2_dfrbp_1 RESET_B at 4.78 fF), UP enters the sg13g2_buf_8 that drives the 35 mux
* selects (A, 8.00 fF) and CKR the root buffer of the clock tree (sg13g2_buf_8 A, 8.00 fF). The
* bridges switch at half supply.
XCRST RST_N VSS cparasitic c=9.56f
XCUP UP VSS cparasitic c=8.00f
XCCKR CKR VSS cparasitic c=8.00f

* Input timing
* The flip-flops sample UP as it was one UP-to-D path plus setup before their own clock edge,
* and their clock edge comes one tree insertion delay after CKR. Delaying UP by the first and
* CKR by the second makes the simulated register take UP when the slow corner's flip-flops
* would, so a late decision is a missed one here too. Both figures are the stock flow's on the
* slow Liberty with its 5 % derate. UP to D with setup is 0.858 ns through the input buffer, the
* select's buffer tree and the mux, from the flow bench's run with UP constrained at its 0.71 ns
* budget and four decisions a step (make flow, benches/flow.py, setup slack +0.060 ns). The
* clock tree's 0.346 ns of insertion is release 0.4's late figure (0.341 ns in that run); a
* capture edge is timed at the early derate, as in the flow's setup check, so CKR takes
* 0.346 x 0.95 / 1.05 = 0.313 ns.
ARST [%vd(RST_N VSS)] [rst_n_d] sawreg_shift_reset
.model sawreg_shift_reset adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
AUP [%vd(UP VSS)] [up_d] sawreg_shift_up
.model sawreg_shift_up adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.858n fall_delay=0.858n
ACKR [%vd(CKR VSS)] [ckr_d] sawreg_shift_clock
.model sawreg_shift_clock adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.313n fall_delay=0.313n

* Register
* The first node of each vector is its top bit, and the wrapper lists the state vector ahead
* of EN, so the outputs run DIR, PHASE1, PHASE0, EN31 down to EN0.
* The model's delay is the flip-flop's (Output pins below, 0.311 ns) plus the 0.033 ns by which
* the late tree (0.346 ns) exceeds the CKR bridge's early one (0.313 ns), so that EN leaves CKR
* when the flow's slow corner says (CKR to EN 0.734 ns at its worst EN).
ACORE [rst_n_d up_d ckr_d]
+ [dir_d phase1_d phase0_d
+ en31_d en30_d en29_d en28_d en27_d en26_d en25_d en24_d
+ en23_d en22_d en21_d en20_d en19_d en18_d en17_d en16_d
+ en15_d en14_d en13_d en12_d en11_d en10_d en9_d en8_d
+ en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d]
+ sawreg_shift_core
.model sawreg_shift_core d_cosim simulation="$ROOT/build/rtl/sawreg_shift_wrap.so" delay=0.344n

* Output pins
* sg13g2_dfrbp_1 Q after CLK at 0.0966 ns CLK slew and 1 fF, the table's lightest load:
* cell_rise 0.337 ns, cell_fall 0.314 ns, rise_transition 0.031 ns, fall_transition 0.025 ns
* (20 to 80 %). The ramps are those transitions over 0.6, and the model delay is cell_rise less
* half the rising ramp. From 1 to 23.4 fF cell_rise grows by 0.0917 ns and cell_fall by
* 0.0845 ns (4.09 and 3.77 kOhm), so each EN line drives its pin through 4.1 kOhm and the load
* outside adds the rest. At 7 fF this gives 0.37 ns rising against 0.362 ns in the table.
* The high level is {vdd} because a bridge level is fixed for the run, so VIN is not used.
AOUT [en0_d en1_d en2_d en3_d en4_d en5_d en6_d en7_d
+ en8_d en9_d en10_d en11_d en12_d en13_d en14_d en15_d
+ en16_d en17_d en18_d en19_d en20_d en21_d en22_d en23_d
+ en24_d en25_d en26_d en27_d en28_d en29_d en30_d en31_d]
+ [%vd(en0_q VSS) %vd(en1_q VSS) %vd(en2_q VSS) %vd(en3_q VSS)
+ %vd(en4_q VSS) %vd(en5_q VSS) %vd(en6_q VSS) %vd(en7_q VSS)
+ %vd(en8_q VSS) %vd(en9_q VSS) %vd(en10_q VSS) %vd(en11_q VSS)
+ %vd(en12_q VSS) %vd(en13_q VSS) %vd(en14_q VSS) %vd(en15_q VSS)
+ %vd(en16_q VSS) %vd(en17_q VSS) %vd(en18_q VSS) %vd(en19_q VSS)
+ %vd(en20_q VSS) %vd(en21_q VSS) %vd(en22_q VSS) %vd(en23_q VSS)
+ %vd(en24_q VSS) %vd(en25_q VSS) %vd(en26_q VSS) %vd(en27_q VSS)
+ %vd(en28_q VSS) %vd(en29_q VSS) %vd(en30_q VSS) %vd(en31_q VSS)]
+ sawreg_shift_out
.model sawreg_shift_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=51p t_fall=42p

RQ0 en0_q EN0 4.1k
RQ1 en1_q EN1 4.1k
RQ2 en2_q EN2 4.1k
RQ3 en3_q EN3 4.1k
RQ4 en4_q EN4 4.1k
RQ5 en5_q EN5 4.1k
RQ6 en6_q EN6 4.1k
RQ7 en7_q EN7 4.1k
RQ8 en8_q EN8 4.1k
RQ9 en9_q EN9 4.1k
RQ10 en10_q EN10 4.1k
RQ11 en11_q EN11 4.1k
RQ12 en12_q EN12 4.1k
RQ13 en13_q EN13 4.1k
RQ14 en14_q EN14 4.1k
RQ15 en15_q EN15 4.1k
RQ16 en16_q EN16 4.1k
RQ17 en17_q EN17 4.1k
RQ18 en18_q EN18 4.1k
RQ19 en19_q EN19 4.1k
RQ20 en20_q EN20 4.1k
RQ21 en21_q EN21 4.1k
RQ22 en22_q EN22 4.1k
RQ23 en23_q EN23 4.1k
RQ24 en24_q EN24 4.1k
RQ25 en25_q EN25 4.1k
RQ26 en26_q EN26 4.1k
RQ27 en27_q EN27 4.1k
RQ28 en28_q EN28 4.1k
RQ29 en29_q EN29 4.1k
RQ30 en30_q EN30 4.1k
RQ31 en31_q EN31 4.1k

* Loop state pins
* These drive only a testbench's measures, so they have no output resistance.
ASTATE [phase0_d phase1_d dir_d] [%vd(PHASE0 VSS) %vd(PHASE1 VSS) %vd(DIR VSS)]
+ sawreg_shift_out

.ends sawreg_shift

* sawreg comparator: static preamplifier, double-tail latch, reference hold, CKR delay and PEN gate

.subckt sawreg_cmp CLK VREF VOUT RST_N UP CKR PEN VIN VSS

* clock inverter for the latch tail and the CKR chain
* CLK carries about 8 fF (9.6 fC a rising edge at tt), this inverter and the stage 1 tail and precharge gates
XMC1N clock_n CLK VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u $ weak pull-down, so the latch tail turns on later and the release devices' crowbar is shorter
XMC1P clock_n CLK VIN VIN sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ twice the NMOS for equal edges

* static preamplifier
* The gain is 6.0 at tt and 4.6 at ss_hot (DC, schematic). At ss_hot the pair's drain sits only
* 0.16 V above its source, so more load drop takes gain away there. The load and bias resistors
* are both rhigh, so the drop tracks over the resistor corners. The stage draws 17 uA.
XRB1 bias VIN VSS rhigh w=0.5u l=66u b=3 $ 860 kOhm, 1 uA into the mirror at tt
XMB1 bias bias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror input, long for a steady tail
XMAT amp_tail bias VSS VSS sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ sixteen times the bias, long so the tail holds with 0.55 V across it
XMAV amp_vref VOUT amp_tail VSS sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 16 um2 for 1.4 mV of pair offset, drawn ABBA, and 32 um by 0.5 um gave no more gain
XMAR amp_vout VREF amp_tail VSS sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ matches the VOUT input
XRAV amp_vref VIN VSS rhigh w=1u l=30u b=0 $ 47 kOhm, 0.42 V of drop at tt, settles in 0.45 ns, 1 um wide for matching
XRAR amp_vout VIN VSS rhigh w=1u l=30u b=0 $ matches the other load

* dynamic stage
* It runs straight from CLK. Two inverters ahead of it cost 0.15 ns at ss_hot. The preamplifier
* output that rises with VOUT (amp_vout, the drain on the VREF side) drives XMIV.
XMT1 tail CLK VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ starves the pair for gain, and stage 1 is still discharging when CLK falls, which saves charge
XMIV fn_vout amp_vout tail VSS sg13_lv_nmos w=2u l=0.26u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ its offset is divided by the preamplifier's gain, and 4 um was slower at ss_hot
XMIR fn_vref amp_vref tail VSS sg13_lv_nmos w=2u l=0.26u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ matches the other side
XMPRV fn_vout CLK VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharges the node and the pair's tail within the low phase at ss_hot; 0.5 um did not
XMPRR fn_vref CLK VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the other side

* latch
* The outputs rest low, held by XMRV and XMRR while the preamplifier nodes are high. The side
* whose node falls first is released first and wins high.
XMT2 tail2 clock_n VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 6 um drew 4 uA more for 0.02 ns
XMLPV win_vout win_vref tail2 VIN sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ regeneration at ss_hot, 1 um took 0.2 ns longer
XMLPR win_vref win_vout tail2 VIN sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches the other side
XMLNV win_vout win_vref VSS VSS sg13_lv_nmos w=1.5u l=0.26u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half width cut the crowbar, 0.26 um for matching
XMLNR win_vref win_vout VSS VSS sg13_lv_nmos w=1.5u l=0.26u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matches the other side
XMRV win_vout fn_vout VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes the preamplifier's difference; 2 um carried 12 uA more of crowbar
XMRR win_vref fn_vref VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the other side

* reference hold
XCH1 VREF VSS cap_cmim w=57.7u l=57.7u $ 5 pF, under the kit's 8 pF a device
XCH2 VREF VSS cap_cmim w=57.7u l=57.7u $ second half of 10 pF

* decision inverters
* Each latch output drives one inverter and the same NMOS gates, so that both carry the same load.
XMOVN lose_vout win_vout VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ low pulse for the PMOS drivers
XMOVP lose_vout win_vout VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges
XMORN lose_vref win_vref VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives 6 um of PMOS gates
XMORP lose_vref win_vref VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges

* UP and up_n are driven only in evaluation and held by weak keepers in precharge
XMUPP UP lose_vref VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives 15 fF of wire, pin and keeper
XMUPN UP win_vout VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal edge to the PMOS
XMUNP up_n lose_vout VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of UP
XMUNN up_n win_vref VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of UP
XMKUN UP up_n VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, a tenth of the drivers
XMKUP UP up_n VIN VIN sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XMKDN up_n UP VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XMKDP up_n UP VIN VIN sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper

* PEN gate
* PEN is UP and RST_N, driven straight from the decision so that the pair switches one stage
* after the latch.
XMRIN reset RST_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum size
XMRIP reset RST_N VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static
XMPEP1 pen_series reset VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two in series drive 13 fF of unit gates and wire
XMPEP2 PEN lose_vref pen_series VIN sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two in series
XMPEN1 PEN win_vout VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ turns the pair off
XMPEND VSS win_vref VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ dummy gate, the load of XMPEN1 on the other latch output
XMPEN2 PEN reset VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ holds the pair off in reset
XMKPN PEN up_n VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper copies UP through precharge
XMKPP1 keep_series reset VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ no keeper fight in reset
XMKPP2 PEN up_n keep_series VIN sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper

* CKR delay
* CKR follows the falling clock edge through five inversions. It lands 1.16 to 1.37 ns after CLK
* over the corners, so that a flip at 0.5 mV still meets the register's setup at ss_hot and 45 %
* duty.
XMD1N delay1 clock_n VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ its load on clock_n is part of the latch tail's timing
XMD1P delay1 clock_n VIN VIN sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u $ twice the NMOS for equal edges
XMD2N delay2 delay1 VSS VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.18 um puts CKR 0.03 ns later for the flip gap at ss_hot
XMD2P delay2 delay1 VIN VIN sg13_lv_pmos w=0.6u l=0.18u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for equal edges
XMD3N delay3 delay2 VSS VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ delay stage
XMD3P delay3 delay2 VIN VIN sg13_lv_pmos w=0.6u l=0.18u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ delay stage
XMD4N CKR delay3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives 21 fF of wire and clock root pin
XMD4P CKR delay3 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges

.ends sawreg_cmp

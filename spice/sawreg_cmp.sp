* sawreg comparator: static preamplifier, StrongARM latch, SR latch, reference hold, CKR delay and PEN gate

.subckt sawreg_cmp CLK VREF VOUT RST_N UP CKR PEN VIN VSS

* preamplifier bias
XRB1 bias VIN VSS rhigh w=0.5u l=60u b=3 $ about 1.3 uA at ss_hot; VIN less one VGS across it, so the load drop follows the supply
XMB1 bias bias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror input, long for a steady tail
XMB2 pbias bias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the bias for the PMOS mirror
XMB3 pbias pbias VIN VIN sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ PMOS mirror input, 0.5 um so the bleeds take 6.6 times its current

* static preamplifier
* The gain is 5.2 at ss_hot with VREF 0.95 V and 6.6 at tt (preamp bench, schematic). A PMOS
* pair cannot work at 1.08 V in, and a larger load drop would push the NMOS pair out of
* saturation, so the bleed sources carry part of the pair's current past the loads.
XMAT amp_tail bias VSS VSS sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 20 times the bias, 25 uA at ss_hot, for the preamplifier's settling after each equalization
XMAV amp_vref VOUT amp_tail VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 16 um2 for 1 mV of pair offset, weak inversion for a gm/ID near 20 per volt; drawn ABBA
XMAR amp_vout VREF amp_tail VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ matches the VOUT input
XRAV amp_vref VIN VSS rhigh w=1u l=24u b=0 $ drops 0.21 V at ss_hot and VREF 0.95 V, so the pair keeps 60 mV above its saturation voltage
XRAR amp_vout VIN VSS rhigh w=1u l=24u b=0 $ matches the other load
XMBV amp_vref pbias VIN VIN sg13_lv_pmos w=3.3u l=1u ng=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u $ bleeds about 40 % of the side current past the load, so the load can be larger for the same drop
XMBR amp_vout pbias VIN VIN sg13_lv_pmos w=3.3u l=1u ng=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u $ matches the other bleed

* equalizers
* Both gates come from one signal that does not depend on the decision, so a decision in
* either direction leaves the same kick on both outputs.
XMEQV amp_vout equalize_n amp_vref VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ joins the outputs from the decision until the latch has precharged
XMEQR amp_vref equalize_n amp_vout VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of XMEQV, so their gates kick both outputs alike

* StrongARM latch
* The outputs and inner nodes are precharged high while CLK is low. The input that rises with
* VOUT (amp_vout) pulls sa_vout down, so sa_vref falls when VOUT is below VREF.
XMST sa_tail CLK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 8 um, so the outputs fall to the latch's trip in about 0.15 ns at ss_hot
XMSV node_vout amp_vout sa_tail VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ offset divided by the preamplifier's gain; 0.26 um was 0.02 ns slower at ss_hot
XMSR node_vref amp_vref sa_tail VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ matches the other input
XMNV sa_vout sa_vref node_vout VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration, 3 um gave nothing more
XMNR sa_vref sa_vout node_vref VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the other side
XMPV sa_vout sa_vref VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ regeneration and the winning side's restore
XMPR sa_vref sa_vout VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matches the other side
XMCV sa_vout CLK VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharges the output within the low phase
XMCR sa_vref CLK VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the other side
XMCNV node_vout CLK VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ recharges the inner node before the equalizers open; 1 um left part of the last decision on the preamplifier
XMCNR node_vref CLK VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the other side

* decision inverters
* Each StrongARM output drives this one inverter only. Both are low through precharge.
XMIVN high_vout sa_vout VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ skewed high so it trips early on the falling output, 0.03 ns at ss_hot
XMIVP high_vout sa_vout VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four times the NMOS
XMIRN high_vref sa_vref VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as the other inverter, so both latch nodes carry the same load
XMIRP high_vref sa_vref VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the other inverter

* SR latch
* UP = NOR(high_vout, up_n) and up_n = NOR(high_vref, UP), so UP holds through precharge.
XMUN1 UP high_vout VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls UP down one gate after the decision
XMUN2 UP up_n VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ feedback only, kept small so up_n trips the series PMOS early
XMUP1 up_series high_vout VIN VIN sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ two in series drive 18 fF of wire and the register's pin
XMUP2 UP up_n up_series VIN sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ two in series
XMDN1 up_n high_vref VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sets up_n, the first gate of UP's rising path
XMDN2 up_n UP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ feedback
XMDP1 dn_series high_vref VIN VIN sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ restores up_n, which only PEN's fall waits for
XMDP2 up_n UP dn_series VIN sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ restores up_n

* equalizer gate
XMEN1 equalize_n high_vout VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ either decision pulls the gate low
XMEN2 equalize_n high_vref VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ either decision pulls the gate low
XMEP1 eq_series high_vout VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ releases the equalizers once both inverters are low again
XMEP2 equalize_n high_vref eq_series VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series with XMEP1

* PEN gate
* PEN = UP and RST_N, taken as NOR(up_n, reset) so that the pair switches with UP.
XMRIN reset RST_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum size
XMRIP reset RST_N VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static
XMPN1 PEN up_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns the pair off
XMPN2 PEN reset VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the pair off in reset
XMPP1 pen_series reset VIN VIN sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two in series drive 20 fF of wire and two unit drivers
XMPP2 PEN up_n pen_series VIN sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two in series

* reference hold
XCH1 VREF VSS cap_cmim w=57.7u l=57.7u $ 5 pF, under the kit's 8 pF a device
XCH2 VREF VSS cap_cmim w=57.7u l=57.7u $ second half of 10 pF

* CKR delay
* CKR follows the falling clock edge through seven inversions, late enough that a flip at
* 0.5 mV meets the register's setup at 45 % duty at ss_hot and at ss_cold. XMD4 and XMD5 are
* minimum size, so their delay comes mostly from their wires, and they slow as much cold as
* hot, where longer stages slow more hot than cold.
XMC1N clock_n CLK VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u $ clock inverter of the CKR chain only, light on CLK
XMC1P clock_n CLK VIN VIN sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ twice the NMOS for equal edges
XMD1N delay1 clock_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ delay stage
XMD1P delay1 clock_n VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for equal edges
XMD2N delay2 delay1 VSS VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.18 um for delay
XMD2P delay2 delay1 VIN VIN sg13_lv_pmos w=0.6u l=0.18u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for equal edges
XMD3N delay3 delay2 VSS VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.18 um for delay
XMD3P delay3 delay2 VIN VIN sg13_lv_pmos w=0.6u l=0.18u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for equal edges
XMD4N delay4 delay3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ with XMD5, CKR 0.17 ns later at ss_cold for the 0.5 mV flip (extracted)
XMD4P delay4 delay3 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ twice the NMOS for equal edges
XMD5N delay5 delay4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size
XMD5P delay5 delay4 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ twice the NMOS for equal edges
XMD6N CKR delay5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives 21 fF of wire and the register's clock root
XMD6P CKR delay5 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges

.ends sawreg_cmp

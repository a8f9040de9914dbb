* sawreg comparator: StrongARM, output latch, reference hold, CKR delay and PEN gate

.subckt sawreg_cmp CLK VREF VOUT RST_N UP CKR PEN VIN VSS

* clock buffer
XMC1N clock_n CLK VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ about 3 fF on the 50 Ohm clock line
XMC1P clock_n CLK VIN VIN sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ twice the NMOS for equal edges
XMC2N clock_eval clock_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fanout about 3 into the tail and precharge gates
XMC2P clock_eval clock_n VIN VIN sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ twice the NMOS for equal edges
XCW1 clock_eval VSS cparasitic c=2f

* StrongARM
XMT tail clock_eval VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 um was 40 % slower at ss_hot and no better in offset
XMIV drain_vout VOUT tail VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 5 um2, 1.7 mV VT sigma; two fingers share one drain
XMIR drain_vref VREF tail VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ matches the VOUT input
XMLNV out_vout out_vref drain_vout VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ longer L raised the offset, as these set the decision at low VIN
XMLNR out_vref out_vout drain_vref VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the other side
XMLPV out_vout out_vref VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ restores the winning side, wider gave no speed
XMLPR out_vref out_vout VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matches the other side
XMPOV out_vout clock_eval VIN VIN sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ 0.5 um left a few mV of the last decision at ss_hot
XMPOR out_vref clock_eval VIN VIN sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ matches the other side
XMPDV drain_vout clock_eval VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ drains start at VIN, so no memory and full integration
XMPDR drain_vref clock_eval VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ matches the other side

* reference hold and sense wires
XCH1 VREF VSS cap_cmim w=57.7u l=57.7u $ 5 pF; the pair's channel charge moves VREF about 2 mV
XCH2 VREF VSS cap_cmim w=57.7u l=57.7u $ second half of 10 pF
XCW2 VREF VSS cparasitic c=5f
XCW3 VOUT VSS cparasitic c=10f

* Each latch output drives one inverter only. A NAND latch on these nodes loaded them by state
* and gave several mV of hysteresis.
XMOVN win_vout out_vout VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same load on both latch nodes every cycle
XMOVP win_vout out_vout VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ high when VOUT wins
XMORN win_vref out_vref VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches the other side
XMORP win_vref out_vref VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ high when VREF wins
XMLVN lose_vout win_vout VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ low pulse for the PMOS drivers
XMLVP lose_vout win_vout VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges
XMLRN lose_vref win_vref VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives 6 um of PMOS gates
XMLRP lose_vref win_vref VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges

* UP and up_n are driven only in evaluation and held by weak keepers in precharge, which
* saves the series PMOS stage of a NOR latch on the falling edge.
XMUPP UP lose_vref VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives about 8 fF of wire, pin and keeper
XMUPN UP win_vout VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal edge to the PMOS
XMUNP up_n lose_vout VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of UP
XMUNN up_n win_vref VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of UP
XMKUN UP up_n VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, a tenth of the drivers
XMKUP UP up_n VIN VIN sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XMKDN up_n UP VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XMKDP up_n UP VIN VIN sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XCW4 UP VSS cparasitic c=3f

* PEN gate
* PEN is UP and RST_N, driven straight from the decision pulses so that the pair
* switches one stage after UP and not two.
XMRIN reset RST_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum size
XMRIP reset RST_N VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static
XMPEP1 pen_series reset VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two in series drive 13 fF of unit gates and wire
XMPEP2 PEN lose_vref pen_series VIN sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two in series
XMPEN1 PEN win_vout VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ turns the pair off
XMPEN2 PEN reset VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ holds the pair off in reset
XMKPN PEN up_n VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper copies UP through precharge
XMKPP1 keep_series reset VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ no keeper fight in reset
XMKPP2 PEN up_n keep_series VIN sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XCW6 PEN VSS cparasitic c=3f
XCW7 RST_N VSS cparasitic c=3f

* CKR delay
* CKR follows the falling clock edge through five inversions, 0.12 to 0.28 ns after it over
* the corners. A chain timed from the rising edge would need five times this delay and its spread.
XMD1N delay1 clock_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small stages keep the chain's charge low
XMD1P delay1 clock_n VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for equal edges
XMD2N delay2 delay1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ delay stage
XMD2P delay2 delay1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ delay stage
XMD3N delay3 delay2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ delay stage
XMD3P delay3 delay2 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ delay stage
XMD4N CKR delay3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the register clock pin and wire
XMD4P CKR delay3 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges
XCW5 CKR VSS cparasitic c=3f

.ends sawreg_cmp

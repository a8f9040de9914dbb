* sawreg comparator: double-tail latch, reference hold, CKR delay and PEN gate

.subckt sawreg_cmp CLK VREF VOUT RST_N UP CKR PEN VIN VSS

* clock inverter for the latch tail and the CKR chain
XMC1N clock_n CLK VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ about 3 fF on the 50 Ohm clock line
XMC1P clock_n CLK VIN VIN sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ twice the NMOS for equal edges

* preamplifier
* The first stage runs straight from CLK. Two inverters ahead of it cost 0.15 ns at ss_hot.
* The input pair is two fingers a device, drawn ABBA about the shared tail.
XMT1 tail CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ starves the pair into moderate inversion for gain; 2 um gave a third less gain and was slower
XMIV fn_vout VOUT tail VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 5 um2, 2.5 mV of pair offset
XMIR fn_vref VREF tail VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ matches the VOUT input
XMPRV fn_vout CLK VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharges the node and the pair's tail within the low phase at ss_hot; 0.5 um did not
XMPRR fn_vref CLK VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the other side

* latch
* The outputs rest low, held by XMRV and XMRR while the preamplifier nodes are high. The side
* whose node falls first is released first and wins high.
XMT2 tail2 clock_n VIN VIN sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ on one inversion after CLK; a later tail lost the preamplifier's gain
XMLPV win_vout win_vref tail2 VIN sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ regeneration at ss_hot, 1 um took 0.2 ns longer
XMLPR win_vref win_vout tail2 VIN sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches the other side
XMLNV win_vout win_vref VSS VSS sg13_lv_nmos w=3u l=0.26u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 0.26 um halves their share of the offset at no cost in speed
XMLNR win_vref win_vout VSS VSS sg13_lv_nmos w=3u l=0.26u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches the other side
XMRV win_vout fn_vout VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes the preamplifier's difference; 1 um by 0.13 um gave 3.6 mV sigma alone
XMRR win_vref fn_vref VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the other side

* reference hold and sense wires
XCH1 VREF VSS cap_cmim w=57.7u l=57.7u $ 5 pF, under the kit's 8 pF a device
XCH2 VREF VSS cap_cmim w=57.7u l=57.7u $ second half of 10 pF
XCW2 VREF VSS cparasitic c=5f
XCW3 VOUT VSS cparasitic c=10f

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
XCW4 UP VSS cparasitic c=3f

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
XCW6 PEN VSS cparasitic c=3f
XCW7 RST_N VSS cparasitic c=3f

* CKR delay
* CKR follows the falling clock edge through five inversions. It lands 1.15 to 1.37 ns after CLK
* over the corners, so that a flip at 0.5 mV still meets the register's setup at ss_hot and 45 %
* duty.
XMD1N delay1 clock_n VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u $ loads clock_n as much as the latch tail's timing was set with
XMD1P delay1 clock_n VIN VIN sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u $ twice the NMOS for equal edges
XMD2N delay2 delay1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small stages keep the chain's charge low
XMD2P delay2 delay1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for equal edges
XMD3N delay3 delay2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ delay stage
XMD3P delay3 delay2 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ delay stage
XMD4N CKR delay3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives 21 fF of wire and clock root pin
XMD4P CKR delay3 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges
XCW5 CKR VSS cparasitic c=3f

.ends sawreg_cmp

* sawreg power unit

.subckt sawreg_unit EN VIN VOUT VSS

* driver
XMDN gate EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ turn-on edge under 80 ps at ss_hot with 20 fF more on EN
XMDP gate EN VIN VIN sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ twice the NMOS, so both edges match

* switch
XMSW drain gate VIN VIN sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ takes a quarter of the 0.13 V at ss_hot, 52 uA there

* degeneration
XRDG drain VOUT VSS rppd w=2u l=13u b=0 $ 1.9 kOhm holds ff_cold to 5.5 times ss_hot, 2 um wide for 0.15 mA/um

.ends sawreg_unit

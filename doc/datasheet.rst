Sawreg datasheet
================

Sawreg is a clocked digital low-dropout regulator for the core domain of a microcontroller on
IHP SG13G2. It supplies 0.80 to 0.95 V, set by the VREF pin, at 0.1 to 1.5 mA from a 1.08 to
1.32 V input, between -40 and 85 C. A 500 MHz comparator compares VOUT with VREF at every rising
clock edge. Two power units follow each decision within the cycle (the proportional pair), and a
32-bit thermometer register moves one unit when three decisions in a row agree (the integral
path). Each of the 34 power units is an inverter driver, an sg13_lv PMOS switch and an rppd
resistor. The regulator needs a 200 pF output capacitor, which is part of the IP.

The comparator is a static preamplifier ahead of a StrongARM latch, whose decision an SR latch
holds through precharge. It runs untrimmed. The register is synthesisable SystemVerilog and goes through the kit's stock
OpenROAD flow on sg13g2_stdcell.

Block diagram
-------------

::

                    +------------- sawreg_cmp (drawn) -------------+
    VREF ---------->| 10 pF hold, preamplifier, StrongARM latch,  |-- PEN -------------+
    VOUT (sense) -->| SR latch, CKR delay, PEN gate               |-- UP, CKR --> sawreg_shift
    CLK ----------->|                                             |            (sg13g2_stdcell)
    RST_N --------->+---------------------------------------------+-- RST_N -->   | EN[31:0]
                                                                                  v    v PEN
    VIN ----------------------------> sawreg_array (drawn): 32 + 2 power units --+-- VOUT
                                                                                 |
    VSS ---------------------------------------------- sawreg_cout, 200 pF -----+

Pins
----

=======  =========  ==============================  ==================================================
Pin      Direction  Range                           Notes
=======  =========  ==============================  ==================================================
VIN      supply     1.08 to 1.32 V                  supply of every block and source of the power units
VSS      supply     0 V
VOUT     output     0.80 to 0.95 V, 0.1 to 1.5 mA   sensed by the comparator on its own line
VREF     input      0.80 to 0.95 V                  gate load and the 10 pF hold only, no DC current
CLK      input      500 MHz, 0 to VIN               duty cycle 45 to 55 %, about 8 fF; the comparator
                                                    evaluates while CLK is high
RST_N    input      0 to VIN                        low clears the register and holds the pair off
=======  =========  ==============================  ==================================================

Operation
---------

Drive CLK from the SoC's clock with edges of 50 ps or so. The register is clocked by CKR, which
the comparator derives from CLK's falling edge, so the duty cycle must stay within 45 to 55 %.
Hold RST_N low until VIN is up. Every unit is then off and VOUT is at 0 V. After RST_N rises the
register counts up from zero and VOUT reaches VREF within about 0.6 us. Because the loop only
sources current, VOUT first overshoots VREF by up to 0.28 V while the load is light (startup
bench, ff_cold, VREF 0.8 V). A load that cannot take that overshoot must stay off until the start
is over.

A change of VREF is followed within 45 ns for a 50 mV step. VREF sees only the hold capacitor and
the preamplifier's gate, so it can come from a high-impedance reference. The benches drive it
through 1 kOhm.

Operating conditions
--------------------

=========================  =====================
Condition                  Range
=========================  =====================
VIN                        1.08 to 1.32 V
VREF                       0.80 to 0.95 V
Load current               0.1 to 1.5 mA
Junction temperature       -40 to 85 C
CLK                        500 MHz, 45 to 55 %
=========================  =====================

Electrical characteristics
--------------------------

Each figure names the run that made it and whether it is extracted, schematic or model. In the
sign-off runs the comparator and the power array are extracted from their layouts (capacitance
only), the output capacitor is schematic, and the register runs in ngspice through d_cosim. The
corners are tt (1.20 V, 25 C), ss_hot (1.08 V, 85 C, worst-case resistors) and ff_cold (1.32 V,
-40 C, best-case resistors), both extremes with the low capacitor corner. The minimum and
maximum are over the corners and both ends of VREF. Where a row has mismatch samples, their
spread is given separately. "CI" is the sign-off run of ``.ci/run`` on a clean clone at commit
f21c777, whose ``model`` and ``flow`` benches are named as such.

=======================================================  =======  =======  =======  ======  ========================
Characteristic                                           Min      Typ      Max      Unit    Source
=======================================================  =======  =======  =======  ======  ========================
Mean output minus VREF, 0.1 and 1.5 mA                   -0.44    1.40     1.53     mV      CI, extracted core
Same with mismatch, 5 samples a corner                   -9.82             9.84     mV      CI, extracted core
Ripple peak-to-peak at 1 mA                              2.29     7.12     7.12     mV      CI, extracted core
Undershoot, 0.2 to 0.8 mA step, 1 ns edges               17.3     31.2     53.8     mV      CI, extracted core
Settling to 10 mV after that step                        17.5     83.3     83.3     ns      CI, extracted core
Rise time, VREF 0.90 to 0.95 V at 0.3 mA                 20.4     26.1     42.0     ns      CI, extracted core
Start-up from reset release to within 30 mV              303      534      561      ns      CI, extracted core
Start-up peak above VREF                                 90       227      279      mV      CI, extracted core
Supply current beyond the load at 0.1 mA (tt)                     125.5    135.5    uA      CI, extracted core
Comparator and clock current (tt)                                 146              uA      CI, extracted comparator
Current of the weakest unit at VOUT 0.95 V               52.4     118      205      uA      CI, extracted array
Off current of all 34 units                              0.90              3.55     nA      CI, extracted array
Comparator offset, nominal                               0.18              1.11     mV      CI, extracted comparator
CLK to UP at 2 mV overdrive                              0.31     0.53     1.04     ns      CI, extracted comparator
CLK to CKR                                               1.23     1.36     1.56     ns      CI, extracted comparator
Comparator input noise, preamplifier                     186      259      594      uV rms  CI model bench, estimate
Model undershoot against the transistors                 0.20              14.1     %       CI model bench
=======================================================  =======  =======  =======  ======  ========================

The typical column is tt at the VREF end that the row's worst case falls on. Supply current is a
typical-corner figure by definition. The register's own power comes from the flow (next section)
and is not in the supply current.

The comparator's input noise is an estimate and is marked as one. ngspice has no periodic noise
analysis and its devices are silent in transient, so the model bench runs .noise on the
preamplifier with the latch precharged and refers the output noise, integrated from 1 kHz to
100 GHz, to the input through the preamplifier's DC gain. The latch's own noise, divided by that
gain, is left out. The preamplifier's gain is lowest at ss_hot with VREF at 0.95 V (5.2).

Register
--------

The register is placed and routed by the kit's stock OpenROAD flow on sg13g2_stdcell (the
``flow`` bench of the CI run). Timing is with a 5 %
derate, each Liberty corner in its own session, UP constrained at the extracted comparator's
arrival at ss_hot.

=================================================  ==========  ======  =====================
Figure                                             Value       Unit    Corner
=================================================  ==========  ======  =====================
Routing and antenna violations                     0                   after detailed routing
Worst setup slack (UP to D)                        -0.022      ns      slow
Worst hold slack                                   0.122       ns      fast
Clock insertion, CKR to the flip-flops             0.342       ns      slow
UP to D with setup                                 0.845       ns      slow
CKR to EN                                          0.289       ns      fast, earliest
CKR to EN                                          0.734       ns      slow, latest
Power, UP toggling on half the cycles              2.32        mW      typical
=================================================  ==========  ======  =====================

The register's power is reported, not bound, and is not part of the supply current above. Most
of it is the clock pins of the 37 flip-flops and the clock tree at 500 MHz. The setup slack is
the one unmet flow figure: UP from the drawn comparator comes 22 ps too late for the slowest
select path, so at ss_hot a decision made at small overdrive is taken one cycle later. The
whole-circuit runs model this through the d_cosim bridge, which delays UP by the flow's 0.845 ns.

Curves
------

All curves are from the CI run named above, with the comparator and power array extracted and
the output capacitor schematic. The script that draws them is ``benches/plot_datasheet.py``.

.. image:: datasheet_step.png
   :alt: VOUT after the 0.2 to 0.8 mA load step at the three corners

.. image:: datasheet_mean_error.png
   :alt: Mean output error over load and reference, with the mismatch samples

.. image:: datasheet_startup.png
   :alt: Start-up from reset at the three corners

.. image:: datasheet_rise.png
   :alt: Rise after a 0.90 to 0.95 V reference step at the three corners

======================================  ======================================
Comparator layout                       Power array layout
======================================  ======================================
.. image:: sawreg_cmp.png               .. image:: sawreg_array.png
======================================  ======================================

Unmet figures
-------------

Every locked row of the regulator is met at every corner. One locked row of the register is
missed, its setup slack from UP at the slow corner (-0.022 ns, see Register). The comparator
misses four of its own design budgets. These stand in the project's pending list with their
best figures and the attempts made:

* Offset sigma over 20 mismatch samples is 4.02 mV at tt, 4.97 mV at ss_hot and 3.17 mV at
  ff_cold (schematic design runs) against 4 mV. In CI one ff_cold sample of the offset bench
  stops on a time step too small, so the row has no CI value.
* CLK to UP at 2 mV overdrive is 1.04 ns at ss_hot against 0.70 ns (CI, extracted).
* A flip at 0.5 mV overdrive is not resolved within the cycle at tt and ss_hot, so the gap from
  UP to CKR has no value there. The register then acts on the previous decision at worst, which
  the step and regulation rows include.
* At the crossings outside CI (slow and cold, and fast with slow passives) the 2 mV step run gives
  no decision within the cycle. The whole-circuit step run meets its rows at every crossing.

The ripple stretch target of 6 mV is missed at tt (7.25 mV), and the 80 uA stretch target of
supply current is missed (135.5 uA).

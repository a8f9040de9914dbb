Sawreg datasheet
================

Sawreg is a clocked digital low-dropout regulator for the core domain of a microcontroller on
IHP SG13G2. It supplies 0.80 to 0.95 V, set by the VREF pin, at 0.1 to 1.5 mA from a 1.08 to
1.32 V input, between -40 and 85 C. A 500 MHz comparator compares VOUT with VREF at every rising
clock edge. Two power units follow each decision within the cycle (the proportional pair), and a
32-bit thermometer register moves one unit when four decisions in a row agree (the integral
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
register counts up from zero and VOUT reaches VREF within about 0.5 us. Because the loop only
sources current, VOUT first overshoots VREF by up to 0.24 V while the load is light (startup
bench, ff_cold, VREF 0.8 V). A load that cannot take that overshoot must stay off until the start
is over.

The load-step figures hold for a step from the steady limit cycle. After a release to a light
load the register winds down below the code that the load needs while VOUT is still above VREF,
so VOUT is back within 10 mV of VREF before the loop is steady. A 0.2 to 0.8 mA step that comes
then can undershoot by more than 90 mV at the slow corners.

A change of VREF is followed within 50 ns for a 50 mV step. VREF sees only the hold capacitor and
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
b06de71, whose ``model`` and ``flow`` benches are named as such. The load step is taken at its
worst time over the limit cycle, which the cycle model finds from the transistors' own loop
state at 32 candidate clock edges. Before the step the load has been at 0.2 mA long enough for
the limit cycle to be steady.

=======================================================  =======  =======  =======  ======  ========================
Characteristic                                           Min      Typ      Max      Unit    Source
=======================================================  =======  =======  =======  ======  ========================
Mean output minus VREF, 0.1 and 1.5 mA                   -0.58    0.99     1.88     mV      CI, extracted core
Same with mismatch, 5 samples a corner                   -4.01             3.46     mV      CI, extracted core
Ripple peak-to-peak at 1 mA                              1.96     5.50     5.67     mV      CI, extracted core
Undershoot, 0.2 to 0.8 mA step, 1 ns edges, worst time   17.9     52.8     71.6     mV      CI, extracted core
Settling to 10 mV after that step                        19.6     105      110      ns      CI, extracted core
Rise time, VREF 0.90 to 0.95 V at 0.3 mA                 26.1     32.3     48.8     ns      CI, extracted core
Start-up from reset release to within 30 mV              332      503      508      ns      CI, extracted core
Start-up peak above VREF                                 89       204      237      mV      CI, extracted core
Supply current beyond the load at 0.1 mA (tt)                     128.4    130.6    uA      CI, extracted core
Comparator and clock current (tt)                                 146               uA      CI, extracted comparator
Current of the weakest unit at VOUT 0.95 V               52.4     118      205      uA      CI, extracted array
Off current of all 34 units                              0.90              3.55     nA      CI, extracted array
Comparator offset, nominal                               0.35              0.47     mV      CI, extracted comparator
Comparator offset sigma, 20 samples, VREF 0.9 V          2.74              4.85     mV      CI, extracted comparator
CLK to UP at 2 mV overdrive                              0.17     0.27     0.49     ns      CI, extracted comparator
UP at a 0.5 mV flip to CKR                               0.99     1.06     1.06     ns      CI, extracted comparator
CLK to CKR                                               1.24     1.37     1.58     ns      CI, extracted comparator
EN after CLK on a stepping cycle                         1.98     2.11     2.34     ns      CI step bench, extracted
Preamplifier DC gain                                     5.19     6.58     8.68             CI model bench, extracted
Comparator input noise, preamplifier                     173      228      290      uV rms  CI model bench, estimate
Model undershoot against the transistors                 0.58              2.36     %       CI step and model benches
Model ripple at 1 mA                                     1.32     2.50     6.10     mV      CI regulation bench, model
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
``flow`` bench of the CI run). Timing is with a 5 % derate, each Liberty corner in its own
session. UP is constrained at the comparator's flip gap budget rather than at a measured
figure: its input delay is the 2 ns period less the 0.71 ns budget plus 0.1 ns for 45 % duty.

=================================================  ==========  ======  =====================
Figure                                             Value       Unit    Corner
=================================================  ==========  ======  =====================
Routing and antenna violations                     0                   after detailed routing
Worst setup slack (UP to D)                        0.060       ns      slow
Worst hold slack                                   0.124       ns      fast
Clock insertion, CKR to the flip-flops             0.341       ns      slow
UP to D with setup                                 0.858       ns      slow
CKR to EN                                          0.286       ns      fast, earliest
CKR to EN                                          0.737       ns      slow, latest
Power, UP toggling on half the cycles              2.47        mW      typical
=================================================  ==========  ======  =====================

The register's power is reported, not bound, and is not part of the supply current above. Most
of it is the clock pins of the 37 flip-flops and the clock tree at 500 MHz. EN moves 2.34 ns
after CLK at ss_hot on a stepping cycle (``step`` bench), after the next CLK edge, which the
loop model allows up to 2.6 ns.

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

Every locked row is met at every corner. The comparator's offset sigma at ss_hot is 4.85 mV at
VREF 0.90 V and 4.82 mV at 0.95 V against its own 4 mV target, which the project lists as open.
The mean output with mismatch, which that target serves, is within -4.0 to +3.5 mV against
±20 mV. The supply current is 130.6 uA against the 110 uA design target and the 80 uA stretch
target, and the comparator draws 146 uA against its own 50 uA. At tt the cycle model's ripple
is 2.5 mV against the transistors' 5.5 mV, so the model's ripple is held to the transistors'
only at ff_cold, where it agrees within 7.7 %.

Design notes
============

Each note is a failure met while designing Sawreg: what was seen, why, and what was changed.
Figures name the run that made them.

Loop
----

Plain integral loop limit-cycles
   Symptom: the cycle model (``make model``) with the register stepping on every decision and no
   proportional pair gave 102 mV of ripple at 1 mA at ff_cold and 21 mV at ss_hot, and never
   settled to 10 mV within 300 ns of the load step.
   Cause: one unit a cycle into 180 pF, with a load time constant of 90 to 170 periods, is a
   double integrator.
   Fix: the proportional pair and three agreeing decisions a register step. The same model then
   gives at most 11.3 mV at ff_cold over 240 to 300 uA of unit current and 0.3 to 0.8 ns of pair
   latency, 60 mV of undershoot and 87 ns of settling at ss_hot.

Two decisions a step ripple too much at ff_cold
   Symptom: with the pair and two decisions a step, the cycle model's worst ripple at ff_cold was
   16.7 mV. Four decisions gave 8.0 mV but 71 mV of undershoot and 110 ns of settling at ss_hot.
   Cause: the ripple at ff_cold is not monotonic in the unit current, and a slower register lets
   the droop run longer.
   Fix: three decisions a step (G_D = 1/3). Its worst case, 11.3 mV at 290 uA and 0.4 ns, is
   under the 12 mV row with little margin, so the unit's spread is held at 5.3 to 5.9.

Pair size
   Symptom: in the cycle model a one-unit pair left 29 mV of ripple at ff_cold and never settled,
   and a four-unit pair gave 21 mV.
   Cause: a small pair cannot break the double integrator, and a large one is itself a coarse
   step.
   Fix: a pair of two units. The rows are in the ``make model`` report.

Integral latency past the next clock edge
   Symptom: the first cycle model gave 84 mV of undershoot and 149 ns of settling at ss_hot for an
   integral latency of 2.3 ns, against 60 mV and 87 ns at 1.9 ns, so EN looked bound to settle
   before the next CLK edge.
   Cause: the model scheduled the whole count at every decision from the conducting count. With
   the latency above one period, the next decision was taken before the last step conducted and
   scheduled the same count again, which halved the integral gain. The register itself steps
   from its own count.
   Fix: the model keeps the register's count, updated at each decision, and the conducting count
   follows it after the latency. ``make model`` now gives 59.7, 60.3, 61.0 and 61.4 mV of
   undershoot and 86.6 to 88.1 ns of settling at ss_hot for 1.5, 1.9, 2.3 and 2.6 ns, and 63.7 mV
   and 121 ns for 4 ns, which is a register acting on the previous decision. EN may therefore
   land after the next CLK edge, but the register must take the current decision. A test holds
   the undershoot continuous across 1.9 and 2.1 ns.

Comparator
----------

Latch node shared with a port
   Symptom: the SR latch never changed state.
   Cause: an internal net ``up`` was the same net as the port ``UP``, because ngspice ignores
   case.
   Fix: the internal nets were renamed.

Hysteresis from the latch load
   Symptom: a NAND SR latch on the StrongARM outputs gave several mV of hysteresis.
   Cause: the latch's input capacitance depends on its state, so the two StrongARM outputs were
   loaded unequally.
   Fix: each StrongARM output drives one inverter only. UP and its complement are driven during
   evaluation and held through precharge by a cross-coupled keeper pair, which is the SR latch of
   this design.

Slow fall of PEN
   Symptom: with a NOR latch, PEN fell 1.1 ns after CLK at ss_hot.
   Cause: the series PMOS of the NOR gate and one more stage on the way to the pair.
   Fix: PEN is driven straight from the decision pulses, with a keeper, so the pair switches one
   stage after the latch. The cmp bench gives 0.82 ns at ss_hot in the CI run against the 0.5 ns
   budget, which is still missed. The cycle model at ss_hot with a 0.9 ns pair latency gives
   57 mV of undershoot, so the loop tolerates it.

CKR polarity
   Symptom: with three stages after the buffered clock, CKR came out in phase with CLK.
   Fix: four stages, so that CKR follows the falling clock edge. It rises 1.12 to 1.28 ns after
   CLK over the three corners.

Memory of the last decision
   Symptom: at ss_hot a 0.5 um output precharge against a 2 um latch PMOS left several mV of the
   previous decision in the next one.
   Fix: stronger precharge devices (0.7 um on the outputs).

Offset, speed and current of the StrongARM
   Symptom: with the kit's mismatch models the offset sigma is about 10 mV at tt against the
   3 mV budget (24 samples in a design run). In the CI run of 2026-12-24, CLK to UP is 0.70 ns at
   ss_hot against 0.35 ns, and the block draws 112 uA at tt against 50 uA. The mean output with
   mismatch reaches -20.23 mV at ss_hot in the same run.
   Cause: the latch NMOS sets the decision at 1.08 V, because the latch's common mode settles
   near 0.52 V where both latch devices are subthreshold at ss_hot. The input pair's own channel
   charge costs about 28 uA.
   Fix: the double-tail comparator of release 0.2, in the notes below. It brings the sigma to
   6.6 mV at tt (cmp bench, 20 samples, schematic) but not to the 4 mV budget, and it draws more.

Double-tail latch that never reset
   Symptom: in the first double-tail design (10 um by 1 um input pair, 0.5 um precharge) the
   preamplifier nodes rose only to 0.47 V during the low phase at ss_hot and the latch outputs
   never changed.
   Cause: the precharge also charges the pair's common source and gate-source capacitance
   through the pair, more than 100 fF for 10 um2 of input devices.
   Fix: 5 um2 of input pair (10 um by 0.5 um) and 1 um precharge devices.

Slow double-tail at ss_hot
   Symptom: CLK to UP at 2 mV was 1.04 ns at ss_hot (probe deck, schematic), and the
   preamplifier gave only 2.7 times its input before the latch fired.
   Cause: two clock inverters ahead of the first stage cost 0.15 ns, and a 2 um tail ran the
   pair in strong inversion, so its nodes fell fast and with little gain.
   Fix: the first stage is clocked straight from CLK, the tail is 0.6 um, and the latch devices
   are 3 um wide. CLK to UP became 0.65 ns at ss_hot in the cmp_timing bench.

Latch tail timing sets the offset
   Symptom: with 20 mismatch samples at tt the sigma moved between 6.5 and 10.5 mV when only the
   latch tail's clock moved by a few tens of ps, earlier or later.
   Cause: the preamplifier's difference reaches the latch only while XMRV and XMRR are
   switching off. A tail that turns on early lets the latch decide on its own devices, and one
   that turns on late finds both outputs already released.
   Fix: the latch tail is one inversion after CLK, with the load on that inverter kept as tuned.
   A tail switched by the preamplifier nodes themselves was 0.4 ns slower at ss_hot.

Offset shares of the double-tail
   Symptom: 6.5 mV sigma at tt (20 samples, design run, schematic) with 1 um by 0.13 um release
   devices and 3 um by 0.13 um latch NMOS.
   Cause: with the others' mismatch removed (mm_ok=0 in a scratch copy) the latch gave 5.5 mV,
   the release devices 3.6 mV, the input pair 2.5 mV and the rest 0.2 mV.
   Fix: 0.26 um latch NMOS and 2 um by 0.26 um release devices, which gave 4.9 mV at tt in the
   design run. The committed netlist gives 6.6 mV at tt and 6.7 mV at ff_cold in the cmp bench
   (20 samples, schematic), so the 4 mV budget is still missed. Note that the mismatch draws
   follow the order of the devices in the netlist, so a 20-sample sigma moves by about a sixth
   from one netlist to the next. The block draws 157 uA at tt in the cmp_timing bench (0.1:
   112 uA), mostly the preamplifier's charge (51 uA) and the latch's crowbar current while the
   release devices still conduct.

Power unit
----------

Switch without degeneration
   Symptom: a W/L = 18 switch with no series resistor carried 93 uA at ss_hot, far above the
   52 uA target, and 6.5 times that at ff_cold.
   Cause: the estimate of the switch's headroom was pessimistic.
   Fix: a 5 um switch with a 2 um by 13 um rppd in series, found by sweeping width against
   resistor length. The unit bench gives 52.4 uA at ss_hot and 287 uA at ff_cold and 0.80 V, a
   spread of 5.48.

Slow gate edge
   Symptom: a 1 um and 1.5 um driver gave a 97 ps gate edge at ss_hot with 20 fF more on EN.
   Fix: 1.5 um and 3 um, which gives 65 ps in the unit bench at ss_hot.

Bench measures that print themselves
   Symptom: a ``meas`` inside ``.control`` prints its own ``name = value`` line, which the
   sign-off reads as a figure, and a ``>`` in a ``let`` was taken as output redirection.
   Fix: every ``meas`` in a bench writes to ``/dev/null``, and comparisons use nested ``if``.

Register
--------

Wide d_cosim output vector
   Symptom: with one 35-bit output vector, one DN decision showed EN31 high.
   Cause: the shim that ``ngspice vlnggen`` generates tests output bits with ``1 << i`` on an
   int, so bits from 31 up read wrong.
   Fix: the wrapper has two output vectors, the 3-bit state and the 32-bit EN, and the order is
   checked by ``tests/test_shift.py``.

Gates behind UP after synthesis
   Symptom: after Yosys and ABC on the slow Liberty, UP passed two or three gates to the D pins.
   Cause: the hold case was folded into clock enables and UP merged into the agreement logic.
   Fix: the select mux is its own module with ``keep_hierarchy``, so every D pin sees UP through
   one mux2 select. The flow must keep that module (``read_slang`` flattens unless told).

Missing simulation library
   Symptom: ngspice prints ``failed to load simulation binary`` and runs on with every register
   output low, exiting with 0.
   Cause: d_cosim treats a missing library as a warning.
   Fix: ``make`` builds the library before any bench, and the sign-off voids a run whose log
   holds that message.

Benches
-------

A collapsed output voided the regulation bench
   Symptom: with the comparator's inputs swapped on purpose, the regulation bench gave no figure
   (``the load never stays at 1.5 mA for 100 cycles``) instead of a large error.
   Cause: the measurement found its windows on the drawn load current, and the sink fades below
   0.1 V, so a collapsed VOUT took the plateaus away with it.
   Fix: the decks write the programmed load (``v(load_ma)``) and the windows are found on it. A
   test of the measurement covers a collapsed output.

Simulation
----------

Whole-circuit run time
   Symptom: the step bench (700 ns) took 222 s at tt, about 320 s a simulated microsecond, with
   ``method=gear reltol=1e-4``.
   Cause: every clock cycle has a dozen fast edges in the comparator, so the time step averages
   10 ps whatever the .tran step.
   Fix: ``reltol=1e-3``, which ran the same 100 ns of the deck in 15.0 s with gear integration
   against 29.7 s.

Time step too small with trapezoidal integration
   Symptom: with ``reltol=1e-3`` and the default trapezoidal method, the regulation bench at
   ff_cold, VREF 0.95 V and mismatch sample 3 stopped at 95 ns with ``Timestep too small``.
   Cause: not traced to a device. Trapezoidal integration is prone to numerical ringing on fast
   edges, which gear integration damps.
   Fix: ``method=gear reltol=1e-3`` for every run. The same sample then ran to the end (err_mv
   of 11.9 and 11.4 mV). Trapezoidal integration had been 20 % faster.

Layout rules
------------

Two wide lines hid each other's space
   Symptom: in a first version of ``layout/rules.py``, two Metal1 lines 0.31 um wide and 0.21 um
   apart over a 20 um run passed M1.e, while a 0.31 um line beside a 0.2 um one at the same space
   failed.
   Cause: the check measured Metal1 against its own wide lines (Metal1 shrunk by half the wide
   width and grown back) with ``separation_check``, which shields by default. When both lines are
   wide, every edge of the first input lies on an edge of the second, and the space between the
   lines is shielded. With shielding off the same check finds it.
   Fix: the wide lines' own ``space_check`` is added to the separation check. The known-answer
   test ``test_two_wide_lines`` covers M1.e, M3.e, M1.f and TM2.bR.

Layout
------

Start-up current of a unit
   Symptom: with the output at 0 V a unit carries 717.5 uA at ff_cold (schematic,
   ``signoff sim signoff/sawreg.toml unit --corner ff_cold --at vout=0``), 2.5 times the 287 uA
   at 0.80 V, so the whole array takes 24.4 mA during start-up.
   Cause: the resistor sees the whole input until the output rises.
   Fix: VIN and VOUT run on 3 um TopMetal1 straps, rated 45 mA, and each drain line is doubled
   on Metal2.

pSD gap between the driver and the switch
   Symptom: DRC found pSD.b (0.31 um) in every unit, between the driver PMOS and the switch.
   Cause: each pmos PCell draws its own pSD 0.18 um beyond its Activ, which left 0.09 um between
   the two devices.
   Fix: a pSD bridge joins them.

EN contact too close to the NMOS
   Symptom: Gat.d and Cnt.f at the first drain contact of every driver NMOS.
   Cause: the poly pad of the EN contact reached up to the NMOS Activ.
   Fix: the pad ends 0.22 um below the Activ and only the gate line continues up.

Buried layer of the NWell tie
   Symptom: NBL.b (1.5 um) at every NWell tie.
   Cause: the ntap1 PCell draws nBuLay around its tie, and the DRC deck derives a buried layer
   from any NWell wider than about 3 um, here the 3.65 um strip over the PMOS, 0.72 um away.
   Fix: the tie is drawn plainly as Activ, Cont and Metal1 in the NWell.

No subcircuit for the unit in LVS
   Symptom: LVS stopped with ``the schematic of sawreg_array has no .subckt sawreg_unit``.
   Cause: the unit is no longer a cell of the sign-off, because a listed parent hides its child's
   layout, so nothing supplied its subcircuit.
   Fix: both configurations give the array's schematic as its own netlist and the unit's.

Gate probe renamed on the extracted array
   Symptom: the unit bench on the extracted array gives no figure, because ``measure.py`` finds
   the column ``v(xarray.xunit0_gate)`` in ``unit.dat`` where it expects
   ``v(xarray.xunit0.gate)``.
   Cause: the extracted netlist is flat with ``x1/n`` named ``x1_n``, and the sign-off rewrites
   the deck's probe to that name, which ``wrdata`` then uses as the column's name.
   Fix: the bench copies the gate into a vector of its own (``gate0``) and writes that. The unit
   row is then met on the extracted array (52.42 uA at ss_hot, ``signoff sim signoff/sawreg.toml
   unit --corner ss_hot``, and 287.0 uA at ff_cold and 0.80 V).

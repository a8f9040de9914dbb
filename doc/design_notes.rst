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
   Fix: none yet. Wider or longer latch devices and a double-tail variant did not help. A
   preamplifying first stage is the next step, in release 0.2 with the mismatch run.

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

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

Simulation
----------

Whole-circuit run time
   Symptom: the step bench (700 ns) took 222 s at tt, about 320 s a simulated microsecond, with
   ``method=gear reltol=1e-4``.
   Cause: every clock cycle has a dozen fast edges in the comparator, so the time step averages
   10 ps whatever the .tran step.
   Fix: ``reltol=1e-3`` with trapezoidal integration, which ran the same 100 ns of the deck in
   11.8 s against 29.7 s.

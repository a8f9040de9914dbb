Design review
=============

The plan was reviewed before any block was designed, by working concrete cases through it at the
worst corner with real loads, and again after the fix of the first finding changed the loop. A
second review read the plan and the specification later and added case S1. Each row names the run
or test that now covers it. A row whose part is not built yet says so and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - The plain loop, one unit a cycle into 200 pF, is a double integrator. It limit-cycles at
       1 mA with tens of mV peak to peak and never settles to 10 mV.
     - high
     - Proportional-integral loop. Two more units switch straight from the SR latch every cycle,
       and the register steps once four decisions agree (three until release 0.5, see H3). The
       rppd in each unit limits the spread
       of unit current.
     - ``regulation`` ripple_mv and ``step`` settle_ns at every corner. The cycle model's plain-loop
       run is in the design notes (``make model``).
   * - R2
     - Kickback of the StrongARM lands on VREF, which is fed through 1 kOhm. About 25 fC a cycle on
       70 fF is tens of mV of systematic offset.
     - high
     - A 10 pF cap_cmim holds VREF inside ``sawreg_cmp``. Its 10 ns time constant is counted in the
       rise time.
     - ``cmp`` offset_mv with the 1 kOhm source and the hold capacitor, ``regulation`` err_mv,
       ``rise`` rise_ns.
   * - R3
     - CI time was undercounted by about a factor of three, and a 5 ps time step tripled it again.
     - high
     - Three corners in CI, crossings outside it, a .tran step of 50 ps or more, a 1.2 us
       regulation deck that starts precharged, and bench times reported.
     - The bench time table and the core-seconds per simulated microsecond in the README, from
       the CI run.
   * - R4
     - A register on the falling clock edge misses its clock-to-EN budget on the slow Liberty,
       because the kit has no falling-edge flip-flop.
     - medium
     - The register is clocked by CKR, a rising edge made inside ``sawreg_cmp``. The d_cosim
       output bridge takes the slow Liberty's clock-to-output.
     - ``cmp`` ckr_ns; the bridge figures and their Liberty source beside the models in
       ``spice/sawreg_shift.sp``. The flow's slack at slow and fast corners is not built yet.
   * - R5
     - The undershoot taken as the minimum over 200 ns catches limit-cycle troughs, and at ff_cold
       it moves 3 mV with the step's clock phase.
     - medium
     - Undershoot is the mean over 50 ns before the step minus the minimum in the 100 ns after.
       The step's midpoint is 0.25 ns after a clock edge.
     - ``step`` bench and ``tests/test_measure.py``.
   * - R6
     - With a 20 mV band the start-up time jumps to the end of the run at ff_cold, where the
       sourcing-only loop leaves VOUT 16 to 22 mV high for long stretches.
     - medium
     - A 30 mV band over a 2.2 us run, so a regulator still outside at 2 us fails, and the peak
       above VREF is printed.
     - ``startup`` t_start_ns and peak_mv at every corner.
   * - R7
     - A settling measure that waits for an exit from the 10 mV band voids the run when VOUT never
       leaves it.
     - medium
     - settle_ns is 0 when VOUT never leaves the band, and the record runs 300 ns past the step.
     - ``tests/test_measure.py`` covers a step that leaves the band and one that never does.
   * - R8
     - A register clocked 0.45 to 0.6 ns after CLK cannot take the current decision on the slow
       Liberty. Acting on the previous decision settled in 231 ns at ss_hot.
     - high
     - CKR rises 1.1 to 1.3 ns after CLK. Both next states are precomputed from the stored
       decisions, so UP passes one buffer and one mux to the D pins.
     - ``cmp`` ckr_ns; ``rtl/sawreg_shift.sv``; ``step`` at every corner.
   * - R9
     - The unit spread cannot fall below about 5.3, and the ripple at ff_cold and 0.80 V is not
       monotonic in unit current. Two decisions a step reached 12.7 mV at some currents.
     - medium
     - Budget the spread at 5.3 to 5.9 and step after three agreeing decisions (four from release
       0.5, see H3). Print the pair's latency at each corner.
     - ``unit`` i_unit_ua at ff_cold and 0.80 V (stretch row unit_spread_ff_cold), ``cmp``
       pair_ns, ``regulation`` ripple_mv at every corner, and the cycle model's sweep over 240 to
       300 uA and 0.3 to 0.8 ns.
   * - R10
     - A model restarted from VOUT and the count alone guesses the pair and the register's phase,
       and was off by up to 58 % at ff_cold.
     - medium
     - The d_cosim wrapper's output vector carries the phase and stored decision, and the step
       bench prints them with the pair at the step.
     - ``step`` count_at_step, pen_at_step, phase_at_step and dir_at_step, and the ``model``
       bench, which starts the model at the clock edge before the step from the units on, the
       pair and the register's own count, phase and stored decision of its own step run
       (``tests/test_model_bench.py`` reads that state with the register ahead of and behind the
       units).
   * - S1
     - err_pct has no sign defined, and the agreement row has only a maximum. A model at 8 mV
       against 16 mV of transistor undershoot reads -50 % and passes.
     - high
     - err_pct is defined as 100 x abs(model - transistors) / transistors, and its test must take
       a model both too low and too high.
     - ``model/loop.py`` err_pct, which the model bench calls, tested in ``tests/test_loop.py``
       with the model 10 % too high and too low, both ways round, and with a zero, negative,
       non-finite or missing transistor figure, which must fail. The unit_narrow_resistor fault moves the model bench's I_PMOS from 52.42 to
       41.86 uA at ss_hot with VREF 0.95 V, and the model follows the transistors' undershoot to
       73.23 against 73.36 mV (``signoff sim signoff/sawreg.toml model --corner ss_hot --at
       vref=0.95`` on a copy with the fault's patch applied, extracted core).

Review of release 0.1
---------------------

Release 0.1 was read netlist by netlist and bench by bench, its CI was run on a clean clone, the
step waveforms were read at every corner and the comparator was run with mismatch (V1 to V6). A
second pass worked the updated plan against the as-built netlists (V7 to V10).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - V1
     - The mean output with mismatch reached -20.23 mV at ss_hot. The StrongARM's offset sigma was
       10 mV at tt, set by the latch NMOS pair (11.2 mV alone) because at 1.08 V the four-high
       stack decides before the input pair has gained.
     - high
     - A resistor-loaded static preamplifier ahead of a double-tail latch, untrimmed, with the
       offset sigma budgeted at 4 mV at every corner. Two double-tail rounds without it gave 6.6
       and 9 mV, and the static stage 3.2 to 5.0 mV on the schematic. Drawn, the block's wires
       slow the preamplifier, and the sigma is still over budget (``signoff/pending``), while the
       mean output with mismatch is met.
     - Row ``cmp_offset_sigma`` (20 fixed-seed samples a corner, sigma at most 4 mV) and the
       locked ``mean_output`` row with five samples a corner, both on the extracted comparator.
   * - V2
     - CI took 32 minutes on 8 cores before any extraction, 70 % of it in 36 regulation runs of
       1.2 us.
     - medium
     - The regulation deck holds each load only as long as its window needs, 970 ns in all, and
       every run uses the KLU solver, 20 % faster on the extracted netlists. No required run is
       dropped.
     - The README's time table from the CI run.
   * - V3
     - CKR follows CLK's falling edge, so the register's sampling point moves with the clock's duty
       cycle.
     - medium
     - The port table states 45 to 55 % duty, and the benches take the duty as a parameter.
     - ``make crossings`` runs the comparator and step benches at both duty ends at ss_hot and
       ff_cold (``doc/crossings.rst``).
   * - V4
     - The d_cosim bridges left out the clock tree's insertion delay of about 0.19 ns.
     - medium
     - The CKR bridge carries 0.19 ns. The flow's own figure replaces it once the flow is built.
     - ``step`` at every corner, which prints ckr_ns and en_ns; ``tests/test_shift.py`` holds
       CKR to EN at the insertion delay plus the clock-to-output.
   * - V5
     - UP at 0.70 ns and CKR at 1.28 ns left 0.58 ns at ss_hot for the buffer, mux and setup.
     - medium
     - The comparator bench prints the gap from UP to CKR at 2 mV and at 0.5 mV of overdrive, and
       a row holds the 0.5 mV gap against the slow Liberty's path and setup less the insertion
       delay.
     - The comparator timing bench at every corner.
   * - V6
     - The comparator bench loaded VOUT with a cap_cmim larger than the kit's largest device.
     - low
     - The bench loads VOUT with ``sawreg_cout``.
     - The comparator benches.
   * - V7
     - A flip of UP never has more overdrive than one cycle's change of VOUT (1.16 mV at ss_hot),
       so it resolves later than the 2 mV figure, while the 1 ps input bridge let the register
       take UP as soon as it moved.
     - high
     - The UP bridge carries the UP-to-D path and setup from the slow Liberty (0.69 ns), so every
       whole-circuit run samples UP when the flip-flops would, and CKR sits later (1.37 ns after
       CLK at ss_hot) so that a flip at 0.5 mV meets setup at ss_hot and 45 % duty. EN may land
       after the next CLK edge. The drawn comparator is slower than that budget, so the row on
       the flip stands in ``signoff/pending``.
     - The comparator timing bench at 0.5 mV; ``step`` and ``regulation`` at every corner with the
       bridge delays; the 45 % duty end in ``make crossings``.
   * - V8
     - The cycle model scheduled the whole count from the conducting count at each decision, so
       an integral latency above one period halved the integral gain (84 mV and 149 ns for
       2.3 ns).
     - high
     - The model keeps the register's own count and lets the conducting count follow it. The
       latency sweep and its design note were redone (60 to 61 mV and 87 to 88 ns for 1.9 to
       2.6 ns at ss_hot, model).
     - ``tests/test_cycle.py`` (undershoot continuous across 1.9 and 2.1 ns; a step decided while
       the last is in flight); ``make model``.
   * - V9
     - The sigma runs, the extracted netlists and the model bench bring the required runs to 28
       to 33 minutes of simulation before DRC, LVS and extraction.
     - medium
     - The offset samples run a short deck of their own, the regulation deck is shorter, and the
       drawn blocks' configurations run beside the whole-circuit one in CI.
     - The README's time table and its core-seconds per simulated microsecond on the extracted
       netlists.
   * - V10
     - UP and CKR carried 15 and 21 fF in the top but 2 and 3 fF in the comparator bench, and the
       EN lines no wire load at all.
     - medium
     - The comparator bench loads UP and CKR with the top's wires and the register's pins, and
       ``sawreg_top`` gives each EN line 15 fF. The step bench prints CKR and EN times at the
       step.
     - The comparator timing bench; ``step`` ckr_ns and en_ns at every corner.

Review of releases 0.2 and 0.3
------------------------------

Releases 0.2 and 0.3 were read netlist by netlist and bench by bench, and their CI was run on a
clean clone (W1 to W10). The plan for the next releases was then worked again (F1 to F5), and
so was the work order of release 0.4 (G1 to G4). Release 0.4 holds the fixes. Release 0.4 was
then reviewed (H1 to H4), and so were the work orders of releases 0.5 and 0.6 (J1, J3, J4);
release 0.5 holds those fixes. K1 was found on release 0.5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - W1
     - The drawn comparator was 50 to 60 % slower than its schematic (1.04 against 0.65 ns at
       ss_hot), because it was one long row with every net on a track along the block.
     - high
     - A compact redraw, with the preamplifier as one matched group and the StrongARM cluster
       beside it.
     - ``sawreg_cmp.toml`` row cmp_drawn_delay (extracted over schematic CLK to UP, at most
       1.15 at ss_hot, both printed by the ``cmp_match`` bench).
   * - W2
     - The register's setup slack at the slow corner was -0.022 ns, with UP's input delay taken
       from a measured 2 mV figure.
     - high
     - UP is constrained at its flip gap budget (F2, G2).
     - ``flow`` rows flow_setup and flow_setup_margin (at least +0.05 ns).
   * - W3
     - At ss_cold and at ff with slow passives the drawn comparator gave no decision within the
       cycle at 2 mV.
     - high
     - Both crossings are corners of the comparator's own configuration.
     - ``sawreg_cmp.toml`` row cmp_delay at ss_hot, ss_cold and ff_passives_wcs.
   * - W4
     - The offset sigma row had no value, because one ff_cold sample stopped with a time step
       too small.
     - medium
     - The offset bench sets reltol 1e-4 before every transient of its search. No sample is
       dropped or replaced.
     - ``sawreg.toml`` rows cmp_offset_sigma and cmp_offset_sigma_top; the design note on the
       failing sample, which runs to an answer with the fix.
   * - W5
     - The double-tail latch was not the specification's StrongARM, and its release devices
       carried about 36 uA of crowbar current.
     - medium
     - StrongARM with equal inverters and an SR latch behind the preamplifier (F4, G1). No path
       conducts from VIN to VSS but the preamplifier's.
     - ``cmp_timing`` iq_ua (row cmp_current) and the design note on the comparator's current.
   * - W6
     - The regulator drew 125.5 to 135.5 uA at 0.1 mA and tt.
     - medium
     - A target of 110 uA. The StrongARM removed the crowbar, but the regulator still draws
       124.6 to 126.7 uA (CI run at 58a0c47, extracted), so the target is missed.
     - ``regulation`` row supply_current_target (a stretch row, printed).
   * - W7
     - The datasheet's step curve was drawn from points 6 ns apart.
     - low
     - The step tables hold every time point, at most 50 ps apart, and the segments are VOUT's
       own linear slopes between switching events (design note). The plot now refuses a table
       with points more than 0.25 ns apart.
     - ``tests/test_plot_datasheet.py`` (a thinned table fails).
   * - W8
     - The model agreed with the transistors within 14.12 % at ff_cold and VREF 0.80 V, close to
       the 15 % limit, because the comparator's memory delayed the first decision after a step.
     - medium
     - The equalizers clear the preamplifier between decisions. The target is 10 %, and CI at
       58a0c47 gives 0.56 to 3.01 %.
     - ``model`` row model_agreement.
   * - W9
     - doc/crossings.rst predated the flow's delays in the bridges.
     - low
     - ``make crossings`` was run again on the new comparator.
     - doc/crossings.rst, which names its commit.
   * - W10
     - ``make demo`` stopped on a clean clone, because nothing built the layouts it simulates.
       ``make sim`` had the same gap.
     - medium
     - Both targets build the layouts and the register.
     - CI runs ``make demo`` on a fresh clone with an empty HOME (G3).
   * - F1
     - At ss_hot with VREF 0.95 V the preamplifier's pair left saturation and its gain fell to
       about 1.5.
     - high
     - PMOS bleed sources beside the rhigh loads keep the drop at 0.21 V with a gain of 5.2 and
       the pair 63 mV above its saturation voltage.
     - ``sawreg_cmp.toml`` row preamp_gain (at least 5 at ss_hot, VREF 0.9 and 0.95 V); the
       offset, delay and flip rows at VREF 0.95 V.
   * - F2
     - The setup target took UP at a measured figure and 50 % duty.
     - high
     - The flow takes UP at the period less the flip gap budget plus 0.1 ns.
     - ``sawreg.toml`` row cmp_gap_flip; the flow rows; ``step`` en_ns.
   * - F3
     - A fast run of the adaptive mode that ends at a rail stores a wrong step back.
     - medium
     - The adaptive mode is not built yet.
     - Nothing yet: the adaptive mode is later work.
   * - F4
     - A NAND SR latch straight on the StrongARM's outputs loads them unequally and feeds back
       into them.
     - medium
     - Each StrongARM output drives one inverter of the same size, and the NOR latch sits behind
       them.
     - ``cmp`` offset rows (hysteresis shows as offset).
   * - F5
     - Equalizers gated per side from the decision kick the two outputs unequally.
     - medium
     - Both equalizer gates come from one NOR of the two decision inverters.
     - ``cmp`` offset rows; ``cmp_timing`` gap_flip_ns.
   * - G1
     - A NAND latch behind one inverter on each side would force UP high in every precharge.
     - high
     - A NOR latch behind the single inverters.
     - ``cmp`` and ``cmp_timing`` rows; function_tt.
   * - G2
     - F2's 0.69 ns did not follow from its own figures.
     - medium
     - The budget is derived from the early-derated clock latency (0.309 ns) and rounded to
       0.70 ns. The CKR bridge takes the early-derated latency.
     - ``sawreg.toml`` row cmp_gap_flip and its comment; the flow rows.
   * - G3
     - A demo run after ``make all`` would pass with the W10 bug still there.
     - medium
     - CI clones the commit into a fresh folder and runs ``make demo`` there with an empty HOME.
     - ``.ci/run``.
   * - G4
     - A load drop of 0.3 V saturates the pair but gives a gain of only 3.1 to 3.5.
     - medium
     - The requirement is a gain of at least 5 with the pair saturated, VDS less VDsat printed
       beside it.
     - ``sawreg_cmp.toml`` row preamp_gain; the design note's table of gain and VDS - VDsat.
   * - H1
     - At ss_cold a 0.5 mV flip led CKR by 0.559 to 0.598 ns against the 0.70 ns budget. The
       register needs the same there as at 125 C, so at 45 % duty its setup was violated and
       flip-flops could take different values of UP.
     - high
     - CKR comes 0.17 ns later, from two more minimum-size stages in its falling-edge chain. A
       CKR timed from the rising edge was not taken (J4). UP's minimum input delay in the flow
       was derived again from the new CKR at ff_cold.
     - ``sawreg_cmp.toml`` row cmp_gap_flip at ss_hot, ss_cold and ff_passives_wcs and both
       references; the flow rows; ``step`` en_ns; stretch row cmp_ckr.
   * - H2
     - The step bench stepped once at a fixed time, so its figures were one sample of where the
       limit cycle stood. The cycle model gave 53 to 72 mV over 24 step times at ss_hot and
       0.95 V.
     - high
     - The step bench runs the transistors through 32 candidate edges at 0.2 mA, starts the
       cycle model's step from the loop state at each, and steps the transistors at the worst
       undershoot time and at the worst settling time where that differs.
     - The locked undershoot and settling rows, now on that bench; row step_model_agreement
       (err_pct at the chosen time); the bench's state_match figure.
   * - H3
     - Ripple at ff_cold and 0.80 V was 11.15 mV steady against 12 mV, and it moved between
       limit-cycle patterns with a few percent of unit current.
     - medium
     - The model was held against the transistors' ripple first, and the register now steps every
       four agreeing decisions (design note "Three decisions a step ripple too much at ff_cold").
     - Rows ripple_margin (9 mV, every corner and reference), model_ripple_agreement (20 % at
       ff_cold) and model_ripple (the model's worst over 10 % of unit current, 12 mV).
   * - H4
     - CI took 24 min on one machine and 41 min on another, and the six 2.2 us start-up runs were
       a serial tail.
     - medium
     - CI is budgeted in simulated time: at most 40 us of whole-circuit transient, no run over
       1.2 us. The start-up record ends at 1.2 us, and the mismatch samples run a mean-output
       deck.
     - ``benches/bench_times.py`` at the end of ``.ci/run``, which fails past either budget;
       the README's time table.
   * - J1
     - A separate worst-time step bench and the adaptive mode's rows could not fit the budget.
     - high
     - The step bench itself is the worst-time bench, so no second step bench runs.
     - As H2 and H4.
   * - J3
     - A worst step time chosen by a free-running model is fragile, because it moves with well
       under 1 % of unit current.
     - medium
     - The model starts from the transistors' own state at every candidate edge, and its ripple
       was made to agree first.
     - ``step`` bench (state_match, err_pct); row model_ripple_agreement.
   * - J4
     - A CKR timed from CLK's rising edge scales about 2.4 times between the corners and would
       fail a single gap figure at the fast corners.
     - medium
     - Not taken. CKR stays on the falling-edge chain, two stages longer.
     - ``sawreg_cmp.toml`` row cmp_gap_flip at each of its corners.
   * - K1
     - A 0.2 to 0.8 mA step soon after a release undershoots past 90 mV at the slow corners: the
       register winds down during the overshoot.
     - medium
     - None in the circuit; the datasheet's Operation section says so.
     - No bench; an extracted-core design run, in the message of commit 41f0411.

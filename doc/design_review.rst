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
       and the register steps once three decisions agree. The rppd in each unit limits the spread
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
     - Budget the spread at 5.3 to 5.9 and step after three agreeing decisions. Print the pair's
       latency at each corner.
     - ``unit`` i_unit_ua at ff_cold and 0.80 V (stretch row unit_spread_ff_cold), ``cmp``
       pair_ns, ``regulation`` ripple_mv at every corner, and the cycle model's sweep over 240 to
       300 uA and 0.3 to 0.8 ns.
   * - R10
     - A model restarted from VOUT and the count alone guesses the pair and the register's phase,
       and was off by up to 58 % at ff_cold.
     - medium
     - The d_cosim wrapper's output vector carries the phase and stored decision, and the step
       bench prints them with the pair at the step.
     - ``step`` count_at_step, pen_at_step, phase_at_step and dir_at_step. The model bench that
       starts from them is not built yet.
   * - S1
     - err_pct has no sign defined, and the agreement row has only a maximum. A model at 8 mV
       against 16 mV of transistor undershoot reads -50 % and passes.
     - high
     - err_pct is defined as 100 x abs(model - transistors) / transistors, and its test must take
       a model both too low and too high.
     - Not built yet. The rule stands with the model_agreement row in ``signoff/pending``.

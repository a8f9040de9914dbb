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

Three decisions a step ripple too much at ff_cold
   Symptom: at ff_cold and VREF 0.80 V the transistors' ripple at 1 mA was 11.15 mV against the
   12 mV row, and 7.4 to 11.3 mV over five mismatch samples (regulation design run, extracted
   core, three decisions). It does not decay: a 3.35 us record in the review of release 0.4 read
   11.14 to 11.19 mV in every 200 ns window. The cycle model, free-running with that corner's
   block figures (287 uA, 547 uS, 180 pF, 0.33 ns pair, 1.99 ns integral latency), gave 8.8 mV,
   and 5.2 to 10.7 mV when the unit current moved by up to 10 %.
   Cause: at 1 mA the load is 3.5 units, so the register sits between 2 and 3 units while the
   pair, worth 6.4 mV a period, toggles. With a step every three decisions the register moves
   often enough to lock onto the pair's pattern, and which pattern wins changes with a few
   percent of unit current. The model started from the transistors' loop state at 370 ns
   followed them for about eight periods and then gave 10.45 mV over the same 100 cycles, so
   the loop itself is reproduced and the free-running figure only picked another pattern.
   Fix: four agreeing decisions a register step (G_D = 1/4). The transistors then give 5.66 mV
   at VREF 0.80 V and 5.32 mV at 0.95 V (regulation design runs at ff_cold, extracted core), the
   model 6.1 mV at the corner's figures and 5.4 to 6.9 mV over ±10 % of unit current. Over 24
   step times the model's worst step moves from 71.9 mV and 128.8 ns to 71.7 mV and 110.2 ns at
   ss_hot and 0.95 V, and from 55.6 mV and 95.7 ns to 49.4 mV and 98.4 ns at 0.80 V, because the
   slower register no longer rings against the pair (model bench figures at ss_hot).

Model ripple at tt below the transistors'
   Symptom: at tt and VREF 0.80 V the transistors' ripple at 1 mA is 5.50 mV and the cycle
   model's 2.50 mV from the same corner's block decks, 55 % low (regulation design run,
   extracted core, four decisions). Over ±10 % of unit current the model gives 2.5 to 4.7 mV.
   At ff_cold the two agree within 7.2 %.
   Cause: not traced. Started from the transistors' loop state at 420 ns, the model holds the
   register at 4 units and lets the pair carry the rest of the 5.3 units of load, while the
   transistors' register moves from 4 to 5 units and back every 32 ns, so runs of four agreeing
   decisions occur on the transistors that the model does not make. Neither the pair latency
   (0.2 to 0.4 ns) nor the integral latency (2.0 to 3.0 ns) moves the model's figure.
   Fix: none yet. The transistors' ripple is held to 9 mV at every corner, and the stretch row
   model_ripple_agreement_corners prints the agreement at every corner.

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

Where the double-tail's current goes
   Symptom: 159 uA at tt in the cmp_timing bench with the 8 fF UP load, against the 112 uA of
   release 0.1.
   Cause: a probe deck with one supply a group (design run, schematic, tt) gave 51 uA for
   stage 1, 43 uA for the latch tail, 25 uA for UP, PEN and their keepers, 23 uA for the CKR
   chain, 14 uA for the clock inverter and 6 uA for the decision inverters. Most of the stage 1
   charge is the input pair's channel, which forms at every evaluation and is refilled through
   the precharge devices, and the same charge pulls VREF (3.4 mV of kick). Most of the latch's
   share is crowbar current through XMRV and XMRR before they release.
   Fix: the attempts below.

Starved latch tail
   Symptom: a 2 um latch tail (XMT2) saved 11 uA at tt but CLK to UP grew to 0.81 ns at ss_hot
   (cmp_timing, schematic).
   Cause: the tail is not what limits the crowbar, while it does limit regeneration.
   Fix: none. The tail went to 4 um only, as part of the next attempt.

Smaller release devices and a later latch tail
   Symptom: with 1 um release devices, 1.5 um latch NMOS, a 4 um by 0.5 um input pair (8 um by
   0.5 um), a 0.45 um stage 1 tail, a 4 um latch tail and a 0.3 um clock inverter NMOS, the block
   drew 121.1 uA at tt, but at ss_hot PEN took 0.827 ns and the flip gap was 0.583 ns
   (cmp_timing, schematic).
   Cause: the weak clock inverter turns the latch tail on later, which shortens the crowbar but
   costs the decision time.
   Fix: a 0.35 um clock inverter NMOS and 0.18 um delay stages XMD2 and XMD3, which move CKR
   0.03 ns later (the netlist of release 0.2).

Matching area for the latch and release devices
   Symptom: the offset sigma of the attempt above rose to 8.3 mV at tt (cmp, 20 samples,
   schematic).
   Cause: the release devices and latch NMOS lost half their area.
   Fix: none kept. Twice and four times the area at the same W/L (1.4 um by 0.36 um and 2 um by
   0.52 um release devices, latch NMOS to match) drew 135 and 159 uA at tt and were 0.05 and
   0.3 ns slower at ss_hot (probe deck, schematic), so the current was put first.

Release 0.2 comparator
   Symptom: the comparator and clock draw 123.5 uA at tt against the 112 uA budget, and the
   offset sigma is 9.05 mV at tt, 8.16 mV at ss_hot and 9.52 mV at ff_cold against
   4 mV (cmp, 20 samples, schematic). Both budgets are still missed after three attempts. CLK to
   UP is 0.667 ns, PEN 0.803 ns and the flip gap 0.642 ns at ss_hot. The kick is 2.34 mV at
   ss_hot and 2.69 mV at tt but 3.28 mV at ff_cold, against 3 mV (cmp_timing and cmp,
   schematic).
   Cause: with sizes alone, every uA of crowbar and channel charge that is removed costs matching
   area or preamplifier gain. The preamplifier gives only about 5 times its input at the
   release point, because the pair sits in moderate inversion.
   Fix: open. Stopping stage 1 once the latch has decided and a latch tail switched by the
   stage 1 nodes both need new devices.

Static preamplifier with too little gain
   Symptom: with an NMOS pair of 8 um by 1 um, 35 kOhm rhigh loads and an 18 uA tail ahead of a
   double tail with a 2 um by 0.26 um input pair, the offset sigma was 5.74 mV at tt (cmp,
   20 samples, schematic). The flip run of cmp_timing gave no value, because at 0.5 mV either
   side of the trip point UP followed the previous input.
   Cause: the pair sat in moderate inversion at 9 uA a side, so the static gain was only 4.2. With
   the small dynamic pair, a 2 mV input reached the latch as little more than it did without the
   preamplifier.
   Fix: a 16 um by 0.5 um pair and 47 kOhm loads (0.42 V of drop at tt), which gave 3.88 mV at tt.
   The kick on VREF fell from 2.69 to 0.21 mV, since the dynamic stage now kicks the
   preamplifier's outputs instead of VREF.

Static gain limited by headroom at ss_hot
   Symptom: with a 16 um by 1 um pair the sigma was 3.74 mV at tt but 4.86 mV at ss_hot (cmp,
   20 samples, schematic).
   Cause: the gain is 6.0 at tt and 4.6 at ss_hot (DC operating point, schematic). At 1.08 V the
   pair's drain sits only 0.16 V above its source at VREF 0.9 V, so a larger load drop takes gain
   away (3.5 at ss_hot with 0.07 V more drop). With the others' mismatch removed (mm_ok=0 in a
   scratch copy, ss_hot) the static stage gave 1.7 mV, the latch and release devices 2.7 mV, the
   dynamic pair 2.1 mV and the rest 0.15 mV.
   Fix: none found within the current budget, see the next note.

Larger pairs behind and in the preamplifier
   Symptom: a 4 um by 0.26 um dynamic pair cut the ss_hot sigma only from 4.84 to 4.64 mV (scratch
   copy, 20 samples) but gave a flip gap of 0.598 ns at ss_hot and 113.6 uA at tt. A 32 um by
   0.5 um static pair, for deeper weak inversion, raised the gain only to 6.4 (tt) and 4.8
   (ss_hot) and left a flip gap of 0.564 ns at ss_hot (cmp_timing, schematic).
   Cause: the bigger dynamic pair loads the preamplifier's outputs, which then settle later within
   the low phase. The wider static pair has a lower gate-source voltage, which raises its source
   and takes the headroom that the gain needs.
   Fix: neither was kept. The static stage's bias went to 1 uA with a mirror ratio of 16, which
   saved 2.3 uA.

Preamplifier comparator, offset still missed
   Symptom: the committed netlist (16 um by 1 um static pair, 47 kOhm loads, 1 uA bias mirrored
   16 times, 2 um by 0.26 um dynamic pair) gives an offset sigma of 4.02 mV at tt, 4.97 mV at
   ss_hot and 3.17 mV at ff_cold against 4 mV (cmp, 20 samples, schematic). The budget is still
   missed at tt and ss_hot after three attempts. Everything else is met: CLK to UP is 0.649 ns,
   PEN 0.784 ns and the flip gap 0.657 ns at ss_hot, the block draws 109.7 uA at tt (cmp_timing,
   schematic), and the kick is at most 0.45 mV (ff_cold).
   Cause: the static gain is capped at about 4.6 at ss_hot by the pair's headroom at 1.08 V, and
   the latch and the dynamic pair behind it still give about 13 and 10 mV at the dynamic
   stage's input.
   Fix: open. More gain at ss_hot needs a second static stage or a load that does not take its
   drop from the pair's headroom, and either costs settling time within the low phase.

Preamplifier too slow for its drawn wires
   Symptom: on the drawn comparator of release 0.2 the 0.5 mV flip run of ``cmp_timing`` never
   flips at tt or ss_hot, and CLK to UP is 1.043 ns at ss_hot (extracted).
   Cause: each preamplifier output carries 5.7 to 6.1 fF of wire behind 47 kOhm, and the 2 um
   dynamic pair adds its gates, so the outputs still move when the next decision is taken.
   Fix, first attempt: a 1 um dynamic pair and 34 kOhm loads (rhigh 22 um long). In a copy of
   the extracted netlist this flipped at tt but not at ss_hot. A mirror of 22 and 23 kOhm loads
   flipped at ss_hot in a copy but drew 165 uA at tt, so the current was not spent that way.

Latch nodes loaded by the logic
   Symptom: with the wires of ``win_vout`` and ``win_vref`` taken out of the extracted netlist,
   CLK to UP fell from 0.53 to 0.35 ns at tt.
   Cause: each latch node had nine drops, out to the UP drivers and the PEN gate at the far end
   of the logic.
   Fix: the decision inverters stand next to the latch and are the only gates on its nodes. A
   second inverter a side (XMHV, XMHR) drives the NMOS of UP, ``up_n`` and PEN. This alone took
   the nodes only to 10.1 and 10.3 fF, most of it in the core, and CLK to UP to 0.768 ns at
   ss_hot (``signoff sim signoff/sawreg.toml cmp_timing --corner ss_hot``, extracted). The latch
   PMOS (4 um), its tail (5 um) and the clock inverter's pull-down (0.8 um) then grew for that
   wire, the decision inverters' NMOS went to 1 um and their PMOS, which only restore the node,
   to 0.5 um.

Decision remembered through the preamplifier's outputs
   Symptom: with the faster latch the flip run still failed at ss_hot unless the preamplifier
   drew more current (copies of the extracted netlist).
   Cause: the last input and the kick of the last decision both decay with the preamplifier's
   time constant, which the drawn wires set.
   Fix: two 0.5 um PMOS equalizers, XMEQV and XMEQR, gated by ``lose_vout`` and ``lose_vref``,
   join ``amp_vout`` and ``amp_vref`` from the decision until precharge, so every decision
   starts from the same state. Their layout took three tries (see "Equalizer drops beside each
   other" and "Equalizer gates that kick one side" under Layout). The flip run then flips at
   every corner.

Current, delay and offset of the drawn comparator
   Symptom: with a mirror of 16 the block drew 159.3 uA at tt in ``cmp_timing`` and the whole
   regulator 150.4 and 155.1 uA at VREF 0.8 and 0.95 V, over the locked 150 uA (``signoff sim
   signoff/sawreg.toml regulation --corner tt --samples 0``, extracted), while CLK to UP was
   0.698 ns at ss_hot.
   Cause: a copy of the extracted netlist with one supply a group gave 35.7 uA for the latch
   tail, 28.3 uA for the CKR chain, 22.5 uA for the preamplifier, 15.4 uA each for UP and PEN,
   12.4 uA for the precharge, 11.8 uA for the decision inverters, 10.1 uA for the clock inverter
   and 6.8 uA for the second inverters. The CKR, UP and PEN shares are mostly the bench's loads,
   switched every cycle.
   Fix: the mirror input XMB1 went to 2 um, a mirror of 8. The regulator then draws 138.8 and
   145.3 uA. The table gives the block (``signoff sim signoff/sawreg.toml cmp cmp_timing
   --samples 0``, extracted). After three attempts the 112 uA budget, the 0.70 ns delay at
   ss_hot and the 3 mV offset are still missed. The lower gain divides less of the latch's
   own offset from the drawn layout (2.6 mV at tt with a mirror of 16, copy of the netlist).
   The offset sigma is 9.03 mV at tt and 9.88 mV at ss_hot against 4 mV (``signoff sim
   signoff/sawreg.toml cmp --samples 20``, extracted), and 7.1 mV at tt on the schematic. The
   dynamic pair of 1 um and the lower gain both add to it.

   This resized comparator is not the one of release 0.2. In the whole regulator it left 9.0 mV
   of mean error at ss_hot and VREF 0.95 V, and its five mismatch samples there reached 16.7 mV
   against the locked 20 mV, while the regulator drew 145.3 uA at tt and VREF 0.95 V against the
   locked 150 uA (``signoff sim signoff/sawreg.toml regulation --corner ss_hot --at vref=0.95``
   and the same at tt, extracted). The drawn comparator before these three attempts gave
   -9.7 to 9.5 mV and 135.5 uA in the same runs, so release 0.2 keeps it, with its slow
   preamplifier and the memory that makes its 0.5 mV flip run fail (row cmp_gap_flip in
   ``signoff/pending``).

   =========  ========  ========  ========  ========  =======  =======
   Corner     Delay     Pair      Flip gap  Current   Offset   Kick
   =========  ========  ========  ========  ========  =======  =======
   tt         0.413 ns  0.470 ns  0.912 ns  147.5 uA  6.39 mV  0.25 mV
   ss_hot     0.728 ns  0.817 ns  0.787 ns  128.0 uA  8.03 mV  0.23 mV
   ff_cold    0.261 ns  0.299 ns  0.969 ns  165.4 uA  5.27 mV  0.34 mV
   =========  ========  ========  ========  ========  =======  =======

StrongARM comparator of release 0.4
-----------------------------------

The notes above cover the comparators of releases 0.1 to 0.3. Release 0.4 keeps the static
preamplifier and puts the StrongARM latch behind it, with one equal inverter on each output, a
NOR SR latch behind the inverters and two equalizers on the preamplifier's outputs. The
figures below are ``cmp_timing`` on the schematic unless a note says otherwise, run with
``signoff sim signoff/sawreg_cmp.toml cmp_timing --schematic`` on a copy of the netlist with the
sizes named.

Resistor loads alone cap the preamplifier's gain
   Symptom: a 32 um by 1 um NMOS pair with rhigh loads and a 20 uA tail gave a DC gain of only
   3.8 at ss_hot with VREF 0.95 V (scratch deck of the pair and loads, schematic), with its drain
   69 mV above its saturation voltage. A 64 um pair gave 4.1.
   Cause: the pair runs at a gm/ID of 20 to 23 per volt, but its own output resistance is only
   16 times 1/gm at that small VDS, and it sits in parallel with the load. A larger load drop
   takes the VDS that the pair needs.
   Fix: PMOS bleed sources (XMBV, XMBR) carry about 40 % of each side's current past the load,
   so the load can be larger for the same drop, and the pair is 16 um by 1 um so its drain
   capacitance does not slow the outputs. The bias comes from VIN less one VGS through rhigh, so
   the drop follows the supply. The ``preamp`` bench's gain and the pair's VDS less its
   saturation voltage (VDsat from the device's operating point, the same deck with the
   pair's and the bleed's ``vds`` and ``vdss`` printed, ``--schematic``) are:

   ================  =========  =========  ==================  ==========
   Corner            VREF       Gain       Pair VDS - VDsat    Tail
   ================  =========  =========  ==================  ==========
   ss_hot            0.90 V     5.24       112 mV              24.9 uA
   ss_hot            0.95 V     5.19       63 mV               25.2 uA
   tt                0.95 V     6.58       169 mV              30.9 uA
   ff_cold           0.95 V     8.38       279 mV              39.2 uA
   ss_cold           0.95 V     8.20       96 mV               21.4 uA
   ff_passives_wcs   0.95 V     9.51       234 mV              25.8 uA
   ================  =========  =========  ==================  ==========

   The bleeds keep 61 mV above their own saturation voltage at ss_hot and VREF 0.95 V.

Bent bias resistor changed the tail
   Symptom: drawing the 120 um bias rhigh with three bends in place of one took the tail from
   25 to 14.7 uA at ss_hot and the gain to 3.84.
   Cause: the kit's rhigh counts its bends, so the same l gives a different resistance.
   Fix: l = 60 um with three bends, which gives the 25 uA again.

Equalizers released before the latch had precharged
   Symptom: with both equalizer gates released straight by CLK's fall (an AOI gate of CLK and
   the two decisions), the flip at 0.5 mV took 0.862 ns at ss_hot and VREF 0.95 V against
   0.68 ns. The preamplifier's outputs swung by 1.2 to 1.7 mV in the first 0.2 ns after release.
   Cause: the StrongARM precharges after CLK falls, and the inner node of the side that lost
   rises by the whole supply, which kicks its input device's gate. With the equalizers already
   open, that kick stays on one output as memory of the last decision.
   Fix: the equalizer gate is a NOR of the two decision inverters, so the equalizers open only
   once both StrongARM outputs are high again. It opened 0.42 ns after CLK fell with 0.5 um
   precharge devices, and 0.32 ns with 1 um ones (outputs) and 2 um ones (inner nodes).

StrongARM slowed by its own kick on the preamplifier
   Symptom: CLK to UP was 0.69 ns at ss_hot and 0.63 ns at ss_cold with a 4 um by 0.2 um
   StrongARM pair. The two outputs fell together to about 0.54 V and took 0.3 ns more to part.
   Cause: when the tail turns on, the pair's sources fall by about 0.45 V and pull the
   preamplifier's outputs down by 0.18 V through the gate capacitance, so the pair decides with
   less overdrive. At ss_cold the threshold is higher and the loss is larger.
   Fix: a 5 um by 0.13 um pair on an 8 um tail, both in two fingers, which gives more current
   for the same charge. Offset sigma stays at 2.2 to 3.3 mV (next notes).

Slow rise of UP through the NOR latch
   Symptom: UP rose 0.24 ns after the decision at ss_hot, through up_n and the two series PMOS
   of UP's NOR, against 0.13 ns for its fall.
   Cause: the decision inverters were balanced, so they tripped late on the falling StrongARM
   output, and the feedback NMOS of UP's NOR was as wide as its set input.
   Fix: inverters skewed four to one, the feedback NMOS at 0.7 um and up_n's set NMOS at 2 um.
   CLK to UP at 2 mV fell from 0.571 to 0.487 ns at ss_hot.

Flip not resolved with slow passives at the fast corner
   Symptom: at ff_passives_wcs the 0.5 mV flip run gave no figure on the schematic, while the
   2 mV step took 0.18 ns.
   Cause: with slow resistors and cold fast transistors the preamplifier's time constant is
   0.89 ns (scratch deck), so within the 0.85 ns between release and the next decision its
   outputs cover only part of the way to the new input.
   Fix: none needed on the drawn block. Extracted, the flip resolves there with a gap of 0.97 ns
   to CKR (``make crossings``, doc/crossings.rst). The schematic's miss is recorded here because
   it shows how little margin the preamplifier's settling has at that corner.

Flip gap at ss_cold
   Symptom: in ``make crossings`` the 0.5 mV flip leads CKR by 0.559 to 0.598 ns at ss_cold
   against the 0.70 ns of cmp_gap_flip (extracted).
   Cause: the StrongARM's input pair sits at the preamplifier's output common mode, which leaves
   it little overdrive at -40 C, so the flip takes 0.79 to 0.83 ns. The CKR chain is an inverter
   chain and slows less when cold.
   Fix: none. Delay stages of 0.25 and 0.3 um moved CKR only 0.03 and 0.06 ns later at ss_cold,
   against 0.05 and 0.09 ns at ss_hot (schematic). The register's path is timed on the 125 C
   slow Liberty only, so the need at -40 C is not known. The case stands in
   ``signoff/pending``, and the step bench meets its rows there.

Offset samples stopping with a time step too small
   Symptom: in the release 0.3 CI run, sample 16 of the offset bench at ff_cold stopped with
   ``Timestep too small`` at node clk, so the sigma row had no value. The same run on that
   commit reproduced it.
   Cause: not traced to a device. It is the kit's MOS at reltol 1e-3 on a fast edge.
   Fix: the offset bench sets reltol 1e-4 before every transient of its search. Set once at
   the top of the control block it did not hold past a reset, and the sample failed again.
   With the option before each transient the sample runs to an answer, at 1.5 times the run
   time.

Current of the comparator
   Symptom: the block draws 130.5 uA at tt in ``cmp_timing``, with UP and the pair switching on
   every cycle at 2 mV, against 146 uA for release 0.3.
   Cause: a copy of the netlist with one supply a group (schematic, tt) gives 32.8 uA for the
   preamplifier and its bias, 25.2 uA for the StrongARM, 14.8 uA for the decision inverters and
   the equalizer gate, 23.9 uA for the SR latch and UP's load, 13.3 uA for PEN and its load and
   20.5 uA for the clock inverter and the CKR chain with its load. No path conducts from VIN
   to VSS in either phase but the preamplifier's. In the regulator UP switches on fewer
   cycles, and the whole regulator draws 114.2 uA at tt and VREF 0.95 V (``signoff sim
   signoff/sawreg.toml regulation --corner tt --at vref=0.95 --samples 0 --schematic``).
   Fix: smaller StrongARM and latch devices saved 4.8 uA but cost 0.015 ns at ss_cold, where
   the delay is closest to its row, so they were not kept. Extracted, the block draws 142.1 uA
   in ``cmp_timing`` and the regulator 124.6 to 126.7 uA at tt (CI run at 58a0c47), against
   125.5 to 135.5 uA in release 0.3. The 110 uA design target is missed, and the preamplifier's
   33 uA is the largest share left.

Ripple at ff_cold close to its row
   Symptom: with the release 0.4 comparator and the shorter regulation deck the ripple at
   ff_cold and VREF 0.80 V is 11.15 mV against the 12 mV row (CI run at 58a0c47), where release
   0.3 gave at most 7.1 mV at any corner.
   Cause: at ff_cold the loop has more than one steady pattern at 1 mA. We read the lower one
   (about 7 mV) in the longer deck of release 0.3 as a decay of the upper one, but the 3.35 us
   record in the review of release 0.4 stays at 11.14 to 11.19 mV throughout, so the pattern
   is steady.
   Fix: see "Three decisions a step ripple too much at ff_cold".

Step curve drawn in straight segments
   Symptom: the datasheet's step curve looked like straight segments a few ns long, which was
   taken for a table thinned to points 6 ns apart.
   Cause: the table holds every time point, at most 50 ps apart (``step`` tables of the CI run
   at 58a0c47). VOUT on 180 pF rises and falls linearly while the current into it is constant,
   and the current changes only when the pair or the register switches.
   Fix: the plot refuses a table with points more than 0.25 ns apart, so a thinned table can
   never be drawn as the curve.

CKR of release 0.5
------------------

Release 0.5 keeps the comparator of release 0.4 and moves CKR later, so that the 0.5 mV flip
meets its 0.70 ns budget at ss_cold as well as at ss_hot. The figures below are ``cmp_timing``
at 50 % duty. Trials ran on copies of the netlist and the layout script, with ``signoff sim
signoff/sawreg_cmp.toml cmp_timing --corner ss_cold,ss_hot`` (extracted) or the same with
``--schematic``.

Flip gap at ss_cold closed with a later CKR
   Symptom: the note "Flip gap at ss_cold" above. The 0.5 mV flip led CKR by 0.559 to 0.598 ns
   at ss_cold against 0.70 ns (extracted), and at 45 % duty the register's setup failed by 40 to
   77 ps there.
   Cause: the flip itself is slow when cold (0.79 to 0.83 ns, extracted), and the register
   needs as much at -40 C as at 125 C. With the kit's cell netlists at ss and 1.08 V, three
   buf_8 and a mux2_1 take 456 ps at 125 C and 458 ps at -40 C, and the setup of dfrbp_1 is 201
   and 204 ps, so the budget derived at the slow Liberty corner holds cold too.
   Fix: two more minimum-size inverters (XMD4 and XMD5, 0.15 um NMOS and 0.3 um PMOS) between
   the 0.18 um stages and the CKR driver. CKR moves 0.173 ns later at ss_cold and 0.174 ns at
   ss_hot, the flip gap at ss_cold is 0.732 ns at its worst, and the block draws 3.5 uA more
   at ss_cold (extracted). The row ``cmp_gap_flip`` of the comparator's own configuration now
   holds the gap at ss_hot, ss_cold and ff_passives_wcs.

   We took a later CKR over the other two ways for three reasons. A faster cold decision means a
   higher output common mode of the preamplifier or a stronger StrongARM pair, and both move the
   preamplifier's headroom at ss_hot (63 mV above saturation at VREF 0.95 V) and the offset,
   which release 0.4 set against the gain and offset rows. A shorter path from UP to the D pins
   lies in the register's buffer tree, which the flow sizes, and would change the budget at every
   corner. The chain from CLK's falling edge was already there, and moving it costs only latency
   at ss_hot, where EN must still land within the 2.6 ns that the cycle model allows. A CKR timed
   from CLK's rising edge was not tried, because its delay scales about 2.4 times between the
   corners.

   Longer channels slow the chain more hot than cold, and wider stages cost current, so the
   added stages are minimum size and get much of their delay from their own wires. Moves of CKR
   in the trials, against 1.324 and 1.339 ns at ss_cold and ss_hot on the schematic and 1.390
   and 1.405 ns extracted:

   ===============================================  ==========  ==========  =========  ==========
   Chain                                            Netlist     ss_cold     ss_hot     Current
   ===============================================  ==========  ==========  =========  ==========
   XMD2 and XMD3 at 0.35 um                         schematic   +0.103 ns   +0.140 ns
   XMD2 and XMD3 at 0.5 um                          schematic   +0.226 ns   +0.306 ns
   two more stages, 0.3 and 0.6 um                  schematic   +0.105 ns   +0.093 ns
   two more stages, 0.15 and 0.3 um                 schematic   +0.107 ns   +0.096 ns
   four more stages, 0.3 and 0.6 um                 schematic   +0.205 ns   +0.189 ns
   four more stages, 0.3 and 0.6 um                 extracted   +0.274 ns   +0.269 ns  +8.8 uA
   two more 0.3 and 0.6 um, XMD2 and XMD3 0.25 um   extracted   +0.175 ns   +0.192 ns  +5.2 uA
   two more stages, 0.15 and 0.3 um (kept)          extracted   +0.173 ns   +0.174 ns  +3.5 uA
   ===============================================  ==========  ==========  =========  ==========

   The current is the block's at ss_cold. The kept chain, extracted:

   ================  =====  ========  ============  ===========  =========
   Corner            VREF   CKR       CLK to UP     0.5 mV flip  Flip gap
   ================  =====  ========  ============  ===========  =========
   ss_cold           0.90   1.563 ns  0.587 ns      0.790 ns     0.773 ns
   ss_cold           0.95   1.563 ns  0.608 ns      0.831 ns     0.732 ns
   ss_hot            0.90   1.579 ns  0.493 ns      0.592 ns     0.988 ns
   ss_hot            0.95   1.579 ns  0.493 ns      0.593 ns     0.987 ns
   ff_passives_wcs   0.90   1.242 ns  0.175 ns      0.197 ns     1.046 ns
   ff_passives_wcs   0.95   1.242 ns  0.175 ns      0.201 ns     1.041 ns
   tt                0.90   1.372 ns  0.271 ns      0.310 ns     1.062 ns
   ff_cold           0.90   1.236 ns  0.170 ns      0.190 ns     1.046 ns
   ================  =====  ========  ============  ===========  =========

   The first six lines come from ``signoff run signoff/sawreg_cmp.toml`` and the last two from
   ``signoff sim signoff/sawreg.toml cmp_timing --corner ff_cold,tt,ss_hot``. The flow's
   minimum input delay on UP takes ff_cold's CKR and CLK to UP from that second run, and
   ``make flow`` then gives +0.063 ns of setup slack and +0.122 ns of hold slack, with 0.989 ns
   of hold slack on UP's own paths at the fast corner.

   The cost is latency. The step bench at ss_hot and VREF 0.95 V (``signoff sim
   signoff/sawreg.toml step --corner ss_hot --at vref=0.95``, extracted) puts CKR 1.579 ns and EN
   2.334 ns after CLK. At 55 % duty CKR comes at 1.689 ns (``cmp_timing`` on
   benches/crossings.toml with ``--at duty=0.55``, extracted), so EN lands about 2.44 ns after
   CLK, within 2.6 ns. The regulator draws 128.5 to 130.6 uA at tt beyond the load, 3.9 uA more
   than at 58a0c47 (``signoff sim signoff/sawreg.toml regulation --corner tt --samples 0``,
   extracted). ``cmp_timing`` on benches/crossings.toml at its five crossings gives a flip gap of
   at least 0.732 ns (ss_cold), and at 45 % duty 0.830 ns at ss_hot and 0.951 ns at ff_cold,
   against the 0.60 ns that remain of the budget once its 0.1 ns for the duty is spent.

Offset sigma with no margin on its row
   Symptom: in the CI run at 7e6274e the drawn comparator's offset sigma over 20 samples was
   4.85 mV at ss_hot and VREF 0.90 V and 4.82 mV at 0.95 V, against the 4 mV rows (2.74 to
   3.6 mV at ff_cold and tt). Release 0.4 gave 3.54 mV at ss_hot. The only change in the block
   was the two CKR stages, which shift the device order and so every sample's draws. The
   nominal offset stayed at 0.469 mV. Three of the 20 samples (about 9, 9 and 10 mV) set the
   figure.
   Cause: the same samples at tt are about 1.3 times smaller, in line with the preamplifier's
   gain (6.6 at tt against 5.2 at ss_hot), so the true sigma at ss_hot is near 4 mV and release
   0.4 had a kind draw. Giving one group at a time its mismatch (mm_ok=0 on the rest in a
   scratch copy, schematic, ss_hot, six samples) gave rms offsets of 1.81 mV for the
   StrongARM's input pair, 1.37 mV for its NMOS latch pair, 1.14 mV for the preamplifier's
   pair, 0.53 mV for its loads and 0.36 mV for its bleeds, and 0.16 mV or less for every other
   group. Note that the kit skips the draw of a device with mm_ok=0, so every later device takes
   the draws of the one before it, and these figures only rank the groups.
   Attempts: (1) the release 0.4 sizes with the two CKR stages, 4.85 and 4.82 mV (CI run at
   7e6274e); (2) a 32 um by 1 um preamplifier pair, an 8 um by 0.2 um StrongARM input pair, its
   NMOS latch pair at 0.2 um and the CKR chain's two 0.18 um stages at 0.25 um, which cut the
   schematic's sigma on the same 20 seeds from 2.88 to 2.22 mV and gave 4.04 and 3.96 mV
   extracted, with every timing row met, but the comparator drew 13.5 uA more at tt and the
   regulator 145.0 to 145.5 uA against the 150 uA row (design runs on a branch, extracted); (3)
   a 64 um preamplifier pair on top of (2), 2.35 mV on the schematic's seeds, worse than (2).
   Fix: none yet. Attempt 2 was not kept, because it leaves the supply current 3 % under its
   row to miss the offset row by 1 %. The three large samples did not move under any resize
   of the loads, bleeds, equalizers, PMOS latch, tail, bias, precharge devices or decision
   inverters, so their cause is still open, and the rows cmp_offset_sigma and
   cmp_offset_sigma_top fail until it is found.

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

Register acting on the previous decision
   Symptom: once the d_cosim bridge on UP carried the path to the D pins and setup, the step
   bench with the release 0.1 comparator at ss_hot and VREF 0.95 V settled in 116.3 ns at 45 %
   clock duty against 87.7 ns at 50 % (``signoff sim benches/crossings.toml step --corner ss_hot
   --at vref=0.95 --at duty=0.45``, schematic).
   Cause: CKR came 1.25 ns after CLK at 45 % duty, so the flip-flops sampled UP as it was
   1.25 + 0.19 - 0.75 = 0.69 ns after CLK, before a flip at small overdrive had resolved, and
   the register sometimes stepped on the previous decision.
   Fix: CKR sits later in the comparator of release 0.2 (1.37 ns at ss_hot), and the comparator's
   timing bench holds the gap from a 0.5 mV flip to CKR against the path and setup at 45 % duty
   (row cmp_gap_flip).

Missing simulation library
   Symptom: ngspice prints ``failed to load simulation binary`` and runs on with every register
   output low, exiting with 0.
   Cause: d_cosim treats a missing library as a warning.
   Fix: ``make`` builds the library before any bench, and the sign-off voids a run whose log
   holds that message.

Late EN in the stock flow
   Symptom: the first run of the stock ORFS flow gave CKR to EN of 0.90 ns on the slow Liberty
   against the 0.80 ns that the units allow, a setup slack of -0.10 ns.
   Cause: the clock tree was built from sg13g2_buf_4 and took 0.43 ns to the flip-flops, and
   each EN port had its own output buffer of 0.135 ns.
   Fix: the tree is built from sg13g2_buf_8 and sg13g2_buf_16 (0.34 ns), and only the inputs
   are buffered, so each flip-flop drives its EN pin, as in the d_cosim model. CKR to EN is
   then 0.73 ns. The path from UP still misses by 22 ps: with the extracted comparator UP
   arrives 1.485 ns after CKR, and the select takes three buffer stages and the mux.

UP's setup in the stock flow
   Symptom: after the fix above the worst setup slack is -0.022 ns at the slow corner, from UP
   to the D pin of en[16] (flow bench). UP arrives 1.485 ns after CKR, the input buffer, two
   buffer stages and the mux take 0.655 ns and setup 0.19 ns.
   Cause: the extracted comparator's CLK to UP is 1.04 ns at ss_hot, 0.34 ns over its 0.70 ns
   budget, which would leave UP at 1.142 ns after CKR. Liberty's fanout limit of 8 makes the
   repair build a tree of three stages for the 35 selects.
   Attempts: (1) the stock settings, -0.10 ns after routing; (2) the clock tree from
   sg13g2_buf_8 and sg13g2_buf_16 with only the inputs buffered, -0.022 ns; (3) a setup margin
   of 0.05 and then 0.1 ns for the repair, which stopped at the same three-stage tree,
   -0.022 ns; (4) a denser placement (50 % utilisation, density 0.75), -0.096 ns. The flow
   keeps attempt 2 with 35 % and 0.60.
   Fix: none in the flow. The row stands in the pending list with its best figure. A faster
   comparator, or a CKR moved later by the same amount, closes it. The d_cosim bridge on UP
   carries the flow's 0.845 ns, so the whole-circuit runs see a decision that comes too late
   as a missed one.

   Release 0.4 closes it from the comparator's side. UP's input delay is the period less the
   flip gap budget plus 0.1 ns for 45 % duty (1.40 ns), and the flow bench then gives
   +0.063 ns of setup slack at the slow corner and +0.122 ns of hold slack with no change to
   the flow's settings (``make flow``).

UP's setup after four decisions a step
   Symptom: with the register stepping every four decisions the flow bench's worst setup slack
   at the slow corner fell from +0.063 to +0.045 ns, under the register's own 0.05 ns target,
   with UP to D and setup at 0.863 ns against 0.845 ns (CI run at 7e6274e).
   Cause: the same three-stage tree for the 35 selects, placed differently. Placement density
   alone moved the slack between +0.045 and +0.063 ns (0.45 to 0.70, flow bench design runs),
   which is placement noise and no fix.
   Fix: the flip gap budget is derived again from that run, 0.863 - 0.309 + 0.1 + 0.05 =
   0.704 ns, rounded up to 0.71 ns. UP's input delay follows it (1.39 ns), and the flow gives
   +0.060 ns of setup slack. Both cmp_gap_flip rows hold the comparator to 0.71 ns, and the UP
   bridge carries the new 0.858 ns.

Benches
-------

A collapsed output voided the regulation bench
   Symptom: with the comparator's inputs swapped on purpose, the regulation bench gave no figure
   (``the load never stays at 1.5 mA for 100 cycles``) instead of a large error.
   Cause: the measurement found its windows on the drawn load current, and the sink fades below
   0.1 V, so a collapsed VOUT took the plateaus away with it.
   Fix: the decks write the programmed load (``v(load_ma)``) and the windows are found on it. A
   test of the measurement covers a collapsed output.

Start-up record that ends outside the band
   Symptom: on a start-up record cut to 1.2 us, a VOUT still 50 mV above VREF at the end gave a
   start-up time of 1150 ns, which meets the 2 us row (synthetic record in the measurement's
   tests).
   Cause: the measurement took the last exit from the ±30 mV band, and when the last sample is
   outside that exit is the end of the record. The 2.2 us record of release 0.4 failed such a
   run only because the record was longer than the limit.
   Fix: a record that ends with VOUT outside the band gives no start-up time, so the run fails
   whatever the record's length. The startup deck now stops at 1.2 us, and the tests cover both
   lengths.

Mean-output deck with a ramp faster than the register
   Symptom: a first mean-output deck for the mismatch samples, with the load ramped from 0.1 to
   1.5 mA in 110 ns, gave an error of -8.04 mV at 1.5 mA at ss_hot and VREF 0.95 V against
   0.342 mV from the regulation deck (design runs, nominal models, extracted comparator and
   array). VOUT drooped 45 mV during the ramp and was back 60 ns after it, halfway into the
   error window. A 150 ns ramp drooped 12 mV.
   Cause: 12.7 uA/ns is faster than the register follows there. It moves one unit every three
   cycles, and the weakest unit gives 52.4 uA at 0.95 V (unit bench), which is 8.7 uA/ns.
   Fix: the ramp keeps the regulation deck's 8.2 uA/ns (170 ns, a 530 ns deck), which droops
   3.5 mV at most. At tt and ff_cold, where the weakest unit gives 117.7 and 204.7 uA, the bench
   ends the ramp after 80 and 50 ns (440 and 410 ns decks). On nominal models the two decks'
   errors at 1.5 mA are 0.311 against 0.342 mV at ss_hot, 0.450 against 0.333 mV at tt and 0.182
   against 0.471 mV at ff_cold, all at VREF 0.95 V, and the errors at 0.1 mA agree within
   0.001 mV, because both decks are the same up to 240 ns. Both decks are settled in their
   windows. The 0.29 mV at ff_cold comes from the limit cycle, whose 10 ns means move by
   ±0.5 mV there. Once the register stepped every four decisions (see "Three decisions a step
   ripple too much at ff_cold"), the 8.2 uA/ns ramps of both decks drooped VOUT by 30 mV at
   ss_hot and VREF 0.95 V and the ripple window read 26.9 mV of recovery (regulation design
   run, extracted). Both decks now ramp at 5.6 uA/ns there, which droops under 2 mV, and the
   mean deck ends its ramp earlier wherever the weakest unit is stronger, by corner and
   reference.

Step times before the limit cycle is steady
   Symptom: in a 460 ns run at 0.2 mA at ss_hot and VREF 0.95 V (extracted comparator and
   array, a design run of the worst-time step bench), the model's undershoot over 24 step times
   was 31.7 to 85.2 mV with the first candidate edge at 60 ns and 50.2 to 73.2 mV with it at
   100 ns. With the first edge anywhere from 150 to 400 ns the greatest was 71.6 mV and the
   least 53.5 mV (50.5 mV from 250 ns, where the transistors' cycle broke its pattern once).
   Cause: after reset the register climbs from 0 while VOUT sags from its precharge, and the
   loop rings up to 7 mV above VREF until about 130 ns. In runs of the same length the limit
   cycle is steady from about 100 ns at tt and 0.90 V and from 60 ns at ff_cold and 0.80 V.
   Fix: the first candidate edge is at 200.525 ns, so the first candidate's 50 ns pre-step
   mean starts at 150 ns.

Worst step times further apart than 24 periods
   Symptom: at ss_hot and VREF 0.80 V the model's step from the transistors' state (window run
   of the worst-time step bench, extracted) peaked at 54.8 mV at 114.5 ns, 55.1 mV at 170.5 ns
   and 54.9 mV at 214.5 ns. A window of 24 edges from 116.5 ns would have found 50.2 mV at
   most, and the step rows would have judged a time 5 mV better than the worst.
   Cause: at ss_hot the limit cycle is not periodic. Its runs of pair pulses drift against the
   register's steps, and the worst state comes back after 22 to 28 periods at 0.80 V and 15 to
   17 periods at 0.95 V (460 ns design run).
   Fix: the window holds 32 edges. It runs 264.5 ns, a step run at most 522.8 ns, and the bench
   simulates at most 1.31 us a corner and reference.

Step run's VOUT below the window run's at the chosen edge
   Symptom: the first worst-time step run at ss_hot and VREF 0.95 V (extracted) reported VOUT
   at the chosen edge 104 uV below the window run's, with the same units, pair, register count,
   phase and decision. The two records agree to the last digit up to 226.28 ns.
   Cause: the load's ramp starts 0.25 ns before the edge and has drawn 18.75 fC beyond 0.2 mA
   by then, which is 104 uV on 180 pF. The window run has no ramp, so the model started from
   its VOUT missed the same charge (0.06 mV of undershoot).
   Fix: the bench takes the ramp's charge before the edge off VOUT wherever the record lacks
   it, for the model's start and for the state check. The same run then agrees within 0.3 uV.

Second step run for the same state at ff_cold
   Symptom: at ff_cold and VREF 0.80 V (extracted) the model's worst undershoot fell at the
   fourth candidate edge and its worst settling at the thirteenth, 15.0451 against 15.0444 ns,
   so a second step run of 0.48 us repeated the first (15.49 mV and 14.72 ns in both).
   Cause: the limit cycle there repeats every three periods, and the model's settling from its
   repeats differs by picoseconds.
   Fix: a worst settling within 0.1 ns of the settling at the worst-undershoot time counts as
   the same, and no second run is made.

Step bench deaf to the crossings' duty ends
   Symptom: in a ``make crossings`` run the worst-time step at ss_hot and ff_cold gave the same
   figures to the last digit at 45 and 55 % duty (71.585 mV and 110.01 ns at ss_hot, VREF
   0.95 V), while CKR moved by 0.21 ns between them in the same run's cmp_timing.
   Cause: the step bench composes its decks with VREF alone, so the duty that the run sets
   (SIGNOFF_DUTY) never reached the deck's .param, nor the timing deck behind the model's
   latencies.
   Fix: the bench passes the run's duty to its window and step decks and to the timing deck, and
   a test covers the duty's parsing.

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

Metal1 area at the narrowest devices
   Symptom: M1.d (0.09 um2) at the diffusion contacts of 22 comparator devices.
   Cause: on a device under about 0.5 um wide the 0.16 um contact column and its Via1 landing
   together hold less than 0.09 um2 of Metal1.
   Fix: every landing runs 0.16 um past the Activ toward the channel.

Short gate drops of the input pair
   Symptom: M2.d (0.144 um2) at both gates of the comparator's input pair.
   Cause: the pair's gates go to the track next to the row, and that drop was 0.57 um long.
   Fix: the first track lies 1.1 um from the row.

Drops that stopped short of their via
   Symptom: V2.c1 at 144 drops of the first comparator layout.
   Cause: each drop ended on the row's side of its Via2, so the via had no Metal2 endcap.
   Fix: the drops run 0.145 um past the via.

Open bottom plates of the hold capacitor
   Symptom: LVS found two cap_cmim devices where the schematic has one (after merging), with
   each bottom plate on a net of its own.
   Cause: the VSS strip ended with the transistor rows, short of the via stacks under the centres
   of the two capacitors.
   Fix: the strip runs under both capacitors.

Wire estimates in the comparator's schematic
   Symptom: LVS of the comparator stopped with ``the schematic holds ideal elements, which
   can't be drawn: XCW2, XCW3, XCW4, XCW6, XCW7 and 1 more``.
   Cause: the cparasitic estimates of the VREF, VOUT, UP, PEN, RST_N and CKR wires are part of
   the schematic, and the drawn block now carries those wires.
   Fix: the estimates leave the schematic. The extracted block gives 49.3 fF on VREF (with the
   strap to the hold capacitor), 20.6 fF on VOUT, 12.3 fF on UP, 9.4 fF on PEN, 3.6 fF on RST_N
   and 3.5 fF on CKR.

Comparator row not measured
   Symptom: the delay row of the comparator's configuration stood as not measured, with
   ``sawreg_cout, sawreg_unit has no layout yet``.
   Cause: the proportional pair's units and the output capacitor of the bench were listed as
   cells, and a cell without layout holds back every row whose bench uses it.
   Fix: only the comparator is listed. The sign-off keeps the bench's own includes of the unit
   and the capacitor, and a ``spice.include`` of them only redefined the subcircuits.

Wrong decision after the first extraction
   Symptom: on the first extracted comparator the trip-point search of the ``cmp_timing`` bench
   never bracketed at ss_hot. With VOUT 30 mV below VREF the latch raised ``win_vout``, and
   ``clock_n`` took 0.6 ns to fall where the schematic takes 0.2 ns.
   Cause: one channel below the NMOS row and one above the PMOS row, joined by Metal4 risers of up
   to 38 um, put 25.5 fF on ``win_vref``, 19.6 fF on ``win_vout`` and 18.3 fF on ``clock_n``,
   which the 0.35 um pull-down of the clock inverter drives.
   Fix: one channel between the rows, with Metal2 drops from the NMOS row and Metal4 drops from
   the PMOS row, so that no risers are needed. Nets that lie apart share a track, and the tracks
   of the two latch halves nest about VSS. The clock inverter and the CKR chain stand beyond
   the right wings with each NMOS under its PMOS. The latch nodes then carry 19.6 and 19.2 fF,
   ``clock_n`` 12.8 fF and each node of the chain about 5 fF (extracted), and the search
   brackets.

Folded resistor with both ends on one side
   Symptom: V1.c1 at one end of the bias resistor XRB1.
   Cause: the three bends bring both ends of the rhigh to the same side, so one end steps 1.2 um
   outward on Metal1 to a riser of its own, and that step ended 0.01 um past its Via1.
   Fix: the step runs 0.145 um past the via, which gives the endcap.

Extracted comparator too slow
   Symptom: the ``cmp_timing`` bench gives no delay on the extracted comparator with the static
   preamplifier, at ss_hot or at tt, because the trip-point search does not bracket. On the
   schematic it gives 0.64 ns at ss_hot and 0.36 ns at tt (``signoff sim`` of the bench with
   ``--schematic``). The double-tail comparator without a preamplifier, drawn before, gave 0.73
   ns at tt extracted against 0.39 ns on its schematic.
   Cause: the schematic meets the 0.70 ns row by 0.06 ns with no load on its inner nodes, and the
   drawn block adds 5 to 25 fF a node (extracted): ``amp_vout`` 20.2 and ``amp_vref`` 21.8 fF
   behind 35 kOhm loads, ``amp_tail`` 26.3, ``win_vout`` 19.1, ``up_n`` 16.5 and ``clock_n``
   12.6 fF. At ss_hot the preamplifier's outputs still show the old polarity 0.85 ns after VOUT
   steps, when the next decision is taken. With half of the extracted wire capacitance of the double-tail cut the delay was still 0.88 ns at ss_hot,
   so a tighter layout alone will not close the row.
   Fix: the block was redrawn compact (next note), which took the inner nodes to 3 to 14 fF and
   made the search bracket, but the row is still missed. The step run of ``cmp_timing`` gives
   1.04 ns at ss_hot and 0.53 ns at tt (extracted, against 0.64 and 0.36 ns on the schematic),
   and the flip run gives no figure (see "Flip run that does not flip"). The comparator is to
   be sized with these wire loads in its schematic.

Comparator drawn as one long row
   Symptom: the extracted comparator carried 5 to 26 fF of wire on its inner nodes (previous
   note).
   Cause: about 50 devices stood in one row, 95 um long, with one 18-track channel, so most
   nets ran across much of the block. The VSS and VIN tracks and their drops crossed every
   other track, and the preamplifier's fingers of 2 um made its row 50 um long.
   Fix: the rows are grouped. The dynamic stage's pair (ABBA) stands on the pairs' axis with
   the latch and reset devices mirrored beside it, the logic stands left of this core and the
   clock inverter and CKR chain stand right of it, so each track is only as long as its
   terminals span. Every source on a supply runs on Metal1 to the tap strip beside its row, so
   VSS and VIN need no track in the channel. The dynamic stage's gates are contacted on the far
   side of their row and drop on Metal4 to the preamplifier's channel, so ``amp_vout`` and
   ``amp_vref`` stay out of the main channel. The preamplifier is drawn in 4 um fingers,
   devices stand 0.2 um apart, and the first track lies 0.8 um from the row. The wire
   capacitance then fell as follows (``signoff extract``, in fF).

   ==============================  ===========  ===========
   Net                             Before       Compact
   ==============================  ===========  ===========
   ``amp_vout``, ``amp_vref``      20.2, 21.8   5.7, 6.1
   ``amp_tail``                    26.3         8.3
   ``tail``, ``tail2``             7.0, 5.1     2.9, 5.0
   ``fn_vout``, ``fn_vref``        7.9, 8.3     4.9, 5.2
   ``win_vout``, ``win_vref``      19.1, 18.8   12.2, 12.9
   ``lose_vout``, ``lose_vref``    6.3, 9.3     4.0, 6.0
   ``up_n``, ``clock_n``           16.5, 12.6   9.0, 5.1
   UP, PEN                         12.3, 9.4    6.0, 5.3
   ==============================  ===========  ===========

Trip point moved by the channel's neighbours
   Symptom: on the first compact layout the trip-point search of ``cmp_timing`` ended at -15.6
   and +5.4 mV at tt (extracted, the search bounds printed from a copy of the deck), 5.1 mV off
   centre, against -5.8 and +5.7 mV on the schematic, and the 2 mV step run never flipped UP.
   Cause: ``fn_vref`` had CLK on the next track and ``amp_vref`` had the tail, so the rising
   clock edge coupled into one side only (0.62 fF from CLK to ``fn_vref``, 0.29 fF to
   ``fn_vout``).
   Fix: ``fn_vout`` and ``fn_vref`` lie side by side between the two latch nodes, with the tail
   and CLK further out, and the preamplifier's outputs leave the main channel. The
   search then ends at -10.3 and +10.4 mV, and the step run flips every cycle.

Flip run that does not flip
   Symptom: on the compact layout the 0.5 mV flip run of ``cmp_timing`` leaves UP low at tt and
   at ss_hot (extracted), so the bench gives no figure, while the 2 mV step run flips every
   cycle.
   Cause: the preamplifier's outputs settle too slowly behind their load resistors, so each
   decision remembers the last input. With the wire capacitors of ``amp_vout``, ``amp_vref``
   and ``amp_tail`` taken out of the extracted netlist the flip run gives 0.55 ns at tt. The
   delay itself is set by the latch nodes. With their wire capacitors taken out the step run
   gives 0.35 ns at tt instead of 0.53 ns, but the flip run still does not flip. Each latch node
   has nine drops and 2.7 fF of coupling to the other one.
   Fix: none yet in the layout. A second NMOS row for the dynamic stage cut the latch nodes to
   11 and 12 fF, but it added 1 fF to each preamplifier output and was 0.09 ns slower at
   ss_hot. The preamplifier's loads and the latch are to be sized for these wire loads.

Equalizer drops beside each other
   Symptom: with the preamplifier's equalizers drawn in the PMOS row, at the outer ends of the
   latch wings, the trip-point search of ``cmp_timing`` gave no step figure at tt or ss_hot
   (extracted).
   Cause: each equalizer took both preamplifier outputs on Metal4 drops 0.5 um apart and about
   15 um long, past the channel and the NMOS row, which put 6.4 fF between ``amp_vout`` and
   ``amp_vref`` (1.1 fF before).
   Fix: the equalizers stand in an NWell of their own in the preamplifier's row, between its
   pair and its tail, with a plain tie to the VIN track. Their drains and sources go up on
   Metal2 to the preamplifier's channel, and only the gates rise on Metal4 to the
   ``lose_vout`` and ``lose_vref`` tracks. The outputs then carry 9.3 and 10.3 fF, 2.9 fF of it
   between them.

Riser across another net's drop
   Symptom: LVS found ``lose_vout`` and ``lose_vref`` joined on the first island layout.
   Cause: the Metal4 riser to the ``lose_vref`` track crossed the Metal4 drop of XMOVP's drain
   (``lose_vout``) on its way up.
   Fix: the riser lands on the drop of XMORP's drain, the rightmost PMOS terminal of
   ``lose_vref``, so that it overlaps only its own net.

Riser pads too small and too close
   Symptom: M2.d and M3.d at both equalizer gates, then M3.b against the first track of the
   preamplifier's channel.
   Cause: the via pads at the gates held less than 0.144 um2, and when lengthened upward they
   came 0.07 um from the ``amp_tail`` track.
   Fix: the pads are 0.75 um long and reach toward the row.

Equalizer gates that kick one side
   Symptom: with the island drawn mirrored (drain of XMEQV on ``amp_vout``, of XMEQR on
   ``amp_vref``) the flip run did not flip at tt (extracted). With the couplings from
   ``lose_vout`` and ``lose_vref`` to the outputs taken out of a copy of the netlist it gave
   a 0.92 ns gap.
   Cause: each gate couples most to the drain beside its contact (0.27 against 0.10 fF). At
   precharge the inverter output of the winning side rises, so it kicked the winning side's
   output up and the next decision leaned the same way.
   Fix: both drains are on ``amp_vout``. Whichever side won, the same output is kicked, which
   is a fixed offset that the trip point absorbs rather than a memory. The equalizers left with
   the resized comparator (see "Current, delay and offset of the drawn comparator").

Latch drawn with one channel too slow
   Symptom: the first layout of the release 0.4 comparator, in the style of release 0.3, gave
   CLK to UP of 0.729 and 0.720 ns at ss_hot (VREF 0.90 and 0.95 V) against 0.456 and 0.463 ns
   on the schematic, and no flip figure (``signoff sim signoff/sawreg_cmp.toml cmp_timing
   --corner ss_hot``, extracted).
   Cause: every terminal dropped to a track in the middle of a ten-track channel, so sa_vout and
   sa_vref carried 9.8 and 10.1 fF with 2.8 fF between them.
   Fix: each latch NMOS stands under its PMOS partner across a 1.25 um gap, a shared gate is a
   poly strip and a shared drain a Metal1 strip, and the few tracks lie over each row at 0.5 um
   pitch. CLK to UP became 0.524 ns.

Inverter outputs beside the latch nodes
   Symptom: with high_vout and high_vref on the track between the two latch-node tracks, the
   latch nodes carried 1.4 to 1.6 fF to them and CLK to UP was 0.526 ns. On copies of the
   extracted netlist with one group's wire capacitors removed, the latch nodes gave 0.423 ns,
   the inverter outputs 0.462 ns and up_n 0.480 ns.
   Cause: each inverter output switches against its own input right beside it.
   Fix: the inverter outputs take the first NMOS-side track and the track between the latch
   nodes stays empty. The inverter outputs fell to 3.7 fF and CLK to UP to 0.503 ns.

Preamplifier outputs of unequal length
   Symptom: with each preamplifier output on one track, amp_vref carried 13.3 fF against
   9.7 fF on amp_vout.
   Cause: the upper track lay beside amp_tail and the lower one's drops crossed it.
   Fix: both outputs change track at the axis, which gives 9.34 and 9.22 fF. A VIN shield
   between them cut their coupling from 2.2 to 1.0 fF but raised each to 11.7 fF, so it was
   left out.

Metal2 stubs at joined terminals
   Symptom: M2.d at 33 places in the first compact layout.
   Cause: every terminal got a Via1 and a small Metal2 pad, also those joined across the gap.
   Fix: Via1 and Metal2 are drawn only where a drop or riser leaves.

Bias resistor off the grid and into the supply strap
   Symptom: off-grid errors on 16 layers at the bias resistor, then V1.a and V1.b near it and
   LVS reporting VIN and VSS shorted.
   Cause: centring the folded rhigh put its origin off the 5 nm grid, and the block's left edge
   was taken without the resistor's stepped end, so the VSS strap ran through its VIN riser.
   Fix: resistor placements are rounded to the grid and the left edge counts every resistor.

Preamplifier gain low on the drawn block
   Symptom: preamp_gain 4.898 at ss_hot and VREF 0.95 V extracted, against 5.187 on the
   schematic.
   Cause: the tail halves were folded to the pair's 4 um row height, 3.33 um fingers against
   the schematic's 5 um.
   Fix: the tail halves keep the schematic's fingers, and the gain is 5.187 extracted.

Compact comparator of release 0.4
   The drawn block is 121.5 by 92.7 um, most of it the 10 pF hold. The extracted wire
   capacitance (``signoff extract signoff/sawreg_cmp.toml``) is 9.34 and 9.22 fF on amp_vout
   and amp_vref (2.17 fF between them), 4.97 and 4.89 fF on sa_vout and sa_vref, 2.77 fF on
   each inner node, 3.72 and 3.58 fF on high_vout and high_vref, 7.27 fF on up_n and 9.56 fF on
   UP (3.45 fF of it to CLK). The equalizer gate couples 0.27 fF to each preamplifier output.
   Extracted CLK to UP at ss_hot is 0.493 ns at both ends of VREF, 6.6 to 8.1 % over the
   schematic (``cmp_match`` bench), and the flip 0.592 ns, 7.4 to 9.3 % over it.

Reference tables that the loop equations do not reproduce
   Symptom: of the known-answer cases typed in from the modelling reference's tables, only the
   rise time of Design I (Table 3, 57.4 us predicted there) comes out within 10 % (53.4 us,
   ``tests/test_loop.py``). Its overshoots (Table 3) and the maximum ripple of Designs I and II
   (Table 2) come out 30 to 50 % away, and Table 4's figures are missing from the copy of the
   reference.
   Cause: Table 1 gives the devices' sizes but not I_PMOS, nor whether V_EQ is the drop across a
   device in its linear region or the Early voltage of eq. 7. The tests take I_PMOS from the
   same design's rise time with V_EQ = V_DD - V_out, as the reference's own example does. A
   V_EQ of 0.5 to 1 V fits the overshoots, but a fitted value makes no known-answer test.
   Fix: none. The four cases stay in ``tests/test_loop.py`` as listed misses (strict xfail, with
   their figures). The model bench's comparison with the transistors is what holds the model.

Preamplifier gain at the top of the reference range, slow and hot
   Symptom: the model bench's .noise run gives a preamplifier gain of 1.47 at ss_hot with VREF
   at 0.95 V, against 5.1 at 0.80 V and 5.4 at tt (extracted, model bench design runs). The
   noise estimate there is 594 uV against 186 to 311 uV elsewhere.
   Cause: at 1.08 V in, an input common mode of 0.95 V leaves the pair's drains too little
   room above its tail, so the pair leaves saturation.
   Fix: release 0.4's bleed sources (see "Resistor loads alone cap the preamplifier's gain").

Model undershoot at the fast corner
   Symptom: at ff_cold with VREF 0.80 V the model's undershoot is 14.6 mV against the
   transistors' 17.1 mV, 14.2 % against the 15 % limit (model bench design run). Elsewhere the
   two agree within 0.7 %.
   Cause: the step lands with no register unit on and the pair carrying the light load, so the
   undershoot is set by one or two decisions. The comparator's preamplifier still holds part of
   the last input at the next decision, which delays the first UP in the transistors and not in
   the model. A unit's current measured 50 mV below VREF (547 uS of slope) showed that the
   resistor model of the unit is not the cause.
   Fix: none. The row is met; the comparator's memory is the change that would close it.

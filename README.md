# Sawreg

Sawreg is a clocked digital low-dropout regulator for the core domain of a microcontroller on
IHP SG13G2. It turns a 1.08 to 1.32 V input into 0.80 to 0.95 V, set by the VREF pin, for loads
of 0.1 to 1.5 mA from -40 to 85 C. At every rising edge of a 500 MHz clock a comparator decides
whether VOUT is below VREF. Two paths act on that decision. Two power units switch straight from
the comparator within the same cycle (the proportional pair), and a 32-bit thermometer shift
register in SystemVerilog moves one unit when four decisions in a row agree (the integral path).
All 34 power units are one cell: an inverter driver, an sg13_lv PMOS switch and an rppd resistor
in series. A 200 pF cap_cmim capacitor holds the output between clocks.

The comparator is a static NMOS preamplifier ahead of a StrongARM latch. Each StrongARM output
drives one inverter of the same size, and a NOR SR latch behind the two inverters holds UP
through precharge. The preamplifier divides the offset of everything behind it and keeps the
latch's kickback off VREF and VOUT, so the comparator runs untrimmed. Its loads are rhigh
resistors with PMOS bleed sources beside them, which keep the gain at 5.2 with the pair
saturated at 1.08 V in, 85 C and VREF 0.95 V (``preamp`` bench, extracted). Two equalizers join
its outputs from each decision until the latch has precharged, so no decision remembers the
last one.

This is release 0.5. The comparator and the power array are drawn, each by a short klayout.db
script under `layout/`, and every whole-circuit run simulates both as extracted by the kit's
flow (capacitance only). The output capacitor stays schematic, and the register runs in ngspice
through d_cosim on a Verilator build. The register has its own self-checking testbench and an
Icarus reset test, and goes through the kit's stock OpenROAD flow. A z-domain and cycle model of
the loop takes its parameters from the block benches at each corner and is held against the
transistors' load step and ripple. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

Release 0.5 changes three things against 0.4. The register steps every four agreeing decisions
instead of three, which takes the ripple at ff_cold from 11.15 to about 5.7 mV (it used to lock
onto the pair's pattern, see doc/design_notes.rst). CKR comes 0.17 ns later, from two more
stages in its delay chain, so that a 0.5 mV flip meets the register's setup at ss_cold too.
And the load step is judged at its worst time: the step bench runs the transistors through 32
clock periods at 0.2 mA, lets the cycle model step from the loop state at each edge, and then
steps the transistors where the model's undershoot and settling are worst.

```
                 +---------------- sawreg_cmp (drawn) ---------------+
 VREF ---------->| 10 pF hold -> static preamplifier -> StrongARM   |-- PEN ---------------+
 VOUT (sense) -->| -> SR latch, CKR delay, PEN gate                  |-- UP, CKR --> sawreg_shift
 CLK ----------->|                                                   |             (SystemVerilog,
 RST_N --------->+---------------------------------------------------+-- RST_N -->  d_cosim)
                                                                                    | EN[31:0]
                                                                                    v    v PEN
 VIN ------------------------------------> sawreg_array (drawn): 32 + 2 x sawreg_unit ---+-- VOUT
                                                                                         |
 VSS ---------------------------------------------------- sawreg_cout 200 pF (schematic) +
```

| layout | |
|---|---|
| ![comparator](doc/sawreg_cmp.png) | ![power array](doc/sawreg_array.png) |

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VIN | supply | 1.08 to 1.32 V | supply of every block and source of the power units |
| VSS | supply | 0 V | |
| VOUT | output | 0.80 to 0.95 V, 0.1 to 1.5 mA | sensed by the comparator on its own line |
| VREF | input | 0.80 to 0.95 V | gate load and the 10 pF hold only, no DC current |
| CLK | input | 500 MHz, 0 to VIN, duty 45 to 55 % | about 8 fF; the comparator evaluates while CLK is high, and CKR is timed from its falling edge |
| RST_N | input | 0 to VIN | low clears the register and holds the pair off, so every unit is off |

## Results

The figures come from the `signoff run` of `.ci/run` on a clean clone at commit b06de71 on
2026-12-25 (the table is that run's `spec/table.md`). In every run the comparator and the power
array are extracted from their layouts (capacitance only) and the output capacitor is
schematic, which is why the sign-off labels each row "on the schematic". Corners: tt is 1.20 V
and 25 C, ss_hot is 1.08 V, 85 C and the kit's worst-case resistors, ff_cold is 1.32 V, -40 C and
best-case resistors, both extremes with the low capacitor corner. The mean-output row runs five
fixed-seed mismatch samples a corner and the offset sigma rows twenty. The step rows are taken
at the worst step time that the cycle model finds from the transistors' own loop state (32
candidate clock edges), and the model rows compare the loop model with the transistors' step
from the same state. The register's rows come from its Verilator and Icarus benches and the
stock flow. The rows after the flow's are the blocks' own design targets.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Current of the weakest power unit, output held at 0.95 V (1/32 of 1.5 mA) | at least 46.875 | 52.42 | uA | ss_hot vout=0.95 | 52.42 | 204.7 | met on the schematic |
| Mean output minus reference at 0.1 and 1.5 mA, typical corner | at least -20, at most 20 | 0.9878 | mV | tt vref=0.8 | 0.5079 | 0.9878 | met on the schematic |
| Mean output minus reference at 0.1 and 1.5 mA, every corner | at least -20, at most 20 | 1.883 | mV | ff_cold vref=0.8 | -0.5841 | 1.883 | met on the schematic |
| Mean output minus reference at 0.1 and 1.5 mA, every corner with mismatch, untrimmed | at least -20, at most 20 | -4.007 | mV | ss_hot vref=0.8 sample 1 | -4.007 | 3.461 | met on the schematic |
| Steady ripple peak-to-peak at 1 mA | at most 12 | 5.665 | mV | ff_cold vref=0.8 | 1.963 | 5.665 | met on the schematic |
| Steady ripple peak-to-peak at 1 mA (stretch) | at most 6 | 5.665 | mV | ff_cold vref=0.8 | 1.963 | 5.665 | met on the schematic (stretch) |
| Supply current beyond the load at 0.1 mA, 500 MHz | at most 150 | 130.6 | uA | tt vref=0.8 | 128.4 | 130.6 | met on the schematic |
| Supply current beyond the load at 0.1 mA, 500 MHz (stretch) | at most 80 | 130.6 | uA | tt vref=0.8 | 128.4 | 130.6 | missed on the schematic (stretch) |
| Undershoot for a 0.2 to 0.8 mA load step with 1 ns edges | at most 90 | 71.585 | mV | ss_hot vref=0.95 | 17.9 | 71.585 | met on the schematic |
| Settling to within 10 mV of the final mean after that step | at most 150 | 110.01 | ns | ss_hot vref=0.95 | 19.604 | 110.01 | met on the schematic |
| Rise time for a reference step from 0.90 to 0.95 V at 0.3 mA | at most 100 | 48.84 | ns | ss_hot | 26.11 | 48.84 | met on the schematic |
| From reset release until the output stays within 30 mV of the reference, at 0.1 mA | at most 2000 | 507.5 | ns | ff_cold vref=0.95 | 331.5 | 507.5 | met on the schematic |
| Model undershoot against the transistors' for the load step, same corner | at most 15 | 2.358 | % | tt vref=0.8 | 0.666 | 2.358 | met on the schematic |
| Failures of the shift register's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and antenna violations of the register's flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 | 0.0604 | ns | tt | 0.0604 | 0.0604 | met |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.1243 | ns | tt | 0.1243 | 0.1243 | met |
| Weakest unit at ff_cold with the output at 0.80 V (5.3 to 5.9 times the slow, hot minimum) | at least 273, at most 306 | 287 | uA | ff_cold vout=0.8 | 287 | 287 | met on the schematic (stretch) |
| Off current of all 34 units (10 nA a unit) | at most 340 | 3.545 | nA | ss_hot | 0.9027 | 3.545 | met on the schematic (stretch) |
| Gate edge of a unit's driver, 10 to 90 % | at most 100 | 58.53 | ps | ss_hot | 39.14 | 58.53 | met on the schematic (stretch) |
| CLK to UP at 2 mV overdrive | at most 0.35 | 0.4926 | ns | ss_hot | 0.1702 | 0.4926 | missed on the schematic (stretch) |
| CLK to the proportional pair's gates | at most 0.5 | 0.8883 | ns | ss_hot | 0.3324 | 0.8883 | missed on the schematic (stretch) |
| Offset with the reference through 1 kOhm and the hold capacitor | at least -3, at most 3 | 0.469 | mV | ss_hot | 0.3514 | 0.469 | met on the schematic (stretch) |
| CLK to the register's clock CKR | at least 1.1, at most 1.7 | 1.579 | ns | ss_hot | 1.236 | 1.579 | met on the schematic (stretch) |
| Offset sigma of the comparator, untrimmed, 20 mismatch samples a corner | at most 4 | 4.8469 | mV | ss_hot vref=0.9, sigma of 20 samples | 2.7449 | 4.8469 | missed on the schematic |
| Offset sigma of the comparator at VREF 0.95 V, slow and hot, 20 mismatch samples | at most 4 | 4.8165 | mV | ss_hot vref=0.95, sigma of 20 samples | 4.8165 | 4.8165 | missed on the schematic |
| CLK to UP at 2 mV overdrive, slow corner budget | at most 0.7 | 0.4933 | ns | ss_hot vref=0.95 | 0.4926 | 0.4933 | met on the schematic |
| UP at a 0.5 mV flip to CKR, against the register's path and setup at 45 % duty | at least 0.71 | 0.9866 | ns | ss_hot vref=0.95 | 0.9866 | 1.064 | met on the schematic |
| Comparator and clock current at 500 MHz | at most 50 | 145.7 | uA | tt | 145.7 | 145.7 | missed on the schematic (stretch) |
| Supply current beyond the load at 0.1 mA, 500 MHz, design target | at most 110 | 130.6 | uA | tt vref=0.8 | 128.4 | 130.6 | missed on the schematic (stretch) |
| Steady ripple peak-to-peak at 1 mA, design target | at most 9 | 5.665 | mV | ff_cold vref=0.8 | 1.963 | 5.665 | met on the schematic |
| Model ripple at 1 mA against the transistors' | at most 20 | 7.748 | % | ff_cold vref=0.8 | 1.281 | 7.748 | met on the schematic |
| Model ripple at 1 mA against the transistors', every corner | at most 20 | 54.57 | % | tt vref=0.8 | 0.4776 | 54.57 | missed on the schematic (stretch) |
| Model ripple at 1 mA, worst with the unit current 10 % either side of the corner's | at most 12 | 6.91 | mV | ff_cold vref=0.8 | 1.602 | 6.91 | met on the schematic |
| Worst setup slack at the slow corner, with UP at its budget | at least 0.05 | 0.0604 | ns | tt | 0.0604 | 0.0604 | met |
| Model undershoot against the transistors' at the worst step times, from the transistors' state there | at most 15 | 2.3395 | % | tt vref=0.8 | 0.58317 | 2.3395 | met on the schematic |

The comparator's own configuration (`signoff/sawreg_cmp.toml`, the drawn block alone) passes the
kit's DRC and LVS and meets its rows in the same run: CLK to UP at most 0.608 ns at ss_hot,
ss_cold and ff_passives_wcs against 0.70 ns, the 0.5 mV flip at least 0.732 ns ahead of CKR at
those corners against 0.71 ns, the extracted CLK to UP 1.066 to 1.081 times the schematic's at
ss_hot against 1.15, and a preamplifier gain of 5.19 to 5.24 at ss_hot against 5. Its result is
SIGNOFF PASS, and so is the power array's.

Every locked row is met at every corner on the extracted core. The load step at its worst time
from the steady limit cycle at 0.2 mA gives at most 71.6 mV of undershoot and 110 ns of settling
(ss_hot, VREF 0.95 V), against 90 mV and 150 ns, and the model agrees with the transistors there
within 2.4 %. The ripple at 1 mA is at most 5.67 mV (ff_cold, VREF 0.80 V), under the 9 mV design
target and the 6 mV stretch target, and the cycle model's ripple is within 7.7 % of it at ff_cold
and at most 6.9 mV over 10 % of unit current. At tt the model's ripple is 55 % below the
transistors' (stretch row, design note "Model ripple at tt below the transistors'"). The
register's setup slack at the slow corner is +0.060 ns with UP at its budget of 0.71 ns. The
regulator draws 128.4 to 130.6 uA at tt beyond the load, against a design target of 110 uA
(stretch rows, unmet), and the register draws 2.47 mW at the typical corner (flow, reported and
not bound).

Two rows stand in `signoff/pending`, and the whole circuit's result is SIGNOFF OPEN: the
comparator's offset sigma at ss_hot is 4.85 mV at VREF 0.90 V and 4.82 mV at 0.95 V against its
own 4 mV target. Release 0.4 met those rows at 3.54 mV, but the CKR chain's two new stages
changed the device order and so every mismatch sample's draws, which showed that the true sigma
there is near 4 mV. The mean output with mismatch, which the target serves, stays within
-4.0 to +3.5 mV against ±20 mV. The attempts and the next one are in doc/design_notes.rst.

`make crossings` was run again on this release (doc/crossings.rst, commit e152a46). Every block
bench meets its rows at the five crossings and at both duty ends. The worst-time step is worst
at ss_cold, 80.4 mV and 114 ns at VREF 0.95 V, the 0.5 mV flip leads CKR by at least 0.732 ns
(ss_cold), and at ss_hot and 55 % duty EN lands 2.43 ns after CLK against the model's 2.6 ns.

The planted faults are caught: the narrow unit resistor fails unit_current (and moves the model
bench's I_PMOS from 52.4 to 41.9 uA at ss_hot, in a design run of the model bench on a copy
with the fault applied, extracted array), the swapped preamplifier inputs make the
preamplifier's gain negative and fail preamp_gain in the comparator's configuration, the
missing VOUT via fails the array's LVS, and a register whose run ignores a turn of the decision
fails rtl_bench. Both circuit faults change the layout script as well as the netlist, because
the runs simulate the layouts.

## Getting started

The kit must be under `$PDK_ROOT` (ihp-sg13g2), with ngspice 45, Verilator, Icarus Verilog,
KLayout (and its Python module), OpenROAD-flow-scripts in `$FLOW_HOME` and Python 3 on the
path. Two commands do all the set-up and run the regulator and
the tests:

```
make demo     # the load step at its worst time at tt, with a plot of VOUT, the load and the units on in build/
make test     # the measurement, model and register tests
```

`make sim BENCH=step CORNER=ss_hot` runs one bench at one corner, `make model` prints the cycle
model's comparison of loops and the loop equations at each corner, `make rtl_bench` and
`make rtl_reset` run the register's own benches, `make flow` takes the register through the
stock flow into build/flow, `make datasheet_plots` draws the datasheet's curves from a
sign-off run, `make layout` draws both blocks into build/layout/, `make rules`
measures LU.b and the wide-line spacing on them, `make crossings` runs the blocks' shortest
benches at the crossings into doc/crossings.rst, and `make signoff` runs the whole sign-off. The Python packages that
the tests and plots import are pytest and matplotlib (`python3 -m pip install pytest matplotlib`).

## Sign-off

The project needs the `signoff` command, which judges what the project has built against the
specification's rows (`signoff help`). `.ci/run` runs the project's own rule script, then
`signoff run` on every configuration in `signoff/` (the whole circuit in `sawreg.toml`, and each
drawn block with the kit's DRC, LVS and extraction in `sawreg_cmp.toml` and `sawreg_array.toml`),
and prints `signoff/pending`. Only a last line of SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that everything that failed is on the pending list.

## Simulation time

The CI run on a clean clone at commit b06de71 (2026-12-25) took 24 minutes 21 seconds on 8
cores, of which the whole circuit's sign-off took 1393 s, and the drawn blocks' configurations
ran beside it in 44 and 74 s, as did `make demo` on a fresh clone with an empty HOME (302 s).
Each run is one ngspice process on one thread, with `method=gear reltol=1e-3` and the KLU
solver, and the offset bench runs at reltol 1e-4 so that every mismatch sample runs to an
answer.

CI is budgeted in simulated time, which does not depend on the machine: at most 40 us of
whole-circuit transient over every run of every bench that simulates the whole regulator, and no
single run longer than 1.2 us. `benches/bench_times.py` counts it from the runs' decks at the end
of every CI run and fails past either limit. The command benches' own runs are counted too: the
step bench's window and step runs, the model bench's step and the regulation bench's decks. The
regulation deck is 790 ns long, the mean-output deck of its mismatch samples 425 to 610 ns (its
ramp takes 85 % of the rate that the register follows at each corner and reference), the start-up record
1.2 us, the rise deck 450 ns, the step bench's window run 265 ns and each of its step runs 461
to 523 ns by the chosen edge, and the model bench's step 520 ns.

| bench | runs | core-seconds | whole-circuit runs | whole-circuit us | core-seconds per us |
|---|---|---|---|---|---|
| cmp | 83 | 1338 | 0 | | |
| cmp_timing | 9 | 106 | 0 | | |
| model | 42 | 939 | 6 | 3.12 | 218 |
| regulation | 66 | 5109 | 36 | 19.19 | 251 |
| rise | 3 | 325 | 3 | 1.35 | 241 |
| startup | 6 | 1587 | 6 | 7.20 | 220 |
| step | 42 | 1360 | 12 | 4.53 | 239 |
| unit | 7 | 107 | 0 | | |

In all, 35.39 us of whole-circuit transient in 63 runs, the longest 1.20 us (start-up). The
core-seconds are wall time of each run while several ran at once, so a simulated microsecond
shows as 220 to 250 of them here against about 190 when fewer runs share the machine. Each
step bench run needed one step run, because the worst undershoot and the worst settling fell
on the same clock edge. The flow took 70 s on two cores and the register's two benches a few
seconds. On a machine with 2 cores the sign-off would take about four times as long.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | sawreg_cmp, sawreg_unit, sawreg_array and sawreg_cout (generated by gen_array.py), sawreg_shift (the d_cosim interface), sawreg_top |
| layout/ | the klayout.db scripts of the comparator and the power array, the rule script for LU.b and the wide-line spacing, and the PNG writer |
| rtl/ | sawreg_shift.sv, its d_cosim wrapper and build rule, its Verilator testbench and its Icarus reset testbench |
| benches/ | ngspice decks, the measurement script, the command benches (regulation.py with its mean-output deck for mismatch samples, step.py for the worst-time load step, model.py), the comparator's extracted-against-schematic bench (cmp_match.py) and preamplifier deck, the register's bench scripts, the flow bench, the bench time report and its simulated-time budget, the crossings and the datasheet plots |
| model/ | the cycle model of the loop (cycle.py) and the loop equations of the modelling reference (loop.py) |
| flow/ | the register's configuration, constraints and scripts for the stock OpenROAD flow |
| signoff/ | the sign-off configurations (the whole circuit and each drawn block), the locked limits and corners, and the pending list |
| tests/ | tests of the measurements, model, register, rule script and time report; cases/ holds their inputs and faults/ the planted faults |
| doc/ | datasheet, design review, design notes, crossings, the datasheet's curves and the layout pictures |

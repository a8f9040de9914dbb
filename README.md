# Sawreg

Sawreg is a clocked digital low-dropout regulator for the core domain of a microcontroller on
IHP SG13G2. It turns a 1.08 to 1.32 V input into 0.80 to 0.95 V, set by the VREF pin, for loads
of 0.1 to 1.5 mA from -40 to 85 C. At every rising edge of a 500 MHz clock a comparator decides
whether VOUT is below VREF. Two paths act on that decision. Two power units switch straight from
the comparator within the same cycle (the proportional pair), and a 32-bit thermometer shift
register in SystemVerilog moves one unit when three decisions in a row agree (the integral path).
All 34 power units are one cell: an inverter driver, an sg13_lv PMOS switch and an rppd resistor
in series. A 200 pF cap_cmim capacitor holds the output between clocks.

The comparator is a resistor-loaded static preamplifier with a gain of about 5 ahead of a
double-tail latch (a clocked preamplifier with its own tail, then the latch). The static stage
divides the offset of everything behind it and keeps the latch's kickback off VREF and VOUT, so
the comparator runs untrimmed.

This is release 0.2. The comparator and the power array are drawn, each by a short klayout.db
script under `layout/`, and every whole-circuit run simulates both as extracted by the kit's
flow (capacitance only). The output capacitor stays schematic, and the register runs in ngspice
through d_cosim on a Verilator build.

```
                 +---------------- sawreg_cmp (drawn) ---------------+
 VREF ---------->| 10 pF hold -> static preamplifier -> double tail |-- PEN ---------------+
 VOUT (sense) -->| -> latch, clock buffer, CKR delay, PEN gate       |-- UP, CKR --> sawreg_shift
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

Every figure below is schematic: transistors in ngspice with the register through d_cosim, from
the `signoff run` of `.ci/run` on a clean clone on 2026-12-24 (the table is that run's
`spec/table.md`). Corners: tt is 1.20 V and 25 C, ss_hot is 1.08 V, 85 C and the kit's worst-case
resistors, ff_cold is 1.32 V, -40 C and best-case resistors, both extremes with the low capacitor
corner. The mean-output row runs five fixed-seed mismatch samples a corner. The last eight rows
are the blocks' own design targets, which gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Current of the weakest power unit, output held at 0.95 V (1/32 of 1.5 mA) | at least 46.875 | 52.42 | uA | ss_hot vout=0.95 | 52.42 | 204.7 | met on the schematic |
| Mean output minus reference at 0.1 and 1.5 mA, typical corner | at least -20, at most 20 | 1.645 | mV | tt vref=0.95 | 0.8429 | 1.645 | met on the schematic |
| Mean output minus reference at 0.1 and 1.5 mA, every corner | at least -20, at most 20 | 2.684 | mV | ff_cold vref=0.8 | 0.3521 | 2.684 | met on the schematic |
| Mean output minus reference at 0.1 and 1.5 mA, every corner with mismatch, untrimmed | at least -20, at most 20 | -20.23 | mV | ss_hot vref=0.95 sample 5 | -20.23 | 14.55 | missed on the schematic |
| Steady ripple peak-to-peak at 1 mA | at most 12 | 7.514 | mV | ff_cold vref=0.8 | 0.7981 | 7.514 | met on the schematic |
| Steady ripple peak-to-peak at 1 mA (stretch) | at most 6 | 7.514 | mV | ff_cold vref=0.8 | 0.7981 | 7.514 | missed on the schematic (stretch) |
| Supply current beyond the load at 0.1 mA, 500 MHz | at most 150 | 134.7 | uA | tt vref=0.95 | 119.6 | 134.7 | met on the schematic |
| Supply current beyond the load at 0.1 mA, 500 MHz (stretch) | at most 80 | 134.7 | uA | tt vref=0.95 | 119.6 | 134.7 | missed on the schematic (stretch) |
| Undershoot for a 0.2 to 0.8 mA load step with 1 ns edges | at most 90 | 53.42 | mV | ss_hot vref=0.95 | 9.357 | 53.42 | met on the schematic |
| Settling to within 10 mV of the final mean after that step | at most 150 | 82.63 | ns | ss_hot vref=0.95 | 0 | 82.63 | met on the schematic |
| Rise time for a reference step from 0.90 to 0.95 V at 0.3 mA | at most 100 | 33.76 | ns | ss_hot | 21.69 | 33.76 | met on the schematic |
| From reset release until the output stays within 30 mV of the reference, at 0.1 mA | at most 2000 | 561.1 | ns | ff_cold vref=0.8 | 302.6 | 561.1 | met on the schematic |
| Model undershoot against the transistors' for the load step, same corner | at most 15 |  | % |  |  |  | not measured |
| Failures of the shift register's self-checking bench | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing and antenna violations of the register's flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Weakest unit at ff_cold with the output at 0.80 V (5.3 to 5.9 times the slow, hot minimum) | at least 273, at most 306 | 287 | uA | ff_cold vout=0.8 | 287 | 287 | met on the schematic (stretch) |
| Off current of all 34 units (10 nA a unit) | at most 340 | 3.546 | nA | ss_hot | 0.9179 | 3.546 | met on the schematic (stretch) |
| Gate edge of a unit's driver, 10 to 90 % | at most 100 | 67.43 | ps | ss_hot | 44.46 | 67.43 | met on the schematic (stretch) |
| CLK to UP at 2 mV overdrive | at most 0.35 | 0.7029 | ns | ss_hot | 0.2586 | 0.7029 | missed on the schematic (stretch) |
| CLK to the proportional pair's gates | at most 0.5 | 0.8219 | ns | ss_hot | 0.3103 | 0.8219 | missed on the schematic (stretch) |
| Offset with the reference through 1 kOhm and the hold capacitor | at least -3, at most 3 | 1.4 | mV | ss_hot | 1 | 1.4 | met on the schematic (stretch) |
| CLK to the register's clock CKR | at least 1.1, at most 1.3 | 1.284 | ns | ss_hot | 1.12 | 1.284 | met on the schematic (stretch) |
| Comparator and clock current at 500 MHz | at most 50 | 112.2 | uA | tt | 112.2 | 112.2 | missed on the schematic (stretch) |

The main figures sit well inside the specification at every corner on the schematic: at worst
2.7 mV of mean error, 7.5 mV of ripple at 1 mA (ff_cold), 53 mV of undershoot and 83 ns of
settling (ss_hot), a 34 ns rise and a 561 ns start-up. The one binding miss is the mean output
with mismatch, -20.23 mV at ss_hot for one sample, which comes from the comparator's offset
(about 10 mV sigma against a 3 mV budget). It stands in `signoff/pending` with the rows whose part
is not built yet.

The cycle model (`make model`, model figures) gives 11.3 mV of ripple at worst at ff_cold over
240 to 300 uA of unit current and 0.3 to 0.8 ns of pair latency, and 60 mV of undershoot and
87 ns of settling at ss_hot.

## Getting started

The kit must be under `$PDK_ROOT` (ihp-sg13g2), with ngspice 45, Verilator and Python 3 on the
path. Two commands do all the set-up and run the regulator and the tests:

```
make demo     # the load step at tt, with a plot of VOUT, the load and the units on in build/
make test     # the measurement, model and register tests
```

`make sim BENCH=step CORNER=ss_hot` runs one bench at one corner, `make model` prints the cycle
model's comparison of loops, and `make signoff` runs the whole sign-off. The Python packages that
the tests and plots import are pytest and matplotlib (`python3 -m pip install pytest matplotlib`).

## Sign-off

The project needs the `signoff` command, which judges what the project has built against the
specification's rows (`signoff help`). `.ci/run` runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`. Only a last line of SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that everything that failed is on the pending list, which is the state
of this release.

## Simulation time

The same CI run took 29 minutes 51 seconds on 8 cores, of which the sign-off took 1777 s, with
193 core-minutes in all. Each run is one ngspice process on one thread, with `method=gear
reltol=1e-3`. The whole circuit costs about 180 core-seconds a simulated microsecond, because the
comparator's fast edges hold the time step near 15 ps whatever the .tran step. The table is
printed by `benches/bench_times.py` at the end of every CI run (wall time of each run while eight
ran at once).

| bench | runs | simulated us | core-seconds | core-seconds per us |
|---|---|---|---|---|
| unit | 7 | 1.20 | 36 | 30 |
| cmp | 3 | 1.32 | 46 | 35 |
| regulation | 36 | 43.20 | 7753 | 179 |
| step | 6 | 4.20 | 763 | 182 |
| rise | 3 | 1.35 | 272 | 202 |
| startup | 6 | 13.20 | 2265 | 172 |

The planted faults reran their rows in 223 s. On a machine with 2 cores the sign-off would take
about four times as long.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | sawreg_cmp, sawreg_unit, sawreg_array and sawreg_cout (generated by gen_array.py), sawreg_shift (the d_cosim interface), sawreg_top |
| rtl/ | sawreg_shift.sv, its d_cosim wrapper and build rule |
| benches/ | ngspice decks, the measurement script and the bench time report |
| model/ | the cycle model of the loop |
| signoff/ | the sign-off configuration, the locked limits and corners, and the pending list |
| tests/ | tests of the measurements, model and register; cases/ holds their inputs and faults/ the planted faults |
| doc/ | design review and design notes |

#!/usr/bin/env python3
"""Figures of the Sawreg benches, from the tables that each deck writes."""

import math
import os
import sys

PERIOD = 2e-9
CYCLES = 100

# Regulation bench: the error at 1.5 mA is the mean over the last HIGH_LOAD_CYCLES of its plateau,
# every other figure is taken over the last CYCLES of its own. In regulation design runs on the
# extracted core at tt, ss_hot and ff_cold a 100 ns mean at 1.5 mA stays within 0.2 mV of the 200 ns one wherever it is taken
# after the loop has settled.
HIGH_LOAD_CYCLES = 50

# Unit bench: unit k is on from 2.2 ns + k * 5 ns for 4.3 ns, and is measured over the last 2 ns
UNITS = 34
UNIT_PITCH = 5e-9

# Comparator offset bench: every run holds six clock edges, and those at 7.025 and 11.025 ns see trial A
# (after a low UP) and trial B (after a high one). UP is read 1.8 ns after each. The first two runs try
# the ends of the search range, which must bracket both trip points, and the bisection must close to
# within CONVERGED.
TRIAL_EDGES = {"a": 3, "b": 5}
DECISION_AFTER = 1.8e-9
CONVERGED = 0.5e-3

# Comparator timing bench: in the step run UP rises in the cycle after 30 ns and falls in the one after
# 32 ns, and the supply current is taken over 16 cycles from the falling clock edge after 7.5 ns, which
# is 7.925 to 8.125 ns over the 45 to 55 % duty range, so the 41 ns record holds all 16. CKR lags
# its edge by more than half a cycle, so the CKR edge of the clock edge after 30 ns is the first one
# after 31.5 ns. In the flip run UP falls in the cycle after 8 ns and rises in the one after 10 ns.
UP_RISES = 30e-9
UP_FALLS = 32e-9
CKR_AFTER = 31.5e-9
SUPPLY_FROM = 7.5e-9
SUPPLY_CYCLES = 16
FLIP_FALLS = 8e-9
FLIP_RISES = 10e-9
FLIP_WINDOW = 1.9e-9  # the deck records 1.975 ns past the last flip's edge

# Tables that each bench writes, in the order that main reads them
TABLES = {"regulation": ["regulation"], "step": ["step"], "rise": ["rise"], "startup": ["startup"], "unit": ["unit"],
          "cmp": ["cmp"], "cmp_timing": ["cmp_step", "cmp_flip"]}

# Tables that hold one block for each run of a search
RUNS = {"cmp"}

# Columns that each deck writes with wrdata, after the time column
COLUMNS = {
    "regulation": ["v(vout)", "v(vref_source)", "v(load_ma)", "i(vload)", "i(vsupply)"],
    "step": ["v(vout)", "v(vref_source)", "v(load_ma)", "v(vin_source)", "v(clk)", "v(xdut.ckr)", "v(xdut.pen)",
             "v(xdut.phase0)", "v(xdut.phase1)", "v(xdut.dir)"] + [f"v(xdut.en{index})" for index in range(32)],
    "rise": ["v(vout)", "v(vref_source)"],
    "startup": ["v(vout)", "v(vref_source)", "v(rst_source)"],
    "unit": ["i(vhold)", "gate0"],
    "cmp": ["v(vin)", "v(clk)", "v(up)", "v(vout)", "v(vref)", "v(vref_source)"],
    "cmp_step": ["v(vin)", "v(clk)", "v(up)", "v(ckr)", "v(xpair0.gate)", "i(vsupply)"],
    "cmp_flip": ["v(vin)", "v(clk)", "v(up)"],
}


class MeasureError(Exception):
    pass


class NoDecision(MeasureError):
    """A well-formed record in which the comparator never makes the decision asked of it."""


def read_lines(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    return lines


def parse_block(path, lines, names, first):
    """Time and the named columns of one header and its rows; first is the header's line number."""
    header = [name.lower() for name in lines[0]]
    if header[0] != "time" or any(name not in header for name in names):
        raise MeasureError(f"{path} has columns {' '.join(header)}, not time {' '.join(names)}")
    rows = []
    for number, words in enumerate(lines[1:], first + 1):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")
    table = {name: [row[index] for row in rows] for index, name in enumerate(header)}
    time = table["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not rise in every row")
    if any(not math.isfinite(value) for column in table.values() for value in column):
        raise MeasureError(f"{path} holds a value that is not finite")
    return time, [table[name] for name in names]


def read_table(path, names):
    """Time and the named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    return parse_block(path, read_lines(path), names, 1)


def read_runs(path, names):
    """Each run of a wrdata file that a deck appended to once a run, as a list of (time, columns)."""
    lines = read_lines(path)
    starts = [index for index, words in enumerate(lines) if words[0].lower() == "time"]
    if not starts or starts[0] != 0:
        raise MeasureError(f"{path} does not start with a header")
    ends = starts[1:] + [len(lines)]
    return [parse_block(path, lines[start:end], names, start + 1) for start, end in zip(starts, ends)]


def value_at(time, signal, instant):
    """Linear interpolation of signal at instant, which must lie within the record."""
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant * 1e9:.3f} ns lies outside the record ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    return signal[low] + (signal[high] - signal[low]) * (instant - time[low]) / span


def window(time, signal, start, stop):
    """Times and values from start to stop, with both ends interpolated."""
    if stop <= start:
        raise MeasureError("a window must end after it starts")
    inner = [(t, v) for t, v in zip(time, signal) if start < t < stop]
    points = [(start, value_at(time, signal, start))] + inner + [(stop, value_at(time, signal, stop))]
    return [t for t, _ in points], [v for _, v in points]


def mean(time, signal, start, stop):
    """Time-weighted mean over a window (trapezoids, because the simulator's step varies)."""
    times, values = window(time, signal, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))
    return area / (stop - start)


def extremes(time, signal, start, stop):
    _, values = window(time, signal, start, stop)
    return min(values), max(values)


def crossing(time, signal, level, after, rising=True):
    """First time after `after` at which signal crosses level in the given direction."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = signal[index - 1], signal[index]
        if (before < level <= now) if rising else (before > level >= now):
            return time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (now - before)
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:g} after {after * 1e9:.3f} ns")


def crossings(time, signal, level, rising=True):
    """Every crossing of level in the given direction."""
    found = []
    for index in range(1, len(time)):
        before, now = signal[index - 1], signal[index]
        if (before < level <= now) if rising else (before > level >= now):
            found.append(time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (now - before))
    return found


def transition(time, signal, start, stop):
    """Time from the first crossing of start to the next crossing of stop, in the direction from start to stop."""
    rising = stop > start
    begin = crossing(time, signal, start, time[0], rising)
    return crossing(time, signal, stop, begin, rising) - begin


def last_exit(time, signal, centre, band, after):
    """Time after `after` from which signal stays within centre +- band, or None if it never leaves the band."""
    outside = [index for index in range(len(time)) if time[index] >= after and abs(signal[index] - centre) > band]
    if not outside:
        return None
    index = outside[-1]
    if index == len(time) - 1:
        return time[index]
    distance0, distance1 = abs(signal[index] - centre), abs(signal[index + 1] - centre)
    share = (distance0 - band) / (distance0 - distance1)
    return time[index] + share * (time[index + 1] - time[index])


def plateaus(time, load, level, tolerance=0.01, cycles=CYCLES):
    """Longest stretch in which the load current stays within tolerance of level, at least `cycles` long."""
    best, start = None, None
    for t, value in zip(time + [math.inf], load + [math.nan]):
        inside = abs(value - level) <= tolerance * level
        if inside and start is None:
            start = t
        elif not inside and start is not None:
            stop = last_time
            if best is None or stop - start > best[1] - best[0]:
                best = (start, stop)
            start = None
        last_time = t
    if best is None or best[1] - best[0] < cycles * PERIOD:
        raise MeasureError(f"the load never stays at {level * 1e3:g} mA for {cycles} cycles")
    return best


def errors(time, vout, vref, programme):
    """err_mv at 0.1 and 1.5 mA, over the last 100 cycles of the first plateau and the last 50 of the second.

    The plateaus are found on the programmed load (in mA), because the sink fades when VOUT collapses.
    """
    programme = [1e-3 * value for value in programme]
    figures = []
    for level, cycles in ((0.1e-3, CYCLES), (1.5e-3, HIGH_LOAD_CYCLES)):
        _, stop = plateaus(time, programme, level, cycles=cycles)
        start = stop - cycles * PERIOD
        figures.append(("err_mv", 1e3 * (mean(time, vout, start, stop) - mean(time, vref, start, stop))))
    return figures


def regulation(time, vout, vref, programme, iload, isupply):
    """err_mv as errors gives it, ripple_mv at 1 mA and iq_ua at 0.1 mA, over the last 100 cycles of each plateau."""
    supply = [-value for value in isupply]  # ngspice counts a source's current from its plus node, so a supplied current is negative
    figures = errors(time, vout, vref, programme)
    programme = [1e-3 * value for value in programme]
    _, stop = plateaus(time, programme, 1e-3)
    low, high = extremes(time, vout, stop - CYCLES * PERIOD, stop)
    figures.append(("ripple_mv", 1e3 * (high - low)))
    _, stop = plateaus(time, programme, 0.1e-3)
    start = stop - CYCLES * PERIOD
    figures.append(("iq_ua", 1e6 * (mean(time, supply, start, stop) - mean(time, iload, start, stop))))
    return figures


def step(time, vout, vref, programme, supply=None, clock=None, ckr=None, pen=None, phase0=None, phase1=None,
         direction=None, *enables):
    """undershoot_mv and settle_ns of the 0.2 to 0.8 mA step, timed from the programmed load's midpoint (in mA), the
    loop state there and the register's timing just after it."""
    midpoint, before, low = undershoot(time, vout, programme)
    if time[-1] < midpoint + 250e-9:
        raise MeasureError("the record ends less than 250 ns after the step")
    final = mean(time, vout, time[-1] - 100e-9, time[-1])
    exit_time = last_exit(time, vout, final, 10e-3, midpoint)
    settle = 0.0 if exit_time is None else exit_time - midpoint
    figures = [("undershoot_mv", 1e3 * (before - low)), ("settle_ns", 1e9 * settle)]
    if supply is not None:
        figures += loop_state(time, midpoint, supply, pen, phase0, phase1, direction, enables)
        figures += register_timing(time, midpoint, supply, clock, ckr, enables)
    return figures


def undershoot(time, vout, programme):
    """The step's midpoint, VOUT's mean over 50 ns before it and VOUT's minimum in the 100 ns after it."""
    midpoint = crossing(time, programme, 0.5, time[0])
    if time[-1] < midpoint + 100e-9:
        raise MeasureError("the record ends less than 100 ns after the step")
    before = mean(time, vout, midpoint - 50e-9, midpoint)
    low, _ = extremes(time, vout, midpoint, midpoint + 100e-9)
    return midpoint, before, low


def register_timing(time, instant, supply, clock, ckr, enables):
    """ckr_ns, from the first CKR edge after an instant back to the CLK edge before it, and en_ns, from the first EN
    change after the instant back to the CLK edge behind the CKR edge that clocked it."""
    half = value_at(time, supply, instant) / 2
    clock_edges = crossings(time, clock, half)

    def clocking_edge(moment):
        earlier = [edge for edge in clock_edges if edge < moment]
        if not earlier:
            raise MeasureError(f"no CLK edge before {moment * 1e9:.3f} ns")
        return earlier[-1]

    ckr_edge = crossing(time, ckr, half, instant)
    changes = []
    for signal in enables:
        for rising in (True, False):
            try:
                changes.append(crossing(time, signal, half, instant, rising))
            except MeasureError:
                pass
    if not changes:
        raise MeasureError(f"no EN line moves after {instant * 1e9:.3f} ns")
    change = min(changes)
    ckr_edges = [edge for edge in crossings(time, ckr, half) if edge < change]
    if not ckr_edges:
        raise MeasureError(f"no CKR edge before the EN change at {change * 1e9:.3f} ns")
    return [("ckr_ns", 1e9 * (ckr_edge - clocking_edge(ckr_edge))),
            ("en_ns", 1e9 * (change - clocking_edge(ckr_edges[-1])))]


def loop_state(time, instant, supply, pen, phase0, phase1, direction, enables):
    """Units on, pair, register phase and stored decision at an instant, each read against half the supply."""
    half = value_at(time, supply, instant) / 2
    bit = lambda signal: int(value_at(time, signal, instant) > half)
    count = sum(bit(signal) for signal in enables)
    if any(bit(signal) < bit(later) for signal, later in zip(enables, enables[1:])):
        raise MeasureError(f"the enables are no thermometer code at {instant * 1e9:.3f} ns")
    return [("count_at_step", count), ("pen_at_step", bit(pen)), ("phase_at_step", 2 * bit(phase1) + bit(phase0)),
            ("dir_at_step", bit(direction))]


def rise(time, vout, vref):
    """rise_ns from the midpoint of the reference edge to the output's first crossing of 0.945 V."""
    low, high = extremes(time, vref, time[0], time[-1])
    if high - low < 0.02:
        raise MeasureError("the reference never steps")
    edge = crossing(time, vref, (low + high) / 2, time[0])
    return [("rise_ns", 1e9 * (crossing(time, vout, 0.945, edge) - edge))]


def startup(time, vout, vref, reset):
    """t_start_ns from the reset release until VOUT stays within 30 mV of VREF, and peak_mv above VREF.

    A record that ends with VOUT outside the band gives no figure, because the end of the record is no start-up time.
    """
    low, high = extremes(time, reset, time[0], time[-1])
    if high - low < 0.5:
        raise MeasureError("reset is never released")
    release = crossing(time, reset, (low + high) / 2, time[0])
    error = [out - ref for out, ref in zip(vout, vref)]
    if abs(error[-1]) > 30e-3:
        raise MeasureError(f"VOUT is still {1e3 * error[-1]:+.1f} mV from VREF at the end of the record "
                           f"({1e9 * (time[-1] - release):.0f} ns after the release)")
    exit_time = last_exit(time, error, 0.0, 30e-3, release)
    start = 0.0 if exit_time is None else exit_time - release
    _, peak = extremes(time, error, release, time[-1])
    return [("t_start_ns", 1e9 * start), ("peak_mv", 1e3 * peak)]


def unit(time, hold, gate):
    """i_unit_ua of the weakest unit, i_off_na with every unit off, and edge_ps, the slower edge of unit 0's gate."""
    # VHOLD takes in what the units deliver, so their current counts positive here
    starts = [4.5e-9 + index * UNIT_PITCH for index in range(UNITS)]
    currents = [mean(time, hold, start, start + 2e-9) for start in starts]
    weakest = min(currents)
    if weakest <= 0:
        raise MeasureError(f"unit {currents.index(weakest)} delivers no current")
    off = mean(time, hold, 1e-9, 2e-9)

    # 10 and 90 % of the level at which the gate starts
    high = gate[0]
    edge = max(transition(time, gate, 0.9 * high, 0.1 * high), transition(time, gate, 0.1 * high, 0.9 * high))
    return [("i_unit_ua", 1e6 * weakest), ("i_off_na", 1e9 * off), ("edge_ps", 1e12 * edge)]


def comparator(runs):
    """offset_mv and kick_mv from the runs of the bisection.

    Each trial is VOUT minus the VREF source at its clock edge, and its decision is UP 1.8 ns later. A
    trip point lies halfway between the highest trial that left UP high and the lowest that left it low,
    and the offset is the mean of the trip points after a low and after a high UP. The kick is the
    VREF pin's largest excursion from the source after each run's first clock edge.
    """
    trials = {name: [] for name in TRIAL_EDGES}
    kick = 0.0
    for number, (time, (supply, clock, up, vout, vref, source)) in enumerate(runs, 1):
        half = mean(time, supply, time[0], time[-1]) / 2
        reference = mean(time, source, time[0], time[-1])
        edges = crossings(time, clock, half)
        if len(edges) <= max(TRIAL_EDGES.values()):
            raise MeasureError(f"run {number} has {len(edges)} clock edges, not {max(TRIAL_EDGES.values()) + 1}")
        for name, index in TRIAL_EDGES.items():
            trial = value_at(time, vout, edges[index]) - reference
            trials[name].append((trial, value_at(time, up, edges[index] + DECISION_AFTER) > half))
        low, high = extremes(time, vref, edges[0], time[-1])
        kick = max(kick, high - reference, reference - low)
    if len(runs) < 2:
        raise MeasureError(f"{len(runs)} runs, too few to bracket a trip point")

    trips = []
    for name, pairs in trials.items():
        for trial, decided_up in pairs[:2]:
            if decided_up != (trial < 0):
                raise MeasureError(f"trip point {name.upper()} lies outside the search range: UP is "
                                   f"{'high' if decided_up else 'low'} at {1e3 * trial:+.2f} mV")
        above = max(trial for trial, decided_up in pairs if decided_up)
        below = min(trial for trial, decided_up in pairs if not decided_up)
        if above >= below:
            raise MeasureError(f"trial {name.upper()} is not monotonic: UP high at {1e3 * above:+.3f} mV "
                               f"and low at {1e3 * below:+.3f} mV")
        if below - above > CONVERGED:
            raise MeasureError(f"trip point {name.upper()} is bracketed only to {1e3 * (below - above):.3f} mV")
        trips.append((above + below) / 2)
    return [("offset_mv", 1e3 * sum(trips) / 2), ("kick_mv", 1e3 * kick)]


def comparator_step(time, supply, clock, up, ckr, gate, isupply):
    """delay_ns and pair_ns, each the slower direction at 2 mV overdrive, ckr_ns, and iq_ua over whole cycles."""
    half = mean(time, supply, time[0], time[-1]) / 2
    edge_rise, edge_fall = crossing(time, clock, half, UP_RISES), crossing(time, clock, half, UP_FALLS)
    delays = [crossing(time, up, half, UP_RISES) - edge_rise,
              crossing(time, up, half, UP_FALLS, rising=False) - edge_fall]
    pair = [crossing(time, gate, half, UP_RISES, rising=False) - edge_rise,
            crossing(time, gate, half, UP_FALLS) - edge_fall]
    ckr_delay = crossing(time, ckr, half, CKR_AFTER) - edge_rise
    if min(delays + pair + [ckr_delay]) <= 0:
        raise MeasureError("an output moves before its clock edge")

    # ngspice counts a source's current from its plus node, so the block's current is negative
    start = crossing(time, clock, half, SUPPLY_FROM, rising=False)
    current = -mean(time, isupply, start, start + SUPPLY_CYCLES * PERIOD)
    if current <= 0:
        raise MeasureError("the block draws no current from VSUPPLY")
    return [("delay_ns", 1e9 * max(delays)), ("pair_ns", 1e9 * max(pair)), ("ckr_ns", 1e9 * ckr_delay),
            ("iq_ua", 1e6 * current)]


def comparator_flip(time, supply, clock, up):
    """delay_flip_ns, CLK to UP for a flip at 0.5 mV overdrive, the slower direction."""
    half = mean(time, supply, time[0], time[-1]) / 2
    edge_rise, edge_fall = crossing(time, clock, half, FLIP_RISES), crossing(time, clock, half, FLIP_FALLS)
    if time[-1] < edge_rise + FLIP_WINDOW:
        raise MeasureError("the flip record ends too soon after the last flip's clock edge")
    try:
        delays = [crossing(time, up, half, FLIP_RISES) - edge_rise,
                  crossing(time, up, half, FLIP_FALLS, rising=False) - edge_fall]
    except MeasureError as error:
        raise NoDecision(f"UP never flips at 0.5 mV ({error})") from error
    if min(delays) <= 0:
        raise MeasureError("UP moves before its clock edge")
    if max(delays) >= PERIOD:
        raise NoDecision("UP does not flip within the cycle at 0.5 mV")
    return [("delay_flip_ns", 1e9 * max(delays))]


def timing_gaps(figures):
    """Time from UP to CKR at 2 mV and at a flip's 0.5 mV."""
    values = dict(figures)
    gaps = [("gap_ns", values["ckr_ns"] - values["delay_ns"])]
    if "delay_flip_ns" in values:
        gaps.append(("gap_flip_ns", values["ckr_ns"] - values["delay_flip_ns"]))
    return gaps


MEASURES = {"regulation": regulation, "step": step, "rise": rise, "startup": startup, "unit": unit, "cmp": comparator,
            "cmp_step": comparator_step, "cmp_flip": comparator_flip}

# Figures that a bench derives from those of its tables
DERIVED = {"cmp_timing": timing_gaps}


def main(arguments):
    if not arguments or arguments[0] not in TABLES or len(arguments) not in (1, 1 + len(TABLES[arguments[0]])):
        print(f"usage: measure.py {{{','.join(TABLES)}}} [TABLE ...], one TABLE for each that the bench writes",
              file=sys.stderr)
        return 2
    bench = arguments[0]
    if len(arguments) > 1:
        paths = arguments[1:]
    elif "SIGNOFF_DIR" in os.environ:
        paths = [os.path.join(os.environ["SIGNOFF_DIR"], f"{table}.dat") for table in TABLES[bench]]
    else:
        print("measure.py: give TABLE, or run it with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    figures = []
    try:
        for table, path in zip(TABLES[bench], paths):
            if table in RUNS:
                figures += MEASURES[table](read_runs(path, COLUMNS[table]))
            else:
                time, columns = read_table(path, COLUMNS[table])
                try:
                    figures += MEASURES[table](time, *columns)
                except NoDecision as error:
                    # The other tables' figures stand, and the rows on this one's get no value.
                    print(f"measure.py {bench}: {error}, so its figures are not printed", file=sys.stderr)
        if bench in DERIVED:
            figures += DERIVED[bench](figures)
    except MeasureError as error:
        print(f"measure.py {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

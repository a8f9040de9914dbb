"""Known-answer tests of benches/measure.py on synthetic tables."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"
STEP = 50e-12


def grid(stop, start=0.0):
    count = int(round((stop - start) / STEP))
    return [start + index * STEP for index in range(count + 1)]


def figures(pairs):
    return dict(pairs)


def write(path, columns, time, signals):
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *signals)]
    path.write_text("\n".join(lines) + "\n")


# Regulation

def regulation_case(offset_low=5e-3, offset_high=-8e-3, ripple=4e-3, iq=40e-6, collapse=False, shaped=False):
    """Plateaus at 0.1, 1 and 1.5 mA; VOUT sits offset above VREF with a triangle ripple at 1 mA.

    With collapse, VOUT falls to 50 mV on the last plateau and the sink fades to half its programme.
    With shaped, VOUT sits 30 mV off before each error window (the last 200 ns at 0.1 mA, the last
    100 ns at 1.5 mA) and 2 mV above, then 2 mV below, its offset in the two halves of the window,
    so that a window of half or twice the length reads another error.
    """
    time = grid(1.2e-6)
    vref = [0.9] * len(time)
    programme, load, vout, supply = [], [], [], []

    def shape(t, offset, stop, length):
        if not shaped:
            return offset
        if t < stop - length:
            return offset + 30e-3
        return offset + (2e-3 if t < stop - length / 2 else -2e-3)

    for t in time:
        if t < 350e-9:
            current, level = 0.1e-3, shape(t, offset_low, 350e-9, 200e-9)
        elif t < 400e-9:
            current, level = 0.1e-3 + 0.9e-3 * (t - 350e-9) / 50e-9, 0.0
        elif t < 700e-9:
            phase = (t / 20e-9) % 1
            current, level = 1e-3, ripple * (abs(2 * phase - 1) - 0.5)
        elif t < 750e-9:
            current, level = 1e-3 + 0.5e-3 * (t - 700e-9) / 50e-9, 0.0
        else:
            current, level = 1.5e-3, shape(t, offset_high, time[-1], 100e-9)
        drawn = current
        if collapse and t >= 750e-9:
            level, drawn = -0.85, current / 2
        programme.append(1e3 * current)
        load.append(drawn)
        vout.append(0.9 + level)
        supply.append(-(drawn + iq))
    return time, vout, vref, programme, load, supply


def test_regulation_known_answer():
    result = measure.regulation(*regulation_case())
    errors = [value for name, value in result if name == "err_mv"]
    assert errors == pytest.approx([5.0, -8.0], abs=0.01)
    assert figures(result)["ripple_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures(result)["iq_ua"] == pytest.approx(40.0, abs=0.01)


def test_regulation_errors_over_the_last_200_and_100_ns():
    result = measure.regulation(*regulation_case(shaped=True))
    errors = [value for name, value in result if name == "err_mv"]
    assert errors == pytest.approx([5.0, -8.0], abs=0.05)


def test_regulation_offsets_in_both_orders():
    first = [v for n, v in measure.regulation(*regulation_case(offset_low=12e-3, offset_high=-3e-3)) if n == "err_mv"]
    second = [v for n, v in measure.regulation(*regulation_case(offset_low=-3e-3, offset_high=12e-3)) if n == "err_mv"]
    assert first == pytest.approx([12.0, -3.0], abs=0.01)
    assert second == pytest.approx([-3.0, 12.0], abs=0.01)


def test_regulation_collapsed_output_is_measured():
    errors = [v for n, v in measure.regulation(*regulation_case(collapse=True)) if n == "err_mv"]
    assert errors == pytest.approx([5.0, -850.0], abs=0.01)


def test_regulation_supply_sign():
    time, vout, vref, programme, load, supply = regulation_case(iq=40e-6)
    flipped = [-value for value in supply]
    result = figures(measure.regulation(time, vout, vref, programme, load, flipped))
    assert result["iq_ua"] == pytest.approx(-240.0, abs=0.01)


def test_regulation_needs_each_plateau():
    time, vout, vref, programme, load, supply = regulation_case()
    cut = [min(value, 1.2) for value in programme]
    with pytest.raises(measure.MeasureError, match="1.5 mA"):
        measure.regulation(time, vout, vref, cut, load, supply)


# Step

def step_case(depth=40e-3, recovery=60e-9, step_at=300.25e-9, stop=650e-9, tail=0.0):
    """A triangular dip of depth that recovers in `recovery`, then a tail offset from the final level."""
    time = grid(stop)
    load = [0.2e-3 + 0.6e-3 * min(max((t - step_at + 0.5e-9) / 1e-9, 0.0), 1.0) for t in time]
    vout = []
    for t in time:
        since = t - step_at
        if since < 0:
            level = 0.0
        elif since < 10e-9:
            level = -depth * since / 10e-9
        elif since < 10e-9 + recovery:
            level = -depth * (1 - (since - 10e-9) / recovery)
        elif since < 200e-9:
            level = tail
        else:
            level = 0.0
        vout.append(0.9 + level)
    return time, vout, [0.9] * len(time), [1e3 * value for value in load]


def test_step_known_answer():
    result = figures(measure.step(*step_case(depth=40e-3, recovery=60e-9)))
    assert result["undershoot_mv"] == pytest.approx(40.0, abs=0.05)
    # the dip re-enters the 10 mV band at 10 ns + 0.75 x 60 ns
    assert result["settle_ns"] == pytest.approx(55.0, abs=0.1)


def test_step_settling_measured_to_the_last_exit():
    result = figures(measure.step(*step_case(depth=40e-3, recovery=60e-9, tail=15e-3)))
    assert result["settle_ns"] == pytest.approx(200.0, abs=0.1)


def test_step_never_leaving_the_band_settles_at_zero():
    result = figures(measure.step(*step_case(depth=6e-3)))
    assert result["undershoot_mv"] == pytest.approx(6.0, abs=0.05)
    assert result["settle_ns"] == 0.0


def test_step_depths_in_both_orders():
    shallow = figures(measure.step(*step_case(depth=20e-3)))["undershoot_mv"]
    deep = figures(measure.step(*step_case(depth=80e-3)))["undershoot_mv"]
    assert (shallow, deep) == pytest.approx((20.0, 80.0), abs=0.05)


def test_step_needs_250_ns_after():
    with pytest.raises(measure.MeasureError, match="250 ns"):
        measure.step(*step_case(stop=500e-9))


# Rise

def rise_case(edge_at=300e-9, delay=30e-9):
    time = grid(500e-9)
    vref = [0.90 + 0.05 * min(max((t - edge_at + 0.5e-9) / 1e-9, 0.0), 1.0) for t in time]
    vout = [0.90 + 0.05 * min(max((t - edge_at) / (delay / 0.9), 0.0), 1.0) for t in time]
    return time, vout, vref


def test_rise_known_answer():
    assert figures(measure.rise(*rise_case(delay=30e-9)))["rise_ns"] == pytest.approx(30.0, abs=0.1)
    assert figures(measure.rise(*rise_case(delay=60e-9)))["rise_ns"] == pytest.approx(60.0, abs=0.1)


def test_rise_falling_reference_is_refused():
    time, vout, vref = rise_case()
    with pytest.raises(measure.MeasureError):
        measure.rise(time, vout, [1.85 - value for value in vref])


# Startup

def startup_case(release_at=50e-9, settle_at=600e-9, peak=0.2, stop=2.2e-6):
    time = grid(stop)
    reset = [1.2 * min(max((t - release_at + 0.5e-9) / 1e-9, 0.0), 1.0) for t in time]
    vout = []
    for t in time:
        if t < release_at + 200e-9:
            level = 0.9 * max(t - release_at, 0.0) / 200e-9 - 0.9
        elif t < settle_at:
            share = (t - release_at - 200e-9) / (settle_at - release_at - 200e-9)
            level = peak * math.sin(math.pi * share)
        else:
            level = 0.0
        vout.append(0.9 + level)
    return time, vout, [0.9] * len(time), reset


def test_startup_known_answer():
    result = figures(measure.startup(*startup_case()))
    assert result["peak_mv"] == pytest.approx(200.0, abs=0.5)
    # the sine falls back to 30 mV at a share of 1 - asin(0.15)/pi
    expected = 200e-9 + 350e-9 * (1 - math.asin(0.15) / math.pi)
    assert result["t_start_ns"] == pytest.approx(expected * 1e9, abs=0.2)


@pytest.mark.parametrize("stop", [1.2e-6, 2.2e-6])
@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_startup_outside_the_band_at_the_end_fails(stop, offset):
    time, vout, vref, reset = startup_case(stop=stop)
    drifting = [value + offset if t > 1e-6 else value for t, value in zip(time, vout)]
    with pytest.raises(measure.MeasureError, match="end of the record"):
        measure.startup(time, drifting, vref, reset)


def test_startup_still_rising_at_the_end_prints_nothing(tmp_path, capsys):
    time, vout, vref, reset = startup_case(release_at=1.1e-6, stop=1.2e-6)
    path = tmp_path / "startup.dat"
    write(path, measure.COLUMNS["startup"], time, [vout, vref, reset])
    assert measure.main(["startup", str(path)]) == 1
    captured = capsys.readouterr()
    assert "t_start_ns" not in captured.out
    assert "end of the record" in captured.err


def test_startup_settled_inside_a_short_record():
    result = figures(measure.startup(*startup_case(stop=1.2e-6)))
    assert result["t_start_ns"] == pytest.approx(figures(measure.startup(*startup_case()))["t_start_ns"])


# Tables

def test_table_round_trip(tmp_path):
    time, vout, vref = rise_case()
    path = tmp_path / "rise.dat"
    write(path, measure.COLUMNS["rise"], time, [vout, vref])
    assert measure.main(["rise", str(path)]) == 0


def test_missing_table_fails(tmp_path, capsys):
    assert measure.main(["rise", str(tmp_path / "absent.dat")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_wrong_columns_fail():
    assert measure.main(["step", str(CASES / "measure_wrong_columns.dat")]) == 1


def test_garbled_row_fails():
    assert measure.main(["rise", str(CASES / "measure_garbled.dat")]) == 1


def test_short_row_fails():
    assert measure.main(["rise", str(CASES / "measure_short_row.dat")]) == 1


def test_unknown_bench_fails():
    assert measure.main(["ripple"]) == 2


# Loop state at the step

def state_case(count=5, pen=1, phase=2, direction=0, glitch=False):
    time = [0.0, 1e-9]
    supply = [1.2, 1.2]
    level = lambda bit: [1.2 * bit] * 2
    enables = [level(int(index < count)) for index in range(32)]
    if glitch:
        enables[count + 1] = level(1)
    return time, supply, level(pen), level(phase & 1), level(phase >> 1), level(direction), enables


def test_loop_state_known_answer():
    time, supply, pen, phase0, phase1, direction, enables = state_case(count=5, pen=1, phase=2, direction=0)
    state = dict(measure.loop_state(time, 0.5e-9, supply, pen, phase0, phase1, direction, enables))
    assert state == {"count_at_step": 5, "pen_at_step": 1, "phase_at_step": 2, "dir_at_step": 0}
    time, supply, pen, phase0, phase1, direction, enables = state_case(count=17, pen=0, phase=1, direction=1)
    state = dict(measure.loop_state(time, 0.5e-9, supply, pen, phase0, phase1, direction, enables))
    assert state == {"count_at_step": 17, "pen_at_step": 0, "phase_at_step": 1, "dir_at_step": 1}


def test_loop_state_refuses_a_broken_thermometer_code():
    time, supply, pen, phase0, phase1, direction, enables = state_case(count=5, glitch=True)
    with pytest.raises(measure.MeasureError, match="thermometer"):
        measure.loop_state(time, 0.5e-9, supply, pen, phase0, phase1, direction, enables)


# Register timing at the step

def timing_case(ckr_delay=1.35e-9, changes=((21.0e-9 + 2.1e-9, 3, True),), instant=20.3e-9, stop=40e-9):
    """CLK rising at 1 + 2k ns, CKR ckr_delay after each CLK edge, and EN lines that move at the given times."""
    time = grid(stop)
    supply = [1.2] * len(time)
    clock = [1.2 * (((t - 1e-9) % 2e-9) < 1e-9) for t in time]
    ckr = [1.2 * (((t - 1e-9 - ckr_delay) % 2e-9) < 1e-9) for t in time]
    enables = [[1.2 * int(index < 5)] * len(time) for index in range(32)]
    for moment, index, rising in changes:
        enables[index] = [1.2 * (int(t >= moment) if rising else int(t < moment)) for t in time]
    return time, instant, supply, clock, ckr, enables


def test_register_timing_known_answer():
    result = figures(measure.register_timing(*timing_case()))
    assert result["ckr_ns"] == pytest.approx(1.35, abs=0.06)
    # the EN change at 23.1 ns follows the CKR edge of the CLK edge at 21 ns, so 2.1 ns late
    assert result["en_ns"] == pytest.approx(2.1, abs=0.06)


def test_register_timing_takes_the_first_en_change_in_both_orders():
    first = timing_case(changes=((23.1e-9, 5, True), (23.4e-9, 4, False)))
    second = timing_case(changes=((23.4e-9, 5, True), (23.1e-9, 4, False)))
    assert figures(measure.register_timing(*first))["en_ns"] == pytest.approx(2.1, abs=0.06)
    assert figures(measure.register_timing(*second))["en_ns"] == pytest.approx(2.1, abs=0.06)


def test_register_timing_without_an_en_change_fails():
    with pytest.raises(measure.MeasureError, match="no EN line"):
        measure.register_timing(*timing_case(changes=()))


# Unit bench

def edge(t, at, width):
    """0 before and 1 after a linear edge that starts at `at` and lasts width."""
    return min(max((t - at) / width, 0.0), 1.0)


def unit_case(currents=None, off=2.4e-9, fall=120e-12, rise=80e-12, stop=172e-9):
    """Unit k is on from 2.25 + 5k to 6.55 + 5k ns and reaches currents[k] after 2 ns.

    Unit 0's gate has 10-90 % edges fall and rise.
    """
    if currents is None:
        currents = [100e-6 + 1e-6 * index for index in range(34)]
    time = grid(stop)
    hold = []
    for t in time:
        index = int((t - 2.25e-9) // 5e-9)
        since = t - 2.25e-9 - index * 5e-9
        on = 0 <= index < 34 and since <= 4.3e-9
        hold.append(off + (currents[index] * min(since / 2e-9, 1.0) if on else 0.0))
    gate = [1.2 * (1 - edge(t, 2.25e-9, fall / 0.8) + edge(t, 6.55e-9, rise / 0.8)) for t in time]
    return time, hold, gate


def test_unit_known_answer():
    result = figures(measure.unit(*unit_case()))
    assert result["i_unit_ua"] == pytest.approx(100.0024, abs=1e-3)
    assert result["i_off_na"] == pytest.approx(2.4, abs=1e-3)
    assert result["edge_ps"] == pytest.approx(120.0, abs=0.1)


def test_unit_weakest_in_both_orders():
    early = [150e-6] * 34
    early[3] = 90e-6
    late = [150e-6] * 34
    late[30] = 70e-6
    assert figures(measure.unit(*unit_case(early, off=0.0)))["i_unit_ua"] == pytest.approx(90.0, abs=1e-3)
    assert figures(measure.unit(*unit_case(late, off=0.0)))["i_unit_ua"] == pytest.approx(70.0, abs=1e-3)


def test_unit_slower_edge_in_both_orders():
    assert figures(measure.unit(*unit_case(fall=120e-12, rise=80e-12)))["edge_ps"] == pytest.approx(120.0, abs=0.1)
    assert figures(measure.unit(*unit_case(fall=80e-12, rise=160e-12)))["edge_ps"] == pytest.approx(160.0, abs=0.1)


def test_unit_reversed_current_fails():
    time, hold, gate = unit_case()
    with pytest.raises(measure.MeasureError, match="no current"):
        measure.unit(time, [-value for value in hold], gate)


def test_unit_short_record_fails():
    with pytest.raises(measure.MeasureError, match="outside the record"):
        measure.unit(*unit_case(stop=120e-9))


def test_unit_table_round_trip(tmp_path, capsys):
    time, hold, gate = unit_case()
    path = tmp_path / "unit.dat"
    write(path, measure.COLUMNS["unit"], time, [hold, gate])
    assert measure.main(["unit", str(path)]) == 0
    assert "i_unit_ua = 100" in capsys.readouterr().out


def test_unit_table_without_the_gate_fails():
    assert measure.main(["unit", str(CASES / "measure_unit_no_gate.dat")]) == 1


# Comparator

def level(t, ups, downs):
    """Count of the 100 ps edges up minus those down before t, each centred on its instant."""
    return sum(edge(t, at - 50e-12, 100e-12) for at in ups) - sum(edge(t, at - 50e-12, 100e-12) for at in downs)


def clock(t, duty=0.5):
    """The bench's clock: rising 50 % points at 1.025 + 2k ns and falling ones duty x 2 ns later."""
    if t < 1e-9:
        return 0.0
    phase = (t - 1e-9) % 2e-9
    return 1.2 * (edge(phase, 0.0, 50e-12) - edge(phase, duty * 2e-9, 50e-12))


def cmp_search_case(trip_a=1.3e-3, trip_b=0.4e-3, kick=1.5e-3, runs=11, search=30e-3):
    """The bisection runs of a comparator whose trip point is VREF + trip_a after a low UP and VREF + trip_b after
    a high one, searched over VREF +- search. UP follows each decision 0.4 ns after its clock edge, and the VREF
    pin carries a 1 ns triangle of kick 0.475 ns after every edge, and one of 5 mV before it.
    """
    vref = 0.9
    time = grid(12.9e-9)
    edges = [1.025e-9 + index * 2e-9 for index in range(6)]
    brackets = {"a": [-search, search], "b": [-search, search]}
    tables = []
    for number in range(runs):
        if number < 2:
            trials = {"a": -search, "b": search} if number == 0 else {"a": search, "b": -search}
        else:
            trials = {name: sum(pair) / 2 for name, pair in brackets.items()}
        levels = [30e-3, -30e-3, 30e-3, trials["a"], -30e-3, trials["b"]]
        flips, high = [], False
        for at, offset in zip(edges, levels):
            decided = offset < (trip_b if high else trip_a)
            if decided != high:
                flips.append(at + 0.4e-9)
                high = decided
        if number >= 2:
            for name, index in (("a", 3), ("b", 5)):
                decided = levels[index] < (trip_a if name == "a" else trip_b)
                brackets[name][0 if decided else 1] = trials[name]
        up = [1.2 * sum(edge(t, at - 50e-12, 100e-12) * (1 if k % 2 == 0 else -1) for k, at in enumerate(flips))
              for t in time]

        def vout(t):
            index = sum(1 for at in edges if t >= at - 0.925e-9)
            return vref + levels[min(max(index - 1, 0), 5)]

        pin = [vref + 5e-3 * max(1 - abs(t - 0.5e-9) / 0.3e-9, 0.0)
               + sum(kick * max(1 - abs(t - at - 0.475e-9) / 0.5e-9, 0.0) for at in edges) for t in time]
        tables.append((time, [[1.2] * len(time), [clock(t) for t in time], up, [vout(t) for t in time], pin,
                              [vref] * len(time)]))
    return tables


def test_cmp_offset_known_answer():
    # nine halvings close each bracket to 0.117 mV about its trip point
    assert figures(measure.comparator(cmp_search_case(1.3e-3, 1.3e-3)))["offset_mv"] == pytest.approx(1.3, abs=0.06)
    assert figures(measure.comparator(cmp_search_case(-2.1e-3, -2.1e-3)))["offset_mv"] == pytest.approx(-2.1, abs=0.06)
    assert figures(measure.comparator(cmp_search_case(-14e-3, -14e-3)))["offset_mv"] == pytest.approx(-14, abs=0.06)


def test_cmp_offset_is_the_mean_of_both_trips():
    assert figures(measure.comparator(cmp_search_case(3e-3, -1e-3)))["offset_mv"] == pytest.approx(1.0, abs=0.06)
    assert figures(measure.comparator(cmp_search_case(-1e-3, 3e-3)))["offset_mv"] == pytest.approx(1.0, abs=0.06)


def test_cmp_kick_in_both_directions():
    assert figures(measure.comparator(cmp_search_case(kick=3e-3)))["kick_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures(measure.comparator(cmp_search_case(kick=-2.5e-3)))["kick_mv"] == pytest.approx(2.5, abs=0.01)


def test_cmp_trip_outside_the_search_fails():
    with pytest.raises(measure.MeasureError, match="outside the search range"):
        measure.comparator(cmp_search_case(trip_a=35e-3, trip_b=35e-3))
    with pytest.raises(measure.MeasureError, match="outside the search range"):
        measure.comparator(cmp_search_case(trip_a=1e-3, trip_b=-31e-3))


def test_cmp_unfinished_search_fails():
    with pytest.raises(measure.MeasureError, match="bracketed only"):
        measure.comparator(cmp_search_case(runs=8))
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.comparator(cmp_search_case(runs=1))


def test_cmp_without_a_decision_fails():
    time, columns = cmp_search_case()[0]
    runs = cmp_search_case()
    runs[3] = (time, columns[:2] + [[0.0] * len(time)] + columns[3:])
    with pytest.raises(measure.MeasureError, match="not monotonic|outside"):
        measure.comparator(runs)


def test_cmp_short_run_fails():
    runs = cmp_search_case()
    time, columns = runs[4]
    cut = len([t for t in time if t < 10e-9])
    runs[4] = (time[:cut], [column[:cut] for column in columns])
    with pytest.raises(measure.MeasureError, match="clock edges"):
        measure.comparator(runs)


def cmp_step_case(up_rise=0.42e-9, up_fall=0.37e-9, gate_fall=0.50e-9, gate_rise=0.43e-9, ckr_delay=1.18e-9,
                  current=100e-6, stop=41e-9):
    """The step run: UP rises after the edges at 3.025 + 4k ns and falls after those at 1.025 + 4k ns.

    The pair's gate falls as UP rises and rises as UP falls, CKR is a 0.5 ns pulse ckr_delay after every
    rising edge, and the block draws current plus a 200 ps, 1 mA triangle from 1 + 2k ns (50 uA).
    """
    time = grid(stop)
    edges = [1.025e-9 + index * 2e-9 for index in range(21)]
    up = [1.2 * (1 + level(t, [at + up_rise for at in edges[1::2]], [at + up_fall for at in edges[0::2]]))
          for t in time]
    gate = [1.2 * (1 + level(t, [at + gate_rise for at in edges[2::2]], [at + gate_fall for at in edges[1::2]]))
            for t in time]
    ckr = [1.2 * level(t, [at + ckr_delay for at in edges], [at + ckr_delay + 0.5e-9 for at in edges]) for t in time]
    spikes = [sum(1e-3 * max(1 - abs(t - at - 75e-12) / 100e-12, 0.0) for at in edges) for t in time]
    isupply = [-(current + spike) for spike in spikes]
    return time, [1.2] * len(time), [clock(t) for t in time], up, ckr, gate, isupply


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_cmp_step_at_the_duty_ends(duty):
    time, supply, _, up, ckr, gate, isupply = cmp_step_case()
    result = figures(measure.comparator_step(time, supply, [clock(t, duty) for t in time], up, ckr, gate, isupply))
    assert result["iq_ua"] == pytest.approx(150.0, rel=0.01)
    assert result["delay_ns"] == pytest.approx(0.42, abs=0.002)


def test_cmp_step_known_answer():
    result = figures(measure.comparator_step(*cmp_step_case()))
    assert result["delay_ns"] == pytest.approx(0.42, abs=1e-3)
    assert result["pair_ns"] == pytest.approx(0.50, abs=1e-3)
    assert result["ckr_ns"] == pytest.approx(1.18, abs=1e-3)
    assert result["iq_ua"] == pytest.approx(150.0, abs=0.01)


def test_cmp_step_slower_direction_in_both_orders():
    first = figures(measure.comparator_step(*cmp_step_case(up_rise=0.42e-9, up_fall=0.37e-9,
                                                           gate_fall=0.50e-9, gate_rise=0.43e-9)))
    second = figures(measure.comparator_step(*cmp_step_case(up_rise=0.30e-9, up_fall=0.45e-9,
                                                            gate_fall=0.35e-9, gate_rise=0.48e-9)))
    assert (first["delay_ns"], first["pair_ns"]) == pytest.approx((0.42, 0.50), abs=1e-3)
    assert (second["delay_ns"], second["pair_ns"]) == pytest.approx((0.45, 0.48), abs=1e-3)


def test_cmp_step_supply_sign():
    time, supply, clock_wave, up, ckr, gate, isupply = cmp_step_case()
    with pytest.raises(measure.MeasureError, match="no current"):
        measure.comparator_step(time, supply, clock_wave, up, ckr, gate, [-value for value in isupply])


def test_cmp_step_needs_whole_cycles_to_40_ns():
    with pytest.raises(measure.MeasureError, match="outside the record"):
        measure.comparator_step(*cmp_step_case(stop=40e-9))


def cmp_flip_case(up_rise=0.52e-9, up_fall=0.47e-9, stop=13e-9):
    """The flip run: UP rises after the edges at 3.025 + 4k ns and falls after those at 1.025 + 4k ns."""
    time = grid(stop)
    edges = [1.025e-9 + index * 2e-9 for index in range(7)]
    up = [1.2 * (1 + level(t, [at + up_rise for at in edges[1::2]], [at + up_fall for at in edges[0::2]]))
          for t in time]
    return time, [1.2] * len(time), [clock(t) for t in time], up


def test_cmp_flip_known_answer_in_both_orders():
    assert figures(measure.comparator_flip(*cmp_flip_case(0.52e-9, 0.47e-9)))["delay_flip_ns"] == pytest.approx(0.52, abs=1e-3)
    assert figures(measure.comparator_flip(*cmp_flip_case(0.40e-9, 0.61e-9)))["delay_flip_ns"] == pytest.approx(0.61, abs=1e-3)


def test_cmp_flip_in_the_next_cycle_fails():
    with pytest.raises(measure.MeasureError, match="within the cycle|before its clock edge"):
        measure.comparator_flip(*cmp_flip_case(up_rise=2.2e-9, stop=16e-9))


def test_cmp_flip_that_never_comes_leaves_its_rows_without_a_value(tmp_path, capsys):
    time, supply, clock_wave, _ = cmp_flip_case()
    with pytest.raises(measure.NoDecision):
        measure.comparator_flip(time, supply, clock_wave, [1.2] * len(time))
    write_cmp(tmp_path)
    write(tmp_path / "cmp_flip.dat", measure.COLUMNS["cmp_flip"], time, [supply, clock_wave, [1.2] * len(time)])
    assert measure.main(["cmp_timing", str(tmp_path / "cmp_step.dat"), str(tmp_path / "cmp_flip.dat")]) == 0
    captured = capsys.readouterr()
    assert "delay_ns = 0.42" in captured.out and "gap_ns = 0.76" in captured.out
    assert "delay_flip_ns" not in captured.out and "gap_flip_ns" not in captured.out
    assert "never flips" in captured.err


def test_cmp_flip_short_record_fails():
    with pytest.raises(measure.MeasureError, match="crossing"):
        measure.comparator_flip(*cmp_flip_case(stop=10.5e-9))
    with pytest.raises(measure.MeasureError, match="ends too soon") as raised:
        measure.comparator_flip(*cmp_flip_case(stop=12.5e-9))
    assert not isinstance(raised.value, measure.NoDecision)


def test_cmp_gaps_subtract_the_right_way():
    gaps = figures(measure.timing_gaps([("delay_ns", 0.6), ("ckr_ns", 1.5), ("delay_flip_ns", 0.7)]))
    assert gaps["gap_ns"] == pytest.approx(0.9)
    assert gaps["gap_flip_ns"] == pytest.approx(0.8)


def write_runs(path, columns, runs):
    text = []
    for time, signals in runs:
        text.append(" ".join(["time", *columns]))
        text += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *signals)]
    path.write_text("\n".join(text) + "\n")


def write_cmp(folder):
    write_runs(folder / "cmp.dat", measure.COLUMNS["cmp"], cmp_search_case())
    time, *step_run = cmp_step_case()
    write(folder / "cmp_step.dat", measure.COLUMNS["cmp_step"], time, step_run)
    time, *flip_run = cmp_flip_case()
    write(folder / "cmp_flip.dat", measure.COLUMNS["cmp_flip"], time, flip_run)


def test_cmp_reads_its_table_from_the_run_folder(tmp_path, monkeypatch, capsys):
    write_cmp(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["cmp"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_mv"]) == pytest.approx(0.85, abs=0.06)
    assert float(printed["kick_mv"]) == pytest.approx(1.5, abs=0.01)


def test_cmp_timing_reads_both_tables(tmp_path, monkeypatch, capsys):
    write_cmp(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["cmp_timing"]) == 0
    out = capsys.readouterr().out
    for line in ("delay_ns = 0.42", "ckr_ns = 1.18", "delay_flip_ns = 0.52", "gap_ns = 0.76", "gap_flip_ns = 0.66"):
        assert line in out


def test_cmp_timing_without_the_flip_table_fails(tmp_path, capsys):
    write_cmp(tmp_path)
    (tmp_path / "cmp_flip.dat").unlink()
    assert measure.main(["cmp_timing", str(tmp_path / "cmp_step.dat"), str(tmp_path / "cmp_flip.dat")]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert measure.main(["cmp_timing", str(tmp_path / "cmp_step.dat")]) == 2


def test_cmp_timing_garbled_step_table_fails(tmp_path):
    write_cmp(tmp_path)
    assert measure.main(["cmp_timing", str(CASES / "measure_cmp_step_garbled.dat"), str(tmp_path / "cmp_flip.dat")]) == 1


def test_cmp_garbled_search_table_fails(tmp_path):
    assert measure.main(["cmp", str(CASES / "measure_cmp_search_garbled.dat")]) == 1


def test_cmp_search_table_without_a_header_fails(tmp_path):
    write_cmp(tmp_path)
    lines = (tmp_path / "cmp.dat").read_text().splitlines()
    (tmp_path / "cmp.dat").write_text("\n".join(lines[1:]) + "\n")
    assert measure.main(["cmp", str(tmp_path / "cmp.dat")]) == 1



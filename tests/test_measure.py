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

def regulation_case(offset_low=5e-3, offset_high=-8e-3, ripple=4e-3, iq=40e-6, collapse=False):
    """Plateaus at 0.1, 1 and 1.5 mA; VOUT sits offset above VREF with a triangle ripple at 1 mA.

    With collapse, VOUT falls to 50 mV on the last plateau and the sink fades to half its programme.
    """
    time = grid(1.2e-6)
    vref = [0.9] * len(time)
    programme, load, vout, supply = [], [], [], []
    for t in time:
        if t < 350e-9:
            current, level = 0.1e-3, offset_low
        elif t < 400e-9:
            current, level = 0.1e-3 + 0.9e-3 * (t - 350e-9) / 50e-9, 0.0
        elif t < 700e-9:
            phase = (t / 20e-9) % 1
            current, level = 1e-3, ripple * (abs(2 * phase - 1) - 0.5)
        elif t < 750e-9:
            current, level = 1e-3 + 0.5e-3 * (t - 700e-9) / 50e-9, 0.0
        else:
            current, level = 1.5e-3, offset_high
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


def test_startup_that_never_settles_runs_past_the_record():
    time, vout, vref, reset = startup_case()
    drifting = [value + 0.05 if t > 1e-6 else value for t, value in zip(time, vout)]
    result = figures(measure.startup(time, drifting, vref, reset))
    assert result["t_start_ns"] == pytest.approx(2150.0, abs=0.1)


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


def clock(t):
    """The bench's clock: rising 50 % points at 1.025 + 2k ns and falling ones at 2.025 + 2k ns."""
    if t < 1e-9:
        return 0.0
    phase = (t - 1e-9) % 2e-9
    return 1.2 * (edge(phase, 0.0, 50e-12) - edge(phase, 1e-9, 50e-12))


def cmp_ramp_case(trip_up=1.3e-3, trip_down=1.3e-3, fall_to=-10e-3, kicks=((100e-9, 1.5e-3), (300e-9, -1e-3))):
    """The ramp run with a comparator that trips at VREF + trip_up going up and VREF + trip_down going down.

    UP follows each decision 0.4 ns after its clock edge. The ramp falls from +10 mV to fall_to from 240 ns.
    A kick is a 2 ns triangle on the VREF pin, and one of 5 mV at 10 ns comes before the ramp starts.
    """
    vref = 0.9
    time = grid(440e-9)

    def ramp(t):
        if t < 20e-9:
            return vref - 10e-3
        if t < 220e-9:
            return vref - 10e-3 + 20e-3 * (t - 20e-9) / 200e-9
        if t < 240e-9:
            return vref + 10e-3
        return vref + 10e-3 + (fall_to - 10e-3) * (t - 240e-9) / 200e-9

    flips, high = [], True
    for index in range(220):
        instant = 1.025e-9 + index * 2e-9
        if high and ramp(instant) > vref + trip_up or not high and ramp(instant) < vref + trip_down:
            flips.append(instant + 0.4e-9)
            high = not high
    up = [1.2 * (1 + level(t, flips[1:2], flips[0:1])) for t in time]
    pin = [vref + 5e-3 * max(1 - abs(t - 10e-9) / 1e-9, 0.0) + sum(size * max(1 - abs(t - at) / 1e-9, 0.0)
                                                                  for at, size in kicks) for t in time]
    return time, [1.2] * len(time), [clock(t) for t in time], up, pin, [vref] * len(time), [ramp(t) for t in time]


def test_cmp_offset_known_answer():
    # the deciding edges sit 0.1025 mV past the trip on the way up and as far short of it on the way down
    assert figures(measure.comparator(*cmp_ramp_case(1.3e-3, 1.3e-3)))["offset_mv"] == pytest.approx(1.3, abs=0.005)
    assert figures(measure.comparator(*cmp_ramp_case(-2.1e-3, -2.1e-3)))["offset_mv"] == pytest.approx(-2.1, abs=0.005)


def test_cmp_offset_is_the_mean_of_both_trips():
    assert figures(measure.comparator(*cmp_ramp_case(3e-3, -1e-3)))["offset_mv"] == pytest.approx(1.0, abs=0.005)


def test_cmp_offset_reads_the_deciding_edge():
    # With the falling ramp at half the slope, an edge one cycle off no longer cancels between the two
    # ramps: the trips are 3.1025 and 0.94875 mV, and the next edge would give 0.05 mV more.
    result = figures(measure.comparator(*cmp_ramp_case(3e-3, 1e-3, fall_to=0.0)))
    assert result["offset_mv"] == pytest.approx(2.025625, abs=0.005)


def test_cmp_kick_in_both_directions():
    upward = cmp_ramp_case(kicks=((100e-9, 3e-3), (300e-9, -1e-3)))
    downward = cmp_ramp_case(kicks=((100e-9, 1.5e-3), (300e-9, -2.5e-3)))
    assert figures(measure.comparator(*upward))["kick_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures(measure.comparator(*downward))["kick_mv"] == pytest.approx(2.5, abs=0.01)


def test_cmp_without_a_flip_fails():
    time, supply, clock_wave, up, pin, source, ramp = cmp_ramp_case()
    with pytest.raises(measure.MeasureError, match="falling crossing"):
        measure.comparator(time, supply, clock_wave, [1.2] * len(time), pin, source, ramp)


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


def write_cmp(folder):
    time, *ramp_run = cmp_ramp_case()
    write(folder / "cmp.dat", measure.COLUMNS["cmp"], time, ramp_run)
    time, *step_run = cmp_step_case()
    write(folder / "cmp_step.dat", measure.COLUMNS["cmp_step"], time, step_run)


def test_cmp_reads_both_tables_from_the_run_folder(tmp_path, monkeypatch, capsys):
    write_cmp(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["cmp"]) == 0
    printed = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert printed == ["offset_mv", "kick_mv", "delay_ns", "pair_ns", "ckr_ns", "iq_ua"]


def test_cmp_without_the_step_table_fails(tmp_path, capsys):
    write_cmp(tmp_path)
    (tmp_path / "cmp_step.dat").unlink()
    assert measure.main(["cmp", str(tmp_path / "cmp.dat"), str(tmp_path / "cmp_step.dat")]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert measure.main(["cmp", str(tmp_path / "cmp.dat")]) == 2


def test_cmp_garbled_step_table_fails(tmp_path):
    write_cmp(tmp_path)
    assert measure.main(["cmp", str(tmp_path / "cmp.dat"), str(CASES / "measure_cmp_step_garbled.dat")]) == 1

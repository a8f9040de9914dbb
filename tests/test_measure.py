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

def regulation_case(offset_low=5e-3, offset_high=-8e-3, ripple=4e-3, iq=40e-6):
    """Plateaus at 0.1, 1 and 1.5 mA; VOUT sits offset above VREF with a triangle ripple at 1 mA."""
    time = grid(1.2e-6)
    vref = [0.9] * len(time)
    load, vout, supply = [], [], []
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
        load.append(current)
        vout.append(0.9 + level)
        supply.append(-(current + iq))
    return time, vout, vref, load, supply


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


def test_regulation_supply_sign():
    time, vout, vref, load, supply = regulation_case(iq=40e-6)
    flipped = [-value for value in supply]
    assert figures(measure.regulation(time, vout, vref, load, flipped))["iq_ua"] == pytest.approx(-240.0, abs=0.01)


def test_regulation_needs_each_plateau():
    time, vout, vref, load, supply = regulation_case()
    cut = [min(value, 1.2e-3) for value in load]
    with pytest.raises(measure.MeasureError, match="1.5 mA"):
        measure.regulation(time, vout, vref, cut, supply)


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
    return time, vout, [0.9] * len(time), load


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

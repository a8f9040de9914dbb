"""Known-answer tests of the cycle model in model/cycle.py."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import cycle  # noqa: E402


def loop(**changes):
    return cycle.corner_loop("tt", **changes)


def test_one_unit_for_one_period_moves_i_t_over_c():
    tt = loop()
    moved = cycle.settle_node(tt, tt.vref, 1, 0.0, tt.period) - tt.vref
    # 110 uA for 2 ns into 200 pF is 1.1 mV, less the unit's own small droop
    assert moved == pytest.approx(1.1e-3, rel=0.01)


def test_output_without_units_falls_at_load_over_c():
    tt = loop()
    assert cycle.settle_node(tt, 0.9, 0, 1e-3, 10e-9) == pytest.approx(0.9 - 0.05, abs=1e-9)


def test_node_settles_where_units_carry_the_load():
    tt = loop()
    final = cycle.settle_node(tt, 0.5, 10, tt.unit_current * 10, 1e-3)
    assert final == pytest.approx(tt.vref, abs=1e-9)


def test_register_steps_once_every_four_agreeing_decisions():
    tt = loop()
    state = cycle.State(vout=0.9, count=5)
    counts = []
    for up in [True] * 8 + [False] * 4 + [True, False, True]:
        state.register, state.direction, state.phase = cycle.register_step(tt, state, up)
        counts.append(state.register)
    assert counts == [5, 5, 5, 6, 6, 6, 6, 7, 7, 7, 7, 6, 6, 6, 6]


def test_register_saturates():
    tt = loop(decisions=1)
    top = cycle.State(vout=0.9, count=32)
    assert cycle.register_step(tt, top, True)[0] == 32
    bottom = cycle.State(vout=0.9, count=0)
    assert cycle.register_step(tt, bottom, False)[0] == 0


def test_pair_acts_after_its_latency():
    tt = loop(pair_latency=0.5e-9)
    times, values, _, _ = cycle.simulate(tt, lambda t: 0.0, 1.9e-9, cycle.State(vout=0.899))
    before = [v for t, v in zip(times, values) if t <= 0.5e-9]
    after = [v for t, v in zip(times, values) if t > 0.5e-9]
    assert max(before) == pytest.approx(0.899, abs=1e-12)
    # two units for 1.4 ns: 2 x 110 uA x 1.4 ns / 200 pF
    assert after[-1] - 0.899 == pytest.approx(1.54e-3, rel=0.02)


def test_register_steps_from_its_own_count_while_the_last_step_is_in_flight():
    # With 2.5 ns of latency the second step is decided before the first conducts, so it must
    # build on the register's count, not on the conducting one.
    tt = loop(decisions=1, integral_latency=2.5e-9, pair_units=0)
    _, _, counts, state = cycle.simulate(tt, lambda t: 0.0, 4.6e-9, cycle.State(vout=0.8, count=5))
    # decisions at 0, 2 and 4 ns; the first two steps conduct at 2.5 and 4.5 ns
    assert state.register == 8
    assert counts[-1] == 7


def test_undershoot_is_continuous_across_one_period_of_integral_latency():
    # three decisions a step, at which a model that lost steps across the edge gave 84 mV
    before = cycle.load_step(cycle.corner_loop("ss_hot", integral_latency=1.9e-9, decisions=3))
    after = cycle.load_step(cycle.corner_loop("ss_hot", integral_latency=2.1e-9, decisions=3))
    assert after[0] == pytest.approx(before[0], rel=0.1)
    assert after[0] < 70


def test_step_is_worse_with_fewer_units():
    strong = cycle.load_step(loop(unit_current=150e-6))[0]
    weak = cycle.load_step(loop(unit_current=60e-6))[0]
    assert weak > strong


def test_unknown_corner_fails():
    with pytest.raises(SystemExit):
        cycle.main(["corner", "--corner", "nocorner"])


def test_worst_ripple_at_one_point_is_the_ripple():
    ff_cold = cycle.corner_loop("ff_cold")
    assert cycle.worst_ripple(ff_cold, points=1) == (cycle.ripple(ff_cold)[0], ff_cold.unit_current)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_ripple_takes_the_largest_in_either_order(monkeypatch, rising):
    def fake(loop, load_current=1e-3):
        share = loop.unit_current / 100e-6
        return (share if rising else 2 - share) * 1e-3, 0.0
    monkeypatch.setattr(cycle, "ripple", fake)
    peak, current = cycle.worst_ripple(loop(unit_current=100e-6), spread=0.1, points=5)
    assert current == pytest.approx(110e-6 if rising else 90e-6)
    assert peak == pytest.approx(1.1e-3)


def test_worst_ripple_scales_the_slope_with_the_current(monkeypatch):
    seen = []
    monkeypatch.setattr(cycle, "ripple", lambda loop, load_current=1e-3: (seen.append(loop) or 0.0, 0.0))
    cycle.worst_ripple(loop(unit_current=100e-6, unit_slope=400e-6), spread=0.1, points=3)
    assert [round(item.unit_slope / item.unit_current, 9) for item in seen] == [4.0] * 3
    assert seen[0].unit_current == pytest.approx(90e-6)

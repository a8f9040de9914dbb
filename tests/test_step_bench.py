"""The step bench's own pieces: candidate edges, the model's step from a state, the worst time and the runs."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import cycle  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import step  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VREF = 0.9
SUPPLY = 1.2


def clock(moment):
    """The harness's clock: 50 ps edges, rising through half the supply at 0.525 + 2k ns."""
    phase = (moment - 0.5e-9) % 2e-9
    if phase < 50e-12:
        return SUPPLY * phase / 50e-12
    if phase < 1e-9:
        return SUPPLY
    if phase < 1.05e-9:
        return SUPPLY * (1 - (phase - 1e-9) / 50e-12)
    return 0.0


def record(stop, midpoint=None, depth=30e-3, phase=1, grid=0.025e-9):
    """A step table: VOUT at VREF + 5 mV, no unit on, the register at phase with UP stored.

    With a midpoint, the load steps there and VOUT dips by depth over 10 ns and recovers over 40 ns,
    and EN0 rises 5 ns after the step so that the register's timing has a change to read. Before the
    dip VOUT loses what the ramp draws up to the step's clock edge from 1 nF, 18.75 uV.
    """
    count = int(round(stop / grid)) + 1
    time_axis = [index * grid for index in range(count)]
    columns = [[] for _ in measure.COLUMNS["step"]]
    high = lambda condition: SUPPLY if condition else 0.0
    for moment in time_axis:
        level = 5e-3
        load = step.LOW_MA
        if midpoint is not None:
            load = step.programme_ma(midpoint, moment)
            since = moment - midpoint
            ramping = min(max(moment - (midpoint - step.RAMP / 2), 0.0), step.RAMP / 2 - step.EDGE_DELAY)
            level -= 0.6e-3 * ramping ** 2 / (2 * step.RAMP) / 1e-9
            if 0 <= since < 10e-9:
                level -= depth * since / 10e-9
            elif 10e-9 <= since < 50e-9:
                level -= depth * (1 - (since - 10e-9) / 40e-9)
        ckr = clock(moment - 1.3e-9)
        values = [VREF + level, VREF, load, SUPPLY, clock(moment), ckr, 0.0, high(phase & 1), high(phase & 2), SUPPLY]
        values += [high(midpoint is not None and moment >= midpoint + 5e-9)] + [0.0] * 31
        for column, value in zip(columns, values):
            column.append(value)
    return time_axis, columns


def write(path, table):
    time_axis, columns = table
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(["time", *measure.COLUMNS["step"]])]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time_axis, *columns)]
    path.write_text("\n".join(lines) + "\n")


# A loop whose comparator never asks for a unit: VOUT only falls, by the load's charge over C.
SINKING = cycle.Loop(vin=1.2, vref=VREF, unit_current=100e-6, capacitance=1e-9, offset=1.0, integral_latency=2e-9)


# Deck edits and budget

def test_programme_ramps_up_through_the_midpoint():
    midpoint = 100.775e-9
    assert step.programme_ma(midpoint, midpoint - 0.6e-9) == pytest.approx(0.2)
    assert step.programme_ma(midpoint, midpoint - 0.25e-9) == pytest.approx(0.35)
    assert step.programme_ma(midpoint, midpoint) == pytest.approx(0.5)
    assert step.programme_ma(midpoint, midpoint + 0.6e-9) == pytest.approx(0.8)


def test_step_edits_centre_the_ramp_a_quarter_nanosecond_after_the_edge():
    profile, stop = step.step_edits(200.526e-9)
    assert profile[1] == "VPROFILE load_ma 0 pwl(0 0.2 200.2760n 0.2 201.2760n 0.8)"
    assert stop[1] == "tran 50p 460.7760n"
    assert step.window_edits()[0][1] == "VPROFILE load_ma 0 0.2"


def test_edits_find_their_lines_in_the_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    for edits in (step.window_edits(), step.step_edits(step.FIRST_EDGE)):
        text = model.compose(step.DECK, header, netlist, {"vref": VREF}, edits)
        assert edits[0][1] in text and edits[1][1] in text


def test_runs_keep_to_the_simulated_time_budget():
    last = step.FIRST_EDGE + (step.CANDIDATES - 1) * measure.PERIOD
    assert step.AFTER >= 250e-9
    assert step.step_stop(last) <= 1.2e-6
    assert step.window_stop() + 2 * step.step_stop(last) <= 1.6e-6


# Candidate edges

def test_candidate_edges_start_at_the_first_edge():
    time_axis, columns = record(step.window_stop())
    edges = step.candidate_edges(time_axis, columns[4], columns[3])
    assert len(edges) == step.CANDIDATES
    assert edges[0] == pytest.approx(step.FIRST_EDGE, abs=1e-12)
    assert edges[-1] - edges[0] == pytest.approx((step.CANDIDATES - 1) * measure.PERIOD, abs=1e-12)


def test_candidate_edges_need_the_whole_window():
    time_axis, columns = record(step.window_stop() - 2 * measure.PERIOD)
    with pytest.raises(measure.MeasureError, match="clock edges"):
        step.candidate_edges(time_axis, columns[4], columns[3])


# The model's step from a state

def test_model_step_known_answer():
    edge = 100.525e-9
    time_axis, columns = record(edge + 1.5e-9, grid=0.1e-9)
    undershoot, settle = step.model_step(SINKING, time_axis, columns, edge)
    # The load's charge from the edge to 100 ns after the midpoint, 80.031 pC, and the ramp's 18.75 fC
    # beyond 0.2 mA before the edge, over 1 nF. The model holds the ramp's load over each twentieth of
    # it, which leaves out 0.011 pC.
    assert undershoot == pytest.approx(80.039, abs=0.003)
    # VOUT falls to the end, so it never stays within the band around its last 100 ns mean.
    assert settle == pytest.approx(step.AFTER * 1e9, abs=0.01)


def test_model_step_known_answer_with_every_unit_on():
    # 34 units of 0.441 mS hold VOUT at VREF + 5 mV at 0.2 mA, and the step takes 40 mV off with a time
    # constant of 1 nF over 15 mS, 66.7 ns.
    conductance = 15e-3 / 34
    loop = cycle.Loop(vin=1.2, vref=VREF, unit_current=5e-3 * conductance + 0.2e-3 / 34, capacitance=1e-9,
                      offset=-1.0, unit_slope=conductance, integral_latency=2e-9)
    edge = 100.525e-9
    time_axis, columns = record(edge + 1.5e-9, grid=0.1e-9)
    columns[6] = [SUPPLY] * len(time_axis)
    columns[10:] = [[SUPPLY] * len(time_axis) for _ in range(32)]
    undershoot, settle = step.model_step(loop, time_axis, columns, edge)
    tau = 1e-9 / 15e-3
    assert undershoot == pytest.approx(40 * (1 - math.exp(-100e-9 / tau)), abs=0.02)
    # The last 100 ns mean sits 1.88 mV above the final level, so VOUT enters the band 11.88 mV above it.
    offset = 40 * tau / 100e-9 * (math.exp(-160e-9 / tau) - math.exp(-260e-9 / tau))
    assert settle == pytest.approx(1e9 * tau * math.log(40 / (10 + offset)), abs=0.05)


def test_model_step_starts_from_the_record_at_the_edge():
    edge = 100.525e-9
    time_axis, columns = record(edge + 1.5e-9, grid=0.1e-9)
    # VOUT 20 mV higher from 1 ns before the edge raises the start and leaves the pre-step mean almost alone.
    columns[0] = [value + (20e-3 if moment > edge - 1e-9 else 0.0) for moment, value in zip(time_axis, columns[0])]
    undershoot, _ = step.model_step(SINKING, time_axis, columns, edge)
    assert undershoot == pytest.approx(80.039 - 20 + 20 * 1.25 / 50, abs=0.015)


def test_model_step_needs_50_ns_before_the_step():
    time_axis, columns = record(42e-9, grid=0.1e-9)
    with pytest.raises(measure.MeasureError, match="50 ns"):
        step.model_step(SINKING, time_axis, columns, 40.525e-9)


# The worst candidate

def test_worst_in_both_orders_and_earliest_of_equals():
    first, second = {"index": 0, "undershoot_mv": 50.0}, {"index": 1, "undershoot_mv": 70.0}
    assert step.worst([first, second], "undershoot_mv") is second
    assert step.worst([second, first], "undershoot_mv") is second
    same = {"index": 2, "undershoot_mv": 70.0}
    assert step.worst([second, same], "undershoot_mv") is second
    with pytest.raises(measure.MeasureError):
        step.worst([], "undershoot_mv")


def test_spread_is_least_and_greatest_of_each():
    candidates = [{"undershoot_mv": 60.0, "settle_ns": 80.0}, {"undershoot_mv": 50.0, "settle_ns": 120.0}]
    assert dict(step.spread(candidates)) == {"model_undershoot_least_mv": 50.0, "model_undershoot_greatest_mv": 60.0,
                                             "model_settle_least_ns": 80.0, "model_settle_greatest_ns": 120.0}


def test_edge_state_counts_the_ramp_before_the_edge():
    edge = 100.525e-9
    window = record(edge + 1.5e-9)
    # The step run's VOUT has lost the ramp's 18.75 fC by the edge, 18.75 uV at 1 nF. Its points fall on the
    # ramp's corners, as the simulator's do.
    time_axis, columns = record(step.step_stop(edge), midpoint=edge + step.EDGE_DELAY)
    assert step.ramp_charge(window[0], window[1][2], edge) == pytest.approx(18.75e-15, rel=1e-6)
    assert step.ramp_charge(time_axis, columns[2], edge) == pytest.approx(0.0, abs=1e-21)
    ramped = step.edge_state(SINKING, time_axis, columns, edge)
    flat = step.edge_state(SINKING, *window, edge)
    assert ramped[0] == pytest.approx(VREF + 5e-3 - 18.75e-6, abs=1e-9)
    assert flat[0] == pytest.approx(ramped[0], abs=1e-9)
    assert step.same_state(ramped, flat)


def test_same_state_compares_every_part():
    state = (0.9, 3, True, 3, 2, False)
    assert step.same_state(state, (0.9 + 5e-6, 3, True, 3, 2, False))
    assert not step.same_state(state, (0.9 - 20e-6, 3, True, 3, 2, False))
    assert not step.same_state(state, (0.9, 3, True, 3, 1, False))
    assert not step.same_state(state, (0.9, 3, True, 4, 2, False))


# One step run

def test_transistor_step_known_answer(tmp_path):
    edge = 100.525e-9
    write(tmp_path / "step.dat", record(step.step_stop(edge), midpoint=edge + step.EDGE_DELAY, depth=40e-3))
    # The window run's state with the ramp's charge counted, as edge_state gives it
    window_state = (VREF + 5e-3 - 18.75e-6, 0, False, 0, 1, True)
    figures = step.transistor_step(tmp_path, SINKING, window_state, edge)
    # Both lose the ramp's 18.75 uV before the edge.
    assert figures["undershoot_mv"] == pytest.approx(40.019, abs=0.003)
    assert figures["model_undershoot_mv"] == pytest.approx(80.039, abs=0.003)
    assert figures["err_pct"] == pytest.approx(100 * (80.039 - 40.019) / 40.019, abs=0.02)
    assert figures["state_match"] == 1
    assert (figures["count_at_step"], figures["phase_at_step"], figures["dir_at_step"]) == (0, 1, 1)
    assert figures["en_ns"] > figures["ckr_ns"] > 1


def test_transistor_step_reports_a_different_state(tmp_path):
    edge = 100.525e-9
    write(tmp_path / "step.dat", record(step.step_stop(edge), midpoint=edge + step.EDGE_DELAY))
    figures = step.transistor_step(tmp_path, SINKING, (VREF + 5e-3 - 18.75e-6, 0, False, 0, 2, True), edge)
    assert figures["state_match"] == 0


def test_transistor_step_refuses_a_step_away_from_its_edge(tmp_path):
    edge = 100.525e-9
    write(tmp_path / "step.dat", record(step.step_stop(edge), midpoint=edge + 2.25e-9))
    with pytest.raises(measure.MeasureError, match="midpoint"):
        step.transistor_step(tmp_path, SINKING, (VREF + 5e-3, 0, False, 0, 1, True), edge)


def test_transistor_step_without_a_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        step.transistor_step(tmp_path, SINKING, (VREF, 1, False, 1, 1, True), 100.525e-9)


def test_transistor_step_with_a_garbled_table_fails(tmp_path):
    (tmp_path / "step.dat").write_text((CASES / "measure_garbled.dat").read_text())
    with pytest.raises(measure.MeasureError):
        step.transistor_step(tmp_path, SINKING, (VREF, 1, False, 1, 1, True), 100.525e-9)


# The whole bench with its runs and the model replaced

class Bench:
    """Stand-ins for the block decks, ngspice and the model: the model's figures and the transistors' depth at
    each candidate edge come from the test."""

    def __init__(self, monkeypatch, model_figures, depths):
        self.model_figures, self.depths, self.runs = model_figures, depths, []
        monkeypatch.setattr(step, "FIRST_EDGE", 60.525e-9)
        monkeypatch.setattr(step, "CANDIDATES", 3)
        monkeypatch.setattr(model, "block_loop", lambda *arguments: (SINKING, {}))
        monkeypatch.setattr(model, "simulate", self.simulate)
        monkeypatch.setattr(step, "model_step", self.model_step)

    def index(self, edge):
        return round((edge - step.FIRST_EDGE) / measure.PERIOD)

    def model_step(self, loop, time_axis, columns, edge):
        return self.model_figures[self.index(edge)]

    def simulate(self, name, deck, folder, header, netlist, parameters, edits=()):
        self.runs.append(name)
        run = Path(folder) / name
        if name == "window":
            write(run / "step.dat", record(step.window_stop()))
        else:
            profile = edits[0][1].split()
            midpoint = (float(profile[5].rstrip("n")) + 0.5) * 1e-9
            edge = midpoint - step.EDGE_DELAY
            depth = self.depths[self.index(edge)]
            write(run / "step.dat", record(step.step_stop(edge), midpoint=midpoint, depth=depth))
        return run, {}, 1.0


def test_bench_steps_at_both_worst_times_and_reports_the_worse(monkeypatch, tmp_path):
    bench = Bench(monkeypatch, [(50.0, 120.0), (70.0, 90.0), (60.0, 80.0)], [20e-3, 45e-3, 30e-3])
    figures = dict(step.run(tmp_path, "header", "netlist", SUPPLY, VREF))
    assert bench.runs == ["window", "worst_undershoot", "worst_settle"]
    assert figures["worst_undershoot_edge"] == 1 and figures["worst_settle_edge"] == 0
    assert figures["worst_undershoot_at_ns"] == pytest.approx(62.525 + 0.25, abs=0.01)
    assert figures["undershoot_mv"] == pytest.approx(45.0, abs=0.1)
    assert figures["undershoot_run_undershoot_mv"] == pytest.approx(45.0, abs=0.1)
    assert figures["settle_run_undershoot_mv"] == pytest.approx(20.0, abs=0.1)
    assert (figures["model_undershoot_least_mv"], figures["model_undershoot_greatest_mv"]) == (50.0, 70.0)
    assert (figures["model_settle_least_ns"], figures["model_settle_greatest_ns"]) == (80.0, 120.0)
    assert figures["err_pct"] == max(figures["undershoot_run_err_pct"], figures["settle_run_err_pct"])
    assert figures["state_match"] == 1
    window = step.window_stop()
    steps = step.step_stop(62.525e-9) + step.step_stop(60.525e-9)
    assert figures["simulated_us"] == pytest.approx(1e6 * (window + steps), abs=1e-3)


def test_bench_reports_the_worse_run_in_the_other_order(monkeypatch, tmp_path):
    Bench(monkeypatch, [(50.0, 120.0), (70.0, 90.0), (60.0, 80.0)], [45e-3, 20e-3, 30e-3])
    figures = dict(step.run(tmp_path, "header", "netlist", SUPPLY, VREF))
    assert figures["undershoot_mv"] == pytest.approx(45.0, abs=0.1)
    assert figures["settle_run_undershoot_mv"] == pytest.approx(45.0, abs=0.1)


def test_bench_runs_once_when_both_worst_times_agree(monkeypatch, tmp_path):
    bench = Bench(monkeypatch, [(50.0, 80.0), (60.0, 90.0), (70.0, 120.0)], [20e-3, 30e-3, 45e-3])
    figures = dict(step.run(tmp_path, "header", "netlist", SUPPLY, VREF))
    assert bench.runs == ["window", "worst_undershoot"]
    assert figures["worst_undershoot_edge"] == figures["worst_settle_edge"] == 2
    assert figures["undershoot_mv"] == pytest.approx(45.0, abs=0.1)


def test_bench_takes_a_settling_tie_at_the_undershoot_time(monkeypatch, tmp_path):
    bench = Bench(monkeypatch, [(50.0, 120.0), (70.0, 119.95), (60.0, 80.0)], [20e-3, 45e-3, 30e-3])
    figures = dict(step.run(tmp_path, "header", "netlist", SUPPLY, VREF))
    assert bench.runs == ["window", "worst_undershoot"]
    assert figures["worst_settle_edge"] == 1
    assert figures["model_settle_greatest_ns"] == 120.0


def test_bench_without_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert step.main() == 2


def test_bench_with_a_failed_run_exits_non_zero(monkeypatch, tmp_path, capsys):
    Bench(monkeypatch, [(50.0, 80.0)] * 3, [20e-3] * 3)

    def crashed(name, *arguments, **keywords):
        raise measure.MeasureError(f"{name}: ngspice failed (1): timestep too small")

    monkeypatch.setattr(model, "simulate", crashed)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_VREF", "0.9")):
        monkeypatch.setenv(name, value)
    assert step.main() == 1
    assert "window: ngspice failed" in capsys.readouterr().err
    assert not (tmp_path / "figures.txt").exists()


def test_clock_duty_from_the_run_or_the_decks():
    assert step.clock_duty({}) is None
    assert step.clock_duty({"SIGNOFF_DUTY": "0.45"}) == 0.45
    assert step.clock_duty({"SIGNOFF_DUTY": "0.55"}) == 0.55


@pytest.mark.parametrize("text", ["45", "half", ""])
def test_clock_duty_refuses_a_garbled_value(text):
    with pytest.raises(ValueError):
        step.clock_duty({"SIGNOFF_DUTY": text})

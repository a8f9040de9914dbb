#!/usr/bin/env python3
"""Step bench: the 0.2 to 0.8 mA load step at the worst time over the limit cycle."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import cycle  # noqa: E402
import loop as loop_equations  # noqa: E402
import model as model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

DECK = ROOT / "benches" / "step.sp"

# Candidate step times: the clock edges from FIRST_EDGE on, CANDIDATES of them. VOUT starts at VREF
# and the register at 0 after reset, and the 0.2 mA limit cycle is steady by FIRST_EDGE - 50 ns, where
# the undershoot's pre-step mean begins. At ss_hot the cycle is not periodic, and its worst step times
# come up to 28 periods apart, so the window holds 32 edges.
FIRST_EDGE = 200.525e-9
CANDIDATES = 32

# The step's midpoint follows its clock edge by EDGE_DELAY, its ramp lasts RAMP, and every step record
# runs AFTER past the midpoint, since settling is measured to the end of the record.
EDGE_DELAY = 0.25e-9
RAMP = 1e-9
AFTER = 260e-9
LOW_MA, HIGH_MA = 0.2, 0.8

# Lines of the step deck that each run replaces
PROFILE = "VPROFILE load_ma 0 pwl(0 0.2 400.275n 0.2 401.275n 0.8)"
STOP = "tran 50p 700n"

# Settling times this close are the same to the model. At ff_cold the limit cycle repeats every three
# periods, and the model's settling from its repeats differs by picoseconds.
SETTLE_TIE = 0.1

# The step run must reach its edge in the window run's state, VOUT within this much once the ramp's
# charge before the edge is counted in both.
STATE_VOUT = 10e-6


def window_stop():
    """End of the window run: half a period past the last candidate edge, and half a period to spare."""
    return FIRST_EDGE + CANDIDATES * measure.PERIOD


def step_stop(edge):
    return edge + EDGE_DELAY + AFTER


def window_edits():
    return [(PROFILE, f"VPROFILE load_ma 0 {LOW_MA:g}"), (STOP, f"tran 50p {nanoseconds(window_stop())}")]


def step_edits(edge):
    midpoint = edge + EDGE_DELAY
    profile = (f"VPROFILE load_ma 0 pwl(0 {LOW_MA:g} {nanoseconds(midpoint - RAMP / 2)} {LOW_MA:g} "
               f"{nanoseconds(midpoint + RAMP / 2)} {HIGH_MA:g})")
    return [(PROFILE, profile), (STOP, f"tran 50p {nanoseconds(step_stop(edge))}")]


def nanoseconds(moment):
    return f"{1e9 * moment:.4f}n"


def programme_ma(midpoint, moment):
    """The programmed load in mA, a linear ramp centred on midpoint."""
    share = min(max((moment - midpoint) / RAMP + 0.5, 0.0), 1.0)
    return LOW_MA + (HIGH_MA - LOW_MA) * share


def candidate_edges(time_axis, clock, supply):
    """The window's CANDIDATES rising CLK edges from FIRST_EDGE on, each with half a period of record after it."""
    half = measure.value_at(time_axis, supply, FIRST_EDGE) / 2
    edges = [edge for edge in measure.crossings(time_axis, clock, half)
             if edge > FIRST_EDGE - measure.PERIOD / 2 and edge + measure.PERIOD / 2 <= time_axis[-1]]
    if len(edges) < CANDIDATES:
        raise MeasureError(f"the window holds {len(edges)} clock edges from {1e9 * FIRST_EDGE:.3f} ns, "
                           f"not {CANDIDATES}")
    return edges[:CANDIDATES]


def ramp_charge(time_axis, programme, edge):
    """Charge that the step's ramp draws before its edge beyond the record's own load, none in a step run's record."""
    midpoint = edge + EDGE_DELAY
    start = midpoint - RAMP / 2
    moments = [start + (edge - start) * (index + 0.5) / 20 for index in range(20)]
    extra = sum(programme_ma(midpoint, moment) - measure.value_at(time_axis, programme, moment) for moment in moments)
    return 1e-3 * extra * (edge - start) / 20


def edge_state(loop, time_axis, columns, edge):
    """The loop state at a clock edge as the model starts from it, VOUT less the ramp's charge that the record lacks.

    The ramp starts a quarter of a nanosecond before the edge and takes about 0.1 mV off VOUT by then at 180 pF.
    """
    vout, *rest = model_bench.step_state(time_axis, columns, edge)
    return (vout - ramp_charge(time_axis, columns[2], edge) / loop.capacitance, *rest)


def model_step(loop, time_axis, columns, edge):
    """The model's step from the loop state of a record at a clock edge, as (undershoot_mv, settle_ns).

    The model's VOUT follows the record's up to the edge, so the pre-step mean is the transistors' own.
    """
    state, pending = model_bench.start_state(loop, time_axis, columns, edge)
    state.vout = edge_state(loop, time_axis, columns, edge)[0]
    midpoint = edge + EDGE_DELAY
    stop = step_stop(edge)
    # The model holds the load between events, so the ramp is cut into twenty events.
    breaks = [midpoint - RAMP / 2 + RAMP * index / 20 for index in range(21)]
    breaks = [moment for moment in breaks if moment > edge]
    load = lambda moment: 1e-3 * programme_ma(midpoint, moment)
    model_time, model_vout, _, _ = cycle.simulate(loop, load, stop, state, start=edge, breaks=breaks,
                                                  pending=pending)

    vout, programme = columns[0], columns[2]
    lead = [index for index, moment in enumerate(time_axis) if midpoint - 60e-9 <= moment < edge]
    if not lead or time_axis[lead[0]] > midpoint - 50e-9:
        raise MeasureError(f"the record holds less than 50 ns before the step at {1e9 * midpoint:.3f} ns")
    times = [time_axis[index] for index in lead] + model_time
    values = [vout[index] for index in lead] + model_vout
    load_ma = [programme[index] for index in lead] + [programme_ma(midpoint, moment) for moment in model_time]
    figures = dict(measure.step(times, values, [loop.vref] * len(times), load_ma))
    return figures["undershoot_mv"], figures["settle_ns"]


def worst(candidates, key):
    """The candidate with the greatest figure under key, the earliest of equals."""
    if not candidates:
        raise MeasureError("no candidate step time")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[key] > best[key]:
            best = candidate
    return best


def spread(candidates):
    return [("model_undershoot_least_mv", min(candidate["undershoot_mv"] for candidate in candidates)),
            ("model_undershoot_greatest_mv", max(candidate["undershoot_mv"] for candidate in candidates)),
            ("model_settle_least_ns", min(candidate["settle_ns"] for candidate in candidates)),
            ("model_settle_greatest_ns", max(candidate["settle_ns"] for candidate in candidates))]


def same_state(first, second):
    """Whether two (VOUT, units, pair, register, phase, decision) readings are the same loop state."""
    return abs(first[0] - second[0]) <= STATE_VOUT and first[1:] == second[1:]


def transistor_step(run, loop, window_state, edge):
    """Figures of one step run: the transistors' step, the model's from the run's own state, and the state check."""
    time_axis, columns = measure.read_table(run / "step.dat", measure.COLUMNS["step"])
    figures = dict(measure.step(time_axis, *columns))
    midpoint, _, _ = measure.undershoot(time_axis, columns[0], columns[2])
    if abs(midpoint - edge - EDGE_DELAY) > 0.01e-9:
        raise MeasureError(f"the step run's midpoint is at {1e9 * midpoint:.3f} ns, not "
                           f"{1e9 * (edge + EDGE_DELAY):.3f} ns")
    model_undershoot, _ = model_step(loop, time_axis, columns, edge)
    figures["model_undershoot_mv"] = model_undershoot
    figures["err_pct"] = loop_equations.err_pct(model_undershoot, figures["undershoot_mv"])
    state = edge_state(loop, time_axis, columns, edge)
    figures["state_match"] = int(same_state(state, window_state))
    figures["state_vout_uv"] = 1e6 * (state[0] - window_state[0])
    return figures


# Figures of each step run, in the order printed, the loop state and register timing last
STATE_FIGURES = ["count_at_step", "pen_at_step", "phase_at_step", "dir_at_step", "ckr_ns", "en_ns"]
RUN_FIGURES = ["undershoot_mv", "settle_ns", "model_undershoot_mv", "err_pct", "state_match",
               "state_vout_uv"] + STATE_FIGURES


def clock_duty(environment):
    """The clock's duty cycle where the run sets one (the crossings' duty ends), else None for the decks' own."""
    if "SIGNOFF_DUTY" not in environment:
        return None
    duty = float(environment["SIGNOFF_DUTY"])
    if not 0.4 <= duty <= 0.6:
        raise ValueError(f"a duty cycle of {duty} is outside the clock's range")
    return duty


def run(folder, header, netlist, vdd, vref, duty=None):
    """Every figure of the bench, as (name, value) pairs."""
    loop, _ = model_bench.block_loop(folder, header, netlist, vdd, vref, duty)
    parameters = {"vref": vref} if duty is None else {"vref": vref, "duty": duty}

    # Window at 0.2 mA
    window, _, window_seconds = model_bench.simulate("window", DECK, folder, header, netlist, parameters,
                                                     edits=window_edits())
    time_axis, columns = measure.read_table(window / "step.dat", measure.COLUMNS["step"])
    candidates = []
    for index, edge in enumerate(candidate_edges(time_axis, columns[4], columns[3])):
        undershoot, settle = model_step(loop, time_axis, columns, edge)
        candidates.append({"index": index, "edge": edge, "undershoot_mv": undershoot, "settle_ns": settle,
                           "state": edge_state(loop, time_axis, columns, edge)})

    # Transistors' step at the model's worst times
    chosen = {"undershoot": worst(candidates, "undershoot_mv"), "settle": worst(candidates, "settle_ns")}
    if chosen["settle"]["settle_ns"] - chosen["undershoot"]["settle_ns"] <= SETTLE_TIE:
        chosen["settle"] = chosen["undershoot"]
    results = {}
    simulated = [window_stop()]
    seconds = [window_seconds]
    for name, candidate in chosen.items():
        earlier = [other for other in results if chosen[other]["index"] == candidate["index"]]
        if earlier:
            results[name] = results[earlier[0]]
            continue
        step_run, _, step_seconds = model_bench.simulate(f"worst_{name}", DECK, folder, header, netlist, parameters,
                                                         edits=step_edits(candidate["edge"]))
        results[name] = transistor_step(step_run, loop, candidate["state"], candidate["edge"])
        simulated.append(step_stop(candidate["edge"]))
        seconds.append(step_seconds)

    figures = [("undershoot_mv", max(result["undershoot_mv"] for result in results.values())),
               ("settle_ns", max(result["settle_ns"] for result in results.values())),
               ("err_pct", max(result["err_pct"] for result in results.values())),
               ("state_match", min(result["state_match"] for result in results.values()))]
    figures += spread(candidates)
    figures += [("candidates", len(candidates))]
    for name, candidate in chosen.items():
        figures += [(f"worst_{name}_edge", candidate["index"]),
                    (f"worst_{name}_at_ns", 1e9 * (candidate["edge"] + EDGE_DELAY)),
                    (f"worst_{name}_model_undershoot_mv", candidate["undershoot_mv"]),
                    (f"worst_{name}_model_settle_ns", candidate["settle_ns"])]
    # The undershoot run's loop state and register timing keep the old bench's names.
    figures += [(key, results["undershoot"][key]) for key in STATE_FIGURES]
    for name, result in results.items():
        figures += [(f"{name}_run_{key}", result[key]) for key in RUN_FIGURES]
    figures += [("i_pmos_ua", 1e6 * loop.unit_current), ("pair_ns", 1e9 * loop.pair_latency),
                ("integral_ns", 1e9 * loop.integral_latency), ("c_pf", 1e12 * loop.capacitance)]
    figures += [("window_us", 1e6 * simulated[0]), ("step_us", 1e6 * sum(simulated[1:])),
                ("simulated_us", 1e6 * sum(simulated)), ("transistor_s", sum(seconds))]
    return figures


def main():
    try:
        folder, header, netlist, vdd, vref = model_bench.signoff_run(os.environ)
        duty = clock_duty(os.environ)
    except (KeyError, ValueError) as error:
        print(f"step.py: run it as signoff's step bench ({error})", file=sys.stderr)
        return 2
    try:
        figures = run(folder, header, netlist, vdd, vref, duty)
    except (MeasureError, ValueError) as error:
        print(f"step.py: {error}", file=sys.stderr)
        return 1
    lines = [f"{name} = {value:.6g}" for name, value in figures]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Model bench: the block decks and the load step at one corner, then the loop model from the step's state."""

import dataclasses
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import cycle  # noqa: E402
import loop as loop_equations  # noqa: E402
from measure import MeasureError  # noqa: E402

# Cells that signoff's netlist brings, so the decks' own copies are dropped
CELLS = {"sawreg_cmp.sp", "sawreg_array.sp", "sawreg_cout.sp"}

# A unit's current is also taken this far below VREF, where the undershoot takes VOUT
DROOP = 0.05

# The model deck of the load step ends 110 ns after the step, enough for the undershoot
STEP_STOP = ("tran 50p 700n", "tran 50p 520n")

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


def inline(path, parameters, seen=None):
    """The deck's lines with its includes read in, less the listed cells and the parameters set from outside."""
    seen = seen or set()
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (path.parent / words[1].strip("\"'")).resolve()
            if target.name not in CELLS:
                lines += inline(target, parameters, seen | {path})
            continue
        match = re.match(r"^\s*\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if match and match.group(1) in parameters:
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def flatten_probes(text, netlist_text):
    """Probes into a block that extraction flattened, v(xarray.xunit0.gate) as v(xarray.xunit0_gate)."""
    def rename(match):
        flat = match.group(2).replace(".", "_") + match.group(3)
        return f"v({match.group(1)}.{flat})" if re.search(rf"\b{flat}\b", netlist_text) else match.group(0)
    return re.sub(r"v\((x\w+)\.((?:x\w+\.)+)(\w+)\)", rename, text, flags=re.IGNORECASE)


def compose(deck, header, netlist, parameters, edits=()):
    """One runnable deck: signoff's corner header, the parameters, the cells, then the bench less its title."""
    body = inline(deck, parameters)[1:]
    text = flatten_probes("\n".join(body), Path(netlist).read_text())
    for old, new in edits:
        if old not in text:
            raise MeasureError(f"{deck.name} holds no '{old}' to change")
        text = text.replace(old, new)
    head = Path(header).read_text().rstrip("\n").splitlines()
    head += [f".param {name}={value}" for name, value in parameters.items()]
    head.append(f".include {netlist}")
    return "\n".join(head) + "\n" + text + "\n"


def simulate(name, deck, folder, header, netlist, parameters, edits=()):
    """Run one deck in its own folder on one thread; its log's `name = value` lines and the time it took."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(spiceinit())
    (run / "run.sp").write_text(compose(deck, header, netlist, parameters, edits))
    start = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    seconds = time.perf_counter() - start
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(errors[:3])}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return run, figures, seconds


def spiceinit():
    """One thread and the kit's compiled device models."""
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def need(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise MeasureError(f"{deck} printed no {name}")
    return figures[name]


def bridge_delays(path=ROOT / "spice" / "sawreg_shift.sp"):
    """Clock insertion and register output delay of the d_cosim bridges, in seconds."""
    text = path.read_text()
    clock = re.search(r"sawreg_shift_clock\s+adc_bridge\b.*\brise_delay=([\d.]+)n", text)
    output = re.search(r"\bd_cosim\b.*\bdelay=([\d.]+)n", text)
    if not clock or not output:
        raise MeasureError(f"{path.name} has no clock bridge delay or d_cosim delay")
    return 1e-9 * float(clock.group(1)), 1e-9 * float(output.group(1))


def step_state(time_axis, columns, edge):
    """VOUT, the units that conduct and the pair at a clock edge, and the register's own state one half period on.

    The register's outputs for the decision before the edge settle after it at the slow corner and before it at the
    fast one, so its count, phase and stored decision are read halfway between this edge and the next.
    """
    vout, _, _, supply, _, _, pen, phase0, phase1, direction, *enables = columns
    now = dict(measure.loop_state(time_axis, edge, supply, pen, phase0, phase1, direction, enables))
    later = dict(measure.loop_state(time_axis, edge + measure.PERIOD / 2, supply, pen, phase0, phase1, direction,
                                    enables))
    return (measure.value_at(time_axis, vout, edge), now["count_at_step"], bool(now["pen_at_step"]),
            later["count_at_step"], later["phase_at_step"], bool(later["dir_at_step"]))


def block_loop(folder, header, netlist, vdd, vref, duty=None):
    """The cycle model's loop at this corner from the block decks, and the block figures behind it.

    Unit current and slope come from the unit deck at VREF and DROOP below it, the offset from the cmp deck, the
    pair and integral latency from cmp_timing and the d_cosim bridges, and the capacitance from the cout deck.
    """
    benches = ROOT / "benches"
    currents = []
    for name, vout in (("unit", vref), ("unit_droop", vref - DROOP)):
        unit_run, _, _ = simulate(name, benches / "unit.sp", folder, header, netlist, {"vout": vout})
        unit_figures = dict(measure.unit(*flatten(measure.read_table(unit_run / "unit.dat",
                                                                     measure.COLUMNS["unit"]))))
        currents.append(1e-6 * unit_figures["i_unit_ua"])
    current, slope = currents[0], (currents[1] - currents[0]) / DROOP
    if slope <= 0:
        raise MeasureError("a unit's current does not rise as VOUT falls")

    cmp_run, _, _ = simulate("cmp", benches / "cmp.sp", folder, header, netlist, {"vref": vref})
    offset = dict(measure.comparator(measure.read_runs(cmp_run / "cmp.dat", measure.COLUMNS["cmp"])))["offset_mv"]

    timing = {"vref": vref} if duty is None else {"vref": vref, "duty": duty}
    timing_run, _, _ = simulate("cmp_timing", benches / "cmp_timing.sp", folder, header, netlist, timing)
    timing = dict(measure.comparator_step(*flatten(measure.read_table(timing_run / "cmp_step.dat",
                                                                      measure.COLUMNS["cmp_step"]))))

    _, cout, _ = simulate("cout", benches / "model_cout.sp", folder, header, netlist, {})
    capacitance = 1e-12 * need(cout, "c_pf", "model_cout.sp")

    insertion, output = bridge_delays()
    pair_latency = 1e-9 * timing["pair_ns"]
    integral_latency = 1e-9 * (timing["ckr_ns"] + timing["pair_ns"] - timing["delay_ns"]) + insertion + output
    loop = cycle.Loop(vin=vdd, vref=vref, unit_current=current, capacitance=capacitance, pair_latency=pair_latency,
                      integral_latency=integral_latency, offset=-1e-3 * offset, unit_slope=slope)
    return loop, {"offset_mv": offset, "timing": timing}


def start_state(loop, time_axis, columns, edge):
    """The model's state at a clock edge of a step table, and the register's count still on its way to the units."""
    vout, conducting, pair_on, register, phase, direction = step_state(time_axis, columns, edge)
    # The decision before this edge is still on its way to the units if they lag the register.
    pending = [(edge - loop.period + loop.integral_latency, "register", register)] if register != conducting else []
    state = cycle.State(vout=vout, count=conducting, pair_on=pair_on, direction=direction, phase=phase,
                        register=register)
    return state, pending


def signoff_run(environment):
    """A command bench's run folder, corner header, cell netlist, supply and reference from signoff's variables."""
    return (Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
            float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VREF"]))


def main():
    try:
        folder, header, netlist, vdd, vref = signoff_run(os.environ)
    except (KeyError, ValueError) as error:
        print(f"model.py: run it as signoff's model bench ({error})", file=sys.stderr)
        return 2
    benches = ROOT / "benches"
    try:
        loop, blocks = block_loop(folder, header, netlist, vdd, vref)
        timing = blocks["timing"]
        current, slope, capacitance, offset = loop.unit_current, loop.unit_slope, loop.capacitance, blocks["offset_mv"]
        integral_latency = loop.integral_latency

        # Steady ripple at 1 mA, and its worst with the unit current 10 % either side
        ripple_peak, _ = cycle.ripple(loop)
        worst_peak, worst_current = cycle.worst_ripple(loop)

        _, noise, _ = simulate("noise", benches / "model_noise.sp", folder, header, netlist, {"vref": vref})
        gain = need(noise, "gain_dc", "model_noise.sp")
        noise_uv = need(noise, "onoise_uv", "model_noise.sp") / gain

        # Transistors' load step
        step_run, _, step_seconds = simulate("step", benches / "step.sp", folder, header, netlist, {"vref": vref},
                                             edits=[STEP_STOP])
        time_axis, columns = measure.read_table(step_run / "step.dat", measure.COLUMNS["step"])
        vout, _, programme = columns[0], columns[1], columns[2]
        midpoint, before, low = measure.undershoot(time_axis, vout, programme)
        clock_edges = [edge for edge in measure.crossings(time_axis, columns[4], vdd / 2) if edge <= midpoint]
        if not clock_edges:
            raise MeasureError("no CLK edge before the step")
        edge = clock_edges[-1]

        # Loop model from that state
        state, pending = start_state(loop, time_axis, columns, edge)
        state_at_edge = dataclasses.replace(state)
        # The model holds the load between events, so each sample of the transistors' record is an event too.
        stop = midpoint + 100e-9
        breaks = [moment for moment in time_axis if edge < moment < stop]
        load = lambda moment: 1e-3 * measure.value_at(time_axis, programme, moment)
        model_start = time.perf_counter()
        model_time, model_vout, _, _ = cycle.simulate(loop, load, stop, state, start=edge, breaks=breaks,
                                                      pending=pending)
        model_seconds = time.perf_counter() - model_start
        model_low = min(value for moment, value in zip(model_time, model_vout) if moment >= midpoint)
        transistors = 1e3 * (before - low)
        model = 1e3 * (before - model_low)
        error_pct = loop_equations.err_pct(model, transistors)
    except (MeasureError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    figures = [
        ("i_pmos_ua", 1e6 * current), ("unit_slope_us", 1e6 * slope), ("c_pf", 1e12 * capacitance), ("delay_ns", timing["delay_ns"]),
        ("pair_ns", timing["pair_ns"]), ("integral_ns", 1e9 * integral_latency), ("offset_mv", offset),
        ("noise_uv", noise_uv), ("preamp_gain", gain),
        ("count_at_edge", state_at_edge.count), ("register_at_edge", state_at_edge.register),
        ("phase_at_edge", state_at_edge.phase), ("dir_at_edge", int(state_at_edge.direction)),
        ("pen_at_edge", int(state_at_edge.pair_on)),
        ("undershoot_transistors_mv", transistors), ("undershoot_model_mv", model),
        ("err_pct", error_pct),
        ("ripple_mv", 1e3 * ripple_peak), ("ripple_worst_mv", 1e3 * worst_peak), ("ripple_worst_ua", 1e6 * worst_current),
        ("model_s", model_seconds), ("transistor_step_s", step_seconds), ("time_ratio", model_seconds / step_seconds),
    ]
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


def flatten(table):
    time_axis, columns = table
    return [time_axis, *columns]


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Cycle model of the Sawreg loop: comparator, proportional pair, shift register and the output node."""

import argparse
import dataclasses
import heapq
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


@dataclasses.dataclass(frozen=True)
class Loop:
    vin: float
    vref: float
    unit_current: float          # one unit's current with VOUT at VREF
    capacitance: float
    clock_hz: float = 500e6
    pair_units: int = 2          # units switched straight from the latch
    decisions: int = 4           # agreeing decisions a register step, so G_D = 1 / decisions
    pair_latency: float = 0.5e-9
    integral_latency: float = 1.9e-9
    units: int = 32
    offset: float = 0.0          # comparator input offset, referred to VOUT
    unit_slope: float | None = None  # a unit's dI/dVOUT, magnitude, where a bench has measured it

    @property
    def period(self):
        return 1 / self.clock_hz

    @property
    def unit_conductance(self):
        # Each unit is a resistor R = V_EQ / I_PMOS with V_EQ = VIN - VOUT, the triode case of R(t) = V_EQ / I_in,
        # or the measured slope of its current where the switch is nearer saturation.
        return self.unit_slope or self.unit_current / (self.vin - self.vref)

    @property
    def source(self):
        """The voltage that each unit's conductance pulls VOUT towards, VIN for the triode case."""
        return self.vref + self.unit_current / self.unit_conductance


@dataclasses.dataclass
class State:
    vout: float
    count: int = 0                # units of the register that conduct
    pair_on: bool = False
    direction: bool = False       # the stored decision of the current run
    phase: int = 0                # agreeing decisions stored in that run
    register: int | None = None   # the register's own count, which the conducting count follows

    def __post_init__(self):
        if self.register is None:
            self.register = self.count


def settle_node(loop, vout, units, load, duration):
    """Output voltage after `duration` with `units` conducting into C against a constant load, from eq. 2."""
    conductance = loop.unit_conductance * units
    if conductance == 0:
        return vout - load * duration / loop.capacitance
    final = loop.source - load / conductance
    return final + (vout - final) * math.exp(-duration * conductance / loop.capacitance)


def register_step(loop, state, up):
    """Next count, direction and phase of the register after one decision."""
    count, direction, phase = state.register, state.direction, state.phase
    if up == direction and phase > 0:
        phase += 1
    else:
        direction, phase = up, 1
    if phase == loop.decisions:
        count = min(count + 1, loop.units) if up else max(count - 1, 0)
        phase = 0
    return count, direction, phase


def simulate(loop, load, stop, state=None, start=0.0, breaks=(), pending=()):
    """VOUT at every event from start to stop; load(t) is the load current, held between events.

    pending holds (time, "pair" or "register", value) events already under way at the start, such
    as a count that the register has taken but the units do not carry yet.

    Clock edges fall at whole periods from start. The comparator decides on VOUT at the edge, the
    pair follows after pair_latency, and the register's new count conducts after integral_latency.
    The register steps from its own count, so a latency beyond one period delays a step but never
    undoes one.
    """
    state = state or State(vout=loop.vref)
    times, values, counts = [start], [state.vout], [state.count]
    queue = [(start, 0, "decide", None)] + [(moment, 1 + index, "load", None) for index, moment in enumerate(breaks)]
    queue += [(moment, 1 + len(breaks) + index, action, value) for index, (moment, action, value) in enumerate(pending)]
    heapq.heapify(queue)
    now, order = start, 1 + len(breaks) + len(pending)
    while queue and queue[0][0] <= stop:
        moment, _, action, value = heapq.heappop(queue)
        if moment > now:
            state.vout = settle_node(loop, state.vout, _conducting(loop, state), load(now), moment - now)
            now = moment
            times.append(now)
            values.append(state.vout)
            counts.append(state.count)
        if action == "pair":
            state.pair_on = value
        elif action == "register":
            state.count = value
        elif action == "decide":
            up = state.vout + loop.offset < loop.vref
            state.register, state.direction, state.phase = register_step(loop, state, up)
            count = state.register
            for entry in ((moment + loop.pair_latency, "pair", up), (moment + loop.integral_latency, "register", count),
                          (moment + loop.period, "decide", None)):
                heapq.heappush(queue, (entry[0], order, entry[1], entry[2]))
                order += 1
    if stop > now:
        state.vout = settle_node(loop, state.vout, _conducting(loop, state), load(now), stop - now)
        times.append(stop)
        values.append(state.vout)
        counts.append(state.count)
    return times, values, counts, state


def _conducting(loop, state):
    return state.count + (loop.pair_units if state.pair_on else 0)


def balanced(loop, load_current):
    """VOUT at VREF with the count that, with the pair on half the time, carries the load."""
    balance = load_current / loop.unit_current - loop.pair_units / 2
    return State(vout=loop.vref, count=max(0, min(loop.units, round(balance))))


def steady_state(loop, load_current, cycles=3000):
    """Start near balance, then run long enough to forget the start."""
    return simulate(loop, lambda t: load_current, cycles * loop.period, balanced(loop, load_current))


def ripple(loop, load_current=1e-3):
    """Peak-to-peak VOUT and mean error over the last 100 cycles at a steady load."""
    times, values, _, _ = steady_state(loop, load_current)
    stop = times[-1]
    start = stop - measure.CYCLES * measure.PERIOD
    low, high = measure.extremes(times, values, start, stop)
    return high - low, measure.mean(times, values, start, stop) - loop.vref


def worst_ripple(loop, spread=0.10, points=9, load_current=1e-3):
    """Largest ripple, and the unit current that gives it, over unit currents within spread of the loop's own.

    The measured slope of a unit's current scales with it, because both come from the same switch and resistor.
    """
    worst = None
    for index in range(points):
        scale = 1 - spread + 2 * spread * index / (points - 1) if points > 1 else 1.0
        changed = dataclasses.replace(loop, unit_current=loop.unit_current * scale,
                                      unit_slope=loop.unit_slope * scale if loop.unit_slope else None)
        peak, _ = ripple(changed, load_current)
        if worst is None or peak > worst[0]:
            worst = (peak, changed.unit_current)
    return worst


def load_step(loop, low=0.2e-3, high=0.8e-3, lead_cycles=2000, edge_delay=0.25e-9):
    """Undershoot and settling of the load step, with its midpoint edge_delay after a clock edge."""
    state = balanced(loop, low)
    step_at = lead_cycles * loop.period + edge_delay
    load = lambda t: high if t >= step_at else low
    times, values, _, _ = simulate(loop, load, step_at + 300e-9, state, breaks=[step_at])
    programme = [1e3 * load(t) for t in times]
    figures = dict(measure.step(times, values, [loop.vref] * len(times), programme))
    return figures["undershoot_mv"], figures["settle_ns"]


CORNERS = {
    # vin, vref, unit current at VREF, capacitance (cap bcs at both extremes)
    "tt": (1.20, 0.90, 110e-6, 200e-12),
    "ss_hot": (1.08, 0.95, 52e-6, 180e-12),
    "ff_cold": (1.32, 0.80, 290e-6, 180e-12),
}


def corner_loop(name, **changes):
    vin, vref, current, capacitance = CORNERS[name]
    return dataclasses.replace(Loop(vin, vref, current, capacitance), **changes)


def sweep(name, currents, latencies, **changes):
    """Worst ripple, undershoot and settling over a grid of unit current and pair latency."""
    worst = {"ripple_mv": 0.0, "undershoot_mv": 0.0, "settle_ns": 0.0}
    for current in currents:
        for latency in latencies:
            loop = corner_loop(name, unit_current=current, pair_latency=latency, **changes)
            peak, _ = ripple(loop)
            undershoot, settle = load_step(loop)
            for key, value in (("ripple_mv", 1e3 * peak), ("undershoot_mv", undershoot), ("settle_ns", settle)):
                worst[key] = max(worst[key], value)
    return worst


def report():
    rows = []
    currents = [240e-6 + 10e-6 * index for index in range(7)]
    latencies = [0.3e-9, 0.4e-9, 0.5e-9, 0.6e-9, 0.7e-9, 0.8e-9]
    for label, changes in (("plain loop", {"pair_units": 0, "decisions": 1}),
                           ("pair, 2 decisions", {"decisions": 2}),
                           ("pair, 3 decisions", {"decisions": 3}),
                           ("pair, 4 decisions", {}),
                           ("pair, 5 decisions", {"decisions": 5}),
                           ("one-unit pair, 4 decisions", {"pair_units": 1}),
                           ("four-unit pair, 4 decisions", {"pair_units": 4}),
                           ("pair, 4 decisions, integral 1.5 ns", {"integral_latency": 1.5e-9}),
                           ("pair, 4 decisions, integral 2.3 ns", {"integral_latency": 2.3e-9}),
                           ("pair, 4 decisions, integral 2.6 ns", {"integral_latency": 2.6e-9}),
                           ("pair, 4 decisions, integral 4.0 ns", {"integral_latency": 4.0e-9})):
        worst = sweep("ff_cold", currents, latencies if changes.get("pair_units", 2) else [0.5e-9], **changes)
        ss_hot = corner_loop("ss_hot", **changes)
        ss_undershoot, ss_settle = load_step(ss_hot)
        ss_ripple, _ = ripple(ss_hot)
        rows.append((label, worst["ripple_mv"], worst["undershoot_mv"], worst["settle_ns"],
                     1e3 * ss_ripple, ss_undershoot, ss_settle))
    print("| loop | ff_cold ripple_mv | ff_cold undershoot_mv | ff_cold settle_ns | ss_hot ripple_mv | ss_hot undershoot_mv | ss_hot settle_ns |")
    print("|---|---|---|---|---|---|---|")
    for label, *values in rows:
        print(f"| {label} | " + " | ".join(f"{value:.1f}" for value in values) + " |")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=["report", "corner"])
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    arguments = parser.parse_args(argv)
    if arguments.command == "report":
        return report()
    loop = corner_loop(arguments.corner)
    peak, error = ripple(loop)
    undershoot, settle = load_step(loop)
    print(f"ripple_mv = {1e3 * peak:.3g}\nerr_mv = {1e3 * error:.3g}\nundershoot_mv = {undershoot:.3g}\nsettle_ns = {settle:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Loop equations of Sawreg, after S. Leitner and H. Wang, "Digital LDO modelling techniques for performance
estimation at early design stage", IET Circuits, Devices & Systems 12(5), 2018 (equation numbers are theirs)."""

import argparse
import dataclasses
import math
import sys

import numpy as np

import cycle

G_D = 1 / 4     # one register step every four agreeing decisions
K_P = 1.0       # the pair swings one unit either side of its middle


# z-domain loop, Section 2

def w_out(R, C):
    return 1 / (R * C)


def pole_out(R, C, f_clk):
    return math.exp(-w_out(R, C) / f_clk)


def gain_a(I_PMOS, R, C, f_clk):
    """G_A of eq. 1 in volts a unit: the node's DC gain I_PMOS R behind a zero-order hold."""
    return I_PMOS * R * (1 - pole_out(R, C, f_clk))


def open_loop(G_A, G_D, K_P, p):
    """Numerator and denominator of TF(z) = G_A (G_D + K_P (z - 1)) / ((z - 1)(z - p)), highest power first."""
    numerator = G_A * np.array([K_P, G_D - K_P])
    denominator = np.array([1.0, -(1 + p), p])
    return numerator, denominator


def closed_loop(G_A, G_D, K_P, p):
    numerator, denominator = open_loop(G_A, G_D, K_P, p)
    return numerator, denominator + np.concatenate(([0.0], numerator))


def poles(G_A, G_D, K_P, p):
    return np.roots(closed_loop(G_A, G_D, K_P, p)[1])


def step_response(G_A, G_D, K_P, p, cycles):
    """Output for a unit step of the reference, cycle by cycle, from the closed loop's difference equation."""
    (n1, n2), (_, a1, a2) = closed_loop(G_A, G_D, K_P, p)
    y = np.zeros(cycles)
    for k in range(1, cycles):
        y[k] = -a1 * y[k - 1] + n1
        if k >= 2:
            y[k] += -a2 * y[k - 2] + n2
    return y


# Piecewise transient, Section 3

def resistance(V_EQ, I_in, i_in):
    return V_EQ / (I_in + i_in)  # eq. 8


def transient(stop, I_PMOS, f_clk, C, V_EQ, I_in, delta_load=0.0, delta_ref=0.0, G_D=1.0, K_P=0.0, points=20000):
    """v_out from a load or reference step at t = 0, with kappa turning over at each crossing of the reference.

    Voltages and currents are changes from the old steady state, as in eq. 2. The array current ramps at eq. 3
    scaled by G_D, and the pair adds K_P units on the side of the last decision. Each step applies the
    integrating factor of Appendix 1 (eqs. 17 to 21) with R(t) of eq. 8, in place of the erfi form of eq. 10.
    """
    h = stop / points
    ramp = G_D * I_PMOS * f_clk
    kappa = math.copysign(1.0, delta_ref if delta_ref else delta_load)
    i_in, v = kappa * K_P * I_PMOS, 0.0
    values = np.zeros(points + 1)
    for k in range(1, points + 1):
        # Every unit off is the floor, where the node only discharges into the load.
        following = max(i_in + kappa * ramp * h, -I_in)
        decay = math.exp(-h * (2 * I_in + i_in + following) / (2 * V_EQ * C))
        v = v * decay + h / 2 * ((i_in - delta_load) * decay + following - delta_load) / C
        i_in = following
        values[k] = v
        if kappa * (v - delta_ref) > 0:
            i_in -= 2 * kappa * K_P * I_PMOS
            kappa = -kappa
    return np.linspace(0.0, stop, points + 1), values


def undershoot(I_PMOS, f_clk, C, V_EQ, I_in, delta_load, G_D=1.0, K_P=0.0, stop=None):
    """Depth of the first valley after a load step (V_peak1 of Section 2), from the piecewise model."""
    stop = stop or 10 * V_EQ * C / I_in
    _, values = transient(stop, I_PMOS, f_clk, C, V_EQ, I_in, delta_load=delta_load, G_D=G_D, K_P=K_P)
    away = -math.copysign(1.0, delta_load) * values
    back = np.nonzero((away[1:] < 0) & (away[:-1] >= 0))[0]
    return float(away[:back[0] + 1].max() if len(back) else away.max())


def first_crossing(I_PMOS, f_clk, C, V_EQ, I_in, delta_ref, G_D=1.0, K_P=0.0, stop=None):
    """Rise time from the piecewise model, where v_out first reaches delta_ref."""
    stop = stop or 10 * V_EQ * C / I_in
    times, values = transient(stop, I_PMOS, f_clk, C, V_EQ, I_in, delta_ref=delta_ref, G_D=G_D, K_P=K_P)
    short = math.copysign(1.0, delta_ref) * (delta_ref - values)
    reached = np.nonzero(short <= 0)[0]
    if not len(reached):
        raise ValueError("v_out never reaches the new reference")
    k = reached[0]
    return float(times[k - 1] + (times[k] - times[k - 1]) * short[k - 1] / (short[k - 1] - short[k]))


def overshoot(I_PMOS, f_clk, C, V_EQ, I_in, delta_ref, G_D=1.0, K_P=0.0, stop=None):
    """Largest excursion past the new reference after a reference step (V_os of Section 6), signed like the step."""
    stop = stop or 10 * V_EQ * C / I_in
    _, values = transient(stop, I_PMOS, f_clk, C, V_EQ, I_in, delta_ref=delta_ref, G_D=G_D, K_P=K_P)
    return math.copysign(float((math.copysign(1.0, delta_ref) * (values - delta_ref)).max()), delta_ref)


# Rise time, Section 4

def taylor(I_PMOS, f_clk, R, C, kappa=1.0, delta_load=0.0, G_D=1.0):
    X = -delta_load * R - kappa * G_D * I_PMOS * f_clk * R ** 2 * C  # eq. 5
    return X / (6 * (R * C) ** 3), -X / (2 * (R * C) ** 2)  # a and b of eq. 12


def rise_time(I_PMOS, f_clk, R, C, delta_ref, G_D=1.0):
    """t_rise of eq. 13, the root of a t^3 + b t^2 + d = 0 (eq. 11) that is reached first."""
    a, b = taylor(I_PMOS, f_clk, R, C, math.copysign(1.0, delta_ref), G_D=G_D)
    d = -delta_ref
    if b ** 3 * d / (27 * a ** 4) + d ** 2 / (4 * a ** 2) >= 0:
        raise ValueError("the cubic of eq. 11 peaks before reaching the step, so eq. 13 has no rise time")

    # eqs. 32 and 35
    A = -b ** 3 / (27 * a ** 3) - d / (2 * a)
    B = math.sqrt(abs(b ** 3 * d / (27 * a ** 4) + d ** 2 / (4 * a ** 2)))
    t0 = -b / (3 * a) + 2 * (A ** 2 + B ** 2) ** (1 / 6) * math.cos((math.atan(B / A) + math.pi * (1 - math.copysign(1, A)) / 2) / 3)

    root = math.sqrt(b ** 2 - 2 * a * b * t0 - 3 * a ** 2 * t0 ** 2)
    return (-(b + a * t0) + math.copysign(1.0, d) * root) / (2 * a)


# Steady-state ripple, Section 5

def ripple_extreme(N_zeta, N_star, I_PMOS, R):
    return (N_zeta - N_star) * I_PMOS * R  # eq. 14


def ripple_max(I_PMOS, R):
    return I_PMOS * R  # eq. 15


def ripple_frequency_min(I_PMOS, f_clk, R, C, G_D=1.0):
    return 1 / (4 * rise_time(I_PMOS, f_clk, R, C, ripple_max(I_PMOS, R), G_D))  # eq. 16


# Comparator

@dataclasses.dataclass(frozen=True)
class Comparator:
    """Offset and input-referred noise sigma at one corner, both referred to VOUT.

    The sigma is an estimate from a .noise run on the comparator's operating point, because ngspice has no
    periodic noise analysis and its devices make no noise in a transient run.
    """
    offset: float = 0.0
    sigma: float | None = None

    def mean_error(self):
        # The loop settles where the comparator trips, VOUT + offset = VREF, and the noise averages out.
        return -self.offset

    def wrong_decision(self, overdrive):
        """Probability that a decision at overdrive (VREF - VOUT - offset) goes the wrong way."""
        if not self.sigma:
            raise ValueError("no noise sigma given for the comparator")
        return 0.5 * math.erfc(abs(overdrive) / (self.sigma * math.sqrt(2)))


# Model against transistors

def err_pct(model, transistors):
    for name, value in (("model", model), ("transistor", transistors)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"the {name} figure is missing or not a number: {value!r}")
    if transistors <= 0:
        raise ValueError(f"the transistor figure must be positive: {transistors!r}")
    return 100 * abs(model - transistors) / transistors


# Corners

@dataclasses.dataclass(frozen=True)
class Operating:
    I_PMOS: float
    V_EQ: float
    C: float
    f_clk: float
    I_in: float

    @property
    def R(self):
        return resistance(self.V_EQ, self.I_in, 0.0)


def operating(name, vout, load):
    """One unit's current and V_EQ at VOUT, from the triode units of cycle.CORNERS, carrying the load."""
    loop = cycle.corner_loop(name)
    V_EQ = loop.vin - vout
    return Operating(loop.unit_conductance * V_EQ, V_EQ, loop.capacitance, loop.clock_hz, load)


def report(comparator=Comparator()):
    print("| corner | figure | model |")
    print("|---|---|---|")
    for name in cycle.CORNERS:
        ripple_point = operating(name, cycle.CORNERS[name][1], 1e-3)
        p = pole_out(ripple_point.R, ripple_point.C, ripple_point.f_clk)
        G_A = gain_a(ripple_point.I_PMOS, ripple_point.R, ripple_point.C, ripple_point.f_clk)

        # The comparator is a subtraction, so the error is counted in units of I_PMOS R.
        normalised = G_A / ripple_max(ripple_point.I_PMOS, ripple_point.R)
        plain = poles(normalised, G_D, 0.0, p)
        paired = poles(normalised, G_D, K_P, p)

        rise_point = operating(name, 0.90, 0.3e-3)
        node = (rise_point.I_PMOS, rise_point.f_clk, rise_point.C, rise_point.V_EQ, rise_point.I_in)
        rows = [
            ("w_out / f_clk at 1 mA", f"{w_out(ripple_point.R, ripple_point.C) / ripple_point.f_clk:.4f}"),
            ("G_A at 1 mA (mV a unit)", f"{1e3 * G_A:.3f}"),
            ("poles without K_P at 1 mA", ", ".join(f"{z:.4f}" for z in plain)),
            ("poles with K_P at 1 mA", ", ".join(f"{z:.4f}" for z in paired)),
            ("rise 0.90 to 0.95 V at 0.3 mA, eq. 13 (ns)",
             f"{1e9 * rise_time(rise_point.I_PMOS, rise_point.f_clk, rise_point.R, rise_point.C, 0.05, G_D):.1f}"),
            ("same, eq. 9 with the pair (ns)", f"{1e9 * first_crossing(*node, 0.05, G_D, K_P):.1f}"),
            ("ripple bound at 1 mA, eq. 15 (mV)", f"{1e3 * ripple_max(ripple_point.I_PMOS, ripple_point.R):.1f}"),
            ("mean error from the offset (mV)", f"{1e3 * comparator.mean_error() + 0.0:.2f}"),
        ]
        for label, value in rows:
            print(f"| {name} | {label} | {value} |")
    sigma = "not given" if comparator.sigma is None else f"{1e3 * comparator.sigma:.2f} mV"
    print(f"\nComparator noise sigma: {sigma} (an estimate from .noise, since ngspice has no periodic noise analysis).")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=["report"])
    parser.add_argument("--offset-mv", type=float, default=0.0)
    parser.add_argument("--sigma-mv", type=float)
    arguments = parser.parse_args(argv)
    sigma = None if arguments.sigma_mv is None else 1e-3 * arguments.sigma_mv
    return report(Comparator(1e-3 * arguments.offset_mv, sigma))


if __name__ == "__main__":
    sys.exit(main())

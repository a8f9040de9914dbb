#!/usr/bin/env python3
"""Plot VOUT, the load and the units on from a step bench table."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402


def main(table, picture):
    time, columns = measure.read_table(table, measure.COLUMNS["step"])
    vout, vref, load, supply, _, _, pen = columns[:7]
    enables = columns[10:]
    half = supply[0] / 2
    count = [sum(signal[index] > half for signal in enables) for index in range(len(time))]
    pair = [2 * (value > half) for value in pen]
    nanoseconds = [1e9 * t for t in time]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    axes[0].plot(nanoseconds, [1e3 * v for v in vout], label="VOUT")
    axes[0].plot(nanoseconds, [1e3 * v for v in vref], label="VREF", linestyle="--")
    axes[0].set_ylabel("mV")
    axes[0].legend(loc="lower right")
    axes[1].plot(nanoseconds, load)
    axes[1].set_ylabel("load (mA)")
    axes[2].step(nanoseconds, count, where="post", label="register")
    axes[2].step(nanoseconds, pair, where="post", label="pair")
    axes[2].set_ylabel("units on")
    axes[2].set_xlabel("time (ns)")
    axes[2].legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_step.py TABLE PICTURE")
    sys.exit(main(*sys.argv[1:]))

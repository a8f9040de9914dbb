#!/usr/bin/env python3
"""Plot the datasheet's curves from a sign-off run's bench tables."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
matplotlib.rcParams["path.simplify"] = False
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]
REFERENCES = ["0.8", "0.95"]
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
MARKERS = {"0.8": "o", "0.95": "s"}
SOURCE = "extracted comparator and array, schematic capacitor"
SIZE = (7.8, 5.0)
DPI = 90

# The pair moves VOUT every 2 ns clock, so the step curve needs every point of the bench's table
FINEST_GAP_NS = 0.25


# The step bench keeps the run at the model's worst-undershoot time in its own folder
STEP_RUN = "worst_undershoot"


def table(folder, bench, run):
    path = Path(folder) / bench / run / f"{bench}.dat"
    return measure.read_table(path, measure.COLUMNS[bench])


def printed(folder, bench, run, names):
    """Figures that a command bench printed into its figures.txt, by name."""
    path = Path(folder) / bench / run / "figures.txt"
    figures = {}
    for number, words in enumerate(measure.read_lines(path), 1):
        if len(words) != 3 or words[1] != "=":
            raise measure.MeasureError(f"{path}:{number}: not a 'name = value' line")
        try:
            figures[words[0]] = float(words[2])
        except ValueError as error:
            raise measure.MeasureError(f"{path}:{number}: {error}") from error
    missing = [name for name in names if name not in figures]
    if missing:
        raise measure.MeasureError(f"{path} holds no {', '.join(missing)}")
    return [figures[name] for name in names]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def clipped(time, signal, zero, start, stop):
    """Nanoseconds from zero and the signal, inside start to stop (in ns)."""
    pairs = [(1e9 * (t - zero), value) for t, value in zip(time, signal) if start <= 1e9 * (t - zero) <= stop]
    return [t for t, _ in pairs], [value for _, value in pairs]


def plot_step(folder, picture):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, gridspec_kw={"height_ratios": [3, 1]})
    for corner in CORNERS:
        run = f"{corner}_vref_0.95"
        time, columns = table(folder, "step", f"{run}/{STEP_RUN}")
        undershoot, least, greatest = printed(folder, "step", run, ["undershoot_run_undershoot_mv",
                                                                    "model_undershoot_least_mv",
                                                                    "model_undershoot_greatest_mv"])
        vout, _, programme = columns[:3]
        midpoint, before, _ = measure.undershoot(time, vout, programme)
        nanoseconds, values = clipped(time, vout, midpoint, -20, 150)
        gap = max(later - earlier for earlier, later in zip(nanoseconds, nanoseconds[1:]))
        if gap > FINEST_GAP_NS:
            raise measure.MeasureError(f"the {corner} step table has points {gap:.2f} ns apart, so it is not the "
                                       f"bench's full-resolution output")
        upper.plot(nanoseconds, [1e3 * (value - before) for value in values], color=COLOURS[corner],
                   label=f"{corner}: {undershoot:.1f} mV (model {least:.1f} to {greatest:.1f})")
        nanoseconds, load = clipped(time, programme, midpoint, -20, 150)
        lower.plot(nanoseconds, load, color=COLOURS[corner])
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("VOUT - pre-step mean (mV)")
    upper.set_title(f"Load step 0.2 to 0.8 mA at the worst step time, VREF 0.95 V, undershoot\n"
                    f"(the model's over the limit cycle), {SOURCE}", fontsize=10)
    upper.legend(loc="lower right", fontsize=8)
    lower.set_ylabel("load (mA)")
    lower.set_xlabel("time from the step's midpoint (ns)")
    lower.set_xlim(-20, 150)
    save(figure, picture)


def samples(folder, corner, reference):
    runs = sorted((Path(folder) / "regulation").glob(f"{corner}_vref_{reference}_sample_*"),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise measure.MeasureError(f"{folder}/regulation holds no mismatch sample of {corner} at VREF {reference} V")
    return [path.name for path in runs]


def errors(folder, run):
    """Mean output error in mV at 0.1 and 1.5 mA, from the sign-off's own regulation figures.

    The regulation bench keeps its table in the folder of the deck that it ran, the whole deck for a nominal run and
    the mean-output deck for a mismatch sample.
    """
    for deck in ("full", "mean"):
        path = Path(folder) / "regulation" / run / deck / "regulation.dat"
        if path.exists():
            time, columns = measure.read_table(path, measure.COLUMNS["regulation"][:3])
            return [value for _, value in measure.errors(time, *columns)]
    raise measure.MeasureError(f"{folder}/regulation/{run} holds no regulation table")


def plot_mean_error(folder, picture):
    loads = [0.1, 1.5]
    figure, axis = plt.subplots(figsize=SIZE)
    series = [(corner, reference) for corner in CORNERS for reference in REFERENCES]

    # Spread the six series sideways around each load so that they do not hide one another
    for number, (corner, reference) in enumerate(series):
        shift = 0.05 * (number - (len(series) - 1) / 2)
        places = [load + shift for load in loads]
        for run in samples(folder, corner, reference):
            axis.plot(places, errors(folder, run), linestyle="none", marker=".", markersize=4, color="grey")
        axis.plot(places, errors(folder, f"{corner}_vref_{reference}"), linestyle="none", marker=MARKERS[reference],
                  color=COLOURS[corner], label=f"{corner}, VREF {reference} V")
    axis.plot([], [], linestyle="none", marker=".", color="grey", label="mismatch samples")

    for limit in (-20, 20):
        axis.axhline(limit, color="black", linestyle="--", linewidth=1)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xticks(loads)
    axis.set_xlim(-0.4, 2.0)
    axis.set_ylim(-25, 25)
    axis.set_xlabel("load (mA)")
    axis.set_ylabel("mean VOUT - VREF (mV)")
    axis.set_title(f"Mean output error, limit ±20 mV\n{SOURCE}", fontsize=10)
    axis.legend(loc="center", fontsize=8, ncol=2)
    save(figure, picture)


def plot_startup(folder, picture):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        reference = "0.95" if (Path(folder) / "startup" / f"{corner}_vref_0.95" / "startup.dat").exists() else "0.8"
        time, (vout, vref, reset) = table(folder, "startup", f"{corner}_vref_{reference}")
        low, high = measure.extremes(time, reset, time[0], time[-1])
        if high - low < 0.5:
            raise measure.MeasureError(f"reset is never released in the {corner} start-up run")
        release = measure.crossing(time, reset, (low + high) / 2, time[0])
        nanoseconds, values = clipped(time, vout, release, -50, 1000)
        axis.plot(nanoseconds, values, color=COLOURS[corner], label=f"VOUT {corner}, VREF {reference} V")
        nanoseconds, values = clipped(time, vref, release, -50, 1000)
        axis.plot(nanoseconds, values, color=COLOURS[corner], linestyle="--", linewidth=1)
    axis.plot([], [], color="black", linestyle="--", linewidth=1, label="VREF")
    axis.set_xlim(-50, 1000)
    axis.set_xlabel("time from the reset release (ns)")
    axis.set_ylabel("V")
    axis.set_title(f"Start-up from reset at 0.1 mA\n{SOURCE}", fontsize=10)
    axis.legend(loc="lower right", fontsize=8)
    save(figure, picture)


def plot_rise(folder, picture):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, (vout, vref) = table(folder, "rise", corner)
        low, high = measure.extremes(time, vref, time[0], time[-1])
        if high - low < 0.02:
            raise measure.MeasureError(f"the reference never steps in the {corner} rise run")
        edge = measure.crossing(time, vref, (low + high) / 2, time[0])
        nanoseconds, values = clipped(time, vout, edge, -20, 150)
        axis.plot(nanoseconds, [1e3 * value for value in values], color=COLOURS[corner], label=f"VOUT {corner}")
    nanoseconds, values = clipped(time, vref, edge, -20, 150)
    axis.plot(nanoseconds, [1e3 * value for value in values], color="black", linestyle="--", linewidth=1,
              label="VREF")
    axis.axhline(945, color="grey", linestyle=":", label="945 mV")
    axis.set_xlim(-20, 150)
    axis.set_xlabel("time from the reference edge (ns)")
    axis.set_ylabel("mV")
    axis.set_title(f"Reference step 0.90 to 0.95 V at 0.3 mA\n{SOURCE}", fontsize=10)
    axis.legend(loc="lower right", fontsize=8)
    save(figure, picture)


PLOTS = {"datasheet_step.png": plot_step, "datasheet_mean_error.png": plot_mean_error,
         "datasheet_startup.png": plot_startup, "datasheet_rise.png": plot_rise}


def main(folder, output):
    Path(output).mkdir(parents=True, exist_ok=True)
    for name, plot in PLOTS.items():
        try:
            plot(folder, Path(output) / name)
        except measure.MeasureError as error:
            print(f"plot_datasheet.py {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_datasheet.py SPEC_FOLDER OUT_FOLDER")
    sys.exit(main(*sys.argv[1:]))

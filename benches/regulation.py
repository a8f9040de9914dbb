#!/usr/bin/env python3
"""Regulation bench: the whole regulation deck for a nominal run, the mean output alone for a mismatch sample."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import model  # noqa: E402
import cycle  # noqa: E402
import loop as loop_equations  # noqa: E402
from measure import MeasureError  # noqa: E402

FULL = ROOT / "benches" / "regulation.sp"
MEAN = ROOT / "benches" / "regulation_mean.sp"
DEFAULT_VREF = 0.9  # the decks' own .param
COLUMNS = {"full": measure.COLUMNS["regulation"], "mean": measure.COLUMNS["regulation"][:3]}

# The mean deck's ramp to 1.5 mA and its stop, 120 ns after the ramp ends
RAMP = "240n 0.1 490n 1.5"
STOP = "tran 50p 610n"
AFTER_RAMP = 120

# End of that ramp in ns where the weakest unit is stronger than at ss_hot and VREF 0.95 V. The
# register steps one unit every four decisions (8 ns), and the ramp takes 85 % of that rate with
# the weakest unit of the unit bench at VOUT = VREF: 112 uA at ss_hot and 0.80 V, 117.7 uA at tt
# and 204.7 uA at ff_cold (both at 0.95 V, which is the lower current of the two references).
# Any other corner or reference keeps the deck's own ramp.
RAMP_END = {("ss_hot", 0.80): 360, ("tt", 0.80): 355, ("tt", 0.95): 355, ("ff_cold", 0.80): 305,
            ("ff_cold", 0.95): 305}

# The kit's MOS corner libraries, which a mismatch sample loads as mos_CORNER_mismatch
MOS_LIBRARY = re.compile(r"^\s*\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+(\S+)", re.IGNORECASE | re.MULTILINE)
NOMINAL = re.compile(r"^mos_(tt|ss|ff|sf|fs)$", re.IGNORECASE)
MISMATCH = re.compile(r"^mos_(tt|ss|ff|sf|fs)_mismatch$", re.IGNORECASE)


def mismatch_sample(header):
    """True for a mismatch sample's header, False for a nominal one; anything else is refused."""
    sections = MOS_LIBRARY.findall(header)
    if not sections:
        raise MeasureError("the header loads no MOS corner library")
    kinds = set()
    for section in sections:
        if MISMATCH.match(section):
            kinds.add(True)
        elif NOMINAL.match(section):
            kinds.add(False)
        else:
            raise MeasureError(f"the header loads MOS section {section}, neither a corner nor its mismatch")
    if len(kinds) > 1:
        raise MeasureError(f"the header mixes nominal and mismatch MOS sections ({', '.join(sections)})")
    return kinds.pop()


def ramp_end(corner, vref):
    """End of the mean deck's ramp in ns at this corner and reference."""
    for (name, reference), end in RAMP_END.items():
        if name == corner and vref is not None and abs(float(vref) - reference) < 1e-6:
            return end
    return None


def mean_edits(corner, vref=None):
    """Edits of the mean deck that shorten its ramp and stop at a corner with stronger units."""
    end = ramp_end(corner, vref)
    if end is None:
        return []
    return [(RAMP, f"240n 0.1 {end}n 1.5"), (STOP, f"tran 50p {end + AFTER_RAMP}n")]


def figures(deck, run):
    time, columns = measure.read_table(run / "regulation.dat", COLUMNS[deck])
    if deck == "mean":
        return measure.errors(time, *columns)
    return measure.regulation(time, *columns)


def model_ripple(folder, header, netlist, vdd, vref, transistors_mv):
    """The cycle model's steady ripple at 1 mA from this corner's block decks, and its error against the transistors'."""
    loop, _ = model.block_loop(folder, header, netlist, vdd, vref)
    ripple_mv = 1e3 * cycle.ripple(loop)[0]
    return [("ripple_model_mv", ripple_mv), ("ripple_model_err_pct", loop_equations.err_pct(ripple_mv, transistors_mv))]


def main(arguments):
    if arguments not in ([], ["full"], ["mean"]):
        print("usage: regulation.py [full|mean], by default the deck that the header's models ask for",
              file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"regulation.py: run it as signoff's regulation bench ({error} is not set)", file=sys.stderr)
        return 2
    parameters = {"vref": os.environ["SIGNOFF_VREF"]} if "SIGNOFF_VREF" in os.environ else {}
    try:
        if arguments:
            deck = arguments[0]
        else:
            deck = "mean" if mismatch_sample(Path(header).read_text()) else "full"
        if deck == "mean":
            edits = mean_edits(corner, parameters.get("vref"))
            run, _, _ = model.simulate("mean", MEAN, folder, header, netlist, parameters, edits)
        else:
            run, _, _ = model.simulate("full", FULL, folder, header, netlist, parameters)
        results = figures(deck, run)
        if deck == "full":
            results += model_ripple(folder, header, netlist, float(os.environ["SIGNOFF_VDD"]),
                                    float(parameters.get("vref", DEFAULT_VREF)), dict(results)["ripple_mv"])
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"regulation.py: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

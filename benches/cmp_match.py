#!/usr/bin/env python3
"""CLK to UP of the drawn comparator beside its schematic's, from the timing bench on both netlists."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

DECK = ROOT / "benches" / "cmp_timing.sp"
SCHEMATIC = ROOT / "spice" / "sawreg_cmp.sp"

def ratio(extracted, schematic):
    """Extracted delay over the schematic's."""
    if not (extracted > 0 and schematic > 0):
        raise MeasureError(f"delays must be positive, got {extracted} and {schematic}")
    return extracted / schematic


def delays(folder, name, header, netlist, vref):
    """CLK to UP at 2 mV and at a 0.5 mV flip, in ns."""
    run, _, _ = model.simulate(name, DECK, folder, header, netlist, {"vref": vref})
    step = dict(measure.comparator_step(*model.flatten(measure.read_table(run / "cmp_step.dat",
                                                                           measure.COLUMNS["cmp_step"]))))
    flip = dict(measure.comparator_flip(*model.flatten(measure.read_table(run / "cmp_flip.dat",
                                                                           measure.COLUMNS["cmp_flip"]))))
    return step["delay_ns"], flip["delay_flip_ns"]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vref = float(os.environ.get("SIGNOFF_VREF", "0.9"))
    except (KeyError, ValueError) as error:
        print(f"cmp_match.py: run it from signoff ({error})", file=sys.stderr)
        return 2
    # Only the comparator comes from the netlist; the bench keeps its own pair units and capacitor.
    model.CELLS = {"sawreg_cmp.sp"}
    try:
        drawn, drawn_flip = delays(folder, "extracted", header, netlist, vref)
        plain, plain_flip = delays(folder, "schematic", header, str(SCHEMATIC), vref)
        figures = [("delay_extracted_ns", drawn), ("delay_schematic_ns", plain),
                   ("delay_ratio", ratio(drawn, plain)), ("flip_extracted_ns", drawn_flip),
                   ("flip_schematic_ns", plain_flip), ("flip_ratio", ratio(drawn_flip, plain_flip))]
    except MeasureError as error:
        print(f"cmp_match.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The committed array and capacitor netlists are what spice/gen_array.py writes."""

import sys
from pathlib import Path

SPICE = Path(__file__).resolve().parents[1] / "spice"
sys.path.insert(0, str(SPICE))
import gen_array  # noqa: E402


def test_array_is_generated():
    assert (SPICE / "sawreg_array.sp").read_text() == "\n".join(gen_array.array_netlist()) + "\n"


def test_capacitor_is_generated():
    assert (SPICE / "sawreg_cout.sp").read_text() == "\n".join(gen_array.cout_netlist()) + "\n"

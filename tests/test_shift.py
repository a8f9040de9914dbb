"""sawreg_shift through d_cosim in ngspice: node order, stepping, saturation and reset."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "shift_order.sp"
SUBCIRCUIT = ROOT / "spice" / "sawreg_shift.sp"
RUNS = ROOT / "build" / "work" / "reg"
PDK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# count, phase, direction after each sequence of the deck
STATES = {
    "sync": (0, 0, 0),
    "dn1": (0, 1, 0),
    "dn8": (0, 0, 0),
    "up1": (0, 1, 1),
    "up2": (0, 2, 1),
    "up3": (0, 3, 1),
    "up4": (1, 0, 1),
    "up8": (2, 0, 1),
    "up12": (3, 0, 1),
    "dn4": (2, 0, 0),
    "hold": (2, 1, 0),
    "back": (1, 0, 0),
    "full31": (31, 2, 1),
    "full32": (32, 0, 1),
    "sat": (32, 0, 1),
    "reset": (0, 0, 0),
    "release2": (0, 2, 1),
    "release3": (0, 3, 1),
    "release4": (1, 0, 1),
}

# The flow's 0.346 ns of clock tree insertion (0.313 ns early in the CKR bridge, the rest in the
# model's delay), then Liberty clock-to-output at 7 fF of 0.362 ns rising and 0.336 ns falling;
# the flow gives 0.734 ns at its worst EN
DELAY_NS = {"ckr_to_en_rise_ns": (0.68, 0.74), "ckr_to_en_fall_ns": (0.66, 0.74)}

LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def expected_names():
    names = [f"{quantity}_{sample}" for sample in STATES
             for quantity in ("count", "misplaced", "phase", "direction")]
    return names + list(DELAY_NS) + ["en_high_v"]


def parse_figures(text):
    """Figures printed as `name = value`; every expected name exactly once and numeric."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) == "value":
            continue
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"{name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(figures[name]):
            raise ValueError(f"{name} is not finite: {value!r}")
    missing = [name for name in expected_names() if name not in figures]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return figures


def state_errors(figures):
    errors = []
    for sample, (count, phase, direction) in STATES.items():
        want = {"count": count, "misplaced": 0, "phase": phase, "direction": direction}
        for quantity, value in want.items():
            got = figures[f"{quantity}_{sample}"]
            if got != value:
                errors.append(f"{quantity}_{sample} = {got:g}, expected {value}")
    return errors


def prepare(folder, vdd):
    folder.mkdir(parents=True, exist_ok=True)

    osdi = sorted((PDK / "osdi").glob("*.osdi"))
    settings = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(settings) + "\n")

    text = SUBCIRCUIT.read_text().replace("$ROOT", str(ROOT))
    (folder / SUBCIRCUIT.name).write_text(text)

    title, *lines = DECK.read_text().splitlines()
    lines = [f".param vdd={vdd}" if line.startswith(".param vdd=") else line for line in lines]
    models = f".lib {PDK / 'models' / 'cornerCAP.lib'} cap_typ"
    (folder / DECK.name).write_text("\n".join([title, models, *lines]) + "\n")


@pytest.fixture(scope="module")
def library():
    result = subprocess.run(["make", "rtl"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    path = ROOT / "build" / "rtl" / "sawreg_shift_wrap.so"
    assert path.is_file()
    return path


@pytest.mark.parametrize("vdd", [1.08, 1.20, 1.32])
def test_order_and_stepping(library, vdd):
    folder = RUNS / f"shift_order_{vdd:.2f}"
    prepare(folder, vdd)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / "shift_order.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr

    figures = parse_figures(result.stdout)
    assert state_errors(figures) == []
    for name, (low, high) in DELAY_NS.items():
        assert low <= figures[name] <= high, f"{name} = {figures[name]}"
    assert figures["en_high_v"] == pytest.approx(vdd, abs=0.005)


# The checks themselves

def good_output():
    lines = []
    for sample, (count, phase, direction) in STATES.items():
        lines += [f"count_{sample} = {count}", f"misplaced_{sample} = 0",
                  f"phase_{sample} = {phase}", f"direction_{sample} = {direction}"]
    lines += ["ckr_to_en_rise_ns = 0.559", "ckr_to_en_fall_ns = 0.551", "en_high_v = 1.2"]
    return "\n".join(lines)


def test_parser_accepts_full_output():
    figures = parse_figures(good_output())
    assert state_errors(figures) == []


def test_parser_rejects_missing_figure():
    text = good_output().replace("count_up12 = 3\n", "")
    with pytest.raises(ValueError, match="count_up12"):
        parse_figures(text)


def test_parser_rejects_garbled_value():
    text = good_output().replace("phase_hold = 1", "phase_hold = $&value")
    with pytest.raises(ValueError, match="phase_hold"):
        parse_figures(text)


def test_parser_rejects_repeat():
    with pytest.raises(ValueError, match="twice"):
        parse_figures(good_output() + "\ncount_sat = 32")


def test_reversed_order_is_caught():
    text = good_output().replace("misplaced_up3 = 0", "misplaced_up3 = 2")
    assert state_errors(parse_figures(text)) == ["misplaced_up3 = 2, expected 0"]

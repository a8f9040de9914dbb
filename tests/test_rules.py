"""Known-answer layouts for layout/rules.py, drawn at run time on both sides of every limit."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import klayout.db as db

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Metal3": (30, 0), "TopMetal2": (134, 0)}


def draw(path, boxes, background=True):
    """Write a GDS of (layer, x1, y1, x2, y2) boxes in um, with a passing N+ strip and tie aside."""
    if background:
        boxes = boxes + tie_pair(-500, -500, 5)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, *corners in boxes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def tie_pair(x, y, distance, contact=True):
    """An N+ strip whose far edge lies distance from the near edge of a pSD tie strip at x."""
    boxes = [("Activ", x, y, x + 1, y + 10), ("pSD", x - 0.5, y - 0.5, x + 1.5, y + 10.5),
             ("Activ", x + 1 + distance - 0.5, y, x + 1 + distance, y + 10),
             ("Metal1", x + 0.35, y + 4.9, x + 0.65, y + 5.26)]
    return boxes + ([("Cont", x + 0.42, y + 5, x + 0.58, y + 5.16)] if contact else [])


def run(*paths, environment=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], env=environment,
                            capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def line(output, rule):
    found = [text for text in output.splitlines() if f": {rule} " in text]
    assert len(found) == 1, output
    return found[0]


def worst(text):
    match = re.search(r"worst (?:N\+ )?([\d.]+) um.* at \(([-\d.]+), ([-\d.]+)\) um", text)
    assert match, text
    return tuple(float(value) for value in match.groups())


# LU.b

@pytest.mark.parametrize("distance, code", [(19, 0), (21, 1)])
def test_tie_distance(tmp_path, distance, code):
    status, output = run(draw(tmp_path / "tie.gds", tie_pair(0, 0, distance), background=False))
    assert status == code, output
    text = line(output, "LU.b")
    assert text.split("LU.b ")[1].startswith("pass" if code == 0 else "fail, 1 violations")
    value, x, y = worst(text)
    assert value == pytest.approx(distance, abs=0.01)
    assert x == pytest.approx(1 + distance, abs=0.05) and 0 <= y <= 10


@pytest.mark.parametrize("order", [1, -1])
def test_tie_farthest_of_two(tmp_path, order):
    near = ("Activ", -22, 0, -21.5, 10)
    far = ("Activ", 25.5, 0, 26, 10)
    tie = tie_pair(0, 0, 5)
    del tie[2]  # its own N+ strip
    boxes = tie + [near, far][::order]
    status, output = run(draw(tmp_path / "two.gds", boxes, background=False))
    text = line(output, "LU.b")
    assert status == 1 and "2 violations" in text, output
    value, x, _ = worst(text)
    assert value == pytest.approx(25, abs=0.01) and x == pytest.approx(26, abs=0.05)


def test_tie_needs_contact(tmp_path):
    status, output = run(draw(tmp_path / "bare.gds", tie_pair(0, 0, 5, contact=False),
                              background=False))
    assert status == 1 and "no substrate tie" in line(output, "LU.b"), output


def test_tie_inside_nwell_does_not_count(tmp_path):
    boxes = tie_pair(0, 0, 5) + [("NWell", -1, -1, 2, 11)]
    status, output = run(draw(tmp_path / "welltie.gds", boxes, background=False))
    assert status == 1 and "no substrate tie" in line(output, "LU.b"), output


def test_nplus_inside_nwell_is_not_measured(tmp_path):
    boxes = tie_pair(0, 0, 5) + [("Activ", 60, 0, 61, 10), ("NWell", 59, -1, 62, 11)]
    status, output = run(draw(tmp_path / "ntap.gds", boxes, background=False))
    assert status == 0, output


# Wide-line spacing

CASES = {  # rule: layer, space, wide, run
    "M1.e": ("Metal1", 0.22, 0.3, 1.0),
    "M3.e": ("Metal3", 0.24, 0.39, 1.0),
    "M1.f": ("Metal1", 0.6, 10.0, 10.0),
    "TM2.bR": ("TopMetal2", 5.0, 5.0, 50.0),
}


def pair(layer, space, width, run, wide_is_long=True, narrow=None):
    """A line of the given width and a narrow neighbour above it, facing over the given run."""
    narrow = narrow or (2.0 if layer == "TopMetal2" else 0.2)
    length = 3 * run
    wide_length, neighbour_length = (length, run) if wide_is_long else (run, length)
    wide_x = 0 if wide_is_long else run
    neighbour_x = run if wide_is_long else 0
    return [(layer, wide_x, 0, wide_x + wide_length, width),
            (layer, neighbour_x, width + space, neighbour_x + neighbour_length,
             width + space + narrow)]


@pytest.mark.parametrize("rule", CASES)
@pytest.mark.parametrize("space_step, width_step, run_step, violations", [
    (-1, 1, 1, 1), (1, 1, 1, 0), (-1, -1, 1, 0), (-1, 1, -1, 0)])
@pytest.mark.parametrize("wide_is_long", [True, False])
def test_wide_spacing(tmp_path, rule, space_step, width_step, run_step, violations, wide_is_long):
    layer, space, wide, run_length = CASES[rule]
    gap = space + 0.01 * space_step
    boxes = pair(layer, gap, wide + 0.01 * width_step, run_length + 0.01 * run_step, wide_is_long)
    status, output = run(draw(tmp_path / "space.gds", boxes))
    text = line(output, rule)
    assert status == (1 if violations else 0), output
    assert f" {violations} violations" in text, output
    if violations:
        value, x, y = worst(text)
        assert value == pytest.approx(gap, abs=0.001)
        assert x == pytest.approx(1.5 * (run_length + 0.01 * run_step), abs=0.01)
        assert y == pytest.approx(wide + 0.01 + gap / 2, abs=0.01)


@pytest.mark.parametrize("rule", CASES)
def test_two_wide_lines(tmp_path, rule):
    layer, space, wide, run_length = CASES[rule]
    boxes = pair(layer, space - 0.01, wide + 0.01, run_length + 0.01, narrow=wide + 0.01)
    status, output = run(draw(tmp_path / "both.gds", boxes))
    assert status == 1 and " 1 violations" in line(output, rule), output


@pytest.mark.parametrize("order", [1, -1])
def test_spacing_worst_of_two(tmp_path, order):
    closer = pair("Metal1", 0.20, 0.5, 2.0)
    farther = [(layer, x1 + 100, y1, x2 + 100, y2)
               for layer, x1, y1, x2, y2 in pair("Metal1", 0.21, 0.5, 2.0)]
    first, second = [closer, farther][::order]
    status, output = run(draw(tmp_path / "two.gds", first + second))
    text = line(output, "M1.e")
    assert status == 1 and " 2 violations" in text, output
    value, x, _ = worst(text)
    assert value == pytest.approx(0.20, abs=0.001) and x == pytest.approx(3.0, abs=0.01)


# Inputs that must fail

def test_missing_file(tmp_path):
    status, output = run(tmp_path / "absent.gds")
    assert status == 2 and "no such file" in output


def test_not_gds(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("HEADER 600\nthis is not a stream file\n")
    status, output = run(path)
    assert status == 2 and "not a GDS file" in output


def test_truncated_gds(tmp_path):
    path = draw(tmp_path / "whole.gds", tie_pair(0, 0, 5))
    data = path.read_bytes()
    (tmp_path / "cut.gds").write_bytes(data[:len(data) // 2])
    status, output = run(tmp_path / "cut.gds")
    assert status == 2 and "unreadable GDS" in output


def test_garbled_gds(tmp_path):
    path = draw(tmp_path / "whole.gds", tie_pair(0, 0, 5))
    data = bytearray(path.read_bytes())
    for index in range(40, len(data) - 40):
        data[index] = (data[index] * 7 + 13) % 256
    (tmp_path / "garbled.gds").write_bytes(bytes(data))
    status, output = run(tmp_path / "garbled.gds")
    assert status == 2 and "error" in output and "pass" not in output


def test_no_top_cell(tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "nocell.gds"))
    status, output = run(tmp_path / "nocell.gds")
    assert status == 2 and "no top cell" in output


def test_empty_layout(tmp_path):
    status, output = run(draw(tmp_path / "empty.gds", [], background=False))
    assert status == 2 and "no Activ or no Metal1" in output and "pass" not in output


def test_metal_without_activ(tmp_path):
    status, output = run(draw(tmp_path / "metal.gds", [("Metal1", 0, 0, 1, 1)], background=False))
    assert status == 2 and "no Activ" in output


def test_layer_outside_the_kit(tmp_path):
    path = draw(tmp_path / "foreign.gds", tie_pair(0, 0, 5), background=False)
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(1000, 7)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(path))
    status, output = run(path)
    assert status == 2 and "1000/7" in output


def test_one_bad_file_fails_the_run(tmp_path):
    good = draw(tmp_path / "good.gds", tie_pair(0, 0, 5), background=False)
    status, output = run(good, tmp_path / "absent.gds")
    assert status == 2 and "good.gds: LU.b pass" in output, output


def test_missing_kit(tmp_path):
    good = draw(tmp_path / "good.gds", tie_pair(0, 0, 5), background=False)
    status, output = run(good, environment={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert status == 2 and "layer properties" in output and "pass" not in output

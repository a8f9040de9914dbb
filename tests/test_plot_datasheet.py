"""Tests of benches/plot_datasheet.py on a small synthetic sign-off folder."""

import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import measure  # noqa: E402
import plot_datasheet  # noqa: E402

STEP = 1e-9
FINE_STEP = 0.2e-9
PICTURES = ["datasheet_step.png", "datasheet_mean_error.png", "datasheet_startup.png", "datasheet_rise.png"]


def write(folder, bench, run, signals, step=STEP):
    path = folder / bench / run / f"{bench}.dat"
    path.parent.mkdir(parents=True)
    count = len(signals[0])
    time = [index * step for index in range(count)]
    lines = [" ".join(["time", *measure.COLUMNS[bench][:len(signals)]])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *signals)]
    path.write_text("\n".join(lines) + "\n")
    return path


def regulation(reference, offset_low, offset_high):
    """Plateaus of 300 ns at 0.1, 1 and 1.5 mA, with VOUT offset from VREF on the first and last."""
    programme = [0.1] * 300 + [1.0] * 300 + [1.5] * 300
    offsets = [offset_low] * 300 + [0.0] * 300 + [offset_high] * 300
    vout = [reference + offset for offset in offsets]
    return [vout, [reference] * 900, programme, [1e-3 * load for load in programme], [-2e-4] * 900]


def mean_output(reference, offset_low, offset_high):
    """The mean-output deck's three columns: 300 ns at 0.1 mA, a ramp of 100 ns and 200 ns at 1.5 mA."""
    programme = [0.1] * 300 + [0.1 + 1.4 * (index + 1) / 101 for index in range(100)] + [1.5] * 200
    offsets = [offset_low] * 300 + [0.0] * 100 + [offset_high] * 200
    return [[reference + offset for offset in offsets], [reference] * 600, programme]


@pytest.fixture
def spec(tmp_path):
    folder = tmp_path / "spec"
    for corner in plot_datasheet.CORNERS:
        # Step at 100 ns, VOUT dips by 30 mV for 40 ns, in points 0.2 ns apart
        programme = [0.2] * 500 + [0.8] * 1500
        vout = [0.95 - (0.03 if 500 <= index < 700 else 0.0) for index in range(2000)]
        path = write(folder, "step", f"{corner}_vref_0.95/worst_undershoot",
                     [vout, [0.95] * 2000, programme] + [[0.0] * 2000] * 39, step=FINE_STEP)
        (path.parents[1] / "figures.txt").write_text("undershoot_mv = 30\nundershoot_run_undershoot_mv = 30\n"
                                                     "model_undershoot_least_mv = 21.5\n"
                                                     "model_undershoot_greatest_mv = 32.25\n")
        for reference in plot_datasheet.REFERENCES:
            value = float(reference)
            write(folder, "regulation", f"{corner}_vref_{reference}/full", regulation(value, 5e-3, -8e-3))
            write(folder, "regulation", f"{corner}_vref_{reference}_sample_1/mean", mean_output(value, -9e-3, 3e-3))

        # ff_cold has only the 0.8 V start-up, which the plot falls back to
        reference = 0.8 if corner == "ff_cold" else 0.95
        reset = [0.0] * 50 + [1.2] * 350
        vout = [0.0] * 50 + [min(reference, 0.01 * index) for index in range(350)]
        write(folder, "startup", f"{corner}_vref_{reference:g}", [vout, [reference] * 400, reset])
        vref = [0.9] * 50 + [0.95] * 150
        vout = [0.9] * 50 + [min(0.95, 0.9 + 0.002 * index) for index in range(150)]
        write(folder, "rise", corner, [vout, vref])
    return folder


def test_errors_are_the_regulation_figures(spec):
    assert plot_datasheet.errors(spec, "tt_vref_0.8") == pytest.approx([5.0, -8.0], abs=1e-6)
    assert plot_datasheet.errors(spec, "tt_vref_0.95_sample_1") == pytest.approx([-9.0, 3.0], abs=1e-6)


def test_writes_every_picture(spec, tmp_path):
    output = tmp_path / "doc"
    result = subprocess.run([sys.executable, str(BENCHES / "plot_datasheet.py"), str(spec), str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in PICTURES:
        assert (output / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_table_fails(spec, tmp_path, capsys):
    (spec / "rise" / "ss_hot" / "rise.dat").unlink()
    assert plot_datasheet.main(spec, tmp_path / "doc") == 1
    assert "rise/ss_hot/rise.dat" in capsys.readouterr().err


def test_missing_samples_fail(spec, tmp_path, capsys):
    (spec / "regulation" / "ss_hot_vref_0.95_sample_1" / "mean" / "regulation.dat").unlink()
    (spec / "regulation" / "ss_hot_vref_0.95_sample_1" / "mean").rmdir()
    (spec / "regulation" / "ss_hot_vref_0.95_sample_1").rmdir()
    assert plot_datasheet.main(spec, tmp_path / "doc") == 1
    assert "no mismatch sample of ss_hot" in capsys.readouterr().err


def test_garbled_table_fails(spec, tmp_path, capsys):
    path = spec / "startup" / "tt_vref_0.95" / "startup.dat"
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert plot_datasheet.main(spec, tmp_path / "doc") == 1
    assert "startup.dat:21" in capsys.readouterr().err


def test_thinned_step_table_fails(spec, tmp_path, capsys):
    path = spec / "step" / "ss_hot_vref_0.95" / "worst_undershoot" / "step.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[1::30]) + "\n")
    assert plot_datasheet.main(spec, tmp_path / "doc") == 1
    assert "ss_hot step table has points 6.00 ns apart" in capsys.readouterr().err


def test_step_spread_is_read_by_name(spec):
    figures = plot_datasheet.printed(spec, "step", "tt_vref_0.95", ["model_undershoot_greatest_mv",
                                                                    "model_undershoot_least_mv"])
    assert figures == [32.25, 21.5]


def test_step_without_its_figures_fails(spec, tmp_path, capsys):
    (spec / "step" / "ff_cold_vref_0.95" / "figures.txt").unlink()
    assert plot_datasheet.main(spec, tmp_path / "doc") == 1
    assert "ff_cold_vref_0.95/figures.txt" in capsys.readouterr().err


def test_step_without_the_spread_fails(spec, tmp_path, capsys):
    (spec / "step" / "tt_vref_0.95" / "figures.txt").write_text("undershoot_run_undershoot_mv = 30\n")
    assert plot_datasheet.main(spec, tmp_path / "doc") == 1
    assert "holds no model_undershoot_least_mv, model_undershoot_greatest_mv" in capsys.readouterr().err


def test_step_with_a_garbled_figure_fails(spec, tmp_path, capsys):
    path = spec / "step" / "tt_vref_0.95" / "figures.txt"
    path.write_text(path.read_text().replace("21.5", "21,5"))
    assert plot_datasheet.main(spec, tmp_path / "doc") == 1
    assert "figures.txt:3" in capsys.readouterr().err

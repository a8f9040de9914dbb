"""The regulation bench's choice of deck, its mean-output deck and the figures that each gives."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bench_times  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import regulation  # noqa: E402

KIT = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"


def header(mos="mos_ss", hv=None):
    lines = ["* run at ss, 1.08 V, 85 C",
             f".lib {KIT}/cornerMOSlv.lib {mos}",
             f".lib {KIT}/cornerMOShv.lib {hv or mos}",
             f".lib {KIT}/cornerRES.lib res_wcs",
             f".lib {KIT}/cornerDIO.lib dio_ss",
             ".option seed=3 method=gear reltol=1e-3 klu",
             ".temp 85", ".param vdd=1.08", ".param vref=0.95"]
    return "\n".join(lines) + "\n"


def test_nominal_header_runs_the_whole_deck():
    assert regulation.mismatch_sample(header("mos_ss")) is False
    assert regulation.mismatch_sample(header("mos_tt").upper()) is False


def test_mismatch_header_runs_the_mean_deck():
    assert regulation.mismatch_sample(header("mos_ss_mismatch")) is True
    assert regulation.mismatch_sample(header("mos_ff_mismatch")) is True


@pytest.mark.parametrize("text", [header("mos_tt_stat"), header("mos_ss", hv="mos_ss_mismatch"),
                                  header("mos_ss").replace("cornerMOS", "models"), ""])
def test_other_headers_are_refused(text):
    with pytest.raises(measure.MeasureError):
        regulation.mismatch_sample(text)


def compose(tmp_path, deck, corner, vref=0.95):
    head = tmp_path / "header.spice"
    head.write_text(header("mos_ss_mismatch"))
    cells = tmp_path / "cells.spice"
    cells.write_text("")
    edits = regulation.mean_edits(corner, vref) if deck == regulation.MEAN else ()
    return model.compose(deck, head, cells, {"vref": vref}, edits)


def programme(text):
    line = next(line for line in text.splitlines() if line.startswith("VPROFILE"))
    words = line.split("pwl(")[1].rstrip(")").split()
    return [(bench_times.value(time), float(level)) for time, level in zip(words[::2], words[1::2])]


@pytest.mark.parametrize("corner, vref, end", [("ss_hot", 0.95, 490), ("ss_hot", 0.80, 360), ("tt", 0.95, 355),
                                               ("ff_cold", 0.80, 305), ("ss_cold", 0.80, 490), ("tt", 0.90, 490)])
def test_mean_deck_ramp_and_stop(tmp_path, corner, vref, end):
    text = compose(tmp_path, regulation.MEAN, corner, vref)
    points = programme(text)
    assert points[:2] == [(0.0, 0.1), (pytest.approx(240e-9), 0.1)]
    ramp_end, level = points[-1]
    assert level == 1.5
    assert ramp_end == pytest.approx(1e-9 * end)
    assert bench_times.simulated(text) == pytest.approx(ramp_end + 120e-9)

    # a corner without its own ramp end is no faster than the whole deck's first ramp
    if regulation.ramp_end(corner, vref) is None:
        assert 1.4e-3 / (ramp_end - 240e-9) <= 0.9e-3 / 160e-9 * 1.01


@pytest.mark.parametrize("corner", ["ss_hot", "tt", "ff_cold"])
@pytest.mark.parametrize("vref", [0.80, 0.95])
def test_mean_deck_fits_the_ci_budget(tmp_path, corner, vref):
    assert bench_times.simulated(compose(tmp_path, regulation.MEAN, corner, vref)) <= 610.001e-9


def test_mean_deck_starts_as_the_whole_deck(tmp_path):
    full, mean = compose(tmp_path, regulation.FULL, "ss_hot"), compose(tmp_path, regulation.MEAN, "ss_hot")
    shared = lambda text: [line for line in text.splitlines() if line.startswith(("VRST", ".ic", "VREFS", "XDUT"))]
    assert shared(mean) == shared(full) and len(shared(full)) == 4
    assert programme(full)[:2] == programme(mean)[:2]


def errors_case(stop=460e-9, ramp=(240e-9, 340e-9), offsets=(2e-3, -3e-3)):
    """VOUT offset from VREF by the first value at 0.1 mA and the second at 1.5 mA, 30 mV off during the ramp."""
    time = [index * 50e-12 for index in range(int(round(stop / 50e-12)) + 1)]
    load, vout = [], []
    for t in time:
        share = min(max((t - ramp[0]) / (ramp[1] - ramp[0]), 0.0), 1.0)
        load.append(0.1 + 1.4 * share)
        if load[-1] <= 0.101:
            vout.append(0.9 + offsets[0])
        elif load[-1] < 1.485:
            vout.append(0.87)
        else:
            vout.append(0.9 + offsets[1])
    return time, vout, [0.9] * len(time), load


def test_mean_errors_known_answer():
    result = measure.errors(*errors_case())
    assert [name for name, _ in result] == ["err_mv", "err_mv"]
    assert [value for _, value in result] == pytest.approx([2.0, -3.0], abs=1e-6)


def test_mean_errors_need_100_cycles_at_1_5_ma():
    time, vout, vref, load = errors_case(stop=430e-9)
    with pytest.raises(measure.MeasureError, match="1.5 mA"):
        measure.errors(time, vout, vref, load)


def test_mean_table_round_trip(tmp_path):
    time, vout, vref, load = errors_case()
    run = tmp_path / "mean"
    run.mkdir()
    lines = ["time " + " ".join(regulation.COLUMNS["mean"])]
    lines += [f"{t:.6e} {a:.9e} {b:.9e} {c:.9e}" for t, a, b, c in zip(time, vout, vref, load)]
    (run / "regulation.dat").write_text("\n".join(lines) + "\n")
    values = [value for _, value in regulation.figures("mean", run)]
    assert values == pytest.approx([2.0, -3.0], abs=1e-6)
    assert all(math.isfinite(value) for value in values)


def test_usage_and_missing_environment(monkeypatch):
    assert regulation.main(["short"]) == 2
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert regulation.main([]) == 2


def test_model_ripple_against_the_transistors(monkeypatch, tmp_path):
    ff_cold = regulation.cycle.corner_loop("ff_cold")
    calls = []
    monkeypatch.setattr(regulation.model, "block_loop",
                        lambda folder, header, netlist, vdd, vref: calls.append((vdd, vref)) or (ff_cold, {}))
    monkeypatch.setattr(regulation.cycle, "ripple", lambda loop, load_current=1e-3: (6e-3, 0.0))
    figures = dict(regulation.model_ripple(tmp_path, "header", "cells", 1.32, 0.8, 5.0))
    assert calls == [(1.32, 0.8)]
    assert figures["ripple_model_mv"] == pytest.approx(6.0)
    # 1 mV over the transistors' 5 mV, not over the model's 6 mV
    assert figures["ripple_model_err_pct"] == pytest.approx(20.0)


@pytest.mark.parametrize("transistors", [0.0, math.nan])
def test_model_ripple_refuses_a_missing_transistor_ripple(monkeypatch, tmp_path, transistors):
    monkeypatch.setattr(regulation.model, "block_loop", lambda *arguments: (regulation.cycle.corner_loop("tt"), {}))
    monkeypatch.setattr(regulation.cycle, "ripple", lambda loop, load_current=1e-3: (6e-3, 0.0))
    with pytest.raises(ValueError):
        regulation.model_ripple(tmp_path, "header", "cells", 1.2, 0.9, transistors)

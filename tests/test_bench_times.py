"""Known-answer tests of benches/bench_times.py on made-up run folders."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bench_times  # noqa: E402


def run_folder(root, bench, run, stop, seconds):
    folder = root / bench / run
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text(f"* deck\n.control\ntran 50p {stop}\n.endc\n")
    log.write_text("done\n")
    os.utime(deck, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_times_known_answer(tmp_path):
    run_folder(tmp_path, "regulation", "tt_vref_0.8", "1.2u", 150.0)
    run_folder(tmp_path, "regulation", "tt_vref_0.95", "1.2u", 90.0)
    run_folder(tmp_path, "step", "tt", "700n", 35.0)
    rows = bench_times.collect(tmp_path)
    assert rows["regulation"] == pytest.approx((2, 240.0, 2.4e-6))
    assert rows["step"] == pytest.approx((1, 35.0, 0.7e-6))


def test_simulated_time_units():
    assert bench_times.simulated("tran 50p 2.2u") == pytest.approx(2.2e-6)
    assert bench_times.simulated(".tran 50p 450n") == pytest.approx(450e-9)


def test_a_search_deck_has_no_single_stop_time(tmp_path, capsys):
    assert bench_times.simulated("tran 50p 12.9n\nif found\n  tran 50p 41n\nend") is None
    run_folder(tmp_path, "cmp", "tt", "12.9n", 8.0)
    deck = tmp_path / "cmp" / "tt" / "run.sp"
    deck.write_text(deck.read_text() + "tran 50p 41n\n")
    os.utime(deck, (1000.0, 1000.0))
    assert bench_times.main([str(tmp_path)]) == 0
    assert "| cmp | 1 | several transients a run | 8 | |" in capsys.readouterr().out


def test_missing_log_fails(tmp_path):
    run_folder(tmp_path, "rise", "tt", "450n", 20.0)
    (tmp_path / "rise" / "tt" / "run.log").unlink()
    assert bench_times.main([str(tmp_path)]) == 1


def test_empty_folder_fails(tmp_path):
    assert bench_times.main([str(tmp_path)]) == 1

"""Known-answer tests of benches/bench_times.py on made-up run folders."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bench_times  # noqa: E402

WHOLE = "XDUT vin 0 vout vref clk rst_n sawreg_top\n"
BLOCK = "XCMP clk vref vout rst_n up ckr pen vin 0 sawreg_cmp\n"


def run_folder(root, bench, run, stop, seconds, instance=WHOLE, extra=""):
    folder = root / bench / run
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text(f"* deck\n.subckt sawreg_top VIN VSS VOUT VREF CLK RST_N\n.ends\n{instance}"
                    f".control\ntran 50p {stop}\n{extra}.endc\n.end\n")
    log.write_text("done\n")
    os.utime(deck, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_times_known_answer(tmp_path):
    run_folder(tmp_path, "regulation", "tt_vref_0.8/full", "760n", 150.0)
    run_folder(tmp_path, "regulation", "tt_vref_0.8_sample_1/mean", "450n", 90.0)
    run_folder(tmp_path, "step", "tt", "700n", 35.0)
    run_folder(tmp_path, "unit", "tt", "172n", 12.0, instance=BLOCK)
    rows = bench_times.collect(tmp_path)
    assert rows["regulation"] == pytest.approx((2, 240.0, 2, 1.21e-6, 240.0))
    assert rows["step"] == pytest.approx((1, 35.0, 1, 0.7e-6, 35.0))
    assert rows["unit"] == pytest.approx((1, 12.0, 0, 0.0, 0.0))


def test_command_bench_sub_runs_are_counted(tmp_path, capsys):
    run_folder(tmp_path, "model", "ss_hot_vref_0.95/step", "520n", 100.0)
    run_folder(tmp_path, "model", "ss_hot_vref_0.95/unit", "172n", 5.0, instance=BLOCK)
    run_folder(tmp_path, "startup", "tt_vref_0.8", "1.2u", 230.0)
    assert bench_times.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| model | 2 | 105 | 1 | 0.52 | 192 |" in out
    assert "| startup | 1 | 230 | 1 | 1.20 | 192 |" in out
    assert "whole-circuit transient: 1.72 us in 2 runs" in out
    assert "longest whole-circuit run: 1.20 us (startup/tt_vref_0.8)" in out


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_longest_run_in_both_orders(tmp_path, order):
    stops = {"a": "450n", "b": "1.1u"}
    for name in order:
        run_folder(tmp_path, "rise", name, stops[name], 10.0)
    assert bench_times.longest(bench_times.runs(tmp_path)) == ("rise/b", pytest.approx(1.1e-6))


def test_longest_run_ignores_block_benches(tmp_path):
    run_folder(tmp_path, "rise", "tt", "450n", 10.0)
    run_folder(tmp_path, "unit", "tt", "5u", 10.0, instance=BLOCK)
    assert bench_times.longest(bench_times.runs(tmp_path)) == ("rise/tt", pytest.approx(450e-9))


def test_simulated_time_units():
    assert bench_times.simulated("tran 50p 2.2u") == pytest.approx(2.2e-6)
    assert bench_times.simulated(".tran 50p 450n") == pytest.approx(450e-9)
    assert bench_times.simulated("TRAN 0.05n 0.76u 0 10p") == pytest.approx(760e-9)
    assert bench_times.simulated("tran 50p 7.6e-7") == pytest.approx(760e-9)
    assert bench_times.simulated("meas tran low min v(vout)\n.noise v(out) vin dec 10 1 1g") is None


def test_whole_circuit_instance_on_a_continuation_line():
    assert bench_times.whole_circuit("XDUT vin 0 vout vref clk rst_n\n+ sawreg_top\n")
    assert not bench_times.whole_circuit(".subckt sawreg_top VIN VSS VOUT VREF CLK RST_N\n.ends sawreg_top\n")
    assert not bench_times.whole_circuit("* XDUT vin 0 vout vref clk rst_n sawreg_top\n")


def test_a_search_deck_has_no_single_stop_time(tmp_path, capsys):
    assert bench_times.simulated("tran 50p 12.9n\nif found\n  tran 50p 41n\nend") is None
    run_folder(tmp_path, "cmp", "tt", "12.9n", 8.0, instance=BLOCK, extra="tran 50p 41n\n")
    run_folder(tmp_path, "rise", "tt", "450n", 80.0)
    assert bench_times.main([str(tmp_path)]) == 0
    assert "| cmp | 1 | 8 | 0 | | |" in capsys.readouterr().out


@pytest.mark.parametrize("order", [("regulation", "startup"), ("startup", "regulation")])
def test_total_over_the_budget_fails(tmp_path, capsys, order):
    counts = {"regulation": 36, "startup": 6}
    stops = {"regulation": "760n", "startup": "1.2u"}
    for bench in order:
        for index in range(counts[bench]):
            run_folder(tmp_path, bench, f"run_{index}", stops[bench], 1.0)
    # 36 x 0.76 + 6 x 1.2 = 34.56 us passes, and five more 1.2 us runs make 40.56 us
    assert bench_times.main([str(tmp_path)]) == 0
    for index in range(6, 11):
        run_folder(tmp_path, "startup", f"run_{index}", "1.2u", 1.0)
    capsys.readouterr()
    assert bench_times.main([str(tmp_path)]) == 1
    assert "40.56 us exceed the budget" in capsys.readouterr().err


def test_total_at_the_budget_passes(tmp_path):
    for index in range(50):
        run_folder(tmp_path, "regulation", f"run_{index}", "800n", 1.0)
    assert bench_times.main([str(tmp_path)]) == 0


def test_single_run_over_the_limit_fails(tmp_path, capsys):
    run_folder(tmp_path, "rise", "tt", "450n", 10.0)
    run_folder(tmp_path, "startup", "tt_vref_0.8", "2.2u", 10.0)
    assert bench_times.main([str(tmp_path)]) == 1
    assert "startup/tt_vref_0.8 (2.20 us)" in capsys.readouterr().err


def test_block_bench_longer_than_the_limit_passes(tmp_path):
    run_folder(tmp_path, "rise", "tt", "450n", 10.0)
    run_folder(tmp_path, "unit", "tt", "5u", 10.0, instance=BLOCK)
    assert bench_times.main([str(tmp_path)]) == 0


@pytest.mark.parametrize("line", ["tran 50p {stop}", "tran 50p", "tran 50p 1.2x"])
def test_unreadable_stop_time_fails(tmp_path, capsys, line):
    run_folder(tmp_path, "rise", "tt", "450n", 10.0)
    deck = tmp_path / "rise" / "tt" / "run.sp"
    deck.write_text(deck.read_text().replace("tran 50p 450n", line))
    os.utime(deck, (1000.0, 1000.0))
    assert bench_times.main([str(tmp_path)]) == 1
    assert "rise/tt" in capsys.readouterr().err


def test_whole_circuit_search_fails(tmp_path, capsys):
    run_folder(tmp_path, "step", "tt", "700n", 10.0, extra="tran 50p 300n\n")
    assert bench_times.main([str(tmp_path)]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_whole_circuit_without_a_transient_fails(tmp_path):
    run_folder(tmp_path, "rise", "tt", "450n", 10.0)
    deck = tmp_path / "rise" / "tt" / "run.sp"
    deck.write_text(deck.read_text().replace("tran 50p 450n\n", ""))
    assert bench_times.main([str(tmp_path)]) == 1


def test_missing_log_fails(tmp_path):
    run_folder(tmp_path, "rise", "tt", "450n", 20.0)
    (tmp_path / "rise" / "tt" / "run.log").unlink()
    assert bench_times.main([str(tmp_path)]) == 1


def test_log_older_than_its_deck_fails(tmp_path):
    run_folder(tmp_path, "rise", "tt", "450n", -5.0)
    assert bench_times.main([str(tmp_path)]) == 1


def test_no_whole_circuit_run_fails(tmp_path):
    run_folder(tmp_path, "unit", "tt", "172n", 12.0, instance=BLOCK)
    assert bench_times.main([str(tmp_path)]) == 1


def test_empty_folder_fails(tmp_path):
    assert bench_times.main([str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path):
    assert bench_times.main([str(tmp_path / "absent")]) == 1

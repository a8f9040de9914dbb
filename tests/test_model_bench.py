"""The model bench's own pieces: deck composition, the loop state at the step and bad inputs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model  # noqa: E402


def test_compose_drops_cells_and_outside_parameters(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sawreg_array EN0 VIN VOUT VSS\nX6 VIN xunit0_gate xunit0_drain VIN pmos\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vref=0.9\n.param other=1\n.include ../spice/sawreg_array.sp\n"
                    "let g = v(xarray.xunit0.gate)\nlet h = v(xarray.xunit1.gate)\n"
                    ".model m d_cosim simulation=\"$ROOT/lib.so\"\ntran 50p 700n\n")
    text = model.compose(deck, header, netlist, {"vref": 0.95}, edits=[("tran 50p 700n", "tran 50p 520n")])
    lines = text.splitlines()
    assert lines[0] == "* tt"
    assert ".param vref=0.95" in lines and ".param vref=0.9" not in lines
    assert ".param other=1" in lines
    assert not any("sawreg_array.sp" in line for line in lines)
    assert f".include {netlist}" in lines
    assert "let g = v(xarray.xunit0_gate)" in lines
    # a net that the netlist does not hold keeps its schematic name
    assert "let h = v(xarray.xunit1.gate)" in lines
    assert f"simulation=\"{model.ROOT}/lib.so\"" in text
    assert "tran 50p 520n" in lines and "title" not in lines


def test_compose_fails_when_an_edit_finds_nothing(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\ntran 50p 600n\n")
    with pytest.raises(measure.MeasureError):
        model.compose(deck, header, netlist, {}, edits=[model.STEP_STOP])


def test_bridge_delays_read_and_refuse_a_garbled_file(tmp_path):
    insertion, output = model.bridge_delays()
    assert 0.05e-9 < insertion < 1e-9 and 0.05e-9 < output < 1e-9
    garbled = tmp_path / "shift.sp"
    garbled.write_text(".model sawreg_shift_clock adc_bridge in_low=0.6\n")
    with pytest.raises(measure.MeasureError):
        model.bridge_delays(garbled)


def state_record(register_late):
    """A step record with three units and the pair on at the edge at 10 ns, the register at four units with phase 2
    and the stored decision UP from 10.4 ns (register_late) or 9.6 ns."""
    times = [index * 0.1e-9 for index in range(301)]
    change = 10.4e-9 if register_late else 9.6e-9
    high = lambda condition: 1.2 if condition else 0.0
    vout = [0.9 - 1e-3 * t / 1e-9 for t in times]
    columns = [vout, [0.9] * 301, [0.2] * 301, [1.2] * 301, [0.0] * 301, [0.0] * 301,
               [1.2] * 301,
               [0.0] * 301,
               [high(t > change) for t in times],
               [high(t > change) for t in times]]
    enables = []
    for index in range(32):
        if index < 3:
            enables.append([1.2] * 301)
        elif index == 3:
            enables.append([high(t > change + 0.2e-9) for t in times])
        else:
            enables.append([0.0] * 301)
    return times, columns + enables


@pytest.mark.parametrize("register_late", [True, False])
def test_step_state_reads_the_units_now_and_the_register_half_a_period_on(register_late):
    times, columns = state_record(register_late)
    vout, conducting, pair_on, register, phase, direction = model.step_state(times, columns, 10e-9)
    assert vout == pytest.approx(0.89)
    assert conducting == (3 if register_late else 4)
    assert pair_on is True
    assert (register, phase, direction) == (4, 2, True)


def test_step_state_fails_outside_the_record():
    times, columns = state_record(True)
    with pytest.raises(measure.MeasureError):
        model.step_state(times, columns, 29.5e-9)


def test_signoff_run_reads_a_command_benchs_variables(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice",
                   "SIGNOFF_VDD": "1.08", "SIGNOFF_VREF": "0.95"}
    assert model.signoff_run(environment) == (tmp_path, "h.spice", "c.spice", 1.08, 0.95)
    with pytest.raises(KeyError):
        model.signoff_run({key: value for key, value in environment.items() if key != "SIGNOFF_VREF"})
    with pytest.raises(ValueError):
        model.signoff_run(dict(environment, SIGNOFF_VDD="one volt"))

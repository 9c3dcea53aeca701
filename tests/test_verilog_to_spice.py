"""Tests of the gate-level Verilog to SPICE converter."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "verilog_to_spice.py"
CASES = ROOT / "tests" / "cases"
CASE = CASES / "control_gates.v"
CELLS = CASES / "control_cells.spice"


def run(netlist, output, *options):
    command = [sys.executable, str(SCRIPT), str(netlist), "-o", str(output),
               "--top", "control_case", "--power", "VDDL", *options]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def cell_lines(path):
    lines = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            fields = line.split()
            lines[fields[0]] = fields[1:]
    return lines


def test_pins_follow_the_kit_order(tmp_path):
    output = tmp_path / "case.spice"
    assert run(CASE, output, "--cells", str(CELLS)).returncode == 0
    text = output.read_text()

    assert ".subckt control_case CLK RST_N DATA Q BUS1 BUS0 VDDL VSS" in text
    assert text.rstrip().endswith(".ends control_case")
    assert ".subckt sg13g2" not in text

    cells = cell_lines(output)
    assert cells["X_1_"] == ["n_0", "DATA", "VDDL", "VSS", "sg13g2_inv_1"]
    assert cells["X_2_"] == ["Q", "CLK", "n_0", "RST_N", "VDDL", "VSS", "sg13g2_dfrbpq_1"]
    assert cells["X_3_"] == ["BUS1", "CLK", "Q", "VDDL", "VSS", "sg13g2_nand2_1"]


def test_constant_becomes_a_tie_cell(tmp_path):
    output = tmp_path / "case.spice"
    assert run(CASE, output, "--cells", str(CELLS)).returncode == 0
    cells = cell_lines(output)
    ties = [fields for fields in cells.values() if fields[-1] == "sg13g2_tiehi"]
    assert ties == [["tie_hi", "VDDL", "VSS", "sg13g2_tiehi"]]
    assert cells["X_4_"] == ["BUS0", "Q", "tie_hi", "VDDL", "VSS", "sg13g2_and2_1"]


def test_swapped_kit_order_is_followed(tmp_path):
    output = tmp_path / "case.spice"
    swapped = CASES / "control_cells_swapped.spice"
    assert run(CASE, output, "--cells", str(swapped)).returncode == 0
    assert cell_lines(output)["X_3_"] == ["BUS1", "Q", "CLK", "VDDL", "VSS", "sg13g2_nand2_1"]


def test_kit_file_gives_the_port_order(tmp_path):
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT must name the kit"
    output = tmp_path / "case.spice"
    assert run(CASE, output).returncode == 0
    cells = cell_lines(output)
    assert cells["X_2_"] == ["Q", "CLK", "n_0", "RST_N", "VDDL", "VSS", "sg13g2_dfrbpq_1"]
    assert cells["X_4_"] == ["BUS0", "Q", "tie_hi", "VDDL", "VSS", "sg13g2_and2_1"]


def test_port_rename(tmp_path):
    output = tmp_path / "case.spice"
    assert run(CASE, output, "--cells", str(CELLS), "--rename", "rst_n=RSTB").returncode == 0
    assert ".subckt control_case CLK RSTB DATA Q BUS1 BUS0 VDDL VSS" in output.read_text()


@pytest.mark.parametrize("change, message", [
    (("sg13g2_inv_1 _1_", "sg13g2_nokit_1 _1_"), "not in the kit"),
    ((".A(data)", ".Z(data)"), "not a signal port"),
    (("    .D(_0_),\n", ""), "not connected"),
    (("endmodule", ""), "ends early"),
    (("  sg13g2_nand2_1 _3_ (", "  sg13g2_nand2_1 _3_ "), "expected"),
    (("module control_case", "module other_case"), "no module control_case"),
    (("assign q = \\state[0] ;", "assign q = clk;"), "joined by assign"),
    ((".B(1'b1)", ".B(2'b10)"), "unsupported constant"),
    (("  wire _0_;", "  wire _0_ @;"), "cannot read"),
    (("sg13g2_nand2_1 _3_", "sg13g2_nand2_1 _1_"), "appears twice"),
])
def test_bad_netlist_fails(tmp_path, change, message):
    netlist = tmp_path / "bad.v"
    text = CASE.read_text()
    assert change[0] in text
    netlist.write_text(text.replace(change[0], change[1], 1))
    output = tmp_path / "bad.spice"
    result = run(netlist, output, "--cells", str(CELLS))
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_inputs_fail(tmp_path):
    output = tmp_path / "case.spice"
    assert run(tmp_path / "absent.v", output, "--cells", str(CELLS)).returncode != 0
    assert run(CASE, output, "--cells", str(tmp_path / "absent.spice")).returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    assert run(CASE, output, "--cells", str(empty)).returncode != 0
    assert not output.exists()

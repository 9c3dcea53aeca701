"""Controller testbench in Icarus, on the RTL and on the gate-level netlist."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "control_tb.sv"
GATES = ROOT / "build" / "control" / "cim_control.v"
GATES_SPICE = ROOT / "build" / "control" / "cim_control.spice"
MODELS = ROOT / "build" / "control" / "sg13g2_stdcell.v"
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)
PORTS = ("CLK RST_N START CMP RSTI INTEG DISCH CMPEN AZ READY VALID "
         "CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDDL VSS")


def kit_verilog():
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT must name the kit"
    return Path(kit) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def build_gates():
    targets = [str(GATES.relative_to(ROOT)), str(GATES_SPICE.relative_to(ROOT)),
               str(MODELS.relative_to(ROOT))]
    print("building", " ".join(targets))
    subprocess.run(["make", "-f", "synth/Makefile.inc", *targets], cwd=ROOT, check=True)


def run_bench(tmp_path, sources):
    program = tmp_path / "control_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(program), str(BENCH), *map(str, sources)]
    print("compiling", " ".join(command))
    subprocess.run(command, check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def check_closing(result):
    closing = CLOSING.findall(result.stdout)
    assert closing, "no closing line"
    assert closing[-1] == ("4", "0")
    assert result.returncode == 0


def test_rtl(tmp_path):
    check_closing(run_bench(tmp_path, [ROOT / "rtl" / "cim_control.sv"]))


def test_gate_level(tmp_path):
    build_gates()
    verilog = kit_verilog()
    check_closing(run_bench(tmp_path, [GATES, MODELS, verilog / "sg13g2_udp.v"]))


def test_gate_level_budget():
    build_gates()
    text = GATES.read_text()
    flops = re.findall(r"^\s*(sg13g2_\w*df\w*)\s", text, re.M)
    print("flip-flops:", len(flops))
    assert 0 < len(flops) <= 11
    assert not re.search(r"1'b[01x]", text)


def test_gate_level_spice():
    build_gates()
    text = GATES_SPICE.read_text()
    assert f".subckt cim_control {PORTS}\n" in text
    cells = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert cells
    assert all(fields[-1].startswith("sg13g2_") for fields in cells)
    assert all(fields[-3:-1] == ["VDDL", "VSS"] for fields in cells)


def test_bench_catches_a_wrong_code(tmp_path):
    broken = tmp_path / "cim_control_broken.sv"
    source = (ROOT / "rtl" / "cim_control.sv").read_text()
    assert "count == 6'd62" in source
    broken.write_text("// deliberate test bug: the discharge count saturates one code early,\n"
                      "// so a conversion that never crosses reads 62, not 63\n"
                      + source.replace("count == 6'd62", "count == 6'd61"))
    result = run_bench(tmp_path, [broken])
    assert result.returncode != 0
    assert CLOSING.findall(result.stdout)[-1] != ("4", "0")

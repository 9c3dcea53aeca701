"""Controller testbench and reset test, run through the logic bench."""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from printed import figures

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches" / "logic.py"
GATE_TARGETS = ["build/control/cim_control.v", "build/control/sg13g2_stdcell.v"]
PER_NETLIST = re.compile(r"^(\S+) on the (RTL|gate-level netlist): (\d+) ", re.M)


def load_runner():
    spec = importlib.util.spec_from_file_location("logic_runner", RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def copy_project(tmp_path):
    """Copy what the logic bench reads into a fresh folder."""
    copy = tmp_path / "project"
    for folder in ("rtl", "synth", "benches/logic", "tests/faults"):
        shutil.copytree(ROOT / folder, copy / folder)
    shutil.copy(RUNNER, copy / "benches" / "logic.py")
    return copy


def build_gates(project):
    print("building", " ".join(GATE_TARGETS), "in", project)
    subprocess.run(["make", "-f", "synth/Makefile.inc", *GATE_TARGETS], cwd=project, check=True)


def run_bench(project, tmp_path):
    result = subprocess.run([sys.executable, "benches/logic.py", "--folder", str(tmp_path / "run")],
                            cwd=project, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def per_netlist(output):
    counts = {}
    for bench, netlist, count in PER_NETLIST.findall(output):
        counts[(bench, netlist)] = int(count)
    return counts


def test_clean_controller_passes(tmp_path):
    build_gates(ROOT)
    result = run_bench(ROOT, tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values == {"failures": 0, "unknown_outputs": 0}
    assert len(per_netlist(result.stdout)) == 4


def test_planted_fault_is_caught_on_both_netlists(tmp_path):
    project = copy_project(tmp_path)
    patch = project / "tests" / "faults" / "control_first_stage.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, check=True)
    build_gates(project)
    result = run_bench(project, tmp_path)
    assert result.returncode == 0
    counts = per_netlist(result.stdout)
    rtl = counts[("cim_control_tb.sv", "RTL")]
    gates = counts[("cim_control_tb.sv", "gate-level netlist")]
    assert rtl > 0 and gates > 0
    assert figures(result.stdout)["failures"] == rtl + gates


def test_reset_test_catches_a_counter_without_reset(tmp_path):
    project = copy_project(tmp_path)
    source = project / "rtl" / "cim_control.sv"
    text = source.read_text()
    assert "      count <= '0;\n    end else begin" in text
    source.write_text("// deliberate test bug: the counter has no reset, so it starts unknown\n"
                      + text.replace("      count <= '0;\n    end else begin", "    end else begin", 1))
    build_gates(project)
    result = run_bench(project, tmp_path)
    assert result.returncode == 0
    counts = per_netlist(result.stdout)
    rtl = counts[("cim_control_reset.sv", "RTL")]
    gates = counts[("cim_control_reset.sv", "gate-level netlist")]
    # An if on the unknown count takes its else branch in the RTL, which
    # hides the fault there. The kit cells carry the unknown to every output.
    assert rtl == 0
    assert gates == 13
    assert figures(result.stdout)["unknown_outputs"] == 13


def test_missing_gate_netlist_fails(tmp_path):
    project = copy_project(tmp_path)
    result = run_bench(project, tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_stale_gate_netlist_fails(tmp_path):
    project = copy_project(tmp_path)
    build_gates(project)
    source = project / "rtl" / "cim_control.sv"
    stamp = (project / GATE_TARGETS[0]).stat().st_mtime
    os.utime(source, (stamp + 10, stamp + 10))
    result = run_bench(project, tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_compile_error_fails(tmp_path):
    project = copy_project(tmp_path)
    build_gates(project)
    bench = project / "benches" / "logic" / "cim_control_tb.sv"
    bench.write_text(bench.read_text().replace("endmodule", "endmodul", 1))
    result = run_bench(project, tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("output", ["", "failures = 3\nfailures = 0\n", "failures = three\n",
                                    "unknown_outputs = 0\n"])
def test_garbled_output_is_refused(output):
    runner = load_runner()
    with pytest.raises(runner.BenchError):
        runner.figure(output, "failures")


def test_one_count_is_read():
    runner = load_runner()
    assert runner.figure("k = 3 ...\nfailures = 17\n", "failures") == 17

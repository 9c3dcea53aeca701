"""Tests of the layout rule script."""
import contextlib
import importlib.util
import io
import math
import os
import re
import subprocess
import sys

import pytest

from printed import figures  # noqa: E402

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "layout", "rules.py")
WRITER = os.path.join(HERE, "..", "scripts", "write_rule_cases.py")

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

# Known counts: LU.b violations, wide-metal spacing violations
COUNTS = {
    "lu_b_far": (1, 0),
    "lu_b_near": (0, 0),
    "lu_b_nwell": (0, 0),
    "lu_b_two_left_nearer": (2, 0),
    "lu_b_two_right_nearer": (2, 0),
    "lu_b_no_tie": (1, 0),
    "lu_b_tie_in_nwell": (1, 0),
    "lu_b_nsd_block": (0, 0),
    "lu_b_partial": (1, 0),
    "lu_b_between": (1, 0),
    "lu_b_hierarchy": (1, 0),
    "lu_b_at_limit": (0, 0),
    "lu_b_past_limit": (1, 0),
    "m1_break": (0, 1),
    "m1_keep": (0, 0),
    "m1_run_at_limit": (0, 0),
    "m1_narrow": (0, 0),
    "m1_corner": (0, 0),
    "m1_wide_stub": (0, 0),
    "m1_wide_end": (0, 1),
    "m1_wide_end_at_limit": (0, 0),
    "m1_width_at_limit": (0, 0),
    "m1_both_rules": (0, 1),
    "m3_break": (0, 1),
    "m3_keep": (0, 0),
    "m5_notch": (0, 1),
    "m2_wide10_break": (0, 1),
    "m2_wide10_keep": (0, 0),
    "m2_wide10_short_run": (0, 0),
    "m2_two_left_nearer": (0, 2),
    "m2_two_right_nearer": (0, 2),
    "tm2_break": (0, 1),
    "tm2_keep": (0, 0),
    "tm2_short_run": (0, 0),
    "tm2_width_at_limit": (0, 0),
}


def run(*args, env=None):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, env=env)


@pytest.fixture(scope="session")
def gds_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    result = subprocess.run([sys.executable, WRITER, str(folder)], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return folder


@pytest.fixture(scope="session")
def measure(gds_folder):
    """Run the rules in this process on one written case, once a case."""
    outputs = {}

    def measured(name):
        if name not in outputs:
            text = io.StringIO()
            with contextlib.redirect_stdout(text):
                code = rules.main([str(gds_folder / f"{name}.gds"), "--cell", name])
            assert code == 0, text.getvalue()
            outputs[name] = text.getvalue()
        return figures(outputs[name]), outputs[name]

    return measured


# case writer

def test_writer_writes_every_case(gds_folder):
    names = {os.path.splitext(name)[0] for name in os.listdir(os.path.join(CASES, "rules"))}
    assert names == set(COUNTS)
    assert {path.stem for path in gds_folder.glob("*.gds")} == names


def test_writer_refuses_a_garbled_case(tmp_path):
    result = subprocess.run([sys.executable, WRITER, str(tmp_path), "--cases",
                             os.path.join(CASES, "rules_garbled")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "line 3" in result.stderr
    assert not list(tmp_path.glob("*.gds"))


# known counts

@pytest.mark.parametrize("name", sorted(COUNTS))
def test_case_count(measure, name):
    values, _ = measure(name)
    assert (values["lu_b_violations"], values["wide_space_violations"]) == COUNTS[name]


# LU.b distances

@pytest.mark.parametrize("name, worst", [
    ("lu_b_far", 26.0),
    ("lu_b_near", 16.0),
    ("lu_b_hierarchy", 26.0),
    ("lu_b_partial", 30.0),
    ("lu_b_between", 25.0),
    ("lu_b_tie_in_nwell", 26.0),
    ("lu_b_at_limit", 20.0),
    ("lu_b_past_limit", 20.01),
])
def test_lu_b_worst_distance(measure, name, worst):
    values, _ = measure(name)
    assert values["lu_b_worst_um"] == pytest.approx(worst, abs=0.01)


def test_lu_b_ignores_n_plus_in_nwell(measure):
    values, _ = measure("lu_b_nwell")
    assert values["lu_b_worst_um"] == pytest.approx(16.0, abs=0.01)


def test_lu_b_without_any_tie_is_infinite(measure):
    values, _ = measure("lu_b_no_tie")
    assert math.isinf(values["lu_b_worst_um"])


def test_lu_b_worst_in_either_order(measure):
    for name in ("lu_b_two_right_nearer", "lu_b_two_left_nearer"):
        values, _ = measure(name)
        assert values["lu_b_worst_um"] == pytest.approx(30.0, abs=0.01), name


def test_lu_b_reports_only_the_far_part(measure):
    _, output = measure("lu_b_partial")
    line = next(line for line in output.splitlines() if line.startswith("LU.b violation"))
    left, _, right, _ = map(float, re.findall(r"\(([-\d.]+), ([-\d.]+)\) to \(([-\d.]+), ([-\d.]+)\)",
                                              line)[0])
    assert left == pytest.approx(21.0, abs=0.01)
    assert right == pytest.approx(31.0, abs=0.01)


# wide-metal spacing

@pytest.mark.parametrize("name, shortfall", [
    ("m1_break", 0.02),
    ("m1_both_rules", 0.4),
    ("m3_break", 0.02),
    ("m5_notch", 0.04),
    ("m2_wide10_break", 0.1),
    ("tm2_break", 0.5),
])
def test_wide_space_shortfall(measure, name, shortfall):
    values, _ = measure(name)
    assert values["wide_space_worst_shortfall_um"] == pytest.approx(shortfall, abs=1e-6)


def test_wide_space_worst_in_either_order(measure):
    for name in ("m2_two_left_nearer", "m2_two_right_nearer"):
        values, _ = measure(name)
        assert values["wide_space_worst_shortfall_um"] == pytest.approx(0.09, abs=1e-6), name


def test_wide_space_violation_is_placed(measure):
    _, output = measure("m1_break")
    line = next(line for line in output.splitlines() if line.startswith("wide spacing violation"))
    assert "Metal1 space 0.200 um under 0.22 um" in line
    assert line.endswith("at (0.500, 2.500)")


def test_wide_space_run_is_only_beside_the_wide_part(measure):
    _, output = measure("m1_wide_end")
    line = next(line for line in output.splitlines() if line.startswith("wide spacing violation"))
    assert "run 1.500 um" in line
    assert line.endswith("at (0.500, 0.750)")


def test_passing_cases_report_zero(measure):
    values, _ = measure("m1_keep")
    assert values["wide_space_worst_shortfall_um"] == 0.0


# inputs that must fail

def assert_failed(result):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "error" in result.stderr


def test_command_line_run(gds_folder):
    result = run(str(gds_folder / "m1_break.gds"), "--cell", "m1_break")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["wide_space_violations"] == 1


def test_missing_gds_fails(tmp_path):
    assert_failed(run(str(tmp_path / "nothing.gds"), "--cell", "m1_break"))


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a stream file\n" * 20)
    assert_failed(run(str(garbled), "--cell", "m1_break"))


def test_truncated_gds_fails(gds_folder, tmp_path):
    data = (gds_folder / "m1_break.gds").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(data[:len(data) // 2])
    assert_failed(run(str(truncated), "--cell", "m1_break"))


def test_missing_cell_fails(gds_folder):
    assert_failed(run(str(gds_folder / "m1_break.gds"), "--cell", "nocell"))


def test_cell_with_nothing_to_check_fails(tmp_path):
    written = subprocess.run([sys.executable, WRITER, str(tmp_path), "--cases",
                              os.path.join(CASES, "rules_nothing")], capture_output=True, text=True)
    assert written.returncode == 0, written.stderr
    assert_failed(run(str(tmp_path / "top_metal1_only.gds"), "--cell", "top_metal1_only"))


def test_only_top_cell_is_taken_by_default(gds_folder):
    result = run(str(gds_folder / "lu_b_hierarchy.gds"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["lu_b_violations"] == 1


def test_missing_layer_map_fails(gds_folder, tmp_path):
    assert_failed(run(str(gds_folder / "m1_break.gds"), "--cell", "m1_break",
                      "--layers", str(tmp_path / "nokit.lyp")))


def test_garbled_layer_map_fails(gds_folder):
    assert_failed(run(str(gds_folder / "m1_break.gds"), "--cell", "m1_break",
                      "--layers", os.path.join(CASES, "rule_layers_garbled.lyp")))


def test_layer_map_without_a_needed_layer_fails(gds_folder):
    result = run(str(gds_folder / "m1_break.gds"), "--cell", "m1_break",
                 "--layers", os.path.join(CASES, "rule_layers_partial.lyp"))
    assert_failed(result)
    assert "DigiSub.drawing" in result.stderr


def test_no_kit_fails(gds_folder):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    assert_failed(run(str(gds_folder / "m1_break.gds"), "--cell", "m1_break", env=env))

"""Tests of the Rout extraction."""
import os
import shutil
import subprocess
import sys

import pytest

from printed import figures  # noqa: E402

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "benches", "rout.py")


def run(*args, env=None):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, env=env)


def case(name):
    return os.path.join(CASES, name)


# known answers

def test_flat_two_gohm():
    result = run(case("rout_flat.csv"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["rout_min_gohm"] == pytest.approx(2.0, rel=0.01)


def test_dip_is_reported_with_its_voltage():
    result = run(case("rout_dip.csv"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["rout_min_gohm"] == pytest.approx(1.3, rel=0.01)
    assert values["rout_min_at_v"] == pytest.approx(0.55, abs=1e-9)


def test_reversed_sweep_gives_the_same_answer():
    forward = figures(run(case("rout_dip.csv")).stdout)
    backward = run(case("rout_dip_reversed.csv"))
    assert backward.returncode == 0, backward.stderr
    assert figures(backward.stdout) == forward


def test_file_found_through_signoff_dir(tmp_path):
    shutil.copy(case("rout_dip.csv"), tmp_path / "rout.csv")
    result = run(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["rout_min_gohm"] == pytest.approx(1.3, rel=0.01)


# inputs that must fail

def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "rout.csv"))
    assert result.returncode != 0
    assert "rout_min_gohm" not in result.stdout


def test_empty_file_fails():
    result = run(case("rout_empty.csv"))
    assert result.returncode != 0
    assert "rout_min_gohm" not in result.stdout


def test_garbled_line_fails():
    result = run(case("rout_garbled.csv"))
    assert result.returncode != 0
    assert "line 8" in result.stderr
    assert "rout_min_gohm" not in result.stdout


def test_negative_resistance_fails():
    result = run(case("rout_negative.csv"))
    assert result.returncode != 0
    assert "rout_min_gohm" not in result.stdout


def test_no_file_and_no_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run(env=environment)
    assert result.returncode != 0


# one row's share of the bitline

def test_unit_share_takes_out_the_rows_left_off():
    result = run("--rows", "16", case("rout_bitline.csv"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["rout_min_gohm"] == pytest.approx(1.0, rel=1e-4)
    assert values["rout_min_at_v"] == pytest.approx(0.35)
    assert values["rout_bitline_min_gohm"] == pytest.approx(1 / 1.75, rel=1e-4)


def test_unit_share_with_the_wrong_row_count_differs():
    result = run("--rows", "8", case("rout_bitline.csv"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["rout_min_gohm"] != pytest.approx(1.0, rel=0.01)


def test_a_row_that_adds_no_conductance_fails():
    assert run("--rows", "16", case("rout_bitline_no_unit.csv")).returncode != 0


def test_a_bitline_table_read_as_a_plain_sweep_fails():
    assert run(case("rout_bitline.csv")).returncode != 0


def test_bad_row_count_fails():
    assert run("--rows", "one", case("rout_bitline.csv")).returncode != 0

"""Tests of the column figures."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "benches", "measure.py")


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def ramp(unit=0.02, start=0.4, points=17):
    return [start + unit * k for k in range(points)]


# endpoint INL

def test_straight_line_has_no_inl():
    assert max(abs(value) for value in measure.endpoint_inl(ramp())) < 1e-12


def test_one_point_half_a_unit_high():
    values = ramp()
    values[5] += 0.01
    inl = measure.endpoint_inl(values)
    assert inl[5] == pytest.approx(0.5, abs=1e-9)
    assert max(abs(value) for value in inl) == pytest.approx(0.5, abs=1e-9)


def test_worst_inl_picks_the_larger_magnitude_in_either_order():
    values = ramp()
    values[4] += 0.006
    values[12] -= 0.008
    first = max(abs(value) for value in measure.endpoint_inl(values))
    values = ramp()
    values[4] -= 0.008
    values[12] += 0.006
    second = max(abs(value) for value in measure.endpoint_inl(values))
    assert first == pytest.approx(0.4, abs=1e-9)
    assert second == pytest.approx(0.4, abs=1e-9)


def test_falling_transfer_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.endpoint_inl(list(reversed(ramp())))


# DNL

def test_dnl_of_one_wide_step():
    currents = [200e-9 * k for k in range(17)]
    for k in range(8, 17):
        currents[k] += 60e-9
    unit = currents[-1] / 16
    expected = abs(260e-9 / unit - 1)
    assert measure.worst_dnl(currents) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.2761, abs=1e-3)


def test_worst_dnl_in_either_order_of_steps():
    wide_first = [0, 250, 400, 600, 800]
    wide_last = [0, 200, 400, 550, 800]
    assert measure.worst_dnl(wide_first) == pytest.approx(0.25)
    assert measure.worst_dnl(wide_last) == pytest.approx(0.25)


# codes

def test_code_error_takes_the_largest_in_either_order():
    assert measure.code_error_max([(11, 23), (5, 8)]) == 2
    assert measure.code_error_max([(5, 8), (11, 23)]) == 2


def test_decode_weights_the_bits():
    assert measure.decode_code([1.2, 0, 0, 0, 0, 0], 1.2) == 32
    assert measure.decode_code([0, 0, 0, 0, 0, 1.2], 1.2) == 1


def test_codes_table():
    result = run("codes", os.path.join(CASES, "codes_mixed.csv"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["code_k11"] == 23
    assert values["code_k5"] == 8
    assert values["code_error_max"] == 2


def test_codes_table_with_a_level_between_rails_fails():
    assert run("codes", os.path.join(CASES, "codes_midlevel.csv")).returncode != 0


# crossing error and margins

def test_crossing_error_in_clocks_less_2k():
    assert measure.crossing_error(5, 20e-6, 20e-6 + 10.3e-7) == pytest.approx(0.3)
    assert measure.crossing_error(5, 20e-6, 20e-6 + 9.4e-7) == pytest.approx(-0.6)


def test_margins_against_the_delay_shifted_window():
    late, early = measure.crossing_margins(0.3, 30e-9)
    assert late == pytest.approx(0.9)
    assert early == pytest.approx(2.1)


def test_negative_delay_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.crossing_margins(0.3, -5e-9)


@pytest.mark.parametrize("name", ["codes_crossings.csv", "codes_crossings_reversed.csv"])
def test_least_margins_in_either_order(name):
    result = run("codes", os.path.join(CASES, name))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["code_error_max"] == 1
    assert values["crossing_error_k11"] == pytest.approx(0.3)
    assert values["crossing_error_k5"] == pytest.approx(-0.6)
    assert values["crossing_late_margin"] == pytest.approx(0.9)
    assert values["crossing_early_margin"] == pytest.approx(1.3)
    assert values["crossing_late_error_max"] == pytest.approx(0.3)
    assert values["crossing_early_error_min"] == pytest.approx(-0.6)
    assert "crossing_error_k0" not in values
    assert "crossing_k0: crossed before the DISCHARGE edge" in result.stdout


def test_no_crossing_above_k0_fails():
    assert run("codes", os.path.join(CASES, "codes_crossing_missing.csv")).returncode != 0


def test_rows_of_two_widths_fail():
    assert run("codes", os.path.join(CASES, "codes_widths_mixed.csv")).returncode != 0


# bad tables

def test_missing_table_fails(tmp_path):
    assert run("inl", str(tmp_path / "absent.csv")).returncode != 0


def test_empty_table_fails(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    assert run("dnl", str(empty)).returncode != 0


def test_garbled_table_fails():
    assert run("inl", os.path.join(CASES, "inl_garbled.csv")).returncode != 0


def test_gap_in_k_fails(tmp_path):
    table = tmp_path / "gap.csv"
    table.write_text("0 0.40\n1 0.42\n3 0.46\n")
    assert run("inl", str(table)).returncode != 0

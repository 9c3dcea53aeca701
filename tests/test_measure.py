"""Tests of the column figures."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402

from printed import figures  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "benches", "measure.py")


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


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
    assert values["crossing_margin_balance"] == pytest.approx(0.4)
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


# comparator windows

def window(state, supply, low, high, vdd=1.2):
    return [state, supply, low, high, vdd]


def test_comparator_takes_the_worst_window_in_either_order():
    rows = [window(0, 1e-9, 0, 0), window(1, 1.3e-6, 1.2, 1.2), window(1, 2.2e-6, 0, 0.002),
            window(0, 15e-9, 0.001, 0.002)]
    for order in (rows, list(reversed(rows))):
        enabled, disabled, level = measure.comparator_figures(order)
        assert enabled == pytest.approx(2.2e-6)
        assert disabled == pytest.approx(15e-9)
        assert level == pytest.approx(0.002)


def test_output_level_is_measured_from_the_nearer_rail():
    assert measure.rail_distance(0.0, 0.004, 1.2) == pytest.approx(0.004)
    assert measure.rail_distance(1.19, 1.2, 1.2) == pytest.approx(0.010)
    assert measure.rail_distance(-0.001, 0.0, 1.08) == pytest.approx(0.001)
    assert measure.rail_distance(0.55, 0.6, 1.2) == pytest.approx(0.6)


def test_comparator_table(tmp_path):
    table = tmp_path / "comparator.csv"
    table.write_text("0 2e-08 1e-06 2e-06 1.32\n1 1.3e-06 1.32 1.32 1.32\n1 2.3e-06 0 0 1.32\n"
                     "0 3e-08 0 0.66 1.32\n")
    result = run("comparator", str(table))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["enabled_ua"] == pytest.approx(2.3)
    assert values["disabled_na"] == pytest.approx(30)
    assert values["disabled_out_mv"] == pytest.approx(660)


def test_comparator_without_a_disabled_window_fails(tmp_path):
    table = tmp_path / "comparator.csv"
    table.write_text("1 1.3e-06 1.2 1.2 1.2\n1 2.2e-06 0 0 1.2\n")
    assert run("comparator", str(table)).returncode != 0


def test_comparator_with_an_unknown_state_fails(tmp_path):
    table = tmp_path / "comparator.csv"
    table.write_text("0 1e-09 0 0 1.2\n2 1.3e-06 1.2 1.2 1.2\n")
    assert run("comparator", str(table)).returncode != 0


def test_garbled_comparator_table_fails():
    assert run("comparator", os.path.join(CASES, "comparator_garbled.csv")).returncode != 0


# integrator edges

def edge_row(k, edge, step, slope_before=0.0, slope_after=1e5, time=2e-6, level=0.4):
    """Samples of a line through 'level' at 'time', rising by 'step' across the edge."""
    def before(t):
        return level + slope_before * (t - time)

    def after(t):
        return level + step + slope_after * (t - time)
    times = [time - 40e-9, time - 10e-9, time + 15e-9, time + 45e-9]
    values = [before(times[0]), before(times[1]), after(times[2]), after(times[3])]
    return [k, edge, time] + [x for pair in zip(times, values) for x in pair]


def test_edge_step_takes_out_each_slope():
    assert measure.edge_step(edge_row(16, 2, 0.0003)) == pytest.approx(0.0003, abs=1e-9)
    assert measure.edge_step(edge_row(16, 3, 0.0, slope_before=1e5, slope_after=0)) == pytest.approx(0, abs=1e-9)


def test_edge_step_keeps_its_sign():
    assert measure.edge_step(edge_row(0, 4, -0.0002, slope_after=-1e5)) == pytest.approx(-0.0002, abs=1e-9)


def test_edge_samples_out_of_order_fail():
    row = edge_row(16, 1, 0.0001)
    row[3], row[5] = row[5], row[3]
    with pytest.raises(measure.MeasureError):
        measure.edge_step(row)


def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{value:.12g}" for value in row) + "\n" for row in rows))


def full_edges(steps):
    """Rows for k = 0 and 16 at every edge, 0.01 mV steps but where 'steps' names one."""
    return [edge_row(k, edge, steps.get((k, edge), 0.00001), time=1e-6 * edge)
            for k in (16, 0) for edge in range(1, 6)]


def mirror_rows(high_ratio=7.96):
    return [[0.2e-6, 0.2e-6, 0.2e-6 / 8.016], [1.6e-6, 1.6e-6, 0.2e-6], [3.2e-6, 3.2e-6, 3.2e-6 / high_ratio]]


def test_integrator_table_takes_the_largest_step_in_either_order(tmp_path):
    mirror = tmp_path / "mirror.csv"
    write_rows(mirror, mirror_rows())
    steps = full_edges({(16, 2): 0.0002, (0, 5): -0.0004})
    for order in (steps, list(reversed(steps))):
        table = tmp_path / "steps.csv"
        write_rows(table, order)
        result = run("integrator", str(table), "--mirror", str(mirror))
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["step_integ_on_k16_mv"] == pytest.approx(0.2, abs=1e-4)
        assert values["step_disch_off_k0_mv"] == pytest.approx(-0.4, abs=1e-4)
        assert values["step_max_mv"] == pytest.approx(0.4, abs=1e-4)
        assert values["mirror_ratio_3200na"] == pytest.approx(7.96, abs=1e-5)
        assert values["mirror_error_pct"] == pytest.approx(0.5, abs=1e-4)


def test_integrator_table_missing_an_edge_or_a_current_fails(tmp_path):
    mirror = tmp_path / "mirror.csv"
    table = tmp_path / "steps.csv"
    write_rows(mirror, mirror_rows())
    write_rows(table, full_edges({})[:-1])
    assert run("integrator", str(table), "--mirror", str(mirror)).returncode != 0
    write_rows(table, full_edges({}))
    write_rows(mirror, mirror_rows()[1:])
    assert run("integrator", str(table), "--mirror", str(mirror)).returncode != 0


def test_mirror_error_in_either_order():
    rows = [[0.2e-6, 0.2e-6, 0.2e-6 / 8.016], [3.2e-6, 3.2e-6, 3.2e-6 / 7.96]]
    assert max(measure.mirror_error_pct(rows)) == pytest.approx(0.5)
    assert max(measure.mirror_error_pct(list(reversed(rows)))) == pytest.approx(0.5)


def test_mirror_without_output_current_fails():
    with pytest.raises(measure.MeasureError):
        measure.mirror_error_pct([[0.2e-6, 0.2e-6, 0.0]])


def test_integrator_edge_repeated_or_unknown_fails(tmp_path):
    mirror = tmp_path / "mirror.csv"
    write_rows(mirror, mirror_rows())
    for rows in (full_edges({}) + [edge_row(16, 2, 0.0001)], full_edges({}) + [edge_row(16, 7, 0.0001)]):
        table = tmp_path / "steps.csv"
        write_rows(table, rows)
        assert run("integrator", str(table), "--mirror", str(mirror)).returncode != 0


def test_integrator_without_mirror_table_fails(tmp_path):
    table = tmp_path / "steps.csv"
    write_rows(table, full_edges({}))
    assert run("integrator", str(table)).returncode != 0
    assert run("integrator", str(table), "--mirror", str(tmp_path / "absent.csv")).returncode != 0


# weight cells read back

def test_weights_read_row_0_in_the_lowest_bit():
    levels = [1.2 if row in (0, 2, 15) else 0.0 for row in range(16)]
    assert measure.read_weights(levels, 1.2) == 0x8005


def test_flipped_cells_count_each_differing_bit():
    assert measure.flipped_cells(0xB5ED, 0xB5ED) == 0
    assert measure.flipped_cells(0xB5ED, 0xB5EF) == 1
    assert measure.flipped_cells(0xB5ED, 0x4A12) == 16


def test_weights_held():
    result = run("weights", os.path.join(CASES, "weights_held.csv"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["weights_flipped"] == 0
    assert values["weights_read_3"] == 0xFFFF


@pytest.mark.parametrize("name, worst, counts", [
    ("weights_flipped_first.csv", 2, {0: 1, 1: 0, 2: 0, 3: 2}),
    ("weights_flipped_last.csv", 1, {0: 0, 1: 0, 2: 1}),
])
def test_weights_flipped_in_the_first_and_the_last_read(name, worst, counts):
    result = run("weights", os.path.join(CASES, name))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["weights_flipped"] == worst
    assert {number: values[f"weights_flipped_{number}"] for number in counts} == counts


def test_weights_count_against_the_pattern_written_last():
    values = figures(run("weights", os.path.join(CASES, "weights_complement.csv")).stdout)
    assert values["weights_flipped_0"] == 16
    assert values["weights_flipped_1"] == 0


@pytest.mark.parametrize("name", ["weights_garbled.csv", "weights_midlevel.csv"])
def test_garbled_or_midlevel_weights_fail(name):
    assert run("weights", os.path.join(CASES, name)).returncode != 0


def test_missing_weights_table_fails(tmp_path):
    assert run("weights", str(tmp_path / "absent.csv")).returncode != 0
    result = run("codes", os.path.join(CASES, "codes_mixed.csv"), "--weights", str(tmp_path / "absent.csv"))
    assert result.returncode != 0


def test_weight_reads_out_of_order_fail(tmp_path):
    held = open(os.path.join(CASES, "weights_held.csv")).read().splitlines()[1:]
    table = tmp_path / "reordered.csv"
    table.write_text("\n".join([held[0], held[2], held[1]]) + "\n")
    assert run("weights", str(table)).returncode != 0


def test_weights_of_a_short_row_fail(tmp_path):
    table = tmp_path / "short.csv"
    table.write_text("0 46573 1.2 " + " ".join(["1.2"] * 15) + "\n")
    assert run("weights", str(table)).returncode != 0


def test_switch_ahead_of_the_crossing_only_where_allowed():
    table = os.path.join(CASES, "codes_early_switch.csv")
    assert run("codes", table).returncode != 0
    result = run("codes", table, "--early-switch")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["delay_ns_k16"] == pytest.approx(-21.6)
    assert values["crossing_error_k16"] == pytest.approx(0.145)
    assert values["crossing_late_margin"] == pytest.approx(1.571)
    assert values["crossing_early_margin"] == pytest.approx(1.387)
    assert values["crossing_margin_balance"] == pytest.approx(0.184)


def inl_ramp(path):
    path.write_text("".join(f"{k} {0.4 + 0.02 * k:.4f}\n" for k in range(17)))


def test_inl_reads_the_weights_beside_its_ramp(tmp_path):
    table = tmp_path / "inl.csv"
    inl_ramp(table)
    result = run("inl", str(table), "--weights", os.path.join(CASES, "weights_flipped_first.csv"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["inl_max_unit"] == pytest.approx(0, abs=1e-4)
    assert values["weights_flipped"] == 2


def test_inl_with_missing_weights_fails(tmp_path):
    table = tmp_path / "inl.csv"
    inl_ramp(table)
    assert run("inl", str(table), "--weights", str(tmp_path / "absent.csv")).returncode != 0

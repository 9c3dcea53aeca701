"""Tests of the crossing and mismatch records."""
import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "scripts", "write_records.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import write_records  # noqa: E402


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(os.path.join(CASES, name), folder)
    return folder


def write(kind, folder, tmp_path):
    record = tmp_path / "record.rst"
    result = subprocess.run([sys.executable, SCRIPT, kind, str(folder), str(record)],
                            capture_output=True, text=True)
    text = record.read_text() if record.exists() else None
    return result, text


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def set_figure(folder, corner, bench, name, old, new):
    # Change one figure in the run's logs and in signoff's summary alike
    edit(folder / corner / f"{bench}.log", f"{name}={old}", f"{name}={new}")
    run_folder = folder / corner / bench / "spec" / bench / corner
    for log in ("run.log", "post.log"):
        path = run_folder / log
        if path.exists() and f"{name} = {old}\n" in path.read_text():
            edit(path, f"{name} = {old}\n", f"{name} = {new}\n")
            return
    raise AssertionError(f"{name} = {old} is in no log of {bench} at {corner}")


def miss_lines(text):
    return [line for line in text.splitlines() if line.startswith("- ")]


# known crossing table

def test_known_misses_are_listed(tmp_path):
    result, text = write("crossings", copy_case("records_crossings", tmp_path), tmp_path)
    assert result.returncode == 0, result.stderr
    lines = miss_lines(text)
    assert "- rout ``rout_min_gohm`` is 0.9 at fast, against at least 1 (specification row rout)." in lines
    assert "- dnl ``dnl_worst_unit`` is 0.6 at fast, against at most 0.5 (specification row dnl)." in lines
    assert "- wake ``vddl_at_release_pct`` is 98.5 at slow, against at least 99 (project row wake_vddl)." in lines
    assert ("- vbn_step ``q_min_v`` is 0.5 at fast, against at least VDD / 2 (every weight written to 1)."
            in lines)
    # the case's logs hold no figure of six rows added later, each listed as not printed
    missing = [line for line in lines if "is not printed" in line]
    assert len(missing) == 12
    assert all(any(row in line for row in ("vbn_overshoot", "mirror_ratio", "comparator_disabled", "vrst_kick",
                                           "comparator_window"))
               for line in missing)
    assert len(lines) - len(missing) == 13
    assert "The stretch row rout_stretch reads 1.2 at slow, against at least 5; it gates nothing." in text


def test_met_figures_are_not_marked(tmp_path):
    result, text = write("crossings", copy_case("records_crossings", tmp_path), tmp_path)
    assert result.returncode == 0, result.stderr
    assert sum(line.endswith(" (miss)") for line in text.splitlines()) == 12
    assert "     - 1.2 (miss)" not in text
    assert "     - 0.05 (miss)" not in text
    assert "     - 734 (miss)" not in text


def test_header_names_the_commit_and_command(tmp_path):
    result, text = write("crossings", copy_case("records_crossings", tmp_path), tmp_path)
    assert "``make crossings`` on commit abc1234." in text
    folder = copy_case("records_crossings", tmp_path / "modified")
    manifest = json.loads((folder / "manifest.json").read_text())
    manifest["modified"] = True
    (folder / "manifest.json").write_text(json.dumps(manifest))
    result, text = write("crossings", folder, tmp_path)
    assert "commit abc1234 with uncommitted changes to tracked files" in text


def test_miss_follows_the_value_in_both_orders(tmp_path):
    folder = copy_case("records_crossings", tmp_path)
    set_figure(folder, "slow", "rout", "rout_min_gohm", "1.2", "0.9")
    set_figure(folder, "fast", "rout", "rout_min_gohm", "0.9", "1.2")
    set_figure(folder, "slow", "rout", "i_off_na", "0.05", "0.5")
    set_figure(folder, "fast", "rout", "i_off_na", "0.5", "0.05")
    result, text = write("crossings", folder, tmp_path)
    lines = miss_lines(text)
    assert "- rout ``rout_min_gohm`` is 0.9 at slow, against at least 1 (specification row rout)." in lines
    assert not any("rout_min_gohm`` is" in line and "at fast" in line for line in lines)
    assert any(line.startswith("- rout ``i_off_na`` is 0.5 at slow") for line in lines)
    assert not any(line.startswith("- rout ``i_off_na``") and "at fast" in line for line in lines)


def test_crossing_bound_takes_the_comparator_delay(tmp_path):
    folder = copy_case("records_crossings", tmp_path)

    # 33.3 codes misses 33.5 - 0.3 at 30 ns and meets 33.5 - 0.1 at 10 ns
    set_figure(folder, "fast", "comparator", "delay_ns", "30", "10")
    result, text = write("crossings", folder, tmp_path)
    assert not any("discharge_codes_k16" in line for line in miss_lines(text))

    # 30.5 codes misses 30.5 + 0.1 early at 10 ns
    set_figure(folder, "fast", "integrator", "discharge_codes_k16", "33.3", "30.3")
    result, text = write("crossings", folder, tmp_path)
    assert any(line.startswith("- integrator ``discharge_codes_k16`` is 30.3 at fast") for line in miss_lines(text))


def test_bound_without_its_comparator_is_unjudged(tmp_path):
    folder = copy_case("records_crossings", tmp_path)
    os.remove(folder / "fast" / "comparator.log")
    result, text = write("crossings", folder, tmp_path)
    assert result.returncode == 1
    assert any(line.startswith("- integrator ``discharge_codes_k16`` at fast was not judged")
               for line in miss_lines(text))


# missing and garbled runs

def test_missing_log_is_written_as_a_failure(tmp_path):
    folder = copy_case("records_crossings", tmp_path)
    os.remove(folder / "fast" / "wake.log")
    result, text = write("crossings", folder, tmp_path)
    assert result.returncode == 1
    assert "- wake failed at fast: no run output (No such file or directory); exit 0." in miss_lines(text)
    assert "   * - run at fast" in text


def test_garbled_figure_is_written_as_a_failure(tmp_path):
    folder = copy_case("records_crossings", tmp_path)
    edit(folder / "slow" / "comparator.log", "delay_ns=30", "delay_ns=thirty")
    result, text = write("crossings", folder, tmp_path)
    assert result.returncode == 1
    assert any(line.startswith("- comparator failed at slow: unreadable figure 'delay_ns=thirty'")
               for line in miss_lines(text))


def test_missing_simulator_log_is_a_failure(tmp_path):
    folder = copy_case("records_crossings", tmp_path)
    os.remove(folder / "slow" / "vbn_step" / "spec" / "vbn_step" / "slow" / "run.log")
    result, text = write("crossings", folder, tmp_path)
    assert result.returncode == 1
    assert any(line.startswith("- vbn_step failed at slow: no run.log of the run") for line in miss_lines(text))


def test_log_that_disagrees_with_the_summary_is_a_failure(tmp_path):
    folder = copy_case("records_crossings", tmp_path)
    edit(folder / "fast" / "rout" / "spec" / "rout" / "fast" / "post.log", "rout_min_gohm = 0.9", "rout_min_gohm = 1.8")
    result, text = write("crossings", folder, tmp_path)
    assert result.returncode == 1
    assert any(line.startswith("- rout failed at fast: figure rout_min_gohm reads ['1.8'] in the logs")
               for line in miss_lines(text))


def test_name_printed_twice_is_judged_at_each_value(tmp_path):
    folder = copy_case("records_crossings", tmp_path)
    log = folder / "slow" / "comparator" / "spec" / "comparator" / "slow" / "run.log"
    log.write_text(log.read_text() + "delay_ns = 45\n")
    edit(folder / "slow" / "comparator.log", "delay_ns=30", "delay_ns=30..45")
    result, text = write("crossings", folder, tmp_path)
    assert "- comparator ``delay_ns`` is 30 to 45 (2 values) at slow, against at most 40 (project row comparator_delay)." \
        in miss_lines(text)


def test_failed_exit_is_a_failure_even_with_figures(tmp_path):
    folder = copy_case("records_crossings", tmp_path)
    manifest = json.loads((folder / "manifest.json").read_text())
    for run in manifest["runs"]:
        if run["bench"] == "dnl" and run["corner"] == "slow":
            run["exit"] = 1
    (folder / "manifest.json").write_text(json.dumps(manifest))
    result, text = write("crossings", folder, tmp_path)
    assert result.returncode == 1
    assert "- dnl failed at slow: exit 1 although figures were printed." in miss_lines(text)


def test_run_left_out_of_the_manifest_is_a_failure(tmp_path):
    folder = copy_case("records_crossings", tmp_path)
    manifest = json.loads((folder / "manifest.json").read_text())
    manifest["runs"] = [run for run in manifest["runs"] if run["bench"] != "vbn_step"]
    (folder / "manifest.json").write_text(json.dumps(manifest))
    result, text = write("crossings", folder, tmp_path)
    assert result.returncode == 1
    assert "- vbn_step failed at slow: not run." in miss_lines(text)


def test_missing_manifest_fails_without_a_record(tmp_path):
    folder = copy_case("records_crossings", tmp_path)
    os.remove(folder / "manifest.json")
    result, text = write("crossings", folder, tmp_path)
    assert result.returncode == 1
    assert text is None
    assert "manifest.json" in result.stderr


def test_parse_summary():
    text = "rout tt: vbn_v=0.29, b1=0.1..0.5, rout_min_gohm=2.5e0 and 3 more\nNot a sign-off.\n"
    assert write_records.parse_summary(text, "rout", "tt") == {
        "vbn_v": (0.29, 0.29), "b1": (0.1, 0.5), "rout_min_gohm": (2.5, 2.5)}
    with pytest.raises(write_records.RunError, match="no figures"):
        write_records.parse_summary("", "rout", "tt")
    with pytest.raises(write_records.RunError, match="no figures"):
        write_records.parse_summary(text, "rout", "ss_cold")
    with pytest.raises(write_records.RunError, match="twice"):
        write_records.parse_summary("rout tt: a=1, a=2", "rout", "tt")
    with pytest.raises(write_records.RunError, match="2 figure lines"):
        write_records.parse_summary("rout tt: a=1\nrout tt: a=2", "rout", "tt")
    with pytest.raises(write_records.RunError, match="unreadable"):
        write_records.parse_summary("rout tt: a=1 V", "rout", "tt")


def test_parse_log():
    text = ("Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n"
            "b1                  =  3.686500e-01\n"
            "vddl_dip            =  1.067115e+00 at=  1.510096e-07\n"
            "step_max_mv = 0.2002\n"
            "i_idle              =  -3.967692e-11 from=  3.000000e-07 to=  5.000805e-07\n"
            "b1                  =  6.714000e-01\n"
            "rout: reading rout.csv\n")
    assert write_records.parse_log(text) == {
        "b1": ["3.686500e-01", "6.714000e-01"], "vddl_dip": ["1.067115e+00"], "step_max_mv": ["0.2002"],
        "i_idle": ["-3.967692e-11"]}


# mismatch

def test_known_mismatch_record(tmp_path):
    result, text = write("mismatch", copy_case("records_mismatch", tmp_path), tmp_path)
    assert result.returncode == 0, result.stderr
    assert "   * - Sigma over mean\n     - 2.410%" in text
    assert "   * - Standard error of that sigma, sigma / sqrt(2N)\n     - 0.120%" in text
    assert "The unit sigma over 200 samples is 2.41%, above the 2.3% at which the plan enlarges M1." in text
    assert "   * - Worst DNL of all samples\n     - 0.0612 unit" in text
    assert "   * - Sigma of the worst DNL over the samples\n     - 0.0104 unit" in text


def test_unit_sigma_below_the_aim(tmp_path):
    folder = copy_case("records_mismatch", tmp_path)
    edit(folder / "unit.log", ": 0.0241 (", ": 0.0196 (")
    result, text = write("mismatch", folder, tmp_path)
    assert "The unit sigma over 200 samples is 1.96%, within the 2.3% at which the plan enlarges M1." in text
    assert "   * - Standard error of that sigma, sigma / sqrt(2N)\n     - 0.098%" in text


def test_wrong_sample_count_fails(tmp_path):
    folder = copy_case("records_mismatch", tmp_path)
    edit(folder / "unit.log", "of 200 samples", "of 40 samples")
    result, text = write("mismatch", folder, tmp_path)
    assert result.returncode == 1
    assert "The unit run failed: row unit_sigma does not read 200 samples" in text


def test_missing_mismatch_log_fails(tmp_path):
    folder = copy_case("records_mismatch", tmp_path)
    os.remove(folder / "dnl.log")
    result, text = write("mismatch", folder, tmp_path)
    assert result.returncode == 1
    assert "The dnl run failed: no run output (No such file or directory)." in text


def test_garbled_mismatch_summary_fails(tmp_path):
    folder = copy_case("records_mismatch", tmp_path)
    edit(folder / "dnl.log", "dnl_worst_unit=0.0151..0.0612(sigma 0.0104)", "dnl_worst_unit=0.0151..")
    result, text = write("mismatch", folder, tmp_path)
    assert result.returncode == 1
    assert "The dnl run failed: unreadable summary of dnl_worst_unit" in text


# model draws from the matching runs

def test_known_model_sigmas(tmp_path):
    folder = copy_case("records_mismatch", tmp_path)
    sigmas = tmp_path / "sigmas.toml"
    record = tmp_path / "record.rst"
    result = subprocess.run([sys.executable, SCRIPT, "mismatch", str(folder), str(record), "--sigmas", str(sigmas)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    print("records: sigmas of four matching samples with known logarithms")
    text = sigmas.read_text()
    assert text.startswith("# Written by scripts/write_records.py")
    # Logs of the cells are c + x and c - x with c = +-0.03 and x = +-0.01; the reference is c + y, y = +-0.02
    assert "unit_cell = 0.0163299\n" in text
    assert "unit_common = 0.0326599\n" in text
    assert "reference = 0.02\n" in text
    assert "mirror_ratio = 0.0011547\n" in text
    assert "comparator_offset_v = 0.00258199\n" in text
    assert "   * - Comparator offset, least to greatest\n     - -3.000 to 3.000 mV" in record.read_text()


def test_cells_that_swap_give_no_common_part(tmp_path):
    folder = copy_case("records_mismatch", tmp_path)
    print("records: cells that move against each other have no common part")
    rows = write_records.matching_samples(str(folder / "matching"), 4)
    for row in rows:
        row["i_cell_b_na"] = 40000 / row["i_cell_a_na"]
    sigmas, variances = write_records.matching_sigmas(rows)
    assert variances["common_variance"] < 0
    assert sigmas["unit_common"] == 0


def test_missing_matching_sample_fails(tmp_path):
    folder = copy_case("records_mismatch", tmp_path)
    shutil.rmtree(folder / "matching" / "spec" / "matching" / "tt_sample_3")
    result, text = write("mismatch", folder, tmp_path)
    assert result.returncode == 1
    assert "The matching run failed: samples [1, 2, 4]... found, not 1 to 4" in text


def test_garbled_matching_sample_fails(tmp_path):
    folder = copy_case("records_mismatch", tmp_path)
    edit(folder / "matching" / "spec" / "matching" / "tt_sample_2" / "run.log", "mirror_ratio = ", "mirror_ratio = x")
    result, text = write("mismatch", folder, tmp_path)
    assert result.returncode == 1
    assert "The matching run failed: tt_sample_2 prints mirror_ratio 0 times, not once" in text


# whole column with mismatch

def write_column(folder, tmp_path, record=None):
    record = record or tmp_path / "column.rst"
    result = subprocess.run([sys.executable, SCRIPT, "column_mismatch", str(folder), str(record),
                             "--sigmas", str(folder / "sigmas.toml")], capture_output=True, text=True)
    text = record.read_text() if record.exists() else None
    return result, text


def table_row(text, first):
    # Cells of the list-table row that begins with 'first'
    lines = text.splitlines()
    start = lines.index(f"   * - {first}")
    cells = [lines[start][len("   * - "):]]
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


def flat_model(tmp_path):
    folder = copy_case("records_column_mismatch", tmp_path)
    return write_records.model_column(str(folder / "model" / "spec" / "model" / "tt"))


def test_known_column_record(tmp_path):
    print("column mismatch: three samples and the nominal run against the flat model")
    result, text = write_column(copy_case("records_column_mismatch", tmp_path), tmp_path)
    assert result.returncode == 0, result.stderr
    assert ".. run on commit abc1234" in text
    assert table_row(text, "3") == ["3", "34", "+0.500", "40.0", "3", "+0.040", "35.0", "0"]
    assert table_row(text, "nominal") == ["nominal", "33", "+0.250", "31.0", "2", "+0.010", "30.0", "0"]
    assert "sample 3 reads 34 at k = 16" in text
    row = table_row(text, "Crossing error, k = 16 (clock)")
    assert row[1:4] == ["0.250", "0.300", "0.200"]
    assert float(row[4]) == pytest.approx(-0.093, abs=1e-3)
    assert float(row[6]) == pytest.approx(0.32, rel=0.05)


def test_model_draws_move_the_figures_each_way(tmp_path):
    print("column mismatch: a mirror 1% high takes 0.32 clock off k = 16, an offset of +1 mV 10 ns off the delay")
    model = flat_model(tmp_path)
    zero = np.zeros(1)
    cells = np.zeros((1, 16))
    nominal = write_records.drawn_conversion(model, 16, zero, cells, zero, zero, zero)
    mirror = write_records.drawn_conversion(model, 16, zero, cells, zero + 0.01, zero, zero)
    offset = write_records.drawn_conversion(model, 16, zero, cells, zero, zero, zero + 1e-3)
    assert mirror["crossing"][0] - nominal["crossing"][0] == pytest.approx(-0.316, abs=0.01)
    assert offset["crossing"][0] == pytest.approx(nominal["crossing"][0])
    assert nominal["delay_ns"][0] == pytest.approx(26.0, abs=0.2)
    assert offset["delay_ns"][0] == pytest.approx(16.0, abs=0.2)
    reference = write_records.drawn_conversion(model, 1, zero, cells, zero, zero + 0.01, zero)
    assert reference["crossing"][0] < write_records.drawn_conversion(model, 1, zero, cells, zero, zero, zero)["crossing"][0]


def test_sigma_interval_of_ten_samples():
    low, high = write_records.sigma_ratio_interval(10)
    assert low == pytest.approx(0.548, abs=0.01) and high == pytest.approx(1.454, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_sees_a_mean_apart_either_way(order):
    model = [order * 0.1 * ((index % 11) - 5) for index in range(1100)]
    shifted = [value + order * 0.5 for value in model[:10]]
    found = write_records.agreement(shifted, model)
    assert len(found["parts"]) == 1
    assert ("above" if order == 1 else "below") in found["parts"][0]
    assert not write_records.agreement(model[:11], model)["parts"]


def test_column_record_without_a_sample_fails(tmp_path):
    folder = copy_case("records_column_mismatch", tmp_path)
    shutil.rmtree(folder / "samples" / "column_mismatch" / "spec" / "column_mismatch" / "tt_sample_2")
    result, text = write_column(folder, tmp_path)
    assert result.returncode == 1
    assert "The record is incomplete: the sampled column run failed: samples [1, 3] found" in text


def test_garbled_sample_figure_fails(tmp_path):
    folder = copy_case("records_column_mismatch", tmp_path)
    edit(folder / "samples" / "column_mismatch" / "spec" / "column_mismatch" / "tt_sample_1" / "post.log",
         "crossing_error_k16 = 0.1000", "crossing_error_k16 = 0.1000\ncrossing_error_k16 = 0.2000")
    result, text = write_column(folder, tmp_path)
    assert result.returncode == 1
    assert "prints crossing_error_k16 2 times, not once" in text


def test_model_that_parts_from_its_own_run_fails(tmp_path):
    folder = copy_case("records_column_mismatch", tmp_path)
    edit(folder / "model" / "spec" / "model" / "tt" / "model_tran.log", "pedestal_mv = 0.3", "pedestal_mv = 3.3")
    result, text = write_column(folder, tmp_path)
    assert result.returncode == 1
    assert "the rebuilt model gives code" in text


def test_missing_column_manifest_fails_without_a_record(tmp_path):
    folder = copy_case("records_column_mismatch", tmp_path)
    os.remove(folder / "manifest.json")
    result, text = write_column(folder, tmp_path)
    assert result.returncode == 1 and text is None


def test_rewrite_keeps_the_first_run(tmp_path):
    print("column mismatch: a second run on another commit follows the first run's section")
    folder = copy_case("records_column_mismatch", tmp_path)
    record = tmp_path / "column.rst"
    write_column(folder, tmp_path, record)
    first = record.read_text()
    manifest = json.loads((folder / "manifest.json").read_text())
    manifest["commit"] = "def5678"
    (folder / "manifest.json").write_text(json.dumps(manifest))
    edit(folder / "samples" / "column_mismatch" / "spec" / "column_mismatch" / "tt_sample_3" / "post.log",
         "code_k16 = 34", "code_k16 = 33")
    result, text = write_column(folder, tmp_path, record)
    assert result.returncode == 0, result.stderr
    before = first[first.index(".. run on commit abc1234"):].rstrip()
    assert before in text
    assert text.index(".. run on commit abc1234") < text.index(".. run on commit def5678")
    assert text.count("Codes outside 2k +- 1") == 1

    # A third run replaces the second and keeps the first
    manifest["commit"] = "0a1b2c3"
    (folder / "manifest.json").write_text(json.dumps(manifest))
    result, text = write_column(folder, tmp_path, record)
    assert ".. run on commit def5678" not in text
    assert before in text and ".. run on commit 0a1b2c3" in text


def test_column_record_without_a_nominal_run(tmp_path):
    folder = copy_case("records_column_mismatch", tmp_path)
    manifest = json.loads((folder / "manifest.json").read_text())
    manifest["runs"] = [run for run in manifest["runs"] if run["samples"] or run["bench"] == "model"]
    (folder / "manifest.json").write_text(json.dumps(manifest))
    result, text = write_column(folder, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "Transistors, nominal" not in text and "   * - nominal" not in text
    assert table_row(text, "Crossing error, k = 16 (clock)")[1:3] == ["0.300", "0.200"]

"""The results table of a sign-off run."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import results_table  # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "noumac.toml")


def row_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name}:"))


@pytest.mark.parametrize("case", ["values_samples.csv", "values_reversed.csv"])
def test_worst_sample_and_corners_in_either_order(case):
    print(f"table of {case}")
    text = results_table.table(CONFIG, os.path.join(CASES, case))
    assert "| 0.31 (worst of 3) |" in row_line(text, "dnl")
    assert row_line(text, "rout").endswith("| 2.9 | 4.9 | 1.2 |")


def test_least_is_worst_for_a_lower_limit():
    entries = [(2.0, "tt sample 1", "schematic"), (0.5, "tt sample 2", "schematic")]
    assert results_table.cell(entries, lower_is_better=False).startswith("0.5 ")
    assert results_table.cell(list(reversed(entries)), lower_is_better=True).startswith("2 ")


def test_bars_in_a_row_text_are_escaped():
    text = results_table.table(CONFIG, os.path.join(CASES, "values_samples.csv"))
    assert "\\|CODE - 2k\\|" in row_line(text, "codes")


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="unknown corner"):
        results_table.read_values(os.path.join(CASES, "values_garbled.csv"))


def test_missing_values_file_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "results_table.py"), CONFIG,
                             str(tmp_path / "absent.csv")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_source_of_each_row_is_named():
    text = results_table.table(CONFIG, os.path.join(CASES, "values_samples.csv"))
    assert "| schematic |" in row_line(text, "rout")


def test_unknown_netlist_fails():
    with pytest.raises(ValueError, match="unknown netlist"):
        results_table.sources({"tt": [(1.0, "tt", "drawn")]})


def test_rows_of_benches_that_hold_the_core_say_so():
    text = results_table.table(CONFIG, os.path.join(CASES, "values_samples.csv"), core_benches=["dnl"])
    assert "| schematic, extracted core |" in row_line(text, "dnl")
    assert "| schematic |" in row_line(text, "rout")


def test_a_label_names_the_source_of_a_bench_without_a_deck():
    print("table with the rout bench labelled")
    text = results_table.table(CONFIG, os.path.join(CASES, "values_samples.csv"), labels={"rout": "model"})
    assert "| model |" in row_line(text, "rout")
    assert "| schematic |" not in row_line(text, "rout")


def test_a_label_without_its_text_fails(tmp_path):
    print("table with a bare --label")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "results_table.py"), CONFIG,
                             os.path.join(CASES, "values_samples.csv"), "--label", "model"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "BENCH=TEXT" in result.stderr


def test_list_table_holds_every_row_with_its_cells():
    print("reStructuredText table of the samples case")
    text = results_table.list_table(CONFIG, os.path.join(CASES, "values_samples.csv"))
    lines = text.splitlines()
    assert lines[0] == ".. list-table::"
    start = lines.index("   * - rout: " + next(about for name, about, *_ in results_table.read_rows(CONFIG)
                                                    if name == "rout"))
    assert lines[start + 1:start + 7] == ["     - at least 1", "     - GOhm", "     - schematic",
                                          "     - 2.9", "     - 4.9", "     - 1.2"]
    assert text.count("   * - ") == len(results_table.read_rows(CONFIG)) + 1


def test_bars_in_a_list_table_row_are_escaped():
    print("reStructuredText table with the codes row")
    text = results_table.list_table(CONFIG, os.path.join(CASES, "values_samples.csv"))
    assert "\\|CODE - 2k\\|" in text

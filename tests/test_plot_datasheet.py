"""Datasheet plots of a sign-off run."""
import os
import shutil
import struct
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "plots")
GARBLED = os.path.join(ROOT, "tests", "cases", "plots_garbled")
SCRIPT = os.path.join(ROOT, "scripts", "plot_datasheet.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import plot_datasheet  # noqa: E402

PLOTS = ["datasheet_codes.png", "datasheet_inl.png", "datasheet_rout.png"]


def column(*parts):
    return os.path.join(CASES, "column", *parts)


def core(*parts):
    return os.path.join(CASES, "core", *parts)


def run(column_folder, core_folder, out):
    print(f"plotting {column_folder} and {core_folder} into {out}")
    return subprocess.run([sys.executable, SCRIPT, "--run", "abc1234", "--column", str(column_folder),
                           "--core", str(core_folder), "--out", str(out)], capture_output=True, text=True)


def png_size(path):
    with open(path, "rb") as stream:
        head = stream.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", head[16:24])


# readers with known answers

def test_codes_decoded_most_significant_bit_first():
    assert plot_datasheet.read_codes(column("codes", "tt", "codes.csv")) == {0: 1, 1: 2, 5: 11, 11: 23, 16: 33}
    assert plot_datasheet.read_codes(column("codes", "ff_hot", "codes.csv")) == {0: 1, 1: 3, 5: 11, 11: 21, 16: 31}


def test_codes_with_and_without_crossing_times():
    assert plot_datasheet.read_codes(column("codes", "ss_cold", "codes.csv"))[16] == 32


def test_inl_bump_of_half_a_unit():
    inl = plot_datasheet.read_inl(column("inl", "tt", "inl.csv"))
    assert len(inl) == 17
    assert inl[8] == pytest.approx(0.5, abs=1e-3)
    assert max(abs(value) for index, value in enumerate(inl) if index != 8) < 1e-3


def test_inl_dip_read_from_a_reversed_table():
    inl = plot_datasheet.read_inl(column("inl", "ss_cold", "inl.csv"))
    assert inl[4] == pytest.approx(-0.25, abs=1e-3)
    assert inl[0] == pytest.approx(0.0, abs=1e-9)


def test_model_columns_by_name():
    model = plot_datasheet.read_model(column("model", "tt", "model.csv"))
    assert model["inl_transistor_unit"][8] == pytest.approx(0.5)
    assert model["inl_model_unit"][8] == pytest.approx(0.2)
    assert model["code_model"][16] == 33
    assert model["vint_model_v"][8] == pytest.approx(0.564)


def test_model_not_run_is_none():
    assert plot_datasheet.read_model(column("model", "ss_cold", "model.csv")) is None


def test_rout_in_gohm_sorted_by_bitline():
    points = plot_datasheet.read_rout(column("rout", "tt", "rout.csv"))
    assert points == [(0.35, pytest.approx(2.0)), (0.6, pytest.approx(4.0)), (0.9, pytest.approx(6.0))]


def test_core_rout_leaves_out_fifteen_sixteenths_of_the_off_rows():
    points = plot_datasheet.read_rout_core(core("rout", "tt", "rout_core.csv"))
    assert [voltage for voltage, _ in points] == [0.35, 0.6, 0.9]
    assert [resistance for _, resistance in points] == pytest.approx([2.0, 4.0, 6.0], rel=1e-3)


# tables that must fail

@pytest.mark.parametrize("reader, case, words", [
    ("read_codes", "codes_k_missing.csv", "not [0, 1, 5, 11, 16]"),
    ("read_model", "model_header_swapped.csv", "header"),
    ("read_model", "model_k_missing.csv", "one row for each k"),
    ("read_model", "model_not_number.csv", "line 11"),
    ("read_rout_core", "rout_core_garbled.csv", "line 3"),
])
def test_garbled_table_fails(reader, case, words):
    with pytest.raises(plot_datasheet.PlotError, match=words.replace("[", r"\[").replace("]", r"\]")):
        getattr(plot_datasheet, reader)(os.path.join(GARBLED, case))


def test_code_between_the_rails_fails():
    with pytest.raises(plot_datasheet.PlotError, match="neither low nor high"):
        plot_datasheet.read_codes(os.path.join(ROOT, "tests", "cases", "codes_midlevel.csv"))


def test_garbled_inl_fails():
    with pytest.raises(plot_datasheet.PlotError, match="not numeric"):
        plot_datasheet.read_inl(os.path.join(ROOT, "tests", "cases", "inl_garbled.csv"))


@pytest.mark.parametrize("reader", ["read_codes", "read_inl", "read_rout", "read_rout_core"])
def test_missing_table_fails(reader, tmp_path):
    with pytest.raises(plot_datasheet.PlotError, match="not found"):
        getattr(plot_datasheet, reader)(str(tmp_path / "absent.csv"))


# the script

def test_script_writes_three_small_plots(tmp_path):
    result = run(column(), core(), tmp_path)
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        path = tmp_path / name
        assert png_size(path) == (640, 420)
        assert path.stat().st_size < 60 * 1024
    assert "model at ss_cold not yet run" in result.stdout
    assert "model at tt not yet run" not in result.stdout


@pytest.mark.parametrize("table", [
    os.path.join("column", "codes", "ss_cold", "codes.csv"),
    os.path.join("column", "inl", "ff_hot", "inl.csv"),
    os.path.join("column", "rout", "tt", "rout.csv"),
    os.path.join("core", "rout", "ff_hot", "rout_core.csv"),
])
def test_script_stops_on_a_missing_table(table, tmp_path):
    shutil.copytree(CASES, tmp_path / "run")
    os.remove(tmp_path / "run" / table)
    result = run(tmp_path / "run" / "column", tmp_path / "run" / "core", tmp_path / "out")
    assert result.returncode != 0
    assert table in result.stderr
    assert not any((tmp_path / "out" / name).exists() for name in PLOTS)


def test_script_stops_on_a_garbled_model(tmp_path):
    shutil.copytree(CASES, tmp_path / "run")
    shutil.copy(os.path.join(GARBLED, "model_k_missing.csv"), tmp_path / "run" / "column" / "model" / "tt" / "model.csv")
    result = run(tmp_path / "run" / "column", tmp_path / "run" / "core", tmp_path / "out")
    assert result.returncode != 0
    assert "one row for each k" in result.stderr


def test_script_stops_without_a_run_folder(tmp_path):
    result = run(tmp_path / "absent", core(), tmp_path / "out")
    assert result.returncode != 0
    assert "is not a folder" in result.stderr


def test_script_needs_the_run_named(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "--column", column(), "--core", core(), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "--run" in result.stderr

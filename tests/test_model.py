"""Tests of the column model and its bench tables."""
import importlib.util
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
TABLES = os.path.join(HERE, "cases", "model_tables")
sys.path.insert(0, ROOT)

from model import column  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = column.PERIOD
INTEGRATE = column.INTEGRATE_CLOCKS * PERIOD


def flat_branch(unit=200e-9, conductance=2e-9, leakage=1e-9, leakage_conductance=1e-11):
    voltage = np.array([0.3, 0.6, 0.9, 1.2])
    return column.Branch(voltage, unit + conductance * (voltage - 0.6), leakage + leakage_conductance * (voltage - 0.6))


def linear_mirror(volts_per_amp=0.15e6, ratio=8.0):
    currents = np.array([0.0, 2e-6, 4e-6])
    levels = np.array([0.3, 0.9])
    output = np.outer(currents / ratio, np.ones(2))
    bitline = np.array([1e-13, 1e-9, 2e-6, 4e-6])
    return column.Mirror(currents, levels, output, bitline, 1.2 - volts_per_amp * bitline)


def flat_column(offset=0.0, delay=31e-9, vrst=0.4, injection=0.0, kick=column.NO_KICK, **branch):
    voltage = [0.3, 0.9]
    return column.Column(flat_branch(**branch), linear_mirror(), column.Capacitor(voltage, [4e-12, 4e-12]),
                         column.Reference(voltage, [400e-9, 400e-9]), column.Comparator(offset, delay),
                         vrst, injection, kick)


# VRST 10 mV down from 5 ns to 60 ns after the DISCHARGE edge, back by 100 ns
DIP = column.Kick([0.0, 5e-9, 60e-9, 100e-9], [0.0, -0.010, -0.010, 0.0])


def copy_tables(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(TABLES, folder)
    return folder


# branch

def test_branch_conductance_from_its_current():
    print("branch: Rout of 0.5 GOhm from a current that rises 2 nA a volt")
    branch = flat_branch(conductance=2e-9)
    assert branch.on(0.6) == pytest.approx(200e-9, rel=1e-12)
    assert branch.on(0.9) - branch.on(0.3) == pytest.approx(2e-9 * 0.6, rel=1e-9)
    assert branch.rout_min(0.3, 1.2) == pytest.approx(0.5e9, rel=1e-9)


def test_branch_from_bitline_takes_out_the_off_rows():
    print("branch: one row on less fifteen sixteenths of every row off")
    voltage = [0.3, 0.6, 0.9]
    unit, leak = np.array([199.4e-9, 200e-9, 200.6e-9]), np.array([0.9e-9, 1e-9, 1.1e-9])
    branch = column.Branch.from_bitline(voltage, unit + 15 * leak, 16 * leak)
    assert branch.on(0.6) == pytest.approx(200e-9, rel=1e-9)
    assert branch.off(0.9) == pytest.approx(1.1e-9, rel=1e-9)
    assert 1 / branch.conductance[0] == pytest.approx(0.5e9, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_least_rout_in_both_orders(order):
    print(f"branch: least Rout with the dip at the {'low' if order == 1 else 'high'} end")
    voltage = np.array([0.3, 0.4, 0.5, 0.6, 0.7])
    slopes = np.array([1e-9, 1e-9, 0.5e-9, 0.5e-9])[::order]
    current = 200e-9 + np.concatenate([[0.0], np.cumsum(slopes * 0.1)])
    branch = column.Branch(voltage, current, np.zeros(5))
    assert branch.rout_min(0.3, 0.7) == pytest.approx(1e9)
    assert branch.rout_min(0.6, 0.7) == pytest.approx(2e9 if order == 1 else 1e9)


def test_branch_that_sources_current_fails():
    print("branch: a negative conductance is refused")
    with pytest.raises(column.ModelError):
        column.Branch([0.3, 0.6, 0.9], [200e-9, 200.1e-9, 200e-9], [0, 0, 0])


def test_table_is_never_extrapolated():
    print("branch: a bitline outside the sweep is an error")
    with pytest.raises(column.ModelError, match="outside"):
        flat_branch().on(1.25)


# mirror

def test_mirror_ratio_and_bitline():
    print("mirror: ratio 8 and a straight bitline line")
    mirror = linear_mirror()
    assert mirror.ratio(1.6e-6, 0.5) == pytest.approx(8.0)
    assert mirror.output(3.2e-6, 0.7) == pytest.approx(0.4e-6)
    assert mirror.bitline(2e-6) == pytest.approx(0.9)
    assert mirror.bitline(3e-6) == pytest.approx(0.75)


# bitline and integration

def test_bitline_meets_the_mirror_input():
    print("column: bitline where the cells' current meets the mirror's line")
    model = flat_column()
    k = 16
    # I = k (200n + g (V - 0.6)) and V = 1.2 - R I, solved for V
    resistance, conductance = 0.15e6, 2e-9
    voltage = (1.2 - resistance * k * (200e-9 - conductance * 0.6)) / (1 + resistance * k * conductance)
    assert model.bitline(k) == pytest.approx(voltage, abs=1e-9)
    assert model.column_current(k) == pytest.approx(k * (200e-9 + conductance * (voltage - 0.6)), rel=1e-9)


def test_rise_is_current_times_time_over_capacitance():
    print("column: 25 nA into 4 pF for 3.2 us rises 20 mV")
    model = flat_column(conductance=1e-15, leakage=1e-12, leakage_conductance=0.0)
    assert model.rise(1, 0.4) == pytest.approx((200e-9 + 15e-12) / 8 * INTEGRATE / 4e-12, rel=1e-6)
    assert model.rise(1, 0.4) == pytest.approx(0.020, rel=1e-4)
    assert model.vint_end(16) == pytest.approx(0.4 + 0.320, rel=1e-4)


def test_compression_bends_the_transfer_down():
    print("column: a finite Rout takes current from the top codes")
    stiff = flat_column(conductance=1e-15, leakage=1e-12, leakage_conductance=0.0)
    soft = flat_column(conductance=20e-9, leakage=1e-12, leakage_conductance=0.0)
    inl_stiff = bench.endpoint_inl([stiff.column_current(k) for k in range(17)])
    inl_soft = bench.endpoint_inl([soft.column_current(k) for k in range(17)])
    assert max(abs(value) for value in inl_stiff) < 1e-6
    # The bitline falls with k, so the middle codes lie above the endpoint line.
    assert inl_soft[8] > 0.005


# conversion

def test_discharge_time_is_charge_over_reference():
    print("column: 400 nA from 4 pF takes 100 ns for 10 mV")
    model = flat_column()
    assert model.discharge_time(0.42, 0.41) == pytest.approx(100e-9, rel=1e-6)
    assert model.discharge_time(0.41, 0.42) == pytest.approx(-100e-9, rel=1e-6)


@pytest.mark.parametrize("switch_clocks, code", [(0.2, 0), (0.49, 0), (0.51, 1), (1.4, 1), (2.31, 2), (70, 63)])
def test_code_counts_falling_edges_before_the_switch(switch_clocks, code):
    print(f"controller: comparator switching {switch_clocks} clocks after DISCHARGE reads code {code}")
    assert int(column.code_from_switch(switch_clocks * PERIOD)) == code


def test_code_is_twice_k_with_the_plan_delay():
    print("column: 20 mV a unit and 10 mV a code give 2k")
    model = flat_column(conductance=1e-15, leakage=1e-12, leakage_conductance=0.0)
    assert [model.code(k) for k in (0, 1, 5, 11, 16)] == [0, 2, 10, 22, 32]


def test_crossing_error_counts_clocks_past_2k():
    print("column: VINT 5 mV above 2k codes crosses VRST half a clock late")
    model = flat_column(conductance=1e-15, leakage=1e-12, leakage_conductance=0.0, injection=0.005)
    assert model.crossing_error(5) == pytest.approx(0.5, abs=1e-3)
    assert flat_column(conductance=1e-15, leakage=1e-12, leakage_conductance=0.0,
                       injection=-0.005).crossing_error(5) == pytest.approx(-0.5, abs=1e-3)


def test_comparator_offset_moves_the_code():
    print("column: a trip point 10 mV up ends the count one code early")
    model = flat_column(conductance=1e-15, leakage=1e-12, leakage_conductance=0.0)
    assert int(model.code_at(0.56, model.trip())) == 16
    assert int(model.code_at(0.56, model.trip(0.010))) == 15
    assert int(model.code_at(0.56, model.trip(-0.010))) == 17


def test_vrst_dip_after_the_edge_delays_the_switch():
    print("column: a 10 mV dip of VRST after the edge holds a crossed comparator above until 60 ns")
    model = flat_column(delay=37e-9, kick=DIP)
    # VINT 1 mV under the trip point at the edge falls 0.1 mV/ns. Under the dip VINT less VRST
    # stays above the trip point until about 65 ns, so the switch comes after the first falling edge.
    assert int(model.code_at(0.399, model.trip())) == 1
    assert int(flat_column(delay=37e-9).code_at(0.399, 0.4)) == 0


def test_vrst_dip_leaves_later_crossings_alone():
    print("column: a crossing 2k clocks after the edge does not see the dip")
    with_dip = flat_column(conductance=1e-15, leakage=1e-12, leakage_conductance=0.0, kick=DIP)
    without = flat_column(conductance=1e-15, leakage=1e-12, leakage_conductance=0.0)
    assert [with_dip.code(k) for k in (1, 5, 16)] == [without.code(k) for k in (1, 5, 16)] == [2, 10, 32]


def test_vrst_kick_must_start_at_the_edge():
    print("column: a kick table that starts after the edge is refused")
    with pytest.raises(column.ModelError):
        column.Kick([5e-9, 10e-9], [0.0, -0.01])


def test_crossed_before_discharge_gives_zero():
    print("column: VINT below the trip point at the DISCHARGE edge reads 0")
    model = flat_column(offset=0.002)
    assert int(model.code_at(0.401, model.trip())) == 0


def test_yield_falls_with_offset_sigma():
    print("column: yield of 200 drawn columns against the comparator offset sigma")
    model = flat_column(conductance=1e-15, leakage=1e-12, leakage_conductance=0.0)
    quiet = column.Sigmas(0.0, 0.0, 0.0, 0.0, 0.0)
    noisy = column.Sigmas(0.0, 0.0, 0.0, 0.0, 0.02)
    assert model.code_yield(quiet, 200, 1) == 1.0
    assert model.code_yield(noisy, 200, 1) < 0.9
    assert model.code_yield(noisy, 200, 1) == model.code_yield(noisy, 200, 1)


def test_negative_sigma_fails():
    print("column: a negative sigma is refused")
    with pytest.raises(column.ModelError):
        column.Sigmas(0.01, -0.01, 0.0, 0.0, 0.0)


# bench tables

def test_tables_give_the_known_model():
    print("bench: the case tables read back as their known branch and mirror")
    branch = bench.branch_from_tables(TABLES)
    mirror = bench.mirror_from_tables(TABLES)
    assert branch.on(0.6) == pytest.approx(200e-9, rel=1e-6)
    assert branch.off(0.6) == pytest.approx(1e-9, rel=1e-6)
    assert branch.rout_min(0.35, 0.9) == pytest.approx(0.5e9, rel=1e-6)
    assert mirror.ratio(3e-6, 0.6) == pytest.approx(8.0)
    assert mirror.bitline(1e-6) == pytest.approx(1.05, abs=1e-4)
    kick = bench.kick_from_table(TABLES)
    assert kick(30e-9) == pytest.approx(-0.010) and kick(80e-9) == pytest.approx(-0.005) and kick(1e-6) == 0


@pytest.mark.parametrize("name, old, new", [
    ("model_row_on.txt", " v-sweep current", " v-sweep i"),
    ("model_row_on.txt", "9.000000e-01 2.156450e-07", "9.000000e-01 nan"),
    ("model_rows_off.txt", "1.050000e+00 1.607200e-08\n", ""),
    ("model_mirror.txt", "4.000000e-06 9.000000e-01 4.000000e-06 6.000000e-01 5.000000e-07\n", ""),
    ("model_mirror_low.txt", "1.199850e+00 1.250000e-10", "1.199850e+00"),
    ("model_capacitance.csv", "0.9,4e-12", "0.9,four"),
    ("model_reference.txt", "9.000000e-01 4.000000e-07", "9.000000e-01 -4.000000e-07"),
    ("model_vrst_kick.csv", "0,0\n", "5,0\n"),
    ("model_vrst_kick.csv", "60,-0.01", "60,-0.01,1"),
])
def test_garbled_table_fails(tmp_path, name, old, new):
    print(f"bench: {name} with {old.strip()!r} made {new.strip()!r} is refused")
    folder = copy_tables(tmp_path)
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises((bench.BenchError, column.ModelError)):
        bench.branch_from_tables(folder)
        bench.mirror_from_tables(folder)
        bench.integrator_from_tables(folder)
        bench.kick_from_table(folder)


@pytest.mark.parametrize("name", ["model_row_on.txt", "model_mirror.txt", "model_reference.txt"])
def test_missing_table_fails(tmp_path, name):
    print(f"bench: {name} missing is refused")
    folder = copy_tables(tmp_path)
    os.remove(folder / name)
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.branch_from_tables(folder)
        bench.mirror_from_tables(folder)
        bench.integrator_from_tables(folder)


def test_failed_run_is_seen_in_the_log():
    print("bench: an ngspice error line voids a run, a gmin note does not")
    assert bench.FAILED_RUN.search("Note: Dynamic gmin stepping completed\nWarning: Dynamic gmin stepping failed\n") is None
    assert bench.FAILED_RUN.search("Error: measure  t_trip  when(WHEN) : bad syntax\n")
    assert bench.FAILED_RUN.search("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")


def test_includes_drop_the_supplied_cells(tmp_path):
    print("bench: a deck's own copy of a supplied cell is dropped")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.subckt cim_core a b\n+ c\nR1 a b 1\n.ends\n.subckt other a\n.ends\nX1 a b c cim_core\n")
    lines = bench.expand(str(deck), {"cim_core"})
    assert lines == ["* title", ".subckt other a", ".ends", "X1 a b c cim_core"]


def test_missing_sigmas_fail(tmp_path):
    print("bench: a sigmas file without the reference's sigma is refused")
    path = tmp_path / "sigmas.toml"
    path.write_text("[sigma]\nunit_cell = 0.01\nunit_common = 0.01\nmirror_ratio = 0.001\ncomparator_offset_v = 0.001\n")
    with pytest.raises(bench.BenchError, match="reference"):
        bench.read_sigmas(str(path))


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_both_orders(order):
    print(f"bench: largest INL difference with the worst point {'last' if order == 1 else 'first'}")
    model = [0.0, 0.01, -0.02, 0.03][::order]
    transistor = [0.0, 0.02, 0.01, -0.02][::order]
    assert bench.largest_difference(model, transistor) == pytest.approx(0.05)
    assert bench.largest(model) == pytest.approx(0.03)
    assert bench.largest([-0.05, 0.04][::order]) == pytest.approx(0.05)


def test_differences_of_unequal_lengths_fail():
    print("bench: a transistor table short of a point is refused")
    with pytest.raises(bench.BenchError):
        bench.largest_difference([0.0, 0.1, 0.0], [0.0, 0.1])


def test_front_end_table_reads_back():
    print("bench: the front end's 17 points read back in order")
    values = bench.read_transistor_vint(os.path.join(TABLES, "inl.csv"))
    assert values[0] == pytest.approx(0.4) and values[16] == pytest.approx(0.72)
    assert max(abs(value) for value in bench.endpoint_inl(values)) < 1e-9


@pytest.mark.parametrize("old, new", [("16 0.72\n", ""), ("5 0.5\n", "5 0.5 0.1\n"), ("7 0.54", "7 high"),
                                      ("9 0.58", "8 0.58")])
def test_garbled_front_end_table_fails(tmp_path, old, new):
    print(f"bench: the front end's table with {old.strip()!r} made {new.strip()!r} is refused")
    folder = copy_tables(tmp_path)
    edit = folder / "inl.csv"
    text = edit.read_text()
    assert old in text
    edit.write_text(text.replace(old, new))
    with pytest.raises(bench.BenchError):
        bench.read_transistor_vint(str(edit))


def test_bench_outside_signoff_fails():
    print("bench: a run without signoff's folder and netlists exits non-zero")
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "not set" in result.stderr

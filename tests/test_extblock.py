"""Tests of the EXTBlock step of the core layout."""
import os
import subprocess
import sys

import klayout.db as db

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "extblock.py")


def write_layout(path, cells):
    # Top cell with one instance of each named child, each holding a poly box
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    poly = layout.layer(5, 0)
    for index, name in enumerate(cells):
        child = layout.create_cell(name)
        child.shapes(poly).insert(db.DBox(-0.25, -1.43, 0.25, 1.43))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(5.0 * index, 0))))
    layout.write(str(path))


def extblock(path):
    layout = db.Layout()
    layout.read(str(path))
    layer = layout.find_layer(111, 0)
    shapes = {}
    for cell in layout.each_cell():
        if layer is not None:
            shapes[cell.name] = [shape.dbox for shape in cell.shapes(layer).each()]
    return shapes


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def test_covers_each_resistor_cell(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    write_layout(source, ["rppd_A", "rppd_B", "sg13_lv_nmos_C"])
    result = run(str(source), str(target))
    assert result.returncode == 0, result.stderr
    assert "covered 2 rppd" in result.stdout
    shapes = extblock(target)
    assert shapes["rppd_A"] == [db.DBox(-0.45, -1.63, 0.45, 1.63)]
    assert shapes["rppd_B"] == [db.DBox(-0.45, -1.63, 0.45, 1.63)]
    assert shapes["sg13_lv_nmos_C"] == []
    assert shapes["top"] == []


def test_no_resistor_fails(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    write_layout(source, ["sg13_lv_nmos_C"])
    result = run(str(source), str(target))
    assert result.returncode == 1
    assert "no rppd cell" in result.stderr
    assert not target.exists()


def test_missing_input_fails(tmp_path):
    result = run(str(tmp_path / "absent.gds"), str(tmp_path / "out.gds"))
    assert result.returncode != 0


def test_wrong_arguments_fail():
    assert run().returncode == 2

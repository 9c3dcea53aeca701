"""Committed generated files against their generators."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

GENERATED = [
    (["scripts/write_array.py"], "spice/cim_array.spice", ["spice/cim_array.spice"]),
    (["scripts/draw_branch_bias.py"], "xschem", ["xschem/cim_branch.sch", "xschem/cim_bias.sch"]),
    (["scripts/schematics/integrator.py"], "xschem/cim_integrator.sch", ["xschem/cim_integrator.sch"]),
    (["scripts/schematics/reference.py"], "xschem/cim_reference.sch", ["xschem/cim_reference.sch"]),
]


@pytest.mark.parametrize("script, target, files", GENERATED, ids=[entry[0][0] for entry in GENERATED])
def test_generated_file_is_current(tmp_path, script, target, files):
    print(f"running {script[0]} into {tmp_path}")
    out = tmp_path / os.path.basename(target) if target.endswith((".sch", ".spice")) else tmp_path
    result = subprocess.run([sys.executable, os.path.join(ROOT, *script[0].split("/")), str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in files:
        fresh = tmp_path / os.path.basename(name)
        with open(os.path.join(ROOT, name)) as committed, open(fresh) as written:
            assert committed.read() == written.read(), f"{name} differs from what {script[0]} writes"

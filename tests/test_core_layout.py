"""The drawn core against the project's own LU.b and wide-metal rules."""
import os
import subprocess
import sys

from printed import figures  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CORE_GDS = os.path.join(ROOT, "build", "core", "cim_core.gds")
SCRIPT = os.path.join(ROOT, "layout", "rules.py")


def test_core_keeps_both_rules():
    # build/core/cim_core.gds comes from make core, which make all runs first
    assert os.path.isfile(CORE_GDS), f"{CORE_GDS} is missing: run make core"
    print(f"measuring {CORE_GDS}")
    result = subprocess.run([sys.executable, SCRIPT, CORE_GDS, "--cell", "cim_core"],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lu_b_violations"] == 0
    assert values["wide_space_violations"] == 0
    assert values["lu_b_worst_um"] <= 20

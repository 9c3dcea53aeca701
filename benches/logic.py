"""Controller testbench and reset test in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = {
    "failures": Path("benches/logic/cim_control_tb.sv"),
    "unknown_outputs": Path("benches/logic/cim_control_reset.sv"),
}
RTL = [Path("rtl/cim_control.sv")]
GATES = [Path("build/control/cim_control.v"), Path("build/control/sg13g2_stdcell.v")]
KIT_PRIMITIVES = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")


class BenchError(Exception):
    pass


def netlists():
    """Return the sources of each netlist under test."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set")
    return {"RTL": RTL, "gate-level netlist": GATES + [Path(kit) / KIT_PRIMITIVES]}


def check_fresh():
    """Refuse a gate-level netlist older than the RTL that it comes from."""
    if GATES[0].is_file() and RTL[0].is_file() and GATES[0].stat().st_mtime < RTL[0].stat().st_mtime:
        raise BenchError(f"{GATES[0]} is older than {RTL[0]}, so run make control first")


def figure(output, name):
    """Return the one count that a bench printed under name."""
    values = re.findall(rf"^{name} = (\d+)$", output, re.M)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def run(bench, sources, folder, label):
    """Compile and run one bench on one netlist and return its output."""
    missing = [str(path) for path in [bench, *sources] if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    stem = f"{bench.stem}_{label.split()[0].split('-')[0].lower()}"
    program = folder / f"{stem}.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(program), str(bench), *map(str, sources)]
    print(f"compiling {bench.name} on the {label}", flush=True)
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog failed on {bench.name} with the {label}")
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout[-3000:] + result.stderr)
        raise BenchError(f"{bench.name} on the {label} stopped with exit code {result.returncode}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/logic")))
    arguments = parser.parse_args()
    arguments.folder.mkdir(parents=True, exist_ok=True)

    try:
        sources = netlists()
        check_fresh()
        totals = {}
        for name, bench in BENCHES.items():
            total = 0
            for label, netlist in sources.items():
                output = run(bench, netlist, arguments.folder.resolve(), label)
                count = figure(output, name)
                print(f"{bench.name} on the {label}: {count} {name.replace('_', ' ')}", flush=True)
                total += count
            totals[name] = total
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name, total in totals.items():
        print(f"{name} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

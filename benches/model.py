#!/usr/bin/env python3
"""Column model against the front-end transistors."""
import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.append(os.path.join(ROOT, "benches"))

from measure import MeasureError, endpoint_inl, ordered_by_k, read_header_table, read_table  # noqa: E402
from model import column  # noqa: E402

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
SIGMAS = os.path.join(ROOT, "model", "sigmas.toml")
YIELD_COLUMNS = 1000
YIELD_SEED = 1

# A line that voids a run, as signoff treats any ngspice error
FAILED_RUN = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                        r"no such vector|unknown subckt|could not find", re.IGNORECASE | re.MULTILINE)


BenchError = MeasureError


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    return {name: os.environ[name] for name in names}


def netlist_cells(path):
    with open(path) as stream:
        return {match.group(1).lower() for match in re.finditer(r"^\.subckt\s+(\S+)", stream.read(),
                                                               re.IGNORECASE | re.MULTILINE)}


def expand(path, supplied, seen=()):
    """Lines of a deck file with its includes read in, less the subcircuits that signoff supplies."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    out, dropping = [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if dropping:
            if keyword == ".ends":
                dropping = None
            continue
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in supplied:
            dropping = words[1]
            continue
        if keyword == ".include" and len(words) == 2:
            included = words[1].strip("\"'")
            if not os.path.isabs(included):
                included = os.path.join(ROOT, included)
            out += expand(included, supplied, seen + (path,))
            continue
        out.append(line)
    if dropping:
        raise BenchError(f"{path}: subcircuit {dropping} has no .ends")
    return out


def write_deck(name, source, env, supplied):
    """Deck in the run folder: the source's title, signoff's header and cells, the kit's logic cells, the body."""
    body = expand(source, supplied)
    kit_cells = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)
    lines = [body[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             f".include {kit_cells}"] + body[1:]
    path = os.path.join(env["SIGNOFF_DIR"], f"{name}.sp")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return path


def write_spiceinit(folder):
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {os.path.join(models, name)}" for name in OSDI]
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("\n".join(lines) + "\n")


def run_deck(name, deck, folder):
    """Run one deck in batch mode; its log must be clean and its figures are returned."""
    log = os.path.join(folder, f"{name}.log")
    print(f"model: running {name}", flush=True)
    start = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    with open(log) as stream:
        text = stream.read()
    print(f"model: {name} took {seconds:.0f} s", flush=True)
    if result.returncode != 0:
        raise BenchError(f"{name} exited {result.returncode}; see {log}")
    failed = FAILED_RUN.search(text)
    if failed:
        raise BenchError(f"{name}: {failed.group(0).strip()!r} in {log}")
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+) = (\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name}: {match.group(1)} reads {match.group(2)!r}") from None
    return values


def figure(values, name, deck):
    if name not in values or not math.isfinite(values[name]):
        raise BenchError(f"{deck} printed no finite {name}")
    return values[name]


def read_csv(path, header):
    """Rows of numbers of a comma table that starts with exactly 'header'."""
    return read_header_table(path, header, separator=",")


def read_sweep(path, header):
    """Rows of a table that ngspice's wrdata wrote with 'header' as its names."""
    return read_header_table(path, header)


# The sweeps start at 0.2 V and the model keeps 0.3 V and up. The first point of a sweep
# starts from no solution, and the off cells' floating nodes can settle there on another
# point than they do for the rest of the sweep.
LOWEST_BITLINE = 0.3


def branch_from_tables(folder):
    """Unit branch and off-cell leakage from the core's bitline sweeps."""
    header = ["v-sweep", "current"]
    on = read_sweep(os.path.join(folder, "model_row_on.txt"), header)
    off = read_sweep(os.path.join(folder, "model_rows_off.txt"), header)
    if [row[0] for row in on] != [row[0] for row in off]:
        raise BenchError("the sweeps with row 0 on and with every row off do not share their points")
    kept = [index for index, row in enumerate(on) if row[0] >= LOWEST_BITLINE - 1e-9]
    return column.Branch.from_bitline([on[index][0] for index in kept], [on[index][1] for index in kept],
                                      [off[index][1] for index in kept])


def mirror_from_tables(folder):
    """Mirror output on a grid of input current and VINT, and its input's bitline voltage."""
    rows = read_sweep(os.path.join(folder, "model_mirror.txt"), ["i-sweep", "vint", "input", "bitline", "output"])
    low = read_sweep(os.path.join(folder, "model_mirror_low.txt"), ["v-sweep", "vint", "input", "bitline", "output"])
    levels = sorted({round(row[1], 6) for row in rows})
    currents = sorted({round(row[0], 12) for row in rows})
    table = {(round(row[1], 6), round(row[0], 12)): row for row in rows}
    if len(table) != len(rows) or len(table) != len(levels) * len(currents):
        raise BenchError("the mirror sweep is not a full grid of input current and VINT")
    inputs = [[table[(level, current)][2] for level in levels] for current in currents]
    output = [[table[(level, current)][4] for level in levels] for current in currents]

    # Bitline from the middle VINT, which the cascode keeps from the input
    middle = levels[len(levels) // 2]
    bitline = sorted([(row[2], row[3]) for row in low]
                     + [(table[(middle, current)][2], table[(middle, current)][3]) for current in currents if current > 0])
    return column.Mirror([sum(row) / len(row) for row in inputs], levels, output,
                         [point[0] for point in bitline], [point[1] for point in bitline])


def integrator_from_tables(folder):
    capacitance = read_csv(os.path.join(folder, "model_capacitance.csv"), ["vint_v", "c_f"])
    reference = read_sweep(os.path.join(folder, "model_reference.txt"), ["v-sweep", "current"])
    return (column.Capacitor([row[0] for row in capacitance], [row[1] for row in capacitance]),
            column.Reference([row[0] for row in reference], [row[1] for row in reference]))


def kick_from_table(folder):
    rows = read_csv(os.path.join(folder, "model_vrst_kick.csv"), ["t_ns", "vrst_step_v"])
    return column.Kick([row[0] * 1e-9 for row in rows], [row[1] for row in rows])


def read_transistor_vint(path):
    """VINT of the front end at the end of each INTEGRATE, k = 0 to 16."""
    try:
        values = ordered_by_k(read_table(path, 2))
    except MeasureError as error:
        raise BenchError(str(error)) from None
    if len(values) != column.ROWS + 1:
        raise BenchError(f"{path} holds {len(values)} points, not {column.ROWS + 1}")
    return values


def read_sigmas(path):
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the sigmas in {path}: {error}") from None
    try:
        return column.Sigmas(**{name: float(data["sigma"][name]) for name in column.Sigmas.NAMES})
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path} lacks a sigma: {error}") from None


def largest(values):
    """Largest magnitude of a list, of either sign."""
    if not values:
        raise BenchError("no values")
    return max(abs(value) for value in values)


def largest_difference(first, second):
    """Largest |first(k) - second(k)| over k; both lists must cover the same k."""
    if len(first) != len(second):
        raise BenchError(f"{len(first)} model points against {len(second)} transistor points")
    return largest([a - b for a, b in zip(first, second)])


def write_model_table(path, vint_model, vint_transistor, inl_model, inl_transistor, codes):
    with open(path, "w") as stream:
        stream.write("k,vint_model_v,vint_transistor_v,inl_model_unit,inl_transistor_unit,code_model\n")
        for k in range(len(vint_model)):
            stream.write(f"{k},{vint_model[k]:.6f},{vint_transistor[k]:.6f},{inl_model[k]:.5f},"
                         f"{inl_transistor[k]:.5f},{codes[k]}\n")


def main(argv):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        supplied = netlist_cells(env["SIGNOFF_NETLIST"])
        write_spiceinit(folder)
        print(f"model: corner {env['SIGNOFF_CORNER']}, decks in {folder}", flush=True)

        # Block parameters
        values = {}
        for name in ("model_dc", "model_tran"):
            deck = write_deck(name, os.path.join(ROOT, "benches", f"{name}.sp"), env, supplied)
            values[name] = run_deck(name, deck, folder)
        tran_values = values["model_tran"]
        branch = branch_from_tables(folder)
        mirror = mirror_from_tables(folder)
        capacitor, reference = integrator_from_tables(folder)
        comparator = column.Comparator(figure(tran_values, "comparator_offset_mv", "model_tran") * 1e-3,
                                       figure(tran_values, "comparator_delay_ns", "model_tran") * 1e-9)
        vrst = figure(tran_values, "vrst_end_v", "model_tran")
        pedestal = figure(tran_values, "pedestal_mv", "model_tran") * 1e-3

        # Charge of the reset and steering edges, what the pedestal run holds beyond its leakage
        kick = kick_from_table(folder)
        model = column.Column(branch, mirror, capacitor, reference, comparator, vrst, 0.0, kick)
        model.injection = pedestal - model.rise(0, vrst)
        print(f"model: VRST {vrst:.5f} V, edges add {model.injection * 1e3:.3f} mV", flush=True)

        # Front-end transistors
        inl_deck = write_deck("inl", os.path.join(ROOT, "benches/inl.sp"), env, supplied)
        run_deck("inl", inl_deck, folder)
        vint_transistor = read_transistor_vint(os.path.join(folder, "inl.csv"))

        # Model figures
        vint_model = [model.vint_end(k) for k in range(column.ROWS + 1)]
        inl_model = endpoint_inl(vint_model)
        inl_transistor = endpoint_inl(vint_transistor)
        compression = endpoint_inl([model.column_current(k) for k in range(column.ROWS + 1)])
        codes = [model.code(k) for k in range(column.ROWS + 1)]
        write_model_table(os.path.join(folder, "model.csv"), vint_model, vint_transistor,
                          inl_model, inl_transistor, codes)
        for k in range(column.ROWS + 1):
            print(f"model: k = {k:2d}  bitline {model.bitline(k):.4f} V  VINT {vint_model[k]:.5f} V "
                  f"(transistors {vint_transistor[k]:.5f})  INL {inl_model[k]:+.4f} ({inl_transistor[k]:+.4f})  "
                  f"code {codes[k]}  crossing error {model.crossing_error(k):+.3f}")

        # Yield over drawn columns
        sigmas = read_sigmas(SIGMAS)
        passing = model.code_yield(sigmas, YIELD_COLUMNS, YIELD_SEED)
    except (BenchError, MeasureError, column.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"inl_difference_unit = {largest_difference(inl_model, inl_transistor):.5f}")
    print(f"inl_model_unit = {largest(inl_model):.5f}")
    print(f"inl_transistor_unit = {largest(inl_transistor):.5f}")
    print(f"compression_inl_unit = {largest(compression):.6f}")
    print(f"rout_min_gohm = {branch.rout_min(0.35, 0.9) / 1e9:.5g}")
    print(f"mirror_ratio = {mirror.ratio(1.6e-6, 0.58):.5f}")
    # Reference at the middle of the VINT range
    print(f"reference_na = {reference.current(vrst + 0.17) * 1e9:.4f}")
    print(f"comparator_delay_ns = {comparator.delay * 1e9:.3f}")
    print(f"comparator_offset_mv = {comparator.offset * 1e3:.3f}")
    print(f"vrst_kick_min_mv = {float(min(kick.step)) * 1e3:.3f}")
    print(f"code_yield_pct = {passing * 100:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Datasheet plots of a sign-off run."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import rout  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
MARKERS = {"tt": "o", "ss_cold": "s", "ff_hot": "^"}
OFFSETS = {"tt": -0.15, "ss_cold": 0.0, "ff_hot": 0.15}
CODE_KS = [0, 1, 5, 11, 16]
ROWS = 16
ROUT_LIMIT_GOHM = 1.0
MODEL_HEADER = ["k", "vint_model_v", "vint_transistor_v", "inl_model_unit", "inl_transistor_unit", "code_model"]
SIZE = (6.4, 4.2)
DPI = 100


class PlotError(Exception):
    pass


def require(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path} not found; the plot needs it")
    return path


def read_codes(path):
    """Codes of the codes bench by k, each decoded from the bench's bit voltages."""
    try:
        rows = measure.read_table(require(path), None)
        codes = {}
        for row in rows:
            if len(row) not in (8, 11):
                raise PlotError(f"{path} has a row of {len(row)} fields, not 8 or 11")
            k = row[0]
            if k != int(k) or int(k) in codes:
                raise PlotError(f"{path}: k = {k:g} is not a new whole number")
            codes[int(k)] = measure.decode_code(row[2:8], row[1])
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    if sorted(codes) != CODE_KS:
        raise PlotError(f"{path} holds k = {sorted(codes)}, not {CODE_KS}")
    return codes


def read_inl(path):
    """Transistor INL in units for k = 0, 1, 2, ..., by the fit of the inl bench."""
    try:
        voltages = measure.ordered_by_k(measure.read_table(require(path), 2))
        return measure.endpoint_inl(voltages)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


def read_model(path):
    """Columns of the model bench's table by name, each a list over k = 0 to 16, or None
    when the model has not been run."""
    if not os.path.exists(path):
        return None
    try:
        rows = measure.read_header_table(path, MODEL_HEADER, separator=",", least=1)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    columns = {name: [row[index] for row in rows] for index, name in enumerate(MODEL_HEADER)}
    if columns["k"] != [float(k) for k in range(ROWS + 1)]:
        raise PlotError(f"{path} does not hold one row for each k = 0 to {ROWS} in order")
    if any(code != int(code) for code in columns["code_model"]):
        raise PlotError(f"{path}: a model code is not a whole number")
    return columns


def read_rout(path):
    """Schematic Rout in GOhm against the bitline voltage, in sweep order."""
    try:
        points = rout.read_points(require(path))
    except (OSError, ValueError) as error:
        raise PlotError(str(error)) from None
    return sorted((voltage, resistance / 1e9) for voltage, resistance in points)


def read_rout_core(path):
    """Row 0's own Rout in GOhm on the drawn core, the off rows' share taken out."""
    try:
        units, _ = rout.unit_points(require(path), ROWS)
    except (OSError, ValueError) as error:
        raise PlotError(str(error)) from None
    return sorted((voltage, resistance / 1e9) for voltage, resistance in units)


def read_run(column, core):
    """Every table that the plots need, read before any plot is drawn."""
    tables = {"codes": {}, "inl": {}, "model": {}, "rout": {}, "rout_core": {}}
    for corner in CORNERS:
        print(f"reading {corner}")
        tables["codes"][corner] = read_codes(os.path.join(column, "codes", corner, "codes.csv"))
        model = read_model(os.path.join(column, "model", corner, "model.csv"))
        tables["model"][corner] = model
        if model is None:
            print(f"  model at {corner} not yet run, transistor INL from inl.csv")
            tables["inl"][corner] = read_inl(os.path.join(column, "inl", corner, "inl.csv"))
        tables["rout"][corner] = read_rout(os.path.join(column, "rout", corner, "rout.csv"))
        tables["rout_core"][corner] = read_rout_core(os.path.join(core, "rout", corner, "rout_core.csv"))
    return tables


def new_figure(title, caption):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    figure.text(0.01, 0.01, caption, fontsize=8, color="dimgray")
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return figure, axes


def save(figure, path):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def mark_not_run(axes, corners):
    axes.plot([], [], linestyle="--", color="gray", label=f"model not yet run ({', '.join(corners)})")


def plot_codes(tables, run, path):
    figure, axes = new_figure(f"Code against active cells k, run {run}",
                              "Markers from transistors (schematic, extracted core). Lines from the model.")

    # Draw the ideal code and its band
    ks = list(range(ROWS + 1))
    axes.fill_between(ks, [2 * k - 1 for k in ks], [2 * k + 1 for k in ks], color="0.85", label="2k ± 1")
    axes.plot(ks, [2 * k for k in ks], color="black", linewidth=0.8, label="2k")

    # Draw the transistor and model codes
    missing = []
    for corner in CORNERS:
        codes = tables["codes"][corner]
        axes.plot([k + OFFSETS[corner] for k in CODE_KS], [codes[k] for k in CODE_KS], linestyle="none",
                  marker=MARKERS[corner], color=COLOURS[corner], markersize=5, label=f"{corner} transistors")
        model = tables["model"][corner]
        if model is None:
            missing.append(corner)
        else:
            axes.step(ks, model["code_model"], where="mid", color=COLOURS[corner], linewidth=1,
                      label=f"{corner} model")
    if missing:
        mark_not_run(axes, missing)

    axes.set_xlabel("active cells k")
    axes.set_ylabel("CODE")
    axes.set_xticks(range(0, ROWS + 1, 2))
    axes.set_xlim(-0.5, ROWS + 0.5)
    axes.set_ylim(-1, 2 * ROWS + 3)
    axes.legend(fontsize=8, loc="upper left")
    save(figure, path)


def plot_inl(tables, run, path):
    figure, axes = new_figure(f"INL of VINT, endpoint fit, run {run}",
                              "Markers from transistors (schematic, extracted core). Dashed lines from the model.")

    # Draw the transistor and model INL
    missing = []
    for corner in CORNERS:
        model = tables["model"][corner]
        if model is None:
            missing.append(corner)
            inl = tables["inl"][corner]
            axes.plot(range(len(inl)), inl, marker=MARKERS[corner], markersize=4, linewidth=0.8,
                      color=COLOURS[corner], label=f"{corner} transistors")
            continue
        ks = [int(k) for k in model["k"]]
        axes.plot(ks, model["inl_transistor_unit"], marker=MARKERS[corner], markersize=4, linewidth=0.8,
                  color=COLOURS[corner], label=f"{corner} transistors")
        axes.plot(ks, model["inl_model_unit"], linestyle="--", linewidth=1.2, color=COLOURS[corner],
                  label=f"{corner} model")
    if missing:
        mark_not_run(axes, missing)

    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("active cells k")
    axes.set_ylabel("INL (unit)")
    axes.set_xticks(range(0, ROWS + 1, 2))
    axes.legend(fontsize=8, loc="best")
    save(figure, path)


def plot_rout(tables, run, path):
    figure, axes = new_figure(f"Unit branch Rout at 200 nA, run {run}",
                              "Solid lines from the schematic branch. Dashed from row 0 of the extracted core, "
                              "the off rows' share taken out.")

    # Draw the schematic branch and row 0 of the drawn core
    for corner in CORNERS:
        points = tables["rout"][corner]
        axes.plot([point[0] for point in points], [point[1] for point in points], marker=MARKERS[corner],
                  markersize=4, linewidth=1, color=COLOURS[corner], label=f"{corner} schematic")
        points = tables["rout_core"][corner]
        axes.plot([point[0] for point in points], [point[1] for point in points], linestyle="--",
                  linewidth=1, color=COLOURS[corner], label=f"{corner} extracted core")

    # Mark the rout row's limit
    axes.axhline(ROUT_LIMIT_GOHM, color="black", linestyle=":", linewidth=1.2, label="limit 1 GOhm")
    axes.set_xlabel("bitline voltage (V)")
    axes.set_ylabel("Rout (GOhm)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7, loc="upper left", ncol=2)
    save(figure, path)


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run.")
    parser.add_argument("--run", required=True, help="name of the run, such as its commit")
    parser.add_argument("--column", default="build/signoff/noumac/spec", help="spec folder of the column's run")
    parser.add_argument("--core", default="build/signoff/noumac_core/spec", help="spec folder of the core's run")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)

    # Read every table before drawing
    print(f"reading the column's run in {args.column} and the core's in {args.core}")
    try:
        for folder in (args.column, args.core):
            if not os.path.isdir(folder):
                raise PlotError(f"{folder} is not a folder; run the sign-off first")
        tables = read_run(args.column, args.core)
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    # Write the plots
    os.makedirs(args.out, exist_ok=True)
    plot_codes(tables, args.run, os.path.join(args.out, "datasheet_codes.png"))
    plot_inl(tables, args.run, os.path.join(args.out, "datasheet_inl.png"))
    plot_rout(tables, args.run, os.path.join(args.out, "datasheet_rout.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

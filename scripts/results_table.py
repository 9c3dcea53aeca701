#!/usr/bin/env python3
"""Results table of a sign-off run, in Markdown."""
import argparse
import csv
import os
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ff_hot"]


def read_rows(config):
    """Rows of a configuration and its includes, in order: name, about, limit text, unit, bench."""
    rows = []
    with open(config, "rb") as stream:
        data = tomllib.load(stream)
    include = data.get("include")
    if include:
        rows += read_rows(include)
    for spec in data.get("spec", []):
        limits = []
        if "min" in spec:
            limits.append(f"at least {spec['min']:g}")
        if "max" in spec:
            limits.append(f"at most {spec['max']:g}")
        bench = spec["figure"].split(".")[0]
        rows.append((spec["name"], spec.get("about", spec["name"]), ", ".join(limits), spec.get("unit", ""), bench))
    return rows


def read_values(path):
    """Figures by row and corner; sampled rows keep every sample, with the largest magnitude worst."""
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split()[0].rstrip(",")
            if corner not in CORNERS:
                raise ValueError(f"{path}: unknown corner in {record['where']!r}")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(
                (float(record["value"]), record["where"], record["netlist"]))
    return values


def cell(entries, lower_is_better):
    if not entries:
        return ""
    if len(entries) == 1:
        return f"{entries[0][0]:.4g}"
    worst = max(entries, key=lambda entry: entry[0]) if lower_is_better else min(entries, key=lambda entry: entry[0])
    return f"{worst[0]:.4g} (worst of {len(entries)})"


NETLISTS = {"schematic": "schematic", "layout": "extracted core"}


def sources(figures, with_core=False):
    """Netlists that a row's figures came from, in the words of the table. A bench that holds the
    drawn core runs it extracted, while signoff names the run after the schematic leaves beside it."""
    kinds = sorted({entry[2] for entries in figures.values() for entry in entries})
    unknown = [kind for kind in kinds if kind not in NETLISTS]
    if unknown:
        raise ValueError(f"unknown netlist {unknown[0]!r}")
    words = [NETLISTS[kind] for kind in kinds]
    if with_core and words == ["schematic"]:
        return "schematic, extracted core"
    return ", ".join(words)


HEADER = ["Row", "Limit", "Unit", "From", "tt", "ss_cold", "ff_hot"]


def table_rows(config, values_path, core_benches=(), labels=None):
    """Cells of the table, one list for each row of the configuration."""
    values = read_values(values_path)
    rows = []
    for name, about, limit, unit, bench in read_rows(config):
        figures = values.get(name, {})
        lower_is_better = limit.startswith("at most")
        cells = [cell(figures.get(corner, []), lower_is_better) for corner in CORNERS]
        if not any(cells):
            cells = ["not measured", "", ""]
        source = (labels or {}).get(bench) or sources(figures, bench in core_benches)
        about = about.replace("|", "\\|")
        rows.append([f"{name}: {about}", limit, unit, source, *cells])
    return rows


def table(config, values_path, core_benches=(), labels=None):
    """Markdown table of every row."""
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    for row in table_rows(config, values_path, core_benches, labels):
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"


def list_table(config, values_path, core_benches=(), labels=None):
    """reStructuredText list-table of every row."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [HEADER] + table_rows(config, values_path, core_benches, labels):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {text}" if text else "     -" for text in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Print the results table of a sign-off run.")
    parser.add_argument("config")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--core-benches", default="", help="benches whose deck holds the drawn core, comma-separated")
    parser.add_argument("--rst", action="store_true", help="write a reStructuredText list-table")
    parser.add_argument("--label", action="append", default=[], metavar="BENCH=TEXT",
                        help="words for the From column of a bench that runs no plain deck, such as the model")
    args = parser.parse_args(argv)
    for path in (args.config, args.values):
        if not os.path.isfile(path):
            print(f"error: {path} not found", file=sys.stderr)
            return 1
    print(f"reading {args.values}", file=sys.stderr)
    core_benches = [name for name in args.core_benches.split(",") if name]
    labels = {}
    for label in args.label:
        bench, separator, text = label.partition("=")
        if not separator or not bench or not text:
            print(f"error: --label {label!r} is not BENCH=TEXT", file=sys.stderr)
            return 1
        labels[bench] = text
    write = list_table if args.rst else table
    sys.stdout.write(write(args.config, args.values, core_benches, labels))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Crossing and mismatch records."""
import argparse
import importlib.util
import json
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

from model import column  # noqa: E402
GENERATED = "Written by scripts/write_records.py from the runs' logs; edit that script, not this file."

# Benches in the order of the record, with the block that each one shows
BENCH_BLOCKS = {
    "rout": "unit branch and bias generator",
    "vbn_step": "bias loop with every row switched on",
    "integrator": "mirror, integrator and reference steering",
    "comparator": "comparator",
    "dnl": "bitcell writes and the array's current steps",
    "wake": "header and reset release, controller on the kit's cells",
}

CLOCK_NS = 100.0


class RunError(ValueError):
    """A run whose output cannot be read as its figures."""


class Bound:
    """Bound of one figure; low and high are numbers or functions of the crossing's context."""

    def __init__(self, bench, figure, source, low=None, high=None, text=None, stretch=False):
        self.bench, self.figure, self.source = bench, figure, source
        self.low, self.high, self.text, self.stretch = low, high, text, stretch

    def limits(self, context):
        # Evaluate either end; an end that needs a figure that is missing gives None
        def value(end):
            if end is None or not callable(end):
                return end
            try:
                return end(context)
            except (KeyError, TypeError):
                return None
        return value(self.low), value(self.high)

    def describe(self):
        if self.text:
            return self.text
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return ", ".join(parts)

    def judge(self, value, context):
        # Return "met", "miss" or "unjudged"
        low, high = self.limits(context)
        if (self.low is not None and low is None) or (self.high is not None and high is None):
            return "unjudged"
        if not math.isfinite(value):
            return "miss"
        if low is not None and value < low:
            return "miss"
        if high is not None and value > high:
            return "miss"
        return "met"


def figure_of(context, bench, figure):
    # A figure that another bound needs must be printed once
    values = context["figures"][bench][figure]
    if len(values) != 1:
        raise KeyError(figure)
    return values[0]


def project_bounds():
    # Budgets of the plan's Blocks table and timing that no row of signoff/noumac.toml holds
    def vrst(context):
        return figure_of(context, "integrator", "vrst_mv")

    def comparator_delay_codes(context):
        return figure_of(context, "comparator", "delay_ns") / CLOCK_NS

    bounds = [
        Bound("rout", "i_off_na", "off-cell leakage, 0.2% of a unit", high=0.4),
        Bound("rout", "vrst_v", "VRST 0.40 V within 40 mV", low=0.36, high=0.44),
        Bound("rout", "vrst_rout_kohm", "VRST output resistance", high=200),
        Bound("vbn_step", "q_min_v", "every weight written to 1", low=lambda context: context["vdd"] / 2,
              text="at least VDD / 2"),
        Bound("integrator", "vrst_mv", "VRST 0.40 V within 40 mV", low=360, high=440),
        Bound("integrator", "swing_k16_mv", "VINT range, VRST to VRST + 340 mV", high=340),
        Bound("integrator", "bl_k16_mv", "bitline at full scale", low=350),
        Bound("integrator", "park_reference_mv", "parked inside the VINT range",
              low=lambda context: vrst(context) - 30, high=lambda context: vrst(context) + 340,
              text="VRST - 30 to VRST + 340 mV"),
        Bound("integrator", "park_mirror_mv", "parked inside the VINT range",
              low=lambda context: vrst(context) - 30, high=lambda context: vrst(context) + 340,
              text="VRST - 30 to VRST + 340 mV"),
        Bound("integrator", "discharge_codes_k16", "crossing at k = 16 within 1.5 - d/T late, 1.5 + d/T early",
              low=lambda context: 32 - 1.5 - comparator_delay_codes(context),
              high=lambda context: 32 + 1.5 - comparator_delay_codes(context),
              text="32 - 1.5 - d/T to 32 + 1.5 - d/T, d from the comparator bench"),
        Bound("dnl", "q_min_v", "every weight written to 1", low=lambda context: context["vdd"] / 2,
              text="at least VDD / 2"),
        Bound("wake", "vddl_edge_droop_mv", "VDDL droop", high=30),
        Bound("wake", "release_ns", "reset released at least 100 ns after EN", low=100),
    ]
    for name in ("gap_integ_on_ns", "gap_integ_off_ns", "gap_disch_on_ns", "gap_disch_off_ns"):
        bounds.append(Bound("integrator", name, "break before make, gap under 1 ns", low=0, high=1,
                            text="0 to 1"))
    return bounds


def specification_bounds(config):
    # Rows of the configuration and its includes whose figure a bench prints
    path = os.path.join(ROOT, config)
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    bounds = []
    if data.get("include"):
        bounds += specification_bounds(data["include"])
    for row in data.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if bench not in BENCH_BLOCKS or "statistic" in row:
            continue
        owner = "specification" if config.endswith(".limits.toml") else "project"
        bounds.append(Bound(bench, figure, f"{owner} row {row['name']}", low=row.get("min"), high=row.get("max"),
                            stretch=row.get("stretch", False)))
    return bounds


# Reading the runs' output

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
SUMMARY_FIELD = re.compile(rf"^([A-Za-z_]\w*)=({NUMBER})(?:\.\.({NUMBER}))?$")
LOG_FIGURE = re.compile(rf"^([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s+(?:at|from|to)=\s*(?:{NUMBER}))*\s*$")
MORE = re.compile(r"^(.*) and (\d+) more$")


def parse_summary(text, bench, corner):
    """Figures named in signoff's line 'BENCH CORNER: name=value, ...', which it cuts short."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if not lines:
        raise RunError(f"no figures of {bench} at {corner} in the output")
    if len(lines) > 1:
        raise RunError(f"{len(lines)} figure lines of {bench} at {corner}")
    fields = lines[0][len(prefix):].strip().split(", ")
    more = MORE.match(fields[-1])
    if more:
        fields[-1] = more.group(1)
    summary = {}
    for field in fields:
        match = SUMMARY_FIELD.match(field.strip())
        if not match:
            raise RunError(f"unreadable figure {field.strip()!r} of {bench} at {corner}")
        name, least, greatest = match.groups()
        if name in summary:
            raise RunError(f"figure {name} printed twice by {bench} at {corner}")
        summary[name] = (float(least), float(greatest if greatest is not None else least))
    return summary


def parse_log(text):
    """Every 'name = number' line of a run's log, in order, with repeats kept."""
    figures = {}
    for line in text.splitlines():
        match = LOG_FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def agrees(printed, values):
    # The summary rounds to about five digits
    least, greatest = min(values), max(values)
    return all(math.isclose(a, b, rel_tol=1e-3, abs_tol=1e-15) or (math.isnan(a) and math.isnan(b))
               for a, b in ((printed[0], least), (printed[1], greatest)))


def read_figures(folder, run):
    """Figures of one nominal run: its logs' lines, checked against signoff's own summary."""
    bench, corner = run["bench"], run["corner"]
    try:
        with open(os.path.join(folder, run["log"])) as stream:
            summary = parse_summary(stream.read(), bench, corner)
    except OSError as error:
        raise RunError(f"no run output ({error.strerror})") from None

    # Read the simulator's log and the post script's, where there is one
    run_folder = os.path.join(folder, run["out"], "spec", bench, corner)
    texts = []
    for name, needed in (("run.log", True), ("post.log", False)):
        path = os.path.join(run_folder, name)
        if not os.path.exists(path) and not needed:
            continue
        try:
            with open(path) as stream:
                texts.append(stream.read())
        except OSError as error:
            raise RunError(f"no {name} of the run ({error.strerror})") from None
    logged = parse_log("\n".join(texts))

    # Every figure that signoff printed must be in the logs with the same value
    for name, printed in summary.items():
        if name not in logged:
            raise RunError(f"figure {name} of the summary is not in the run's logs")
        if not agrees(printed, [float(value) for value in logged[name]]):
            raise RunError(f"figure {name} reads {logged[name]} in the logs against {printed} in the summary")
    return logged


def read_run(folder, run):
    # Return (figures, None) or (None, reason); a failed run is kept with its reason
    try:
        figures = read_figures(folder, run)
    except RunError as error:
        return None, f"{error}; exit {run['exit']}"
    if run["exit"] != 0:
        return None, f"exit {run['exit']} although figures were printed"
    return figures, None


def shown(values):
    # One value as printed, or the range of a name printed more than once
    if len(values) == 1:
        return values[0]
    numbers = [float(value) for value in values]
    return f"{min(numbers):g} to {max(numbers):g} ({len(values)} values)"


def read_manifest(folder, kind):
    path = os.path.join(folder, "manifest.json")
    try:
        with open(path) as stream:
            manifest = json.load(stream)
    except (OSError, json.JSONDecodeError) as error:
        raise RunError(f"{path}: {error}") from None
    if manifest.get("kind") != kind:
        raise RunError(f"{path} describes {manifest.get('kind')!r} runs, not {kind}")
    for key in ("command", "config", "commit", "modified", "runs"):
        if key not in manifest:
            raise RunError(f"{path} has no {key}")
    return manifest


# Tables

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            text = str(cell) if str(cell) != "" else " "
            lines.append(("   * - " if index == 0 else "     - ") + text)
    return lines + [""]


def run_description(manifest):
    text = f"commit {manifest['commit']}"
    if manifest["modified"]:
        text += " with uncommitted changes to tracked files"
    return text


def passive_text(corner):
    ends = {corner.get(name, "typ") for name in ("res", "cap")}
    return ends.pop() if len(ends) == 1 else f"res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}"


# Crossing record

def crossing_record(folder):
    manifest = read_manifest(folder, "crossings")
    corners = manifest["corners"]
    names = [corner["name"] for corner in corners]
    bounds = specification_bounds(manifest["config"]) + project_bounds()

    # Read every run, keeping failures
    figures = {name: {} for name in names}
    failures = {}
    for run in manifest["runs"]:
        if run["corner"] not in figures:
            raise RunError(f"run at unknown crossing {run['corner']}")
        values, reason = read_run(folder, run)
        if values is None:
            failures[(run["bench"], run["corner"])] = reason
        else:
            figures[run["corner"]][run["bench"]] = values
    for bench in BENCH_BLOCKS:
        for name in names:
            if not any(run["bench"] == bench and run["corner"] == name for run in manifest["runs"]):
                failures[(bench, name)] = "not run"

    # Judge every bounded figure at every crossing
    contexts = {}
    for corner in corners:
        numbers = {bench: {key: [float(value) for value in listed] for key, listed in values.items()}
                   for bench, values in figures[corner["name"]].items()}
        contexts[corner["name"]] = {"vdd": float(corner["vdd"]), "figures": numbers}
    verdicts = {}
    misses, unjudged = [], []
    for bound in bounds:
        for name in names:
            values = contexts[name]["figures"].get(bound.bench)
            if values is None:
                continue
            if bound.figure not in values:
                misses.append((bound, name, "not printed"))
                verdicts[(bound.bench, bound.figure, name, bound.source)] = "miss"
                continue
            # Every value printed under the name is judged
            judged = {bound.judge(value, contexts[name]) for value in values[bound.figure]}
            verdict = "miss" if "miss" in judged else "unjudged" if "unjudged" in judged else "met"
            verdicts[(bound.bench, bound.figure, name, bound.source)] = verdict
            if verdict == "miss":
                misses.append((bound, name, shown(figures[name][bound.bench][bound.figure])))
            elif verdict == "unjudged":
                unjudged.append((bound, name))

    lines = record_head("Crossings of the supply and temperature ranges")
    lines += [
        "Each block's shortest bench was run once at each crossing of the specification's supply",
        "and temperature ranges, without mismatch, on the netlists that the sign-off configuration",
        "gives it: the benches that hold the drawn core (vbn_step, dnl, wake) run it extracted, the",
        "others run the schematic leaves. Every run was",
        f"``signoff sim {manifest['config']} BENCH --corner NAME --samples 0``, started by",
        f"``{manifest['command']}`` on {run_description(manifest)}.",
        "",
        "Crossings",
        "---------",
        "",
    ]
    lines += list_table(["Crossing", "Process", "VDD (V)", "Temperature (C)", "Passives"],
                        [[corner["name"], corner["process"], f"{float(corner['vdd']):g}", f"{float(corner['temp']):g}",
                          passive_text(corner)] for corner in corners])

    # Summary of misses and failures
    lines += ["Misses and failures", "-------------------", ""]
    order = {bench: index for index, bench in enumerate(BENCH_BLOCKS)}
    misses.sort(key=lambda miss: (order[miss[0].bench], names.index(miss[1])))
    gating = [miss for miss in misses if not miss[0].stretch]
    stretch = [miss for miss in misses if miss[0].stretch]
    if not gating and not failures and not unjudged:
        lines += ["Every bounded figure met its bound at every crossing, and every run finished.", ""]
    for bound, name, value in gating:
        lines.append(f"- {bound.bench} ``{bound.figure}`` is {value} at {name}, against {bound.describe()} "
                     f"({bound.source}).")
    for bound, name in unjudged:
        lines.append(f"- {bound.bench} ``{bound.figure}`` at {name} was not judged, because a figure that "
                     f"its bound needs is missing ({bound.describe()}).")
    for (bench, name), reason in sorted(failures.items()):
        lines.append(f"- {bench} failed at {name}: {reason}.")
    if gating or failures or unjudged:
        lines.append("")
    for bound, name, value in stretch:
        lines.append(f"The stretch row {bound.source.split()[-1]} reads {value} at {name}, against "
                     f"{bound.describe()}; it gates nothing.")
    if stretch:
        lines.append("")

    # One table a bench
    lines += ["Figures", "-------", "",
              "A figure that misses its bound is marked (miss). A bound is a row of the specification",
              "or of the project, or else a budget of the project's plan, as named beside it.", ""]
    bounds_by_figure = {}
    for bound in bounds:
        bounds_by_figure.setdefault((bound.bench, bound.figure), []).append(bound)
    for bench, block in BENCH_BLOCKS.items():
        lines += [bench, "~" * len(bench), "", f"The {bench} bench shows the {block}.", ""]
        printed = []
        for name in names:
            for figure in figures[name].get(bench, {}):
                if figure not in printed:
                    printed.append(figure)
        rows = []
        for figure in printed:
            cells = [f"``{figure}``"]
            for name in names:
                value = figures[name].get(bench, {}).get(figure)
                if value is None:
                    cells.append("failed" if (bench, name) in failures else "not printed")
                    continue
                marks = {verdicts.get((bench, figure, name, bound.source))
                         for bound in bounds_by_figure.get((bench, figure), []) if not bound.stretch}
                cells.append(f"{shown(value)} (miss)" if "miss" in marks else shown(value))
            described = [f"{bound.describe()} ({bound.source}{', stretch' if bound.stretch else ''})"
                         for bound in bounds_by_figure.get((bench, figure), [])]
            cells.append("; ".join(described))
            rows.append(cells)
        for name in names:
            if (bench, name) in failures:
                rows.append([f"run at {name}"] + ["failed" if other == name else "" for other in names] + [""])
        lines += list_table(["Figure"] + names + ["Bound"], rows)

    # Run times
    lines += ["Run times", "---------", "",
              "Seconds of one core for each run, two runs at a time.", ""]
    seconds = {(run["bench"], run["corner"]): run["seconds"] for run in manifest["runs"]}
    rows = [[bench] + [f"{seconds[(bench, name)]:.0f}" if (bench, name) in seconds else "" for name in names]
            for bench in BENCH_BLOCKS]
    lines += list_table(["Bench"] + names, rows)
    total = sum(run["seconds"] for run in manifest["runs"]) / 60
    lines += [f"The {len(manifest['runs'])} runs took {total:.1f} minutes of one core in all.", ""]
    return lines, len(gating), len(failures) + len(unjudged)


def record_head(title):
    return [title, "=" * len(title), "", f".. {GENERATED}", ""]


# Mismatch record

ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (\S+)(?: (\S+))? \(([^)]*)\) at (.+)$")
SAMPLE_SUMMARY = re.compile(rf"^({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)$")


def parse_sampled(text, bench, row, figure, samples):
    """Row value, its where text and the figure's least, greatest and sigma over the samples."""
    rows = [ROW_LINE.match(line) for line in text.splitlines() if line.startswith(f"row {row},")]
    if len(rows) != 1 or rows[0] is None:
        raise RunError(f"no readable line of row {row}")
    match = rows[0]
    value, where = float(match.group(3)), match.group(6)
    if not re.search(rf"\b{samples} (?:samples|values)\b", where):
        raise RunError(f"row {row} does not read {samples} samples: {where!r}")
    prefix = f"{bench} tt mismatch: "
    summaries = [line[len(prefix):] for line in text.splitlines() if line.startswith(prefix)]
    if len(summaries) != 1:
        raise RunError(f"no mismatch summary of {bench} at tt")
    found = None
    for field in summaries[0].split(", "):
        name, _, rest = field.strip().partition("=")
        if name == figure:
            found = SAMPLE_SUMMARY.match(rest)
            if found is None:
                raise RunError(f"unreadable summary of {figure}: {rest!r}")
    if found is None:
        raise RunError(f"no summary of {figure} in the mismatch line")
    least, greatest, sigma = (float(found.group(index)) for index in (1, 2, 3))
    return {"value": value, "status": match.group(2), "where": where,
            "least": least, "greatest": greatest, "sigma": sigma}


UNIT_SIGMA_AIM = 0.023


def mismatch_record(folder, sigmas_path=None):
    manifest = read_manifest(folder, "mismatch")
    runs = {run["bench"]: run for run in manifest["runs"]}
    failures = {}
    results = {}
    wanted = {"unit": ("unit_sigma", "i_unit_na"), "dnl": ("dnl", "dnl_worst_unit")}
    for bench, (row, figure) in wanted.items():
        run = runs.get(bench)
        if run is None:
            failures[bench] = "not run"
            continue
        try:
            with open(os.path.join(folder, run["log"])) as stream:
                text = stream.read()
            results[bench] = parse_sampled(text, bench, row, figure, run["samples"])
            results[bench]["samples"] = run["samples"]
            results[bench]["seconds"] = run["seconds"]
        except OSError as error:
            failures[bench] = f"no run output ({error.strerror})"
        except RunError as error:
            failures[bench] = f"{error}; exit {run['exit']}"

    lines = record_head("Mismatch at the typical corner")
    lines += [
        "The unit, dnl and matching benches were run with mismatch samples, at tt on the",
        f"schematic netlists, with ``signoff sim {manifest['config']} BENCH --corner tt --samples N``,",
        f"started by ``{manifest['command']}`` on {run_description(manifest)}. The samples take signoff's",
        "fixed seeds 1 to N, so the 40 unit samples and 20 dnl samples of CI are among them.",
        "",
    ]
    misses = 0

    # Unit current
    lines += ["Unit current", "------------", ""]
    if "unit" in results:
        unit = results["unit"]
        count = unit["samples"]
        spread = unit["value"] / math.sqrt(2 * count)
        lines += list_table(["Figure", "Value"], [
            ["Samples", str(count)],
            ["Sigma over mean", f"{unit['value'] * 100:.3f}%"],
            ["Standard error of that sigma, sigma / sqrt(2N)", f"{spread * 100:.3f}%"],
            ["Interval of about 95%", f"{(unit['value'] - 2 * spread) * 100:.2f}% to "
                                      f"{(unit['value'] + 2 * spread) * 100:.2f}%"],
            ["Unit current, least to greatest", f"{unit['least']:g} to {unit['greatest']:g} nA"],
            ["Sigma of the unit current", f"{unit['sigma']:g} nA"],
            ["Limit of row unit_sigma (2.5%), held to these samples", unit["status"]],
            ["Run time, wall clock", f"{unit['seconds'] / 60:.1f} minutes"],
        ])
        if unit["value"] > UNIT_SIGMA_AIM:
            misses += 1
            lines += [f"The unit sigma over {count} samples is {unit['value'] * 100:.2f}%, above the 2.3% at which "
                      "the plan enlarges M1.", ""]
        else:
            lines += [f"The unit sigma over {count} samples is {unit['value'] * 100:.2f}%, within the 2.3% at which "
                      "the plan enlarges M1.", ""]
    else:
        lines += [f"The unit run failed: {failures['unit']}.", ""]

    # Differential nonlinearity
    lines += ["Differential nonlinearity", "-------------------------", ""]
    if "dnl" in results:
        dnl = results["dnl"]
        lines += list_table(["Figure", "Value"], [
            ["Samples", str(dnl["samples"])],
            ["Worst DNL of all samples", f"{dnl['value']:g} unit"],
            ["Worst DNL of a sample, least to greatest", f"{dnl['least']:g} to {dnl['greatest']:g} unit"],
            ["Sigma of the worst DNL over the samples", f"{dnl['sigma']:g} unit"],
            ["Limit of row dnl (0.5 unit), held to these samples", dnl["status"]],
            ["Run time, wall clock", f"{dnl['seconds'] / 60:.1f} minutes"],
        ])
        if dnl["value"] > 0.5:
            misses += 1
            lines += [f"The worst DNL, {dnl['value']:g} unit, is above the specification's 0.5 unit.", ""]
    else:
        lines += [f"The dnl run failed: {failures['dnl']}.", ""]

    # Model draws
    matching_lines, matching_failures = matching_record(folder, manifest, sigmas_path)
    lines += matching_lines
    return lines, misses, len(failures) + matching_failures


# Model draws from the matching bench

MATCHING_FIGURES = ("i_cell_a_na", "i_cell_b_na", "i_reference_na", "mirror_ratio", "comparator_offset_mv")
SIGMAS_GENERATED = "Written by scripts/write_records.py from the matching runs of make mismatch; edit that script, not this file."
SAMPLE_FOLDER = re.compile(r"^tt_sample_(\d+)$")


def matching_samples(folder, samples):
    """Figures of each sample of the matching bench, from each run's own log."""
    runs = os.path.join(folder, "spec", "matching")
    try:
        names = sorted(os.listdir(runs))
    except OSError as error:
        raise RunError(f"no sample folders ({error.strerror})") from None
    found = {}
    for name in names:
        match = SAMPLE_FOLDER.match(name)
        if not match:
            continue
        try:
            with open(os.path.join(runs, name, "run.log")) as stream:
                values = parse_log(stream.read())
        except OSError as error:
            raise RunError(f"{name} has no run log ({error.strerror})") from None
        row = {}
        for figure in MATCHING_FIGURES:
            if len(values.get(figure, [])) != 1:
                raise RunError(f"{name} prints {figure} {len(values.get(figure, []))} times, not once")
            try:
                row[figure] = float(values[figure][0])
            except ValueError:
                raise RunError(f"{name}: {figure} reads {values[figure][0]!r}") from None
            if not math.isfinite(row[figure]):
                raise RunError(f"{name}: {figure} is not finite")
        if row["i_cell_a_na"] <= 0 or row["i_cell_b_na"] <= 0 or row["i_reference_na"] <= 0 or row["mirror_ratio"] <= 0:
            raise RunError(f"{name}: a current or the mirror ratio is not positive")
        found[int(match.group(1))] = row
    if sorted(found) != list(range(1, samples + 1)):
        raise RunError(f"samples {sorted(found)[:3]}... found, not 1 to {samples}")
    return [found[number] for number in range(1, samples + 1)]


def sample_sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def sample_covariance(first, second):
    mean_first, mean_second = sum(first) / len(first), sum(second) / len(second)
    return sum((a - mean_first) * (b - mean_second) for a, b in zip(first, second)) / (len(first) - 1)


def matching_sigmas(rows):
    """Sigmas that the model draws, from the logarithms of each sample's figures. Cells a and b
    share the bias, so their covariance is the common part and their difference the cell part.
    The reference shares the same common part, which its ratio to the cells' mean takes out."""
    if len(rows) < 3:
        raise RunError(f"{len(rows)} samples are too few for a sigma")
    cell_a = [math.log(row["i_cell_a_na"]) for row in rows]
    cell_b = [math.log(row["i_cell_b_na"]) for row in rows]
    reference = [math.log(row["i_reference_na"]) for row in rows]
    cell = sample_sigma([a - b for a, b in zip(cell_a, cell_b)]) / math.sqrt(2)
    common_variance = sample_covariance(cell_a, cell_b)
    reference_variance = sample_sigma([r - (a + b) / 2 for r, a, b in zip(reference, cell_a, cell_b)]) ** 2 - cell ** 2 / 2
    return {
        "unit_cell": cell,
        "unit_common": math.sqrt(max(common_variance, 0.0)),
        "mirror_ratio": sample_sigma([math.log(row["mirror_ratio"]) for row in rows]),
        "reference": math.sqrt(max(reference_variance, 0.0)),
        "comparator_offset_v": sample_sigma([row["comparator_offset_mv"] for row in rows]) * 1e-3,
    }, {"common_variance": common_variance, "reference_variance": reference_variance}


def write_sigmas(path, sigmas, manifest, samples):
    lines = [f"# {SIGMAS_GENERATED}",
             f"# {samples} samples of the matching bench at tt, {run_description(manifest)}.",
             "", "[sigma]"]
    lines += [f"{name} = {sigmas[name]:.6g}" for name in ("unit_cell", "unit_common", "mirror_ratio",
                                                            "reference", "comparator_offset_v")]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def matching_record(folder, manifest, sigmas_path):
    """Lines of the model-draws section and the number of failed runs."""
    lines = ["Model draws", "-----------", ""]
    run = next((run for run in manifest["runs"] if run["bench"] == "matching"), None)
    if run is None:
        return lines + ["The matching run failed: not run.", ""], 1
    try:
        rows = matching_samples(os.path.join(folder, run["out"]), run["samples"])
        sigmas, variances = matching_sigmas(rows)
    except RunError as error:
        return lines + [f"The matching run failed: {error}; exit {run['exit']}.", ""], 1
    lines += [
        "The matching bench holds two cells at a 0.6 V bitline, the reference array, the mirror at",
        "1.6 uA and the comparator, all on one bias generator. The model draws each column's",
        "mismatch from these sigmas, which are written to the model's own file with this record.",
        "",
    ]
    offsets = [row["comparator_offset_mv"] for row in rows]
    ratios = [row["mirror_ratio"] for row in rows]
    lines += list_table(["Figure", "Value"], [
        ["Samples", str(run["samples"])],
        ["Unit, cell to cell", f"{sigmas['unit_cell'] * 100:.3f}%"],
        ["Unit, common to every cell through the bias", f"{sigmas['unit_common'] * 100:.3f}%"],
        ["Unit in all", f"{math.hypot(sigmas['unit_cell'], sigmas['unit_common']) * 100:.3f}%"],
        ["Reference current against the cells", f"{sigmas['reference'] * 100:.3f}%"],
        ["Mirror ratio", f"{sigmas['mirror_ratio'] * 100:.3f}%"],
        ["Mirror ratio, least to greatest", f"{min(ratios):.4f} to {max(ratios):.4f}"],
        ["Comparator offset", f"{sigmas['comparator_offset_v'] * 1e3:.3f} mV"],
        ["Comparator offset, mean", f"{sum(offsets) / len(offsets):.3f} mV"],
        ["Comparator offset, least to greatest", f"{min(offsets):.3f} to {max(offsets):.3f} mV"],
        ["Run time, wall clock", f"{run['seconds'] / 60:.1f} minutes"],
    ])
    if variances["common_variance"] < 0:
        lines += ["The two cells' covariance came out negative, so the common part is drawn as 0.", ""]
    if variances["reference_variance"] < 0:
        lines += ["The reference's own variance came out negative after the cells' share was taken out, "
                  "so it is drawn as 0.", ""]
    if sigmas_path:
        write_sigmas(sigmas_path, sigmas, manifest, run["samples"])
        lines += [f"The sigmas are in ``{os.path.relpath(os.path.abspath(sigmas_path), ROOT)}``.", ""]
    return lines, 0


# Whole column with mismatch against the model

COLUMN_KS = (16, 1)
MODEL_COLUMNS = 1000
MODEL_SEED = 1
SAMPLE_FOLDER_COLUMN = re.compile(r"^tt_sample_(\d+)$")
RUN_MARK = ".. run on commit "
MODEL_LINE = re.compile(rf"^model: k = +(\d+) .* code (\d+) +crossing error ({NUMBER})\s*$")
DECK_FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")


def one_figure(values, name, where):
    listed = values.get(name, [])
    if len(listed) != 1:
        raise RunError(f"{where} prints {name} {len(listed)} times, not once")
    try:
        value = float(listed[0])
    except ValueError:
        raise RunError(f"{where}: {name} reads {listed[0]!r}") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: {name} is not finite")
    return value


def column_figures(values, where):
    """Code, crossing error in clocks and comparator delay in ns of each k, and the flipped cells."""
    figures = {"flipped": one_figure(values, "weights_flipped", where)}
    for k in COLUMN_KS:
        figures[k] = {"code": one_figure(values, f"code_k{k}", where),
                      "crossing": one_figure(values, f"crossing_error_k{k}", where),
                      "delay_ns": one_figure(values, f"delay_ns_k{k}", where)}
    return figures


def run_logs(folder):
    # The deck's log and its post script's, where there is one
    texts = []
    for name, needed in (("run.log", True), ("post.log", False)):
        path = os.path.join(folder, name)
        if not os.path.exists(path) and not needed:
            continue
        try:
            with open(path) as stream:
                texts.append(stream.read())
        except OSError as error:
            raise RunError(f"no {name} in {folder} ({error.strerror})") from None
    return parse_log("\n".join(texts))


def column_samples(folder, samples):
    """Figures of each sample of the column_mismatch bench, from each run's own logs."""
    runs = os.path.join(folder, "spec", "column_mismatch")
    try:
        names = sorted(os.listdir(runs))
    except OSError as error:
        raise RunError(f"no sample folders ({error.strerror})") from None
    found = {}
    for name in names:
        match = SAMPLE_FOLDER_COLUMN.match(name)
        if match:
            found[int(match.group(1))] = column_figures(run_logs(os.path.join(runs, name)), name)
    if sorted(found) != list(range(1, samples + 1)):
        raise RunError(f"samples {sorted(found)} found, not 1 to {samples}")
    return [found[number] for number in range(1, samples + 1)]


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def deck_figures(path):
    """Figures that a model deck printed as 'name = value' in its log."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise RunError(f"cannot read {path} ({error.strerror})") from None
    values = {}
    for line in text.splitlines():
        match = DECK_FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def model_column(folder):
    """The model bench's column, rebuilt from the tables and figures of its run, and checked
    against the code and crossing error that the bench printed for each k of the record."""
    bench = model_bench()
    try:
        values = deck_figures(os.path.join(folder, "model_tran.log"))
        needed = ("comparator_offset_mv", "comparator_delay_ns", "vrst_end_v", "pedestal_mv")
        missing = [name for name in needed if not math.isfinite(values.get(name, math.nan))]
        if missing:
            raise RunError(f"model_tran printed no {', '.join(missing)}")
        capacitor, reference = bench.integrator_from_tables(folder)
        model = column.Column(bench.branch_from_tables(folder), bench.mirror_from_tables(folder), capacitor,
                              reference, column.Comparator(values["comparator_offset_mv"] * 1e-3,
                                                           values["comparator_delay_ns"] * 1e-9),
                              values["vrst_end_v"], 0.0, bench.kick_from_table(folder))
        model.injection = values["pedestal_mv"] * 1e-3 - model.rise(0, model.vrst)
        try:
            with open(os.path.join(folder, "command.log")) as stream:
                text = stream.read()
        except OSError as error:
            raise RunError(f"no command.log of the model run ({error.strerror})") from None
        printed = {}
        for line in text.splitlines():
            match = MODEL_LINE.match(line.strip())
            if match:
                printed[int(match.group(1))] = (int(match.group(2)), float(match.group(3)))
        for k in COLUMN_KS:
            if k not in printed:
                raise RunError(f"the model run printed no line for k = {k}")
            code, error = model.code(k), model.crossing_error(k)
            if code != printed[k][0] or abs(error - printed[k][1]) > 6e-4:
                raise RunError(f"the rebuilt model gives code {code} and crossing error {error:+.3f} at k = {k}, "
                               f"the model run {printed[k][0]} and {printed[k][1]:+.3f}")
    except (bench.BenchError, column.ModelError) as error:
        raise RunError(f"model run: {error}") from None
    return model


def crossing_times(model, start, trip, reference_scale):
    """Time after the DISCHARGE edge at which VINT last falls through trip plus VRST's kick,
    followed exactly as Column.code_at follows it; NaN where VINT never lies above."""
    start, trip = np.broadcast_arrays(np.asarray(start, dtype=float), np.asarray(trip, dtype=float))
    voltage, charge = model.charge_table()
    times = np.arange(0.0, model.kick.time[-1] + column.KICK_STEP / 2, column.KICK_STEP)
    spent = np.multiply.outer(times, np.broadcast_to(reference_scale, start.shape))
    left = np.interp(start, voltage, charge) - spent
    vint = np.interp(left, charge, voltage, left=voltage[0])
    above = vint - (trip + model.kick(times)[(...,) + (None,) * start.ndim]) > 0
    last = len(times) - 1 - np.argmax(above[::-1], axis=0)
    in_window = np.where(last < len(times) - 1, times[np.minimum(last + 1, len(times) - 1)], 0.0)
    later = model.discharge_time(start, trip) / reference_scale
    crossing = np.where(above[-1], later, in_window)
    return np.where(above.any(axis=0), crossing, np.nan)


def drawn_conversion(model, k, common, cells, mirror, reference, offset):
    """Code, crossing error and comparator delay of drawn columns at k, with rows 0 to k - 1
    active and each draw applied as Column.code_yield applies it."""
    start = model.start()
    cell_sum = k + cells[:, :k].sum(axis=1)
    gain = (1 + common) * (cell_sum / k if k else 1.0) / (1 + mirror)
    vint = start + model.rise(k, start) * gain
    scale = (1 + common) * (1 + reference)
    trip = model.trip(offset)
    crossing = crossing_times(model, vint, np.full_like(vint, model.vrst), scale)
    switch = crossing_times(model, vint, trip, scale) + model.comparator.delay
    codes = model.code_at(vint, trip, scale)
    if np.any(column.code_from_switch(np.where(np.isnan(switch), -column.PERIOD, switch)) != codes):
        raise RunError(f"the switching times at k = {k} give other codes than the model's own")
    return {"code": codes, "crossing": crossing / column.PERIOD - 2 * k, "delay_ns": (switch - crossing) * 1e9}


def model_draws(model, sigmas, columns=MODEL_COLUMNS, seed=MODEL_SEED):
    """Each k of the record over the columns that the model's yield draws, in its order of draws."""
    generator = np.random.default_rng(seed)
    common = generator.normal(0, sigmas.unit_common, columns)
    cells = generator.normal(0, sigmas.unit_cell, (columns, column.ROWS))
    mirror = generator.normal(0, sigmas.mirror_ratio, columns)
    reference = generator.normal(0, sigmas.reference, columns)
    offset = generator.normal(0, sigmas.comparator_offset_v, columns)
    return {k: drawn_conversion(model, k, common, cells, mirror, reference, offset) for k in COLUMN_KS}


def mean_and_sigma(values):
    values = [float(value) for value in values]
    mean = sum(values) / len(values)
    return mean, sample_sigma(values) if len(values) > 1 else 0.0


def sigma_ratio_interval(samples, z=1.96):
    """Interval of about 95% of a sample sigma over the true one, from N - 1 degrees of freedom
    (Wilson and Hilferty's approximation of the chi-square quantiles)."""
    dof = samples - 1
    quantile = [dof * (1 - 2 / (9 * dof) + side * z * math.sqrt(2 / (9 * dof))) ** 3 for side in (-1, 1)]
    return math.sqrt(quantile[0] / dof), math.sqrt(quantile[1] / dof)


def agreement(transistor, model):
    """Whether the transistors' mean and sigma could come from the model's draws: the mean within
    two standard errors of the model's, the sigma within its interval of about 95%."""
    count = len(transistor)
    mean_t, sigma_t = mean_and_sigma(transistor)
    mean_m, sigma_m = mean_and_sigma(model)
    low, high = sigma_ratio_interval(count)
    standard_error = sigma_m / math.sqrt(count)
    parts = []
    if abs(mean_t - mean_m) > 2 * standard_error:
        errors = (mean_t - mean_m) / standard_error if standard_error > 0 else math.inf
        parts.append(f"mean {abs(mean_t - mean_m):.3g} {'above' if mean_t > mean_m else 'below'} "
                     f"the model's, {abs(errors):.1f} standard errors")
    ratio = sigma_t / sigma_m if sigma_m > 0 else math.inf
    if not low <= ratio <= high:
        parts.append(f"sigma {ratio:.2f} times the model's, outside {low:.2f} to {high:.2f}")
    return {"mean_t": mean_t, "sigma_t": sigma_t, "mean_m": mean_m, "sigma_m": sigma_m, "ratio": ratio,
            "parts": parts}


COLUMN_FIGURES = (("crossing", "Crossing error", "clock"), ("delay_ns", "Comparator delay after VINT crosses VRST", "ns"),
                  ("switch", "Switching time less 2k", "clock"), ("code", "Code", ""))


def with_switch(figures):
    # Switching time after the DISCHARGE edge less 2k, the crossing error plus the delay
    return {**figures, "switch": figures["crossing"] + figures["delay_ns"] / CLOCK_NS}


def column_run_section(folder, manifest, sigmas_path):
    """Lines of one run's section and the number of failed runs."""
    lines = [f"{RUN_MARK}{manifest['commit']}", "", f"Run on {run_description(manifest)}",
             "-" * len(f"Run on {run_description(manifest)}"), ""]
    runs = {(run["bench"], run["samples"] > 0): run for run in manifest["runs"]}
    failures = []

    # Transistors, nominal and sampled
    nominal, samples = None, None
    run = runs.get(("column_mismatch", False))
    if run is not None:
        values, reason = read_run(folder, run)
        if values is None:
            failures.append(f"the nominal column run failed: {reason}")
        else:
            try:
                nominal = column_figures(values, "the nominal run")
            except RunError as error:
                failures.append(f"the nominal column run failed: {error}")
    run = runs.get(("column_mismatch", True))
    if run is None:
        failures.append("the sampled column run was not run")
    else:
        try:
            samples = column_samples(os.path.join(folder, run["out"]), run["samples"])
        except RunError as error:
            failures.append(f"the sampled column run failed: {error}; exit {run['exit']}")

    # Model, from the model bench's run and the sigmas
    draws, model_nominal, unkicked = None, None, None
    run = runs.get(("model", False))
    if run is None:
        failures.append("the model bench was not run")
    else:
        try:
            if run["exit"] != 0:
                raise RunError(f"exit {run['exit']}")
            model = model_column(os.path.join(folder, run["out"], "spec", "model", "tt"))
            sigmas = model_bench().read_sigmas(sigmas_path)
            draws = model_draws(model, sigmas)
            unkicked = {k: model.crossing_error(k) for k in COLUMN_KS}
            zero = type(sigmas)(*(0.0 for _ in sigmas.NAMES))
            model_nominal = model_draws(model, zero, columns=1)
        except (RunError, ValueError) as error:
            failures.append(f"the model failed: {error}")

    seconds = {(run["bench"], run["samples"] > 0): run["seconds"] for run in manifest["runs"]}
    sample_count = len(samples) if samples else 0
    lines += [
        f"The column ran at tt with {sample_count} mismatch samples"
        + (" and once without mismatch" if nominal else "")
        + f", and the model bench ran once at tt, by ``{manifest['command']}``. The model drew {MODEL_COLUMNS:,} columns with "
        f"seed {MODEL_SEED} from ``{os.path.relpath(os.path.abspath(sigmas_path), ROOT)}``, the draws of its yield.",
        "",
    ]
    names = {("column_mismatch", False): "the nominal column", ("model", False): "the model bench",
             ("column_mismatch", True): "the samples"}
    times = [f"{names[key]} ran for {seconds[key] / 60:.1f} minutes" for key in names if key in seconds]
    if times:
        text = ", ".join(times[:-1]) + (" and " if len(times) > 1 else "") + times[-1]
        lines += [text[0].upper() + text[1:] + f" of wall clock, the samples on {manifest.get('workers', 3)} cores.",
                  ""]
    sampled = runs.get(("column_mismatch", True))
    if sampled is not None and sampled["exit"] != 0 and samples:
        try:
            with open(os.path.join(folder, sampled["log"])) as stream:
                summary = stream.read()
        except OSError:
            summary = ""
        rerun = sorted({int(number) for number in re.findall(r"post of bench column_mismatch exited.*?"
                                                              r"tt_sample_(\d+)/post\.log", summary)})
        text = (f"signoff exited {sampled['exit']} for the samples, although every sample's figures were read "
                f"(its log is ``{sampled['log']}`` in the run folder).")
        if rerun:
            text += (" The post script failed in the run for sample " + ", ".join(str(number) for number in rerun)
                     + ", and those figures come from the bench's present post script, run again on the tables "
                       "that the simulation wrote.")
        lines += [text, ""]
    for failure in failures:
        lines += [f"The record is incomplete: {failure}.", ""]

    # Each sample
    if samples:
        rows = []
        for number, figures in enumerate(samples, start=1):
            cells = [str(number)]
            for k in COLUMN_KS:
                item = figures[k]
                cells += [f"{item['code']:.0f}", f"{item['crossing']:+.3f}", f"{item['delay_ns']:.1f}"]
            cells.append(f"{figures['flipped']:.0f}")
            rows.append(cells)
        if nominal:
            cells = ["nominal"]
            for k in COLUMN_KS:
                item = nominal[k]
                cells += [f"{item['code']:.0f}", f"{item['crossing']:+.3f}", f"{item['delay_ns']:.1f}"]
            rows.append(cells + [f"{nominal['flipped']:.0f}"])
        header = ["Sample"]
        for k in COLUMN_KS:
            header += [f"Code, k = {k}", f"Crossing error, k = {k} (clock)", f"Delay, k = {k} (ns)"]
        lines += ["Each sample", "~~~~~~~~~~~", ""]
        lines += list_table(header + ["Weights flipped"], rows)
        outside = [(number, k, figures[k]["code"]) for number, figures in enumerate(samples, start=1)
                   for k in COLUMN_KS if abs(figures[k]["code"] - 2 * k) > 1]
        if outside:
            lines += ["Codes outside 2k +- 1: " + ", ".join(f"sample {number} reads {code:.0f} at k = {k}"
                                                            for number, k, code in outside) + ".", ""]
        else:
            lines += ["Every sample's codes lie within 1 of 2k.", ""]

    # Against the model
    if samples and draws:
        lines += ["Against the model", "~~~~~~~~~~~~~~~~~", ""]
        rows, parted = [], []
        for k in COLUMN_KS:
            transistor = [with_switch(figures[k]) for figures in samples]
            drawn = with_switch(draws[k])
            model_zero = with_switch(model_nominal[k])
            for key, name, unit in COLUMN_FIGURES:
                model_values = [value for value in drawn[key] if math.isfinite(value)]
                found = agreement([item[key] for item in transistor], model_values)
                nominal_t = [f"{with_switch(nominal[k])[key]:.3f}"] if nominal else []
                rows.append([f"{name}, k = {k}" + (f" ({unit})" if unit else "")] + nominal_t +
                            [f"{found['mean_t']:.3f}", f"{found['sigma_t']:.3f}",
                             f"{float(model_zero[key][0]):.3f}", f"{found['mean_m']:.3f}", f"{found['sigma_m']:.3f}",
                             "; ".join(found["parts"]) if found["parts"] else "agree"])
                if found["parts"]:
                    parted.append(f"{name[0].lower() + name[1:]} at k = {k}, with its " + " and its ".join(found["parts"]))
        lines += list_table(["Figure"] + (["Transistors, nominal"] if nominal else []) + ["Transistors, mean", "Transistors, sigma",
                             "Model, nominal", "Model, mean", "Model, sigma", "Where they part"], rows)
        lines += ["The model follows VINT through VRST's step after the DISCHARGE edge, as its codes do. Without "
                  "that step its nominal crossing errors are "
                  + " and ".join(f"{unkicked[k]:+.3f} at k = {k}" for k in COLUMN_KS) + " (Column.crossing_error).", ""]
        low, high = sigma_ratio_interval(len(samples))
        lines += [f"A mean parts from the model's where it lies more than two standard errors (the model's sigma "
                  f"over the square root of {len(samples)}) away, and a sigma where its ratio to the model's lies "
                  f"outside {low:.2f} to {high:.2f}, the interval of about 95% for {len(samples)} samples.", ""]
        if parted:
            lines += ["The transistors part from the model in the " + "; in the ".join(parted) + ".", ""]
        else:
            lines += ["The transistors agree with the model in every figure, as far as "
                      f"{len(samples)} samples can tell.", ""]
    return lines, len(failures)


def column_mismatch_record(folder, record_path, sigmas_path):
    manifest = read_manifest(folder, "column_mismatch")
    section, failures = column_run_section(folder, manifest, sigmas_path)

    # Keep the first run's section of the record as it stands, unless this run is on its commit
    kept = []
    if os.path.exists(record_path):
        with open(record_path) as stream:
            old = stream.read().splitlines()
        marks = [index for index, line in enumerate(old) if line.startswith(RUN_MARK)]
        if marks and old[marks[0]][len(RUN_MARK):].strip() != manifest["commit"]:
            end = marks[1] if len(marks) > 1 else len(old)
            kept = old[marks[0]:end]
            while kept and not kept[-1].strip():
                kept.pop()
            kept.append("")

    lines = record_head("Whole column with mismatch")
    lines += [
        "The whole column, with the extracted core and the controller in d_cosim as in the codes",
        "bench, converts k = 16 and then k = 1 after a write of 0xFFFF and the wake, at tt with",
        "signoff's fixed mismatch seeds. Each conversion's crossing error is the time VINT crosses",
        "VRST after the DISCHARGE edge, in clocks, less 2k, and the delay is the comparator's",
        "switching after that crossing, which holds its offset. The model draws the same figures",
        "from its own parameters at tt and the sigmas of the matching record, through the code path",
        "of its yield. When the record is written again, the first run's section is kept as it stands",
        "and the new run's section follows it.",
        "",
    ]
    return lines + kept + section, 0, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["crossings", "mismatch", "column_mismatch"])
    parser.add_argument("folder", help="folder of the runs, with manifest.json")
    parser.add_argument("record", help="reStructuredText file to write")
    parser.add_argument("--sigmas", help="model sigmas file to write from the matching runs (mismatch), "
                                         "or to draw from (column_mismatch)")
    arguments = parser.parse_args()

    # Read the runs and write the record, failures included
    print(f"records: reading the {arguments.kind} runs in {arguments.folder}")
    try:
        if arguments.kind == "crossings":
            lines, misses, failures = crossing_record(arguments.folder)
        elif arguments.kind == "column_mismatch":
            lines, misses, failures = column_mismatch_record(arguments.folder, arguments.record,
                                                             arguments.sigmas or os.path.join(ROOT, "model", "sigmas.toml"))
        else:
            lines, misses, failures = mismatch_record(arguments.folder, arguments.sigmas)
    except RunError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(arguments.record)), exist_ok=True)
    with open(arguments.record, "w") as stream:
        stream.write("\n".join(lines).rstrip() + "\n")
    print(f"records: wrote {arguments.record}, {misses} misses, {failures} failed or unjudged")

    # A run that failed or could not be read fails the command
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

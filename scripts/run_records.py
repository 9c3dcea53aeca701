#!/usr/bin/env python3
"""Crossing and mismatch runs."""
import argparse
import json
import os
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# Shortest bench of each block, longest first so that two workers finish together
CROSSING_BENCHES = ["wake", "integrator", "dnl", "vbn_step", "rout", "comparator"]

# Bench, samples; each at the typical corner
MISMATCH_RUNS = [("unit", 200), ("dnl", 100), ("matching", 100)]

# Whole column with mismatch at the typical corner, beside its nominal run and the model's parameters
COLUMN_SAMPLES = 10


def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True)
    return result.stdout.strip()


def describe_commit():
    # Name the commit, and say whether tracked files differ from it
    return {"commit": git("rev-parse", "--short", "HEAD"),
            "modified": bool(git("status", "--porcelain", "--untracked-files=no"))}


def own_corners(config):
    # Corners written in this file, not those of its includes
    with open(os.path.join(ROOT, config), "rb") as stream:
        data = tomllib.load(stream)
    corners = data.get("corner", [])
    if not corners:
        raise ValueError(f"{config} adds no [[corner]]")
    return corners


def run_one(job, total, lock_print):
    number, config, bench, corner, samples, cores, folder = job
    log = os.path.join(folder, f"{bench}.log")
    out = os.path.join(folder, bench)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples),
               "-j", str(cores), "--out", out]
    lock_print(f"[{number}/{total}] {bench} at {corner}: started")
    start = time.monotonic()
    with open(log, "w") as stream:
        # A run that cannot start is kept as a failed run with the reason in its log.
        try:
            code = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            stream.write(f"could not start signoff: {error}\n")
            code = 127
    seconds = time.monotonic() - start
    lock_print(f"[{number}/{total}] {bench} at {corner}: exit {code} after {seconds:.0f} s")
    return {"bench": bench, "corner": corner, "samples": samples, "command": " ".join(command),
            "log": os.path.relpath(log, folder), "out": os.path.relpath(out, folder),
            "exit": code, "seconds": round(seconds, 1)}


def run_all(jobs, workers):
    lock = threading.Lock()

    def lock_print(text):
        with lock:
            print(text, flush=True)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_one(job, len(jobs), lock_print), jobs))


def fresh_folder(folder):
    # Start empty so that no log of an earlier run is read as this one's
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)


def crossings(arguments):
    corners = own_corners(arguments.config)
    fresh_folder(arguments.out)

    # One run a bench and crossing, without mismatch
    jobs = []
    for bench in CROSSING_BENCHES:
        for corner in corners:
            folder = os.path.join(arguments.out, corner["name"])
            os.makedirs(folder, exist_ok=True)
            jobs.append((len(jobs) + 1, arguments.config, bench, corner["name"], 0, 1, folder))
    print(f"crossings: {len(jobs)} runs of {len(CROSSING_BENCHES)} benches at {len(corners)} crossings, "
          f"{arguments.workers} at a time", flush=True)
    runs = run_all(jobs, arguments.workers)
    for run in runs:
        run["log"] = os.path.join(run["corner"], run["log"])
        run["out"] = os.path.join(run["corner"], run["out"])

    # Keep what was run beside the logs
    manifest = {"kind": "crossings", "command": "make crossings", "config": arguments.config,
                **describe_commit(), "corners": corners, "runs": runs}
    return write_manifest(arguments.out, manifest, runs)


def mismatch(arguments):
    fresh_folder(arguments.out)

    # Each sampled bench in turn, its samples spread over the cores
    jobs = [(number, arguments.config, bench, "tt", samples, arguments.workers, arguments.out)
            for number, (bench, samples) in enumerate(MISMATCH_RUNS, start=1)]
    print(f"mismatch: {', '.join(f'{bench} {samples} samples' for bench, samples in MISMATCH_RUNS)} "
          f"at tt on {arguments.workers} cores", flush=True)
    runs = run_all(jobs, 1)
    manifest = {"kind": "mismatch", "command": "make mismatch", "config": arguments.config,
                **describe_commit(), "runs": runs}
    return write_manifest(arguments.out, manifest, runs)


def column_mismatch(arguments):
    # Name the commit at the start, since the runs take over an hour
    described = describe_commit()
    fresh_folder(arguments.out)
    samples = os.path.join(arguments.out, "samples")
    os.makedirs(samples)

    # Model's parameters first, then the samples over every core
    print(f"column mismatch: model bench at tt, then {arguments.samples} samples of the column "
          f"on {arguments.workers} cores", flush=True)
    runs = [run_one((1, arguments.config, "model", "tt", 0, 1, arguments.out), 2, print)]
    sampled = run_one((2, arguments.config, "column_mismatch", "tt", arguments.samples, arguments.workers, samples),
                      2, print)
    sampled["log"] = os.path.join("samples", sampled["log"])
    sampled["out"] = os.path.join("samples", sampled["out"])
    runs.append(sampled)
    manifest = {"kind": "column_mismatch", "command": "make column-mismatch", "config": arguments.config,
                "workers": arguments.workers, **described, "runs": runs}
    return write_manifest(arguments.out, manifest, runs)


def write_manifest(folder, manifest, runs):
    with open(os.path.join(folder, "manifest.json"), "w") as stream:
        json.dump(manifest, stream, indent=1)
    failed = [run for run in runs if run["exit"] != 0]
    minutes = sum(run["seconds"] for run in runs) / 60
    print(f"{manifest['kind']}: {len(runs)} runs, {len(failed)} exited non-zero, "
          f"{minutes:.1f} run-minutes; logs in {folder}", flush=True)
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["crossings", "mismatch", "column_mismatch"])
    parser.add_argument("--config")
    parser.add_argument("--out")
    parser.add_argument("--workers", type=int, default=2, help="runs at once (crossings), cores (mismatch)")
    parser.add_argument("--samples", type=int, default=COLUMN_SAMPLES, help="mismatch samples (column_mismatch)")
    arguments = parser.parse_args()
    if arguments.kind == "crossings":
        arguments.config = arguments.config or "sweeps/crossings.toml"
        arguments.out = os.path.abspath(arguments.out or "build/crossings")
        return crossings(arguments)
    arguments.config = arguments.config or "signoff/noumac.toml"
    if arguments.kind == "column_mismatch":
        arguments.out = os.path.abspath(arguments.out or "build/column_mismatch")
        return column_mismatch(arguments)
    arguments.out = os.path.abspath(arguments.out or "build/mismatch")
    return mismatch(arguments)


if __name__ == "__main__":
    sys.exit(main())

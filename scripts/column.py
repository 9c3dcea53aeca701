#!/usr/bin/env python3
"""Full-scale conversion of the whole column at typical."""
import os
import re
import subprocess
import sys
import time

RUN_FOLDER = "build/signoff/noumac.sim.column/spec/column/tt"
RUN_LOG = os.path.join(RUN_FOLDER, "run.log")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def progress(path):
    """Last simulated time that the deck reported, in us."""
    try:
        with open(path) as stream:
            marks = re.findall(r"progress_us = ([0-9.eE+-]+)", stream.read())
    except OSError:
        return None
    return float(marks[-1]) if marks else None


def main(argv):
    config = argv[0] if argv else "signoff/noumac.toml"
    print("running the column bench at tt: wake, then one conversion with all 16 rows active")
    if os.path.exists(RUN_LOG):
        os.remove(RUN_LOG)
    started = time.time()
    process = subprocess.Popen(["signoff", "sim", config, "column", "--corner", "tt"],
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    # report the simulated time every 20 s
    shown = None
    while process.poll() is None:
        time.sleep(2)
        mark = progress(RUN_LOG)
        elapsed = time.time() - started
        if mark is not None and mark != shown and int(elapsed) % 20 < 2:
            print(f"  {mark:4.0f} of 23.4 us simulated after {elapsed / 60:.1f} min", flush=True)
            shown = mark
    output = process.stdout.read()
    if process.returncode != 0:
        print(output)
        print(f"error: signoff sim exited {process.returncode}")
        return 1

    # result from the figures in the run's own logs, since signoff's summary line is cut short
    figures = {}
    for name in ("run.log", "post.log"):
        try:
            with open(os.path.join(RUN_FOLDER, name)) as stream:
                figures.update(FIGURE.findall(stream.read()))
        except OSError as error:
            print(f"error: no {name} of the column bench ({error.strerror})")
            return 1
    needed = ["code_k16", "conversion_us", "idd_avg_ua", "weights_flipped"]
    if not all(name in figures for name in needed):
        print(output)
        print("error: the column bench did not print " + ", ".join(needed))
        return 1
    code = int(float(figures["code_k16"]))
    flipped = int(float(figures["weights_flipped"]))
    print(f"k = 16: CODE = {code} against 2k = 32, conversion {float(figures['conversion_us']):.2f} us, "
          f"supply {float(figures['idd_avg_ua']):.2f} uA without the controller, which runs in d_cosim "
          f"(schematic leaves, extracted core, tt, {(time.time() - started) / 60:.1f} min)")
    print(f"weight cells that differ from the 0xFFFF written: {flipped}")
    return 0 if abs(code - 32) <= 1 and flipped == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Column bench stimulus writer."""
import argparse
import re
import sys

PERIOD = 100e-9
EDGE = 1e-9
ROWS = 16

# In the benches that run the controller on the kit's cells, every edge is
# written as FINE_STEPS straight pieces and held with as many points after it.
# The waveform is the same straight ramp; the extra points are breakpoints,
# and ngspice takes a short step after each one, so the flip-flops switch in
# short steps.  The kit's MOS model runs through OSDI, which starts a retried
# step from the iterate that failed, so a step that fails across a latch
# switching is never recovered (doc/notes/controller-timestep.rst).  The
# benches with the controller in d_cosim keep single-piece edges, which cost
# fewer time points.
FINE_STEPS = 4
FINE_EDGE_BENCHES = {"fullscale", "standby", "wake"}
# EN switches the header, and the whole switched domain powers up or down
# over a few ns after it, so its edges are finer and held longer.
EN_STEPS = 20
EN_HOLD = 20
EN_HOLD_TIME = 5e-9

# Inputs change 30 ns ahead of a rising clock edge, in the low phase.
LEAD = 30e-9
RISE_OFFSET = PERIOD / 2

# Clocks from EN rising to READY: two synchronizer edges, WAKE, and margin.
WAKE_CLOCKS = 2 + 96 + 5
SETTLE_CLOCKS = 48

# The wake bench ends a few clocks after the synchronizer releases the controller's reset.
RELEASE_CLOCKS = 12
INTEGRATE_CLOCKS = 32

WEIGHTS = 0xB5ED
CODE_SEQUENCE = [(0xFFFF, 11), (0x006F, 5), (0x0003, 1), (0x4A12, 0)]


def popcount(value):
    return bin(value & 0xFFFF).count("1")


class Sequence:
    """Logic levels of the column's inputs against time."""

    def __init__(self):
        self.fine = False
        self.levels = {name: [(0.0, 0)] for name in self.names()}
        self.time = 0.0
        self.conversions = []
        self.written = None
        self.held = []

    @staticmethod
    def names():
        return (["EN", "CLKEN", "IBIASEN", "START", "WD"]
                + [f"X{i}" for i in range(ROWS)] + [f"WL{i}" for i in range(ROWS)])

    def set(self, name, level, time=None):
        time = self.time if time is None else time
        events = self.levels[name]
        if time < events[-1][0]:
            raise ValueError(f"{name} set at {time} before its last change")
        events.append((time, level))

    def edge_slot(self, clocks=0):
        """Time LEAD ahead of the rising edge that follows 'clocks' whole periods from now."""
        edge = RISE_OFFSET + PERIOD * (int((self.time - RISE_OFFSET) // PERIOD) + 1 + clocks)
        return edge - LEAD

    def wait(self, seconds):
        self.time += seconds

    def write(self, pattern):
        self.written = pattern & 0xFFFF
        for bit in (1, 0):
            rows = [i for i in range(ROWS) if (pattern >> i) & 1 == bit]
            self.set("WD", bit)
            self.wait(20e-9)
            for i in rows:
                self.set(f"WL{i}", 1)
            self.wait(30e-9)
            for i in rows:
                self.set(f"WL{i}", 0)
            self.wait(20e-9)

    def power(self, on):
        self.time = self.edge_slot()
        for name in ("EN", "CLKEN", "IBIASEN"):
            self.set(name, 1 if on else 0)

    def convert(self, rows_on, expected_k):
        self.time = self.edge_slot()
        start = self.time
        self.set("START", 1)
        for i in range(ROWS):
            if (rows_on >> i) & 1:
                self.set(f"X{i}", 1)
        self.time = self.edge_slot(1)
        self.set("START", 0)
        clocks = SETTLE_CLOCKS + INTEGRATE_CLOCKS + 2 * expected_k + 8
        self.time = start + clocks * PERIOD
        for i in range(ROWS):
            if (rows_on >> i) & 1:
                self.set(f"X{i}", 0)
        self.conversions.append((expected_k, start, self.time))
        self.held.append(self.written)
        self.wait(2 * PERIOD)

    def clock_pwl(self, stop):
        """Clock edges wherever CLKEN is high; each edge takes EDGE."""
        windows, opened = [], None
        for time, level in self.levels["CLKEN"] + [(stop, 0)]:
            if level and opened is None:
                opened = time
            elif not level and opened is not None:
                windows.append((opened, time))
                opened = None
        words = ["0 0"]
        for begin, end in windows:
            first = int((begin - RISE_OFFSET) // PERIOD) + 1
            edge = RISE_OFFSET + first * PERIOD
            while edge + PERIOD / 2 + EDGE < end:
                fall = edge + PERIOD / 2
                words += self.edge(edge, 0, 1) + self.edge(fall, 1, 0)
                edge += PERIOD
        return " ".join(words)

    def edge(self, time, start, end, name="CLK"):
        """One edge, with fine breakpoints in the benches that run the controller on kit cells."""
        if not self.fine:
            return edge_words(time, start, end)
        if name == "EN":
            return edge_words(time, start, end, EN_STEPS, EN_HOLD, EN_HOLD_TIME)
        return edge_words(time, start, end, FINE_STEPS, FINE_STEPS, EDGE)

    def pwl(self, name):
        words, previous = [], 0
        for time, level in self.levels[name]:
            level = 1 if level else 0
            if time > 0:
                if level != previous:
                    words += self.edge(time, previous, level, name)
            else:
                words.append(f"0 {level_word(level)}")
            previous = level
        check_rising(name, words)
        return " ".join(words)


def check_rising(name, words):
    """PWL times must rise; two edges of one input closer than an edge and its hold would not."""
    times = [float(word.split()[0]) for word in words]
    for before, after in zip(times, times[1:]):
        if after <= before:
            raise ValueError(f"{name}: edges overlap at {after:.4e} s")


def level_word(fraction):
    """A level as a share of the supply, in the deck's own parameter."""
    if fraction == 0:
        return "0"
    if fraction == 1:
        return "{vdd}"
    return f"{{{fraction:g}*vdd}}"


def edge_words(time, start, end, steps=1, hold=0, hold_time=0.0):
    """PWL points of one edge from level start to level end (0 or 1) in 'steps' straight
    pieces, then 'hold' more points at the new level spread over 'hold_time'."""
    words = []
    for step in range(steps + 1):
        fraction = start + (end - start) * step / steps
        words.append(f"{time + EDGE * step / steps:.7e} {level_word(fraction)}")
    for step in range(1, hold + 1):
        words.append(f"{time + EDGE + hold_time * step / hold:.7e} {level_word(end)}")
    return words


def codes_sequence():
    sequence = Sequence()
    sequence.power(True)
    sequence.wait(0.5e-6)
    sequence.write(~WEIGHTS & 0xFFFF)
    sequence.wait(0.3e-6)
    sequence.write(WEIGHTS)
    sequence.wait(0.3e-6)
    sequence.power(False)
    sequence.wait(1e-6)
    sequence.power(True)
    sequence.time = sequence.edge_slot(WAKE_CLOCKS)
    for rows_on, k in CODE_SEQUENCE:
        assert popcount(rows_on & WEIGHTS) == k
        sequence.convert(rows_on, k)
    sequence.write(0xFFFF)
    sequence.convert(0xFFFF, 16)
    return sequence


def fullscale_sequence():
    sequence = Sequence()
    sequence.power(True)
    sequence.wait(0.5e-6)
    sequence.write(0xFFFF)
    sequence.time = sequence.edge_slot(WAKE_CLOCKS)
    sequence.convert(0xFFFF, 16)
    return sequence


def hold_sequence():
    sequence = Sequence()
    sequence.power(True)
    sequence.wait(0.5e-6)
    sequence.write(WEIGHTS)
    sequence.time = sequence.edge_slot(WAKE_CLOCKS)
    sequence.convert(0xFFFF, 11)
    sequence.convert(~WEIGHTS & 0xFFFF, 0)
    return sequence


def mismatch_sequence():
    sequence = fullscale_sequence()
    sequence.convert(0x0001, 1)
    return sequence


def wake_sequence():
    sequence = Sequence()
    sequence.power(True)
    sequence.time = sequence.edge_slot(RELEASE_CLOCKS)
    return sequence


def standby_sequence():
    sequence = Sequence()
    sequence.power(True)
    sequence.wait(0.5e-6)
    sequence.write(WEIGHTS)
    sequence.wait(0.5e-6)
    sequence.power(False)
    sequence.wait(30e-6)
    return sequence


SEQUENCES = {
    "codes": codes_sequence,
    "fullscale": fullscale_sequence,
    "column": fullscale_sequence,
    "hold": hold_sequence,
    "column_mismatch": mismatch_sequence,
    "standby": standby_sequence,
    "wake": wake_sequence,
}


def stimulus_netlist(bench):
    sequence = SEQUENCES[bench]()
    sequence.fine = bench in FINE_EDGE_BENCHES
    stop = sequence.time + PERIOD
    lines = [
        f"* {bench} stimulus",
        "* Written by scripts/write_stimulus.py; edit that script, not this file.",
        "",
        "* clock, stopped in standby, through the driver's 1 kOhm and its wire",
        f"VCLK clk_raw 0 pwl({sequence.clock_pwl(stop)})",
        "RCLK clk_raw CLK 1k",
        "XWCLKB CLK 0 cparasitic C=10f",
        "",
        "* bench reference, sourced from the column's supply",
        f"VIBEN ibias_en 0 pwl({sequence.pwl('IBIASEN')})",
        "GREF vdd IBIAS ibias_en 0 {400n / vdd}",
        "RREF IBIAS 0 100meg",
        "XWREF IBIAS 0 cparasitic C=50f",
        "",
        "* logic inputs, each through the driver's 2 kOhm and its wire",
    ]
    for name in ["EN", "START", "WD"] + [f"X{i}" for i in range(ROWS)] + [f"WL{i}" for i in range(ROWS)]:
        lines.append(f"V{name} {name.lower()}_raw 0 pwl({sequence.pwl(name)})")
        lines.append(f"R{name} {name.lower()}_raw {name} 2k")
        lines.append(f"XW{name} {name} 0 cparasitic C=10f")
    lines += ["", "* output loads, one gate input and its wire each"]
    for name in ["CODE5", "CODE4", "CODE3", "CODE2", "CODE1", "CODE0", "VALID", "READY"]:
        lines.append(f"XL{name} {name} 0 cparasitic C=8f")
    lines += ["", f".param tstop={stop:.4e}"]
    for index, (k, start, end) in enumerate(sequence.conversions, 1):
        lines.append(f"* conversion {index}: k = {k}, START at {start:.4e}, X released at {end:.4e}")
    return "\n".join(lines) + "\n", sequence


# dnl bench: weights written row by row, then one more row on every DNL_STEP
DNL_WRITE_SLOT = 100e-9
DNL_WRITE_PULSE = 80e-9
DNL_STEP = 3e-6


def dnl_netlist():
    """Write pulses and row steps of the dnl bench, with the fine edges of a latch being written."""
    def pwl(edges):
        words = ["0 0"]
        for time, start, end in edges:
            words += edge_words(time, start, end, FINE_STEPS, FINE_STEPS, EDGE)
        check_rising("dnl", words)
        return "pwl(" + " ".join(words) + ")"

    lines = [
        "* dnl stimulus",
        "* Written by scripts/write_stimulus.py; edit that script, not this file.",
        "",
        "* every weight written to 1, one row at a time, through a write driver's 1 kOhm",
    ]
    for row in range(ROWS):
        start = (row + 1) * DNL_WRITE_SLOT
        lines.append(f"VWL{row} wl{row}_raw 0 {pwl([(start, 0, 1), (start + DNL_WRITE_PULSE, 1, 0)])}")
        lines.append(f"RWL{row} wl{row}_raw WL{row} 2k")
    lines += ["RBLW BLW vdd 1k", "RBLWB BLWB 0 1k", "", "* row i turns on at (i + 1) steps, through 10 kOhm"]
    for row in range(ROWS):
        lines.append(f"VX{row} x{row}_raw 0 {pwl([((row + 1) * DNL_STEP, 0, 1)])}")
        lines.append(f"RX{row} x{row}_raw X{row} 10k")
    stop = (ROWS + 1) * DNL_STEP
    return "\n".join(lines) + "\n", stop


# inl bench: the front end with its controls from the bench, no clock
INL_FIRST_START = 1e-6
INL_GAP = 0.3e-6


def inl_netlist():
    """X, reset and steering of the front end for k = 0 to 16, with SETTLE and INTEGRATE exactly
    as long as the controller makes them; X rises LEAD ahead of the START edge and falls to 0
    after each conversion."""
    settle = SETTLE_CLOCKS * PERIOD
    integrate = INTEGRATE_CLOCKS * PERIOD
    rows = {row: [] for row in range(ROWS)}
    reset, integ = [], []
    edge = INL_FIRST_START
    for k in range(ROWS + 1):
        integ_rise = edge + settle
        integ_fall = integ_rise + integrate
        for row in range(k):
            rows[row] += [(edge - LEAD, 0, 1), (integ_fall + INL_GAP / 3, 1, 0)]
        reset += [(integ_rise, 1, 0), (integ_fall + INL_GAP / 3, 0, 1)]
        integ += [(integ_rise, 0, 1), (integ_fall, 1, 0)]
        edge = integ_fall + INL_GAP + LEAD

    def pwl(edges, first=0):
        words = [f"0 {level_word(first)}"] + [word for time, start, end in edges for word in edge_words(time, start, end)]
        check_rising("inl", words)
        return "pwl(" + " ".join(words) + ")"

    def inverted(edges):
        return [(time, 1 - start, 1 - end) for time, start, end in edges]

    lines = [
        "* inl stimulus",
        "* Written by scripts/write_stimulus.py; edit that script, not this file.",
        "",
        "* every weight written to 1 at 0.1 us, all rows at once",
        "VWD wd_raw 0 {vdd}",
        "RWD wd_raw WD 2k",
        f"VWL wl_raw 0 {pwl([(0.1e-6, 0, 1), (0.18e-6, 1, 0)])}",
        "RWL wl_raw WL 2k",
        "XWWL WL 0 cparasitic C=20f",
        "",
        "* reset and steering, each through a kit inverter as the isolation gates drive them",
        f"VRSTI rsti_n 0 {pwl(inverted(reset), 0)}",
        "XIRST RSTI rsti_n vdd 0 sg13g2_inv_1",
        f"VINTEG integ_n 0 {pwl(inverted(integ), 1)}",
        "XIINT INTEG integ_n vdd 0 sg13g2_inv_1",
        "VDISCH disch_n 0 {vdd}",
        "XIDIS DISCH disch_n vdd 0 sg13g2_inv_1",
        "VCMPEN cmpen_n 0 {vdd}",
        "XICMP CMPEN cmpen_n vdd 0 sg13g2_inv_1",
        "",
        "* row inputs, k rows on in conversion k, each through the driver's 2 kOhm and its wire",
    ]
    for row in range(ROWS):
        lines.append(f"VX{row} x{row}_raw 0 {pwl(rows[row])}")
        lines.append(f"RX{row} x{row}_raw X{row} 2k")
        lines.append(f"XWX{row} X{row} 0 cparasitic C=10f")
    stop = edge
    return "\n".join(lines) + "\n", stop


def deck_stop_time(path):
    """Stop time of the first 'tran STEP STOP' line of a deck, in seconds."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    with open(path) as stream:
        for line in stream:
            match = re.match(r"\s*tran\s+\S+\s+([0-9.eE+-]+)([fpnum]?)(\s|$)", line)
            if match:
                return float(match.group(1)) * scale.get(match.group(2), 1.0)
    raise ValueError(f"{path} has no tran line")


def main(argv):
    parser = argparse.ArgumentParser(description="Write a column bench's input waveforms.")
    parser.add_argument("bench", choices=sorted(SEQUENCES) + ["dnl", "inl"])
    parser.add_argument("output")
    parser.add_argument("--deck", help="deck whose tran stop time must cover the sequence")
    args = parser.parse_args(argv)
    print(f"writing the {args.bench} stimulus to {args.output}")
    if args.bench == "dnl":
        text, stop = dnl_netlist()
        summary = f"{ROWS} rows"
    elif args.bench == "inl":
        text, stop = inl_netlist()
        summary = f"{ROWS + 1} conversions"
    else:
        text, sequence = stimulus_netlist(args.bench)
        stop = sequence.time + PERIOD
        summary = f"{len(sequence.conversions)} conversions"
    if args.deck:
        deck_stop = deck_stop_time(args.deck)
        if deck_stop < stop:
            print(f"error: {args.deck} stops at {deck_stop * 1e6:.2f} us, before the sequence ends at {stop * 1e6:.2f} us")
            return 1
    with open(args.output, "w") as stream:
        stream.write(text)
    print(f"{summary}, {stop * 1e6:.2f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

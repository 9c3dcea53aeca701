"""Branch and bias schematic writer."""
import sys

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self, title):
        self.lines = [HEADER.rstrip("\n"), f"T {{{title}}} -400 -760 0 0 0.5 0.5 {{}}",
                      "T {Written by scripts/draw_branch_bias.py; edit that script, not this file.} -400 -800 0 0 0.25 0.25 {}"]
        self.labels = 0

    def pins(self, pins):
        # pins: list of (kind, name); order in the file sets the subcircuit port order
        for index, (kind, name) in enumerate(pins):
            y = -680 + 20 * index
            self.lines.append(f"C {{{kind}.sym}} -400 {y} 0 0 {{name=p{index + 1} lab={name}}}")

    def label(self, x, y, net, right):
        self.labels += 1
        flip = "0 1" if right else "0 0"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def res(self, x, y, name, w, l, plus, minus, body, reason):
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd body={body} spiceprefix=X b=0 m=1}}")
        self.label(x, y - 30, plus, True)
        self.label(x, y + 30, minus, True)
        self.text(x + 90, y - 20, reason)

    def wire_cap(self, x, y, name, value, net, reason):
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={value} spiceprefix=X}}")
        self.label(x, y - 30, net, True)
        self.label(x, y + 30, "VSS", True)
        self.text(x + 90, y - 20, reason)

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


class Drawing(Sheet):
    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def nmos(self, x, y, name, w, l, reason=None, text_at=None):
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}}")
        self.label(x + 20, y, "VSS", True)
        if reason:
            tx, ty = text_at if text_at else (x + 60, y - 20)
            self.text(tx, ty, reason)

    def place(self, x, y, device):
        kind = device[0]
        if kind in "np":
            name, w, l, drain, gate, source, body = device[1:8]
            self.mos(x, y, name, kind, w, l, drain, gate, source, body, device[8] if len(device) > 8 else "")
        elif kind == "r":
            self.res(x, y, *device[1:])
        elif kind == "c":
            self.wire_cap(x, y, *device[1:])

    def mos(self, x, y, name, kind, w, l, drain, gate, source, body, reason):
        symbol = "sg13g2_pr/sg13_lv_nmos.sym" if kind == "n" else "sg13g2_pr/sg13_lv_pmos.sym"
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng=1 m=1 model={model} spiceprefix=X}}")
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        self.label(x + 20, y - 30, top, True)
        self.label(x - 20, y, gate, False)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x + 20, y, body, True)
        if reason:
            self.text(x + 60, y - 20, reason)

    def row(self, x, y, devices, dx=200):
        for index, device in enumerate(devices):
            self.place(x + index * dx, y, device)

    def column(self, x, y, devices, dy=100):
        # series stack: the lower pin of each device meets the upper pin of the next one by a wire
        for index, device in enumerate(devices):
            self.place(x, y + index * dy, device)
            if index:
                self.wire(x + 20, y + index * dy - dy + 30, x + 20, y + index * dy - 30, device[4 if device[0] == "n" else 6])

    def title(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.35 0.35 {{}}")


def branch():
    s = Drawing("Cascoded unit branch")
    s.pins([("iopin", "BL"), ("ipin", "X"), ("ipin", "XB"), ("ipin", "Q"), ("ipin", "QB"),
            ("ipin", "VBN"), ("ipin", "VCN"), ("iopin", "VSS")])

    # output stack: composite cascode, drain block, source pair
    right = 300
    note = right + 80
    s.nmos(0, -300, "M2TA", "10u", "1u")
    s.nmos(right, -300, "M2TB", "10u", "1u",
           "M2TA, M2TB: cascode top, 10/1, wide for weak inversion at 100 nA", (note, -320))
    s.nmos(0, -200, "M2BA", "2u", "1u")
    s.nmos(right, -200, "M2BB", "2u", "1u",
           "M2BA, M2BB: cascode bottom, 2/1, drops little so the top stays saturated at BL 0.35 V, 70 C", (note, -220))
    s.nmos(0, -100, "MBQ", "0.5u", "0.13u",
           "MBQ, MBX: drain block, minimum size, cuts M1 subthreshold leakage in an off cell")
    s.nmos(0, 0, "MBX", "0.5u", "0.13u")
    s.nmos(0, 100, "M1A", "0.6u", "10u")
    s.nmos(right, 100, "M1B", "0.6u", "10u",
           "M1A, M1B: source units, 0.6/10, moderate inversion, longest model length for 1.6 % sigma", (note, 80))

    x0, x1 = 20, right + 20
    s.wire(x0, -360, x1, -360, "BL")
    s.wire(x0, -360, x0, -330, "BL")
    s.wire(x1, -360, x1, -330, "BL")
    s.label(x0, -360, "BL", False)
    for y_top, y_mid, y_bottom, net in [(-270, -250, -230, "cascode_mid"), (-170, -150, -130, "cascode_source")]:
        s.wire(x0, y_top, x0, y_mid, net)
        s.wire(x0, y_mid, x0, y_bottom, net)
        s.wire(x0, y_mid, x1, y_mid, net)
        s.wire(x1, y_top, x1, y_mid, net)
    s.wire(x1, -250, x1, -230, "cascode_mid")
    for x, y, net in [(x0, -250, "cascode_mid"), (x0, -150, "cascode_source"), (x0, -50, "block_mid"),
                      (x0, 50, "source_drain")]:
        s.label(x, y, net, False)
    s.wire(x0, -70, x0, -50, "block_mid")
    s.wire(x0, -50, x0, -30, "block_mid")
    s.wire(x0, 30, x0, 50, "source_drain")
    s.wire(x0, 50, x0, 70, "source_drain")
    s.wire(x0, 50, x1, 50, "source_drain")
    s.wire(x1, 50, x1, 70, "source_drain")
    s.wire(x0, 130, x0, 160, "VSS")
    s.wire(x1, 130, x1, 160, "VSS")
    s.wire(x0, 160, x1, 160, "VSS")
    s.label(x0, 160, "VSS", False)
    for x, y, net in [(-20, -300, "VCN"), (right - 20, -300, "VCN"), (-20, -200, "VCN"), (right - 20, -200, "VCN"),
                      (-20, -100, "Q"), (-20, 0, "X"), (-20, 100, "source_gate"), (right - 20, 100, "source_gate")]:
        s.label(x, y, net, False)

    # gate of M1: series switches from VBN, parallel pull-downs
    gx = -800
    s.nmos(gx, -100, "MSX", "0.5u", "0.13u", "MSX, MSQ: gate switches, no DC current, minimum size")
    s.nmos(gx, 0, "MSQ", "0.5u", "0.13u")
    s.nmos(gx - 60, 120, "MPX", "0.5u", "0.13u")
    s.nmos(gx + 100, 120, "MPQ", "0.5u", "0.13u", "MPX, MPQ: pull-downs, hold M1 off in an off cell",
           (gx + 180, 100))
    sx = gx + 20
    s.label(sx, -130, "VBN", False)
    s.wire(sx, -70, sx, -50, "gate_switch")
    s.wire(sx, -50, sx, -30, "gate_switch")
    s.label(sx, -50, "gate_switch", True)
    s.wire(sx, 30, sx, 60, "source_gate")
    s.wire(gx - 40, 60, sx, 60, "source_gate")
    s.wire(sx, 60, gx + 120, 60, "source_gate")
    s.wire(gx - 40, 60, gx - 40, 90, "source_gate")
    s.wire(gx + 120, 60, gx + 120, 90, "source_gate")
    s.label(sx, 60, "source_gate", True)
    for x, y, net in [(gx - 20, -100, "X"), (gx - 20, 0, "Q"), (gx - 80, 120, "XB"), (gx + 80, 120, "QB"),
                      (gx - 40, 150, "VSS"), (gx + 120, 150, "VSS")]:
        s.label(x, y, net, False)
    return s


def bias():
    s = Drawing("Bias generator")
    s.pins([("ipin", "IBIAS"), ("ipin", "EN"), ("ipin", "ENB"), ("opin", "VBN"), ("opin", "VCN"),
            ("opin", "VRST"), ("iopin", "VDD"), ("iopin", "VSS")])

    # diode reference with its cascode replica
    s.title(0, -560, "Diode reference, 400 nA")
    s.row(0, -400, [("n", f"MDT{i}", "10u", "1u", "IBIAS", "VCN", "diode_mid", "VSS") for i in range(1, 4)])
    s.place(600, -400, ("n", "MDT4", "10u", "1u", "IBIAS", "VCN", "diode_mid", "VSS",
                        "MDT1-4: cascode top replica, 4 cell units"))
    s.row(0, -300, [("n", f"MDB{i}", "2u", "1u", "diode_mid", "VCN", "diode_cascode", "VSS") for i in range(1, 4)])
    s.place(600, -300, ("n", "MDB4", "2u", "1u", "diode_mid", "VCN", "diode_cascode", "VSS",
                        "MDB1-4: cascode bottom replica, 4 cell units"))
    s.column(0, -200, [
        ("n", "MDE1", "1u", "0.13u", "diode_cascode", "EN", "diode_switch", "VSS",
         "MDE1, MDE2: enable, the cell drain block at twice the width for twice the current"),
        ("n", "MDE2", "1u", "0.13u", "diode_switch", "EN", "diode_drain", "VSS"),
    ])
    for index in range(1, 9):
        x = (index - 1) * 200
        reason = "MD1A-MD8B: M1 units, 8 strings of 2 at 50 nA, the cell current density" if index == 8 else ""
        s.column(x, 0, [("n", f"MD{index}A", "0.6u", "10u", "diode_drain", "VBN", f"diode_string{index}", "VSS"),
                        ("n", f"MD{index}B", "0.6u", "10u", f"diode_string{index}", "VBN", "VSS", "VSS", reason)])
    s.place(-300, -250, ("r", "RG", "0.5e-6", "2e-6", "IBIAS", "VBN", "VSS",
                         "RG: gate tie, no DC current, parts the IBIAS and VBN pins"))

    # PMOS mirror from a cascoded copy of the reference
    s.title(1400, -760, "PMOS mirror")
    s.place(1400, -600, ("p", "MPD", "1u", "4u", "mirror_gate", "mirror_gate", "VDD", "VDD",
                         "MPD: mirror diode, 100 nA, long for low standby leakage"))
    s.place(1400, -480, ("p", "MPE", "0.5u", "0.13u", "mirror_gate", "EN", "VDD", "VDD",
                         "MPE: pull-up, turns the mirror off in standby"))
    s.column(1400, -300, [
        ("n", "MCC", "10u", "1u", "mirror_gate", "VBN", "copy_drain", "VSS",
         "MCC: cascode on VBN, holds the copy near 0.17 V with no start-up state"),
        ("n", "MCS", "0.6u", "10u", "copy_drain", "VBN", "VSS", "VSS", "MCS: M1 unit, 100 nA copy"),
    ])

    # wide-swing replica for VCN
    s.title(2300, -760, "VCN replica")
    s.row(2300, -600, [("p", f"MPC{i}", "1u", "4u", "VCN", "mirror_gate", "VDD", "VDD") for i in range(1, 4)])
    s.place(2900, -600, ("p", "MPC4", "1u", "4u", "VCN", "mirror_gate", "VDD", "VDD",
                         "MPC1-4: mirror units, 400 nA into the chain"))
    chain = ["VCN"] + [f"chain{index}" for index in range(1, 6)] + ["VSS"]
    devices = []
    for index in range(6):
        reason = ("MR1-6: cascode length, 6 in series at 400 nA split the headroom at BL 0.35 V between M1 and the cascode; "
                  "the current sets how fast VCN recovers when the rows switch") if index == 0 else ""
        devices.append(("n", f"MR{index + 1}", "1u", "1u", chain[index], "VCN", chain[index + 1], "VSS", reason))
    s.column(2300, -450, devices)

    # reset level: PMOS level diode and NMOS follower
    s.title(3300, -760, "VRST")
    s.row(3300, -600, [("p", f"MPL{i}", "1u", "4u", "reset_level", "mirror_gate", "VDD", "VDD") for i in range(1, 4)])
    s.place(3900, -600, ("p", "MPL4", "1u", "4u", "reset_level", "mirror_gate", "VDD", "VDD",
                         "MPL1-4: mirror units, 400 nA into the level diode"))
    s.place(3300, -430, ("p", "MLV", "0.5u", "10u", "reset_level", "VSS", "VSS", "reset_level",
                         "MLV: level diode in its own well, V_SG tracks the follower V_GS over process"))
    s.place(3300, -280, ("n", "MF", "1u", "4u", "VDD", "reset_level", "VRST", "VSS",
                         "MF: follower, sets 0.40 V and cancels the level diode drift"))
    s.row(3300, -130, [("n", f"MK{i}", "0.6u", "10u", "VRST", "VBN", "VSS", "VSS") for i in range(1, 4)])
    s.place(3900, -130, ("n", "MK4", "0.6u", "10u", "VRST", "VBN", "VSS", "VSS",
                         "MK1-4: M1 units, 400 nA follower bias for under 200 kOhm"))

    # standby clamps and wire loads
    s.title(3300, 60, "Standby clamps and wire loads")
    s.row(3300, 200, [("n", f"MZ{index + 1}", "0.5u", "0.13u", net, "ENB", "VSS", "VSS")
                      for index, net in enumerate(["VBN", "VCN", "reset_level"])])
    s.place(3900, 200, ("n", "MZ4", "0.5u", "0.13u", "VRST", "ENB", "VSS", "VSS", "MZ1-4: clamps, minimum size"))
    s.place(3300, 400, ("c", "CW1", "20f", "VBN", "VBN across the block, estimate"))
    s.place(3300, 520, ("c", "CW2", "20f", "VCN", "VCN across the block, estimate"))
    s.place(3300, 640, ("c", "CW3", "10f", "mirror_gate", "mirror gate line, estimate"))
    s.place(3300, 760, ("c", "CW4", "10f", "VRST", "VRST across the block, estimate"))
    return s


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "xschem"
    print(f"writing cim_branch.sch and cim_bias.sch to {folder}")
    branch().write(f"{folder}/cim_branch.sch")
    bias().write(f"{folder}/cim_bias.sch")

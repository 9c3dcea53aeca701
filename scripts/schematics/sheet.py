"""Flat xschem sheets from kit devices and net labels."""

PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"
CPARA = "sg13g2_pr/cap_cpara.sym"


class Sheet:
    def __init__(self, source):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{Written by {source}; edit that script, not this file.}} 0 -200 0 0 0.25 0.25 {{}}"]
        self.label_count = 0
        self.pin_count = 0
        self.names = set()

    def _label(self, x, y, net):
        self.label_count += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def _name(self, name):
        assert name not in self.names, name
        self.names.add(name)

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def pin(self, kind, net, x, y):
        self.pin_count += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.pin_count} lab={net}}}")

    def mos(self, kind, name, d, g, s, b, w, l, note, x, y, ng=1):
        self._name(name)
        sym, model = (PMOS, "sg13_lv_pmos") if kind == "p" else (NMOS, "sg13_lv_nmos")
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng={ng} m=1 model={model} spiceprefix=X}}")
        top, bottom = (s, d) if kind == "p" else (d, s)
        self._label(x + 20, y - 30, top)
        self._label(x - 20, y, g)
        self._label(x + 20, y + 30, bottom)
        self._label(x + 20, y, b)
        self.text(x + 60, y - 10, note, 0.15)

    def cap(self, name, plus, minus, note, x, y, w=None, l=None, c=None):
        self._name(name)
        if c is None:
            self.lines.append(f"C {{{CMIM}}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w}e-6 l={l}e-6 m=1 spiceprefix=X}}")
        else:
            self.lines.append(f"C {{{CPARA}}} {x} {y} 0 0 {{name={name} model=cparasitic C={c} spiceprefix=X}}")
        self._label(x, y - 30, plus)
        self._label(x, y + 30, minus)
        self.text(x + 30, y - 10, note, 0.15)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


class Grid:
    """Places devices left to right in rows, one group label per row."""

    def __init__(self, sheet, x0=0, y0=0, dx=260, dy=160, per_row=8):
        self.sheet, self.x0, self.dx, self.dy, self.per_row = sheet, x0, dx, dy, per_row
        self.x, self.y, self.count = x0, y0 - dy, per_row

    def row(self, label=None):
        self.y += self.dy
        self.x, self.count = self.x0, 0
        if label:
            self.sheet.text(self.x0 - 40, self.y - 70, label, 0.3)

    def next(self):
        if self.count >= self.per_row:
            self.y += self.dy
            self.x, self.count = self.x0, 0
        position = (self.x, self.y)
        self.x += self.dx
        self.count += 1
        return position


WN, WP, LG = 0.5, 1.0, 0.13


def inverter(grid, name, a, y, vdd="VDD", vss="VSS", wn=WN, wp=WP, note="logic: short, P twice N"):
    sheet = grid.sheet
    sheet.mos("p", f"{name}P", y, a, vdd, vdd, wp, LG, note, *grid.next())
    sheet.mos("n", f"{name}N", y, a, vss, vss, wn, LG, note, *grid.next())


def nand2(grid, name, a, b, y, vdd="VDD", vss="VSS", note="logic: short, P twice N"):
    sheet = grid.sheet
    mid = f"{name.lower()}_x"
    sheet.mos("p", f"{name}PA", y, a, vdd, vdd, WP, LG, note, *grid.next())
    sheet.mos("p", f"{name}PB", y, b, vdd, vdd, WP, LG, note, *grid.next())
    sheet.mos("n", f"{name}NA", y, a, mid, vss, 2 * WN, LG, "logic: series pair at twice the width", *grid.next())
    sheet.mos("n", f"{name}NB", mid, b, vss, vss, 2 * WN, LG, "logic: series pair at twice the width", *grid.next())


def nor2(grid, name, a, b, y, vdd="VDD", vss="VSS", note="logic: short, P twice N"):
    sheet = grid.sheet
    mid = f"{name.lower()}_x"
    sheet.mos("p", f"{name}PA", mid, a, vdd, vdd, 2 * WP, LG, "logic: series pair at twice the width", *grid.next())
    sheet.mos("p", f"{name}PB", y, b, mid, vdd, 2 * WP, LG, "logic: series pair at twice the width", *grid.next())
    sheet.mos("n", f"{name}NA", y, a, vss, vss, WN, LG, note, *grid.next())
    sheet.mos("n", f"{name}NB", y, b, vss, vss, WN, LG, note, *grid.next())

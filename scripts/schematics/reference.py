"""Writes xschem/cim_reference.sch."""
import sys
from sheet import Sheet, Grid, inverter, nor2
from integrator import reference_unit


KICK_W, KICK_L = 7.2, 1


def build(path):
    sheet = Sheet("scripts/schematics/reference.py")
    for kind, net in [("iopin", "VINT"), ("ipin", "DISCH"), ("ipin", "VBN"), ("ipin", "VCN"),
                      ("iopin", "VDD"), ("iopin", "VSS")]:
        sheet.pin(kind, net, -400, -400 + 20 * sheet.pin_count)

    grid = Grid(sheet, per_row=12)
    for unit in range(1, 17):
        grid.row(f"unit {unit}")
        reference_unit(sheet, grid, f"MU{unit:02d}", "sum", f"unit {unit}")

    grid.row("steering cascodes, gates at VCN or VSS")
    for k in (1, 2):
        sheet.mos("n", f"MXI{k}", "VINT", "gate_int", "sum", "VSS", 10, 1,
                  "steering to VINT: two top units hold the sum node near 0.25 V", *grid.next())
    for k in (1, 2):
        sheet.mos("n", f"MXP{k}", "park", "gate_park", "sum", "VSS", 10, 1, "steering to park, as MXI", *grid.next())
    sheet.mos("n", "MXD", "VINT", "gate_park", "VINT", "VSS", 10, 1,
              "dummy: half of the MXI pair, cancels its gate edge on VINT", *grid.next())
    sheet.mos("p", "MPK", "park", "park", "VDD", "VDD", 0.9, 10,
              "park load: 0.4 uA centres park in 0.39 V ss_cold to 0.74 V ff_hot", *grid.next())

    grid.row("steering timing, break before make")
    inverter(grid, "XDB", "DISCH", "disch_b")
    nor2(grid, "XNI", "disch_b", "sel_park", "int_n")
    inverter(grid, "XI1", "int_n", "int_m")
    inverter(grid, "XI2", "int_m", "sel_int")
    nor2(grid, "XNP", "DISCH", "sel_int", "park_n")
    inverter(grid, "XP1", "park_n", "park_m")
    inverter(grid, "XP2", "park_m", "sel_park")

    grid.row("gate drivers to VCN")
    nor2(grid, "XLI", "int_n", "sel_int", "low_int")
    sheet.mos("n", "MGIH", "VCN", "sel_int", "gate_int", "VSS", 2, 0.13, "passes VCN: 2 um turns MXI on within 3 ns at ss_cold", *grid.next())
    sheet.mos("n", "MGIL", "gate_int", "low_int", "VSS", "VSS", 1, 0.13, "pulls the gate low within 1 ns", *grid.next())
    nor2(grid, "XLP", "park_n", "sel_park", "low_park")
    sheet.mos("n", "MGPH", "VCN", "sel_park", "gate_park", "VSS", 2, 0.13, "passes VCN, as MGIH", *grid.next())
    sheet.mos("n", "MGPL", "gate_park", "low_park", "VSS", "VSS", 1, 0.13, "pulls the gate low, as MGIL", *grid.next())

    grid.row("VCN charge return")
    inverter(grid, "XK1", "int_m", "kick")
    sheet.mos("n", "MKC", "kick", "VCN", "kick", "VSS", KICK_W, KICK_L,
              "gives back to VCN the charge that the MXI gate takes", *grid.next())

    grid.row("wire loads")
    sheet.cap("CWS", "sum", "VSS", "sum node across 16 units, 20 fF", *grid.next(), c="20f")
    sheet.cap("CWV", "VINT", "VSS", "VINT to the integrator, 5 fF", *grid.next(), c="5f")
    sheet.cap("CWN", "VCN", "VSS", "VCN across 16 units, 20 fF", *grid.next(), c="20f")
    sheet.cap("CWB", "VBN", "VSS", "VBN across 16 units, 20 fF", *grid.next(), c="20f")
    sheet.write(path)


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "xschem/cim_reference.sch"
    print(f"writing {target}")
    build(target)

"""Writes xschem/cim_integrator.sch."""
import sys
from sheet import Sheet, Grid, inverter, nand2

M1_W, M1_L = 0.6, 10
TOP_W, TOP_L = 10, 1
BOT_W, BOT_L = 2, 1


def reference_unit(sheet, grid, tag, drain, note):
    """One 25 nA unit: four composite cascodes on VCN over four M1 units on VBN."""
    node = drain
    for k in range(1, 5):
        mid, below = f"{tag.lower()}_k{k}", f"{tag.lower()}_c{k}"
        sheet.mos("n", f"{tag}T{k}", node, "VCN", mid, "VSS", TOP_W, TOP_L, f"{note}: cascode top, branch unit", *grid.next())
        sheet.mos("n", f"{tag}B{k}", mid, "VCN", below, "VSS", BOT_W, BOT_L, f"{note}: cascode bottom, branch unit", *grid.next())
        node = below
    for k in range(1, 5):
        below = "VSS" if k == 4 else f"{tag.lower()}_s{k}"
        sheet.mos("n", f"{tag}M{k}", node, "VBN", below, "VSS", M1_W, M1_L, f"{note}: M1 unit, 4 in series", *grid.next())
        node = below


def build(path):
    sheet = Sheet("scripts/schematics/integrator.py")
    for kind, net in [("iopin", "BL"), ("iopin", "VINT"), ("ipin", "INTEG"), ("ipin", "RSTI"),
                      ("ipin", "VBN"), ("ipin", "VCN"), ("ipin", "VRST"), ("iopin", "VDD"), ("iopin", "VSS")]:
        sheet.pin(kind, net, -400, -400 + 20 * sheet.pin_count)

    grid = Grid(sheet, per_row=9)
    grid.row("mirror input, 8 units of two 3/10 in series")
    for k in range(1, 9):
        sheet.mos("p", f"MPI{k}A", f"in_mid{k}", "BL", "VDD", "VDD", 3, 10,
                  "mirror unit: 60 um2 at gm/I 10 for a 0.34% ratio sigma", *grid.next())
        sheet.mos("p", f"MPI{k}B", "mir_a", "BL", f"in_mid{k}", "VDD", 3, 10,
                  "mirror unit, series: V_SG 0.64 V at 0.4 uA ss_cold", *grid.next())
    grid.row()
    for k in range(1, 9):
        sheet.mos("p", f"MCI{k}", "BL", "VCP", "mir_a", "VDD", 8, 1,
                  "cascode unit: weak inversion, low V_DSsat, L 1 for gm*ro", *grid.next())
    grid.row("mirror output, 1 unit")
    sheet.mos("p", "MPOA", "out_mid", "BL", "VDD", "VDD", 3, 10, "mirror unit, as the input units", *grid.next())
    sheet.mos("p", "MPOB", "mir_b", "BL", "out_mid", "VDD", 3, 10, "mirror unit, series", *grid.next())
    sheet.mos("p", "MCO", "mir_out", "VCP", "mir_b", "VDD", 8, 1, "cascode unit, as the input units", *grid.next())

    grid.row("VCP replica")
    sheet.mos("p", "MR1", "rep_1", "VCP", "VDD", "VDD", 0.5, 10,
              "replica: three 0.5/10 in series hold the mirror V_SD near 0.14 V at full scale", *grid.next())
    sheet.mos("p", "MR2", "rep_2", "VCP", "rep_1", "VDD", 0.5, 10, "replica, series", *grid.next())
    sheet.mos("p", "MR3", "VCP", "VCP", "rep_2", "VDD", 0.5, 10, "replica, series, diode", *grid.next())
    grid.row("VCP sink, one 25 nA reference unit")
    reference_unit(sheet, grid, "MS", "VCP", "VCP sink")

    grid.row("steering")
    sheet.mos("p", "MSI", "VINT", "gate_int", "mir_out", "VDD", 1, 0.13,
              "steering to VINT: drop under 10 mV at 0.75 V, small charge", *grid.next())
    sheet.mos("p", "MSP", "park", "gate_park", "mir_out", "VDD", 1, 0.13, "steering to park, as MSI", *grid.next())
    sheet.mos("p", "MSD", "VINT", "gate_park", "VINT", "VDD", 0.3, 0.13,
              "dummy: takes back MSI's gate charge on VINT at each INTEG edge", *grid.next())
    sheet.mos("p", "MF1", "VSS", "VRST", "park", "park", 10, 0.5,
              "park follower on VRST: three keep park under 0.74 V at 0.4 uA ss_cold", *grid.next())
    sheet.mos("p", "MF2", "VSS", "VRST", "park", "park", 10, 0.5, "park follower, second of three", *grid.next())
    sheet.mos("p", "MF3", "VSS", "VRST", "park", "park", 10, 0.5, "park follower, third of three", *grid.next())

    grid.row("integrator capacitor, 4 pF")
    for k in range(1, 5):
        sheet.cap(f"C{k}", "VINT", "VSS", "1.0 pF: 25.82 um square at 1.5 fF/um2", *grid.next(), w=25.82, l=25.82)

    grid.row("reset")
    sheet.mos("n", "MRS", "VINT", "reset_gate", "VRST", "VSS", 1, 0.13,
              "reset: 6.5 kOhm at ss_cold, 26 ns into 4 pF", *grid.next())
    sheet.mos("n", "MRD", "VINT", "reset_b", "VINT", "VSS", 0.5, 0.13,
              "dummy: half of MRS, takes back its channel charge", *grid.next())

    grid.row("VRST and park decoupling")
    sheet.cap("CR", "VRST", "VSS", "1 pF: steering edges and the comparator kick VRST at the DISCHARGE edge",
              *grid.next(), w=25.82, l=25.82)
    sheet.cap("CP", "park", "VSS", "0.25 pF: holds park, whose followers hang on VRST, at k = 0",
              *grid.next(), w=12.91, l=12.91)

    grid.row("steering timing, break before make")
    inverter(grid, "XIB", "INTEG", "integ_b")
    nand2(grid, "XNI", "INTEG", "gate_park", "int_n")
    inverter(grid, "XI1", "int_n", "int_m")
    inverter(grid, "XI2", "int_m", "gate_int")
    nand2(grid, "XNP", "integ_b", "gate_int", "park_n")
    inverter(grid, "XP1", "park_n", "park_m")
    inverter(grid, "XP2", "park_m", "gate_park")

    grid.row("reset driver")
    inverter(grid, "XR1", "RSTI", "reset_b")
    inverter(grid, "XR2", "reset_b", "reset_gate")

    grid.row("wire loads")
    sheet.cap("CWV", "VINT", "VSS", "VINT over the capacitor array, 20 fF", *grid.next(), c="20f")
    sheet.cap("CWB", "BL", "VSS", "BL across the mirror's 18 gates, 10 fF", *grid.next(), c="10f")
    sheet.cap("CWC", "VCP", "VSS", "VCP along nine cascodes, 5 fF", *grid.next(), c="5f")
    sheet.cap("CWA", "mir_a", "VSS", "mirror drains joined, 3 fF", *grid.next(), c="3f")
    sheet.cap("CWO", "mir_out", "VSS", "output to the steering pair, 1 fF", *grid.next(), c="1f")
    sheet.write(path)


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "xschem/cim_integrator.sch"
    print(f"writing {target}")
    build(target)

# EXTBlock over the core's poly resistors

"""Magic writes the kit's rppd without its EXTBlock layer (111/0), which the
kit's DRC and LVS need, so this copies the GDS with EXTBlock over the body and
contact heads of every rppd cell."""

import sys

import klayout.db as db

EXTBLOCK = (111, 0)
# Body and contact heads of a 0.5 um wide rppd, in the cell's own um
COVER = db.DBox(-0.45, -1.63, 0.45, 1.63)


def main(argv):
    if len(argv) != 3:
        print("usage: extblock.py SOURCE.gds TARGET.gds", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]

    # Read the layout
    layout = db.Layout()
    layout.read(source)
    layer = layout.layer(*EXTBLOCK)

    # Cover each resistor cell
    count = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rppd"):
            cell.shapes(layer).insert(COVER)
            count += 1
    if count == 0:
        print(f"extblock: no rppd cell in {source}", file=sys.stderr)
        return 1

    layout.write(target)
    print(f"extblock: covered {count} rppd cell(s), wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

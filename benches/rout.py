# Least output resistance over the bitline sweep

import os
import sys

from measure import read_header_table

HEADER = ["vbl_v", "rout_ohm"]
BITLINE_HEADER = ["vbl_v", "g_row_on_s", "g_rows_off_s"]


def check_sweep(path, points):
    if len(points) < 2:
        raise ValueError(f"{path} holds {len(points)} points, at least 2 are needed")
    if len({voltage for voltage, _ in points}) != len(points):
        raise ValueError(f"{path} repeats a bitline voltage")


def read_points(path):
    points = []
    for voltage, resistance in read_header_table(path, HEADER, separator=","):
        # A non-positive value means the .ac point failed or the branch is not a current sink.
        if resistance <= 0:
            raise ValueError(f"{path}: output resistance {resistance} is not positive at {voltage:g} V")
        points.append((voltage, resistance))
    check_sweep(path, points)
    return points


def unit_points(path, rows):
    """Rout of one unit branch from the bitline conductance with that row on and with every row
    off: the rows that stay off take (rows - 1) / rows of the second, which is taken out."""
    units, bitline = [], []
    for voltage, g_on, g_off in read_header_table(path, BITLINE_HEADER, separator=","):
        if g_off < 0 or g_on <= 0:
            raise ValueError(f"{path}: a conductance is negative at {voltage:g} V")
        g_unit = g_on - g_off * (rows - 1) / rows
        if g_unit <= 0:
            raise ValueError(f"{path}: the row adds no conductance at {voltage:g} V")
        units.append((voltage, 1 / g_unit))
        bitline.append((voltage, 1 / g_on))
    check_sweep(path, units)
    return units, bitline


def least(points):
    # Break a tie by the lower bitline voltage so that the sweep order does not matter.
    voltage, resistance = min(points, key=lambda point: (point[1], point[0]))
    return resistance, voltage


def main(argv):
    # Take the file from the command line, else from the run folder
    args = argv[1:]
    rows = None
    if args[:1] == ["--rows"]:
        if len(args) < 2 or not args[1].isdigit() or int(args[1]) < 2:
            print("rout: --rows takes a whole number of at least 2", file=sys.stderr)
            return 2
        rows, args = int(args[1]), args[2:]
    if args:
        path = args[0]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("rout: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 2
        path = os.path.join(folder, "rout.csv")

    # Read the sweep
    print(f"rout: reading {path}")
    try:
        if rows is None:
            points, bitline = read_points(path), None
        else:
            points, bitline = unit_points(path, rows)
    except (OSError, ValueError) as error:
        print(f"rout: {error}", file=sys.stderr)
        return 1

    # Report the least point
    low, high = min(point[0] for point in points), max(point[0] for point in points)
    print(f"rout: {len(points)} points from {low:g} V to {high:g} V")
    resistance, voltage = least(points)
    print(f"rout_min_gohm = {resistance / 1e9:.6g}")
    print(f"rout_min_at_v = {voltage:.6g}")
    if bitline:
        print(f"rout_bitline_min_gohm = {least(bitline)[0] / 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

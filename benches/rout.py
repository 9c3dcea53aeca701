# Least output resistance over the bitline sweep

import math
import os
import sys

HEADER = ["vbl_v", "rout_ohm"]


def read_points(path):
    # Read the non-blank lines
    with open(path) as handle:
        lines = [(number, line.strip()) for number, line in enumerate(handle, start=1) if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    if [field.strip() for field in lines[0][1].split(",")] != HEADER:
        raise ValueError(f"{path} does not start with the header {','.join(HEADER)}")

    # Parse and check each point
    points = []
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 2:
            raise ValueError(f"{path} line {number}: expected two fields, got {line!r}")
        try:
            voltage, resistance = float(fields[0]), float(fields[1])
        except ValueError:
            raise ValueError(f"{path} line {number}: not a number in {line!r}") from None
        if not (math.isfinite(voltage) and math.isfinite(resistance)):
            raise ValueError(f"{path} line {number}: not finite in {line!r}")
        # A non-positive value means the .ac point failed or the branch is not a current sink.
        if resistance <= 0:
            raise ValueError(f"{path} line {number}: output resistance {resistance} is not positive")
        points.append((voltage, resistance))

    # Check the sweep as a whole
    if len(points) < 2:
        raise ValueError(f"{path} holds {len(points)} points, at least 2 are needed")
    voltages = [voltage for voltage, _ in points]
    if len(set(voltages)) != len(voltages):
        raise ValueError(f"{path} repeats a bitline voltage")
    return points


def least(points):
    # Break a tie by the lower bitline voltage so that the sweep order does not matter.
    voltage, resistance = min(points, key=lambda point: (point[1], point[0]))
    return resistance, voltage


def main(argv):
    # Take the file from the command line, else from the run folder
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("rout: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 2
        path = os.path.join(folder, "rout.csv")

    # Read the sweep
    print(f"rout: reading {path}")
    try:
        points = read_points(path)
    except (OSError, ValueError) as error:
        print(f"rout: {error}", file=sys.stderr)
        return 1

    # Report the least point
    low, high = min(point[0] for point in points), max(point[0] for point in points)
    print(f"rout: {len(points)} points from {low:g} V to {high:g} V")
    resistance, voltage = least(points)
    print(f"rout_min_gohm = {resistance / 1e9:.6g}")
    print(f"rout_min_at_v = {voltage:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

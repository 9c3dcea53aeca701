#!/usr/bin/env python3
"""Array netlist writer."""
import sys

ROWS = 16


def array_netlist(rows=ROWS):
    ports = " ".join(
        [f"X{i}" for i in range(rows)] + [f"WL{i}" for i in range(rows)]
        + [f"Q{i}" for i in range(rows)] + [f"QB{i}" for i in range(rows)] + [f"XB{i}" for i in range(rows)]
        + ["BLW", "BLWB", "VDD", "VDDL", "VSS"])
    lines = [
        "* Weight array and row inverters",
        f"* Written by scripts/write_array.py; edit that script, not this file.",
        "",
        f".subckt cim_array {ports}",
    ]
    for i in range(rows):
        lines += [
            "",
            f"* row {i}",
            f"XC{i} WL{i} BLW BLWB Q{i} QB{i} VDD VSS cim_bitcell",
            f"XI{i} XB{i} X{i} VDDL VSS sg13g2_inv_1",
        ]
    lines += [
        "",
        "* write bitlines along the column",
        "XWBLW BLW VSS cparasitic C=15f",
        "XWBLWB BLWB VSS cparasitic C=15f",
        ".ends cim_array",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "spice/cim_array.spice"
    print(f"writing {target}")
    with open(target, "w") as stream:
        stream.write(array_netlist())

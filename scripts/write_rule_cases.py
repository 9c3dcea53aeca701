#!/usr/bin/env python3
"""Rule test case writer."""
import argparse
import glob
import importlib.util
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "..", "tests", "cases", "rules")
RULES = os.path.join(HERE, "..", "layout", "rules.py")


def load_rules():
    spec = importlib.util.spec_from_file_location("rules", RULES)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def parse(path):
    """Boxes of a case, as (cell, layer, x1, y1, x2, y2) in um, and the child placements.

    A line is a box (LAYER X1 Y1 X2 Y2), "child NAME X Y", which places a child
    cell and sends the boxes below into it, or "top", which sends them back.
    """
    boxes = []
    children = {}
    cell = None
    with open(path) as text:
        for number, line in enumerate(text, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            try:
                if words[0] == "child" and len(words) == 4:
                    cell = words[1]
                    children[cell] = (float(words[2]), float(words[3]))
                elif words[0] == "top" and len(words) == 1:
                    cell = None
                elif len(words) == 5:
                    boxes.append((cell, words[0], *map(float, words[1:])))
                else:
                    raise ValueError
            except ValueError:
                raise ValueError(f"{path} line {number} is not understood: {line.strip()}") from None
    return boxes, children


def write(path, output, layers):
    name = os.path.splitext(os.path.basename(path))[0]
    boxes, children = parse(path)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    cells = {None: top}

    # Place the child cells
    for child, (x, y) in children.items():
        cells[child] = layout.create_cell(child)
        top.insert(db.DCellInstArray(cells[child].cell_index(), db.DTrans(x, y)))

    # Draw the boxes
    for cell, layer, x1, y1, x2, y2 in boxes:
        full = layer if "." in layer else f"{layer}.drawing"
        if full not in layers:
            raise ValueError(f"{path} names layer {layer}, which the kit's layer map lacks")
        index = layout.layer(*layers[full])
        cells[cell].shapes(index).insert(db.DBox(x1, y1, x2, y2))

    gds = os.path.join(output, f"{name}.gds")
    layout.write(gds)
    print(f"wrote {gds} (cell {name}, {len(boxes)} boxes, {len(children)} child cells)")


def main():
    parser = argparse.ArgumentParser(description="Write the rule test cases as GDS.")
    parser.add_argument("output", help="folder for the GDS files")
    parser.add_argument("--cases", default=CASES, help="folder of case descriptions")
    parser.add_argument("--layers", help="KLayout layer properties of the kit")
    arguments = parser.parse_args()

    rules = load_rules()
    try:
        layers = rules.read_layer_map(arguments.layers or rules.default_layer_map())
        paths = sorted(glob.glob(os.path.join(arguments.cases, "*.txt")))
        if not paths:
            raise ValueError(f"no cases in {arguments.cases}")
        os.makedirs(arguments.output, exist_ok=True)
        for path in paths:
            write(path, arguments.output, layers)
    except (rules.RuleError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{len(paths)} cases written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

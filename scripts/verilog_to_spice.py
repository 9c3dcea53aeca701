#!/usr/bin/env python3
"""Gate-level Verilog to a SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TIE_LOW = "sg13g2_tielo"
TIE_HIGH = "sg13g2_tiehi"
KIT_POWER = "VDD"
KIT_GROUND = "VSS"


class ConversionError(Exception):
    pass


def read_kit_ports(path):
    """Return {cell name: [port, ...]} from the .subckt lines of a SPICE file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ConversionError(f"cannot read kit cells: {error}") from error

    # Join continuation lines
    text = re.sub(r"\n\+", " ", text)

    ports = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise ConversionError(f"no .subckt line in {path}")
    return ports


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


TOKEN = re.compile(
    r"""\s*(?:
        (?P<escaped>\\\S+)
      | (?P<number>\d+'[bB][01xXzZ]+|\d+'[dDhH][0-9a-fA-F]+|\d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<symbol>[()\[\]{};:,.=])
    )""",
    re.X,
)


def tokenize(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            snippet = text[position:position + 30].strip()
            raise ConversionError(f"cannot read the netlist near '{snippet}'")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            value = value[1:]
            kind = "name"
        tokens.append((kind, value))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self, offset=0):
        if self.index + offset < len(self.tokens):
            return self.tokens[self.index + offset]
        return (None, None)

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise ConversionError("netlist ends early")
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise ConversionError(f"expected '{expected}', found '{value}'")
        self.index += 1
        return kind, value

    def take_name(self):
        kind, value = self.take()
        if kind != "name":
            raise ConversionError(f"expected a name, found '{value}'")
        return value

    def take_range(self):
        """Return (msb, lsb) for '[msb:lsb]', or None."""
        if self.peek()[1] != "[":
            return None
        self.take("[")
        msb = int(self.take()[1])
        self.take(":")
        lsb = int(self.take()[1])
        self.take("]")
        return msb, lsb

    def take_net(self):
        """Return a net key, a constant ('const', bit), or None for an open pin."""
        kind, value = self.peek()
        if value == ")":
            return None
        if kind == "number":
            self.take()
            bits = value.split("'")
            if len(bits) != 2 or bits[1][0] not in "bB" or len(bits[1]) != 2 or bits[1][1] not in "01":
                raise ConversionError(f"unsupported constant '{value}'")
            return ("const", bits[1][1])
        if value == "{":
            raise ConversionError("concatenations are not supported")
        name = self.take_name()
        if self.peek()[1] == "[":
            self.take("[")
            bit = int(self.take()[1])
            self.take("]")
            return f"{name}[{bit}]"
        return name


def parse_netlist(text, top):
    """Return the module's ports, directions, buses, assigns and instances."""
    parser = Parser(tokenize(strip_comments(text)))
    module = None

    while parser.peek()[0] is not None:
        if parser.take()[1] != "module":
            continue
        name = parser.take_name()
        header = []
        parser.take("(")
        while parser.peek()[1] != ")":
            header.append(parser.take_name())
            if parser.peek()[1] == ",":
                parser.take(",")
        parser.take(")")
        parser.take(";")

        directions = {}
        buses = {}
        assigns = []
        instances = []
        while True:
            kind, word = parser.take()
            if word == "endmodule":
                break
            if word in ("input", "output", "inout", "wire"):
                span = parser.take_range()
                while True:
                    net = parser.take_name()
                    if word != "wire":
                        directions[net] = word
                    if span is not None:
                        buses[net] = span
                    if parser.peek()[1] != ",":
                        break
                    parser.take(",")
                parser.take(";")
            elif word == "assign":
                left = parser.take_net()
                parser.take("=")
                right = parser.take_net()
                parser.take(";")
                if left is None or right is None or isinstance(left, tuple):
                    raise ConversionError("malformed assign")
                assigns.append((left, right))
            elif kind == "name":
                instance = parser.take_name()
                parser.take("(")
                pins = {}
                while parser.peek()[1] != ")":
                    parser.take(".")
                    pin = parser.take_name()
                    parser.take("(")
                    pins[pin] = parser.take_net()
                    parser.take(")")
                    if parser.peek()[1] == ",":
                        parser.take(",")
                parser.take(")")
                parser.take(";")
                instances.append((word, instance, pins))
            else:
                raise ConversionError(f"unexpected '{word}' in module {name}")

        if name == top:
            module = {
                "header": header,
                "directions": directions,
                "buses": buses,
                "assigns": assigns,
                "instances": instances,
            }

    if module is None:
        raise ConversionError(f"no module {top} in the netlist")
    missing = [port for port in module["header"] if port not in module["directions"]]
    if missing:
        raise ConversionError(f"ports without a direction: {', '.join(missing)}")
    if not module["instances"]:
        raise ConversionError(f"module {top} holds no cell")
    return module


def spice_port_names(module, renames):
    """Return [(net key, SPICE name)] in header order, buses from msb to lsb."""
    ports = []
    for port in module["header"]:
        span = module["buses"].get(port)
        if span is None:
            ports.append((port, renames.get(port, port.upper())))
            continue
        msb, lsb = span
        step = -1 if msb >= lsb else 1
        base = renames.get(port, port.upper())
        for bit in range(msb, lsb + step, step):
            ports.append((f"{port}[{bit}]", f"{base}{bit}"))
    return ports


def sanitize(name):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def convert(text, kit_ports, top, power, ground, renames):
    """Return the SPICE text of one subcircuit."""
    module = parse_netlist(text, top)
    ports = spice_port_names(module, renames)
    node = dict(ports)
    if len(set(node.values())) != len(node):
        raise ConversionError("two ports map to one SPICE name")

    lines = []
    ties = {}

    def add_tie(bit, output, label):
        cell = TIE_HIGH if bit == "1" else TIE_LOW
        order = kit_ports.get(cell)
        if order is None:
            raise ConversionError(f"kit has no tie cell {cell}")
        nodes = [power if p == KIT_POWER else ground if p == KIT_GROUND else output for p in order]
        lines.append(f"Xtie_{label} {' '.join(nodes)} {cell}")

    def tie(bit):
        if bit not in ties:
            ties[bit] = "tie_hi" if bit == "1" else "tie_lo"
            add_tie(bit, ties[bit], ties[bit][4:])
        return ties[bit]

    # Merge nets joined by assign
    alias = {}

    def resolve(net):
        while net in alias:
            net = alias[net]
        return net

    for left, right in module["assigns"]:
        left = resolve(left)
        if isinstance(right, tuple):
            if left not in node:
                raise ConversionError(f"constant assigned to inner net {left}")
            add_tie(right[1], node[left], node[left].lower())
            continue
        right = resolve(right)
        if left == right:
            continue
        if left in node and right in node:
            raise ConversionError(f"ports {left} and {right} are joined by assign, buffer one of them")
        if right in node:
            alias[left] = right
        else:
            alias[right] = left

    # Keep SPICE names apart, since SPICE ignores case
    owners = {spice.lower(): net for net, spice in ports}

    def node_of(net):
        net = resolve(net)
        if net in node:
            return node[net]
        spice = sanitize(net)
        owner = owners.setdefault(spice.lower(), net)
        if owner != net:
            raise ConversionError(f"nets {owner} and {net} both become node {spice}")
        return spice

    # Instantiate cells in the kit's port order
    used_instances = set()
    for cell, instance, pins in module["instances"]:
        order = kit_ports.get(cell)
        if order is None:
            raise ConversionError(f"cell {cell} ({instance}) is not in the kit")
        by_upper = {port.upper(): port for port in order}
        for pin in pins:
            if pin.upper() not in by_upper or pin.upper() in (KIT_POWER, KIT_GROUND):
                raise ConversionError(f"pin {pin} of {instance} is not a signal port of {cell}")

        name = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if name.lower() in used_instances:
            raise ConversionError(f"instance {instance} appears twice")
        used_instances.add(name.lower())

        connected = {pin.upper(): net for pin, net in pins.items()}
        nodes = []
        for port in order:
            key = port.upper()
            if key == KIT_POWER:
                nodes.append(power)
            elif key == KIT_GROUND:
                nodes.append(ground)
            elif key not in connected:
                raise ConversionError(f"pin {port} of {instance} ({cell}) is not connected")
            elif connected[key] is None:
                nodes.append(f"nc_{name[1:]}_{port}")
            elif isinstance(connected[key], tuple):
                nodes.append(tie(connected[key][1]))
            else:
                nodes.append(node_of(connected[key]))
        lines.append(f"{name} {' '.join(nodes)} {cell}")

    names = [spice for _, spice in ports] + [power, ground]
    header = [f"* {top} from its gate-level netlist", f".subckt {top} {' '.join(names)}"]
    return "\n".join(header + lines + [f".ends {top}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog from Yosys")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", default="cim_control", help="module to convert")
    parser.add_argument("--cells", help="kit SPICE file with the cells' .subckt lines")
    parser.add_argument("--power", default="VDD", help="subcircuit node for every cell's VDD")
    parser.add_argument("--ground", default="VSS", help="subcircuit node for every cell's VSS")
    parser.add_argument("--rename", action="append", default=[], metavar="PORT=NAME",
                        help="SPICE name of a Verilog port (default: upper case)")
    args = parser.parse_args(argv)

    try:
        cells = args.cells
        if cells is None:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise ConversionError("PDK_ROOT is not set and --cells is not given")
            cells = os.path.join(root, KIT_CELLS)
        renames = {}
        for item in args.rename:
            port, _, name = item.partition("=")
            if not port or not name:
                raise ConversionError(f"bad --rename '{item}'")
            renames[port] = name

        print(f"verilog_to_spice: reading kit ports from {cells}")
        kit_ports = read_kit_ports(cells)
        print(f"verilog_to_spice: converting {args.netlist}")
        with open(args.netlist) as handle:
            text = handle.read()
        spice = convert(text, kit_ports, args.top, args.power, args.ground, renames)
    except (ConversionError, OSError, ValueError) as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(spice)
    count = sum(1 for line in spice.splitlines() if line.startswith("X"))
    print(f"verilog_to_spice: wrote {count} cells to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

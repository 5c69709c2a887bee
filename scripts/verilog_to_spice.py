#!/usr/bin/env python3
"""Gate netlist to a SPICE subcircuit of kit cells"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def read_cell_ports(text):
    """Port order of every .subckt in a SPICE library"""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    ports = {}
    for line in lines:
        fields = line.split()
        if fields[0].lower() != ".subckt":
            continue
        if len(fields) < 2:
            raise NetlistError(f"subcircuit without a name: {line}")
        name = fields[1]
        if name in ports:
            raise NetlistError(f"subcircuit {name} defined twice")
        ports[name] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise NetlistError("no .subckt in the SPICE library")
    return ports


LIBERTY_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def read_directions(text):
    """Pin directions of every cell in a Liberty file"""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    tokens = LIBERTY_TOKEN.findall(text)
    directions = {}
    stack = []
    index = 0
    count = len(tokens)
    while index < count:
        token = tokens[index]
        following = tokens[index + 1] if index + 1 < count else ""
        if token == "}":
            if not stack:
                raise NetlistError("Liberty: unbalanced '}'")
            stack.pop()
            index += 1
        elif following == "(":
            end = index + 2
            while end < count and tokens[end] != ")":
                end += 1
            if end >= count:
                raise NetlistError(f"Liberty: unclosed '(' after {token}")
            arguments = [item.strip('"') for item in tokens[index + 2:end] if item != ","]
            if end + 1 < count and tokens[end + 1] == "{":
                stack.append((token, arguments))
                if token == "cell" and arguments:
                    directions.setdefault(arguments[0], {})
                index = end + 2
            else:
                index = end + 1
        elif following == ":":
            if index + 2 >= count:
                raise NetlistError(f"Liberty: attribute {token} has no value")
            value = tokens[index + 2].strip('"')
            if (token == "direction" and len(stack) >= 2 and stack[-1][0] == "pin"
                    and stack[-2][0] == "cell" and stack[-1][1] and stack[-2][1]):
                directions[stack[-2][1][0]][stack[-1][1][0]] = value
            index += 3
        else:
            index += 1
    if stack:
        raise NetlistError(f"Liberty: group {stack[-1][0]} is not closed")
    if not directions:
        raise NetlistError("no cell in the Liberty file")
    return directions


VERILOG_TOKEN = re.compile(
    r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+|[()\[\];,.=:{}#]")


class Tokens:
    def __init__(self, text):
        text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
        text = re.sub(r"//[^\n]*", " ", text)
        self.items = []
        position = 0
        for match in VERILOG_TOKEN.finditer(text):
            gap = text[position:match.start()]
            if gap.strip():
                raise NetlistError(f"Verilog: unexpected text {gap.strip()[:20]!r}")
            self.items.append(match.group(0))
            position = match.end()
        if text[position:].strip():
            raise NetlistError(f"Verilog: unexpected text {text[position:].strip()[:20]!r}")
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise NetlistError("Verilog: the netlist ends early")
        if expected is not None and token != expected:
            raise NetlistError(f"Verilog: expected {expected!r}, found {token!r}")
        self.index += 1
        return token

    def name(self):
        token = self.take()
        if token.startswith("\\"):
            return token[1:]
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token):
            raise NetlistError(f"Verilog: expected a name, found {token!r}")
        return token


def read_range(tokens):
    if tokens.peek() != "[":
        return None
    tokens.take("[")
    high = int(tokens.take())
    tokens.take(":")
    low = int(tokens.take())
    tokens.take("]")
    return high, low


def bits_of(high_low):
    high, low = high_low
    step = -1 if high >= low else 1
    return list(range(high, low + step, step))


def read_module(text):
    """Ports, widths, instances and aliases of the one module in a Yosys netlist"""
    tokens = Tokens(text)
    tokens.take("module")
    module = tokens.name()
    header = []
    tokens.take("(")
    while tokens.peek() != ")":
        header.append(tokens.name())
        if tokens.peek() == ",":
            tokens.take(",")
    tokens.take(")")
    tokens.take(";")

    directions = {}
    ranges = {}
    instances = []
    aliases = []
    while tokens.peek() != "endmodule":
        keyword = tokens.peek()
        if keyword is None:
            raise NetlistError("Verilog: no endmodule")
        if keyword in ("input", "output", "inout", "wire"):
            tokens.take()
            declared = read_range(tokens)
            while True:
                name = tokens.name()
                if keyword != "wire":
                    directions[name] = keyword
                if declared is not None:
                    ranges[name] = declared
                if tokens.peek() != ",":
                    break
                tokens.take(",")
            tokens.take(";")
        elif keyword == "assign":
            tokens.take()
            left = read_reference(tokens)
            tokens.take("=")
            right = read_reference(tokens)
            tokens.take(";")
            aliases.append((left, right))
        else:
            cell = tokens.name()
            if tokens.peek() == "#":
                raise NetlistError(f"Verilog: instance of {cell} has parameters")
            instance = tokens.name()
            tokens.take("(")
            pins = {}
            while tokens.peek() != ")":
                tokens.take(".")
                pin = tokens.name()
                if pin in pins:
                    raise NetlistError(f"Verilog: pin {pin} of {instance} given twice")
                tokens.take("(")
                pins[pin] = None if tokens.peek() == ")" else read_reference(tokens)
                tokens.take(")")
                if tokens.peek() == ",":
                    tokens.take(",")
            tokens.take(")")
            tokens.take(";")
            instances.append((cell, instance, pins))
    tokens.take("endmodule")
    if tokens.peek() is not None:
        raise NetlistError("Verilog: more than one module")

    for name in header:
        if name not in directions:
            raise NetlistError(f"Verilog: port {name} has no direction")
    return module, header, directions, ranges, instances, aliases


def read_reference(tokens):
    token = tokens.peek()
    if token in ("{",):
        raise NetlistError("Verilog: concatenations are not handled; split the nets first")
    if token is not None and "'" in token:
        raise NetlistError(f"Verilog: constant {token} on a net; map constants to tie cells first")
    name = tokens.name()
    if tokens.peek() == "[":
        tokens.take("[")
        bit = int(tokens.take())
        if tokens.peek() == ":":
            raise NetlistError(f"Verilog: part select of {name}")
        tokens.take("]")
        return (name, bit)
    return (name, None)


def spice_name(text):
    name = re.sub(r"\[(\d+)\]", r"\1", text)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(verilog, cell_ports, cell_directions, source="netlist"):
    """SPICE subcircuit text and the names of its internal nets"""
    module, header, directions, ranges, instances, aliases = read_module(verilog)

    # Expand the ports to bits
    port_bits = []
    for name in header:
        if name in ranges:
            port_bits += [(name, bit) for bit in bits_of(ranges[name])]
        else:
            port_bits.append((name, None))
    port_direction = {bit: directions[bit[0]] for bit in port_bits}

    def key(reference):
        name, bit = reference
        if bit is None and name in ranges:
            high, low = ranges[name]
            if high != low:
                raise NetlistError(f"bus {name} connected whole to a single pin")
            return (name, high)
        return reference

    def label(reference):
        name, bit = reference
        return name if bit is None else f"{name}[{bit}]"

    # Merge aliased nets, keeping a port as the name
    parent = {}

    def root(item):
        while parent.get(item, item) != item:
            item = parent[item]
        return item

    for left, right in aliases:
        first, second = root(key(left)), root(key(right))
        if first == second:
            continue
        if first in port_direction and second in port_direction:
            raise NetlistError(f"ports {label(first)} and {label(second)} are one net; buffer them")
        if second in port_direction:
            first, second = second, first
        parent[second] = first

    # Name every net once, in SPICE's case-blind space
    names = {}
    used = {supply.lower(): supply for supply in SUPPLIES.values()}

    def net(reference):
        item = root(key(reference))
        if item not in names:
            name = spice_name(label(item))
            if name.lower() in used:
                raise NetlistError(f"net {label(item)} and {used[name.lower()]} share the SPICE name {name}")
            used[name.lower()] = label(item)
            names[item] = name
        return names[item]

    ports = [net(bit) for bit in port_bits]

    # Connect each instance in the kit's port order
    drivers = Counter()
    loads = Counter()
    for bit in port_bits:
        if port_direction[bit] == "input":
            drivers[net(bit)] += 1
        elif port_direction[bit] == "output":
            loads[net(bit)] += 1
        else:
            raise NetlistError(f"port {label(bit)} is {port_direction[bit]}; only input and output are handled")

    lines = []
    open_count = 0
    instance_names = set()
    for cell, instance, pins in instances:
        if cell not in cell_ports:
            raise NetlistError(f"cell {cell} of {instance} is not in the SPICE library")
        if cell not in cell_directions:
            raise NetlistError(f"cell {cell} of {instance} is not in the Liberty file")
        order = cell_ports[cell]
        for pin in pins:
            if pin not in order:
                raise NetlistError(f"pin {pin} of {instance} is not a port of {cell}")
        nodes = []
        for pin in order:
            direction = cell_directions[cell].get(pin)
            if pin in SUPPLIES and pin not in pins:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is not None:
                node = net(pins[pin])
                if direction == "output":
                    drivers[node] += 1
                elif direction == "input":
                    loads[node] += 1
                else:
                    raise NetlistError(f"pin {pin} of {cell} has no known direction")
                nodes.append(node)
            elif direction == "output":
                open_count += 1
                node = f"open{open_count}"
                if node.lower() in used:
                    raise NetlistError(f"open output name {node} is taken by a net")
                used[node.lower()] = node
                drivers[node] += 1
                nodes.append(node)
            else:
                raise NetlistError(f"input {pin} of {instance} ({cell}) is not connected")
        name = "x" + spice_name(instance)
        if name.lower() in instance_names:
            raise NetlistError(f"instance name {name} is used twice")
        instance_names.add(name.lower())
        lines.append(" ".join([name] + nodes + [cell]))

    # Refuse floating and contended nets
    for node in sorted(set(drivers) | set(loads)):
        if drivers[node] == 0:
            raise NetlistError(f"net {node} has no driver")
        if drivers[node] > 1:
            raise NetlistError(f"net {node} has {drivers[node]} drivers")

    internal = sorted(set(drivers) - set(ports), key=str.lower)
    text = [f"* {module} in kit cells, from {source}",
            f".subckt {module} " + " ".join(ports + list(SUPPLIES.values()))]
    text += lines
    text.append(f".ends {module}")
    counts = Counter(cell for cell, _, _ in instances)
    return "\n".join(text) + "\n", internal, counts


def nets_include(module, internal):
    """An ngspice control block that lists the internal nets"""
    lines = [f"* Internal nets of {module}", ".control", f"set {module}_nets = ( )"]
    for start in range(0, len(internal), 12):
        chunk = " ".join(internal[start:start + 12])
        lines.append(f"set {module}_nets = ( ${module}_nets {chunk} )")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("--cells", type=Path, required=True, help="kit SPICE library")
    parser.add_argument("--liberty", type=Path, required=True, help="Liberty file for the pin directions")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--nets", type=Path, help="ngspice include listing the internal nets")
    args = parser.parse_args(argv)

    try:
        cell_ports = read_cell_ports(args.cells.read_text())
        print(f"read the port order of {len(cell_ports)} cells from {args.cells}")
        cell_directions = read_directions(args.liberty.read_text())
        print(f"read the pin directions of {len(cell_directions)} cells from {args.liberty}")
        text, internal, counts = convert(args.verilog.read_text(), cell_ports, cell_directions,
                                         source=args.verilog.name)
    except (NetlistError, OSError, ValueError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1

    args.out.write_text(text)
    module = text.split("\n")[1].split()[1]
    print(f"wrote {sum(counts.values())} cells, {len(internal)} internal nets to {args.out}")
    for cell, number in sorted(counts.items()):
        print(f"  {number:4d} {cell}")
    if args.nets:
        args.nets.write_text(nets_include(module, internal))
        print(f"wrote the net list to {args.nets}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

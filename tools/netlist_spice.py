#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

SUPPLIES = ("vdd", "vss")

TOKEN = re.compile(
    r"""\s*(?:
        (?P<escaped>\\\S+)
      | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
      | (?P<number>\d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<symbol>[()\[\]{},;:.=])
    )""",
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


def tokens(text, source):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    result, position = [], 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            return result
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"{source}:{line}: unexpected text {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            kind, value = "name", value[1:]
        result.append((kind, value))
        position = match.end()


class Parser:
    def __init__(self, items, source):
        self.items = items
        self.index = 0
        self.source = source

    def peek(self, offset=0):
        position = self.index + offset
        return self.items[position] if position < len(self.items) else (None, None)

    def take(self, value=None, kind=None):
        if self.index >= len(self.items):
            raise NetlistError(f"{self.source}: ends early, expected {value or kind}")
        item = self.items[self.index]
        if (value is not None and item[1] != value) or (kind is not None and item[0] != kind):
            raise NetlistError(f"{self.source}: expected {value or kind}, found {item[1]!r}")
        self.index += 1
        return item[1]

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.index += 1
            return True
        return False

    def range(self):
        if not self.accept("["):
            return None
        high = int(self.take(kind="number"))
        self.take(":")
        low = int(self.take(kind="number"))
        self.take("]")
        return high, low


def bits_of(high, low):
    step = -1 if high >= low else 1
    return list(range(high, low + step, step))


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.widths = {}
        self.assigns = []
        self.instances = []

    def declare(self, name, declared_range):
        if name in self.widths and self.widths[name] != declared_range:
            raise NetlistError(f"{self.name}: {name} declared twice with different ranges")
        self.widths[name] = declared_range

    def expand(self, name, select=None):
        if name not in self.widths:
            raise NetlistError(f"{self.name}: undeclared net {name}")
        declared = self.widths[name]
        if declared is None:
            if select is not None:
                raise NetlistError(f"{self.name}: bit select on scalar {name}")
            return [(name, None)]
        if select is None:
            return [(name, bit) for bit in bits_of(*declared)]
        span = bits_of(*declared)
        selected = bits_of(*select)
        if any(bit not in span for bit in selected):
            raise NetlistError(f"{self.name}: {name}[{select[0]}:{select[1]}] outside its range")
        return [(name, bit) for bit in selected]


def expression(parser, module):
    if parser.accept("{"):
        result = expression(parser, module)
        while parser.accept(","):
            result += expression(parser, module)
        parser.take("}")
        return result
    kind, value = parser.peek()
    if kind == "constant" or kind == "number":
        raise NetlistError(f"{module.name}: constant {value} in a connection; map constants to tie cells")
    name = parser.take(kind="name")
    if parser.accept("["):
        high = int(parser.take(kind="number"))
        low = high
        if parser.accept(":"):
            low = int(parser.take(kind="number"))
        parser.take("]")
        return module.expand(name, (high, low))
    return module.expand(name)


def parse_netlist(text, source):
    parser = Parser(tokens(text, source), source)
    modules = []
    while parser.peek()[0] is not None:
        parser.take("module")
        module = Module(parser.take(kind="name"))
        if parser.accept("("):
            if not parser.accept(")"):
                module.ports.append(parser.take(kind="name"))
                while parser.accept(","):
                    module.ports.append(parser.take(kind="name"))
                parser.take(")")
        parser.take(";")
        while not (parser.peek() == ("name", "endmodule")):
            kind, word = parser.peek()
            if kind is None:
                raise NetlistError(f"{source}: module {module.name} has no endmodule")
            if word in ("input", "output", "inout", "wire"):
                parser.take()
                declared = parser.range()
                names = [parser.take(kind="name")]
                while parser.accept(","):
                    names.append(parser.take(kind="name"))
                parser.take(";")
                for name in names:
                    module.declare(name, declared)
                    if word != "wire":
                        module.directions[name] = word
            elif word == "assign":
                parser.take()
                left = expression(parser, module)
                parser.take("=")
                right = expression(parser, module)
                parser.take(";")
                if len(left) != len(right):
                    raise NetlistError(f"{module.name}: assign of {len(right)} bits to {len(left)}")
                module.assigns += list(zip(left, right))
            elif kind == "name":
                cell = parser.take()
                instance = parser.take(kind="name")
                parser.take("(")
                pins = {}
                if not parser.accept(")"):
                    while True:
                        parser.take(".")
                        pin = parser.take(kind="name")
                        parser.take("(")
                        net = None if parser.peek()[1] == ")" else expression(parser, module)
                        parser.take(")")
                        if net is not None and len(net) != 1:
                            raise NetlistError(f"{module.name}: {instance}.{pin} takes {len(net)} bits")
                        if pin in pins:
                            raise NetlistError(f"{module.name}: {instance}.{pin} connected twice")
                        pins[pin] = net[0] if net else None
                        if not parser.accept(","):
                            break
                    parser.take(")")
                parser.take(";")
                module.instances.append((cell, instance, pins))
            else:
                raise NetlistError(f"{source}: unexpected {word!r} in module {module.name}")
        parser.take("endmodule")
        missing = [port for port in module.ports if port not in module.directions]
        if missing:
            raise NetlistError(f"{module.name}: ports without direction: {', '.join(missing)}")
        modules.append(module)
    if not modules:
        raise NetlistError(f"{source}: no module")
    return modules


def spice_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_cell_ports(text, source):
    """Pin order of every .subckt in the kit's SPICE."""
    cells = {}
    for line in spice_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{source}: .subckt without a name")
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{source}: no .subckt")
    return cells


def read_cell_outputs(text, source):
    """Output pins of every module in the kit's Verilog models."""
    outputs = {}
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.DOTALL):
        body = match.group(3)
        outputs[match.group(1)] = {
            pin.strip()
            for declaration in re.findall(r"^\s*output\s+([^;]+);", body, re.MULTILINE)
            for pin in declaration.split(",")
        }
    if not outputs:
        raise NetlistError(f"{source}: no module")
    return outputs


def spice_name(bit):
    name, index = bit
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not name or name[0].isdigit():
        name = "n" + name
    return name if index is None else f"{name}{index}"


def convert(netlist, cell_ports, cell_outputs, top=None, ports=None, source="netlist"):
    modules = parse_netlist(netlist, source)
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{source}: {len(modules)} modules; name the top")
        module = modules[0]
    else:
        found = [module for module in modules if module.name == top]
        if not found:
            raise NetlistError(f"{source}: no module {top}")
        module = found[0]

    # port bits in declaration order, vectors from the first index named in the range
    port_bits = [bit for port in module.ports for bit in module.expand(port)]
    port_names = {bit: spice_name(bit) for bit in port_bits}
    if ports is None:
        ports = list(SUPPLIES) + [port_names[bit] for bit in port_bits]
    wanted = [port.lower() for port in ports]
    if len(set(wanted)) != len(wanted):
        raise NetlistError("port list names a port twice")
    for supply in SUPPLIES:
        if supply not in wanted:
            raise NetlistError(f"port list lacks {supply}")
    have = {name.lower() for name in port_names.values()}
    if len(have) != len(port_names):
        raise NetlistError(f"{module.name}: two ports map to one SPICE name")
    signals = {port for port in wanted if port not in SUPPLIES}
    if signals != have:
        extra = sorted(signals - have)
        lacking = sorted(have - signals)
        raise NetlistError(f"port list differs from {module.name}: not in the netlist {extra}, not listed {lacking}")

    # nets joined by assign
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for left, right in module.assigns:
        first, second = find(left), find(right)
        if first == second:
            continue
        if first in port_names and second in port_names:
            raise NetlistError(f"{module.name}: assign joins ports {port_names[first]} and {port_names[second]}")
        if second in port_names:
            first, second = second, first
        parent[second] = first

    # spice names: ports keep theirs, other nets get unique ones
    names = {}
    used = {name.lower() for name in port_names.values()} | set(SUPPLIES)

    def net_name(bit):
        root = find(bit)
        if root in port_names:
            return port_names[root]
        if root not in names:
            base = spice_name(root)
            candidate, count = base, 1
            while candidate.lower() in used:
                count += 1
                candidate = f"{base}_{count}"
            used.add(candidate.lower())
            names[root] = candidate
        return names[root]

    # instances in the kit's pin order
    drivers = {}
    loads = []
    lines = []
    instance_names = set()
    for port in module.ports:
        if module.directions[port] == "input":
            for bit in module.expand(port):
                drivers[find(bit)] = f"input {port_names[bit]}"
        elif module.directions[port] == "output":
            loads += [(find(bit), f"output {port_names[bit]}") for bit in module.expand(port)]
        else:
            raise NetlistError(f"{module.name}: inout port {port}")
    for cell, instance, pins in module.instances:
        if cell not in cell_ports:
            raise NetlistError(f"{module.name}: unknown cell {cell} ({instance})")
        if cell not in cell_outputs:
            raise NetlistError(f"{module.name}: cell {cell} has no Verilog model")
        order = cell_ports[cell]
        for pin in pins:
            if pin not in order or pin.lower() in SUPPLIES:
                raise NetlistError(f"{module.name}: {cell} has no pin {pin} ({instance})")
        name = "x" + spice_name((instance, None))
        if name.lower() in instance_names:
            raise NetlistError(f"{module.name}: two instances map to {name}")
        instance_names.add(name.lower())
        nodes = []
        for pin in order:
            if pin.lower() in SUPPLIES:
                nodes.append(pin.lower())
                continue
            bit = pins.get(pin)
            output = pin in cell_outputs[cell]
            if bit is None:
                if not output:
                    raise NetlistError(f"{module.name}: input {pin} of {instance} ({cell}) is unconnected")
                nodes.append(f"{name}_{pin}_open".lower())
                continue
            if output:
                root = find(bit)
                if root in drivers:
                    raise NetlistError(f"{module.name}: {net_name(bit)} driven by {drivers[root]} and {instance}.{pin}")
                drivers[root] = f"{instance}.{pin}"
            else:
                loads.append((find(bit), f"{instance}.{pin}"))
            nodes.append(net_name(bit))
        lines.append(wrap([name, *nodes, cell]))
    for root, load in loads:
        if root not in drivers:
            raise NetlistError(f"{module.name}: {net_name(root)} at {load} has no driver")

    header = wrap([".subckt", module.name, *ports])
    return "\n".join([header, *lines, f".ends {module.name}", ""])


def wrap(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SPICE subcircuit of a gate-level Verilog netlist of kit cells")
    parser.add_argument("netlist", help="yosys write_verilog output")
    parser.add_argument("--cells", required=True, help="the kit's stdcell SPICE (pin order)")
    parser.add_argument("--models", required=True, help="the kit's stdcell Verilog (output pins)")
    parser.add_argument("--top", help="module to convert, if the netlist holds more than one")
    parser.add_argument("--ports", help="subcircuit ports in order, vdd and vss among them")
    parser.add_argument("--output", "-o", required=True)
    arguments = parser.parse_args(argv)
    try:
        texts = {}
        for key in ("netlist", "cells", "models"):
            path = Path(getattr(arguments, key))
            if not path.is_file():
                raise NetlistError(f"no file {path}")
            texts[key] = path.read_text()
        subcircuit = convert(
            texts["netlist"],
            read_cell_ports(texts["cells"], arguments.cells),
            read_cell_outputs(texts["models"], arguments.models),
            top=arguments.top,
            ports=arguments.ports.split() if arguments.ports else None,
            source=arguments.netlist,
        )
    except NetlistError as error:
        sys.exit(f"netlist_spice: {error}")
    comment = f"* {Path(arguments.netlist).name} in the kit's cells, pin order of {Path(arguments.cells).name}\n"
    Path(arguments.output).write_text(comment + subcircuit)


if __name__ == "__main__":
    main()

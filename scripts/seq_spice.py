#!/usr/bin/env python3
"""Write a Yosys-mapped sky130_fd_sc_hd netlist as a SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys

POWER_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
RAILS = ("VDD", "VSS")
RESERVED = {"vdd", "vss", "0", "gnd"}

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
    | (?P<escaped>\\\S+)
    | (?P<constant>\d+'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+)
    | (?P<number>\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<punct>[()\[\],;.:={}])
    """,
    re.VERBOSE,
)


class MappingError(Exception):
    pass


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line

    def __repr__(self):
        return f"{self.text!r} (line {self.line})"


def tokenize(text, source):
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group().count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 30].split("\n")[0]
            raise MappingError(f"{source}:{line}: cannot parse near {snippet!r}")
        kind = match.lastgroup
        if kind != "space":
            value = match.group()
            if kind == "escaped":
                value = value[1:]
            tokens.append(Token(kind, value, line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.index = 0
        self.source = source

    def error(self, message, token=None):
        token = token or self.peek()
        line = token.line if token else "end"
        return MappingError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise self.error("unexpected end of file")
        self.index += 1
        return token

    def expect(self, text):
        token = self.take()
        if token.text != text or token.kind not in ("punct", "name"):
            raise self.error(f"expected {text!r}, found {token}", token)
        return token

    def identifier(self):
        token = self.take()
        if token.kind not in ("name", "escaped"):
            raise self.error(f"expected a name, found {token}", token)
        return token.text

    def integer(self):
        token = self.take()
        if token.kind != "number":
            raise self.error(f"expected a number, found {token}", token)
        return int(token.text)

    def at(self, text):
        token = self.peek()
        return token is not None and token.kind == "punct" and token.text == text

    def bit_range(self):
        if not self.at("["):
            return None
        self.take()
        high = self.integer()
        self.expect(":")
        low = self.integer()
        self.expect("]")
        return high, low

    def reference(self):
        token = self.peek()
        if token is not None and token.kind == "constant":
            self.take()
            return ("constant", constant_rail(token, self.source))
        if self.at("{"):
            raise self.error("concatenations are not supported")
        name = self.identifier()
        if self.at("["):
            self.take()
            bit = self.integer()
            if self.at(":"):
                raise self.error(f"part-select of {name} is not supported")
            self.expect("]")
            name = f"{name}[{bit}]"
        return ("net", name)


def constant_rail(token, source):
    match = re.fullmatch(r"1'[bBhHdDoO]([01])", token.text)
    if not match:
        raise MappingError(f"{source}:{token.line}: unsupported constant {token.text}")
    return "VDD" if match.group(1) == "1" else "VSS"


def parse_netlist(text, source):
    parser = Parser(tokenize(text, source), source)
    parser.expect("module")
    module = parser.identifier()
    ports = []
    parser.expect("(")
    while not parser.at(")"):
        ports.append(parser.identifier())
        if not parser.at(")"):
            parser.expect(",")
    parser.expect(")")
    parser.expect(";")

    directions = {}
    nets = set()
    assigns = []
    cells = []
    while True:
        token = parser.take()
        keyword = token.text if token.kind == "name" else None
        if keyword == "endmodule":
            break
        if keyword in ("input", "output", "inout", "wire"):
            width = parser.bit_range()
            names = [parser.identifier()]
            while parser.at(","):
                parser.take()
                names.append(parser.identifier())
            parser.expect(";")
            for name in names:
                bits = [name] if width is None else [
                    f"{name}[{bit}]" for bit in range(min(width), max(width) + 1)
                ]
                nets.update(bits)
                if keyword != "wire":
                    if width is not None:
                        raise parser.error(f"bus port {name} must be split (splitnets -ports)", token)
                    directions[name] = keyword
        elif keyword == "assign":
            left = parser.reference()
            parser.expect("=")
            right = parser.reference()
            parser.expect(";")
            assigns.append((left, right, token.line))
        elif token.kind in ("name", "escaped") and keyword != "module":
            instance = parser.identifier()
            parser.expect("(")
            pins = {}
            while not parser.at(")"):
                parser.expect(".")
                pin = parser.identifier()
                parser.expect("(")
                connection = None if parser.at(")") else parser.reference()
                parser.expect(")")
                if pin in pins:
                    raise parser.error(f"pin {pin} of {instance} connected twice")
                pins[pin] = connection
                if not parser.at(")"):
                    parser.expect(",")
            parser.expect(")")
            parser.expect(";")
            cells.append((token.text, instance, pins, token.line))
        else:
            raise parser.error(f"unparsed statement starting with {token}", token)
    if parser.peek() is not None:
        raise parser.error(f"text after endmodule: {parser.peek()}")

    for port in ports:
        if port not in directions:
            raise MappingError(f"{source}: port {port} has no direction")
    return module, ports, nets, assigns, cells


def read_kit_pins(path):
    pins = {}
    current = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                current = fields[1]
                pins[current] = fields[2:]
            elif fields[0].startswith("+") and current is not None:
                pins[current].extend(" ".join(fields)[1:].split())
            else:
                current = None
    for name, order in pins.items():
        if any("=" in pin for pin in order):
            pins[name] = [pin for pin in order if "=" not in pin]
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class NetMap:
    """Resolve assign aliases and give every net one SPICE node name."""

    def __init__(self, ports, nets, assigns, source):
        self.parent = {}
        self.node = {}
        for net in nets:
            self.parent[net] = net
        for rail in RAILS:
            self.parent["'" + rail] = "'" + rail

        for left, right, line in assigns:
            if left[0] != "net":
                raise MappingError(f"{source}:{line}: assign to a constant")
            self.union(self.key(left, source, line), self.key(right, source, line))

        members = {}
        for net in self.parent:
            members.setdefault(self.find(net), []).append(net)

        port_nodes = {port: port.upper() for port in ports}
        taken = {}
        for port, node in port_nodes.items():
            if node.lower() in RESERVED or node.lower() in taken:
                raise MappingError(f"{source}: port {port} clashes with node {node}")
            taken[node.lower()] = port

        for root, group in members.items():
            rails = [net[1:] for net in group if net.startswith("'")]
            group_ports = [net for net in group if net in port_nodes]
            if len(rails) > 1:
                raise MappingError(f"{source}: assigns short VDD to VSS")
            if len(group_ports) > 1:
                raise MappingError(f"{source}: ports {', '.join(group_ports)} are shorted by assigns")
            if rails and group_ports:
                raise MappingError(
                    f"{source}: port {group_ports[0]} is tied to {rails[0]}, map it to a tie cell first"
                )
            if rails:
                node = rails[0]
            elif group_ports:
                node = port_nodes[group_ports[0]]
            else:
                node = spice_name(sorted(group)[0])
                if node.lower() in RESERVED or node.lower() in taken:
                    raise MappingError(f"{source}: net {sorted(group)[0]} clashes with node {node}")
                taken[node.lower()] = group[0]
            for net in group:
                self.node[net] = node

    def key(self, reference, source, line):
        kind, value = reference
        if kind == "constant":
            return "'" + value
        if value not in self.parent:
            raise MappingError(f"{source}:{line}: net {value} is not declared")
        return value

    def find(self, net):
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def lookup(self, reference, source, line):
        return self.node[self.key(reference, source, line)]


def build_subckt(netlist_text, kit_pins, source):
    module, ports, nets, assigns, cells = parse_netlist(netlist_text, source)
    net_map = NetMap(ports, nets, assigns, source)

    lines = [
        f"* generated by scripts/seq_spice.py from the mapped netlist {source}",
        f".subckt {module} {' '.join(port.upper() for port in ports)} VDD VSS",
    ]
    instances = set()
    for cell, instance, pins, line in cells:
        if cell not in kit_pins:
            raise MappingError(f"{source}:{line}: cell {cell} ({instance}) is not in the kit cell library")
        order = kit_pins[cell]
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise MappingError(f"{source}:{line}: {cell} has no pin {', '.join(unknown)} ({instance})")

        nodes = []
        for pin in order:
            if pin in pins:
                if pin in POWER_PINS:
                    raise MappingError(f"{source}:{line}: power pin {pin} of {instance} is in the netlist")
                connection = pins[pin]
                if connection is None:
                    nodes.append(f"nc_{spice_name(instance)}_{pin.lower()}")
                else:
                    nodes.append(net_map.lookup(connection, source, line))
            elif pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            else:
                raise MappingError(f"{source}:{line}: pin {pin} of {instance} ({cell}) is not connected")

        name = "X" + spice_name(instance)
        if name.lower() in instances:
            raise MappingError(f"{source}:{line}: instance name {name} is used twice")
        instances.add(name.lower())
        lines.append(f"{name} {' '.join(nodes)} {cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="mapped Verilog from yosys write_verilog -noattr")
    parser.add_argument("output", help="SPICE subcircuit to write")
    parser.add_argument("--cells", help="kit cell SPICE (default: from $PDK_ROOT)")
    args = parser.parse_args(argv)

    cells_path = args.cells
    if cells_path is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            print("seq_spice: PDK_ROOT is not set and --cells is not given", file=sys.stderr)
            return 2
        cells_path = os.path.join(
            pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice"
        )

    try:
        kit_pins = read_kit_pins(cells_path)
        if not kit_pins:
            raise MappingError(f"{cells_path}: no .subckt lines found")
        with open(args.netlist) as handle:
            text = build_subckt(handle.read(), kit_pins, args.netlist)
    except (MappingError, OSError) as error:
        print(f"seq_spice: error: {error}", file=sys.stderr)
        return 1

    # write only a complete result, so a failed run leaves no half-written file
    temporary = args.output + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())

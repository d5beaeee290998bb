#!/usr/bin/env python3

# Pins are connected by name from the kit's own .subckt headers, because Yosys's
# write_spice follows the Liberty pin order, which differs from the kit's SPICE.

import argparse
import os
import re
import sys

SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {what} {path}: {error.strerror}")
    if not text.strip():
        raise NetlistError(f"{what} {path} is empty")
    return text


def read_kit_pins(path):
    lines = []
    for line in read_text(path, "cell library").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    pins = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in cell library {path}")
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


# verilog tokens
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
CONSTANT = r"[0-9]*'[bhd][0-9a-fA-FxzXZ_]+"


def spice_name(name):
    name = name.lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Module:
    def __init__(self, text, source):
        self.source = source
        match = re.search(r"\bmodule\s+(" + IDENTIFIER + r")\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
        if not match:
            raise NetlistError(f"no module found in {source}")
        self.name = match.group(1).lstrip("\\")
        self.port_order = [port.strip() for port in match.group(2).split(",") if port.strip()]
        body = match.group(3)
        self.widths = {}
        self.directions = {}
        self.instances = []
        self.assigns = []
        for statement in self.statements(body):
            self.parse_statement(statement)

    def statements(self, body):
        statement = ""
        for token in re.findall(r"\\\S+\s|[^;\\]+|;|\\", body):
            if token == ";":
                yield statement.strip()
                statement = ""
            else:
                statement += token
        if statement.strip():
            raise NetlistError(f"{self.source}: statement without ';' at end of module")

    def declare(self, names, msb, lsb, direction=None):
        for name in names:
            name = name.strip()
            if not name:
                continue
            self.widths[name] = (int(msb), int(lsb)) if msb is not None else None
            if direction:
                self.directions[name] = direction

    def parse_statement(self, statement):
        declaration = re.fullmatch(r"(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)", statement, re.S)
        if declaration:
            kind, msb, lsb, names = declaration.groups()
            direction = None if kind == "wire" else kind
            self.declare(re.findall(IDENTIFIER, names), msb, lsb, direction)
            return
        assign = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, re.S)
        if assign:
            self.assigns.append((self.bits(assign.group(1)), self.bits(assign.group(2))))
            return
        instance = re.fullmatch(r"(" + IDENTIFIER + r")\s+(" + IDENTIFIER + r")\s*\((.*)\)", statement, re.S)
        if instance:
            cell, label, connections = instance.groups()
            pins = {}
            for pin, net in re.findall(r"\.(" + IDENTIFIER + r")\s*\(\s*([^()]*?)\s*\)", connections):
                pins[pin] = self.bits(net) if net else []
            if not pins and connections.strip():
                raise NetlistError(f"{self.source}: cannot read the connections of {label}")
            self.instances.append((cell.lstrip("\\"), label, pins))
            return
        raise NetlistError(f"{self.source}: cannot parse statement '{statement[:60]}'")

    def bits(self, expression):
        expression = expression.strip()
        if expression.startswith("{"):
            if not expression.endswith("}"):
                raise NetlistError(f"{self.source}: unbalanced concatenation '{expression}'")
            result = []
            for part in expression[1:-1].split(","):
                result.extend(self.bits(part))
            return result
        if re.fullmatch(CONSTANT, expression):
            size, value = expression.split("'")
            base, digits = value[0].lower(), value[1:].replace("_", "")
            if re.search(r"[xzXZ]", digits):
                raise NetlistError(f"{self.source}: undefined constant {expression}")
            number = int(digits, {"b": 2, "h": 16, "d": 10}[base])
            width = int(size) if size else 1
            return ["1" if number >> index & 1 else "0" for index in reversed(range(width))]
        match = re.fullmatch(r"(" + IDENTIFIER + r")\s*(?:\[\s*(\d+)\s*\])?", expression)
        if not match:
            raise NetlistError(f"{self.source}: cannot read net '{expression}'")
        name, index = match.groups()
        if name not in self.widths:
            raise NetlistError(f"{self.source}: net {name} is not declared")
        width = self.widths[name]
        if index is not None:
            return [f"{name}[{index}]"]
        if width is None:
            return [name]
        msb, lsb = width
        step = -1 if msb >= lsb else 1
        return [f"{name}[{bit}]" for bit in range(msb, lsb + step, step)]

    def port_bits(self):
        bits = []
        for port in self.port_order:
            if port not in self.directions:
                raise NetlistError(f"{self.source}: port {port} has no direction")
            width = self.widths[port]
            if width is None:
                bits.append((port, spice_name(port)))
            else:
                for bit in range(min(width), max(width) + 1):
                    bits.append((f"{port}[{bit}]", f"{spice_name(port)}{bit}"))
        return bits


def write_spice(module, kit_pins, output):
    port_bits = module.port_bits()
    port_names = dict(port_bits)

    # nets joined by assign
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    shorts = []
    for left, right in module.assigns:
        if len(left) != len(right):
            raise NetlistError(f"{module.source}: assign of {len(right)} bits to {len(left)} bits")
        for target, source in zip(left, right):
            root_target, root_source = find(target), find(source)
            if root_target == root_source:
                continue
            target_fixed = root_target in port_names or root_target in ("0", "1")
            source_fixed = root_source in port_names or root_source in ("0", "1")
            if target_fixed and source_fixed:
                shorts.append((root_target, root_source))
            elif target_fixed:
                parent[root_source] = root_target
            else:
                parent[root_target] = root_source

    def node(net):
        root = find(net)
        if root == "0":
            return "vss"
        if root == "1":
            return "vdd"
        if root in port_names:
            return port_names[root]
        return spice_name(root)

    lines = [f".subckt {module.name} " + " ".join(name for _, name in port_bits) + " vdd vss"]
    floating = 0
    for cell, label, pins in module.instances:
        if cell not in kit_pins:
            raise NetlistError(f"{module.source}: cell {cell} ({label}) is not in the kit's SPICE library")
        nodes = []
        for pin in kit_pins[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin not in pins:
                raise NetlistError(f"{module.source}: pin {pin} of {label} ({cell}) is not connected")
            elif not pins[pin]:
                floating += 1
                nodes.append(f"unconnected{floating}")
            elif len(pins[pin]) != 1:
                raise NetlistError(f"{module.source}: pin {pin} of {label} takes {len(pins[pin])} bits")
            else:
                nodes.append(node(pins[pin][0]))
        extra = set(pins) - set(kit_pins[cell])
        if extra:
            raise NetlistError(f"{module.source}: {label} ({cell}) has no pin {sorted(extra)[0]}")
        lines.append(f"X{spice_name(label)} " + " ".join(nodes) + f" {cell}")

    # port tied to port or constant, kept as a zero-volt short
    for count, (first, second) in enumerate(shorts, 1):
        lines.append(f"Vshort{count} {node(first)} {node(second)} 0")

    lines.append(".ends")
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    with open(output, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Write the synthesised sequencer as a SPICE subcircuit on kit cells.")
    parser.add_argument("verilog", help="netlist from write_verilog -noattr")
    parser.add_argument("spice", help="subcircuit to write")
    parser.add_argument("--cells", help="kit SPICE library (default: under $PDK_ROOT)")
    arguments = parser.parse_args()

    cells = arguments.cells
    if cells is None:
        if not os.environ.get("PDK_ROOT"):
            print("spice_netlist: PDK_ROOT is not set and --cells is not given", file=sys.stderr)
            return 1
        cells = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)
    try:
        kit_pins = read_kit_pins(cells)
        module = Module(strip_comments(read_text(arguments.verilog, "netlist")), arguments.verilog)
        write_spice(module, kit_pins, arguments.spice)
    except NetlistError as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

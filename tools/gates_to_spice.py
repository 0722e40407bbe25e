#!/usr/bin/env python3
"""Type a Yosys gate netlist out as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys

KIT_PREFIX = "sky130_fd_sc_hd__"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
TOKEN = re.compile(r"\\\S+|\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+|[A-Za-z_][A-Za-z0-9_$]*|\d+|\S")


class GatesError(Exception):
    pass


def kit_ports(path):
    """Port order of every subcircuit in the kit's SPICE."""
    ports = {}
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        raise GatesError(f"no subcircuits in {path}")
    return ports


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = TOKEN.findall(text)
    statement = []
    for token in tokens:
        if token == ";":
            yield statement
            statement = []
        elif token == "endmodule":
            if statement:
                raise GatesError(f"statement not closed before endmodule: {' '.join(statement)}")
            yield [token]
        else:
            statement.append(token)
    if statement:
        raise GatesError(f"statement not closed at the end: {' '.join(statement)}")


def constant_bits(token):
    width, value = token.split("'")
    base = value[0].lower() if value[0] not in "sS" else value[1].lower()
    digits = value[1:] if value[0] not in "sS" else value[2:]
    if re.search(r"[xXzZ]", digits):
        raise GatesError(f"undefined constant {token}")
    number = int(digits.replace("_", ""), {"b": 2, "h": 16, "d": 10, "o": 8}[base])
    width = int(width) if width else 32
    return [("const", (number >> bit) & 1) for bit in reversed(range(width))]


class Module:
    def __init__(self, text):
        self.name = None
        self.ports = []
        self.ranges = {}
        self.assigns = []
        self.cells = []
        for statement in statements(text):
            self.read(statement)
        if self.name is None:
            raise GatesError("no module in the netlist")

    def read(self, words):
        keyword = words[0]
        if keyword == "module":
            if self.name is not None:
                raise GatesError("more than one module in the netlist")
            self.name = words[1]
            self.ports = [word for word in words[3:-1] if word != ","]
        elif keyword in ("input", "output", "inout", "wire"):
            names = words[1:]
            span = (0, 0)
            if names[0] == "[":
                span = (int(names[1]), int(names[3]))
                names = names[5:]
            for name in names:
                if name != ",":
                    self.ranges[name] = span
        elif keyword == "assign":
            split = words.index("=")
            self.assigns.append((self.bits(words[1:split]), self.bits(words[split + 1:])))
        elif keyword == "endmodule":
            pass
        else:
            self.read_cell(words)

    def read_cell(self, words):
        if len(words) < 4 or words[2] != "(" or words[-1] != ")":
            raise GatesError(f"can't read statement: {' '.join(words)}")
        pins = {}
        body = words[3:-1]
        index = 0
        while index < len(body):
            if body[index] == ",":
                index += 1
                continue
            if body[index] != "." or body[index + 2] != "(":
                raise GatesError(f"cell {words[1]}: connections must be by name")
            pin = body[index + 1]
            close = body.index(")", index + 3)
            bits = self.bits(body[index + 3:close])
            if len(bits) != 1:
                raise GatesError(f"cell {words[1]}: pin {pin} is connected to {len(bits)} bits")
            pins[pin] = bits[0]
            index = close + 1
        self.cells.append((words[0], words[1], pins))

    def bits(self, words):
        """Expand a signal expression, most significant bit first."""
        if not words:
            return []
        if words[0] == "{":
            if words[-1] != "}":
                raise GatesError(f"can't read concatenation {' '.join(words)}")
            parts, depth, part = [], 0, []
            for word in words[1:-1]:
                if word == "," and depth == 0:
                    parts.append(part)
                    part = []
                    continue
                depth += {"{": 1, "}": -1}.get(word, 0)
                part.append(word)
            parts.append(part)
            return [bit for part in parts for bit in self.bits(part)]
        if "'" in words[0]:
            return constant_bits(words[0])
        name = words[0]
        if name not in self.ranges:
            raise GatesError(f"undeclared net {name}")
        high, low = self.ranges[name]
        if len(words) == 1:
            selected = (high, low)
        elif len(words) == 4 and words[1] == "[" and words[3] == "]":
            selected = (int(words[2]), int(words[2]))
        elif len(words) == 6 and words[1] == "[" and words[3] == ":" and words[5] == "]":
            selected = (int(words[2]), int(words[4]))
        else:
            raise GatesError(f"can't read net {' '.join(words)}")
        step = -1 if selected[0] >= selected[1] else 1
        return [(name, bit) for bit in range(selected[0], selected[1] + step, step)]

    def port_bits(self, name):
        high, low = self.ranges[name]
        step = -1 if high >= low else 1
        return [(name, bit) for bit in range(high, low + step, step)]


def node_name(module, bit):
    name, index = bit
    plain = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return plain if module.ranges[name] == (0, 0) else f"{plain}{index}"


def type_out(module, kit, subckt, port_order, source, wire_ff):
    # Ports in the requested order
    port_order = port_order or module.ports
    if sorted(port_order) != sorted(module.ports):
        raise GatesError(f"ports {' '.join(port_order)} do not match the module's {' '.join(module.ports)}")
    ports = [bit for name in port_order for bit in module.port_bits(name)]

    # Merge aliases, then tie constants to the rails
    parent = {}
    names = {}

    def find(bit):
        while parent.get(bit, bit) != bit:
            bit = parent[bit]
        return bit

    for left, right in module.assigns:
        if len(left) != len(right):
            raise GatesError("assign with unequal widths")
        for a, b in zip(left, right):
            a, b = find(a), find(b)
            if a == b:
                continue
            fixed = [bit for bit in (a, b) if bit in ports or bit[0] == "const"]
            if len(fixed) == 2:
                tied = [node_name(module, bit) if bit in ports else f"constant {bit[1]}" for bit in fixed]
                raise GatesError(f"{' and '.join(tied)} are tied together")
            if fixed == [a]:
                a, b = b, a
            parent[a] = b

    def node(bit):
        bit = find(bit)
        if bit[0] == "const":
            return "vdd" if bit[1] else "vss"
        if bit not in names:
            names[bit] = node_name(module, bit)
        return names[bit]

    port_nodes = [node(bit) for bit in ports]

    # Instances in the kit's port order
    lines = []
    pins_on = {}
    instances = set()
    for cell, instance, pins in module.cells:
        if not cell.startswith(KIT_PREFIX) or cell not in kit:
            raise GatesError(f"unknown cell {cell} ({instance})")
        order = kit[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise GatesError(f"{cell} {instance} has no port {' '.join(sorted(unknown))}")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                nodes.append(node(pins[pin]))
                pins_on[nodes[-1]] = pins_on.get(nodes[-1], 0) + 1
            else:
                raise GatesError(f"{cell} {instance} is missing port {pin}")
        label = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance.lstrip("\\"))
        if label.lower() in instances:
            raise GatesError(f"instance name {label} is used twice")
        instances.add(label.lower())
        lines.append(f"{label} {' '.join(nodes)} {cell}")

    # Check that distinct nets keep distinct names
    seen = {}
    for bit, name in names.items():
        if name.lower() in ("vdd", "vss") or seen.setdefault(name.lower(), bit) != bit:
            raise GatesError(f"two nets would share the node name {name}")

    text = [
        f"* {module.name} on sky130_fd_sc_hd cells",
        f"* Generated by tools/gates_to_spice.py from {source}; regenerate it rather than edit it.",
        "",
        f".subckt {subckt} vdd vss {' '.join(port_nodes)}",
        "",
        "* cells",
    ]
    text += lines
    if wire_ff > 0:
        text += ["", f"* wire estimates, {wire_ff:g} fF for each cell pin on a net until the block is laid out"]
        for name in sorted(pins_on, key=lambda key: (key not in port_nodes, key)):
            if name not in ("vdd", "vss"):
                text.append(f"cw_{name} {name} vss {wire_ff * pins_on[name]:g}f")
    text += [f".ends {subckt}", ""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate netlist written by Yosys")
    parser.add_argument("spice", help="SPICE subcircuit to write")
    parser.add_argument("--name", help="subcircuit name (default: the module's)")
    parser.add_argument("--ports", help="port order, buses by name, most significant bit first")
    parser.add_argument("--wire-ff", type=float, default=1.0, help="estimated wire load per cell pin")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args()

    try:
        print(f"gates_to_spice: reading {args.verilog}")
        with open(args.verilog) as handle:
            module = Module(handle.read())
        print(f"gates_to_spice: reading the kit's ports from {args.kit}")
        kit = kit_ports(args.kit)
        text = type_out(module, kit, args.name or module.name, args.ports.split() if args.ports else None,
                        args.verilog, args.wire_ff)
    except (GatesError, OSError, ValueError, IndexError) as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        return 1

    with open(args.spice, "w") as handle:
        handle.write(text)
    print(f"gates_to_spice: {len(module.cells)} cells written to {args.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

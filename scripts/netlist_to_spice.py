#!/usr/bin/env python3
"""Gate-level Verilog to SPICE subcircuit."""

import argparse
import os
import re
import sys

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"
BUFFER_CELL = "sky130_fd_sc_hd__buf_1"

TOKEN = re.compile(
    r"""\s*(?:
        (?P<escaped>\\\S+)
      | (?P<number>\d*\s*'\s*[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|\d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<punct>[()\[\]{},;.:=#])
    )""",
    re.VERBOSE,
)


class Constant:
    def __init__(self, value):
        self.value = value

    def __eq__(self, other):
        return isinstance(other, Constant) and other.value == self.value

    def __hash__(self):
        return hash(("constant", self.value))


def fail(message):
    sys.exit(f"netlist_to_spice: {message}")


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip() == "":
                break
            fail(f"cannot read the netlist near {text[position:position + 40]!r}")
        position = match.end()
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            value = value[1:]
        if kind == "number":
            value = value.replace(" ", "")
        tokens.append((kind, value))
    return tokens


def constant_bits(literal):
    if "'" not in literal:
        return [Constant(int(bit)) for bit in format(int(literal), "032b")]
    width, rest = literal.split("'")
    rest = rest.lstrip("sS")
    base, digits = rest[0].lower(), rest[1:].replace("_", "").lower()
    per_digit = {"b": 1, "o": 3, "h": 4}
    bits = []
    if base == "d":
        bits = list(format(int(digits), "b"))
    else:
        for digit in digits:
            if digit in "xz?":
                bits.extend([digit] * per_digit[base])
            else:
                bits.extend(format(int(digit, 16 if base == "h" else 8 if base == "o" else 2),
                                   f"0{per_digit[base]}b"))
    width = int(width) if width else len(bits)
    bits = (["0"] * width + bits)[-width:]
    result = []
    for bit in bits:
        if bit in "xz?":
            print(f"netlist_to_spice: warning: undefined constant bit in {literal}, tied low")
            bit = "0"
        result.append(Constant(int(bit)))
    return result


class Netlist:
    def __init__(self, tokens, top):
        self.tokens = tokens
        self.position = 0
        self.ports = []
        self.ranges = {}
        self.directions = {}
        self.cells = []
        self.assigns = []
        self.read_module(top)

    def peek(self):
        return self.tokens[self.position][1] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        if self.position >= len(self.tokens):
            fail("unexpected end of netlist")
        value = self.tokens[self.position][1]
        if expected is not None and value != expected:
            fail(f"expected {expected!r}, found {value!r}")
        self.position += 1
        return value

    def read_module(self, top):
        while self.position < len(self.tokens):
            if self.take() == "module" and self.peek() == top:
                break
        else:
            fail(f"module {top} not found")
        self.take()
        if self.peek() == "(":
            self.take("(")
            while self.peek() != ")":
                name = self.take()
                if name != ",":
                    self.ports.append(name)
            self.take(")")
        self.take(";")
        while self.peek() != "endmodule":
            keyword = self.peek()
            if keyword in ("input", "output", "inout", "wire", "reg"):
                self.read_declaration()
            elif keyword == "assign":
                self.read_assign()
            else:
                self.read_cell()
        self.take("endmodule")

    def read_range(self):
        self.take("[")
        msb = int(self.take())
        self.take(":")
        lsb = int(self.take())
        self.take("]")
        return msb, lsb

    def read_declaration(self):
        keyword = self.take()
        bus = self.read_range() if self.peek() == "[" else None
        while True:
            name = self.take()
            if bus is not None:
                self.ranges[name] = bus
            if keyword in ("input", "output", "inout"):
                self.directions[name] = keyword
            if self.take() == ";":
                break

    def bits_of(self, name):
        if name not in self.ranges:
            return [(name, None)]
        msb, lsb = self.ranges[name]
        step = -1 if msb >= lsb else 1
        return [(name, index) for index in range(msb, lsb + step, step)]

    def read_expression(self):
        token = self.peek()
        if token == "{":
            self.take("{")
            bits = []
            while True:
                bits.extend(self.read_expression())
                if self.take() == "}":
                    return bits
        kind = self.tokens[self.position][0]
        self.take()
        if kind == "number":
            return constant_bits(token)
        if self.peek() == "[":
            self.take("[")
            msb = int(self.take())
            if self.peek() == ":":
                self.take(":")
                lsb = int(self.take())
                self.take("]")
                step = -1 if msb >= lsb else 1
                return [(token, index) for index in range(msb, lsb + step, step)]
            self.take("]")
            return [(token, msb)]
        return self.bits_of(token)

    def read_assign(self):
        self.take("assign")
        left = self.read_expression()
        self.take("=")
        right = self.read_expression()
        self.take(";")
        if len(right) < len(left):
            right = [Constant(0)] * (len(left) - len(right)) + right
        self.assigns.extend(zip(left, right[-len(left):]))

    def read_cell(self):
        cell = self.take()
        if self.peek() == "#":
            depth = 0
            self.take("#")
            while True:
                token = self.take()
                depth += token == "("
                depth -= token == ")"
                if depth == 0:
                    break
        instance = self.take()
        self.take("(")
        pins = {}
        while self.peek() != ")":
            if self.peek() == ",":
                self.take()
                continue
            self.take(".")
            pin = self.take()
            self.take("(")
            bits = self.read_expression() if self.peek() != ")" else []
            self.take(")")
            if len(bits) > 1:
                fail(f"{instance}.{pin} connects {len(bits)} bits to a one-bit pin")
            if bits:
                pins[pin] = bits[0]
        self.take(")")
        self.take(";")
        self.cells.append((cell, instance, pins))


def read_kit_pins(kit, wanted):
    pins = {}
    with open(kit) as handle:
        lines = handle.read().splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] not in wanted:
            continue
        while index < len(lines) and lines[index].startswith("+"):
            words.extend(lines[index][1:].split())
            index += 1
        pins[words[1]] = [word for word in words[2:] if "=" not in word]
    missing = sorted(set(wanted) - set(pins))
    if missing:
        fail(f"cells not found in {kit}: {', '.join(missing)}")
    return pins


class Nodes:
    def __init__(self):
        self.by_bit = {}
        self.taken = {"vdd", "vss", "0"}

    def unique(self, candidate):
        candidate = re.sub(r"[^A-Za-z0-9_]", "_", candidate) or "n"
        name = candidate
        count = 1
        while name.lower() in self.taken:
            name = f"{candidate}_{count}"
            count += 1
        self.taken.add(name.lower())
        return name

    def name(self, bit, separator="_"):
        if bit not in self.by_bit:
            base, index = bit
            self.by_bit[bit] = self.unique(base if index is None else f"{base}{separator}{index}")
        return self.by_bit[bit]


def wrap(words, width=100):
    lines = []
    line = ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def convert(netlist, kit, name, source):
    nodes = Nodes()
    port_bits = []
    for port in netlist.ports:
        for bit in netlist.bits_of(port):
            port_bits.append(nodes.name(bit, separator=""))
    port_set = {bit for port in netlist.ports for bit in netlist.bits_of(port)}

    # Merge assigned nets, keeping port names
    alias = {}

    def resolve(bit):
        while bit in alias:
            bit = alias[bit]
        return bit

    extra = []
    for left, right in netlist.assigns:
        left, right = resolve(left), resolve(right)
        if left == right:
            continue
        if left not in port_set:
            alias[left] = right
        elif not isinstance(right, Constant) and right not in port_set:
            alias[right] = left
        else:
            extra.append((left, right))

    tie = {}

    def tie_node(value):
        if value not in tie:
            tie[value] = nodes.unique("tie_hi" if value else "tie_lo")
        return tie[value]

    def node(bit):
        bit = resolve(bit)
        if isinstance(bit, Constant):
            return tie_node(bit.value)
        return nodes.name(bit)

    used = {cell for cell, _, _ in netlist.cells} | {BUFFER_CELL, TIE_CELL}
    kit_pins = read_kit_pins(kit, used)

    body = []
    for cell, instance, pins in netlist.cells:
        connections = {pin.upper(): bit for pin, bit in pins.items()}
        words = [nodes.unique("x" + instance)]
        for pin in kit_pins[cell]:
            if pin.upper() in POWER:
                words.append(POWER[pin.upper()])
            elif pin.upper() in connections:
                words.append(node(connections.pop(pin.upper())))
            else:
                words.append(nodes.unique(f"nc_{instance}_{pin}"))
        if connections:
            fail(f"{instance} ({cell}) has pins the kit cell lacks: {', '.join(connections)}")
        words.append(cell)
        body.append(wrap(words))

    # Drive port-to-port and constant assigns with kit cells
    for left, right in extra:
        target = nodes.name(left)
        if isinstance(right, Constant):
            outputs = {"HI": target if right.value else nodes.unique("nc_tie_hi"),
                       "LO": nodes.unique("nc_tie_lo") if right.value else target}
            words = [nodes.unique("xtie_" + target)]
            words += [POWER.get(pin, outputs.get(pin)) for pin in kit_pins[TIE_CELL]]
            words.append(TIE_CELL)
        else:
            words = [nodes.unique("xbuf_" + target)]
            for pin in kit_pins[BUFFER_CELL]:
                words.append(POWER.get(pin) or (node(right) if pin == "A" else target))
            words.append(BUFFER_CELL)
        body.append(wrap(words))

    # Supply the shared constants
    if tie:
        outputs = {"HI": tie.get(1) or nodes.unique("nc_tie_hi"),
                   "LO": tie.get(0) or nodes.unique("nc_tie_lo")}
        words = [nodes.unique("xtie")]
        words += [POWER.get(pin, outputs.get(pin)) for pin in kit_pins[TIE_CELL]]
        words.append(TIE_CELL)
        body.append(wrap(words))

    header = [
        f"* {name}: generated by scripts/netlist_to_spice.py from {source}, do not edit",
        "* The sky130_fd_sc_hd cells are not included here, so the deck must include the PDK's",
        "* sky130_fd_sc_hd.spice and the device models.",
        "",
        wrap([".subckt", name] + port_bits + ["vdd", "vss"]),
    ]
    text = "\n".join(header + body + [f".ends {name}", ""])
    return text, len(netlist.cells), len(extra) + (1 if tie else 0)


def main():
    kit_default = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                               "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate-level netlist written by Yosys")
    parser.add_argument("spice", help="subcircuit file to write")
    parser.add_argument("--top", default="glosar_sar", help="module to convert")
    parser.add_argument("--name", default="glosar_sar_gates", help="subcircuit name")
    parser.add_argument("--kit", default=kit_default, help="sky130_fd_sc_hd.spice of the PDK")
    arguments = parser.parse_args()

    print(f"netlist_to_spice: reading {arguments.verilog}")
    with open(arguments.verilog) as handle:
        netlist = Netlist(tokenize(handle.read()), arguments.top)
    print(f"netlist_to_spice: {len(netlist.cells)} cells, {len(netlist.assigns)} assigned bits")

    text, cells, added = convert(netlist, arguments.kit, arguments.name, arguments.verilog)
    os.makedirs(os.path.dirname(os.path.abspath(arguments.spice)), exist_ok=True)
    with open(arguments.spice, "w") as handle:
        handle.write(text)
    print(f"netlist_to_spice: wrote {arguments.spice} ({cells} cells, {added} added for assigns and ties)")


if __name__ == "__main__":
    main()

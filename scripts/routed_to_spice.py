#!/usr/bin/env python3
# Routed controller to SPICE with lumped wire capacitance

import argparse
import hashlib
import os
import re
import sys

from gates_to_spice import PORT_ORDER, read_kit_pins

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = "scripts/routed_to_spice.py"
DIGEST_LINE = re.compile(r"^\* sources sha256 ([0-9a-f]{64})$", re.MULTILINE)
CAP_UNITS = {"PF": 1e-12, "FF": 1e-15}
SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}

# cells without devices that the flow may leave in its netlist
PHYSICAL_ONLY = re.compile(r"^sg13g2_(fill|decap)_\d+$")


class ConvertError(Exception):
    pass


# sources of the routed netlist

def source_files(root=ROOT):
    """Files that the routed netlist follows: the RTL, the flow's settings and scripts, this generator."""
    folder = os.path.join(root, "flow", "controller")
    settings = sorted(os.path.join("flow", "controller", name) for name in os.listdir(folder))
    return ["rtl/controller.sv", "scripts/flow.py", GENERATOR] + settings


def source_digest(root=ROOT):
    digest = hashlib.sha256()
    for path in source_files(root):
        with open(os.path.join(root, path), "rb") as handle:
            content = handle.read()
        digest.update(f"{path} {len(content)}\n".encode())
        digest.update(content)
    return digest.hexdigest()


def recorded_digest(text):
    found = DIGEST_LINE.findall(text)
    if len(found) != 1:
        raise ConvertError(f"expected one sources line in the routed netlist, found {len(found)}")
    return found[0]


# structural Verilog

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]:;,.{}=]")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    found = []
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise ConvertError(f"Verilog not understood near {gap.strip()[:40]!r}")
        word = match.group(0)
        found.append(word[1:] if word.startswith("\\") else word)
        position = match.end()
    if text[position:].strip():
        raise ConvertError(f"Verilog not understood near {text[position:].strip()[:40]!r}")
    return found


class Reader:
    def __init__(self, words):
        self.words = words
        self.index = 0

    def peek(self):
        return self.words[self.index] if self.index < len(self.words) else None

    def take(self, expected=None):
        word = self.peek()
        if word is None:
            raise ConvertError("Verilog ends early")
        if expected is not None and word != expected:
            raise ConvertError(f"expected {expected!r}, found {word!r}")
        self.index += 1
        return word


def read_range(reader):
    if reader.peek() != "[":
        return None
    reader.take("[")
    high = int(reader.take())
    reader.take(":")
    low = int(reader.take())
    reader.take("]")
    return high, low


def read_net(reader, buses):
    word = reader.take()
    if re.fullmatch(r"\d+'.*", word):
        raise ConvertError(f"constant {word} on a cell pin, tie cells expected")
    if reader.peek() == "[":
        reader.take("[")
        bit = int(reader.take())
        reader.take("]")
        if word not in buses:
            raise ConvertError(f"bit select of {word}, which is not a bus")
        return f"{word}[{bit}]"
    if word in buses:
        raise ConvertError(f"whole bus {word} on a cell pin")
    return word


def read_verilog(text, top="controller"):
    """Ports, nets and cell instances of a flat structural module."""
    reader = Reader(tokens(text))
    while reader.peek() is not None and reader.peek() != "module":
        reader.take()
    reader.take("module")
    if reader.take() != top:
        raise ConvertError(f"first module is not {top}")
    while reader.take() != ";":
        pass

    ports = {}
    buses = {}
    wires = set()
    cells = []
    while True:
        word = reader.take()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            bits = read_range(reader)
            while True:
                name = reader.take()
                if bits:
                    buses[name] = bits
                if word != "wire":
                    ports[name] = word
                else:
                    wires.add(name)
                if reader.take() == ";":
                    break
        elif word == "assign":
            raise ConvertError("assign statements are not supported")
        else:
            kind, name = word, reader.take()
            reader.take("(")
            pins = {}
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.take()
                reader.take("(")
                if reader.peek() != ")":
                    pins[pin] = read_net(reader, buses)
                reader.take(")")
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            cells.append((kind, name, pins))
    return ports, buses, wires, cells


# parasitics

def read_spef_caps(text):
    """Total capacitance of each net in farads, from the D_NET lines of a SPEF file."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if not unit:
        raise ConvertError("SPEF has no C_UNIT line")
    try:
        scale = float(unit.group(1)) * CAP_UNITS[unit.group(2).upper()]
    except (ValueError, KeyError):
        raise ConvertError(f"SPEF capacitance unit not understood: {unit.group(0).strip()}")

    names = {}
    mapping = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*(?!\d))", text, re.MULTILINE | re.DOTALL)
    if mapping:
        for line in mapping.group(1).splitlines():
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or not fields[0].startswith("*"):
                raise ConvertError(f"SPEF name map line not understood: {line!r}")
            names[fields[0]] = fields[1]

    caps = {}
    nets = re.findall(r"^\*D_NET\s+(.*)$", text, re.MULTILINE)
    if not nets:
        raise ConvertError("SPEF has no D_NET section")
    for line in nets:
        fields = line.split()
        if len(fields) != 2:
            raise ConvertError(f"D_NET line not understood: {line!r}")
        name = names.get(fields[0], fields[0])
        if fields[0].startswith("*") and fields[0] not in names:
            raise ConvertError(f"D_NET {fields[0]} is not in the name map")
        try:
            value = float(fields[1]) * scale
        except ValueError:
            raise ConvertError(f"D_NET capacitance not understood: {line!r}")
        if not value >= 0:
            raise ConvertError(f"negative capacitance on {name}")
        name = name.replace("\\", "")
        if name in caps:
            raise ConvertError(f"net {name} has two D_NET sections")
        caps[name] = value
    if text.count("*END") < len(nets):
        raise ConvertError("SPEF ends inside a D_NET section")
    return caps


# SPICE

def port_node(name):
    match = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    return f"{match.group(1)}{match.group(2)}" if match else name


def node_names(ports, buses, nets):
    """SPICE node of every net: ports as the subcircuit names them, others made safe and checked unique."""
    nodes = {}
    port_bits = set()
    for port in ports:
        if port in buses:
            high, low = buses[port]
            for bit in range(min(high, low), max(high, low) + 1):
                port_bits.add(f"{port}[{bit}]")
        else:
            port_bits.add(port)
    for net in sorted(nets | port_bits):
        nodes[net] = port_node(net) if net in port_bits else "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)
    seen = {}
    for net, node in nodes.items():
        if node.lower() in seen:
            raise ConvertError(f"nets {seen[node.lower()]} and {net} give one SPICE node {node}")
        seen[node.lower()] = net
    expected = {name for name in PORT_ORDER if name not in SUPPLIES}
    given = {nodes[bit] for bit in port_bits}
    if given != expected:
        raise ConvertError(f"netlist ports differ from the subcircuit ports: {sorted(given ^ expected)}")
    return nodes


def convert(verilog_text, spef_text, kit_pins, digest, top="controller"):
    """SPICE subcircuit text of the routed netlist, and counts for the log."""
    ports, buses, wires, cells = read_verilog(verilog_text, top)
    caps = read_spef_caps(spef_text)

    # place the cells
    used = set()
    lines = []
    counts = {}
    dropped = 0
    for kind, name, pins in cells:
        if kind not in kit_pins:
            raise ConvertError(f"cell {name} has type {kind}, which is not in the kit")
        signal_pins = [pin for pin in kit_pins[kind] if pin not in SUPPLIES]
        if not signal_pins and PHYSICAL_ONLY.match(kind):
            dropped += 1
            continue
        for pin in pins:
            if pin not in kit_pins[kind]:
                raise ConvertError(f"cell {name} ({kind}) has no pin {pin}")
        used.update(pins.values())
        counts[kind] = counts.get(kind, 0) + 1
        lines.append((name, kind, [pins.get(pin) if pin not in SUPPLIES else pin for pin in kit_pins[kind]]))

    # match nets and parasitics
    nodes = node_names(ports, buses, used)
    missing = sorted(net for net in used if net not in caps)
    if missing:
        raise ConvertError(f"{len(missing)} nets without parasitics, first {missing[0]}")
    stray = sorted(net for net in caps if net not in nodes)
    if stray:
        raise ConvertError(f"{len(stray)} SPEF nets not in the netlist, first {stray[0]}")

    # write the subcircuit
    out = [f"* {top}, routed, with lumped wire capacitance",
           f"* Generated by {GENERATOR} from the flow's 6_final.v and 6_final.spef (OpenRCX).",
           "* Do not edit. Regenerate with make routed after any change to its sources.",
           f"* sources sha256 {digest}", ""]
    header = [f".subckt {top}"] + PORT_ORDER
    row = ""
    for word in header:
        if len(row) + len(word) > 78:
            out.append(row)
            row = "+"
        row += (" " if row else "") + word
    out.append(row)
    open_outputs = 0
    labels = set()
    for name, kind, nets in lines:
        label = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if label.lower() in labels:
            raise ConvertError(f"two cells give one SPICE name {label}")
        labels.add(label.lower())
        connected = []
        for pin, net in zip(kit_pins[kind], nets):
            if pin in SUPPLIES:
                connected.append(SUPPLIES[pin])
            elif net is None:
                open_outputs += 1
                connected.append(f"open{open_outputs}")
            else:
                connected.append(nodes[net])
        out.append(f"{label} {' '.join(connected)} {kind}")
    out.append("* wire capacitance to ground, one per net")
    total = 0.0
    for index, net in enumerate(sorted(net for net in caps if net in used or net in nodes)):
        out.append(f"Cw{index} {nodes[net]} VSS {caps[net] * 1e15:.4g}f")
        total += caps[net]
    out.append(f".ends {top}")
    return "\n".join(out) + "\n", counts, dropped, open_outputs, total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("verilog", help="routed netlist of the flow (6_final.v)")
    parser.add_argument("spef", help="parasitics of the flow (6_final.spef)")
    parser.add_argument("kit", help="kit standard-cell SPICE")
    parser.add_argument("output")
    arguments = parser.parse_args()

    print(f"routed_to_spice: reading {arguments.verilog} and {arguments.spef}", flush=True)
    try:
        for path in (arguments.verilog, arguments.spef, arguments.kit):
            if not os.path.isfile(path) or not os.path.getsize(path):
                raise ConvertError(f"missing or empty: {path}")
        with open(arguments.verilog) as handle:
            verilog_text = handle.read()
        with open(arguments.spef) as handle:
            spef_text = handle.read()
        text, counts, dropped, open_outputs, total = convert(
            verilog_text, spef_text, read_kit_pins(arguments.kit), source_digest())
    except ConvertError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(text)

    print(f"routed_to_spice: {sum(counts.values())} cells, {dropped} fill cells left out, "
          f"{open_outputs} outputs open, {total * 1e12:.3f} pF of wire")
    for kind in sorted(counts):
        print(f"  {kind:20s} {counts[kind]}")
    print(f"routed_to_spice: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

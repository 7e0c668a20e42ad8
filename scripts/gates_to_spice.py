#!/usr/bin/env python3
# Gate netlist to SPICE subcircuit
#
# Yosys write_spice orders cell pins as the liberty file does and leaves out
# the supply pins, so the kit subcircuits cannot be called from its output.
# This writer takes the Yosys JSON netlist and uses the pin order of the kit's
# own .subckt lines, with every cell on the VDD and VSS ports.

import argparse
import json
import re
import sys

PORT_ORDER = (
    ["VDD", "VSS", "CLK", "PD", "BELOW", "ABOVE", "GAIN1", "GAIN0", "TM"]
    + [f"TCODE{bit}" for bit in range(6, -1, -1)]
    + ["BELOW_PIN", "ABOVE_PIN", "REGCLK", "APPR"]
    + [f"CODE{bit}" for bit in range(64)]
)
SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}


def read_kit_pins(path):
    pins = {}
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


def bit_names(module):
    # name port bits as the subcircuit ports: CODE[5] is CODE5
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index + info.get('offset', 0)}"
            if bit in names:
                sys.exit(f"error: ports {names[bit]} and {name} share one net")
            names[bit] = name

    # name internal bits from visible net names
    for net, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                label = net if len(bits) == 1 else f"{net}_{index + info.get('offset', 0)}"
                names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", label)
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit", help="kit standard-cell SPICE")
    parser.add_argument("output")
    parser.add_argument("--top", default="controller")
    arguments = parser.parse_args()

    print(f"gates_to_spice: reading {arguments.netlist}")
    with open(arguments.netlist) as handle:
        module = json.load(handle)["modules"][arguments.top]
    kit_pins = read_kit_pins(arguments.kit)
    names = bit_names(module)

    # check the port list
    ports = sorted(names[bit] for port in module["ports"].values() for bit in port["bits"])
    expected = sorted(name for name in PORT_ORDER if name not in SUPPLIES)
    if ports != expected:
        sys.exit(f"error: netlist ports differ from the subcircuit ports: {set(ports) ^ set(expected)}")

    # collect drivers to find floating inputs
    driven = set()
    for port in module["ports"].values():
        if port["direction"] == "input":
            driven.update(port["bits"])
    for cell in module["cells"].values():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction == "output":
                driven.update(cell["connections"][pin])

    lines = []
    counts = {}
    tied = 0
    unconnected = 0
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit_pins:
            sys.exit(f"error: cell {name} has type {kind}, which is not in the kit")
        counts[kind] = counts.get(kind, 0) + 1
        label = re.sub(r"[^A-Za-z0-9_]", "_", name) if not name.startswith("$") else f"g{index}"

        # connect pins in kit order
        nets = []
        for pin in kit_pins[kind]:
            if pin in SUPPLIES:
                nets.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                if cell.get("port_directions", {}).get(pin) != "output":
                    sys.exit(f"error: input {pin} of {name} ({kind}) is not connected")
                unconnected += 1
                nets.append(f"unconnected{unconnected}")
                continue
            bit = bits[0]
            if bit in CONSTANTS:
                tied += 1
                nets.append(CONSTANTS[bit])
            elif isinstance(bit, int):
                if cell["port_directions"].get(pin) == "input" and bit not in driven:
                    sys.exit(f"error: input {pin} of {name} ({kind}) floats")
                nets.append(names.get(bit, f"n{bit}"))
            else:
                sys.exit(f"error: pin {pin} of {name} ({kind}) is {bit}")
        lines.append(f"X{label} {' '.join(nets)} {kind}")

    # write the subcircuit
    with open(arguments.output, "w") as output:
        output.write(f"* {arguments.top} gates\n\n")
        header = [f".subckt {arguments.top}"] + PORT_ORDER
        row = ""
        for word in header:
            if len(row) + len(word) > 78:
                output.write(row + "\n")
                row = "+"
            row += (" " if row else "") + word
        output.write(row + "\n")
        output.write("\n".join(lines) + "\n")
        output.write(f".ends {arguments.top}\n")

    total = sum(counts.values())
    print(f"gates_to_spice: {total} cells, {tied} pins tied to a rail, {unconnected} outputs open")
    for kind in sorted(counts):
        print(f"  {kind:20s} {counts[kind]}")
    print(f"gates_to_spice: wrote {arguments.output}")


if __name__ == "__main__":
    main()

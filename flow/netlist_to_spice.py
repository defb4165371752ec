#!/usr/bin/env python3
import argparse
import json
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
FLIP_FLOP = re.compile(r"__(e|s|se)?df")


class NetlistError(Exception):
    pass


# KIT CELLS

def read_cell_pins(spice_text):
    """Return {cell name: [pins in .subckt order]} from a SPICE library."""
    lines = []
    for raw in spice_text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    pins = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError("no .subckt line found in the cell library")
    return pins


# NET NAMES

def port_bits(name, port):
    """Yield (bit index, spice name) of a port, least significant bit first."""
    bits = port["bits"]
    if len(bits) == 1 and "offset" not in port:
        yield 0, name
        return
    offset = port.get("offset", 0)
    for position in range(len(bits)):
        index = offset + (len(bits) - 1 - position if port.get("upto") else position)
        yield position, f"{name}{index}"


def clean(name):
    return re.sub(r"[^a-z0-9_]", "_", name.lower())


def name_nets(module):
    names = {}
    taken = {"vdd", "vss"}

    def claim(bit, name):
        if name in taken:
            return False
        names[bit] = name
        taken.add(name)
        return True

    # Ports first, so that their nets keep the port names.
    for port_name, port in module["ports"].items():
        for position, spice_name in port_bits(port_name, port):
            bit = port["bits"][position]
            if isinstance(bit, str):
                raise NetlistError(f"port bit {spice_name} is tied to the constant {bit}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {spice_name} are the same net")
            if not claim(bit, clean(spice_name)):
                raise NetlistError(f"port name {spice_name} clashes with another net")

    for net_name, net in module.get("netnames", {}).items():
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for position, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            suffix = f"_{net.get('offset', 0) + position}" if len(bits) > 1 else ""
            claim(bit, clean(net_name + suffix))

    # Nets that Yosys left without a public name.
    for cell in module["cells"].values():
        for bits in cell["connections"].values():
            for bit in bits:
                if isinstance(bit, str) or bit in names:
                    continue
                name = f"n{bit}"
                while not claim(bit, name):
                    name += "_"

    return names


def net_of(bit, names):
    if isinstance(bit, str):
        if bit not in CONSTANTS:
            raise NetlistError(f"undefined constant '{bit}' in the netlist")
        return CONSTANTS[bit]
    return names[bit]


# CONVERSION

def convert(netlist, top, cell_pins, source="a Yosys netlist"):
    """Return (spice text, cell count, flip-flop count)."""
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    module = modules[top]
    names = name_nets(module)

    ports = []
    for port_name, port in module["ports"].items():
        ports += [spice for _, spice in reversed(list(port_bits(port_name, port)))]

    instances = []
    flip_flops = 0
    for number, cell in enumerate(module["cells"].values(), start=1):
        kind = cell["type"]
        if kind not in cell_pins:
            raise NetlistError(f"cell {kind} has no .subckt in the cell library")
        if FLIP_FLOP.search(kind):
            flip_flops += 1

        # Yosys lists the directions of connected pins only. The kit cells
        # that it read as blackboxes give the rest.
        connections = cell["connections"]
        library_ports = modules.get(kind, {}).get("ports", {})
        directions = {pin: port.get("direction") for pin, port in library_ports.items()}
        directions |= cell.get("port_directions", {})
        unknown = set(connections) - set(cell_pins[kind])
        if unknown:
            raise NetlistError(f"cell {kind} has no pin {', '.join(sorted(unknown))}")

        nodes = []
        for pin in cell_pins[kind]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin in connections:
                if len(connections[pin]) != 1:
                    raise NetlistError(f"pin {pin} of a {kind} is not one bit wide")
                nodes.append(net_of(connections[pin][0], names))
            elif directions.get(pin) == "output":
                nodes.append(f"nc{number}_{pin.lower()}")
            else:
                raise NetlistError(f"input pin {pin} of a {kind} is not connected")
        instances.append(f"X{number} {' '.join(nodes)} {kind}")

    lines = [f"* Generated by flow/netlist_to_spice.py from {source}. Do not edit."]
    header = f".subckt {top}"
    for word in ports + ["vdd", "vss"]:
        if len(header) + len(word) > 100:
            lines.append(header)
            header = "+"
        header += " " + word
    lines.append(header)
    lines += instances
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", len(instances), flip_flops


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist of kit cells as a SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("cells", help="SPICE library of the kit cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="sar_ctrl")
    args = parser.parse_args()

    try:
        with open(args.netlist) as handle:
            netlist = json.load(handle)
        with open(args.cells) as handle:
            cell_pins = read_cell_pins(handle.read())
        text, cells, flip_flops = convert(netlist, args.top, cell_pins, args.netlist)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        sys.exit(f"netlist_to_spice: {error}")

    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"{args.top}: cells = {cells}, flip_flops = {flip_flops}")


if __name__ == "__main__":
    main()

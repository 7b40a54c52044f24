#!/usr/bin/env python3
"""Write the synthesised varve_ctrl as a SPICE subcircuit of sky130_fd_sc_hd cells."""
import argparse
import json
import re
import sys

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CAP_UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15}


def read_kit_cells(path):
    """Map each kit subcircuit name to (port list, definition text)."""
    cells = {}
    lines = open(path).read().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            header = line.split()
            body = [line]
            index += 1
            while index < len(lines) and lines[index].startswith("+"):
                header += lines[index][1:].split()
                body.append(lines[index])
                index += 1
            while index < len(lines):
                body.append(lines[index])
                if lines[index].lower().startswith(".ends"):
                    break
                index += 1
            cells[header[1]] = (header[2:], "\n".join(body))
        index += 1
    return cells


def bit_names(module):
    names = {}
    ports = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for position, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{position}"
            if isinstance(bit, str):
                raise ValueError(f"port {name} is tied to constant {bit}")
            names[bit] = name
            ports.append(name)
    return names, ports


def read_spef(path):
    """Total capacitance of each net in farads, by the net's plain name."""
    text = open(path).read()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not unit or unit.group(2).upper() not in CAP_UNITS:
        raise ValueError(f"{path} has no capacitance unit that this script reads")
    scale = float(unit.group(1)) * CAP_UNITS[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", text, re.M))
    totals = {}
    for net, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        totals[names.get(net, net).replace("\\", "")] = float(total) * scale
    return totals


def net_bits(module):
    """Map each net name, and each bit of a bus as NAME[INDEX], to its bit."""
    bits = {}
    for name, info in module["netnames"].items():
        offset = info.get("offset", 0)
        for position, bit in enumerate(info["bits"]):
            if len(info["bits"]) == 1:
                bits[name] = bit
            bits[f"{name}[{position + offset}]"] = bit
    return bits


def convert(netlist, kit_cells, top="varve_ctrl", port_order=None, wires=None):
    module = netlist["modules"][top]
    names, ports = bit_names(module)
    if port_order is not None:
        if sorted(port_order) != sorted(ports):
            raise ValueError("the two netlists have different ports")
        ports = port_order
    instances = []
    used = []
    for number, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit_cells:
            raise ValueError(f"cell {cell_name} has type {kind}, which the kit does not define")
        kit_ports, _ = kit_cells[kind]
        nodes = []
        for pin in kit_ports:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1 or isinstance(bits[0], str):
                raise ValueError(f"pin {pin} of {cell_name} is unconnected or constant")
            nodes.append(names.get(bits[0], f"n{bits[0]}"))
        instances.append(f"xcell{number} {' '.join(nodes)} {kind}")
        if kind not in used:
            used.append(kind)
    if not instances:
        raise ValueError("the netlist holds no cells")

    loads = []
    if wires is not None:
        bits = net_bits(module)
        for number, (net, farads) in enumerate(sorted(wires.items())):
            if net not in bits or isinstance(bits[net], str):
                raise ValueError(f"net {net} of the parasitics is not in the netlist")
            node = names.get(bits[net], f"n{bits[net]}")
            loads.append(f"cwire{number} {node} vss {farads:.4g}")

    out = ["* varve_ctrl mapped to sky130_fd_sc_hd, written by scripts/ctrl_spice.py from the Yosys netlist"]
    out.append(f".subckt {top} vdd vss {' '.join(ports)}")
    out += instances
    if loads:
        out.append("* wire capacitance of each net, lumped to vss")
        out += loads
    out.append(f".ends {top}")
    out.append("")
    out.append("* kit cells used above, copied at build time")
    out += [kit_cells[kind][1] for kind in used]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit", help="sky130_fd_sc_hd.spice of the kit")
    parser.add_argument("output")
    parser.add_argument("--ports-like", help="Yosys JSON netlist whose port order the subcircuit takes")
    parser.add_argument("--spef", help="parasitics of a routed netlist")
    args = parser.parse_args(argv)
    port_order = None
    if args.ports_like:
        _, port_order = bit_names(json.load(open(args.ports_like))["modules"]["varve_ctrl"])
    wires = read_spef(args.spef) if args.spef else None
    text = convert(json.load(open(args.netlist)), read_kit_cells(args.kit), port_order=port_order, wires=wires)
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

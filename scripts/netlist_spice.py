#!/usr/bin/env python3
"""Write a yosys JSON netlist of kit standard cells as a SPICE subcircuit."""

import argparse
import json
import re
import sys

SUPPLIES = ("VDD", "VSS")


def read_pin_orders(spice_path):
    """Pin order of every .subckt in the kit's standard-cell SPICE, and the cells that hold no device."""
    orders = {}
    empty = set()
    current = None
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt" and len(fields) >= 2:
                current = fields[1]
                orders[current] = fields[2:]
                empty.add(current)
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith((".", "+")):
                empty.discard(current)
    if not orders:
        raise ValueError(f"no .subckt found in {spice_path}")
    return orders, empty


def plain(name):
    """A node name that SPICE reads as one token: count[2] becomes count2, _25_ becomes n25."""
    name = re.sub(r"\[(\d+)\]$", r"\1", name.lstrip("\\"))
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    # A bare number could be 0, which SPICE takes as ground
    if not name or name[0].isdigit():
        name = "n" + name
    return name


def unique(label, bit, taken):
    while label in taken:
        label = f"{label}_{bit}"
    taken.add(label)
    return label


def port_names(module):
    """Port bits in declaration order, buses least significant bit first."""
    ports = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        offset = port.get("offset", 0)
        for index, bit in enumerate(bits):
            label = name if len(bits) == 1 else f"{name}{index + offset}"
            ports.append((plain(label), bit, port["direction"]))
    return ports


def ordered_like(ports, reference):
    """The ports in the order of a reference netlist's ports, which must be the same."""
    wanted = [(label, direction) for label, _bit, direction in reference]
    found = {label: (label, bit, direction) for label, bit, direction in ports}
    if sorted(wanted) != sorted((label, direction) for label, _bit, direction in ports):
        raise ValueError(f"ports {sorted(found)} differ from the reference's {sorted(dict(wanted))}")
    return [found[label] for label, _direction in wanted]


def build(netlist, top, orders, clock, clock_load, empty=(), reference=None):
    modules = netlist["modules"]
    if top not in modules:
        raise ValueError(f"module {top} not in the netlist")
    module = modules[top]

    nodes = {}
    ports = port_names(module)
    if reference is not None:
        if top not in reference["modules"]:
            raise ValueError(f"module {top} not in the reference netlist")
        ports = ordered_like(ports, port_names(reference["modules"][top]))
    for label, bit, _direction in ports:
        if isinstance(bit, str):
            raise ValueError(f"port {label} is tied to constant {bit}")
        if bit in nodes:
            raise ValueError(f"ports {nodes[bit]} and {label} share one net")
        if label in SUPPLIES:
            raise ValueError(f"port {label} clashes with a supply name")
        nodes[bit] = label

    # Internal nets keep their RTL name where yosys kept one
    taken = set(nodes.values()) | set(SUPPLIES)
    named = sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for name, net in named:
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in nodes:
                continue
            if net.get("hide_name", 0):
                label = f"n{bit}"
            else:
                label = plain(name if len(bits) == 1 else f"{name}{index + net.get('offset', 0)}")
            nodes[bit] = unique(label, bit, taken)

    lines = []
    clock_loads = []
    dropped = {}
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in orders:
            raise ValueError(f"cell {name} is {kind}, which the kit SPICE does not define")

        # Fill cells have empty subcircuits in the kit's SPICE. Decaps and
        # antenna diodes hold devices, and stay.
        if kind in empty:
            dropped[kind] = dropped.get(kind, 0) + 1
            continue

        connections = cell["connections"]
        pins = orders[kind]
        extra = set(connections) - set(pins)
        if extra:
            raise ValueError(f"cell {name} ({kind}) has pins {sorted(extra)} unknown to the kit SPICE")
        terminals = []
        for pin in pins:
            if pin in SUPPLIES:
                terminals.append(pin)
                continue
            if pin not in connections:
                raise ValueError(f"cell {name} ({kind}) leaves pin {pin} open")
            bits = connections[pin]
            if len(bits) != 1 or isinstance(bits[0], str):
                raise ValueError(f"cell {name} ({kind}) pin {pin} is not one net: {bits}")
            node = nodes.get(bits[0])
            if node is None:
                node = unique(f"n{bits[0]}", bits[0], taken)
                nodes[bits[0]] = node
            if node == clock:
                clock_loads.append(f"{kind}.{pin}")
            terminals.append(node)
        instance = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        lines.append(f"x{instance} {' '.join(terminals)} {kind}")

    if clock is not None and clock_loads != [clock_load]:
        raise ValueError(f"{clock} must reach {clock_load} alone, found {clock_loads}")

    header = " ".join([label for label, _bit, _direction in ports] + list(SUPPLIES))
    return [f".subckt {top} {header}"] + lines + [f".ends {top}"], len(lines), dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="yosys write_json output")
    parser.add_argument("kit_spice", help="the kit's standard-cell SPICE")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--clock", help="input that may reach one cell pin only")
    parser.add_argument("--clock-load", default="sg13g2_lgcp_1.CLK", help="that pin, as CELL.PIN")
    parser.add_argument("--source", default="", help="named in the first line")
    parser.add_argument("--ports-from", help="yosys JSON netlist whose port order the subcircuit takes")
    args = parser.parse_args()

    try:
        with open(args.netlist) as handle:
            netlist = json.load(handle)
        reference = None
        if args.ports_from:
            with open(args.ports_from) as handle:
                reference = json.load(handle)
        orders, empty = read_pin_orders(args.kit_spice)
        body, cells, dropped = build(netlist, args.top, orders, args.clock, args.clock_load, empty, reference)
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1

    header = [
        f"* Generated by scripts/netlist_spice.py from {args.source or args.netlist}, do not edit",
        f"* {cells} kit standard cells, supplies VDD and VSS",
    ]
    if dropped:
        counts = ", ".join(f"{kind} x {count}" for kind, count in sorted(dropped.items()))
        header.append(f"* Left out, without devices in the kit SPICE: {counts}")
    with open(args.output, "w") as handle:
        handle.write("\n".join(header + body) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

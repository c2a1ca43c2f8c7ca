#!/usr/bin/env python3
"""Write a synthesised gate netlist (Yosys JSON) as a SPICE subcircuit of kit standard cells."""

import argparse
import json
import re
import sys


def kit_pin_orders(path):
    orders = {}
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    return orders


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist written by Yosys write_json")
    parser.add_argument("kit", help="the kit's standard-cell SPICE netlist")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True,
                        help="subcircuit signal ports in order, bus bits as name and index (bw1)")
    parser.add_argument("--power", default="vddd")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args()

    orders = kit_pin_orders(args.kit)
    module = json.load(open(args.json))["modules"][args.top]

    # net names, ports first
    names = {}
    port_bits = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index}"
            port_bits[name] = bit
            names[bit] = name
    for net, info in module["netnames"].items():
        if info["hide_name"]:
            continue
        for index, bit in enumerate(info["bits"]):
            if bit not in names and isinstance(bit, int):
                suffix = "" if len(info["bits"]) == 1 else f"_{index}"
                names[bit] = spice_name(net) + suffix
    taken = set(names.values())

    def net_of(bit):
        if not isinstance(bit, int):
            sys.exit(f"constant {bit!r} left in the netlist: map it to a tie cell")
        if bit not in names:
            name = f"n{bit}"
            while name in taken:
                name += "_"
            names[bit] = name
            taken.add(name)
        return names[bit]

    ports = args.ports.split()
    if sorted(ports) != sorted(port_bits):
        sys.exit(f"--ports {ports} do not match the netlist's ports {sorted(port_bits)}")
    supplies = {"VDD": args.power, "VSS": args.ground}

    lines = [
        f"* {args.top}, written by syn/gates_to_spice.py from the Yosys netlist of {args.top}",
        f".subckt {args.top} {' '.join(ports)} {args.power} {args.ground}",
    ]
    unused = 0
    for count, (cell_name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in orders:
            sys.exit(f"cell {cell_name} of type {kind} is not in the kit's netlist")
        connections = cell["connections"]
        pins = []
        for pin in orders[kind]:
            if pin in supplies:
                pins.append(supplies[pin])
            elif pin in connections:
                pins.append(net_of(connections[pin][0]))
            elif cell["port_directions"].get(pin) == "output":
                unused += 1
                pins.append(f"open{unused}")
            else:
                sys.exit(f"input {pin} of {cell_name} ({kind}) is not connected")
        extra = set(connections) - set(orders[kind])
        if extra:
            sys.exit(f"{cell_name} ({kind}) has pins {extra} that the kit's netlist lacks")
        lines.append(f"X{count} {' '.join(pins)} {kind}")
    lines.append(".ends")

    with open(args.output, "w") as out:
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3

import argparse
import json
import os
import re
import sys

PORTS = ["vdd", "vss", "ph1", "ph2", "en", "w1", "w1b", "w2", "w2b", "p1", "p1b", "p2", "p2b",
         "ma", "mb", "rst", "bias_en", "bias_enb", "ready"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_kit_pins(path):
    pins = {}
    with open(path) as kit:
        for line in kit:
            if line.lower().startswith(".subckt"):
                fields = line.split()
                pins[fields[1]] = fields[2:]
    return pins


def spice_name(name):
    name = name.lstrip("\\$")
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def public_name(name, data):
    # cells and nets from the driver map keep the name given in the map
    if not data.get("hide_name"):
        return spice_name(name)
    mapped = re.match(r"^\$techmap\d+\\(.+)$", name)
    return spice_name(mapped.group(1)) if mapped else None


def name_bits(module):
    names = {}

    # ports first, then public nets, then the rest by number
    for port, data in module["ports"].items():
        for index, bit in enumerate(data["bits"]):
            names[bit] = port if len(data["bits"]) == 1 else f"{port}_{index}"
    public = sorted((public_name(net, data), data["bits"])
                    for net, data in module["netnames"].items()
                    if public_name(net, data))
    for base, bits in sorted(public, key=lambda item: len(item[0])):
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = base if len(bits) == 1 else f"{base}_{index}"
    return names


def net_of(bit, names):
    # constants go straight to the rails, so no tie cell is needed
    if bit == "1":
        return "vdd"
    if bit == "0":
        return "vss"
    if isinstance(bit, int):
        return names.get(bit, f"n{bit}")
    raise ValueError(f"undriven or unknown bit {bit!r}")


def main():
    parser = argparse.ArgumentParser(
        description="Write the synthesised netlist as a flat SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="ctrl")
    args = parser.parse_args()

    kit_pins = read_kit_pins(os.path.join(os.environ["PDK_ROOT"], KIT_SPICE))
    with open(args.netlist) as netlist:
        module = json.load(netlist)["modules"][args.top]

    ports = ["vdd", "vss"] + list(module["ports"])
    if ports != PORTS:
        sys.exit(f"ctrl_netlist: port order {ports} differs from {PORTS}")

    names = name_bits(module)
    lines = [f".subckt {args.top} " + " ".join(PORTS)]
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit_pins:
            sys.exit(f"ctrl_netlist: {kind} is not a kit cell")
        label = public_name(cell_name, cell) or f"c{index}"
        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                nodes.append(net_of(cell["connections"][pin][0], names))
            else:
                sys.exit(f"ctrl_netlist: pin {pin} of {cell_name} is open")
        lines.append(f"x{label} " + " ".join(nodes) + f" {kind}")
    lines.append(f".ends {args.top}")

    with open(args.output, "w") as output:
        output.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

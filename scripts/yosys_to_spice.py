#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# yosys_to_spice.py    mapped logic JSON to a SPICE subcircuit
# ----------------------------------------------------------------------------

import argparse
import json
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
POWER_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}


def read_cell_library(path):
    """Return {cell: (ports, text)} for every subcircuit in the kit file."""
    cells = {}
    current = None
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1]
            lines = [line]
        elif current is not None:
            lines.append(line)
            if words[:1] == [".ends"]:
                ports = lines[0].split()[2:]
                cells[current] = (ports, "\n".join(lines))
                current = None
    return cells


def port_net_name(name, width, index):
    return name if width == 1 else f"{name}{index}"


def spice_name(name):
    name = name.lstrip("\\$")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def build_netlist(design, library, top="loop_ctrl"):
    module = design["modules"].get(top)
    if module is None:
        raise ValueError(f"module {top} not in the JSON")

    # Net names, ports first
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int):
                names[bit] = port_net_name(name, len(bits), index)
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                base = spice_name(name)
                names[bit] = f"n{bit}" if net.get("hide_name", 0) else (
                    base if len(bits) == 1 else f"{base}_{index}")

    def net_of(bit):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise ValueError(f"undriven or unknown constant bit {bit!r}")
            return CONSTANTS[bit]
        return names[bit]

    ports = []
    for name, port in module["ports"].items():
        ports += [port_net_name(name, len(port["bits"]), index) for index in range(len(port["bits"]))]
    if not ports:
        raise ValueError(f"module {top} has no ports")

    # Cell instances
    instances = []
    used = set()
    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        cell_type = cell["type"]
        if cell_type not in library:
            raise ValueError(f"cell {cell_type} is not in the kit library")
        used.add(cell_type)
        cell_ports, _ = library[cell_type]
        nets = []
        for pin in cell_ports:
            if pin in POWER_PINS:
                nets.append(POWER_PINS[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise ValueError(f"{name}: pin {pin} is {len(bits)} bits wide")
                nets.append(net_of(bits[0]))
            else:
                raise ValueError(f"{name}: pin {pin} of {cell_type} is unconnected")
        instances.append(f"X{number} {' '.join(nets)} {cell_type}")

    lines = [
        "* " + "-" * 76,
        f"* {top}.spice    {top} mapped to sky130_fd_sc_hd cells",
        "* " + "-" * 76,
        "",
        f".subckt {top} VDD VSS {' '.join(ports)}",
        *instances,
        f".ends {top}",
        "",
        "* " + "-" * 76,
        "* Kit cells",
        "* " + "-" * 76,
        "",
    ]
    for cell_type in sorted(used):
        lines += [library[cell_type][1], ""]
    return "\n".join(lines), len(instances)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--top", default="loop_ctrl")
    parser.add_argument("--json", default=None)
    parser.add_argument("--output", default=None)
    parser.add_argument("--library", default=None)
    arguments = parser.parse_args()

    library_path = arguments.library
    if library_path is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("PDK_ROOT is not set")
        library_path = os.path.join(os.environ["PDK_ROOT"], CELL_LIBRARY)

    top = arguments.top
    json_path = arguments.json or ROOT / f"build/ctrl/{top}.json"
    output_path = arguments.output or ROOT / f"build/spice/{top}.spice"
    design = json.loads(pathlib.Path(json_path).read_text())
    library = read_cell_library(library_path)
    try:
        text, count = build_netlist(design, library, top)
    except ValueError as error:
        sys.exit(f"yosys_to_spice: {error}")

    output = pathlib.Path(output_path)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"cells = {count}")


if __name__ == "__main__":
    main()

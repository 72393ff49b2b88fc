#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# hv_probes.py    thick-oxide and MIM probe list of a flattened cell
# ----------------------------------------------------------------------------
"""Flattens a cell from SPICE files and lists its stress probes.

Writes a .save file for the whole-circuit decks and a JSON list of every
g5v0d10v5 MOSFET (drain, gate, source, bulk), every cap_mim_m3_1 (both
plates), every thin-oxide 01v8 MOSFET and every standard cell (its pins),
with nodes named as ngspice names them inside the deck's instance of the
cell. The first .save file holds the nodes of the thick-oxide devices and
capacitors, the second those of the thin-oxide devices and cells.
"""

import argparse
import json
import os
import sys

HV_MOSFETS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
THIN_MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
                "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt",
                "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8")
MIM = "sky130_fd_pr__cap_mim_m3_1"
STANDARD_CELLS = "sky130_fd_sc_"
GROUNDS = {"0", "gnd"}


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+"):
                if not lines:
                    raise ValueError(f"{path}: continuation before any line")
                lines[-1] += " " + stripped[1:]
            else:
                lines.append(stripped)
    return lines


def read_subcircuits(paths):
    subcircuits = {}
    current = None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise ValueError(f"{path}: .subckt {words[1]} inside {current['name']}")
                ports = [w for w in words[2:] if "=" not in w]
                current = {"name": words[1].lower(), "ports": [p.lower() for p in ports],
                           "instances": []}
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(f"{path}: .ends with no .subckt")
                subcircuits[current["name"]] = current
                current = None
            elif current is not None and keyword[0] == "x":
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                if len(nodes) < 2:
                    raise ValueError(f"{path}: instance with no subcircuit: {line}")
                current["instances"].append(
                    {"name": keyword, "nodes": nodes[:-1], "cell": nodes[-1]})
        if current is not None:
            raise ValueError(f"{path}: .subckt {current['name']} has no .ends")
    return subcircuits


def flatten(subcircuits, cell, prefix, nodes, found, depth=0, extracted=(), joiner="."):
    if depth > 30:
        raise ValueError(f"hierarchy too deep at {prefix}")
    definition = subcircuits[cell]
    if len(nodes) != len(definition["ports"]):
        raise ValueError(f"{prefix}: {len(nodes)} nodes for {len(definition['ports'])} ports of {cell}")
    mapping = dict(zip(definition["ports"], nodes))

    def net(name):
        if name in GROUNDS:
            return "0"
        return mapping.get(name, f"{prefix}{joiner}{name}")

    for instance in definition["instances"]:
        path = f"{prefix}{joiner}{instance['name']}"
        nets = [net(n) for n in instance["nodes"]]
        target = instance["cell"]
        if target in HV_MOSFETS or target in THIN_MOSFETS:
            if len(nets) != 4:
                raise ValueError(f"{path}: a MOSFET needs four nodes")
            listing = "mosfets" if target in HV_MOSFETS else "thin_mosfets"
            found[listing].append({"name": path, "model": target.split("__")[1],
                                   "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3]})
        elif target.startswith(STANDARD_CELLS):
            # The kit's cell netlists carry no junction areas, so their inner
            # stack nodes float in simulation; a cell is judged at its pins.
            found["thin_cells"].append({"name": path, "cell": target, "pins": nets})
        elif target == MIM:
            found["capacitors"].append({"name": path, "top": nets[0], "bottom": nets[1]})
        elif target in subcircuits:
            # An extracted cell is simulated flat, and its inner nets are
            # named as its schematic path with underscores (x1/n is x1_n).
            inner = "_" if joiner == "_" or cell in extracted else "."
            flatten(subcircuits, target, path, nets, found, depth + 1, extracted, inner)
        elif not target.startswith("sky130_fd_pr__"):
            raise ValueError(f"{path}: no subcircuit {target}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--instance", required=True, help="the deck's instance name")
    parser.add_argument("--ports", required=True, help="the deck's nets on the cell's ports")
    parser.add_argument("--save", required=True)
    parser.add_argument("--json", required=True)
    parser.add_argument("--thin-save", help=".save file of the thin-oxide nodes")
    parser.add_argument("--extracted", default="", help="cells simulated from a flat extracted netlist")
    parser.add_argument("files", nargs="+")
    args = parser.parse_args()

    try:
        subcircuits = read_subcircuits(args.files)
        cell = args.cell.lower()
        if cell not in subcircuits:
            raise ValueError(f"no subcircuit {args.cell} in the files given")
        found = {"mosfets": [], "capacitors": [], "thin_mosfets": [], "thin_cells": []}
        top_nets = [n.lower() for n in args.ports.split()]
        flatten(subcircuits, cell, args.instance.lower(), top_nets, found,
                extracted=set(args.extracted.lower().split()))
    except (OSError, ValueError) as error:
        sys.exit(f"hv_probes: {error}")
    if not found["mosfets"] or not found["capacitors"]:
        sys.exit("hv_probes: no g5v0d10v5 device or no MIM capacitor found")

    nodes = set()
    for device in found["mosfets"]:
        nodes.update(device[t] for t in "dgsb")
    for capacitor in found["capacitors"]:
        nodes.update((capacitor["top"], capacitor["bottom"]))
    nodes.discard("0")

    os.makedirs(os.path.dirname(os.path.abspath(args.save)), exist_ok=True)
    with open(args.save, "w") as handle:
        handle.write(f"* generated by scripts/hv_probes.py from {' '.join(args.files)}\n")
        for node in sorted(nodes):
            handle.write(f".save v({node})\n")
    thin_nodes = set()
    for device in found["thin_mosfets"]:
        thin_nodes.update(device[t] for t in "dgsb")
    for standard_cell in found["thin_cells"]:
        thin_nodes.update(standard_cell["pins"])
    thin_nodes.discard("0")
    if args.thin_save:
        with open(args.thin_save, "w") as handle:
            handle.write(f"* generated by scripts/hv_probes.py from {' '.join(args.files)}\n")
            for node in sorted(thin_nodes):
                handle.write(f".save v({node})\n")

    with open(args.json, "w") as handle:
        json.dump(found, handle, indent=1)
    print(f"hv_probes: {len(found['mosfets'])} g5v0d10v5 devices, "
          f"{len(found['capacitors'])} MIM capacitors, {len(nodes)} nodes, "
          f"{len(found['thin_mosfets'])} thin-oxide devices, "
          f"{len(found['thin_cells'])} standard cells")


if __name__ == "__main__":
    main()

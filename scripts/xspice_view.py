#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# xspice_view.py    generic-gate JSON to an XSPICE digital subcircuit
# ----------------------------------------------------------------------------

import argparse
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Yosys fine-grained cell: (XSPICE primitive, input pins in order)
GATES = {
    "$_BUF_":  ("d_buffer",   ["A"]),
    "$_NOT_":  ("d_inverter", ["A"]),
    "$_AND_":  ("d_and",      ["A", "B"]),
    "$_NAND_": ("d_nand",     ["A", "B"]),
    "$_OR_":   ("d_or",       ["A", "B"]),
    "$_NOR_":  ("d_nor",      ["A", "B"]),
    "$_XOR_":  ("d_xor",      ["A", "B"]),
    "$_XNOR_": ("d_xnor",     ["A", "B"]),
}

# Flip-flop: falling clock, active-low reset to 0 or 1
FLOPS = {
    "$_DFF_NN0_": "reset",
    "$_DFF_NN1_": "set",
}

CONSTANTS = {"0": ("d_zero", "d_pulldown"), "1": ("d_one", "d_pullup")}


class ViewError(Exception):
    pass


def node_name(name):
    return "d_" + re.sub(r"[^a-z0-9_]", "_", name.lstrip("\\$").lower())


def port_bits(module):
    """Return [(pin, direction, bit)] in port order, buses from bit 0."""
    bits = []
    for name, port in module["ports"].items():
        direction = port["direction"]
        if direction not in ("input", "output"):
            raise ViewError(f"port {name} is {direction}")
        width = len(port["bits"])
        for index, bit in enumerate(port["bits"]):
            bits.append((name if width == 1 else f"{name}{index}", direction, bit))
    return bits


def build_view(design, top, name, gate_delay):
    module = design["modules"].get(top)
    if module is None:
        raise ViewError(f"module {top} not in the JSON")
    ports = port_bits(module)
    if not ports:
        raise ViewError(f"module {top} has no ports")

    # Digital nodes, ports first
    nodes = {}
    for pin, direction, bit in ports:
        if isinstance(bit, int):
            nodes.setdefault(bit, node_name(pin))
    for net, entry in module["netnames"].items():
        if entry.get("hide_name", 0):
            continue
        for index, bit in enumerate(entry["bits"]):
            if isinstance(bit, int) and bit not in nodes:
                suffix = "" if len(entry["bits"]) == 1 else f"_{index}"
                nodes[bit] = node_name(net) + suffix
    taken = set(nodes.values())
    if len(taken) != len(nodes):
        raise ViewError("two nets share one node name")

    devices = []
    constants = set()
    inverted = {}
    driven = {bit for _, direction, bit in ports if direction == "input"}
    used = set()

    def node(bit):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise ViewError(f"undefined constant bit {bit!r}")
            constants.add(bit)
            return CONSTANTS[bit][0]
        used.add(bit)
        if bit not in nodes:
            nodes[bit] = fresh(f"d_n{bit}")
        return nodes[bit]

    def drive(bit, cell):
        if not isinstance(bit, int):
            raise ViewError(f"{cell}: output tied to constant {bit!r}")
        if bit in driven:
            raise ViewError(f"{cell}: net {node(bit)} has two drivers")
        driven.add(bit)
        return node(bit)

    def fresh(name):
        if name in taken:
            raise ViewError(f"generated node {name} clashes with a net")
        taken.add(name)
        return name

    def inverse(source):
        if source not in inverted:
            inverted[source] = fresh(f"{source}_n")
            devices.append(f"ainv_{source[2:]} {source} {source}_n gate_inverter")
        return inverted[source]

    def pin(cell, connections, key):
        bits = connections.get(key)
        if bits is None or len(bits) != 1:
            raise ViewError(f"{cell}: pin {key} is missing or not one bit")
        return bits[0]

    # Cells
    for number, (cell, entry) in enumerate(sorted(module["cells"].items())):
        kind = entry["type"]
        connections = entry["connections"]
        if kind in GATES:
            primitive, inputs = GATES[kind]
            sources = [node(pin(cell, connections, key)) for key in inputs]
            target = drive(pin(cell, connections, "Y"), cell)
            model = primitive[2:]
            if len(sources) == 1:
                devices.append(f"a{number} {sources[0]} {target} gate_{model}")
            else:
                devices.append(f"a{number} [{' '.join(sources)}] {target} gate_{model}")
        elif kind == "$_MUX_":
            # The consensus term keeps Y steady while S moves with A and B both high.
            low = node(pin(cell, connections, "A"))
            high = node(pin(cell, connections, "B"))
            select = node(pin(cell, connections, "S"))
            target = drive(pin(cell, connections, "Y"), cell)
            terms = [fresh(f"{target}_t{index}") for index in range(3)]
            devices += [
                f"a{number}_0 [{low} {inverse(select)}] {terms[0]} gate_and",
                f"a{number}_1 [{high} {select}] {terms[1]} gate_and",
                f"a{number}_2 [{low} {high}] {terms[2]} gate_and",
                f"a{number}_3 [{' '.join(terms)}] {target} gate_or",
            ]
        elif kind in FLOPS:
            # d_dff takes the rising edge and an active-high reset, so the
            # clock and the reset each pass one shared inverter.
            data = node(pin(cell, connections, "D"))
            clock = inverse(node(pin(cell, connections, "C")))
            clear = inverse(node(pin(cell, connections, "R")))
            target = drive(pin(cell, connections, "Q"), cell)
            if FLOPS[kind] == "reset":
                devices.append(f"a{number} {data} {clock} NULL {clear} {target} NULL flop")
            else:
                devices.append(f"a{number} {data} {clock} {clear} NULL {target} NULL flop")
        else:
            raise ViewError(f"{cell}: cell type {kind} has no XSPICE primitive")

    for _, direction, bit in ports:
        if direction == "output":
            node(bit)
    undriven = sorted(nodes[bit] for bit in used - driven)
    if undriven:
        raise ViewError(f"undriven nets: {' '.join(undriven)}")
    for value in sorted(constants):
        target, primitive = CONSTANTS[value]
        devices.append(f"a{target} {target} {primitive[2:]}")

    inputs = [(pin, node(bit)) for pin, direction, bit in ports if direction == "input"]
    outputs = [(pin, node(bit)) for pin, direction, bit in ports if direction == "output"]
    text = render(top, name, inputs, outputs, devices, gate_delay, len(module["cells"]))
    return text, len(devices)


def render(top, name, inputs, outputs, devices, gate_delay, cell_count):
    rule = "* " + "-" * 76
    pins = ["VDD", "VSS"] + [pin for pin, _ in inputs] + [pin for pin, _ in outputs]
    header = [f".subckt {name}"]
    for pin in pins:
        if len(header[-1]) + len(pin) > 78:
            header.append("+")
        header[-1] += " " + pin

    lines = [
        rule,
        f"* {name}.spice    {top} as XSPICE gates",
        rule,
        "",
        *header,
        "",
        "* input threshold, half of the block's own supply",
        "bhalf  half  VSS  v = v(VDD, VSS) / 2",
        "",
        "* inputs",
        "ainputs [",
        *[f"+ %vd({pin} half)" for pin, _ in inputs],
        "+ ] [",
        *[f"+ {target}" for _, target in inputs],
        "+ ] threshold",
        ".model threshold adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p",
        "",
        f"* {cell_count} Yosys cells",
        *devices,
        "",
        "* gate models",
    ]
    for model in ("buffer", "inverter", "and", "nand", "or", "nor", "xor", "xnor"):
        lines.append(f".model gate_{model:<8} d_{model}(rise_delay={gate_delay} fall_delay={gate_delay})")
    lines += [
        f".model flop d_dff(clk_delay=1p reset_delay=1p set_delay=1p"
        f" rise_delay={gate_delay} fall_delay={gate_delay})",
        ".model pulldown d_pulldown",
        ".model pullup   d_pullup",
        "",
        "* outputs as fractions of the supply, 100 ps edges",
        "aoutputs [",
        *[f"+ {source}" for _, source in outputs],
        "+ ] [",
        *[f"+ f_{pin.lower()}" for pin, _ in outputs],
        "+ ] level",
        ".model level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p",
        "",
        "* output stages on the supply, 2 kohm like a _1 cell",
    ]
    width = max(len(pin) for pin, _ in outputs) + 4
    for pin, _ in outputs:
        stage = f"s_{pin.lower()}"
        lines.append(f"{'b' + pin.lower():<{width}} {stage:<{width}} VSS  v = v(f_{pin.lower()}) * v(VDD, VSS)")
    for pin, _ in outputs:
        lines.append(f"{'r' + pin.lower():<{width}} s_{pin.lower():<{width - 2}} {pin:<{width - 2}} 2k")
    lines += ["", f".ends {name}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--json", default=str(ROOT / "build/ctrl/davgate_ctrl_gates.json"))
    parser.add_argument("--output", default=str(ROOT / "build/spice/davgate_ctrl_gates.spice"))
    parser.add_argument("--top", default="davgate_ctrl")
    parser.add_argument("--name", default="davgate_ctrl_gates")
    parser.add_argument("--gate-delay", default="50p")
    arguments = parser.parse_args()

    try:
        design = json.loads(pathlib.Path(arguments.json).read_text())
        text, count = build_view(design, arguments.top, arguments.name, arguments.gate_delay)
    except (OSError, ValueError, KeyError, ViewError) as error:
        sys.exit(f"xspice_view: {error}")

    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"primitives = {count}")


if __name__ == "__main__":
    main()

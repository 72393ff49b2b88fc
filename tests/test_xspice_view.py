#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_xspice_view.py    XSPICE gate view of davgate_ctrl against its RTL
# ----------------------------------------------------------------------------

import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "scripts" / "xspice_view.py"
CELL_NETLIST = ROOT / "build" / "spice" / "davgate_ctrl.spice"
RTL = [ROOT / "rtl" / name for name in ("loop_ctrl.sv", "trim_sar.sv", "davgate_ctrl.sv")]

PERIOD_NS = 20.0
EDGE_NS = 0.15
VDD = 1.8
OUTPUTS = (["PUMP_EN2", "PUMP_EN1", "PUMP_EN0"], ["BLEED_EN"], ["SEARCH"], ["SAR_DONE"],
           [f"SAR_CODE{bit}" for bit in range(5, -1, -1)],
           [f"TRIM_CODE{bit}" for bit in range(5, -1, -1)])


# ----------------------------------------------------------------------------
# Input sequence
# ----------------------------------------------------------------------------

def cycle(en=1, test=0, dec=0, ovp=0, go=0, trim=0, target=None):
    """One cycle of inputs. A target (twice the comparator's trip code) makes
    DEC high while twice the signed TRIM_CODE is below it."""
    return dict(en=en, test=test, dec=dec, ovp=ovp, go=go, trim=trim, target=target)


# SAR_GO's synchroniser, the start, six trials of three cycles and SAR_DONE
SEARCH_LENGTH = 3 + 6 * 3 + 3


def sequence():
    cycles = [cycle(en=0, dec=bit, trim=0b101101) for bit in (1, 0, 1, 1)]

    # Loop control
    for dec in [1] * 3 + [0] * 9 + [1] * 7 + [0] * 20 + [1, 0] * 4 + [1, 1]:
        cycles.append(cycle(dec=dec, trim=0b010011))
    cycles += [cycle(dec=1, ovp=1), cycle(dec=1), cycle(dec=0, ovp=1), cycle(dec=1)]
    cycles += [cycle(dec=1, test=1), cycle(dec=0, test=1), cycle(dec=1)]

    # Searches at +12.5 and -9.5 codes, then an abort and a reset
    for target in (25, -19):
        cycles += [cycle(test=1, go=1, trim=0b000111, target=target)] * SEARCH_LENGTH
        cycles += [cycle(test=1, go=0, trim=0b111000, target=target)] * 3
    cycles += [cycle(test=1, go=1, trim=0b000001, target=7)] * 8
    cycles += [cycle(test=0, go=1, trim=0b000001, target=7)] * 2
    cycles += [cycle(test=1, go=0, target=7)] * 2
    cycles += [cycle(test=1, go=1, target=-3)] * 10
    cycles += [cycle(en=0, test=1, go=1, target=-3)] * 2
    cycles += [cycle(test=1, go=1, target=-3)] * SEARCH_LENGTH
    cycles += [cycle(dec=1, trim=0b100000)] * 2
    return cycles


# ----------------------------------------------------------------------------
# RTL in Icarus
# ----------------------------------------------------------------------------

def rtl_bench(cycles):
    lines = [
        "`timescale 1ns/1ps",
        "module gates_tb;",
        "    logic CLK = 1'b1, EN = 1'b0, TEST = 1'b0, OVP = 1'b0, SAR_GO = 1'b0;",
        "    logic pattern = 1'b0, model = 1'b0;",
        "    logic [5:0] TRIM = '0;",
        "    integer target = 0;",
        "    logic [2:0] PUMP_EN;",
        "    logic BLEED_EN, SEARCH, SAR_DONE;",
        "    logic [5:0] SAR_CODE, TRIM_CODE;",
        "    wire DEC = model ? (2 * $signed(TRIM_CODE) < target) : pattern;",
        "",
        "    davgate_ctrl dut (.*);",
        "",
        "    always #10 CLK = ~CLK;",
        "",
        "    initial begin",
    ]
    for inputs in cycles:
        model = inputs["target"] is not None
        lines.append(
            f"        #1 EN = {inputs['en']}; TEST = {inputs['test']}; OVP = {inputs['ovp']};"
            f" SAR_GO = {inputs['go']}; TRIM = {inputs['trim']}; pattern = {inputs['dec']};"
            f" model = {int(model)}; target = {inputs['target'] if model else 0};")
        lines.append('        #18 $display("%b %b %b %b %b %b", PUMP_EN, BLEED_EN, SEARCH,'
                     " SAR_DONE, SAR_CODE, TRIM_CODE);")
        lines.append("        #1;")
    lines += ["        $finish;", "    end", "", "endmodule", ""]
    return "\n".join(lines)


def run_rtl(cycles, work):
    bench = work / "gates_tb.sv"
    bench.write_text(rtl_bench(cycles))
    image = work / "gates_tb.vvp"
    for command in (["iverilog", "-g2012", "-o", str(image), *map(str, RTL), str(bench)],
                    ["vvp", "-n", str(image)]):
        result = subprocess.run(command, capture_output=True, text=True, cwd=work)
        if result.returncode != 0:
            raise RuntimeError(result.stdout + result.stderr)
    rows = [line.split() for line in result.stdout.splitlines() if line[:1] in "01x"]
    if len(rows) != len(cycles):
        raise RuntimeError(f"{len(rows)} RTL samples for {len(cycles)} cycles")
    return rows


# ----------------------------------------------------------------------------
# Gate view in ngspice
# ----------------------------------------------------------------------------

def build_view(work):
    environment = dict(os.environ, TMPDIR="/tmp", GATES_OUT=str(work))
    for command in (["yosys", "-q", "-c", str(ROOT / "scripts" / "synth_gates.tcl")],
                    [sys.executable, str(GENERATOR), "--json", str(work / "davgate_ctrl_gates.json"),
                     "--output", str(work / "davgate_ctrl_gates.spice")]):
        result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)
        if result.returncode != 0:
            raise RuntimeError(result.stdout + result.stderr)
    return work / "davgate_ctrl_gates.spice"


def pwl(values):
    """Piecewise-linear source that moves to values[k] 1 ns into cycle k."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            time = index * PERIOD_NS + 1.0
            points += [(time, values[index - 1]), (time + EDGE_NS, values[index])]
    return " ".join(f"{time:.3f}n {value:g}" for time, value in points)


def subcircuit_ports(path, name):
    """Ports of one .subckt, continuation lines included."""
    words, inside = [], False
    for line in pathlib.Path(path).read_text().splitlines():
        if line.lower().startswith(f".subckt {name} "):
            words, inside = line.split()[2:], True
        elif inside and line.startswith("+"):
            words += line[1:].split()
        elif inside:
            break
    if not words:
        raise RuntimeError(f"{path}: no subcircuit {name}")
    return words


def run_view(view, cycles, work):
    stop_ns = len(cycles) * PERIOD_NS
    signals = {
        "en":     [VDD * inputs["en"] for inputs in cycles],
        "test":   [VDD * inputs["test"] for inputs in cycles],
        "ovp":    [VDD * inputs["ovp"] for inputs in cycles],
        "sar_go": [VDD * inputs["go"] for inputs in cycles],
        "pattern": [VDD * inputs["dec"] for inputs in cycles],
        "model":  [VDD * (inputs["target"] is not None) for inputs in cycles],
        "target": [float(inputs["target"] or 0) for inputs in cycles],
    }
    for bit in range(6):
        signals[f"trim{bit}"] = [VDD * ((inputs["trim"] >> bit) & 1) for inputs in cycles]
    sources = [f"v{name:<8} {name:<8} 0 pwl({pwl(values)})" for name, values in signals.items()]

    code = " + ".join([f"-32 * (v(trim_code5) > {VDD / 2})"]
                      + [f"{1 << bit} * (v(trim_code{bit}) > {VDD / 2})" for bit in range(4, -1, -1)])
    ports = subcircuit_ports(view, "davgate_ctrl_gates")
    nodes = [port.lower() for port in ports]
    nodes[:2] = ["vdd", "0"]
    outputs = [pin.lower() for group in OUTPUTS for pin in group]
    deck = "\n".join([
        "davgate_ctrl_gates against the RTL",
        f'.include "{view}"',
        "",
        f"vdd  vdd 0 {VDD}",
        f"vclk clk 0 pulse({VDD} 0 {PERIOD_NS / 2}n {EDGE_NS}n {EDGE_NS}n"
        f" {PERIOD_NS / 2 - EDGE_NS}n {PERIOD_NS}n)",
        *sources,
        f"bdec dec 0 v = v(model) > {VDD / 2} ? {VDD} * (2 * ({code}) < v(target)) : v(pattern)",
        "",
        f"xdut {' '.join(nodes)} davgate_ctrl_gates",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 50p {stop_ns}n",
        f"wrdata outputs.txt v(clk) {' '.join(f'v({name})' for name in outputs)}",
        "quit",
        ".endc",
        ".end",
        "",
    ])
    (work / "gates.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "gates.sp"], capture_output=True, text=True, cwd=work)
    log = result.stdout + result.stderr
    table = work / "outputs.txt"
    if result.returncode != 0 or not table.exists() or "rror" in log:
        raise RuntimeError(log)
    data = np.loadtxt(table)
    if data[-1, 0] < 0.999 * stop_ns * 1e-9:
        raise RuntimeError("transient ended early")
    return data, outputs


def sample_view(data, outputs, count):
    rows = []
    for index in range(count):
        at = (index * PERIOD_NS + PERIOD_NS - 1.0) * 1e-9
        levels = {name: np.interp(at, data[:, 0], data[:, 2 + column]) / VDD
                  for column, name in enumerate(outputs)}
        words = []
        for group in OUTPUTS:
            word = ""
            for pin in group:
                level = levels[pin.lower()]
                word += "1" if level > 0.8 else "0" if level < 0.2 else "x"
            words.append(word)
        rows.append(words)
    return rows


def latest_delay(data, outputs, count):
    """Longest time from a falling CLK edge or an input move to an output crossing."""
    time = data[:, 0]

    def crossings(values, rising=None):
        above = values > VDD / 2
        steps = np.nonzero(above[1:] != above[:-1])[0]
        if rising is not None:
            steps = steps[above[steps + 1] == rising]
        fraction = (VDD / 2 - values[steps]) / (values[steps + 1] - values[steps])
        return time[steps] + fraction * (time[steps + 1] - time[steps])

    events = np.sort(np.concatenate([
        crossings(data[:, 1], rising=False),
        (np.arange(count) * PERIOD_NS + 1.0 + EDGE_NS / 2) * 1e-9]))
    worst = 0.0
    for column in range(len(outputs)):
        for moment in crossings(data[:, 2 + column]):
            earlier = events[events <= moment]
            worst = max(worst, moment - earlier[-1])
    return worst


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def comparison(tmp_path_factory):
    work = tmp_path_factory.mktemp("gates")
    view = build_view(work)
    cycles = sequence()
    expected = run_rtl(cycles, work)
    data, outputs = run_view(view, cycles, work)
    return view, cycles, expected, sample_view(data, outputs, len(cycles)), latest_delay(data, outputs, len(cycles))


def test_ports_match_cell_netlist(comparison):
    view = comparison[0]
    assert subcircuit_ports(view, "davgate_ctrl_gates") == subcircuit_ports(CELL_NETLIST, "davgate_ctrl")


def test_view_follows_rtl(comparison):
    _, cycles, expected, measured, _ = comparison
    for index, (want, got) in enumerate(zip(expected, measured)):
        assert "x" not in "".join(want), f"cycle {index}: RTL {want}"
        assert got == want, f"cycle {index}: view {got}, RTL {want}"


def test_searches_find_known_codes(comparison):
    _, cycles, expected, _, _ = comparison
    done = [int(row[3]) for row in expected]
    codes = [int(row[4], 2) - 64 * int(row[4][0]) for row in expected]
    results = [codes[index] for index in range(1, len(cycles)) if done[index] and not done[index - 1]]
    assert results == [12, -10, -2]


def test_outputs_within_one_nanosecond(comparison):
    assert comparison[4] < 1e-9


def tiny_design(cell_type, connections):
    return {"modules": {"top": {
        "ports": {"A": {"direction": "input", "bits": [2]}, "B": {"direction": "input", "bits": [3]},
                  "Y": {"direction": "output", "bits": [4]}},
        "cells": {"g": {"type": cell_type, "connections": connections}},
        "netnames": {},
    }}}


def generate(tmp_path, design):
    source = tmp_path / "design.json"
    source.write_text(design if isinstance(design, str) else json.dumps(design))
    output = tmp_path / "view.spice"
    result = subprocess.run([sys.executable, str(GENERATOR), "--json", str(source), "--output", str(output),
                             "--top", "top", "--name", "top_gates"], capture_output=True, text=True)
    return result, output


def test_known_gate(tmp_path):
    result, output = generate(tmp_path, tiny_design("$_NAND_", {"A": [2], "B": [3], "Y": [4]}))
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "a0 [d_a d_b] d_y gate_nand" in text
    assert ".subckt top_gates VDD VSS A B Y" in text
    assert re.search(r"^ry\s+s_y\s+Y\s+2k$", text, re.M)


def test_known_flop(tmp_path):
    result, output = generate(tmp_path, tiny_design("$_DFF_NN1_", {"C": [3], "D": [2], "Q": [4], "R": [3]}))
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "a0 d_a d_b_n d_b_n NULL d_y NULL flop" in text
    assert text.count("gate_inverter\n") == 1


@pytest.mark.parametrize("design, message", [
    (tiny_design("$_DLATCH_P_", {"D": [2], "E": [3], "Q": [4]}), "has no XSPICE primitive"),
    (tiny_design("$_NAND_", {"A": [2], "B": [5], "Y": [4]}), "undriven"),
    (tiny_design("$_NAND_", {"A": [2], "B": ["x"], "Y": [4]}), "constant"),
    (tiny_design("$_NAND_", {"A": [2], "Y": [4]}), "pin B"),
    ('{"modules": {"top": ', "xspice_view"),
])
def test_bad_design_fails(tmp_path, design, message):
    result, output = generate(tmp_path, design)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_json_fails(tmp_path):
    result = subprocess.run([sys.executable, str(GENERATOR), "--json", str(tmp_path / "absent.json"),
                             "--output", str(tmp_path / "view.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "xspice_view" in result.stderr

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_circuit.py    whole circuit at M = 40 for model_m40
# ----------------------------------------------------------------------------
"""Whole-circuit run at M = 40 of the model_m40 bench, with its figures.

The deck is loop_m40.sp with the logic view of loop_m10.sp, so davgate_ctrl
runs as XSPICE gates, and without the stress probes. $SIGNOFF_NETLIST takes
the place of spice/cmp_core.spice, and every other file is read in as it
stands. loop_m40.py builds its deck here too, with either logic view and
with the probes.
"""

import argparse
import csv
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loop_post import MeasureError, crossings, loop_figures, time_mean, vector, window  # noqa: E402
from rawfile import RawFileError, read_raw  # noqa: E402
from trim_common import BenchError, Setting, check_temperatures, run_deck, setting_from_environment  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

LADDER_UNITS = 3
PERIOD       = 20e-9
MEAN_CYCLES  = 100
SETTLE_PCT   = 2.5
START_WINDOW = 10
DECK_NAME    = "circuit"
RAW_NAME     = "loop.raw"
CYCLES_NAME  = "circuit_cycles.csv"
MINUTES      = 40
EN_CYCLES    = 4

TITLE      = "model_m40 whole circuit at M = 40, davgate_ctrl as XSPICE gates"
INCLUDE    = re.compile(r"""^[ \t]*\.inc\w*[ \t]+["']?([^"'\s]+)["']?[ \t]*$""", re.I)
LOGIC_VIEW = re.compile(r"""^[ \t]*\.inc\w*[ \t]+["']?ctrl_\w+\.spice["']?[ \t]*$""", re.I | re.M)
TRAN       = re.compile(r"^[ \t]*\.tran[ \t]+\S+[ \t]+([\d.]+)(u|n)s?\b", re.I | re.M)
TRAN_CARD  = re.compile(r"^([ \t]*\.tran[ \t]+\S+[ \t]+)[\d.]+(?:u|n)s?[ \t]*$", re.I | re.M)
BIAS_START = re.compile(r"^[ \t]*\.param[ \t]+bias_start[ \t]*=[ \t]*\S+[ \t]*$", re.I | re.M)

# bench whose include line gives each view of davgate_ctrl
VIEW_BENCHES = {"cells": "loop_m40.sp", "gates": "loop_m10.sp"}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def logic_view_line(path):
    found = LOGIC_VIEW.findall(path.read_text())
    if len(found) != 1:
        raise BenchError(f"{path} includes {len(found)} views of davgate_ctrl, expected one")
    return found[0]


def probe_file_saves_only(path):
    """The stress probes hold only .save cards, so a run without them differs
    in what it writes and in nothing else."""
    for line in path.read_text().splitlines():
        card = line.strip()
        if card and not card.startswith("*") and not card.lower().startswith(".save"):
            raise BenchError(f"{path} holds more than .save cards: {card[:80]}")


def expand(text, folder, replace, parents=()):
    """The text with each .include read in, resolved from its own folder.

    replace maps a resolved path to the text that stands in its place.
    Included files lose any .end card.
    """
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        path = (folder / match[1]).resolve()
        if path in replace:
            lines.append(replace[path])
            continue
        if path in parents:
            raise BenchError(f"{path} includes itself")
        if not path.is_file():
            raise BenchError(f"missing file {path}, included from {folder}")
        body = [card for card in path.read_text().splitlines() if card.strip().lower() != ".end"]
        lines.append(f"* {path}")
        lines.append(expand("\n".join(body), path.parent, replace, (*parents, path)))
    return "\n".join(lines)


def restart(deck, bias_start=None, cycles=None):
    """The deck started from bias_start volts and run for cycles after EN rises."""
    if bias_start is not None:
        found = BIAS_START.findall(deck)
        if len(found) != 1:
            raise BenchError(f"the deck holds {len(found)} bias_start parameters, expected one")
        deck = BIAS_START.sub(f".param bias_start={bias_start:g}", deck)
    if cycles is not None:
        if cycles < MEAN_CYCLES:
            raise BenchError(f"{cycles} cycles is fewer than the {MEAN_CYCLES} that the means take")
        if len(TRAN_CARD.findall(deck)) != 1:
            raise BenchError("the deck holds no single .tran card to lengthen")
        stop_ns = (EN_CYCLES + cycles) * PERIOD * 1e9
        deck = TRAN_CARD.sub(lambda match: f"{match[1]}{stop_ns:g}n", deck)
    return deck


def circuit_deck(header, netlist, root=ROOT, bias_start=None, cycles=None, *, view="gates",
                 probes=False, title=TITLE):
    """loop_m40.sp with the netlist and the header.

    view is "gates" (loop_m10's include line) or "cells" (loop_m40's own),
    and probes keeps the stress probes of build/hv/davgate_probes.spice.
    """
    if view not in VIEW_BENCHES:
        raise BenchError(f"no logic view {view!r}, expected one of {', '.join(VIEW_BENCHES)}")
    benches = root / "benches"
    top = (benches / "loop_m40.sp").read_text()
    own_view = logic_view_line(benches / "loop_m40.sp")
    chosen_view = logic_view_line(benches / VIEW_BENCHES[view])
    if view not in chosen_view:
        raise BenchError(f"{VIEW_BENCHES[view]} no longer runs the {view} view: {chosen_view.strip()}")
    top = top.replace(own_view, chosen_view, 1)

    _, _, body = top.partition("\n")
    probe_file = root / "build" / "hv" / "davgate_probes.spice"
    probe_file_saves_only(probe_file)
    core = Path(netlist).read_text()
    if len(re.findall(r"(?im)^\s*\.subckt\s+cmp_core\s", core)) != 1:
        raise BenchError(f"{netlist} does not define cmp_core exactly once")
    replace = {(root / "spice" / "cmp_core.spice").resolve(): f"* cmp_core from {netlist}\n{core}"}
    if not probes:
        replace[probe_file.resolve()] = "* stress probes left out"
    deck = restart(expand(body, benches, replace), bias_start, cycles)
    if f"write {RAW_NAME}" not in deck:
        raise BenchError(f"the deck no longer writes {RAW_NAME}")
    return f"{title}\n.include \"{header}\"\n{deck}\n"


def run_stop(deck):
    """Stop time in s of the deck's one .tran card."""
    found = TRAN.findall(deck)
    if len(found) != 1:
        raise BenchError(f"the deck holds {len(found)} readable .tran cards, expected one")
    value, unit = found[0]
    return float(value) * {"u": 1e-6, "n": 1e-9}[unit.lower()]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def cycle_series(vectors, ladder_units, period=PERIOD):
    """Mean BIAS and gain of each clock cycle after EN rises.

    A cycle runs from one rising CLK edge to the next, and its start is
    given from EN rising.
    """
    time_points = vector(vectors, "time")
    supply = vector(vectors, "vdd")
    rises = crossings(time_points, vector(vectors, "en") / supply, 0.5, rising=True)
    if len(rises) == 0:
        raise MeasureError("EN never rises")
    enable = rises[0]
    edges = crossings(time_points, vector(vectors, "clk") / supply, 0.5, rising=True)
    edges = edges[edges > enable]
    if len(edges) < 2:
        raise MeasureError("no whole clock cycle after EN rises")
    if np.any(np.abs(np.diff(edges) - period) > 0.01 * period):
        raise MeasureError(f"the clock period is not {period * 1e9:g} ns")

    bias, current_a1, current_a2 = (vector(vectors, name) for name in ("bias", "vma1", "vma2"))
    target = 120 / ladder_units
    rows = {"start_us": [], "bias_v": [], "gain": [], "gain_err_pct": []}
    for start, stop in zip(edges[:-1], edges[1:]):
        selected = window(time_points, start, stop)
        mean_a1 = time_mean(time_points, current_a1, selected)
        if mean_a1 <= 0:
            raise MeasureError(f"no current from APD1 into A1 at {start * 1e6:.3f} us")
        gain = time_mean(time_points, current_a2, selected) / mean_a1
        rows["start_us"].append(1e6 * (start - enable))
        rows["bias_v"].append(time_mean(time_points, bias, selected))
        rows["gain"].append(gain)
        rows["gain_err_pct"].append(100.0 * (gain / target - 1.0))
    return {name: np.array(values) for name, values in rows.items()}


def startup_us(series, band_pct=SETTLE_PCT, window_cycles=START_WINDOW):
    """Start of the first cycle from which the gain over every later window
    of window_cycles cycles stays within the band, as the model takes it.

    A window spans about two limit cycles, whose single cycles swing by up
    to 3 % at M = 40.
    """
    error = np.asarray(series["gain_err_pct"])
    if len(error) == 0 or len(error) != len(series["start_us"]):
        raise MeasureError("the cycle series is empty or uneven")
    if not np.all(np.isfinite(error)):
        raise MeasureError("a cycle's gain error is not finite")
    if len(error) < window_cycles:
        raise MeasureError(f"fewer than {window_cycles} cycles in the series")
    gain = 1.0 + np.asarray(error) / 100.0
    windows = np.convolve(gain, np.ones(window_cycles) / window_cycles, mode="valid")
    outside = np.nonzero(np.abs(windows - 1.0) * 100.0 > band_pct)[0]
    first = outside[-1] + 1 if len(outside) else 0
    if first == len(windows):
        raise MeasureError(f"the gain of the last {window_cycles} cycles is outside +-{band_pct:g} %")
    return float(series["start_us"][first])


def write_cycles(path, series):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "start_us", "bias_v", "gain", "gain_err_pct"])
        for index in range(len(series["start_us"])):
            writer.writerow([index, f"{series['start_us'][index]:.5f}", f"{series['bias_v'][index]:.6f}",
                             f"{series['gain'][index]:.6f}", f"{series['gain_err_pct'][index]:.4f}"])


def check_run_end(vectors, stop):
    end = vector(vectors, "time")[-1]
    if abs(end - stop) > 1e-6 * stop:
        raise MeasureError(f"the raw file ends at {end * 1e6:.4f} us, not at {stop * 1e6:.4f} us")


def circuit_figures(folder, stop, ladder_units=LADDER_UNITS):
    """Figures of the run's raw file, and the cycle means written beside it."""
    vectors = read_raw(Path(folder) / RAW_NAME)
    check_run_end(vectors, stop)
    figures = loop_figures(vectors, ladder_units, PERIOD, MEAN_CYCLES)
    series = cycle_series(vectors, ladder_units)
    figures["startup_us"] = startup_us(series)
    figures["cycles"] = len(series["start_us"])
    write_cycles(Path(folder) / CYCLES_NAME, series)
    return figures


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run_circuit(folder, header, netlist, temp, root=ROOT, minutes=MINUTES, bias_start=None,
                cycles=None):
    """Writes and runs the deck in folder, and returns its figures.

    Raises BenchError, MeasureError or RawFileError where the run or its
    raw file gives no figure.
    """
    folder = Path(folder)
    (folder / RAW_NAME).unlink(missing_ok=True)
    setting = Setting(folder, Path(header), Path(netlist), float(temp))
    started = time.monotonic()
    deck = circuit_deck(header, netlist, root, bias_start, cycles)
    stop = run_stop(deck)
    log = run_deck(setting, DECK_NAME, deck, minutes)
    check_temperatures(DECK_NAME, log, setting.temp)
    figures = circuit_figures(folder, stop)
    figures["run_s"] = time.monotonic() - started
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--minutes", type=float, default=MINUTES)
    parser.add_argument("--bias-start", type=float, default=None,
                        help="BIAS at the start in V (default: the deck's 8.0 V)")
    parser.add_argument("--cycles", type=int, default=None,
                        help="cycles after EN rises (default: the deck's stop time)")
    args = parser.parse_args(argv)
    try:
        setting = setting_from_environment()
        figures = run_circuit(setting.folder, setting.header, setting.netlist, setting.temp,
                              minutes=args.minutes, bias_start=args.bias_start,
                              cycles=args.cycles)
    except (OSError, BenchError, MeasureError, RawFileError) as error:
        sys.exit(f"model_circuit: {error}")

    for name in ("gain_err_pct", "ripple_mv", "bias_mean_v", "startup_us"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"# gain {figures['gain']:.5g} over the last {MEAN_CYCLES} cycles, "
          f"{figures['cycles']} cycles in {CYCLES_NAME}, ngspice {figures['run_s']:.0f} s")


if __name__ == "__main__":
    main()

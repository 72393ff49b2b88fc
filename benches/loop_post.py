#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_post.py    figures of a whole-circuit regulation run
# ----------------------------------------------------------------------------
"""Reads loop.raw from the run folder and prints the loop figures.

Means are time-weighted over the last cycles of the run. Stress figures
cover the whole transient and every g5v0d10v5 device and MIM capacitor
that scripts/hv_probes.py found in the netlist. With --open the run is
loop_open, and the overvoltage figures replace the regulation figures.
"""

import argparse
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawFileError, read_raw  # noqa: E402

RL1_UNITS = 120


class MeasureError(ValueError):
    pass


def vector(vectors, name):
    """A voltage by node name or a current by source name."""
    name = name.lower()
    for key in (name, f"v({name})", f"i({name})", f"{name}#branch"):
        if key in vectors:
            values = vectors[key]
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"{name} holds a value that is not finite")
            return values
    if name == "0":
        return np.zeros_like(vectors["time"])
    raise MeasureError(f"no vector {name} in the raw file")


def window(time, start, stop):
    """Indices of the samples in [start, stop], which must lie in the run."""
    if stop > time[-1] * (1 + 1e-9) or start < time[0] or start >= stop:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s is outside the run "
                           f"({time[0]:.3e} to {time[-1]:.3e} s)")
    selected = np.nonzero((time >= start) & (time <= stop))[0]
    if len(selected) < 3:
        raise MeasureError("fewer than three samples in the window")
    return selected


def time_mean(time, values, selected):
    t = time[selected]
    v = values[selected]
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def raw_path(given, name, tool):
    """The raw file given on the command line, or name in the run folder."""
    if given is not None:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{tool}: SIGNOFF_DIR is not set and no --raw given")
    return os.path.join(folder, name)


def loop_figures(vectors, ladder_units, period, cycles):
    time = vector(vectors, "time")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    stop = time[-1]
    selected = window(time, stop - cycles * period, stop)

    current_a1 = time_mean(time, vector(vectors, "vma1"), selected)
    current_a2 = time_mean(time, vector(vectors, "vma2"), selected)
    if current_a1 <= 0:
        raise MeasureError("no current from APD1 into A1")
    gain = current_a2 / current_a1
    target = RL1_UNITS / ladder_units

    bias = vector(vectors, "bias")[selected]
    supply = -(time_mean(time, vector(vectors, "vsupply"), selected)
               + time_mean(time, vector(vectors, "vsupply3"), selected))
    return {
        "gain": gain,
        "gain_err_pct": 100.0 * (gain / target - 1.0),
        "ripple_mv": 1e3 * float(bias.max() - bias.min()),
        "bias_mean_v": float(bias.mean()),
        "supply_current_ua": 1e6 * supply,
    }


def open_figures(vectors, period, ovp_node="xdut.ovp"):
    """Peak bias, trip and overshoot of a run in which APD2 opens.

    The trip is BIAS where OVP first rises through half of VDD after a whole
    clock period low, as in ovp_trip. The latch of ovp powers up anywhere, so
    an edge with no low period before it is not a trip. The overshoot is the
    peak after the trip.
    """
    time = vector(vectors, "time")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    bias = vector(vectors, "bias")
    level = vector(vectors, ovp_node) / vector(vectors, "vdd")
    high = level >= 0.5
    last_high = np.maximum.accumulate(np.where(high, time, -np.inf))
    trip_index = None
    for index in np.nonzero(~high[:-1] & high[1:])[0]:
        low_since = last_high[index] if np.isfinite(last_high[index]) else time[0]
        if time[index] - low_since >= period * (1 - 1e-9):
            trip_index = index
            break
    if trip_index is None:
        raise MeasureError("OVP never rises after a clock period low")
    first = trip_index
    share = (0.5 - level[first]) / (level[first + 1] - level[first])
    trip = float(bias[first] + share * (bias[first + 1] - bias[first]))
    after = float(bias[first + 1:].max())
    return {
        "bias_max_v": float(bias.max()),
        "trip_v": trip,
        "overshoot_mv": 1e3 * max(after - trip, 0.0),
    }


def crossings(time, values, level, rising):
    """Times at which values cross level, linearly interpolated."""
    above = values >= level
    edges = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    share = (level - values[edges]) / (values[edges + 1] - values[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def ctrl_cycle_model(sequence):
    """loop_ctrl a cycle at a time: (PUMP_EN, BLEED_EN) for each (DEC, OVP, TEST).

    Each output is the one set at the falling edge that registers that
    cycle's inputs.
    """
    strength, below_run, above_run = 7, 0, 0
    outputs = []
    for dec, ovp, test in sequence:
        below = dec and not ovp and not test
        outputs.append((strength if below else 0,
                        int(not test and (ovp or (not below and strength == 1)))))
        if ovp and not test:
            strength, below_run, above_run = 1, 0, 0
        elif below:
            above_run, below_run = 0, below_run + 1
            if below_run == 6:
                below_run, strength = 0, min(strength + 1, 7)
        else:
            below_run, above_run = 0, above_run + 1
            if above_run == 4:
                above_run, strength = 0, max(strength - 1, 1)
    return outputs


def ctrl_figures(vectors, period, stop=None):
    """Cycles in which loop_ctrl's outputs leave its cycle model.

    DEC, OVP and TEST are read just before each falling clock edge after EN
    rises (or from the start, where EN is high from the first point), and
    PUMP_EN and BLEED_EN just before the next rising edge. Edges after stop
    are left out. A DEC between a tenth and nine tenths of VDD at its
    sampling point is counted as undecided, and the model takes it as the
    level the register saw.
    """
    time = vector(vectors, "time")
    supply = vector(vectors, "vdd")
    scaled = {}

    def level(name, at):
        if name not in scaled:
            scaled[name] = vector(vectors, name) / supply
        return np.interp(at, time, scaled[name])

    enable_level = vector(vectors, "en") / supply
    if enable_level[0] >= 0.5:
        enable = time[0]
    else:
        rises = crossings(time, enable_level, 0.5, rising=True)
        if len(rises) == 0:
            raise MeasureError("EN never rises")
        enable = rises[0]
    last = time[-1] - period / 2 if stop is None else min(stop, time[-1] - period / 2)
    edges = crossings(time, vector(vectors, "clk") / supply, 0.5, rising=False)
    edges = edges[(edges > enable) & (edges < last)]
    if len(edges) < 10:
        raise MeasureError("too few clock edges after EN")

    inputs_at = edges - 0.2e-9
    decision = level("xdut.dec", inputs_at)
    overvoltage = level("xdut.ovp", inputs_at) >= 0.5
    test = level("test", inputs_at) >= 0.5
    sequence = zip(decision >= 0.5, overvoltage, test)
    expected = ctrl_cycle_model([tuple(bool(value) for value in cycle) for cycle in sequence])

    outputs_at = edges + period / 2 - 0.3e-9
    pump = sum((level(f"xdut.pump_en{bit}", outputs_at) >= 0.5).astype(int) << bit
               for bit in range(3))
    bleed = (level("xdut.bleed_en", outputs_at) >= 0.5).astype(int)
    mismatches = sum(1 for index, outputs in enumerate(expected)
                     if (int(pump[index]), int(bleed[index])) != outputs)
    undecided = int(np.count_nonzero((decision > 0.1) & (decision < 0.9)))
    return {"ctrl_mismatch_cycles": mismatches, "ctrl_undecided_cycles": undecided}


def gate_stress(model, drain, gate, source):
    """Gate-source and gate-drain stress at each time point.

    Drain and source swap in the pump every half-cycle, so the physical
    source is taken anew at each point: the lower diffusion of an NMOS,
    the higher of a PMOS.
    """
    if model.startswith("nfet"):
        physical_source, physical_drain = np.minimum(drain, source), np.maximum(drain, source)
    elif model.startswith("pfet"):
        physical_source, physical_drain = np.maximum(drain, source), np.minimum(drain, source)
    else:
        raise MeasureError(f"no polarity for model {model}")
    return (float(np.max(np.abs(gate - physical_source))),
            float(np.max(np.abs(gate - physical_drain))))


def stress_figures(vectors, probes):
    """Worst stress over the whole run, with the device that set it."""
    worst = {"hv_vds_max_v": 0.0, "hv_vdb_max_v": 0.0, "hv_vgs_max_v": 0.0,
             "hv_vgd_max_v": 0.0, "mim_v_max_v": 0.0}
    where = {}
    if not probes.get("mosfets") or not probes.get("capacitors"):
        raise MeasureError("the probe list names no device")

    def take(figure, value, name):
        if value > worst[figure]:
            worst[figure] = value
            where[figure] = name

    for device in probes["mosfets"]:
        d, g, s, b = (vector(vectors, device[t]) for t in "dgsb")
        gate_source, gate_drain = gate_stress(device["model"], d, g, s)
        take("hv_vds_max_v", float(np.max(np.abs(d - s))), device["name"])
        take("hv_vdb_max_v", float(max(np.max(np.abs(d - b)), np.max(np.abs(s - b)))),
             device["name"])
        take("hv_vgs_max_v", gate_source, device["name"])
        take("hv_vgd_max_v", gate_drain, device["name"])
    for capacitor in probes["capacitors"]:
        across = vector(vectors, capacitor["top"]) - vector(vectors, capacitor["bottom"])
        take("mim_v_max_v", float(np.max(np.abs(across))), capacitor["name"])
    return worst, where


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ladder-units", type=int)
    parser.add_argument("--open", action="store_true",
                        help="loop_open run: overvoltage figures in place of regulation")
    parser.add_argument("--period-ns", type=float, default=20.0)
    parser.add_argument("--cycles", type=int, default=100)
    parser.add_argument("--raw", default=None)
    parser.add_argument("--probes", default="build/hv/davgate_probes.json")
    args = parser.parse_args(argv)
    if args.open == (args.ladder_units is not None):
        parser.error("give either --ladder-units or --open")
    if not args.open and args.ladder_units not in (2, 3, 4, 5, 6, 8, 10, 12):
        parser.error("the ladder has no tap at that count")

    raw = raw_path(args.raw, "loop.raw", "loop_post")
    try:
        vectors = read_raw(raw)
        with open(args.probes) as handle:
            probes = json.load(handle)
        if args.open:
            figures = open_figures(vectors, args.period_ns * 1e-9)
            names = ("bias_max_v", "trip_v", "overshoot_mv")
        else:
            figures = loop_figures(vectors, args.ladder_units, args.period_ns * 1e-9,
                                   args.cycles)
            names = ("gain_err_pct", "ripple_mv", "supply_current_ua")
        stress, where = stress_figures(vectors, probes)
        figures.update(ctrl_figures(vectors, args.period_ns * 1e-9))
    except (OSError, RawFileError, MeasureError, json.JSONDecodeError, KeyError) as error:
        sys.exit(f"loop_post: {error}")

    figures.update(stress)
    for name in names + ("hv_vds_max_v", "hv_vdb_max_v", "hv_vgs_max_v", "hv_vgd_max_v",
                         "mim_v_max_v", "ctrl_mismatch_cycles", "ctrl_undecided_cycles"):
        print(f"{name} = {figures[name]:.6g}")
    for figure, name in sorted(where.items()):
        print(f"# {figure} at {name}")
    if not args.open:
        print(f"# gain {figures['gain']:.5g}, mean BIAS {figures['bias_mean_v']:.4f} V")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power_down_post.py    device stress of a power-down run
# ----------------------------------------------------------------------------
"""Reads power_down.raw from the run folder and prints the stress figures.

thin_v_max_v is the largest voltage between any two terminals of a
thin-oxide device, or any two pins of a standard cell, from the start of the
supply ramp to the end of the run. thin_v_max_run_v is the same over the
whole run, regulation included. The hv figures cover the whole run, and
the loop_ctrl check covers the clock edges before the ramp.
"""

import argparse
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loop_post import MeasureError, ctrl_figures, raw_path, stress_figures, vector  # noqa: E402
from rawfile import RawFileError, read_raw  # noqa: E402


def thin_stress(vectors, probes, start):
    """Largest terminal-to-terminal voltage of any device or cell after start."""
    groups = [(device["name"], [device[t] for t in "dgsb"])
              for device in probes["thin_mosfets"]]
    groups += [(cell["name"], cell["pins"]) for cell in probes["thin_cells"]]
    if not groups:
        raise MeasureError("the probe list names no thin-oxide device")
    time = vector(vectors, "time")
    if start < time[0] or start >= time[-1]:
        raise MeasureError(f"start {start:.3e} s lies outside the run")
    selected = time >= start
    worst, where = 0.0, None
    for name, nets in groups:
        terminals = np.vstack([vector(vectors, net)[selected] for net in nets])
        across = float(np.max(terminals.max(axis=0) - terminals.min(axis=0)))
        if across > worst:
            worst, where = across, name
    return worst, where


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--start-ns", type=float, default=500.0)
    parser.add_argument("--period-ns", type=float, default=20.0)
    parser.add_argument("--raw", default=None)
    parser.add_argument("--probes", default="build/hv/davgate_probes.json")
    args = parser.parse_args(argv)

    raw = raw_path(args.raw, "power_down.raw", "power_down_post")
    try:
        vectors = read_raw(raw)
        with open(args.probes) as handle:
            probes = json.load(handle)
        thin, thin_where = thin_stress(vectors, probes, args.start_ns * 1e-9)
        thin_run, thin_run_where = thin_stress(vectors, probes, 0.0)
        stress, where = stress_figures(vectors, probes)
        a2_max = float(np.max(vector(vectors, "a2")))
        ctrl = ctrl_figures(vectors, args.period_ns * 1e-9, stop=args.start_ns * 1e-9)
    except (OSError, RawFileError, MeasureError, json.JSONDecodeError, KeyError) as error:
        sys.exit(f"power_down_post: {error}")

    print(f"thin_v_max_v = {thin:.6g}")
    print(f"thin_v_max_run_v = {thin_run:.6g}")
    for name in ("hv_vds_max_v", "hv_vdb_max_v", "hv_vgs_max_v", "mim_v_max_v"):
        print(f"{name} = {stress[name]:.6g}")
    print(f"a2_max_v = {a2_max:.6g}")
    for name in ("ctrl_mismatch_cycles", "ctrl_undecided_cycles"):
        print(f"{name} = {ctrl[name]}")
    print(f"# thin_v_max_v at {thin_where}")
    print(f"# thin_v_max_run_v at {thin_run_where}")
    for figure, name in sorted(where.items()):
        print(f"# {figure} at {name}")


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# test_power_down_post.py    thin-oxide stress on known waveforms
# ----------------------------------------------------------------------------

import json
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import power_down_post  # noqa: E402
from loop_post import MeasureError  # noqa: E402
from rawwriter import write_raw  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "power_down_post.py")
TIME = np.linspace(0, 10e-6, 1001)


def ramp(peak, at):
    """Zero, a triangle to peak at time at, and zero again."""
    return np.interp(TIME, [0, at - 0.5e-6, at, at + 0.5e-6, 10e-6], [0, 0, peak, 0, 0])


def probes(first="xdut.a", second="xdut.b"):
    return {
        "mosfets": [{"name": "xdut.xhv", "model": "nfet_g5v0d10v5",
                     "d": "bias", "g": "0", "s": "0", "b": "0"}],
        "capacitors": [{"name": "xdut.xc", "top": "bias", "bottom": "0"}],
        "thin_mosfets": [{"name": "xdut.xthin", "model": "nfet_01v8",
                          "d": first, "g": "0", "s": second, "b": "0"}],
        "thin_cells": [{"name": "xdut.xcell", "cell": "sky130_fd_sc_hd__inv_1",
                        "pins": ["xdut.c", "0", "xdut.d"]}],
    }


def vectors(a, b, c, d):
    return {"time": TIME, "v(bias)": np.full_like(TIME, 9.0), "v(a2)": np.zeros_like(TIME),
            "v(xdut.a)": a, "v(xdut.b)": b, "v(xdut.c)": c, "v(xdut.d)": d}


def test_device_between_terminals_of_opposite_sign():
    # 1.2 V on the drain and -0.9 V on the source at the same instant: 2.1 V
    run = vectors(ramp(1.2, 3e-6), ramp(-0.9, 3e-6), ramp(0.5, 4e-6), ramp(0.4, 4e-6))
    worst, where = power_down_post.thin_stress(run, probes(), 1e-6)
    assert worst == pytest.approx(2.1, abs=1e-3)
    assert where == "xdut.xthin"


def test_cell_pins_count_and_both_orders():
    run = vectors(ramp(1.0, 3e-6), np.zeros_like(TIME), ramp(2.5, 4e-6), ramp(-0.2, 4e-6))
    worst, where = power_down_post.thin_stress(run, probes(), 1e-6)
    assert worst == pytest.approx(2.7, abs=1e-3)
    assert where == "xdut.xcell"
    swapped = vectors(ramp(2.5, 3e-6), np.zeros_like(TIME), ramp(1.0, 4e-6), ramp(-0.2, 4e-6))
    worst, where = power_down_post.thin_stress(swapped, probes(), 1e-6)
    assert worst == pytest.approx(2.5, abs=1e-3)
    assert where == "xdut.xthin"


def test_window_leaves_out_earlier_peaks():
    run = vectors(ramp(3.0, 1e-6), np.zeros_like(TIME), ramp(0.3, 6e-6), np.zeros_like(TIME))
    early, _ = power_down_post.thin_stress(run, probes(), 0.0)
    late, where = power_down_post.thin_stress(run, probes(), 2e-6)
    assert early == pytest.approx(3.0, abs=1e-3)
    assert late == pytest.approx(0.3, abs=1e-3)
    assert where == "xdut.xcell"


def test_missing_node_fails():
    run = vectors(ramp(1.0, 3e-6), np.zeros_like(TIME), np.zeros_like(TIME), np.zeros_like(TIME))
    del run["v(xdut.d)"]
    with pytest.raises(MeasureError):
        power_down_post.thin_stress(run, probes(), 1e-6)


def test_empty_probe_list_fails():
    empty = dict(probes(), thin_mosfets=[], thin_cells=[])
    run = vectors(*(np.zeros_like(TIME),) * 4)
    with pytest.raises(MeasureError):
        power_down_post.thin_stress(run, empty, 1e-6)


def test_script_prints_figures_and_fails_on_garbled_raw(tmp_path):
    raw = tmp_path / "power_down.raw"
    write_raw(raw, vectors(ramp(1.5, 3e-6), np.zeros_like(TIME), ramp(0.2, 4e-6),
                           np.zeros_like(TIME)))
    listing = tmp_path / "probes.json"
    listing.write_text(json.dumps(probes()))
    result = subprocess.run([sys.executable, SCRIPT, "--raw", str(raw), "--probes",
                             str(listing)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "thin_v_max_v = 1.5" in result.stdout
    assert "hv_vds_max_v = 9" in result.stdout

    raw.write_bytes(raw.read_bytes()[:200])
    result = subprocess.run([sys.executable, SCRIPT, "--raw", str(raw), "--probes",
                             str(listing)], capture_output=True, text=True)
    assert result.returncode != 0

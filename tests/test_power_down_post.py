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


def regulation_run(upset_at=None):
    """Twenty clock cycles with DEC high, then the clock stops low.

    EN is high from the first point, so the pump enables of loop_ctrl are 7
    from the first falling edge on. upset_at clears bit 0 from that time.
    """
    time = np.linspace(0, 1e-6, 10001)
    vdd = 1.8
    phase = np.mod(time - 5e-9, 20e-9)
    clock = np.where((phase < 10e-9) & (time < 405e-9), vdd, 0.0)
    enabled = np.where(time > 15.2e-9, vdd, 0.0)
    run = {"time": time, "v(vdd)": np.full_like(time, vdd), "v(en)": np.full_like(time, vdd),
           "v(clk)": clock, "v(test)": np.zeros_like(time), "v(xdut.dec)": np.full_like(time, vdd),
           "v(xdut.ovp)": np.zeros_like(time), "v(xdut.bleed_en)": np.zeros_like(time),
           "v(bias)": np.full_like(time, 9.0), "v(a2)": np.zeros_like(time),
           "v(xdut.a)": np.interp(time, [0, 0.6e-6, 1e-6], [0, 1.5, 0]),
           "v(xdut.b)": np.zeros_like(time), "v(xdut.c)": np.zeros_like(time),
           "v(xdut.d)": np.zeros_like(time)}
    for bit in range(3):
        run[f"v(xdut.pump_en{bit})"] = enabled.copy()
    if upset_at is not None:
        run["v(xdut.pump_en0)"][time > upset_at] = 0.0
    return run


def run_script(tmp_path, run):
    raw = tmp_path / "power_down.raw"
    write_raw(raw, run)
    listing = tmp_path / "probes.json"
    listing.write_text(json.dumps(probes()))
    return raw, subprocess.run([sys.executable, SCRIPT, "--raw", str(raw), "--probes",
                                str(listing)], capture_output=True, text=True)


def test_script_prints_figures_and_fails_on_garbled_raw(tmp_path):
    raw, result = run_script(tmp_path, regulation_run())
    assert result.returncode == 0, result.stderr
    assert "thin_v_max_v = 1.5" in result.stdout
    assert "hv_vds_max_v = 9" in result.stdout
    assert "ctrl_mismatch_cycles = 0" in result.stdout

    raw.write_bytes(raw.read_bytes()[:200])
    result = subprocess.run([sys.executable, SCRIPT, "--raw", str(raw), "--probes",
                             str(tmp_path / "probes.json")], capture_output=True, text=True)
    assert result.returncode != 0


def test_script_counts_an_upset_before_the_ramp(tmp_path):
    # Falling edges at 15 ns + 20 ns k; outputs of the edges 195 to 395 ns are read after the upset
    _, result = run_script(tmp_path, regulation_run(upset_at=200e-9))
    assert result.returncode == 0, result.stderr
    assert "ctrl_mismatch_cycles = 11" in result.stdout

# ----------------------------------------------------------------------------
# test_loop_post.py    loop figures on waveforms with known answers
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

import loop_post  # noqa: E402
from rawfile import RawFileError, read_raw  # noqa: E402
from rawwriter import write_raw  # noqa: E402

PERIOD = 20e-9
POINTS_PER_CYCLE = 40


def run_vectors(cycles=200, ladder_units=3, gain_ratio=1.0, ripple=0.04,
                supply_ua=(300.0, 150.0)):
    """A run whose A2 current is gain_ratio times M = 120/k times A1's."""
    time = np.linspace(0, cycles * PERIOD, cycles * POINTS_PER_CYCLE + 1)
    phase = 2 * np.pi * time / (3 * PERIOD)
    target = 120 / ladder_units
    return {
        "time": time,
        "v(bias)": 9.2 + 0.5 * ripple * np.sin(phase),
        "i(vsupply)": np.full_like(time, -supply_ua[0] * 1e-6),
        "i(vsupply3)": np.full_like(time, -supply_ua[1] * 1e-6),
        "i(vma1)": np.full_like(time, 1e-6),
        "i(vma2)": gain_ratio * target * 1e-6 * (1 + 0.1 * np.sin(phase)),
    }


def test_gain_error_sign_and_size():
    high = loop_post.loop_figures(run_vectors(gain_ratio=1.02), 3, PERIOD, 100)
    low = loop_post.loop_figures(run_vectors(gain_ratio=0.99), 3, PERIOD, 100)
    assert high["gain_err_pct"] == pytest.approx(2.0, abs=0.05)
    assert low["gain_err_pct"] == pytest.approx(-1.0, abs=0.05)


def test_gain_uses_the_ladder_tap():
    figures = loop_post.loop_figures(run_vectors(ladder_units=12), 12, PERIOD, 100)
    assert figures["gain"] == pytest.approx(10.0, rel=1e-3)
    wrong = loop_post.loop_figures(run_vectors(ladder_units=12), 6, PERIOD, 100)
    assert wrong["gain_err_pct"] == pytest.approx(-50.0, abs=0.1)


def test_ripple_and_supply():
    figures = loop_post.loop_figures(run_vectors(ripple=0.05, supply_ua=(321.0, 100.0)),
                                     3, PERIOD, 100)
    assert figures["ripple_mv"] == pytest.approx(50.0, rel=0.01)
    assert figures["supply_current_ua"] == pytest.approx(421.0, rel=1e-6)


def test_mean_covers_only_the_last_cycles():
    vectors = run_vectors()
    time = vectors["time"]
    # A2 runs at twice the gain in the first half only
    vectors["i(vma2)"] = np.where(time < 100 * PERIOD, 80e-6, 40e-6)
    figures = loop_post.loop_figures(vectors, 3, PERIOD, 100)
    assert figures["gain_err_pct"] == pytest.approx(0.0, abs=0.2)


def test_mean_is_weighted_by_time():
    time = np.concatenate([np.linspace(0, 50e-9, 1001), np.linspace(51e-9, 100e-9, 2)])
    current = np.where(time <= 50e-9, 2e-6, 1e-6)
    vectors = {"time": time, "x": current}
    selected = loop_post.window(time, 0, 100e-9)
    assert loop_post.time_mean(time, vectors["x"], selected) == pytest.approx(1.5e-6, rel=0.02)


def test_window_outside_the_run_fails():
    with pytest.raises(loop_post.MeasureError):
        loop_post.loop_figures(run_vectors(cycles=50), 3, PERIOD, 100)


def probes():
    return {"mosfets": [
        {"name": "xa", "model": "pfet_g5v0d10v5", "d": "n1", "g": "n2", "s": "n3", "b": "n3"},
        {"name": "xb", "model": "nfet_g5v0d10v5", "d": "n4", "g": "n5", "s": "0", "b": "0"}],
        "capacitors": [{"name": "xc", "top": "n1", "bottom": "n5"},
                       {"name": "xd", "top": "n4", "bottom": "0"}]}


def stress_vectors(first, second):
    time = np.linspace(0, 1e-6, 11)
    flat = np.ones_like(time)
    return {"time": time, "v(n1)": first * flat, "v(n2)": 0.0 * flat, "v(n3)": 0.5 * flat,
            "v(n4)": second * flat, "v(n5)": 1.0 * flat}


@pytest.mark.parametrize("first,second", [(9.0, 7.0), (7.0, 9.0)])
def test_stress_picks_the_worst_either_way(first, second):
    worst, where = loop_post.stress_figures(stress_vectors(first, second), probes())
    assert worst["hv_vds_max_v"] == pytest.approx(max(first - 0.5, second))
    assert worst["hv_vdb_max_v"] == pytest.approx(max(first - 0.5, second))
    assert where["hv_vds_max_v"] == ("xa" if first - 0.5 > second else "xb")
    assert worst["mim_v_max_v"] == pytest.approx(max(first - 1.0, second))


def test_gate_stress_counts_either_diffusion():
    vectors = stress_vectors(9.0, 2.0)
    vectors["v(n2)"] = np.full_like(vectors["time"], 4.0)
    worst, where = loop_post.stress_figures(vectors, probes())
    # PMOS xa: source is the higher diffusion (9 V), so 5 V; the 0.5 V side is its drain
    assert worst["hv_vgs_max_v"] == pytest.approx(5.0)
    assert where["hv_vgs_max_v"] == "xa"
    assert worst["hv_vgd_max_v"] == pytest.approx(3.5)


def one_device(model, drain, gate, source):
    time = np.linspace(0, 1e-6, 11)
    flat = np.ones_like(time)
    vectors = {"time": time, "v(d)": drain * flat, "v(g)": gate * flat, "v(s)": source * flat}
    listing = {"mosfets": [{"name": "xm", "model": model, "d": "d", "g": "g", "s": "s", "b": "0"}],
               "capacitors": [{"name": "xc", "top": "d", "bottom": "s"}]}
    return loop_post.stress_figures(vectors, listing)[0]


@pytest.mark.parametrize("drain,source", [(9.0, 0.0), (0.0, 9.0)])
def test_nmos_gate_is_taken_to_the_lower_diffusion(drain, source):
    # the bleed: gate near 1 V, one diffusion at BIAS, the other at ground
    worst = one_device("nfet_g5v0d10v5", drain, 1.0, source)
    assert worst["hv_vgs_max_v"] == pytest.approx(1.0)
    assert worst["hv_vgd_max_v"] == pytest.approx(8.0)


@pytest.mark.parametrize("drain,source", [(9.0, 3.0), (3.0, 9.0)])
def test_pmos_gate_is_taken_to_the_higher_diffusion(drain, source):
    worst = one_device("pfet_g5v0d10v5", drain, 7.0, source)
    assert worst["hv_vgs_max_v"] == pytest.approx(2.0)
    assert worst["hv_vgd_max_v"] == pytest.approx(4.0)


def test_gate_source_moves_with_the_swap():
    # diffusions swap halfway, so the worst gate-source is at the second half
    time = np.linspace(0, 1e-6, 11)
    high = np.where(time < 0.5e-6, 6.0, 2.0)
    low = np.where(time < 0.5e-6, 2.0, 8.0)
    vectors = {"time": time, "v(d)": high, "v(g)": np.full_like(time, 3.0), "v(s)": low}
    listing = {"mosfets": [{"name": "xm", "model": "pfet_g5v0d10v5", "d": "d", "g": "g",
                            "s": "s", "b": "0"}],
               "capacitors": [{"name": "xc", "top": "d", "bottom": "s"}]}
    worst = loop_post.stress_figures(vectors, listing)[0]
    assert worst["hv_vgs_max_v"] == pytest.approx(5.0)
    assert worst["hv_vgd_max_v"] == pytest.approx(1.0)


def test_unknown_model_fails():
    with pytest.raises(loop_post.MeasureError):
        one_device("npn_05v5", 9.0, 1.0, 0.0)


def test_missing_node_fails():
    vectors = stress_vectors(9.0, 2.0)
    del vectors["v(n4)"]
    with pytest.raises(loop_post.MeasureError):
        loop_post.stress_figures(vectors, probes())


def test_raw_file_round_trip(tmp_path):
    path = tmp_path / "loop.raw"
    write_raw(path, run_vectors())
    vectors = read_raw(path)
    assert vectors["v(bias)"][0] == pytest.approx(9.2)


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "loop.raw"
    write_raw(path, run_vectors())
    data = path.read_bytes()
    path.write_bytes(data[:-100])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "loop.raw"
    path.write_text("Title: nothing here\n")
    with pytest.raises(RawFileError):
        read_raw(path)


def ctrl_vectors(time, decisions, flip_at=None, undecided_at=None):
    """Clock, EN and loop_ctrl nets for one decision a cycle after EN.

    The clock falls at 15 ns + k periods and EN rises at 82 ns, so the first
    decision is taken at the edge of cycle 4. flip_at swaps bit 1 of the
    pump code from that decision on, as a register upset would.
    """
    vdd = 1.8
    vectors = {"v(vdd)": np.full_like(time, vdd), "v(test)": np.zeros_like(time),
               "v(xdut.ovp)": np.zeros_like(time)}
    phase = np.mod(time - 5e-9, PERIOD)
    vectors["v(clk)"] = np.where(phase < PERIOD / 2, vdd, 0.0)
    vectors["v(en)"] = np.where(time > 82e-9, vdd, 0.0)
    outputs = loop_post.ctrl_cycle_model([(dec, 0, 0) for dec in decisions])
    dec = np.zeros_like(time)
    pump = [np.zeros_like(time) for _ in range(3)]
    bleed = np.zeros_like(time)
    for index, (decision, (code, bleeding)) in enumerate(zip(decisions, outputs)):
        edge = 15e-9 + (index + 4) * PERIOD
        held = (time >= edge - 5e-9) & (time < edge + 5e-9)
        level = 0.5 if index == undecided_at else decision
        dec[held] = level * vdd
        if flip_at is not None and index >= flip_at:
            code ^= 2
        after = (time >= edge + 0.2e-9) & (time < edge + PERIOD + 0.2e-9)
        for bit in range(3):
            pump[bit][after] = vdd * ((code >> bit) & 1)
        bleed[after] = vdd * bleeding
    vectors["v(xdut.dec)"] = dec
    vectors["v(xdut.bleed_en)"] = bleed
    for bit in range(3):
        vectors[f"v(xdut.pump_en{bit})"] = pump[bit]
    return vectors


DECISIONS = [1] * 40 + ([0] * 2 + [1] * 3) * 30


def dense_time(cycles=200):
    return np.linspace(0, cycles * PERIOD, cycles * 200 + 1)


def test_ctrl_follows_its_model():
    time = dense_time()
    vectors = {"time": time, **ctrl_vectors(time, DECISIONS[:190])}
    figures = loop_post.ctrl_figures(vectors, PERIOD)
    assert figures == {"ctrl_mismatch_cycles": 0, "ctrl_undecided_cycles": 0}


def test_ctrl_upset_is_counted():
    time = dense_time()
    vectors = {"time": time, **ctrl_vectors(time, DECISIONS[:190], flip_at=100)}
    assert loop_post.ctrl_figures(vectors, PERIOD)["ctrl_mismatch_cycles"] == 90


def test_ctrl_undecided_decision_is_counted():
    time = dense_time()
    vectors = {"time": time, **ctrl_vectors(time, DECISIONS[:190], undecided_at=50)}
    assert loop_post.ctrl_figures(vectors, PERIOD)["ctrl_undecided_cycles"] == 1


def test_ctrl_without_enable_fails():
    time = dense_time()
    vectors = {"time": time, **ctrl_vectors(time, DECISIONS[:190])}
    vectors["v(en)"] = np.zeros_like(time)
    with pytest.raises(loop_post.MeasureError):
        loop_post.ctrl_figures(vectors, PERIOD)


def test_script_fails_without_its_raw_file(tmp_path):
    probe_file = tmp_path / "probes.json"
    probe_file.write_text(json.dumps(probes()))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "loop_post.py"),
                             "--ladder-units", "3", "--raw", str(tmp_path / "none.raw"),
                             "--probes", str(probe_file)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "gain_err_pct" not in result.stdout


def test_script_prints_figures(tmp_path):
    vectors = run_vectors(gain_ratio=1.01)
    time = vectors["time"]
    vectors.update(ctrl_vectors(time, DECISIONS[:190]))
    for node, level in (("n1", 9.0), ("n2", 0.0), ("n3", 0.5), ("n4", 2.0), ("n5", 1.0)):
        vectors[f"v({node})"] = np.full_like(time, level)
    raw = tmp_path / "loop.raw"
    write_raw(raw, vectors)
    probe_file = tmp_path / "probes.json"
    probe_file.write_text(json.dumps(probes()))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "loop_post.py"),
                             "--ladder-units", "3", "--raw", str(raw), "--probes", str(probe_file)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(lines["gain_err_pct"]) == pytest.approx(1.0, abs=0.05)
    assert float(lines["hv_vds_max_v"]) == pytest.approx(8.5)
    assert lines["ctrl_mismatch_cycles"] == "0"


def open_vectors(trip_time, peak_time, start_high=False):
    """BIAS ramps from 9.9 V, peaks at 10.3 V at peak_time and falls back.

    OVP rises at trip_time, so the trip is BIAS at that instant.
    """
    time = np.linspace(0, 2e-6, 2001)
    bias = np.interp(time, [0, peak_time, 2e-6], [9.9, 10.3, 10.1])
    ovp = np.where(time >= trip_time, 1.8, 0.0)
    if start_high:
        ovp[time < 20e-9] = 1.8
    return {"time": time, "v(bias)": bias, "v(vdd)": np.full_like(time, 1.8),
            "v(xdut.ovp)": ovp}


@pytest.mark.parametrize("start_high", [False, True])
def test_open_trip_and_overshoot(start_high):
    # 0.4 V over 1.5 us puts the trip at 1.0 us on 10.167 V, below the 10.3 V peak
    figures = loop_post.open_figures(open_vectors(1.0e-6, 1.5e-6, start_high), PERIOD)
    assert figures["trip_v"] == pytest.approx(9.9 + 0.4 / 1.5, abs=1e-3)
    assert figures["bias_max_v"] == pytest.approx(10.3, abs=1e-6)
    assert figures["overshoot_mv"] == pytest.approx(133.3, abs=1.0)


def test_open_overshoot_counts_only_after_the_trip():
    # the peak comes before the trip, so nothing overshoots the trip
    figures = loop_post.open_figures(open_vectors(1.6e-6, 1.0e-6), PERIOD)
    assert figures["bias_max_v"] == pytest.approx(10.3, abs=1e-6)
    assert figures["trip_v"] == pytest.approx(10.3 - 0.2 * 0.6 / 1.0, abs=2e-3)
    assert figures["overshoot_mv"] == pytest.approx(0.0, abs=1e-9)


def test_open_ignores_the_latch_power_up():
    # OVP starts near half and flips high for 10 ns before the first clock
    vectors = open_vectors(1.0e-6, 1.5e-6)
    time = vectors["time"]
    vectors["v(xdut.ovp)"] = np.where(time < 2e-9, 0.8,
                                      np.where(time < 12e-9, 1.8, vectors["v(xdut.ovp)"]))
    figures = loop_post.open_figures(vectors, PERIOD)
    assert figures["trip_v"] == pytest.approx(9.9 + 0.4 / 1.5, abs=1e-3)


def test_open_without_a_trip_fails():
    vectors = open_vectors(3e-6, 1.5e-6)
    with pytest.raises(loop_post.MeasureError):
        loop_post.open_figures(vectors, PERIOD)


def test_open_without_ovp_fails():
    vectors = open_vectors(1.0e-6, 1.5e-6)
    del vectors["v(xdut.ovp)"]
    with pytest.raises(loop_post.MeasureError):
        loop_post.open_figures(vectors, PERIOD)


def test_open_script_prints_figures_and_fails_on_garbage(tmp_path):
    vectors = open_vectors(1.0e-6, 1.5e-6)
    ovp = vectors["v(xdut.ovp)"]
    vectors.update(ctrl_vectors(vectors["time"], DECISIONS[:90]))
    vectors["v(xdut.ovp)"] = ovp
    flat = np.ones_like(vectors["time"])
    for node, level in (("n1", 9.0), ("n2", 0.0), ("n3", 0.5), ("n4", 2.0), ("n5", 1.0)):
        vectors[f"v({node})"] = level * flat
    raw = tmp_path / "loop.raw"
    write_raw(raw, vectors)
    probe_file = tmp_path / "probes.json"
    probe_file.write_text(json.dumps(probes()))
    script = os.path.join(ROOT, "benches", "loop_post.py")
    result = subprocess.run([sys.executable, script, "--open", "--raw", str(raw),
                             "--probes", str(probe_file)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(lines["overshoot_mv"]) == pytest.approx(133.3, abs=1.0)
    assert float(lines["hv_vds_max_v"]) == pytest.approx(8.5)
    assert "gain_err_pct" not in lines

    raw.write_text("Title: nothing here\n")
    result = subprocess.run([sys.executable, script, "--open", "--raw", str(raw),
                             "--probes", str(probe_file)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "overshoot_mv" not in result.stdout


def test_script_needs_exactly_one_mode(tmp_path):
    script = os.path.join(ROOT, "benches", "loop_post.py")
    for extra in ([], ["--open", "--ladder-units", "3"]):
        result = subprocess.run([sys.executable, script, "--raw", str(tmp_path / "none.raw")]
                                + extra, capture_output=True, text=True)
        assert result.returncode != 0

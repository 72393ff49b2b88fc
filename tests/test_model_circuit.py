# ----------------------------------------------------------------------------
# test_model_circuit.py    deck and figures of the model_m40 circuit run
# ----------------------------------------------------------------------------

import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_circuit  # noqa: E402
from loop_post import MeasureError  # noqa: E402
from rawfile import RawFileError  # noqa: E402
from rawwriter import write_raw  # noqa: E402
from trim_common import BenchError  # noqa: E402

CORE = ROOT / "tests" / "cases" / "model_circuit_core.spice"
HEADER = "/run/header.spice"
PERIOD = 20e-9


def cards(deck, pattern):
    return re.findall(pattern, deck, re.I | re.M)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_has_the_netlist_as_its_one_core():
    deck = model_circuit.circuit_deck(HEADER, CORE)
    assert len(cards(deck, r"^\.subckt\s+cmp_core\s")) == 1
    assert "rstandin_core" in deck
    assert not cards(deck, r"^\.subckt\s+cmp_core_")
    assert len(cards(deck, rf'^\.include\s+"{HEADER}"\s*$')) == 1


def test_deck_runs_m40_on_the_gate_view():
    deck = model_circuit.circuit_deck(HEADER, CORE)
    assert cards(deck, r"^\.param\s+gain0.*$") == [".param gain0=0 gain1=1 gain2=1"]
    assert len(cards(deck, r"^\.subckt\s+davgate_ctrl_gates\s")) == 1
    assert len(cards(deck, r"^\.subckt\s+davgate_ctrl\s")) == 1
    assert "sky130_fd_sc_hd__" not in deck
    assert cards(deck, r"^\.option\s+(method\S*|klu)\s*$") == ["klu"]
    assert cards(deck, r"^\.tran\s.*$") == [".tran 0.5n 4.08u"]
    assert model_circuit.run_stop(deck) == pytest.approx(4.08e-6)
    assert "set num_threads=1" in deck
    assert not cards(deck, r"^\.include")[1:]
    assert "xdut.xcmp.cas" not in deck


def test_deck_takes_every_block_from_the_root(tmp_path):
    for folder in ("benches", "spice"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    for file in ("build/hv/davgate_probes.spice", "build/spice/davgate_ctrl_gates.spice"):
        (tmp_path / file).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / file, tmp_path / file)
    ovp = tmp_path / "spice" / "ovp.spice"
    ovp.write_text(ovp.read_text().replace(".ends ovp\n", "rplanted BIAS VSS 1meg\n.ends ovp\n"))
    deck = model_circuit.circuit_deck(HEADER, CORE, root=tmp_path)
    assert "rplanted BIAS VSS 1meg" in deck
    for block in ("davgate", "bias_gen", "gain_ladder", "pump_drv", "pump", "bleed", "ovp", "apd_pair"):
        assert len(cards(deck, rf"^\.subckt\s+{block}\s")) == 1


def test_deck_refuses_a_netlist_without_the_core(tmp_path):
    garbled = tmp_path / "cells.spice"
    garbled.write_text(CORE.read_text().replace("cmp_core", "cmp_kore"))
    with pytest.raises(BenchError):
        model_circuit.circuit_deck(HEADER, garbled)
    with pytest.raises(OSError):
        model_circuit.circuit_deck(HEADER, tmp_path / "absent.spice")


def test_deck_refuses_probes_that_do_more_than_save(tmp_path):
    probes = tmp_path / "probes.spice"
    probes.write_text(".save v(bias)\nrload bias 0 1meg\n")
    with pytest.raises(BenchError):
        model_circuit.probe_file_saves_only(probes)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def test_startup_of_a_known_series():
    # cycles 0 to 2 far low, then a limit cycle of +-2.4 % about +0.5 %
    errors = [-60.0, -40.0, -20.0] + [2.9, -1.9] * 10
    series = {"start_us": 0.02 * np.arange(len(errors)), "gain_err_pct": errors}

    # the window from cycle 2 holds one low cycle (-1.6 % in all), the one
    # from cycle 1 two (-5.6 %), and single cycles leave the band to the end
    assert model_circuit.startup_us(series) == pytest.approx(0.04)
    assert model_circuit.startup_us(series, band_pct=6.0) == pytest.approx(0.02)
    assert model_circuit.startup_us(series, window_cycles=1) == pytest.approx(0.44)
    flat = {"start_us": 0.02 * np.arange(10), "gain_err_pct": [0.5] * 10}
    assert model_circuit.startup_us(flat) == 0.0


def test_startup_fails_outside_the_band_at_the_end():
    with pytest.raises(MeasureError):
        model_circuit.startup_us({"start_us": 0.02 * np.arange(12), "gain_err_pct": [1.0] * 9 + [-30.0] * 3})
    with pytest.raises(MeasureError):
        model_circuit.startup_us({"start_us": [], "gain_err_pct": []})
    with pytest.raises(MeasureError):
        model_circuit.startup_us({"start_us": 0.02 * np.arange(10), "gain_err_pct": [1.0] * 9 + [float("nan")]})
    with pytest.raises(MeasureError):
        model_circuit.startup_us({"start_us": [0.0, 0.02], "gain_err_pct": [0.5, -0.5]})


# ----------------------------------------------------------------------------
# Figures of a written run
# ----------------------------------------------------------------------------

def pulse(time, delay, edge, high, period, level):
    phase = np.where(time < delay, -1.0, (time - delay) % period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - edge - high) / edge, 0, 1)
    return level * np.where(phase < 0, 0.0, rising - falling)


def run_vectors(stop=4.08e-6, settle=1.5e-6):
    """The loop's pins with A2 at 80 % of M = 40 before settle and 101 % after."""
    time = np.linspace(0, stop, int(round(stop / 0.25e-9)) + 1)
    gain = np.where(time < settle, 0.8, 1.01) * 40
    return {
        "time": time,
        "v(vdd)": np.full_like(time, 1.8),
        "v(clk)": pulse(time, 5e-9, 0.15e-9, 9.85e-9, PERIOD, 1.8),
        "v(en)": 1.8 * np.clip((time - 82e-9) / 0.15e-9, 0, 1),
        "v(bias)": np.where(time < settle, 8.0 + time / settle, 9.3) + 0.02 * np.sin(2 * np.pi * time / (3 * PERIOD)),
        "i(vsupply)": np.full_like(time, -400e-6),
        "i(vsupply3)": np.full_like(time, -150e-6),
        "i(vma1)": np.full_like(time, 1e-6),
        "i(vma2)": gain * 1e-6,
    }


def test_figures_of_a_written_run(tmp_path):
    write_raw(tmp_path / "loop.raw", run_vectors())
    figures = model_circuit.circuit_figures(tmp_path, 4.08e-6)
    assert figures["gain_err_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["bias_mean_v"] == pytest.approx(9.3, abs=0.002)
    assert figures["ripple_mv"] == pytest.approx(40.0, rel=0.01)

    # EN rises at 82.075 ns and CLK at 5.075 ns + k 20 ns, so the first cycle
    # wholly after 1.5 us starts at 1505.075 ns. The ten-cycle window one
    # cycle before it holds a single low cycle, -1.1 % in all.
    assert figures["startup_us"] == pytest.approx(1.403, abs=1e-4)
    lines = (tmp_path / model_circuit.CYCLES_NAME).read_text().splitlines()
    assert lines[0] == "cycle,start_us,bias_v,gain,gain_err_pct"
    assert len(lines) == 1 + 199 == 1 + figures["cycles"]
    first = lines[1].split(",")
    assert float(first[1]) == pytest.approx(0.003, abs=1e-5)
    assert float(first[4]) == pytest.approx(-20.0, abs=0.01)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        model_circuit.circuit_figures(tmp_path, 4.08e-6)


def test_garbled_or_short_raw_file_fails(tmp_path):
    (tmp_path / "loop.raw").write_bytes(b"Title: test\nNo. Variables: 2\n")
    with pytest.raises(RawFileError):
        model_circuit.circuit_figures(tmp_path, 4.08e-6)
    write_raw(tmp_path / "loop.raw", run_vectors(stop=3.0e-6))
    with pytest.raises(MeasureError):
        model_circuit.circuit_figures(tmp_path, 4.08e-6)


def test_run_without_signoff_settings_exits_non_zero(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stopped:
        model_circuit.main([])
    assert stopped.value.code not in (0, None)

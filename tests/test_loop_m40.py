# ----------------------------------------------------------------------------
# test_loop_m40.py    deck, views and figures of the loop_m40 command
# ----------------------------------------------------------------------------

import json
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loop_m40  # noqa: E402
import loop_post  # noqa: E402
from rawwriter import write_raw  # noqa: E402
from test_model_circuit import run_vectors  # noqa: E402
from trim_common import BenchError  # noqa: E402

CORE = ROOT / "tests" / "cases" / "model_circuit_core.spice"
HEADER = "/run/header.spice"
PROBE_CARDS = ROOT / "build" / "hv" / "davgate_probes.spice"
STOP = 4.08e-6


def cards(deck, pattern):
    return re.findall(pattern, deck, re.I | re.M)


def saved_probes():
    return [line.strip() for line in PROBE_CARDS.read_text().splitlines()
            if line.strip().lower().startswith(".save")]


# ----------------------------------------------------------------------------
# Views and decks
# ----------------------------------------------------------------------------

def test_view_of_each_corner():
    assert loop_m40.corner_view("tt") == "cells"
    assert loop_m40.corner_view("ss_cold") == "gates"
    assert loop_m40.corner_view("ff_hot") == "gates"
    with pytest.raises(BenchError):
        loop_m40.corner_view("ss_hot")


def test_cell_deck_is_loop_m40_with_its_probes():
    deck = loop_m40.loop_deck(HEADER, CORE, "cells")
    assert deck.startswith("loop_m40 whole-circuit regulation at M = 40, davgate_ctrl as cells\n")
    assert cards(deck, r"^\.param\s+gain0.*$") == [".param gain0=0 gain1=1 gain2=1"]
    assert len(cards(deck, r"^\.subckt\s+davgate_ctrl\s")) == 1
    assert len(cards(deck, r"^\.subckt\s+sky130_fd_sc_hd__dfrtn_1\s")) == 1
    assert not cards(deck, r"^\.subckt\s+davgate_ctrl_gates\s")
    assert cards(deck, r"^\.option\s+(method=gear|klu)\s*$") == ["method=gear", "klu"]
    assert len(cards(deck, r"^\.subckt\s+cmp_core\s")) == 1
    assert cards(deck, r"^\.tran\s.*$") == [".tran 0.5n 4.08u"]
    assert cards(deck, rf'^\.include\s+"{HEADER}"\s*$') == [f'.include "{HEADER}"']
    assert not cards(deck, r"^\.include")[1:]
    assert all(card in deck for card in saved_probes())


def test_gate_deck_has_no_cells_and_keeps_the_probes():
    deck = loop_m40.loop_deck(HEADER, CORE, "gates")
    assert "davgate_ctrl as XSPICE gates" in deck.partition("\n")[0]
    assert len(cards(deck, r"^\.subckt\s+davgate_ctrl_gates\s")) == 1
    assert "sky130_fd_sc_hd__" not in deck
    assert cards(deck, r"^\.option\s+(method\S*|klu)\s*$") == ["klu"]
    assert "set xtrtol=7" in deck
    assert all(card in deck for card in saved_probes())


def test_unknown_view_fails():
    with pytest.raises(BenchError):
        loop_m40.loop_deck(HEADER, CORE, "cosim")


# ----------------------------------------------------------------------------
# Runs, with ngspice replaced by a written raw file
# ----------------------------------------------------------------------------

def probe_list(path):
    probes = {
        "mosfets": [{"name": "xdut.xpump.xm1", "model": "nfet_g5v0d10v5",
                     "d": "bias", "g": "vdd", "s": "0", "b": "0"}],
        "capacitors": [{"name": "xdut.xpump.xc1", "top": "bias", "bottom": "vdd"}],
    }
    path.write_text(json.dumps(probes))
    return path


def loop_vectors(stop=STOP):
    vectors = run_vectors(stop=stop)
    for name in ("xdut.dec", "xdut.ovp", "test", "xdut.bleed_en",
                 "xdut.pump_en0", "xdut.pump_en1", "xdut.pump_en2"):
        vectors[f"v({name})"] = np.zeros_like(vectors["time"])
    return vectors


def fake_ngspice(vectors):
    def run_deck(setting, name, deck, minutes):
        (setting.folder / f"{name}.sp").write_text(deck)
        if vectors is not None:
            write_raw(setting.folder / "loop.raw", vectors)
        return "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000\n"
    return run_deck


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CORE))
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setattr(loop_m40, "PROBES", probe_list(tmp_path / "probes.json"))
    return tmp_path


def test_figures_are_those_of_loop_post(run_folder, monkeypatch, capsys):
    monkeypatch.setattr(loop_m40, "run_deck", fake_ngspice(loop_vectors()))
    loop_m40.main([])
    printed = capsys.readouterr().out.splitlines()
    assert "davgate_ctrl_gates" in (run_folder / "loop_m40.sp").read_text()

    loop_post.main(["--ladder-units", "3", "--raw", str(run_folder / "loop.raw"),
                    "--probes", str(run_folder / "probes.json")])
    expected = capsys.readouterr().out.splitlines()
    assert printed[:-1] == expected
    assert printed[-1].startswith("# davgate_ctrl as XSPICE gates at ss_cold")
    figures = dict(line.split(" = ") for line in expected if not line.startswith("#"))
    assert float(figures["gain_err_pct"]) == pytest.approx(1.0, abs=0.01)
    assert float(figures["supply_current_ua"]) == pytest.approx(550.0, rel=1e-6)
    assert float(figures["hv_vds_max_v"]) == pytest.approx(9.3 + 0.02, abs=0.001)


def test_run_that_writes_no_raw_file_fails(run_folder, monkeypatch):
    monkeypatch.setattr(loop_m40, "run_deck", fake_ngspice(None))
    with pytest.raises(SystemExit) as stopped:
        loop_m40.main([])
    assert stopped.value.code not in (0, None)


def test_short_or_garbled_raw_file_fails(run_folder, monkeypatch):
    monkeypatch.setattr(loop_m40, "run_deck", fake_ngspice(loop_vectors(stop=3.0e-6)))
    with pytest.raises(SystemExit) as stopped:
        loop_m40.main([])
    assert stopped.value.code not in (0, None)

    def garbled(setting, name, deck, minutes):
        (setting.folder / "loop.raw").write_bytes(b"Title: test\nNo. Variables: 2\n")
        return "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000\n"
    monkeypatch.setattr(loop_m40, "run_deck", garbled)
    with pytest.raises(SystemExit) as stopped:
        loop_m40.main([])
    assert stopped.value.code not in (0, None)


def test_corner_without_a_view_fails(run_folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setattr(loop_m40, "run_deck", fake_ngspice(loop_vectors()))
    with pytest.raises(SystemExit) as stopped:
        loop_m40.main([])
    assert stopped.value.code not in (0, None)
    assert not (run_folder / "loop_m40.sp").exists()


def test_run_without_signoff_settings_exits_non_zero(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stopped:
        loop_m40.main([])
    assert stopped.value.code not in (0, None)

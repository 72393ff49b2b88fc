# ----------------------------------------------------------------------------
# test_model_benches.py    model_m40 and model_codes readout
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_codes  # noqa: E402
import model_m40  # noqa: E402
import model_sim  # noqa: E402


class Setting:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.header = self.folder / "header.spice"
        self.netlist = self.folder / "cells.spice"
        self.temp = 25.0


def fake_parameters(setting, corner, report):
    return {"cmp_trip_v": -1.85e-3}


def model_run(errors):
    """A stand-in for run_model that gives each code's error from a table."""
    def run(image, params, code, bias_start=8.0, cycles=200, csv=None, **options):
        start = None if errors.get("unsettled") and bias_start == 0.0 else 2.5
        return {"gain_err_pct": errors[code], "ripple_mv": 30.0, "start_us": start}
    return run


@pytest.fixture
def stubs(monkeypatch, tmp_path):
    monkeypatch.setattr(model_m40.model_params, "measure", fake_parameters)
    monkeypatch.setattr(model_sim, "compile_model", lambda folder: Path(folder) / "image")
    return Setting(tmp_path)


def test_agreement_is_model_less_transistors(monkeypatch, stubs):
    monkeypatch.setattr(model_sim, "run_model", model_run({6: 0.65}))
    monkeypatch.setattr(model_m40.model_circuit, "run_circuit", lambda *args, **options: {
        "gain_err_pct": 0.47, "ripple_mv": 41.0, "startup_us": 0.86, "run_s": 1.0})
    figures = model_m40.measure(stubs, "tt", lambda line: None)
    assert figures["agree_pct"] == pytest.approx(0.18)
    assert figures["gain_err_circuit_pct"] == pytest.approx(0.47)
    assert figures["cmp_trip_mv"] == pytest.approx(-1.85)


def test_codes_give_their_extremes(monkeypatch, stubs):
    errors = {0: 0.3, 1: 0.1, 2: -0.8, 3: 0.2, 4: 0.8, 5: 0.9, 6: 0.6, 7: 1.2}
    monkeypatch.setattr(model_sim, "run_model", model_run(errors))
    figures = model_codes.measure(stubs, "tt", lambda line: None)
    assert figures["gain_err_min_pct"] == pytest.approx(-0.8)
    assert figures["gain_err_max_pct"] == pytest.approx(1.2)
    assert figures["gain_err_pct_5"] == pytest.approx(0.9)
    assert figures["start_us"] == pytest.approx(2.5)


def test_start_that_never_settles_fails(monkeypatch, stubs):
    errors = {code: 0.0 for code in range(8)}
    errors["unsettled"] = True
    monkeypatch.setattr(model_sim, "run_model", model_run(errors))
    with pytest.raises(model_sim.ModelError):
        model_codes.measure(stubs, "tt", lambda line: None)


@pytest.mark.parametrize("bench", [model_m40, model_codes])
def test_main_without_environment_fails(monkeypatch, bench):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    assert bench.main() == 1


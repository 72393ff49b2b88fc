# ----------------------------------------------------------------------------
# test_model_sim.py    cycle model runs with known answers
# ----------------------------------------------------------------------------

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_sim  # noqa: E402
from model_sim import ModelError  # noqa: E402

PARAMS_TT = os.path.join(ROOT, "tests", "cases", "model_params_tt.txt")
GAIN_CODE_M40 = 6


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model_sim.compile_model(tmp_path_factory.mktemp("model"))


def edited(tmp_path, drop=None, add=None, replace=None):
    """A copy of the tt file with one line dropped, added or replaced."""
    lines = []
    with open(PARAMS_TT) as handle:
        for line in handle:
            name = line.split("=")[0].strip()
            if drop is not None and name == drop:
                continue
            if replace is not None and name == replace[0]:
                line = f"{replace[0]} = {replace[1]}\n"
            lines.append(line)
    if add is not None:
        lines.append(add + "\n")
    path = tmp_path / "params.txt"
    path.write_text("".join(lines))
    return path


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_missing_parameter_fails(image, tmp_path):
    with pytest.raises(ModelError, match="lacks parameter bleed_a"):
        model_sim.apd_current(image, edited(tmp_path, drop="bleed_a"), 9.0)


def test_unknown_parameter_fails(image, tmp_path):
    with pytest.raises(ModelError, match="unknown parameter pump_gain_v"):
        model_sim.apd_current(image, edited(tmp_path, add="pump_gain_v = 1.0"), 9.0)


def test_repeated_parameter_fails(image, tmp_path):
    with pytest.raises(ModelError, match="bias_c_f is given twice"):
        model_sim.apd_current(image, edited(tmp_path, add="bias_c_f = 1e-12"), 9.0)


def test_garbled_value_fails(image, tmp_path):
    with pytest.raises(ModelError, match="is not a number"):
        model_sim.apd_current(image, edited(tmp_path, replace=("ovp_trip_v", "10.1x")), 9.0)


def test_missing_file_fails(image, tmp_path):
    with pytest.raises(ModelError, match="no parameter file"):
        model_sim.apd_current(image, tmp_path / "absent.txt", 9.0)


# ----------------------------------------------------------------------------
# APD current
# ----------------------------------------------------------------------------

def hand_apd_current(volts, temp_c):
    """Photo and leak current plus the knee branch, by fixed-point iteration.

    At 9.0 V the breakdown branch is 0.6 V reverse biased and the forward
    diode 9 V reverse biased, so each carries less than 1e-10 A.
    """
    kelvin = temp_c + 273.15
    thermal = 1.38064852e-23 * kelvin / 1.6021766208e-19
    ratio = kelvin / 300.15
    saturation = 1e-14 * ratio ** 3 * math.exp((ratio - 1) * 1.11 / thermal)
    across = volts - (7.9 + 5e-3 * (temp_c - 25))
    current = across / 15010
    for _ in range(60):
        current = (across - thermal * math.log(1 + current / saturation)) / 15010
    return 1e-6 + volts / 1e9 + current


@pytest.mark.parametrize("temp_c, ngspice_a", [(25, 36.14353e-6), (85, 25.25514e-6)])
def test_apd_current_matches_hand_calculation(image, tmp_path, temp_c, ngspice_a):
    # ngspice_a is a DC run of apd_device at 9.0 V with reltol = 1e-8
    params = edited(tmp_path, replace=("temp_c", temp_c))
    current = model_sim.apd_current(image, params, 9.0)
    assert current == pytest.approx(hand_apd_current(9.0, temp_c), rel=0.01)
    assert current == pytest.approx(ngspice_a, rel=0.01)


def test_apd_current_below_knee_is_photo_and_leak(image):
    current = model_sim.apd_current(image, PARAMS_TT, 3.0, photo=2e-6)
    assert current == pytest.approx(2e-6 + 3.0 / 1e9, rel=0.001)


# ----------------------------------------------------------------------------
# Regulation and start-up
# ----------------------------------------------------------------------------

def test_m40_from_8v_regulates(image):
    figures = model_sim.run_model(image, PARAMS_TT, GAIN_CODE_M40)
    assert abs(figures["gain_err_pct"]) < 2.5
    assert figures["gain"] == pytest.approx(40.0, rel=0.025)
    assert 9.1 < figures["bias_mean_v"] < 9.45
    assert 5.0 < figures["ripple_mv"] < 60.0
    assert 0.0 < figures["start_us"] < 2.0


def test_m40_from_zero_reaches_regulation(image, tmp_path):
    csv = tmp_path / "start.csv"
    figures = model_sim.run_model(image, PARAMS_TT, GAIN_CODE_M40, bias_start=0.0,
                                  cycles=320, csv=csv)
    assert abs(figures["gain_err_pct"]) < 2.5
    assert 1.0 < figures["start_us"] < 5.0
    rows = csv.read_text().splitlines()
    assert len(rows) == 1 + 4 + 320
    assert abs(float(rows[1].split(",")[1])) < 0.01


# ----------------------------------------------------------------------------
# Output parser
# ----------------------------------------------------------------------------

def test_parser_reads_figures():
    text = "gain = 40.2\ngain_err_pct = 0.5\n"
    assert model_sim.parse_figures(text, ("gain", "gain_err_pct")) == {
        "gain": 40.2, "gain_err_pct": 0.5}


@pytest.mark.parametrize("text, message", [
    ("gain = 40.2\n", "printed no gain_err_pct"),
    ("gain = 40.2\ngain_err_pct = nan\n", "not finite"),
    ("gain = 40.2\ngain_err_pct 0.5\n", "unparsed line"),
    ("gain = 40.2\ngain = 40.3\ngain_err_pct = 0.5\n", "printed twice"),
    ("gain = 40.2\ngain_err_pct = 0.5x\n", "not a number"),
])
def test_parser_rejects_bad_output(text, message):
    with pytest.raises(ModelError, match=message):
        model_sim.parse_figures(text, ("gain", "gain_err_pct"))

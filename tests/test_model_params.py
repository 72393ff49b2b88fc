# ----------------------------------------------------------------------------
# test_model_params.py    parameter file and readout of the model benches
# ----------------------------------------------------------------------------

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_params as model  # noqa: E402
import trim_common as common  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def full_set():
    """Every parameter with a distinct value, so a swap between two shows."""
    return {name: (index + 1) * 1.25e-3 * (-1) ** index for index, name in enumerate(model.PARAMETERS)}


# ----------------------------------------------------------------------------
# Thevenin fit
# ----------------------------------------------------------------------------

def test_thevenin_known_source():
    # 18 V behind 100 kohm gives 95 uA at 8.5 V and 80 uA at 10 V
    v_open, r_out = model.thevenin((8.5, 95e-6), (10.0, 80e-6))
    assert v_open == pytest.approx(18.0, rel=1e-9)
    assert r_out == pytest.approx(1e5, rel=1e-9)


def test_thevenin_either_order():
    assert model.thevenin((10.0, 80e-6), (8.5, 95e-6)) == pytest.approx((18.0, 1e5), rel=1e-9)


def test_thevenin_rising_current_fails():
    with pytest.raises(model.ParameterError):
        model.thevenin((8.5, 80e-6), (10.0, 95e-6))


def test_thevenin_one_point_fails():
    with pytest.raises(model.ParameterError):
        model.thevenin((9.0, 80e-6), (9.0, 80e-6))


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_written_file_reads_back(tmp_path):
    values = full_set()
    written = model.write_parameters(tmp_path, values, "tt")
    assert list(written) == list(model.PARAMETERS)
    assert model.read_parameters(tmp_path / model.PARAMETER_FILE) == pytest.approx(values, rel=1e-9)


def test_writer_refuses_missing_value(tmp_path):
    values = full_set()
    del values["a2_tau_s"]
    with pytest.raises(model.ParameterError, match="a2_tau_s"):
        model.write_parameters(tmp_path, values, "tt")
    assert not (tmp_path / model.PARAMETER_FILE).exists()


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "1.0"])
def test_writer_refuses_non_number(tmp_path, bad):
    values = full_set()
    values["bias_c_f"] = bad
    with pytest.raises(model.ParameterError, match="bias_c_f"):
        model.write_parameters(tmp_path, values, "tt")


def test_writer_refuses_unknown_name(tmp_path):
    values = full_set()
    values["bias_cap_f"] = 2e-12
    with pytest.raises(model.ParameterError, match="bias_cap_f"):
        model.write_parameters(tmp_path, values, "tt")


def test_partial_file_fails():
    with pytest.raises(model.ParameterError, match="missing"):
        model.read_parameters(os.path.join(CASES, "model_params_partial.txt"))


def test_garbled_file_fails(tmp_path):
    model.write_parameters(tmp_path, full_set(), "tt")
    path = tmp_path / model.PARAMETER_FILE
    path.write_text(path.read_text().replace("ovp_trip_v", "ovp_trip_v V", 1))
    with pytest.raises(model.ParameterError, match="unreadable"):
        model.read_parameters(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_parameters(tmp_path / model.PARAMETER_FILE)


# ----------------------------------------------------------------------------
# Readout of the block logs
# ----------------------------------------------------------------------------

def test_pump_log_known_answer():
    values = model.pump_values(case("model_pump.log"))
    assert values["pump_open_v"] == pytest.approx(18.0, rel=1e-6)
    assert values["pump_rout_ohm"] == pytest.approx(1e5, rel=1e-6)
    # the idle pump draws 0.12 nA from BIAS, a negative current into it
    assert values["pump_off_a"] == pytest.approx(-1.2e-10, rel=1e-6)


@pytest.mark.parametrize("name", ["model_pump_garbled.log", "model_pump_missing.log",
                                  "model_pump_unsettled.log"])
def test_pump_log_faults(name):
    with pytest.raises(common.BenchError):
        model.pump_values(case(name))


def test_a2_step_known_answer():
    # a 1.5 mV step crossing 63.2 % at 14.7 ns, 4.65 ns after the step's middle
    values = model.a2_values("a2_step 0.2073 0.2088 0.2088 1.47e-08\n")
    assert values["a2_tau_s"] == pytest.approx(4.65e-9, rel=1e-6)


def test_a2_step_falling_fails():
    with pytest.raises(common.BenchError):
        model.a2_values("a2_step 0.2088 0.2073 0.2073 1.47e-08\n")


def test_a2_step_unsettled_fails():
    with pytest.raises(common.BenchError):
        model.a2_values("a2_step 0.2073 0.2080 0.2088 1.47e-08\n")


def test_bleed_sign():
    values = model.bleed_values("bleed -9.9e-11 -1.94e-05\n")
    assert values == pytest.approx({"bleed_a": 1.94e-5, "bleed_off_a": 9.9e-11})


def test_ovp_tripped_before_ramp_fails():
    with pytest.raises(common.BenchError):
        model.ovp_values("ovp_divider 2.05e6\novp_trip 1.0 10.18\n")

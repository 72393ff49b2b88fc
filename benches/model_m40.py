#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_m40.py    model against transistors at M = 40
# ----------------------------------------------------------------------------
"""The model's regulated gain at M = 40 against the whole circuit's.

The model takes its parameters from block simulations at the corner, made
here, and both runs start from BIAS at 8.0 V with EN low for four cycles.
agree_pct is the model's gain error less the transistors', in points.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_circuit  # noqa: E402
import model_params  # noqa: E402
import model_sim  # noqa: E402
from loop_post import MeasureError  # noqa: E402
from rawfile import RawFileError  # noqa: E402

GAIN_CODE  = 6
MODEL_CSV  = "model_cycles.csv"
MODEL_WORK = "model"


def measure(setting, corner, report):
    parameters = model_params.measure(setting, corner, report)
    path = setting.folder / model_params.PARAMETER_FILE

    image = model_sim.compile_model(setting.folder / MODEL_WORK)
    model = model_sim.run_model(image, path, GAIN_CODE, csv=setting.folder / MODEL_CSV)
    report(f"model: gain error {model['gain_err_pct']:.3f} %")

    circuit = model_circuit.run_circuit(setting.folder, setting.header, setting.netlist, setting.temp)
    report(f"circuit: {circuit['run_s']:.0f} s")

    if model["start_us"] is None:
        raise model_sim.ModelError("the model's gain never settles within 2.5 %")
    return {
        "gain_err_model_pct":   model["gain_err_pct"],
        "gain_err_circuit_pct": circuit["gain_err_pct"],
        "agree_pct":            model["gain_err_pct"] - circuit["gain_err_pct"],
        "ripple_model_mv":      model["ripple_mv"],
        "ripple_circuit_mv":    circuit["ripple_mv"],
        "startup_model_us":     model["start_us"],
        "startup_us":           circuit["startup_us"],
        "cmp_trip_mv":          parameters["cmp_trip_v"] * 1e3,
    }


def main():
    return model_params.run_command("model_m40", measure, (model_sim.ModelError, MeasureError, RawFileError, OSError), number="{:.6g}")


if __name__ == "__main__":
    sys.exit(main())

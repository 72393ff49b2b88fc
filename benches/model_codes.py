#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_codes.py    model gain error at every code
# ----------------------------------------------------------------------------
"""Gain error at every gain code and start-up from BIAS at zero, on the model.

The parameters come from block simulations at the corner, made here. Each
code runs from BIAS at 8.0 V as the whole-circuit benches do, and the start
runs at M = 40 from BIAS at 0 V for 400 cycles.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_params  # noqa: E402
import model_sim  # noqa: E402

CODES        = range(8)
START_CODE   = 6
START_CYCLES = 400
MODEL_WORK   = "model"
START_CSV    = "model_start.csv"


def measure(setting, corner, report):
    model_params.measure(setting, corner, report)
    path = setting.folder / model_params.PARAMETER_FILE
    image = model_sim.compile_model(setting.folder / MODEL_WORK)

    figures = {}
    for code in CODES:
        run = model_sim.run_model(image, path, code)
        figures[f"gain_err_pct_{code}"] = run["gain_err_pct"]
    errors = [figures[f"gain_err_pct_{code}"] for code in CODES]
    figures["gain_err_min_pct"] = min(errors)
    figures["gain_err_max_pct"] = max(errors)

    start = model_sim.run_model(image, path, START_CODE, bias_start=0.0, cycles=START_CYCLES,
                                csv=setting.folder / START_CSV)
    if start["start_us"] is None:
        raise model_sim.ModelError(f"from BIAS at 0 V the gain never settles in {START_CYCLES} cycles")
    figures["start_us"] = start["start_us"]
    return figures


def main():
    return model_params.run_command("model_codes", measure, (model_sim.ModelError, OSError), number="{:.6g}")


if __name__ == "__main__":
    sys.exit(main())

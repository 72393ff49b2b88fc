#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_sim.py    Icarus runs of the davgate cycle model
# ----------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "davgate_run.sv", ROOT / "model" / "davgate.sv",
           ROOT / "rtl" / "loop_ctrl.sv"]
IMAGE = "davgate_model.vvp"

FIGURES = ("gain", "gain_err_pct", "ripple_mv", "bias_mean_v", "start_settled", "cycles")
PROBE_FIGURES = ("apd_current_a", "apd_slope_s")

COMPILE_SECONDS = 60
RUN_SECONDS_BASE = 30
RUN_SECONDS_PER_CYCLE = 0.15

LINE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

def _run(command, seconds, cwd):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=seconds,
                                cwd=cwd)
    except FileNotFoundError as error:
        raise ModelError(f"{command[0]} not found") from error
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{command[0]} ran past {seconds:.0f} s") from error
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise ModelError(f"{command[0]} exited with {result.returncode}\n{text[-2000:]}")
    return text


def compile_model(folder):
    """Compile the model and its bench top into folder, returning the image."""
    folder = pathlib.Path(folder).resolve()
    for source in SOURCES:
        if not source.is_file():
            raise ModelError(f"missing source {source}")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / IMAGE
    _run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], COMPILE_SECONDS, folder)
    if not image.is_file():
        raise ModelError(f"iverilog wrote no {image}")
    return image


def parse_figures(text, names):
    """Figures printed as 'name = value', every one of names exactly once."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise ModelError(f"unparsed line from the model: {line!r}")
        name, field = match.groups()
        if name in figures:
            raise ModelError(f"figure {name} printed twice")
        try:
            value = float(field)
        except ValueError as error:
            raise ModelError(f"figure {name} is not a number: {field!r}") from error
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is not finite: {field}")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def _options(params, photo, capacitance, shift):
    params = pathlib.Path(params).resolve()
    if not params.is_file():
        raise ModelError(f"no parameter file {params}")
    return [f"+params={params}", f"+photo={photo:.9g}", f"+capacitance={capacitance:.9g}",
            f"+shift={shift:.9g}"]


def run_model(image, params, gain_code, photo=1e-6, capacitance=1e-12, shift=0.0,
              bias_start=8.0, en_cycles=4, cycles=200, average=100, csv=None, substeps=None):
    """One run of the model, returning its figures."""
    image = pathlib.Path(image).resolve()
    if not image.is_file():
        raise ModelError(f"no compiled model {image}")
    if gain_code not in range(8):
        raise ModelError(f"gain code {gain_code} is not 0 to 7")
    command = ["vvp", "-n", str(image), *_options(params, photo, capacitance, shift),
               f"+gain={gain_code}", f"+bias_start={bias_start:.9g}",
               f"+en_cycles={en_cycles}", f"+cycles={cycles}", f"+average={average}"]
    if substeps is not None:
        command.append(f"+substeps={substeps}")
    if csv is not None:
        command.append(f"+csv={pathlib.Path(csv).resolve()}")
    seconds = RUN_SECONDS_BASE + RUN_SECONDS_PER_CYCLE * (en_cycles + cycles)
    text = _run(command, seconds, image.parent)
    figures = parse_figures(text, FIGURES)
    figures["start_us"] = parse_figures(text, ("start_us",))["start_us"] if figures["start_settled"] else None
    if int(figures["cycles"]) != cycles:
        raise ModelError(f"the model ran {figures['cycles']:g} cycles, not {cycles}")
    return figures


def apd_current(image, params, volts, photo=1e-6, capacitance=1e-12, shift=0.0):
    """Current of one bench APD at volts from cathode to anode, at the file's temperature."""
    image = pathlib.Path(image).resolve()
    if not image.is_file():
        raise ModelError(f"no compiled model {image}")
    command = ["vvp", "-n", str(image), *_options(params, photo, capacitance, shift),
               f"+apd_v={volts:.9g}"]
    return parse_figures(_run(command, RUN_SECONDS_BASE, image.parent),
                         PROBE_FIGURES)["apd_current_a"]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the davgate cycle model once.")
    parser.add_argument("--build", required=True, help="folder for the compiled model")
    parser.add_argument("--params", required=True)
    parser.add_argument("--gain-code", type=int, default=6)
    parser.add_argument("--photo", type=float, default=1e-6)
    parser.add_argument("--capacitance", type=float, default=1e-12)
    parser.add_argument("--shift", type=float, default=0.0)
    parser.add_argument("--bias-start", type=float, default=8.0)
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--average", type=int, default=100)
    parser.add_argument("--csv", default=None)
    args = parser.parse_args(argv)

    try:
        image = compile_model(args.build)
        figures = run_model(image, args.params, args.gain_code, photo=args.photo,
                            capacitance=args.capacitance, shift=args.shift,
                            bias_start=args.bias_start, cycles=args.cycles,
                            average=args.average, csv=args.csv)
    except ModelError as error:
        sys.exit(f"model_sim: {error}")
    for name in FIGURES + ("start_us",):
        if figures[name] is not None:
            print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py    datasheet plots from recorded runs
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import pathlib
import re
import sys
import textwrap

# ----------------------------------------------------------------------------
# Plot settings
# ----------------------------------------------------------------------------

SIZE_IN       = (8.0, 5.0)
DPI           = 100
BAND_PCT      = 2.5
GAIN_M        = (10, 12, 15, 20, 24, 30, 40, 60)
TRIM_CODES    = range(-32, 32)
CAPTION_CHARS = 135

# The model's trace gives absolute time, with EN rising 2 ns after its
# fourth cycle, and the circuit's cycle file gives time from EN rising.
MODEL_EN_S    = 4 * 20e-9 + 2e-9

STATIC_LINE = re.compile(r"^\s*code\s+(\S+)\s+static\s+(\S+)\s+mV\s*$")
STATIC_WORD = re.compile(r"^\s*code\s+\S+\s+static\b")


class PlotError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise PlotError(f"{where}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text} is not finite")
    return value


def read_rows(path, columns):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path} has no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def read_static_offsets(path):
    """Static preamplifier offset in mV at every trim code of a trim_dac log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"no trim_dac log {path}")
    offsets = {}
    for number_line, line in enumerate(path.read_text().splitlines(), 1):
        if "did not settle" in line:
            raise PlotError(f"{path} line {number_line}: {line.strip()}")
        if not STATIC_WORD.match(line):
            continue
        match = STATIC_LINE.match(line)
        if not match:
            raise PlotError(f"{path} line {number_line} is not 'code N static X mV': {line.strip()}")
        where = f"{path} line {number_line}"
        code = number(match[1], where)
        if code != int(code):
            raise PlotError(f"{where}: code {match[1]} is not an integer")
        if int(code) in offsets:
            raise PlotError(f"{where}: code {int(code)} is given twice")
        offsets[int(code)] = number(match[2], where)
    missing = [code for code in TRIM_CODES if code not in offsets]
    if missing:
        raise PlotError(f"{path} gives no static offset at {len(missing)} of the "
                        f"{len(TRIM_CODES)} codes (first {missing[0]})")
    extra = sorted(set(offsets) - set(TRIM_CODES))
    if extra:
        raise PlotError(f"{path} gives codes outside -32 to 31: {extra}")
    return offsets


def read_gain_codes(path):
    """Gain error against code of every run in a gain_codes.csv record."""
    runs = {}
    for index, row in enumerate(read_rows(path, ("run", "temp_c", "code", "gain_err_pct")), 2):
        where = f"{path} line {index}"
        run = runs.setdefault(row["run"], {"temp_c": number(row["temp_c"], where), "codes": {}})
        code = int(number(row["code"], where))
        error = number(row["gain_err_pct"], where) if row["gain_err_pct"] else math.nan
        runs[row["run"]]["codes"][code] = error
    for name, run in runs.items():
        if sorted(run["codes"]) != list(range(8)):
            raise PlotError(f"{path}: run {name} does not give every code 0 to 7")
    return runs


def read_series(path, time_column, scale, offset=0.0):
    rows = read_rows(path, (time_column, "bias_v"))
    times = [number(row[time_column], path) * scale - offset for row in rows]
    bias = [number(row["bias_v"], path) for row in rows]
    return times, bias


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def figure(title, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(title, fontsize=11)
    caption = textwrap.fill(f"Run: {source}", CAPTION_CHARS)
    fig.text(0.01, 0.01, caption, fontsize=7, color="0.35", ha="left", va="bottom")
    axes.grid(True, color="0.88")
    return fig, axes


def save(fig, path):
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI)


def plot_gain_codes(csv_path, png, source):
    runs = read_gain_codes(csv_path)
    fig, axes = figure("Gain error against gain code, model", source)
    for name, run in sorted(runs.items(), key=lambda item: item[1]["temp_c"]):
        errors = [run["codes"][code] for code in range(8)]
        line, = axes.plot(range(8), errors, marker="o", label=f"{run['temp_c']:g} C ({name})")

        # a case without a figure is a miss, drawn as a cross on the bottom edge
        absent = [code for code in range(8) if math.isnan(errors[code])]
        if absent:
            axes.plot(absent, [0.03] * len(absent), linestyle="none", marker="x",
                      color=line.get_color(), transform=axes.get_xaxis_transform(),
                      label=f"{run['temp_c']:g} C, no figure (miss)")
    for level in (-BAND_PCT, BAND_PCT):
        axes.axhline(level, color="0.4", linestyle="--", linewidth=1)
    axes.set_xticks(range(8), [f"{code}\nM = {GAIN_M[code]}" for code in range(8)])
    axes.set_xlabel("GAIN code")
    axes.set_ylabel("gain error (%)")
    axes.legend(fontsize=8)
    save(fig, png)


def plot_start(model_csv, circuit_csv, png, source):
    model_time, model_bias = read_series(model_csv, "time_s", 1e6, MODEL_EN_S * 1e6)
    circuit_time, circuit_bias = read_series(circuit_csv, "start_us", 1.0)
    fig, axes = figure("BIAS from 0 V to regulation at M = 40, tt", source)
    axes.plot(model_time, model_bias, label="model, BIAS at each cycle start", linewidth=1.2)
    axes.plot(circuit_time, circuit_bias, label="transistors, mean BIAS of each cycle",
              linewidth=1.2)
    axes.set_xlabel("time from EN rising (us)")
    axes.set_ylabel("BIAS (V)")
    axes.legend(fontsize=8, loc="lower right")
    save(fig, png)


def plot_trim(log, png, source):
    offsets = read_static_offsets(log)
    codes = sorted(offsets)
    fig, axes = figure("Static preamplifier offset against trim code, tt", source)
    axes.plot(codes, [offsets[code] for code in codes], marker=".", linewidth=1)
    axes.set_xlabel("TRIM code (two's complement)")
    axes.set_ylabel("static offset (mV)")
    save(fig, png)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a datasheet plot from a recorded run.")
    commands = parser.add_subparsers(dest="plot", required=True)

    gain = commands.add_parser("gain-codes")
    gain.add_argument("csv")
    start = commands.add_parser("start")
    start.add_argument("model_csv")
    start.add_argument("circuit_csv")
    trim = commands.add_parser("trim")
    trim.add_argument("log")
    for command in (gain, start, trim):
        command.add_argument("--out", required=True, help="PNG to write")
        command.add_argument("--run", required=True, help="the run that made the input, as printed")
    args = parser.parse_args(argv)

    try:
        if args.plot == "gain-codes":
            plot_gain_codes(args.csv, args.out, args.run)
        elif args.plot == "start":
            plot_start(args.model_csv, args.circuit_csv, args.out, args.run)
        else:
            plot_trim(args.log, args.out, args.run)
    except (PlotError, OSError) as error:
        sys.exit(f"plot_datasheet: {error}")
    print(f"plot_datasheet: wrote {args.out}")


if __name__ == "__main__":
    main()

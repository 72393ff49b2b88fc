#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_records.py    long model records for the datasheet
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import sys
import time
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_sim  # noqa: E402
from model_sim import ModelError  # noqa: E402

# ----------------------------------------------------------------------------
# Record settings
# ----------------------------------------------------------------------------

GAIN_M         = (10, 12, 15, 20, 24, 30, 40, 60)
BAND_PCT       = 2.5
PHOTO_UA       = (0.1, 0.15, 0.2, 0.3, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0)
NOMINAL_UA     = 1.0
START_BIAS_V   = 0.0
START_CYCLES   = 400
PARAMS_NAME    = "model_params.txt"
MAX_JOBS       = 2

# The model stops with this message, and prints no figure, where the last
# cycle's own gain is outside the band. Such a case is a miss, not a crash.
OUT_OF_BAND    = re.compile(r"last cycle is outside the \+-[\d.]+ % band")
PARAMETER_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class RecordError(RuntimeError):
    pass


@dataclass
class ParameterSet:
    label: str
    path: pathlib.Path
    temp_c: float
    vdd_v: float
    vdd3_v: float
    note: str


@dataclass
class Case:
    record: str
    params: ParameterSet
    code: int
    photo_ua: float = NOMINAL_UA
    bias_start: float = 8.0
    cycles: int = 200
    trace: pathlib.Path = None


@dataclass
class Result:
    case: Case
    figures: dict = field(default_factory=dict)
    note: str = ""

    @property
    def holds(self):
        if self.case.record == "start" and self.figures.get("start_us") is None:
            return False
        return bool(self.figures) and abs(self.figures["gain_err_pct"]) <= BAND_PCT


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def read_parameter_set(path, label=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"no parameter file {path}")
    values, note = {}, ""
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if stripped.startswith("#"):
            note = note or stripped.lstrip("#").strip()
            continue
        match = PARAMETER_LINE.match(stripped)
        if match:
            values[match[1]] = match[2]
    try:
        corner = [float(values[name]) for name in ("temp_c", "vdd_v", "vdd3_v")]
    except KeyError as error:
        raise RecordError(f"{path} gives no {error.args[0]}") from error
    except ValueError as error:
        raise RecordError(f"{path} holds a corner value that is not a number") from error
    if label is None:
        label = path.parent.name if path.name == PARAMS_NAME else path.stem
    return ParameterSet(label, path, *corner, note)


def parameter_sets(sources):
    """Parameter sets from files, or from every model_params.txt under folders."""
    found = []
    for source in sources:
        source = pathlib.Path(source)
        if source.is_dir():
            files = sorted(source.rglob(PARAMS_NAME))
            if not files:
                raise RecordError(f"no {PARAMS_NAME} under {source}")
            found.extend(read_parameter_set(path) for path in files)
        else:
            found.append(read_parameter_set(source))
    labels = [params.label for params in found]
    if len(set(labels)) != len(labels):
        raise RecordError(f"two parameter files share a run name: {', '.join(labels)}")
    return found


# ----------------------------------------------------------------------------
# Photocurrent range
# ----------------------------------------------------------------------------

def holding_range(points):
    """Widest run of neighbouring sweep points that hold, as (low, high).

    points are (photocurrent, holds) pairs. Width is the ratio high/low, so
    a single point has width 1, and of two equal widths the one that holds
    the nominal photocurrent is taken. Returns None where no point holds.
    """
    ordered = sorted(points)
    if len({photo for photo, _ in ordered}) != len(ordered):
        raise RecordError("a photocurrent is given twice")

    def width(span):
        return (span[1] / span[0], span[0] <= NOMINAL_UA <= span[1])

    best, start = None, None
    for index, (photo, holds) in enumerate(ordered + [(math.inf, False)]):
        if holds and start is None:
            start = index
        elif not holds and start is not None:
            span = (ordered[start][0], ordered[index - 1][0])
            if best is None or width(span) > width(best):
                best = span
            start = None
    return best


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_case(image, case):
    try:
        figures = model_sim.run_model(image, case.params.path, case.code,
                                      photo=case.photo_ua * 1e-6, bias_start=case.bias_start,
                                      cycles=case.cycles, csv=case.trace)
    except ModelError as error:
        if OUT_OF_BAND.search(str(error)):
            return Result(case, {}, f"last cycle outside +-{BAND_PCT:g} %")
        raise RecordError(f"{case.record}, {case.params.label}, code {case.code}, "
                          f"{case.photo_ua:g} uA: {error}") from error
    return Result(case, figures)


def run_cases(image, cases, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda case: run_case(image, case), cases))


def record_cases(temperatures, corners, traces):
    cases = []
    for params in temperatures:
        cases += [Case("codes", params, code) for code in range(8)]
    for params in corners:
        cases += [Case("photo", params, code, photo) for code in range(8) for photo in PHOTO_UA]
    for params in corners:
        cases += [Case("start", params, code, bias_start=START_BIAS_V, cycles=START_CYCLES,
                       trace=traces / f"{params.label}_code{code}.csv") for code in range(8)]
    return cases


# ----------------------------------------------------------------------------
# CSV
# ----------------------------------------------------------------------------

CSV_COLUMNS = ("run", "params", "temp_c", "code", "m", "photo_ua", "bias_start_v", "cycles",
               "gain", "gain_err_pct", "ripple_mv", "bias_mean_v", "start_us", "holds", "note")


def relative(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def write_csv(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for result in results:
            case, figures = result.case, result.figures
            row = [case.params.label, relative(case.params.path), f"{case.params.temp_c:g}",
                   case.code, GAIN_M[case.code], f"{case.photo_ua:g}", f"{case.bias_start:g}",
                   case.cycles]
            row += [f"{figures[name]:.6g}" if figures and figures[name] is not None else ""
                    for name in ("gain", "gain_err_pct", "ripple_mv", "bias_mean_v", "start_us")]
            row += [int(result.holds), result.note]
            writer.writerow(row)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["| " + " | ".join(str(cell).ljust(width) for cell, width in zip(line, widths)) + " |"
             for line in [header, *rows]]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def error_cell(result):
    if not result.figures:
        return "no figure (miss)"
    error = result.figures["gain_err_pct"]
    return f"{error:.2f}" if result.holds else f"{error:.2f} (miss)"


def run_names(sets):
    return ", ".join(params.label for params in sets)


def range_cell(points):
    found = holding_range(points)
    if found is None:
        return "holds nowhere"
    return f"{found[0]:g} to {found[1]:g}"


def document(temperatures, corners, results, seconds, jobs, command):
    codes = [result for result in results if result.case.record == "codes"]
    photo = [result for result in results if result.case.record == "photo"]
    start = [result for result in results if result.case.record == "start"]

    def pick(selected, params, code, photo_ua=None):
        return [result for result in selected if result.case.params is params
                and result.case.code == code
                and (photo_ua is None or result.case.photo_ua == photo_ua)]

    lines = [
        "<!-- Generated by scripts/model_records.py (make records). Do not edit. -->",
        "",
        "# davgate model records",
        "",
        "These records come from the real-number cycle model (model/davgate.sv with loop_ctrl's "
        "RTL, run in Icarus by benches/model_sim.py) and from no transistor run. Every run starts "
        "with EN low for four cycles. A gain error is the mean over the last 100 cycles against "
        f"M = 120/k, and a case holds where it lies within ±{BAND_PCT:g} %. The model prints no "
        "figure at all where the gain of its last cycle alone lies outside that band, so such a "
        "case is listed as a miss with no figure, because the record cannot show that it holds.",
        "",
        f"This file was written by `{command}`.",
        "",
        "## 1 Parameter files",
        "",
        "The following table lists the parameter files that the records read. Each is named below "
        "by the run folder that holds it, or by its own name where it is no model_params.txt, and "
        "its first comment line is given.",
        "",
    ]
    rows = []
    for params in [*temperatures, *[item for item in corners if item not in temperatures]]:
        rows.append([params.label, relative(params.path), f"{params.temp_c:g}",
                     f"{params.vdd_v:g}", f"{params.vdd3_v:g}", params.note or "none"])
    lines += [table(["Name", "Parameter file", "Temp (C)", "VDD (V)", "VDD3 (V)", "Comment"], rows), ""]

    lines += [
        "## 2 Gain error against gain code",
        "",
        "The following table gives the gain error in percent at every gain code with 1 uA of "
        "photocurrent, started from BIAS = 8.0 V and run for 200 cycles, with the parameter "
        f"files of runs {run_names(temperatures)}.",
        "",
    ]
    header = ["Code", "M", *[f"{params.temp_c:g} C ({params.label})" for params in temperatures]]
    rows = [[code, GAIN_M[code], *[error_cell(pick(codes, params, code)[0]) for params in temperatures]]
            for code in range(8)]
    lines += [table(header, rows), ""]

    lines += [
        "## 3 Photocurrent range",
        "",
        "The photocurrent of both APDs was swept over "
        f"{', '.join(f'{value:g}' for value in PHOTO_UA)} uA at every gain code, each run from "
        f"BIAS = 8.0 V for 200 cycles, with the parameter files of runs {run_names(corners)}. The "
        "following table gives, in uA, the widest span of neighbouring sweep points at which the "
        "code holds. The true range can reach up to the next sweep point on either side.",
        "",
    ]
    header = ["Code", "M", *[params.label for params in corners]]
    rows = []
    for code in range(8):
        cells = []
        for params in corners:
            points = [(result.case.photo_ua, result.holds) for result in pick(photo, params, code)]
            cells.append(range_cell(points))
        rows.append([code, GAIN_M[code], *cells])
    lines += [table(header, rows), ""]

    missed = []
    for params in corners:
        for code in range(8):
            for result in pick(photo, params, code):
                if not result.holds:
                    missed.append([params.label, code, GAIN_M[code], f"{result.case.photo_ua:g}",
                                   error_cell(result)])
    if missed:
        lines += ["The following table lists every sweep point that misses the band, with its "
                  "gain error in percent.", "",
                  table(["Run", "Code", "M", "Photocurrent (uA)", "Gain error (%)"], missed), ""]
    else:
        lines += ["Every sweep point holds the band.", ""]

    lines += [
        "## 4 Start-up from BIAS at 0 V",
        "",
        f"The following table gives the start-up time in us from EN rising, with BIAS at 0 V and "
        f"1 uA of photocurrent, run for {START_CYCLES} cycles with the parameter files of runs "
        f"{run_names(corners)}. It is the start of the first cycle from which the gain of every "
        f"cycle stays within ±{BAND_PCT:g} %, so a single late cycle outside the band moves it "
        "towards the end of the run. The gain error is the mean over the last 100 cycles.",
        "",
    ]
    header = ["Code", "M"]
    for params in corners:
        header += [f"{params.label} start (us)", f"{params.label} error (%)"]
    rows = []
    for code in range(8):
        row = [code, GAIN_M[code]]
        for params in corners:
            result = pick(start, params, code)[0]
            settled = result.figures and result.figures["start_us"] is not None
            row += [f"{result.figures['start_us']:.3f}" if settled else "none",
                    error_cell(result)]
        rows.append(row)
    lines += [table(header, rows), ""]

    total = len(results)
    held = sum(result.holds for result in results)
    lines += [
        "## 5 Runs",
        "",
        f"The records took {total} model runs, of which {held} held the band and {total - held} "
        f"missed it. They ran on {jobs} process{'es' if jobs > 1 else ''} in {seconds:.0f} s of "
        "wall time, the model's compilation included. Every figure is "
        "in build/records/ as gain_codes.csv, photo_range.csv and start_zero.csv, with the "
        "model's cycle trace of each start-up in build/records/start_traces/.",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def write_records(temperature_sources, corner_sources, out, doc, jobs=MAX_JOBS, command=None):
    """Runs every case and writes the CSVs and the document. Returns the results."""
    if not 1 <= jobs <= MAX_JOBS:
        raise RecordError(f"jobs must be 1 to {MAX_JOBS}")
    temperatures = parameter_sets(temperature_sources)
    corners = parameter_sets(corner_sources)
    temperatures.sort(key=lambda params: params.temp_c)

    # model_sim compiles in its folder, so a relative folder must be made absolute
    out = pathlib.Path(out).resolve()
    traces = out / "start_traces"
    traces.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    image = model_sim.compile_model(out / "model")
    results = run_cases(image, record_cases(temperatures, corners, traces), jobs)
    seconds = time.monotonic() - started

    for name, record in (("gain_codes", "codes"), ("photo_range", "photo"), ("start_zero", "start")):
        write_csv(out / f"{name}.csv", [result for result in results if result.case.record == record])
    text = document(temperatures, corners, results, seconds, jobs,
                    command or "python3 scripts/model_records.py")
    pathlib.Path(doc).write_text(text)
    return results, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the model records of the datasheet.")
    parser.add_argument("--temperatures", nargs="+", required=True,
                        help="parameter files, or folders of model_params.txt, at tt and three temperatures")
    parser.add_argument("--corners", nargs="+", required=True,
                        help="parameter files, or folders of model_params.txt, one a corner")
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--doc", default="doc/records.md")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = parser.parse_args(argv)

    command = "python3 scripts/model_records.py " + " ".join(
        relative(item) if os.path.exists(item) else item for item in (argv or sys.argv[1:]))
    try:
        results, seconds = write_records(args.temperatures, args.corners, args.out, args.doc,
                                         args.jobs, command)
    except (RecordError, ModelError, OSError) as error:
        sys.exit(f"model_records: {error}")
    held = sum(result.holds for result in results)
    print(f"model_records: {len(results)} runs, {held} held, {len(results) - held} missed, "
          f"{seconds:.0f} s on {args.jobs} processes, wrote {args.doc}")


if __name__ == "__main__":
    main()

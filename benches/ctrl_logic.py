#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_logic.py    Icarus runs of the davgate_ctrl benches
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("loop_ctrl.sv", "trim_sar.sv", "davgate_ctrl.sv")]
MAPPED = ROOT / "build" / "ctrl" / "davgate_ctrl_mapped.v"
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
COMPILE_SECONDS = 120
RUN_SECONDS = 120

FINISH = re.compile(r"^.+:\d+: \$finish called at \d+", re.M)


class BenchError(RuntimeError):
    pass


def read_count(text, name):
    """The count printed as 'name = N' by a bench that reached $finish."""
    if not FINISH.search(text):
        raise BenchError("the simulation did not reach $finish")
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(lines)}")
    match = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
    if not match:
        raise BenchError(f"unreadable count line: {lines[0]}")
    return int(match.group(1))


def run(command, log, seconds):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=seconds, cwd=ROOT)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} not found") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran past {seconds} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}\n{text[-2000:]}")
    return text


def simulate(label, sources, work, defines=()):
    """Compile and run one bench, returning what vvp printed."""
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    image = work / f"{label}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", str(image), *map(str, sources)],
        work / f"{label}.compile.log", COMPILE_SECONDS)
    return run(["vvp", "-n", str(image)], work / f"{label}.log", RUN_SECONDS)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def bench(work):
    text = simulate("ctrl_bench", RTL + [ROOT / "benches" / "ctrl_bench.sv"], work)
    failures = read_count(text, "failures")
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line)
    print(f"failures = {failures}")


def reset(work):
    testbench = ROOT / "benches" / "ctrl_reset.sv"
    if not MAPPED.is_file():
        raise BenchError(f"missing {MAPPED.relative_to(ROOT)}, run make ctrl")

    # A netlist older than its RTL is not the design under test
    stale = [path.name for path in RTL if path.stat().st_mtime > MAPPED.stat().st_mtime]
    if stale:
        raise BenchError(f"{MAPPED.relative_to(ROOT)} is older than {', '.join(stale)}, run make ctrl")

    cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    views = {
        "rtl": (RTL + [testbench], []),
        "gate": ([cells / "primitives.v", cells / "sky130_fd_sc_hd.v", MAPPED, testbench], CELL_DEFINES),
    }
    total = 0
    for view, (sources, defines) in views.items():
        count = read_count(simulate(f"ctrl_reset_{view}", sources, work, defines), "unknown_outputs")
        print(f"ctrl_reset: {count} unknown output bits in the {view} view")
        total += count
    print(f"unknown_outputs = {total}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus runs of the davgate_ctrl benches")
    parser.add_argument("bench", choices=("bench", "reset"))
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.work or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ctrl_logic: no run folder, give --work or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = pathlib.Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        {"bench": bench, "reset": reset}[args.bench](work)
    except (BenchError, OSError) as error:
        print(f"ctrl_logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

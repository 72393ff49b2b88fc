#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_loop_ctrl.py    Icarus run of the loop_ctrl bench
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from loop_post import ctrl_cycle_model  # noqa: E402

NETLIST = ROOT / "build" / "spice" / "loop_ctrl.spice"
PERIOD_NS = 20.0
EDGE_NS = 0.15
VDD = 1.8

# Decision sequence for the netlist check: (DEC, OVP, TEST) a cycle
SEQUENCE = ([(1, 0, 0)] * 3 + [(0, 0, 0)] * 4 + [(1, 0, 0)] + [(0, 0, 0)] * 22
            + [(1, 0, 0)] * 2 + [(1, 1, 0)] + [(0, 0, 1)] * 2 + [(1, 0, 0)] * 6 + [(1, 0, 0)] * 2)
RESET_CYCLES = 2


def run_bench():
    with tempfile.TemporaryDirectory() as work:
        image = pathlib.Path(work) / "loop_ctrl_tb.vvp"
        compile_result = subprocess.run(
            ["iverilog", "-g2012", "-o", str(image),
             str(ROOT / "rtl" / "loop_ctrl.sv"), str(ROOT / "tests" / "loop_ctrl_tb.sv")],
            capture_output=True, text=True)
        if compile_result.returncode != 0:
            return compile_result.returncode, compile_result.stdout + compile_result.stderr
        run_result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
        return run_result.returncode, run_result.stdout + run_result.stderr


def pwl(values, start_ns):
    """Piecewise-linear source that moves to values[k] at start_ns + k periods."""
    points = [(0.0, values[0])]
    for index, value in enumerate(values[1:], start=1):
        if value != values[index - 1]:
            time = start_ns + index * PERIOD_NS
            points += [(time, values[index - 1]), (time + EDGE_NS, value)]
    points.append((start_ns + (len(values) + 2) * PERIOD_NS, values[-1]))
    return " ".join(f"{time:.3f}n {level * VDD:.3f}" for time, level in points)


def build_netlist():
    environment = dict(os.environ, TMPDIR="/tmp")
    for command in (["yosys", "-q", "-c", str(ROOT / "scripts" / "synth_ctrl.tcl")],
                    [sys.executable, str(ROOT / "scripts" / "yosys_to_spice.py")]):
        result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)
        if result.returncode != 0:
            raise RuntimeError(result.stdout + result.stderr)


def run_netlist(sequence):
    """Simulate the mapped netlist at tt and sample the outputs before each falling edge."""
    # Inputs move 1 ns after each rising edge, and the clock is high first
    start_ns = RESET_CYCLES * PERIOD_NS + 1.0
    columns = list(zip(*sequence))
    cycles = RESET_CYCLES + len(sequence) + 1
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = f"""loop_ctrl netlist check at tt
.lib "{library}" tt
.include "{NETLIST}"
.temp 25
.option method=gear

Vdd vdd 0 {VDD}
Vclk clk_source 0 pulse({VDD} 0 {PERIOD_NS / 2}n {EDGE_NS}n {EDGE_NS}n {PERIOD_NS / 2 - EDGE_NS}n {PERIOD_NS}n)
Ven en_source 0 pwl(0 0 {start_ns - 10}n 0 {start_ns - 10 + EDGE_NS}n {VDD})
Vdec dec_source 0 pwl({pwl(columns[0], start_ns)})
Vovp ovp_source 0 pwl({pwl(columns[1], start_ns)})
Vtest test_source 0 pwl({pwl(columns[2], start_ns)})
Rclk clk_source clk 100
Ren en_source en 100
Rdec dec_source dec 100
Rovp ovp_source ovp 100
Rtest test_source test 100

Xdut vdd 0 clk en test dec ovp pump0 pump1 pump2 bleed loop_ctrl
Cpump0 pump0 0 5f
Cpump1 pump1 0 5f
Cpump2 pump2 0 5f
Cbleed bleed 0 5f

.control
set num_threads=1
save v(pump0) v(pump1) v(pump2) v(bleed)
tran 200p {cycles * PERIOD_NS}n
wrdata outputs.txt v(pump0) v(pump1) v(pump2) v(bleed)
quit
.endc
.end
"""
    with tempfile.TemporaryDirectory() as work:
        path = pathlib.Path(work)
        (path / "check.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "check.sp"], capture_output=True, text=True, cwd=path)
        output = path / "outputs.txt"
        log = result.stdout + result.stderr
        if result.returncode != 0 or not output.exists() or "too small" in log:
            raise RuntimeError(log)
        rows = [[float(word) for word in line.split()] for line in output.read_text().splitlines() if line.strip()]
    if not rows or rows[-1][0] < 0.999 * cycles * PERIOD_NS * 1e-9:
        raise RuntimeError("transient ended early")

    def sample(time_ns):
        row = min(rows, key=lambda entry: abs(entry[0] - time_ns * 1e-9))
        return [row[index] for index in (1, 3, 5, 7)]

    samples = []
    for index in range(len(sequence)):
        # Just before the falling edge that follows this cycle's edge
        falling_ns = (RESET_CYCLES + index + 1) * PERIOD_NS + PERIOD_NS / 2
        levels = sample(falling_ns - 0.5)
        bits = [int(level > VDD / 2) for level in levels]
        unknown = any(0.2 * VDD < level < 0.8 * VDD for level in levels)
        samples.append((bits[0] + 2 * bits[1] + 4 * bits[2], bits[3], unknown))
    reset_levels = sample(RESET_CYCLES * PERIOD_NS - 1.0)
    return samples, reset_levels


def test_loop_ctrl_netlist():
    build_netlist()
    samples, reset_levels = run_netlist(SEQUENCE)
    assert all(level < 0.2 * VDD for level in reset_levels), reset_levels
    expected = ctrl_cycle_model(SEQUENCE)
    for index, ((pump, bleed, unknown), (want_pump, want_bleed)) in enumerate(zip(samples, expected)):
        assert not unknown, f"cycle {index}: output between levels"
        assert (pump, bleed) == (want_pump, want_bleed), f"cycle {index}: {pump} {bleed}, expected {want_pump} {want_bleed}"


def test_loop_ctrl():
    code, log = run_bench()
    failures = re.search(r"^failures = (\d+)$", log, re.M)
    assert code == 0, log
    assert failures is not None, log
    assert int(failures.group(1)) == 0, log


if __name__ == "__main__":
    failed = 0
    for check in (test_loop_ctrl, test_loop_ctrl_netlist):
        try:
            check()
            print(f"{check.__name__}: pass")
        except (AssertionError, RuntimeError) as error:
            failed += 1
            print(f"{check.__name__}: FAIL {error}")
    sys.exit(1 if failed else 0)

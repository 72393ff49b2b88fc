# ----------------------------------------------------------------------------
# trim_common.py    decks, runs and readout of the trim benches
# ----------------------------------------------------------------------------
"""Decks, runs and readout of trim_search.py.

The model and loop benches reuse its runs and checks. The static decks
echo every bisection trial, simulated or decided from the seed, and the
trip point is taken here from those trials, so a window that holds no trip
point fails rather than giving its end. davgate_ctrl in its
d_cosim view can simulate only one transient in an ngspice process, so the
search is a deck of its own.
"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COSIM_VIEW = ROOT / "benches" / "ctrl_cosim.spice"
COSIM_IMAGE = ROOT / "build" / "ctrl" / "davgate_ctrl_cosim.vvp"

# Each trial runs two clock cycles from its operating point and reads DEC
# after the second falling edge. A single cycle put the trip point 0.06 to
# 0.12 mV higher on three samples, while a third cycle moved it by 0.03 mV.
# The latch's decision needs a tight step: at the default trtol of 7 and a
# 0.1 ns limit it followed numerical error rather than the input within a
# few millivolts of the trip point. With trtol at 1 the truncation error
# shortens the steps where the latch regenerates, and a 50 ps limit puts the
# trip point within 0.01 mV of a 10 ps reference (ss_cold sample 2), where
# 100 ps moved it by 0.15 mV (Design failures, section 3, item 16). KLU
# takes the same time points as the default solver in a quarter less time in
# the static decks. The search deck keeps the default solver, because with
# KLU its operating point failed gmin stepping at 6 of 40 ss_cold samples.
PERIOD_NS     = 20.0
FIRST_RISE_NS = 0.2

# falling edges each SAR trial is held, as in trim_sar
SETTLE_CYCLES = 3
READ_NS       = 30.7
MAX_STEP      = "50p"
STEP_OPTIONS  = "option trtol=1\n"

# Each offset is the full bisection, but only the trials within a margin of
# the seed are simulated, and the others are decided by their side of it.
# The decisions are not monotonic within about 0.15 mV of the trip point,
# so a narrower bisection could settle on another crossing. The seed is the
# preamplifier's balance point plus the latch's share, taken as the middle
# of its measured spread until the raw trip point has measured it. With the
# shielded trim columns the share was -3.7 to +1.4 mV over 20 samples at tt
# and ss_cold, and down to -4.9 mV at ff_hot before them, so the raw margin
# takes that spread with 1.3 mV to spare. At the found code the share had
# moved by at most 0.16 mV from code 0, so the decks at a found or fused code
# take the share measured at code 0 with the trim margin.
LATCH_SHARE_MV  = -1.75
RAW_WINDOW_MV   = 25.6
RAW_STEPS       = 9
RAW_MARGIN_MV   = 4.5
TRIM_WINDOW_MV  = 6.4
TRIM_STEPS      = 8
TRIM_MARGIN_MV  = 0.8

SAMPLE_TOLERANCE_MV = 0.01
RAIL_MARGIN         = 0.2

# A trial within about 0.15 mV of the trip point does not repeat its
# decision, and one within 0.1 mV left DEC at 1.18 V at the read (ss_cold).
NOISE_BAND_MV       = 0.2


class BenchError(Exception):
    """A run or its log that gives no trustworthy figure."""


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    temp: float


def setting_from_environment(environ=os.environ):
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
               if not environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    setting = Setting(Path(environ["SIGNOFF_DIR"]), Path(environ["SIGNOFF_HEADER"]),
                      Path(environ["SIGNOFF_NETLIST"]), float(environ["SIGNOFF_TEMP"]))
    for path in (setting.header, setting.netlist):
        if not path.is_file():
            raise BenchError(f"missing file {path}")
    return setting


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

def code_bits(code):
    """Pin levels (0 or 1) of TRIM0..TRIM5 for a code in two's complement."""
    if not -32 <= code <= 31:
        raise BenchError(f"trim code {code} outside -32 to 31")
    return [(code >> bit) & 1 for bit in range(6)]


def code_from_bits(bits):
    if len(bits) != 6 or any(bit not in (0, 1) for bit in bits):
        raise BenchError(f"not six code bits: {bits}")
    unsigned = sum(bit << index for index, bit in enumerate(bits))
    return unsigned - 64 if bits[5] else unsigned


COMMON = """\
* supply
vsupply    vdd_source    0 {vdd}
rsupply    vdd_source    vdd 0.5

* clock, rising edges at 0.2 ns and every 20 ns after
vclk       clk_source    0 pulse(0 {vdd} 0.2n 150p 150p 9.85n 20n)
rclk       clk_source    clk 50

* reference, IBO sourced into ovp's NMOS diode as on chip
xbias      vdd 0 ibp ibt ibb ibo vbg bias_gen
xload_ibb  ibb ibb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ibo  ibo ibo 0   0   sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* test inputs
vtp        tp_source     0 0.2
rtp        tp_source     tp 1k
vtn        tn_source     0 0.2
rtn        tn_source     tn 1k

* ladder senses, idle while TEST is high
vsense     sense_source  0 0.2
rv1        sense_source  v1 1k
rv2        sense_source  v2 1k

* test mode
vtest      test_source   0 {vdd}
rtest      test_source   test 1k

* loads, a flop and two gates with their wire on DEC, the pad on DOUT
cdec       dec           0 20f
cdout      dout          0 5p

xdut vdd 0 clk v1 v2 tp tn test core_search core_trim0 core_trim1 core_trim2
+ core_trim3 core_trim4 core_trim5 ibp ibt dec dout cmp_core
"""

TESTER_PINS = """\
* SEARCH and TRIM pins, levels set from .control
vsearch    search_source 0 0
rsearch    search_source core_search 1k
""" + "".join(f"vtrim{bit}     trim{bit}_source  0 0\nrtrim{bit}     trim{bit}_source  core_trim{bit} 1k\n"
              for bit in range(6))

SAR_PINS = """\
* davgate_ctrl drives SEARCH and the TRIM inputs of the core
ven        en_source     0 pwl(0 0 0.1n 0 0.2n {vdd})
ren        en_source     en 1k
vgo        go_source     0 pwl(0 0 0.1n 0 0.2n {vdd})
rgo        go_source     sar_go 1k
vovp       ovp           0 0
vfused     fused         0 0
xctrl vdd 0 clk en test dec ovp sar_go fused fused fused fused fused fused
+ pump_en0 pump_en1 pump_en2 bleed_en core_search sar_done
+ sar_code0 sar_code1 sar_code2 sar_code3 sar_code4 sar_code5
+ core_trim0 core_trim1 core_trim2 core_trim3 core_trim4 core_trim5
+ davgate_ctrl_cosim
"""


def _deck(title, setting, body, control, temp=None, klu=True):
    lines = [title, f'.include "{setting.header}"', f'.include "{setting.netlist}"',
             f'.include "{ROOT / "spice" / "bias_gen.spice"}"']
    if temp is not None:
        lines.append(f".temp {temp:g}")
    return ("\n".join(lines) + "\n\n" + COMMON + "\n" + body + "\n.control\nset num_threads=1\n"
            + ("option klu\n" if klu else "") + STEP_OPTIONS + control + ".endc\n\n.end\n")


OPERATING_POINT = """\
let supply = v(vdd_source)
let preamp_op = (v(xdut.outp) - v(xdut.outn)) * 1000
echo "supply_v $&supply"
echo "preamp_op_mv $&preamp_op"
"""


def balance_control(name):
    """Balance point of TP - TN in V, set as $name, by a secant over three
    operating points with CLK low and the latch in reset."""
    return f"""\
alter vtp dc = 0.2
op
let balance = v(xdut.outp) - v(xdut.outn)
set balance_old = "$&balance"
destroy all
set offset_old = 0
set offset_new = 0.001
let pass = 0
while pass < 2
  let tp_level = 0.2 + $offset_new
  set tp_value = "$&tp_level"
  alter vtp dc = $tp_value
  op
  let balance = v(xdut.outp) - v(xdut.outn)
  let offset_next = $offset_new - balance * ($offset_new - $offset_old) / (balance - $balance_old)
  set offset_old = $offset_new
  set balance_old = "$&balance"
  set offset_new = "$&offset_next"
  destroy all
  let pass = pass + 1
end
set {name} = $offset_new
let balance_mv = ${name} * 1000
echo "{name}_mv $&balance_mv"
"""


def code_control(code):
    lines = [f"alter vtrim{bit} dc = {'$vdd_level' if level else '0'}"
             for bit, level in enumerate(code_bits(code))]
    return "\n".join(lines) + "\n"


def bisection_control(window_mv, steps, read_ns, margin_mv, seed="$seed"):
    """Bisection of TP - TN from -window to +window, one transient a trial
    within the margin of the seed, the other trials decided by their side."""
    half, margin = window_mv / 1000, margin_mv / 1000
    return f"""\
let window_low = {seed} - {margin!r}
set window_low = "$&window_low"
let window_high = {seed} + {margin!r}
set window_high = "$&window_high"
set low = {-half!r}
set high = {half!r}
let step = 0
while step < {steps}
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  set decided = 0
  if middle > $window_high
    set decided = 1
    echo "inferred $middle high"
  end
  if middle < $window_low
    set decided = -1
    echo "inferred $middle low"
  end
  if $decided = 0
    let tp_level = 0.2 + $middle
    set tp_value = "$&tp_level"
    alter vtp dc = $tp_value
    tran 0.1n {read_ns:g}n 0 {MAX_STEP}
    let level = v(dec)[length(time) - 1]
    let half_supply = v(vdd_source)[length(time) - 1] / 2
    echo "trial $middle $&level"
    set decided = -1
    if level > half_supply
      set decided = 1
    end
    destroy all
  end
  if $decided = 1
    set high = $middle
  else
    set low = $middle
  end
  let step = step + 1
end
"""


def static_deck(setting, code, window_mv, steps, read_ns, margin_mv, latch_share_mv,
                 run_temp=None, check_temp=None):
    """Trip point with the code held on TRIM and SEARCH low.

    The operating point of the sample check is taken first, with TRIM at 0
    and TP = TN, at check_temp where that differs from the run's temperature.
    The bisection is seeded with the balance point at the code plus the
    latch's share.
    """
    control = "save v(dec) v(vdd_source) v(xdut.outp) v(xdut.outn)\n"
    if check_temp is not None:
        control += f"option temp={check_temp:g}\n"
    control += "op\n" + OPERATING_POINT + 'set vdd_level = "$&supply"\ndestroy all\n'
    if check_temp is not None and run_temp is not None:
        control += f"option temp={run_temp:g}\n"
    control += code_control(code) + balance_control("balance")
    control += f"let seed = $balance + {latch_share_mv / 1000!r}\nset seed = \"$&seed\"\n"
    control += bisection_control(window_mv, steps, read_ns, margin_mv)
    return _deck("trim static trip point of cmp_core", setting, TESTER_PINS, control)


def search_stop_ns(settle_cycles):
    """End of the search run, 3 ns after SAR_DONE rises.

    SAR_GO rises before the first falling edge (10.2 ns), two falling edges
    synchronise it, the search starts on the third (50.2 ns) and each of the
    six bits is held settle_cycles falling edges.
    """
    return FIRST_RISE_NS + PERIOD_NS / 2 + 2 * PERIOD_NS + 6 * settle_cycles * PERIOD_NS + 3.0


def search_deck(setting, settle_cycles, temp=None):
    view = COSIM_VIEW.read_text()
    if '"$ROOT/build/ctrl/davgate_ctrl_cosim.vvp"' not in view:
        raise BenchError(f"{COSIM_VIEW} does not name the image $ROOT/build/ctrl/davgate_ctrl_cosim.vvp")
    body = view.replace('"$ROOT/build/ctrl/davgate_ctrl_cosim.vvp"', '"./ctrl_cosim.vvp"') + "\n" + SAR_PINS
    saved = " ".join(f"v(sar_code{bit})" for bit in range(6))
    control = f"""\
save v(dec) v(vdd_source) v(xdut.outp) v(xdut.outn) v(sar_done) v(core_search) {saved}
tran 0.1n {search_stop_ns(settle_cycles):g}n 0 {MAX_STEP}
let supply = v(vdd_source)[0]
let preamp_op = (v(xdut.outp)[0] - v(xdut.outn)[0]) * 1000
echo "supply_v $&supply"
echo "preamp_op_mv $&preamp_op"
let half_supply = supply / 2
meas tran done_rise when v(sar_done)=half_supply rise=1
meas tran search_rise when v(core_search)=half_supply rise=1
meas tran search_fall when v(core_search)=half_supply fall=1
let last = length(time) - 1
let done_end = v(sar_done)[last]
echo "sar_done_end $&done_end"
"""
    for bit in range(6):
        control += f"let level = v(sar_code{bit})[last]\necho \"sar_code {bit} $&level\"\n"
    return _deck("trim SAR search of cmp_core with davgate_ctrl in d_cosim", setting, body, control, temp=temp, klu=False)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

LOG_FAULT = re.compile(r"^\s*(error\b|error:|fatal\b)|failed|timestep too small|aborted|"
                       r"no such vector|cannot open|can't find|unknown subckt|unable to|"
                       r"has already run|mismatched|transient op", re.I | re.M)


# ngspice falls back from dynamic to true gmin stepping after this warning,
# and a fallback that fails too ends in a transient op start, which is a fault
FALLBACK = re.compile(r"^\s*Warning: Dynamic gmin stepping failed\s*$", re.I)


def log_faults(text):
    return [line.strip() for line in text.splitlines()
            if LOG_FAULT.search(line) and not FALLBACK.match(line)]


def run_deck(setting, name, deck, minutes=10):
    """Runs ngspice on the deck in the run folder and returns its log."""
    folder = setting.folder
    deck_path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    log_path.write_text(done.stdout)
    check_log(name, done.stdout, done.returncode)
    return done.stdout


def check_log(name, text, returncode=0):
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {returncode}")
    if faults := log_faults(text):
        raise BenchError(f"{name}: {faults[0][:160]}")


def link_image(setting):
    """Links the Icarus image into the run folder under a lower-case name."""
    if not COSIM_IMAGE.is_file():
        raise BenchError(f"missing {COSIM_IMAGE}; build it from benches/ctrl_cosim.sv and rtl/")
    link = setting.folder / "ctrl_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM_IMAGE)


# ----------------------------------------------------------------------------
# Readout
# ----------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def one_value(text, key):
    found = re.findall(rf"(?m)^{key}\s+({NUMBER})\s*$", text)
    if len(found) != 1:
        raise BenchError(f"expected one '{key}' line in the log, found {len(found)}")
    return float(found[0])


def trials(text):
    """(TP - TN in V, DEC level in V) of every simulated bisection trial, in order."""
    found = [(float(diff), float(level))
             for diff, level in re.findall(rf"(?m)^trial\s+({NUMBER})\s+({NUMBER})\s*$", text)]
    if len(found) != len(re.findall(r"(?m)^trial\b", text)):
        raise BenchError("a trial line could not be read")
    return found


def inferred(text):
    """(TP - TN in V, True for high) of every trial decided from the seed."""
    found = [(float(diff), side == "high")
             for diff, side in re.findall(rf"(?m)^inferred\s+({NUMBER})\s+(high|low)\s*$", text)]
    if len(found) != len(re.findall(r"(?m)^inferred\b", text)):
        raise BenchError("an inferred trial line could not be read")
    return found


def trip_point(found, supply, steps, decided=()):
    """Trip point of TP - TN in V, the middle of the bisection's last bracket.

    A trial decides high above half the supply. Both decisions must occur
    among the simulated trials, or the window about the seed held no trip
    point. The trials decided from the seed make up the full count of steps.
    """
    if len(found) + len(decided) != steps:
        raise BenchError(f"{len(found) + len(decided)} trials in the log, expected {steps}")
    highs = [diff for diff, level in found if level > supply / 2]
    lows = [diff for diff, level in found if level <= supply / 2]
    if not highs or not lows:
        side = "above" if not highs else "below"
        raise BenchError(f"the trip point lies {side} the window: every trial decided alike")

    # The bisection closes in on the trip point, so its last bracket is set
    # by the last simulated trial of each decision.
    trip = (lows[-1] + highs[-1]) / 2

    # A trial within the noise band may decide either way, or leave DEC short
    # of a rail at the read. Anything beyond it is a fault of the run.
    band = NOISE_BAND_MV / 1000
    for diff, level in found:
        settled = level > (1 - RAIL_MARGIN) * supply or level < RAIL_MARGIN * supply
        if not settled and abs(diff - trip) > band:
            raise BenchError(f"DEC at {level:.3f} V, not settled, at TP - TN = {diff * 1000:.4f} mV")
    lows += [diff for diff, high in decided if not high]
    highs += [diff for diff, high in decided if high]
    if max(lows) - min(highs) > band:
        raise BenchError("the decisions are not monotonic in TP - TN")
    return trip


def search_code(text):
    """SAR_CODE read after SAR_DONE rose, with SAR_DONE still high."""
    supply = one_value(text, "supply_v")
    for name in ("done_rise", "search_rise", "search_fall"):
        if not re.search(rf"(?m)^{name}\s*=\s*{NUMBER}", text):
            raise BenchError(f"the measure {name} is missing")
    if one_value(text, "sar_done_end") < (1 - RAIL_MARGIN) * supply:
        raise BenchError("SAR_DONE is low at the end of the search run")
    levels = {int(bit): float(level) for bit, level in re.findall(rf"(?m)^sar_code\s+(\d)\s+({NUMBER})\s*$", text)}
    if sorted(levels) != list(range(6)):
        raise BenchError("SAR_CODE could not be read")
    bits = []
    for bit in range(6):
        if levels[bit] > (1 - RAIL_MARGIN) * supply:
            bits.append(1)
        elif levels[bit] < RAIL_MARGIN * supply:
            bits.append(0)
        else:
            raise BenchError(f"SAR_CODE{bit} at {levels[bit]:.3f} V, not a logic level")
    return code_from_bits(bits)


def same_sample(checks):
    """Fails unless every run gave the same preamplifier output at the check point."""
    values = list(checks.values())
    if max(values) - min(values) > SAMPLE_TOLERANCE_MV:
        listed = ", ".join(f"{name} {value:.5f} mV" for name, value in checks.items())
        raise BenchError(f"the runs do not hold one mismatch sample: {listed}")


def analysis_temperatures(text):
    return [float(value) for value in re.findall(rf"Doing analysis at TEMP = ({NUMBER})", text)]


def check_temperatures(name, text, expected):
    check_temperature_list(name, analysis_temperatures(text), expected)


def check_temperature_list(name, found, expected):
    if not found or any(abs(value - expected) > 0.01 for value in found):
        raise BenchError(f"{name}: analyses at {sorted(set(found))} C, expected {expected:g} C")

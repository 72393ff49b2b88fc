#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_params.py    block simulations for the real-number model
# ----------------------------------------------------------------------------
"""Runs the block decks of one corner and writes the model's parameter file."""

import math
import os
import re
import sys
import time
from pathlib import Path

import trim_common as common

ROOT = common.ROOT
SPICE = ROOT / "spice"
PARAMETER_FILE = "model_params.txt"

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# Tap of every GAIN code, in ladder units above VSS, so M = 120 / k
LADDER_TAPS = (12, 10, 8, 6, 5, 4, 3, 2)
LADDER_CODE_M40 = 6

# Names and order of the parameter file that model/davgate.sv reads. Every
# current is positive in the direction named: the idle pump's into BIAS, the
# bleed's out of BIAS.
PARAMETERS = (
    ["temp_c", "vdd_v", "vdd3_v",
     "pump_open_v", "pump_rout_ohm", "pump_off_a",
     "cmp_trip_v", "cmp_kick_v1_v", "cmp_kick_v2_v",
     "ladder_rl1_ohm"]
    + [f"ladder_sense_ohm_{code}" for code in range(8)]
    + [f"ladder_a2_ohm_{code}" for code in range(8)]
    + ["ladder_a2_c_f", "a2_tau_s",
       "bleed_a", "bleed_off_a",
       "ovp_trip_v", "ovp_div_ohm",
       "bias_c_f"])

# Pump loads, one chain at two held bias levels and the idle pump
PUMP_BIAS_LOW_V  = 8.5
PUMP_BIAS_HIGH_V = 10.0
PUMP_OFF_BIAS_V  = 9.0
PUMP_STOP_NS     = 445
PUMP_FROM_NS     = 285

# Eight cycles are averaged. Over 285 to 445 ns the means came within 0.1 %
# of those over sixteen cycles to 605 ns at tt, ss_cold and ff_hot.
#
# The means of both halves of the averaging window must agree this closely,
# or the chain had not settled from its rest state. Each half must span whole
# clock cycles from a rising edge, because a half cycle more or less moved a
# mean by 6 %.
PUMP_SETTLE_TOLERANCE = 0.01

BLEED_BIAS_V     = 9.0
LADDER_A1_A      = 1e-6
LADDER_AC_HZ     = 10e6
BIAS_AC_HZ       = 10e6
A2_STEP_A        = 0.4e-6
A2_STEP_NS       = 10.0
A2_STOP_NS       = 80.0
A2_SETTLE_SHARE  = 0.005
SENSE_EDGES      = range(60, 70)
SENSE_STOP_NS    = 1405
OVP_RAMP_START_V = 9.9
OVP_RAMP_STOP_V  = 10.4


class ParameterError(Exception):
    """A parameter set that cannot be written or read back."""


def thevenin(first, second):
    """Open voltage and output resistance from two (voltage, current) points
    of a source whose current falls as its load voltage rises."""
    (v_first, i_first), (v_second, i_second) = first, second
    if v_first == v_second or i_first == i_second:
        raise ParameterError("two distinct load points are needed for a Thevenin fit")
    resistance = (v_second - v_first) / (i_first - i_second)
    if resistance <= 0:
        raise ParameterError(f"output resistance {resistance:.4g} ohm is not positive")
    return v_first + i_first * resistance, resistance


def write_parameters(folder, values, corner):
    """Writes the parameter file into the folder and returns the values in file order."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ParameterError("missing " + ", ".join(missing))
    unknown = sorted(set(values) - set(PARAMETERS))
    if unknown:
        raise ParameterError("unknown " + ", ".join(unknown))
    ordered = {}
    for name in PARAMETERS:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} is not a finite number: {value!r}")
        ordered[name] = float(value)
    width = max(len(name) for name in PARAMETERS)
    lines = [f"# davgate model parameters, corner {corner}"]
    lines += [f"{name:<{width}} = {value:.9e}" for name, value in ordered.items()]
    Path(folder, PARAMETER_FILE).write_text("\n".join(lines) + "\n")
    return ordered


LINE = re.compile(rf"^(\w+)\s*=\s*({common.NUMBER})$")


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        found = LINE.match(line)
        if not found:
            raise ParameterError(f"{path}:{number}: unreadable line '{line}'")
        name = found.group(1)
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        values[name] = float(found.group(2))
    if missing := [name for name in PARAMETERS if name not in values]:
        raise ParameterError(f"{path}: missing " + ", ".join(missing))
    if unknown := sorted(set(values) - set(PARAMETERS)):
        raise ParameterError(f"{path}: unknown " + ", ".join(unknown))
    return values


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck(title, setting, blocks, body, control, netlist=False):
    """A deck on the corner's header, with the blocks from the project's spice/."""
    lines = [title, f'.include "{setting.header}"']
    if netlist:
        lines.append(f'.include "{setting.netlist}"')
    lines += [f'.include "{SPICE / (block + ".spice")}"' for block in blocks]
    return ("\n".join(lines) + "\n\n" + body + "\n.control\nset num_threads=1\n" + control
            + ".endc\n\n.end\n")


SUPPLY = """\
vsupply    vdd_source    0 {vdd}
rsupply    vdd_source    vdd 0.5
vsupply3   vdd3_source   0 {vdd_pump}
rsupply3   vdd3_source   vdd3 0.5
"""

# receiving diodes as drawn in cmp_core, bleed and ovp
BIAS_GEN_LOADS = """\
xbias      vdd 0 ibp ibt ibb ibo vbg bias_gen
xload_ibp  ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_ibt  ibt ibt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19 l=4 ad=5.51 as=5.51 pd=38.58 ps=38.58
xload_ibo  ibo ibo 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
"""


def rest_state(pump, bias_node, bias, statement=".ic"):
    """Chain nodes gated off at their regulation levels, as in pump_rest.spice."""
    lines = [f"{statement} v({pump}.xchain{chain}.n{node})="
             f"{{vdd_pump + {node - 1} * ({bias!r} - vdd_pump) / 5}}"
             for chain in range(3) for node in range(1, 6)]
    return "\n".join(lines + [f"{statement} v({bias_node})={bias!r}"]) + "\n"


PUMP_DUT = """\
.subckt model_pump_dut VDD VDD3 VSS CLK EN0 EN1 EN2 BIAS_SOURCE
xdrv  VDD VDD3 VSS CLK EN0 EN1 EN2 ph1_0 ph2_0 pg1_0 pg2_0 ph1_1 ph2_1 pg1_1 pg2_1
+ ph1_2 ph2_2 pg1_2 pg2_2 pump_drv
xpump VDD3 VSS bias ph1_0 ph2_0 pg1_0 pg2_0 ph1_1 ph2_1 pg1_1 pg2_1
+ ph1_2 ph2_2 pg1_2 pg2_2 pump
rbias bias BIAS_SOURCE 10
cpad  bias VSS 2p
.ends model_pump_dut
"""

PUMP_CASES = (("low", PUMP_BIAS_LOW_V, "run"), ("high", PUMP_BIAS_HIGH_V, "run"),
              ("off", PUMP_OFF_BIAS_V, "low"))


def pump_deck(setting):
    body = PUMP_DUT + """
* 50 MHz, rising edges at 5 ns + k 20 ns
vclk       clk_source    0 pulse(0 {vdd} 5n 150p 150p 9.85n 20n)
rclk       clk_source    clk 50

* chain 0 enable, high from 15.5 ns as loop_ctrl sets it
vrun       run_source    0 pwl(0 0 15.5n 0 15.65n {vdd})
rrun       run_source    run 1k
rlow       low           0 1k
"""
    control = "save " + " ".join(f"i(vbias_{name})" for name, _, _ in PUMP_CASES) + "\n"
    control += f"tran 0.5n {PUMP_STOP_NS}n\n"
    middle = (PUMP_FROM_NS + PUMP_STOP_NS) / 2
    for name, bias, enable in PUMP_CASES:
        # Each case has rails of its own, so no case moves another's figures.
        body += f"""
* chain 0 {'enabled' if enable == 'run' else 'and every other chain off'}, BIAS held at {bias:g} V
vdd_{name}       vdd_{name}_source  0 {{vdd}}
rdd_{name}       vdd_{name}_source  vdd_{name} 0.5
vdd3_{name}      vdd3_{name}_source 0 {{vdd_pump}}
rdd3_{name}      vdd3_{name}_source vdd3_{name} 0.5
x{name}          vdd_{name} vdd3_{name} 0 clk {enable} low low bias_{name}_source model_pump_dut
vbias_{name}     bias_{name}_source 0 {bias!r}
"""
        body += rest_state(f"x{name}.xpump", f"x{name}.bias", bias)
        for part, start, stop in (("", PUMP_FROM_NS, PUMP_STOP_NS), ("_early", PUMP_FROM_NS, middle),
                                  ("_late", middle, PUMP_STOP_NS)):
            control += (f"meas tran i_{name}{part} avg i(vbias_{name}) from={start:g}n to={stop:g}n\n"
                        f'echo "pump_{name}{part} $&i_{name}{part}"\n')
    return deck("model pump unit and idle pump", setting, ["pump_drv", "pump"], body, control)


def comparator_deck(setting):
    """The static trip-point deck of the trim benches, moved to V1 and V2 with TEST low.

    vtp then drives V1, so the bisection sweeps V1 - V2 about 0.2 V, and TP and
    TN rest on the idle source.
    """
    text = common.static_deck(setting, 0, common.RAW_WINDOW_MV, common.RAW_STEPS, common.READ_NS,
                              common.RAW_MARGIN_MV, common.LATCH_SHARE_MV)
    for old, new in (("rtp        tp_source     tp 1k", "rtp        tp_source     v1 1k"),
                     ("rtn        tn_source     tn 1k", "rtn        tn_source     v2 1k"),
                     ("rv1        sense_source  v1 1k", "rv1        sense_source  tp 1k"),
                     ("rv2        sense_source  v2 1k", "rv2        sense_source  tn 1k"),
                     ("vtest      test_source   0 {vdd}", "vtest      test_source   0 0")):
        if text.count(old) != 1:
            raise common.BenchError(f"the static deck of trim_common.py has no line '{old}'")
        text = text.replace(old, new)
    return text


# Sense nodes with their own sources, the clock running
SENSE_SOURCES = """\
xbias      vdd 0 ibp ibt ibb ibo vbg bias_gen
xload_ibo  ibo ibo 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* APD1 and APD2 as their photocurrents and capacitances at regulation
ia1        0 a1 dc {photo!r}
ca1        vdd3 a1 1p
ia2        0 a2 dc {multiplied!r}
ca2        bias a2 1p
vbias      bias 0 9.2
"""


def sense_deck(setting):
    """V1 and V2 at every rising edge against their operating points.

    The comparator's kickback leaves V1, which sees RL1 and APD1's 1 pF,
    displaced at the moment of decision, where the static trip point holds
    V1 on a source. The displacement settles with RL1 times 1 pF, about
    200 ns, so the edges read are those after 1.2 us.
    """
    pins = LADDER_PINS.replace("vclk       clk           0 0",
                               "vclk       clk_source    0 pulse(0 {vdd} 5n 150p 150p 9.85n 20n)\n"
                               "rclk       clk_source    clk 50")
    if pins == LADDER_PINS:
        raise common.BenchError("LADDER_PINS holds no idle clock to replace")
    body = SUPPLY + SENSE_SOURCES.format(photo=LADDER_A1_A,
                                         multiplied=LADDER_A1_A * 120 / LADDER_TAPS[LADDER_CODE_M40]) + pins
    control = f"""\
op
let supply = v(vdd_source)
set vdd_level = "$&supply"
destroy all
{code_control(LADDER_CODE_M40)}op
let v1_op = v(v1)
let v2_op = v(v2)
echo "sense_op $&v1_op $&v2_op"
destroy all
save v(v1) v(v2)
tran 0.5n {SENSE_STOP_NS:g}n
"""
    for edge in SENSE_EDGES:
        at = 5 + 20 * edge
        control += (f"meas tran v1_{edge} find v(v1) at={at:g}n\nmeas tran v2_{edge} find v(v2) at={at:g}n\n"
                    f'echo "sense_edge $&v1_{edge} $&v2_{edge}"\n')
    return deck("model sense nodes at the comparator's decision", setting, ["bias_gen", "gain_ladder"],
                body, control, netlist=True)


LADDER_PINS = """\
* GAIN pins, levels set from .control
vgain0     gain0_source  0 0
rgain0     gain0_source  gain0 1k
vgain1     gain1_source  0 0
rgain1     gain1_source  gain1 1k
vgain2     gain2_source  0 0
rgain2     gain2_source  gain2 1k
xladder    vdd 0 a1 a2 v1 v2 gain0 gain1 gain2 gain_ladder

* comparator on the senses, clock low, TEST low, trim 0
vclk       clk           0 0
vlow       low           0 0
xcmp       vdd 0 clk v1 v2 low low low low low low low low low low ibp ibt dec dout cmp_core
cdec       dec           0 20f
"""


def code_control(code):
    return "".join(f"alter vgain{bit} dc = {'$vdd_level' if (code >> bit) & 1 else '0'}\n"
                   for bit in range(3))


def ladder_deck(setting):
    body = SUPPLY + BIAS_GEN_LOADS + LADDER_PINS + f"""
* APD currents
ia1        0 a1 dc {LADDER_A1_A!r}
ia2        0 a2 dc 1u ac 1
"""
    control = 'op\nlet supply = v(vdd_source)\nset vdd_level = "$&supply"\ndestroy all\n'
    for code, tap in enumerate(LADDER_TAPS):
        control += code_control(code) + f"alter ia2 dc = {120 / tap * 1e-6!r}\nop\n"
        control += "".join(f"let {node}_level = v({node})\n" for node in ("a1", "v1", "a2", "v2"))
        control += f'echo "ladder {code} $&a1_level $&v1_level $&a2_level $&v2_level"\ndestroy all\n'

    # the last op leaves ia2 at code 7's level, so the AC run resets it
    tap = LADDER_TAPS[LADDER_CODE_M40]
    control += code_control(LADDER_CODE_M40) + f"alter ia2 dc = {120 / tap * 1e-6!r}\n"
    control += f"ac lin 1 {LADDER_AC_HZ:g} {LADDER_AC_HZ:g}\n"
    control += f"let a2_c = imag(1 / v(a2)) / (2 * pi * {LADDER_AC_HZ:g})\n"
    control += 'let a2_c_real = real(a2_c)\necho "ladder_a2_c $&a2_c_real"\n'
    return deck("model gain ladder at every code", setting, ["bias_gen", "gain_ladder"], body, control,
                netlist=True)


def a2_deck(setting):
    body = SUPPLY + BIAS_GEN_LOADS + LADDER_PINS + f"""
.include "{ROOT / 'benches' / 'apd_pair.spice'}"

* APD pair on a held bias, and a small step of APD2's current
vbias      bias_source   0 9.2
rbias      bias_source   bias 10
xapd       vdd3 bias a1 a2 apd_pair
istep      bias a2 pwl(0 0 {A2_STEP_NS:g}n 0 {A2_STEP_NS + 0.1:g}n {A2_STEP_A!r})
"""
    # Under signoff's ngspice settings every point of the sweep starts with gmin
    # stepping, so the sweep is coarse and the crossing interpolated.
    start_ns = A2_STEP_NS + 0.05
    control = f"""\
op
let supply = v(vdd_source)
set vdd_level = "$&supply"
destroy all
{code_control(LADDER_CODE_M40)}save v(v1) v(v2) v(a2) v(bias) v(bias_source)
dc vbias 8.5 10.3 0.05
meas dc bias_source_v find v(bias_source) when v(v2)=v(v1)
meas dc bias_reg_v find v(bias) when v(v2)=v(v1)
echo "a2_bias $&bias_reg_v"
set bias_level = "$&bias_source_v"
destroy all
alter vbias dc = $bias_level
tran 20p {A2_STOP_NS:g}n 0 50p
meas tran a2_start find v(a2) at={A2_STEP_NS - 0.1:g}n
meas tran a2_before find v(a2) at={A2_STOP_NS - 10:g}n
meas tran a2_end find v(a2) at={A2_STOP_NS:g}n
let a2_level = a2_start + 0.632120559 * (a2_end - a2_start)
meas tran a2_cross when v(a2)=$&a2_level rise=1 from={start_ns:g}n
echo "a2_step $&a2_start $&a2_before $&a2_end $&a2_cross"
"""
    return deck("model A2 settling at M = 40", setting, ["bias_gen", "gain_ladder"], body, control,
                netlist=True)


def bleed_deck(setting):
    body = SUPPLY + BIAS_GEN_LOADS + f"""
* BLEED_EN rises 0.5 ns after the falling edge at 200 ns
ven        en_source     0 pwl(0 0 200.5n 0 200.65n {{vdd}})
ren        en_source     bleed_en 1k
xbleed     vdd vdd3 0 bias bleed_en ibb bleed
rbias      bias bias_source 10
vbias      bias_source   0 {BLEED_BIAS_V!r}
"""
    control = """\
save i(vbias)
tran 0.5n 405n
meas tran bleed_off avg i(vbias) from=100n to=200n
meas tran bleed_on avg i(vbias) from=305n to=405n
echo "bleed $&bleed_off $&bleed_on"
"""
    return deck("model bleed on and off", setting, ["bias_gen", "bleed"], body, control)


def ovp_deck(setting):
    ramp_us = 1 + (OVP_RAMP_STOP_V - OVP_RAMP_START_V) / 0.1
    body = SUPPLY + BIAS_GEN_LOADS + f"""
vclk       clk_source    0 pulse(0 {{vdd}} 5n 150p 150p 9.85n 20n)
rclk       clk_source    clk 50

* 1 us held, then the slow ramp of ovp_trip, 2 mV a cycle
vbias      bias_source   0 pwl(0 {OVP_RAMP_START_V!r} 1u {OVP_RAMP_START_V!r} {ramp_us:g}u {OVP_RAMP_STOP_V!r})
rbias      bias_source   bias 10
xovp       vdd 0 clk bias vbg ibo ovp ovp

* loop_ctrl register input and wire
xload_up   ovp_load ovp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_dn   ovp_load ovp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_ovp  ovp           0 15f
cwire_bias bias          0 60f
"""
    control = f"""\
op
let divider = v(bias) / -i(vbias)
echo "ovp_divider $&divider"
destroy all
save v(bias) v(ovp) v(vdd)
tran 0.2n {ramp_us:g}u
let ovp_level = v(ovp) / v(vdd)
meas tran ovp_held find ovp_level at=0.99u
meas tran trip_v find v(bias) when ovp_level=0.5 rise=1 from=1u
echo "ovp_trip $&ovp_held $&trip_v"
"""
    return deck("model ovp trip and divider", setting, ["bias_gen", "ovp"], body, control)


def wire_load(name):
    """A wire capacitor on BIAS in davgate.spice, in farads as written there."""
    text = (SPICE / "davgate.spice").read_text()
    found = re.findall(rf"(?im)^{name}\s+BIAS\s+VSS\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise common.BenchError(f"davgate.spice has no single line '{name} BIAS VSS value'")
    return found[0]


def bias_ac_deck(setting):
    body = SUPPLY + BIAS_GEN_LOADS + f"""
* every block on BIAS idle, clock low, enables low
vclk       clk           0 0
vlow       low           0 0
xdrv       vdd vdd3 0 clk low low low ph1_0 ph2_0 pg1_0 pg2_0 ph1_1 ph2_1 pg1_1 pg2_1
+ ph1_2 ph2_2 pg1_2 pg2_2 pump_drv
xpump      vdd3 0 bias ph1_0 ph2_0 pg1_0 pg2_0 ph1_1 ph2_1 pg1_1 pg2_1
+ ph1_2 ph2_2 pg1_2 pg2_2 pump
xbleed     vdd vdd3 0 bias low ibb bleed
xovp       vdd 0 clk bias vbg ibo ovp ovp
cw_bias    bias          0 {wire_load("cw_bias")}

vbias      bias          0 dc {PUMP_OFF_BIAS_V!r} ac 1
"""
    body += rest_state("xpump", "bias", PUMP_OFF_BIAS_V, ".nodeset")
    control = f"""\
ac lin 1 {BIAS_AC_HZ:g} {BIAS_AC_HZ:g}
let bias_c = -imag(i(vbias)) / (2 * pi * {BIAS_AC_HZ:g})
let bias_c_real = real(bias_c)
echo "bias_c $&bias_c_real"
"""
    return deck("model capacitance on BIAS", setting, ["bias_gen", "pump_drv", "pump", "bleed", "ovp"],
                body, control)


# ----------------------------------------------------------------------------
# Readout
# ----------------------------------------------------------------------------

def numbers(text, key, count):
    found = re.findall(rf"(?m)^{key}((?:\s+{common.NUMBER})+)\s*$", text)
    if len(found) != 1:
        raise common.BenchError(f"expected one '{key}' line in the log, found {len(found)}")
    values = [float(value) for value in found[0].split()]
    if len(values) != count:
        raise common.BenchError(f"'{key}' holds {len(values)} numbers, expected {count}")
    return values


def pump_values(text):
    means = {}
    for name, bias, _ in PUMP_CASES:
        whole = common.one_value(text, f"pump_{name}")
        early = common.one_value(text, f"pump_{name}_early")
        late = common.one_value(text, f"pump_{name}_late")
        if name != "off" and abs(early - late) > PUMP_SETTLE_TOLERANCE * abs(whole):
            raise common.BenchError(f"pump at {bias:g} V not settled: {early * 1e6:.3f} uA in the "
                                    f"first half of the window, {late * 1e6:.3f} uA in the second")
        means[name] = whole
    v_open, r_out = thevenin((PUMP_BIAS_LOW_V, means["low"]), (PUMP_BIAS_HIGH_V, means["high"]))
    return {"pump_open_v": v_open, "pump_rout_ohm": r_out, "pump_off_a": means["off"]}


def ladder_values(text):
    values = {}
    for code, tap in enumerate(LADDER_TAPS):
        a1, v1, a2, v2 = numbers(text, f"ladder {code}", 4)
        current = 120 / tap * 1e-6
        if code == 0:
            values["ladder_rl1_ohm"] = v1 / LADDER_A1_A
        values[f"ladder_sense_ohm_{code}"] = v2 / current
        values[f"ladder_a2_ohm_{code}"] = a2 / current
    values["ladder_a2_c_f"] = common.one_value(text, "ladder_a2_c")
    if values["ladder_a2_c_f"] <= 0:
        raise common.BenchError(f"capacitance at A2 of {values['ladder_a2_c_f']:.4g} F is not positive")
    return values


def a2_values(text):
    start, before, end, cross = numbers(text, "a2_step", 4)
    step = end - start
    if step <= 0:
        raise common.BenchError(f"A2 moved by {step * 1e3:.4f} mV on a rising current step")
    if abs(end - before) > A2_SETTLE_SHARE * step:
        raise common.BenchError("A2 had not settled by the end of the step run")
    return {"a2_tau_s": cross - (A2_STEP_NS + 0.05) * 1e-9}


def bleed_values(text):
    off, on = numbers(text, "bleed", 2)
    return {"bleed_a": -on, "bleed_off_a": -off}


def ovp_values(text):
    held, trip = numbers(text, "ovp_trip", 2)
    if held > 0.1:
        raise common.BenchError("OVP is high before the ramp starts")
    return {"ovp_trip_v": trip, "ovp_div_ohm": common.one_value(text, "ovp_divider")}


def bias_values(text):
    capacitance = common.one_value(text, "bias_c")
    if capacitance <= 0:
        raise common.BenchError(f"capacitance on BIAS of {capacitance:.4g} F is not positive")
    return {"bias_c_f": capacitance}


def sense_values(text):
    v1_op, v2_op = numbers(text, "sense_op", 2)
    edges = re.findall(rf"(?m)^sense_edge\s+({common.NUMBER})\s+({common.NUMBER})\s*$", text)
    if len(edges) != len(SENSE_EDGES):
        raise common.BenchError(f"expected {len(SENSE_EDGES)} 'sense_edge' lines, found {len(edges)}")
    v1 = sum(float(first) for first, _ in edges) / len(edges)
    v2 = sum(float(second) for _, second in edges) / len(edges)
    return {"cmp_kick_v1_v": v1 - v1_op, "cmp_kick_v2_v": v2 - v2_op}


def comparator_values(text):
    supply = common.one_value(text, "supply_v")
    trip = common.trip_point(common.trials(text), supply, common.RAW_STEPS, common.inferred(text))
    return {"cmp_trip_v": trip}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# name, deck, readout, time-out in minutes
BLOCKS = (
    ("pump",       pump_deck,       pump_values,       10),
    ("comparator", comparator_deck, comparator_values, 10),
    ("sense",      sense_deck,      sense_values,      10),
    ("ladder",     ladder_deck,     ladder_values,     5),
    ("a2",         a2_deck,         a2_values,         5),
    ("bleed",      bleed_deck,      bleed_values,      5),
    ("ovp",        ovp_deck,        ovp_values,        5),
    ("bias_c",     bias_ac_deck,    bias_values,       5),
)


def measure(setting, corner, report):
    values = {"temp_c": setting.temp}
    for name, variable in (("vdd_v", "SIGNOFF_VDD"), ("vdd3_v", "SIGNOFF_VDD_PUMP")):
        if not os.environ.get(variable):
            raise common.BenchError(f"not set: {variable}")
        values[name] = float(os.environ[variable])
    for name, make, read, minutes in BLOCKS:
        started = time.monotonic()
        text = common.run_deck(setting, name, make(setting), minutes=minutes)
        common.check_temperatures(name, text, setting.temp)
        values.update(read(text))
        report(f"{name}: {time.monotonic() - started:.1f} s")
    return write_parameters(setting.folder, values, corner)


def run_command(tool, measure, errors=(), number="{:.6e}"):
    """Runs measure(setting, corner, report) as a command bench of signoff and
    prints its figures, or returns 1 with the reason on stderr."""
    def report(line):
        print(f"{tool}: {line}", file=sys.stderr)

    try:
        setting = common.setting_from_environment()
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise common.BenchError("not set: SIGNOFF_CORNER")
        figures = measure(setting, corner, report)
    except (common.BenchError, ParameterError, *errors) as problem:
        report(str(problem))
        return 1
    for name, value in figures.items():
        print(f"{name} = {number.format(value)}")
    return 0


def main():
    return run_command("model_params", measure)


if __name__ == "__main__":
    sys.exit(main())

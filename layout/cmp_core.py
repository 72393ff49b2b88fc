#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cmp_core.py    draws the comparator core as GDS
# ----------------------------------------------------------------------------

import argparse
import fnmatch
import math
import sys
from collections import defaultdict

import gdstk

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

# Each row must agree with spice/cmp_core.spice, which the script checks
# before it draws. Keys are SUBCIRCUIT/device or a pattern of core instances.
SIZES = {
    # key                       w       l      fingers
    "cmp_core_inv/xp":        (0.84,   0.15,  1),
    "cmp_core_inv/xn":        (0.42,   0.15,  1),
    "cmp_core_inv_x3/xp":     (2.52,   0.15,  1),
    "cmp_core_inv_x3/xn":     (1.26,   0.15,  1),
    "cmp_core_inv_x10/xp":    (8.4,    0.15,  2),
    "cmp_core_inv_x10/xn":    (4.2,    0.15,  1),
    "cmp_core_inv_x33/xp":    (28,     0.15,  4),
    "cmp_core_inv_x33/xn":    (14,     0.15,  2),
    "cmp_core_nand2/xn?":     (0.84,   0.15,  1),
    "cmp_core_nand2/xp?":     (0.84,   0.15,  1),
    "cmp_core_inv_cas/xp":    (0.84,   0.15,  1),
    "cmp_core_inv_cas/xn":    (0.84,   0.15,  1),
    "xmux_*":                 (1,      0.15,  1),
    "xtail*":                 (10,     2,     1),
    "xunit*":                 (1,      4,     1),
    "xcas_src?":              (1,      4,     1),
    "xcas_mirror?":           (10,     2,     1),
    "xcas_diode?":            (16,     4,     4),
    "xin_??":                 (10,     0.5,   2),
    "xsteer_*":               (1,      0.35,  1),
    "xlatch_in?":             (8,      0.5,   1),
    "xfire_?":                (4,      0.15,  1),
    "xlatch_p?":              (16,     0.5,   4),
    "xlatch_n?":              (4,      1,     1),
    "xreset_??":              (0.5,    0.15,  1),
    "xrload_??":              (0.69,   43,    1),
    "xcas_cap":               (15,     15,    1),
}

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype) as Magic's cifinput reads them
# ----------------------------------------------------------------------------

NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
MET3TXT = (70, 5)
VIA3    = (70, 44)
MET4    = (71, 20)
MET4TXT = (71, 5)
RPM     = (86, 20)
CAPM    = (89, 44)
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)
LVTN    = (125, 44)

# ----------------------------------------------------------------------------
# Drawing pitches, um
# ----------------------------------------------------------------------------

SD        = 0.5     # source or drain stripe between gates
TAP_W     = 0.5
HEAD      = 0.35    # gate contact head
HEAD_GAP  = 0.3     # diffusion to gate head
PIN_DOWN  = 0.4     # source and drain pins below the diffusion
STRIP     = 0.32    # metal2 riser
TRACK     = 0.4     # metal3 track
RAIL      = 1.0     # metal3 track of VDD and VSS
TRACK_GAP = 0.4
QUIET_GAP = 2.0     # around columns of the nets below
SHIELD_GAP = 0.8   # quiet track to its shields
SPINE     = 0.4     # metal4 column
SPINE_GAP = 0.4
ROW_GAP   = 1.0     # row edge to first track
SEGMENT   = 3.0     # between device groups of one row

# Preamp, latch and clock nets run between VSS shields in the channels and
# with wide spacing in the spine. In the spine each half of the comparator is
# ordered as a mirror of the other about latch_p and latch_n, so every column
# has its twin's neighbours. In the channels twins sit next to each other, so
# their risers are equally long, and the tracks of twins start and end
# together. A few fF of coupling from drain_p into latch_n alone put the trip
# point 13 mV off, and a switching net beside a preamp output, which settles
# in about 8 ns, would carry one decision into the next.
QUIET = """VSS inp outn top_p drain_p latch_p latch_n drain_n top_n outp inn VDD
           tail V1 V2 TP TN clk_n CLK set_n reset_n q q_n""".split()
CHANNEL = """VSS latch_p latch_n drain_p drain_n top_p top_n outn outp inp inn VDD
             tail V1 V2 TP TN clk_n CLK set_n reset_n q q_n""".split()

# Trim group columns stand between metal4 shields on VDD, the rail of every
# trim channel. Beside the drivers' gate columns they took 6 to 14 fF, and a
# gate edge then moved a group's charge by more than its few units restore
# before the next decision.
GROUPS = "group0 group1 group2 group3 group4 group5 group_fixed group_half half_mid".split()

POWER = ("VDD", "VSS")
PORTS = ("VDD VSS CLK V1 V2 TP TN TEST SEARCH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 "
         "TRIM5 IBP IBT DEC DOUT").split()

library = gdstk.Library("cmp_core", unit=1e-6, precision=5e-9)
top_cell = library.new_cell("cmp_core")
cell = top_cell


def snap(value):
    return round(value * 200) / 200


mirror_axis = None


def box(layer, x0, y0, x1, y1):
    if mirror_axis is not None:
        x0, x1 = 2 * mirror_axis - x1, 2 * mirror_axis - x0
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0],
                         texttype=layer[1]))


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

class Device:
    def __init__(self, name, model, nets, params):
        self.name = name
        self.model = model
        self.nets = nets
        self.params = params
        self.w, self.l, self.fingers = 0, 0, 1


def read_schematic(path):
    """Flat device list of cmp_core, with the kit's devices only."""
    lines = []
    for raw in open(path):
        raw = raw.split(";")[0].rstrip()
        if not raw or raw.lstrip().startswith("*"):
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    subckts, current = {}, None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            subckts[current] = (words[2:], [])
        elif key == ".ends":
            current = None
        elif current:
            subckts[current][1].append(words)

    devices = []

    def expand(name, prefix, mapping):
        for words in subckts[name][1]:
            instance = words[0].lower()
            if instance[0] != "x":
                continue
            params = dict(word.lower().split("=") for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1].lower()
            nets = [mapping.get(node, prefix + node) for node in nodes[:-1]]
            if model in subckts:
                inner = dict(zip(subckts[model][0], nets))
                expand(model, prefix + instance + "_", inner)
                continue
            device = Device(prefix + instance, model, nets, params)
            device.key = (name + "/" + instance) if prefix else instance
            devices.append(device)

    ports = subckts["cmp_core"][0]
    expand("cmp_core", "", {port: port for port in ports})
    return ports, devices


def apply_sizes(devices):
    for device in devices:
        subckt, _, instance = device.key.rpartition("/")
        for key, size in SIZES.items():
            scope, _, pattern = key.rpartition("/")
            if scope == subckt and fnmatch.fnmatch(instance, pattern):
                break
        else:
            sys.exit(f"cmp_core.py: no size row for {device.key}")
        device.w, device.l, device.fingers = size
        drawn = {"w": device.w, "l": device.l}
        for name, value in drawn.items():
            if name in device.params and abs(float(device.params[name]) - value) > 1e-6:
                sys.exit(f"cmp_core.py: {device.name} has {name}={device.params[name]} "
                         f"in the schematic, row '{key}' draws {value}")


# ----------------------------------------------------------------------------
# Pins and routing channels
# ----------------------------------------------------------------------------

class Row:
    def __init__(self, name):
        self.name = name
        self.pins = {"up": [], "down": []}
        self.top = 0
        self.bottom = 0


def pin(row, x, y, side, net):
    if mirror_axis is not None:
        x = 2 * mirror_axis - x
    row.pins[side].append((x, y, net))


def via_stack_met1(x, y):
    """met1 pad with via1 and the foot of a metal2 riser."""
    square(MET1, x, y, 0.32)
    square(VIA1, x, y, 0.15)
    square(MET2, x, y, 0.32)


def track_width(net):
    return RAIL if net in POWER else TRACK


def gap_between(first, second):
    quiet = [net for net in (first, second) if net in QUIET and net not in POWER]
    return QUIET_GAP if quiet else TRACK_GAP


PAIRS = [("latch_p", "latch_n"), ("drain_p", "drain_n"), ("top_p", "top_n"),
         ("outn", "outp"), ("inp", "inn"), ("set_n", "reset_n"), ("q", "q_n"),
         ("V1", "V2"), ("TP", "TN")]


def quiet_order(net):
    return (QUIET.index(net) if net in QUIET else len(QUIET), net)


def channel_order(net):
    return (CHANNEL.index(net) if net in CHANNEL else len(CHANNEL), net)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def contacts_along(y0, length, size, pitch, margin):
    count = max(1, int((length - 2 * margin - size) // pitch) + 1)
    span = (count - 1) * pitch + size
    start = y0 + (length - span) / 2 + size / 2
    return [start + index * pitch for index in range(count)]


def diff_column(row, x, y0, height, net):
    """Contacts on a source, drain or tap stripe, brought down to a pin."""
    licons = contacts_along(y0, height, 0.17, 0.34, 0.06)
    for y in licons:
        square(LICON, x, y, 0.17)
    li_bottom, li_top = licons[0] - 0.165, licons[-1] + 0.165
    box(LI, x - 0.085, li_bottom, x + 0.085, li_top)
    mcons = contacts_along(li_bottom, li_top - li_bottom, 0.17, 0.36, 0.0)
    for y in mcons:
        square(MCON, x, y, 0.17)
    pin_y = y0 - PIN_DOWN
    box(MET1, x - 0.16, pin_y - 0.16, x + 0.16, max(mcons[-1] + 0.145, li_top))
    via_stack_met1(x, pin_y)
    pin(row, x, pin_y, "down", net)


def mosfet(row, x0, y0, device, row_height):
    drain, gate, source, bulk = device.nets
    finger_w = device.w / device.fingers
    length = device.l
    nmos = "nfet" in device.model
    width = (device.fingers + 1) * SD + device.fingers * length
    diff_x0 = x0 + 1.2

    # bulk tap
    box(TAP, x0 + 0.3, y0, x0 + 0.3 + TAP_W, y0 + finger_w)
    diff_column(row, x0 + 0.55, y0, finger_w, bulk)

    # channel and gates
    box(DIFF, diff_x0, y0, diff_x0 + width, y0 + finger_w)
    head_y = y0 + finger_w + HEAD_GAP + HEAD / 2
    centres = []
    for finger in range(device.fingers):
        gate_x0 = diff_x0 + SD * (finger + 1) + length * finger
        centre = gate_x0 + length / 2
        centres.append(centre)
        head = max(length, HEAD)
        box(POLY, gate_x0, y0 - 0.13, gate_x0 + length, head_y)
        box(POLY, centre - head / 2, head_y - HEAD / 2, centre + head / 2, head_y + HEAD / 2)
        square(LICON, centre, head_y, 0.17)
        square(LI, centre, head_y, 0.33)
        square(MCON, centre, head_y, 0.17)
        via_stack_met1(centre, head_y)
        pin(row, centre, head_y, "up", gate)
    box(NPC, centres[0] - 0.185, head_y - 0.185, centres[-1] + 0.185, head_y + 0.185)

    # sources and drains alternate
    for stripe in range(device.fingers + 1):
        x = diff_x0 + SD / 2 + stripe * (SD + length)
        diff_column(row, x, y0, finger_w, source if stripe % 2 == 0 else drain)

    # implants
    tap_implant, diff_implant = (PSDM, NSDM) if nmos else (NSDM, PSDM)
    box(tap_implant, x0, y0 - 0.13, x0 + 1.0, y0 + row_height + 0.13)
    box(diff_implant, x0 + 1.0, y0 - 0.13, diff_x0 + width + 0.3, y0 + row_height + 0.13)
    if "lvt" in device.model:
        # out to the cell edge, so that it merges with a mirrored neighbour's
        box(LVTN, diff_x0 - 0.18, y0 - 0.18, diff_x0 + width + 0.3, y0 + finger_w + 0.18)
    row.top = max(row.top, head_y + 0.16)
    return diff_x0 + width + 0.3


def dummy(name, model):
    """Unit whose every terminal is on VDD, dropped by LVS as shorted."""
    device = Device(name, model, ["VDD"] * 4, {})
    device.w, device.l, device.fingers = SIZES["xunit*"]
    return device


def mosfet_segment(row, x0, devices, well=None, mirrored=()):
    """Devices side by side, those named in MIRRORED drawn flipped."""
    global mirror_axis
    y0 = 0.0
    row_height = max(device.w / device.fingers for device in devices)
    x = x0
    for device in devices:
        width = (device.fingers + 1) * SD + device.fingers * device.l + 1.5
        mirror_axis = x + width / 2 if device.name in mirrored else None
        x = mosfet(row, x, y0, device, row_height)
        mirror_axis = None
    if well:
        box(NWELL, x0 - 0.3, y0 - 0.4, x + 0.3, y0 + row_height + 0.4)
    row.bottom = min(row.bottom, y0 - PIN_DOWN - 0.16)
    return x


def resistor_segment(row, x0, devices):
    """High-resistance poly, one body a device, heads at both ends."""
    y0 = 0.0
    head = 2.1
    gap = 0.8
    x = x0
    for device in devices:
        top_net, bottom_net = device.nets[0], device.nets[1]
        width, length = device.w, device.l
        top = y0 + 2 * head + length
        box(POLY, x, y0, x + width, top)
        box(POLYRES, x, y0 + head, x + width, y0 + head + length)
        centre = x + width / 2
        for head_y0, head_y1, net, side in ((y0, y0 + head, bottom_net, "down"),
                                            (top - head, top, top_net, "up")):
            inner = head_y1 if side == "down" else head_y0
            outer = head_y0 if side == "down" else head_y1
            sign = 1 if side == "down" else -1
            box(LICON, centre - 0.095, outer + sign * 0.1, centre + 0.095, inner)
            box(LI, x, outer + sign * 0.02, x + width, inner - sign * 0.08)
            mcons = contacts_along(min(outer, inner) + 0.2, head - 0.3, 0.17, 0.36, 0.0)
            for y in mcons:
                square(MCON, centre, y, 0.17)
            pin_y = outer - sign * 0.5
            box(MET1, centre - 0.16, min(pin_y, outer + sign * 0.15) - 0.16,
                centre + 0.16, max(pin_y, outer + sign * 0.15) + 0.16)
            box(MET1, centre - 0.16, mcons[0] - 0.145, centre + 0.16, mcons[-1] + 0.145)
            via_stack_met1(centre, pin_y)
            pin(row, centre, pin_y, side, net)
        x += width + gap
    right = x - gap
    box(RPM, x0 - 0.2, y0 - 0.2, right + 0.2, y0 + 2 * head + devices[0].l + 0.2)
    box(PSDM, x0 - 0.2, y0 - 0.2, right + 0.2, y0 + 2 * head + devices[0].l + 0.2)
    box(NPC, x0 - 0.1, y0 - 0.1, right + 0.1, y0 + 2 * head + devices[0].l + 0.1)

    # substrate tap of the resistor bodies
    tap_x = right + 2.5
    box(TAP, tap_x - 0.25, y0, tap_x + 0.25, y0 + 1.0)
    box(PSDM, tap_x - 0.5, y0 - 0.13, tap_x + 0.5, y0 + 1.13)
    diff_column(row, tap_x, y0, 1.0, "VSS")
    row.top = max(row.top, y0 + 2 * head + devices[0].l + 0.66)
    row.bottom = min(row.bottom, y0 - 0.66)
    return tap_x + 0.5


def mim_segment(row, x_start, device):
    """MIM with its top plate brought out on metal4 to a metal3 pad."""
    y0 = 0.0
    top_net, bottom_net = device.nets[0], device.nets[1]
    margin, x0 = 2.0, x_start + 2.0
    plate = (x0, y0, x0 + device.w + margin + 0.5, y0 + device.l + margin + 0.5)
    box(MET3, *plate)
    cap = (x0 + margin, y0 + margin, x0 + margin + device.w, y0 + margin + device.l)
    box(CAPM, *cap)

    # top plate contacts
    pitch = 1.0
    xs = contacts_along(cap[0], device.w, 0.2, pitch, 0.6)
    ys = contacts_along(cap[1], device.l, 0.2, pitch, 0.6)
    for x in xs:
        for y in ys:
            square(VIA3, x, y, 0.2)
    box(MET4, xs[0] - 0.4, ys[0] - 0.4, xs[-1] + 0.4, ys[-1] + 0.4)

    # top plate out to the left
    pad_x, pad_y = x_start + 0.5, cap[3] - 1.0
    box(MET4, pad_x - 0.3, pad_y - 0.3, cap[0] + 0.6, pad_y + 0.3)
    square(VIA3, pad_x, pad_y, 0.2)
    square(MET3, pad_x, pad_y, 0.5)
    square(VIA2, pad_x, pad_y, 0.2)
    box(MET2, pad_x - 0.16, pad_y - 0.2, pad_x + 0.16, pad_y + 0.2)
    pin(row, pad_x, pad_y, "up", top_net)

    # bottom plate
    foot_x, foot_y = x0 + 0.6, y0 + 0.6
    square(VIA2, foot_x, foot_y, 0.2)
    box(MET2, foot_x - 0.16, foot_y - 0.2, foot_x + 0.16, foot_y + 0.2)
    pin(row, foot_x, foot_y, "up", bottom_net)
    row.top = max(row.top, plate[3])
    return plate[2]


def riser(x, y_from, y_to):
    low, high = min(y_from, y_to), max(y_from, y_to)
    box(MET2, x - STRIP / 2, low - 0.2, x + STRIP / 2, high + 0.2)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def trim_array(units, rows, columns):
    """Unit positions paired about the array centre, inner pairs first."""
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    pairs = []
    for r in range(rows):
        for c in range(columns):
            mirror = (rows - 1 - r, columns - 1 - c)
            if (r, c) < mirror:
                distance = math.hypot((r - centre[0]) * 2.0, c - centre[1])
                pairs.append((distance, (r, c), mirror))
    pairs.sort()
    slots = [position for _, first, second in pairs for position in (first, second)]
    grid = [[None] * columns for _ in range(rows)]
    for position, device in zip(slots, units):
        grid[position[0]][position[1]] = device
    return grid


def floorplan(devices):
    taken = set()

    def pick(*patterns):
        chosen = []
        for pattern in patterns:
            for device in devices:
                if fnmatch.fnmatch(device.name, pattern) and device.name not in taken:
                    taken.add(device.name)
                    chosen.append(device)
        return chosen

    def names(*patterns):
        return {device.name for device in devices
                if any(fnmatch.fnmatch(device.name, pattern) for pattern in patterns)}

    plan = []

    # test mux, latch pull-downs, halves mirrored about the row's centre
    right_half = names("xlatch_nn", "xreset_ln", "xreset_dn", "xreset_n_xn", "xsr_qn_*")
    plan.append(("latch_n", [
        ("mos", pick("xmux_v1", "xmux_tp", "xmux_tn", "xmux_v2", "xcas_diode?"), None, ()),
        ("mos", pick("xclk_n_xn", "xsr_q_xn?", "xset_n_xn", "xreset_dp", "xreset_lp",
                     "xlatch_np", "xlatch_nn", "xreset_ln", "xreset_dn", "xreset_n_xn",
                     "xsr_qn_xn?"), None, right_half),
    ]))

    # latch pull-ups, tail mirror beside its reference, steering switches
    right_half = names("xlatch_pn", "xfire_n", "xlatch_inn", "xreset_n_xp", "xsr_qn_*")
    plan.append(("latch_p", [
        ("mos", pick("xclk_n_xp", "xsr_q_xp?", "xset_n_xp", "xlatch_inp", "xfire_p",
                     "xlatch_pp", "xlatch_pn", "xfire_n", "xlatch_inn", "xreset_n_xp", "xsr_qn_xp?"),
         "VDD", right_half),
        ("mos", pick("xtail1", "xtail2", "xtail_ref", "xtail3"), "VDD", ()),
        ("mos", pick("xsteer_p5", "xsteer_p4", "xsteer_p3", "xsteer_p2", "xsteer_p1",
                     "xsteer_p0", "xsteer_fixed", "xsteer_ph", "xsteer_nh", "xsteer_dummy",
                     "xsteer_n0", "xsteer_n1", "xsteer_n2", "xsteer_n3", "xsteer_n4",
                     "xsteer_n5"), "VDD", ()),
        ("mos", pick("xcas_mirror?"), "VDD", ()),
    ]))

    # input pair in common centroid on its own well, two fingers a device so
    # that both drains see the same neighbours; loads in common centroid with
    # the output ends side by side at the centre
    plan.append(("preamp", [
        ("mos", pick("xin_p1", "xin_n1", "xin_n2", "xin_p2", "xin_p3", "xin_n3",
                     "xin_n4", "xin_p4"), "tail", names("xin_p3", "xin_n3", "xin_n4", "xin_p4")),
        ("res", pick("xrload_n3", "xrload_p4", "xrload_p1", "xrload_n1",
                     "xrload_n2", "xrload_p2", "xrload_p3", "xrload_n4")),
        ("mim", pick("xcas_cap")),
    ]))

    # trim units, each bit paired about the array centre, dummies at the ends
    groups = [["xunit0_01", "xunit_fixed"], ["xunit_half?"], ["xunit1_*"], ["xunit2_*"],
              ["xunit3_*"], ["xunit4_*"], ["xunit5_*"], ["xcas_src?"], ["xunit_ref*"]]
    units = [device for group in groups for device in pick(*group)]
    rows, columns = 4, 22
    grid = trim_array(units, rows, columns)
    model = units[0].model
    for r in range(rows):
        line = [dummy(f"dummy_{r}_0", model)]
        line += [unit or dummy(f"dummy_{r}_{c + 1}", model) for c, unit in enumerate(grid[r])]
        line.append(dummy(f"dummy_{r}_{columns + 1}", model))
        plan.append((f"trim_{r}", [("mos", line, "VDD", ())]))

    # remaining gates, pull-ups over pull-downs in the same order
    gates = [device for device in devices if "/" in device.key and device.name not in taken]
    plan.append(("logic_p", [("mos", pick(*[d.name for d in gates if "pfet" in d.model]),
                               "VDD", ())]))
    plan.append(("logic_n", [("mos", pick(*[d.name for d in gates if "nfet" in d.model]),
                               None, ())]))

    missing = [device.name for device in devices if device.name not in taken]
    if missing:
        sys.exit("cmp_core.py: not placed: " + " ".join(missing))
    return plan


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

def signal_quiet(net):
    return net in QUIET and net not in POWER


def pack(intervals):
    """Left-edge packing: nets whose spans keep TRACK_GAP apart share a track."""
    lanes = []
    for left, right, net in sorted(intervals):
        for lane in lanes:
            if lane[-1][1] + TRACK_GAP + 0.1 <= left:
                lane.append((left, right, net))
                break
        else:
            lanes.append([(left, right, net)])
    return lanes


def jumper_columns(channels_of, pins_of, forbidden):
    """A metal4 column for each net that joins tracks of several channels.

    Columns stand near the net's pins, apart from every other column that
    shares a channel range with them. A trim group's column has a shield
    column on either side, which neighbouring groups may share."""
    pitch = SPINE + SPINE_GAP
    grouped = [channels_of[net] for net in channels_of if net in GROUPS]
    shield_low = min((min(found) for found in grouped), default=0)
    shield_high = max((max(found) for found in grouped), default=0)
    taken = []
    columns = {}
    shields = set()

    def free(x, low, high):
        clash = any(abs(x - other) < pitch and low <= other_high and other_low <= high
                    for other, other_low, other_high in taken)
        blocked = any(x0 - 1.0 <= x <= x1 + 1.0 and low <= position <= high
                      for x0, x1, position in forbidden)
        return not clash and not blocked

    for net in sorted(channels_of, key=lambda n: (-len(channels_of[n]), n)):
        positions = sorted(channels_of[net])
        low, high = positions[0], positions[-1]
        xs = sorted(pins_of[net])
        target = round(xs[len(xs) // 2] / 0.8) * 0.8
        for step in range(400):
            x = target + (step + 1) // 2 * 0.8 * (1 if step % 2 else -1)
            if x < 0.8 or not free(x, low, high):
                continue
            if net not in GROUPS:
                break
            sides = [round(x + sign * pitch, 3) for sign in (-1, 1)]
            if all(side in shields or free(side, shield_low, shield_high) for side in sides):
                for side in sides:
                    if side not in shields:
                        shields.add(side)
                        taken.append((side, shield_low, shield_high))
                break
        else:
            sys.exit(f"cmp_core.py: no column for {net}")
        taken.append((x, low, high))
        columns[net] = x
    return columns, sorted(shields)


def build(devices):
    global cell
    plan = floorplan(devices)

    # rows drawn apart
    rows = []
    forbidden = []
    for index, (name, segments) in enumerate(plan):
        cell = library.new_cell("row_" + name)
        row = Row(name)
        x = 0.0
        for segment in segments:
            if segment[0] == "mos":
                x = mosfet_segment(row, x, segment[1], segment[2], segment[3])
            elif segment[0] == "res":
                x = resistor_segment(row, x, segment[1])
            else:
                start = x
                x = mim_segment(row, x, segment[1][0])
                forbidden.append((start, x, 2 * index + 0.5))
            x += SEGMENT
        rows.append((row, cell))

    # channel 2i is above row i, 2i + 1 below it
    channels_of = defaultdict(set)
    pins_of = defaultdict(list)
    for index, (row, _) in enumerate(rows):
        for side, position in (("up", 2 * index), ("down", 2 * index + 1)):
            for x, _, net in row.pins[side]:
                channels_of[net].add(position)
                pins_of[net].append(x)
    several = {net for net in channels_of if len(channels_of[net]) > 1}
    spined = {net for net in several if net in QUIET}
    jumpers, shields = jumper_columns({net: channels_of[net] for net in several - spined},
                                      pins_of, forbidden)

    # stack rows and channels: quiet tracks and shields nearest the row, then
    # rails, then shared tracks
    placed = []
    cursor = 0.0
    for index, (row, row_cell) in enumerate(rows):
        channels = {}
        for side in ("up", "down"):
            nets = {net for _, _, net in row.pins[side]}
            order = []
            for net in sorted(nets & set(QUIET), key=channel_order):
                if signal_quiet(net):
                    if not order or order[-1][0] != "shield":
                        order.append(("shield", "VSS"))
                    order.append(("quiet", net))
                    order.append(("shield", "VSS"))
                else:
                    order.append(("quiet", net))
            intervals = []
            for net in sorted(nets - set(QUIET)):
                xs = [x for x, _, pin_net in row.pins[side] if pin_net == net]
                if net in jumpers:
                    xs.append(jumpers[net])
                intervals.append((min(xs) - 0.3, max(xs) + 0.3, net))
            order += [("lane", lane) for lane in pack(intervals)]
            channels[side] = order

        def stack(order, edge, direction):
            entries = []
            position = edge
            for number, (kind, item) in enumerate(order):
                if number:
                    before = order[number - 1]
                    quiet = kind != "lane" or before[0] != "lane"
                    position += direction * (SHIELD_GAP if quiet else TRACK_GAP)
                width = TRACK if kind != "quiet" else track_width(item)
                entries.append((kind, item, position + direction * width / 2, width))
                position += direction * width
            return entries, position

        top, height = stack(channels["up"], 0.0, 1)
        offset = cursor - height - ROW_GAP - row.top
        top = [(kind, item, y + cursor - height, width) for kind, item, y, width in top]
        bottom, cursor = stack(channels["down"], offset + row.bottom - ROW_GAP, -1)
        cursor -= QUIET_GAP
        placed.append((row, row_cell, offset, top, bottom))

    cell = top_cell

    # risers and tracks
    tracks = defaultdict(list)
    for row, row_cell, offset, top, bottom in placed:
        top_cell.add(gdstk.Reference(row_cell, (0, snap(offset))))
        for side, entries in (("up", top), ("down", bottom)):
            spans = {}
            for kind, item, y, width in entries:
                nets = [item] if kind == "quiet" else [net for _, _, net in item] if kind == "lane" else []
                for net in nets:
                    xs = []
                    for x, pin_y, pin_net in row.pins[side]:
                        if pin_net == net:
                            riser(x, pin_y + offset, y)
                            square(VIA2, x, y, 0.2)
                            xs.append(x)
                    spans[net] = [min(xs), max(xs)]

            # both halves of a differential pair run equally long
            for first, second in PAIRS:
                if first in spans and second in spans:
                    common = [min(spans[first][0], spans[second][0]),
                              max(spans[first][1], spans[second][1])]
                    spans[first] = spans[second] = common

            for number, (kind, item, y, width) in enumerate(entries):
                if kind == "shield":
                    near = [spans[entries[k][1]] for k in (number - 1, number + 1)
                            if 0 <= k < len(entries) and entries[k][0] == "quiet"]
                    tracks["VSS"].append((y, min(s[0] for s in near),
                                          max(s[1] for s in near), width))
                elif kind == "quiet":
                    tracks[item].append((y, *spans[item], width))
                else:
                    for _, _, net in item:
                        tracks[net].append((y, *spans[net], width))

    # metal4 spine on the left for quiet nets and rails, pairs side by side
    columns = {}
    column = -1.0
    previous = None
    for net in sorted(spined, key=quiet_order):
        column -= SPINE / 2 + (gap_between(previous, net) if previous else 0)
        columns[net] = column
        column -= SPINE / 2
        previous = net
    partners = {}
    for first, second in PAIRS:
        if first in columns and second in columns:
            partners[first] = partners[second] = (first, second)
    columns.update(jumpers)

    reach = {}
    for net in sorted(tracks):
        spans = tracks[net]
        for y, left, right, width in spans:
            half = width / 2
            if net in columns:
                x = columns[net]
                start = min([columns[other] for other in partners.get(net, [net])] + [left])
                box(MET3, start - 0.3, y - half, max(right, x) + 0.3, y + half)
                square(VIA3, x, y, 0.2)
            else:
                box(MET3, min(left - 0.2, right - 0.5), y - half, right + 0.2, y + half)
        ys = [y for y, _, _, _ in spans]
        if net in columns:
            box(MET4, columns[net] - SPINE / 2, min(ys) - 0.3,
                columns[net] + SPINE / 2, max(ys) + 0.3)
            reach[net] = (min(ys) - 0.3, max(ys) + 0.3)
        if net in PORTS:
            y, left, right, _ = spans[0]
            if net in columns:
                label(MET4TXT, net, columns[net], y)
            else:
                label(MET3TXT, net, right, y)
    missing = [port for port in PORTS if port not in tracks]
    if missing:
        sys.exit("cmp_core.py: ports with no pin: " + " ".join(missing))

    # group shields, each as long as the columns beside it
    for x in shields:
        beside = [reach[net] for net in GROUPS
                  if net in jumpers and abs(jumpers[net] - x) < SPINE + SPINE_GAP + 0.01]
        low, high = min(y for y, _ in beside), max(y for _, y in beside)
        box(MET4, x - SPINE / 2, low, x + SPINE / 2, high)
        rails = [y for y, left, right, _ in tracks["VDD"] if low < y < high and left <= x <= right]
        if not rails:
            sys.exit(f"cmp_core.py: the shield at x = {x} crosses no VDD rail")
        for y in rails:
            square(VIA3, x, y, 0.2)

    top_cell.flatten()
    for row, row_cell, *_ in placed:
        library.remove(row_cell)


def main():
    parser = argparse.ArgumentParser(description="Draw cmp_core as GDS.")
    parser.add_argument("--schematic", default="spice/cmp_core.spice")
    parser.add_argument("--output", default="build/gds/cmp_core.gds")
    args = parser.parse_args()
    ports, devices = read_schematic(args.schematic)
    apply_sizes(devices)
    build(devices)
    library.write_gds(args.output)
    print(f"cmp_core.py: {len(devices)} devices, wrote {args.output}")


if __name__ == "__main__":
    main()

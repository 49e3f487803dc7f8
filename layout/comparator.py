#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# comparator.py  draws the StrongARM comparator from the kit's PCells
# ----------------------------------------------------------------------------
"""Run from the project root: python3 layout/comparator.py build/layout/comparator.gds"""

import os
import pathlib
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as pya  # noqa: E402

sys.modules["pya"] = pya

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
POLY      = (5, 0)
CONTACT   = (6, 0)
METAL1    = (8, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
NWELL     = (31, 0)
PSD       = (14, 0)
PIN       = 2
TEXT      = 25

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------
LENGTH      = 0.13
CUT         = 0.19    # Via1 to Via4
CONTACT_CUT = 0.16
PAD         = 0.29    # 0.05 um around a cut on every side
PAD_LONG    = 0.50    # a lone pad on Metal2 to Metal4 meets the 0.144 um2 minimum area
LINE        = 0.20    # vertical lines and tracks, at minimum width to keep the latch nodes light
STRIP       = 0.16    # source and drain Metal1 of the PCell
STRIP_X     = (0.15, 0.66)
GATE_X      = 1.60    # gate line 0.94 um from the drain line, to keep the latch nodes apart
SLOT        = GATE_X + 0.40
TRACK_PITCH = 0.55
LATCH_PITCH = 1.00    # around the latch tracks, whose load sets the decision time at ss_cold
LATCH_GAPS  = (1, 2, 3)
TRACK_COUNT = 10
SHIELD_X    = 12.4

# input pair
FINGER_W     = 5.0    # two fingers of 5 um make each 10 um device
FINGER_PITCH = 1.2
INP_BUS_Y    = -1.3
INN_BUS_Y    = -2.0
DRAIN_P_Y    = 2.0
DRAIN_N_Y    = 3.0
TAIL_BUS_Y   = 5.5
TAIL_Y       = 6.0
TAIL_W       = 3.0    # over both fingers
NTAP_X       = 4.6

# integration capacitors, top-plate stack and ground strap
MIM_SIDE    = 3.2     # as the schematic's, which says why
MIM_INNER   = 1.0
MIM_Y       = 1.0
STACK_X     = 8.7     # beside the PMOS row, clear of its lines
STACK_Y     = MIM_Y + MIM_SIDE / 2
TOPVIA      = 0.42
TOPMETAL_W  = 1.64    # TM1.a
STRAP_X     = 9.3     # bottom plates to the lowest shield, outside the PMOS row
STRAP_Y     = MIM_Y + MIM_SIDE

# rails and rows
VDD_RAIL_Y  = 9.0     # serves the pair's well, the tail and the PMOS row
VDD_RAIL_H  = 0.9
PMOS_Y      = 10.5
TRACK_Y     = 13.1
NMOS_TOP    = TRACK_Y + (TRACK_COUNT - 1) * TRACK_PITCH + len(LATCH_GAPS) * (LATCH_PITCH - TRACK_PITCH) + 1.15
VSS_RAIL_Y  = NMOS_TOP + 0.6
VSS_RAIL_H  = 0.6
PIN_TOP     = VSS_RAIL_Y + 1.6
EDGE        = 9.6     # input pins, beside the capacitor stacks

# ----------------------------------------------------------------------------
# Devices of the latch rows
# ----------------------------------------------------------------------------
# name, w, (drain, gate, source), outer slot first, left half only
# The right half is the mirror image with p and n exchanged. The NOR latch
# sits beside the axis, where its cross connection is short, and the latch
# devices next to it. The clock inverter is split into two halves at the
# outer ends, so that both latch halves see the same clock wiring. One clock
# device beside the axis coupled 0.97 fF from clk into latch_p and 0.09 fF
# into latch_n.
NMOS_LEFT = [
    ("xclock_n_left",  0.5, ("clk_b",   "clk",     "vss")),
    ("xreset_drain_p", 0.3, ("drain_p", "clk_b",   "vss")),
    ("xreset_latch_p", 0.3, ("latch_p", "clk_b",   "vss")),
    ("xq_reset",       0.5, ("q",       "latch_p", "vss")),
    ("xcross_nmos_p",  0.3, ("latch_p", "latch_n", "vss")),
    ("xq_hold",        0.5, ("q",       "qb",      "vss")),
]
PMOS_LEFT = [
    ("xclock_p_left",   1.0, ("clk_b",   "clk",     "vdd")),
    ("xq_stack_top",    1.5, ("q_stack", "latch_p", "vdd")),
    ("xcross_pmos_p",   0.7, ("latch_p", "latch_n", "drain_p")),
    ("xq_stack_bottom", 1.5, ("q",       "qb",      "q_stack")),
]
CLOCK_P = PMOS_LEFT[0]

# M3 track of each net in the channel between the rows, from the PMOS row up
# The two latch tracks lie side by side between grounded shields, and the
# drain tracks lie next to the PMOS row, so that the source line of each
# cross-coupled PMOS ends before its drain line parts from it, on either
# side alike. A first drawing with the drain tracks beside latch_p alone
# coupled 0.67 fF more from drain_p into latch_p than from drain_n into
# latch_n, and the extracted comparator at ss_cold decided +1 mV the wrong
# way.
TRACKS = {  # indices below TRACK_COUNT
    "drain_p": 0, "drain_n": 0, "latch_p": 2, "latch_n": 3, "clk_b": 5,
    "q": 6, "q_stack": 7, "qb_stack": 7, "qb": 8, "clk": 9,
}
SHIELDS = (1, 4)

# The latch nets exchange tracks at the axis (track on the left, track on
# the right), so that each half of the channel is the mirror image of the
# other. With latch_p on the lower track across the whole width, the tracks
# above and below coupled into the two latch nets unequally, and the
# extracted comparator decided +1 mV the wrong way at ff_hot.
LATCH_TRACKS = {"latch_p": (2, 3), "latch_n": (3, 2)}
CROSSING_X   = 1.0


def mirrored(net):
    swap = {"_p": "_n", "_n": "_p"}
    if net in ("q", "qb"):
        return {"q": "qb", "qb": "q"}[net]
    if net == "q_stack":
        return "qb_stack"
    for ending, other in swap.items():
        if net.endswith(ending):
            return net[:-2] + other
    return net


def mirrored_name(name):
    if name.endswith("_left"):
        return name[:-5] + "_right"
    if name.startswith("xq_"):
        return "xqb_" + name[3:].replace("reset", "set")
    return mirrored(name)


class Drawing:
    """The top cell, its layers and the PCell library."""

    def __init__(self):
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("comparator")
        self.layers = {}
        self.devices = []

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x0, y0, x1, y1):
        shape = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer(spec)).insert(shape)

    def square(self, spec, x, y, size, height=None):
        height = size if height is None else height
        self.box(spec, x - size / 2, y - height / 2, x + size / 2, y + height / 2)

    def via(self, cut, below, above, x, y, long_below=False, long_above=False):
        self.square(cut, x, y, CUT)
        self.square(below, x, y, PAD, PAD_LONG if long_below else PAD)
        self.square(above, x, y, PAD, PAD_LONG if long_above else PAD)

    def label(self, name, metal, x0, y0, x1, y1):
        self.box((metal[0], PIN), x0, y0, x1, y1)
        text = pya.DText(name, pya.DTrans((x0 + x1) / 2, (y0 + y1) / 2))
        self.top.shapes(self.layer((metal[0], TEXT))).insert(text)

    def place(self, pcell, params, trans, name):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {pcell}")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.devices.append((name, pcell, params, trans))
        return cell


# ----------------------------------------------------------------------------
# Device with a side gate contact
# ----------------------------------------------------------------------------
class Device:
    """One ng=1 transistor in its own frame: strips at STRIP_X, channel above."""

    def __init__(self, drawing, name, model, width, nets, x, y, flip_x, flip_y):
        self.drawing, self.name, self.model, self.width = drawing, name, model, width
        self.drain, self.gate, self.source = nets
        if flip_x and flip_y:
            self.trans = pya.DTrans(pya.DTrans.R180, x, y)
        elif flip_x:
            self.trans = pya.DTrans(pya.DTrans.M90, x, y)
        elif flip_y:
            self.trans = pya.DTrans(pya.DTrans.M0, x, y)
        else:
            self.trans = pya.DTrans(x, y)
        params = {"l": LENGTH * 1e-6, "w": width * 1e-6, "ng": 1}
        drawing.place(model, params, self.trans, name)
        self.draw_gate()

    def point(self, x, y):
        p = self.trans * pya.DPoint(x, y)
        return round(p.x, 4), round(p.y, 4)

    def local_box(self, spec, x0, y0, x1, y1):
        a, b = self.point(x0, y0), self.point(x1, y1)
        self.drawing.box(spec, a[0], a[1], b[0], b[1])

    def draw_gate(self):
        top = self.width + 0.18
        self.local_box(POLY, 0.34, top - 0.01, GATE_X + 0.15, top + 0.30)
        self.local_box(CONTACT, GATE_X - 0.08, top + 0.07, GATE_X + 0.08, top + 0.23)
        self.local_box(METAL1, GATE_X - PAD / 2, top - 0.02, GATE_X + PAD / 2, top + 0.32)

    def gate_point(self):
        return self.point(GATE_X, self.width + 0.33)

    def strip_point(self, index):
        return self.point(STRIP_X[index], self.width / 2)

    def to_rail(self, index, rail_y):
        """Extend a strip's Metal1 to a rail that lies below the device's frame."""
        x = STRIP_X[index]
        start, end = self.point(x - STRIP / 2, 0.0), self.point(x + STRIP / 2, 0.0)
        self.drawing.box(METAL1, start[0], start[1], end[0], rail_y)

    def terminals(self):
        return [(self.strip_point(1), self.drain, 1), (self.gate_point(), self.gate, None),
                (self.strip_point(0), self.source, 0)]


# ----------------------------------------------------------------------------
# Input pair, tail and n-well ties
# ----------------------------------------------------------------------------
def pair_order():
    """Fingers from left to right: dummy, A B B A, dummy (A is xinput_p)."""
    return ["dummy", "xinput_p", "xinput_n", "xinput_n", "xinput_p", "dummy"]


def draw_pair(drawing):
    fingers = []
    order = pair_order()
    # Sources of A and drains of B face away from the axis, so that each
    # drain strip has its own source on one side and the other drain on the
    # other, and both drains see the same neighbours.
    for i, role in enumerate(order):
        centre = (i - (len(order) - 1) / 2) * FINGER_PITCH
        side = 1 if centre > 0 else -1
        outward = role != "xinput_n"
        flip = (side > 0) == outward
        x = centre + 0.405 if flip else centre - 0.405
        trans = pya.DTrans(pya.DTrans.M90, x, 0.0) if flip else pya.DTrans(x, 0.0)
        name = f"{role}_{i}"
        drawing.place("pmos", {"l": LENGTH * 1e-6, "w": FINGER_W * 1e-6, "ng": 1}, trans, name)
        source = centre + 0.255 if flip else centre - 0.255
        drain = centre - 0.255 if flip else centre + 0.255
        fingers.append((role, centre, source, drain))

        # gate contact below the finger, toward the input buses
        drawing.box(POLY, centre - 0.15, -0.58, centre + 0.15, -0.17)
        drawing.square(CONTACT, centre, -0.43, CONTACT_CUT)
        drawing.box(METAL1, centre - PAD / 2, -0.575, centre + PAD / 2, -0.285)

    for role, centre, source, drain in fingers:
        outer, inner = (source, drain) if abs(source) > abs(drain) else (drain, source)
        if role == "dummy":
            # gate, both strips and the well all on vdd
            drawing.box(METAL1, outer - STRIP / 2, -0.575, outer + STRIP / 2, 0.0)
            drawing.box(METAL1, inner - STRIP / 2, -0.575, inner + STRIP / 2, 0.0)
            drawing.box(METAL1, min(outer, inner) - STRIP / 2, -0.575,
                        max(outer, inner) + STRIP / 2, -0.285)
            side = -1 if centre < 0 else 1
            tie = side * (NTAP_X - 0.4)
            drawing.box(METAL1, tie, 0.0, outer - side * STRIP / 2, FINGER_W)
            continue

        # gate down to its input bus
        bus = INP_BUS_Y if role == "xinput_p" else INN_BUS_Y
        drawing.box(METAL1, centre - LINE / 2, bus, centre + LINE / 2, -0.43)
        drawing.via(VIA1, METAL1, METAL2, centre, bus)

        # source up to the tail bus, drain to its drain bus
        drawing.box(METAL1, source - STRIP / 2, FINGER_W, source + STRIP / 2, TAIL_BUS_Y + PAD_LONG / 2)
        drawing.via(VIA1, METAL1, METAL2, source, TAIL_BUS_Y, long_below=True)
        drain_y = DRAIN_P_Y if role == "xinput_p" else DRAIN_N_Y
        drawing.via(VIA1, METAL1, METAL2, drain, drain_y, long_below=True)

    # input buses, each entering from its own side of the axis
    a_centre = abs(fingers[1][1])
    drawing.box(METAL2, -EDGE, INP_BUS_Y - LINE / 2, a_centre + PAD / 2, INP_BUS_Y + LINE / 2)
    drawing.box(METAL2, -a_centre - PAD / 2, INN_BUS_Y - LINE / 2, EDGE, INN_BUS_Y + LINE / 2)
    drawing.label("inp", METAL2, -EDGE, INP_BUS_Y - LINE / 2, -EDGE + 0.5, INP_BUS_Y + LINE / 2)
    drawing.label("inn", METAL2, EDGE - 0.5, INN_BUS_Y - LINE / 2, EDGE, INN_BUS_Y + LINE / 2)

    # drain buses, mirror images of each other, out to the stacks
    # Each crosses three source strips and two strips of the other drain.
    reach = a_centre - 0.255 + PAD / 2
    drawing.box(METAL2, -STACK_X - PAD / 2, DRAIN_P_Y - LINE / 2, reach, DRAIN_P_Y + LINE / 2)
    drawing.box(METAL2, -reach, DRAIN_N_Y - LINE / 2, STACK_X + PAD / 2, DRAIN_N_Y + LINE / 2)
    drawing.via(VIA2, METAL2, METAL3, -STACK_X, DRAIN_P_Y)
    drawing.via(VIA2, METAL2, METAL3, STACK_X, DRAIN_N_Y)

    # tail bus and tail switch
    drawing.box(METAL2, -a_centre - 0.255 - PAD / 2, TAIL_BUS_Y - LINE / 2,
                a_centre + 0.255 + PAD / 2, TAIL_BUS_Y + LINE / 2)
    tail_w = TAIL_W / 2
    drawing.place("pmos", {"l": LENGTH * 1e-6, "w": TAIL_W * 1e-6, "ng": 2},
                  pya.DTrans(-0.66, TAIL_Y), "xtail")
    drawing.via(VIA1, METAL1, METAL2, 0.0, TAIL_Y + tail_w / 2, long_below=True)
    drawing.box(METAL2, -0.345 - PAD / 2, TAIL_BUS_Y, 0.345 + PAD / 2, TAIL_Y + tail_w / 2)
    for x in (-0.51, 0.51):
        drawing.box(METAL1, x - STRIP / 2, TAIL_Y + tail_w, x + STRIP / 2, VDD_RAIL_Y + VDD_RAIL_H / 2)
    gate_y = TAIL_Y + tail_w + 0.38
    drawing.box(POLY, -0.32, TAIL_Y + tail_w + 0.17, 0.32, TAIL_Y + tail_w + 0.58)
    drawing.square(CONTACT, -0.04, gate_y, CONTACT_CUT)
    drawing.box(METAL1, -0.04 - PAD / 2, gate_y - 0.17, -0.04 + PAD / 2, gate_y + 0.17)
    drawing.via(VIA1, METAL1, METAL2, -0.04, gate_y, long_above=True)
    drawing.via(VIA2, METAL2, METAL3, -0.04, gate_y, long_above=True)

    # n-well ties beside the dummies, up to the vdd rail
    for side in (-1, 1):
        x0 = side * NTAP_X - 0.5
        drawing.place("ntap1", {"w": 1e-6, "l": FINGER_W * 1e-6}, pya.DTrans(x0, 0.0), f"ntap_pair_{side}")
        drawing.box(METAL1, x0 + 0.08, FINGER_W - 0.5, x0 + 0.92, VDD_RAIL_Y + VDD_RAIL_H / 2)
    drawing.box(NWELL, -NTAP_X - 0.74, -0.31, NTAP_X + 0.74, VDD_RAIL_Y + 0.5)
    drawing.box(PSD, -NTAP_X + 0.74, -0.3, NTAP_X - 0.74, TAIL_Y + tail_w + 0.3)
    return [role for role, *_ in fingers]


# ----------------------------------------------------------------------------
# Integration capacitors
# ----------------------------------------------------------------------------
def draw_capacitors(drawing):
    for side, name in ((-1, "xintegrate_p"), (1, "xintegrate_n")):
        x0 = -MIM_INNER - MIM_SIDE if side < 0 else MIM_INNER
        drawing.place("cmim", {"w": MIM_SIDE * 1e-6, "l": MIM_SIDE * 1e-6},
                      pya.DTrans(x0, MIM_Y), name)

        # top plate out to its stack beside the pair
        stack = side * STACK_X
        # The PCell's TopMetal1 stops 0.34 um inside a plate this small.
        inner = side * (MIM_INNER + MIM_SIDE / 2)
        drawing.box(TOPMETAL1, inner, STACK_Y - TOPMETAL_W / 2,
                    stack + side * 0.82, STACK_Y + TOPMETAL_W / 2)
        drawing.square(TOPVIA1, stack, STACK_Y, TOPVIA)
        drawing.square(METAL5, stack, STACK_Y, TOPVIA + 0.2)
        drawing.via(VIA4, METAL4, METAL5, stack, STACK_Y, long_below=True)
        drawing.via(VIA3, METAL3, METAL4, stack, STACK_Y, long_above=True)

        # bottom plate out and up to the lowest shield
        strap = side * STRAP_X
        shield = track_y_index(min(SHIELDS))
        drawing.box(METAL5, side * (MIM_INNER + MIM_SIDE), STRAP_Y, strap + side * 0.3, STRAP_Y + 0.6)
        drawing.box(METAL5, strap - 0.3, STRAP_Y, strap + 0.3, shield + 0.3)
        drawing.via(VIA4, METAL4, METAL5, strap, shield, long_below=True)
        drawing.via(VIA3, METAL3, METAL4, strap, shield, long_above=True)

    # drain lines from the pair's buses up to their tracks
    for x, net in ((-STACK_X, "drain_p"), (STACK_X, "drain_n")):
        drawing.box(METAL3, x - PAD / 2, DRAIN_P_Y, x + PAD / 2, track_y(net))


def track_y(net, x=None):
    if net in LATCH_TRACKS:
        return track_y_index(LATCH_TRACKS[net][x > 0])
    return track_y_index(TRACKS[net])


def track_key(net, x):
    return (net, x > 0) if net in LATCH_TRACKS else net


def track_y_index(index):
    wide = sum(1 for gap in LATCH_GAPS if gap < index)
    return TRACK_Y + index * TRACK_PITCH + wide * (LATCH_PITCH - TRACK_PITCH)


# ----------------------------------------------------------------------------
# Latch rows and their channel
# ----------------------------------------------------------------------------
def line_width(start, end):
    """A line as wide as its pads where they nearly meet, to leave no notch."""
    return PAD if abs(end - start) < 0.8 else LINE


def row_devices(drawing, model, entries, base_y, flip_y):
    devices = []
    for k, (name, width, nets) in enumerate(entries):
        x = -(len(entries) - k) * SLOT + 0.1
        devices.append(Device(drawing, name, model, width, nets, x, base_y, False, flip_y))
        devices.append(Device(drawing, mirrored_name(name), model, width,
                              tuple(mirrored(net) for net in nets), -x, base_y, True, flip_y))
    return devices


def draw_rows(drawing):
    nmos = row_devices(drawing, "nmos", NMOS_LEFT, NMOS_TOP, True)
    pmos = row_devices(drawing, "pmos", PMOS_LEFT, PMOS_Y, False)

    spans = {}
    lines = []

    def reach(net, x):
        key = track_key(net, x)
        low, high = spans.get(key, (x, x))
        spans[key] = (min(low, x), max(high, x))

    # NMOS terminals to tracks or vss rail
    outputs = {}
    for device in nmos:
        for (x, y), net, strip in device.terminals():
            if net == "vss":
                device.to_rail(strip, VSS_RAIL_Y + VSS_RAIL_H / 2)
                continue
            if net in ("q", "qb", "clk") and net not in outputs:
                outputs[net] = x
            if strip is not None:
                drawing.via(VIA1, METAL1, METAL2, x, y, long_below=True)
            else:
                drawing.via(VIA1, METAL1, METAL2, x, y)
            width = line_width(y, track_y(net, x))
            drawing.box(METAL2, x - width / 2, y, x + width / 2, track_y(net, x))
            drawing.via(VIA2, METAL2, METAL3, x, track_y(net, x))
            lines.append(("metal2", x, y, track_y(net, x), net))
            reach(net, x)

    # PMOS terminals to tracks or vdd rail
    for device in pmos:
        for (x, y), net, strip in device.terminals():
            if net == "vdd":
                device.to_rail(strip, VDD_RAIL_Y + VDD_RAIL_H / 2)
                continue
            drawing.via(VIA1, METAL1, METAL2, x, y, long_above=True)
            drawing.via(VIA2, METAL2, METAL3, x, y, long_below=True, long_above=True)
            drawing.via(VIA3, METAL3, METAL4, x, y, long_below=True)
            width = line_width(y, track_y(net, x))
            drawing.box(METAL4, x - width / 2, track_y(net, x), x + width / 2, y)
            drawing.via(VIA3, METAL3, METAL4, x, track_y(net, x))
            lines.append(("metal4", x, track_y(net, x), y, net))
            reach(net, x)

    # clk_b down to the tail switch's gate, on the left clock PMOS's line
    clock = [device for device in pmos if device.name == CLOCK_P[0]][0]
    x = clock.strip_point(1)[0]
    gate_y = TAIL_Y + TAIL_W / 2 + 0.38
    drawing.box(METAL4, x - LINE / 2, gate_y, x + LINE / 2, track_y("clk_b"))
    drawing.box(METAL3, x - PAD / 2, gate_y - LINE / 2, -0.04 + PAD / 2, gate_y + LINE / 2)
    drawing.via(VIA3, METAL3, METAL4, x, gate_y)
    lines.append(("metal4", x, gate_y, track_y("clk_b"), "clk_b"))

    reach("drain_p", -STACK_X)
    reach("drain_n", STACK_X)

    # latch crossing at the axis
    # latch_p runs on Metal3 over a middle level and latch_n under it on Metal2.
    for net in LATCH_TRACKS:
        reach(net, -CROSSING_X)
        reach(net, CROSSING_X)
    lower, upper = track_y_index(LATCH_TRACKS["latch_p"][0]), track_y_index(LATCH_TRACKS["latch_p"][1])
    middle, edge = (lower + upper) / 2, CROSSING_X
    drawing.box(METAL3, -edge - LINE / 2, lower, -edge + LINE / 2, middle + LINE / 2)
    drawing.box(METAL3, -edge - LINE / 2, middle - LINE / 2, edge + LINE / 2, middle + LINE / 2)
    drawing.box(METAL3, edge - LINE / 2, middle - LINE / 2, edge + LINE / 2, upper)
    drawing.via(VIA2, METAL2, METAL3, edge, lower)
    drawing.via(VIA2, METAL2, METAL3, -edge, upper)
    drawing.box(METAL2, -LINE / 2, lower - LINE / 2, edge, lower + LINE / 2)
    drawing.box(METAL2, -LINE / 2, lower - LINE / 2, LINE / 2, upper + LINE / 2)
    drawing.box(METAL2, -edge, upper - LINE / 2, LINE / 2, upper + LINE / 2)

    # tracks
    for key, (low, high) in spans.items():
        net, side = key if isinstance(key, tuple) else (key, None)
        y = track_y(net, low if side is not None else None)
        low, high = min(low, high - 0.25), max(high, low + 0.25)
        drawing.box(METAL3, low - PAD / 2, y - LINE / 2, high + PAD / 2, y + LINE / 2)

    # grounded shields, tied to the vss rail at both ends
    lowest = track_y_index(min(SHIELDS))
    for index in SHIELDS:
        y = track_y_index(index)
        drawing.box(METAL3, -SHIELD_X - PAD / 2, y - LINE / 2, SHIELD_X + PAD / 2, y + LINE / 2)
        for x in (-SHIELD_X, SHIELD_X):
            drawing.via(VIA2, METAL2, METAL3, x, y)
    for x in (-SHIELD_X, SHIELD_X):
        rail = VSS_RAIL_Y + VSS_RAIL_H / 2
        drawing.via(VIA1, METAL1, METAL2, x, rail)
        drawing.box(METAL2, x - LINE / 2, lowest, x + LINE / 2, rail)

    # outputs and clock on their NMOS lines, up across the vss rail
    for net, x in outputs.items():
        drawing.box(METAL2, x - LINE / 2, track_y(net), x + LINE / 2, PIN_TOP)
        drawing.label(net, METAL2, x - LINE / 2, PIN_TOP - 0.5, x + LINE / 2, PIN_TOP)
        lines.append(("metal2", x, track_y(net), PIN_TOP, net))

    # vss rail with substrate ties
    drawing.box(METAL1, -SHIELD_X - PAD / 2, VSS_RAIL_Y, SHIELD_X + PAD / 2, VSS_RAIL_Y + VSS_RAIL_H)
    for k in range(-5, 6):
        x = k * 2.0 - 0.5
        drawing.place("ptap1", {"w": 1e-6, "l": 0.78e-6}, pya.DTrans(x, VSS_RAIL_Y - 0.09), f"ptap_{k}")
    drawing.label("vss", METAL1, -SHIELD_X - PAD / 2, VSS_RAIL_Y, -SHIELD_X + 0.855, VSS_RAIL_Y + VSS_RAIL_H)

    # vdd rail with well ties under the PMOS row
    half = len(PMOS_LEFT) * SLOT
    drawing.box(METAL1, -half, VDD_RAIL_Y, half, VDD_RAIL_Y + VDD_RAIL_H)
    tie = 2 * half - 0.4
    drawing.place("ntap1", {"w": tie * 1e-6, "l": 1e-6}, pya.DTrans(-tie / 2, VDD_RAIL_Y - 0.05), "ntap_latch")
    width_max = max(w for _, w, _ in PMOS_LEFT)
    drawing.box(PSD, -half + 0.1, PMOS_Y - 0.3, half - 0.1, PMOS_Y + width_max + 0.3)
    drawing.box(NWELL, -half - 0.31, VDD_RAIL_Y - 0.5, half + 0.31, PMOS_Y + width_max + 0.31)
    drawing.label("vdd", METAL1, -half, VDD_RAIL_Y, -half + 1.0, VDD_RAIL_Y + VDD_RAIL_H)
    return lines


def crossings(lines):
    """Pairs of vertical lines on one layer that would touch."""
    found = []
    for i, (kind, x, y0, y1, net) in enumerate(lines):
        for other in lines[i + 1:]:
            if other[0] != kind or other[4] == net:
                continue
            overlap = min(max(y0, y1), max(other[2], other[3])) - max(min(y0, y1), min(other[2], other[3]))
            if abs(other[1] - x) < PAD + 0.21 - 1e-6 and overlap > -0.5:
                found.append((net, other[4], x, other[1]))
    return found


def build():
    drawing = Drawing()
    draw_pair(drawing)
    draw_capacitors(drawing)
    lines = draw_rows(drawing)
    clashes = crossings(lines)
    if clashes:
        raise RuntimeError(f"channel lines touch: {clashes}")
    return drawing


def main(argv):
    if len(argv) != 2:
        print("usage: comparator.py OUTPUT.gds", file=sys.stderr)
        return 2
    target = pathlib.Path(argv[1])
    if target.suffix != ".gds":
        print(f"comparator.py: {target} is not a .gds path", file=sys.stderr)
        return 2
    drawing = build()
    target.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(target))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sample_switch.py  draws the bootstrapped sampling switch
# ----------------------------------------------------------------------------
"""Write the GDS of one sampling switch from the kit's PCells.

Run from the project root: python3 layout/sample_switch.py build/layout/sample_switch.gds
"""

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
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3, METAL3_PIN, METAL3_TEXT = (30, 0), (30, 2), (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------
CUT = 0.19            # Via1 to Via4 (Vn.a)
CUT_HALF = CUT / 2
WIRE = 0.2            # Metal2 to Metal4 (Mn.a)
ENDING = 0.05         # metal beyond a cut on two opposite sides (Vn.c1)
POLY_BAR = 0.34       # joins the fingers above the active area
POLY_GAP = 0.18       # the fingers' own end cap beyond the active area
GATE_REACH = 0.3      # gate contact beyond the active area, clear of the last strip
CONTACT = 0.16
PAD = 0.3             # Metal1 over a gate contact, at the 0.09 um2 minimum area
STRIP_PAD = 0.45      # Metal1 under a strip's Via1, so that a 0.3 um strip meets M1.d
TRACK_MIN = 0.8       # Metal3 track length, above the 0.144 um2 minimum area (M3.d)
GAP = 1.0             # between neighbours of one kind
WELL_GAP = 1.6        # where a well starts or ends, NWell to N+ and NWell to NWell
WELL_MARGIN = 0.31    # NWell beyond P+ active
TRACK_PITCH = 0.84    # Metal3 tracks, 0.2 um wide, 0.64 um apart
CHANNEL_GAP = 0.6     # first track above the highest gate pad
TAP = 1.0             # ptap1 and ntap1, 1 um square (NBL.a)
BOOST = 14.1          # cap_cmim w = l, as in the schematic
MIM_RISE = 3.0        # boost capacitor's plate above the last track
TOP_TAB = 1.64        # TopMetal1 tab to the top plate's landing (TM1.a)
LANDING = 1.0         # Metal5 under the TopVia1 of the top plate
TOPVIA1_SIZE = 0.42   # TV1.a

# ----------------------------------------------------------------------------
# Devices, left to right: name, kind, w, l, fingers, drain, gate, source
# ----------------------------------------------------------------------------
# The input port's edge is on the left, the top plate's on the right. Taps
# are named by their net and carry it on every terminal.
ROW = [
    ("tap_vdd",        "ntap", TAP,  TAP,  1, "vdd",          None,          "vdd"),
    ("inv_p",          "pmos", 2.0,  0.13, 2, "sample_b",     "sample",      "vdd"),
    ("late_b_p",       "pmos", 0.5,  0.13, 1, "late_b",       "sample",      "vdd"),
    ("late_p",         "pmos", 2.0,  0.13, 2, "sample_late",  "late_b",      "vdd"),
    ("hold_p1",        "pmos", 1.0,  0.13, 1, "bottom_hold",  "sample",      "vdd"),
    ("tap_vdd",        "ntap", TAP,  TAP,  1, "vdd",          None,          "vdd"),
    ("hold_p2",        "pmos", 1.0,  0.13, 1, "bottom_hold",  "sample_late", "vdd"),
    ("drive_up",       "pmos", 1.0,  0.13, 1, "gate_drive",   "sample",      "vdd"),
    ("discharge_up",   "pmos", 0.5,  0.13, 1, "discharge",    "sample_b",    "vdd"),
    ("well",           "gap",  0,    0,    0, None,           None,          None),
    ("tap_vss",        "ptap", TAP,  TAP,  1, "vss",          None,          "vss"),
    ("inv_n",          "nmos", 1.0,  0.13, 1, "sample_b",     "sample",      "vss"),
    ("late_b_n",       "nmos", 0.5,  0.13, 1, "late_b",       "sample",      "late_foot"),
    ("late_slow",      "nmos", 0.3,  1.0,  1, "late_foot",    "vdd",         "vss"),
    ("late_n",         "nmos", 1.0,  0.13, 1, "sample_late",  "late_b",      "vss"),
    ("hold_n1",        "nmos", 1.0,  0.13, 1, "bottom_hold",  "sample_late", "hold_mid"),
    ("hold_n2",        "nmos", 1.0,  0.13, 1, "hold_mid",     "sample",      "vss"),
    ("charge_bottom",  "nmos", 3.0,  0.13, 2, "boost_bottom", "bottom_hold", "vss"),
    ("drive_down",     "nmos", 0.5,  0.13, 1, "gate_drive",   "sample",      "boost_bottom"),
    ("discharge",      "nmos", 2.0,  0.13, 1, "discharge",    "sample_b",    "vss"),
    ("tap_vss",        "ptap", TAP,  TAP,  1, "vss",          None,          "vss"),
    ("well",           "gap",  0,    0,    0, None,           None,          None),
    ("tap_boost_top",  "ntap", TAP,  TAP,  1, "boost_top",    None,          "boost_top"),
    ("charge_top",     "pmos", 1.0,  0.13, 1, "boost_top",    "gate",        "vdd"),
    ("top_pass",       "pmos", 1.5,  0.13, 2, "gate",         "gate_drive",  "boost_top"),
    ("well",           "gap",  0,    0,    0, None,           None,          None),
    ("tap_vss",        "ptap", TAP,  TAP,  1, "vss",          None,          "vss"),
    ("cascode_lower",  "nmos", 8.0,  0.13, 2, "discharge",    "vdd",         "cascode_mid"),
    ("cascode_upper",  "nmos", 4.0,  0.13, 2, "cascode_mid",  "vdd",         "gate"),
    ("cascode_diode",  "nmos", 4.0,  0.13, 2, "cascode_mid",  "gate",        "gate"),
    ("input",          "nmos", 1.0,  0.13, 1, "vin",          "gate",        "boost_bottom"),
    ("main",           "nmos", 8.0,  0.13, 8, "top",          "gate",        "vin"),
    ("clamp",          "nmos", 4.0,  0.13, 2, "top",          "clamp",       "vss"),
    ("tap_vss",        "ptap", TAP,  TAP,  1, "vss",          None,          "vss"),
]

# One Metal3 track each, bottom to top, with a free track between neighbours.
# The input and sample tracks lie between static ones. Side by side, sample
# and sample_b coupled 12 fF, which kicked sample_b 0.26 V above VDD at each
# rising edge. The top plate's track is short and lies below the ground
# track, and the devices on the gate sit together so that its track is short.
NETS = ["top", "vss", "vin", "vdd", "sample", "clamp", "sample_b", "late_b", "late_foot",
        "sample_late", "hold_mid", "bottom_hold", "gate_drive", "discharge", "cascode_mid",
        "boost_bottom", "boost_top", "gate"]
PORTS = ["vin", "top", "sample", "clamp", "vdd", "vss"]


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(pya.DBox(x0, y0, x1, y1))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def boxes(cell, layer):
    """Merged shapes of a PCell on one layer, as um boxes sorted by x."""
    region = pya.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))
    scale = cell.layout().dbu
    found = {(round(b.left * scale, 3), round(b.bottom * scale, 3), round(b.right * scale, 3), round(b.top * scale, 3))
             for b in (polygon.bbox() for polygon in region.each())}
    return sorted(found)


# ----------------------------------------------------------------------------
# Devices and taps
# ----------------------------------------------------------------------------
def place(layout, top, kind, w, l, fingers, x):
    """Instance one PCell with its active area's left edge at x.

    Returns the active area's right edge, its height, the x of every
    source/drain strip and, for a transistor, the poly fingers.
    """
    if kind in ("nmos", "pmos"):
        cell = layout.create_cell(kind, "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6, "ng": fingers})
    else:
        cell = layout.create_cell(kind + "1", "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, 0)))
    active = boxes(cell, ACTIV)
    right = max(b[2] for b in active)
    height = max(b[3] for b in active)
    if kind in ("ntap", "ptap"):
        return x + right, height, [x + right / 2], []
    strips = [x + (b[0] + b[2]) / 2 for b in boxes(cell, METAL1) if b[3] - b[1] > height / 2]
    fingers_at = [(x + b[0], x + b[2]) for b in boxes(cell, GATPOLY)]
    return x + right, height, strips, fingers_at


def via_stub(top, x, y, track_y):
    """Via1 on a Metal1 pad at (x, y) and a Metal2 stub up to a track."""
    rise = max(CUT_HALF + ENDING, STRIP_PAD / 2)
    box(top, METAL1, x - CUT_HALF - 0.01, y - rise, x + CUT_HALF + 0.01, y + rise)
    square(top, VIA1, x, y, CUT)
    box(top, METAL2, x - WIRE / 2, y - CUT_HALF - ENDING, x + WIRE / 2, track_y + CUT_HALF + ENDING)
    square(top, VIA2, x, track_y, CUT)


def gate_contact(top, fingers, right, height):
    """Poly bar over the fingers' tops and a contact beyond the active area."""
    x = right + GATE_REACH
    y0 = height + POLY_GAP
    y = y0 + POLY_BAR / 2
    box(top, GATPOLY, fingers[0][0], y0, x + CONTACT / 2 + 0.07, y0 + POLY_BAR)
    square(top, CONT, x, y, CONTACT)
    square(top, METAL1, x, y, PAD)
    return x, y


def draw(path):
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sample_switch")

    # ------------------------------------------------------------------------
    # Row of devices
    # ------------------------------------------------------------------------
    x = 0.0
    terminals = []        # (net, x, y of the via)
    wells = []            # [left, right, height] of every PMOS group
    group = None
    first = True
    for name, kind, w, l, fingers, drain, gate, source in ROW:
        if kind == "gap":
            x += WELL_GAP
            group, first = None, True
            continue
        if not first:
            x += GAP
        first = False
        left = x
        right, height, strips, fingers_at = place(layout, top, kind, w, l, fingers, x)
        low = height / 2 if height < 0.5 else height - 0.2
        for index, strip in enumerate(strips):
            terminals.append((source if index % 2 == 0 else drain, strip, low))
        x = right
        if fingers_at:
            gate_x, gate_y = gate_contact(top, fingers_at, right, height)
            terminals.append((gate, gate_x, gate_y))
            x = gate_x + PAD / 2
        if kind in ("pmos", "ntap"):
            if group is None:
                group = [left, x, height]
                wells.append(group)
            group[1], group[2] = x, max(group[2], height)
        else:
            group = None
    width = x

    for left, right, height in wells:
        box(top, NWELL, left - WELL_MARGIN, -WELL_MARGIN, right + WELL_MARGIN, height + POLY_GAP + POLY_BAR + WELL_MARGIN)

    # ------------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------------
    base = max(y for _, _, y in terminals) + CHANNEL_GAP
    track_y = {net: base + index * TRACK_PITCH for index, net in enumerate(NETS)}
    reach = {net: [] for net in NETS}
    for net, tx, ty in terminals:
        via_stub(top, tx, ty, track_y[net])
        reach[net].append(tx)

    # ------------------------------------------------------------------------
    # Boost capacitor above the tracks
    # ------------------------------------------------------------------------
    mim_x = width - BOOST - 8.0
    mim_y = track_y[NETS[-1]] + MIM_RISE
    cap = layout.create_cell("cmim", "SG13_dev", {"w": BOOST * 1e-6, "l": BOOST * 1e-6})
    top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(mim_x, mim_y)))

    # bottom plate: a Metal5 tab below the plate, down to its track
    bottom_x = mim_x + 2.0
    plate_low = mim_y - 0.6
    box(top, METAL5, bottom_x - 0.5, plate_low - 1.2, bottom_x + 0.5, plate_low)
    square(top, VIA4, bottom_x, plate_low - 0.8, CUT)
    strap(top, bottom_x, track_y["boost_bottom"], plate_low - 0.8)
    reach["boost_bottom"].append(bottom_x)

    # top plate: a TopMetal1 tab out to a Metal5 landing beside the plate
    top_x = mim_x + BOOST - 2.0
    landing_y = plate_low - 1.5
    box(top, TOPMETAL1, top_x - TOP_TAB / 2, landing_y - 0.7, top_x + TOP_TAB / 2, mim_y + 2.0)
    square(top, METAL5, top_x, landing_y, LANDING + 0.4)
    square(top, TOPVIA1, top_x, landing_y, TOPVIA1_SIZE)
    square(top, VIA4, top_x, landing_y, CUT)
    strap(top, top_x, track_y["boost_top"], landing_y)
    reach["boost_top"].append(top_x)

    # ------------------------------------------------------------------------
    # Tracks and port labels
    # ------------------------------------------------------------------------
    for net in NETS:
        xs = reach[net]
        if not xs:
            raise SystemExit(f"net {net} has no terminal")
        low, high = min(xs), max(xs)
        if high - low < TRACK_MIN:
            low, high = (low + high - TRACK_MIN) / 2, (low + high + TRACK_MIN) / 2
        if net == "vin":
            low = 0.0
        if net == "top":
            high = width
        y = track_y[net]
        box(top, METAL3, low - CUT_HALF - ENDING, y - WIRE / 2, high + CUT_HALF + ENDING, y + WIRE / 2)
        if net in PORTS:
            spot = low if net != "top" else high
            box(top, METAL3_PIN, spot - CUT_HALF - ENDING, y - WIRE / 2, spot + CUT_HALF + ENDING, y + WIRE / 2)
            top.shapes(layout.layer(*METAL3_TEXT)).insert(pya.DText(net, pya.DTrans(spot, y)))

    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def strap(top, x, track, y):
    """Via3 on a track, a Metal4 strap up to y and a Via4 there."""
    square(top, VIA3, x, track, CUT)
    box(top, METAL4, x - WIRE / 2, track - CUT_HALF - ENDING, x + WIRE / 2, y + CUT_HALF + ENDING)


def main(argv):
    if len(argv) != 2:
        print("usage: sample_switch.py OUTPUT.gds", file=sys.stderr)
        return 2
    draw(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

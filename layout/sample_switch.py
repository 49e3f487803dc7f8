#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sample_switch.py  draws the series bootstrapped sampling switch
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
# Devices: kind, w (um, all fingers), l (um), fingers, drain, gate, source, body
# ----------------------------------------------------------------------------
# Terminals in the schematic's order. The source takes the outer strips, so
# that the drain, which is top on main_top, has the smaller junction.
DEVICES = {
    "inv_n":          ("nmos", 1.5,  0.13, 1, "sample_b",       "sample",         "vss",          "vss"),
    "inv_p":          ("pmos", 3.0,  0.13, 2, "sample_b",       "sample",         "vdd",          "vdd"),
    "late_b_p":       ("pmos", 0.5,  0.13, 1, "late_b",         "sample",         "vdd",          "vdd"),
    "late_b_n":       ("nmos", 0.5,  0.13, 1, "late_b",         "sample",         "late_foot",    "vss"),
    "late_slow":      ("nmos", 0.3,  1.0,  1, "late_foot",      "vdd",            "vss",          "vss"),
    "late_n":         ("nmos", 1.0,  0.13, 1, "sample_late",    "late_b",         "vss",          "vss"),
    "late_p":         ("pmos", 2.0,  0.13, 2, "sample_late",    "late_b",         "vdd",          "vdd"),
    "hold_n1":        ("nmos", 1.0,  0.13, 1, "bottom_hold",    "sample_late",    "hold_mid",     "vss"),
    "hold_n2":        ("nmos", 1.0,  0.13, 1, "hold_mid",       "sample",         "vss",          "vss"),
    "hold_p1":        ("pmos", 1.0,  0.13, 1, "bottom_hold",    "sample",         "vdd",          "vdd"),
    "hold_p2":        ("pmos", 1.0,  0.13, 1, "bottom_hold",    "sample_late",    "vdd",          "vdd"),
    "main_input":     ("nmos", 16.0, 0.13, 8, "middle",         "gate",           "vin",          "vss"),
    "main_top":       ("nmos", 8.0,  0.13, 8, "top",            "gate",           "middle",       "vss"),
    "release_b_n":    ("nmos", 0.5,  0.13, 1, "release_b",      "sample",         "vss",          "vss"),
    "release_b_p":    ("pmos", 0.5,  0.13, 1, "release_b",      "sample",         "release_foot", "vdd"),
    "release_slow":   ("pmos", 0.3,  1.0,  1, "release_foot",   "vss",            "vdd",          "vdd"),
    "release_n":      ("nmos", 0.5,  0.13, 1, "middle_release", "release_b",      "vss",          "vss"),
    "release_p":      ("pmos", 1.0,  0.13, 1, "middle_release", "release_b",      "vdd",          "vdd"),
    "hold_middle":    ("pmos", 1.0,  0.13, 1, "middle",         "middle_release", "vdd",          "vdd"),
    "charge_top":     ("pmos", 1.0,  0.13, 1, "boost_top",      "gate",           "vdd",          "boost_top"),
    "charge_bottom":  ("nmos", 3.0,  0.13, 2, "boost_bottom",   "bottom_hold",    "vss",          "vss"),
    "top_pass":       ("pmos", 1.5,  0.13, 2, "gate",           "gate_drive",     "boost_top",    "boost_top"),
    "input":          ("nmos", 1.0,  0.13, 1, "vin",            "gate",           "boost_bottom", "vss"),
    "drive_up":       ("pmos", 1.0,  0.13, 1, "gate_drive",     "sample",         "vdd",          "vdd"),
    "drive_down":     ("nmos", 0.5,  0.13, 1, "gate_drive",     "sample",         "boost_bottom", "vss"),
    "cascode_diode":  ("nmos", 6.0,  0.13, 2, "gate",           "gate",           "cascode_mid",  "vss"),
    "cascode_upper":  ("nmos", 6.0,  0.13, 2, "gate",           "vdd",            "cascode_mid",  "vss"),
    "cascode_lower":  ("nmos", 12.0, 0.13, 4, "cascode_mid",    "vdd",            "discharge",    "vss"),
    "discharge":      ("nmos", 3.0,  0.13, 2, "discharge",      "sample_b",       "vss",          "vss"),
    "discharge_up":   ("pmos", 0.5,  0.13, 1, "discharge",      "sample_b",       "vdd",          "vdd"),
    "clamp":          ("nmos", 4.0,  0.13, 2, "top",            "clamp",          "vss",          "vss"),
}

# cap_cmim, square (um): top plate, bottom plate, side
CAPACITORS = {
    "boost":      ("boost_top", "boost_bottom", 18.0),
    "middle_cap": ("middle",    "vss",          10.0),
}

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
# Rules and spacings (um)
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
GAP = 0.5             # between neighbours of one kind
WELL_GAP = 1.6        # where a well starts or ends, NWell to N+ and NWell to NWell
WELL_MARGIN = 0.31    # NWell beyond P+ active
TRACK_PITCH = 0.6     # Metal3 tracks, 0.2 um wide, 0.4 um apart
CHANNEL_GAP = 0.6     # first track above the highest gate pad
ROW_GAP = 1.0         # last track of a row to the next row's devices
STRAP_SPACE = 0.5     # Metal4 straps of two nets, centre to centre
TAP = 1.0             # ptap1 and ntap1, 1 um square (NBL.a)
PLATE_MARGIN = 0.6    # Metal5 bottom plate beyond the MIM (cmim PCell)
CAP_SPACE = 0.6       # bottom plate to bottom plate
TOP_TAB = 1.64        # TopMetal1 tab to the top plate's landing (TM1.a)
LANDING = 1.4         # Metal5 under the TopVia1 of a top plate
LANDING_GAP = 0.5     # landing to its own bottom plate
TOPVIA1_SIZE = 0.42   # TV1.a

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Three rows, bottom to top, each with its own short Metal3 tracks. The
# bottom row holds the main pair at the top-plate pin on the right and the
# NMOS on the boosted gate to its left, under the boost capacitor. The middle
# row holds the logic's PMOS and the boost_top well, the top row the logic's
# NMOS and the middle hold. A row entry is a device, a tap ("ptap:net",
# "ntap:net") or "well" (a well gap). An entry (device, {net: key}) puts a
# terminal on a second track of that net (vss.right).
ROWS = [
    ["ptap:vss", "charge_bottom", "discharge", "cascode_lower", "cascode_upper", "cascode_diode",
     "drive_down", "input", "main_input", "main_top", ("clamp", {"vss": "vss.right"}), "ptap:vss.right"],
    ["ntap:vdd", "inv_p", "late_b_p", "late_p", "hold_p1", "hold_p2", "discharge_up", "drive_up",
     "well", "ntap:boost_top", "charge_top", "top_pass"],
    ["ptap:vss", "inv_n", "late_b_n", "late_slow", "late_n", "hold_n1", "hold_n2", "release_n",
     "release_b_n", "well", "ntap:vdd", "release_slow", "release_b_p", "release_p", "hold_middle"],
]

# Track levels above each row, bottom to top; the nets of one level must not
# overlap. The gate has nets that move with it on both sides, and sample
# lies beside static tracks or none. Beside release_b it pulled that node
# 0.16 V below ground as it fell, so the release chain's stress read 1.48 V
# at ss_cold, and beside gate_drive top_pass read 1.46 V (bench switch_alone,
# development runs).
LEVELS = [
    [["vin", "vss.right"],
     ["boost_bottom", "middle"],
     ["vss", "gate", "clamp"],
     ["cascode_mid", "gate_drive"],
     ["discharge"],
     ["sample_b", "vdd"],
     ["bottom_hold", "sample"]],
    [["late_b", "bottom_hold", "discharge", "gate_drive"],
     ["vdd", "gate"],
     ["sample", "boost_top"],
     [],
     ["sample_b"],
     ["sample_late"]],
    [["vss"],
     ["sample"],
     ["sample_b", "vdd"],
     ["late_foot", "sample_late", "release_foot"],
     ["late_b", "hold_mid", "release_b"],
     ["bottom_hold", "middle_release"],
     ["middle"]],
]

# Metal4 straps between rows: where (a row, a device's strip or "gate" or a
# tap, and an optional offset), and what they join: "row:key" tracks, a
# capacitor's "name.top" landing or "name.bottom" plate. The clamp's VSS
# reaches the rest through the middle capacitor's bottom plate.
LINKS = [
    ((2, "ptap:vss", 0),           ["0:vss", "2:vss"]),
    ((2, "inv_n", 1),              ["1:sample_b", "2:sample_b"]),
    ((1, "late_b_p", 1),           ["1:late_b", "2:late_b"]),
    ((0, "discharge", "gate"),     ["0:sample_b", "1:sample_b"]),
    ((1, "hold_p1", 0, 0.74),      ["0:bottom_hold", "1:bottom_hold", "2:bottom_hold"]),
    ((2, "hold_n1", "gate"),       ["1:sample_late", "2:sample_late"]),
    ((1, "discharge_up", 1),       ["0:discharge", "1:discharge"]),
    ((0, "cascode_upper", "gate", 0.1), ["0:vdd", "1:vdd", "2:vdd"]),
    ((1, "drive_up", "gate", -0.6), ["0:sample", "1:sample", "2:sample"]),
    ((0, "drive_down", 1),         ["0:gate_drive", "1:gate_drive"]),
    ((0, "input", 0),              ["0:boost_bottom", "boost.bottom"]),
    ((1, "top_pass", 1),           ["0:gate", "1:gate"]),
    ((1, "top_pass", 2),           ["1:boost_top", "boost.top"]),
    ((2, "release_slow", "gate", -0.5), ["2:vss", "middle_cap.bottom"]),
    ((0, "main_input", 7),         ["0:middle", "2:middle", "middle_cap.top"]),
    ((0, "ptap:vss.right", 0),     ["0:vss.right", "middle_cap.bottom"]),
]

# Entries drawn at the foot of their row; the others are aligned at the top,
# which keeps the stubs up to the tracks short. The top plate's strips leave
# downwards, so the main pair and the clamp stand at the foot.
FOOT = {"main_input", "main_top", "clamp", "ptap:vss.right"}

# Tracks below a row, nearest first. Only the top plate leaves downwards,
# away from the gate's poly bar and from the vin and middle tracks above.
BELOW = {0: [["top"]]}

# Where each top plate leaves its capacitor for its landing
LANDINGS = {"boost": "right", "middle_cap": "below"}

PORTS = ["vin", "top", "sample", "clamp", "vdd", "vss"]
PORT_ROWS = {"sample": 2, "clamp": 0, "vdd": 1, "vss": 2}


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
def place(layout, top, kind, w, l, fingers, x, y):
    """Instance one PCell with its active area's lower left corner at (x, y).

    Returns the active area's right edge, its height, the x of every
    source/drain strip and, for a transistor, the poly fingers.
    """
    if kind in ("nmos", "pmos"):
        cell = layout.create_cell(kind, "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6, "ng": fingers})
    else:
        cell = layout.create_cell(kind + "1", "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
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
    low, high = min(y, track_y), max(y, track_y)
    box(top, METAL2, x - WIRE / 2, low - CUT_HALF - ENDING, x + WIRE / 2, high + CUT_HALF + ENDING)
    square(top, VIA2, x, track_y, CUT)


def gate_contact(top, fingers, right, y0, height):
    """Poly bar over the fingers' tops and a contact beyond the active area."""
    x = right + GATE_REACH
    bar = y0 + height + POLY_GAP
    y = bar + POLY_BAR / 2
    box(top, GATPOLY, fingers[0][0], bar, x + CONTACT / 2 + 0.07, bar + POLY_BAR)
    square(top, CONT, x, y, CONTACT)
    square(top, METAL1, x, y, PAD)
    return x, y


def row_width(layout, entries):
    """Width of a row's devices, placed in a scratch cell."""
    scratch = layout.create_cell("scratch")
    placed = draw_row(layout, scratch, entries, 0.0, 0.0)
    width = placed["right"]
    layout.delete_cell(scratch.cell_index())
    return width


def active_height(name):
    """Finger width of a row entry, from the table."""
    if ":" in name:
        return TAP
    _, w, _, fingers, *_ = DEVICES[name]
    return w / fingers


def draw_row(layout, top, entries, x0, y0):
    """Place one row of devices; returns its terminals, anchors and wells.

    A strip's terminal carries the y of its via for a track above the row
    and for one below it.
    """
    names = [entry[0] if isinstance(entry, tuple) else entry for entry in entries]
    row_height = max(active_height(name) for name in names if name != "well")
    x = x0
    terminals = []        # (key, x, y of the via up, y of the via down)
    anchors = {}          # (entry name, strip or "gate") -> x
    wells = []            # [left, right, bottom, net]
    group = None
    first = True
    for entry in entries:
        name, renames = (entry if isinstance(entry, tuple) else (entry, {}))
        if name == "well":
            x += WELL_GAP
            group, first = None, True
            continue
        if not first:
            x += GAP
        first = False
        left = x
        bottom = y0 if name in FOOT else y0 + row_height - active_height(name)
        if ":" in name:
            kind, net = name.split(":")
            right, height, strips, fingers_at = place(layout, top, kind, TAP, TAP, 1, x, bottom)
            drain = gate = source = body = net
        else:
            kind, w, l, fingers, drain, gate, source, body = DEVICES[name]
            right, height, strips, fingers_at = place(layout, top, kind, w, l, fingers, x, bottom)
        drain, gate, source = (renames.get(net, net) for net in (drain, gate, source))
        up = bottom + (height / 2 if height < 0.5 else height - 0.2)
        down = bottom + (height / 2 if height < 0.5 else 0.25)
        for index, strip in enumerate(strips):
            terminals.append((source if index % 2 == 0 else drain, strip, up, down))
            anchors[(name, index)] = strip
        x = right
        if fingers_at:
            gate_x, gate_y = gate_contact(top, fingers_at, right, bottom, height)
            terminals.append((gate, gate_x, gate_y, None))
            anchors[(name, "gate")] = gate_x
            x = gate_x + PAD / 2
        if kind in ("pmos", "ntap"):
            if group is None:
                if kind != "ntap":
                    raise SystemExit(f"{name}: a well must begin with its ntap")
                group = [left, x, bottom, body]
                wells.append(group)
            if body != group[3]:
                raise SystemExit(f"{name}: body {body} in a {group[3]} well")
            group[1], group[2] = x, min(group[2], bottom)
        else:
            group = None

    for left, right, bottom, _ in wells:
        box(top, NWELL, left - WELL_MARGIN, bottom - WELL_MARGIN,
            right + WELL_MARGIN, y0 + row_height + POLY_GAP + POLY_BAR + WELL_MARGIN)
    return {"terminals": terminals, "anchors": anchors, "right": x}


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
def draw_capacitor(layout, top, side, x, y):
    """cap_cmim with its Metal5 plate's lower left corner at (x, y); returns the plate."""
    cap = layout.create_cell("cmim", "SG13_dev", {"w": side * 1e-6, "l": side * 1e-6})
    top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(x + PLATE_MARGIN, y + PLATE_MARGIN)))
    return (x, y, x + side + 2 * PLATE_MARGIN, y + side + 2 * PLATE_MARGIN)


def draw_landing(top, plate, side, x):
    """TopMetal1 tab from a top plate to a Metal5 landing beside its bottom plate.

    The landing lies below the plate at x, or right of it near its foot.
    Returns the landing's centre.
    """
    left, bottom, right, upper = plate
    inner = PLATE_MARGIN + 0.18 + 1.0
    if side == "below":
        land = (x, bottom - LANDING_GAP - LANDING / 2)
        box(top, TOPMETAL1, x - TOP_TAB / 2, land[1] - LANDING / 2, x + TOP_TAB / 2, bottom + inner + TOP_TAB)
    else:
        land = (right + LANDING_GAP + LANDING / 2, bottom + inner + TOP_TAB / 2)
        box(top, TOPMETAL1, right - inner - TOP_TAB, land[1] - TOP_TAB / 2, land[0] + LANDING / 2, land[1] + TOP_TAB / 2)
    square(top, METAL5, *land, LANDING)
    square(top, TOPVIA1, *land, TOPVIA1_SIZE)
    return land


def draw(path):
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sample_switch")

    # ------------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------------
    boost_side = CAPACITORS["boost"][2] + 2 * PLATE_MARGIN
    middle_side = CAPACITORS["middle_cap"][2] + 2 * PLATE_MARGIN
    widths = [row_width(layout, entries) for entries in ROWS]
    # the bottom row ends at the right edge, under the plates side by side
    width = max(max(widths), boost_side + CAP_SPACE + middle_side)

    rows = []
    y = 0.0
    for index, entries in enumerate(ROWS):
        below = BELOW.get(index, [])
        x0 = width - widths[0] if index == 0 else 0.0
        y0 = y + len(below) * TRACK_PITCH + CHANNEL_GAP - TRACK_PITCH if below else y
        row = draw_row(layout, top, entries, x0, y0)
        row["tracks"] = {}
        base = max(up for _, _, up, _ in row["terminals"]) + CHANNEL_GAP
        for level, keys in enumerate(LEVELS[index]):
            for key in keys:
                row["tracks"][key] = {"y": base + level * TRACK_PITCH, "xs": []}
        for level, keys in enumerate(below):
            for key in keys:
                row["tracks"][key] = {"y": y0 - CHANNEL_GAP - level * TRACK_PITCH, "xs": [], "below": True}
        for key, tx, up, down in row["terminals"]:
            if key not in row["tracks"]:
                raise SystemExit(f"row {index}: net {key} has no track")
            track = row["tracks"][key]
            if track.get("below") and down is None:
                raise SystemExit(f"row {index}: gate {key} cannot leave downwards")
            via_stub(top, tx, down if track.get("below") else up, track["y"])
            track["xs"].append(tx)
        rows.append(row)
        y = base + (len(LEVELS[index]) - 1) * TRACK_PITCH + ROW_GAP
    height = y - ROW_GAP + WIRE / 2

    # ------------------------------------------------------------------------
    # Capacitors over the rows
    # ------------------------------------------------------------------------
    # The boost capacitor lies over the boosted-gate devices at the lower
    # left. The middle capacitor's bottom plate is VSS, over the delay chains
    # at the upper right.
    plates = {
        "boost": draw_capacitor(layout, top, CAPACITORS["boost"][2], 0.0, 0.0),
        "middle_cap": draw_capacitor(layout, top, CAPACITORS["middle_cap"][2], width - middle_side, height - middle_side),
    }

    # ------------------------------------------------------------------------
    # Metal4 straps between rows and to the capacitors
    # ------------------------------------------------------------------------
    straps = []
    for anchor, ends in LINKS:
        x = rows[anchor[0]]["anchors"][anchor[1:3]] + (anchor[3] if len(anchor) > 3 else 0.0)
        landings = {}
        for end in ends:
            if end.endswith(".top"):
                name = end[:-4]
                landings[name] = draw_landing(top, plates[name], LANDINGS[name], x)
                x = landings[name][0]
        cuts = []
        for end in ends:
            if ":" in end:
                row, key = end.split(":")
                track = rows[int(row)]["tracks"][key]
                track["xs"].append(x)
                cuts.append((VIA3, track["y"]))
            elif end.endswith(".top"):
                cuts.append((VIA4, landings[end[:-4]][1]))
        for end in ends:
            if end.endswith(".bottom"):
                left, bottom, right, upper = plates[end[:-7]]
                if not left + 0.3 < x < right - 0.3:
                    raise SystemExit(f"strap at {x:.2f} misses the plate of {end}")
                inside = [y for _, y in cuts if bottom + 0.3 < y < upper - 0.3]
                cuts.append((VIA4, inside[0] if inside else min(max(cuts[0][1], bottom + 0.5), upper - 0.5)))
        for layer, y in cuts:
            square(top, layer, x, y, CUT)
        low, high = min(y for _, y in cuts), max(y for _, y in cuts)
        high = max(high, low + TRACK_MIN)
        box(top, METAL4, x - WIRE / 2, low - CUT_HALF - ENDING, x + WIRE / 2, high + CUT_HALF + ENDING)
        for other in straps:
            if abs(other[0] - x) < STRAP_SPACE and other[1] < high + 0.5 and low < other[2] + 0.5:
                raise SystemExit(f"straps at {x:.2f} and {other[0]:.2f} too close")
        straps.append((x, low, high))

    # ------------------------------------------------------------------------
    # Tracks and port labels
    # ------------------------------------------------------------------------
    for index, row in enumerate(rows):
        spans = {}
        for key, track in row["tracks"].items():
            xs = track["xs"]
            if not xs:
                raise SystemExit(f"row {index}: track {key} has no terminal")
            low, high = min(xs), max(xs)
            if high - low < TRACK_MIN:
                low, high = (low + high - TRACK_MIN) / 2, (low + high + TRACK_MIN) / 2
            if index == 0 and key == "vin":
                low = CUT_HALF + ENDING
            if index == 0 and key == "top":
                high = width - CUT_HALF - ENDING
            spans[key] = (low - CUT_HALF - ENDING, high + CUT_HALF + ENDING)
            y = track["y"]
            box(top, METAL3, spans[key][0], y - WIRE / 2, spans[key][1], y + WIRE / 2)
            net = key.split(".")[0]
            if net in PORTS and key == net and (PORT_ROWS.get(net, 0) == index):
                spot = spans[key][0] if net != "top" else spans[key][1]
                spot += 0.15 if net != "top" else -0.15
                box(top, METAL3_PIN, spot - 0.15, y - WIRE / 2, spot + 0.15, y + WIRE / 2)
                top.shapes(layout.layer(*METAL3_TEXT)).insert(pya.DText(net, pya.DTrans(spot, y)))
        for level, keys in enumerate(LEVELS[index]):
            ordered = sorted(spans[key] + (key,) for key in keys)
            for (_, right, key), (left, _, other) in zip(ordered, ordered[1:]):
                if left - right < 0.25:
                    raise SystemExit(f"row {index}: tracks {key} and {other} overlap on level {level}")

    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def main(argv):
    if len(argv) != 2:
        print("usage: sample_switch.py OUTPUT.gds", file=sys.stderr)
        return 2
    draw(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

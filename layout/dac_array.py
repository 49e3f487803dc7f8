#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac_array.py  draws one DAC side as a common-centroid cap_cmim array
# ----------------------------------------------------------------------------
"""Write the GDS of one DAC side: 512 cap_cmim units and a ring of dummies.

Run from the project root: python3 layout/dac_array.py build/layout/dac_array.gds
"""

import pathlib
import sys

import gdstk

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2, METAL2_PIN, METAL2_TEXT = (10, 0), (10, 2), (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4, METAL4_PIN, METAL4_TEXT = (50, 0), (50, 2), (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2, TOPMETAL2_PIN, TOPMETAL2_TEXT = (134, 0), (134, 2), (134, 25)

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------
COLUMNS, ROWS = 32, 16
PITCH = 5.05          # 4.8 um plate plus 0.25 um, above the 0.24 um wide-line space (M5.e)
MIM_SIZE = 2.0        # the unit, cap_cmim w = l = 2.0 um
PLATE = 4.8           # wider than MIM.c needs, so that the tap hole of every lane lies under it
VIA_MIM = 0.42        # TV1.a
STRAP = 2.0           # TopMetal1 pad and TopMetal2 strap (TM2.a), over the MIM
TOPVIA2_SIZE = 0.9    # TV2.a
CUT = 0.19            # Via2 to Via4 (Vn.a)
ISLAND = 0.44         # Metal2 to Metal4 landing of a tap, above the 0.144 um2 minimum area
CLEAR = 0.24          # Metal4 island to shield plane (M4.e)
TRACK = 0.21          # bottom-plate track, wide enough for the 0.01 um Metal1 enclosure of Via1 (V1.c)
TAP_Y = 0.68          # taps in the plate margin below the MIM
TIE = 0.66            # dummy top-plate tie, on the plate beside the MIM
BUS = 0.3             # Metal2 group bus
BUS_PITCH = 1.5       # 1.2 um apart, a sixth of the sidewall coupling at minimum space
BUS_DROP = 3.0        # first bus 8 um below the top-plate straps, beyond the extraction's fringe reach
BUS_RISE = 6.7        # upper buses, 8 um above the header
JOIN = 2.0            # joins beside the ring, 8.5 um from the outer straps
HEADER = 2.0          # TM2.a; over the dummy row, which shields it from the substrate
SLOT = 0.4            # shield slot, clear of the b6 and b8 tracks beside the gap

GROUPS = ["b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bu"]
SIZES = {"b8": 256, "b7": 128, "b6": 64, "b5": 32, "b4": 16,
         "b3": 8, "b2": 4, "b1": 2, "b0": 1, "bu": 1}


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, cx, cy, size):
    box(cell, layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def label(cell, pin, text, name, x0, y0, x1, y1):
    box(cell, pin, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=text[0], texttype=text[1]))


# ----------------------------------------------------------------------------
# Common-centroid placement
# ----------------------------------------------------------------------------
def placement():
    """Group of every live cell, keyed by (column, row)."""
    def mirror(cell):
        return (COLUMNS - 1 - cell[0], ROWS - 1 - cell[1])

    # Each test below is unchanged by the point reflection about the centre,
    # so every group is a set of point-symmetric pairs.
    group = {}
    rest = []
    for column in range(COLUMNS):
        for row in range(ROWS):
            if (column + row) % 2 == 0:
                group[(column, row)] = "b8"
            elif (column // 2 + row // 2) % 2 == 0:
                group[(column, row)] = "b7"
            elif (column // 4 + row // 4) % 2 == 0:
                group[(column, row)] = "b6"
            elif (column // 8 + row // 8) % 2 == 1:
                group[(column, row)] = "b5"
            else:
                rest.append((column, row))

    # remaining pairs by distance from the centre
    centre = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)
    rest.sort(key=lambda cell: ((cell[0] - centre[0]) ** 2 + (cell[1] - centre[1]) ** 2, cell))
    pairs = []
    for cell in rest:
        if cell not in [member for pair in pairs for member in pair]:
            pairs.append((cell, mirror(cell)))
    order = ["b1"] + ["b0"] + ["b2"] * 2 + ["b3"] * 4 + ["b4"] * 8
    for name, pair in zip(order, pairs):
        if name == "b0":
            group[pair[0]], group[pair[1]] = "b0", "bu"
        else:
            group[pair[0]] = group[pair[1]] = name
    return group


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
def unit(cell, x, y):
    """MIM, Vmim and Metal5 bottom plate of one cap_cmim."""
    centre = PITCH / 2
    square(cell, MIM, x + centre, y + centre, MIM_SIZE)
    square(cell, METAL5, x + centre, y + centre, PLATE)
    square(cell, VMIM, x + centre, y + centre, VIA_MIM)


# Each column holds b8, b7, b6, b5 and exactly one of the small groups, one
# track each at an even 0.97 um pitch. Neighbouring tracks never share a
# layer: b8 and b7 on Metal3, b5 and b6 on Metal2, the small group on Metal1.
LANES = {"b8": (METAL3, 0.585), "b5": (METAL2, 1.555), "b7": (METAL3, 3.495), "b6": (METAL2, 4.465)}
SMALL_LANE = (METAL1, 2.525)

# b5 and b4 have one unit a column at most, so a unit in the upper half is
# tapped up to a second bus above the array, which halves the length of
# their tracks.
RAISED = ["b5", "b4"]


def lane(name):
    return LANES.get(name, SMALL_LANE)


def draw(group):
    cell = gdstk.Cell("dac_array")
    low, high = -PITCH, (COLUMNS + 1) * PITCH
    bottom, top = -PITCH, (ROWS + 1) * PITCH
    margin = (PITCH - PLATE) / 2
    strap_left = (PITCH - STRAP) / 2

    # dummy ring, plates and top plates to VSS
    # The dummies under the top-plate header keep only their Metal5 plate,
    # so that no VSS MIM or TopMetal1 strap lies under the header.
    ring = [(i, j) for i in range(-1, COLUMNS + 1) for j in range(-1, ROWS + 1)
            if i in (-1, COLUMNS) or j in (-1, ROWS)]
    for i, j in ring:
        x, y = i * PITCH, j * PITCH
        square(cell, VIA4, x + PITCH / 2, y + PITCH / 2, CUT)
        if j == ROWS and i not in (-1, COLUMNS):
            square(cell, METAL5, x + PITCH / 2, y + PITCH / 2, PLATE)
            continue
        unit(cell, x, y)
        if j == -1 and i not in (-1, COLUMNS):
            square(cell, TOPVIA1, x + TIE, y + PITCH / 2, VIA_MIM)
        else:
            square(cell, TOPVIA1, x + PITCH / 2, y + TIE, VIA_MIM)
    box(cell, TOPMETAL1, low, -PITCH + strap_left, high, -PITCH + strap_left + STRAP)
    for i in (-1, COLUMNS):
        box(cell, TOPMETAL1, i * PITCH + strap_left, bottom, i * PITCH + strap_left + STRAP, top)

    # live units and their taps
    shield = gdstk.rectangle((low, bottom), (high, top), layer=METAL4[0], datatype=METAL4[1])
    holes = []
    for (column, row), name in group.items():
        x, y = column * PITCH, row * PITCH
        unit(cell, x, y)
        layer, offset = lane(name)
        tap_x, tap_y = x + offset, y + TAP_Y
        square(cell, METAL4, tap_x, tap_y, ISLAND)
        square(cell, VIA4, tap_x, tap_y, CUT)
        square(cell, VIA3, tap_x, tap_y, CUT)
        if layer != METAL3:
            square(cell, METAL3, tap_x, tap_y, ISLAND)
            square(cell, VIA2, tap_x, tap_y, CUT)
        if layer == METAL1:
            square(cell, METAL2, tap_x, tap_y, ISLAND)
            square(cell, VIA1, tap_x, tap_y, CUT)
        hole = ISLAND + 2 * CLEAR
        holes.append(gdstk.rectangle((tap_x - hole / 2, tap_y - hole / 2),
                                     (tap_x + hole / 2, tap_y + hole / 2)))

    # shield slots under the gaps between columns, where no track runs
    # They cut the fringe from the top-plate wiring through the plate gaps
    # down to the shield, which is most of the top plate's parasitic.
    for column in range(-1, COLUMNS):
        middle = (column + 1) * PITCH
        holes.append(gdstk.rectangle((middle - SLOT / 2, 0), (middle + SLOT / 2, ROWS * PITCH)))
    for polygon in gdstk.boolean(shield, holes, "not", layer=METAL4[0], datatype=METAL4[1]):
        cell.add(polygon)

    # bottom-plate tracks and buses, the small groups on the rows nearest
    # the array
    # A track runs only where its group has a unit, so a group's wiring
    # grows with its size. b0 and bu end in a pin with no bus.
    rows = {"b0": 0, "bu": 0, "b1": 0, "b2": 1, "b3": 2, "b4": 3,
            "b5": 4, "b6": 5, "b7": 6, "b8": 7}
    for name in GROUPS:
        bus_y = bottom - BUS_DROP - BUS_PITCH * rows[name]
        highest = {}
        for (column, row), member in group.items():
            if member == name:
                highest[column] = max(row, highest.get(column, 0))
        layer, offset = lane(name)
        centres, raised = [], []
        for column, row in sorted(highest.items()):
            centre = column * PITCH + offset
            if name in RAISED and row >= ROWS // 2:
                raised.append(centre)
                box(cell, layer, centre - TRACK / 2, row * PITCH + TAP_Y - CUT / 2 - 0.1,
                    centre + TRACK / 2, top + BUS_RISE + CUT / 2 + 0.1)
                if layer == METAL1:
                    square(cell, VIA1, centre, top + BUS_RISE, CUT)
                continue
            centres.append(centre)
            end = row * PITCH + TAP_Y + CUT / 2 + 0.1
            # Metal2 tracks change to Metal3 below the array to cross the
            # small groups' buses
            start = bus_y if layer != METAL2 else bottom - 1.0
            box(cell, layer, centre - TRACK / 2, start - CUT / 2 - 0.1, centre + TRACK / 2, end)
            if layer == METAL1:
                square(cell, VIA1, centre, bus_y, CUT)
            else:
                square(cell, VIA2, centre, bus_y, CUT)
            if layer == METAL2:
                box(cell, METAL3, centre - TRACK / 2, bus_y - CUT / 2 - 0.1,
                    centre + TRACK / 2, start + CUT / 2 + 0.1)
                square(cell, VIA2, centre, start, CUT)

        # upper bus and its join beside the ring, on the side of the raised
        # columns
        first, last = centres[0] - 0.3, centres[-1] + 0.3
        if raised:
            join = low - JOIN - BUS if raised[0] < COLUMNS * PITCH / 2 else high + JOIN
            first, last = min(first, join), max(last, join + BUS)
            box(cell, METAL2, min(raised[0] - 0.3, join), top + BUS_RISE - BUS / 2,
                max(raised[-1] + 0.3, join + BUS), top + BUS_RISE + BUS / 2)
            box(cell, METAL2, join, bus_y - BUS / 2, join + BUS, top + BUS_RISE + BUS / 2)

        # at least 0.6 um long, so that a stub meets the Metal2 minimum area
        box(cell, METAL2, first, bus_y - BUS / 2, last, bus_y + BUS / 2)
        label(cell, METAL2_PIN, METAL2_TEXT, name, centres[0] - TRACK / 2, bus_y - BUS / 2,
              centres[0] + TRACK / 2, bus_y + BUS / 2)
    label(cell, METAL4_PIN, METAL4_TEXT, "vss", low, bottom, low + 2.0, bottom + 2.0)

    # top plate: a TopMetal1 pad on every unit, one TopMetal2 strap a column
    # and a header over the top dummy row
    # The straps are TopMetal2 because TopMetal1 straps across the gaps
    # between plates gave 65 fF of extracted top-plate parasitic, against 45
    # fF here; the header crosses no bottom-plate wiring.
    header_bottom = ROWS * PITCH + (PITCH - HEADER) / 2
    for column in range(COLUMNS):
        x = column * PITCH + strap_left
        for row in range(ROWS):
            y = row * PITCH + strap_left
            box(cell, TOPMETAL1, x, y, x + STRAP, y + STRAP)
            square(cell, TOPVIA2, x + STRAP / 2, y + STRAP / 2, TOPVIA2_SIZE)
        box(cell, TOPMETAL2, x, margin, x + STRAP, header_bottom + HEADER)
    box(cell, TOPMETAL2, strap_left, header_bottom,
        (COLUMNS - 1) * PITCH + strap_left + STRAP, header_bottom + HEADER)
    middle = COLUMNS * PITCH / 2
    label(cell, TOPMETAL2_PIN, TOPMETAL2_TEXT, "top",
          middle - 1.0, header_bottom, middle + 1.0, header_bottom + HEADER)
    return cell


def main(argv):
    if len(argv) != 2:
        print("usage: dac_array.py OUTPUT.gds", file=sys.stderr)
        return 2
    group = placement()
    counts = {name: list(group.values()).count(name) for name in GROUPS}
    if counts != SIZES:
        print(f"placement gives {counts}", file=sys.stderr)
        return 1
    library = gdstk.Library("clipline", unit=1e-6, precision=5e-9)
    library.add(draw(group))
    target = pathlib.Path(argv[1])
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

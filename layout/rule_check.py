#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rule_check.py  measures latch-up tie distance and wide-line spacing
# ----------------------------------------------------------------------------
"""python3 layout/rule_check.py LAYOUT.gds

Prints each measurement and exits 1 on a violation, 2 on a layout that
cannot be read or holds nothing.
"""

import pathlib
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE_REACH_UM = 20.0

# layer, name, wider than (um), parallel run above (um), least space (um)
WIDE_SPACING = [
    ((8, 0),   "Metal1",    0.30,  1.0, 0.22),
    ((8, 0),   "Metal1",   10.0,  10.0, 0.60),
    ((10, 0),  "Metal2",    0.39,  1.0, 0.24),
    ((10, 0),  "Metal2",   10.0,  10.0, 0.60),
    ((30, 0),  "Metal3",    0.39,  1.0, 0.24),
    ((30, 0),  "Metal3",   10.0,  10.0, 0.60),
    ((50, 0),  "Metal4",    0.39,  1.0, 0.24),
    ((50, 0),  "Metal4",   10.0,  10.0, 0.60),
    ((67, 0),  "Metal5",    0.39,  1.0, 0.24),
    ((67, 0),  "Metal5",   10.0,  10.0, 0.60),
    ((134, 0), "TopMetal2", 5.0,  50.0, 5.00),
]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_distance(layout, cell):
    """Area (um2) of N+ outside a well that lies beyond the tie reach, and the N+ area."""
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)
    n_plus = activ - psd - nwell
    ties = (activ & psd) - nwell
    reach = round(TIE_REACH_UM / layout.dbu)
    far = n_plus - ties.sized(reach)
    square_um = layout.dbu * layout.dbu
    return far.area() * square_um, n_plus.area() * square_um


def wide_spacing(layout, cell, layer, width_um, run_um, space_um):
    """Pairs of facing edges closer than the space, where one side is wide and the run is long."""
    metal = region(layout, cell, layer)
    half = round(width_um / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    # Edges closer than the space over a projected run longer than run_um;
    # a pair counts when one of its edges lies on a wide part.
    close = metal.space_check(round(space_um / layout.dbu), False, db.Metrics.Projection, None,
                              round(run_um / layout.dbu) + 1, None)
    markers = close.polygons(1)
    return markers.interacting(wide).count(), wide.count()


def main(argv):
    if len(argv) != 2:
        print("usage: rule_check.py LAYOUT.gds", file=sys.stderr)
        return 2
    path = pathlib.Path(argv[1])
    if not path.is_file():
        print(f"rule_check: no layout at {path}", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        print(f"rule_check: {path} has {len(tops)} top cells or an empty one", file=sys.stderr)
        return 2
    cell = tops[0]
    violations = 0

    far, n_plus = tie_distance(layout, cell)
    print(f"LU.b  N+ outside a well {n_plus:.3f} um2, beyond {TIE_REACH_UM:g} um of a tie {far:.3f} um2")
    violations += far > 0

    for layer, name, width, run, space in WIDE_SPACING:
        pairs, wide = wide_spacing(layout, cell, layer, width, run, space)
        print(f"{name:9s} wider than {width:g} um, run above {run:g} um: "
              f"{pairs} spaces under {space:g} um ({wide} wide shapes)")
        violations += pairs > 0

    if violations:
        print(f"rule_check: {violations} rules violated in {path}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

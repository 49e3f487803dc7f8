# ----------------------------------------------------------------------------
# drawn.py  shared helpers of the layout scripts' tests
# ----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import klayout.db as klayout_db

ROOT = pathlib.Path(__file__).resolve().parents[1]
LAYOUTS = ROOT / "layout"
METALS = {8, 10, 30, 50, 67, 126}


def run(name, *arguments):
    """Run layout/NAME.py with the given arguments."""
    return subprocess.run([sys.executable, str(LAYOUTS / f"{name}.py"), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def drawn(name, folder):
    """The layout that layout/NAME.py writes into folder, read back."""
    target = pathlib.Path(folder) / f"{name}.gds"
    result = run(name, target)
    assert result.returncode == 0, result.stderr
    layout = klayout_db.Layout()
    layout.read(str(target))
    return layout


def script(name):
    """layout/NAME.py as a module."""
    sys.path.insert(0, str(LAYOUTS))
    try:
        return __import__(name)
    finally:
        sys.path.remove(str(LAYOUTS))


def labels(layout):
    """Each label of the top cell: (its layer, x in um, whether drawn metal of that layer lies under it)."""
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            drawn_layer = layout.find_layer(info.layer, 0)
            spot = shape.text.trans.disp
            point = klayout_db.Box(spot, spot).enlarged(1, 1)
            covered = drawn_layer is not None and any(True for _ in top.begin_shapes_rec_touching(drawn_layer, point))
            found[shape.text.string] = (info.layer, spot.x * layout.dbu, covered)
    return found

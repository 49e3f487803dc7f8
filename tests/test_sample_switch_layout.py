# ----------------------------------------------------------------------------
# test_sample_switch_layout.py  ports, edges and devices of the drawn switch
# ----------------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

import klayout.db as klayout_db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "sample_switch.py"
NETLIST = ROOT / "netlist" / "sample_switch.spice"
PORTS = {"vin", "top", "sample", "clamp", "vdd", "vss"}
METALS = {8, 10, 30, 50, 67, 126}


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    target = tmp_path_factory.mktemp("sample_switch") / "sample_switch.gds"
    result = run(target)
    assert result.returncode == 0, result.stderr
    layout = klayout_db.Layout()
    layout.read(str(target))
    return layout


@pytest.fixture(scope="module")
def module():
    sys.path.insert(0, str(SCRIPT.parent))
    try:
        import sample_switch
    finally:
        sys.path.remove(str(SCRIPT.parent))
    return sample_switch


def labels(layout):
    """Each label of the top cell: its layer, position and whether metal lies under it."""
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            drawn = layout.find_layer(info.layer, 0)
            spot = shape.text.trans.disp
            point = klayout_db.Box(spot, spot).enlarged(1, 1)
            covered = drawn is not None and any(True for _ in top.begin_shapes_rec_touching(drawn, point))
            found[shape.text.string] = (info.layer, spot.x * layout.dbu, covered)
    return found


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
def test_top_cell_is_the_switch(layout):
    assert layout.top_cell().name == "sample_switch"


def test_every_port_is_labelled_on_metal(layout):
    found = labels(layout)
    assert PORTS <= set(found)
    for port in PORTS:
        layer, _, covered = found[port]
        assert layer in METALS, port
        assert covered, port


def test_input_and_top_plate_face_opposite_edges(layout):
    found = labels(layout)
    box = layout.top_cell().dbbox()
    assert found["vin"][1] - box.left < 1.0
    assert box.right - found["top"][1] < 1.0


# ----------------------------------------------------------------------------
# Devices against the schematic
# ----------------------------------------------------------------------------
def schematic_devices():
    devices = {}
    for line in NETLIST.read_text().splitlines():
        match = re.match(r"x(\w+)\s+.*sg13_lv_[np]mos\s+w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)", line)
        if match:
            name, width, length, fingers = match.groups()
            devices[name] = (float(width), float(length), int(fingers))
    return devices


def test_drawn_devices_are_the_schematic(module):
    drawn = {name: (w, l, fingers) for name, kind, w, l, fingers, *_ in module.ROW if kind in ("nmos", "pmos")}
    expected = schematic_devices()
    assert len(expected) > 20
    assert drawn == expected


def test_boost_capacitor_is_the_schematic(module):
    match = re.search(r"xboost\s+\w+\s+\w+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", NETLIST.read_text())
    assert match
    assert (module.BOOST, module.BOOST) == (float(match.group(1)), float(match.group(2)))


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
def test_missing_output_path_fails():
    result = run()
    assert result.returncode == 2
    assert "usage" in result.stderr


def test_unwritable_output_fails(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    result = run(blocker / "sample_switch.gds")
    assert result.returncode != 0
    assert not (blocker / "sample_switch.gds").exists()

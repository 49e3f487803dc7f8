# ----------------------------------------------------------------------------
# test_sample_switch_layout.py  ports, edges and devices of the drawn switch
# ----------------------------------------------------------------------------
import re

import pytest

import drawn
from drawn import METALS, ROOT, labels

NETLIST = ROOT / "netlist" / "sample_switch.spice"
PORTS = {"vin", "top", "sample", "clamp", "vdd", "vss"}


def run(*arguments):
    return drawn.run("sample_switch", *arguments)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    return drawn.drawn("sample_switch", tmp_path_factory.mktemp("sample_switch"))


@pytest.fixture(scope="module")
def module():
    return drawn.script("sample_switch")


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
        match = re.match(r"x(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+sg13_lv_([np])mos\s+"
                         r"w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)", line)
        if match:
            name, drain, gate, source, body, kind, width, length, fingers = match.groups()
            devices[name] = (kind + "mos", float(width), float(length), int(fingers), drain, gate, source, body)
    return devices


def schematic_capacitor(name):
    match = re.search(rf"^x{name}\s+(\w+)\s+(\w+)\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u",
                      NETLIST.read_text(), re.MULTILINE)
    assert match, name
    return match.group(1), match.group(2), float(match.group(3)), float(match.group(4))


def test_drawn_devices_are_the_schematic(module):
    expected = schematic_devices()
    assert len(expected) > 20
    assert module.DEVICES == expected


def test_every_device_is_placed_once(module):
    placed = [entry[0] if isinstance(entry, tuple) else entry for row in module.ROWS for entry in row]
    devices = [name for name in placed if name in module.DEVICES]
    assert sorted(devices) == sorted(module.DEVICES)


@pytest.mark.parametrize("name", ["boost", "middle_cap"])
def test_capacitor_is_the_schematic(module, name):
    top_plate, bottom_plate, side = module.CAPACITORS[name]
    assert (top_plate, bottom_plate, side, side) == schematic_capacitor(name)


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

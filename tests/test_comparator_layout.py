# ----------------------------------------------------------------------------
# test_comparator_layout.py  ports, pair order and symmetry of the comparator
# ----------------------------------------------------------------------------
import pytest

import drawn
from drawn import METALS, labels

PORTS = {"inp", "inn", "clk", "q", "qb", "vdd", "vss"}


def run(*arguments):
    return drawn.run("comparator", *arguments)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    return drawn.drawn("comparator", tmp_path_factory.mktemp("comparator"))


@pytest.fixture(scope="module")
def module():
    return drawn.script("comparator")


def test_top_cell_is_the_comparator(layout):
    assert layout.top_cell().name == "comparator"


def test_every_port_is_labelled_on_drawn_metal(layout):
    found = labels(layout)
    assert PORTS <= set(found)
    for name in PORTS:
        layer, _, covered = found[name]
        assert layer in METALS, name
        assert covered, name


def test_inputs_enter_from_either_side(layout):
    found = labels(layout)
    assert found["inp"][1] < 0 < found["inn"][1]
    assert found["inp"][1] == pytest.approx(-found["inn"][1], abs=0.01)


# ----------------------------------------------------------------------------
# Input pair and symmetry
# ----------------------------------------------------------------------------
def test_pair_is_abba_with_a_dummy_at_each_end(module):
    drawing = module.build()
    fingers = [(trans.disp.x, name.rsplit("_", 1)[0]) for name, pcell, params, trans in drawing.devices
               if pcell == "pmos" and params["w"] == pytest.approx(module.FINGER_W * 1e-6)]
    order = [role for _, role in sorted(fingers)]
    assert order == ["dummy", "xinput_p", "xinput_n", "xinput_n", "xinput_p", "dummy"]


def test_latch_rows_are_mirror_images(module):
    drawing = module.build()
    placed = {name: (round(trans.disp.x, 3), round(trans.disp.y, 3), params["w"])
              for name, pcell, params, trans in drawing.devices
              if pcell in ("nmos", "pmos") and params["ng"] == 1 and not name.startswith(("dummy", "xinput"))}
    for name, (x, y, width) in placed.items():
        if x < 0:
            other = placed[module.mirrored_name(name)]
            assert other == (-x, y, width), name


def test_capacitors_are_mirror_images(module):
    drawing = module.build()
    corners = {name: trans.disp.x for name, pcell, params, trans in drawing.devices if pcell == "cmim"}
    assert set(corners) == {"xintegrate_p", "xintegrate_n"}
    side = module.MIM_SIDE
    assert corners["xintegrate_p"] + side == pytest.approx(-corners["xintegrate_n"])


def test_latch_tracks_exchange_at_the_axis(module):
    assert module.track_y("latch_p", -1.0) == module.track_y("latch_n", 1.0)
    assert module.track_y("latch_n", -1.0) == module.track_y("latch_p", 1.0)
    assert module.track_y("latch_p", -1.0) != module.track_y("latch_p", 1.0)


def test_touching_channel_lines_are_found(module):
    lines = [("metal2", 0.0, 0.0, 2.0, "latch_p"), ("metal2", 0.3, 1.0, 3.0, "latch_n")]
    assert module.crossings(lines) == [("latch_p", "latch_n", 0.0, 0.3)]
    apart = [("metal2", 0.0, 0.0, 2.0, "latch_p"), ("metal4", 0.3, 1.0, 3.0, "latch_n")]
    assert module.crossings(apart) == []


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_missing_output_path_fails():
    result = run()
    assert result.returncode == 2
    assert "usage" in result.stderr


def test_output_that_is_not_gds_fails(tmp_path):
    result = run(tmp_path / "comparator.txt")
    assert result.returncode != 0
    assert not (tmp_path / "comparator.txt").exists()


def test_output_under_a_file_fails(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    result = run(blocker / "comparator.gds")
    assert result.returncode != 0

# ----------------------------------------------------------------------------
# test_rule_check.py  tie distance and wide-line spacing on small layouts
# ----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import gdstk
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "layout" / "rule_check.py"


def write(tmp_path, boxes, name="case.gds"):
    cell = gdstk.Cell("case")
    for (layer, datatype), (x0, y0, x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell)
    path = tmp_path / name
    library.write_gds(path)
    return path


def check(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


METAL3 = (30, 0)


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("wide_first", [True, False])
def test_wide_line_too_close_fails_either_side(tmp_path, wide_first):
    wide, narrow = (0, 0, 0.5, 5), (0.72, 0, 0.92, 5)     # 0.22 um apart
    if not wide_first:
        wide, narrow = (0.42, 0, 0.92, 5), (0, 0, 0.2, 5)
    result = check(write(tmp_path, [(METAL3, wide), (METAL3, narrow)]))
    assert result.returncode == 1
    assert "Metal3    wider than 0.39 um, run above 1 um: 1 spaces" in result.stdout


def test_wide_line_at_its_space_passes(tmp_path):
    result = check(write(tmp_path, [(METAL3, (0, 0, 0.5, 5)), (METAL3, (0.75, 0, 0.95, 5))]))
    assert result.returncode == 0, result.stdout


def test_short_run_keeps_the_narrow_space(tmp_path):
    result = check(write(tmp_path, [(METAL3, (0, 0, 0.5, 5)), (METAL3, (0.72, 4.2, 0.92, 6))]))
    assert result.returncode == 0, result.stdout


def test_narrow_lines_keep_the_narrow_space(tmp_path):
    result = check(write(tmp_path, [(METAL3, (0, 0, 0.38, 5)), (METAL3, (0.6, 0, 0.8, 5))]))
    assert result.returncode == 0, result.stdout


def test_very_wide_lines_need_more(tmp_path):
    boxes = [((10, 0), (0, 0, 11, 12)), ((10, 0), (11.5, 0, 22.5, 12))]   # 0.5 um apart
    result = check(write(tmp_path, boxes))
    assert result.returncode == 1
    assert "Metal2    wider than 10 um, run above 10 um: 1 spaces under 0.6 um" in result.stdout


def test_wide_top_metal2(tmp_path):
    long_run = [((134, 0), (0, 0, 6, 60)), ((134, 0), (10, 0, 12, 60))]  # 4 um apart
    short_run = [((134, 0), (0, 0, 6, 60)), ((134, 0), (10, 20, 12, 60))]
    assert check(write(tmp_path, long_run, "long.gds")).returncode == 1
    assert check(write(tmp_path, short_run, "short.gds")).returncode == 0


# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------
ACTIV, PSD = (1, 0), (14, 0)


def tie_case(tmp_path, distance):
    tie = (0, 0, 1, 1)
    n_plus = (1 + distance, 0, 2 + distance, 1)
    return write(tmp_path, [(ACTIV, tie), (PSD, (-0.2, -0.2, 1.2, 1.2)), (ACTIV, n_plus)])


def test_n_plus_within_reach_passes(tmp_path):
    result = check(tie_case(tmp_path, 15))
    assert result.returncode == 0, result.stdout


def test_n_plus_beyond_reach_fails(tmp_path):
    result = check(tie_case(tmp_path, 25))
    assert result.returncode == 1
    assert "beyond 20 um of a tie 0.000" not in result.stdout


# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------
def test_missing_layout_fails(tmp_path):
    assert check(tmp_path / "none.gds").returncode == 2


def test_empty_layout_fails(tmp_path):
    path = tmp_path / "empty.gds"
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(gdstk.Cell("empty"))
    library.write_gds(path)
    assert check(path).returncode == 2

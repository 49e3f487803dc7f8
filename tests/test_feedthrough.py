# ----------------------------------------------------------------------------
# test_feedthrough.py  the model's hold-mode feedthrough term
# ----------------------------------------------------------------------------
import pathlib

import pytest

from clipline import modelrun
from model import parameters

RUNS = pathlib.Path(__file__).parent / "cases" / "model_runs"
PERIOD_NS = 35.714
CONVERSION_NS = 14 * PERIOD_NS


def residues(tmp_path, name, values, mode, settings):
    path = tmp_path / f"{name}.txt"
    parameters.write(path, values, "a test")
    settings = settings | {"residues": tmp_path / f"{name}.residues"}
    codes = modelrun.convert(tmp_path, modelrun.icarus(tmp_path), path, name, mode, settings)
    return codes, [float(line) for line in (tmp_path / f"{name}.residues").read_text().split()]


# ----------------------------------------------------------------------------
# Parameter from the block run
# ----------------------------------------------------------------------------
def test_feedthrough_is_read_from_its_run():
    # the bench at tt on the first drawn switch
    assert parameters.from_runs(RUNS, 1.0)["feedthrough"] == pytest.approx(1.7649e-3, rel=1e-4)


def test_nominal_converter_has_no_feedthrough():
    assert parameters.nominal()["feedthrough"] == 0.0


@pytest.mark.parametrize("text", [None, "feedthrough = 0.0017649\n", "feedthrough_signed = x\n"])
def test_missing_or_garbled_feedthrough_run_fails(model_runs, text):
    if text is None:
        (model_runs / "feedthrough.log").unlink()
    else:
        (model_runs / "feedthrough.log").write_text(text)
    with pytest.raises(parameters.ParameterError, match="feedthrough"):
        parameters.from_runs(model_runs, 1.0)


def test_switch_that_never_opened_is_refused(model_runs):
    (model_runs / "feedthrough.log").write_text("feedthrough_signed = 0.98\n")
    with pytest.raises(parameters.ParameterError, match="did not open"):
        parameters.from_runs(model_runs, 1.0)


# ----------------------------------------------------------------------------
# Term in the model
# ----------------------------------------------------------------------------
def test_held_sample_follows_a_ramp_from_the_hold(tmp_path):
    # A ramp of 1.2 V over three conversions moves 0.8 mV a ns, and
    # comparison k comes k - 0.5 periods after the hold.
    settings = {"samples": 3, "low": -0.6, "high": 0.6}
    ratio = 1e-5
    plain_codes, plain = residues(tmp_path, "plain", parameters.nominal(), "ramp", settings)
    codes, moved = residues(tmp_path, "moved", parameters.nominal() | {"feedthrough": ratio}, "ramp", settings)
    assert codes == plain_codes
    assert len(moved) == len(plain) == 30
    slope = 1.2 / (3 * CONVERSION_NS)
    expected = [ratio * slope * (k - 0.5) * PERIOD_NS for k in range(1, 11)]
    for start in range(0, 30, 10):
        shift = [after - before for after, before in zip(moved[start:start + 10], plain[start:start + 10])]
        assert shift == pytest.approx(expected, abs=2e-9)


@pytest.mark.parametrize("ratio", [-1e-5, 1e-5])
def test_step_of_level_counts_whole_or_not_at_all(tmp_path, ratio):
    levels = [-0.8, 0.7, 0.01]
    (tmp_path / "levels.txt").write_text("".join(f"{level}\n" for level in levels))
    settings = {"levels": tmp_path / "levels.txt"}
    plain_codes, plain = residues(tmp_path, "plain", parameters.nominal(), "levels", settings)
    codes, moved = residues(tmp_path, "moved", parameters.nominal() | {"feedthrough": ratio}, "levels", settings)
    assert codes == plain_codes
    steps = [after - before for before, after in zip(levels, levels[1:])] + [0.0]
    for conversion, step in enumerate(steps):
        start = 10 * conversion
        shift = [after - before for after, before in zip(moved[start:start + 10], plain[start:start + 10])]
        whole = [abs(value - ratio * step) < 2e-9 for value in shift]
        none = [abs(value) < 2e-9 for value in shift]
        assert all(a or b for a, b in zip(whole, none))
        assert none[0] and (step == 0.0 or whole[-1])


def test_dc_input_moves_no_held_sample(tmp_path):
    (tmp_path / "levels.txt").write_text("0.43\n")
    settings = {"levels": tmp_path / "levels.txt"}
    _, plain = residues(tmp_path, "plain", parameters.nominal(), "levels", settings)
    _, moved = residues(tmp_path, "moved", parameters.nominal() | {"feedthrough": 0.05}, "levels", settings)
    assert moved == pytest.approx(plain, abs=1e-9)

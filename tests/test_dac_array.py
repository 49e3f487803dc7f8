# ----------------------------------------------------------------------------
# test_dac_array.py  EMCS DNL from group capacitances, and the bench's log
# ----------------------------------------------------------------------------
import pathlib

import pytest

from clipline import RecordError, dac_array

CASES = pathlib.Path(__file__).parent / "cases"


def ideal(scale=1.0):
    return {name: scale * units for name, units in dac_array.UNITS.items()}


def test_ideal_array_has_no_dnl():
    assert dac_array.worst_dnl(ideal())[0] < 1e-9
    assert dac_array.worst_dnl(ideal(7.03))[0] < 1e-9


@pytest.mark.parametrize("error", [0.5, -0.5])
def test_half_unit_on_b8_is_half_an_lsb(error):
    groups = ideal()
    groups["b8"] += error
    dnl, code = dac_array.worst_dnl(groups)
    assert dnl == pytest.approx(0.5, abs=0.01)
    assert code in (256, 767)


def test_sign_of_the_b8_error():
    wider, narrower = ideal(), ideal()
    wider["b8"] += 0.5
    narrower["b8"] -= 0.5
    assert dac_array.code_widths(wider)[255] == pytest.approx(1.5, abs=0.01)
    assert dac_array.code_widths(narrower)[255] == pytest.approx(0.5, abs=0.01)


def test_codes_of_the_ideal_array():
    edges = dac_array._thresholds({name: units / 512 for name, units in dac_array.UNITS.items()})

    def code(volts):
        return next(number for number, (low, high) in edges.items() if low <= volts < high)

    assert [code(volts) for volts in (0.3, -0.7, 0.4999, 1e-6, -1e-6)] == [665, 153, 767, 512, 511]


@pytest.mark.parametrize("first, second", [(0.6, 0.3), (0.3, 0.6)])
def test_errors_of_two_groups_in_either_order(first, second):
    groups = ideal()
    groups["b6"] += first
    groups["b2"] += second
    assert dac_array.worst_dnl(groups)[0] == pytest.approx(0.9, abs=0.01)


def test_vcm_unit_changes_gain_only():
    groups = ideal()
    groups["bu"] += 0.5
    assert dac_array.worst_dnl(groups)[0] < 1e-9


def test_missing_group_fails():
    groups = ideal()
    del groups["b4"]
    with pytest.raises(RecordError):
        dac_array.worst_dnl(groups)


def test_zero_group_fails():
    groups = ideal()
    groups["b0"] = 0.0
    with pytest.raises(RecordError):
        dac_array.worst_dnl(groups)


# ----------------------------------------------------------------------------
# Bench log
# ----------------------------------------------------------------------------
def test_log_of_the_tt_run():
    groups, top = dac_array.read_log(CASES / "dac_array_tt.log")
    assert groups["b8"] == pytest.approx(1743.24)
    assert groups["bu"] == pytest.approx(6.81236)
    assert top == pytest.approx(3531.12)
    assert dac_array.worst_dnl(groups)[0] < 0.1


def test_log_without_top_fails(tmp_path):
    text = (CASES / "dac_array_tt.log").read_text().replace("cap_top", "cap_tip")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(RecordError):
        dac_array.read_log(tmp_path / "run.log")


def test_garbled_value_fails(tmp_path):
    text = (CASES / "dac_array_tt.log").read_text().replace("cap_b5 = 217.892", "cap_b5 = 217.8.92")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(RecordError):
        dac_array.read_log(tmp_path / "run.log")


def test_empty_value_fails(tmp_path):
    text = (CASES / "dac_array_tt.log").read_text().replace("cap_b5 = 217.892", "cap_b5 = ")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(RecordError):
        dac_array.read_log(tmp_path / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError):
        dac_array.read_log(tmp_path / "run.log")

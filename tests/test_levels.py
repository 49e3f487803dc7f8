# ----------------------------------------------------------------------------
# test_levels.py  endpoint line, gain error and strict records
# ----------------------------------------------------------------------------
import math

import pytest

from clipline import LSB_V, RecordError, levels, records, wake

VOLTS = [-0.9 + k * 1.8 / 7 for k in range(8)]


def ideal(volts, gain=1.0, offset=0.0):
    return math.floor(gain * volts / LSB_V + offset) + 512


def test_ideal_codes_sit_on_the_line():
    error, gain = levels.endpoint_errors([(volts, ideal(volts)) for volts in VOLTS])
    assert error < 1.0
    assert gain < 0.15


def test_gain_error_of_two_percent():
    error, gain = levels.endpoint_errors([(volts, ideal(volts, gain=0.98)) for volts in VOLTS])
    assert gain == pytest.approx(2.0, abs=0.15)
    assert error < 1.0


@pytest.mark.parametrize("bent", [2, 5])
def test_bent_level_in_either_half(bent):
    points = [(volts, ideal(volts) + 3 * (index == bent)) for index, volts in enumerate(VOLTS)]
    error, _ = levels.endpoint_errors(list(reversed(points)))
    assert error == pytest.approx(3.0, abs=1.0)
    assert error > 2.0


def test_too_few_levels_fail():
    with pytest.raises(RecordError):
        levels.endpoint_errors([(0.1, 563), (0.1, 563)])


def write_table(path, rows, names=("time", "v(ready)", "v(d0)")):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(map(str, row)) for row in rows) + "\n")


def test_table_reads_back(tmp_path):
    write_table(tmp_path / "t.txt", [(0, 0, 1.2), (1e-9, 1.2, 0)])
    table = records.read_table(tmp_path / "t.txt", ["ready", "d0"])
    assert table["ready"] == [0.0, 1.2]
    assert table["time"] == [0.0, 1e-9]


@pytest.mark.parametrize("rows", [[(0, 0, 1.2), (1e-9, 1.2)], [(0, 0, 1.2), (1e-9, "nan", 0)], [(0, 0, "x")]])
def test_truncated_or_garbled_table_fails(tmp_path, rows):
    write_table(tmp_path / "t.txt", rows)
    with pytest.raises(RecordError):
        records.read_table(tmp_path / "t.txt", ["ready", "d0"])


def test_missing_column_or_file_fails(tmp_path):
    write_table(tmp_path / "t.txt", [(0, 0, 1.2)])
    with pytest.raises(RecordError):
        records.read_table(tmp_path / "t.txt", ["ready", "d1"])
    with pytest.raises(RecordError):
        records.read_table(tmp_path / "none.txt", ["ready"])


def test_truncated_samples_fail(tmp_path):
    (tmp_path / "held.txt").write_text("".join(f"{index} {0.1 * index}\n" for index in range(63)))
    with pytest.raises(RecordError):
        records.read_samples(tmp_path / "held.txt", 64)
    (tmp_path / "held.txt").write_text("".join(f"{index} {0.1 * index}\n" for index in range(64)) + "64 0.3 extra\n")
    with pytest.raises(RecordError):
        records.read_samples(tmp_path / "held.txt", 64)


def test_codes_are_decoded_from_the_bits():
    vdd, step = 1.2, 1e-9
    times = [index * step for index in range(200)]
    table = {"time": times, "ready": [vdd * (t >= 150e-9) for t in times],
             "xadc.xcore.sample": [vdd * (20e-9 <= t < 60e-9) for t in times],
             "inp_s": [0.6] * 200, "inn_s": [0.4] * 200}
    code = 0b1001101011
    for bit, column in enumerate(reversed(levels.BIT_COLUMNS)):
        table[column] = [vdd * ((code >> bit) & 1) * (t >= 150e-9) for t in times]
    [(held, found)] = levels.conversions(table, vdd)
    assert found == code
    assert held == pytest.approx(0.2)


def test_ready_before_any_sample_is_not_a_code():
    vdd, step = 1.2, 1e-9
    times = [index * step for index in range(200)]
    table = {"time": times, "ready": [vdd * (10e-9 <= t < 12e-9 or t >= 150e-9) for t in times],
             "xadc.xcore.sample": [vdd * (20e-9 <= t < 60e-9) for t in times],
             "inp_s": [0.6] * 200, "inn_s": [0.4] * 200}
    for column in levels.BIT_COLUMNS:
        table[column] = [0.0] * 200
    assert [code for _, code in levels.conversions(table, vdd)] == [0]
    table["xadc.xcore.sample"] = [0.0] * 200
    with pytest.raises(RecordError):
        levels.conversions(table, vdd)


def test_wake_picks_codes_by_time_past_a_ready_glitch():
    # READY glitches while the supply rises, before the switches ever open;
    # the wake's first and settled codes are still the two after the release.
    vdd, step = 1.2, 1e-9
    times = [index * step for index in range(400)]
    codes = {150e-9: 300, 250e-9: 301, 350e-9: 301}

    def code_at(t):
        done = [when for when in codes if t >= when]
        return codes[max(done)] if done else 0

    table = {"time": times,
             "ready": [vdd * (5e-9 <= t < 8e-9 or any(when <= t < when + 20e-9 for when in codes)) for t in times],
             "xadc.xcore.sample": [vdd * any(when - 80e-9 <= t < when - 60e-9 for when in codes) for t in times],
             "inp_s": [0.6] * 400, "inn_s": [0.4] * 400,
             "pd": [vdd * (160e-9 <= t < 200e-9) for t in times]}
    for bit, column in enumerate(reversed(levels.BIT_COLUMNS)):
        table[column] = [vdd * ((code_at(t) >> bit) & 1) for t in times]
    found = wake.figures(table, vdd)
    assert (found["first_code"], found["settled_code"], found["error_lsb"]) == (301, 301, 0)


# ----------------------------------------------------------------------------
# Held samples at the first comparison
# ----------------------------------------------------------------------------
def held_table(plates, kick=0.05):
    """Two conversions 200 ns apart; plates[i] is the held difference of conversion i."""
    vdd, step = 1.2, 1e-9
    times = [index * step for index in range(420)]

    def held_at(t):
        index = 0 if t < 200e-9 else 1
        start = index * 200e-9
        if t < start + 40e-9:
            return 0.0
        # the comparator's kickback from the first clock edge on
        return plates[index] + (kick if t >= start + 60e-9 else 0.0)

    table = {"time": times,
             "ready": [vdd * (150e-9 <= t < 170e-9 or 350e-9 <= t < 370e-9) for t in times],
             "xadc.xcore.sample": [vdd * (20e-9 <= t < 40e-9 or 220e-9 <= t < 240e-9) for t in times],
             "xadc.xcore.comp_clk": [vdd * any(start + 60e-9 <= t < start + 70e-9 or start + 80e-9 <= t < start + 90e-9
                                              for start in (0, 200e-9)) for t in times],
             "inp_s": [0.5 + 0.45 * (1 if t < 200e-9 else -1) for t in times],
             "inn_s": [0.5 - 0.45 * (1 if t < 200e-9 else -1) for t in times]}
    table["xadc.xcore.topp"] = [0.5 + held_at(t) / 2 for t in times]
    table["xadc.xcore.topn"] = [0.5 - held_at(t) / 2 for t in times]
    for column in levels.BIT_COLUMNS:
        table[column] = [0.0] * len(times)
    return table


def test_held_samples_are_read_before_the_kickback():
    samples = levels.held_samples(held_table([0.8985, -0.8992]), 1.2)
    assert [volts for volts, _ in samples] == pytest.approx([0.9, -0.9])
    assert [held for _, held in samples] == pytest.approx([0.8985, -0.8992], abs=1e-12)


def test_conversion_without_a_comparison_fails():
    table = held_table([0.3, -0.3])
    table["xadc.xcore.comp_clk"] = [0.0] * len(table["time"])
    with pytest.raises(RecordError):
        levels.held_samples(table, 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_held_error_is_the_worst_difference_in_either_order(order):
    model = [0.8993, 0.3000, -0.8990][::order]
    transistors = [0.8985, 0.3001, -0.8993][::order]
    assert levels.held_error_lsb(model, transistors) == pytest.approx(0.0008 / LSB_V)
    assert levels.held_error_lsb(transistors, model) == pytest.approx(0.0008 / LSB_V)


def test_held_error_of_unequal_lists_fails():
    with pytest.raises(RecordError):
        levels.held_error_lsb([0.1, 0.2], [0.1])
    with pytest.raises(RecordError):
        levels.held_error_lsb([], [])


# ----------------------------------------------------------------------------
# Comparator inputs decision by decision
# ----------------------------------------------------------------------------
def test_decision_inputs_are_read_before_each_clock_edge():
    found = levels.decision_inputs(held_table([0.8985, -0.8992], kick=0.05), 1.2, 2)
    assert [volts for volts, _, _ in found] == pytest.approx([0.9, -0.9])
    assert found[0][2] == pytest.approx([0.8985, 0.9485], abs=1e-12)
    assert found[1][2] == pytest.approx([-0.8992, -0.8492], abs=1e-12)


def test_decision_inputs_with_a_missing_comparison_fail():
    with pytest.raises(RecordError):
        levels.decision_inputs(held_table([0.3, -0.3]), 1.2, 10)


def test_decision_table_in_mv_and_lsb():
    transistors = [0.001 * index for index in range(10)]
    model = [value - LSB_V / 4 for value in transistors]
    lines = levels.decision_table(-0.64286, 177, transistors, 176, model, 0.000195)
    assert "transistors 177, model 176" in lines[0] and "+0.195 mV" in lines[0]
    assert len(lines) == 12
    first, last = lines[2].split(), lines[-1].split()
    assert first[0] == "9" and float(first[3]) == pytest.approx(0.25, abs=1e-3)
    assert last[0] == "0" and float(last[1]) == pytest.approx(9.0) and last[4] == "1/0"
    with pytest.raises(RecordError):
        levels.decision_table(0.1, 563, transistors[:9], 563, model, 0.0)

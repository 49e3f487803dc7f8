# ----------------------------------------------------------------------------
# test_supply.py  replayed logic current and rail bounce at decisions
# ----------------------------------------------------------------------------
import pytest

from clipline import LSB_V, RecordError, levels, supply

TCLK = 35.714e-9
VDD = 1.2


def logic_record(amperes, end_cycles=46):
    times = [index * 0.5e-9 for index in range(int(end_cycles * TCLK / 0.5e-9) + 1)]
    return {"time": times, supply.SUPPLY: [-amperes(when) for when in times]}


def test_replay_keeps_the_conversion_charge():
    # 1 mA in the first 5 ns of each clock period, nothing else
    pulse = logic_record(lambda when: 1e-3 if (when % TCLK) < 5e-9 else 0.0)
    points = supply.replay(pulse, TCLK, 4e-6)
    first = supply.START_CYCLE * TCLK
    period = supply.CONVERSION_CYCLES * TCLK
    charge = sum(amperes for when, amperes in points if first <= when < first + period) * 50e-12
    assert charge == pytest.approx(14 * 5e-12, rel=0.05)
    later = sum(amperes for when, amperes in points if first + 3 * period <= when < first + 4 * period) * 50e-12
    assert later == pytest.approx(charge, rel=1e-6)
    assert points[-1][0] <= 4e-6


def test_replay_of_a_short_record_fails():
    with pytest.raises(RecordError):
        supply.replay(logic_record(lambda when: 1e-4, end_cycles=40), TCLK, 3e-6)


def converter_record(code, moved=None):
    """One conversion: the switches open at 100 ns, ten comparisons, READY at 500 ns.

    moved = (comparison, side, volts) raises one top plate from just before
    that comparison's clock edge on.
    """
    times = [index * 1e-9 for index in range(601)]
    edges = [110e-9 + index * TCLK for index in range(10)]
    table = {"time": times, "inp_s": [0.6] * len(times), "inn_s": [0.4] * len(times)}
    table["xadc.xcore.sample"] = [VDD if when < 100e-9 else 0.0 for when in times]
    table["ready"] = [VDD if when >= 500e-9 else 0.0 for when in times]
    table["xadc.xcore.comp_clk"] = [VDD if any(0 <= when - edge < 17e-9 for edge in edges) else 0.0
                                    for when in times]
    table["xadc.xcore.topp"] = [0.55] * len(times)
    table["xadc.xcore.topn"] = [0.45] * len(times)
    if moved:
        comparison, side, volts = moved
        start = edges[comparison] - 3e-9
        table[f"xadc.xcore.top{side}"] = [value + volts * (when > start)
                                          for when, value in zip(times, table[f"xadc.xcore.top{side}"])]
    for bit in range(10):
        table[f"d{bit}"] = [VDD * ((code >> bit) & 1)] * len(times)
    return table


@pytest.mark.parametrize("side, sign", [("p", 1), ("n", -1)])
def test_shift_at_a_decision_in_either_direction(side, sign):
    ideal = converter_record(619)
    rails = converter_record(619, (4, side, 0.7 * LSB_V))
    codes, rail_codes, shift = supply.decision_shifts(ideal, rails, VDD)
    assert codes == rail_codes == [619]
    assert shift == pytest.approx(0.7, abs=0.02)
    _, _, back = supply.decision_shifts(rails, ideal, VDD)
    assert back == pytest.approx(shift, abs=1e-9)


def test_a_moved_code_is_left_out_of_the_shift():
    ideal = converter_record(619)
    rails = converter_record(620, (2, "p", 3 * LSB_V))
    codes, rail_codes, shift = supply.decision_shifts(ideal, rails, VDD)
    assert (codes, rail_codes, shift) == ([619], [620], 0.0)


def test_a_missing_conversion_fails():
    rails = converter_record(619)
    rails["ready"] = [0.0] * len(rails["time"])
    with pytest.raises(RecordError):
        supply.decision_shifts(converter_record(619), rails, VDD)


def test_simplified_keeps_its_tolerance_and_drops_flat_points():
    points = [(index * 50e-12, 1e-3 if 100 <= index < 104 else 5e-5 + 1e-7 * (index % 3)) for index in range(2000)]
    kept = supply.simplified(points, 2e-6)
    assert len(kept) < 20
    assert kept[0] == points[0]
    times, values = [when for when, _ in kept], [value for _, value in kept]
    inner = [(when, value) for when, value in points if times[0] < when < times[-1]]
    assert all(abs(levels.value_at(times, values, when) - value) <= 2.002e-6 for when, value in inner)

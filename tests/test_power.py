# ----------------------------------------------------------------------------
# test_power.py  current averages and the split power figures
# ----------------------------------------------------------------------------
import pytest

from clipline import RecordError, power, records

VDD = 1.2
TCLK = 35.714e-9
STEP = TCLK / 8
CODE = 666


def clock(index):
    return VDD if 0 < index % 8 <= 4 else 0.0


def converting_table(bits, supply_ua, reference_ua=None, ready_cycle=40, cycles=46):
    """A clock from 0, PD falling at 4 cycles, READY high while the supply rises and 2 ns after edge ready_cycle."""
    times = [index * STEP for index in range(cycles * 8 + 1)]
    ready_at = ready_cycle * TCLK + 2e-9
    table = {"time": times, "clk": [clock(index) for index in range(len(times))]}
    table["pd"] = [VDD if when < 4 * TCLK else 0.0 for when in times]
    table["ready"] = [VDD if when >= ready_at or TCLK < when < 2 * TCLK else 0.0 for when in times]
    table["xadc.q"] = [0.0] * len(times)
    for position, column in enumerate(bits):
        level = VDD if CODE >> (len(bits) - 1 - position) & 1 else 0.0
        table[column] = [level if when >= ready_at else 0.0 for when in times]
    table[power.SUPPLY] = [-supply_ua * 1e-6] * len(times)
    if reference_ua is not None:
        table[power.REFERENCE] = [-reference_ua * 1e-6] * len(times)
    return table


def powerdown_table(supply_ua, reference_ua=None, pd=VDD):
    times = [index * 1e-9 for index in range(501)]
    table = {"time": times, "pd": [pd] * len(times), power.SUPPLY: [-supply_ua * 1e-6] * len(times)}
    if reference_ua is not None:
        table[power.REFERENCE] = [-reference_ua * 1e-6] * len(times)
    return table


def four(**changes):
    tables = {
        "analog_powerdown": powerdown_table(0.30, 0.05),
        "logic_powerdown": powerdown_table(0.10),
        "analog_converting": converting_table(power.ANALOG_BITS, 120.0, 10.0),
        "logic_converting": converting_table(power.LOGIC_BITS, 2.0),
    }
    tables.update(changes)
    return [tables[name] for name in ("analog_powerdown", "logic_powerdown", "analog_converting", "logic_converting")]


def test_mean_of_a_ramp_and_a_step():
    times, ramp = [0.0, 1.0], [0.0, 1.0]
    assert power.mean(times, ramp, 0.0, 1.0) == pytest.approx(0.5)
    assert power.mean(times, ramp, 0.5, 1.0) == pytest.approx(0.75)
    times, step = [0.0, 0.5, 0.5 + 1e-9, 1.0], [0.0, 0.0, 4.0, 4.0]
    assert power.mean(times, step, 0.0, 1.0) == pytest.approx(2.0, rel=1e-6)


def test_mean_outside_the_record_fails():
    with pytest.raises(RecordError):
        power.mean([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)
    with pytest.raises(RecordError):
        power.mean([0.0, 1.0], [1.0, 1.0], 0.6, 0.4)


def test_delivered_current_counts_positive():
    table = powerdown_table(0.25)
    assert power.drawn_ua(table, power.SUPPLY, power.POWERDOWN_WINDOW_S) == pytest.approx(0.25)


def test_window_is_the_conversion_before_ready():
    start, stop = power.conversion_window(converting_table(power.ANALOG_BITS, 1.0), VDD)
    assert stop - start == pytest.approx(14 * TCLK, rel=1e-3)
    assert start == pytest.approx(27 * TCLK, abs=STEP)


def test_parts_add_up():
    found = power.figures(*four(), VDD)
    assert found["converting_ua"] == pytest.approx(132.0)
    assert found["powerdown_ua"] == pytest.approx(0.45)
    assert found["converting_logic_ua"] == pytest.approx(2.0)
    assert found["powerdown_reference_ua"] == pytest.approx(0.05)
    assert found["converting_code"] == CODE


def test_reversed_supply_fails():
    with pytest.raises(RecordError):
        power.figures(*four(analog_converting=converting_table(power.ANALOG_BITS, -140.0, 5.0)), VDD)


def test_other_code_in_the_logic_run_fails():
    table = converting_table(power.LOGIC_BITS, 2.0)
    table["code0"] = [VDD - level for level in table["code0"]]
    with pytest.raises(RecordError):
        power.figures(*four(logic_converting=table), VDD)


def test_replay_keeps_the_crossings():
    times = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    points = power.replay({"time": times, "xadc.q": [0.0, 0.0, VDD, VDD, 0.0]}, VDD)
    assert points[0] == (0.0, 0.0)
    assert [volts for _, volts in points] == [0.0, 0.0, VDD, VDD, 0.0]
    assert points[1][0] == pytest.approx(1.5e-9 - 50e-12)
    assert points[4][0] == pytest.approx(3.5e-9 + 50e-12)


def test_replay_holds_the_level_at_its_start():
    times = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    points = power.replay({"time": times, "xadc.q": [0.0, VDD, VDD, VDD, 0.0]}, VDD, start=2e-9)
    assert [volts for _, volts in points] == [VDD, VDD, 0.0]
    assert points[1][0] == pytest.approx(3.5e-9 - 50e-12)
    low = power.replay({"time": times, "xadc.q": [VDD, 0.0, 0.0, VDD, VDD]}, VDD, start=2e-9)
    assert [volts for _, volts in low] == [0.0, 0.0, VDD]


def test_comparator_powering_up_high_is_held(tmp_path, bench_script):
    module = bench_script("power")
    write_record(tmp_path, [0.05e-6, 1.2005e-6])
    module.comparator(tmp_path, module.check(tmp_path, "analog_converting", 0), VDD)
    script = (tmp_path / "comparator.sp").read_text().splitlines()
    assert script[2].startswith("alter @vq[pwl] = [ 0.000000e+00 1.2 ")


def test_replay_of_a_ringing_output_fails():
    times = [0.0, 1e-9, 1.01e-9, 1.02e-9]
    with pytest.raises(RecordError):
        power.replay({"time": times, "xadc.q": [0.0, VDD, 0.0, VDD]}, VDD)


def test_runs_out_of_step_fail():
    late = converting_table(power.LOGIC_BITS, 2.0, ready_cycle=41)
    with pytest.raises(RecordError):
        power.figures(*four(logic_converting=late), VDD)


def test_released_power_down_fails():
    with pytest.raises(RecordError):
        power.figures(*four(logic_powerdown=powerdown_table(0.1, pd=0.0)), VDD)


def test_record_without_ready_fails():
    table = converting_table(power.ANALOG_BITS, 120.0, 10.0)
    table["ready"] = [0.0] * len(table["time"])
    with pytest.raises(RecordError):
        power.figures(*four(analog_converting=table), VDD)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "analog_powerdown.txt"
    path.write_text("time vdd_branch v(pd)\n0 -1e-7 1.2\n1e-9 -1e-7 1.2\n")
    with pytest.raises(RecordError):
        records.read_table(path, power.ANALOG_POWERDOWN)


# ----------------------------------------------------------------------------
# Comparator replay of the bench's command
# ----------------------------------------------------------------------------
def write_record(folder, edges):
    """An analog converting record whose q rises and falls at the given times."""
    times = [index * 1e-9 for index in range(1601)]
    columns = power.ANALOG_CONVERTING
    level = [VDD if sum(when >= edge for edge in edges) % 2 else 0.0 for when in times]
    lines = [" ".join(["time", *columns])]
    for index, when in enumerate(times):
        values = [level[index] if column == "xadc.q" else 0.0 for column in columns]
        lines.append(" ".join(f"{value:.6e}" for value in [when, *values]))
    (folder / "analog_converting.txt").write_text("\n".join(lines) + "\n")
    (folder / "analog_converting.log").write_text("No. of Data Rows : 1601\n")


def test_replay_script_holds_the_comparator(tmp_path, bench_script):
    module = bench_script("power")
    write_record(tmp_path, [1.2005e-6, 1.2505e-6])
    module.comparator(tmp_path, module.check(tmp_path, "analog_converting", 0), VDD)
    script = (tmp_path / "comparator.sp").read_text().splitlines()
    assert script[0] == "*ng_script"
    assert script[2].startswith("alter @vq[pwl] = [ 0.000000e+00 0 ")
    assert (tmp_path / "comparator.ready").exists()


def test_comparator_moving_before_the_pause_fails(tmp_path, bench_script):
    module = bench_script("power")
    write_record(tmp_path, [0.5005e-6])
    table = module.check(tmp_path, "analog_converting", 0)
    with pytest.raises(module.BenchError):
        module.comparator(tmp_path, table, VDD)
    assert not (tmp_path / "comparator.ready").exists()

# ----------------------------------------------------------------------------
# test_logic_delay.py  clock-to-output delays of the logic
# ----------------------------------------------------------------------------
import pytest

from clipline import RecordError, logic_delay, records

VDD = 1.2
STEP = 0.1e-9
HALF_PERIOD = 20e-9


def table(delays, default=0.5e-9, silent=()):
    """Clock of 40 ns from 0; PD falls at 10 ns; each output rises after the edge at 40 ns, falls after 80 ns."""
    times = [index * STEP for index in range(1601)]
    found = {"time": times, "clk": [VDD if int(when / HALF_PERIOD + 1e-6) % 2 else 0.0 for when in times]}
    found["pd"] = [VDD if when < 10e-9 else 0.0 for when in times]
    for column in logic_delay.COLUMNS[2:]:
        delay = delays.get(column, default)
        rise, fall = 40e-9 + delay, 80e-9 + delay
        found[column] = [0.0 if column in silent else VDD * (rise <= when < fall) for when in times]
    return found


def test_known_delay():
    found = logic_delay.figures(table({}, default=0.8e-9), VDD)
    assert found["delay_ns"] == pytest.approx(0.8, abs=0.15)
    assert found["comp_clk_ns"] == pytest.approx(0.8, abs=0.15)


@pytest.mark.parametrize("slow, fast", [("up3", "dn5"), ("dn5", "up3")])
def test_slowest_output_wins_in_either_order(slow, fast):
    found = logic_delay.figures(table({slow: 2.0e-9, fast: 1.0e-9}), VDD)
    assert found["delay_ns"] == pytest.approx(2.0, abs=0.15)
    assert found[f"{slow[:2]}_ns"] == pytest.approx(2.0, abs=0.15)
    assert found[f"{fast[:2]}_ns"] == pytest.approx(1.0, abs=0.15)
    assert found["sample_ns"] == pytest.approx(0.5, abs=0.15)


def test_silent_output_fails():
    with pytest.raises(RecordError):
        logic_delay.figures(table({}, silent=("dn0",)), VDD)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "logic_delay.txt"
    path.write_text("time v(clk) v(pd)\n0 0 1.2\n1e-9 x 1.2\n")
    with pytest.raises(RecordError):
        records.read_table(path, logic_delay.COLUMNS)


KIT = ".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS\n.ends\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"


def registers_netlist(names):
    lines = [".subckt sar_logic clk VDD VSS"]
    lines += [f"x{index} {name} clk_n n_{name} reset_n VDD VSS sg13g2_dfrbpq_1" for index, name in enumerate(names)]
    lines += ["xi clk_n clk VDD VSS sg13g2_inv_1", ".ends sar_logic"]
    return "\n".join(lines)


def test_cut_moves_every_register_input(bench_script):
    module = bench_script("logic_delay")
    text = module.cut(registers_netlist(module.REGISTERS), KIT)
    assert text.splitlines()[0].endswith("d_track_end d_compare_window")
    assert "x0 up_8 clk_n d_up_8 reset_n VDD VSS sg13g2_dfrbpq_1" in text
    assert "n_up_8" not in text
    assert "xi clk_n clk VDD VSS sg13g2_inv_1" in text


def test_cut_without_a_register_fails(bench_script):
    module = bench_script("logic_delay")
    with pytest.raises(module.BenchError):
        module.cut(registers_netlist(module.REGISTERS[1:]), KIT)

# ----------------------------------------------------------------------------
# test_flow.py  figures of the routed logic and its SPICE netlist
# ----------------------------------------------------------------------------
import importlib.util
import json
import pathlib

import pytest

from clipline import RecordError, flow

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
ROUTE_LOG = (CASES / "flow_route.log").read_text()
REPORTS = {corner: (CASES / f"flow_{corner}.txt").read_text() for corner in ("slow", "fast")}


def report(corner, setup, hold, **size):
    values = {"die_width_um": 172.0, "die_height_um": 172.0, "core_area_um2": 18035.1, "cell_count": 451} | size
    lines = [f"corner = {corner}", f"setup_slack_ns = {setup}", f"hold_slack_ns = {hold}"]
    return "\n".join(lines + [f"{name} = {value}" for name, value in values.items()]) + "\n"


# ----------------------------------------------------------------------------
# Reports of the flow
# ----------------------------------------------------------------------------
def test_known_reports():
    found = flow.figures(REPORTS, ROUTE_LOG)
    assert found["setup_slack_ns"] == pytest.approx(3.2216)
    assert found["hold_slack_ns"] == pytest.approx(0.1299)
    assert found["setup_slack_slow_ns"] == pytest.approx(3.2216)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.1299)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.3759)
    assert found["violations"] == 0
    assert found["area_um2"] == pytest.approx(18035.1)
    assert found["cell_count"] == 451
    assert found["die_width_um"] == pytest.approx(171.97)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_either_order(order):
    reports = [("slow", report("slow", 1.5, 0.8)), ("fast", report("fast", 6.0, 0.2))][::order]
    found = flow.figures(dict(reports), ROUTE_LOG)
    assert found["setup_slack_ns"] == 1.5
    assert found["hold_slack_ns"] == 0.2


def test_negative_slack_is_the_worst():
    found = flow.figures({"slow": report("slow", -0.4, 0.3), "fast": report("fast", 2.0, -0.1)}, ROUTE_LOG)
    assert found["setup_slack_ns"] == -0.4
    assert found["hold_slack_ns"] == -0.1


@pytest.mark.parametrize("line", ["setup_slack_ns", "hold_slack_ns", "core_area_um2", "cell_count", "corner"])
def test_missing_line_fails(line):
    text = "\n".join(row for row in REPORTS["slow"].splitlines() if not row.startswith(line))
    with pytest.raises(RecordError):
        flow.figures({"slow": text, "fast": REPORTS["fast"]}, ROUTE_LOG)


@pytest.mark.parametrize("value", ["nan", "x", "1e30", "-1e30"])
def test_garbled_or_unconstrained_slack_fails(value):
    with pytest.raises(RecordError):
        flow.figures({"slow": report("slow", value, 0.1)}, ROUTE_LOG)


def test_report_of_another_corner_fails():
    with pytest.raises(RecordError):
        flow.figures({"slow": REPORTS["fast"]}, ROUTE_LOG)


def test_reports_of_two_layouts_fail():
    with pytest.raises(RecordError):
        flow.figures({"slow": report("slow", 1.0, 0.1), "fast": report("fast", 1.0, 0.1, cell_count=452)}, ROUTE_LOG)


def test_violations_add_up_after_the_last_pass():
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 3.")
    log = log.replace("Found 0 net violations.", "Found 2 net violations.")
    found = flow.figures(REPORTS, log)
    assert found["violations"] == 5
    assert (found["drc_violations"], found["antenna_violations"]) == (3, 2)


@pytest.mark.parametrize("marker", ["[INFO DRT-0198]", "[INFO DRT-0199]", "[INFO ANT-0002]"])
def test_router_log_without_a_section_fails(marker):
    log = "\n".join(line for line in ROUTE_LOG.splitlines() if not line.startswith(marker))
    with pytest.raises(RecordError):
        flow.figures(REPORTS, log)


def test_antenna_check_before_routing_does_not_count():
    before, after = ROUTE_LOG.split("[INFO DRT-0198]")
    moved = "\n".join(line for line in after.splitlines() if not line.startswith("[INFO ANT-"))
    antennas = "[INFO ANT-0002] Found 0 net violations.\n"
    with pytest.raises(RecordError):
        flow.figures(REPORTS, antennas + before + "[INFO DRT-0198]" + moved)


# ----------------------------------------------------------------------------
# SPICE netlist of the routed logic
# ----------------------------------------------------------------------------
KIT = """.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


@pytest.fixture
def cells_to_spice():
    spec = importlib.util.spec_from_file_location("cells_to_spice", ROOT / "flow/cells_to_spice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def flow_ports():
    """sar_logic's ports as the flow lists them, out of the RTL's order."""
    widths = {"code": 10, "up": 9, "dn": 9}
    inputs = {"clk", "start", "pd", "comp"}
    ports, bit = {}, 2
    for name in sorted(["clk", "start", "pd", "comp", "ready", "sample", "comp_clk", "pd_analog", "plate_clamp"]) + ["code", "dn", "up"]:
        width = widths.get(name, 1)
        ports[name] = {"direction": "input" if name in inputs else "output", "bits": list(range(bit, bit + width))}
        bit += width
    return ports


PORTS = flow_ports()


def netlist(cells, extra_nets=None):
    nets = {name: {"hide_name": 0, "bits": port["bits"]} for name, port in PORTS.items()}
    nets |= extra_nets or {}
    modules = {
        "sar_logic": {"ports": PORTS, "cells": cells, "netnames": nets},
        "sg13g2_buf_1": {"ports": {"A": {"direction": "input"}, "X": {"direction": "output"}}},
        "sg13g2_inv_1": {"ports": {"A": {"direction": "input"}, "Y": {"direction": "output"}}},
    }
    return json.loads(json.dumps({"modules": modules}))


def test_ports_follow_the_rtl(cells_to_spice):
    header = cells_to_spice.convert(netlist({}), KIT).splitlines()[5].split()
    assert header[:6] == [".subckt", "sar_logic", "clk", "start", "pd", "comp"]
    assert header[6:8] == ["code_9", "code_8"]
    assert header[-4:] == ["pd_analog", "plate_clamp", "VDD", "VSS"]


def test_open_output_gets_its_own_node(cells_to_spice):
    data = netlist({"clkload0": {"type": "sg13g2_buf_1", "connections": {"A": PORTS["clk"]["bits"]}}})
    assert "x0 open0_X clk VDD VSS sg13g2_buf_1" in cells_to_spice.convert(data, KIT)


def test_open_input_fails(cells_to_spice):
    data = netlist({"stray": {"type": "sg13g2_inv_1", "connections": {"Y": PORTS["ready"]["bits"]}}})
    with pytest.raises(SystemExit):
        cells_to_spice.convert(data, KIT)


def test_nets_that_would_share_a_node_fail(cells_to_spice):
    extra = {"gate.gated_clk": {"hide_name": 0, "bits": [100]}, "gate_gated_clk": {"hide_name": 0, "bits": [101]}}
    data = netlist({}, extra)
    with pytest.raises(SystemExit):
        cells_to_spice.convert(data, KIT)


# ----------------------------------------------------------------------------
# Registers behind the flow's output buffers
# ----------------------------------------------------------------------------
def test_logic_delay_cut_finds_buffered_registers(bench_script):
    module = bench_script("logic_delay")
    lines = [".subckt sar_logic clk VDD VSS"]
    for index, name in enumerate(module.REGISTERS):
        lines.append(f"x{index} net{index} clk_n n_{name} reset_n VDD VSS sg13g2_dfrbpq_1")
        lines.append(f"xout{index} {name} net{index} VDD VSS sg13g2_buf_1")
    lines += ["xi clk_n clk VDD VSS sg13g2_inv_1", ".ends sar_logic"]
    text = module.cut("\n".join(lines), KIT)
    assert "x0 net0 clk_n d_up_8 reset_n VDD VSS sg13g2_dfrbpq_1" in text
    assert "n_up_8" not in text

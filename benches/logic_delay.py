#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_delay.py  cut logic and deck of the logic_delay bench
# ----------------------------------------------------------------------------
"""The logic_delay bench's command, run by signoff from the project's root."""

import pathlib
import re
import subprocess
import sys

from clipline import logic_delay, records
from clipline.command import ERROR, TRANSIENT_OP, BenchError, environment, kit_cells, log_failure, report

ROOT = pathlib.Path.cwd()
LOGIC = ROOT / "netlist/adc_gates.spice"
DECK = ROOT / "benches/logic_delay.sp"
TOP = "sar_logic"
REGISTERS = [f"up_{bit}" for bit in range(8, -1, -1)] + [f"dn_{bit}" for bit in range(8, -1, -1)] + ["track_end", "compare_window"]


# ----------------------------------------------------------------------------
# Cut logic
# ----------------------------------------------------------------------------
def logic_netlist():
    """The cell netlist that adc_gates.spice includes."""
    found = re.findall(r"""(?im)^\s*\.include\s+['"]?([^'"\s]+)""", LOGIC.read_text())
    if len(found) != 1:
        raise BenchError(f"{LOGIC} should include exactly one netlist, not {len(found)}")
    path = (LOGIC.parent / found[0]).resolve()
    if not path.is_file():
        raise BenchError(f"{path} is missing: run 'make logic'")
    return path


def cut(text, kit_text):
    """sar_logic_cut: sar_logic with the D input of each register in REGISTERS moved to a port d_NAME.

    A register is found by the node that it drives, directly or, at a port,
    through the flow's output buffers.
    """
    pins = {match[1].lower(): match[2].split() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", kit_text)}
    lines = text.splitlines()
    registers, buffered = {}, {}
    for number, line in enumerate(lines):
        words = line.split()
        if not (words and words[0].lower().startswith("x") and words[-1].lower() in pins):
            continue
        order = pins[words[-1].lower()]
        if len(order) != len(words) - 2:
            continue
        nodes = dict(zip(order, words[1:-1]))
        if {"Q", "D", "CLK"} <= set(order):
            registers[nodes["Q"]] = (number, order.index("D"))
        elif re.fullmatch(r"sg13g2_buf_\d+", words[-1].lower()):
            buffered[nodes["X"]] = nodes["A"]

    missing = []
    for name in REGISTERS:
        node, passed = name, set()
        while node not in registers and node in buffered and node not in passed:
            passed.add(node)
            node = buffered[node]
        if node not in registers:
            missing.append(name)
            continue
        number, pin = registers[node]
        words = lines[number].split()
        words[1 + pin] = f"d_{name}"
        lines[number] = " ".join(words)
    if missing:
        raise BenchError(f"registers not found in the logic: {', '.join(sorted(missing))}")

    for number, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", TOP]:
            lines[number] = f".subckt {TOP}_cut " + " ".join(words[2:] + [f"d_{name}" for name in REGISTERS])
        elif words[:1] == [".ends"]:
            lines[number] = f".ends {TOP}_cut"
    return "\n".join(lines) + "\n"


def measure():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    cells = kit_cells()
    (folder / "logic_cut.spice").write_text(cut(logic_netlist().read_text(), cells.read_text()))
    title, *body = DECK.read_text().splitlines()
    includes = [f'.include "{path}"' for path in (header, netlist, cells, folder / "logic_cut.spice")]
    # The deck's own includes are relative to benches/.
    body = [re.sub(r"(?i)^\.include\s+(\S+)$", lambda match: f'.include "{DECK.parent / match[1]}"', line) for line in body]
    (folder / "logic_delay.sp").write_text("\n".join([title, *includes, *body]) + "\n")
    with open(folder / "logic_delay.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "logic_delay.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    failure = log_failure((folder / "logic_delay.log").read_text(errors="replace"), done.returncode, ERROR + TRANSIENT_OP)
    if failure:
        raise BenchError(f"{failure}; see {folder}/logic_delay.log")
    table = records.read_table(folder / "logic_delay.txt", logic_delay.COLUMNS)
    return logic_delay.figures(table, vdd)


def main():
    return report("logic_delay", measure, ".4f")


if __name__ == "__main__":
    sys.exit(main())

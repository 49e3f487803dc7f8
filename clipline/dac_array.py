# ----------------------------------------------------------------------------
# dac_array.py  DNL of the DAC array from its group capacitances
# ----------------------------------------------------------------------------
"""python3 -m clipline.dac_array, the post-script of the dac_array bench.

Reads the group capacitances that the bench printed into $SIGNOFF_DIR/run.log
and prints the worst DNL under the EMCS rule, the top-plate parasitic and the
array's capacitance.
"""

import os
import pathlib
import re
import sys

from . import BITS, CODES, RecordError

GROUPS = ["b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bu"]
UNITS = {"b8": 256, "b7": 128, "b6": 64, "b5": 32, "b4": 16,
         "b3": 8, "b2": 4, "b1": 2, "b0": 1, "bu": 1}
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# ----------------------------------------------------------------------------
# Conversion under EMCS
# ----------------------------------------------------------------------------
def _thresholds(weights):
    """Input range of every code, in units of the reference, keyed by code.

    The conversion is followed as a tree: each comparison splits the input
    range at the level where the top-plate difference crosses zero, so every
    code's range comes out exactly, and a code that no input reaches is absent.
    """
    pairs = [weights[name] for name in GROUPS[:9]]      # pair k at index 8 - k
    edges = {}

    def walk(low, high, states, bit, code):
        if low >= high:
            return
        # top-plate difference is input + sum(state * C) / C_total
        level = -sum(state * pairs[8 - k] for k, state in states.items())
        if bit == 0:
            edges[code] = (low, min(max(level, low), high))
            edges[code | 1] = (min(max(level, low), high), high)
            return
        for decision, part in ((0, (low, min(level, high))), (1, (max(level, low), high))):
            moved = dict(states)
            intended = -1 if decision else +1          # down on a one, else up
            pair = bit - 1
            if bit == BITS - 1:
                moved[8] = intended
            elif intended == moved[pair + 1]:
                moved[pair] = intended
            else:
                moved[pair] = moved[pair + 1]
                moved[pair + 1] = 0
            walk(part[0], part[1], moved, bit - 1, code | (decision << bit))

    walk(-2.0, 2.0, {}, BITS - 1, 0)
    return edges


def code_widths(capacitance):
    """Width of codes 1 to 1022 in LSB of the endpoint line."""
    missing = [name for name in GROUPS if name not in capacitance]
    if missing:
        raise RecordError(f"no capacitance for {', '.join(missing)}")
    if any(not value > 0 for value in capacitance.values()):
        raise RecordError("a group capacitance is not positive")
    total = sum(capacitance[name] for name in GROUPS)
    edges = _thresholds({name: capacitance[name] / total for name in GROUPS})
    if 0 not in edges or CODES - 1 not in edges:
        raise RecordError("the end codes are never reached")
    # a code that no input reaches has no range, so its width is zero
    lows = [edges.get(code, (0.0, 0.0))[0] for code in range(CODES)]
    highs = [edges.get(code, (0.0, 0.0))[1] for code in range(CODES)]
    lsb = (lows[CODES - 1] - highs[0]) / (CODES - 2)
    return [(highs[code] - lows[code]) / lsb for code in range(1, CODES - 1)]


def worst_dnl(capacitance):
    """Largest |DNL| in LSB and the code where it falls."""
    widths = code_widths(capacitance)
    code, width = max(enumerate(widths, start=1), key=lambda item: abs(item[1] - 1.0))
    return abs(width - 1.0), code


# ----------------------------------------------------------------------------
# Bench record
# ----------------------------------------------------------------------------
def read_log(path):
    """Group capacitances and the top plate's total, in fF, from the bench's log."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1).startswith("cap_"):
            try:
                values[match.group(1)[4:]] = float(match.group(2))
            except ValueError as error:
                raise RecordError(f"unreadable line: {line.strip()}") from error
    wanted = GROUPS + ["top"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise RecordError(f"{path} holds no cap_{missing[0]}")
    return {name: values[name] for name in GROUPS}, values["top"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    groups, top = read_log(pathlib.Path(folder) / "run.log")
    array = sum(groups.values())
    parasitic = top - array
    if parasitic < 0:
        raise RecordError(f"top plate total {top} fF is below the sum of its groups {array} fF")
    dnl, code = worst_dnl(groups)
    for name in GROUPS:
        print(f"unit_{name}_ff = {groups[name] / UNITS[name]:.4f}")
    print(f"array_pf = {array / 1000:.5f}")
    print(f"top_parasitic_ff = {parasitic:.3f}")
    print(f"top_parasitic_pct = {100 * parasitic / array:.4f}")
    print(f"dnl_code = {code}")
    print(f"dnl_lsb = {dnl:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"dac_array: {error}", file=sys.stderr)
        sys.exit(1)

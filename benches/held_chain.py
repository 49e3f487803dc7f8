#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# held_chain.py  writes the back-to-back held-transfer decks
# ----------------------------------------------------------------------------
"""python3 benches/held_chain.py   rewrites benches/model_held.sp and benches/linearity_held.sp"""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent

TCLK_NS = 35.714
TLOGIC_NS = 1.0
PERIOD_CYCLES = 14
REFERENCE_CYCLES = 7
PAIRS = range(8, -1, -1)

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# Each deck starts idle from an operating point with the plates at its first
# input, as after a conversion of that input, and every later conversion
# follows one of the input before it. In the model's deck the pairs move one
# a cycle.
#
# The linearity bench runs its deck once for each of its 60 seeds and
# corners, so that deck moves every pair to its final state at once. The
# droop grows over the hold, so the pairs still return in cycle 13.
#
# A conversion takes the converter's 14 periods. After the model's chain,
# one reference conversion a magnitude of input runs at half the supply as
# common mode with every pair moved at once, in 7 periods, and gives the
# plates' change without a leak. The linearity deck needs none, since its
# plates stand still but for the one move. References there doubled its
# CPU at ff_hot (14 to 30 s a seed).
#
# Both decks hold the comparator in reset. In the linearity deck at ff_hot
# that took 14 s against 38 s clocked and moved the readings by at most
# 21 uV. The model's deck clocked took 160 to 190 s of CPU a corner, and it
# runs nine times in a CI run (the model and levels benches and a planted
# fault, three corners each).
DECKS = {
    "model_held": {
        "title": "model_held  held transfer and droop, back-to-back conversions of seven inputs",
        "about": "held transfer and droop, conversions back to back",
        "inputs": [-1.0, -0.8913, -0.6, 0.03, 0.6, 0.8913, 1.0],
        "at_once": False,
        "clocked": False,
    },
    "linearity_held": {
        "title": "linearity_held  held transfer and droop at two inputs, back to back",
        "about": "short held transfer for the linearity bench",
        "inputs": [0.6, 1.0],
        "at_once": True,
        "clocked": False,
    },
}


def rule(text):
    return ["* " + "-" * 76, f"* {text}", "* " + "-" * 76]


def pwl(name, node, points, initial="0"):
    """A PWL source from its initial value over (time expression, value) points, four to a line."""
    words = [f"{{{when}}} {value}" for when, value in points]
    lines = [f"{name} {node} 0 pwl(0 {initial}"]
    for start in range(0, len(words), 4):
        lines.append("+ " + " ".join(words[start:start + 4]))
    lines[-1] += ")"
    return lines


def decisions(c):
    """Ideal decisions of conversion c in ngspice parameters, as ideal_moves.spice takes them."""
    lines = [f".param d9_{c} = {{x{c} > 0 ? 1 : 0}}", f".param r8_{c} = {{x{c} - (2*d9_{c}-1)*vref/2}}"]
    for k in range(8, 0, -1):
        lines.append(f".param d{k}_{c} = {{r{k}_{c} > 0 ? 1 : 0}}")
        if k > 1:
            lines.append(f".param r{k - 1}_{c} = {{r{k}_{c} - (2*d{k}_{c}-1)*vref/{2 ** (10 - k)}}}")
    return lines


def moves(c, at_once, back_cycles=13.5):
    """On and off times and levels of every pair in conversion c.

    The pairs move one a cycle, as in ideal_moves.spice, or at once, when
    every pair that ends the conversion off Vcm moves there at the first
    move and the others stay.
    """
    lines = [f".param up_{c} = {{vdd*(1-d9_{c})}} dn_{c} = {{vdd*d9_{c}}} back_{c} = {{s{c}+{back_cycles:g}*tclk+tlogic}}"]
    for k in PAIRS:
        if not at_once:
            on = f"s{c}+{11.5 - k}*tclk+tlogic"
            off = f"back_{c}" if k == 0 else f"d{k}_{c} == d9_{c} ? back_{c} : on{k}_{c}+tclk"
            up, dn = f"up_{c}", f"dn_{c}"
        else:
            on, off = f"s{c}+3.5*tclk+tlogic", f"back_{c}"
            stays = "1" if k == 0 else f"(d{k}_{c} == d9_{c} ? 1 : 0)"
            up, dn = f"up_{c}*{stays}", f"dn_{c}*{stays}"
        lines.append(f".param on{k}_{c} = {{{on}}} off{k}_{c} = {{{off}}} up{k}_{c} = {{{up}}} dn{k}_{c} = {{{dn}}}")
    return lines


def deck(name, title, about, inputs, at_once, clocked):
    chain = list(inputs)
    count = len(chain)
    references = [] if at_once else sorted({abs(volts) for volts in chain})
    if any(volts == 0 for volts in references):
        raise SystemExit(f"{name}: an input of 0 V has no sign to mirror")
    conversions = chain + references
    total = len(conversions)
    starts = [f"{{t0+{c}*period}}" if c < count else f"{{t0+{count}*period+{c - count}*{REFERENCE_CYCLES}*tclk}}"
              for c in range(total)]
    stop_ns = TCLK_NS * (1 + count * PERIOD_CYCLES + len(references) * REFERENCE_CYCLES) + 2
    lines = [title, *rule(f"{name}.sp  {about}"),
             "* Generated by benches/held_chain.py; edit the script, not this deck.", ""]
    lines += [".include ../netlist/sample_switch.spice", ".include ../netlist/dac_array.spice",
              ".include ../netlist/dac_driver.spice", ".include ../netlist/digital_buffer.spice",
              ".include ../netlist/vcm_buffer.spice", ".include ../netlist/comparator.spice",
              ".include ../netlist/bias.spice", ""]
    lines += [f".param tclk   = {TCLK_NS}n", f".param tlogic = {TLOGIC_NS:g}n", ".param t0     = {tclk}",
              f".param period = {{{PERIOD_CYCLES}*tclk}}", "", ".include front_end.spice", ""]

    lines += rule("Inputs and conversion starts")
    lines += [f".param x{c} = {volts:g} s{c} = {starts[c]}" for c, volts in enumerate(conversions)]
    lines += [".param reference_common = {vdd/2}"]
    lines += [f".ic v(topp)={{vicm+x0/2}} v(topn)={{vicm-x0/2}}", ""]

    # Each input steps just after the last reading of the conversion before
    # it and settles well inside the 1 ns before tracking starts.
    def level(c, sign):
        common = "vicm" if c < count else "reference_common"
        return f"{{{common}{sign}x{c}/2}}"

    for side, sign in (("p", "+"), ("n", "-")):
        points = [point for c in range(1, total) for point in
                  ((f"s{c}+100p", level(c - 1, sign)), (f"s{c}+200p", level(c, sign)))]
        lines += pwl(f"vinput_{side}", f"in{side}_source", points, level(0, sign))
    lines.append("")

    lines += rule("Sample and comparator clock")
    points = []
    for c in range(total):
        points += [(f"s{c}+tlogic", 0), (f"s{c}+tlogic+100p", "{vdd}"),
                   (f"s{c}+2.5*tclk+tlogic", "{vdd}"), (f"s{c}+2.5*tclk+tlogic+100p", 0)]
    lines += pwl("vsample", "sample_logic", points)
    if not clocked:
        lines += ["* comparator held in reset, loading the top plates", "vcompare comp_clk_logic 0 0"]
    else:
        points = []
        for c in range(count):
            for n in range(3, 13):
                start = f"s{c}+{n}*tclk+tlogic"
                points += [(start, 0), (f"{start}+100p", "{vdd}"), (f"{start}+tclk/2", "{vdd}"), (f"{start}+tclk/2+100p", 0)]
        lines += pwl("vcompare", "comp_clk_logic", points)
    lines.append("")

    lines += rule("Ideal decisions and EMCS moves")
    for c in range(total):
        if c < count:
            lines += decisions(c) + moves(c, at_once)
        else:
            lines += decisions(c) + moves(c, True, REFERENCE_CYCLES - 0.5)
    lines.append("")
    for kind in ("up", "dn"):
        for k in PAIRS:
            points = []
            for c in range(total):
                points += [(f"on{k}_{c}", 0), (f"on{k}_{c}+100p", f"{{{kind}{k}_{c}}}"),
                           (f"off{k}_{c}", f"{{{kind}{k}_{c}}}"), (f"off{k}_{c}+100p", 0)]
            lines += pwl(f"v{kind}{k}", f"{kind}{k}_logic", points)
    lines.append("")

    lines += rule("Run")
    lines += readings(name, chain, references, stop_ns)
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def readings(name, chain, references, stop_ns):
    """The control block: each conversion's first reading, its droop and its residue.

    The plates move between the first comparison and the last, so with the
    pairs moving one a cycle the droop is the conversion's change less that
    of a reference conversion of the same input's magnitude, mirrored for a
    negative input. The reference runs at half the supply as common mode,
    where no plate falls below 40 mV and no open switch leaks, with every
    pair moved at once, and is read once its moves have settled.

    With every pair moved at once in cycle 3.5 nothing else moves, so the
    droop is read in two stretches without a reference: up to the move, and
    from cycle 6, once the move has settled, to the last comparison, whose
    rate also stands for the settling between.
    """
    lines = ["* Each conversion is read at its first comparison and at its last, as the",
             "* droop deck reads its own. last is the first reading moved by the droop,",
             "* and residue the reading at the last comparison.",
             ".control", "set num_threads=1", "save topp topn",
             f"tran 0.5n {stop_ns:.3f}n 0 2n", "let held = v(topp) - v(topn)",
             f'echo "volts first last residue" > {name}.txt']
    count = len(chain)
    for j, volts in enumerate(references):
        start = TCLK_NS * (1 + count * PERIOD_CYCLES + j * REFERENCE_CYCLES)
        lines += [f"* reference {volts:g} V",
                  f"let reference_first_{j} = 1e3", f"let reference_moved_{j} = 1e3",
                  f"meas tran reference_first_{j} find held at={start + 3 * TCLK_NS:.3f}n",
                  f"meas tran reference_moved_{j} find held at={start + 6 * TCLK_NS:.3f}n"]
    last_ns = 12 * TCLK_NS + TLOGIC_NS
    scale = (last_ns - 3.5 * TCLK_NS) / (last_ns - 6 * TCLK_NS)
    for c, volts in enumerate(chain):
        start = TCLK_NS * (1 + c * PERIOD_CYCLES)
        lines += [f"* input {volts:g} V",
                  "let first = 1e3", "let residue = 1e3",
                  f"meas tran first find held at={start + 3 * TCLK_NS:.3f}n",
                  f"meas tran residue find held at={start + last_ns:.3f}n"]
        if references:
            j = references.index(abs(volts))
            towards = "-" if volts > 0 else "+"
            measured = [f"reference_first_{j}", f"reference_moved_{j}"]
            droop = f"let last = residue {towards} (reference_moved_{j} - reference_first_{j})"
        else:
            lines += ["let before = 1e3", "let settled = 1e3",
                      f"meas tran before find held at={start + 3.5 * TCLK_NS:.3f}n",
                      f"meas tran settled find held at={start + 6 * TCLK_NS:.3f}n"]
            measured = ["before", "settled"]
            droop = f"let last = before + (residue - settled) * {scale:.6f}"
        lines += [f"if first > 10 or residue > 10 or {measured[0]} > 10 or {measured[1]} > 10",
                  f"  echo input {volts:g} not measured",
                  "else",
                  f"  {droop}",
                  f'  echo "{volts:g} $&first $&last $&residue" >> {name}.txt',
                  "end"]
    lines.append(".endc")
    return lines


def main():
    for name, settings in DECKS.items():
        (HERE / f"{name}.sp").write_text(deck(name, **settings))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# levels.py  eight DC levels on transistors and on the model
# ----------------------------------------------------------------------------
"""The levels bench's command, run by signoff from the project's root."""

import argparse
import pathlib
import sys

from clipline import BITS, held, levels, modelrun, records
from clipline.command import environment, prepared, report, run_decks
from model import parameters

ROOT = pathlib.Path.cwd()
DECK = ROOT / "benches/levels.sp"
LEVELS = 8


def measure(jobs):
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd, vref = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VREF"))

    # The converter's transient takes one job and the model's block runs,
    # one after another, the other.
    decks = {"levels": prepared(DECK, folder, header, netlist)} | modelrun.block_decks(folder, header, netlist)
    for name, seconds in run_decks(folder, decks, jobs).items():
        print(f"run {name}: {seconds:.0f} s of CPU")

    columns = ["ready", "xadc.xcore.sample", "inp_s", "inn_s", *levels.BIT_COLUMNS, *levels.HELD_COLUMNS]
    table = records.read_table(folder / "levels.txt", columns)
    found, points = levels.figures(table, vdd, LEVELS)
    transistors = [volts for _, volts in sorted(levels.held_samples(table, vdd))]

    # the model, noise off, on the inputs that the switches held
    values = parameters.from_runs(folder, vref, noise=False)
    parameter_file = folder / "model_parameters.txt"
    parameters.write(parameter_file, values, f"the block runs of the levels bench at {environment('SIGNOFF_CORNER')}")
    (folder / "model_levels.txt").write_text("".join(f"{volts:.9f}\n" for volts, _ in points))
    settings = {"levels": folder / "model_levels.txt", "held": folder / "model_held_levels.txt",
                "residues": folder / "model_residues.txt"}
    codes = modelrun.convert(folder, modelrun.icarus(folder), parameter_file, "model_levels", "levels", settings)
    if len(codes) != LEVELS:
        raise modelrun.RecordError(f"the model converted {len(codes)} levels, not {LEVELS}")
    for index, code in enumerate(codes):
        found[f"model_level{index}_code"] = code
    found["model_error_lsb"] = max(abs(model - code) for model, (_, code) in zip(codes, points))

    # held samples at the first comparison, the model's against the transistors'
    model_held = held.read_values(folder / "model_held_levels.txt", LEVELS)
    for index, (ours, theirs) in enumerate(zip(model_held, transistors)):
        found[f"held{index}_mv"] = 1e3 * theirs
        found[f"model_held{index}_mv"] = 1e3 * ours
    found["held_error_lsb"] = levels.held_error_lsb(model_held, transistors)

    # comparator inputs of one level, decision by decision, as log lines only
    residues = held.read_values(folder / "model_residues.txt", LEVELS * BITS)
    model_inputs = [residues[index:index + BITS] for index in range(0, len(residues), BITS)]
    transistor_inputs = sorted(levels.decision_inputs(table, vdd, BITS))
    chosen = shown_level(codes, points, model_inputs, values["offset_v"])
    volts, code, inputs = transistor_inputs[chosen]
    for line in levels.decision_table(volts, code, inputs, codes[chosen], model_inputs[chosen], values["offset_v"]):
        print(line)
    return found


def shown_level(codes, points, model_inputs, offset):
    """The level whose codes differ most, or, where all agree, the one that came nearest a transition in the model."""
    differences = [abs(model - code) for model, (_, code) in zip(codes, points)]
    if max(differences) > 0:
        return differences.index(max(differences))
    nearest = [min(abs(residue - offset) for residue in inputs) for inputs in model_inputs]
    return nearest.index(min(nearest))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=2)
    jobs = parser.parse_args(argv).jobs
    return report("levels", lambda: measure(jobs), ".4f")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# levels.py  eight DC levels on transistors and on the model
# ----------------------------------------------------------------------------
"""The levels bench's command, run by signoff from the project's root."""

import argparse
import pathlib
import sys

from clipline import levels, modelrun, records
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

    table = records.read_table(folder / "levels.txt", ["ready", "xadc.xcore.sample", "inp_s", "inn_s", *levels.BIT_COLUMNS])
    found, points = levels.figures(table, vdd, LEVELS)

    # the model, noise off, on the inputs that the switches held
    values = parameters.from_runs(folder, vref, noise=False)
    parameter_file = folder / "model_parameters.txt"
    parameters.write(parameter_file, values, f"the block runs of the levels bench at {environment('SIGNOFF_CORNER')}")
    (folder / "model_levels.txt").write_text("".join(f"{volts:.9f}\n" for volts, _ in points))
    codes = modelrun.convert(folder, modelrun.icarus(folder), parameter_file, "model_levels", "levels",
                             {"levels": folder / "model_levels.txt"})
    if len(codes) != LEVELS:
        raise modelrun.RecordError(f"the model converted {len(codes)} levels, not {LEVELS}")
    for index, code in enumerate(codes):
        found[f"model_level{index}_code"] = code
    found["model_error_lsb"] = max(abs(model - code) for model, (_, code) in zip(codes, points))
    return found


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=2)
    jobs = parser.parse_args(argv).jobs
    return report("levels", lambda: measure(jobs), ".4f")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

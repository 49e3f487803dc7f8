#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply.py  levels run with the rails through package and grid
# ----------------------------------------------------------------------------
"""The supply bench's command, run by 'make supply' with the power bench's run folder of the same corner."""

import os
import pathlib
import sys

from clipline import records, supply
from clipline.command import BenchError, environment, prepared, report, run_decks

ROOT = pathlib.Path.cwd()
DECK = ROOT / "benches/supply.sp"
TCLK_S = 35.714e-9
STOP_S = 5.1e-6
COLUMNS = ["ready", "xadc.xcore.sample", "inp_s", "inn_s", *(f"d{bit}" for bit in range(9, -1, -1)),
           "xadc.xcore.comp_clk", "xadc.xcore.topp", "xadc.xcore.topn"]


def measure():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    power_run = os.environ.get("CLIPLINE_POWER_RUN")
    if not power_run:
        raise BenchError("CLIPLINE_POWER_RUN is not set: run the bench through 'make supply'")
    record = records.read_table(pathlib.Path(power_run) / "logic_converting.txt", [supply.SUPPLY])
    # 2 uA keeps each clock edge's charge and lets ngspice step past the
    # flat stretches, which 50 ps points would not
    points = supply.simplified(supply.replay(record, TCLK_S, STOP_S), 2e-6)
    values = "\n".join(f"+ {when:.6e} {amperes:.6e}" for when, amperes in points)
    (folder / "logic_current.spice").write_text(
        f"* the routed logic's supply current, from {power_run}\nilogic vdd vss pwl(\n{values})\n")

    decks = {}
    for name, rail in (("rails", 1), ("ideal", 0)):
        (folder / f"{name}_rail.spice").write_text(f".param rail={rail}\n")
        path = prepared(DECK, folder, header, netlist,
                        [folder / "logic_current.spice", folder / f"{name}_rail.spice"], name=f"{name}.sp")
        path.write_text(path.read_text().replace("wrdata supply.txt", f"wrdata {name}.txt"))
        decks[name] = path
    spent = run_decks(folder, decks, 2)
    for name, seconds in spent.items():
        print(f"run {name}: {seconds:.0f} s of CPU")

    tables = {name: records.read_table(folder / f"{name}.txt", COLUMNS) for name in decks}
    ideal_codes, rails_codes, shift = supply.decision_shifts(tables["ideal"], tables["rails"], vdd)
    print("codes, ideal rails: " + " ".join(map(str, ideal_codes)))
    print("codes, package and grid: " + " ".join(map(str, rails_codes)))
    return {
        "decision_shift_lsb": shift,
        "codes_moved": sum(a != b for a, b in zip(ideal_codes, rails_codes)),
    }


def main():
    return report("supply", measure, ".4g")


if __name__ == "__main__":
    sys.exit(main())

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

    # name: (rail scale, the logic's supply pair)
    runs = {"shared": (1, "vdd vss"), "own": (1, "vddd vssd"), "ideal": (0, "vdd vss")}
    decks = {}
    for name, (rail, pair) in runs.items():
        (folder / f"{name}_rail.spice").write_text(
            f".param rail={rail}\n* the routed logic's supply current, from {power_run}\n"
            f"ilogic {pair} pwl(\n{values})\n")
        path = prepared(DECK, folder, header, netlist, [folder / f"{name}_rail.spice"], name=f"{name}.sp")
        path.write_text(path.read_text().replace("wrdata supply.txt", f"wrdata {name}.txt"))
        decks[name] = path
    spent = run_decks(folder, decks, 3)
    for name, seconds in spent.items():
        print(f"run {name}: {seconds:.0f} s of CPU")

    tables = {name: records.read_table(folder / f"{name}.txt", COLUMNS) for name in decks}
    ideal_codes, shared_codes, shared = supply.decision_shifts(tables["ideal"], tables["shared"], vdd)
    _, own_codes, own = supply.decision_shifts(tables["ideal"], tables["own"], vdd)
    print("codes, rails shorted: " + " ".join(map(str, ideal_codes)))
    print("codes, package and grid, logic on VDD and VSS: " + " ".join(map(str, shared_codes)))
    print("codes, package and grid, logic on VDDD and VSSD: " + " ".join(map(str, own_codes)))
    return {
        "decision_shift_lsb": shared,
        "codes_moved": sum(a != b for a, b in zip(ideal_codes, shared_codes)),
        "decision_shift_own_pair_lsb": own,
        "codes_moved_own_pair": sum(a != b for a, b in zip(ideal_codes, own_codes)),
    }


def main():
    return report("supply", measure, ".4g")


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  logic bench and reset test in Icarus
# ----------------------------------------------------------------------------
"""The logic bench's command, run by signoff from the project's root."""

import pathlib
import subprocess
import sys

from clipline import logic
from clipline.command import BenchError, environment, report

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ["rtl/sar_logic.sv", "rtl/clock_gate.sv"]
PARAMETERS = "nominal_parameters.txt"

# sources and plusargs of each run
RUNS = {
    "logic_bench": (["tests/rtl/logic_bench.sv", "model/sar_adc.sv", *RTL], [f"+parameters={PARAMETERS}", "+noiseless"]),
    "reset_test": (["tests/rtl/reset_test.sv", *RTL], []),
}


def run(command, log, folder):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"{pathlib.Path(command[0]).name} exited with {done.returncode}; see {log}")
    return pathlib.Path(log).read_text(errors="replace")


def simulate(folder):
    """Compile and run both in folder; {run: its log}."""
    folder = pathlib.Path(folder)
    run([sys.executable, ROOT / "model/parameters.py", "--nominal", PARAMETERS], folder / "parameters.log", folder)
    logs = {}
    for name, (sources, plusargs) in RUNS.items():
        run(["iverilog", "-g2012", "-o", f"{name}.vvp", *(ROOT / source for source in sources)],
            folder / f"{name}_compile.log", folder)
        logs[name] = run(["vvp", "-n", f"{name}.vvp", *plusargs], folder / f"{name}.log", folder)
    return logs


def measure():
    logs = simulate(environment("SIGNOFF_DIR"))
    return logic.figures(logs["logic_bench"], logs["reset_test"])


def main():
    return report("logic", measure, "d")


if __name__ == "__main__":
    sys.exit(main())

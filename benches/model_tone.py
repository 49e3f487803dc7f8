#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_tone.py  block runs and the model's tone at one corner
# ----------------------------------------------------------------------------
"""The model bench's command, run by signoff from the project's root."""

import argparse
import pathlib
import sys

from clipline import LSB_V, modelrun, spectrum
from clipline.command import environment, report
from model import parameters

SAMPLES = 4096
CYCLES = 2039                              # 995.6 kHz at 2 MS/s, prime to the record
AMPLITUDE_V = 10 ** (-1 / 20)              # -1 dBFS of the 1 V differential peak
NOISE_SEED = 7


def measure(jobs):
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vref = float(environment("SIGNOFF_VREF"))
    values, spent = modelrun.block_parameters(folder, header, netlist, vref, jobs)
    for name, seconds in spent.items():
        print(f"run {name}: {seconds:.0f} s of CPU")
    parameter_file = folder / "model_parameters.txt"
    parameters.write(parameter_file, values, f"the block runs of the model bench at {environment('SIGNOFF_CORNER')}")
    settings = {"samples": SAMPLES, "cycles": CYCLES, "amplitude": f"{AMPLITUDE_V:.6f}"}
    codes = modelrun.convert(folder, modelrun.icarus(folder), parameter_file, "tone", "tone", settings, NOISE_SEED)
    if len(codes) != SAMPLES:
        raise modelrun.RecordError(f"the model wrote {len(codes)} codes, not {SAMPLES}")
    sndr = spectrum.sndr_db(codes, CYCLES)
    return {
        "sndr_db": sndr,
        "sfdr_db": spectrum.sfdr_db(codes, CYCLES),
        "enob": (sndr - 1.76) / 6.02,
        "noise_uv": 1e6 * values["noise_v"],
        "offset_uv": 1e6 * values["offset_v"],
        "feedthrough_ppm": 1e6 * values["feedthrough"],
        "pair8_residual_lsb": pair_residual(values, 8),
        "vcm_v": values["vcm_v"],
    }


def pair_residual(values, k):
    """Pair k's settling residual at its comparison edge, in LSB of the top-plate difference."""
    step_lsb = (values[f"cap_p_b{k}_ff"] / values["cap_p_top_ff"] + values[f"cap_n_b{k}_ff"] / values["cap_n_top_ff"]) \
        * values["vref_v"] / 2 / LSB_V
    return step_lsb * max(abs(values[f"rail_first_b{k}"]), abs(values[f"mid_first_b{k}"]))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=2)
    jobs = parser.parse_args(argv).jobs
    return report("model", lambda: measure(jobs), ".4f")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

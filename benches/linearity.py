#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# linearity.py  histogram INL and DNL of the model over mismatch
# ----------------------------------------------------------------------------
"""The linearity bench's command, run by signoff from the project's root once for each seed."""

import pathlib
import sys

import numpy

from clipline import histogram, modelrun
from clipline.command import environment, report
from model import parameters

# 1022 inner codes at 64 hits or more, the ramp a little past both ends
SAMPLES = 72000
LOW_V = -1.02
HIGH_V = 1.02

# positive inputs of the short held-transfer deck (linearity_held.sp)
HELD_INPUTS = 2


def measure():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vref = float(environment("SIGNOFF_VREF"))
    values, spent = modelrun.block_parameters(folder, header, netlist, vref, 1,
                                              names=["linearity_held", "model_settling", "model_array"],
                                              reader=lambda where, volts: parameters.linearity_values(where, volts, HELD_INPUTS))
    for name, seconds in spent.items():
        print(f"run {name}: {seconds:.0f} s of CPU")
    parameter_file = folder / "model_parameters.txt"
    parameters.write(parameter_file, values,
                     f"the held-transfer, array and settling runs of the linearity bench at "
                     f"{environment('SIGNOFF_CORNER')}, seed {environment('SIGNOFF_SEED')}, ideal comparator")
    codes = modelrun.convert(folder, modelrun.verilated(), parameter_file, "ramp", "ramp",
                             {"samples": SAMPLES, "low": LOW_V, "high": HIGH_V})
    if len(codes) != SAMPLES:
        raise modelrun.RecordError(f"the model wrote {len(codes)} codes, not {SAMPLES}")
    dnl, inl = histogram.linearity(numpy.array(codes))
    print(f"comparator noise off, ideal comparator: the array's mismatch and settling, and the switches' held "
          f"transfer and droop from {HELD_INPUTS} positive inputs, mirrored")
    return {
        "inl_lsb": abs(histogram.worst(inl)),
        "dnl_lsb": abs(histogram.worst(dnl)),
        "missing_codes": len(histogram.missing_codes(codes)),
        "hits_per_code": SAMPLES * 2.0 / (HIGH_V - LOW_V) / 1024,
    }


def main():
    return report("linearity", measure, ".4f")


if __name__ == "__main__":
    sys.exit(main())

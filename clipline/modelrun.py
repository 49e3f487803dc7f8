# ----------------------------------------------------------------------------
# modelrun.py  block runs and simulations of the real-number model
# ----------------------------------------------------------------------------
"""Shared by the model, levels and linearity benches."""

import pathlib
import subprocess

from model import parameters

from . import RecordError
from .command import BenchError, kit_cells, prepared, run_decks

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["model/model_bench.sv", "model/sar_adc.sv", "rtl/sar_logic.sv", "rtl/clock_gate.sv"]
VERILATED = ROOT / "build/model/model_sim"

# block runs, longest first; True where the run needs the kit's standard cells
BLOCKS = {
    "model_held": ("benches/model_held.sp", False),
    "linearity_held": ("benches/linearity_held.sp", False),
    "model_settling": ("benches/model_settling.sp", True),
    "comparator": ("benches/comparator.sp", False),
    "model_offset": ("benches/model_offset.sp", False),
    "model_array": ("benches/model_array.sp", False),
    "feedthrough": ("benches/feedthrough.sp", False),
}

# the model and levels benches' runs
MODEL_BLOCKS = ["model_held", "model_settling", "comparator", "model_offset", "model_array", "feedthrough"]


def block_decks(folder, header, netlist, names=None):
    """Write the decks of the named block runs (the model's by default) into folder; {name: deck path}."""
    decks = {}
    for name in MODEL_BLOCKS if names is None else names:
        deck, cells = BLOCKS[name]
        decks[name] = prepared(ROOT / deck, folder, header, netlist, [kit_cells()] if cells else [])
    return decks


def block_parameters(folder, header, netlist, vref, jobs, names=None, reader=parameters.from_runs):
    """Run the block simulations in folder and return the model's parameters, with the CPU seconds of each run.

    reader(folder, vref) takes the parameters from the runs.
    """
    spent = run_decks(folder, block_decks(folder, header, netlist, names), jobs)
    try:
        values = reader(folder, vref)
    except parameters.ParameterError as error:
        raise BenchError(str(error)) from error
    return values, spent


def icarus(folder):
    """Compile the model's bench in Icarus into folder."""
    image = pathlib.Path(folder) / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    return ["vvp", "-n", str(image)]


def verilated():
    """The model's bench built by Verilator ('make model'), much faster on long ramps."""
    if not VERILATED.is_file():
        raise BenchError(f"{VERILATED} is missing: run 'make model'")
    return [str(VERILATED)]


def convert(folder, command, parameter_file, name, mode, settings, noise_seed=None):
    """Run the model's bench and return the codes it wrote, one a conversion.

    settings holds the mode's plusargs (samples, cycles, amplitude, low,
    high, levels); without noise_seed the comparator noise is off.
    """
    folder = pathlib.Path(folder)
    out = folder / f"{name}.codes"
    out.unlink(missing_ok=True)
    args = [*command, f"+parameters={parameter_file}", f"+mode={mode}", f"+out={out}"]
    args += [f"+{key}={value}" for key, value in settings.items()]
    args += [f"+seed={noise_seed}"] if noise_seed is not None else ["+noiseless"]
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(args, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or "MODEL ERROR" in text or "MODEL DONE" not in text:
        raise BenchError(f"the model's {mode} run failed; see {folder / name}.log")
    if not out.is_file():
        raise RecordError(f"{out} is missing")
    text = out.read_text()
    if text and not text.endswith("\n"):
        raise RecordError(f"{out} ends in a partial line")
    codes = []
    for number, line in enumerate(text.split("\n")[:-1], start=1):
        if not line.strip().isdigit():
            raise RecordError(f"{out} line {number} is not a code: '{line}'")
        codes.append(int(line))
    return codes

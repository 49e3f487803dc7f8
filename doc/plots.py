#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet plots from one sign-off run
# ----------------------------------------------------------------------------
"""Draw a datasheet plot from a run's bench folders.

    plots.py spectrum  MODEL_FOLDER OUT.png --run NAME
    plots.py linearity SEED_FOLDER... OUT.png --run NAME
    plots.py wake      WAKE_FOLDER OUT.png --run NAME
"""

import argparse
import pathlib
import re
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot

# the project's measurements and the figure tables' readers
ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "doc")]

import figures
from clipline import CODES, RecordError, histogram, levels, records, spectrum, wake

SIZE_IN = (8.0, 5.0)
DPI = 100
CYCLES_PER_CONVERSION = 14
SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")


class PlotError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def read_codes(path, count=None):
    """One code a line, each 0 to 1023; the whole file or nothing."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    text = path.read_text()
    if not text.endswith("\n"):
        raise PlotError(f"{path} ends in a partial line")
    codes = []
    for number, line in enumerate(text.split("\n")[:-1], start=1):
        if not line.strip().isdigit() or int(line) >= CODES:
            raise PlotError(f"{path} line {number} is not a code: '{line}'")
        codes.append(int(line))
    if count is not None and len(codes) != count:
        raise PlotError(f"{path} holds {len(codes)} codes, not {count}")
    return numpy.array(codes)


def read_parameters(path):
    """{name: value} of the model's parameter file."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and not line.startswith("#"):
            values[words[0]] = float(words[1])
    return values


def printed(path, names):
    """The named 'name = number' figures of a log, each required."""
    found = figures.printed_figures(path)
    return dict(zip(names, figures.need(found, names, path)))


def corner_of(folder):
    corners = {corner["name"]: corner for corner in figures._toml(ROOT / "signoff/adc.limits.toml")["corner"]}
    name = folder.resolve().name
    match = SAMPLE_FOLDER.match(name)
    corner = match["corner"] if match else name
    if corner not in corners:
        raise PlotError(f"{folder} is no run folder of a corner ({', '.join(corners)})")
    return corners[corner]


def limit(name):
    rows, _ = figures.load_rows(ROOT)
    for row in rows:
        if row.name == name:
            return row.high
    raise PlotError(f"no row {name} in the configuration")


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
def figure(rows=1):
    shape, axes = pyplot.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    return shape, [axis for (axis,) in axes]


def save(shape, out, run_name, generator):
    shape.text(0.995, 0.005, f"{run_name}; doc/plots.py {generator}", ha="right", va="bottom", fontsize=7, color="0.4")
    shape.savefig(out, dpi=DPI, metadata={"Software": f"doc/plots.py {generator}"})
    pyplot.close(shape)


def text_box(axis, lines, where="upper right"):
    x, ha = (0.98, "right") if "right" in where else (0.02, "left")
    y, va = (0.96, "top") if "upper" in where else (0.04, "bottom")
    axis.text(x, y, "\n".join(lines), transform=axis.transAxes, ha=ha, va=va, fontsize=8,
              bbox={"boxstyle": "round", "facecolor": "white", "edgecolor": "0.7"})


# ----------------------------------------------------------------------------
# Model spectrum
# ----------------------------------------------------------------------------
def plot_spectrum(folder, out, run_name):
    corner = corner_of(folder)["name"]
    codes = read_codes(folder / "tone.codes")
    parameters = read_parameters(folder / "model_parameters.txt")
    if "tclk_ns" not in parameters or "noise_v" not in parameters:
        raise PlotError(f"{folder / 'model_parameters.txt'} lacks tclk_ns or noise_v")
    bench = printed(folder / "command.log", ["sndr_db", "sfdr_db"])

    sndr, sfdr = spectrum.sndr_db(codes), spectrum.sfdr_db(codes)
    if abs(sndr - bench["sndr_db"]) > 0.01 or abs(sfdr - bench["sfdr_db"]) > 0.01:
        raise PlotError(f"the codes give {sndr:.3f} dB SNDR and {sfdr:.3f} dB SFDR, and the bench printed "
                        f"{bench['sndr_db']:.3f} and {bench['sfdr_db']:.3f}: not the bench's record")

    count = len(codes)
    rate_hz = 1e9 / (CYCLES_PER_CONVERSION * parameters["tclk_ns"])
    amplitude = numpy.abs(numpy.fft.rfft(codes - codes.mean())) * 2 / count
    full_scale = CODES / 2
    level_db = 20 * numpy.log10(numpy.maximum(amplitude, 1e-12) / full_scale)
    tone = int(numpy.argmax(level_db[1:])) + 1
    frequency_mhz = numpy.arange(len(level_db)) * rate_hz / count / 1e6

    shape, (axis,) = figure()
    axis.plot(frequency_mhz[1:], level_db[1:], linewidth=0.6, color="tab:blue")
    axis.set_xlim(0, rate_hz / 2e6)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Level (dBFS)")
    axis.set_title(f"Real-number model, -1 dBFS tone near Nyquist, {corner}")
    axis.grid(True, linewidth=0.3)
    text_box(axis, [
        f"SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB",
        f"{count} codes, tone at bin {tone} ({frequency_mhz[tone] * 1e3:.1f} kHz)",
        f"comparator noise {parameters['noise_v'] * 1e6:.0f} uV rms:",
        "the comparator's .noise estimate, drawn with a fixed seed",
    ], "upper left")
    shape.tight_layout(rect=(0, 0.02, 1, 1))
    save(shape, out, run_name, "spectrum")


# ----------------------------------------------------------------------------
# Histogram linearity over the seeds
# ----------------------------------------------------------------------------
def plot_linearity(folders, out, run_name):
    corners = {corner_of(folder)["name"] for folder in folders}
    if len(corners) != 1:
        raise PlotError(f"the seed folders span the corners {', '.join(sorted(corners))}")
    if len({folder.resolve() for folder in folders}) != len(folders):
        raise PlotError("a seed folder is given twice")
    dnl_runs, inl_runs = [], []
    for folder in folders:
        try:
            dnl, inl = histogram.linearity(read_codes(folder / "ramp.codes"))
        except RecordError as error:
            raise PlotError(f"{folder}: {error}") from None
        bench = printed(folder / "command.log", ["inl_lsb", "dnl_lsb"])
        ours = {"inl_lsb": abs(histogram.worst(inl)), "dnl_lsb": abs(histogram.worst(dnl))}
        if any(abs(ours[name] - bench[name]) > 1e-3 for name in ours):
            raise PlotError(f"{folder}: the ramp's INL and DNL differ from what the bench printed")
        dnl_runs.append(dnl)
        inl_runs.append(inl)
    dnl_runs, inl_runs = numpy.array(dnl_runs), numpy.array(inl_runs)
    codes = numpy.arange(1, CODES - 1)

    shape, axes = figure(2)
    for axis, runs, name, bound in [(axes[0], dnl_runs, "DNL", limit("dnl")), (axes[1], inl_runs, "INL", limit("inl"))]:
        for run in runs:
            axis.plot(codes, run, linewidth=0.4, color="tab:blue", alpha=0.15)
        axis.plot(codes, runs.max(axis=0), linewidth=0.8, color="tab:red", label="worst of the seeds")
        axis.plot(codes, runs.min(axis=0), linewidth=0.8, color="tab:red")
        axis.axhline(bound, linestyle="--", linewidth=0.8, color="0.3", label=f"limit +-{bound:g} LSB")
        axis.axhline(-bound, linestyle="--", linewidth=0.8, color="0.3")
        axis.set_ylim(-1.2 * bound, 1.2 * bound)
        axis.set_ylabel(f"{name} (LSB)")
        axis.grid(True, linewidth=0.3)
        worst = numpy.abs(runs).max()
        text_box(axis, [f"worst |{name}| {worst:.3f} LSB"])
    axes[0].legend(loc="lower left", fontsize=7, ncol=2)
    axes[1].set_xlabel("Code")
    axes[1].set_xlim(0, CODES - 1)
    axes[0].set_title(f"Model histogram linearity, {corners.pop()}, {len(folders)} mismatch seeds, "
                      "comparator noise off, ideal front end", fontsize=10)
    shape.tight_layout(rect=(0, 0.02, 1, 1))
    save(shape, out, run_name, "linearity")


# ----------------------------------------------------------------------------
# Wake from power-down
# ----------------------------------------------------------------------------
def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.match(r"^([-+\d.eE]+)([fpnum]?)$", text)
    if not match:
        raise PlotError(f"'{text}' is no SPICE number")
    return float(match[1]) * scales.get(match[2], 1.0)


def printed_vcm(folder):
    """(seconds, volts) of the two Vcm values that the wake deck prints: its lowest and at the first sample."""
    log, deck = folder / "run.log", folder / "run.sp"
    for path in (log, deck):
        if not path.is_file():
            raise PlotError(f"{path} is missing")
    low = re.search(r"^vcm_low\s*=\s*(\S+)\s+at=\s*(\S+)", log.read_text(), re.M)
    first = re.search(r"^vcm_first_sample\s*=\s*(\S+)\s*$", log.read_text(), re.M)
    when = re.search(r"^meas\s+tran\s+vcm_first_sample\s+find\s+v\(vcm\)\s+at=(\S+)", deck.read_text(), re.M)
    if not (low and first and when):
        raise PlotError(f"{log} or {deck} lacks the printed Vcm values")
    return [(float(low[2]), float(low[1])), (spice_number(when[1]), float(first[1]))]


def plot_wake(folder, out, run_name):
    corner = corner_of(folder)
    vdd = float(corner["vdd"])
    try:
        table = records.read_table(folder / "wake.txt", wake.COLUMNS)
        found = wake.figures(table, vdd)
        conversions = levels.timed_conversions(table, vdd)
    except RecordError as error:
        raise PlotError(f"{folder}: {error}") from None
    bench = printed(folder / "post.log", ["error_lsb", "first_code", "settled_code"])
    if any(found[name] != bench[name] for name in bench):
        raise PlotError(f"{folder}: the record's wake figures differ from what the bench printed")
    times = numpy.array(table["time"]) * 1e6
    release = levels.falling_edges(table["time"], table["pd"], vdd / 2)[-1] * 1e6
    # The switches also open when the wake count ends, before the first
    # START; the first conversion's sample is the last opening before its READY.
    first_ready = release + found["first_ready_us"]
    opening = [edge * 1e6 for edge in levels.falling_edges(table["time"], table["xadc.xcore.sample"], vdd / 2)
               if release < edge * 1e6 < first_ready][-1]

    shape, axes = figure(3)
    logic = axes[0]
    for offset, (column, label) in enumerate([("ready", "READY"), ("xadc.xcore.sample", "sample"), ("pd", "PD")]):
        logic.plot(times, 1.5 * offset + numpy.array(table[column]) / vdd, linewidth=0.8)
        logic.text(-0.01, 1.5 * offset + 0.4, label, transform=logic.get_yaxis_transform(), ha="right", fontsize=8)
    logic.set_yticks([])
    logic.set_title(f"Wake from power-down on the whole converter, {corner['name']}", fontsize=10)

    supply = axes[1]
    if "vcm" in table:
        supply.plot(times, table["vcm"], linewidth=0.8, color="tab:green", label="Vcm")
    points = printed_vcm(folder)
    supply.plot([when * 1e6 for when, _ in points], [volts for _, volts in points], "o", color="tab:green",
                label="Vcm printed by the bench: lowest, and at the first sample")
    supply.set_ylabel("Vcm (V)")
    supply.set_ylim(-0.1, 0.8)
    supply.legend(loc="upper left", fontsize=7)

    codes = axes[2]
    codes.plot([when * 1e6 for when, _, _ in conversions], [code for _, _, code in conversions], "s", markersize=4,
               color="tab:blue")
    codes.set_ylabel("Code")
    codes.set_ylim(0, CODES)
    codes.set_xlabel("Time (us)")
    text_box(codes, [
        f"first code {found['first_code']} at t0 + {found['first_ready_us']:.3f} us, settled {found['settled_code']}",
        f"error {found['error_lsb']} LSB, first sample taken at t0 + {opening - release:.3f} us",
    ], "upper right")

    for axis in axes:
        axis.axvline(release, linestyle="--", linewidth=0.7, color="0.3")
        axis.axvline(opening, linestyle=":", linewidth=0.7, color="0.3")
        axis.grid(True, linewidth=0.3)
    logic.text(release, 4.3, " t0: PD released", fontsize=7, va="bottom")
    logic.text(opening, 4.3, " first sample", fontsize=7, va="bottom")
    logic.set_ylim(-0.2, 4.9)
    axes[2].set_xlim(0, times[-1])
    shape.tight_layout(rect=(0, 0.02, 1, 1))
    save(shape, out, run_name, "wake")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="Draw a datasheet plot from a run's bench folders.")
    parser.add_argument("plot", choices=["spectrum", "linearity", "wake"])
    parser.add_argument("folders", nargs="+", type=pathlib.Path, help="run folder(s); one a seed for linearity")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--run", dest="run_name", required=True, help="the run's name, with its commit")
    args = parser.parse_args(argv)
    try:
        for folder in args.folders:
            if not folder.is_dir():
                raise PlotError(f"{folder} is no folder")
        if args.plot == "linearity":
            plot_linearity(args.folders, args.out, args.run_name)
        elif len(args.folders) != 1:
            raise PlotError(f"the {args.plot} plot takes one run folder")
        elif args.plot == "spectrum":
            plot_spectrum(args.folders[0], args.out, args.run_name)
        else:
            plot_wake(args.folders[0], args.out, args.run_name)
    except (PlotError, figures.FigureError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

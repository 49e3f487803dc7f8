# ----------------------------------------------------------------------------
# benchpost.py  post-scripts that turn bench records into figures
# ----------------------------------------------------------------------------
"""python3 -m clipline.benchpost BENCH, run by signoff in the project root.

Reads the bench's record from $SIGNOFF_DIR and prints 'name = number' lines.
Exits non-zero when the record is missing or unreadable.
"""

import os
import pathlib
import sys

from . import LSB_V, RecordError, held, levels, records, spectrum

SAMPLES = 64
TONE_CYCLES = 31
DROOP_INPUTS = 9
IDLE_INPUTS = 2


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def _vdd():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise RecordError("SIGNOFF_VDD is not set")
    return float(text)


def post_sampling():
    held = records.read_samples(_folder() / "held.txt", SAMPLES)
    print(f"sfdr_db = {spectrum.sfdr_db(held, TONE_CYCLES):.3f}")
    print(f"held_sndr_db = {spectrum.sndr_db(held, TONE_CYCLES):.3f}")


def _held_change(bench, header, count, figure):
    rows = held.read_readings(_folder() / f"{bench}.txt", header, count)
    worst_lsb, worst_input = held.worst_change(rows)
    print(f"{figure} = {worst_lsb:.4f}")
    print(f"{bench}_input_v = {worst_input:.4f}")


def post_droop():
    rows = held.read_readings(_folder() / "droop.txt", held.DROOP_HEADER, DROOP_INPUTS)
    worst_lsb, worst_input, returned_lsb = held.droop(rows)
    print(f"droop_lsb = {worst_lsb:.4f}")
    print(f"droop_input_v = {worst_input:.4f}")
    print(f"after_return_lsb = {returned_lsb:.4f}")


def post_idle():
    _held_change("idle", ["volts", "reference", "after", "residue"], IDLE_INPUTS, "idle_error_lsb")


def post_wake():
    from . import wake
    table = records.read_table(_folder() / "wake.txt", wake.COLUMNS)
    for name, value in wake.figures(table, _vdd()).items():
        print(f"{name} = {value:.6g}")


def post_aperture():
    columns = ["ready", "xadc.xcore.sample", "xadc.xcore.comp_clk", "xadc.xcore.topp", "xadc.xcore.topn", *levels.BIT_COLUMNS]
    table = records.read_table(_folder() / "aperture.txt", columns)
    vdd = _vdd()
    (_, code), *_ = levels.conversions(table, vdd)
    opened = levels.falling_edges(table["time"], table["xadc.xcore.sample"], vdd / 2)[0]
    compared = [edge for edge in levels.rising_edges(table["time"], table["xadc.xcore.comp_clk"], vdd / 2) if edge > opened][0]
    held = levels.value_at(table["time"], table["xadc.xcore.topp"], compared) - levels.value_at(table["time"], table["xadc.xcore.topn"], compared)
    held_code = 512 + held / LSB_V
    print(f"aperture_code = {code}")
    print(f"held_mv = {held * 1e3:.4f}")
    print(f"aperture_error_lsb = {code + 0.5 - held_code:.4f}")


POSTS = {
    "sampling": post_sampling,
    "droop": post_droop,
    "idle": post_idle,
    "wake": post_wake,
    "aperture": post_aperture,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m clipline.benchpost {'|'.join(POSTS)}", file=sys.stderr)
        return 2
    try:
        POSTS[argv[0]]()
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

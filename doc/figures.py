#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# figures.py  datasheet figure tables from one sign-off run
# ----------------------------------------------------------------------------
"""Write the datasheet's figure tables from a run's folders.

Run from anywhere: python3 doc/figures.py RUN_ROOT doc/figures.rst --run "clean-clone CI run of ..."
"""

import argparse
import csv
import fnmatch
import json
import math
import pathlib
import re
import sys
import tomllib
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIGS = ["adc", "dac_array"]
COLUMNS = ["row", "where", "value", "unit", "netlist"]
# a row with an 'at' key adds its settings, e.g. "ss_cold vdd=1.32 vicm=0.55"
WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9]+(?:_[A-Za-z0-9]+)*?)(?:[ _]sample[ _](?P<sample>\d+))?"
                   r"(?P<at>(?: [a-z_]+=[0-9.e+-]+)*)$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")

# what each bench simulates; the datasheet defines these terms
SOURCES = {
    "levels":        "extracted front end and DAC",
    "wake":          "extracted front end and DAC",
    "sampling":      "extracted front end and DAC",
    "switch_stress": "extracted front end and DAC",
    "droop":         "extracted front end and DAC",
    "feedthrough":   "extracted switch",
    "idle":          "extracted front end and DAC",
    "power":         "extracted front end and DAC, kit's cells",
    "model":         "model",
    "linearity":     "model",
    "comparator":    "extracted comparator",
    "vcm_loop":      "schematic",
    "startup":       "schematic",
    "logic_delay":   "kit's cells",
    "logic":         "RTL",
    "flow":          "routed logic",
    "dac_array":     "extracted layout",
}
FIGURE_SOURCES = {
    "levels.model_error_lsb": "model against extracted front end and DAC",
    "levels.held_error_lsb":  "model against extracted front end and DAC",
}

# drawn blocks with a configuration of their own, for the area table
DRAWN = [
    ("dac_array", "DAC array, one side as drawn"),
    ("sample_switch", "Sampling switch, as drawn"),
    ("comparator", "Comparator, as drawn"),
]

POWER_LINES = [
    ("VDD, analog blocks", "supply"),
    ("VREF", "reference"),
    ("VDD, logic", "logic"),
]


class FigureError(RuntimeError):
    pass


@dataclass
class Row:
    config: str
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    corners: list
    samples: int
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------
def _toml(path):
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def load_rows(root=ROOT):
    """Every [[spec]] row: the specification's (adc's included limits), the project's own, then the array's.

    Returns (rows, corner names in the limits' order).
    """
    adc = _toml(root / "signoff/adc.toml")
    if "include" not in adc:
        raise FigureError("signoff/adc.toml includes no limits file")
    limits = _toml(root / adc["include"])
    array = _toml(root / "signoff/dac_array.toml")
    corners = [corner["name"] for corner in limits.get("corner", [])]
    typical = [corner["name"] for corner in limits.get("corner", []) if corner.get("process") == "tt"]
    if not typical:
        raise FigureError(f"{adc['include']} names no typical corner")
    unknown = [corner["name"] for corner in array.get("corner", []) if corner["name"] not in corners]
    if unknown:
        raise FigureError(f"signoff/dac_array.toml has corners the converter lacks: {', '.join(unknown)}")
    rows = []
    for config, table in [("adc", limits), ("adc", adc), ("dac_array", array)]:
        for spec in table.get("spec", []):
            # mismatch samples are drawn at the typical corner unless the row names its corners
            samples = spec.get("samples", 0)
            judged = spec.get("corners", typical[:1] if samples else corners)
            rows.append(Row(config, spec["name"], spec["figure"], spec.get("about", ""), spec.get("unit", ""),
                            spec.get("min"), spec.get("max"), judged, samples, spec.get("stretch", False)))
    for row in rows:
        if row.bench not in SOURCES:
            raise FigureError(f"row {row.name}: no source is known for bench {row.bench}")
        if row.low is None and row.high is None:
            raise FigureError(f"row {row.name} has no limit")
    return rows, corners


def read_pending(path):
    """{key: reason} of the pending list; keys may hold '*'."""
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    pending = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


def pending_reason(pending, config, row):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(config, parts[0]) \
                and fnmatch.fnmatch(row, parts[2]):
            return reason
    return None


# ----------------------------------------------------------------------------
# Run records
# ----------------------------------------------------------------------------
def read_values(path):
    """{(row, corner): [value, ...]} from a values.csv, with a sample's values in the list."""
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise FigureError(f"{path} does not start with the columns {','.join(COLUMNS)}")
    values, seen = {}, set()
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise FigureError(f"{path} line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        row, where, text = fields[0], fields[1], fields[2]
        match = WHERE.match(where)
        if not match:
            raise FigureError(f"{path} line {number}: '{where}' is no corner or sample")
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path} line {number}: '{text}' is no number") from None
        if not math.isfinite(value):
            raise FigureError(f"{path} line {number}: '{text}' is not finite")
        if (row, where) in seen:
            raise FigureError(f"{path} line {number} repeats {row} at {where}")
        seen.add((row, where))
        values.setdefault((row, match["corner"]), []).append(value)
    return values


def worst(values, low, high):
    """The value furthest towards or beyond the limit; for a band, the furthest from its middle."""
    if not values:
        raise FigureError("no value to take the worst of")
    if low is not None and high is not None:
        middle = (low + high) / 2
        return max(values, key=lambda value: abs(value - middle))
    if high is not None:
        return max(values)
    return min(values)


def printed_figures(path):
    """{name: value} of the 'name = number' lines that a bench printed."""
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        if not math.isfinite(value):
            raise FigureError(f"{path}: {match[1]} = {match[2]} is not finite")
        found[match[1]] = value
    return found


def need(found, names, path):
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{path} lacks {', '.join(missing)}")
    return [found[name] for name in names]


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------
def number(value, unit=""):
    if unit == "count":
        if value != int(value):
            raise FigureError(f"a count of {value}")
        return f"{int(value)}"
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.low, row.high
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    return f"at least {low:g}"


def list_table(widths, header, lines):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *lines]:
        for index, cell in enumerate(cells):
            paragraphs = cell if isinstance(cell, list) else [cell]
            lead = "   * - " if index == 0 else "     - "
            text.append((lead + paragraphs[0]).rstrip())
            for paragraph in paragraphs[1:]:
                text.append("")
                text.append("       " + paragraph)
    return "\n".join(text)


class Notes:
    """Numbered footnotes, one for each distinct reason."""

    def __init__(self):
        self.reasons = []

    def mark(self, reason):
        if reason not in self.reasons:
            self.reasons.append(reason)
        return f" [{self.reasons.index(reason) + 1}]_"

    def text(self):
        lines = []
        for index, reason in enumerate(self.reasons, start=1):
            sentence = reason[:1].upper() + reason[1:]
            lines.append(f".. [{index}] {sentence}" + ("" if sentence.endswith(".") else "."))
        return "\n".join(lines)


def missing_reason(row, rows, pending):
    """The pending reason of the row, or else of a row of the same figure (a stretch or corner variant)."""
    for other in [row, *rows]:
        if other.config == row.config and other.figure == row.figure:
            reason = pending_reason(pending, other.config, other.name)
            if reason:
                return reason
    return "the run printed no value for this row"


def row_cells(row, rows, values, corners, pending, notes):
    cells = []
    missing = missing_reason(row, rows, pending)
    for corner in corners:
        if corner not in row.corners:
            cells.append("")
            continue
        found = values.get((row.name, corner))
        if not found:
            cells.append("not measured" + notes.mark(missing))
            continue
        text = number(worst(found, row.low, row.high), row.unit)
        if row.samples:
            drawn = f"{len(found)} seeds" if len(found) == row.samples else f"{len(found)} of {row.samples} seeds"
            text += f" (worst of {drawn})"
        cells.append(text)
    return cells


def performance_table(rows, values, corners, pending, notes):
    lines = []
    for row in rows:
        name = f"``{row.name}``" + (" (stretch)" if row.stretch else "")
        source = FIGURE_SOURCES.get(row.figure, SOURCES[row.bench])
        found = row_cells(row, rows, values[row.config], corners, pending, notes)
        lines.append([[name, row.about], limit_text(row), *found, row.unit, row.bench, source])
    header = ["Row", "Limit", *corners, "Unit", "Bench", "Source"]
    return list_table([30, 11] + [11] * len(corners) + [7, 9, 12], header, lines)


def measured(rows, values, bench):
    return any(key[0] == row.name for row in rows if row.bench == bench for key in values[row.config])


def power_table(spec, rows, values, pending, notes):
    folder = spec / "power/tt"
    if not measured(rows, values, "power"):
        reason = pending_reason(pending, "adc", "converting_current") or "the run holds no power bench"
        return "The power bench is not measured in this run." + notes.mark(reason)
    path = folder / "command.log"
    found = printed_figures(path)
    lines = []
    for label, part in POWER_LINES:
        converting, down = need(found, [f"converting_{part}_ua", f"powerdown_{part}_ua"], path)
        lines.append([label, number(converting), number(down)])
    converting, down = need(found, ["converting_ua", "powerdown_ua"], path)
    lines.append(["total", number(converting), number(down)])
    return list_table([40, 30, 30], ["Current (uA)", "Converting", "Power-down"], lines)


def area_table(run, rows, values, pending, notes):
    areas = {}
    for cell, _ in DRAWN:
        report = run / f"build/signoff/{cell}/report.json"
        if not report.is_file():
            raise FigureError(f"{report} is missing")
        figures = json.loads(report.read_text()).get("figures", {})
        if f"{cell}.area_um2" not in figures:
            raise FigureError(f"{report} holds no {cell}.area_um2")
        areas[cell] = float(figures[f"{cell}.area_um2"])
    lines = [[label, f"{areas[cell]:,.0f}", f"LVS of signoff/{cell}.toml"] for cell, label in DRAWN]
    sides = array_instances(ROOT / "netlist/adc_core.spice")
    lines.insert(1, ["DAC arrays, both sides" if sides == 2 else f"DAC arrays, {sides} instances",
                     f"{sides * areas['dac_array']:,.0f}",
                     f"{sides} instances of the drawn cell in the converter's netlist"])
    if measured(rows, values, "flow"):
        path = run / "build/signoff/adc/spec/flow/tt/command.log"
        names = ["area_um2", "cell_count", "die_width_um", "die_height_um"]
        core, cells, width, height = need(printed_figures(path), names, path)
        lines.append(["Logic, routed core", f"{core:,.0f}", f"flow bench, {int(cells)} cells without fill"])
        lines.append(["Logic, die", f"{width * height:,.0f}", f"flow bench, {width:.2f} um by {height:.2f} um"])
    else:
        reason = pending_reason(pending, "adc", "flow_violations") or "the run holds no flow bench"
        lines.append(["Logic, routed core", "not measured" + notes.mark(reason), "flow bench"])
    return list_table([40, 20, 40], ["Part", "Area (um2)", "Basis"], lines)


def array_instances(path):
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    count = sum(1 for line in path.read_text().splitlines()
                if line.lower().startswith("x") and line.split()[-1] == "dac_array")
    if count == 0:
        raise FigureError(f"{path} instantiates no dac_array")
    return count


# ----------------------------------------------------------------------------
# The file
# ----------------------------------------------------------------------------
def write(run, out, run_name, root=ROOT, pending_path=None):
    rows, corners = load_rows(root)
    pending = read_pending(pending_path or root / "signoff/pending")
    values = {config: read_values(run / f"build/signoff/{config}/spec/values.csv") for config in CONFIGS}
    known = {(row.config, row.name) for row in rows}
    for config, found in values.items():
        strays = sorted({name for name, _ in found if (config, name) not in known})
        if strays:
            raise FigureError(f"the {config} values hold rows that no configuration names: {', '.join(strays)}")
    for row in rows:
        stray = [corner for name, corner in values[row.config] if name == row.name and corner not in row.corners]
        if stray:
            raise FigureError(f"row {row.name} has values at {', '.join(stray)}, where it is not judged")

    notes = Notes()
    spec = run / "build/signoff/adc/spec"
    parts = [
        ".. " + "-" * 76,
        ".. figures.rst  figure tables of one sign-off run",
        ".. " + "-" * 76,
        f".. Generated by doc/figures.py from the {run_name}; do not edit.",
        "",
        ".. performance-start",
        "",
        f"The table below holds every row of signoff/adc.toml (the specification's rows, then the project's "
        f"own) and of signoff/dac_array.toml, from the {run_name}. Each value is the row's worst at that "
        f"corner, and a blank cell is a corner at which the row is not judged.",
        "",
        performance_table(rows, values, corners, pending, notes),
        "",
        ".. performance-end",
        "",
        ".. power-start",
        "",
        f"The power bench's currents at tt are split below by supply ({run_name}).",
        "",
        power_table(spec, rows, values, pending, notes),
        "",
        ".. power-end",
        "",
        ".. area-start",
        "",
        f"The drawn and routed areas are listed below ({run_name}).",
        "",
        area_table(run, rows, values, pending, notes),
        "",
        ".. area-end",
        "",
        ".. notes-start",
        "",
    ]
    if notes.reasons:
        parts += ["Notes to the tables:", "", notes.text(), ""]
    parts += [".. notes-end", ""]
    out.write_text("\n".join(parts))


def main(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet's figure tables from a sign-off run.")
    parser.add_argument("run", type=pathlib.Path, help="root of the run's clone, holding build/signoff")
    parser.add_argument("out", type=pathlib.Path, help="the RST file to write")
    parser.add_argument("--run", dest="run_name", required=True, help="the run's name, with its commit")
    args = parser.parse_args(argv)
    try:
        write(args.run, args.out, args.run_name)
    except (FigureError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# ----------------------------------------------------------------------------
# logic.py  counts from the logic bench and reset test
# ----------------------------------------------------------------------------
"""Failures, checks and unknown outputs from the Icarus logs of the logic bench (benches/logic.py).

The self-checking bench prints a FAIL line for every failed check and ends
with 'N checks, M failures'; the reset test ends with 'unknown outputs: N'.
A log without its closing line is from a run that stopped early.
"""

import re

from . import RecordError

SUMMARY = re.compile(r"(\d+) checks, (\d+) failures")
UNKNOWN = re.compile(r"unknown outputs: (\d+)")


def closing_line(text, marker, what):
    """The one line of text, outside the FAIL lines, that holds marker."""
    lines = [line.strip() for line in text.splitlines() if marker in line and not line.startswith("FAIL")]
    if not lines:
        raise RecordError(f"the {what} printed no '{marker}' line, so it did not run to its end")
    if len(lines) > 1:
        raise RecordError(f"the {what} printed {len(lines)} '{marker}' lines")
    return lines[0]


def bench_counts(text):
    """{'failures': M, 'checks': N} from the self-checking bench's log."""
    line = closing_line(text, "checks", "logic bench")
    match = SUMMARY.fullmatch(line)
    if not match:
        raise RecordError(f"the logic bench's closing line '{line}' is garbled")
    checks, failures = int(match[1]), int(match[2])
    if checks == 0:
        raise RecordError("the logic bench made no checks")
    if failures > checks:
        raise RecordError(f"the logic bench counts {failures} failures in {checks} checks")
    printed = sum(1 for line in text.splitlines() if line.startswith("FAIL"))
    if printed != failures:
        raise RecordError(f"the logic bench printed {printed} FAIL lines but counts {failures} failures")
    return {"failures": failures, "checks": checks}


def unknown_outputs(text):
    """Output bits read as X or Z by the reset test."""
    line = closing_line(text, "unknown outputs", "reset test")
    match = UNKNOWN.fullmatch(line)
    if not match:
        raise RecordError(f"the reset test's closing line '{line}' is garbled")
    return int(match[1])


def figures(bench_log, reset_log):
    return {**bench_counts(bench_log), "unknown_outputs": unknown_outputs(reset_log)}

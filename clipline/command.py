# ----------------------------------------------------------------------------
# command.py  shared parts of the command benches' scripts
# ----------------------------------------------------------------------------
"""Environment, kit cells, log reading and the printed ending of benches/power.py and benches/logic_delay.py."""

import os
import pathlib
import re
import sys

from . import RecordError

# the kit's standard cells, for the benches that run the synthesised logic
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# lines of an ngspice log that void its run
ERROR = (r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|aborted|Timestep too small|Unable to open|"
         r"no such command|is not a valid|Undefined parameter|Too (few|many) parameters")
# and, for a deck whose operating point must converge on its own
TRANSIENT_OP = r"|Transient op"


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run the bench through signoff")
    return value


def kit_cells():
    if not CELLS.is_file():
        raise BenchError(f"{CELLS} is missing")
    return CELLS


def log_failure(log, exit_code, pattern=ERROR):
    """None when the run ended with status 0 and its log holds no error line, else what went wrong."""
    if exit_code != 0:
        return f"ngspice exited with {exit_code}"
    found = re.search(pattern, log, re.M)
    if found:
        return "ngspice printed '" + log[found.start():].split("\n", 1)[0].strip() + "'"
    return None


def report(bench, measure, style):
    """A command bench's ending: print each figure that measure() returns in the given format and return 0, or print why it has none and return 1."""
    try:
        found = measure()
    except (BenchError, RecordError, OSError) as error:
        print(f"{bench} bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:{style}}")
    return 0

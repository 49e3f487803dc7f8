# ----------------------------------------------------------------------------
# command.py  shared parts of the command benches' scripts
# ----------------------------------------------------------------------------
"""Environment, kit cells, log reading, deck writing and running, and the printed ending of the command benches."""

import os
import pathlib
import re
import subprocess
import sys

from . import RecordError

ROOT = pathlib.Path(__file__).resolve().parents[1]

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


# ----------------------------------------------------------------------------
# Decks of the command benches
# ----------------------------------------------------------------------------
def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def inlined(path, given):
    """The file with its includes written out, less those that only define cells in the set given."""
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""", line)
        if not match:
            lines.append(line)
            continue
        other = (pathlib.Path(path).parent / match[1]).resolve()
        if not other.is_file():
            raise BenchError(f"{path} includes {match[1]}, which is missing")
        defined = subcircuits(other.read_text())
        if defined and defined <= given:
            continue
        lines.append(inlined(other, given))
    return "\n".join(lines)


def prepared(deck, folder, header, netlist, extra=(), name=None):
    """Write the deck into folder with signoff's header and cells first and its own includes written out.

    extra names more files to include after the cells (the kit's standard
    cells, say). Returns the path of the written deck.
    """
    deck = pathlib.Path(deck)
    title = deck.read_text().partition("\n")[0]
    given = subcircuits(pathlib.Path(netlist).read_text())
    # the body's includes are relative to the deck's own folder
    text = inlined(deck, given).partition("\n")[2]
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', *(f'.include "{path}"' for path in extra), text]
    path = pathlib.Path(folder) / (name or deck.name)
    path.write_text(cosim_linked("\n".join(lines) + "\n", folder))
    return path


def cosim_linked(text, folder):
    """The text with each d_cosim model file linked into folder and named there.

    ngspice lowers the case of a sim_args path, and signoff expands $ROOT
    only in deck benches.
    """
    def link(match):
        target = pathlib.Path(match[1].replace("$ROOT", str(ROOT)))
        if not target.is_file():
            raise BenchError(f"{target} is missing: run 'make rtl'")
        place = pathlib.Path(folder) / target.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f'sim_args=["./{place.name}"]'

    return re.sub(r'sim_args=\["([^"]+)"\]', link, text)


def run_decks(folder, decks, jobs):
    """Run the written decks in folder with ngspice, at most jobs at once, longest first as listed.

    decks maps a run's name to its deck's path; each run logs to NAME.log.
    Returns {name: CPU seconds} once every run has ended without an error.
    """
    waiting, running, spent, failures = list(decks), {}, {}, []
    try:
        while waiting or running:
            while waiting and len(running) < jobs:
                name = waiting.pop(0)
                log = open(pathlib.Path(folder) / f"{name}.log", "w")
                child = subprocess.Popen(["ngspice", "-b", pathlib.Path(decks[name]).name], cwd=folder,
                                         stdout=log, stderr=subprocess.STDOUT)
                running[child.pid] = (name, log, child)
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            name, log, _ = running.pop(pid)
            log.close()
            spent[name] = usage.ru_utime + usage.ru_stime
            failure = log_failure((pathlib.Path(folder) / f"{name}.log").read_text(errors="replace"),
                                  os.waitstatus_to_exitcode(status))
            if failure:
                failures.append(f"{name}: {failure}")
    except BaseException:
        for _, log, child in running.values():
            child.kill()
            child.wait()
            log.close()
        raise
    if failures:
        raise BenchError("; ".join(failures) + f"; see the logs in {folder}")
    return spent

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power.py  split power bench: analog and logic runs side by side
# ----------------------------------------------------------------------------
"""The power bench's command, run by signoff from the project's root."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

from clipline import BITS, power, records
from clipline.command import BenchError, cosim_linked, environment, inlined, kit_cells, log_failure, report, subcircuits

ROOT = pathlib.Path.cwd()
TOP = ROOT / "netlist/adc.spice"
LOGIC = ROOT / "netlist/adc_gates.spice"
FRAGMENTS = ROOT / "benches"

TCLK_S = 35.714e-9
RELEASE_S = 150e-9
CONVERTED_S = 45 * TCLK_S + 12e-9  # the edge that ends the first conversion, and a margin
POWERDOWN_S = 0.5e-6

BITS_SAVED = " ".join(f"v(d{bit})" for bit in range(BITS - 1, -1, -1))
CODE_SAVED = " ".join(f"v(code{bit})" for bit in range(BITS - 1, -1, -1))

# name: (half, stop, PD release, nodes), in the order started
RUNS = {
    "analog_converting": ("analog", CONVERTED_S, RELEASE_S, f"v(clk) v(ready) v(pd) v(xadc.q) {BITS_SAVED}"),
    "logic_converting": ("logic", CONVERTED_S, RELEASE_S, f"v(clk) v(ready) v(pd) {CODE_SAVED}"),
    "analog_powerdown": ("analog", POWERDOWN_S, 1.0, "v(pd)"),
    "logic_powerdown": ("logic", POWERDOWN_S, 1.0, "v(pd)"),
}

# The logic's converting run replays the comparator of the analog one. It
# starts at once with q low, pauses before the first START is taken, waits
# for the analog run's record and resumes with its comparator.
PAUSE_S = 1.0e-6
REPLAYED = "analog_converting"
# The wait also ends when the bench's command has gone, killed by a
# time-out, so that no loop outlives the bench.
WAIT = """until test -e comparator.ready || test -e comparator.failed || ! kill -0 {command} 2> /dev/null
do sleep 1
done
"""
COLUMNS = {
    "logic_converting": power.LOGIC_CONVERTING,
    "analog_converting": power.ANALOG_CONVERTING,
    "analog_powerdown": power.ANALOG_POWERDOWN,
    "logic_powerdown": power.LOGIC_POWERDOWN,
}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def comparator(folder, table, vdd):
    """Write comparator.sp, the script that puts the analog run's comparator on q_s, and mark it ready."""
    # q settles where the latch powers up while the supply rises with PD
    # high, when the logic is held in reset and never samples it, so the
    # replay holds its level at the release until the first comparison; at
    # tt the drawn comparator's q rose at 57 ns. The logic's run sees that
    # level from its pause on.
    points = power.replay(table, vdd, RELEASE_S)
    moved = [when for when, _ in points[1:] if when < PAUSE_S]
    if moved:
        raise BenchError(f"the comparator moved at {moved[0] * 1e9:.1f} ns, before the logic's run pauses")
    values = " ".join(f"{when:.6e} {volts:.6g}" for when, volts in points)
    (folder / "comparator.sp").write_text(f"*ng_script\n.control\nalter @vq[pwl] = [ {values} ]\n.endc\n")
    (folder / "comparator.ready").touch()


def deck(name, folder, header, netlist, vdd):
    half, stop, release, nodes = RUNS[name]
    branches = {"vdd_branch": "i(vdd)", "vref_branch": "i(vrefs)"} if half == "analog" else {"vdd_branch": "i(vdd)"}
    body = [f"power {name} at {os.environ.get('SIGNOFF_CORNER', '')}", f'.include "{header}"', f'.include "{netlist}"']
    if half == "analog":
        body += [f'.include "{folder / "analog_top.spice"}"']
    else:
        source = f"pwl(0 0 {stop:.6g} 0)" if name == "logic_converting" else "0"
        body += [f'.include "{kit_cells()}"', f'.include "{LOGIC}"', f"vq q_s 0 {source}"]
    run = [f"tran 1n {stop:.6g}"]
    if name == "logic_converting":
        (folder / "wait.sh").write_text(WAIT.format(command=os.getpid()))
        run = [f"stop when time = {PAUSE_S:.6g}", *run, "shell sh wait.sh", "source comparator.sp", "resume"]
    # KLU: the logic runs take a quarter less time than with Sparse 1.3, with the same current.
    # The converting logic run of the routed netlist took 1290 s at reltol 1e-4, past the
    # 20 minutes that a run may take, and 617 s at 1e-3 with the same code and 1.7 % more
    # logic current (75.4 and 76.7 uA at tt). The power-down runs keep 1e-4.
    # The converting run also shunts every node with 1 Tohm: with the series switch's
    # decisions it stopped at 1.47 us with "timestep too small" on an inner node of the
    # logic, and ran through with the shunt, which draws at most a few nA of the 76 uA.
    solver = ".option klu reltol=1e-3 rshunt=1e12" if name == "logic_converting" else ".option klu"
    body += [
        f".param release={release:.6g}",
        f'.include "{FRAGMENTS / "power_drive.spice"}"',
        f'.include "{FRAGMENTS / f"power_{half}.spice"}"',
        solver,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(branches.values())} {nodes}",
        *run,
        *(f"let {column} = {vector}" for column, vector in branches.items()),
        f"wrdata {name}.txt {' '.join(branches)} {nodes}",
        ".endc",
        ".end",
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(body) + "\n")
    return path


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_all(folder, start, jobs, vdd):
    """Run every deck, at most jobs at once; start(name) writes a deck.

    Returns {name: (CPU seconds, exit code)} and {REPLAYED: its checked record}.
    """
    waiting, running, spent, replayed = list(RUNS), {}, {}, {}
    for marker in ("comparator.ready", "comparator.failed"):
        (folder / marker).unlink(missing_ok=True)
    try:
        while waiting or running:
            while waiting and len(running) < jobs:
                name = waiting.pop(0)
                path = start(name)
                log = open(folder / f"{name}.log", "w")
                child = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
                running[child.pid] = (name, log, child)
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            name, log, _ = running.pop(pid)
            log.close()
            spent[name] = (usage.ru_utime + usage.ru_stime, os.waitstatus_to_exitcode(status))
            if name == REPLAYED:
                replayed[name] = check(folder, name, spent[name][1])
                comparator(folder, replayed[name], vdd)
    except BaseException:
        # the logic's run must not wait for a record that will never come
        (folder / "comparator.failed").touch()
        for _, log, child in running.values():
            child.kill()
            child.wait()
            log.close()
        raise
    return spent, replayed


def check(folder, name, exit_code):
    failure = log_failure((folder / f"{name}.log").read_text(errors="replace"), exit_code)
    if failure:
        raise BenchError(f"{failure} in the run {name}; see {folder / name}.log")
    return records.read_table(folder / f"{name}.txt", COLUMNS[name])


def measure(jobs):
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    given = subcircuits(pathlib.Path(netlist).read_text())
    (folder / "analog_top.spice").write_text(cosim_linked(inlined(TOP, given), folder) + "\n")
    started = time.monotonic()
    spent, tables = run_all(folder, lambda name: deck(name, folder, header, netlist, vdd), jobs, vdd)
    for name, (seconds, _) in spent.items():
        print(f"run {name}: {seconds:.0f} s of CPU")
    print(f"all runs: {time.monotonic() - started:.0f} s of wall time")
    if missing := [name for name in RUNS if name not in spent]:
        raise BenchError(f"the runs {', '.join(missing)} did not run")
    tables |= {name: check(folder, name, spent[name][1]) for name in RUNS if name not in tables}
    return power.figures(tables["analog_powerdown"], tables["logic_powerdown"],
                         tables["analog_converting"], tables["logic_converting"], vdd)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=2)
    jobs = parser.parse_args(argv).jobs
    return report("power", lambda: measure(jobs), ".6g")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

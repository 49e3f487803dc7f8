#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py  slack, violations and size of the routed logic
# ----------------------------------------------------------------------------
"""The flow bench's command, run by signoff from the project's root."""

import os
import pathlib
import re
import subprocess
import sys

from clipline import flow
from clipline.command import BenchError, environment, report

ROOT = pathlib.Path.cwd()
WORK = ROOT / "build/flow"
RESULTS = WORK / "results/ihp-sg13g2/sar_logic/base"
ROUTE_LOG = WORK / "logs/ihp-sg13g2/sar_logic/base/5_2_route.log"
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
SCRIPT = ROOT / "flow/corner_report.tcl"


def run(command, log, **options):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command[:2]))} exited with {done.returncode}; see {log}")
    return pathlib.Path(log).read_text(errors="replace")


def flow_settings(folder, names):
    """{name: value} of the flow's own make variables, as it sets them for this design."""
    flow_home = environment("FLOW_HOME")
    command = ["make", "-s", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               *(f"print-{name}" for name in names)]
    text = run(command, folder / "settings.log", cwd=WORK)
    found = dict(re.findall(r"(?m)^(\w+): (.*)$", text))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise BenchError(f"the flow sets no {', '.join(missing)}")
    return {name: found[name].split() for name in names}


def measure():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))

    # Flow, a no-op when the build has run it
    run(["make", "flow"], folder / "make_flow.log", cwd=ROOT)
    for path in (RESULTS / "6_final.odb", RESULTS / "6_final.spef", ROUTE_LOG):
        if not path.is_file():
            raise BenchError(f"{path} is missing after 'make flow'")

    # Each corner in its own session
    corners = flow_settings(folder, ["CORNERS"])["CORNERS"]
    libraries = flow_settings(folder, [f"{corner.upper()}_LIB_FILES" for corner in corners])
    reports = {}
    for corner in corners:
        settings = {"FLOW_ODB": RESULTS / "6_final.odb", "FLOW_SPEF": RESULTS / "6_final.spef", "FLOW_SDC": SDC,
                    "CORNER": corner, "CORNER_LIBS": " ".join(libraries[f"{corner.upper()}_LIB_FILES"])}
        env = os.environ | {name: str(value) for name, value in settings.items()}
        reports[corner] = run(["openroad", "-exit", "-no_init", "-threads", "1", SCRIPT],
                              folder / f"timing_{corner}.log", cwd=folder, env=env)

    return flow.figures(reports, ROUTE_LOG.read_text(errors="replace"))


def main():
    return report("flow", measure, ".6g")


if __name__ == "__main__":
    sys.exit(main())

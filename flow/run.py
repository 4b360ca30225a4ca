#!/usr/bin/env python3
"""Register through the stock OpenROAD flow: python3 flow/run.py [RUN_FOLDER], by default $SIGNOFF_DIR/flow or build/flow."""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from cosim import CosimError, deadline_margin, deadlines
from report import ReportError, read_figures

SOURCE = Path(__file__).resolve().parent
DESIGN = "shift_register"
PLATFORM = "ihp-sg13g2"
REGISTER = SOURCE.parent / "circuits" / "register.spice"
PRINTED = ("setup_slack_ns", "hold_slack_ns", "gating_setup_slack_ns", "gating_hold_slack_ns",
           "clock_to_output_ns", "violations", "gate_deadline_ns", "data_deadline_ns",
           "cosim_gate_deadline_ns", "cosim_data_deadline_ns", "deadline_margin_ns")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run_folder():
    if len(sys.argv) > 2:
        fail("usage: run.py [RUN_FOLDER]")
    if len(sys.argv) == 2:
        return Path(sys.argv[1]).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    return SOURCE.parent / "build" / "flow"


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    for tool in ("openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH")

    # The folder is emptied first, so it must not hold the sources or the stock flow
    work = run_folder()
    root = SOURCE.parent
    if work in (root, SOURCE, root / "rtl") or work in root.parents or Path(flow_home).resolve() in (work, *work.parents):
        fail(f"{work} is not a run folder")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # yosys-abc hangs where TMPDIR is long and TERM is unset
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "xterm"))
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={SOURCE / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=2"]
    start = time.monotonic()
    with open(work / "make.log", "w") as log:
        status = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU", file=sys.stderr)
    if status != 0:
        tail = (work / "make.log").read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"the flow exited with {status}, log in {work / 'make.log'}")

    # Figures from the final reports
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    try:
        found = read_figures(reports)
    except (OSError, ReportError) as error:
        fail(f"report missing or unreadable: {error}")
    # The simulated register must not take a decision later than the routed one
    try:
        found.update(deadlines(REGISTER.read_text(), found["falling_edge_ns"]))
    except (OSError, CosimError) as error:
        fail(f"{REGISTER}: {error}")
    found["deadline_margin_ns"] = deadline_margin(found)

    print(f"flow: violations are {found['route_drc']} routing DRC, {found['antenna_nets']} antenna nets, "
          f"{found['unrouted_nets']} unrouted nets and {found['electrical']} slew, capacitance or fanout",
          file=sys.stderr)
    for name in PRINTED:
        print(f"{name} = {found[name]:g}")


if __name__ == "__main__":
    main()

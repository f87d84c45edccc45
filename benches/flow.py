#!/usr/bin/env python3
# =============================================================================
# flow.py    control logic through the stock flow, routed and timed
# =============================================================================
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT)]

from gorelock.measure import MeasureError  # noqa: E402

CONFIG      = ROOT / "flow" / "config.mk"
SDC         = ROOT / "flow" / "gorelock_ctrl.sdc"
TIMING      = ROOT / "flow" / "timing.tcl"
THREADS     = 1
TIME_UNIT_S = 1e-12

# The kit's own library lists, so that the flow's repair settings never
# choose what the bench times against.
CORNERS = (("slow", "WC_NLDM_LIB_FILES"), ("fast", "BC_NLDM_LIB_FILES"))

# Slack beyond this is the timer's infinity, a corner without paths.
SLACK_LIMIT_NS = 1e3


# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------
def parse_route_violations(text):
    """Violations left by the detailed router: the last count of its log."""
    if "DRT-0198" not in text:
        raise MeasureError("the detailed route log does not say that routing completed")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, re.MULTILINE)
    if not counts:
        raise MeasureError("the detailed route log holds no violation count")
    return int(counts[-1])


def parse_make_variables(text, names):
    """Values of the flow's print-NAME targets."""
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.split()
    for name in names:
        if not values.get(name):
            raise MeasureError(f"the flow printed no value for {name}")
    return values


def parse_timing(text, corner):
    """Worst setup and hold slack in ns from one run of timing.tcl."""
    def single(name):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"timing log at {corner}: {len(found)} lines of {name}, expected one")
        return found[0]

    if not re.search(r"^timing done\s*$", text, re.MULTILINE):
        raise MeasureError(f"timing log at {corner} does not end its reports")
    if single("corner") != corner:
        raise MeasureError(f"timing log is of corner {single('corner')}, expected {corner}")
    problems = re.findall(r"^Warning: There (?:is|are) .*$", text, re.MULTILINE)
    if problems:
        raise MeasureError(f"check_setup at {corner}: " + "; ".join(problems))

    try:
        unit = float(single("time_unit_s"))
        slacks = {name: float(single(f"{name}_slack")) * unit * 1e9 for name in ("setup", "hold")}
    except ValueError as error:
        raise MeasureError(f"timing log at {corner}: {error}") from None
    if not math.isclose(unit, TIME_UNIT_S, rel_tol=1e-6):
        raise MeasureError(f"timing log at {corner}: time unit {unit} s, expected {TIME_UNIT_S} s")
    for name, value in slacks.items():
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
            raise MeasureError(f"timing log at {corner}: no {name} path was timed")
    return slacks


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def make(folder, targets, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise MeasureError("FLOW_HOME is not set")
    command = ["make", "-f", f"{flow_home}/Makefile", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"NUM_CORES={THREADS}", *targets]
    with open(log, "w") as output:
        run = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, text=True)
    if run.returncode:
        raise MeasureError(f"make {' '.join(targets)} exited with {run.returncode}, see {log}")
    return log.read_text()


def read(path):
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    return path.read_text()


def run_flow(folder):
    make(folder, ["finish"], folder / "flow.log")
    names = ["RESULTS_DIR", "LOG_DIR"] + [variable for _, variable in CORNERS]
    values = parse_make_variables(make(folder, [f"print-{name}" for name in names], folder / "variables.log"),
                                  names)
    return values


def run_timing(values, corner, variable, folder):
    environment = dict(os.environ,
                       GORELOCK_RESULTS=values["RESULTS_DIR"][0],
                       GORELOCK_SDC=str(SDC),
                       GORELOCK_CORNER=corner,
                       GORELOCK_LIBS=" ".join(values[variable]))
    log = folder / f"timing_{corner}.log"
    with open(log, "w") as output:
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING)],
                             env=environment, stdout=output, stderr=subprocess.STDOUT, text=True)
    text = log.read_text()
    if run.returncode:
        raise MeasureError(f"timing at {corner} exited with {run.returncode}, see {log}")
    return parse_timing(text, corner)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    # The flow skips a stage whose results look newer than its inputs, so an
    # earlier run in the folder is removed first.
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    try:
        values = run_flow(folder)
        route_log = Path(values["LOG_DIR"][0]) / "5_2_route.log"
        figures = {"route_violations": parse_route_violations(read(route_log))}
        for corner, variable in CORNERS:
            slacks = run_timing(values, corner, variable, folder)
            figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
            figures[f"hold_slack_{corner}_ns"] = slacks["hold"]
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures.pop('route_violations')}")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    started = time.time()
    code = main()
    children = os.times()
    print(f"flow cpu: {children.children_user + children.children_system:.1f} s user plus sys of every child, "
          f"{time.time() - started:.1f} s wall", file=sys.stderr)
    sys.exit(code)

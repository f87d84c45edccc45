#!/usr/bin/env python3
# =============================================================================
# logic.py    control logic bench on the loop model
# =============================================================================
import argparse
import json
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "logic"
sys.path[:0] = [str(ROOT), str(BENCH)]

from gorelock.measure import MeasureError  # noqa: E402

RESET_MINUTES = 2


# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------
def rtl_sources(root=ROOT):
    package = root / "rtl" / "gorelock_pkg.sv"
    modules = sorted(path for path in (root / "rtl").glob("*.sv") if path != package)
    if not package.exists() or not modules:
        raise MeasureError(f"no RTL under {root / 'rtl'}")
    return [package] + modules


# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------
def parse_reset(text):
    """Unknown outputs counted by the reset test; exactly one result line."""
    values = re.findall(r"^reset_unknown_outputs = (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasureError(f"reset test printed {len(values)} result lines, expected one")
    return int(values[0])


def parse_cases(xml_text, records):
    """Failed checks and cases from cocotb's results.xml and the bench's own
    records. A case that failed without a failed check (a crash or a
    time-out), or that left no record, counts as one failure."""
    try:
        root = ElementTree.fromstring(xml_text)
    except ElementTree.ParseError as error:
        raise MeasureError(f"results.xml is not XML: {error}") from None
    testcases = list(root.iter("testcase"))
    if not testcases:
        raise MeasureError("results.xml lists no case")

    by_test = {}
    for record in records:
        if not isinstance(record, dict) or not {"test", "case", "checks"} <= set(record):
            raise MeasureError(f"garbled case record: {record!r}")
        if record["test"] in by_test:
            raise MeasureError(f"two records for {record['test']}")
        for check in record["checks"]:
            if not (isinstance(check, list) and len(check) == 3 and isinstance(check[1], bool)):
                raise MeasureError(f"garbled check in {record['test']}: {check!r}")
        by_test[record["test"]] = record

    failures, rows = 0, []
    for testcase in testcases:
        name = testcase.get("name")
        crashed = any(child.tag in ("failure", "error") for child in testcase)
        record = by_test.pop(name, None)
        if record is None:
            failures += 1
            rows.append((name, "no record", 1, ""))
            continue
        failed = [check for check in record["checks"] if not check[1]]
        count = len(failed) if failed else int(crashed)
        failures += count
        state = "miss" if failed else ("crash" if crashed else "pass")
        rows.append((name, state, count, "; ".join(f"{check[0]} ({check[2]})" for check in failed)))
    if by_test:
        raise MeasureError(f"records without a case in results.xml: {', '.join(sorted(by_test))}")
    return failures, len(testcases), rows


def read_records(path):
    records = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        return records
    for number, line in enumerate(lines, start=1):
        try:
            records.append(json.loads(line))
        except json.JSONDecodeError:
            raise MeasureError(f"{path}:{number}: not JSON") from None
    return records


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def run_reset_test(folder, root=ROOT):
    vvp = folder / "reset_test.vvp"
    log = folder / "reset_test.log"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, rtl_sources(root)),
                            str(BENCH / "reset_test.sv")], capture_output=True, text=True)
    if build.returncode:
        raise MeasureError(f"iverilog could not build the reset test:\n{build.stderr}")
    try:
        run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                             timeout=RESET_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError("the reset test timed out") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode:
        raise MeasureError(f"vvp exited with {run.returncode}, see {log}")
    return parse_reset(run.stdout)


def run_cases(folder, sweeps, selection):
    from cocotb_tools.runner import get_runner

    build = folder / "cocotb"
    records = folder / "cases.jsonl"
    results = build / "results.xml"
    records.unlink(missing_ok=True)
    results.unlink(missing_ok=True)

    # cocotb logs to files, because signoff reads every "name = value" line of stdout
    runner = get_runner("icarus")
    try:
        runner.build(sources=rtl_sources() + [BENCH / "logic_top.sv"], hdl_toplevel="logic_top",
                     build_dir=build, timescale=("1ps", "1ps"), build_args=["-g2012"], always=True,
                     log_file=folder / "cocotb_build.log")
    except (SystemExit, subprocess.CalledProcessError) as error:
        raise MeasureError(f"iverilog could not build the bench, see {folder}/cocotb_build.log") from error
    try:
        runner.test(hdl_toplevel="logic_top", test_module="test_cases", test_dir=BENCH, build_dir=build,
                    results_xml=str(results), seed=1, test_filter=selection, log_file=folder / "cases.log",
                    extra_env={"LOGIC_RESULTS": str(records), "LOGIC_SWEEPS": sweeps})
    except SystemExit as error:
        print(f"cocotb exited with {error.code}, see {folder / 'cases.log'}", file=sys.stderr)
    if not results.exists():
        raise MeasureError("the cocotb run left no results.xml")
    return parse_cases(results.read_text(), read_records(records))


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="control logic bench on the loop model")
    parser.add_argument("--sweeps", choices=("ci", "full"), default="ci",
                        help="full: DR-1, DR-2 and DR-3 at every corner, DR-2 in 1 %% steps")
    parser.add_argument("--cases", default=None, help="regular expression of the cases to run")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    status = 0

    try:
        unknown = run_reset_test(folder)
        print(f"reset_unknown_outputs = {unknown}")
    except MeasureError as error:
        print(f"reset test: {error}", file=sys.stderr)
        status = 1

    try:
        failures, cases, rows = run_cases(folder, arguments.sweeps, arguments.cases)
        width = max(len(row[0]) for row in rows)
        for name, state, count, detail in rows:
            print(f"  {name:<{width}}  {state:<9} {count:>3}  {detail}")
        if any(state in ("crash", "no record") for _, state, _, _ in rows):
            status = 1
        print(f"failures = {failures}")
        print(f"cases = {cases}")
    except MeasureError as error:
        print(f"cases: {error}", file=sys.stderr)
        status = 1

    times = os.times()
    print(f"cpu_s = {times.user + times.system + times.children_user + times.children_system:.1f}")
    return status


if __name__ == "__main__":
    started = time.time()
    code = main()
    print(f"wall_s = {time.time() - started:.1f}", file=sys.stderr)
    sys.exit(code)

#!/usr/bin/env python3
# =============================================================================
# blocks.py    block benches at the corners and crossings
# =============================================================================
import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gorelock.measure import MeasureError, check_run, figure_values   # noqa: E402

CONFIG     = "benches/blocks.toml"
LIMITS     = "signoff/gorelock.limits.toml"
BENCHES    = ["bias", "pfd", "sampler", "divider", "ota", "pump", "vco"]
CONDITIONS = {
    "tt":      ("tt", {}),
    "ss":      ("ss", {}),
    "ff":      ("ff", {}),
    "ss_cold": ("ss", {"temp": -40, "vdd": 0.665}),
    "ff_hot":  ("ff", {"temp": 125, "vdd": 0.665}),
}
TITLES     = {
    "ss_cold": "ss, 0.665 V, -40 C",
    "ff_hot":  "ff, 0.665 V, 125 C",
}
MAX_JOBS   = 3

# longest first, so that the pool does not end on one long run
COST       = {"divider": 0, "vco": 1, "sampler": 2, "bias": 3, "pfd": 4, "ota": 5, "pump": 6}

ROW_LINE   = re.compile(r"^row (\w+), ([^:]+): (.*)$")
SUMMARY    = re.compile(r"^\w+ [^:]*: \w+=\S+(, \w+=\S+)*( and \d+ more)?$")


@dataclass
class Run:
    bench:      str
    where:      str
    command:    list
    cpu:        float = 0.0
    returncode: int   = 0
    figures:    dict  = field(default_factory=dict)
    rows:       dict  = field(default_factory=dict)
    problems:   list  = field(default_factory=list)

    @property
    def failed(self):
        return bool(self.problems)

    @property
    def missed(self):
        return [name for name, (status, _) in self.rows.items() if not status.startswith("met")]


# -----------------------------------------------------------------------------
# Figures of one run
# -----------------------------------------------------------------------------

def printed_figures(folder):
    """Every `name = number` figure that a bench's deck and post script
    printed in the signoff output folder `folder`, with the faults of the
    logs. A deck that loops over runs prints a figure once a run, kept as
    its range."""
    logs = sorted(Path(folder).glob("spec/*/*/run.log"))
    if len(logs) != 1:
        return {}, [f"{folder}: expected one run.log, found {len(logs)}"]

    values = {}
    problems = []
    for log in (logs[0], logs[0].with_name("post.log")):
        if log.name == "post.log" and not log.exists():
            continue
        text = log.read_text(errors="replace")
        try:
            check_run(text)
        except MeasureError as error:
            problems.append(f"{log}: {error}")
        for name, printed in figure_values(text).items():
            values.setdefault(name, []).extend(printed)
    if not values:
        problems.append(f"{logs[0]}: no figure printed")

    figures = {}
    for name, printed in values.items():
        low, high = min(printed), max(printed)
        figures[name] = low if low == high else (low, high)
    return figures, problems


def figures_of(folder):
    """The figures of a run that must be whole, or an error."""
    figures, problems = printed_figures(folder)
    if problems:
        raise MeasureError("; ".join(problems))
    return figures


def read_output(text):
    """Row verdicts and error lines of a `signoff sim` output."""
    rows = {}
    errors = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("Not a sign-off"):
            continue
        match = ROW_LINE.match(line)
        if match:
            rows[match.group(1)] = (match.group(2), match.group(3))
        elif not SUMMARY.match(line):
            errors.append(line)
    return rows, errors


def judge(run, output, folder):
    """Fill in a run's figures, rows and problems from its output and logs."""
    run.rows, errors = read_output(output)
    run.figures, problems = printed_figures(folder)
    if run.returncode != 0:
        run.problems += errors
        if not errors and not run.missed:
            run.problems.append(f"signoff sim exited with {run.returncode} and gave no reason")
    run.problems += problems
    return run


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def cell(value):
    if isinstance(value, tuple):
        return f"{value[0]:.4g} to {value[1]:.4g}"
    return f"{value:.4g}"


def title(where):
    return TITLES.get(where, where)


def table(bench, runs):
    """A Markdown table of one bench: a row a figure, a column a condition.
    A figure absent from a failed run reads as no value; absent from a
    whole run, it is an error."""
    names = sorted({name for run in runs.values() for name in run.figures})
    missing = [f"{name} at {where}" for where, run in runs.items() for name in names
               if name not in run.figures and not run.failed]
    if missing:
        raise MeasureError(f"{bench}: missing " + ", ".join(missing))
    heads = [title(where) for where in runs]
    lines = ["| Figure | " + " | ".join(heads) + " |",
             "|---|" + "---|" * len(heads)]
    for name in names:
        cells = [cell(run.figures[name]) if name in run.figures else "no value" for run in runs.values()]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def row_table(runs):
    """Verdict of every limit row at every condition, as signoff gave it."""
    names = sorted({name for run in runs.values() for name in run.rows})
    if not names:
        return ""
    heads = [title(where) for where in runs]
    lines = ["| Row | " + " | ".join(heads) + " |",
             "|---|" + "---|" * len(heads)]
    for name in names:
        cells = []
        for where, run in runs.items():
            if name not in run.rows:
                cells.append("not judged")
                continue
            status, detail = run.rows[name]
            if status.startswith(("met", "missed")):
                cells.append(f"{status.split()[0]}, " + re.sub(r" at \S+( temp=\S+)?( vdd=\S+)?$", "", detail))
            else:
                cells.append(status)
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def misses(runs):
    """Every failed run and missed row, a line each."""
    lines = []
    for run in runs:
        for problem in run.problems:
            lines.append(f"| {run.bench} | {title(run.where)} | run failed: {problem} |")
        for name in run.missed:
            status, detail = run.rows[name]
            if run.failed and status.startswith("not measured"):
                continue
            lines.append(f"| {run.bench} | {title(run.where)} | row {name} {status}: {detail} |")
    return lines


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def command_of(bench, where, folder):
    corner, at = CONDITIONS[where]
    extra = [word for name, value in at.items() for word in ("--at", f"{name}={value}")]
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, *extra, "--out", str(folder)]


def run(bench, where, out):
    folder = out / f"{bench}_{where}"
    command = command_of(bench, where, folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder)
    log = out / f"{bench}_{where}.txt"
    with open(log, "w") as sink:
        process = subprocess.Popen(command, cwd=ROOT, stdout=sink, stderr=subprocess.STDOUT, text=True)
        # wait4 gives the CPU of signoff and every simulator it waited for
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    result = Run(bench, where, command, cpu=usage.ru_utime + usage.ru_stime, returncode=process.returncode)
    return judge(result, log.read_text(errors="replace"), folder)


def conditions_table():
    """Process, supply, temperature and passive scale of each condition."""
    limits = tomllib.loads((ROOT / LIMITS).read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    lines = ["| Condition | Process | Supply (V) | Temperature (C) | res_scale, cap_scale | wire_cap (fF) |",
             "|---|---|---|---|---|---|"]
    for where, (name, at) in CONDITIONS.items():
        corner = corners[name]
        params = corner["params"]
        lines.append(f"| {title(where)} | {corner['process']} | {at.get('vdd', corner['vdd'])} "
                     f"| {at.get('temp', corner['temp'])} | {params['res_scale']} "
                     f"| {params['wire_cap'] * 1e15:.3g} |")
    return "\n".join(lines)


def record(runs):
    by_bench = {}
    for result in runs:
        by_bench.setdefault(result.bench, {})[result.where] = result

    text = ["# Block benches at the corners and crossings", "",
            "Generated by make blocks (benches/blocks.py) from `signoff sim` runs of",
            "benches/blocks.toml. Every figure is from the schematic, with the kit's",
            "transistors, ideal resistors and capacitors at the condition's own scale and",
            "the estimated wire loads. A figure that a deck prints once a run of its",
            "control loop is given as its range. The run of a figure is the folder",
            "build/blocks/BENCH_CONDITION, whose command and CPU time section 10 lists.", "",
            "## 1 Conditions", "",
            "The benches run at the three corners and at the two crossings in the following table.", "",
            conditions_table(), "",
            "## 2 Failures and misses", ""]
    lines = misses(runs)
    if lines:
        text += ["Each failed run and each missed row is listed in the following table.", "",
                 "| Bench | Condition | Failure or miss |", "|---|---|---|", *lines, ""]
    else:
        text += ["Every run finished and every row was met.", ""]

    for number, bench in enumerate(BENCHES, start=3):
        bench_runs = {where: by_bench[bench][where] for where in CONDITIONS}
        text += [f"## {number} {bench}", "",
                 f"The {bench} bench printed the following figures.", "",
                 table(bench, bench_runs), ""]
        rows = row_table(bench_runs)
        if rows:
            text += ["signoff judged the following rows on these runs.", "", rows, ""]

    text += [f"## {len(BENCHES) + 3} Runs", "",
             "Each run is listed in the following table with its command and CPU time",
             "(signoff and ngspice, user and system).", "",
             "| Bench | Condition | Command | CPU (s) | Result |", "|---|---|---|---|---|"]
    for result in runs:
        outcome = "failed" if result.failed else ("row missed" if result.missed else "passed")
        text.append(f"| {result.bench} | {title(result.where)} | `{' '.join(result.command)}` "
                    f"| {result.cpu:.0f} | {outcome} |")
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description="block benches at the corners and crossings")
    parser.add_argument("--out", default="build/blocks", help="folder of the signoff runs")
    parser.add_argument("--record", default="doc/results/blocks.md", help="Markdown file written")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"runs at once, at most {MAX_JOBS}")
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="run only these benches and write no record")
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= MAX_JOBS:
        raise MeasureError(f"--jobs must be 1 to {MAX_JOBS}, got {arguments.jobs}")

    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    benches = arguments.bench or BENCHES
    jobs = sorted(((bench, where) for bench in benches for where in CONDITIONS),
                  key=lambda job: COST[job[0]])
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        done = list(pool.map(lambda job: run(*job, out), jobs))
    order = {job: index for index, job in enumerate((bench, where) for bench in BENCHES for where in CONDITIONS)}
    done.sort(key=lambda result: order[(result.bench, result.where)])

    for result in done:
        state = "failed" if result.failed else ("row missed" if result.missed else "passed")
        print(f"{result.bench} {result.where}: {state}, {result.cpu:.0f} s CPU")
    if not arguments.bench:
        path = ROOT / arguments.record
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(record(done))
        print(f"wrote {path.relative_to(ROOT)}")
    if misses(done):
        sys.exit(f"blocks: {len(misses(done))} failures and misses")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"blocks: {error}")

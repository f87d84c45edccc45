#!/usr/bin/env python3
# =============================================================================
# blocks.py    block benches at the corners and crossings
# =============================================================================
import argparse
import json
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
from gorelock.vco_gain import kv_points, rescaled_points              # noqa: E402

CONFIG     = "benches/blocks.toml"
LIMITS     = "signoff/gorelock.limits.toml"
BENCHES    = ["bias", "pfd", "sampler", "divider", "ota", "pump", "vco", "vco_kv", "dac", "outbuf"]
CONDITIONS = {
    "tt":         ("tt", {}),
    "ss":         ("ss", {}),
    "ff":         ("ff", {}),
    "ss_cold":    ("ss", {"temp": -40, "vdd": 0.665}),
    "ff_hot":     ("ff", {"temp": 125, "vdd": 0.665}),
    "ss_rc_low":  ("ss_rc_low", {}),
    "ff_rc_high": ("ff_rc_high", {}),
}
TITLES     = {
    "ss_cold":    "ss, 0.665 V, -40 C",
    "ff_hot":     "ff, 0.665 V, 125 C",
    "ss_rc_low":  "ss, passives 0.85",
    "ff_rc_high": "ff, passives 1.15",
}
CROSSINGS  = ["ss_cold", "ff_hot", "ss_rc_low", "ff_rc_high"]
CORNERS    = ["tt", "ss", "ff"]
PLAN       = {bench: CORNERS + CROSSINGS for bench in BENCHES[:7]}
PLAN.update({"vco_kv": CROSSINGS, "dac": CROSSINGS, "outbuf": CROSSINGS})
MAX_JOBS   = 3

# Runs of the record of RECORD_COMMIT stand for these conditions while the
# cells and the files of each bench are as they were there.
RECORD     = "doc/results/blocks.md"
RECORD_COMMIT = "9051aeb"
REUSED     = {bench: CORNERS + ["ss_cold", "ff_hot"] for bench in BENCHES[:6]}
REUSED["vco"] = CORNERS
SOURCES    = {
    "bias":    ["benches/bias.sp"],
    "pfd":     ["benches/pfd.sp"],
    "sampler": ["benches/sampler.sp"],
    "divider": ["benches/divider.sp"],
    "ota":     ["benches/ota_resistor.sp"],
    "pump":    ["benches/charge_pump.sp", "benches/charge_pump_post.py"],
    "vco":     ["benches/vco.sp", "benches/vco_post.py"],
}
COMMON     = ["cells", LIMITS]

# longest first, so that the pool does not end on one long run
COST       = {"divider": 0, "vco": 1, "dac": 2, "sampler": 3, "pfd": 4, "bias": 5, "ota": 6,
              "outbuf": 7, "pump": 8, "vco_kv": 9}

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
    commit:     str   = ""
    reused:     bool  = False
    note:       str   = ""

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
    logs. A deck's run leaves run.log, a command bench's command.log. A
    deck that loops over runs prints a figure once a run, kept as its
    range."""
    logs = sorted(Path(folder).glob("spec/*/*/run.log")) + sorted(Path(folder).glob("spec/*/*/command.log"))
    if len(logs) != 1:
        return {}, [f"{folder}: expected one run.log or command.log, found {len(logs)}"]

    values = {}
    problems = []
    for log in (logs[0], logs[0].with_name("post.log")):
        if log.name == "post.log" and not log.exists():
            continue
        text = log.read_text(errors="replace")
        shown = log.relative_to(ROOT) if log.is_relative_to(ROOT) else log
        try:
            check_run(text)
        except MeasureError as error:
            problems.append(f"{shown}: {error}")
        for name, printed in figure_values(text).items():
            values.setdefault(name, []).extend(printed)
    if not values:
        first = logs[0].relative_to(ROOT) if logs[0].is_relative_to(ROOT) else logs[0]
        problems.append(f"{first}: no figure printed")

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

def command_of(bench, where, folder, settings=None):
    corner, at = CONDITIONS[where]
    at = {**at, **(settings or {})}
    extra = [word for name, value in at.items() for word in ("--at", f"{name}={value}")]
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, *extra, "--out", str(folder)]


def head_commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"git rev-parse failed: {done.stderr.strip()}")
    return done.stdout.strip()


def changed_since(commit, paths):
    """Paths among `paths` that differ between `commit` and the work tree."""
    done = subprocess.run(["git", "diff", "--name-only", commit, "--", *paths], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"git diff against {commit} failed: {done.stderr.strip()}")
    return done.stdout.split()


def run(bench, where, out, settings=None, tag=""):
    folder = out / f"{bench}_{where}{tag}"
    shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    command = command_of(bench, where, shown, settings)
    log = out / f"{bench}_{where}{tag}.txt"
    commit = head_commit() if (ROOT / ".git").exists() else ""
    with open(log, "w") as sink:
        process = subprocess.Popen(command, cwd=ROOT, stdout=sink, stderr=subprocess.STDOUT, text=True)
        # wait4 gives the CPU of signoff and every simulator it waited for
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    result = Run(bench, where, command, cpu=usage.ru_utime + usage.ru_stime,
                 returncode=process.returncode, commit=commit)
    (out / f"{bench}_{where}{tag}.json").write_text(json.dumps(
        {"command": command, "cpu": result.cpu, "returncode": result.returncode, "commit": commit}))
    return judge(result, log.read_text(errors="replace"), folder)


def load(bench, where, out, settings=None, tag=""):
    """A run made earlier into `out`, judged again from its files."""
    side = out / f"{bench}_{where}{tag}.json"
    if not side.exists():
        result = Run(bench, where, [])
        result.problems.append(f"not run: no {side.name} in {out}")
        return result
    saved = json.loads(side.read_text())
    result = Run(bench, where, saved["command"], cpu=saved["cpu"], returncode=saved["returncode"],
                 commit=saved["commit"])
    return judge(result, (out / f"{bench}_{where}{tag}.txt").read_text(errors="replace"),
                 out / f"{bench}_{where}{tag}")


def vco_chain(where, out, runner, ring_runner=None, fallback=None):
    """The vco bench at a crossing, then its gains at the codes nearest
    2.5 and 5.0 GHz that the vco run found. Where the vco run gave no band
    edges, a first gain run takes its codes from the `fallback` run of the
    same process, and a second one from those edges scaled by what the
    first run measured."""
    ring = (ring_runner or runner)("vco", where, out)
    try:
        settings = kv_points(ring.figures)
    except MeasureError as error:
        reason = error
    else:
        return [ring, runner("vco_kv", where, out, settings)]
    try:
        guess = kv_points(fallback.figures if fallback else {})
    except MeasureError:
        gains = Run("vco_kv", where, [])
        gains.problems.append(f"no gain run: {reason}")
        return [ring, gains]
    first = runner("vco_kv", where, out, guess, "_first")
    try:
        settings = rescaled_points(fallback.figures, first.figures)
    except MeasureError as error:
        first.problems.append(f"no second gain run: {error}")
        return [ring, first]
    gains = runner("vco_kv", where, out, settings)
    found = " and ".join(f"{first.figures[f'kv_{name}_f_ghz']:.4g} GHz at band {first.figures[f'kv_{name}_band']:.0f} "
                         f"and code {first.figures[f'kv_{name}_code']:.0f}" for name in ("low", "high"))
    gains.note = (f"The vco run at {title(where)} gave no band edges. A first gain run at the codes that the "
                  f"vco run at {title(fallback.where)} gives for 2.5 and 5.0 GHz measured {found}, and the "
                  f"gain run in the table took its codes from those edges scaled by these frequencies.")
    return [ring, first, gains]


# -----------------------------------------------------------------------------
# Runs of the earlier record
# -----------------------------------------------------------------------------

def number(text):
    low, _, high = text.partition(" to ")
    return (float(low), float(high)) if high else float(low)


def parse_record(text, commit):
    """Runs of a record written by this script, as Run objects marked reused."""
    wheres = {title(where): where for where in CONDITIONS}
    runs = {}
    bench = None
    heads = []
    for line in text.splitlines():
        heading = re.match(r"^## \d+ (\w+)$", line)
        if heading:
            bench = heading.group(1)
            continue
        if not line.startswith("|") or line.startswith("|---"):
            continue
        cells = [part.strip() for part in line.strip().strip("|").split("|")]
        if cells[0] in ("Figure", "Row"):
            heads = [wheres.get(head) for head in cells[1:]]
            if None in heads:
                raise MeasureError(f"record {commit}: unknown condition in {line!r}")
            continue
        if bench == "Runs" and cells[0] != "Bench":
            if len(cells) == 5:
                name, where, command, cpu, outcome = cells
                made = commit
            elif len(cells) == 6:
                name, where, command, made, cpu, outcome = cells
                made = made.removeprefix("record of ")
            else:
                raise MeasureError(f"record {commit}: unread run line {line!r}")
            where = wheres[where]
            found = runs.setdefault((name, where), Run(name, where, [], commit=made, reused=True))
            found.commit = made
            found.command = command.strip("`").split()
            found.cpu = float(cpu)
            if outcome == "failed":
                found.problems.append(f"failed in the record of {commit}")
            continue
        if bench in (None, "Runs", "Failures") or not heads:
            continue
        for where, value in zip(heads, cells[1:]):
            found = runs.setdefault((bench, where), Run(bench, where, [], commit=commit, reused=True))
            if cells[0] in found.figures or cells[0] in found.rows:
                raise MeasureError(f"record {commit}: {cells[0]} twice at {where}")
            if value in ("no value", "not judged"):
                continue
            if re.match(r"^(met|missed), ", value):
                status, detail = value.split(", ", 1)
                found.rows[cells[0]] = (status, detail)
            elif value.startswith(("met", "missed", "not")):
                found.rows[cells[0]] = (value, "")
            else:
                try:
                    found.figures[cells[0]] = number(value)
                except ValueError:
                    raise MeasureError(f"record {commit}: unread cell {value!r} of {cells[0]}") from None
    return runs


def reused_runs():
    """Runs of RECORD_COMMIT for REUSED, and the (bench, condition) pairs
    whose cells or bench files changed since, which must run again."""
    done = subprocess.run(["git", "show", f"{RECORD_COMMIT}:{RECORD}"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"no record at {RECORD_COMMIT}: {done.stderr.strip()}")
    recorded = parse_record(done.stdout, RECORD_COMMIT)
    kept, stale = {}, []
    for bench, wheres in REUSED.items():
        fresh = not changed_since(RECORD_COMMIT, COMMON + SOURCES[bench])
        for where in wheres:
            if fresh and (bench, where) in recorded:
                kept[(bench, where)] = recorded[(bench, where)]
            else:
                stale.append((bench, where))
    return kept, stale


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def conditions_table():
    """Process, supply, temperature and passive scale of each condition."""
    corners = {}
    for path in (LIMITS, CONFIG):
        for corner in tomllib.loads((ROOT / path).read_text()).get("corner", []):
            corners[corner["name"]] = corner
    lines = ["| Condition | Process | Supply (V) | Temperature (C) | res_scale, cap_scale | wire_cap (fF) |",
             "|---|---|---|---|---|---|"]
    for where, (name, at) in CONDITIONS.items():
        corner = corners[name]
        params = corner["params"]
        lines.append(f"| {title(where)} | {corner['process']} | {at.get('vdd', corner['vdd'])} "
                     f"| {at.get('temp', corner['temp'])} | {params['res_scale']} "
                     f"| {params['wire_cap'] * 1e15:.3g} |")
    return "\n".join(lines)


def source_of(result):
    if result.reused:
        return f"record of {result.commit}"
    return result.commit or "unknown"


def record(runs, commit):
    by_bench = {}
    for result in runs:
        by_bench.setdefault(result.bench, {})[result.where] = result

    text = ["# Block benches at the corners and crossings", "",
            "Generated by make blocks (benches/blocks.py) from `signoff sim` runs of",
            "benches/blocks.toml. Every figure is from the schematic, with the kit's",
            "transistors, ideal resistors and capacitors at the condition's own scale and",
            "the estimated wire loads. A figure that a deck prints once a run of its",
            "control loop is given as its range. The run of a figure is the folder",
            "build/blocks/BENCH_CONDITION, whose command, commit and CPU time the last",
            f"section lists. The record was written at commit {commit}.", "",
            f"Runs at tt, ss and ff and at the two temperature crossings were taken from the",
            f"record of commit {RECORD_COMMIT} wherever the cells and the bench's deck and post",
            "script are unchanged since, and the runs table names them. Every other run was",
            "made for this record. The ring bias is simulated inside the vco, vco_kv and dac",
            "benches, and the vco_kv bench gives the gain about vref at the band and code",
            "nearest 2.5 and 5.0 GHz that the vco run of the same condition found.", "",
            "## 1 Conditions", "",
            "The benches run at the three corners and at the four crossings in the following table.",
            "The passives crossings hold res_scale and cap_scale against the process, and are",
            "corners of benches/blocks.toml.", "",
            conditions_table(), "",
            "## 2 Failures and misses", ""]
    lines = misses(runs)
    if lines:
        text += ["Each failed run and each missed row is listed in the following table.", "",
                 "| Bench | Condition | Failure or miss |", "|---|---|---|", *lines, ""]
    else:
        text += ["Every run finished and every row was met.", ""]

    for number, bench in enumerate(BENCHES, start=3):
        bench_runs = {where: by_bench[bench][where] for where in PLAN[bench] if where in by_bench.get(bench, {})}
        text += [f"## {number} {bench}", "",
                 f"The {bench} bench printed the following figures.", "",
                 table(bench, bench_runs), ""]
        rows = row_table(bench_runs)
        if rows:
            text += ["signoff judged the following rows on these runs.", "", rows, ""]
        for result in bench_runs.values():
            if result.note:
                text += [result.note, ""]

    total = sum(result.cpu for result in runs if not result.reused)
    text += [f"## {len(BENCHES) + 3} Runs", "",
             "Each run is listed in the following table with its command, the commit that was",
             "checked out when it started and its CPU time (signoff and ngspice, user and",
             "system). Files of the sweep itself that were not committed yet at a run's start",
             "are those of the record's commit. The runs made for this record took",
             f"{total / 60:.1f} CPU-minutes.", "",
             "| Bench | Condition | Command | Commit | CPU (s) | Result |", "|---|---|---|---|---|---|"]
    for result in runs:
        outcome = "failed" if result.failed else ("row missed" if result.missed else "passed")
        text.append(f"| {result.bench} | {title(result.where)} | `{' '.join(result.command)}` "
                    f"| {source_of(result)} | {result.cpu:.0f} | {outcome} |")
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description="block benches at the corners and crossings")
    parser.add_argument("--out", default="build/blocks", help="folder of the signoff runs")
    parser.add_argument("--record", default=RECORD, help="Markdown file written")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"runs at once, at most {MAX_JOBS}")
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="run only these benches and write no record")
    parser.add_argument("--condition", action="append", choices=list(CONDITIONS),
                        help="run only these conditions and write no record")
    parser.add_argument("--record-only", action="store_true",
                        help="run nothing, and write the record from the runs already in --out")
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= MAX_JOBS:
        raise MeasureError(f"--jobs must be 1 to {MAX_JOBS}, got {arguments.jobs}")

    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    kept, stale = reused_runs()
    wanted = [(bench, where) for bench in BENCHES for where in PLAN[bench]
              if (bench, where) not in kept or (bench, where) in stale]
    partial = arguments.bench or arguments.condition
    if arguments.bench:
        wanted = [job for job in wanted if job[0] in arguments.bench]
    if arguments.condition:
        wanted = [job for job in wanted if job[1] in arguments.condition]

    runner = load if arguments.record_only else run
    chains = [[("vco", where), ("vco_kv", where)] for where in CROSSINGS
              if ("vco", where) in wanted or ("vco_kv", where) in wanted]
    chained = {job for chain in chains for job in chain}
    jobs = [[job] for job in wanted if job not in chained] + chains
    jobs.sort(key=lambda chain: COST[chain[0][0]])

    def work(chain):
        if len(chain) == 2:
            where = chain[0][1]
            fallback = kept.get(("vco", CONDITIONS[where][0].split("_")[0]))
            ring_runner = runner if ("vco", where) in wanted else load
            return vco_chain(where, out, runner, ring_runner, fallback)
        return [runner(*chain[0], out)]

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        done = [result for results in pool.map(work, jobs) for result in results]
    done = [result for result in done if (result.bench, result.where) in wanted] + \
        [result for job, result in kept.items() if job not in wanted and not partial]
    order = {job: index for index, job in enumerate((bench, where) for bench in BENCHES for where in PLAN[bench])}
    done.sort(key=lambda result: order[(result.bench, result.where)])

    for result in done:
        state = "failed" if result.failed else ("row missed" if result.missed else "passed")
        source = f", {source_of(result)}" if result.reused else ""
        print(f"{result.bench} {result.where}: {state}, {result.cpu:.0f} s CPU{source}")
    if not partial:
        path = ROOT / arguments.record
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(record(done, head_commit()))
        print(f"wrote {path.relative_to(ROOT)}")
    if misses(done):
        sys.exit(f"blocks: {len(misses(done))} failures and misses")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"blocks: {error}")

#!/usr/bin/env python3
# =============================================================================
# wire_table.py    datasheet table of the doubled wire loads
# =============================================================================
import argparse
import csv
import math
import re
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from gorelock.measure import MeasureError               # noqa: E402

CORNERS   = ("tt", "ss", "ff")
WIRE      = "3e-16"
TOLERANCE = 1e-4

# title, bench, printed figure, sign-off row, decimals
FIGURES = [
    ("bandwidth, N = 10 (MHz)",    "model",  "bandwidth_n10_mhz",     "bandwidth_n10",      3),
    ("bandwidth, N = 20 (MHz)",    "model",  "bandwidth_n20_mhz",     "bandwidth_n20",      3),
    ("phase margin, N = 10 (deg)", "model",  "phase_margin_n10_deg",  "phase_margin_n10",   3),
    ("phase margin, N = 20 (deg)", "model",  "phase_margin_n20_deg",  "phase_margin_n20",   3),
    ("static phase error (ps)",    "offset", "static_phase_error_ps", "static_phase_error", 2),
]

NUMBER  = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


# -----------------------------------------------------------------------------
# Reading the build tree
# -----------------------------------------------------------------------------

def number(text, where):
    text = text.strip()
    if not NUMBER.match(text):
        raise MeasureError(f"{where}: not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise MeasureError(f"{where}: not finite: {text!r}")
    return value


def read_values(path):
    """{(row, where): value} of a sign-off values.csv, or {} without one."""
    if not path.exists():
        return {}
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: no row, where and value columns")
        for line, record in enumerate(reader, start=2):
            if None in record.values() or None in record:
                raise MeasureError(f"{path}:{line}: wrong number of fields")
            key = (record["row"].strip(), record["where"].strip())
            value = number(record["value"], f"{path}:{line}")
            if key in values and values[key] != value:
                raise MeasureError(f"{path}:{line}: {key[0]} at {key[1]} given twice")
            values[key] = value
    return values


def read_log(path, name):
    """The value of `name` printed in a bench's command.log, or None
    when the run does not exist. A run that printed no such line fails."""
    if not path.exists():
        return None
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) == name:
            found.append(number(match.group(2), f"{path}: {name}"))
    if not found:
        raise MeasureError(f"{path}: the run printed no {name}")
    if len(set(found)) > 1:
        raise MeasureError(f"{path}: {name} printed with different values")
    return found[0]


def run_folder(corner, doubled):
    return f"{corner}_wire_cap_{WIRE}" if doubled else corner


def lookup(tree, values, bench, name, row, corner, doubled):
    """(value or None, run folder or None) of one figure at one corner."""
    folder = Path("spec") / bench / run_folder(corner, doubled)
    logged = read_log(tree / folder / "command.log", name)
    key = (row + "_wire2x", f"{corner} wire_cap={WIRE}") if doubled else (row, corner)
    tabled = values.get(key)
    if logged is not None and tabled is not None:
        if abs(logged - tabled) > TOLERANCE * max(1.0, abs(logged)):
            raise MeasureError(f"{folder}: {name} = {logged:g} but values.csv has {key[0]} = {tabled:g}")
    value = logged if logged is not None else tabled
    if value is None:
        return None, None
    return value, (str(folder) if logged is not None else f"values.csv {key[0]}")


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def rows(tree):
    tree = Path(tree)
    if not (tree / "spec").is_dir():
        raise MeasureError(f"{tree}: not a sign-off build tree (no spec folder)")
    values = read_values(tree / "spec" / "values.csv")
    table = []
    for title, bench, name, row, decimals in FIGURES:
        for corner in CORNERS:
            normal, normal_run = lookup(tree, values, bench, name, row, corner, False)
            double, double_run = lookup(tree, values, bench, name, row, corner, True)

            def shown(value):
                return "not run" if value is None else f"{value:.{decimals}f}"
            change = "not run" if normal is None or double is None else f"{double - normal:+.{decimals}f}"
            runs = ", ".join(item for item in (normal_run, double_run) if item) or "not run"
            table.append((title, corner, shown(normal), shown(double), change, runs))
    return table


def commit_of(tree):
    """Commit of the project that holds build/signoff/NAME, with -dirty for
    tracked files changed since."""
    project = Path(tree).resolve().parents[2]
    try:
        head = subprocess.run(["git", "-C", str(project), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(project), "status", "--porcelain", "-uno"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise MeasureError(f"{project}: no git commit found; give --commit") from None
    return head + ("-dirty" if changed else "")


def rst_table(header, body):
    widths = [max(len(str(item[column])) for item in [header] + body) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(items):
        return " ".join(str(item).ljust(width) for item, width in zip(items, widths)).rstrip()
    return [rule, line(header), rule] + [line(item) for item in body] + [rule]


def replace_block(document, block, begin, end):
    """The document with the text from the line begin to the line end
    replaced by block."""
    start, stop = document.find(begin), document.find(end)
    if start < 0 or stop < start:
        raise MeasureError(f"the document has no {begin!r} and {end!r} markers")
    return document[:start] + block + document[stop + len(end) + 1:]


def render(tree, commit):
    header = ("Figure", "Corner", "0.15 fF", "0.3 fF", "Change", "Run")
    text = (f"The figures with every wire load at 0.15 fF and at 0.3 fF are listed in the following table, "
            f"from the sign-off run of commit {commit}. The run column names the bench folders of that run's "
            f"build tree (build/signoff/gorelock), or the values.csv rows where a folder is missing.")
    text = textwrap.fill(text, 78, break_long_words=False, break_on_hyphens=False)
    lines = [".. generated by doc/tables/wire_table.py, not edited by hand", "", text, ""]
    return "\n".join(lines + rst_table(header, rows(tree))) + "\n"


def main():
    parser = argparse.ArgumentParser(description="wire-load table of a sign-off build tree")
    parser.add_argument("--tree", type=Path, default=Path("build/signoff/gorelock"), help="sign-off build tree")
    parser.add_argument("--commit", help="commit of the run, when the tree is not in a git clone")
    parser.add_argument("--out", type=Path, help="file to write, default standard output")
    arguments = parser.parse_args()
    text = render(arguments.tree, arguments.commit or commit_of(arguments.tree))
    if arguments.out:
        arguments.out.write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"wire_table: {error}")

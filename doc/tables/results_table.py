#!/usr/bin/env python3
# =============================================================================
# results_table.py    datasheet table of every sign-off row
# =============================================================================
import argparse
import importlib.util
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from gorelock.measure import MeasureError               # noqa: E402

spec = importlib.util.spec_from_file_location("wire_table", Path(__file__).with_name("wire_table.py"))
wire_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire_table)

CORNERS = ("tt", "ss", "ff")
LOGIC   = {"logic": "RTL", "flow": "routed logic"}

# The loop bench makes its figures in three runs of its own, whose names the
# rows' about texts do not carry.
SETTLING = "schematic, fitted oscillator (settling run)"
RUNS    = {"lock": SETTLING, "lock_tt": SETTLING, "static_phase_error_loop": SETTLING,
           "settling_drift": SETTLING, "settling_swing": SETTLING, "fit_drift": SETTLING,
           "model_agreement": "model against the settling run",
           "spur": "schematic (ten-cycle run)", "power": "schematic (ten-cycle run)",
           "ten_cycle_count": "schematic (ten-cycle run)", "ten_cycle_correction": "schematic (ten-cycle run)",
           "preset_accuracy": "schematic (preset checks)"}
CONFIG  = ROOT / "signoff" / "gorelock.toml"
BEGIN   = ".. results table begin"
END     = ".. results table end"
SOURCE  = re.compile(r"\(([^()]*)\)\s*$")


# -----------------------------------------------------------------------------
# Rows of the configuration
# -----------------------------------------------------------------------------

def rows_of(config):
    """Every [[spec]] of a configuration and the files it includes, in order."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{config}: {error}") from None
    rows = []
    if "include" in data:
        rows += rows_of(ROOT / data["include"])
    for row in data.get("spec", []):
        if not {"name", "figure"} <= set(row):
            raise MeasureError(f"{config}: a row without name or figure: {row!r}")
        rows.append(row)
    return rows


def source(row):
    """model, schematic or schematic with fitted oscillator, from the row's
    closing parenthesis."""
    if row["name"] in RUNS:
        return RUNS[row["name"]]
    match = SOURCE.search(row.get("about", ""))
    bench = row["figure"].split(".")[0]
    if not match and bench in LOGIC:
        return LOGIC[bench]
    if not match:
        raise MeasureError(f"row {row['name']}: its about text names no source")
    words = match.group(1)
    if "fitted oscillator" in words:
        return "schematic, fitted oscillator"
    if "model" in words:
        return "model estimate" if "estimate" in words else "model"
    if "transistors" in words or "schematic" in words:
        return "schematic"
    if "estimate" in words:
        return "estimate"
    raise MeasureError(f"row {row['name']}: no source in ({words})")


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def meets(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def conditions(where):
    """('tt', 'ratio=10') from 'tt ratio=10'."""
    corner, _, rest = where.strip().partition(" ")
    if corner not in CORNERS:
        raise MeasureError(f"values.csv: unknown corner in {where!r}")
    return corner, rest.strip()


def shown(value, row):
    text = f"{value:.4g}"
    if not row.get("stretch") and (row.get("min") is not None or row.get("max") is not None) \
            and not meets(row, value):
        text += " (missed)"
    return text


def table(tree, config=CONFIG):
    tree = Path(tree)
    values = wire_table.read_values(tree / "spec" / "values.csv")
    if not values:
        raise MeasureError(f"{tree}: no spec/values.csv")
    by_row = {}
    for (name, where), value in values.items():
        corner, condition = conditions(where)
        by_row.setdefault(name, {}).setdefault(condition, {})[corner] = value

    body = []
    for row in rows_of(config):
        found = by_row.pop(row["name"], None)
        bench = row["figure"].split(".")[0]
        unit = row.get("unit", "")
        title = f"{row['name']} ({unit})" if unit else row["name"]
        if not found:
            body.append((title, "not run", "", "", limit(row), source(row), bench))
            continue
        for condition in sorted(found, key=lambda text: [int(part) if part.isdigit() else part
                                                          for part in re.split(r"(\d+)", text)]):
            cells = [shown(found[condition][corner], row) if corner in found[condition] else ""
                     for corner in CORNERS]
            name = f"{title}, {condition}" if condition else title
            body.append((name, *cells, limit(row), source(row), bench))
    if by_row:
        raise MeasureError(f"values.csv has rows the configuration does not list: {sorted(by_row)}")
    return body


def render(tree, commit, config=CONFIG):
    header = ("Row (unit)", "tt", "ss", "ff", "Limit", "Source", "Bench")
    text = (f"Every row of the sign-off configuration is listed in the following table with its figure at "
            f"each corner where it runs, from the sign-off run of commit {commit} (values.csv of its build "
            f"tree). A figure outside its limit is marked missed, and the pending list gives its reason.")
    lines = [BEGIN, "", ".. generated by doc/tables/results_table.py, not edited by hand", "",
             textwrap.fill(text, 78, break_long_words=False, break_on_hyphens=False), ""]
    return "\n".join(lines + wire_table.rst_table(header, table(tree, config)) + ["", END]) + "\n"


def replace_block(document, block):
    return wire_table.replace_block(document, block, BEGIN, END)


def main():
    parser = argparse.ArgumentParser(description="table of every sign-off row from a build tree")
    parser.add_argument("--tree", type=Path, default=Path("build/signoff/gorelock"), help="sign-off build tree")
    parser.add_argument("--commit", help="commit of the run, when the tree is not in a git clone")
    parser.add_argument("--datasheet", type=Path, help="replace the marked table of this document")
    arguments = parser.parse_args()
    block = render(arguments.tree, arguments.commit or wire_table.commit_of(arguments.tree))
    if arguments.datasheet:
        arguments.datasheet.write_text(replace_block(arguments.datasheet.read_text(), block))
    else:
        sys.stdout.write(block)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"results_table: {error}")

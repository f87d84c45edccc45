# =============================================================================
# test_results_table.py    datasheet table of every sign-off row
# =============================================================================
import importlib.util
from pathlib import Path

import pytest

from gorelock.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "wire_run"

spec = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "tables" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def tree_with(tmp_path, lines):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return tmp_path


def by_name(tree):
    return {line[0]: line[1:] for line in results_table.table(tree)}


# -----------------------------------------------------------------------------
# Figures by corner and condition
# -----------------------------------------------------------------------------

def test_corners_in_their_columns():
    table = by_name(CASE)
    assert table["bandwidth_n10 (MHz)"][:3] == ("10.9", "12", "11.2")
    assert table["bandwidth_n20_wire2x (MHz), wire_cap=3e-16"][:3] == ("10.3", "12.6", "9.7")
    assert table["range_low (GHz)"][0] == "not run"


def test_ratios_on_lines_of_their_own(tmp_path):
    tree = tree_with(tmp_path, ["lock,tt ratio=20,26,cycles,schematic", "lock,tt ratio=10,34,cycles,schematic",
                                "lock,ss ratio=10,19,cycles,schematic"])
    table = by_name(tree)
    assert table["lock (cycles), ratio=10"][:3] == ("34", "19 (missed)", "")
    assert table["lock (cycles), ratio=20"][:3] == ("26", "", "")
    names = [line[0] for line in results_table.table(tree)]
    assert names.index("lock (cycles), ratio=10") < names.index("lock (cycles), ratio=20")


def test_missed_on_both_sides_and_stretch_unmarked(tmp_path):
    tree = tree_with(tmp_path, ["bandwidth_n10,tt,7.9,MHz,schematic", "bandwidth_n10,ss,16.1,MHz,schematic",
                                "bandwidth_n10,ff,16.0,MHz,schematic", "relock_stretch,tt,0.4,us,schematic",
                                "relock,tt,0.4,us,schematic"])
    table = by_name(tree)
    assert table["bandwidth_n10 (MHz)"][:3] == ("7.9 (missed)", "16.1 (missed)", "16")
    assert table["relock_stretch (us)"][0] == "0.4"
    assert table["relock (us)"][0] == "0.4"


def test_limits_and_sources():
    table = by_name(CASE)
    assert table["bandwidth_n10 (MHz)"][3:] == ("8 to 16", "model", "model")
    assert table["range_low (GHz)"][3:] == ("at most 2.5", "schematic", "vco")
    assert table["settling_drift (ps)"][4] == "schematic, fitted oscillator (settling run)"
    assert table["spur (dBc)"][4] == "schematic (ten-cycle run)"
    assert table["lock (cycles)"][4] == "schematic, fitted oscillator (settling run)"
    assert table["range_high (GHz)"][4] == "schematic"
    assert table["jitter (ps)"][4] == "model estimate"
    assert table["hold_slack_fast (ns)"][3:] == ("at least 0", "routed logic", "flow")
    assert table["relock_stretch (us)"][3] == "at most 0.25 (stretch)"


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        results_table.table(tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasureError):
        results_table.table(tree_with(tmp_path, ["bandwidth_n10,xx,10,MHz,schematic"]))


def test_row_outside_the_configuration_fails(tmp_path):
    with pytest.raises(MeasureError):
        results_table.table(tree_with(tmp_path, ["no_such_row,tt,1,MHz,schematic"]))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError):
        results_table.table(tree_with(tmp_path, ["bandwidth_n10,tt,ten,MHz,schematic"]))


def test_row_without_source_fails():
    with pytest.raises(MeasureError):
        results_table.source({"name": "x", "figure": "vco.x", "about": "no source given"})


def test_block_replaced_between_markers():
    document = f"head\n{results_table.BEGIN}\nold\n{results_table.END}\ntail\n"
    block = f"{results_table.BEGIN}\nnew\n{results_table.END}\n"
    assert results_table.replace_block(document, block) == f"head\n{block}tail\n"
    with pytest.raises(MeasureError):
        results_table.replace_block("head\ntail\n", block)

# =============================================================================
# test_wire_table.py    wire-load table on a small build tree
# =============================================================================
import importlib.util
import shutil
from pathlib import Path

import pytest

from gorelock.measure import MeasureError

ROOT    = Path(__file__).resolve().parent.parent
CASE    = ROOT / "tests" / "cases" / "wire_run"
DOUBLED = "tt_wire_cap_3e-16"

spec = importlib.util.spec_from_file_location("wire_table", ROOT / "doc" / "tables" / "wire_table.py")
wire_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire_table)


def table_of(tree):
    return {(row[0], row[1]): row[2:] for row in wire_table.rows(tree)}


@pytest.fixture
def tree(tmp_path):
    shutil.copytree(CASE, tmp_path / "gorelock")
    return tmp_path / "gorelock"


# -----------------------------------------------------------------------------
# Values and changes
# -----------------------------------------------------------------------------

def test_changes_both_signs():
    table = table_of(CASE)
    assert table[("bandwidth, N = 10 (MHz)", "tt")][:3] == ("10.900", "10.850", "-0.050")
    assert table[("bandwidth, N = 10 (MHz)", "ss")][:3] == ("12.000", "12.300", "+0.300")
    assert table[("phase margin, N = 20 (deg)", "ss")][:3] == ("63.100", "63.400", "+0.300")
    assert table[("phase margin, N = 10 (deg)", "tt")][:3] == ("63.000", "62.500", "-0.500")


def test_runs_named():
    table = table_of(CASE)
    assert table[("bandwidth, N = 20 (MHz)", "tt")][3] == f"spec/model/tt, spec/model/{DOUBLED}"
    assert table[("bandwidth, N = 20 (MHz)", "ff")][3] == "values.csv bandwidth_n20, values.csv bandwidth_n20_wire2x"


def test_missing_figure_not_run():
    table = table_of(CASE)
    assert table[("static phase error (ps)", "tt")] == ("4.25", "not run", "not run", "spec/offset/tt")
    for corner in ("ss", "ff"):
        assert table[("static phase error (ps)", corner)] == ("not run",) * 4


def test_render_names_run():
    text = wire_table.render(CASE, "abc1234")
    assert "abc1234" in text and str(CASE) not in text
    assert text.count("static phase error") == 3


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_garbled_csv_value(tree):
    path = tree / "spec" / "values.csv"
    path.write_text(path.read_text().replace("12.3,MHz", "12.3x,MHz"))
    with pytest.raises(MeasureError, match="not a number"):
        wire_table.rows(tree)


def test_garbled_log_value(tree):
    path = tree / "spec" / "offset" / "tt" / "command.log"
    path.write_text(path.read_text().replace("4.25", "nan"))
    with pytest.raises(MeasureError, match="not a number"):
        wire_table.rows(tree)


def test_log_without_figure(tree):
    path = tree / "spec" / "model" / DOUBLED / "command.log"
    path.write_text("trim_n10 = 8\n")
    with pytest.raises(MeasureError, match="printed no bandwidth_n10_mhz"):
        wire_table.rows(tree)


def test_log_against_csv(tree):
    path = tree / "spec" / "model" / "tt" / "command.log"
    path.write_text(path.read_text().replace("10.9000", "10.9500"))
    with pytest.raises(MeasureError, match="values.csv has bandwidth_n10"):
        wire_table.rows(tree)


def test_csv_without_columns(tree):
    (tree / "spec" / "values.csv").write_text("row;where;value\n")
    with pytest.raises(MeasureError, match="columns"):
        wire_table.rows(tree)


def test_missing_tree(tmp_path):
    with pytest.raises(MeasureError, match="not a sign-off build tree"):
        wire_table.rows(tmp_path / "nothing")

# =============================================================================
# test_logic_bench.py    tests of the logic bench's reports and inputs
# =============================================================================
import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(Path(__file__).resolve().parent)]

from gorelock.measure import MeasureError  # noqa: E402
from parameters import margin_band, scaled, stand_in  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def xml(*cases):
    body = "".join(f'<testcase classname="test_cases" name="{name}">'
                   f'{"<failure/>" if failed else ""}</testcase>' for name, failed in cases)
    return f'<testsuites><testsuite name="test_cases">{body}</testsuite></testsuites>'


def record(test, *checks):
    return {"test": test, "case": test, "cycles": 1, "checks": [[name, ok, ""] for name, ok in checks]}


# -----------------------------------------------------------------------------
# Reset test report
# -----------------------------------------------------------------------------
def test_reset_report():
    assert bench.parse_reset("x\nreset_unknown_outputs = 0\n") == 0
    assert bench.parse_reset("reset_unknown_outputs = 3\n$finish\n") == 3


@pytest.mark.parametrize("text", ["", "reset_unknown_outputs = \n", "reset_unknown_outputs = x\n",
                                  "reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n"])
def test_reset_report_garbled(text):
    with pytest.raises(MeasureError):
        bench.parse_reset(text)


def test_reset_test_finds_a_missing_reset(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    gate = copy / "rtl" / "output_gate.sv"
    text = gate.read_text()
    assert "out_en <= 1'b0;" in text
    gate.write_text(text.replace("out_en <= 1'b0;", "out_en <= out_en;"))
    assert bench.run_reset_test(tmp_path, copy) == 1
    assert bench.run_reset_test(tmp_path) == 0


# -----------------------------------------------------------------------------
# Case report
# -----------------------------------------------------------------------------
def test_cases_counted():
    failures, cases, rows = bench.parse_cases(
        xml(("a", False), ("b", True), ("c", True)),
        [record("a", ("x", True)), record("b", ("x", False), ("y", False)), record("c", ("x", True))])
    assert (failures, cases) == (3, 3)
    assert [row[1] for row in rows] == ["pass", "miss", "crash"]


def test_case_without_record_fails():
    failures, cases, rows = bench.parse_cases(xml(("a", False), ("b", False)), [record("a", ("x", True))])
    assert (failures, cases) == (1, 2) and rows[1][1] == "no record"


@pytest.mark.parametrize("text, records", [
    ("<testsuites", []),
    (xml(), []),
    (xml(("a", False)), [record("a", ("x", True)), record("b", ("x", True))]),
    (xml(("a", False)), [record("a", ("x", True)), record("a", ("x", True))]),
    (xml(("a", False)), [{"test": "a"}]),
    (xml(("a", False)), [{"test": "a", "case": "a", "checks": [["x", "yes", ""]]}]),
])
def test_case_report_garbled(text, records):
    with pytest.raises(MeasureError):
        bench.parse_cases(text, records)


def test_records_garbled(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text('{"test": "a"}\n{not json\n')
    with pytest.raises(MeasureError):
        bench.read_records(path)


# -----------------------------------------------------------------------------
# Parameter sets
# -----------------------------------------------------------------------------
def test_margin_band():
    lows, highs = [1.0, 2.0, 3.0], [2.5, 3.5, 4.5]
    assert margin_band(lows, highs, 2.2) == 0
    assert margin_band(lows, highs, 2.4) == 1
    assert margin_band(lows, highs, 3.2) == 1
    assert margin_band(lows, highs, 3.4) == 2
    assert margin_band(lows, highs, 0.5) is None


def test_stand_in_and_scaling():
    tt = stand_in("tt")
    assert tt.band_low[0] == pytest.approx(1.645e9) and tt.band_high[7] == pytest.approx(7.218e9)
    ss = stand_in("ss")
    assert ss.band_low[0] == pytest.approx(1.479e9) and ss.band_high[7] == pytest.approx(5.958e9)
    assert tt.band[20] == 6 and tt.band[10] == 2
    double = scaled(tt, 2.0)
    assert double.kdac[20] == pytest.approx(2 * tt.kdac[20], rel=1e-3)
    assert double.frequency[20] == pytest.approx(5e9, rel=1e-3)

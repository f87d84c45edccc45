# =============================================================================
# test_flow.py    flow bench reports against recorded and made-up logs
# =============================================================================
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
BENCH  = ROOT / "benches" / "flow.py"
TIMING = ROOT / "flow" / "timing.tcl"

spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

MeasureError = flow.MeasureError

ROUTE_LOG  = (CASES / "flow_route.log").read_text()
TIMING_LOG = (CASES / "flow_timing_slow.log").read_text()


def replace_line(text, start, new):
    lines = [new if line.startswith(start) else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def drop_line(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


# -----------------------------------------------------------------------------
# Route violations
# -----------------------------------------------------------------------------
def test_route_violations_last_count():
    assert flow.parse_route_violations(ROUTE_LOG) == 0


def test_route_violations_last_count_in_both_orders():
    rising = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 700.")
    assert flow.parse_route_violations(rising) == 700
    falling = ROUTE_LOG.replace("Number of violations = 656.", "Number of violations = 3.")
    assert flow.parse_route_violations(falling) == 0


def test_route_violations_unfinished_raises():
    with pytest.raises(MeasureError, match="completed"):
        flow.parse_route_violations(drop_line(ROUTE_LOG, "[INFO DRT-0198]"))


def test_route_violations_garbled_raises():
    garbled = ROUTE_LOG.replace("Number of violations = ", "Number of violations: ")
    with pytest.raises(MeasureError, match="no violation count"):
        flow.parse_route_violations(garbled)


def test_route_log_missing_raises(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        flow.read(tmp_path / "5_2_route.log")


# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------
def test_timing_known_answer():
    slacks = flow.parse_timing(TIMING_LOG, "slow")
    assert slacks["setup"] == pytest.approx(0.475007, abs=1e-6)
    assert slacks["hold"] == pytest.approx(0.022222, abs=1e-6)


def test_timing_keeps_sign_and_edge():
    text = replace_line(TIMING_LOG, "hold_slack", "hold_slack = -3.5")
    text = replace_line(text, "setup_slack", "setup_slack = 12.25")
    slacks = flow.parse_timing(text, "slow")
    assert slacks == {"setup": pytest.approx(0.01225), "hold": pytest.approx(-0.0035)}


def test_timing_wrong_unit_raises():
    text = replace_line(TIMING_LOG, "time_unit_s", "time_unit_s = 1e-09")
    with pytest.raises(MeasureError, match="time unit"):
        flow.parse_timing(text, "slow")


def test_timing_wrong_corner_raises():
    with pytest.raises(MeasureError, match="expected fast"):
        flow.parse_timing(TIMING_LOG, "fast")


@pytest.mark.parametrize("start", ["hold_slack", "setup_slack", "time_unit_s", "corner", "timing done"])
def test_timing_missing_line_raises(start):
    with pytest.raises(MeasureError):
        flow.parse_timing(drop_line(TIMING_LOG, start), "slow")


def test_timing_repeated_line_raises():
    with pytest.raises(MeasureError, match="2 lines of hold_slack"):
        flow.parse_timing(TIMING_LOG + "hold_slack = 5.0\n", "slow")


def test_timing_garbled_value_raises():
    with pytest.raises(MeasureError):
        flow.parse_timing(replace_line(TIMING_LOG, "hold_slack", "hold_slack = abc"), "slow")


def test_timing_without_paths_raises():
    text = replace_line(TIMING_LOG, "hold_slack", "hold_slack = 1.0000000150474662e+30")
    with pytest.raises(MeasureError, match="no hold path"):
        flow.parse_timing(text, "slow")


def test_timing_check_setup_warning_raises():
    text = TIMING_LOG.replace("time_unit_s", "Warning: There are 3 unconstrained endpoints.\ntime_unit_s", 1)
    with pytest.raises(MeasureError, match="unconstrained"):
        flow.parse_timing(text, "slow")


def test_timing_script_without_design_fails(tmp_path):
    environment = dict(os.environ, GORELOCK_RESULTS=str(tmp_path), GORELOCK_SDC=str(ROOT / "flow" / "gorelock_ctrl.sdc"),
                       GORELOCK_CORNER="slow", GORELOCK_LIBS="none.lib")
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)], env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "missing" in run.stdout


# -----------------------------------------------------------------------------
# Flow variables and the bench itself
# -----------------------------------------------------------------------------
def test_make_variables_known_answer():
    text = "make: Entering directory\nRESULTS_DIR: /a/results\nWC_NLDM_LIB_FILES: x.lib y.lib.gz\n"
    values = flow.parse_make_variables(text, ["RESULTS_DIR", "WC_NLDM_LIB_FILES"])
    assert values == {"RESULTS_DIR": ["/a/results"], "WC_NLDM_LIB_FILES": ["x.lib", "y.lib.gz"]}


def test_make_variables_empty_raises():
    with pytest.raises(MeasureError, match="BC_NLDM_LIB_FILES"):
        flow.parse_make_variables("RESULTS_DIR: /a\nBC_NLDM_LIB_FILES: \n", ["RESULTS_DIR", "BC_NLDM_LIB_FILES"])


def test_bench_without_flow_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    run = subprocess.run([sys.executable, str(BENCH)], env=environment, cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert " = " not in run.stdout
    assert "FLOW_HOME" in run.stderr

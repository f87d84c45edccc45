# =============================================================================
# test_block_record.py    figures and tables of the block bench record
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import blocks as blocks_module                                               # noqa: E402
from blocks import (Run, command_of, conditions_table, figures_of, judge,    # noqa: E402
                    misses, printed_figures, read_output, row_table, table)
from gorelock.measure import MeasureError                                    # noqa: E402

SUMMARY  = "ota tt: r_kohm=42.79, iq_ua=12\n"
MET      = "row ota_pulse, met on the schematic: 0.98 % (at most 5) at tt\n"
MISSED   = "row ota_pulse, missed on the schematic: 7.5 % (at most 5) at ss temp=-40.0 vdd=0.665\n"
UNSIGNED = "Not a sign-off. Schematic of bias and 1 more; runs in build/blocks/ota_tt/spec\n"


def run_folder(tmp_path, run_log, post_log=None):
    folder = tmp_path / "ota_tt" / "spec" / "ota" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return tmp_path / "ota_tt"


def finished(where="tt", figures=None, rows=None, problems=None):
    return Run("ota", where, [], figures=figures or {}, rows=rows or {}, problems=problems or [])


# -----------------------------------------------------------------------------
# Figures of a run
# -----------------------------------------------------------------------------

def test_figures_from_deck_and_post(tmp_path):
    folder = run_folder(tmp_path, "r_kohm = 42.79\nnoise line\n", "pulse_err_pct = 0.98\n")
    assert figures_of(folder) == {"r_kohm": 42.79, "pulse_err_pct": 0.98}


def test_figures_without_post(tmp_path):
    assert figures_of(run_folder(tmp_path, "iq_ua = 12\n")) == {"iq_ua": 12.0}


def test_figure_printed_once_a_run_kept_as_range(tmp_path):
    folder = run_folder(tmp_path, "early_end = 0.7\nearly_end = 2.3e-7\nearly_end = 0.7\nr_kohm = 4\nr_kohm = 4\n")
    assert figures_of(folder) == {"early_end": (2.3e-7, 0.7), "r_kohm": 4.0}


@pytest.mark.parametrize("log", ["", "doAnalyses: TRAN:  Timestep too small\nr_kohm = 1\n"])
def test_empty_or_aborted_run_fails(tmp_path, log):
    with pytest.raises(MeasureError):
        figures_of(run_folder(tmp_path, log))


def test_aborted_run_keeps_its_figures_with_the_fault(tmp_path):
    figures, problems = printed_figures(run_folder(tmp_path, "r_kohm = 1\nTimestep too small\n"))
    assert figures == {"r_kohm": 1.0}
    assert len(problems) == 1 and "aborted" in problems[0]


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="found 0"):
        figures_of(tmp_path)


# -----------------------------------------------------------------------------
# signoff output
# -----------------------------------------------------------------------------

def test_output_rows_and_summary():
    rows, errors = read_output(SUMMARY + MET + UNSIGNED)
    assert rows == {"ota_pulse": ("met on the schematic", "0.98 % (at most 5) at tt")}
    assert errors == []


def test_output_long_summary_is_no_error():
    line = "divider ss: ratio10_meas=10, tfb1=2.1e-09..4.5e-09, fb_delay_ps=31 and 22 more"
    assert read_output(line + "\n") == ({}, [])


def test_output_bench_error_is_kept():
    line = "ota ss temp=-40.0 vdd=0.665: the deck of bench ota exited with 1: see run.log"
    rows, errors = read_output(line + "\n" + UNSIGNED)
    assert rows == {} and errors == [line]


def test_judge_missed_row_is_no_failure(tmp_path):
    folder = run_folder(tmp_path, "pulse_err_pct = 7.5\n")
    result = judge(Run("ota", "ss_cold", [], returncode=1), MISSED, folder)
    assert result.missed == ["ota_pulse"]
    assert not result.failed
    assert result.figures == {"pulse_err_pct": 7.5}


def test_judge_exit_without_reason_fails(tmp_path):
    folder = run_folder(tmp_path, "pulse_err_pct = 0.98\n")
    result = judge(Run("ota", "tt", [], returncode=2), SUMMARY + MET, folder)
    assert result.failed and "exited with 2" in result.problems[0]


def test_judge_aborted_log_fails_despite_exit_zero(tmp_path):
    folder = run_folder(tmp_path, "r_kohm = 1\ndoAnalyses: TRAN:  Timestep too small\n")
    result = judge(Run("ota", "tt", [], returncode=0), SUMMARY, folder)
    assert result.failed and result.figures == {"r_kohm": 1.0}


def test_judge_bench_error(tmp_path):
    folder = run_folder(tmp_path, "r_kohm = 1\n")
    error = "ota tt: the deck of bench ota exited with 1: see run.log"
    result = judge(Run("ota", "tt", [], returncode=1), error + "\n", folder)
    assert result.problems == [error]


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def test_table_range_cell():
    text = table("sampler", {"tt": finished(figures={"early_end": (0.1, 0.7)}),
                             "ss": finished("ss", figures={"early_end": 0.5})})
    assert text.splitlines()[2] == "| early_end | 0.1 to 0.7 | 0.5 |"


def test_table_rows_and_columns():
    text = table("ota", {"tt": finished(figures={"r_kohm": 42.79, "iq_ua": 12.0}),
                         "ss_cold": finished("ss_cold", figures={"r_kohm": 50.6, "iq_ua": 7.8})})
    lines = text.splitlines()
    assert lines[0] == "| Figure | tt | ss, 0.665 V, -40 C |"
    assert lines[2] == "| iq_ua | 12 | 7.8 |"
    assert lines[3] == "| r_kohm | 42.79 | 50.6 |"


def test_table_figure_missing_at_one_condition_fails():
    with pytest.raises(MeasureError, match="iq_ua at ss"):
        table("ota", {"tt": finished(figures={"r_kohm": 1.0, "iq_ua": 2.0}),
                      "ss": finished("ss", figures={"r_kohm": 1.0})})


def test_table_figure_missing_from_failed_run_reads_no_value():
    text = table("ota", {"tt": finished(figures={"r_kohm": 1.0, "iq_ua": 2.0}),
                         "ss": finished("ss", figures={"r_kohm": 3.0}, problems=["aborted"])})
    assert text.splitlines()[2] == "| iq_ua | 2 | no value |"


def test_row_table_cells():
    rows_tt, _ = read_output(MET)
    rows_cold, _ = read_output(MISSED)
    text = row_table({"tt": finished(rows=rows_tt), "ss_cold": finished("ss_cold", rows=rows_cold)})
    assert text.splitlines()[2] == "| ota_pulse | met, 0.98 % (at most 5) | missed, 7.5 % (at most 5) |"


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_misses_list_the_failed_and_missed_in_either_order(order):
    rows_cold, _ = read_output(MISSED)
    runs = {"tt": finished(rows=read_output(MET)[0]),
            "ss_cold": finished("ss_cold", rows=rows_cold)}
    lines = misses([runs[where] for where in order])
    assert lines == ["| ota | ss, 0.665 V, -40 C | row ota_pulse missed on the schematic: "
                     "7.5 % (at most 5) at ss temp=-40.0 vdd=0.665 |"]


def test_misses_of_failed_run_skip_its_unmeasured_rows():
    rows = {"ota_pulse": ("not measured", "1 of 1 runs gave no value")}
    lines = misses([finished(rows=rows, problems=["run.log: aborted"])])
    assert lines == ["| ota | tt | run failed: run.log: aborted |"]


# -----------------------------------------------------------------------------
# Commands and conditions
# -----------------------------------------------------------------------------

def test_crossing_command():
    command = command_of("pfd", "ff_hot", Path("build/blocks/pfd_ff_hot"))
    assert command == ["signoff", "sim", "benches/blocks.toml", "pfd", "--corner", "ff",
                       "--at", "temp=125", "--at", "vdd=0.665", "--out", "build/blocks/pfd_ff_hot"]


def test_corner_command_has_no_override():
    assert "--at" not in command_of("pfd", "ss", Path("x"))


def test_conditions_table():
    lines = conditions_table().splitlines()
    assert lines[2] == "| tt | tt | 0.7 | 25 | 1.0 | 0.15 |"
    assert lines[5] == "| ss, 0.665 V, -40 C | ss | 0.665 | -40 | 1.15 | 0.15 |"
    assert lines[6] == "| ff, 0.665 V, 125 C | ff | 0.665 | 125 | 0.85 | 0.15 |"


# -----------------------------------------------------------------------------
# One run through a stand-in signoff
# -----------------------------------------------------------------------------

STAND_IN = """#!/bin/sh
# deliberate stand-in for signoff sim: writes one run.log and misses a row
while [ $# -gt 1 ]; do
  if [ "$1" = "--out" ]; then out=$2; fi
  shift
done
mkdir -p "$out/spec/ota/ss_temp_-40.0_vdd_0.665"
echo "pulse_err_pct = 7.5" > "$out/spec/ota/ss_temp_-40.0_vdd_0.665/run.log"
echo "ota ss temp=-40.0 vdd=0.665: pulse_err_pct=7.5"
echo "{missed}"
exit 1
"""


def test_run_through_stand_in(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "signoff"
    script.write_text(STAND_IN.replace("{missed}", MISSED.strip()))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{blocks_module.os.environ['PATH']}")

    result = blocks_module.run("ota", "ss_cold", tmp_path)
    assert result.returncode == 1
    assert result.missed == ["ota_pulse"] and not result.failed
    assert result.figures == {"pulse_err_pct": 7.5}
    assert result.cpu >= 0
    assert (tmp_path / "ota_ss_cold.txt").read_text().startswith("ota ss")

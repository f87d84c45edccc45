# =============================================================================
# test_block_record.py    figures and tables of the block bench record
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from blocks import figures_of, table               # noqa: E402
from gorelock.measure import MeasureError          # noqa: E402


def run_folder(tmp_path, run_log, post_log=None):
    folder = tmp_path / "ota_tt" / "spec" / "ota" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return tmp_path / "ota_tt"


def test_figures_from_deck_and_post(tmp_path):
    folder = run_folder(tmp_path, "r_kohm = 42.79\nnoise line\n", "pulse_err_pct = 0.98\n")
    assert figures_of(folder) == {"r_kohm": 42.79, "pulse_err_pct": 0.98}


def test_figures_without_post(tmp_path):
    assert figures_of(run_folder(tmp_path, "iq_ua = 12\n")) == {"iq_ua": 12.0}


def test_figure_printed_once_a_run_kept_as_range(tmp_path):
    folder = run_folder(tmp_path, "early_end = 0.7\nearly_end = 2.3e-7\nearly_end = 0.7\nr_kohm = 4\nr_kohm = 4\n")
    assert figures_of(folder) == {"early_end": (2.3e-7, 0.7), "r_kohm": 4.0}


def test_table_range_cell():
    text = table("sampler", {"tt": {"early_end": (0.1, 0.7)}, "ss": {"early_end": 0.5}})
    assert text.splitlines()[2] == "| early_end | 0.1 to 0.7 | 0.5 |"


@pytest.mark.parametrize("log", ["", "doAnalyses: TRAN:  Timestep too small\nr_kohm = 1\n"])
def test_empty_or_aborted_run_fails(tmp_path, log):
    with pytest.raises(MeasureError):
        figures_of(run_folder(tmp_path, log))


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="found 0"):
        figures_of(tmp_path)


def test_table_rows_and_columns():
    text = table("ota", {"tt": {"r_kohm": 42.79, "iq_ua": 12.0},
                         "ss_cold": {"r_kohm": 50.6, "iq_ua": 7.8}})
    lines = text.splitlines()
    assert lines[0] == "| Figure | tt | ss, 0.665 V, -40 C |"
    assert lines[2] == "| iq_ua | 12 | 7.8 |"
    assert lines[3] == "| r_kohm | 42.79 | 50.6 |"


def test_table_figure_missing_at_one_condition_fails():
    with pytest.raises(MeasureError, match="iq_ua at ss"):
        table("ota", {"tt": {"r_kohm": 1.0, "iq_ua": 2.0}, "ss": {"r_kohm": 1.0}})

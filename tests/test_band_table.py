# =============================================================================
# test_band_table.py    frequency plan table of a sign-off build tree
# =============================================================================
import importlib.util
import shutil
from pathlib import Path

import pytest

from gorelock.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "vco_run"

spec = importlib.util.spec_from_file_location("band_table", ROOT / "doc" / "tables" / "band_table.py")
band_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(band_table)


@pytest.fixture
def tree(tmp_path):
    shutil.copytree(CASE, tmp_path / "gorelock")
    return tmp_path / "gorelock"


def log_of(tree, corner):
    return tree / "spec" / "vco" / corner / "post.log"


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_bands_span_and_overlap():
    table = band_table.table(CASE)
    assert table[0] == ("0", "1.000 to 1.500", "1.50", "60.0", "1.100 to 1.650", "1.50", "60.0",
                        "0.900 to 1.350", "1.50", "60.0")
    assert table[7][1] == "3.583 to 5.375"
    assert table[7][3] == ""


def test_overlap_over_the_narrower_span():
    edges = [(1.0, 1.5), (1.4, 2.0), (2.1, 3.0), (2.5, 3.5), (3.0, 4.0), (3.5, 4.5), (4.0, 5.0), (4.5, 6.0)]
    overlap = band_table.overlaps(edges)
    assert overlap[:2] == pytest.approx([100 * 0.1 / 0.5, 100 * -0.1 / 0.6])
    assert overlap[1] < 0


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_missing_corner_fails(tree):
    log_of(tree, "ss").unlink()
    with pytest.raises(MeasureError):
        band_table.table(tree)


def test_swapped_band_edges_fail(tree):
    path = log_of(tree, "ff")
    text = path.read_text().replace("fband3_lo_ghz", "fband3_x_ghz").replace("fband3_hi_ghz", "fband3_lo_ghz")
    path.write_text(text.replace("fband3_x_ghz", "fband3_hi_ghz"))
    with pytest.raises(MeasureError):
        band_table.table(tree)


def test_missing_band_fails(tree):
    path = log_of(tree, "tt")
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "fband5_hi" not in line))
    with pytest.raises(MeasureError):
        band_table.table(tree)


def test_garbled_figure_fails(tree):
    path = log_of(tree, "tt")
    path.write_text(path.read_text().replace("fband2_lo_ghz = 1.44", "fband2_lo_ghz = 1.4.4"))
    with pytest.raises(MeasureError):
        band_table.table(tree)

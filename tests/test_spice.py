# =============================================================================
# test_spice.py    kit cell extraction and ngspice run checks
# =============================================================================
from pathlib import Path

import pytest

from gorelock import spice
from gorelock.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_kit_cell_with_its_parasitic_subcircuit():
    text = spice.kit_cells(["INVx1_ASAP7_75t_R"], CASES / "kit_fragment.sp")
    assert ".subckt INVx1_ASAP7_75t_R" in text
    assert ".subckt PM_INVx1%A" in text
    assert "BUFx2" not in text


def test_kit_transistors_renamed_and_width_dropped():
    text = spice.kit_cells(["INVx1_ASAP7_75t_R"], CASES / "kit_fragment.sp")
    assert "NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3" in text
    assert "W=" not in text
    assert "$X" not in text


def test_missing_kit_cell_fails():
    with pytest.raises(MeasureError, match="no cell"):
        spice.kit_cells(["NAND9x1_ASAP7_75t_R"], CASES / "kit_fragment.sp")


def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        spice.kit_cells(["INVx1_ASAP7_75t_R"], tmp_path / "nokit.sp")


def test_run_passes_and_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    good = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.op\n.control\nrun\nprint v(b)\n.endc\n.end\n"
    assert "v(b) = 5.0" in spice.run(good, tmp_path, "good")
    bad = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.op\n.control\nrun\nprint v(nothere)\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="not available"):
        spice.run(bad, tmp_path, "bad")
    unknown = "missing cell\nV1 a 0 1\nX1 a 0 nosuch\n.op\n.end\n"
    with pytest.raises(MeasureError):
        spice.run(unknown, tmp_path, "unknown")


def test_run_without_models_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(MeasureError, match="SPICE_USERINIT_DIR"):
        spice.run("x\n.end\n", tmp_path, "none")


def test_kit_call_on_a_continuation_line():
    text = spice.kit_cells(["NAND2x1_ASAP7_75t_R"], CASES / "kit_fragment.sp")
    assert ".subckt PM_NAND2%Y" in text

# =============================================================================
# test_model.py    known-answer tests for the loop model
# =============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from gorelock import model
from gorelock.measure import MeasureError
from gorelock.model import Accumulator, Parameters, Plant, loop_figures, rtl_constants

CASES     = Path(__file__).parent / "cases"
PACKAGE   = CASES / "model_package.sv"
DESIGN    = CASES / "model_design_point.json"


@pytest.fixture
def constants():
    return rtl_constants(PACKAGE)


@pytest.fixture
def design():
    return Parameters.from_json(DESIGN)


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def test_parameters_round_trip(design, tmp_path):
    design.to_json(tmp_path / "p.json")
    assert Parameters.from_json(tmp_path / "p.json") == design


def test_plant_open_loop_period(design):
    plant = Plant(design, 20)
    edges = []
    for cycle in range(6):
        fb, _ = plant.step(6, design.code[20], 8, 0, cycle < 1, 0)
        edges += [plant.time - 4e-9 + t for t in fb]
    assert np.diff(edges) == pytest.approx(20 / design.frequency[20], rel=1e-9)

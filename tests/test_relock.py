# =============================================================================
# test_relock.py    relock measure, worst case and lock-detector rule
# =============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from gorelock import model, relock
from gorelock.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
PS   = 1e-12


@pytest.fixture(scope="module")
def constants():
    return model.rtl_constants()


@pytest.fixture(scope="module")
def params():
    return model.Parameters.from_json(ROOT / "tests" / "cases" / "model_tt.json")


def skew_record(entry=38, length=120):
    """20 ps until cycle 30, then -1 +- 0.5 ps, with one 6 ps cycle at entry - 1."""
    skew = np.where(np.arange(length) % 2, -1.5, -0.5) * PS
    skew[:30] = 20 * PS
    skew[entry - 1] = 6 * PS
    return skew


# -----------------------------------------------------------------------------
# Entry time
# -----------------------------------------------------------------------------

def test_entry_known_answer():
    cycle, settled = relock.entry_cycle(skew_record())
    assert cycle == 38
    assert settled == pytest.approx(-1.0 * PS)


def test_entry_at_the_limit_is_outside():
    skew = skew_record()
    skew[50] = -1.0 * PS + 5.0 * PS
    assert relock.entry_cycle(skew)[0] == 51
    skew[50] = -1.0 * PS + 4.9 * PS
    assert relock.entry_cycle(skew)[0] == 38


def test_entry_of_a_settled_record_is_zero():
    assert relock.entry_cycle(np.full(60, -2 * PS))[0] == 0


def test_entry_unsettled_or_garbled_fails():
    skew = skew_record()
    skew[-5] = 30 * PS
    with pytest.raises(MeasureError, match="settled"):
        relock.entry_cycle(skew)
    with pytest.raises(MeasureError):
        relock.entry_cycle(skew_record()[:40])
    skew = skew_record()
    skew[70] = np.nan
    with pytest.raises(MeasureError):
        relock.entry_cycle(skew)


# -----------------------------------------------------------------------------
# Worst case
# -----------------------------------------------------------------------------

def cases_of(times):
    return [{"ratio": 10 + 10 * (index % 2), "phase_deg": 45.0 * index, "offset_pct": 0.1 * index, "time_s": value}
            for index, value in enumerate(times)]


@pytest.mark.parametrize("times", [(0.3e-6, 0.2e-6), (0.2e-6, 0.3e-6)])
def test_worst_is_the_longest_in_either_order(times):
    assert relock.worst_case(cases_of(times))["time_s"] == 0.3e-6


def test_worst_counts_an_unsettled_case():
    cases = cases_of((0.3e-6, math.inf, 0.2e-6))
    figures = relock.relock_figures(cases, cap_s=1.0e-6)
    assert figures["relock_us"] == pytest.approx(1.0)
    assert figures["relock_settled"] == 0
    assert figures["relock_unsettled_cases"] == 1
    assert figures["relock_worst_ratio"] == 20
    assert figures["relock_worst_phase_deg"] == 45.0
    with pytest.raises(MeasureError, match="cap"):
        relock.relock_figures(cases)


def test_figures_name_each_ratio():
    figures = relock.relock_figures(cases_of((0.3e-6, 0.2e-6, 0.1e-6, 0.25e-6)))
    assert figures["relock_us"] == pytest.approx(0.3)
    assert figures["relock_n10_us"] == pytest.approx(0.3)
    assert figures["relock_n20_us"] == pytest.approx(0.25)
    assert figures["relock_worst_offset_pct"] == 0.0
    assert figures["relock_settled"] == 1


def test_worst_garbled_fails():
    with pytest.raises(MeasureError):
        relock.worst_case([])
    with pytest.raises(MeasureError):
        relock.worst_case(cases_of((0.3e-6, float("nan"))))
    with pytest.raises(MeasureError):
        relock.worst_case([{"ratio": 10}])


@pytest.mark.parametrize("values, expected", [((3.0, -5.0), -5.0), ((-5.0, 3.0), -5.0), ((-3.0, 5.0), 5.0)])
def test_largest_keeps_sign(values, expected):
    assert relock.largest(values) == expected


# -----------------------------------------------------------------------------
# Lock detector's equal-decision rule
# -----------------------------------------------------------------------------

def test_equal_decisions_held_off_then_faster_then_loss(constants):
    detector = relock.EqualDecisions(constants)
    final = constants["LAST_GEAR"]
    holdoff, needed = constants["LOSS_HOLDOFF"], constants["LOSS_RUN"]
    faster_at, loss_at = None, None
    for cycle in range(holdoff + 3 * needed):
        detector.clock(1, final)
        if detector.faster and faster_at is None:
            faster_at = cycle
        if detector.loss and loss_at is None:
            loss_at = cycle
    assert faster_at == holdoff
    assert loss_at == holdoff + needed


def test_equal_decisions_not_armed_before_the_last_gear(constants):
    detector = relock.EqualDecisions(constants)
    for _ in range(300):
        detector.clock(0, constants["WAKE_GEAR"])
    assert not detector.faster and not detector.loss


def test_equal_decisions_holdoff_restarts_at_a_gear_change(constants):
    detector = relock.EqualDecisions(constants)
    final = constants["LAST_GEAR"]
    for cycle in range(40):
        detector.clock(cycle % 2, final - 1)
    for cycle in range(constants["LOSS_HOLDOFF"]):
        detector.clock(1, final)
        assert not detector.faster


# -----------------------------------------------------------------------------
# Wake start and the model sweep
# -----------------------------------------------------------------------------

def test_loop_start_is_seven_cycles(params, constants):
    assert relock.loop_start_s(params, constants) == pytest.approx((constants["WAKE_SETTLE"] + 3) * 4e-9)


def test_wake_start_checks_the_restart(params, constants):
    good = {"restart_s": 0.1e-9, "error_max_ppm": -600.0, "check_after_s": 5e-9}
    assert relock.wake_start(good, params, constants) == -600.0
    assert relock.wake_start(good | {"restart_s": -10e-12}, params, constants) == -600.0
    with pytest.raises(MeasureError):
        relock.wake_start(good | {"restart_s": -1e-9}, params, constants)
    with pytest.raises(MeasureError, match="release"):
        relock.wake_start(good | {"restart_s": 20e-9}, params, constants)
    with pytest.raises(MeasureError):
        relock.wake_start({"restart_s": 0.1e-9, "check_after_s": 5e-9}, params, constants)


def test_relock_in_phase_and_on_frequency_is_the_loop_start(params, constants):
    trim, _ = model.trim_code(params, 20, constants)
    time = relock.relock_case(params, 20, trim, constants, 0.0, 0.0, 0.0)
    assert time == pytest.approx(relock.loop_start_s(params, constants))


def test_relock_takes_longer_with_a_held_offset(params, constants):
    trim, _ = model.trim_code(params, 20, constants)
    near = relock.relock_case(params, 20, trim, constants, -45.0, -0.1, 0.0)
    far = relock.relock_case(params, 20, trim, constants, -45.0, -0.5, 0.0)
    assert relock.loop_start_s(params, constants) < near < far

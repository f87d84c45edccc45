# =============================================================================
# test_wake.py    known-answer tests for the wake and drift measures
# =============================================================================
import math

import numpy as np
import pytest

from gorelock import wake
from gorelock.measure import MeasureError

NS      = 1e-9
F0      = 5e9
STANDBY = 1.0 * NS
WAKE    = 1.6 * NS


def edges_at(frequencies, start):
    """Rising edges from `start`, one period of each frequency in turn."""
    return start + np.concatenate([[0.0], np.cumsum(1.0 / np.asarray(frequencies))])


def wake_edges(restart=80e-12, early_ppm=1000.0, late_ppm=200.0, late_count=12, special=()):
    """The ring at F0 until standby, stopped, restarting `restart` after wake
    early_ppm fast until 4 ns after wake, then late_ppm fast."""
    before = np.arange(0.1 * NS, STANDBY + 0.1 * NS, 1 / F0)
    early = []
    while sum(1 / (F0 * (1 + early_ppm * 1e-6)) for _ in early) < 4 * NS - restart:
        early.append(F0 * (1 + early_ppm * 1e-6))
    late = [F0 * (1 + late_ppm * 1e-6)] * late_count
    for index, ppm in special:
        late[index] = F0 * (1 + ppm * 1e-6)
    return np.concatenate([before, edges_at(early + late, WAKE + restart)])


def test_wake_known_answer():
    figures = wake.wake_figures(wake_edges(), STANDBY, WAKE, F0)
    assert figures["restart_s"] == pytest.approx(80e-12, abs=1e-15)
    assert figures["error_at_ppm"] == pytest.approx(200.0, abs=0.5)
    assert figures["error_max_ppm"] == pytest.approx(200.0, abs=0.5)


def test_wake_largest_after_check_keeps_its_sign():
    figures = wake.wake_figures(wake_edges(special=((8, 300.0), (10, -400.0))), STANDBY, WAKE, F0)
    assert figures["error_max_ppm"] == pytest.approx(-400.0, abs=0.5)
    figures = wake.wake_figures(wake_edges(special=((8, -300.0), (10, 400.0))), STANDBY, WAKE, F0)
    assert figures["error_max_ppm"] == pytest.approx(400.0, abs=0.5)


def test_wake_error_is_against_the_given_frequency():
    figures = wake.wake_figures(wake_edges(late_ppm=0.0), STANDBY, WAKE, F0 * (1 + 500e-6))
    assert figures["error_at_ppm"] == pytest.approx(-499.75, abs=0.5)


def test_wake_early_error_is_not_judged():
    figures = wake.wake_figures(wake_edges(early_ppm=50000.0), STANDBY, WAKE, F0)
    assert figures["error_max_ppm"] == pytest.approx(200.0, abs=0.5)


def test_wake_restart_delay_follows_the_edges():
    figures = wake.wake_figures(wake_edges(restart=0.5 * NS), STANDBY, WAKE, F0)
    assert figures["restart_s"] == pytest.approx(0.5 * NS, abs=1e-15)


def test_wake_ring_running_in_standby_fails():
    edges = np.sort(np.append(wake_edges(), STANDBY + 0.4 * NS))
    with pytest.raises(MeasureError, match="standby"):
        wake.wake_figures(edges, STANDBY, WAKE, F0)


def test_wake_short_run_fails():
    with pytest.raises(MeasureError, match="span"):
        wake.wake_figures(wake_edges(late_count=2), STANDBY, WAKE, F0)


def test_wake_garbled_input_fails():
    edges = wake_edges()
    edges[30] = np.nan
    with pytest.raises(MeasureError):
        wake.wake_figures(edges, STANDBY, WAKE, F0)
    with pytest.raises(MeasureError):
        wake.wake_figures(wake_edges()[::-1], STANDBY, WAKE, F0)
    with pytest.raises(MeasureError):
        wake.wake_figures(wake_edges(), STANDBY, WAKE, 0.0)
    with pytest.raises(MeasureError):
        wake.wake_figures(wake_edges(), WAKE, STANDBY, F0)
    with pytest.raises(MeasureError):
        wake.wake_figures(wake_edges()[:5], STANDBY, WAKE, F0)


def test_period_frequencies():
    frequency, middle = wake.period_frequencies([0.0, 0.2 * NS, 0.6 * NS])
    assert frequency == pytest.approx([5e9, 2.5e9])
    assert middle == pytest.approx([0.1 * NS, 0.4 * NS])


def test_held_levels():
    t = np.linspace(0, 2 * NS, 2001)
    wave = {"v(pbias)": np.where(t < 1.5 * NS, 0.43, 0.45), "v(nbias)": np.where(t < 1.5 * NS, 0.26, 0.25)}
    held = wake.held_levels(t, wave, 1.8 * NS)
    assert held == {"pbias": pytest.approx(0.45), "nbias": pytest.approx(0.25)}
    with pytest.raises(MeasureError):
        wake.held_levels(t[:10], {name: values[:10] for name, values in wave.items()}, 1.8 * NS)


def test_wake_timing_covers_periods():
    standby, wake_time, stop = wake.wake_timing(2.5e9)
    assert standby == pytest.approx(1.2 * NS)
    assert wake_time - standby == pytest.approx(wake.HOLD)
    assert stop - wake_time == pytest.approx(wake.CHECK_AFTER + wake.AFTER_PERIODS / 2.5e9)
    assert stop - wake_time > wake.CHECK_AFTER + 2 / 2.5e9


# -----------------------------------------------------------------------------
# Held-bias drift
# -----------------------------------------------------------------------------

def drift_inputs():
    return {"leak_p": 1.7e-9, "cap_p": 170e-15, "leak_n": -0.3e-9, "cap_n": 150e-15,
            "head_0": 1.0e-6, "head_1": 1.0e-6 * math.exp(-20 * wake.GATE_STEP),
            "tail_0": -1.0e-6, "tail_1": -1.0e-6 * math.exp(25 * wake.GATE_STEP)}


def test_drift_known_answer():
    figures = wake.drift_figures(drift_inputs())
    assert figures["pbias_drift_v_per_s"] == pytest.approx(1e4)
    assert figures["nbias_drift_v_per_s"] == pytest.approx(-2e3)
    assert figures["head_gm_over_id"] == pytest.approx(20.0)
    assert figures["tail_gm_over_id"] == pytest.approx(25.0)
    # half of (-20 x 1e4 + 25 x -2e3) a second
    assert figures["drift_ppm_per_us"] == pytest.approx(-125000.0)


def test_drift_signs_follow_the_nodes():
    values = drift_inputs() | {"leak_p": -1.7e-9, "leak_n": 0.3e-9}
    assert wake.drift_figures(values)["drift_ppm_per_us"] == pytest.approx(125000.0)


def test_drift_bad_inputs_fail():
    for change in ({"cap_p": 0.0}, {"leak_n": float("nan")}, {"head_1": 2.0e-6}, {"tail_0": 1.0e-6}):
        with pytest.raises(MeasureError):
            wake.drift_figures(drift_inputs() | change)
    values = drift_inputs()
    del values["cap_n"]
    with pytest.raises(MeasureError):
        wake.drift_figures(values)


def drift_wave(cap_p=170e-15, cap_n=150e-15, leak_p=1.7e-9, leak_n=-0.3e-9):
    t = np.linspace(0, wake.DRIFT_STOP, 91)
    slope_p = wake.RAMP_STEP / (wake.RAMP_P[1] - wake.RAMP_P[0])
    slope_n = wake.RAMP_STEP / (wake.RAMP_N[1] - wake.RAMP_N[0])
    in_p = (t > wake.RAMP_P[0]) & (t < wake.RAMP_P[1])
    in_n = (t > wake.RAMP_N[0]) & (t < wake.RAMP_N[1])
    return {"time": t, "i(vholdp)": np.where(in_p, leak_p - cap_p * slope_p, leak_p),
            "i(vholdn)": np.where(in_n, leak_n - cap_n * slope_n, leak_n),
            "i(vdp0)": np.full_like(t, 1e-6), "i(vdp1)": np.full_like(t, 0.96e-6),
            "i(vdn0)": np.full_like(t, -1e-6), "i(vdn1)": np.full_like(t, -1.05e-6)}


def test_drift_values_known_answer():
    values = wake.drift_values(drift_wave())
    assert values["cap_p"] == pytest.approx(170e-15, rel=1e-6)
    assert values["cap_n"] == pytest.approx(150e-15, rel=1e-6)
    assert values["leak_p"] == pytest.approx(1.7e-9)
    assert values["tail_1"] == pytest.approx(-1.05e-6)


def test_drift_values_missing_or_garbled_fail():
    wave = drift_wave()
    del wave["i(vholdn)"]
    with pytest.raises(MeasureError, match="vholdn"):
        wake.drift_values(wave)
    wave = drift_wave()
    wave["i(vholdp)"][0] = np.nan
    with pytest.raises(MeasureError):
        wake.drift_values(wave)


def test_wake_restart_just_before_stby_crosses():
    figures = wake.wake_figures(wake_edges(restart=-10e-12), STANDBY, WAKE, F0)
    assert figures["restart_s"] == pytest.approx(-10e-12, abs=1e-15)
    with pytest.raises(MeasureError, match="standby"):
        wake.wake_figures(wake_edges(restart=-100e-12), STANDBY, WAKE, F0)

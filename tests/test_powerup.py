# =============================================================================
# test_powerup.py    known-answer tests for the power-up bench measurement
# =============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import powerup                                           # noqa: E402
from gorelock.measure import MeasureError                # noqa: E402

US = 1e-6
NS = 1e-9


def approach(t, start, final, tau, t0):
    """An exponential from `start` at t0 to `final`, flat at `start` before."""
    shape = np.exp(-np.clip(t - t0, 0, None) / tau)
    return final + (start - final) * shape


def powerup_wave(tau_ring=3 * US, tau_filter=2 * US, tau_p=0.2 * NS, tau_n=0.4 * NS):
    """Ring current, filter nodes and bias levels with known time constants
    after the ramp, pbias rising and nbias falling in standby, and both
    returning at wake."""
    slow = np.linspace(0, powerup.T_WAKE, 200001)
    fast = np.linspace(powerup.T_WAKE, powerup.STOP, 30001)[1:]
    t = np.concatenate([slow, fast])
    asleep = (t > powerup.T_SLEEP) & (t <= powerup.T_WAKE)
    woken = t > powerup.T_WAKE
    ring = approach(t, 0.0, 180e-6, tau_ring, powerup.T_RAMP)
    ring = np.where(asleep, 1e-9, ring)
    ring = np.where(woken, approach(t, 0.5 * 180e-6, 180e-6, tau_p, powerup.T_WAKE), ring)
    pbias = np.where(asleep, 0.69, 0.43)
    pbias = np.where(woken, approach(t, 0.69, 0.43, tau_p, powerup.T_WAKE), pbias)
    nbias = np.where(asleep, 0.0, 0.27)
    nbias = np.where(woken, approach(t, 0.0, 0.27, tau_n, powerup.T_WAKE), nbias)
    wave = {"time": t, "i(vring)": -ring, "v(pbias)": pbias, "v(nbias)": nbias,
            "v(xrbias.nbfilt)": approach(t, 0.0, 0.35, tau_filter, powerup.T_RAMP),
            "v(xdac.ngate)": approach(t, 0.0, 0.28, 2 * tau_filter, powerup.T_RAMP),
            "v(vctrl)": approach(t, 0.354, 0.35, NS, powerup.T_WAKE) * woken + 0.35 * ~woken}
    for name in powerup.SUPPLIES:
        wave[f"i(v{name})"] = np.full_like(t, -1e-5)
    finals = {"i(vring)": -180e-6, "v(pbias)": 0.43, "v(nbias)": 0.27, "v(xrbias.nbfilt)": 0.35,
              "v(xdac.ngate)": 0.28, "v(vctrl)": 0.35, "i(vbias)": -16e-6, "i(vrbias)": -300e-6, "i(vdac)": -90e-6,
              "i(vota)": -12e-6}
    return wave, finals


# -----------------------------------------------------------------------------
# Settling time
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("start, final", [(0.0, 1.0), (2.0, 1.0)])
def test_settle_exponential_known_answer(start, final):
    t = np.linspace(0, 20e-6, 400001)
    tau = 1.5e-6
    values = approach(t, start, final, tau, 0.0)
    found = powerup.relative_settle(t, values, final, 1e-4)
    assert found == pytest.approx(tau * math.log(abs(start - final) / 1e-4), rel=1e-4)


def test_settle_counts_from_the_start():
    t = np.linspace(0, 20e-6, 400001)
    values = approach(t, 0.0, 1.0, 1e-6, 2e-6)
    assert powerup.relative_settle(t, values, 1.0, 1e-4, start=2e-6) == pytest.approx(math.log(1e4) * 1e-6,
                                                                                         rel=1e-4)


def test_settle_takes_the_last_exit():
    t = np.linspace(0, 10e-6, 100001)
    values = np.where(t < 3e-6, 1.0, 0.0)
    values = np.where((t > 5e-6) & (t < 6e-6), 0.5, values) + 1.0
    assert powerup.settle_time(t, values, 1.0, 0.01) == pytest.approx(6e-6, abs=2e-10)


def test_settle_outside_at_the_end_raises():
    t = np.linspace(0, 5e-6, 1001)
    values = approach(t, 0.0, 1.0, 2e-6, 0.0)
    with pytest.raises(MeasureError, match="not within"):
        powerup.relative_settle(t, values, 1.0, 1e-4)


@pytest.mark.parametrize("values, final", [([0.0, np.nan, 1.0], 1.0), ([1.0], 1.0), ([0.0, 0.5, 1.0], 0.0),
                                           ([0.0, 0.5, 1.0], float("nan")), ("garbled", 1.0)])
def test_settle_bad_input_raises(values, final):
    t = np.linspace(0, 1e-6, len(values)) if not isinstance(values, str) else np.linspace(0, 1e-6, 3)
    with pytest.raises(MeasureError):
        powerup.relative_settle(t, values, final, 1e-4)


def test_settle_window_outside_the_run_raises():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="outside the run"):
        powerup.settle_time(t, np.ones(11), 1.0, 0.1, start=0.5e-6, end=2e-6)


def test_cycles_with_margin():
    assert powerup.cycles_needed(10e-6) == 3125
    assert powerup.cycles_needed(10e-6, margin=1.0) == 2500
    assert powerup.cycles_needed(4.001e-9, margin=1.0) == 2
    with pytest.raises(MeasureError):
        powerup.cycles_needed(-1e-9)


# -----------------------------------------------------------------------------
# Bench figures
# -----------------------------------------------------------------------------

def test_figures_known_answer():
    wave, finals = powerup_wave()
    figures = powerup.powerup_figures(wave, finals)
    assert figures["ring_settle_us"] == pytest.approx(3 * math.log(1e4), rel=1e-3)
    assert figures["bias_cycles"] == math.ceil(3e-6 * math.log(1e4) * powerup.MARGIN / 4e-9)
    assert figures["nbfilt_settle_us"] == pytest.approx(2 * math.log(1e4), rel=1e-3)
    assert figures["ngate_settle_us"] == pytest.approx(4 * math.log(1e4), rel=1e-3)
    assert figures["ring_ua"] == pytest.approx(180.0)
    assert figures["bias_ring_bias_dac_ua"] == pytest.approx(16 + 300 + 90)
    assert figures["pbias_asleep_mv"] == pytest.approx(260.0)
    assert figures["nbias_asleep_mv"] == pytest.approx(-270.0)
    assert figures["pbias_wake_ns"] == pytest.approx(0.2 * math.log(260), rel=2e-3)
    assert figures["nbias_wake_ns"] == pytest.approx(0.4 * math.log(270), rel=2e-3)
    assert figures["wake_1pct_ns"] == pytest.approx(0.2 * math.log(50), rel=2e-3)
    assert figures["vctrl_wake_mv"] == pytest.approx(4.0, rel=1e-3)


@pytest.mark.parametrize("tau_p, tau_n", [(0.2 * NS, 0.4 * NS), (0.4 * NS, 0.2 * NS)])
def test_figures_keep_pbias_and_nbias_apart(tau_p, tau_n):
    wave, finals = powerup_wave(tau_p=tau_p, tau_n=tau_n)
    figures = powerup.powerup_figures(wave, finals)
    assert figures["pbias_wake_ns"] == pytest.approx(tau_p / NS * math.log(260), rel=2e-3)
    assert figures["nbias_wake_ns"] == pytest.approx(tau_n / NS * math.log(270), rel=2e-3)


def test_figures_slower_ring_doubles_the_wait():
    quick = powerup.powerup_figures(*powerup_wave(tau_ring=1.5 * US))
    slow = powerup.powerup_figures(*powerup_wave(tau_ring=3 * US))
    assert slow["ring_settle_us"] == pytest.approx(2 * quick["ring_settle_us"], rel=1e-3)


def test_figures_missing_probe_raises():
    wave, finals = powerup_wave()
    del wave["v(nbias)"]
    with pytest.raises(MeasureError, match="v\\(nbias\\)"):
        powerup.powerup_figures(wave, finals)


def test_figures_run_off_its_operating_point_raises():
    wave, finals = powerup_wave()
    finals["i(vring)"] *= 1.001
    with pytest.raises(MeasureError, match="operating point"):
        powerup.powerup_figures(wave, finals)


def test_figures_unsettled_ring_raises():
    with pytest.raises(MeasureError):
        powerup.powerup_figures(*powerup_wave(tau_ring=powerup.T_SLEEP / 7))


def test_final_values_need_every_probe():
    text = "\n".join(f"final_{index} = 1.5" for index in range(len(powerup.PROBES)))
    assert powerup.final_values(text)["v(pbias)"] == 1.5
    with pytest.raises(MeasureError):
        powerup.final_values(text.replace("final_2 = 1.5", "final_2 = garbled"))

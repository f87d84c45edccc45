# =============================================================================
# test_standby.py    known-answer tests for the standby bench measurement
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import standby                                           # noqa: E402
from gorelock.measure import MeasureError                # noqa: E402

NS  = 1e-9
VDD = 0.7


def standby_wave(swing_p=0.01, swing_n=0.01, held_current=-20e-6, active_current=-1e-3):
    """The ring swinging rail to rail until standby, then by the given
    amounts; pbias and nbias stepping by +10 and -7 mV."""
    t = np.linspace(0, standby.STOP, 14001)
    ring = 0.5 + 0.5 * np.sin(2 * np.pi * 5e9 * t)
    stopped = t >= standby.T_STANDBY + 1 * NS
    outp = np.where(stopped, 0.3 + swing_p / 2 * np.sin(2 * np.pi * 5e9 * t), VDD * ring)
    outn = np.where(stopped, 0.4 + swing_n / 2 * np.sin(2 * np.pi * 5e9 * t), VDD * (1 - ring))
    current = np.where(t >= standby.T_STANDBY + 0.5 * NS, held_current, active_current)
    return {"time": t, "v(xcore.outp)": outp, "v(xcore.outn)": outn,
            "v(xcore.pbias)": np.where(stopped, 0.43, 0.42), "v(xcore.nbias)": np.where(stopped, 0.263, 0.27),
            "i(vdd)": current}


def test_standby_known_answer():
    figures = standby.standby_figures(standby_wave(), VDD)
    assert figures["power_uw"] == pytest.approx(14.0, rel=1e-6)
    assert figures["power_active_mw"] == pytest.approx(0.7, rel=1e-6)
    assert figures["ring_swing_stopped_mv"] == pytest.approx(10.0, abs=0.05)
    assert figures["ring_swing_active_mv"] == pytest.approx(700.0, abs=0.5)
    assert figures["ring_edges_active"] == 4
    assert figures["ring_crossings_held"] == 0
    assert figures["ring_stopped"] == 1
    assert figures["pbias_shift_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["nbias_shift_mv"] == pytest.approx(-7.0, abs=1e-6)


@pytest.mark.parametrize("swings", [(0.06, 0.01), (0.01, 0.06)])
def test_standby_larger_swing_on_either_side_is_running(swings):
    figures = standby.standby_figures(standby_wave(*swings), VDD)
    assert figures["ring_swing_stopped_mv"] == pytest.approx(60.0, abs=0.1)
    assert figures["ring_stopped"] == 0


def test_standby_swing_at_the_limit_is_running():
    assert standby.standby_figures(standby_wave(0.0502, 0.0), VDD)["ring_stopped"] == 0
    assert standby.standby_figures(standby_wave(0.049, 0.0), VDD)["ring_stopped"] == 1


def test_standby_settling_node_is_not_swing():
    wave = standby_wave()
    t = wave["time"]
    drift = 0.3 * (1 - np.exp(-np.clip(t - standby.T_STANDBY, 0, None) / 3e-9))
    wave["v(xcore.outn)"] = wave["v(xcore.outn)"] + np.where(t >= standby.T_STANDBY + 1 * NS, drift, 0.0)
    figures = standby.standby_figures(wave, VDD)
    assert figures["ring_stopped"] == 1
    assert figures["ring_swing_stopped_mv"] < 12


def test_standby_ring_that_never_ran_is_not_stopped():
    wave = standby_wave()
    wave["v(xcore.outp)"] = np.full(wave["time"].size, 0.3)
    wave["v(xcore.outn)"] = np.full(wave["time"].size, 0.4)
    figures = standby.standby_figures(wave, VDD)
    assert figures["ring_swing_stopped_mv"] < 1e-6
    assert figures["ring_edges_active"] == 0
    assert figures["ring_stopped"] == 0


@pytest.mark.parametrize("node", ["v(xcore.outp)", "v(xcore.outn)"])
def test_standby_ring_crawling_at_full_swing_is_running(node):
    wave = standby_wave()
    t = wave["time"]
    crawl = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * 200e6 * t)
    held = t >= standby.T_STANDBY + 1 * NS
    wave[node] = np.where(held, crawl, wave[node])
    figures = standby.standby_figures(wave, VDD)
    # little is left about the line in a swing span, so only the crossings tell
    assert 15 < figures["ring_swing_stopped_mv"] < standby.STOPPED_PP * 1e3
    assert figures["ring_crossings_held"] > 0
    assert figures["ring_stopped"] == 0


@pytest.mark.parametrize("node", ["v(xcore.outp)", "v(xcore.outn)"])
def test_standby_ring_must_swing_and_toggle_before_standby(node):
    t = standby_wave()["time"]
    active = t < standby.T_STANDBY + 1 * NS

    # 0.75 vdd of swing is short of 0.8 vdd
    wave = standby_wave()
    wave[node] = np.where(active, 0.35 + 0.75 * (wave[node] - 0.35), wave[node])
    figures = standby.standby_figures(wave, VDD)
    assert figures["ring_swing_active_mv"] == pytest.approx(750 * VDD, rel=1e-3)
    assert figures["ring_stopped"] == 0

    # two rising edges in the active window are too few, three are enough
    for frequency, edges, stopped in ((2.2e9, 2, 0), (3.2e9, 3, 1)):
        wave = standby_wave()
        slow = VDD * (0.5 + 0.5 * np.sin(2 * np.pi * frequency * t))
        wave[node] = np.where(active, slow, wave[node])
        figures = standby.standby_figures(wave, VDD)
        assert figures["ring_edges_active"] == edges
        assert figures["ring_stopped"] == stopped


def test_standby_missing_probe_fails():
    wave = standby_wave()
    del wave["v(xcore.outn)"]
    with pytest.raises(MeasureError, match="outn"):
        standby.standby_figures(wave, VDD)


def test_standby_short_record_fails():
    wave = {name: values[:3000] for name, values in standby_wave().items()}
    with pytest.raises(MeasureError):
        standby.standby_figures(wave, VDD)


def test_standby_garbled_values_fail():
    wave = standby_wave()
    wave["i(vdd)"][9000] = np.nan
    with pytest.raises(MeasureError):
        standby.standby_figures(wave, VDD)

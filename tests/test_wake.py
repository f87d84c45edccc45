# =============================================================================
# test_wake.py    known-answer tests for the wake measures
# =============================================================================
import numpy as np
import pytest

from gorelock import wake
from gorelock.measure import MeasureError

NS      = 1e-9
F0      = 5e9
STANDBY = 1.0 * NS
WAKE    = 1.6 * NS
VDD     = 0.7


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


# -----------------------------------------------------------------------------
# One wake
# -----------------------------------------------------------------------------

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


def test_wake_from_the_run_start_has_no_stop_margin():
    edges = wake_edges()
    edges = edges[edges > WAKE - 0.1 * NS]
    figures = wake.wake_figures(edges, 0.0, WAKE, F0, margin=0.0)
    assert figures["restart_s"] == pytest.approx(80e-12, abs=1e-15)
    with pytest.raises(MeasureError, match="standby"):
        wake.wake_figures(np.sort(np.append(edges, 0.2 * NS)), 0.0, WAKE, F0, margin=0.0)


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


def test_wake_restart_just_before_stby_crosses():
    figures = wake.wake_figures(wake_edges(restart=-10e-12), STANDBY, WAKE, F0)
    assert figures["restart_s"] == pytest.approx(-10e-12, abs=1e-15)
    with pytest.raises(MeasureError, match="standby"):
        wake.wake_figures(wake_edges(restart=-100e-12), STANDBY, WAKE, F0)


def test_period_frequencies():
    frequency, middle = wake.period_frequencies([0.0, 0.2 * NS, 0.6 * NS])
    assert frequency == pytest.approx([5e9, 2.5e9])
    assert middle == pytest.approx([0.1 * NS, 0.4 * NS])


def test_wake_timing_covers_periods():
    standby, wake_time, stop = wake.wake_timing(2.5e9, "short")
    assert standby == pytest.approx(1.2 * NS)
    assert wake_time - standby == pytest.approx(wake.HOLD)
    assert stop - wake_time == pytest.approx(wake.CHECK_AFTER + wake.AFTER_PERIODS / 2.5e9)
    assert stop - wake_time > wake.CHECK_AFTER + 2 / 2.5e9
    standby, wake_time, stop = wake.wake_timing(2.5e9, "long")
    assert (standby, wake_time) == (0.0, wake.FIRST_WAKE)
    assert stop - wake_time == pytest.approx(wake.CHECK_AFTER + wake.AFTER_PERIODS / 2.5e9)
    with pytest.raises(MeasureError):
        wake.wake_timing(2.5e9, "medium")


# -----------------------------------------------------------------------------
# One run's waves
# -----------------------------------------------------------------------------

KV       = 2e9
REST     = 2e-3          # OTA rest offset in lock, the fit's reference moves 4 MHz
HELD     = 1.5e-3        # vctrl over vref in standby, reported only
REFERENCE = F0 + KV * REST
RUN_STOP = 7.0 * NS


def run_wave(state, ppm, step=2.5e-12):
    """Waves of a run woken at WAKE, from standby at the start (long) or
    from a ring at REFERENCE put in standby at STANDBY (short), running
    `ppm` off REFERENCE after wake and held below mid-rail in standby."""
    t = np.arange(0.0, RUN_STOP, step)
    start = 0.0 if state == "long" else STANDBY
    stby = np.where((t >= start) & (t < WAKE), VDD, 0.0)
    phase = np.where(t < STANDBY, t * REFERENCE, 0.0) if state == "short" else np.zeros_like(t)
    phase = np.where(t >= WAKE, (t - WAKE) * REFERENCE * (1 + ppm * 1e-6), phase)
    running = (t < STANDBY) if state == "short" else np.zeros(t.size, bool)
    running |= t >= WAKE
    # a stopped ring sits just below mid-rail, so that the first rising edge is at the wake
    outp = np.where(running, VDD / 2 - 0.3 * np.cos(2 * np.pi * phase - 0.01), VDD / 2 - 0.01)
    vref = np.full_like(t, VDD / 2)
    return t, {"v(outp)": outp, "v(stby)": stby, "v(vctrl)": vref + np.where(stby > 0, HELD, REST),
               "v(vref)": vref}


@pytest.mark.parametrize("state, ppm", [("long", 300.0), ("short", -150.0)])
def test_run_known_answer(state, ppm):
    t, wave = run_wave(state, ppm)
    figures = wake.run_figures(t, wave, VDD, REFERENCE)
    assert figures["error_at_ppm"] == pytest.approx(ppm, abs=10.0)
    assert figures["error_max_ppm"] == pytest.approx(ppm, abs=10.0)
    assert figures["vctrl_offset_v"] == pytest.approx(HELD)
    assert abs(figures["restart_s"]) < 0.05 * NS


def test_reference_takes_the_rest_offset_with_its_sign():
    assert wake.reference_frequency(F0, KV, REST) == pytest.approx(F0 + 4e6)
    assert wake.reference_frequency(F0, KV, -REST) == pytest.approx(F0 - 4e6)
    # the ring runs 4 MHz over F0, so it is on the reference moved up and
    # 1,600 ppm fast against the one moved down
    t, wave = run_wave("short", 0.0)
    assert wake.run_figures(t, wave, VDD, wake.reference_frequency(F0, KV, REST))["error_at_ppm"] == \
        pytest.approx(0.0, abs=10.0)
    assert wake.run_figures(t, wave, VDD, wake.reference_frequency(F0, KV, -REST))["error_at_ppm"] == \
        pytest.approx(1601.3, abs=10.0)
    for kv, rest in ((0.0, REST), (KV, None), (KV, float("nan"))):
        with pytest.raises(MeasureError):
            wake.reference_frequency(F0, kv, rest)


def test_run_missing_or_garbled_fail():
    t, wave = run_wave("long", 0.0)
    del wave["v(vctrl)"]
    with pytest.raises(MeasureError, match="vctrl"):
        wake.run_figures(t, wave, VDD, REFERENCE)
    t, wave = run_wave("long", 0.0)
    wave["v(stby)"] = np.full_like(t, VDD)
    with pytest.raises(MeasureError, match="stby"):
        wake.run_figures(t, wave, VDD, REFERENCE)
    t, wave = run_wave("short", 0.0)
    wave["v(stby)"] = np.where(t >= STANDBY, VDD, 0.0)
    with pytest.raises(MeasureError, match="stby"):
        wake.run_figures(t, wave, VDD, REFERENCE)
    t, wave = run_wave("short", 0.0)
    with pytest.raises(MeasureError):
        wake.run_figures(t, wave, VDD, 0.0)
    wave["v(outp)"][100] = np.nan
    with pytest.raises(MeasureError):
        wake.run_figures(t, wave, VDD, REFERENCE)


def test_standby_offset_known_answer():
    t = np.arange(0.0, 2 * NS, 2.5e-12)
    wave = {"v(vctrl)": np.where(t < 1.2 * NS, 0.36, 0.352), "v(vref)": np.full_like(t, 0.35)}
    assert wake.standby_offset(t, wave, 0.5 * NS, 1.5 * NS) == pytest.approx(2e-3)
    assert wake.standby_offset(t, wave, 0.0, 0.1 * NS) == pytest.approx(10e-3)
    with pytest.raises(MeasureError, match="few points"):
        wake.standby_offset(t, wave, 1.49 * NS, 1.5 * NS)


@pytest.mark.parametrize("order", [("short", "long"), ("long", "short")])
def test_worse_of_the_states_in_either_order(order):
    results = {"long": {"restart_s": 20e-12, "error_at_ppm": -90.0, "error_max_ppm": 40.0},
               "short": {"restart_s": 5e-12, "error_at_ppm": 60.0, "error_max_ppm": -70.0}}
    worst = wake.worse({state: results[state] for state in order})
    assert worst == {"restart_s": 20e-12, "error_at_ppm": -90.0, "error_max_ppm": -70.0}


def test_worse_garbled_fails():
    with pytest.raises(MeasureError):
        wake.worse({})
    with pytest.raises(MeasureError):
        wake.worse({"long": {"restart_s": 0.0, "error_at_ppm": float("nan"), "error_max_ppm": 1.0}})
    with pytest.raises(MeasureError):
        wake.worse({"long": {"restart_s": 0.0, "error_max_ppm": 1.0}})


# -----------------------------------------------------------------------------
# Standby operating point
# -----------------------------------------------------------------------------

NETLIST = """
.subckt cell a b vdd vss
Rf   a     filt  {1meg*res_scale}
Cf   filt  vss   2p
N1   d     filt  vss vss nmos_lvt l=60n nfin=2
Rl   vdd   d     10k
Rs   b     src   5k
N2   src   a     vss vss nmos_lvt l=60n nfin=2
.ends
"""

DECK = "\n".join(["Vdd vdd 0 0.7", "Va  an 0 0.3", "Xone an bn vdd 0 cell", "Xtwo bn an vdd 0 cell"])


def test_filter_nodes_known_answer():
    assert wake.filter_nodes(NETLIST, DECK) == [("xone.filt", "an"), ("xtwo.filt", "bn")]


def test_filter_nodes_wrong_connection_count_fails():
    with pytest.raises(MeasureError, match="ports"):
        wake.filter_nodes(NETLIST, "Xone an bn vdd cell")


def test_start_lines_set_filters_and_leave_sources():
    levels = {"vdd": 0.7, "an": 0.3, "bn": 0.25, "xone.filt": 0.2999, "xtwo.filt": 0.2, "xone.d": 0.5}
    lines = wake.start_lines(levels, DECK, NETLIST)
    assert ".ic v(xone.filt)=0.3" in lines
    assert ".ic v(xtwo.filt)=0.25" in lines
    assert ".ic v(xone.d)=0.5" in lines
    assert not any("v(vdd)" in line or "v(an)" in line for line in lines)
    lines = wake.start_lines(levels, DECK + "\n.ic v(xone.d)=0.45 v(bn)=0.2", NETLIST)
    assert not any("v(xone.d)" in line or "v(bn)" in line for line in lines)
    assert ".ic v(xone.filt)=0.3" in lines
    del levels["bn"]
    with pytest.raises(MeasureError, match="filter node"):
        wake.start_lines(levels, DECK, NETLIST)


def test_start_deck_needs_its_marker():
    deck = "title\nVdd vdd 0 0.7\n" + wake.START_POINT + "\n.tran 1p 1n\n.end\n"
    start = wake.start_deck(deck)
    assert "rshunt" in start and ".tran 1e-15" in start and "1p 1n" not in start
    with pytest.raises(MeasureError, match="start point"):
        wake.start_deck("title\n.tran 1p 1n\n.end\n")

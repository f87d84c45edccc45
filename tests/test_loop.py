# =============================================================================
# test_loop.py    known-answer tests for the loop bench measurements
# =============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop                                              # noqa: E402
from gorelock.measure import MeasureError                # noqa: E402

PS    = 1e-12
NS    = 1e-9
VDD   = 0.7
RATIO = 20
FOSC  = RATIO * loop.F_REF
GRID  = 1 * PS


# -----------------------------------------------------------------------------
# Synthetic waveforms
# -----------------------------------------------------------------------------

def clock(t, rising, high, edge=10 * PS):
    """PWL clock on the grid t with the given rising edges, each held high
    for `high` seconds, 10 ps edges centred on the times given."""
    points = [(t[0], 0.0)]
    for start in rising:
        points += [(start - edge / 2, 0.0), (start + edge / 2, VDD),
                   (start + high - edge / 2, VDD), (start + high + edge / 2, 0.0)]
    points.append((t[-1], 0.0))
    times, levels = zip(*sorted(points))
    return np.interp(t, times, levels)


def code_bits(t, changes):
    """Bit waveforms (MSB first) of a code that takes each value of
    `changes` (time, code) from its time on."""
    waves = {}
    for n in range(11, -1, -1):
        levels = np.zeros(t.size)
        for when, code in changes:
            levels[t >= when] = VDD * ((code >> n) & 1)
        waves[f"v(dac{n})"] = levels
    return waves


def settling_wave(drift_held, skews_closed, code=2000, final=2005):
    """A settling run: FIT_CYCLES + 1 fb edges with the reference low, moved
    by `drift_held` from the fitted oscillator's grid, then fb on the grid
    and reference edges that give the skews wanted."""
    period = RATIO / FOSC
    # the first held edge is skipped by the drift, so it carries a disturbance
    drift_held = np.concatenate([[-3 * PS], drift_held])
    held = [loop.T_FIRST + k * period + d for k, d in enumerate(drift_held)]
    rising, t_close = loop.settling_edges(len(skews_closed) - 1)
    first = round((t_close - loop.T_FIRST) / period)
    # the priming cycle, fb 5 ps after ref
    grid = [loop.T_FIRST + (first + k) * period for k in range(-1, len(skews_closed) + 2)]
    ref = [grid[0] - 5 * PS] + [fb - s for fb, s in zip(grid[1:], skews_closed)]
    stop = grid[-1] + 0.5 * NS
    t = np.arange(0.0, stop, GRID)
    # a small phase modulation at the reference rate gives a known spur
    deviation = SPUR_CYCLES * np.sin(2 * np.pi * loop.F_REF * t)
    wave = {"time": t, "v(ref)": clock(t, ref, 2 * NS), "v(fb)": clock(t, held + grid, 1 * NS),
            "v(xcore.xosc.dev)": deviation, "v(xcore.vctrl)": np.full(t.size, 0.35)}
    wave |= code_bits(t, [(0.0, code), (ref[len(ref) // 2], final)])
    return wave, t_close


SPUR_CYCLES = 1e-4                 # gives 20 log10(pi 1e-4) = -70.1 dBc


FIT = {"frequency": FOSC, "code": 2000}
SETUP = {"vdd": VDD, "ratio": RATIO}


# -----------------------------------------------------------------------------
# settle_point
# -----------------------------------------------------------------------------

def test_settle_point_known_answer():
    skews = np.concatenate([np.full(10, 30.0), np.full(10, 10.0), np.full(30, 4.0)]) * PS
    end, drift, span = loop.settle_point(skews)
    # At 39 the means differ by 0.6 ps, but the older window still holds the
    # 10 ps cycle and spans 6 ps.
    assert end == 40
    assert drift == pytest.approx(0)
    assert span == pytest.approx(0)


def test_settle_point_just_under_and_over_the_limit():
    under = np.concatenate([np.full(10, 5.0), np.full(10, 4.1)]) * PS
    assert loop.settle_point(under) == (20, pytest.approx(0.9 * PS), pytest.approx(0))
    over = np.concatenate([np.full(10, 5.0), np.full(10, 3.9)]) * PS
    assert loop.settle_point(over) == (20, pytest.approx(1.1 * PS), pytest.approx(0))


def test_settle_point_drifting_never_settles():
    skews = 0.15 * PS * np.arange(60)
    assert loop.settle_point(skews) == (60, pytest.approx(1.5 * PS), pytest.approx(1.35 * PS))
    assert loop.settle_point(-skews) == (60, pytest.approx(1.5 * PS), pytest.approx(1.35 * PS))


def swing(cycles, amplitude):
    """A symmetric limit cycle of period 10, so that every window mean is zero."""
    return amplitude * PS * np.sin(2 * np.pi * np.arange(cycles) / 10)


def test_settle_point_symmetric_swing_never_settles():
    skews = swing(60, 12.0)
    end, drift, span = loop.settle_point(skews)
    assert end == 60
    assert drift < 1e-15
    assert span == pytest.approx(2 * 12.0 * np.sin(0.4 * np.pi) * PS)


def test_settle_point_after_the_swing_dies():
    skews = np.concatenate([swing(30, 12.0), np.full(30, 2.0 * PS)])
    end, drift, span = loop.settle_point(skews)
    assert end == 50
    assert drift == pytest.approx(0)
    assert span == pytest.approx(0)


@pytest.mark.parametrize("order", ["swing first", "swing last"])
def test_settle_point_swing_in_either_window(order):
    parts = [swing(10, 3.0), np.zeros(10)]
    skews = np.concatenate(parts if order == "swing first" else parts[::-1])
    end, drift, span = loop.settle_point(skews)
    assert (end, drift) == (20, pytest.approx(0, abs=1e-15))
    assert span == pytest.approx(2 * 3.0 * np.sin(0.4 * np.pi) * PS)
    assert span > loop.SWING_LIMIT


def test_settle_point_swing_just_under_and_over_the_limit():
    under = np.concatenate([np.tile([1.95, -1.95], 10), np.zeros(20)]) * PS
    assert loop.settle_point(under)[0] == 20
    # over the limit it settles once a single swinging cycle is left in the older window
    over = np.concatenate([np.tile([2.05, -2.05], 10), np.zeros(20)]) * PS
    assert loop.settle_point(over)[:2] == (39, pytest.approx(0.205 * PS))


@pytest.mark.parametrize("skews", [np.zeros(19), np.append(np.zeros(25), np.nan), np.zeros((2, 20))])
def test_settle_point_bad_input_fails(skews):
    with pytest.raises(MeasureError):
        loop.settle_point(skews)


# -----------------------------------------------------------------------------
# oscillator_edges
# -----------------------------------------------------------------------------

def test_oscillator_edges_known_answer():
    t = np.linspace(0, 10 * NS, 10001)
    deviation = 0.3 + 1e6 * t
    edges = loop.oscillator_edges(t, deviation, FOSC)
    assert np.diff(edges) == pytest.approx(1 / (FOSC + 1e6), rel=1e-9)
    assert FOSC * edges[0] + 0.3 + 1e6 * edges[0] == pytest.approx(1.0)


def test_oscillator_edges_phase_must_advance():
    t = np.linspace(0, 1 * NS, 101)
    with pytest.raises(MeasureError, match="advance"):
        loop.oscillator_edges(t, -FOSC * t, FOSC)
    with pytest.raises(MeasureError):
        loop.oscillator_edges(t[:1], t[:1], FOSC)


# -----------------------------------------------------------------------------
# Preset pick
# -----------------------------------------------------------------------------

OSC = {"band": 6, "code": 2347, "frequency": 5.0001e9, "kdac": 0.5e6, "kv": 1.3e9}


def test_preset_pick_takes_the_ota_rest_off():
    code, frequency = loop.preset_pick(OSC, 0.0023, 5e9)
    assert code == 2347 + round((5e9 - 5.0001e9 - 1.3e9 * 0.0023) / 0.5e6)
    assert code == 2341
    assert frequency == pytest.approx(5.0001e9 - 6 * 0.5e6)


def test_preset_pick_sign_of_the_rest():
    assert loop.preset_pick(OSC, -0.0023, 5e9)[0] == 2353
    assert loop.preset_pick(OSC, 0.0, 5e9)[0] == 2347


def test_preset_pick_clamps_to_the_dac():
    assert loop.preset_pick(OSC, 0.0, 9e9)[0] == loop.DAC_FULL
    assert loop.preset_pick(OSC, 0.0, 1e9)[0] == 0


@pytest.mark.parametrize("change", [{"kdac": 0.0}, {"kdac": -0.5e6}, {"kv": 0.0}, {"frequency": np.nan}])
def test_preset_pick_bad_fit_fails(change):
    with pytest.raises(MeasureError):
        loop.preset_pick(OSC | change, 0.0023, 5e9)
    with pytest.raises(MeasureError):
        loop.preset_pick(OSC, np.nan, 5e9)


# -----------------------------------------------------------------------------
# Model comparison and step pacing
# -----------------------------------------------------------------------------

def test_model_error_known_answer_in_both_orders():
    transistor = np.concatenate([[100.0, 60.0, 30.0], np.full(27, 5.0)]) * PS
    modelled = np.concatenate([[100.0, 70.0, 24.0], np.full(30, 5.0)]) * PS
    assert loop.model_error(transistor, modelled, 100 * PS) == pytest.approx(10.0)
    assert loop.model_error(modelled, transistor, 100 * PS) == pytest.approx(10.0)
    assert loop.model_error(transistor, modelled, -100 * PS) == pytest.approx(10.0)


@pytest.mark.parametrize("step", [0.0, np.nan])
def test_model_error_bad_input_fails(step):
    with pytest.raises(MeasureError):
        loop.model_error(np.zeros(30), np.zeros(30), step)
    with pytest.raises(MeasureError):
        loop.model_error(np.zeros(30), np.zeros(15), 100 * PS)


def test_settled_oscillator_takes_the_core_frequency():
    preset = {"code": 2341, "frequency": 5.0004e9, "vctrl": 0.3523, "vref": 0.3500}
    anchored = loop.settled_oscillator(OSC, preset)
    assert anchored["code"] == 2341
    assert anchored["frequency"] == pytest.approx(5.0004e9 - 1.3e9 * 0.0023)
    assert (anchored["kdac"], anchored["kv"], anchored["band"]) == (OSC["kdac"], OSC["kv"], OSC["band"])


def test_pace_covers_each_reference_edge():
    lines = loop.pace_lines([10 * NS, 14 * NS])
    source = lines[1].split("pwl(")[1].rstrip(")").split()
    times = np.array([float(value) for value in source[0::2]])
    assert np.all(np.diff(times) > 0)
    before, after = loop.PACE_WINDOW
    for centre in (10 * NS, 14 * NS):
        inside = times[(times >= centre + before - 1e-15) & (times <= centre + after + 1e-15)]
        assert np.diff(inside).max() == pytest.approx(loop.PACE_STEP, rel=1e-3)
        assert inside[0] == pytest.approx(centre + before) and inside[-1] == pytest.approx(centre + after)
    assert not np.any((times > 10.1 * NS) & (times < 13.9 * NS))


# -----------------------------------------------------------------------------
# Edge windows of the settling run
# -----------------------------------------------------------------------------

WINDOWS = [(0.0, 0.5 * NS), (0.82 * NS, 1.3 * NS), (4.82 * NS, 5.3 * NS)]


def test_check_windows_known_answer():
    loop.check_windows([0.1 * NS, 1.0 * NS, 1.3 * NS, 4.82 * NS, 5.0 * NS], WINDOWS, "fb rise")


@pytest.mark.parametrize("edges", [[1.0 * NS, 2.0 * NS], [1.31 * NS], [4.81 * NS, 5.0 * NS], [6.0 * NS]])
def test_check_windows_edge_outside_fails(edges):
    with pytest.raises(MeasureError, match="outside"):
        loop.check_windows(edges, WINDOWS, "fb rise")


def test_check_windows_without_edges_fails():
    with pytest.raises(MeasureError, match="no fb rise edge"):
        loop.check_windows([], WINDOWS, "fb rise")
    with pytest.raises(MeasureError):
        loop.check_windows([1.0 * NS], [], "fb rise")


def inside(time, windows):
    return any(start - 1e-15 <= time <= end + 1e-15 for start, end in windows)


def test_settling_windows_cover_the_edges():
    rising, t_close = loop.settling_edges(25)
    stop = rising[-1] + loop.T_REF / 2
    windows = loop.settling_windows(rising, t_close, rising[0] + loop.PUMP_ON, stop, RATIO)
    starts, ends = np.array(windows).T
    assert starts[0] == 0.0 and ends[-1] <= stop
    assert np.all(ends > starts) and np.all(starts[1:] > ends[:-1])
    fb = [loop.T_FIRST + k * loop.T_REF for k in range(loop.FIT_CYCLES + 28)]
    high = loop.FB_HIGH_CYCLES / RATIO * loop.T_REF
    for edge in rising + fb + [edge + high for edge in fb]:
        if edge < stop - 0.3 * NS:
            assert inside(edge - 180 * PS, windows) and inside(edge + 300 * PS, windows)
    for edge in loop.reference_falls(rising):
        assert inside(edge - 30 * PS, windows) and inside(min(edge + 120 * PS, stop), windows)
    # nothing between the edges, where the loop filter alone moves
    assert not inside(loop.T_FIRST + 2.5 * NS, windows)
    assert not inside(t_close + 2.5 * NS, windows)


def pace_points(lines):
    source = lines[1].split("pwl(")[1].rstrip(")").split()
    return np.array([float(value) for value in source[0::2]])


def test_window_lines_pace_each_window():
    times = pace_points(loop.window_lines(WINDOWS))
    assert times[0] == 0.0 and np.all(np.diff(times) > 0)
    for start, end in WINDOWS:
        within = times[(times >= start - 1e-15) & (times <= end + 1e-15)]
        assert within[-1] == pytest.approx(end)
        assert np.diff(within).max() <= loop.EDGE_PACE * (1 + 1e-6)
    assert all(inside(time, WINDOWS) for time in times)


def test_window_lines_fine_spans():
    fine = [(0.98 * NS, 1.06 * NS)]
    times = pace_points(loop.window_lines(WINDOWS, fine))
    assert np.all(np.diff(times) > 0)
    within = times[(times >= 0.98 * NS - 1e-15) & (times <= 1.06 * NS + 1e-15)]
    assert within[0] == pytest.approx(0.98 * NS) and within[-1] == pytest.approx(1.06 * NS)
    assert np.diff(within).max() <= loop.FINE_PACE * (1 + 1e-6)
    # no coarse point crowds the fine span's ends
    assert np.diff(times).min() >= loop.FINE_PACE * 0.9
    assert all(inside(time, WINDOWS) for time in times)


def test_fine_windows_follow_fb_to_the_reference():
    rising, t_close = loop.settling_edges(25)
    stop = rising[-1] + loop.T_REF / 2
    fine = loop.fine_windows(rising, stop)
    coarse = loop.settling_windows(rising, t_close, rising[0] + loop.PUMP_ON, stop, RATIO)
    # from the closing reference edge to 60 ps past the held grid, every 10 ps
    for edge in rising[2:-1]:
        for offset in np.arange(-20, loop.PHASE_STEP * 1e12 + 61, 10) * PS:
            assert inside(edge + offset, fine)
    assert all(inside(start, coarse) and inside(end, coarse) for start, end in fine)
    assert not inside(t_close + 1 * NS, fine)


# -----------------------------------------------------------------------------
# Filter nodes of the start point
# -----------------------------------------------------------------------------

NETLIST = """* cells
.subckt filt in out en vdd vss
Nhold  in en mid vss nmos_lvt l=20n nfin=1
Rfilt  mid gate {2meg*res_scale}
Cfilt  gate vss {1p*cap_scale}
Nsrc1  out gate vss vss nmos_lvt l=60n nfin=4
Nsrc2  out gate vss vss nmos_lvt l=60n nfin=4
Rload  out drain 1k
Ndrn   drain en vss vss nmos_lvt l=20n nfin=1
.ends
.subckt base iref out vdd vss
Rbase  iref gate 1meg
Cbase  gate vss 2p
Nm     out gate vss vss nmos_lvt l=100n nfin=2
.ends
"""

CORE = """.subckt pll_core a b c vdd vss
Xone   a b c vdd vss filt
Xtwo   a gate2 vdd vss base
.ends
"""


def test_filter_nodes_known_answer():
    pairs = loop.filter_nodes(NETLIST, CORE)
    assert sorted(pairs) == [("xcore.xone.gate", "xcore.xone.mid"), ("xcore.xtwo.gate", "xcore.a")]


def test_filter_nodes_skip_driven_nodes_and_ports():
    driven = NETLIST.replace("Nsrc2  out gate vss", "Nsrc2  gate gate vss")
    assert loop.filter_nodes(driven, CORE) == [("xcore.xtwo.gate", "xcore.a")]
    ported = NETLIST.replace(".subckt base iref out vdd vss", ".subckt base iref gate vdd vss")
    assert loop.filter_nodes(ported, CORE.replace("Xtwo   a gate2", "Xtwo   a b")) == [("xcore.xone.gate", "xcore.xone.mid")]
    assert loop.filter_nodes(NETLIST, ".subckt other a\n.ends\n") == []


DECK = """gorelock test deck
Vdd    vdd  0 0.7
Vband2   band2    0 0.7
Vc_rst_n     rst_n      0 pwl(0 0 3e-10 0.7)
Vsense a b 0
Atoana [dac_m1 dac_m0]
+      [Dac1 dac0] toanalog
Aother [x] [y] codeinv
Xcore  band2 dac1 vdd 0 pll_core
.model toanalog dac_bridge(out_low=0 out_high=0.7)
.model codeinv d_inverter(rise_delay=1e-12)
"""


def test_source_nodes_known_answer():
    assert loop.source_nodes(DECK) == {"v(vdd)", "v(band2)", "v(rst_n)", "v(dac1)", "v(dac0)"}


def test_source_nodes_without_sources():
    assert loop.source_nodes("title\nXcore a b pll_core\nRload a 0 1k\n") == set()


# -----------------------------------------------------------------------------
# Settings from the environment
# -----------------------------------------------------------------------------

ENVIRONMENT = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_DIR": "/tmp",
               "SIGNOFF_VDD": "0.7", "SIGNOFF_RATIO": "20"}


class Arguments:
    minutes = 5


def test_setup_known_answer(monkeypatch):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    setup = loop.setup_from_environment(Arguments())
    assert (setup["ratio"], setup["vdd"]) == (20, 0.7)


@pytest.mark.parametrize("ratio", ["twenty", "20.5", "25", "9", "nan", "inf", ""])
def test_setup_garbled_ratio_fails(monkeypatch, ratio):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_RATIO", ratio)
    with pytest.raises(MeasureError):
        loop.setup_from_environment(Arguments())


def test_setup_missing_ratio_fails(monkeypatch):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_RATIO")
    with pytest.raises(MeasureError, match="SIGNOFF_RATIO"):
        loop.setup_from_environment(Arguments())


# -----------------------------------------------------------------------------
# settling_figures
# -----------------------------------------------------------------------------

def test_settling_figures_known_answer():
    held = np.linspace(0, 1.5, loop.FIT_CYCLES + 1) * PS
    closed = np.concatenate([100 * PS * np.exp(-np.arange(30) / 3.0) + 3 * PS, np.full(30, 3 * PS)])
    wave, t_close = settling_wave(held, closed)
    figures = loop.settling_figures(SETUP, FIT, wave, t_close, 2000)
    expected = loop.settle_point(closed[:-1])[0]
    assert figures["settling_cycles"] == expected
    mean = 3 + 100 * np.exp(-np.arange(expected - 20, expected) / 3.0).mean()
    assert figures["phase_error_ps"] == pytest.approx(mean, abs=0.05)
    assert figures["fit_drift_ps"] == pytest.approx(1.5, abs=0.05)
    assert figures["held_cycles"] >= 20
    assert figures["dac_final_code"] == 2005
    assert figures["dac_travel_lsb"] == 5
    assert figures["first_skew_ps"] == pytest.approx(103, abs=0.05)
    assert figures["final_skew_ps"] == pytest.approx(3, abs=0.05)
    assert figures["final_swing_ps"] == pytest.approx(0, abs=0.05)
    assert figures["settling_swing_ps"] < loop.SWING_LIMIT * 1e12
    assert figures["settling_spur_dbc"] == pytest.approx(20 * np.log10(np.pi * SPUR_CYCLES), abs=0.3)


def test_settling_figures_sign_of_skew_and_drift():
    late, t_close = settling_wave(np.linspace(0, -2, loop.FIT_CYCLES + 1) * PS, np.full(40, 6 * PS))
    early, _ = settling_wave(np.linspace(0, 2, loop.FIT_CYCLES + 1) * PS, np.full(40, -6 * PS))
    late = loop.settling_figures(SETUP, FIT, late, t_close, 2000)
    early = loop.settling_figures(SETUP, FIT, early, t_close, 2000)
    assert late["settled_skew_ps"] == pytest.approx(6, abs=0.05)
    assert early["settled_skew_ps"] == pytest.approx(-6, abs=0.05)
    assert late["phase_error_ps"] == early["phase_error_ps"] == pytest.approx(6, abs=0.05)
    assert late["fit_drift_ps"] == pytest.approx(-2, abs=0.05)
    assert early["fit_drift_ps"] == pytest.approx(2, abs=0.05)


def test_settling_edges_clear_prime_and_close():
    rising, t_close = loop.settling_edges(5)
    fb = [loop.T_FIRST + k * loop.T_REF for k in range(loop.FIT_CYCLES + 4)]
    assert rising[0] == pytest.approx(fb[loop.FIT_CYCLES + 1] + loop.CLEAR_DELAY)
    assert rising[1] == pytest.approx(fb[loop.FIT_CYCLES + 2])
    assert rising[2] == pytest.approx(t_close) == pytest.approx(fb[loop.FIT_CYCLES + 3] - loop.PHASE_STEP)
    assert np.diff(rising[2:]) == pytest.approx(np.full(5, loop.T_REF))


def test_settling_figures_too_short_fails():
    wave, t_close = settling_wave(np.zeros(loop.FIT_CYCLES + 1), np.zeros(15))
    with pytest.raises(MeasureError):
        loop.settling_figures(SETUP, FIT, wave, t_close, 2000)


def test_settling_figures_missing_held_fb_edge_fails():
    wave, t_close = settling_wave(np.zeros(loop.FIT_CYCLES), np.zeros(40))
    with pytest.raises(MeasureError, match="held fb edges"):
        loop.settling_figures(SETUP, FIT, wave, t_close, 2000)


def test_settling_figures_missing_probe_fails():
    wave, t_close = settling_wave(np.zeros(loop.FIT_CYCLES + 1), np.zeros(40))
    del wave["v(xcore.xosc.dev)"]
    with pytest.raises(KeyError):
        loop.settling_figures(SETUP, FIT, wave, t_close, 2000)


# -----------------------------------------------------------------------------
# ten_cycle_figures
# -----------------------------------------------------------------------------

def ten_wave(skews, codes=(1990, 1993), vctrl=(0.36, 0.35), drop=None, extra=None):
    """A ten-cycle run: reference edges from `first`, fb edges `skews` later,
    the ring 20 periods a cycle (one edge dropped or added on request), and
    a priming cycle before it with fb 3 ps late."""
    first = 5 * NS
    ref = [first + k * loop.T_REF for k in range(loop.TEN_CYCLES + 2)]
    fb = [r + s for r, s in zip(ref, skews)]
    prime = [first - loop.T_REF, first - loop.T_REF + 3 * PS]
    osc = []
    for k in range(len(fb) - 1):
        osc += list(np.linspace(fb[k], fb[k + 1], RATIO + 1)[1:] - 30 * PS)
    # a ring edge wobble at the reference rate, so that the spur is measurable
    osc = [edge + 0.1 * PS * np.sin(2 * np.pi * index / RATIO) for index, edge in enumerate(osc) if index != drop]
    osc = list(np.linspace(prime[1], fb[0], RATIO + 1)[1:-1] - 30 * PS) + [fb[0] - 30 * PS] + osc
    if extra is not None:
        osc = sorted(osc + [extra])
    t = np.arange(0.0, fb[-1] + 0.5 * NS, GRID)
    level = np.interp(t, [ref[0], ref[-1]], vctrl)
    wave = {"time": t, "v(ref)": clock(t, [prime[0]] + ref, 2 * NS), "v(fb)": clock(t, [prime[1]] + fb, 1 * NS),
            "v(xcore.outp)": clock(t, osc, 80 * PS, edge=5 * PS), "v(xcore.vctrl)": level,
            "i(vdd)": np.full(t.size, -1e-3)}
    wave |= code_bits(t, [(0.0, codes[0]), (ref[5], codes[1])])
    return wave, first


CORRECTING = list(13 * PS * np.exp(-np.arange(loop.TEN_CYCLES + 2) / 3.0) + 3 * PS)


def test_ten_cycles_known_answer():
    wave, first = ten_wave(CORRECTING)
    figures = loop.ten_cycle_figures(SETUP, wave, first, 10 * PS)
    assert figures["ten_count_ok"] == 1
    assert figures["ten_sign_ok"] == 1
    assert figures["ten_first_skew_ps"] == pytest.approx(16, abs=0.05)
    assert figures["ten_dac_move_lsb"] == 3
    assert figures["ten_vctrl_move_mv"] == pytest.approx(10 * 9 / 11, abs=0.05)
    assert figures["power_mw"] == pytest.approx(VDD, rel=1e-6)


def test_ten_cycles_early_step_moves_down():
    skews = [-s for s in CORRECTING]
    wave, first = ten_wave(skews, codes=(1990, 1987), vctrl=(0.34, 0.35))
    figures = loop.ten_cycle_figures(SETUP, wave, first, -10 * PS)
    assert (figures["ten_count_ok"], figures["ten_sign_ok"]) == (1, 1)
    wave, first = ten_wave(skews, codes=(1990, 1993), vctrl=(0.34, 0.35))
    assert loop.ten_cycle_figures(SETUP, wave, first, -10 * PS)["ten_sign_ok"] == 0


def test_ten_cycles_a_missing_or_extra_ring_edge_fails():
    for change in ({"drop": 57}, {"extra": 5 * NS + 2.5 * loop.T_REF}):
        wave, first = ten_wave(CORRECTING, **change)
        figures = loop.ten_cycle_figures(SETUP, wave, first, 10 * PS)
        assert figures["ten_count_ok"] == 0


def test_ten_cycles_nine_counts_fail():
    wave, first = ten_wave(CORRECTING)
    late = wave["time"] > first + (loop.TEN_CYCLES - 0.3) * loop.T_REF
    wave["v(fb)"][late] = 0.0
    wave["v(ref)"][wave["time"] > first + (loop.TEN_CYCLES + 0.7) * loop.T_REF] = 0.0
    figures = loop.ten_cycle_figures(SETUP, wave, first, 10 * PS)
    assert figures["ten_count_ok"] == 0


def test_ten_cycles_overshoot_fails_either_way():
    skews = [16 * PS, 9 * PS, 0.0, -17 * PS, -9 * PS] + [-2 * PS] * 7
    wave, first = ten_wave(skews)
    figures = loop.ten_cycle_figures(SETUP, wave, first, 10 * PS)
    assert figures["ten_sign_ok"] == 0
    assert figures["ten_overshoot_ps"] == pytest.approx(17, abs=0.05)
    wave, first = ten_wave([-s for s in skews], codes=(1990, 1987), vctrl=(0.34, 0.35))
    figures = loop.ten_cycle_figures(SETUP, wave, first, -10 * PS)
    assert figures["ten_sign_ok"] == 0
    assert figures["ten_overshoot_ps"] == pytest.approx(17, abs=0.05)


def test_ten_cycles_small_overshoot_passes():
    skews = [16 * PS, 9 * PS, 2 * PS, -4 * PS, -5 * PS] + [-3 * PS] * 7
    wave, first = ten_wave(skews)
    figures = loop.ten_cycle_figures(SETUP, wave, first, 10 * PS)
    assert figures["ten_sign_ok"] == 1
    assert figures["ten_overshoot_ps"] == pytest.approx(5, abs=0.05)


@pytest.mark.parametrize("change", [{"codes": (1990, 1987)}, {"codes": (1990, 1990)}, {"vctrl": (0.35, 0.36)}])
def test_ten_cycles_wrong_direction_fails(change):
    wave, first = ten_wave(CORRECTING, **change)
    assert loop.ten_cycle_figures(SETUP, wave, first, 10 * PS)["ten_sign_ok"] == 0


def test_ten_cycles_growing_skew_fails():
    skews = [16 * PS + k * 0.5 * PS for k in range(loop.TEN_CYCLES + 2)]
    wave, first = ten_wave(skews)
    assert loop.ten_cycle_figures(SETUP, wave, first, 10 * PS)["ten_sign_ok"] == 0


def test_ten_cycles_too_few_reference_edges_fail():
    wave, first = ten_wave(CORRECTING)
    wave["v(ref)"][wave["time"] > first + 5.5 * loop.T_REF] = 0.0
    with pytest.raises(MeasureError, match="reference edges"):
        loop.ten_cycle_figures(SETUP, wave, first, 10 * PS)


# -----------------------------------------------------------------------------
# Output stage of the settling run
# -----------------------------------------------------------------------------

def test_output_stage_from_div_ext():
    text = loop.output_stage((loop.ROOT / "cells" / "div_ext.sp").read_text())
    assert text.startswith(".subckt div_ext_output fx fb vdd vss")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("N")}
    assert sorted(lines) == sorted(loop.OUTPUT_STAGE)
    assert lines["Nfn6"][2] == "vdd" and lines["Nfn8"][2] == "vss"
    assert text.count("{wire_cap}") == len(loop.OUTPUT_NETS)


def test_output_stage_missing_device_fails():
    source = (loop.ROOT / "cells" / "div_ext.sp").read_text().replace("Nop2 ", "Nxx2 ")
    with pytest.raises(MeasureError, match="Nop2"):
        loop.output_stage(source)


# -----------------------------------------------------------------------------
# Preset checks on the whole core
# -----------------------------------------------------------------------------

def test_next_preset_from_the_fitted_slope():
    assert loop.next_preset([(2000, 5.001e9)], 0.25e6, 5e9) == 1996
    assert loop.next_preset([(2000, 4.999e9)], 0.25e6, 5e9) == 2004


def test_next_preset_from_the_last_two_checks():
    checks = [(2000, 5.001e9), (1996, 5.0002e9)]
    assert loop.next_preset(checks, 0.25e6, 5e9) == 1995
    falling = [(2000, 5.001e9), (1996, 5.002e9)]
    assert loop.next_preset(falling, 0.25e6, 5e9) == 1996 - 8


def test_next_preset_clamps_to_the_dac():
    assert loop.next_preset([(10, 5.1e9)], 0.25e6, 5e9) == 0
    assert loop.next_preset([(4090, 4.9e9)], 0.25e6, 5e9) == loop.DAC_FULL


@pytest.mark.parametrize("checks, kdac", [([(2000, 5.001e9)], 0.0), ([(2000, np.nan)], 0.25e6),
                                          ([(2000, 5.001e9)], -0.25e6)])
def test_next_preset_bad_input_fails(checks, kdac):
    with pytest.raises(MeasureError):
        loop.next_preset(checks, kdac, 5e9)


def test_closest_check_in_either_order():
    near, far = {"frequency": 5.0001e9}, {"frequency": 4.9990e9}
    assert loop.closest_check({1990: far, 1992: near}, 5e9) == 1992
    assert loop.closest_check({1992: near, 1990: far}, 5e9) == 1992
    with pytest.raises(MeasureError):
        loop.closest_check({}, 5e9)


def core_checks(monkeypatch, frequency, firsts=None):
    """preset_run replaced by a core whose frequency is frequency(code)."""
    codes = []

    def run(bench, band, code, trim, tau, first=None, aim=None):
        codes.append(code)
        if firsts is not None:
            firsts.append((first, aim))
        return {"frequency": frequency(code), "vctrl": 0.35, "vref": 0.35, "fb_first": 5e-9}

    monkeypatch.setattr(loop, "preset_run", run)
    return codes


def test_preset_search_corrects_a_fit_error(monkeypatch):
    codes = core_checks(monkeypatch, lambda code: 5.0025e9 + 0.3e6 * (code - 2000))
    runs = loop.preset_search(None, {"band": 6, "code": 2000, "kdac": 0.25e6}, 8, 0.4e-9, 5e9)
    assert codes == list(runs) == [2000, 1990, 1992]
    assert loop.closest_check(runs, 5e9) == 1992


def test_preset_search_passes_the_first_check_on(monkeypatch):
    firsts = []
    core_checks(monkeypatch, lambda code: 5.0025e9 + 0.3e6 * (code - 2000), firsts)
    runs = loop.preset_search(None, {"band": 6, "code": 2000, "kdac": 0.25e6}, 8, 0.4e-9, 5e9)
    assert firsts[0] == (None, 5e9)
    assert [first for first, _ in firsts[1:]] == [runs[2000], runs[2000]]
    assert all(aim == 5e9 for _, aim in firsts)


def test_preset_search_keeps_a_close_first_check(monkeypatch):
    codes = core_checks(monkeypatch, lambda code: 5.0002e9 + 0.3e6 * (code - 2000))
    loop.preset_search(None, {"band": 6, "code": 2000, "kdac": 0.25e6}, 8, 0.4e-9, 5e9)
    assert codes == [2000]


def test_preset_search_stops_after_its_checks(monkeypatch):
    codes = core_checks(monkeypatch, lambda code: 5.0025e9 + 0.03e6 * (code - 2000))
    loop.preset_search(None, {"band": 6, "code": 2000, "kdac": 0.25e6}, 8, 0.4e-9, 5e9)
    assert len(codes) == loop.PRESET_CHECKS


RING_FIRST = 4.4 * NS


def preset_wave(frequency, stop, fb_first=RING_FIRST, change=None):
    """A preset check: the ring at `frequency` from 0.05 ns, or at `change`
    (time, frequency) from that time on, and fb rising at fb_first."""
    edges, time, period = [], 0.05 * NS, 1 / frequency
    while time < stop:
        edges.append(time)
        if change and time >= change[0]:
            period = 1 / change[1]
        time += period
    t = np.arange(0.0, stop, GRID)
    ring = np.array(edges)
    return {"time": t, "v(xcore.outp)": clock(t, ring, period / 2, edge=5 * PS),
            "v(fb)": clock(t, [fb_first], 1 * NS), "v(xcore.vctrl)": np.full(t.size, 0.36),
            "v(xcore.vref)": np.full(t.size, 0.35), "v(xcore.xdiv.n1)": t / NS}


def test_preset_figures_whole_window():
    figures = loop.preset_figures(SETUP, preset_wave(5.001e9, 5.3 * NS), 0.4 * NS)
    assert figures["frequency"] == pytest.approx(5.001e9, rel=1e-6)
    assert figures["fb_first"] == pytest.approx(RING_FIRST, abs=0.1 * PS)
    assert (figures["vctrl"], figures["vref"]) == (pytest.approx(0.36), pytest.approx(0.35))


def test_preset_figures_window_ends_at_the_end_given():
    # the ring speeds up after 3 ns, which only a window past 3 ns sees
    wave = preset_wave(5.0e9, 4.42 * NS, change=(3.0 * NS, 5.1e9))
    early = loop.preset_figures(SETUP, wave, 0.4 * NS, 2.9 * NS)
    assert early["frequency"] == pytest.approx(5.0e9, rel=1e-6)
    assert "fb_first" not in early
    assert loop.preset_figures(SETUP, wave, 0.4 * NS, 4.4 * NS)["frequency"] > 5.02e9


def test_preset_figures_run_shorter_than_its_window_fails():
    with pytest.raises(MeasureError, match="before its window"):
        loop.preset_figures(SETUP, preset_wave(5.0e9, 4.0 * NS), 0.4 * NS, 4.4 * NS)


class FakeBench:
    def __init__(self, waves, folder):
        self.setup, self.waves, self.stops, self.folder, self.asked = SETUP, list(waves), [], folder, []

    def name(self, kind):
        return kind

    def wave(self, name, text, cut=None, every_node=False):
        self.asked.append((cut is not None, every_node))
        return self.waves.pop(0)


def later_check(monkeypatch, tmp_path, frequencies, aim):
    """preset_run after a first check at 5.0013 GHz, with the ring of each
    run at the frequency given; returns the figures and the stops asked for."""
    bench = FakeBench([], tmp_path)
    first = {"frequency": 5.0013e9, "fb_first": RING_FIRST}

    def deck(setup, title, band, trim, code, gear, rising, stop, *rest):
        bench.stops.append(stop)
        bench.waves.append(preset_wave(frequencies[len(bench.stops) - 1], stop,
                                       fb_first=RING_FIRST * first["frequency"] / frequencies[len(bench.stops) - 1]))
        return ""

    monkeypatch.setattr(loop, "loop_deck", deck)
    return loop.preset_run(bench, 6, 2000, 8, 0.4 * NS, first, aim), bench, first


def test_later_check_stops_past_the_scaled_fb_edge(monkeypatch, tmp_path):
    figures, bench, first = later_check(monkeypatch, tmp_path, [5.0001e9], 5.0e9)
    end = RING_FIRST * 5.0013e9 / 5.0e9
    assert bench.stops == [pytest.approx(end + loop.PRESET_TAIL)]
    assert bench.asked == [(False, True)]
    assert figures["frequency"] == pytest.approx(5.0001e9, rel=1e-6)
    assert figures["fb_first"] == pytest.approx(RING_FIRST * 5.0013e9 / 5.0001e9)

    # the state a TEN_LEAD before the scaled edge, every node, on the 1 ps grid
    state = figures["state"]
    assert figures["fb_first"] - loop.TEN_LEAD - GRID < state["time"] <= figures["fb_first"] - loop.TEN_LEAD
    assert state["levels"]["v(xcore.xdiv.n1)"] == pytest.approx(state["time"] / NS)
    assert "time" not in state["levels"]


def test_later_check_far_off_its_aim_runs_again_whole(monkeypatch, tmp_path):
    figures, bench, first = later_check(monkeypatch, tmp_path, [5.02e9, 5.02e9], 5.0e9)
    assert bench.stops == [pytest.approx(RING_FIRST * 5.0013e9 / 5.0e9 + loop.PRESET_TAIL), loop.preset_stop(SETUP)]
    assert bench.asked == [(False, True), (True, True)]
    assert figures["fb_first"] == pytest.approx(RING_FIRST * 5.0013e9 / 5.02e9, abs=0.1 * PS)
    assert figures["state"]["time"] == pytest.approx(figures["fb_first"] - loop.TEN_LEAD, abs=GRID)


def test_preset_check_keeps_only_its_probes_on_disc(monkeypatch, tmp_path):
    later_check(monkeypatch, tmp_path, [5.0001e9], 5.0e9)
    kept = loop.measure.read_raw(tmp_path / "preset.raw")
    assert sorted(kept) == sorted(["time", "v(fb)", "v(xcore.outp)", "v(xcore.vctrl)", "v(xcore.vref)"])


# -----------------------------------------------------------------------------
# Lock detector quiet time
# -----------------------------------------------------------------------------

CONSTANTS = {"DWELL": 16, "LAST_GEAR": 4, "LOSS_HOLDOFF": 64}


def test_quiet_cycles_known_answer():
    assert loop.quiet_cycles(3, CONSTANTS) == 80
    assert loop.quiet_cycles(0, CONSTANTS) == 128


def test_settling_run_longer_than_the_quiet_time_fails():
    with pytest.raises(MeasureError, match="faster"):
        loop.settling_length(None, 20, 8, 4, 0, CONSTANTS)


@pytest.mark.parametrize("record, expected", [
    (np.concatenate([np.linspace(100, 2, 20), np.full(60, 2.0)]), 39 + loop.SETTLING_MARGIN),
    (np.concatenate([np.linspace(100, 0, 20), 12.0 * np.sin(2 * np.pi * np.arange(60) / 10)]), loop.SETTLING_CAP),
])
def test_settling_length_follows_the_model(monkeypatch, record, expected):
    monkeypatch.setattr(loop.model, "step_response", lambda *arguments, **keywords: record * PS)
    assert loop.settling_length(None, 20, 8, 3, 0, CONSTANTS) == expected


# -----------------------------------------------------------------------------
# Model start
# -----------------------------------------------------------------------------

def test_model_start_takes_the_settling_oscillator():
    from gorelock import model
    params = model.Parameters.from_json(loop.ROOT / "tests" / "cases" / "model_design_point.json")
    ratio = sorted(params.band)[-1]
    # 3.4 LSB fast at the anchored code, vctrl at the OTA's rest
    rest = model.Ota(params.r_linear, params.r_ohm).rest()
    lock = ratio * params.f_ref - params.kv[ratio] * rest
    anchored = {"code": params.code[ratio] - 7, "frequency": lock + 3.4 * params.kdac[ratio]}
    shifted, offset = loop.model_start(params, ratio, anchored, params.code[ratio] - 4)
    assert shifted.code[ratio] == params.code[ratio] - 7
    assert shifted.frequency[ratio] == anchored["frequency"]
    assert shifted.kdac == params.kdac and params.code[ratio] != shifted.code[ratio]
    assert model.lock_code(shifted, ratio) == pytest.approx(params.code[ratio] - 10.4)
    assert offset == 6


# -----------------------------------------------------------------------------
# Ratios of the ten-cycle run
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text, expected", [("10,20", {10, 20}), ("20", {20}), (" 20 , 10", {10, 20}),
                                            ("15,15", {15})])
def test_ten_cycle_ratios_known_answer(text, expected):
    assert loop.ten_cycle_ratios(text) == expected


@pytest.mark.parametrize("text", ["7", "21", "x", "", ",", "20,", "10;20", "20.0", "-10", "1e1", "10,x"])
def test_ten_cycle_ratios_garbled_fail(text):
    with pytest.raises(MeasureError, match="--ten-cycles-at"):
        loop.ten_cycle_ratios(text)


@pytest.mark.parametrize("value", ["7", "x", ""])
def test_garbled_ten_cycle_ratios_stop_the_bench(value):
    import subprocess
    done = subprocess.run([sys.executable, str(loop.ROOT / "benches" / "loop.py"), "--ten-cycles-at", value],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert done.returncode != 0
    assert "--ten-cycles-at" in done.stderr and done.stdout == ""


class FakeParams:
    band, code, frequency = {20: 6, 10: 1}, {20: 2600, 10: 1730}, {20: 5e9, 10: 2.5e9}
    kdac, kv = {20: 364e3, 10: 186e3}, {20: 1.9e9, 10: 1.0e9}
    notes = {"ota_rest_v": 0.005, "oscillator_tau_s": 1e-9}

    def to_json(self, path):
        pass


def bench_outputs(monkeypatch, capsys, tmp_path, ratio, arguments):
    """Lines printed by the bench's main with every simulation stood in."""
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_RATIO", str(ratio))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["loop.py"] + arguments)
    check = {"frequency": ratio * loop.F_REF, "vctrl": 0.35, "vref": 0.345, "fb_first": 4 * NS,
             "state": {"time": 3 * NS, "levels": {}}}
    settled = {"settled_skew_ps": -2.0, "dac_final_code": 2600, "settled_vctrl_v": 0.35, "ref_delay_ps": 15.0,
               "skews": np.linspace(100, 0, 40) * PS}
    ten = {"ten_count_ok": 1, "ten_sign_ok": 1, "spur_dbc": -60.0, "power_mw": 1.0}
    monkeypatch.setattr(loop, "build_rtl", lambda setup: None)
    monkeypatch.setattr(loop.spice, "kit_cells", lambda cells: "")
    monkeypatch.setattr(loop.fit, "fit_corner", lambda setup, ratios: FakeParams())
    monkeypatch.setattr(loop.model, "trim_code", lambda *arguments: (8, False))
    monkeypatch.setattr(loop, "preset_search", lambda bench, osc, *rest: {osc["code"]: check})
    monkeypatch.setattr(loop, "model_start", lambda params, ratio, anchored, start: (params, 0))
    monkeypatch.setattr(loop, "settling_length", lambda *arguments: 40)
    monkeypatch.setattr(loop, "settling_run", lambda *arguments: ({}, 53 * NS))
    monkeypatch.setattr(loop, "settling_figures", lambda *arguments: dict(settled))
    monkeypatch.setattr(loop.model, "step_response", lambda *arguments, **keywords: np.linspace(100, 0, 40) * PS)
    monkeypatch.setattr(loop, "ten_cycle_run", lambda *arguments: ({}, 60 * NS))
    monkeypatch.setattr(loop, "ten_cycle_figures", lambda *arguments: dict(ten))
    loop.main()
    return {line.split(" = ")[0] for line in capsys.readouterr().out.splitlines() if " = " in line}


@pytest.mark.parametrize("ratio, arguments, runs", [(20, [], True), (10, [], True), (20, ["--ten-cycles-at", "20"], True),
                                                    (10, ["--ten-cycles-at", "20"], False),
                                                    (20, ["--ten-cycles-at", "10"], False)])
def test_ten_cycle_run_only_at_the_listed_ratios(monkeypatch, capsys, tmp_path, ratio, arguments, runs):
    names = bench_outputs(monkeypatch, capsys, tmp_path, ratio, arguments)
    assert ("ten_count_ok" in names) == runs and ("spur_dbc" in names) == runs and ("power_mw" in names) == runs
    assert ("ten_cpu_s" in names) == runs
    assert "settling_cpu_s" in names and "model_error_pct" in names and "cpu_s" in names


# -----------------------------------------------------------------------------
# Watched runs
# -----------------------------------------------------------------------------

NAMES = ["time", "v(a)", "i(vdd)"]


def raw_table(points):
    t = np.arange(points) * PS
    return np.column_stack([t, 2 * t / PS, -t / PS])


def test_write_raw_reads_back(tmp_path):
    loop.write_raw(tmp_path / "x.raw", "title", NAMES, raw_table(5))
    wave = loop.measure.read_raw(tmp_path / "x.raw")
    assert wave["v(a)"] == pytest.approx([0, 2, 4, 6, 8])
    assert wave["i(vdd)"][-1] == pytest.approx(-4)


def test_raw_points_of_a_file_still_being_written(tmp_path):
    path = tmp_path / "x.raw"
    loop.write_raw(path, "title", NAMES, raw_table(5))
    path.write_bytes(path.read_bytes()[:-12])
    names, table = loop.raw_points(path)
    assert names == NAMES and table.shape == (4, 3)
    assert table[-1] == pytest.approx([3 * PS, 6, -3])


def test_raw_points_before_the_data(tmp_path):
    assert loop.raw_points(tmp_path / "none.raw") is None
    path = tmp_path / "x.raw"
    path.write_text("Title: x\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n")
    assert loop.raw_points(path) is None


def test_raw_points_without_time_fails(tmp_path):
    path = tmp_path / "x.raw"
    loop.write_raw(path, "title", ["v(a)", "v(b)"], raw_table(3)[:, 1:])
    with pytest.raises(MeasureError, match="no time"):
        loop.raw_points(path)


FAKE_NGSPICE = '''#!{python}
import sys, time
from pathlib import Path
sys.path.insert(0, {benches!r})
import numpy as np
import loop
names = ["time", "v(a)"]
raw = Path(sys.argv[sys.argv.index("-r") + 1])
print({log!r})
sys.stdout.flush()
header = "Title: fake\\nNo. Variables: 2\\nNo. Points: 0\\nVariables:\\n\\t0\\ttime\\ttime\\n\\t1\\tv(a)\\tvoltage\\nBinary:\\n"
with raw.open("wb") as output:
    output.write(header.encode())
    for k in range({points}):
        output.write(np.array([k * 1e-12, float(k)], dtype="<f8").tobytes())
        output.flush()
        time.sleep({pause})
sys.exit({code})
'''


def fake_ngspice(monkeypatch, tmp_path, points, pause, code=0, log="fake run"):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable, benches=str(loop.ROOT / "benches"), log=log,
                                          points=points, pause=pause, code=code))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{loop.os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setattr(loop, "WATCH_POLL", 0.05)


def reaches(level):
    """A cut 5 ps after v(a) first reaches `level`."""
    def cut(wave):
        above = np.flatnonzero(wave["v(a)"] >= level)
        if above.size == 0 or wave["time"][-1] < wave["time"][above[0]] + 5 * PS:
            return None
        return wave["time"][above[0]] + 5 * PS
    return cut


def test_watched_run_stops_where_the_cut_says(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, points=100000, pause=0.001)
    wave = loop.watched_run(tmp_path, "run", "title\n.end\n", reaches(30), 1)
    assert wave["time"][-1] == pytest.approx(35 * PS)
    assert wave["v(a)"][-1] == 35
    assert "Stopped by the bench" in (tmp_path / "run.log").read_text()
    assert loop.measure.read_raw(tmp_path / "run.raw")["v(a)"].size == 36


def test_watched_run_cut_after_a_run_that_ended(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, points=60, pause=0)
    wave = loop.watched_run(tmp_path, "run", "title\n.end\n", reaches(30), 1)
    assert wave["time"][-1] == pytest.approx(35 * PS)


def test_watched_run_without_a_cut_keeps_the_whole_run(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, points=60, pause=0)
    wave = loop.watched_run(tmp_path, "run", "title\n.end\n", reaches(100), 1)
    assert wave["v(a)"].size == 60


@pytest.mark.parametrize("code, log, match", [(1, "fake run", "exited with 1"),
                                              (0, "Error: timestep too small", "aborted"),
                                              (0, "Error: unknown subckt", "unknown subckt")])
def test_watched_run_failed_run_fails(monkeypatch, tmp_path, code, log, match):
    fake_ngspice(monkeypatch, tmp_path, points=20, pause=0, code=code, log=log)
    with pytest.raises(MeasureError, match=match):
        loop.watched_run(tmp_path, "run", "title\n.end\n", reaches(100), 1)


def test_watched_run_without_a_transient_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, points=0, pause=0)
    with pytest.raises(MeasureError, match="no transient"):
        loop.watched_run(tmp_path, "run", "title\n.end\n", reaches(100), 1)


def test_first_fb_cut_known_answer():
    wave = preset_wave(5.0e9, 5.3 * NS)
    cut = loop.first_fb_cut(SETUP)
    assert cut(wave) == pytest.approx(RING_FIRST + loop.PRESET_TAIL, abs=0.1 * PS)
    early = {name: values[wave["time"] < RING_FIRST + 10 * PS] for name, values in wave.items()}
    assert cut(early) is None
    before = {name: values[wave["time"] < 4.0 * NS] for name, values in wave.items()}
    assert cut(before) is None


def test_first_fb_cut_keeps_the_figures():
    wave = preset_wave(5.0e9, 5.3 * NS, change=(3.0 * NS, 5.01e9))
    stop = loop.first_fb_cut(SETUP)(wave)
    cut = {name: values[wave["time"] <= stop] for name, values in wave.items()}
    assert loop.preset_figures(SETUP, cut, 0.4 * NS) == loop.preset_figures(SETUP, wave, 0.4 * NS)


SETTLING = np.concatenate([100 * PS * np.exp(-np.arange(30) / 3.0) + 3 * PS, np.full(30, 3 * PS)])


def test_settled_cut_half_a_cycle_past_the_settling_point():
    wave, t_close = settling_wave(np.zeros(loop.FIT_CYCLES + 1), SETTLING)
    end = loop.settle_point(SETTLING)[0]
    assert end < SETTLING.size - 5
    assert loop.settled_cut(SETUP, t_close)(wave) == pytest.approx(t_close + (end + 0.5) * loop.T_REF)


def test_settled_cut_waits_for_the_settling_point():
    wave, t_close = settling_wave(np.zeros(loop.FIT_CYCLES + 1), SETTLING)
    end = loop.settle_point(SETTLING)[0]
    short = {name: values[wave["time"] < t_close + end * loop.T_REF] for name, values in wave.items()}
    assert loop.settled_cut(SETUP, t_close)(short) is None


@pytest.mark.parametrize("closed", [np.full(60, 3 * PS) + 0.15 * PS * np.arange(60),
                                    np.tile([6 * PS, -6 * PS], 30)])
def test_settled_cut_never_on_a_loop_that_does_not_settle(closed):
    wave, t_close = settling_wave(np.zeros(loop.FIT_CYCLES + 1), closed)
    assert loop.settled_cut(SETUP, t_close)(wave) is None


def test_settled_cut_keeps_the_judged_figures():
    wave, t_close = settling_wave(np.linspace(0, 1.5, loop.FIT_CYCLES + 1) * PS, SETTLING)
    stop = loop.settled_cut(SETUP, t_close)(wave)
    cut = {name: values[wave["time"] <= stop] for name, values in wave.items()}
    whole = loop.settling_figures(SETUP, FIT, wave, t_close, 2000)
    short = loop.settling_figures(SETUP, FIT, cut, t_close, 2000)
    for name in ("held_cycles", "phase_error_ps", "settled_skew_ps", "settling_drift_ps", "settling_swing_ps",
                 "settling_cycles", "settling_spur_dbc", "dac_travel_lsb", "dac_final_code", "settled_vctrl_v",
                 "first_skew_ps", "ref_delay_ps", "fit_drift_ps"):
        assert short[name] == whole[name], name
    assert short["skews"] == pytest.approx(whole["skews"])
    assert short["settling_run_cycles"] == short["settling_cycles"] < whole["settling_run_cycles"]


# -----------------------------------------------------------------------------
# State of a preset check and the ten-cycle run that resumes it
# -----------------------------------------------------------------------------

def test_state_at_known_answer():
    t = np.arange(10) * PS
    wave = {"time": t, "v(a)": 2 * t, "v(xcore.n#int)": t, "i(vdd)": t}
    state = loop.state_at(wave, 4.5 * PS)
    assert state == {"time": pytest.approx(4 * PS), "levels": {"v(a)": pytest.approx(8 * PS)}}


@pytest.mark.parametrize("when", [-1 * PS, 9 * PS, 20 * PS])
def test_state_at_outside_the_run_fails(when):
    t = np.arange(10) * PS
    with pytest.raises(MeasureError, match="to resume from"):
        loop.state_at({"time": t, "v(a)": t}, when)


def test_save_more_on_continuation_lines():
    text = "title\n.save v(a) v(b)\n.tran 1p 1n\n.end\n"
    nodes = ["v(b)"] + [f"v(n{k})" for k in range(25)]
    lines = loop.save_more(text, nodes).splitlines()
    assert lines[1] == ".save v(a) v(b)"
    assert lines[2].split() == ["+"] + [f"v(n{k})" for k in range(20)]
    assert lines[3].split() == ["+"] + [f"v(n{k})" for k in range(20, 25)]
    assert lines[4] == ".tran 1p 1n"


def test_save_more_without_a_save_line_fails():
    with pytest.raises(MeasureError, match=".save"):
        loop.save_more("title\n.end\n", ["v(a)"])


DECK_SETUP = {"vdd": VDD, "ratio": RATIO, "header": "h.spice", "netlist": "c.spice", "vvp": "a.vvp"}
CONTROL_PINS = (["band2", "band1", "band0", "trim3", "trim2", "trim1", "trim0", "ratio4", "ratio3", "ratio2",
                 "ratio1", "ratio0", "cp_en", "stby", "div_rst", "out_en"] + [f"dac{n}" for n in range(11, -1, -1)])


def test_loop_deck_drives_every_control_through_a_kit_inverter():
    text = loop.loop_deck(DECK_SETUP, "preset", 6, 9, 2602, 2, [], 5 * NS, None, None, 0.5 * NS, ["v(fb)"])
    driven = loop.source_nodes(text)
    for pin in CONTROL_PINS:
        assert f"v({pin})" not in driven, pin
        assert re.search(rf"(?m)^X\S+\s+0 vlog \S+ {pin} INVx[12]_ASAP7_75t_R$", text), pin
    assert re.search(r"(?m)^Xband2\s+0 vlog band_n2 band2 INVx2", text)


def test_settling_controls_drive_every_pin_that_reaches_a_device():
    lines = loop.settling_controls(DECK_SETUP, 9)
    driven = loop.source_nodes("\n".join(lines))
    for pin in ["trim3", "trim2", "trim1", "trim0", "stby", "div_rst"]:
        assert f"v({pin})" not in driven and any(re.search(rf"0 vlog \S+ {pin} INVx1", line) for line in lines), pin
    held = {f"v({pin})" for pin in ["band2", "band1", "band0", "ratio4", "ratio3", "ratio2", "ratio1", "ratio0", "out_en"]}
    assert held <= driven
    assert "Vtrimn3    trim_n3 0 0" in lines and "Vtrimn0    trim_n0 0 0" in lines


def test_loop_deck_codes_and_pump_enable_levels():
    text = loop.loop_deck(DECK_SETUP, "preset", 6, 9, 2602, 2, [], 5 * NS, None, None, 0.5 * NS, ["v(fb)"])
    # the sources sit at the inverse of each pin
    assert re.search(r"(?m)^Vbandn2\s+band_n2 0 0$", text) and re.search(r"(?m)^Vbandn0\s+band_n0 0 0.7$", text)
    assert re.search(r"(?m)^Vtrimn3\s+trim_n3 0 0$", text) and re.search(r"(?m)^Vtrimn2\s+trim_n2 0 0.7$", text)
    assert re.search(r"(?m)^Vstbyn\s+stby_n\s+0 0.7$", text) and re.search(r"(?m)^Vout_enn\s+out_en_n\s+0 0$", text)
    enable = re.search(r"(?m)^Vcp_enn\s+cp_en_n\s+0 pwl\((.*)\)$", text).group(1).split()
    assert [float(value) for value in enable] == pytest.approx([0, VDD, 0.5 * NS, VDD, 0.52 * NS, 0])


def test_loop_deck_resumed_has_no_kick_and_no_release():
    kicked = loop.loop_deck(DECK_SETUP, "ten", 6, 9, 2602, 2, [1 * NS], 5 * NS, 1 * NS, 1 * NS, 0.5 * NS, ["v(fb)"])
    resumed = loop.loop_deck(DECK_SETUP, "ten", 6, 9, 2602, 2, [1 * NS], 5 * NS, 1 * NS, 1 * NS, 0.5 * NS,
                             ["v(fb)"], release=None, kick=False)
    assert ".ic v(xcore.outp)=0" in kicked and "xcore.outp" not in resumed
    assert re.search(r"(?m)^Vrsti\s+rsti\s+0 pwl", kicked)
    assert re.search(r"(?m)^Vrsti\s+rsti\s+0 0.7$", resumed)


class ResumingBench:
    setup = DECK_SETUP

    def name(self, kind):
        return kind

    def resumed(self, name, text, levels):
        self.text, self.levels = text, levels
        return {}


def test_ten_cycle_run_resumes_the_preset_state_at_the_settled_vctrl():
    bench = ResumingBench()
    state = {"time": 3.4 * NS, "levels": {"v(xcore.vctrl)": 0.352, "v(xcore.outp)": 0.1}}
    _, first = loop.ten_cycle_run(bench, 6, 9, 2600, state, 1.0 * NS, -12 * PS, 0.3481, 20 * PS)
    assert first == pytest.approx(1.0 * NS + loop.T_REF + 12 * PS - 20 * PS)
    assert bench.levels == {"v(xcore.vctrl)": 0.3481, "v(xcore.outp)": 0.1}
    assert state["levels"]["v(xcore.vctrl)"] == 0.352
    assert ".ic v(xcore.outp)=0" not in bench.text and re.search(r"(?m)^Vrsti\s+rsti\s+0 0.7$", bench.text)
    edges = loop.reference_pwl([1.0 * NS - 20 * PS] + [first + k * loop.T_REF for k in range(loop.TEN_CYCLES + 2)],
                               1.0 * NS + (loop.TEN_CYCLES + 1) * loop.T_REF + 0.3 * NS, VDD)
    assert f"Vref   refsrc 0 {edges}" in bench.text


# -----------------------------------------------------------------------------
# Settling run made again after a stopped run
# -----------------------------------------------------------------------------

def test_retry_after_a_stopped_run(capsys):
    calls = []

    def attempt(shift):
        calls.append(shift)
        if shift == 0.0:
            raise MeasureError("the log shows an aborted run (timestep too small)")
        return "wave", shift

    assert loop.with_retry(attempt, (0.0, 1 * PS)) == ("wave", 1 * PS)
    assert calls == [0.0, 1 * PS]
    assert "settling_retry_shift_ps = 1" in capsys.readouterr().out


def test_retry_not_made_for_other_faults():
    calls = []

    def attempt(shift):
        calls.append(shift)
        raise MeasureError("fewer than 2 fb edges")

    with pytest.raises(MeasureError, match="fewer than 2"):
        loop.with_retry(attempt, (0.0, 1 * PS))
    assert calls == [0.0]


def test_retry_raises_when_the_second_run_stops_too():
    def attempt(shift):
        raise MeasureError(f"the log shows an aborted run (shift {shift * 1e12:g} ps)")

    with pytest.raises(MeasureError, match="shift 1 ps"):
        loop.with_retry(attempt, (0.0, 1 * PS))


def test_first_run_kept_when_it_finishes():
    assert loop.with_retry(lambda shift: shift + 5, (0.0, 1 * PS)) == 5


def test_windows_moved_later():
    assert loop.moved([(1 * NS, 2 * NS), (3 * NS, 4 * NS)], 1 * PS) == [(1 * NS + PS, 2 * NS + PS),
                                                                       (3 * NS + PS, 4 * NS + PS)]

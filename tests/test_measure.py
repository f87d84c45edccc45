# =============================================================================
# test_measure.py    known-answer tests for gorelock.measure
# =============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from gorelock import measure
from gorelock.measure import (MeasureError, band_figures, check_run, crossings, held_cycles,
                              parse_figures, phase_error, pulse_widths, read_wrdata,
                              require_figures, runt_excursions, shortest_pulse_fraction, skew_per_cycle,
                              spur_dbc, supply_power)

CASES = Path(__file__).parent / "cases"

PS   = 1e-12
NS   = 1e-9
FREF = 250e6


# -----------------------------------------------------------------------------
# read_wrdata
# -----------------------------------------------------------------------------

def test_wrdata_tran_written_by_ngspice():
    columns = read_wrdata(CASES / "wrdata_tran.dat", ["time", "v(a)", "v(in)", "i(vdd)"])
    assert list(columns) == ["time", "v(a)", "v(in)", "i(vdd)"]
    assert columns["time"].size == 35
    assert columns["time"][0] == 0.0
    assert columns["time"][-1] == pytest.approx(60 * PS)
    assert columns["v(in)"][16] == pytest.approx(0.7)
    assert np.all(columns["i(vdd)"] == pytest.approx(-7e-4))


def test_wrdata_ac_pairs_become_complex():
    columns = read_wrdata(CASES / "wrdata_ac.dat", ["frequency", "v(a)"])
    assert columns["v(a)"].dtype.kind == "c"
    expected = 1 / (1 + 2j * np.pi * columns["frequency"] * 1e3 * 10e-15)
    assert np.allclose(columns["v(a)"], expected, rtol=1e-6)


def write(path, text):
    path.write_text(text)
    return path


GOOD = " time v(a)\n 0 0.1\n 1e-12 0.2\n 2e-12 0.3\n"


def test_wrdata_small_file(tmp_path):
    columns = read_wrdata(write(tmp_path / "a.dat", GOOD), ["v(a)"])
    assert columns["v(a)"].tolist() == [0.1, 0.2, 0.3]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" 0 0.1\n 1e-12 0.2\n", "no header"),
    (" time v(a)\n 0 0.1\n 1e-12 abc\n", "not numeric"),
    (" time v(a)\n 0 0.1\n 1e-12\n", "columns"),
    (" time v(a)\n 0 0.1 0.3\n 1e-12 0.2\n", "columns"),
    (" time v(a)\n 0 0.1\n", "fewer than 2"),
    (" time v(a)\n", "fewer than 2"),
    (" time v(a)\n 0 0.1\n 1e-12 nan\n", "not finite"),
    (" time v(a) v(a)\n 0 0.1 0.1\n 1e-12 0.2 0.2\n", "twice"),
    (" time v(a)\n 0 0.1\n 1e-12 0.2\n time v(a)\n 0 0.1\n", "not numeric"),
])
def test_wrdata_garbled_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(write(tmp_path / "bad.dat", text))


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        read_wrdata(tmp_path / "absent.dat")


def test_wrdata_requested_name_absent(tmp_path):
    with pytest.raises(MeasureError, match="no column v\\(b\\)"):
        read_wrdata(write(tmp_path / "a.dat", GOOD), ["v(a)", "v(b)"])


# -----------------------------------------------------------------------------
# crossings
# -----------------------------------------------------------------------------

def sine(frequency=1e9, points=2001, cycles=3):
    t = np.linspace(0, cycles / frequency, points)
    return t, np.sin(2 * np.pi * frequency * t)


def test_crossings_sine_levels_and_edges():
    t, v = sine()
    rises = crossings(t, v, 0.5, "rise")
    falls = crossings(t, v, 0.5, "fall")
    assert rises == pytest.approx(np.array([1, 13, 25]) / 12 * NS, abs=0.01 * PS)
    assert falls == pytest.approx(np.array([5, 17, 29]) / 12 * NS, abs=0.01 * PS)


def test_crossings_exact_interpolation():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 0.0, 2.0, 2.0, 0.0]
    assert crossings(t, v, 1.0, "rise").tolist() == [1.5]
    assert crossings(t, v, 1.0, "fall").tolist() == [3.5]
    assert crossings(t, v, 0.5, "rise").tolist() == [1.25]
    assert crossings(t, v, 0.5, "fall").tolist() == [3.75]


def test_crossings_none_is_empty():
    assert crossings([0.0, 1.0], [0.0, 0.1], 0.5, "rise").size == 0


def test_crossings_real_file():
    columns = read_wrdata(CASES / "wrdata_tran.dat")
    assert crossings(columns["time"], columns["v(in)"], 0.35, "rise") == pytest.approx([12.5 * PS])
    assert crossings(columns["time"], columns["v(in)"], 0.35, "fall") == pytest.approx([37.5 * PS])


@pytest.mark.parametrize("t, v, level, edge", [
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0], [0], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, np.nan, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], "half", "rise"),
    ([0, 1, 2], ["a", "b", "c"], 0.5, "rise"),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]], 0.5, "rise"),
])
def test_crossings_bad_input_fails(t, v, level, edge):
    with pytest.raises(MeasureError):
        crossings(t, v, level, edge)


# -----------------------------------------------------------------------------
# skew_per_cycle, held_cycles, phase_error
# -----------------------------------------------------------------------------

def reference(cycles=50):
    return np.arange(cycles) * 4 * NS


def test_skew_sign():
    ref = reference(5)
    assert skew_per_cycle(ref, ref + 5 * PS) == pytest.approx([5 * PS] * 5)
    assert skew_per_cycle(ref, ref - 5 * PS) == pytest.approx([-5 * PS] * 5)


def test_skew_takes_nearest_edge():
    ref = np.array([10.0, 20.0, 30.0])
    fb = np.array([9.0, 12.0, 21.5, 27.0, 29.0, 33.0])
    assert skew_per_cycle(ref, fb).tolist() == [-1.0, 1.5, -1.0]
    assert skew_per_cycle(fb, ref).tolist() == [1.0, -2.0, -1.5, 3.0, 1.0, -3.0]


@pytest.mark.parametrize("ref, fb", [
    ([], [1.0]),
    ([1.0], []),
    ([2.0, 1.0], [1.0]),
    ([1.0, 1.0], [1.0]),
    ([1.0], [np.inf]),
])
def test_skew_bad_edges_fail(ref, fb):
    with pytest.raises(MeasureError):
        skew_per_cycle(ref, fb)


def locked(cycles=50, ratio=10, skew=3 * PS):
    ref = reference(cycles)
    fb = ref + skew
    osc = np.arange(-1, cycles * ratio + 1) * (4 * NS / ratio) - 50 * PS
    return ref, fb, osc


def test_held_all_cycles():
    ref, fb, osc = locked()
    # the first feedback edge has no previous one and the last reference edge is left out
    assert held_cycles(ref, fb, osc, 10) == 48


def test_held_without_last_feedback_edge():
    ref, fb, osc = locked()
    assert held_cycles(ref, fb[:-1], osc, 10) == 48


def test_held_wrong_ratio():
    ref, fb, osc = locked()
    assert held_cycles(ref, fb, osc, 5) == 0
    assert held_cycles(ref, fb, osc, 20) == 0
    assert held_cycles(ref, fb, osc, 11) == 0


@pytest.mark.parametrize("offset", [25 * PS, -25 * PS])
def test_held_stops_at_skew_outside_window(offset):
    ref, fb, osc = locked()
    fb[40] += offset
    assert held_cycles(ref, fb, osc, 10) == 8


def test_held_window_edge():
    ref, fb, osc = locked(skew=0.0)
    fb[45] += 19 * PS
    assert held_cycles(ref, fb, osc, 10) == 48
    fb[45] += 2 * PS
    assert held_cycles(ref, fb, osc, 10) == 3
    assert held_cycles(ref, fb, osc, 10, window=22 * PS) == 48


def test_held_stops_at_extra_oscillator_edge():
    ref, fb, osc = locked()
    osc = np.sort(np.append(osc, 30 * 4 * NS - 100 * PS))
    assert held_cycles(ref, fb, osc, 10) == 18


def test_held_stops_at_missing_oscillator_edge():
    ref, fb, osc = locked()
    osc = np.delete(osc, 300)
    assert held_cycles(ref, fb, osc, 10) == 18


def test_held_stops_at_extra_feedback_edge():
    ref, fb, osc = locked()
    fb = np.sort(np.append(fb, 44 * 4 * NS + 2 * NS))
    assert held_cycles(ref, fb, osc, 10) == 3


def test_held_last_cycle_failing_is_zero():
    ref, fb, osc = locked()
    fb[48] += 100 * PS
    assert held_cycles(ref, fb, osc, 10) == 0


@pytest.mark.parametrize("change", [
    {"ratio": 0}, {"ratio": 10.5}, {"ratio": True}, {"ratio": "10"},
    {"window": 0.0}, {"window": -1e-12}, {"window": np.nan},
    {"ref": []}, {"ref": [0.0]}, {"fb": []}, {"osc": []},
])
def test_held_bad_input_fails(change):
    ref, fb, osc = locked()
    inputs = {"ref": ref, "fb": fb, "osc": osc, "ratio": 10, "window": 20 * PS}
    inputs.update(change)
    with pytest.raises(MeasureError):
        held_cycles(inputs["ref"], inputs["fb"], inputs["osc"], inputs["ratio"], inputs["window"])


def test_phase_error_uses_last_cycles():
    ref = reference(50)
    fb = ref + 10 * PS
    fb[-21:] = ref[-21:] + 3 * PS
    assert phase_error(ref, fb) == pytest.approx(3 * PS, abs=1e-18)
    assert phase_error(ref, fb[:-1]) == pytest.approx(3 * PS, abs=1e-18)
    assert phase_error(ref, fb, cycles=40) == pytest.approx((20 * 3 + 20 * 10) / 40 * PS)


def test_phase_error_mean_and_sign():
    ref = reference(30)
    skew = np.where(np.arange(30) % 2 == 0, 2 * PS, 6 * PS)
    assert phase_error(ref, ref + skew) == pytest.approx(4 * PS)
    assert phase_error(ref, ref - skew) == pytest.approx(-4 * PS)


def test_phase_error_too_few_cycles():
    ref = reference(20)
    with pytest.raises(MeasureError, match="19 complete"):
        phase_error(ref, ref)
    assert phase_error(ref, ref + PS, cycles=19) == pytest.approx(PS)
    with pytest.raises(MeasureError):
        phase_error(ref, ref, cycles=0)
    with pytest.raises(MeasureError):
        phase_error([], ref)


# -----------------------------------------------------------------------------
# spur_dbc
# -----------------------------------------------------------------------------

def modulated(tones, ratio=20, cycles=100, period=None):
    period = period or 1 / (ratio * FREF)
    k = np.arange(ratio * cycles + 7)
    ideal = 1e-9 + k * period
    phase = sum(beta * np.sin(2 * np.pi * frequency * ideal + start)
                for beta, frequency, start in tones)
    return ideal - phase * period / (2 * np.pi)


@pytest.mark.parametrize("beta, expected", [(0.02, -40.0), (0.04, -33.98), (0.002, -60.0)])
def test_spur_known_modulation(beta, expected):
    assert spur_dbc(modulated([(beta, FREF, 0.3)]), FREF) == pytest.approx(expected, abs=0.05)


def test_spur_phase_and_ratio_do_not_matter():
    for start in (0.0, 1.0, 2.5):
        for ratio in (10, 13, 20):
            edges = modulated([(0.02, FREF, start)], ratio=ratio, cycles=40)
            assert spur_dbc(edges, FREF) == pytest.approx(-40.0, abs=0.3)


def test_spur_with_frequency_offset():
    edges = modulated([(0.02, FREF, 0.7)], period=1 / (20 * FREF) * (1 + 1e-4))
    assert spur_dbc(edges, FREF) == pytest.approx(-40.0, abs=0.3)


def test_spur_other_frequency_does_not_show():
    assert spur_dbc(modulated([(0.02, 37e6, 0.4)]), FREF) < -70
    assert spur_dbc(modulated([(0.02, 2 * FREF, 0.4)]), FREF) < -100
    both = modulated([(0.02, FREF, 0.0), (0.05, 37e6, 1.0)])
    assert spur_dbc(both, FREF) == pytest.approx(-40.0, abs=0.3)


def test_spur_small_modulation():
    assert spur_dbc(modulated([(2e-7, FREF, 0.3)]), FREF) == pytest.approx(-140.0, abs=0.1)


def test_spur_trend_takes_out_a_settling_transient():
    clean = modulated([(0.002, FREF, 0.7)], cycles=9)
    settling = clean + 10 * PS * np.exp(-(clean - clean[0]) / (14 * NS))
    assert spur_dbc(settling, FREF) > -58
    assert spur_dbc(settling, FREF, trend=3) == pytest.approx(-60.0, abs=0.5)
    assert spur_dbc(clean, FREF, trend=3) == pytest.approx(-60.0, abs=0.1)


def test_spur_trend_bad_degree_fails():
    edges = modulated([(0.02, FREF, 0.0)])
    for trend in (0, 4, 1.0, True, "1"):
        with pytest.raises(MeasureError, match="degree"):
            spur_dbc(edges, FREF, trend=trend)


def test_spur_zero_fails():
    with pytest.raises(MeasureError, match="below the floor"):
        spur_dbc(modulated([]), FREF)
    with pytest.raises(MeasureError, match="below the floor"):
        spur_dbc(np.arange(20 * 40, dtype=float) + 1.0, 1 / 20)


def test_spur_bad_input_fails():
    edges = modulated([(0.02, FREF, 0.0)])
    with pytest.raises(MeasureError, match="whole reference cycles"):
        spur_dbc(edges[:20 * 7], FREF)
    with pytest.raises(MeasureError, match="half the oscillator rate"):
        spur_dbc(edges, 3e9)
    for f_ref in (0.0, -FREF, np.nan, "ref"):
        with pytest.raises(MeasureError):
            spur_dbc(edges, f_ref)
    for bad in ([], edges[:2], edges[::-1], np.append(edges, np.nan)):
        with pytest.raises(MeasureError):
            spur_dbc(bad, FREF)


# -----------------------------------------------------------------------------
# supply_power
# -----------------------------------------------------------------------------

def test_power_sign():
    t = np.linspace(0, 1 * NS, 11)
    assert supply_power(t, np.full(11, -1e-3), 0.7, 0, 1 * NS) == pytest.approx(0.7e-3)
    assert supply_power(t, np.full(11, 1e-3), 0.7, 0, 1 * NS) == pytest.approx(-0.7e-3)


def test_power_is_time_weighted():
    t = [0.0, 1.0, 4.0]
    i = [-1.0, -1.0, -3.0]
    assert supply_power(t, i, 1.0, 0.0, 4.0) == pytest.approx(1.75)
    assert supply_power(t, i, 2.0, 0.0, 4.0) == pytest.approx(3.5)


def test_power_interpolates_window_ends():
    t = [0.0, 1.0, 2.0, 3.0]
    i = [0.0, -1.0, -2.0, -3.0]
    assert supply_power(t, i, 1.0, 0.5, 2.5) == pytest.approx(1.5)
    assert supply_power(t, i, 1.0, 0.0, 1.0) == pytest.approx(0.5)
    assert supply_power(t, i, 1.0, 2.0, 3.0) == pytest.approx(2.5)


def test_power_voltage_waveform():
    t = [0.0, 1.0, 2.0]
    assert supply_power(t, [-1.0, -1.0, -1.0], [0.0, 1.0, 2.0], 0.0, 2.0) == pytest.approx(1.0)
    assert supply_power(t, [-2.0, -1.0, 0.0], [0.0, 1.0, 2.0], 0.0, 2.0) == pytest.approx(0.5)


def test_power_real_file():
    columns = read_wrdata(CASES / "wrdata_tran.dat")
    assert supply_power(columns["time"], columns["i(vdd)"], 0.7, 10 * PS, 50 * PS) == pytest.approx(0.49e-3)


@pytest.mark.parametrize("t, i, v, t0, t1", [
    ([0, 1, 2], [-1, -1, -1], 1.0, 1.0, 1.0),
    ([0, 1, 2], [-1, -1, -1], 1.0, 1.5, 0.5),
    ([0, 1, 2], [-1, -1, -1], 1.0, -0.1, 1.0),
    ([0, 1, 2], [-1, -1, -1], 1.0, 0.0, 2.1),
    ([0, 1, 2], [-1, -1], 1.0, 0.0, 1.0),
    ([0, 1, 2], [-1, -1, -1], [1.0, 1.0], 0.0, 1.0),
    ([0, 1, 2], [-1, np.nan, -1], 1.0, 0.0, 1.0),
    ([0, 1, 2], [-1, -1, -1], np.nan, 0.0, 1.0),
    ([0, 1, 2], [-1, -1, -1], "vdd", 0.0, 1.0),
])
def test_power_bad_input_fails(t, i, v, t0, t1):
    with pytest.raises(MeasureError):
        supply_power(t, i, v, t0, t1)


# -----------------------------------------------------------------------------
# band_figures
# -----------------------------------------------------------------------------

def bands():
    lo = [2.0 + 0.6 * band for band in range(8)]
    return lo, [value + 1.0 for value in lo]


def test_bands_known_answer():
    fmin, fmax, overlap = band_figures(*bands())
    assert fmin == pytest.approx(2.0)
    assert fmax == pytest.approx(7.2)
    assert overlap == pytest.approx(40.0)


def test_bands_narrower_span_and_gap():
    lo, hi = bands()
    hi[3] = 4.3
    assert band_figures(lo, hi)[2] == pytest.approx(-20.0)
    hi[3] = 4.7
    assert band_figures(lo, hi)[2] == pytest.approx(100 * 0.3 / 0.9)
    hi[3] = 4.5
    assert band_figures(lo, hi)[2] == pytest.approx(100 * 0.1 / 0.7)


@pytest.mark.parametrize("low, high", [(1, 5), (5, 1)])
def test_bands_worst_in_both_orders(low, high):
    lo, hi = bands()
    lo[low + 1] += 0.3
    hi[low + 1] += 0.3
    lo[high + 1] += 0.2
    hi[high + 1] += 0.2
    assert band_figures(lo, hi)[2] == pytest.approx(10.0)


def test_bands_gap_is_negative():
    lo, hi = bands()
    lo[7] += 0.6
    hi[7] += 0.6
    fmin, fmax, overlap = band_figures(lo, hi)
    assert overlap == pytest.approx(-20.0)
    assert fmax == pytest.approx(7.8)


def test_bands_bad_input_fails():
    lo, hi = bands()
    cases = [
        (lo[:7], hi[:7]),
        (lo, hi[:7]),
        (lo + [8.0], hi + [9.0]),
        (lo, [value if band != 4 else lo[4] for band, value in enumerate(hi)]),
        (lo, [value if band != 4 else lo[4] - 0.1 for band, value in enumerate(hi)]),
        ([0.0] + lo[1:], hi),
        ([np.nan] + lo[1:], hi),
        (["fast"] + lo[1:], hi),
    ]
    for low, high in cases:
        with pytest.raises(MeasureError):
            band_figures(low, high)


@pytest.mark.parametrize("high", [2.0, 1.9])
def test_bands_empty_span_fails(high):
    lo, hi = bands()
    hi[0] = high
    with pytest.raises(MeasureError, match="band 0 high"):
        band_figures(lo, hi)


@pytest.mark.parametrize("first", [1, 3, 5])
def test_bands_out_of_order_is_not_a_large_overlap(first):
    lo, hi = bands()
    lo[first], lo[first + 1] = lo[first + 1], lo[first]
    hi[first], hi[first + 1] = hi[first + 1], hi[first]
    fmin, fmax, overlap = band_figures(lo, hi)
    assert overlap == pytest.approx(-100.0)
    assert (fmin, fmax) == (pytest.approx(2.0), pytest.approx(7.2))


def test_bands_reversed_code_order_fails_the_row():
    lo, hi = bands()
    assert band_figures(lo[::-1], hi[::-1])[2] == pytest.approx(-100.0)


# -----------------------------------------------------------------------------
# pulse widths
# -----------------------------------------------------------------------------

def square(duty, period=1 * NS, cycles=4, edge=10 * PS, start=0.25 * NS):
    t, v = [0.0], [0.0]
    for cycle in range(cycles):
        rise = start + cycle * period
        fall = rise + duty * period
        t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        v += [0.0, 0.7, 0.7, 0.0]
    t.append(start + cycles * period + 0.1 * NS)
    v.append(0.0)
    return np.array(t), np.array(v)


@pytest.mark.parametrize("duty, shortest", [(0.3, 0.3), (0.7, 0.3), (0.5, 0.5)])
def test_pulse_high_and_low(duty, shortest):
    t, v = square(duty)
    assert shortest_pulse_fraction(t, v, 0.35, 1 * NS) == pytest.approx(shortest)
    assert shortest_pulse_fraction(t, v, 0.35, 2 * NS) == pytest.approx(shortest / 2)


def test_pulse_runt_found():
    t, v = square(0.5)
    t = np.append(t, [4.4 * NS, 4.41 * NS, 4.49 * NS, 4.5 * NS])
    v = np.append(v, [0.0, 0.7, 0.7, 0.0])
    assert shortest_pulse_fraction(t, v, 0.35, 1 * NS) == pytest.approx(0.09)


def test_pulse_threshold_matters():
    t, v = square(0.5)
    t = np.append(t, [4.4 * NS, 4.41 * NS, 4.49 * NS, 4.5 * NS])
    v = np.append(v, [0.0, 0.4, 0.4, 0.0])
    assert shortest_pulse_fraction(t, v, 0.35, 1 * NS) < 0.1
    high = 0.5 * NS - 2 * (10 * PS * 0.45 / 0.7 - 5 * PS)
    assert shortest_pulse_fraction(t, v, 0.45, 1 * NS) == pytest.approx(high / NS)
    # the pulse that 0.45 V misses is a runt at 0.9 V
    _, sizes, runts = runt_excursions(t, v, 0.9)
    assert runts.sum() == 1
    assert sizes[runts] == pytest.approx([0.4 / 0.9])


def test_pulse_ends_are_not_pulses():
    t = np.array([0.0, 0.1, 0.11, 0.6, 0.61, 1.6, 1.61, 1.65]) * NS
    v = np.array([0.7, 0.7, 0.0, 0.0, 0.7, 0.7, 0.0, 0.0])
    widths = pulse_widths(t, v, 0.35)
    assert widths == pytest.approx([0.5 * NS, 1.0 * NS])
    assert shortest_pulse_fraction(t, v, 0.35, 1 * NS) == pytest.approx(0.5)


def runt_wave(bumps, vdd=0.7):
    """A 1 ns square wave at 50 % duty with (time, level) bumps 10 ps wide."""
    t, v = square(0.5)
    for at, level in bumps:
        rail = np.interp(at, t, v)
        keep = (t < at - 10 * PS) | (t > at + 10 * PS)
        t = np.concatenate([t[keep], at + np.array([-10, -5, 5, 10]) * PS])
        v = np.concatenate([v[keep], [rail, level, level, rail]])
        order = np.argsort(t)
        t, v = t[order], v[order]
    return t, v


def test_runt_excursions_low_and_high():
    t, v = runt_wave([(0.95 * NS, 0.34), (1.5 * NS, 0.36)])
    times, sizes, runts = runt_excursions(t, v, 0.7)
    assert runts.sum() == 2
    assert times[runts] == pytest.approx([0.945 * NS, 1.495 * NS], abs=0.1 * PS)
    assert sizes[runts] == pytest.approx([0.34 / 0.7, 0.34 / 0.7])
    # a clean wave settles flat at both rails
    _, sizes, runts = runt_excursions(*square(0.5), 0.7)
    assert not runts.any() and sizes == pytest.approx(np.zeros(sizes.size))


@pytest.mark.parametrize("level, runt", [(0.13, False), (0.15, True), (0.34, True), (0.36, False)])
def test_runt_excursions_at_the_levels(level, runt):
    t, v = runt_wave([(0.95 * NS, level)])
    _, sizes, runts = runt_excursions(t, v, 0.7)
    assert runts.any() == runt
    if level < 0.35:
        assert sizes.max() == pytest.approx(level / 0.7)


@pytest.mark.parametrize("order", [1, -1])
def test_runt_excursions_each_stretch_keeps_its_own(order):
    t, v = runt_wave([(0.95 * NS, 0.05), (1.95 * NS, 0.1)][::order])
    _, sizes, _ = runt_excursions(t, v, 0.7)
    assert sorted(sizes)[-2:] == pytest.approx([0.05 / 0.7, 0.1 / 0.7])


def test_runt_excursions_bad_input_fails():
    t, v = square(0.5)
    for vdd in (0.0, -0.7, np.nan, "high"):
        with pytest.raises(MeasureError):
            runt_excursions(t, v, vdd)
    with pytest.raises(MeasureError):
        runt_excursions(t, v[:-1], 0.7)
    v[3] = np.nan
    with pytest.raises(MeasureError):
        runt_excursions(t, v, 0.7)


def test_pulse_incomplete_fails():
    with pytest.raises(MeasureError, match="no complete pulse"):
        shortest_pulse_fraction([0.0, 1.0, 2.0], [0.0, 0.7, 0.7], 0.35, 1.0)
    with pytest.raises(MeasureError, match="no complete pulse"):
        shortest_pulse_fraction([0.0, 1.0], [0.0, 0.0], 0.35, 1.0)
    t, v = square(0.5)
    for period in (0.0, -1.0, np.nan):
        with pytest.raises(MeasureError):
            shortest_pulse_fraction(t, v, 0.35, period)
    with pytest.raises(MeasureError):
        shortest_pulse_fraction(t, v[:-1], 0.35, 1.0)


# -----------------------------------------------------------------------------
# log figures
# -----------------------------------------------------------------------------

LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 432
Error: measure  tbad  when(WHEN) : out of interval
 .meas tran tbad when v(a)=5 failed!

trise               =  7.038707e-12 targ=  1.953871e-11 trig=  1.250000e-11
vmax                =  6.999752e-01 at=  3.150000e-10
vat                 =  6.833846e-01
fband0_lo_ghz = 3.5
x = 3.500000e+00
count = 12
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
trise               =  7.038707e-12 targ=  1.953871e-11 trig=  1.250000e-11
"""


def test_figures_from_ngspice_log():
    figures = parse_figures(LOG)
    assert figures == {"trise": 7.038707e-12, "vmax": 0.6999752, "vat": 0.6833846,
                       "fband0_lo_ghz": 3.5, "x": 3.5, "count": 12.0}


def test_figures_name_forms():
    figures = parse_figures("_a = -1\nb2 = +.5\nc=1e3\n2d = 4\ne f = 5\ng = 5 V\nh = 0x10\n")
    assert figures == {"_a": -1.0, "b2": 0.5, "c": 1000.0}


def test_figures_printed_twice():
    assert parse_figures("a = 1\na = 1.0\n") == {"a": 1.0}
    with pytest.raises(MeasureError, match="twice"):
        parse_figures("a = 1\nb = 2\na = 1.5\n")
    with pytest.raises(MeasureError, match="twice"):
        parse_figures("a = 1\na = nan\n")


def test_figures_not_text():
    with pytest.raises(MeasureError):
        parse_figures(None)
    with pytest.raises(MeasureError):
        parse_figures(b"a = 1")


def test_require_figures():
    assert require_figures(LOG, ["vmax", "x"]) == {"vmax": 0.6999752, "x": 3.5}
    with pytest.raises(MeasureError, match="tbad is missing"):
        require_figures(LOG, ["vmax", "tbad"])
    with pytest.raises(MeasureError, match="y is garbled: y = 3.5.2"):
        require_figures(LOG + "y = 3.5.2\n", ["y"])
    with pytest.raises(MeasureError, match="z is nan"):
        require_figures(LOG + "z = nan\n", ["z"])
    with pytest.raises(MeasureError, match="w is -inf"):
        require_figures(LOG + "w = -inf\n", ["w"])


def test_check_run():
    check_run(LOG)
    with pytest.raises(MeasureError, match="aborted"):
        check_run(LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n")
    with pytest.raises(MeasureError, match="aborted"):
        check_run(LOG + "run simulation(s) aborted\n")


def test_spur_float_result():
    value = spur_dbc(modulated([(0.02, FREF, 0.0)]), FREF)
    assert isinstance(value, float) and math.isfinite(value)


# -----------------------------------------------------------------------------
# frequency and decode_code
# -----------------------------------------------------------------------------

def test_frequency_known_answer():
    edges = 1e-9 + np.arange(50) / 5.0e9
    assert measure.frequency(edges) == pytest.approx(5.0e9, rel=1e-9)
    assert measure.frequency(edges[::2]) == pytest.approx(2.5e9, rel=1e-9)


def test_frequency_bad_input_fails():
    for edges in ([], [1e-9, 2e-9], [3e-9, 2e-9, 1e-9], [1e-9, np.nan, 3e-9]):
        with pytest.raises(MeasureError):
            measure.frequency(edges)


def code_waveforms(codes, vdd=0.7, width=12):
    t = np.arange(len(codes) * 10) * 1e-10
    bits = []
    for position in reversed(range(width)):
        level = [vdd * ((code >> position) & 1) for code in codes for _ in range(10)]
        bits.append(np.array(level, dtype=float))
    return t, bits


def test_decode_code_known_answer():
    codes = [0, 1, 2048, 4095, 1234]
    t, bits = code_waveforms(codes)
    at = (np.arange(len(codes)) * 10 + 5) * 1e-10
    assert list(measure.decode_code(t, bits, 0.35, at)) == codes


def test_decode_code_msb_first():
    t, bits = code_waveforms([1])
    assert list(measure.decode_code(t, bits, 0.35, [5e-10])) == [1]
    assert list(measure.decode_code(t, bits[::-1], 0.35, [5e-10])) == [2048]


def test_decode_code_bad_input_fails():
    t, bits = code_waveforms([5, 6])
    with pytest.raises(MeasureError):
        measure.decode_code(t, [], 0.35, [5e-10])
    with pytest.raises(MeasureError):
        measure.decode_code(t, bits, 0.35, [5e-9])
    middle = [np.full_like(t, 0.34)] + bits[1:]
    with pytest.raises(MeasureError):
        measure.decode_code(t, middle, 0.35, [5e-10])


# -----------------------------------------------------------------------------
# read_raw
# -----------------------------------------------------------------------------

RC_DECK = "rc\nV1 a 0 pulse(0 1 1n 10p 10p 3n 8n)\nR1 a b 1k\nC1 b 0 1p\n.save v(a) v(b) i(v1)\n.tran 10p 10n 0 10p\n.end\n"


def raw_file(tmp_path, ascii_format):
    import os
    import subprocess
    (tmp_path / "rc.sp").write_text(RC_DECK)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    if ascii_format:
        environment["SPICE_ASCIIRAWFILE"] = "1"
    subprocess.run(["ngspice", "-b", "-r", "rc.raw", "rc.sp"], cwd=tmp_path, env=environment,
                   capture_output=True, check=True)
    return tmp_path / "rc.raw"


@pytest.mark.parametrize("ascii_format", [False, True])
def test_raw_known_answer(tmp_path, ascii_format):
    wave = measure.read_raw(raw_file(tmp_path, ascii_format), ["time", "v(a)", "v(b)", "i(v1)"])
    t = wave["time"]
    # RC of 1 ns: one time constant after the step, v(b) is 1 - 1/e
    at = np.interp(2.0e-9, t, wave["v(b)"])
    assert at == pytest.approx(1 - math.exp(-1), abs=0.01)
    # the source delivers current while a is high, so i(v1) is negative
    assert np.interp(1.5e-9, t, wave["i(v1)"]) < 0
    rise = measure.crossings(t, wave["v(a)"], 0.5, "rise")
    assert rise[0] == pytest.approx(1.005e-9, abs=2e-12)


def test_raw_bad_input_fails(tmp_path):
    path = raw_file(tmp_path, False)
    with pytest.raises(MeasureError, match="no vector"):
        measure.read_raw(path, ["v(c)"])
    data = path.read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-100])
    with pytest.raises(MeasureError, match="bytes of data"):
        measure.read_raw(tmp_path / "cut.raw")
    (tmp_path / "plain.raw").write_bytes(data.replace(b"Binary:", b"Numbers:"))
    with pytest.raises(MeasureError, match="no Binary"):
        measure.read_raw(tmp_path / "plain.raw")
    (tmp_path / "count.raw").write_bytes(data.replace(b"No. Variables: 4", b"No. Variables: 5"))
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "count.raw")
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "absent.raw")


def test_require_figures_reads_only_the_named():
    text = "ta = 1e-10\nf = 2.5\nta = 3e-10\n"
    assert require_figures(text, ["f"]) == {"f": 2.5}
    with pytest.raises(MeasureError, match="twice"):
        require_figures(text, ["f", "ta"])
    with pytest.raises(MeasureError, match="twice"):
        require_figures("f = 2.5\nf = 2.6\n", ["f"])


def test_figure_values_in_order():
    text = "gain = 2\nnoise\ngain = 3.5e-1\noffset_ps = -1.2\n"
    assert measure.figure_values(text) == {"gain": [2.0, 0.35], "offset_ps": [-1.2]}


def test_figure_values_not_text_fails():
    with pytest.raises(MeasureError):
        measure.figure_values(None)

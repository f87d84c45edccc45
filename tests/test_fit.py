# =============================================================================
# test_fit.py    known-answer tests for the block-bench fits
# =============================================================================
import numpy as np
import pytest

from gorelock import fit
from gorelock.measure import MeasureError

GHZ = 1e9
NS  = 1e-9


# -----------------------------------------------------------------------------
# Ring edges and settled frequency
# -----------------------------------------------------------------------------

def sine(frequency, stop, step=2.5e-12, phase=0.1):
    t = np.arange(0.0, stop, step)
    return t, 0.35 + 0.35 * np.sin(2 * np.pi * frequency * t + phase)


def test_rising_edges_of_a_sine():
    t, v = sine(5 * GHZ, 2 * NS)
    edges = fit.rising_edges(t, v, 0.35)
    expected = (np.arange(1, 11) - 0.1 / (2 * np.pi)) / (5 * GHZ)
    assert edges == pytest.approx(expected[:edges.size], abs=2e-15)
    assert edges.size == 10


def test_rising_edges_ignore_falling_crossings():
    t, v = sine(5 * GHZ, 2 * NS)
    falling = fit.rising_edges(t, 0.7 - v, 0.35)
    assert falling[0] == pytest.approx((0.5 - 0.1 / (2 * np.pi)) / (5 * GHZ), abs=2e-15)


def settling_edges(final, step, tau, stop):
    """Edges of a clock whose frequency is final + step exp(-t / tau)."""
    t = np.linspace(0, stop, 200001)
    phase = final * t + step * tau * (1 - np.exp(-t / tau))
    return np.interp(np.arange(1, int(phase[-1])), phase, t)


def test_settled_frequency_takes_the_final_value():
    edges = settling_edges(5 * GHZ, 0.02 * 5 * GHZ, 0.5 * NS, 3 * NS)
    window = edges[(edges > 1.0 * NS) & (edges < 2.0 * NS)]
    assert fit.settled_frequency(window, 0.0, 0.5 * NS) == pytest.approx(5 * GHZ, rel=2e-6)
    # the plain mean of the same window is 700 ppm high
    assert np.mean(1 / np.diff(window)) > 5 * GHZ * 1.0005


def test_settling_time_is_found():
    edges = settling_edges(4 * GHZ, -0.03 * 4 * GHZ, 0.7 * NS, 3 * NS)
    assert fit.settling_time(edges[edges > 0.2 * NS], 0.0) == pytest.approx(0.7 * NS, rel=0.05)


def test_settled_frequency_needs_five_edges():
    with pytest.raises(MeasureError):
        fit.settled_frequency([1e-10, 3e-10, 5e-10, 7e-10], 0.0, 0.5 * NS)


# -----------------------------------------------------------------------------
# Band choice (DR-1)
# -----------------------------------------------------------------------------

ENDS = [(1.0, 1.5), (1.3, 1.9), (1.7, 2.4), (2.2, 3.0), (2.8, 3.8), (3.5, 4.7), (4.4, 5.9), (5.5, 7.3)]


def test_dr1_keeps_fastest_band_below_target():
    # 5.6: band 7 (bottom 5.5) reaches it but band 6 leaves it nearer mid-span
    assert fit.dr1_band(ENDS, 5.6) == 6
    # 7.0: only band 7 covers it
    assert fit.dr1_band(ENDS, 7.0) == 7


def test_dr1_prefers_nearer_mid_span_either_way():
    # distance from mid-span as a share of the span: 2.35 is 0.31 in band 3
    # and 0.43 in band 2, while 2.2 is 0.50 in band 3 and 0.21 in band 2
    assert fit.dr1_band(ENDS, 2.35) == 3
    assert fit.dr1_band(ENDS, 2.2) == 2


def test_dr1_fails_outside_the_range():
    with pytest.raises(MeasureError):
        fit.dr1_band(ENDS, 0.9)
    with pytest.raises(MeasureError):
        fit.dr1_band(ENDS, 7.5)


# -----------------------------------------------------------------------------
# Stepped runs
# -----------------------------------------------------------------------------

def stepped_edges(segments, starts, tau):
    """Edges of a ring that starts 3 % fast and settles after each band
    step from 0.2 % slow, with time constant tau."""
    t = np.linspace(0, starts[-1] + segments[-1][3] + segments[-1][4], 400001)
    frequency = np.empty_like(t)
    for index, (begin, segment, following) in enumerate(zip(starts, segments, list(starts[1:]) + [t[-1] + 1])):
        inside = (t >= begin) & (t < following)
        start = 0.03 if index == 0 else -0.002
        frequency[inside] = segment[5] * (1 + start * np.exp(-(t[inside] - begin) / tau))
    phase = np.concatenate([[0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))])
    return np.interp(np.arange(1, int(phase[-1])), phase, t)


def test_segment_frequencies_of_a_stepped_run():
    # (band, code, dv, settle, window, true frequency)
    segments = [(6, 2048, 0.0, 1.0 * NS, 1.0 * NS, 4.9 * GHZ),
                (2, 2048, 0.0, 0.4 * NS, 2.4 * NS, 2.7 * GHZ),
                (2, 2048, 0.0, 0.4 * NS, 2.4 * NS, 2.75 * GHZ)]
    starts = [0.0, 2.0 * NS, 4.8 * NS]
    edges = stepped_edges(segments, starts, 0.5 * NS)
    found, tau = fit.segment_frequencies(edges, starts, segments)
    assert tau == pytest.approx(0.5 * NS, rel=0.05)
    assert found == pytest.approx([s[5] for s in segments], rel=3e-5)
    # the order of the segments is kept when a slower segment comes first
    found, _ = fit.segment_frequencies(edges, starts, segments, 0.5 * NS)
    assert found[1] < found[2] < found[0]


def test_segment_frequencies_need_edges_in_each_window():
    segments = [(6, 2048, 0.0, 1.0 * NS, 1.0 * NS), (2, 2048, 0.0, 0.4 * NS, 1.0 * NS)]
    edges = np.arange(1, 10) * 0.2 * NS
    with pytest.raises(MeasureError):
        fit.segment_frequencies(edges, [0.0, 2.0 * NS], segments, 0.5 * NS)


# -----------------------------------------------------------------------------
# Bias levels
# -----------------------------------------------------------------------------

def test_parse_bias_reads_every_point():
    text = "bias0_0 = 0.41\nbias0_1 = 0.27\nbias1_0 = 0.40\nbias1_1 = 0.28\n"
    levels = fit.parse_bias(text, 2)
    assert levels[1] == {"isum": 0.40, "nbias": 0.28}


@pytest.mark.parametrize("text", ["bias0_0 = 0.41\nbias0_1 = 0.27\nbias1_0 = 0.40\n",
                                  "bias0_0 = 0.41\nbias0_1 = 0.27\nbias1_0 = 0.40\nbias1_1 = nan\n",
                                  "bias0_0 = 0.41\nbias0_1 = 0.27\nbias1_0 = 0.40\nbias1_1 = 0.2x8\n"])
def test_parse_bias_fails_on_a_missing_or_garbled_point(text):
    with pytest.raises(MeasureError):
        fit.parse_bias(text, 2)


def test_code_sources_drive_each_bit_through_an_inverter():
    lines = fit.code_sources(0.7, "dac", 12, [2048, 2049], [0.0, 1.0 * NS])
    # bit 11 is high in both codes, so its inverter input stays low
    assert lines[0].split() == ["Vdacn11", "dac_n11", "0", "0"]
    # bit 0 rises at 1 ns, so its inverter input falls there
    assert lines[-2].startswith("Vdacn0") and lines[-2].endswith("1.000000e-09 0)")
    assert lines[-1].split()[1:5] == ["0", "vlog", "dac_n0", "dac0"]


def test_window_holds_enough_periods():
    assert fit.window_of((1.0 * NS, 2.0 * NS), 5 * GHZ) == (1.0 * NS, 2.0 * NS)
    assert fit.window_of((1.0 * NS, 1.0 * NS), 2.5 * GHZ)[1] == pytest.approx(6.5 / (2.5 * GHZ))


def test_predicted_band_bridges_a_gap():
    ends = [(1.0, 1.5), (1.6, 2.2)]
    ends += [(10.0 + b, 10.5 + b) for b in range(6)]
    assert fit.predicted_band(ends, 1.55) in (0, 1)
    assert fit.predicted_band(ends, 1.58) == 1
    assert fit.predicted_band(ends, 1.2) == 0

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


def settling_edges(final, step, tau, stop, lag=0.0):
    """Edges of a clock whose frequency is final + step exp(-t / tau), each
    `lag` of a cycle late."""
    t = np.linspace(0, stop, 200001)
    phase = final * t + step * tau * (1 - np.exp(-t / tau))
    return np.interp(np.arange(1, int(phase[-1]) - 1) + lag, phase, t)


def test_settled_frequency_takes_the_final_value():
    edges = settling_edges(5 * GHZ, 0.02 * 5 * GHZ, 0.5 * NS, 3 * NS)
    window = edges[(edges > 1.0 * NS) & (edges < 2.0 * NS)]
    assert fit.settled_frequency(window, 0.0, 0.5 * NS) == pytest.approx(5 * GHZ, rel=2e-6)
    # the plain mean of the same window is 700 ppm high
    assert np.mean(1 / np.diff(window)) > 5 * GHZ * 1.0005


def test_settled_frequency_of_two_outputs():
    # outn's edges trail outp's by 37 % of a period, which its own offset absorbs
    outp = settling_edges(2.5 * GHZ, 0.02 * 2.5 * GHZ, 0.5 * NS, 3 * NS)
    outn = settling_edges(2.5 * GHZ, 0.02 * 2.5 * GHZ, 0.5 * NS, 3 * NS, lag=0.37)
    both = [item[(item > 1.0 * NS) & (item < 2.8 * NS)] for item in (outp, outn)]
    assert fit.settled_frequency(both, 0.0, 0.5 * NS) == pytest.approx(2.5 * GHZ, rel=2e-6)
    # a window of three outp edges fails alone and passes with outn's
    short = [item[:3] for item in both]
    with pytest.raises(MeasureError):
        fit.settled_frequency(short[0], 0.0, 0.5 * NS)
    assert fit.settled_frequency(short, 0.0, 0.5 * NS) == pytest.approx(2.5 * GHZ, rel=2e-3)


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
# Oscillator search on a stand-in ring
# -----------------------------------------------------------------------------

class FakeRing:
    """Band table of the nominal ring times `scale`, bowed by `bow` of the
    band's frequency at mid-code, and the summing node linear in code and dv."""

    def __init__(self, scale, bow=0.003):
        self.scale, self.bow, self.runs = scale, bow, []

    def frequency(self, band, code):
        x = code / fit.DAC_FULL
        return fit.nominal(band, code, self.scale) * (1 + 4 * self.bow * x * (1 - x))

    def segment_values(self, setup, name, segments, tau=None):
        self.runs.append(name)
        found = [self.frequency(segment[0], segment[1]) for segment in segments]
        return found, tau or 0.45 * NS, self.level(segments[0][1], 0.0)

    def level(self, code, dv):
        return 0.4 + 1e-5 * code + 2e-3 * dv

    def bias_levels(self, setup, name, points):
        self.bias_points = list(points)
        return [{"isum": self.level(code, dv), "nbias": 0.3} for code, dv in points]


@pytest.mark.parametrize("scale", [1.0, 0.86, 1.12])
def test_oscillator_search_finds_band_and_code(monkeypatch, scale):
    ring = FakeRing(scale)
    monkeypatch.setattr(fit, "segment_values", ring.segment_values)
    monkeypatch.setattr(fit, "bias_levels", ring.bias_levels)
    found = fit.oscillator_fit({"vdd": 0.7}, (10, 20))
    ends = [(ring.frequency(band, 0), ring.frequency(band, fit.DAC_FULL)) for band in range(fit.BAND_COUNT)]
    for ratio in (10, 20):
        target = ratio * fit.F_REF
        result = found[ratio]
        assert result["band"] == fit.dr1_band(ends, target)
        assert abs(ring.frequency(result["band"], result["code"]) / target - 1) < 100e-6
        local = ring.frequency(result["band"], result["code"] + 1) - ring.frequency(result["band"], result["code"])
        # K_dac is the chord to a code at least SPAN_MIN away, which the bow tilts
        assert result["kdac"] == pytest.approx(local, rel=0.05)
        assert result["kv"] == pytest.approx(result["kdac"] * 200, rel=1e-9)
    # the guess run and at most two runs a ratio, and two bias points a ratio
    assert ring.runs[0] == "oscillator_guess" and len(ring.runs) <= 5
    assert [dv for _, dv in ring.bias_points] == [-fit.DV_BIAS, fit.DV_BIAS]


def test_common_code_keeps_clear_of_the_predicted_codes():
    assert fit.common_code([2345, 2628]) == 1321
    assert fit.common_code([2628, 2345]) in (1321, 3652)
    assert fit.common_code([100, 3900]) == 2048
    assert fit.common_code([4000]) == 2976


def test_oscillator_search_fails_when_the_ring_slows_with_code(monkeypatch):
    ring = FakeRing(1.0)
    monkeypatch.setattr(ring, "frequency", lambda band, code: fit.nominal(band, fit.DAC_FULL - code))
    monkeypatch.setattr(fit, "segment_values", ring.segment_values)
    monkeypatch.setattr(fit, "bias_levels", ring.bias_levels)
    with pytest.raises(MeasureError, match="speed up"):
        fit.oscillator_fit({"vdd": 0.7}, (20,))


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


def deck_setup(tmp_path):
    (tmp_path / "kit_cells.spice").write_text("")
    return {"vdd": 0.7, "folder": tmp_path, "header": "header.spice", "netlist": "cells.spice", "target": 5 * GHZ}


def test_oscillator_deck_skips_the_plain_newton_attempt(tmp_path):
    text, starts = fit.oscillator_deck(deck_setup(tmp_path), [(6, 2620, 0.0, 0.8 * NS, 1.0 * NS)])
    options = [line.split()[1:] for line in text.splitlines() if line.startswith(".options")]
    assert options == [["method=trap", "noopiter"]]
    assert starts == [0.0] and ".tran 2.500e-12 1.800000e-09" in text


@pytest.mark.parametrize("saved", [True, False])
def test_segment_values_read_the_summing_node_at_time_zero(monkeypatch, tmp_path, saved):
    t, outp = sine(5 * GHZ, 1.8 * NS)
    wave = {"time": t, "v(outp)": outp, "v(outn)": 0.7 - outp}
    if saved:
        wave["v(isum)"] = 0.43 + 0.01 * t / t[-1]
    monkeypatch.setattr(fit, "run", lambda setup, name, text: wave)
    segments = [(6, 2620, 0.0, 0.8 * NS, 1.0 * NS)]
    if not saved:
        with pytest.raises(MeasureError, match="summing node"):
            fit.segment_values(deck_setup(tmp_path), "run", segments, 0.5 * NS)
        return
    found, tau, level = fit.segment_values(deck_setup(tmp_path), "run", segments, 0.5 * NS)
    assert found == pytest.approx([5 * GHZ], rel=1e-5) and tau == 0.5 * NS
    assert level == pytest.approx(0.43)


def test_bias_points_skip_the_plain_newton_attempt(tmp_path):
    lines = fit.bias_deck(deck_setup(tmp_path), [(2620, 0.0), (2620, 0.01)]).splitlines()
    assert lines.index(".options noopiter") < lines.index(".control")
    assert lines.count("op") == 2


def test_window_holds_enough_periods():
    assert fit.window_of((1.0 * NS, 2.0 * NS), 5 * GHZ) == (1.0 * NS, 2.0 * NS)
    assert fit.window_of((1.0 * NS, 1.0 * NS), 2.5 * GHZ)[1] == pytest.approx(3.5 / (2.5 * GHZ))


def test_predicted_band_bridges_a_gap():
    ends = [(1.0, 1.5), (1.6, 2.2)]
    ends += [(10.0 + b, 10.5 + b) for b in range(6)]
    assert fit.predicted_band(ends, 1.55) in (0, 1)
    assert fit.predicted_band(ends, 1.58) == 1
    assert fit.predicted_band(ends, 1.2) == 0


# -----------------------------------------------------------------------------
# Pump, OTA and ripple node
# -----------------------------------------------------------------------------

def pump_text(up, down):
    return "".join(f"up{trim} = {a:.6e}\ndown{trim} = {b:.6e}\n" for trim, (a, b) in enumerate(zip(up, down)))


def test_pump_currents_average_up_and_down():
    up = [(8 + trim) * 1.01e-6 for trim in range(16)]
    down = [(8 + trim) * 0.99e-6 for trim in range(16)]
    icp, source, sink = fit.pump_currents(pump_text(up, down))
    assert icp == pytest.approx([(8 + trim) * 1e-6 for trim in range(16)])
    assert source[15] == pytest.approx(23.23e-6) and sink[0] == pytest.approx(7.92e-6)


@pytest.mark.parametrize("edit", [lambda text: text.replace("down7 =", "dn7 ="),
                                  lambda text: text.replace("up3 = 1.111000e-05", "up3 = -1.111000e-05"),
                                  lambda text: text.replace("up3 = 1.111000e-05", "up3 = 1.1x1e-05")])
def test_pump_currents_fail_on_missing_negative_or_garbled(edit):
    up = [(8 + trim) * 1.01e-6 for trim in range(16)]
    with pytest.raises(MeasureError):
        fit.pump_currents(edit(pump_text(up, up)))


def test_ota_table_rest_and_slope_in_either_order():
    dv = np.arange(-0.25, 0.2501, 0.005)
    current = (dv - 0.012) / 43e3 - 2e-6 * (dv - 0.012) ** 3
    for order in (slice(None), slice(None, None, -1)):
        table_dv, _, rest, slope = fit.ota_table(dv[order], current[order])
        assert rest == pytest.approx(0.012, abs=1e-5)
        assert 1 / slope == pytest.approx(43e3, rel=1e-3)
        assert table_dv[0] < table_dv[-1]


@pytest.mark.parametrize("current", [np.concatenate([np.linspace(-1e-6, 1e-6, 50), [0.5e-6]]),
                                     np.linspace(1e-6, 2e-6, 51),
                                     np.linspace(-1e-6, 1e-6, 51) * np.nan])
def test_ota_table_fails_on_a_bad_sweep(current):
    with pytest.raises(MeasureError):
        fit.ota_table(np.linspace(-0.25, 0.25, current.size), current)


def test_ripple_admittance_reads_g_and_c():
    text = "g0 = 2.32e-05\nc0 = 4.06e-14\ng1 = 2.1e-05\nc1 = 3.9e-14\n"
    conductance, capacitance, high = fit.ripple_admittance(text)
    assert 1 / conductance == pytest.approx(43.1e3, rel=1e-3)
    assert (capacitance, high) == (4.06e-14, 3.9e-14)


@pytest.mark.parametrize("text", ["g0 = -2.3e-05\nc0 = 4e-14\ng1 = 2e-05\nc1 = 4e-14\n",
                                  "g0 = 2.3e-05\nc0 = 4e-14\ng1 = 2e-05\n",
                                  "g0 = 2.3e-05\nc0 = four\ng1 = 2e-05\nc1 = 4e-14\n"])
def test_ripple_admittance_fails_on_bad_text(text):
    with pytest.raises(MeasureError):
        fit.ripple_admittance(text)


def pulse_wave(charge, r_ohm, c_f, leak=0.0, stop=13 * NS, start=1 * NS, width=0.15 * NS):
    """vctrl of an RC node after a pump pulse, with a steady leak that the
    node's DC level already balances."""
    t = np.arange(0.0, stop, 1e-12)
    pulse = np.where((t >= start) & (t < start + width), charge / width, 0.0)
    v = np.zeros_like(t)
    for i in range(1, t.size):
        v[i] = v[i - 1] + (pulse[i - 1] - v[i - 1] / r_ohm) * (t[i] - t[i - 1]) / c_f
    return t, 0.35 + v, pulse + leak


def test_pulse_area_is_q_times_r():
    t, vctrl, current = pulse_wave(2.3e-15, 43e3, 40e-15, leak=0.2e-6)
    error, charge = fit.pulse_area(t, vctrl, current, 1 * NS, 43e3)
    assert error == pytest.approx(0.0, abs=0.2)
    assert charge == pytest.approx(2.3e-15, rel=1e-3)
    # the figure sees an R twice the node's own
    assert fit.pulse_area(t, vctrl, current, 1 * NS, 86e3)[0] == pytest.approx(-50.0, abs=0.2)


def test_pulse_area_fails_unsettled_or_without_charge():
    t, vctrl, current = pulse_wave(2.3e-15, 43e3, 40e-15, stop=2 * NS)
    with pytest.raises(MeasureError, match="settled"):
        fit.pulse_area(t, vctrl, current, 1 * NS, 43e3)
    t, vctrl, current = pulse_wave(-2.3e-15, 43e3, 40e-15)
    with pytest.raises(MeasureError, match="delivered"):
        fit.pulse_area(t, vctrl, current, 1 * NS, 43e3)


# -----------------------------------------------------------------------------
# Sampler and divider runs
# -----------------------------------------------------------------------------

PS = 1e-12


def square(t, rises, high, ramp=10 * PS, vdd=0.7):
    """A clock that rises at each of `rises` and stays high for `high`."""
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / ramp + 0.5, 0, 1) - np.clip((t - rise - high) / ramp + 0.5, 0, 1)
    return vdd * v


def sampler_wave(zero, rise_delay=40 * PS, fall_delay=40 * PS, leads_early=True, drop=False):
    """ref, fb and early of nine cycles with skews -4 to 4 ps, early asserted
    (when leads_early) for the skews below `zero`."""
    cycle = 0.5 * NS
    t = np.arange(0.0, 1 * NS + 9.5 * cycle, 0.25 * PS)
    ref = 1 * NS + cycle * np.arange(9)
    skews = np.arange(-4, 5) * PS
    fb = ref + skews
    if drop:
        fb = fb[:-1]
    early = np.zeros_like(t)
    state = False
    for edge, skew in zip(ref, skews):
        decision = (skew < zero) == leads_early
        if decision != state:
            delay = rise_delay if decision else fall_delay
            early += (1 if decision else -1) * np.clip((t - edge - delay) / (10 * PS) + 0.5, 0, 1)
            state = decision
    return t, square(t, ref, cycle / 2), square(t, fb, cycle / 2), 0.7 * early


def test_sampler_zero_and_clock_to_q():
    figures = fit.sampler_figures(*sampler_wave(1.5 * PS), 0.7, 9)
    assert figures["sampler_offset_s"] == pytest.approx(1.5 * PS, abs=0.01 * PS)
    assert figures["clk_to_q_s"] == pytest.approx(40 * PS, abs=0.1 * PS)
    assert figures["sampler_latency_cycles"] == 1
    assert fit.sampler_figures(*sampler_wave(-2.5 * PS), 0.7, 9)["sampler_offset_s"] == pytest.approx(-2.5 * PS, abs=0.01 * PS)


def test_sampler_clock_to_q_is_the_slower_edge_either_way():
    slow_rise = fit.sampler_figures(*sampler_wave(0.5 * PS, 55 * PS, 40 * PS), 0.7, 9)
    slow_fall = fit.sampler_figures(*sampler_wave(0.5 * PS, 40 * PS, 55 * PS), 0.7, 9)
    assert slow_rise["clk_to_q_s"] == pytest.approx(55 * PS, abs=0.1 * PS)
    assert slow_fall["clk_to_q_s"] == pytest.approx(55 * PS, abs=0.1 * PS)


def test_sampler_fails_on_a_swapped_sign_or_a_missing_edge():
    with pytest.raises(MeasureError, match="early"):
        fit.sampler_figures(*sampler_wave(1.5 * PS, leads_early=False), 0.7, 9)
    with pytest.raises(MeasureError, match="edges"):
        fit.sampler_figures(*sampler_wave(1.5 * PS, drop=True), 0.7, 9)


def divider_wave(delay, high_periods, first=18, falls=True):
    period = 1 / 6e9
    t = np.arange(0.0, 26 * period, 0.25 * PS)
    clk = square(t, period / 2 + period * np.arange(25), period / 2)
    release = 2.25 * period
    rise = period / 2 + period * first + delay
    fb = square(t, [rise], high_periods * period if falls else 1.0)
    return t, clk, fb, release


def test_divider_delay_and_high_time():
    t, clk, fb, release = divider_wave(30 * PS, 5)
    figures = fit.divider_figures(t, clk, fb, 0.7, release, 6e9)
    assert figures["divider_delay_s"] == pytest.approx(30 * PS, abs=0.1 * PS)
    assert figures["fb_high_cycles"] == pytest.approx(5.0, abs=0.01)
    assert figures["latency_cycles"] == 16


def test_divider_fails_without_an_edge_or_a_fall():
    t, clk, fb, release = divider_wave(30 * PS, 5, falls=False)
    with pytest.raises(MeasureError, match="fall"):
        fit.divider_figures(t, clk, fb, 0.7, release, 6e9)
    with pytest.raises(MeasureError, match="no fb edge"):
        fit.divider_figures(t, clk, np.zeros_like(t), 0.7, release, 6e9)

# =============================================================================
# test_noise.py    known-answer tests for the jitter estimate
# =============================================================================
import json
import math

import numpy as np
import pytest

from gorelock import noise
from gorelock.measure import MeasureError

PS = 1e-12


# -----------------------------------------------------------------------------
# Integration
# -----------------------------------------------------------------------------

def test_flat_phase_noise_integrates_to_known_rms():
    frequency = np.array([0.5e6, 10e6, 200e6])
    density = noise.dbc_to_timing(np.full(3, -100.0), 5e9)
    expected = math.sqrt(2e-10 * 124e6) / (2 * math.pi * 5e9)
    assert noise.rms_jitter(frequency, density) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(5.013 * PS, abs=0.001 * PS)


def test_power_law_integrates_exactly():
    frequency = np.geomspace(1e5, 1e9, 5)
    density = 1e-20 * (1e6 / frequency) ** 2
    expected = 1e-20 * 1e12 * (1 / 1e6 - 1 / 125e6)
    assert noise.integrate(frequency, density) == pytest.approx(expected, rel=1e-9)


def test_timing_and_dbc_round_trip():
    density = noise.dbc_to_timing(np.array([-120.0, -90.0]), 5e9)
    assert noise.timing_to_dbc(density, 5e9) == pytest.approx([-120.0, -90.0])
    assert density[1] / density[0] == pytest.approx(1000.0)


@pytest.mark.parametrize("frequency, density", [
    ([1e6, 1e5, 2e8], [1, 1, 1]),
    ([1e5, 1e7, 2e8], [1, float("nan"), 1]),
    ([1e5, 1e7, 2e8], [1, -1, 1]),
    ([2e6, 1e7, 2e8], [1, 1, 1]),
    ([1e5, 1e7, 1e8], [1, 1, 1]),
    ([1e5], [1]),
])
def test_bad_spectrum_raises(frequency, density):
    with pytest.raises(MeasureError):
        noise.integrate(np.array(frequency, dtype=float), np.array(density, dtype=float))


# -----------------------------------------------------------------------------
# Sum and shaping
# -----------------------------------------------------------------------------

def test_sum_of_sources():
    assert noise.total({"a": 3 * PS, "b": 4 * PS}) == pytest.approx(5 * PS)
    assert noise.total({"a": 4 * PS, "b": 3 * PS, "c": 0.0}) == pytest.approx(5 * PS)


@pytest.mark.parametrize("parts", [{}, {"a": -1e-12}, {"a": float("nan")}, {"a": "1"}, {"a": None}])
def test_bad_sum_raises(parts):
    with pytest.raises(MeasureError):
        noise.total(parts)


def test_shaping_of_a_first_order_loop():
    wc = 2 * math.pi * 10e6
    omega = np.array([wc / 10, wc, wc * 10])
    loop = wc / (1j * omega)
    assert noise.oscillator_shaping(loop) == pytest.approx([1 / 101, 0.5, 100 / 101])
    assert noise.input_shaping(loop) == pytest.approx([100 / 101, 0.5, 1 / 101])


def test_pump_current_counts_only_its_duty():
    assert noise.pump_ota_current([1.0, 2.0], [3.0, 2.0], 0.25) == pytest.approx([1.5, 2.0])
    with pytest.raises(MeasureError):
        noise.pump_ota_current([1.0], [2.0], 1.5)


# -----------------------------------------------------------------------------
# PFD reset pulse
# -----------------------------------------------------------------------------

def trapezoid_pulses(t, rises, widths, vdd=0.7, edge=8 * PS):
    """Pulses whose rising and falling ramps cross vdd/2 at rise and rise + width."""
    wave = np.zeros_like(t)
    for rise, width in zip(rises, widths):
        up = np.clip((t - rise) / edge + 0.5, 0, 1)
        down = np.clip((t - rise - width) / edge + 0.5, 0, 1)
        wave += vdd * (up - down)
    return wave


def reset_waves(up_widths, dn_widths, dn_lead=0.0):
    t = np.arange(0, 1.2e-9, 0.5 * PS)
    rises = np.array([0.2e-9, 0.6e-9, 1.0e-9])
    up = trapezoid_pulses(t, rises, up_widths)
    dn = trapezoid_pulses(t, rises - dn_lead, dn_widths)
    return t, up, dn


def test_reset_overlap_of_known_pulses():
    t, up, dn = reset_waves([30 * PS] * 3, [30 * PS] * 3)
    assert noise.reset_overlaps(t, up, dn, 0.35, 3) == pytest.approx([30 * PS] * 3, abs=0.01 * PS)


def test_reset_overlap_takes_the_later_edge_in_either_order():
    t, up, dn = reset_waves([32 * PS] * 3, [45 * PS] * 3, dn_lead=13 * PS)
    assert noise.reset_overlaps(t, up, dn, 0.35, 3) == pytest.approx([32 * PS] * 3, abs=0.01 * PS)
    t, up, dn = reset_waves([45 * PS] * 3, [32 * PS] * 3, dn_lead=-13 * PS)
    assert noise.reset_overlaps(t, dn, up, 0.35, 3) == pytest.approx([32 * PS] * 3, abs=0.01 * PS)


def test_reset_overlap_catches_a_doubled_pulse():
    t, up, dn = reset_waves([60 * PS, 30 * PS, 30 * PS], [60 * PS, 30 * PS, 30 * PS])
    found = noise.reset_overlaps(t, up, dn, 0.35, 3)
    assert found[0] == pytest.approx(2 * found[1], rel=1e-3)
    assert np.mean(found) == pytest.approx(40 * PS, abs=0.01 * PS)


def test_reset_overlap_raises_on_a_missing_pulse():
    t, up, dn = reset_waves([30 * PS] * 3, [30 * PS] * 3)
    dn[(t > 0.5e-9) & (t < 0.7e-9)] = 0.0
    with pytest.raises(MeasureError, match="dn"):
        noise.reset_overlaps(t, up, dn, 0.35, 3)
    with pytest.raises(MeasureError):
        noise.reset_overlaps(t, up, np.zeros_like(t), 0.35, 3)


def test_reset_overlap_raises_on_pulses_apart():
    t, up, dn = reset_waves([30 * PS] * 3, [30 * PS] * 3, dn_lead=40 * PS)
    with pytest.raises(MeasureError, match="overlap"):
        noise.reset_overlaps(t, up, dn, 0.35, 3)


@pytest.mark.parametrize("garble", ["nan", "short", "text"])
def test_reset_overlap_raises_on_garbled_input(garble):
    t, up, dn = reset_waves([30 * PS] * 3, [30 * PS] * 3)
    if garble == "nan":
        up[100] = np.nan
    elif garble == "short":
        dn = dn[:-10]
    else:
        up = ["high"] * t.size
    with pytest.raises(MeasureError):
        noise.reset_overlaps(t, up, dn, 0.35, 3)


# -----------------------------------------------------------------------------
# Impulse sensitivity
# -----------------------------------------------------------------------------

def kicked_edges(shifts, kicks, period=200 * PS, stop=12e-9, tau=0.5e-9, recovery=0.0):
    """Edge series of a ring whose frequency settles with tau, t = t0 + n T
    + B exp(-t / tau) solved by iteration, and that each kick moves by its
    shift. With recovery, the first edge after a kick is off by that much
    more, as a waveform still recovering would put it."""
    series = []
    for offset in (0.0, 0.5, 0.25, 0.75):
        n = np.arange(int(stop / period) + 1)
        ideal = 0.3e-9 + (n + offset) * period
        edges = ideal.copy()
        for _ in range(40):
            edges = ideal - 40 * PS * np.exp(-edges / tau)
        for kick, shift in zip(kicks, shifts):
            edges = edges + shift * (edges > kick)
            first = np.flatnonzero(edges > kick)
            if first.size:
                edges[first[0]] += recovery
        series.append(edges)
    return series


def test_kick_shifts_of_synthetic_edges():
    period = 200 * PS
    kicks = 1.5e-9 + period * (2 * np.arange(20) + (np.arange(20) + 0.5) / 20)
    shifts = 0.3 * PS * np.sin(2 * np.pi * np.arange(20) / 20) - 0.05 * PS
    series = kicked_edges(shifts, kicks, recovery=0.2 * PS)
    found = noise.kick_shifts(series, kicks, period, tau=0.5e-9)
    assert found == pytest.approx(shifts, abs=0.002 * PS)


def test_kick_schedule_visits_every_phase_once():
    period = 200 * PS
    kicks, signs = noise.kick_schedule(period)
    phases = np.round(((kicks - noise.KICK_SETTLE) / period) % 1 * noise.KICKS - 0.5).astype(int)
    assert sorted(phases) == list(range(noise.KICKS))
    assert np.all(np.diff(kicks) > period)
    assert list(signs[:4]) == [1.0, -1.0, 1.0, -1.0]


def test_uniform_sensitivity_is_not_taken_for_a_period_change():
    period = 200 * PS
    kicks, signs = noise.kick_schedule(period)
    shifts = 0.3 * PS * signs
    found = noise.kick_shifts(kicked_edges(shifts, kicks), kicks, period, tau=0.5e-9)
    assert found / signs == pytest.approx(np.full(noise.KICKS, 0.3 * PS), abs=0.002 * PS)


def test_kick_shift_sign():
    period = 200 * PS
    kicks = np.array([2.03e-9, 2.47e-9, 2.91e-9])
    shifts = np.array([0.4 * PS, -0.2 * PS, 0.1 * PS])
    found = noise.kick_shifts(kicked_edges(shifts, kicks, stop=5e-9), kicks, period, tau=0.5e-9)
    assert found == pytest.approx(shifts, abs=0.002 * PS)


def test_kick_shifts_raise_on_bad_input():
    period = 200 * PS
    series = kicked_edges([0.0], [2e-9], stop=4e-9)
    with pytest.raises(MeasureError):
        noise.kick_shifts(series, [], period)
    with pytest.raises(MeasureError):
        noise.kick_shifts(series, [4.4e-9], period)
    with pytest.raises(MeasureError):
        noise.kick_shifts([series[0][::2]], [2e-9], period)
    with pytest.raises(MeasureError):
        noise.kick_shifts([series[0][::-1]], [2e-9], period)


def test_kick_shifts_raise_on_edges_that_do_not_fit():
    period = 200 * PS
    kicks, _ = noise.kick_schedule(period)
    series = kicked_edges(np.zeros(noise.KICKS), kicks)
    scatter = np.random.default_rng(3)
    series = [edges + scatter.normal(0.0, 2 * PS, edges.size) for edges in series]
    with pytest.raises(MeasureError, match="fit"):
        noise.kick_shifts(series, kicks, period, tau=0.5e-9)


def test_kick_phases():
    reference = np.arange(10) * 200 * PS
    phases = noise.kick_phases(reference, [250 * PS, 1.15e-9])
    assert phases == pytest.approx([0.25, 0.75])
    with pytest.raises(MeasureError):
        noise.kick_phases(reference, [2.0e-9])


def test_periodic_interpolation_wraps():
    assert noise.periodic([0.25, 0.75], [1.0, 3.0], [0.5, 0.0, 1.0]) == pytest.approx([2.0, 2.0, 2.0])


def test_weighted_density_with_correlation():
    s = np.array([1.0, 2.0])
    # fully correlated currents weighted in opposition cancel
    assert noise.weighted_density(1.0, -1.0, s, s, 4 * s) == pytest.approx([0.0, 0.0])
    # uncorrelated currents add in power
    assert noise.weighted_density(2.0, 3.0, s, 2 * s, 3 * s) == pytest.approx(4 * s + 18 * s)


def test_ring_density_averages_phases_and_counts_stages():
    isf = {"phases": np.array([0.0, 0.5]), "isf": np.array([1.0, 2.0]), "snapshot_phases": np.array([0.0, 0.5])}
    f = np.array([1e6, 1e8])
    ones = np.ones(2)
    tables = [(f, ones, 0 * ones, ones), (f, ones, 0 * ones, ones)]
    frequency, density = noise.ring_density(isf, tables)
    # h_p^2 at phase 0 and 0.5 are 1 and 4
    assert density == pytest.approx(noise.STAGES * 2.5 * ones)
    with pytest.raises(MeasureError):
        noise.ring_density(isf, tables[:1])


def test_bias_density():
    s = np.array([1e-14])
    # pbias and nbias fully anticorrelated, as the summing node moves them
    density = noise.bias_density(2e9, 5e9, -0.5, 0.25, s, s / 4, 9 * s / 4)
    assert density == pytest.approx((2e9 / 5e9) ** 2 * 4e-14)
    with pytest.raises(MeasureError):
        noise.bias_density(2e9, 5e9, 0.0, 0.25, s, s, s)


# -----------------------------------------------------------------------------
# Sequences, files
# -----------------------------------------------------------------------------

def test_sequence_density_of_a_tone():
    rate = 250e6
    n = np.arange(1280)
    values = 2 * PS * np.sin(2 * np.pi * (30e6 + 250e6 / 512) * n / rate)
    frequency, density = noise.sequence_density(values, rate)
    assert frequency[-1] == pytest.approx(125e6)
    inside = (frequency >= 1e6) & (frequency <= 125e6)
    rms = math.sqrt(np.trapezoid(density[inside], frequency[inside]))
    assert rms == pytest.approx(2 * PS / math.sqrt(2), rel=0.05)


def test_sequence_density_raises_on_short_or_nan():
    with pytest.raises(MeasureError):
        noise.sequence_density(np.zeros(10), 250e6)
    with pytest.raises(MeasureError):
        noise.sequence_density(np.full(600, np.nan), 250e6)


def test_read_noise(tmp_path):
    (tmp_path / "run.dat").write_text("frequency onoise_spectrum inoise_spectrum\n"
                                      "1e6 2e-9 1e-12\n1e7 1e-9 1e-12\n")
    frequency, output, referred = noise.read_noise(tmp_path, "run")
    assert output == pytest.approx([4e-18, 1e-18])
    assert referred == pytest.approx([1e-24, 1e-24])


@pytest.mark.parametrize("text", [None, "", "frequency onoise_spectrum\n1e6 1\n1e7 1\n",
                                  "frequency onoise_spectrum inoise_spectrum\n1e6 x 1\n1e7 1 1\n",
                                  "frequency onoise_spectrum inoise_spectrum\n1e7 1 1\n1e6 1 1\n"])
def test_read_noise_raises(tmp_path, text):
    if text is not None:
        (tmp_path / "run.dat").write_text(text)
    with pytest.raises(MeasureError):
        noise.read_noise(tmp_path, "run")


def test_read_json(tmp_path):
    data = {"frequency_hz": [1e6], "phase_noise_dbc": {}, "total_s": 1e-12, "limit_cycle_hz": [],
            "limit_cycle_dbc": [], "jitter_s": {name: 1e-13 for name in noise.SOURCES}}
    path = tmp_path / "jitter.json"
    path.write_text(json.dumps(data))
    assert noise.read_json(path)["total_s"] == 1e-12
    del data["jitter_s"]["ring"]
    path.write_text(json.dumps(data))
    with pytest.raises(MeasureError):
        noise.read_json(path)
    path.write_text("{garbled")
    with pytest.raises(MeasureError):
        noise.read_json(path)
    with pytest.raises(MeasureError):
        noise.read_json(tmp_path / "missing.json")

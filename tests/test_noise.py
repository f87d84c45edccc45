# =============================================================================
# test_noise.py    known-answer tests for the jitter estimate
# =============================================================================
import json
import math
import types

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
    assert noise.rms_jitter(frequency, density) == pytest.approx(expected, rel=1e-9, abs=0)
    assert expected == pytest.approx(5.013 * PS, abs=0.001 * PS)


def test_power_law_integrates_exactly():
    frequency = np.geomspace(1e5, 1e9, 5)
    density = 1e-20 * (1e6 / frequency) ** 2
    expected = 1e-20 * 1e12 * (1 / 1e6 - 1 / 125e6)
    assert noise.integrate(frequency, density) == pytest.approx(expected, rel=1e-9, abs=0)


def test_timing_and_dbc_round_trip():
    density = noise.dbc_to_timing(np.array([-120.0, -90.0]), 5e9)
    assert noise.timing_to_dbc(density, 5e9) == pytest.approx([-120.0, -90.0], rel=1e-9, abs=0)
    assert density[1] / density[0] == pytest.approx(1000.0, rel=1e-9, abs=0)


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
    assert noise.total({"a": 3 * PS, "b": 4 * PS}) == pytest.approx(5 * PS, rel=1e-9, abs=0)
    assert noise.total({"a": 4 * PS, "b": 3 * PS, "c": 0.0}) == pytest.approx(5 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("parts", [{}, {"a": -1e-12}, {"a": float("nan")}, {"a": "1"}, {"a": None}])
def test_bad_sum_raises(parts):
    with pytest.raises(MeasureError):
        noise.total(parts)


def test_shaping_of_a_first_order_loop():
    wc = 2 * math.pi * 10e6
    omega = np.array([wc / 10, wc, wc * 10])
    loop = wc / (1j * omega)
    assert noise.oscillator_shaping(loop) == pytest.approx([1 / 101, 0.5, 100 / 101], rel=1e-9, abs=0)
    assert noise.input_shaping(loop) == pytest.approx([100 / 101, 0.5, 1 / 101], rel=1e-9, abs=0)


def test_pump_current_counts_only_its_duty():
    assert noise.pump_ota_current([1.0, 2.0], [3.0, 2.0], 0.25) == pytest.approx([1.5, 2.0], rel=1e-9, abs=0)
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
    assert found[0] == pytest.approx(2 * found[1], rel=1e-3, abs=0)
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
    assert phases == pytest.approx([0.25, 0.75], rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        noise.kick_phases(reference, [2.0e-9])


def test_periodic_interpolation_wraps():
    assert noise.periodic([0.25, 0.75], [1.0, 3.0], [0.5, 0.0, 1.0]) == pytest.approx([2.0, 2.0, 2.0], rel=1e-9, abs=0)


def test_weighted_density_with_correlation():
    s = np.array([1.0, 2.0])
    # fully correlated currents weighted in opposition cancel
    assert noise.weighted_density(1.0, -1.0, s, s, 4 * s) == pytest.approx([0.0, 0.0], rel=1e-9, abs=0)
    # uncorrelated currents add in power
    assert noise.weighted_density(2.0, 3.0, s, 2 * s, 3 * s) == pytest.approx(4 * s + 18 * s, rel=1e-9, abs=0)


def test_ring_density_averages_phases_and_counts_stages():
    isf = {"phases": np.array([0.0, 0.5]), "isf": np.array([1.0, 2.0]), "snapshot_phases": np.array([0.0, 0.5])}
    f = np.array([1e6, 1e8])
    ones = np.ones(2)
    tables = [(f, ones, 0 * ones, ones), (f, ones, 0 * ones, ones)]
    frequency, density = noise.ring_density(isf, tables)
    # h_p^2 at phase 0 and 0.5 are 1 and 4
    assert density == pytest.approx(noise.STAGES * 2.5 * ones, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        noise.ring_density(isf, tables[:1])


def test_bias_density():
    s = np.array([1e-14])
    # pbias and nbias fully anticorrelated, as the summing node moves them
    density = noise.bias_density(2e9, 5e9, -0.5, 0.25, s, s / 4, 9 * s / 4)
    assert density == pytest.approx((2e9 / 5e9) ** 2 * 4e-14, rel=1e-9, abs=0)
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
    assert frequency[-1] == pytest.approx(125e6, rel=1e-9, abs=0)
    inside = (frequency >= 1e6) & (frequency <= 125e6)
    rms = math.sqrt(np.trapezoid(density[inside], frequency[inside]))
    assert rms == pytest.approx(2 * PS / math.sqrt(2), rel=0.05, abs=0)


def test_sequence_density_raises_on_short_or_nan():
    with pytest.raises(MeasureError):
        noise.sequence_density(np.zeros(10), 250e6)
    with pytest.raises(MeasureError):
        noise.sequence_density(np.full(600, np.nan), 250e6)


def test_read_noise(tmp_path):
    (tmp_path / "run.dat").write_text("frequency onoise_spectrum inoise_spectrum\n"
                                      "1e6 2e-9 1e-12\n1e7 1e-9 1e-12\n")
    frequency, output, referred = noise.read_noise(tmp_path, "run")
    assert output == pytest.approx([4e-18, 1e-18], rel=1e-9, abs=0)
    assert referred == pytest.approx([1e-24, 1e-24], rel=1e-9, abs=0)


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


# -----------------------------------------------------------------------------
# Absolute scale
# -----------------------------------------------------------------------------

K_BOLTZMANN  = 1.380649e-23
RATIO        = 20
F_REF        = 250e6
CARRIER      = RATIO * F_REF
LOOP_HZ      = 10e6
NOISE_SPAN   = np.geomspace(noise.NOISE_START, noise.NOISE_STOP, 30)
QUIET        = np.full(NOISE_SPAN.size, 1e-40)


def first_order_loop(params, ratio, trim, omega, noise_s=None, gear=4):
    return 2 * math.pi * LOOP_HZ / (1j * np.asarray(omega))


def loop_params(r_ohm=10e3, c_ripple_f=40e-15, kv=2.5e9):
    return types.SimpleNamespace(f_ref=F_REF, r_ohm=r_ohm, c_ripple_f=c_ripple_f, kv={RATIO: kv},
                                 frequency={RATIO: CARRIER}, sampler_noise_s=1 * PS,
                                 divider_delay_s=60 * PS, notes={"sampler_clk_to_q_s": 25 * PS})


def quiet_spectra(**given):
    spectra = {name: (NOISE_SPAN, QUIET) for name in ("ring", "ring_bias_dac", "pump_ota")}
    return spectra | given


def sine_isf(gamma_peak, q_max, phases=noise.NOISE_PHASES):
    """ISF in s per C of a dimensionless Gamma(x) = gamma_peak cos(x), on
    the snapshot phases, outn half a period after outp."""
    phase = np.arange(phases) / phases
    omega0 = 2 * math.pi * CARRIER
    return {"phases": phase, "isf": gamma_peak / (q_max * omega0) * np.cos(2 * np.pi * phase),
            "snapshot_phases": phase}


def test_white_current_on_a_sine_isf_meets_hajimiri_and_lee(monkeypatch):
    # "A general theory of phase noise in electrical oscillators", section on
    # white noise: L(dw) = Gamma_rms^2 S_i / (2 q_max^2 dw^2) for one source
    # of one-sided density S_i. Each stage has one at outp and one at outn.
    monkeypatch.setattr(noise.model, "open_loop", first_order_loop)
    gamma_peak, q_max, s_i = 0.8, 1e-15 * 0.7, 4 * K_BOLTZMANN * 300 / 5e3
    isf = sine_isf(gamma_peak, q_max)
    white = np.full(NOISE_SPAN.size, s_i)
    tables = [(NOISE_SPAN, white, white, 2 * white)] * noise.NOISE_PHASES
    spectra = quiet_spectra(ring=noise.ring_density(isf, tables))
    wide, output, _ = noise.combine(loop_params(), RATIO, 8, spectra, 0.0)

    sources = 2 * noise.STAGES
    offset = 2 * math.pi * wide
    hajimiri = sources * (gamma_peak**2 / 2) * s_i / (2 * q_max**2 * offset**2)
    shaping = offset**2 / (offset**2 + (2 * math.pi * LOOP_HZ) ** 2)
    expected = 10 * np.log10(hajimiri * shaping)
    assert noise.timing_to_dbc(output["ring"], CARRIER) == pytest.approx(expected, abs=0.01)
    # by hand at 10 MHz, -86.59 dBc/Hz for the free ring and 3 dB less at the loop corner
    at_corner = noise.resample(wide, output["ring"], [LOOP_HZ])
    assert noise.timing_to_dbc(at_corner, CARRIER) == pytest.approx([-89.60], abs=0.02)


def test_flat_vctrl_noise_through_the_ring_bias_and_the_pump_agree(monkeypatch):
    # The same vctrl noise, once as pbias and nbias moving with it and once
    # as a current v/R into the ripple node, must give the same output
    # below the ripple pole, and the pole's own roll-off above.
    monkeypatch.setattr(noise.model, "open_loop", first_order_loop)
    params = loop_params()
    s_v = (60e-9) ** 2
    gain_p, gain_n = -0.05, 0.039
    flat = np.full(NOISE_SPAN.size, s_v)
    bias = noise.bias_density(params.kv[RATIO], CARRIER, gain_p, gain_n,
                              gain_p**2 * flat, gain_n**2 * flat, (gain_p - gain_n) ** 2 * flat)
    spectra = quiet_spectra(ring_bias_dac=(NOISE_SPAN, bias), pump_ota=(NOISE_SPAN, flat / params.r_ohm**2))
    wide, output, _ = noise.combine(params, RATIO, 8, spectra, 0.0)

    omega = 2 * math.pi * wide
    pole = 1 / (1 + (omega * params.r_ohm * params.c_ripple_f) ** 2)
    assert output["pump_ota"] / output["ring_bias_dac"] == pytest.approx(pole, rel=1e-6, abs=0)
    below = wide < 0.1 / (2 * math.pi * params.r_ohm * params.c_ripple_f)
    assert output["pump_ota"][below] == pytest.approx(output["ring_bias_dac"][below], rel=0.01, abs=0)

    # both as the timing of a frequency (Kv/f) v, integrated: x = y / (j omega)
    shaping = omega**2 / (omega**2 + (2 * math.pi * LOOP_HZ) ** 2)
    expected = (params.kv[RATIO] / CARRIER) ** 2 * s_v / omega**2 * shaping
    assert output["ring_bias_dac"] == pytest.approx(expected, rel=1e-6, abs=0)


def estimate_stubbed(monkeypatch, s_y, reset_s):
    """estimate() on a white ring of fractional frequency density s_y, with
    every run replaced, and the edge and sampler sigmas that it hands to
    combine()."""
    monkeypatch.setattr(noise.model, "open_loop", first_order_loop)
    monkeypatch.setattr(noise, "ring_isf", lambda *_: {"phases": np.zeros(1), "isf": np.zeros(1), "period": 200 * PS})
    monkeypatch.setattr(noise, "ring_noise", lambda *_: (NOISE_SPAN, np.full(NOISE_SPAN.size, s_y)))
    monkeypatch.setattr(noise, "bias_noise", lambda *_: (NOISE_SPAN, QUIET, {"gain_pbias": -0.05, "gain_nbias": 0.04}))
    monkeypatch.setattr(noise, "reset_pulse", lambda *_: reset_s)
    monkeypatch.setattr(noise, "pump_ota_noise", lambda *_: (NOISE_SPAN, QUIET))
    cycle_f = np.linspace(0.5e6, 125e6, 250)
    monkeypatch.setattr(noise, "limit_cycle", lambda *_: (cycle_f, np.full(cycle_f.size, 1e-40)))
    seen = {}
    combine = noise.combine

    def spy(params, ratio, trim, spectra, edge_sigma, sampler_sigma=0.0, sigma_start=None):
        seen.update(edge=edge_sigma, sampler=sampler_sigma)
        return combine(params, ratio, trim, spectra, edge_sigma, sampler_sigma, sigma_start)

    monkeypatch.setattr(noise, "combine", spy)
    params = loop_params()
    result = noise.estimate({"corner": "tt"}, params, RATIO, 8, {})
    return params, result, seen


def test_edge_timing_is_the_random_walk_of_white_fm(monkeypatch):
    # A delay line of the ring's stages adds x(tau) = integral of y over tau.
    # For white y of one-sided density S_y (two-sided S_y / 2, autocorrelation
    # S_y / 2 delta), var x = S_y tau / 2, the white-FM random walk. It is
    # checked here on a drawn walk whose S_y the periodogram gives.
    rate, steps, walks = 1e12, 75, 20000
    draws = np.random.default_rng(5).normal(0.0, 1.0, (walks, steps))
    y = draws * math.sqrt(3e-21 * rate / 2)
    _, periodogram = noise.sequence_density(y.ravel()[:200000], rate)
    s_y = float(np.mean(periodogram))
    walk = np.std(y.sum(axis=1) / rate)
    assert walk == pytest.approx(math.sqrt(s_y * steps / rate / 2), rel=0.02, abs=0)

    reset_s = 15 * PS
    params, result, seen = estimate_stubbed(monkeypatch, s_y, reset_s)
    assert params.divider_delay_s + reset_s == pytest.approx(steps / rate, rel=1e-9, abs=0)
    assert result["edge_sigma_s"] == pytest.approx(walk, rel=0.03, abs=0)
    assert seen["edge"] == result["edge_sigma_s"]
    assert seen["sampler"] == pytest.approx(walk * math.sqrt(25 / 75), rel=0.03, abs=0)


def test_edge_noise_is_white_at_the_reference_rate(monkeypatch):
    # white edge errors of sigma at f_ref have the one-sided density
    # 2 sigma^2 / f_ref up to f_ref / 2, which the loop passes as |L / (1 + L)|^2
    monkeypatch.setattr(noise.model, "open_loop", first_order_loop)
    sigma = 0.4 * PS
    edges = np.random.default_rng(9).normal(0.0, sigma, 40000)
    f, periodogram = noise.sequence_density(edges, F_REF)
    wide, output, _ = noise.combine(loop_params(), RATIO, 8, quiet_spectra(), sigma)
    loop = first_order_loop(None, RATIO, 8, 2 * math.pi * wide)
    flat = output["divider_pfd_sampler"] / noise.input_shaping(loop)
    assert flat == pytest.approx(np.full(wide.size, np.mean(periodogram)), rel=0.03, abs=0)
    assert math.sqrt(np.mean(flat) * F_REF / 2) == pytest.approx(sigma, rel=0.02, abs=0)


def stage_setup(tmp_path):
    (tmp_path / "corner.sp").write_text("* corner\n")
    (tmp_path / "cells.sp").write_text("* cells\n")
    (tmp_path / "kit_cells.spice").write_text("* kit\n")
    return {"vdd": 0.7, "folder": tmp_path, "header": tmp_path / "corner.sp",
            "netlist": tmp_path / "cells.sp", "minutes": 2}


def test_resistor_across_the_outputs_cancels_in_the_sum_run(tmp_path, monkeypatch):
    # The stage deck with its stage and kit drivers taken out and a resistor
    # put across outp and outn. Its noise current leaves one output for the
    # other, so the sum run is empty and only h_p - h_n weights it.
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    resistance, kelvin = 10e3, 300.15
    gamma_peak, q_max = 0.8, 0.7e-15
    isf = sine_isf(gamma_peak, q_max)
    snapshot = {"xring.p3": 0.2, "xring.n3": 0.5, "outp": 0.3, "outn": 0.4}
    isf |= {"snapshots": [snapshot] * noise.NOISE_PHASES, "levels": {"pbias": 0.4, "nbias": 0.3}}
    setup = stage_setup(tmp_path)
    deck = noise.stage_deck(setup, types.SimpleNamespace(band={RATIO: 6}), RATIO, isf)
    # three includes, three band drivers and the stage
    lines = [line for line in deck.splitlines() if not line.startswith((".include", "X"))]
    assert len(lines) == len(deck.splitlines()) - 7
    lines.insert(lines.index("* output currents as voltages"), f"Rpn outp outn {resistance:g}")
    noise.spice.run("\n".join(lines) + "\n", tmp_path, "noise_stage", minutes=2)

    thermal = 4 * K_BOLTZMANN * kelvin / resistance
    tables = []
    for index in range(noise.NOISE_PHASES):
        parts = [noise.read_noise(tmp_path, f"stage{index}_{kind}") for kind in ("p", "n", "s")]
        assert parts[0][1] == pytest.approx(np.full(parts[0][1].size, thermal), rel=0.01, abs=0)
        assert parts[1][1] == pytest.approx(parts[0][1], rel=1e-6, abs=0)
        assert np.all(parts[2][1] < 1e-6 * thermal)
        tables.append((parts[0][0], parts[0][1], parts[1][1], parts[2][1]))

    # h_n = -h_p, so (h_p - h_n)^2 is 4 h_p^2, averaging to 2 h_peak^2
    _, density = noise.ring_density(isf, tables)
    h_peak = gamma_peak / (q_max * 2 * math.pi * CARRIER)
    assert density == pytest.approx(np.full(density.size, noise.STAGES * 2 * h_peak**2 * thermal), rel=0.01, abs=0)

# =============================================================================
# test_model.py    known-answer tests for the loop model
# =============================================================================
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from gorelock import model
from gorelock.measure import MeasureError
from gorelock.model import (Accumulator, Ota, Parameters, Plant, gain_count, loop_figures,
                            rtl_constants, step_response, trim_code)

CASES   = Path(__file__).parent / "cases"
PACKAGE = CASES / "model_package.sv"
DESIGN  = CASES / "model_design_point.json"
PS      = 1e-12


@pytest.fixture
def constants():
    return rtl_constants(PACKAGE)


@pytest.fixture
def design():
    return Parameters.from_json(DESIGN)


def proportional_only(params, **changes):
    """The design point with the integral path made negligible."""
    return dataclasses.replace(params, kdac={r: 1e-3 for r in params.kdac}, **changes)


def linear_bands(params, **changes):
    """The design point with each band a straight line through its lock point."""
    return dataclasses.replace(params, band_low=[None] * 8, band_high=[None] * 8, **changes)


# -----------------------------------------------------------------------------
# Logic constants
# -----------------------------------------------------------------------------

def test_constants_read(constants):
    assert constants["ACC_WIDTH"] == 18
    assert constants["GAIN_DELTA"] == 1024
    assert constants["TRIM_BASE"] == 8


def test_constants_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        rtl_constants(tmp_path / "gorelock_pkg.sv")


@pytest.mark.parametrize("change, message", [
    (("localparam int DWELL        = 16;", "localparam int DWELL        = 16"), "garbled"),
    (("localparam int DWELL        = 16;", "localparam int DWELL        = 4'd16;"), "plain integer"),
    (("localparam int DWELL        = 16;", ""), "missing DWELL"),
    (("localparam int DWELL        = 16;", "localparam int DWELL = 16;\n    localparam int DWELL = 8;"), "twice"),
    (("package gorelock_pkg;", "package other_pkg;"), "no package"),
])
def test_constants_garbled(tmp_path, change, message):
    path = tmp_path / "gorelock_pkg.sv"
    path.write_text(PACKAGE.read_text().replace(*change))
    with pytest.raises(MeasureError, match=message):
        rtl_constants(path)


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def test_parameters_round_trip(design, tmp_path):
    design.to_json(tmp_path / "p.json")
    assert Parameters.from_json(tmp_path / "p.json") == design


def test_parameters_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        Parameters.from_json(tmp_path / "none.json")


@pytest.mark.parametrize("edit, message", [
    (lambda d: d.pop("r_ohm"), "missing r_ohm"),
    (lambda d: d.update(extra=1), "unknown extra"),
    (lambda d: d.update(r_ohm="43k"), "r_ohm"),
    (lambda d: d.update(r_ohm=-1.0), "r_ohm must be positive"),
    (lambda d: d.update(icp=d["icp"][:15]), "16 trim codes"),
    (lambda d: d.update(band={"10": 1}), "different ratios"),
    (lambda d: d.update(code={"10": 5000, "20": 498}), "code 5000"),
    (lambda d: d.update(band_low=d["band_low"][:7]), "8 bands"),
    (lambda d: d.update(sampler_latency_cycles=0), "sampler_latency_cycles"),
    (lambda d: d.update(r_linear={"dv_v": [0.1, 0.0, -0.1], "i_a": [1, 2, 3]}), "rise"),
    (lambda d: d.update(kv={"ten": 1.0, "20": 2e9}), "whole number"),
])
def test_parameters_garbled(tmp_path, edit, message):
    data = json.loads(DESIGN.read_text())
    edit(data)
    path = tmp_path / "p.json"
    path.write_text(json.dumps(data))
    with pytest.raises(MeasureError, match=message):
        Parameters.from_json(path)


def test_parameters_not_json(tmp_path):
    path = tmp_path / "p.json"
    path.write_text('{"corner": "tt",')
    with pytest.raises(MeasureError, match="not JSON"):
        Parameters.from_json(path)


# -----------------------------------------------------------------------------
# OTA resistor
# -----------------------------------------------------------------------------

def test_ota_tanh_is_r_at_rest_and_limits_at_tail():
    ota = Ota({"tail_a": 2e-6}, 40e3)
    assert ota.current(1e-4) == pytest.approx(1e-4 / 40e3, rel=1e-6)
    assert ota.current(1.0) == pytest.approx(2e-6, rel=1e-6)
    assert ota.current(-1.0) == pytest.approx(-2e-6, rel=1e-6)
    # conductance 10 % down where tanh'(x) = 0.9, x = 0.3275
    assert ota.linear_range() == pytest.approx(0.3275 * 2e-6 * 40e3, abs=1.5e-3)


def test_ota_table_rest_and_slope():
    table = {"dv_v": [-0.1, 0.0, 0.01, 0.1], "i_a": [-2e-6, -0.2e-6, 0.0, 2e-6]}
    ota = Ota(table, 50e3)
    assert ota.rest() == pytest.approx(0.01)
    assert ota.conductance(0.005) == pytest.approx(0.2e-6 / 0.01)
    assert ota.current(0.5) == pytest.approx(2e-6)


# -----------------------------------------------------------------------------
# Phase-domain part
# -----------------------------------------------------------------------------

def test_type1_loop_known_crossover_and_margin(design):
    """Integral path off: L = wc0 / (s (1 + s R C)) exp(-s (Tref/2 + d))."""
    params = proportional_only(design)
    trim = 8
    wc0 = params.icp[trim] * params.r_ohm * params.kv[20] / 20
    tau = params.r_ohm * params.c_ripple_f
    omega = wc0
    for _ in range(50):
        omega = wc0 / math.sqrt(1 + (omega * tau) ** 2)
    delay = 0.5 / params.f_ref + params.divider_delay_s
    margin = 90 - math.degrees(math.atan(omega * tau) + omega * delay)
    figures = loop_figures(params, 20, trim)
    assert figures["bandwidth_hz"] == pytest.approx(omega / (2 * math.pi), rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    # the design point: 11 MHz less the ripple pole's share
    assert 10e6 < figures["bandwidth_hz"] < 11e6


def test_type2_loop_known_margin(design):
    """No delay, no ripple pole: L = wc0 / s + Ki / s^2, margin atan(w wc0 / Ki)."""
    params = dataclasses.replace(design, f_ref=1e15, divider_delay_s=0.0, c_ripple_f=1e-24,
                                 sampler_noise_s=1e-12)
    trim, ratio = 8, 20
    wc0 = params.icp[trim] * params.r_ohm * params.kv[ratio] / ratio
    ki = params.kdac[ratio] / 16 * math.sqrt(2 / math.pi) / 1e-12 / ratio
    omega = math.sqrt(wc0**2 / 2 + math.sqrt(wc0**4 / 4 + ki**2))
    figures = loop_figures(params, ratio, trim)
    assert figures["bandwidth_hz"] == pytest.approx(omega / (2 * math.pi), rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(math.degrees(math.atan(omega * wc0 / ki)), abs=0.01)


def test_bandwidth_doubles_with_r(design):
    low = loop_figures(proportional_only(design), 10, 8)["bandwidth_hz"]
    high = loop_figures(proportional_only(design, r_ohm=2 * design.r_ohm,
                                          c_ripple_f=design.c_ripple_f / 2), 10, 8)["bandwidth_hz"]
    assert high / low == pytest.approx(2.0, rel=0.08)


def test_margin_falls_at_half_the_noise(design):
    full = loop_figures(design, 20, 8)["phase_margin_deg"]
    half = loop_figures(design, 20, 8, noise_s=design.sampler_noise_s / 2)["phase_margin_deg"]
    assert full - half > 3


# -----------------------------------------------------------------------------
# Trim law
# -----------------------------------------------------------------------------

def test_gain_count_is_the_count_difference(design, constants):
    # 512 cycles, 1024 LSB apart, K_dac 253 kHz an LSB, N = 20: 26.5 counts
    assert gain_count(design, 20, constants) in (26, 27)


def test_trim_at_target(design, constants):
    difference = gain_count(design, 20, constants)
    constants = dict(constants, GAIN_TARGET=16 * difference)
    assert trim_code(design, 20, constants) == (8, False)


@pytest.mark.parametrize("scale, expected", [(3.0, (0, True)), (0.3, (15, True)), (0.8, (12, False)),
                                             (1.6, (2, False))])
def test_trim_clamps_and_flags(design, constants, scale, expected):
    base = linear_bands(design)
    constants = dict(constants, GAIN_TARGET=16 * gain_count(base, 20, constants))
    params = linear_bands(design, kdac={r: k * scale for r, k in design.kdac.items()})
    assert trim_code(params, 20, constants) == expected


@pytest.mark.parametrize("code", [0, 300, 3900, 4095])
def test_gain_count_pair_stays_inside_the_dac(design, constants, code):
    base = linear_bands(design)
    params = linear_bands(design, code={10: design.code[10], 20: code})
    assert abs(gain_count(params, 20, constants) - gain_count(base, 20, constants)) <= 1


# -----------------------------------------------------------------------------
# Accumulator
# -----------------------------------------------------------------------------

def test_accumulator_steps_and_sign(constants):
    accumulator = Accumulator(constants)
    accumulator.load(1000, 0)
    accumulator.clock(0)
    assert accumulator.dac == 1016
    accumulator.clock(1)
    accumulator.clock(1)
    assert accumulator.dac == 984


def test_accumulator_midpoint_shift(constants):
    accumulator = Accumulator(constants)
    accumulator.load(1000, 2)
    for _ in range(16):
        accumulator.clock(0)            # up to 1016
    accumulator.clock(1)                # extreme 1016, down to 1015
    for _ in range(3):
        accumulator.clock(1)            # 1012
    accumulator.clock(0)                # extreme 1012 and dwell met: shift
    assert accumulator.gear == 3
    assert accumulator.dac == 1014


def test_accumulator_no_shift_before_dwell(constants):
    accumulator = Accumulator(constants)
    accumulator.load(2000, 1)
    for early in [0, 1] * 7:
        accumulator.clock(early)
    assert accumulator.gear == 1


@pytest.mark.parametrize("sign", [+1, -1])
def test_accumulator_early_sign_change_not_an_extreme(constants, sign):
    # as after wake: a sign change 3 cycles in, then 39 cycles to take up the offset
    accumulator = Accumulator(constants)
    accumulator.load(1000, 2)
    first, second = int(sign < 0), int(sign > 0)
    for early in [first] * 3 + [second] * 40:
        accumulator.clock(early)
    assert accumulator.dac == 1000 - sign * 37

    # the next sign change records the extreme, where the old rule shifted to 983 or 1017
    accumulator.clock(first)
    assert (accumulator.gear, accumulator.dac) == (2, 1000 - sign * 36)
    for _ in range(2):
        accumulator.clock(first)
    accumulator.clock(second)
    assert accumulator.gear == 3
    assert accumulator.total == ((1000 - sign * 34) + (1000 - sign * 37)) * 64 // 2


def test_accumulator_rails(constants):
    accumulator = Accumulator(constants)
    accumulator.load(1, 0)
    accumulator.clock(1)
    assert accumulator.dac == 0 and accumulator.rail


# -----------------------------------------------------------------------------
# Per-cycle plant
# -----------------------------------------------------------------------------

def test_plant_open_loop_period(design):
    plant = Plant(design, 20)
    edges = []
    for cycle in range(6):
        start = plant.time
        fb, _ = plant.step(6, design.code[20], 8, 0, cycle < 1, 0)
        edges += [start + t for t in fb]
    assert np.diff(edges) == pytest.approx(20 / design.frequency[20], rel=1e-9)


@pytest.mark.parametrize("start_dv", [None, 40e-3, -40e-3])
def test_plant_idle_equals_steps_in_reset(design, start_dv):
    # off the lock code, so that the ring's phase ends between two whole periods
    stepped, idle = Plant(design, 20), Plant(design, 20)
    code = design.code[20] + 37
    if start_dv is not None:
        stepped.dv = idle.dv = start_dv
    for _ in range(300):
        fb, early = stepped.step(6, code, 8, 0, 1, 0)
        assert fb == [] and early == 0
    idle.idle(300, 6, code)
    assert idle.time == pytest.approx(stepped.time, rel=1e-12)
    assert idle.dv == pytest.approx(stepped.dv, abs=1e-6)
    assert idle.phase == pytest.approx(stepped.phase, rel=1e-6)
    assert (idle.pfd, idle.next_output, idle.pending) == (stepped.pfd, None, [])

    # both release the divider alike
    edges = [[], []]
    for _ in range(3):
        for index, plant in enumerate((stepped, idle)):
            start = plant.time
            edges[index] += [start + t for t in plant.step(6, code, 8, 0, 0, 0)[0]]
    assert len(edges[0]) == len(edges[1]) >= 2
    assert edges[1] == pytest.approx(edges[0], abs=0.5 * PS)


def test_plant_idle_rejects_a_count(design):
    plant = Plant(design, 20)
    for cycles in (0, -3, 2.5):
        with pytest.raises(MeasureError):
            plant.idle(cycles, 6, design.code[20])


@pytest.mark.parametrize("skew, early", [(-20 * PS, 1), (20 * PS, 0)])
def test_plant_sampler_sign(design, skew, early):
    plant = Plant(design, 20)
    plant.place_feedback(skew, 6, design.code[20])
    _, decision = plant.step(6, design.code[20], 8, 0, 0, 0)
    assert decision == early


def test_plant_sampler_offset_moves_the_zero(design):
    params = dataclasses.replace(design, sampler_offset_s=5 * PS)
    plant = Plant(params, 20)
    plant.place_feedback(3 * PS, 6, design.code[20])
    assert plant.step(6, design.code[20], 8, 0, 0, 0)[1] == 1


def test_phase_step_settles_on_the_proportional_slope(design):
    """With R C far below Tref and a small step, each cycle keeps 1 - wc Tref of the skew."""
    params = proportional_only(design, c_ripple_f=1e-17, r_linear={"tail_a": 1e-3})
    trim = 8
    decrement = params.icp[trim] * params.r_ohm * params.kv[20] / 20 / params.f_ref
    skew = step_response(params, 20, trim, 5 * PS, 6, constants=rtl_constants(PACKAGE), start_gear=4)
    ratios = skew[1:] / skew[:-1]
    assert ratios == pytest.approx(1 - decrement, abs=0.01)
    assert 0.2 < decrement < 0.35


def test_phase_step_settles_both_ways(design):
    constants = rtl_constants(PACKAGE)
    late = step_response(design, 20, 8, 100 * PS, 12, constants=constants)
    early = step_response(design, 20, 8, -100 * PS, 12, constants=constants)
    assert late[0] == pytest.approx(100 * PS, abs=1e-15)
    assert early[0] == pytest.approx(-100 * PS, abs=1e-15)
    assert 0 < late[5] < 40 * PS
    assert -40 * PS < early[5] < 0


def test_integral_path_removes_a_frequency_error(design):
    """Preset 20 LSB high: the accumulator walks the code down and the skew settles."""
    constants = rtl_constants(PACKAGE)
    skew = step_response(design, 20, 8, 0.0, 200, preset_offset_lsb=20, start_gear=1, constants=constants)
    held = 20 * model.held_skew_per_lsb(design, 20, 8)
    assert np.mean(skew[:5]) < -0.3 * held
    assert abs(np.mean(skew[-20:])) < 2 * PS


def test_plant_rejects_unmeasured_band(design):
    plant = Plant(dataclasses.replace(design, band_low=[None] * 8, band_high=[None] * 8), 20)
    with pytest.raises(MeasureError):
        plant.step(3, 2000, 8, 0, 0, 0)


# -----------------------------------------------------------------------------
# Start gear and settling
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("accuracy, gear", [(0.0, 3), (1.4, 3), (2.0, 3), (2.1, 1), (8.0, 1), (8.5, 0), (100, 0)])
def test_start_gear_rule(accuracy, gear):
    assert model.start_gear(accuracy) == gear


def test_start_gear_rejects_nonsense():
    with pytest.raises(MeasureError):
        model.start_gear(-1.0)
    with pytest.raises(MeasureError):
        model.start_gear(float("nan"))


def test_settling_cycles_known_answer():
    skew = np.concatenate([np.full(30, 10 * PS), np.full(60, 0.5 * PS)])
    # both windows lie past the step from cycle 50 on
    assert model.settling_cycles(skew) == 50
    assert model.settling_cycles(-skew) == 50
    # a constant offset is the settled skew, not an error
    assert model.settling_cycles(skew + 5 * PS) == 50


def test_settling_cycles_swing_bound():
    # a 3 ps alternation settles at once, a 5 ps one never
    small = np.tile([1.5 * PS, -1.5 * PS], 30)
    assert model.settling_cycles(small) == 20
    with pytest.raises(MeasureError, match="not settled"):
        model.settling_cycles(2 * small)


def test_settling_cycles_drift_bound():
    # 0.12 ps a cycle moves the window mean 1.2 ps, 0.06 ps a cycle 0.6 ps
    cycles = np.arange(60)
    with pytest.raises(MeasureError, match="not settled"):
        model.settling_cycles(0.12 * PS * cycles)
    assert model.settling_cycles(0.06 * PS * cycles) == 20


def test_settling_cycles_alternation_is_not_settled():
    # the window means are equal, so only the swing bound can refuse it
    with pytest.raises(MeasureError, match="not settled"):
        model.settling_cycles(np.tile([25 * PS, -25 * PS], 45))


def test_settling_cycles_fails_when_unsettled():
    ramp = np.linspace(0, 30 * PS, 90)
    with pytest.raises(MeasureError):
        model.settling_cycles(ramp)
    # settled, then leaves in the last window
    late = np.concatenate([np.zeros(80), np.full(10, 10 * PS)])
    with pytest.raises(MeasureError, match="not settled"):
        model.settling_cycles(late)
    with pytest.raises(MeasureError):
        model.settling_cycles(np.zeros(19))
    with pytest.raises(MeasureError):
        model.settling_cycles(np.zeros((2, 40)))


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_settling_cycles_rejects_non_finite(bad):
    with pytest.raises(MeasureError, match="not finite"):
        model.settling_cycles(np.full(90, bad))
    skew = np.zeros(90)
    skew[45] = bad
    with pytest.raises(MeasureError, match="not finite"):
        model.settling_cycles(skew)


def stepped(length, settle_at):
    return np.concatenate([np.full(settle_at, 20 * PS), np.zeros(length - settle_at)])


@pytest.mark.parametrize("order", [(30, 60, 40), (60, 40, 30)])
def test_settling_study_takes_the_worst(design, constants, monkeypatch, order):
    records = iter([stepped(240, cycle - 20) for cycle in order])
    monkeypatch.setattr(model, "step_response", lambda *args, **kwargs: next(records))
    study = model.settling_study(design, 20, 8, constants, count=3)
    assert study["settled"] is True
    assert study["settling_cycles"] == 60


@pytest.mark.parametrize("bad", [np.tile([25 * PS, -25 * PS], 120), np.full(240, math.nan),
                                 np.linspace(0, 100 * PS, 240)])
def test_settling_study_flag_cleared_by_one_bad_run(design, constants, monkeypatch, bad):
    for position in (0, 2):
        records = [stepped(240, 10)] * 3
        records[position] = bad
        records = iter(records)
        monkeypatch.setattr(model, "step_response", lambda *args, **kwargs: next(records))
        study = model.settling_study(design, 20, 8, constants, count=3)
        assert study["settled"] is False
        assert study["settling_cycles"] == 240


def test_settling_study_needs_a_run(design, constants):
    with pytest.raises(MeasureError):
        model.settling_study(design, 20, 8, constants, count=0)


def test_design_point_settles_under_2_ps(design, constants):
    for ratio in (10, 20):
        study = model.settling_study(design, ratio, 8, constants)
        assert study["settling_cycles"] < 60
        assert study["final_skew_s"] < 0.5 * PS


def test_accumulator_returns_to_a_faster_gear(constants):
    accumulator = Accumulator(dict(constants, RETURN_GEAR=2))
    accumulator.load(1000, 4)
    accumulator.clock(0, faster=True)
    assert accumulator.gear == 2
    accumulator.clock(0)
    assert accumulator.dac == 1001


# -----------------------------------------------------------------------------
# Model bench helpers
# -----------------------------------------------------------------------------

def bench_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).parents[1] / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("text, value", [("20n", 20e-9), ("{40f*cap_scale}", 46e-15), ("{wire_cap}", 0.3e-15),
                                         ("1.5e-15", 1.5e-15), ("2meg", 2e6), ("{22k*res_scale}", 22e3)])
def test_bench_values(text, value):
    parameters = {"cap_scale": 1.15, "res_scale": 1.0, "wire_cap": 0.3e-15}
    assert bench_module().value_of(text, parameters) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{40f*scale}", "{__import__('os')}", "{40f*}", "ten"])
def test_bench_values_garbled(text):
    with pytest.raises(MeasureError):
        bench_module().value_of(text, {"cap_scale": 1.0})


NETLIST = """* cells
.subckt charge_pump a b vdd vss
N1  a b vss vss nmos_lvt l=20n nfin=2
Cw1 a vss {wire_cap}
.ends
.subckt ota_resistor out vdd vss
N2  out out vss vss nmos_lvt l=60n
+ nfin=4
Cr  out vss {40f*cap_scale}
R1  out vss {20k*res_scale}
.ends
"""


def test_bench_proportional_path_sums_and_estimates():
    bench = bench_module()
    capacitance, area = bench.proportional_path(NETLIST, {"cap_scale": 1.0, "res_scale": 1.0, "wire_cap": 0.15e-15})
    assert capacitance == pytest.approx(40.15e-15)
    devices = 2 * (4 * 0.027 * 0.054 * 2 + 6 * 0.027 * 0.054 * 4)
    assert area == pytest.approx(devices + 40 / 2.0 + 20 / 2.0)


def test_bench_proportional_path_needs_both_cells():
    with pytest.raises(MeasureError):
        bench_module().proportional_path(NETLIST.split(".subckt ota")[0], {"cap_scale": 1.0, "wire_cap": 0.0})


@pytest.mark.parametrize("environment, message", [
    ({}, "not set"),
    ({"SIGNOFF_VDD": "0.7V"}, "not a number"),
    ({"SIGNOFF_WIRE_CAP": "double"}, "not a number"),
])
def test_bench_setup_rejects_missing_or_garbled(monkeypatch, environment, message):
    full = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "/tmp", "SIGNOFF_VDD": "0.7",
            "SIGNOFF_CORNER": "tt"}
    for name in full:
        monkeypatch.delenv(name, raising=False)
    if environment:
        for name, value in (full | environment).items():
            monkeypatch.setenv(name, value)
    with pytest.raises(MeasureError, match=message):
        bench_module().setup_from_environment(10)


def test_design_trim_and_gain_target(design, constants):
    # the design point holds 11 MHz at Icp = 16 uA, trim 8, within the 43 kOhm rounding
    assert model.design_trim(design, 20) == pytest.approx(8.0, abs=0.1)
    doubled = dataclasses.replace(design, r_ohm=2 * design.r_ohm)
    assert model.design_trim(doubled, 20) == pytest.approx(0.0, abs=0.1)
    base = linear_bands(design)
    target = model.gain_target(base, constants)
    assert target == pytest.approx(16 * np.mean([gain_count(base, r, constants) for r in (10, 20)]), rel=0.02)

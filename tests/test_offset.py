# =============================================================================
# test_offset.py    offset bench searches, statistics and DAC carries
# =============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import offset                                           # noqa: E402
from gorelock.measure import MeasureError               # noqa: E402

PS   = 1e-12
VDD  = 0.7


def decision(pin, early, decided=True, source=None, tref=24 * PS, wait=20 * PS):
    split = (0.7 if decided else 0.1) * (-1 if early else 1)
    return {"source": pin - 6 * PS if source is None else source, "tref": tref, "pin": pin,
            "split": split, "decided": decided, "early": early, "wait": wait}


def log_of(rows):
    lines = ["Circuit: gorelock offset search"]
    lines += [f"decision {k} {source:.6E} {tref:.6E} {pin:.6E} {split:.6E}" for k, (source, tref, pin, split)
              in enumerate(rows)]
    return "\n".join(lines + ["Note: done", ""])


# -----------------------------------------------------------------------------
# decision log
# -----------------------------------------------------------------------------

def test_parse_decisions_reads_every_field():
    log = log_of([(-6e-12, 24.4e-12, 0.66e-12, 0.7), (-7e-12, 24.3e-12, -0.35e-12, -0.69),
                  (-6.9e-12, 24.3e-12, -0.2e-12, 0.2)])
    found = offset.parse_decisions(log, VDD)
    assert [d["pin"] for d in found] == pytest.approx([0.66e-12, -0.35e-12, -0.2e-12])
    assert [d["early"] for d in found] == [False, True, False]
    assert [d["decided"] for d in found] == [True, True, False]
    assert found[0]["source"] == pytest.approx(-6e-12)
    assert found[1]["tref"] == pytest.approx(24.3e-12)


@pytest.mark.parametrize("log, message", [
    ("no decisions here\n", "no decision"),
    ("decision 0 -6E-12 2.4E-11 6.6E-13\n", "garbled"),
    ("decision 0 -6E-12 2.4E-11 $&pin 0.7\n", "not a number"),
    ("decision 0 -6E-12 2.4E-11 6.6E-13 0.7\ndecision 2 -6E-12 2.4E-11 6.6E-13 0.7\n", "decision 2"),
])
def test_parse_decisions_refuses_bad_logs(log, message):
    with pytest.raises(MeasureError, match=message):
        offset.parse_decisions(log, VDD)


def test_decision_time_of_a_known_split():
    t = np.linspace(0, 100 * PS, 1001)
    op = np.where(t < 40 * PS, VDD, np.clip(VDD - (t - 40 * PS) / (20 * PS) * VDD, 0, VDD))
    on = np.full_like(t, VDD)
    # |op - on| reaches 0.35 V half way down a 20 ps fall from 40 ps
    assert offset.decision_time(t, op, on, VDD) == pytest.approx(50 * PS, abs=0.05 * PS)
    assert offset.decision_time(t, on, op, VDD) == pytest.approx(50 * PS, abs=0.05 * PS)


def test_decision_time_undecided_gives_the_end():
    t = np.linspace(0, 100 * PS, 101)
    assert offset.decision_time(t, np.full_like(t, 0.5), np.full_like(t, 0.4), VDD) == pytest.approx(100 * PS)


def test_decision_time_refuses_garbled_wave():
    t = np.linspace(0, 100 * PS, 101)
    with pytest.raises(MeasureError):
        offset.decision_time(t, np.full(100, VDD), np.full_like(t, VDD), VDD)
    with pytest.raises(MeasureError, match="already apart"):
        offset.decision_time(t, np.zeros_like(t), np.full_like(t, VDD), VDD)


# -----------------------------------------------------------------------------
# balance
# -----------------------------------------------------------------------------

def test_balance_of_a_known_bracket():
    found = offset.balance_skew([decision(0.66 * PS, False), decision(-0.59 * PS, True),
                                 decision(-0.35 * PS, False), decision(-2.1 * PS, True)])
    assert found["offset"] == pytest.approx(-0.47 * PS)
    assert found["gap"] == pytest.approx(0.24 * PS)
    assert found["low"]["pin"] == pytest.approx(-0.59 * PS)


def test_balance_sign_follows_the_calls():
    # fb early below the flip: the flip sits at +0.47 ps, not -0.47 ps
    found = offset.balance_skew([decision(0.35 * PS, True), decision(0.59 * PS, False)])
    assert found["offset"] == pytest.approx(0.47 * PS)


def test_balance_does_not_depend_on_order():
    calls = [decision(-1.0 * PS, True), decision(-0.8 * PS, False), decision(2.0 * PS, False)]
    assert offset.balance_skew(calls)["offset"] == offset.balance_skew(calls[::-1])["offset"]


def test_balance_ignores_undecided_calls():
    calls = [decision(-1.0 * PS, True), decision(-0.9 * PS, True, decided=False), decision(-0.8 * PS, False)]
    assert offset.balance_skew(calls)["offset"] == pytest.approx(-0.9 * PS)


@pytest.mark.parametrize("calls, message", [
    ([decision(-1.0 * PS, True), decision(-0.5 * PS, True)], "does not bracket"),
    ([decision(1.0 * PS, False), decision(0.5 * PS, False)], "does not bracket"),
    ([decision(-1.0 * PS, True), decision(-0.5 * PS, False)], "bracketed to 0.500"),
    # calls the wrong way round: fb late when it leads
    ([decision(-1.0 * PS, False), decision(1.0 * PS, True)], "blurred"),
    ([decision(-1.0 * PS, True, decided=False), decision(-0.9 * PS, False)], "does not bracket"),
])
def test_balance_refuses_what_is_not_a_flip(calls, message):
    with pytest.raises(MeasureError, match=message):
        offset.balance_skew(calls)


def test_crossing_calls_within_the_resolution_are_kept():
    calls = [decision(-0.50 * PS, True), decision(-0.40 * PS, False), decision(-0.35 * PS, True),
             decision(-0.2 * PS, False)]
    found = offset.balance_skew(calls)
    assert found["offset"] == pytest.approx(-0.375 * PS)
    assert found["gap"] == pytest.approx(0.05 * PS)


def test_seed_start_and_stop():
    low = decision(-0.59 * PS, True, source=-7.1 * PS, tref=24.3 * PS, wait=30 * PS)
    high = decision(-0.35 * PS, False, source=-6.86 * PS, tref=24.5 * PS, wait=20 * PS)
    assert offset.seed_start({"low": low, "high": high}) == pytest.approx(-6.98 * PS)
    assert offset.seed_stop([low, high]) == pytest.approx(24.5 * PS + offset.WAIT_MARGIN * 30 * PS)
    assert offset.seed_stop([low, dict(high, wait=400 * PS)]) == offset.NOMINAL_STOP
    with pytest.raises(MeasureError):
        offset.seed_stop([decision(0, True, decided=False)])


# -----------------------------------------------------------------------------
# statistics
# -----------------------------------------------------------------------------

def test_statistics_of_known_offsets():
    values = {1: -1.0 * PS, 2: -2.0 * PS, 3: 0.0, 4: -1.0 * PS}
    found = offset.offset_statistics(values)
    sigma = np.std([-1, -2, 0, -1], ddof=1) * PS
    assert found["mean"] == pytest.approx(-1.0 * PS)
    assert found["sigma"] == pytest.approx(sigma)
    assert found["worst"] == pytest.approx(-2.0 * PS) and found["worst_seed"] == 2
    assert found["static"] == pytest.approx(1.0 * PS + 3 * sigma)
    assert found["seeds"] == 4


def test_statistics_worst_seed_wins_when_larger():
    values = {seed: 0.1 * PS for seed in range(1, 32)} | {32: -5.0 * PS}
    found = offset.offset_statistics(values)
    assert found["worst_seed"] == 32
    assert found["static"] == pytest.approx(max(5.0 * PS, abs(found["mean"]) + 3 * found["sigma"]))


@pytest.mark.parametrize("first, second", [(1.5, -3.0), (-3.0, 1.5)])
def test_statistics_worst_in_both_orders(first, second):
    found = offset.offset_statistics({7: first * PS, 9: second * PS, 11: 0.0})
    assert found["worst"] == pytest.approx(-3.0 * PS)
    assert found["worst_seed"] == (9 if second == -3.0 else 7)


def test_statistics_refuses_bad_input():
    with pytest.raises(MeasureError):
        offset.offset_statistics({1: 1e-12})
    with pytest.raises(MeasureError):
        offset.offset_statistics({1: 1e-12, 2: float("nan")})
    with pytest.raises(MeasureError):
        offset.offset_statistics({1: 1e-12, 2: "late"})


# -----------------------------------------------------------------------------
# DAC carries
# -----------------------------------------------------------------------------

def test_segment_codes():
    codes = offset.segment_codes()
    assert codes[0] == 1792 and codes[-1] == 2047
    assert codes[1:3] == [1823, 1824] and codes[-3:-1] == [2015, 2016]
    assert len(codes) == 16


def staircase(codes, lsb=3.9e-9, extra=None):
    codes = np.asarray(codes)
    currents = 6e-6 + lsb * codes.astype(float)
    for code, step in (extra or {}).items():
        currents[codes >= code] += step * lsb
    return codes, currents


def test_carry_figures_of_an_ideal_segment():
    found = offset.carry_figures(*staircase(offset.segment_codes() + [2048]))
    assert found["lsb"] == pytest.approx(3.9e-9)
    assert found["dnl_worst"] == pytest.approx(0.0, abs=1e-9)
    assert found["monotonic"] == 1


def test_carry_figures_catch_a_wide_carry():
    codes, currents = staircase(offset.segment_codes() + [2048], extra={2048: 0.5})
    found = offset.carry_figures(codes, currents)
    # the extra half LSB widens the segment's own LSB by 0.5/256
    lsb = 3.9e-9 * (1 + 0.5 / 256)
    assert found["dnl_worst"] == pytest.approx(1.5 * 3.9e-9 / lsb - 1, rel=1e-6)
    assert found["dnl_worst_code"] == 2048


def test_carry_figures_catch_a_backward_step():
    codes, currents = staircase(offset.segment_codes() + [2048], extra={1888: -2.0})
    found = offset.carry_figures(codes, currents)
    assert found["monotonic"] == 0
    assert found["dnl_min"] < -1.9 and found["dnl_worst_code"] == 1888


@pytest.mark.parametrize("codes, currents", [
    ([0, 1], [0.0, 1e-9]),
    ([0, 1, 2], [0.0, 1e-9]),
    ([0, 2, 1], [0.0, 1e-9, 2e-9]),
    ([0, 2, 4], [0.0, 1e-9, 2e-9]),
    ([0, 1, 2], [2e-9, 1e-9, 0.0]),
    ([0, 1, 2], [0.0, float("nan"), 2e-9]),
])
def test_carry_figures_refuse_bad_input(codes, currents):
    with pytest.raises(MeasureError):
        offset.carry_figures(codes, currents)


@pytest.mark.parametrize("first, second", [(0.2, 0.4), (0.4, 0.2)])
def test_carry_summary_worst_in_both_orders(first, second):
    results = {3: {"dnl_worst": first, "monotonic": 1}, 5: {"dnl_worst": second, "monotonic": 0}}
    found = offset.carry_summary(results)
    assert found["dnl_worst"] == 0.4
    assert found["worst_seed"] == (5 if second == 0.4 else 3)
    assert found["nonmonotonic"] == 1 and found["seeds"] == 2


def test_carry_summary_refuses_missing_figures():
    with pytest.raises(MeasureError):
        offset.carry_summary({})
    with pytest.raises(MeasureError, match="monotonic"):
        offset.carry_summary({1: {"dnl_worst": 0.1}})


# -----------------------------------------------------------------------------
# decks and the command
# -----------------------------------------------------------------------------

def test_nodesets_leave_out_internal_nodes():
    wave = {"time": np.zeros(2), "v(ref)": np.array([0.0, 0.0]), "v(xpfd.xr)": np.array([0.7, 0.7]),
            "v(n.xpfd.nra#di)": np.array([0.1, 0.1]), "i(vdd)": np.array([1e-6, 1e-6])}
    lines = offset.nodesets(wave)
    assert lines == [".nodeset v(ref)=0 v(xpfd.xr)=0.7"]
    with pytest.raises(MeasureError):
        offset.nodesets({"time": np.zeros(2)})


def test_search_deck_holds_the_loop_loads():
    setup = {"vdd": VDD, "header": "header.spice"}
    deck = offset.search_deck(setup, "cells.spice", "title", -7e-12, 70e-12)
    for line in ("Xpump  up upb dn dnb", "Xota   vref vctrl awake iota", "Xsamp  ref fb early",
                 "Xfbout fx fb vdd 0 div_ext_output", "Xrefb  0 vlog refb   ref  INVx2_ASAP7_75t_R",
                 "Xfbl   0 vlog fb    fbl", "Vtrim3 trim3 0 0.7", ".include \"nodeset.inc\""):
        assert line in deck
    assert "set source = -7.000000e-12" in deck
    assert f"while n < {offset.DECISIONS}" in deck


def test_arguments():
    assert offset.arguments([]) == ({"phase", "dac"}, offset.SEEDS)
    assert offset.arguments(["--dac", "--seeds", "3"]) == ({"dac"}, [1, 2, 3])
    for words in (["--seeds", "1"], ["--seeds", "33"], ["--phase", "--dac"], ["--samples"], ["--seeds"]):
        with pytest.raises(MeasureError, match="usage"):
            offset.arguments(words)


def test_bench_fails_without_its_settings():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "offset.py")], env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "not set" in done.stderr

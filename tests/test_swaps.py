# =============================================================================
# test_swaps.py    known-answer tests for the block swap measurements
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import swaps                                             # noqa: E402
from gorelock.measure import MeasureError                # noqa: E402

PS     = 1e-12
NS     = 1e-9
VDD    = 0.7
GRID   = 2 * PS
FIRST  = 14 * NS
BEFORE = 3
T_STEP = FIRST + (BEFORE - 0.5) * swaps.PERIOD


# -----------------------------------------------------------------------------
# Synthetic runs
# -----------------------------------------------------------------------------

def pulses(t, rising, high, edge=10 * PS):
    points = [(t[0], 0.0)]
    for start in rising:
        points += [(start - edge / 2, 0.0), (start + edge / 2, VDD),
                   (start + high - edge / 2, VDD), (start + high + edge / 2, 0.0)]
    points.append((t[-1], 0.0))
    times, levels = zip(*sorted(points))
    return np.interp(t, times, levels)


def run(skews_after, codes_after, code_before=2000, skew_before=1 * PS):
    """A loop record: BEFORE closed cycles at skew_before, then the given
    skews and codes (one a cycle) after the step, fb late positive."""
    count = BEFORE + len(skews_after)
    ref = FIRST + swaps.PERIOD * np.arange(count + 1)
    skews = np.concatenate([[skew_before] * BEFORE, skews_after, [skews_after[-1]]])
    fb = ref + skews
    fb = np.concatenate([[fb[0] - swaps.PERIOD], fb])
    ring = np.concatenate([fb[k - 1] + (fb[k] - fb[k - 1]) * np.arange(1, swaps.RATIO + 1) / swaps.RATIO
                           for k in range(1, fb.size)])
    t = np.arange(FIRST - 6 * NS, ref[-1] + 3 * NS, GRID)
    codes = np.concatenate([[code_before] * BEFORE, codes_after, [codes_after[-1]]])
    bits = []
    for n in range(11, -1, -1):
        level = np.zeros(t.size)
        for k, code in enumerate(codes):
            level[t >= ref[k] + 0.1 * swaps.PERIOD] = VDD * ((code >> n) & 1)
        bits.append(level)
    return (t, pulses(t, ref, swaps.PERIOD / 2), pulses(t, fb, swaps.PERIOD / 2),
            pulses(t, ring, 0.1 / swaps.F_REF / swaps.RATIO * 5), bits)


def decay(first, count, final=0.0, ratio=0.5):
    return final + first * ratio ** np.arange(count)


# -----------------------------------------------------------------------------
# Step figures
# -----------------------------------------------------------------------------

def test_settled_run_known_answer():
    skews = decay(-100 * PS, 40, final=2 * PS)
    codes = [2000, 2003, 2006, 2005] + [2004] * 36
    figures = swaps.step_figures(*run(skews, codes), VDD, T_STEP, preset=2000)
    assert figures["first_skew_ps"] == pytest.approx(-98, abs=0.1)
    assert figures["phase_error_ps"] == pytest.approx(2, abs=0.1)
    assert figures["skew_before_ps"] == pytest.approx(1, abs=0.1)
    assert figures["settled"] and figures["locked"]
    assert figures["held_cycles"] == 37         # the first three skews exceed 20 ps
    assert figures["settling_cycles"] == 5      # -100 ps halved each cycle, under 5 ps from cycle 5
    assert figures["code_at_step"] == 2000
    assert figures["code_travel_lsb"] == 6
    assert figures["code_end"] == 2004
    assert figures["code_final_move_lsb"] == 0


def test_final_code_move_keeps_its_sign():
    rising = swaps.step_figures(*run(decay(-100 * PS, 40), list(range(2000, 2040))), VDD, T_STEP, preset=2000)
    falling = swaps.step_figures(*run(decay(-100 * PS, 40), list(range(2040, 2000, -1))), VDD, T_STEP, preset=2040)
    assert rising["code_final_move_lsb"] == 10
    assert falling["code_final_move_lsb"] == -10


def test_late_feedback_gives_positive_error():
    skews = decay(100 * PS, 40, final=-3 * PS)
    figures = swaps.step_figures(*run(skews, [2000] * 40), VDD, T_STEP, preset=2000)
    assert figures["first_skew_ps"] == pytest.approx(97, abs=0.1)
    assert figures["phase_error_ps"] == pytest.approx(-3, abs=0.1)


@pytest.mark.parametrize("codes, travel", [([2010, 1995] + [2000] * 38, 10), ([1995, 2010] + [2000] * 38, 10),
                                           ([1990, 2005] + [2000] * 38, 10), ([2005, 1990] + [2000] * 38, 10)])
def test_code_travel_takes_the_larger_move_either_way(codes, travel):
    figures = swaps.step_figures(*run(decay(-100 * PS, 40), codes), VDD, T_STEP, preset=2000)
    assert figures["code_travel_lsb"] == travel


def test_limit_cycle_is_not_settled():
    skews = np.concatenate([decay(-100 * PS, 10), np.tile([6 * PS, -6 * PS], 15)])
    figures = swaps.step_figures(*run(skews, [2000] * 40), VDD, T_STEP, preset=2000)
    assert not figures["settled"]
    assert figures["locked"]
    assert figures["settling_cycles"] == 40


def test_lost_lock_is_not_held():
    skews = np.concatenate([decay(-100 * PS, 30), [-60 * PS] * 10])
    figures = swaps.step_figures(*run(skews, [2000] * 40), VDD, T_STEP, preset=2000)
    assert not figures["locked"]
    assert figures["held_cycles"] == 0


def test_late_settling_is_not_settled():
    skews = np.concatenate([decay(-100 * PS, 24), [8 * PS] * 8, [0.0] * 8])
    figures = swaps.step_figures(*run(skews, [2000] * 40), VDD, T_STEP, preset=2000)
    assert figures["settling_cycles"] == 32
    assert not figures["settled"]


def test_short_record_raises():
    with pytest.raises(MeasureError):
        swaps.step_figures(*run(decay(-100 * PS, 12), [2000] * 12), VDD, T_STEP, preset=2000)


def test_no_feedback_raises():
    t, ref, fb, ring, bits = run(decay(-100 * PS, 40), [2000] * 40)
    with pytest.raises(MeasureError):
        swaps.step_figures(t, ref, np.zeros(t.size), ring, bits, VDD, T_STEP, preset=2000)


def test_garbled_wave_raises():
    t, ref, fb, ring, bits = run(decay(-100 * PS, 40), [2000] * 40)
    fb[len(fb) // 2] = np.nan
    with pytest.raises(MeasureError):
        swaps.step_figures(t, ref, fb, ring, bits, VDD, T_STEP, preset=2000)


# -----------------------------------------------------------------------------
# Probe and start
# -----------------------------------------------------------------------------

def probe_wave(first_fb, frequency):
    t = np.arange(0, swaps.PROBE_STOP, 1 * PS)
    ref = 0.06 * NS + swaps.PERIOD * np.arange(4)
    ring = swaps.TWAKE + np.arange(1, int(6 * NS * frequency)) / frequency
    return (t, pulses(t, ref, swaps.PERIOD / 2), pulses(t, [first_fb], 1 * NS),
            pulses(t, ring, 0.4 / frequency))


@pytest.mark.parametrize("offset", [+300 * PS, -40 * PS])
def test_probe_known_answer(offset):
    frequency = 5.05e9
    figures = swaps.probe_figures(*probe_wave(12.06 * NS + offset, frequency), VDD)
    assert figures["first_skew"] == pytest.approx(offset, abs=0.2 * PS)
    assert figures["frequency"] == pytest.approx(frequency, rel=1e-5)


def test_probe_without_feedback_raises():
    t, ref, fb, ring = probe_wave(12 * NS, 5e9)
    with pytest.raises(MeasureError):
        swaps.probe_figures(t, ref, np.zeros(t.size), ring, VDD)


def test_aligned_start_moves_code_and_reference():
    fast = {"frequency": 5.0e9 * 1.01, "first_skew": 50 * PS}
    code, shift = swaps.aligned_start(fast, 2620, 364e3)
    assert code == 2620 - round(50e6 / 364e3)
    assert shift == pytest.approx(50 * PS + 20 * (200 * PS - 200 * PS / 1.01))
    slow = {"frequency": 5.0e9 / 1.01, "first_skew": -50 * PS}
    code, shift = swaps.aligned_start(slow, 2620, 364e3)
    assert code > 2620 and shift < -50 * PS


def test_aligned_start_out_of_range_raises():
    with pytest.raises(MeasureError):
        swaps.aligned_start({"frequency": 4.0e9, "first_skew": 0.0}, 2620, 364e3)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

SETUP = {"header": "header.spice", "netlist": "cells.spice", "vvp": Path("accumulator.vvp")}


@pytest.mark.parametrize("group", list(swaps.GROUPS))
def test_every_group_swaps_its_own_blocks(group):
    text = swaps.swap_deck(swaps.DECK.read_text(), group, SETUP, 100 * NS)
    for behavioural, cell in swaps.GROUPS[group]["cells"].items():
        assert behavioural not in text.split()
    assert ".param tstop = 1.000000e-07" in text
    assert "$ROOT" not in text


def test_ota_group_drops_the_deck_ripple_capacitor():
    text = swaps.swap_deck(swaps.DECK.read_text(), "ota", SETUP, 100 * NS)
    assert "Cripple" not in text
    assert "Cripple" in swaps.swap_deck(swaps.DECK.read_text(), "pump", SETUP, 100 * NS)


def test_pfd_group_ties_the_clear_low():
    text = swaps.swap_deck(swaps.DECK.read_text(), "pfd", SETUP, 100 * NS)
    assert "Xpfd     ref fb 0 up upb dn dnb vdd 0  pfd\n" in text
    assert "pfd_bhv\n" in swaps.swap_deck(swaps.DECK.read_text(), "pump", SETUP, 100 * NS)


def test_probe_deck_keeps_pump_and_accumulator_off():
    text = swaps.swap_deck(swaps.DECK.read_text(), "divider", SETUP, 14 * NS, probe=True)
    assert "Vcpenin  cp_en_in  0  {vdd}" in text
    assert "Vrun     run     0  0" in text


def test_deck_without_the_block_raises():
    source = swaps.DECK.read_text().replace("pfd_bhv", "pfd_other")
    with pytest.raises(MeasureError):
        swaps.swap_deck(source, "pfd", SETUP, 100 * NS)


def test_report_needs_the_behavioural_run():
    with pytest.raises(MeasureError):
        swaps.report({}, "make swaps")


def test_header_vdd(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    assert swaps.header_vdd(tmp_path) == 0.7
    (tmp_path / "header.spice").write_text("* tt\n.temp 25\n")
    with pytest.raises(MeasureError):
        swaps.header_vdd(tmp_path)


# -----------------------------------------------------------------------------
# Probe ended at its stop time
# -----------------------------------------------------------------------------

def write_probe(folder, end, abort_at):
    t = np.arange(0, end + 0.5 * PS, 1 * PS)
    names = ["time", "v(ref)", "v(fb)", "v(outp)"] + swaps.BITS
    lines = ["Title: probe", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {t.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, when in enumerate(t):
        lines.append(f" {index}\t{when:.6e}")
        lines += [f"\t{0.0:g}"] * (len(names) - 1)
    (folder / "probe.raw").write_text("\n".join(lines) + "\n")
    (folder / "probe.log").write_text(
        f"doAnalyses: TRAN:  Timestep too small; time = {abort_at:.6g}, timestep = 1.25e-24: trouble\n")


def test_probe_aborted_at_its_stop_is_kept(tmp_path):
    write_probe(tmp_path, 2 * NS, 2 * NS)
    wave = swaps.ended_at_stop(tmp_path, "probe", 2 * NS, MeasureError("aborted"))
    assert wave["time"][-1] == pytest.approx(2 * NS)


@pytest.mark.parametrize("end, abort_at", [(1.2 * NS, 1.2 * NS), (2 * NS, 1.2 * NS)])
def test_probe_aborted_before_its_stop_raises(tmp_path, end, abort_at):
    write_probe(tmp_path, end, abort_at)
    with pytest.raises(MeasureError, match="aborted"):
        swaps.ended_at_stop(tmp_path, "probe", 2 * NS, MeasureError("aborted"))


def test_probe_without_log_raises(tmp_path):
    with pytest.raises(MeasureError, match="aborted"):
        swaps.ended_at_stop(tmp_path, "probe", 2 * NS, MeasureError("aborted"))

# =============================================================================
# test_dac.py    DAC bench measurements and the cell's code decode
# =============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dac                                              # noqa: E402
from gorelock.measure import MeasureError               # noqa: E402

CELL = ROOT / "cells" / "integral_dac.sp"
LSB  = 3.9e-9
PS   = 1e-12
NS   = 1e-9


def staircase(codes, lsb=LSB, zero=0.0, extra=None):
    """Ideal currents at the codes, with extra[code] LSB added at a code and above."""
    codes = np.asarray(codes)
    currents = zero + lsb * codes.astype(float)
    for code, step in (extra or {}).items():
        currents[codes >= code] += step * lsb
    return codes, currents


# -----------------------------------------------------------------------------
# transfer figures
# -----------------------------------------------------------------------------

def test_ideal_staircase():
    codes, currents = staircase(dac.carry_codes(), zero=2e-9)
    result = dac.transfer_figures(codes, currents)
    assert result["lsb"] == pytest.approx(LSB)
    assert result["fs"] == pytest.approx(LSB * 4095)
    assert result["zero"] == pytest.approx(2e-9)
    assert result["dnl_worst"] == pytest.approx(0, abs=1e-9)
    assert result["inl_worst"] == pytest.approx(0, abs=1e-9)
    assert result["monotonic"] == 1
    assert result["dnl"].size == 127


def test_wide_step_at_a_coarse_carry():
    # one step of 1.5 LSB at 2048, so every later code sits half an LSB high
    # before the end points are refitted
    codes, currents = staircase(dac.carry_codes(), extra={2048: 0.5})
    result = dac.transfer_figures(codes, currents)
    lsb = (currents[-1] - currents[0]) / 4095
    assert result["lsb"] == pytest.approx(lsb)
    assert result["dnl_worst_code"] == 2048
    assert result["dnl_max"] == pytest.approx(1.5 * LSB / lsb - 1, rel=1e-6)
    assert result["dnl_worst"] == pytest.approx(0.5 * LSB / lsb + (LSB / lsb - 1), rel=1e-3)
    assert result["inl_worst"] == pytest.approx(0.25, abs=0.01)
    assert result["monotonic"] == 1


def test_swapped_carry_is_not_monotonic():
    codes, currents = staircase(dac.carry_codes(), extra={1024: -3.0})
    result = dac.transfer_figures(codes, currents)
    assert result["monotonic"] == 0
    assert result["dnl_min"] < -1
    assert result["dnl_worst_code"] == 1024


def test_zero_step_is_not_monotonic():
    codes, currents = staircase(dac.carry_codes(), extra={64: -1.0})
    assert dac.transfer_figures(codes, currents)["monotonic"] == 0


@pytest.mark.parametrize("first, second", [(0.3, -0.6), (-0.6, 0.3)])
def test_worst_dnl_in_both_orders(first, second):
    codes, currents = staircase(dac.carry_codes(), extra={512: first, 3072: second})
    result = dac.transfer_figures(codes, currents)
    lsb = result["lsb"]
    worst_code = 512 if abs(first) > abs(second) else 3072
    assert result["dnl_worst_code"] == worst_code
    assert result["dnl_worst"] == pytest.approx(0.6 * LSB / lsb + (LSB / lsb - 1) * np.sign(-0.6), abs=0.01)


def test_full_sweep_finds_a_step_inside_a_segment():
    codes, currents = staircase(np.arange(4096), extra={1000: -1.2})
    result = dac.transfer_figures(codes, currents)
    assert result["monotonic"] == 0
    assert result["dnl_worst_code"] == 1000
    assert result["dnl"].size == 4095


@pytest.mark.parametrize("codes, currents, message", [
    ([0, 1, 4095], [0.0, 1e-9], "equal"),
    ([1, 2, 4095], [0.0, 1e-9, 2e-9], "from 0"),
    ([0, 1, 4094], [0.0, 1e-9, 2e-9], "from 0"),
    ([0, 2, 1, 4095], [0.0, 1e-9, 2e-9, 3e-9], "increasing"),
    ([0, 1, 4095], [0.0, float("nan"), 2e-9], "finite"),
    ([0, 1, 4095], [2e-9, 1e-9, 1e-9], "not above"),
    ([0, 2, 4095], [0.0, 1e-9, 2e-9], "adjacent"),
    ([0.0, 1.0, 4095.0], [0.0, 1e-9, 2e-9], "whole"),
])
def test_transfer_refuses_bad_input(codes, currents, message):
    with pytest.raises(MeasureError, match=message):
        dac.transfer_figures(np.array(codes), np.array(currents))


def test_carry_codes():
    codes = dac.carry_codes()
    assert len(codes) == 256
    assert codes[:5] == [0, 31, 32, 63, 64]
    assert codes[-3:] == [4063, 4064, 4095]
    assert {255, 256, 2047, 2048, 3839, 3840} <= set(codes)


# -----------------------------------------------------------------------------
# sweep files
# -----------------------------------------------------------------------------

def write_sweep(path, index, current, voltage):
    rows = [" v-sweep i(vprobe) v(iout)"]
    rows += [f" {x:.6e} {i:.6e} {v:.6e}" for x, i, v in zip(index, current, voltage)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_read_transfer_keeps_whole_points(tmp_path):
    index = [0, 0.49, 0.51, 1, 1.49, 1.51, 2]
    path = write_sweep(tmp_path / "t.dat", index, [1, 9, 9, 2, 9, 9, 3], [0.4] * 7)
    currents, voltages = dac.read_transfer(path, [0, 1, 2])
    assert currents.tolist() == [1, 2, 3]


def test_read_transfer_missing_point(tmp_path):
    path = write_sweep(tmp_path / "t.dat", [0, 1], [1, 2], [0.4, 0.4])
    with pytest.raises(MeasureError, match="3 expected"):
        dac.read_transfer(path, [0, 1, 2])


def test_read_transfer_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        dac.read_transfer(tmp_path / "none.dat", [0, 1])
    garbled = tmp_path / "g.dat"
    garbled.write_text(" v-sweep i(vprobe) v(iout)\n 0 1e-9 0.4\n 1 x 0.4\n")
    with pytest.raises(MeasureError, match="not numeric"):
        dac.read_transfer(garbled, [0, 1])
    wrong = write_sweep(tmp_path / "w.dat", [0, 1], [1, 2], [0.4, 0.4]).read_text().replace("i(vprobe)", "i(vother)")
    (tmp_path / "w.dat").write_text(wrong)
    with pytest.raises(MeasureError, match="no column i\\(vprobe\\)"):
        dac.read_transfer(tmp_path / "w.dat", [0, 1])


def write_reference(path, currents):
    rows = [" v-sweep i(vibias)"] + [f" {k} {i:.6e}" for k, i in enumerate(currents)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_read_reference(tmp_path):
    path = write_reference(tmp_path / "r.dat", [0.996e-6, 1.0e-6, 1.004e-6])
    assert dac.read_reference(path) == pytest.approx(1.0e-6)


def test_read_reference_sign_drift_and_bad_file(tmp_path):
    with pytest.raises(MeasureError, match="not into the DAC"):
        dac.read_reference(write_reference(tmp_path / "s.dat", [-1e-6, -1e-6]))
    with pytest.raises(MeasureError, match="moves by"):
        dac.read_reference(write_reference(tmp_path / "d.dat", [1e-6, 1.02e-6]))
    with pytest.raises(MeasureError):
        dac.read_reference(tmp_path / "none.dat")
    garbled = tmp_path / "g.dat"
    garbled.write_text(" v-sweep i(vibias)\n 0 1e-6\n 1 nan?\n")
    with pytest.raises(MeasureError):
        dac.read_reference(garbled)


# -----------------------------------------------------------------------------
# glitch
# -----------------------------------------------------------------------------

def glitch_wave(spike, width=20 * PS, before=7e-6, after=7.004e-6, edge=2 * NS):
    t = np.arange(0, 8 * NS, 1 * PS)
    current = np.where(t < edge, before, after)
    current = current + np.where((t >= edge + 100 * PS) & (t < edge + 100 * PS + width), spike, 0.0)
    return t, current


@pytest.mark.parametrize("spike", [1e-6, -2e-6])
def test_glitch_charge_of_a_known_spike(spike):
    t, current = glitch_wave(spike)
    charge, settled = dac.glitch_charge(t, current, 2 * NS, dac.SETTLE)
    assert settled == pytest.approx(7.004e-6)
    assert charge == pytest.approx(spike * 20 * PS, rel=0.06)


def test_glitch_charge_against_a_given_final_current():
    # the wave settles 1 nA above the DC value given, which costs 4 ns x 1 nA
    t, current = glitch_wave(0.0, after=7.004e-6 + 1e-9)
    charge, settled = dac.glitch_charge(t, current, 2 * NS, dac.SETTLE, final=7.004e-6)
    assert settled == pytest.approx(7.004e-6)
    assert charge == pytest.approx(4e-18, rel=0.02)
    with pytest.raises(MeasureError, match="final"):
        dac.glitch_charge(t, current, 2 * NS, dac.SETTLE, final=float("nan"))


@pytest.mark.parametrize("tail", [60e-9, -20e-9])
def test_settle_error_of_a_slow_tail(tail):
    # a 1 ns tail leaves exp(-3) to exp(-3.9) of it in the settle window
    t = np.arange(0, 8 * NS, 1 * PS)
    after = t >= 2 * NS
    current = np.where(after, 7.004e-6 + tail * np.exp(-(t - 2 * NS) / NS), 7e-6)
    expected = tail * (np.exp(-3.0) - np.exp(-3.9)) / 0.9
    assert dac.settle_error(t, current, 2 * NS, dac.SETTLE, 7.004e-6) == pytest.approx(expected, rel=0.01)


def test_settle_error_refuses_missing_window_or_final():
    t, current = glitch_wave(0.0)
    with pytest.raises(MeasureError, match="settle window"):
        dac.settle_error(t, current, 7.5 * NS, dac.SETTLE, 7.004e-6)
    with pytest.raises(MeasureError, match="final"):
        dac.settle_error(t, current, 2 * NS, dac.SETTLE, None)


def test_code_edges_counts_the_steps():
    t = np.arange(0, 10 * NS, 1 * PS)
    bit = np.where((t > 2 * NS) & (t < 6 * NS), 0.7, 0.0)
    edges = dac.code_edges(t, bit, 0.7, [0, 1, 0])
    assert edges == pytest.approx([2 * NS, 6 * NS], abs=2 * PS)
    with pytest.raises(MeasureError, match="2 expected"):
        dac.code_edges(t, np.zeros_like(t), 0.7, [0, 1, 0])


def test_glitch_clean_step_is_zero():
    t, current = glitch_wave(0.0)
    charge, _ = dac.glitch_charge(t, current, 2 * NS, dac.SETTLE)
    assert abs(charge) < 1e-21


def test_late_edge_counts_the_old_current():
    # an edge 50 ps later than the one given holds the old code for 50 ps
    t, current = glitch_wave(0.0, edge=2.05 * NS)
    charge, _ = dac.glitch_charge(t, current, 2 * NS, dac.SETTLE)
    assert charge == pytest.approx(-4e-9 * 50 * PS, rel=0.05)


@pytest.mark.parametrize("edge, settle, message", [
    (7.0 * NS, dac.SETTLE, "does not cover"),
    (2 * NS, (0.5 * NS, 0.2 * NS), "follow the edge"),
    (2 * NS, (-1 * NS, 1 * NS), "follow the edge"),
])
def test_glitch_refuses_bad_windows(edge, settle, message):
    t, current = glitch_wave(1e-6)
    with pytest.raises(MeasureError, match=message):
        dac.glitch_charge(t, current, edge, settle)


def test_glitch_refuses_garbled_wave():
    t, current = glitch_wave(1e-6)
    current[100] = float("nan")
    with pytest.raises(MeasureError):
        dac.glitch_charge(t, current, 2 * NS, dac.SETTLE)


def test_vctrl_equivalent():
    # 0.01 fC a cycle at 4 ns is a 5 nA line, which 25 uS turns into 0.2 mV
    assert dac.vctrl_equivalent(1e-17, 25e-6) == pytest.approx(0.2e-3)
    assert dac.vctrl_equivalent(-1e-17, 25e-6) == pytest.approx(0.2e-3)
    with pytest.raises(MeasureError):
        dac.vctrl_equivalent(1e-17, 0.0)
    with pytest.raises(MeasureError):
        dac.vctrl_equivalent(1e-17, -1e-6)


def test_vctrl_gain_from_node_voltages(tmp_path):
    (tmp_path / "gain.dat").write_text(" v-sweep v(iout)\n -0.01 0.4401\n 0 0.4400\n 0.01 0.4399\n")
    currents = np.array([0.0, 100e-9, 200e-9])
    voltages = 0.44 - 1e3 * currents
    # 10 uV a mV of vctrl against 1 mV a uA of DAC current is 10 uS
    assert dac.vctrl_gain(tmp_path, currents, voltages) == pytest.approx(10e-6)
    with pytest.raises(MeasureError, match="does not fall"):
        dac.vctrl_gain(tmp_path, currents, 0.44 + 1e3 * currents)


# -----------------------------------------------------------------------------
# netlist helpers
# -----------------------------------------------------------------------------

NETLIST = """* cells
.subckt other a b
N1 a b 0 0 nmos_lvt l=20n nfin=1
.ends
.subckt integral_dac x y
Ns0 da0 ngate vss vss nmos_lvt l=600n nfin=12
Nk0 ca0 cgate da0 vss nmos_lvt l=800n nfin=30
R1 x y {20k*res_scale}
Nsw y x 0 0 nmos_slvt l=20n nfin=1
.ends integral_dac
"""


def test_threshold_sigma():
    assert dac.threshold_sigma(1, 20e-9) == pytest.approx(29e-3)
    assert dac.threshold_sigma(4, 80e-9) == pytest.approx(7.25e-3)


def test_device_count_reads_only_the_dac():
    assert dac.device_count(NETLIST) == 3
    with pytest.raises(MeasureError, match="no integral_dac"):
        dac.device_count("* nothing\n")


def test_mismatch_touches_every_dac_transistor_and_nothing_else():
    text = dac.with_mismatch(NETLIST, 7)
    assert text == dac.with_mismatch(NETLIST, 7)
    assert text != dac.with_mismatch(NETLIST, 8)
    body = dac.dac_subckt(text)
    offsets = [float(x) for x in re.findall(r"delvtrand=(\S+)", body)]
    assert len(offsets) == 3
    assert "delvtrand" not in text.split(".subckt integral_dac")[0]
    assert "R1 x y {20k*res_scale}\n" in text


def test_mismatch_sigma_follows_device_area():
    big = ".subckt integral_dac a\nNb a g 0 0 nmos_lvt l=800n nfin=30\n.ends\n"
    small = ".subckt integral_dac a\nNs a g 0 0 nmos_lvt l=20n nfin=1\n.ends\n"
    draw = lambda text, seed: float(re.search(r"delvtrand=(\S+)", dac.with_mismatch(text, seed)).group(1))
    big_values = np.array([draw(big, seed) for seed in range(400)])
    small_values = np.array([draw(small, seed) for seed in range(400)])
    assert np.std(small_values) == pytest.approx(29e-3, rel=0.15)
    assert np.std(big_values) == pytest.approx(dac.threshold_sigma(30, 800e-9), rel=0.15)


def test_mismatch_refuses_a_device_without_length():
    bad = ".subckt integral_dac a\nNb a g 0 0 nmos_lvt nfin=30\n.ends\n"
    with pytest.raises(MeasureError, match="no length"):
        dac.with_mismatch(bad, 1)


def test_bit_pwl_gives_the_bit_at_whole_points():
    codes = [0, 31, 32, 4095]
    lines = dac.bit_pwl(codes, 5, 0.7, "dac5")
    assert lines[0].startswith("Bdac5  dac5 0 v=pwl(v(index), ")
    values = [float(x) for x in re.findall(r"[-\d.e]+", " ".join(lines).split("pwl(v(index),")[1])]
    points = list(zip(values[0::2], values[1::2]))
    level = lambda x: np.interp(x, [p[0] for p in points], [p[1] for p in points])
    assert [level(i) for i in range(4)] == pytest.approx([0.0, 0.0, 0.7, 0.7])


# -----------------------------------------------------------------------------
# the bench as a command
# -----------------------------------------------------------------------------

def test_bench_fails_without_its_settings(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "dac.py")], env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "not set" in done.stderr


@pytest.mark.parametrize("arguments, message", [
    (["--seeds", "many"], "whole number"),
    (["--seeds", "0"], "whole number"),
    (["--seeds"], "usage"),
    (["--samples", "32"], "usage"),
])
def test_bench_refuses_garbled_seed_count(tmp_path, arguments, message):
    env = dict(os.environ, SIGNOFF_HEADER="h", SIGNOFF_NETLIST=str(tmp_path / "n"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.7")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "dac.py"), *arguments], env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert message in done.stderr


def test_seed_count():
    assert dac.seed_count([]) == 0
    assert dac.seed_count(["--seeds", "32"]) == 32


# -----------------------------------------------------------------------------
# decode of the cell, every code
# -----------------------------------------------------------------------------

def switches(text):
    """Code-gated switches of the cell as (node, gate, node, is_pmos)."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if (len(fields) >= 6 and re.match(r"N\w+$", fields[0]) and re.fullmatch(r"dac\d+b?", fields[2])
                and not re.fullmatch(r"dac\d+b", fields[1])):
            found.append((fields[1], fields[2], fields[3], fields[5].startswith("pmos")))
    return found


def conducting(gate, pmos, code):
    level = code >> int(re.search(r"\d+", gate).group()) & 1
    if gate.endswith("b"):
        level = 1 - level
    return level == (0 if pmos else 1)


def groups(pairs):
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in pairs:
        parent[find(a)] = find(b)
    return find


OUTPUT_NODES = ["oa", "oar", "oarr", "oarl", "oal", "oalr", "oall", "ob", "obr", "obl"]


def test_cell_decode_every_code():
    found = switches(CELL.read_text())
    assert len(found) > 150
    taps = ["dump"] + [f"tap{k}" for k in range(1, 32)]
    misses = []
    for code in range(4096):
        coarse, middle, fine = code >> 8, code >> 5 & 7, code & 31
        find = groups((a, b) for a, gate, b, pmos in found if conducting(gate, pmos, code))
        out, dump, sb, sc = (find(node) for node in ("obus", "dump", "sb", "sc"))
        if len({out, dump, sb}) != 3 or sc in (out, sb) or (sc == dump) != (fine == 0):
            misses.append((code, "short"))
        for i in range(16):
            cascode = find(f"ca{i}")
            if (cascode == out, cascode == dump) != (i < coarse, i > coarse):
                misses.append((code, f"coarse {i}"))
            if (find(f"da{i}") == sb) != (i == coarse):
                misses.append((code, f"coarse select {i}"))
            if i == coarse and any(find(f"ca{k}") == cascode for k in range(16) if k != i):
                misses.append((code, f"coarse {i} not isolated"))
        for j in range(8):
            drain = find(f"db{j}")
            if j == middle:
                if drain != sc:
                    misses.append((code, f"middle {j}"))
            elif (drain == out, drain == dump) != (j < middle, j > middle):
                misses.append((code, f"middle {j}"))
        if [tap for tap in taps if find(tap) == sc] != [taps[fine]]:
            misses.append((code, "fine tap"))
        driven = {out} | {find(f"ca{i}") for i in range(16)} | {find(f"db{j}") for j in range(8)}
        for node in OUTPUT_NODES:
            if find(node) not in driven:
                misses.append((code, f"{node} floats"))
    assert misses == []


# -----------------------------------------------------------------------------
# wake from standby
# -----------------------------------------------------------------------------

def enable_wave(t, falls=None, rises=1.6 * NS, vdd=0.7, ramp=20 * PS):
    """en high, low from `falls` (None: low from the start), high again at `rises`."""
    low = np.clip((t - rises) / ramp + 0.5, 0, 1) * vdd
    if falls is None:
        return low
    return np.where(t < rises - 5 * ramp, np.clip((falls - t) / ramp + 0.5, 0, 1) * vdd, low)


def wake_record(tail, falls=1.0 * NS, rises=1.6 * NS, running=30e-6):
    t = np.arange(0, 7.2 * NS, 5 * PS)
    current = np.full_like(t, running)
    current[(t > falls) & (t < rises)] = 0.1e-6
    after = t >= rises
    current[after] = running * (1 + tail(t[after] - rises))
    return t, current, enable_wave(t, falls, rises)


def test_wake_errors_of_a_known_offset():
    t, current, enable = wake_record(lambda s: 300e-6 + 0 * s)
    running = dac.running_current(t, current, enable, 0.7)
    assert running == pytest.approx(30e-6)
    errors = dac.wake_errors(t, current, enable, 0.7, running)
    assert errors[5 * NS] == pytest.approx(300, abs=0.5)
    t, current, enable = wake_record(lambda s: -300e-6 + 0 * s)
    assert dac.wake_errors(t, current, enable, 0.7, running)[5 * NS] == pytest.approx(-300, abs=0.5)


def test_wake_errors_of_a_decaying_tail():
    # 10 % low at wake with a 1 ns time constant, -674 ppm at 5 ns
    t, current, enable = wake_record(lambda s: -0.1 * np.exp(-s / NS))
    errors = dac.wake_errors(t, current, enable, 0.7, 30e-6)
    assert errors[5 * NS] == pytest.approx(-1e5 * np.exp(-5), rel=0.01)
    assert errors[1 * NS] == pytest.approx(-1e5 * np.exp(-1), rel=0.01)
    assert abs(errors[0.3 * NS]) > abs(errors[1 * NS]) > abs(errors[2 * NS]) > abs(errors[5 * NS])


def test_wake_is_timed_from_the_rising_enable():
    # a step of the current 2 ns after wake must show at 5 ns and not at 1 ns
    t, current, enable = wake_record(lambda s: np.where(s > 2 * NS, 1e-3, 0.0))
    errors = dac.wake_errors(t, current, enable, 0.7, 30e-6)
    assert errors[1 * NS] == pytest.approx(0, abs=0.5)
    assert errors[5 * NS] == pytest.approx(1000, abs=0.5)


def test_wake_from_the_standby_operating_point():
    t = np.arange(0, 5.8 * NS, 5 * PS)
    enable = enable_wave(t, None, 0.3 * NS)
    current = np.where(t < 0.3 * NS, 0.0, 30e-6 * (1 - 0.02))
    errors = dac.wake_errors(t, current, enable, 0.7, 30e-6)
    assert errors[5 * NS] == pytest.approx(-20000, abs=1)


def test_wake_refuses_wrong_or_missing_edges():
    t, current, enable = wake_record(lambda s: 0 * s)
    with pytest.raises(MeasureError, match="fell again"):
        dac.wake_errors(t, current, 0.7 - enable, 0.7, 30e-6)
    with pytest.raises(MeasureError, match="rose 0 times"):
        dac.wake_errors(t, current, np.full_like(t, 0.7), 0.7, 30e-6)
    with pytest.raises(MeasureError, match="in that order"):
        dac.running_current(t, current, 0.7 - enable, 0.7)
    with pytest.raises(MeasureError, match="en fell 0"):
        dac.running_current(t, current, np.full_like(t, 0.7), 0.7)


def test_wake_refuses_a_short_record_or_bad_values():
    t, current, enable = wake_record(lambda s: 0 * s)
    keep = t < 6.0 * NS
    with pytest.raises(MeasureError, match="holds no current"):
        dac.wake_errors(t[keep], current[keep], enable[keep], 0.7, 30e-6)
    garbled = current.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        dac.wake_errors(t, garbled, enable, 0.7, 30e-6)
    with pytest.raises(MeasureError, match="positive"):
        dac.wake_errors(t, current, enable, 0.7, -30e-6)
    with pytest.raises(MeasureError, match="not into the DAC"):
        dac.running_current(t, -current, enable, 0.7)


@pytest.mark.parametrize("errors", [{"a": 120.0, "b": -300.0}, {"b": -300.0, "a": 120.0}])
def test_worst_wake_keeps_the_sign_in_both_orders(errors):
    assert dac.worst_wake(errors) == -300.0


def test_worst_wake_refuses_nothing_or_garbage():
    with pytest.raises(MeasureError):
        dac.worst_wake({})
    with pytest.raises(MeasureError):
        dac.worst_wake({"a": float("nan")})


def test_standby_draw():
    wave = {"i(vddac)": np.array([-1e-6, -2e-6]), "i(vibias)": np.array([4e-6, 4e-6])}
    assert dac.standby_draw(wave, 0.7) == pytest.approx(0.7 * 5e-6)
    with pytest.raises(MeasureError, match="no i\\(vibias\\)"):
        dac.standby_draw({"i(vddac)": np.array([-1e-6])}, 0.7)


def test_wake_deck_standby_timing_and_code():
    setup = {"vdd": 0.7, "header": "h.spice"}
    short = dac.wake_deck(setup, "n.spice", 2048, True)
    long = dac.wake_deck(setup, "n.spice", 2048, False)
    pwl = re.search(r"Vstbyn\s+stby_n\s+0\s+pwl\(([^)]*)\)", short).group(1).split()
    points = list(zip(map(float, pwl[::2]), map(float, pwl[1::2])))
    assert points[0] == (0.0, 0.7) and points[2] == (pytest.approx(1.0e-9), 0.0)
    assert points[-1] == (pytest.approx(1.6e-9), 0.7)
    assert re.search(r"Vstbyn\s+stby_n\s+0\s+pwl\(0\.0000e\+00 0 ", long)
    assert "Xstby    0 vdd stby_n stby INVx2_ASAP7_75t_R" in short
    assert re.search(r"Vc11\s+dac11_n 0\s+0\n", short) and re.search(r"Vc10\s+dac10_n 0\s+0\.7\n", short)
    assert "awake idacin iout vddac 0  integral_dac" in short

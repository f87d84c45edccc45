# =============================================================================
# test_post.py    vco and out_buffer post scripts against made-up runs
# =============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT       = Path(__file__).resolve().parent.parent
VCO_POST   = ROOT / "benches" / "vco_post.py"
OUT_POST   = ROOT / "benches" / "out_buffer_post.py"
PERIOD_PS  = 250.0
VDD        = 0.7


def run(script, folder, vdd=VDD, cwd=ROOT, drop=()):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    for name in drop:
        env.pop(name, None)
    return subprocess.run([sys.executable, str(script)], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(output):
    result = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# -----------------------------------------------------------------------------
# vco_post
# -----------------------------------------------------------------------------

VCO_COLUMNS = ["v(outp)", "v(band2)", "v(band1)", "v(band0)", "v(dac)", "v(isum)", "i(vdd)"]
VCO_STEP    = 2e-12


RANGE_FILES = ["vco_dac0_lower.dat", "vco_dac0_upper.dat", "vco_full_lower.dat", "vco_full_upper.dat"]


def schedule(full, upper):
    """The order of one of the deck's four runs: bands 0 to 3 or 4 to 7."""
    return [(band, full) for band in range(4 * upper, 4 * upper + 4)]


def vco_bands():
    lo = [1.5, 1.8, 2.1, 2.5, 3.0, 3.5, 4.2, 5.0]
    hi = [1.5 * value for value in lo]
    hi[3] = 3.6
    return lo, hi


def vco_wave(lo, hi, order=None, duration=3.2e-9, first=5e-9, skew=None,
             sums=None, milliamps=None, bend=None, lead=10e-12):
    """Columns of a made-up stepped run.

    sums maps (band, full) to the sum node voltage, 0.45 V at DAC zero and
    0.41 V at full scale by default. bend maps a segment index to
    (t0, t1, factor): the frequency is scaled by factor from t0 to t1 after
    the segment starts. The band and DAC lines start at band 0 and reach
    the first state `lead` after the start, as in the deck's upper runs.
    """
    order = order or schedule(False, False)
    skew = skew or {}
    bend = bend or {}
    durations = [first] + [duration] * (len(order) - 1)
    starts = np.concatenate([[0.0], np.cumsum(durations)])
    t = np.arange(0.0, starts[-1], VCO_STEP)
    index = np.searchsorted(starts, t, side="right") - 1
    ghz = np.array([(hi if full else lo)[band] for band, full in order])
    freq = ghz[index] * 1e9
    for segment, (t0, t1, factor) in bend.items():
        inside = (t >= starts[segment] + t0) & (t < starts[segment] + t1)
        freq[inside] *= factor
    phase = np.concatenate([[0.0], np.cumsum(freq[:-1] * VCO_STEP)])
    columns = {"time": t, "v(outp)": VDD / 2 + 0.3 * np.sin(2 * np.pi * phase - 0.3)}

    def levels(bit, name):
        values = [bit(band, full) * VDD for band, full in order]
        wave = np.full(t.size, bit(0, order[0][1]) * VDD)
        wave += (values[0] - wave[0]) * np.clip((t - lead - skew.get(name, 0.0)) / 20e-12, 0.0, 1.0)
        for k in range(1, len(order)):
            # the line settles as the new segment starts, so no edge of the
            # old frequency falls after its crossing
            ramp = np.clip((t - starts[k] + 20e-12 - skew.get(name, 0.0)) / 20e-12, 0.0, 1.0)
            wave += (values[k] - values[k - 1]) * ramp
        return wave

    columns["v(band2)"] = levels(lambda band, full: band >> 2 & 1, "band2")
    columns["v(band1)"] = levels(lambda band, full: band >> 1 & 1, "band1")
    columns["v(band0)"] = levels(lambda band, full: band & 1, "band0")
    columns["v(dac)"] = levels(lambda band, full: int(full), "dac")
    sums = sums or {}
    columns["v(isum)"] = np.array([sums.get(step, 0.41 if step[1] else 0.45) for step in order])[index]
    milliamps = milliamps or [1.0 + 0.1 * k for k in range(len(order))]
    columns["i(vdd)"] = -1e-3 * np.array(milliamps)[index]
    return columns


def vco_runs(lo, hi, orders=None, milliamps=None, bend=None, **options):
    """Columns of the four made-up runs, as the deck's RANGE_FILES. orders
    maps a run index to its order. milliamps and bend index the segments of
    all runs in order, the DAC-zero runs first."""
    orders = orders or {}
    amps = list(milliamps or [1.0 + 0.1 * k for k in range(16)]) + [1.0] * 8
    bend = bend or {}
    runs = []
    count = 0
    for index, (full, upper) in enumerate([(False, False), (False, True), (True, False), (True, True)]):
        order = orders.get(index, schedule(full, upper))
        runs.append(vco_wave(lo, hi, order=order, milliamps=amps[count:count + len(order)],
                             bend={k - count: v for k, v in bend.items() if count <= k < count + len(order)},
                             **options))
        count += len(order)
    return runs


def vco_folder(tmp_path, runs, log="Doing analysis at TEMP = 25.000000\n"):
    (tmp_path / "run.log").write_text(log)
    for name, columns in zip(RANGE_FILES, runs):
        if columns is not None:
            write_wrdata(tmp_path / name, columns)
    return tmp_path


def vco_figures(tmp_path, columns, **options):
    result = run(VCO_POST, vco_folder(tmp_path, columns), **options)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def test_vco_figures(tmp_path):
    lo, hi = vco_bands()
    result = vco_figures(tmp_path, vco_runs(lo, hi))
    assert result["fmin_ghz"] == pytest.approx(1.5, rel=1e-4)
    assert result["fmax_ghz"] == pytest.approx(7.5, rel=1e-4)
    assert result["overlap_min_pct"] == pytest.approx(100 * (3.6 - 3.0) / (3.6 - 2.5), rel=1e-3)
    for band in range(8):
        assert result[f"fband{band}_lo_ghz"] == pytest.approx(lo[band], rel=1e-4)
        assert result[f"fband{band}_hi_ghz"] == pytest.approx(hi[band], rel=1e-4)
    assert result["sum_dac0_min_v"] == pytest.approx(0.45)
    assert result["sum_full_min_v"] == pytest.approx(0.41)
    # band 7 at DAC zero is 5.0 GHz, segment 7 of the schedule
    assert result["pring_ghz"] == pytest.approx(5.0, rel=1e-4)
    assert result["pring_mw"] == pytest.approx(VDD * 1.7, rel=1e-3)


def test_vco_runs_from_any_folder(tmp_path):
    folder = vco_folder(tmp_path, vco_runs(*vco_bands()))
    result = run(VCO_POST, folder, cwd=tmp_path)
    assert result.returncode == 0, result.stderr


def test_vco_bands_out_of_order(tmp_path):
    lo, hi = vco_bands()
    lo[3], lo[4] = lo[4], lo[3]
    hi[3], hi[4] = hi[4], hi[3]
    assert vco_figures(tmp_path, vco_runs(lo, hi))["overlap_min_pct"] == pytest.approx(-100.0)


def test_vco_gap_reported_negative(tmp_path):
    lo, hi = vco_bands()
    lo[6], hi[6] = 5.0, 7.0
    lo[7], hi[7] = 7.2, 9.0
    assert vco_figures(tmp_path, vco_runs(lo, hi))["overlap_min_pct"] == pytest.approx(-100 * 0.2 / 1.8, abs=0.1)


def test_vco_thresholds_follow_vdd(tmp_path):
    lo, hi = vco_bands()
    runs = vco_runs(lo, hi)
    for columns in runs:
        for name in VCO_COLUMNS[:5]:
            columns[name] = columns[name] * 0.9 / VDD
    result = vco_figures(tmp_path, runs, vdd=0.9)
    assert result["fmax_ghz"] == pytest.approx(7.5, rel=1e-4)


@pytest.mark.parametrize("skew", [40e-12, -40e-12])
def test_vco_skewed_bit_joins_its_code_change(tmp_path, skew):
    # band1 changes with band0 between bands 1 and 2, and 5 and 6
    lo, hi = vco_bands()
    result = vco_figures(tmp_path, vco_runs(lo, hi, skew={"band1": skew}))
    assert result["overlap_min_pct"] == pytest.approx(100 * 0.6 / 1.1, rel=1e-3)


def test_vco_band_set_with_the_start_is_no_segment(tmp_path):
    lo, hi = vco_bands()
    result = vco_figures(tmp_path, vco_runs(lo, hi, skew={"band2": 60e-12}))
    assert result["fband4_lo_ghz"] == pytest.approx(lo[4], rel=1e-4)
    assert result["fband4_hi_ghz"] == pytest.approx(hi[4], rel=1e-4)


def test_vco_band_set_after_the_start_fails(tmp_path):
    lo, hi = vco_bands()
    result = run(VCO_POST, vco_folder(tmp_path, vco_runs(lo, hi, lead=300e-12)))
    assert result.returncode != 0
    assert "band 0 DAC 0 vctrl +0 mV: no samples after settling" in result.stderr


def test_vco_lowest_sum_voltage_in_both_orders(tmp_path):
    lo, hi = vco_bands()
    sums = {(2, False): 0.43, (6, False): 0.44, (1, True): 0.38, (5, True): 0.39}
    result = vco_figures(tmp_path, vco_runs(lo, hi, sums=sums))
    assert (result["sum_dac0_min_v"], result["sum_full_min_v"]) == pytest.approx((0.43, 0.38))
    sums = {(2, False): 0.44, (6, False): 0.43, (1, True): 0.39, (5, True): 0.38}
    result = vco_figures(tmp_path, vco_runs(lo, hi, sums=sums))
    assert (result["sum_dac0_min_v"], result["sum_full_min_v"]) == pytest.approx((0.43, 0.38))


@pytest.mark.parametrize("low7, ghz, segment", [(4.8, 5.1, 13), (4.95, 4.95, 7)])
def test_vco_power_of_the_segment_nearest_5ghz(tmp_path, low7, ghz, segment):
    # segment 13 is band 5 at full scale, segment 7 band 7 at DAC zero
    lo, hi = vco_bands()
    hi[5] = 5.1
    lo[7] = low7
    amps = [1.0] * 16
    amps[segment] = 2.5
    result = vco_figures(tmp_path, vco_runs(lo, hi, milliamps=amps))
    assert result["pring_ghz"] == pytest.approx(ghz, rel=1e-4)
    assert result["pring_mw"] == pytest.approx(VDD * 2.5, rel=1e-3)


def test_vco_skipped_periods_do_not_count(tmp_path):
    # band 1 to band 2 switches the unit load in, so two edges are dropped
    lo, hi = vco_bands()
    period = 1 / (lo[2] * 1e9)
    bend = {2: (0.0, 1.0 * period, 1.2)}
    assert vco_figures(tmp_path, vco_runs(lo, hi, bend=bend))["fband2_lo_ghz"] == pytest.approx(lo[2], rel=1e-4)


def test_vco_unsettled_segment_fails(tmp_path):
    lo, hi = vco_bands()
    period = 1 / (lo[2] * 1e9)
    bend = {2: (0.0, 3.5 * period, 1.05)}
    result = run(VCO_POST, vco_folder(tmp_path, vco_runs(lo, hi, bend=bend)))
    assert result.returncode != 0
    assert "band 2 DAC 0 vctrl +0 mV: period still moving" in result.stderr


def test_vco_start_settling_is_skipped(tmp_path):
    lo, hi = vco_bands()
    bend = {0: (0.0, 1.7e-9, 0.8)}
    assert vco_figures(tmp_path, vco_runs(lo, hi, bend=bend))["fmin_ghz"] == pytest.approx(1.5, rel=1e-4)


def test_vco_short_segment_fails(tmp_path):
    lo, hi = vco_bands()
    result = run(VCO_POST, vco_folder(tmp_path, vco_runs(lo, hi, first=2.6e-9)))
    assert result.returncode != 0
    assert "band 0 DAC 0 vctrl +0 mV" in result.stderr and "rising edges after settling" in result.stderr


def test_vco_missing_segment_fails(tmp_path):
    full = [step for step in schedule(True, True) if step != (5, True)]
    result = run(VCO_POST, vco_folder(tmp_path, vco_runs(*vco_bands(), orders={3: full})))
    assert result.returncode != 0
    assert "no segment for band 5 DAC 4095 vctrl +0 mV" in result.stderr


def test_vco_repeated_segment_fails(tmp_path):
    zero = schedule(False, False) + [(1, False)]
    result = run(VCO_POST, vco_folder(tmp_path, vco_runs(*vco_bands(), orders={0: zero})))
    assert result.returncode != 0
    assert "band 1 DAC 0 vctrl +0 mV appears twice" in result.stderr


def test_vco_band_in_two_runs_fails(tmp_path):
    upper = [(3, False)] + schedule(False, True)[1:]
    result = run(VCO_POST, vco_folder(tmp_path, vco_runs(*vco_bands(), orders={1: upper})))
    assert result.returncode != 0
    assert "band 3 DAC 0 is in two runs" in result.stderr


def test_vco_missing_column_fails(tmp_path):
    runs = vco_runs(*vco_bands())
    del runs[1]["v(isum)"]
    result = run(VCO_POST, vco_folder(tmp_path, runs))
    assert result.returncode != 0
    assert "no column v(isum)" in result.stderr


def test_vco_garbled_wave_fails(tmp_path):
    folder = vco_folder(tmp_path, vco_runs(*vco_bands()))
    with open(folder / "vco_full_upper.dat", "a") as stream:
        stream.write(" 1.0e-09 0.7 nan\n")
    result = run(VCO_POST, folder)
    assert result.returncode != 0
    assert "vco_full_upper.dat" in result.stderr


def test_vco_aborted_run_fails(tmp_path):
    folder = vco_folder(tmp_path, vco_runs(*vco_bands()),
                        log="doAnalyses: TRAN:  Timestep too small\n")
    result = run(VCO_POST, folder)
    assert result.returncode != 0
    assert "aborted" in result.stderr


@pytest.mark.parametrize("missing", [0, 1, 2, 3])
def test_vco_no_wave_fails(tmp_path, missing):
    runs = list(vco_runs(*vco_bands()))
    name = RANGE_FILES[missing]
    runs[missing] = None
    result = run(VCO_POST, vco_folder(tmp_path, runs))
    assert result.returncode != 0
    assert name in result.stderr


def test_vco_no_log_fails(tmp_path):
    for name, columns in zip(RANGE_FILES, vco_runs(*vco_bands())):
        write_wrdata(tmp_path / name, columns)
    result = run(VCO_POST, tmp_path)
    assert result.returncode != 0
    assert "run.log" in result.stderr


@pytest.mark.parametrize("drop", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_vco_no_environment_fails(tmp_path, drop):
    folder = vco_folder(tmp_path, vco_runs(*vco_bands()))
    result = run(VCO_POST, folder, drop=[drop])
    assert result.returncode != 0
    assert drop in result.stderr


def full_order():
    order = []
    for band in range(8):
        order += [(band, 2304, 0), (band, 2304, -100), (band, 2304, -25), (band, 2304, 25), (band, 2304, 100)]
    return order


def step_order():
    return [(band, 1792, 0) for band in range(8)]


def full_ghz(band, code, millivolts, kv=None, wide=0.9, khz=None):
    """3 to 6.5 GHz across the bands at DAC 2304, Kv of 1.2 GHz/V (or kv),
    a wide-range gain of `wide` times Kv, and 200 kHz an LSB plus 40 kHz
    a band (or khz)."""
    kv = 1.2 if kv is None else kv
    khz = 200.0 + 40.0 * band if khz is None else khz
    ghz = 3.0 + 0.5 * band + khz * 1e-6 * (code - 2304)
    if abs(millivolts) > 50:
        return ghz + wide * kv * millivolts / 1e3
    return ghz + kv * millivolts / 1e3


def full_wave(order=None, ghz=full_ghz):
    """Columns of a made-up vco_full run, in its schedule."""
    order = order or full_order()
    durations = []
    previous = None
    for step in order:
        falls = previous is None or step[1] < previous[1] or step[2] < previous[2]
        durations.append(5.5e-9 if falls else 3.5e-9)
        previous = step
    starts = np.concatenate([[0.0], np.cumsum(durations)])
    t = np.arange(0.0, starts[-1], VCO_STEP)
    index = np.searchsorted(starts, t, side="right") - 1
    freq = np.array([ghz(*step) for step in order])[index] * 1e9
    phase = np.concatenate([[0.0], np.cumsum(freq[:-1] * VCO_STEP)])
    columns = {"time": t, "v(outp)": VDD / 2 + 0.3 * np.sin(2 * np.pi * phase)}

    def levels(value):
        values = [value(*step) for step in order]
        wave = np.full(t.size, values[0])
        for k in range(1, len(order)):
            wave += (values[k] - values[k - 1]) * np.clip((t - starts[k]) / 20e-12, 0.0, 1.0)
        return wave

    for bit, name in ((2, "v(band2)"), (1, "v(band1)"), (0, "v(band0)")):
        columns[name] = levels(lambda band, code, mv, bit=bit: VDD * (band >> bit & 1))
    columns["v(vstep)"] = levels(lambda band, code, mv: VDD / 2 + mv / 1e3)
    columns["v(isum)"] = np.full(t.size, 0.43)
    columns["i(vdd)"] = np.full(t.size, -1.5e-3)
    return columns


def full_run(tmp_path, columns, step=None):
    """The gain run's columns and the step run's, made from full_ghz unless
    given; None for step writes no step file."""
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 25.000000\n")
    write_wrdata(tmp_path / "vco_full.dat", columns)
    if step is not None:
        write_wrdata(tmp_path / "vco_full_step.dat", step)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(VCO_POST), "full"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_full_gains(tmp_path):
    result = full_run(tmp_path, full_wave(), full_wave(order=step_order()))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for band in (0, 7):
        mid = 3.0 + 0.5 * band
        assert values[f"fmid{band}_ghz"] == pytest.approx(mid, rel=1e-4)
        assert values[f"kv{band}_ghz_per_v"] == pytest.approx(1.2, rel=2e-3)
        assert values[f"kv{band}_per_v"] == pytest.approx(1.2 / mid, rel=2e-3)
        assert values[f"kv{band}_wide_ratio"] == pytest.approx(0.9, rel=2e-3)
        assert values[f"kdac{band}_khz_per_lsb"] == pytest.approx(200.0 + 40.0 * band, rel=5e-3)
        assert values[f"pmid{band}_mw"] == pytest.approx(1.5 * VDD, rel=1e-3)


def test_full_falling_gain_fails(tmp_path):
    ghz = lambda band, code, mv: full_ghz(band, code, mv, kv=-1.2)
    result = full_run(tmp_path, full_wave(ghz=ghz), full_wave(order=step_order(), ghz=ghz))
    assert result.returncode != 0
    assert "band 0: the ring does not speed up with vctrl" in result.stderr


def test_full_falling_dac_step_fails(tmp_path):
    ghz = lambda band, code, mv: full_ghz(band, code, mv, khz=-200.0)
    result = full_run(tmp_path, full_wave(ghz=ghz), full_wave(order=step_order(), ghz=ghz))
    assert result.returncode != 0
    assert "band 0: the ring does not speed up with the DAC code" in result.stderr


def test_full_missing_step_fails(tmp_path):
    order = [step for step in full_order() if step != (3, 2304, 100)]
    result = full_run(tmp_path, full_wave(order=order), full_wave(order=step_order()))
    assert result.returncode != 0
    assert "no segment for band 3 DAC 2304 vctrl +100 mV" in result.stderr


def test_full_missing_dac_step_segment_fails(tmp_path):
    order = [step for step in step_order() if step[0] != 6]
    result = full_run(tmp_path, full_wave(), full_wave(order=order))
    assert result.returncode != 0
    assert "no segment for band 6 DAC 1792 vctrl +0 mV" in result.stderr


def test_full_missing_step_file_fails(tmp_path):
    result = full_run(tmp_path, full_wave())
    assert result.returncode != 0
    assert "vco_full_step.dat" in result.stderr


def test_full_missing_column_fails(tmp_path):
    columns = full_wave()
    del columns["v(vstep)"]
    result = full_run(tmp_path, columns, full_wave(order=step_order()))
    assert result.returncode != 0
    assert "no column v(vstep)" in result.stderr


def test_vco_unknown_mode_fails(tmp_path):
    folder = vco_folder(tmp_path, vco_runs(*vco_bands()))
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(VCO_POST), "gains"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "mode must be range or full" in result.stderr


# -----------------------------------------------------------------------------
# out_buffer_post
# -----------------------------------------------------------------------------

def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) + " " for row in table]
    path.write_text("\n".join(lines) + "\n")


def pulses(widths_ps, gap_ps=PERIOD_PS / 2, edge_ps=5.0, high=VDD):
    """Output pulses of the given widths at the 50 % level, separated by gaps."""
    t, v = [0.0], [0.0]
    start = 100.0
    for width in widths_ps:
        t += [start - edge_ps / 2, start + edge_ps / 2,
              start + width - edge_ps / 2, start + width + edge_ps / 2]
        v += [0.0, high, high, 0.0]
        start += width + gap_ps
    t.append(start)
    v.append(0.0)
    return np.array(t) * 1e-12, np.array(v)


def gate_file(folder, index, widths_ps, **options):
    t, out = pulses(widths_ps, **options)
    columns = {"time": t, "v(out)": out, "v(in)": np.full(t.size, 0.35),
               "v(gate)": np.full(t.size, VDD)}
    write_wrdata(folder / f"gate_{index:02d}.dat", columns)


def buffer_folder(tmp_path, files=12, log=f"period_ps = {PERIOD_PS}\n"):
    (tmp_path / "run.log").write_text(log)
    for index in range(files):
        gate_file(tmp_path, index, [125.0, 125.0, 125.0])
    return tmp_path


def test_buffer_figures(tmp_path):
    folder = buffer_folder(tmp_path)
    gate_file(folder, 3, [125.0, 110.0, 125.0])
    gate_file(folder, 9, [125.0, 125.0, 120.0, 125.0])
    result = run(OUT_POST, folder)
    assert result.returncode == 0, result.stderr
    # every file holds its pulses and the gaps between them
    assert figures(result.stdout) == pytest.approx(
        {"min_pulse_pct": 100 * 110.0 / PERIOD_PS, "pulses_checked": 11 * 5 + 7,
         "runt_pulses": 0, "largest_excursion_pct": 0.0})


def test_buffer_short_low_pulse_counts(tmp_path):
    folder = buffer_folder(tmp_path)
    gate_file(folder, 0, [125.0, 125.0], gap_ps=80.0)
    result = run(OUT_POST, folder, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["min_pulse_pct"] == pytest.approx(100 * 80.0 / PERIOD_PS)


def bump_file(folder, index, at_ps, level, width_ps=20.0, edge_ps=5.0):
    """Full pulses from 100 to 225 ps and 350 to 475 ps with a bump to
    `level` at `at_ps`, in a low or a high stretch."""
    t, out = pulses([125.0, 125.0])
    before = t * 1e12 < at_ps - width_ps / 2 - edge_ps
    after = t * 1e12 > at_ps + width_ps / 2 + edge_ps
    rail = np.interp(at_ps, t * 1e12, out)
    bump = np.array([at_ps - width_ps / 2 - edge_ps, at_ps - width_ps / 2,
                     at_ps + width_ps / 2, at_ps + width_ps / 2 + edge_ps])
    t = np.concatenate([t[before], bump * 1e-12, t[after]])
    out = np.concatenate([out[before], [rail, level, level, rail], out[after]])
    columns = {"time": t, "v(out)": out, "v(in)": np.zeros(t.size), "v(gate)": np.zeros(t.size)}
    write_wrdata(folder / f"gate_{index:02d}.dat", columns)


def test_buffer_threshold_is_half_vdd(tmp_path):
    folder = buffer_folder(tmp_path)
    t, out = pulses([125.0, 125.0])
    t = np.append(t, np.array([700.0, 705.0, 745.0, 750.0]) * 1e-12)
    out = np.append(out, [0.0, 0.4, 0.4, 0.0])
    columns = {"time": t, "v(out)": out, "v(in)": np.zeros(t.size), "v(gate)": np.zeros(t.size)}
    write_wrdata(folder / "gate_00.dat", columns)

    runt = 50.0 - 10.0 * 0.35 / 0.4
    result = run(OUT_POST, folder, vdd=0.7)
    assert figures(result.stdout)["min_pulse_pct"] == pytest.approx(100 * runt / PERIOD_PS)
    assert figures(result.stdout)["runt_pulses"] == 0

    # at 0.9 V the 0.4 V pulse never reaches vdd/2, so it is a runt
    result = run(OUT_POST, folder, vdd=0.9)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx(
        {"min_pulse_pct": 0.0, "pulses_checked": 11 * 5 + 3, "runt_pulses": 1,
         "largest_excursion_pct": 100 * 0.4 / 0.9})


def test_buffer_low_runt_fails_the_row(tmp_path):
    folder = buffer_folder(tmp_path)
    bump_file(folder, 4, 520.0, 0.34)
    result = run(OUT_POST, folder)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["min_pulse_pct"] == 0.0
    assert found["runt_pulses"] == 1
    assert found["largest_excursion_pct"] == pytest.approx(100 * 0.34 / VDD)


def test_buffer_high_runt_fails_the_row(tmp_path):
    folder = buffer_folder(tmp_path)
    bump_file(folder, 6, 410.0, 0.36)
    result = run(OUT_POST, folder)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["min_pulse_pct"] == 0.0
    assert found["runt_pulses"] == 1
    assert found["largest_excursion_pct"] == pytest.approx(100 * (VDD - 0.36) / VDD)


@pytest.mark.parametrize("at_ps, level", [(520.0, 0.13), (410.0, 0.57)])
def test_buffer_small_bump_is_recorded_and_passes(tmp_path, at_ps, level):
    folder = buffer_folder(tmp_path)
    bump_file(folder, 2, at_ps, level)
    result = run(OUT_POST, folder)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["min_pulse_pct"] == pytest.approx(100 * 125.0 / PERIOD_PS)
    assert found["runt_pulses"] == 0
    assert found["largest_excursion_pct"] == pytest.approx(100 * min(level, VDD - level) / VDD)


def test_buffer_start_of_each_run_is_left_out(tmp_path):
    folder = buffer_folder(tmp_path)
    bump_file(folder, 5, 50.0, 0.3)
    found = figures(run(OUT_POST, folder).stdout)
    assert found["runt_pulses"] == 0
    assert found["min_pulse_pct"] == pytest.approx(100 * 125.0 / PERIOD_PS)
    bump_file(folder, 5, 290.0, 0.3)
    assert figures(run(OUT_POST, folder).stdout)["runt_pulses"] == 1


@pytest.mark.parametrize("levels", [(0.05, 0.12), (0.12, 0.05)])
def test_buffer_largest_excursion_in_either_order(tmp_path, levels):
    folder = buffer_folder(tmp_path)
    bump_file(folder, 1, 520.0, levels[0])
    bump_file(folder, 8, 520.0, levels[1])
    found = figures(run(OUT_POST, folder).stdout)
    assert found["largest_excursion_pct"] == pytest.approx(100 * 0.12 / VDD)
    assert found["runt_pulses"] == 0


def test_buffer_too_few_files_fails(tmp_path):
    result = run(OUT_POST, buffer_folder(tmp_path, files=9))
    assert result.returncode != 0
    assert "9 gate_*.dat" in result.stderr


def test_buffer_no_period_fails(tmp_path):
    result = run(OUT_POST, buffer_folder(tmp_path, log="period = 250\n"))
    assert result.returncode != 0
    assert "period_ps is missing" in result.stderr


def test_buffer_no_vdd_fails(tmp_path):
    folder = buffer_folder(tmp_path)
    result = run(OUT_POST, folder, drop=["SIGNOFF_VDD"])
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
    result = run(OUT_POST, folder, vdd="low")
    assert result.returncode != 0


def test_buffer_no_folder_fails(tmp_path):
    result = run(OUT_POST, tmp_path, drop=["SIGNOFF_DIR"])
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_buffer_missing_column_fails(tmp_path):
    folder = buffer_folder(tmp_path)
    t, out = pulses([125.0])
    write_wrdata(folder / "gate_05.dat", {"time": t, "v(out)": out, "v(in)": out})
    result = run(OUT_POST, folder)
    assert result.returncode != 0
    assert "gate_05.dat: no column v(gate)" in result.stderr


def test_buffer_garbled_file_fails(tmp_path):
    folder = buffer_folder(tmp_path)
    with open(folder / "gate_07.dat", "a") as stream:
        stream.write(" 1.0e-09 0.7\n")
    result = run(OUT_POST, folder)
    assert result.returncode != 0
    assert "gate_07.dat" in result.stderr


def test_buffer_file_without_pulse_fails(tmp_path):
    folder = buffer_folder(tmp_path)
    t = np.array([0.0, 1e-9])
    flat = np.zeros(2)
    write_wrdata(folder / "gate_11.dat", {"time": t, "v(out)": flat, "v(in)": flat, "v(gate)": flat})
    result = run(OUT_POST, folder)
    assert result.returncode != 0
    assert "gate_11.dat: no complete output pulse" in result.stderr

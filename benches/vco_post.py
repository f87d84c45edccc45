#!/usr/bin/env python3
# =============================================================================
# vco_post.py    band edges, gains and overlap from stepped vco runs
# =============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gorelock.measure import (BAND_COUNT, MeasureError, band_figures, check_run,  # noqa: E402
                              crossings, frequency, read_log, read_wrdata, supply_power)

BAND_BITS     = ["v(band2)", "v(band1)", "v(band0)"]
COLUMNS       = ["v(outp)"] + BAND_BITS + ["v(dac)", "v(isum)", "i(vdd)"]
RANGE_FILES   = ["vco_dac0_lower.dat", "vco_dac0_upper.dat", "vco_full_lower.dat", "vco_full_upper.dat"]
FULL_COLUMNS  = ["v(outp)"] + BAND_BITS + ["v(vstep)", "v(isum)", "i(vdd)"]
DAC_FULL      = 4095
GAIN_CODE     = 2304        # static DAC code of the gain run
STEP_CODE     = 1792        # static DAC code of the DAC step run
FULL_FILES    = ["vco_full.dat", "vco_full_step.dat"]

START_SETTLE  = 2.4e-9      # s, ring start from the stopped state
RISE_SETTLE   = 2.0e-9      # s, DAC or vctrl step up
FALL_SETTLE   = 4.0e-9      # s, DAC or vctrl step down, through the summing node
HEAD_SETTLE   = 1.8e-9      # s, band2 switches the fast heads and tails
LOAD_OUT_SKIP = 1           # rising edges dropped after band loads are switched out
LOAD_IN_SKIP  = 2           # rising edges dropped after a band load is switched in
STEP_MOVE     = 2e-3        # V, a stepped source that moves more than this has an edge
CODE_SKEW     = 150e-12     # s, control edges closer than this belong to one change
MIN_EDGES     = 3           # rising edges, two whole periods
SETTLED_PCT   = 0.3         # largest period change between the two halves of a window
POWER_GHZ     = 5.0
KV_STEP       = 0.025       # V, vctrl offsets of the gain
KV_WIDE       = 0.100       # V, vctrl offsets of the wide gain


# -----------------------------------------------------------------------------
# Segments
# -----------------------------------------------------------------------------

def change_times(t, bits, steps, vdd):
    """(first, last) times of each control change, merged over CODE_SKEW.

    bits are logic lines, which change where they cross vdd/2. steps are
    ideal stepped sources, which change wherever a sample moves by more
    than STEP_MOVE.
    """
    times = []
    for wave in bits:
        for kind in ("rise", "fall"):
            times.extend(crossings(t, wave, vdd / 2, kind))
    for wave in steps:
        moving = np.flatnonzero(np.abs(np.diff(wave)) > STEP_MOVE)
        times.extend(t[moving])
        times.extend(t[moving + 1])
    changes = []
    for time in sorted(times):
        if changes and time - changes[-1][1] < CODE_SKEW:
            changes[-1][1] = time
        else:
            changes.append([time, time])
    return changes


def settle_rule(previous, state):
    """Settle time and dropped edges after a change from `previous` to `state`,
    each a (band, dac code, vctrl offset in mV) tuple."""
    if previous is None:
        return START_SETTLE, 0
    band, code, offset = state
    before = previous
    settle = 0.0
    if code > before[1] or offset > before[2]:
        settle = RISE_SETTLE
    if code < before[1] or offset < before[2]:
        settle = FALL_SETTLE
    if band // 4 != before[0] // 4:
        settle = max(settle, HEAD_SETTLE)
    if settle > 0:
        return settle, 0
    if band == before[0]:
        raise MeasureError(f"a control edge changed nothing at band {band}")
    return 0.0, LOAD_IN_SKIP if before[0] & ~band & 3 else LOAD_OUT_SKIP


def control_segments(t, bits, steps, vdd, decode):
    """Intervals between control changes as (start, stop, state, settle, skip).

    decode gives the state (band, dac code, vctrl offset in mV) at a time.
    Every interval but the first opens at a control change, so its settle
    time and dropped edges follow what changed there. A change within
    CODE_SKEW of the run's start joins the ring start, and the first
    interval opens after it.
    """
    changes = change_times(t, bits, steps, vdd)
    begin = t[0]
    if changes and changes[0][0] - t[0] < CODE_SKEW:
        begin = changes.pop(0)[1]
    starts = [begin] + [last for first, last in changes]
    stops = [first for first, last in changes] + [t[-1]]
    segments = []
    previous = None
    for start, stop in zip(starts, stops):
        state = decode(0.5 * (start + stop))
        settle, skip = settle_rule(previous, state)
        segments.append((start, stop, state, settle, skip))
        previous = state
    return segments


def level(t, wave, at, threshold, name):
    value = float(np.interp(at, t, wave))
    if abs(value - threshold) < 0.2 * threshold:
        raise MeasureError(f"{name} is undecided at {at * 1e9:.3f} ns")
    return int(value > threshold)


def segment_frequency(t, wave, start, stop, vdd, label, skip=0):
    """Frequency from the rising edges in [start, stop] less the first `skip`,
    refused unless settled."""
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"{label}: no samples after settling")
    edges = crossings(t[inside], wave[inside], vdd / 2, "rise")[skip:]
    if edges.size < MIN_EDGES:
        raise MeasureError(f"{label}: {edges.size} rising edges after settling, {MIN_EDGES} needed")
    periods = np.diff(edges)
    half = periods.size // 2
    early, late = periods[:half].mean(), periods[-half:].mean()
    change = 100.0 * abs(late - early) / late
    if change > SETTLED_PCT:
        raise MeasureError(f"{label}: period still moving by {change:.2f} % across the window")
    return frequency(edges), edges[0], edges[-1]


def measure_segments(columns, vdd, dac_bits, dac_weights, vstep=None, code_base=0):
    """Frequency, sum node voltage and power of every segment, by state."""
    t = columns["time"]
    bands = [columns[name] for name in BAND_BITS]
    dacs = [columns[name] for name in dac_bits]
    steps = [vstep] if vstep is not None else []

    def decode(at):
        band = sum(level(t, wave, at, vdd / 2, name) << (2 - k)
                   for k, (name, wave) in enumerate(zip(BAND_BITS, bands)))
        code = code_base + sum(weight * level(t, wave, at, vdd / 2, name)
                   for name, wave, weight in zip(dac_bits, dacs, dac_weights))
        offset = 0 if vstep is None else int(round(1e3 * (float(np.interp(at, t, vstep)) - vdd / 2)))
        return band, code, offset

    table = {}
    for start, stop, state, settle, skip in control_segments(t, bands + dacs, steps, vdd, decode):
        label = f"band {state[0]} DAC {state[1]} vctrl {state[2]:+d} mV"
        if state in table:
            raise MeasureError(f"{label} appears twice")
        freq, first, last = segment_frequency(t, columns["v(outp)"], start + settle, stop, vdd, label, skip)
        window = (t >= first) & (t <= last)
        table[state] = {
            "ghz": freq / 1e9,
            "sum_v": float(columns["v(isum)"][window].mean()),
            "mw": 1e3 * supply_power(t, columns["i(vdd)"], vdd, first, last),
        }
    return table


def require(table, states):
    missing = [f"band {band} DAC {code} vctrl {offset:+d} mV"
               for band, code, offset in states if (band, code, offset) not in table]
    if missing:
        raise MeasureError("no segment for " + ", ".join(missing))


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def range_figures(table):
    """Band edges, overlap, lowest sum node voltage and power near 5 GHz."""
    require(table, [(band, code, 0) for band in range(BAND_COUNT) for code in (0, DAC_FULL)])
    lo = [table[(band, 0, 0)]["ghz"] for band in range(BAND_COUNT)]
    hi = [table[(band, DAC_FULL, 0)]["ghz"] for band in range(BAND_COUNT)]
    fmin, fmax, overlap = band_figures(lo, hi)
    nearest = min(table.values(), key=lambda row: abs(row["ghz"] - POWER_GHZ))
    result = {"fmin_ghz": fmin, "fmax_ghz": fmax, "overlap_min_pct": overlap}
    for band in range(BAND_COUNT):
        result[f"fband{band}_lo_ghz"] = lo[band]
        result[f"fband{band}_hi_ghz"] = hi[band]
    result["sum_dac0_min_v"] = min(table[(band, 0, 0)]["sum_v"] for band in range(BAND_COUNT))
    result["sum_full_min_v"] = min(table[(band, DAC_FULL, 0)]["sum_v"] for band in range(BAND_COUNT))
    result["pring_ghz"] = nearest["ghz"]
    result["pring_mw"] = nearest["mw"]
    return result


def gain_figures(table):
    """Kv and wide-range Kv ratio of every band at GAIN_CODE, and the DAC
    step from STEP_CODE to GAIN_CODE with vctrl at vref."""
    millivolts = [int(1e3 * v) for v in (-KV_WIDE, -KV_STEP, 0, KV_STEP, KV_WIDE)]
    require(table, [(band, GAIN_CODE, offset) for band in range(BAND_COUNT) for offset in millivolts]
            + [(band, STEP_CODE, 0) for band in range(BAND_COUNT)])
    result = {}
    for band in range(BAND_COUNT):
        f = {offset: table[(band, GAIN_CODE, offset)]["ghz"] for offset in millivolts}
        kv = (f[millivolts[3]] - f[millivolts[1]]) / (2 * KV_STEP)
        wide = (f[millivolts[4]] - f[millivolts[0]]) / (2 * KV_WIDE)
        if kv <= 0:
            raise MeasureError(f"band {band}: the ring does not speed up with vctrl")
        result[f"fmid{band}_ghz"] = f[0]
        result[f"kv{band}_ghz_per_v"] = kv
        result[f"kv{band}_per_v"] = kv / f[0]
        result[f"kv{band}_wide_ratio"] = wide / kv
        kdac = 1e6 * (f[0] - table[(band, STEP_CODE, 0)]["ghz"]) / (GAIN_CODE - STEP_CODE)
        if kdac <= 0:
            raise MeasureError(f"band {band}: the ring does not speed up with the DAC code")
        result[f"kdac{band}_khz_per_lsb"] = kdac
        result[f"pmid{band}_mw"] = table[(band, GAIN_CODE, 0)]["mw"]
    return result


def main(mode):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None
    check_run(read_log(Path(folder) / "run.log"))
    if mode == "range":
        table = {}
        for name in RANGE_FILES:
            columns = read_wrdata(Path(folder) / name, COLUMNS)
            for state, row in measure_segments(columns, vdd, ["v(dac)"], [DAC_FULL]).items():
                if state in table:
                    raise MeasureError(f"band {state[0]} DAC {state[1]} is in two runs")
                table[state] = row
        result = range_figures(table)
    elif mode == "full":
        table = {}
        for name, code in zip(FULL_FILES, (GAIN_CODE, STEP_CODE)):
            columns = read_wrdata(Path(folder) / name, FULL_COLUMNS)
            table.update(measure_segments(columns, vdd, [], [], columns["v(vstep)"], code))
        result = gain_figures(table)
    else:
        raise MeasureError(f"mode must be range or full, got {mode!r}")
    for name, value in result.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "range")
    except MeasureError as error:
        sys.exit(f"vco_post: {error}")

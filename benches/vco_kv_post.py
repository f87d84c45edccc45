#!/usr/bin/env python3
# =============================================================================
# vco_kv_post.py    oscillator gain about vref from vco_kv runs
# =============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gorelock.measure import BAND_COUNT, MeasureError, check_run, read_log, read_wrdata  # noqa: E402
from gorelock.vco_gain import DAC_FULL, KV_SWING, TARGETS, kv_figures                  # noqa: E402
from vco_post import BAND_BITS, START_SETTLE, measure_segments                        # noqa: E402

COLUMNS = ["v(outp)"] + BAND_BITS + ["v(vstep)", "v(isum)", "v(vref)", "i(vdd)"]
OFFSETS = [-round(1e3 * KV_SWING), 0, round(1e3 * KV_SWING)]


def setting(name, high):
    """A whole-number --at setting of the run, from signoff's environment."""
    key = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(key, "").strip()
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{key} is not set to a number: {text!r}") from None
    if value != int(value) or not 0 <= value <= high:
        raise MeasureError(f"{key} must be a whole number from 0 to {high}, got {text}")
    return int(value)


def target_figures(folder, name, vdd):
    band = setting(f"kv_{name}_band", BAND_COUNT - 1)
    code = setting(f"kv_{name}_code", DAC_FULL)
    columns = read_wrdata(Path(folder) / f"vco_kv_{name}.dat", COLUMNS)
    table = measure_segments(columns, vdd, [], [], columns["v(vstep)"], code)
    wanted = [(band, code, offset) for offset in OFFSETS]
    if sorted(table) != sorted(wanted):
        found = ", ".join(f"band {b} DAC {c} vctrl {o:+d} mV" for b, c, o in sorted(table))
        raise MeasureError(f"{name}: segments {found}, expected band {band} DAC {code} "
                           f"at {OFFSETS} mV")
    below, rest, above = (table[state]["ghz"] for state in wanted)
    result = {f"kv_{name}_band": band, f"kv_{name}_code": code}
    result.update(kv_figures(name, below, rest, above))
    settled = columns["time"] > START_SETTLE
    result[f"kv_{name}_vref_v"] = float(np.mean(columns["v(vref)"][settled]))
    result[f"kv_{name}_pring_mw"] = table[wanted[1]]["mw"]
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None
    if not vdd > 0:
        raise MeasureError(f"SIGNOFF_VDD must be positive, got {vdd}")
    check_run(read_log(Path(folder) / "run.log"))
    for name in TARGETS:
        for figure, value in target_figures(folder, name, vdd).items():
            print(f"{figure} = {value:.9g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"vco_kv_post: {error}")

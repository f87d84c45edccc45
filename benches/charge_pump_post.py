#!/usr/bin/env python3
# =============================================================================
# charge_pump_post.py    pump currents, gain error and up/down match
# =============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gorelock.measure import MeasureError, check_run, read_log, read_wrdata

TRIMS   = (0, 8, 15)
SPAN    = 0.1
COLUMNS = ("v-sweep", "i(vp)", "i(viref)")


def sweep(path):
    """Output voltage, pump current and reference current of one sweep."""
    columns = read_wrdata(path, COLUMNS)
    volts = columns["v-sweep"]
    if np.any(np.diff(volts) <= 0):
        raise MeasureError(f"{path}: the sweep does not rise")
    return volts, columns["i(vp)"], columns["i(viref)"]


def at_point(volts, values, point, name):
    if not volts[0] - 1e-9 <= point <= volts[-1] + 1e-9:
        raise MeasureError(f"{name}: {point} V lies outside the sweep {volts[0]} to {volts[-1]} V")
    return float(np.interp(point, volts, values))


def match_pct(volts, up, down, center, span=SPAN):
    """Worst up/down mismatch over center +- span, as a share of their mean.

    up flows into the output and down out of it, so up must be positive and
    down negative at every point.
    """
    inside = (volts >= center - span - 1e-9) & (volts <= center + span + 1e-9)
    if volts[0] > center - span + 1e-9 or volts[-1] < center + span - 1e-9:
        raise MeasureError(f"the sweep {volts[0]} to {volts[-1]} V does not cover {center} +- {span} V")
    sink = -down
    if np.any(up[inside] <= 0):
        raise MeasureError("the up current is not positive over the range")
    if np.any(sink[inside] <= 0):
        raise MeasureError("the down current is not negative over the range")
    mismatch = 200 * np.abs(up[inside] - sink[inside]) / (up[inside] + sink[inside])
    return float(mismatch.max())


def gain_error_pct(current, reference, trim):
    """Deviation of a pump current from (8 + trim) times the reference."""
    if reference <= 0:
        raise MeasureError(f"reference current must be positive, got {reference}")
    return 100 * (current / ((8 + trim) * reference) - 1)


def figures(folder, vdd):
    center = vdd / 2
    result = {}
    worst_match = 0.0
    worst_gain = 0.0
    for trim in TRIMS:
        vu, up, ref_up = sweep(folder / f"pump_up_{trim}.dat")
        vd, down, ref_dn = sweep(folder / f"pump_dn_{trim}.dat")
        if vu.shape != vd.shape or np.any(np.abs(vu - vd) > 1e-9):
            raise MeasureError(f"trim {trim}: the up and down sweeps differ")
        iup = at_point(vu, up, center, f"up, trim {trim}")
        idn = -at_point(vd, down, center, f"down, trim {trim}")
        reference = 0.5 * (at_point(vu, ref_up, center, "reference") + at_point(vd, ref_dn, center, "reference"))
        match = match_pct(vu, up, down, center)
        gain = gain_error_pct(0.5 * (iup + idn), reference, trim)
        result[f"iup{trim}_ua"] = iup * 1e6
        result[f"idn{trim}_ua"] = idn * 1e6
        result[f"match{trim}_pct"] = match
        worst_match = max(worst_match, match)
        worst_gain = max(worst_gain, abs(gain))
        if trim == 8:
            result["iref_ua"] = reference * 1e6
    result["mismatch_pct"] = worst_match
    result["gain_err_pct"] = worst_gain
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    vdd = os.environ.get("SIGNOFF_VDD")
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_VDD is not a number: {vdd!r}") from None
    if not vdd > 0:
        raise MeasureError(f"SIGNOFF_VDD must be positive: {vdd}")
    folder = Path(folder)
    check_run(read_log(folder / "run.log"))
    for name, value in figures(folder, vdd).items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"charge_pump_post: {error}")

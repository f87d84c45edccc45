#!/usr/bin/env python3
# =============================================================================
# out_buffer_post.py    shortest output pulse over the gate sweep
# =============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gorelock.measure import (MeasureError, check_run, pulse_widths, read_log,
                              read_wrdata, require_figures, runt_excursions)

MIN_FILES = 10
COLUMNS   = ("time", "v(out)", "v(in)", "v(gate)")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        threshold = float(vdd) / 2
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {vdd!r}") from None
    if not threshold > 0:
        raise MeasureError(f"SIGNOFF_VDD must be positive: {vdd!r}")

    folder = Path(folder)
    text = read_log(folder / "run.log")
    check_run(text)
    period = require_figures(text, ["period_ps"])["period_ps"] * 1e-12
    if period <= 0:
        raise MeasureError(f"period_ps must be positive, got {period * 1e12}")

    files = sorted(folder.glob("gate_*.dat"))
    if len(files) < MIN_FILES:
        raise MeasureError(f"{len(files)} gate_*.dat files in {folder}, {MIN_FILES} needed")

    # shortest pulse and largest excursion over every file
    shortest = None
    checked = 0
    runts = 0
    largest = 0.0
    for path in files:
        columns = read_wrdata(path, COLUMNS)
        widths = pulse_widths(columns["time"], columns["v(out)"], threshold)
        if widths.size == 0:
            raise MeasureError(f"{path.name}: no complete output pulse")
        # Each run starts from zero with uic, so its first period is left out.
        settled = columns["time"] >= columns["time"][0] + period
        _, sizes, runt = runt_excursions(columns["time"][settled], columns["v(out)"][settled], 2 * threshold)
        checked += widths.size
        runts += int(runt.sum())
        largest = max(largest, float(sizes.max(initial=0.0)))
        if shortest is None or widths.min() < shortest:
            shortest = widths.min()

    # A runt never crosses vdd/2, so it is scored as a pulse of zero width.
    if runts:
        shortest = 0.0

    print(f"min_pulse_pct = {100 * shortest / period:.9g}")
    print(f"pulses_checked = {checked}")
    print(f"runt_pulses = {runts}")
    print(f"largest_excursion_pct = {100 * largest:.9g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"out_buffer_post: {error}")

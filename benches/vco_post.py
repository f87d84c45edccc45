#!/usr/bin/env python3
# =============================================================================
# vco_post.py    band range and overlap from the vco log
# =============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gorelock.measure import (BAND_COUNT, MeasureError, band_figures, check_run,
                              read_log, require_figures)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    text = read_log(Path(folder) / "run.log")
    check_run(text)

    names = [f"fband{band}_{end}_ghz" for band in range(BAND_COUNT) for end in ("lo", "hi")]
    figures = require_figures(text, names)
    lo = [figures[f"fband{band}_lo_ghz"] for band in range(BAND_COUNT)]
    hi = [figures[f"fband{band}_hi_ghz"] for band in range(BAND_COUNT)]
    fmin, fmax, overlap = band_figures(lo, hi)

    print(f"fmin_ghz = {fmin:.9g}")
    print(f"fmax_ghz = {fmax:.9g}")
    print(f"overlap_min_pct = {overlap:.9g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"vco_post: {error}")

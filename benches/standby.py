#!/usr/bin/env python3
# =============================================================================
# standby.py    standby draw with the ring stopped and its bias kept
# =============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gorelock import measure, spice                                     # noqa: E402
from gorelock.measure import MeasureError                               # noqa: E402
from loop import (FIRST_STEP, KIT_CELLS, START_INCLUDE, T_RELEASE, Bench, bits,  # noqa: E402
                  code_levels, core_lines, frame, pwl, setup_from_environment, static_sources, step_at)

# -----------------------------------------------------------------------------
# Bench constants
# -----------------------------------------------------------------------------
BAND         = 6
DAC_CODE     = 2048
RATIO        = 20
TRIM         = 8
T_STANDBY    = 2.0e-9       # standby asserted
T_ACTIVE     = (1.0e-9, 2.0e-9)
T_HELD       = (3.5e-9, 6.5e-9)
STOP         = 6.5e-9
SWING_SPAN   = 0.5e-9       # a running ring at 1.5 GHz or more swings fully within it
STEP         = 2.5e-12      # longer steps lose convergence in the running ring
STOPPED_PP   = 0.05         # V, largest ring swing that counts as stopped
ACTIVE_SWING = 0.8          # of vdd, least ring swing before standby
ACTIVE_EDGES = 3            # least rising edges of each ring output before standby
PROBES       = ["v(xcore.outp)", "v(xcore.outn)", "v(xcore.pbias)", "v(xcore.nbias)", "i(vdd)"]


def standby_deck(setup):
    """The core running open loop from its start with the divider held, then
    put in standby as the logic does it: output gate closed, divider held,
    pump off, standby asserted, codes kept."""
    vdd = setup["vdd"]
    lines = frame(setup, "gorelock standby draw", f"pulse(0 {vdd} 1n 20p 20p 1.98n 4n)")
    levels = code_levels(BAND, TRIM, RATIO) | {"cp_en": 0}
    lines += ["* codes held"] + static_sources(setup, levels)
    lines += [f"Vdn{n:<5} dac_n{n:<4} 0 {vdd * (1 - b):g}" for n, b in zip(range(11, -1, -1), bits(DAC_CODE, 12))]
    lines += [f"Xcode{n:<3}0 vlog dac_n{n} dac{n} INVx1_ASAP7_75t_R" for n in range(11, -1, -1)]
    lines += ["", "* standby sequence",
              f"Vstby  stby    0 {step_at(T_STANDBY, vdd)}",
              f"Vdrst  div_rst 0 {pwl([(0, vdd), (T_RELEASE, vdd), (T_RELEASE + 20e-12, 0), (T_STANDBY, 0), (T_STANDBY + 20e-12, vdd)])}",
              f"Voen   out_en  0 {step_at(T_STANDBY - 0.5e-9, vdd, rising=False)}", ""]
    lines += core_lines(setup)
    lines += [START_INCLUDE, "", ".save " + " ".join(PROBES), ".options method=trap",
              f".tran {FIRST_STEP:.3e} {STOP:.6e} 0 {STEP:.3e}", ".end", ""]
    return "\n".join(lines)


def ring_swing(t, v):
    """Largest peak-to-peak of v about its straight line within each
    SWING_SPAN, so that a stopped stage node that still settles over
    nanoseconds does not read as swing."""
    starts = np.arange(t[0], t[-1] - SWING_SPAN / 2, SWING_SPAN)
    if starts.size == 0:
        raise MeasureError("the held window is shorter than one swing span")
    largest = 0.0
    for start in starts:
        chosen = (t >= start) & (t <= start + SWING_SPAN)
        if chosen.sum() < 3:
            raise MeasureError(f"no points in the swing span from {start:.3g} s")
        line = np.polyval(np.polyfit(t[chosen], v[chosen], 1), t[chosen])
        largest = max(largest, float(np.ptp(v[chosen] - line)))
    return largest


def standby_figures(wave, vdd):
    """Draw held and active, ring swing held, and the bias shift."""
    missing = [name for name in ["time"] + PROBES if name not in wave]
    if missing:
        raise MeasureError(f"the standby run has no {', '.join(missing)}")
    t = wave["time"]

    def inside(window):
        chosen = (t >= window[0]) & (t <= window[1])
        if chosen.sum() < 2:
            raise MeasureError(f"no points in {window[0]:.3g} to {window[1]:.3g} s")
        return chosen

    held, active = inside(T_HELD), inside(T_ACTIVE)
    swing = max(ring_swing(t[held], wave[name][held]) for name in PROBES[:2])

    # A ring that never ran, or one that still crosses vdd/2 held, is not stopped.
    active_swing = min(float(np.ptp(wave[name][active])) for name in PROBES[:2])
    active_edges = min(measure.crossings(t[active], wave[name][active], vdd / 2, "rise").size
                       for name in PROBES[:2])
    held_crossings = sum(measure.crossings(t[held], wave[name][held], vdd / 2, edge).size
                         for name in PROBES[:2] for edge in ("rise", "fall"))
    ran = active_swing >= ACTIVE_SWING * vdd and active_edges >= ACTIVE_EDGES
    figures = {"power_uw": measure.supply_power(t, wave["i(vdd)"], vdd, *T_HELD) * 1e6,
               "power_active_mw": measure.supply_power(t, wave["i(vdd)"], vdd, *T_ACTIVE) * 1e3,
               "ring_swing_active_mv": active_swing * 1e3,
               "ring_edges_active": active_edges,
               "ring_crossings_held": held_crossings,
               "ring_swing_stopped_mv": swing * 1e3,
               "ring_stopped": int(ran and held_crossings == 0 and swing < STOPPED_PP)}
    for node in ("pbias", "nbias"):
        before = float(wave[f"v(xcore.{node})"][active].mean())
        after = float(wave[f"v(xcore.{node})"][held].mean())
        figures |= {f"{node}_active_v": before, f"{node}_held_v": after, f"{node}_shift_mv": (after - before) * 1e3}
    return figures


def main():
    class Arguments:
        minutes = 30

    setup = setup_from_environment(Arguments(), ratio_needed=False)
    setup["ratio"] = RATIO
    (setup["folder"] / "kit_cells.spice").write_text(spice.kit_cells(KIT_CELLS))
    wave = Bench(setup).wave("standby", standby_deck(setup))
    for name, value in standby_figures(wave, setup["vdd"]).items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"standby: {error}")

#!/usr/bin/env python3
# =============================================================================
# standby.py    standby draw with the ring stopped and its bias kept
# =============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gorelock import measure, spice                                     # noqa: E402
from gorelock.measure import MeasureError                               # noqa: E402
from loop import (KIT_CELLS, TRIM, Bench, bits, frame, setup_from_environment,  # noqa: E402
                  static_sources, tail)

# -----------------------------------------------------------------------------
# Bench constants
# -----------------------------------------------------------------------------
BAND         = 6
DAC_CODE     = 2048
RATIO        = 20
T_STANDBY    = 6.0e-9       # standby asserted
T_ACTIVE     = (3.0e-9, 6.0e-9)
T_HELD       = (30.0e-9, 40.0e-9)
STOP         = 40.0e-9
STOPPED_PP   = 0.05         # V, largest ring swing that counts as stopped


def standby_deck(setup):
    """The core running open loop, then put in standby as the logic does it:
    output gate closed, divider held, pump off, standby asserted, codes kept."""
    vdd = setup["vdd"]
    lines = frame(setup, "gorelock standby draw", f"pulse(0 {vdd} 1n 20p 20p 1.98n 4n)")
    levels = {f"band{n}": b for n, b in zip((2, 1, 0), bits(BAND, 3))}
    levels |= {f"trim{n}": b for n, b in zip((3, 2, 1, 0), bits(TRIM, 4))}
    levels |= {f"ratio{n}": b for n, b in zip((4, 3, 2, 1, 0), bits(RATIO, 5))}
    levels |= {"cp_en": 0}
    lines += ["* codes held"] + static_sources(setup, levels)
    lines += [f"Vdn{n:<5} dac_n{n:<4} 0 {vdd * (1 - b):g}" for n, b in zip(range(11, -1, -1), bits(DAC_CODE, 12))]
    lines += [f"Xcode{n:<3}0 vlog dac_n{n} dac{n} INVx1_ASAP7_75t_R" for n in range(11, -1, -1)]

    rising = f"pwl(0 0 {T_STANDBY:.6e} 0 {T_STANDBY + 20e-12:.6e} {vdd})"
    falling = f"pwl(0 {vdd} {T_STANDBY - 0.5e-9:.6e} {vdd} {T_STANDBY - 0.48e-9:.6e} 0)"
    lines += ["", "* standby sequence",
              f"Vstby  stby    0 {rising}",
              f"Vdrst  div_rst 0 {rising}",
              f"Voen   out_en  0 {falling}", ""]
    probes = ["v(xcore.outp)", "v(xcore.outn)", "v(xcore.pbias)", "v(xcore.nbias)", "i(vdd)"]
    return "\n".join(lines + tail(setup, STOP, probes))


def main():
    class Arguments:
        minutes = 30

    setup = setup_from_environment(Arguments(), ratio_needed=False)
    setup["ratio"] = RATIO
    (setup["folder"] / "kit_cells.spice").write_text(spice.kit_cells(KIT_CELLS))
    bench = Bench(setup)
    wave = bench.wave("standby", standby_deck(setup))
    vdd, t = setup["vdd"], wave["time"]

    def mean(name, window):
        inside = (t >= window[0]) & (t <= window[1])
        if inside.sum() < 2:
            raise MeasureError(f"no points of {name} in {window}")
        return float(wave[name][inside].mean())

    power_active = measure.supply_power(t, wave["i(vdd)"], vdd, *T_ACTIVE)
    power_held = measure.supply_power(t, wave["i(vdd)"], vdd, *T_HELD)
    inside = (t >= T_HELD[0]) & (t <= T_HELD[1])
    swing = max(float(wave[name][inside].max() - wave[name][inside].min())
                for name in ("v(xcore.outp)", "v(xcore.outn)"))
    print(f"power_uw = {power_held * 1e6:.5g}")
    print(f"power_active_mw = {power_active * 1e3:.5g}")
    print(f"ring_swing_stopped_mv = {swing * 1e3:.4g}")
    print(f"ring_stopped = {int(swing < STOPPED_PP)}")
    for node in ("pbias", "nbias"):
        active = mean(f"v(xcore.{node})", T_ACTIVE)
        held = mean(f"v(xcore.{node})", T_HELD)
        print(f"{node}_active_v = {active:.5g}")
        print(f"{node}_held_v = {held:.5g}")
        print(f"{node}_shift_mv = {(held - active) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"standby: {error}")

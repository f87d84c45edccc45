#!/usr/bin/env python3
# =============================================================================
# powerup.py    bias settling from a supply ramp, and wake
# =============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gorelock import measure, spice                                     # noqa: E402
from gorelock.measure import MeasureError                               # noqa: E402
from loop import bits, setup_from_environment                           # noqa: E402

# -----------------------------------------------------------------------------
# Bench constants
# -----------------------------------------------------------------------------
BAND         = 6
DAC_CODE     = 2048
STAGES       = 4
T_RAMP       = 100e-9       # supplies from 0 to vdd
T_SLEEP      = 160e-6       # standby asserted, bias long settled
T_WAKE       = 161e-6       # standby released
STOP         = 161.03e-6
EDGE         = 20e-12
RAMP_PIECES  = 100
LEAD_IN      = (10e-9, 2e-9, 0.4e-9, 0.1e-9, 20e-12)
MAX_STEP     = 50e-9
WAKE_STEP    = 2e-12
WAKE_GRID    = 20e-12
WAKE_FINE    = 5e-9         # after wake, held to WAKE_GRID
TOLERANCE    = 100e-6       # of the final ring current
WAKE_LEVEL   = 1e-3         # V, pbias and nbias back at their levels
WAKE_SHARE   = 0.01         # of the ring current before standby
REF_PERIOD   = 4e-9
MARGIN       = 1.25         # on the slowest settling time, for the wait in cycles
CHECK_SHARE  = 20e-6        # largest gap between the run's end and the operating point
SUPPLIES     = ("bias", "rbias", "dac", "ota")
PROBES       = ["v(pbias)", "v(nbias)", "i(vring)", "v(xrbias.nbfilt)", "v(xdac.ngate)", "v(vctrl)"] + \
               [f"i(v{name})" for name in SUPPLIES]


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def pwl(points):
    """A PWL source with times to 1 fs at 41 us, where loop.pwl keeps 10 ps."""
    return "pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def source(level, final):
    """The operating point's level, or a ramp from 0 with the supplies. The
    ramp is cut into RAMP_PIECES steps, because with longer steps ngspice
    lost the time step at about 0.15 V of supply."""
    if final:
        return f"{level:g}"
    return pwl([(T_RAMP * k / RAMP_PIECES, level * k / RAMP_PIECES) for k in range(RAMP_PIECES + 1)])


def edge(when, low, high):
    """A step of EDGE at `when`, led in by points that bring the time step
    down from MAX_STEP before the edge."""
    lead = [(when - delay, low) for delay in LEAD_IN]
    return lead + [(when + EDGE * k / 4, low + (high - low) * k / 4) for k in range(5)]


def powerup_deck(setup, final=False):
    """Bias, ring bias, OTA resistor and DAC at a middle code on
    transistors, with the ring's stages held as the load of pbias and nbias.
    The OTA resistor runs through standby, as in pll_core.
    The transient starts from all supplies at 0 and, once the bias has
    settled, asserts and releases standby. With `final` the deck is the
    operating point at the full supply."""
    vdd = setup["vdd"]
    lines = ["gorelock power-up and wake", f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"', ""]

    lines += ["* supplies, one a block"]
    lines += [f"V{name:<6} vdd_{name} 0 {source(vdd, final)}" for name in SUPPLIES + ("ring",)]
    lines += [f"Vlog   vlog 0 {source(vdd, final)}", ""]

    # Sources with 20 ps edges drive stby, stop and awake. A kit inverter on
    # stby lost the time step at the standby edge at ss after the long steps
    # of the settling, and the inverters on the codes lost it in the ramp at ff.
    asleep = [(0.0, 0.0)] + edge(T_SLEEP, 0.0, vdd) + edge(T_WAKE, vdd, 0.0)
    start = T_WAKE + EDGE
    asleep += [(start + WAKE_GRID * k, 0.0) for k in range(1, int(round(WAKE_FINE / WAKE_GRID)))]
    awake = [(T_RAMP * k / RAMP_PIECES, vdd * k / RAMP_PIECES) for k in range(RAMP_PIECES + 1)]
    awake += [(when, vdd - level) for when, level in asleep[1:]]
    lines += ["* standby, the points after wake hold the time step to WAKE_GRID",
              "Vstby  stby  0 0" if final else f"Vstby  stby  0 {pwl(asleep)}",
              "Vstop  stop  0 0" if final else f"Vstop  stop  0 {pwl(asleep)}",
              f"Vawake awake 0 {vdd:g}" if final else f"Vawake awake 0 {pwl(awake)}", ""]

    lines += ["* codes, static"]
    lines += [f"Vdac{n:<4} dac{n} 0 {source(vdd * b, final)}" for n, b in zip(range(11, -1, -1), bits(DAC_CODE, 12))]
    lines += [f"Vband{n:<3} band{n} 0 {source(vdd * b, final)}" for n, b in zip(range(2, -1, -1), bits(BAND, 3))]
    lines += [""]

    lines += ["* blocks",
              "Xbias  stby vref ipump idacb iband iota iv2i vdd_bias 0 bias",
              "Npumpd ipump ipump 0 0 nmos_lvt l=40n nfin=2",
              "Xota   vref vctrl vlog iota vdd_ota 0 ota_resistor",
              "Xrbias vctrl vref isum iband iv2i stby pbias nbias vdd_rbias 0 ring_bias",
              "Xdac   " + " ".join(f"dac{n}" for n in range(11, -1, -1)) + " awake idacb isum vdd_dac 0 integral_dac", ""]

    lines += ["* stages held at one state as the load of pbias and nbias",
              "Vinp   inp  0 0", f"Vinn   inn  0 {source(vdd, final)}",
              f"Voutp  outp 0 {source(vdd, final)}", "Voutn  outn 0 0"]
    lines += [f"Xstage{k} inp inn outp outn band2 band1 band0 stop pbias nbias vdd_ring 0 ring_stage"
              for k in range(1, STAGES + 1)]

    lines += ["", ".options method=gear reltol=1e-4 noopiter", ".control", "set wr_singlescale", "set wr_vecnames"]
    if final:
        lines += ["op"] + [f"let final_{index} = {probe}" for index, probe in enumerate(PROBES)]
        lines += [f'echo "final_{index} = $&final_{index}"' for index in range(len(PROBES))]
    else:
        lines += [f"tran {WAKE_STEP:.3e} {STOP:.6e} 0 {MAX_STEP:.3e}", "wrdata powerup.dat " + " ".join(PROBES)]
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def settle_time(t, values, final, tolerance, start=None, end=None):
    """Time after which `values` stays within `tolerance` of `final` (a
    share of |final| if relative, else absolute) up to `end`, counted from
    `start`. A trace that is outside at `end` has not settled."""
    t, values = measure._series(t, values, "trace")
    final = measure._number(final, "final value")
    start = t[0] if start is None else start
    end = t[-1] if end is None else end
    if not t[0] <= start < end <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the run")
    chosen = (t >= start) & (t <= end)
    if chosen.sum() < 2:
        raise MeasureError(f"fewer than two points between {start:.4g} and {end:.4g} s")
    inside = np.abs(values[chosen] - final) <= tolerance
    if not inside[-1]:
        raise MeasureError(f"not within {tolerance:.3g} of {final:.6g} at {end:.4g} s")
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    times, levels = t[chosen], values[chosen]

    # The crossing between the last point outside and the first one inside
    edge = final + np.sign(levels[last] - final) * tolerance
    share = (edge - levels[last]) / (levels[last + 1] - levels[last])
    return float(times[last] + share * (times[last + 1] - times[last]) - start)


def relative_settle(t, values, final, share, start=None, end=None):
    final = measure._number(final, "final value")
    if final == 0:
        raise MeasureError("a final value of zero has no relative tolerance")
    return settle_time(t, values, final, share * abs(final), start, end)


def cycles_needed(seconds, margin=MARGIN, period=REF_PERIOD):
    """Reference cycles that cover `seconds` with the margin."""
    seconds = measure._number(seconds, "settling time")
    if seconds < 0:
        raise MeasureError(f"negative settling time {seconds}")
    return int(np.ceil(seconds * margin / period))


def final_values(text):
    found = measure.require_figures(text, [f"final_{index}" for index in range(len(PROBES))])
    return {probe: found[f"final_{index}"] for index, probe in enumerate(PROBES)}


def powerup_figures(wave, finals):
    """Settling after the supply ramp, draw, and the restart after standby."""
    missing = [name for name in ["time"] + PROBES if name not in wave]
    if missing:
        raise MeasureError(f"the power-up run has no {', '.join(missing)}")
    t = wave["time"]
    ring = -wave["i(vring)"]
    final = -finals["i(vring)"]
    figures = {}

    # power-up, counted from the end of the supply ramp
    before = (t > T_SLEEP - 1e-6) & (t <= T_SLEEP)
    if before.sum() < 2:
        raise MeasureError("no points in the microsecond before standby")
    gap = abs(ring[before][-1] / final - 1)
    if gap > CHECK_SHARE:
        raise MeasureError(f"the ring current before standby is {gap * 1e6:.1f} ppm off the operating point")
    settle = relative_settle(t, ring, final, TOLERANCE, T_RAMP, T_SLEEP)
    figures["ring_settle_us"] = settle * 1e6
    figures["bias_cycles"] = cycles_needed(settle)
    for node in ("xrbias.nbfilt", "xdac.ngate"):
        name = node.split(".")[1]
        figures[f"{name}_settle_us"] = 1e6 * relative_settle(t, wave[f"v({node})"], finals[f"v({node})"],
                                                             TOLERANCE, T_RAMP, T_SLEEP)

    # draw at the operating point
    figures["ring_ua"] = final * 1e6
    for name in SUPPLIES:
        figures[f"{name}_ua"] = -finals[f"i(v{name})"] * 1e6
    figures["bias_ring_bias_dac_ua"] = sum(figures[f"{name}_ua"] for name in ("bias", "rbias", "dac"))

    # wake, against the levels just before standby
    if ((t > T_WAKE) & (t <= T_WAKE + 1e-9)).sum() < 40:
        raise MeasureError("fewer than 40 points in the nanosecond after wake")
    for node in ("pbias", "nbias"):
        level = wave[f"v({node})"][before][-1]
        asleep = wave[f"v({node})"][(t > T_SLEEP) & (t <= T_WAKE)]
        figures[f"{node}_asleep_mv"] = (asleep[-1] - level) * 1e3
        figures[f"{node}_wake_ns"] = 1e9 * settle_time(t, wave[f"v({node})"], level, WAKE_LEVEL, T_WAKE, STOP)
    vctrl = wave["v(vctrl)"]
    figures["vctrl_wake_mv"] = 1e3 * float(np.max(np.abs(vctrl[t > T_SLEEP] - vctrl[before][-1])))
    awake = ring[before][-1]
    figures["wake_1pct_ns"] = 1e9 * relative_settle(t, ring, awake, WAKE_SHARE, T_WAKE, STOP)
    figures["wake_error_end_ppm"] = 1e6 * (ring[-1] / awake - 1)
    return figures


def main():
    class Arguments:
        minutes = 30

    setup = setup_from_environment(Arguments(), ratio_needed=False)
    folder = setup["folder"]
    finals = final_values(spice.run(powerup_deck(setup, final=True), folder, "final", minutes=setup["minutes"]))
    spice.run(powerup_deck(setup), folder, "powerup", minutes=setup["minutes"])
    wave = measure.read_wrdata(folder / "powerup.dat", PROBES)
    for name, value in powerup_figures(wave, finals).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"powerup: {error}")

# =============================================================================
# wake.py    ring wake from standby and held-bias drift
# =============================================================================
import math
from pathlib import Path

import numpy as np

from . import fit, measure, spice
from .measure import MeasureError

# -----------------------------------------------------------------------------
# Wake run
# -----------------------------------------------------------------------------
# The ring starts from a kick and runs for about 1 ns before standby, when
# it is still about 1.5 % fast and settling. Settling the run far enough to
# read its own frequency to 20 ppm would cost several nanoseconds, so the
# error after wake is taken against the frequency that the oscillator fit
# measured at the same band and code on the same circuit.
PRE_SPAN       = 1.0e-9       # run before standby, at least
PRE_PERIODS    = 3            # and at least these ring periods
HOLD           = 0.6e-9       # standby span
CHECK_AFTER    = 5.0e-9       # frequency judged from here on
AFTER_PERIODS  = 2.6          # ring periods run beyond CHECK_AFTER
STOP_MARGIN    = 0.3e-9       # ring edges allowed after stby rises
RESTART_LEAD   = 50e-12       # restart edges allowed before stby falls
RAMP           = 20e-12
STEPS          = 80           # time steps a ring period
MAX_STEP       = 5.0e-12

PROBES         = ("v(outp)", "v(stby)", "v(pbias)", "v(nbias)")


def wake_timing(frequency):
    """(standby, wake, stop) source times for a ring near `frequency`."""
    standby = max(PRE_SPAN, PRE_PERIODS / frequency)
    wake = standby + HOLD
    return standby, wake, wake + CHECK_AFTER + AFTER_PERIODS / frequency


def wake_core():
    """Bias, ring bias, DAC and ring wired for standby as in pll_core, with
    vctrl held at vref through the loop's R and C."""
    return ["* references, pump and OTA outputs ending in diodes like their consumers'",
            "Xbias  stby vref ipump idac iband iota iv2i vlog 0 bias",
            "Npumpd ipump ipump 0 0 nmos_lvt l=40n nfin=2",
            "Notad  iota  iota  0 0 nmos_lvt l=40n nfin=2", "",
            "* vctrl held at vref as the OTA resistor holds it",
            "Rhold  vref vctrl {43k*res_scale}", "Chold  vctrl 0 {40f*cap_scale}", "",
            "* standby from the logic, DAC enable as in the core",
            "Xstby  0 vlog stby_n stby INVx2_ASAP7_75t_R",
            "Xawake 0 vlog stby awake INVx1_ASAP7_75t_R", "",
            "Xrbias vctrl vref isum iband iv2i stby pbias nbias vdd 0 ring_bias",
            "Xdac   " + " ".join(f"dac{n}" for n in range(11, -1, -1)) + " awake idac isum vdd 0 integral_dac",
            "Xring  outp outn band2 band1 band0 stby pbias nbias vdd 0 ring", ""]


def code_lines(vdd, band, code):
    lines = ["* codes through kit drivers"]
    lines += fit.code_sources(vdd, "band", 3, [band], [0.0], strong=(2,))
    return lines + fit.code_sources(vdd, "dac", 12, [code], [0.0]) + [""]


def wake_deck(setup, band, code, frequency):
    """The ring running at a band and code from a kick, put in standby and
    woken as the logic does it: stby asserted, DAC gated, codes kept."""
    vdd = setup["vdd"]
    standby, wake, stop = wake_timing(frequency)
    step = min(MAX_STEP, 1.0 / frequency / STEPS)
    initial = {"outp": 0.0, "outn": vdd, "lcb": vdd, "lck": 0.0, "lnand": 0.0, "lstk": 0.0}
    stby_n = fit.pwl([(0.0, vdd), (standby - RAMP, vdd), (standby, 0.0), (wake - RAMP, 0.0), (wake, vdd)])
    lines = fit.header(setup, f"gorelock wake from standby, band {band}, code {code}", ["ring.sp"])
    lines += ["* supplies", f"Vdd    vdd  0 {vdd}", f"Vlog   vlog 0 {vdd}", "",
              f"Vstbyn stby_n 0 {stby_n}"]
    lines += wake_core() + code_lines(vdd, band, code) + fit.load_lines()
    lines += ["* ring started from a kick",
              ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()),
              ".nodeset v(iband)=0.3 v(iv2i)=0.3 v(idac)=0.2 v(isum)=0.4 v(pbias)=0.4 v(nbias)=0.3",
              ".save " + " ".join(PROBES), fit.OSCILLATOR_OPTIONS,
              f".tran {step:.3e} {stop:.6e} 0 {step:.3e}", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Wake measurement
# -----------------------------------------------------------------------------

def period_frequencies(edges):
    """Frequency of each period between rising edges, and its mid time."""
    edges = measure._edges(edges, "ring")
    if edges.size < 2:
        raise MeasureError("fewer than 2 ring edges")
    return 1.0 / np.diff(edges), 0.5 * (edges[1:] + edges[:-1])


def wake_figures(edges, standby, wake, f0, check_after=CHECK_AFTER):
    """Restart delay and frequency error after wake against f0.

    edges are the ring's rising edges, standby and wake the stby crossings.
    The restart is the first edge from RESTART_LEAD before wake on. The
    error at check_after is interpolated between period mid times, and the
    largest is the largest magnitude of a period that starts there or later.
    """
    edges = measure._edges(edges, "ring")
    f0 = measure._positive(f0, "pre-standby frequency")
    if not measure._number(standby, "standby") < measure._number(wake, "wake"):
        raise MeasureError("wake does not follow standby")
    # A stopped output parks slowly and can cross mid-rail as the stop
    # switches begin to conduct, just before stby crosses mid-rail.
    if np.any((edges > standby + STOP_MARGIN) & (edges < wake - RESTART_LEAD)):
        raise MeasureError("the ring kept running in standby")
    after = edges[edges >= wake - RESTART_LEAD]
    if after.size < 3:
        raise MeasureError(f"{after.size} ring edges after wake, at least 3 needed")
    frequency, middle = period_frequencies(after)
    error = (frequency / f0 - 1.0) * 1e6
    at = wake + check_after
    later = error[after[:-1] >= at]
    if middle[0] > at or later.size == 0:
        raise MeasureError(f"the run after wake does not span {check_after * 1e9:g} ns and a period")
    return {"restart_s": float(after[0] - wake),
            "error_at_ppm": float(np.interp(at, middle, error)),
            "error_max_ppm": float(later[np.argmax(np.abs(later))])}


def held_levels(t, wave, wake, span=0.2e-9):
    """Mean pbias and nbias over the last `span` of standby."""
    chosen = (t > wake - span) & (t < wake)
    if chosen.sum() < 3:
        raise MeasureError("too few points at the end of standby")
    return {node: float(np.mean(wave[f"v({node})"][chosen])) for node in ("pbias", "nbias")}


def wake_run(setup, band, code, frequency, name="wake"):
    """Restart delay and frequency error after wake of the ring at a band
    and code whose running frequency is `frequency`, and its held levels."""
    vdd = setup["vdd"]
    spice.run(wake_deck(setup, band, code, frequency), setup["folder"], name,
              minutes=setup.get("minutes", 20), raw=True)
    wave = measure.read_raw(Path(setup["folder"]) / f"{name}.raw", PROBES)
    t = wave["time"]
    rises = measure.crossings(t, wave["v(stby)"], vdd / 2, "rise")
    falls = measure.crossings(t, wave["v(stby)"], vdd / 2, "fall")
    if rises.size != 1 or falls.size != 1:
        raise MeasureError(f"{name}: stby rose {rises.size} and fell {falls.size} times, once each expected")
    edges = fit.rising_edges(t, wave["v(outp)"], vdd / 2)
    return wake_figures(edges, rises[0], falls[0], frequency) | {"held": held_levels(t, wave, falls[0])}


# -----------------------------------------------------------------------------
# Held-bias drift in standby
# -----------------------------------------------------------------------------
# The hold nodes are forced at their held levels from the standby operating
# point on, so the current in each forcing source is the leakage that would
# move the node. A 1 mV ramp of each source in turn gives the node's
# capacitance. Each held level sets a head or tail current, whose slope
# against the gate comes from replicas at the same levels. A stage edge is
# driven by a head or by a tail, so the ring frequency moves by half the
# fractional change of each. The ring follows its sum current as about the
# 0.75 power, so this reads somewhat high.
GATE_STEP      = 2e-3
REPLICA_DRAIN  = 0.2           # V across a replica, in saturation
RAMP_STEP      = 1e-3
RAMP_P         = (10e-12, 20e-12)
RAMP_N         = (30e-12, 40e-12)
DRIFT_STOP     = 45e-12
DRIFT_PROBES   = ("i(vholdp)", "i(vholdn)", "i(vdp0)", "i(vdp1)", "i(vdn0)", "i(vdn1)")


def ramp(level, window):
    return fit.pwl([(0.0, level), (window[0], level), (window[1], level + RAMP_STEP)])


def drift_deck(setup, band, code, held):
    """Standby with pbias and nbias forced at their held levels, and a head
    and a tail replica at each level and a step above."""
    vdd = setup["vdd"]
    lines = fit.header(setup, f"gorelock held-bias leakage, band {band}, code {code}", ["ring.sp"])
    lines += ["* supplies", f"Vdd    vdd  0 {vdd}", f"Vlog   vlog 0 {vdd}", "", "Vstbyn stby_n 0 0"]
    lines += wake_core() + code_lines(vdd, band, code)
    lines += ["* hold nodes forced at their held levels",
              f"Vholdp pbias 0 {ramp(held['pbias'], RAMP_P)}",
              f"Vholdn nbias 0 {ramp(held['nbias'], RAMP_N)}", "",
              "* head and tail replicas"]
    for index, offset in enumerate((0.0, GATE_STEP)):
        lines += [f"Vgp{index}   gp{index} 0 {held['pbias'] + offset:.6f}",
                  f"Vdp{index}   dp{index} 0 {vdd - REPLICA_DRAIN:g}",
                  f"Nhrep{index} dp{index} gp{index} vdd vdd pmos_slvt l=40n nfin=1",
                  f"Vgn{index}   gn{index} 0 {held['nbias'] + offset:.6f}",
                  f"Vdn{index}   dn{index} 0 {REPLICA_DRAIN:g}",
                  f"Ntrep{index} dn{index} gn{index} 0 0 nmos_slvt l=40n nfin=1"]
    # gear, because trap rings on a capacitor current at the ramp corners
    lines += ["", ".nodeset v(iband)=0.3 v(iv2i)=0.3 v(idac)=0.5 v(isum)=0.5",
              ".save " + " ".join(DRIFT_PROBES), ".options method=gear noopiter",
              f".tran 1e-12 {DRIFT_STOP:.3e} 0 1e-12", ".end", ""]
    return "\n".join(lines)


def drift_values(wave):
    """Leakage and replica currents at the operating point, and the hold
    node capacitances from the current steps during the ramps."""
    missing = [name for name in ("time",) + DRIFT_PROBES if name not in wave]
    if missing:
        raise MeasureError(f"the leakage run has no {', '.join(missing)}")
    t = measure._array(wave["time"], "time")

    def mean(name, window):
        chosen = (t > window[0] + 0.25 * (window[1] - window[0])) & (t < window[1] - 0.1 * (window[1] - window[0]))
        if chosen.sum() < 2:
            raise MeasureError(f"too few points of {name} in {window[0] * 1e12:g} to {window[1] * 1e12:g} ps")
        return float(np.mean(measure._array(wave[name], name)[chosen]))

    values = {name: float(measure._array(wave[f"i({source})"], source)[0])
              for name, source in (("leak_p", "vholdp"), ("leak_n", "vholdn"), ("head_0", "vdp0"),
                                   ("head_1", "vdp1"), ("tail_0", "vdn0"), ("tail_1", "vdn1"))}
    slope = RAMP_STEP / (RAMP_P[1] - RAMP_P[0])
    values["cap_p"] = (values["leak_p"] - mean("i(vholdp)", RAMP_P)) / slope
    slope = RAMP_STEP / (RAMP_N[1] - RAMP_N[0])
    values["cap_n"] = (values["leak_n"] - mean("i(vholdn)", RAMP_N)) / slope
    return values


DRIFT_FIGURES = ("leak_p", "leak_n", "cap_p", "cap_n", "head_0", "head_1", "tail_0", "tail_1")


def drift_figures(values, gate_step=GATE_STEP):
    """Drift of pbias and nbias (V/s) and of the ring frequency (ppm/us)
    from the leakage run's currents (A, SPICE signs) and capacitances."""
    for name in DRIFT_FIGURES:
        measure._number(values.get(name), name)
    if values["cap_p"] <= 0 or values["cap_n"] <= 0:
        raise MeasureError(f"hold node capacitance {values['cap_p']:.3g} and {values['cap_n']:.3g} F")

    # a head drives current into its drain source, a tail draws it out
    head = [values["head_0"], values["head_1"]]
    tail = [-values["tail_0"], -values["tail_1"]]
    if min(head + tail) <= 0:
        raise MeasureError("a head or tail replica carries no current")
    head_slope = math.log(head[0] / head[1]) / gate_step
    tail_slope = math.log(tail[1] / tail[0]) / gate_step
    if head_slope <= 0 or tail_slope <= 0:
        raise MeasureError("a replica current does not follow its gate")

    rate_p = values["leak_p"] / values["cap_p"]
    rate_n = values["leak_n"] / values["cap_n"]
    fractional = 0.5 * (-head_slope * rate_p + tail_slope * rate_n)
    return {"pbias_drift_v_per_s": rate_p, "nbias_drift_v_per_s": rate_n,
            "cap_p_f": values["cap_p"], "cap_n_f": values["cap_n"],
            "head_gm_over_id": head_slope, "tail_gm_over_id": tail_slope,
            "drift_ppm_per_us": fractional * 1e6 * 1e-6}


def hold_drift(setup, band, code, held, name="hold_drift"):
    """Drift figures of the held levels `held` ({node: V}) at a band and code."""
    spice.run(drift_deck(setup, band, code, held), setup["folder"], name,
              minutes=setup.get("minutes", 20), raw=True)
    wave = measure.read_raw(Path(setup["folder"]) / f"{name}.raw", DRIFT_PROBES)
    return drift_figures(drift_values(wave))

# =============================================================================
# wake.py    ring wake from standby on the transistor core
# =============================================================================
import re
from pathlib import Path

import numpy as np

from . import fit, measure, spice
from .measure import MeasureError

# -----------------------------------------------------------------------------
# Wake runs
# -----------------------------------------------------------------------------
# Each band and code is woken from two states, in a run each. The short
# standby starts from a kick, runs for about 1 ns, when the ring is still
# about 1.5 % fast and settling, and stays in standby for HOLD. The long
# standby starts from the standby operating point, which every node reaches
# after a long enough standby, and wakes at once. Settling a run far enough
# to read its own frequency to 20 ppm would cost several nanoseconds, so each
# error is taken against the frequency that the oscillator fit measured at
# the same band and code, moved by Kv times the offset over vref at which the
# OTA fit found the OTA resistor's current to be zero. The oscillator fit
# holds vctrl at vref exactly, while in lock vctrl sits at that offset (about
# 2 mV), which the held code has taken up. What vctrl does after wake is part
# of the error.
PRE_SPAN       = 1.0e-9       # run before a short standby, at least
PRE_PERIODS    = 3            # and at least these ring periods
HOLD           = 0.6e-9       # short standby
FIRST_WAKE     = 0.1e-9       # wake from the standby operating point
CHECK_AFTER    = 5.0e-9       # frequency judged from here on
AFTER_PERIODS  = 2.6          # ring periods run beyond CHECK_AFTER
STOP_MARGIN    = 0.3e-9       # ring edges allowed after stby rises
RESTART_LEAD   = 50e-12       # restart edges allowed before stby falls
OFFSET_SPAN    = 0.2e-9       # end of a standby over which the vctrl offset is read
RAMP           = 20e-12
STEPS          = 80           # time steps a ring period
MAX_STEP       = 5.0e-12
START_SHUNT    = 1e10
STATES         = ("short", "long")
KICK           = {"outp": 0.0, "outn": 1.0, "lcb": 1.0, "lck": 0.0, "lnand": 0.0, "lstk": 0.0}

PROBES         = ("v(outp)", "v(stby)", "v(vctrl)", "v(vref)")
TRIM_WIDTH     = 4
RAILS          = {"0", "vss", "gnd"}


def wake_timing(frequency, state):
    """(standby, wake, stop) source times of a run for a ring near
    `frequency`; the long standby begins with the run."""
    after = CHECK_AFTER + AFTER_PERIODS / frequency
    if state == "long":
        return 0.0, FIRST_WAKE, FIRST_WAKE + after
    if state != "short":
        raise MeasureError(f"unknown wake state {state!r}")
    standby = max(PRE_SPAN, PRE_PERIODS / frequency)
    return standby, standby + HOLD, standby + HOLD + after


def wake_core():
    """Bias, pump, OTA resistor, ring bias, DAC and ring wired as in
    pll_core, with the pump disabled and its inputs idle."""
    return ["* references",
            "Xbias  stby vref ipump idac iband iota iv2i vdd 0 bias", "",
            "* standby from the logic, DAC enable as in the core",
            "Xstby  0 vlog stby_n stby INVx2_ASAP7_75t_R",
            "Xawake 0 vlog stby awake INVx1_ASAP7_75t_R", "",
            "* proportional path",
            "Xpump  up upb dn dnb trim3 trim2 trim1 trim0 cp_en ipump vctrl vdd 0 charge_pump",
            "Xota   vref vctrl vdd iota vdd 0 ota_resistor", "",
            "* integral path and oscillator",
            "Xrbias vctrl vref isum iband iv2i stby pbias nbias vdd 0 ring_bias",
            "Xdac   " + " ".join(f"dac{n}" for n in range(11, -1, -1)) + " awake idac isum vdd 0 integral_dac",
            "Xring  outp outn band2 band1 band0 stby pbias nbias vdd 0 ring", ""]


def code_lines(vdd, band, code, trim):
    lines = ["* codes and idle pump inputs through kit drivers"]
    lines += fit.code_sources(vdd, "band", 3, [band], [0.0], strong=(2,))
    lines += fit.code_sources(vdd, "dac", 12, [code], [0.0])
    lines += fit.code_sources(vdd, "trim", TRIM_WIDTH, [trim], [0.0])
    for name, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1), ("cp_en", 0)):
        lines += [f"V{name}_n {name}_n 0 {vdd * (1 - level):g}",
                  f"X{name:<5} 0 vlog {name}_n {name} INVx1_ASAP7_75t_R"]
    return lines + [""]


START_POINT = "* start point"


def wake_deck(setup, band, code, trim, frequency, state):
    """The ring at a band and code woken from a short standby or from the
    standby operating point, as the logic does it: stby asserted, DAC gated,
    codes kept, pump off."""
    vdd = setup["vdd"]
    standby, wake, stop = wake_timing(frequency, state)
    step = min(MAX_STEP, 1.0 / frequency / STEPS)
    if state == "long":
        stby_n = fit.pwl([(0.0, 0.0), (wake - RAMP, 0.0), (wake, vdd)])
    else:
        stby_n = fit.pwl([(0.0, vdd), (standby - RAMP, vdd), (standby, 0.0), (wake - RAMP, 0.0), (wake, vdd)])
    lines = fit.header(setup, f"gorelock wake from a {state} standby, band {band}, code {code}", ["ring.sp"])
    lines += ["* supplies", f"Vdd    vdd  0 {vdd}", f"Vlog   vlog 0 {vdd}", "",
              f"Vstbyn stby_n 0 {stby_n}"]
    lines += wake_core() + code_lines(vdd, band, code, trim) + fit.load_lines()
    if state == "short":
        lines += ["* ring started from a kick",
                  ".ic " + " ".join(f"v({node})={level * vdd:.6g}" for node, level in KICK.items())]
    lines += [START_POINT, ".save " + " ".join(PROBES), fit.OSCILLATOR_OPTIONS,
              f".tran {step:.3e} {stop:.6e} 0 {step:.3e}", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Start point
# -----------------------------------------------------------------------------
# The disabled pump leaves nodes that only leakage holds, and at -40 C the
# OSDI devices, which have no Newton voltage limiting, leave the operating
# point unsolved. Each run's point is found with a 10 GOhm shunt on every
# node, and the run starts from it through .ic without the shunt. A filter
# node takes the level of its resistor's driven end, since the shunt current
# through the DAC's 2 MOhm filter would hold about 700 ppm of ring error for
# microseconds.

def start_deck(text):
    if START_POINT not in text:
        raise MeasureError("the wake deck has no start point to replace")
    head = text[:text.index(START_POINT)]
    return head + f".options rshunt={START_SHUNT:g}\n.tran 1e-15 2e-15\n.end\n"


def subcircuits(text):
    """{name: (ports, element fields)} of a netlist, continuation lines joined."""
    found, name = {}, None
    for line in text.replace("\n+", " ").splitlines():
        fields = re.sub(r"\s\$.*", "", line).lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            name = fields[1]
            found[name] = (fields[2:], [])
        elif fields[0].startswith(".ends"):
            name = None
        elif name:
            found[name][1].append(fields)
    return found


def filter_nodes(netlist, deck):
    """(filter node, driven end) of the top-level instances of `deck`: a
    node inside a cell that a resistor feeds and that otherwise reaches only
    MOS gates and capacitors."""
    cells = subcircuits(netlist)
    pairs = []
    for line in deck.replace("\n+", " ").splitlines():
        fields = line.lower().split()
        if not fields or not fields[0].startswith("x") or fields[-1] not in cells:
            continue
        ports, elements = cells[fields[-1]]
        if len(ports) != len(fields) - 2:
            raise MeasureError(f"{fields[0]} has {len(fields) - 2} connections for the {len(ports)} ports of {fields[-1]}")
        for element in elements:
            if not element[0].startswith("r"):
                continue
            for node, driver in ((element[2], element[1]), (element[1], element[2])):
                if node in ports or node in RAILS:
                    continue
                uses = [(other[0][0], other.index(node)) for other in elements
                        if other is not element and node in other[1:]]
                if uses and all(kind == "c" or (kind == "n" and position == 2) for kind, position in uses):
                    if driver in ports:
                        driver = fields[1 + ports.index(driver)]
                    elif driver not in RAILS:
                        driver = f"{fields[0]}.{driver}"
                    pairs.append((f"{fields[0]}.{node}", driver))
    return pairs


def source_nodes(deck):
    """Nodes that a voltage source to ground sets at the top level."""
    nodes = set()
    for line in deck.splitlines():
        fields = line.lower().split()
        if len(fields) >= 4 and fields[0].startswith("v") and fields[2] in RAILS:
            nodes.add(fields[1])
    return nodes


def held_nodes(deck):
    """Nodes that the deck's own .ic lines set."""
    return {node.lower() for node in re.findall(r"(?i)\bv\(([^)]+)\)\s*=", "\n".join(
        line for line in deck.splitlines() if line.lower().startswith(".ic")))}


def start_lines(levels, deck, netlist):
    """.ic lines of the start point `levels` ({node: V}), leaving out the
    nodes that sources or the deck's own .ic lines set."""
    levels = dict(levels)
    for node, driver in filter_nodes(netlist, deck):
        if node not in levels or (driver not in levels and driver not in RAILS):
            raise MeasureError(f"the start point has no level for the filter node {node}")
        levels[node] = 0.0 if driver in RAILS else levels[driver]
    skipped = source_nodes(deck) | held_nodes(deck)
    lines = [f".ic v({node})={value:.6g}" for node, value in levels.items() if node not in skipped]
    if not lines:
        raise MeasureError("the start point holds no node voltage")
    return lines


def start_point(setup, deck, name):
    """Node levels ({node: V}, lower case) of the deck's start point."""
    spice.run(start_deck(deck), setup["folder"], f"{name}_start", minutes=setup.get("minutes", 20), raw=True)
    point = measure.read_raw(Path(setup["folder"]) / f"{name}_start.raw", min_points=1)
    levels = {key[2:-1].lower(): float(values[0]) for key, values in point.items()
              if key.startswith("v(") and "#" not in key}
    if not levels:
        raise MeasureError(f"{name}_start holds no node voltage")
    return levels


# -----------------------------------------------------------------------------
# Wake measurement
# -----------------------------------------------------------------------------

def period_frequencies(edges):
    """Frequency of each period between rising edges, and its mid time."""
    edges = measure._edges(edges, "ring")
    if edges.size < 2:
        raise MeasureError("fewer than 2 ring edges")
    return 1.0 / np.diff(edges), 0.5 * (edges[1:] + edges[:-1])


def wake_figures(edges, standby, wake, f0, check_after=CHECK_AFTER, margin=STOP_MARGIN):
    """Restart delay and frequency error after wake against f0.

    edges are the ring's rising edges, standby and wake the stby crossings
    (standby the run's start for a run that starts in standby, with margin
    0). The restart is the first edge from RESTART_LEAD before wake on. The
    error at check_after is interpolated between period mid times, and the
    largest is the largest magnitude of a period that starts there or later.
    """
    edges = measure._edges(edges, "ring")
    f0 = measure._positive(f0, "pre-standby frequency")
    if not measure._number(standby, "standby") < measure._number(wake, "wake"):
        raise MeasureError("wake does not follow standby")
    # A stopped output parks slowly and can cross mid-rail as the stop
    # switches begin to conduct, just before stby crosses mid-rail.
    if np.any((edges > standby + margin) & (edges < wake - RESTART_LEAD)):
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


def standby_offset(t, wave, start, wake, span=OFFSET_SPAN):
    """Mean vctrl - vref (V) over the last `span` of a standby that began at
    `start`, up to the ramp before wake."""
    t = measure._array(t, "time")
    chosen = (t >= max(start, wake - span)) & (t < wake - RAMP)
    if chosen.sum() < 3:
        raise MeasureError(f"too few points before the wake at {wake * 1e9:.3g} ns to read the vctrl offset")
    names = ("v(vctrl)", "v(vref)")
    missing = [name for name in names if name not in wave]
    if missing:
        raise MeasureError(f"the wake run has no {', '.join(missing)}")
    difference = measure._array(wave["v(vctrl)"], "vctrl")[chosen] - measure._array(wave["v(vref)"], "vref")[chosen]
    return float(np.mean(difference))


def run_figures(t, wave, vdd, reference):
    """Wake figures of one run's waves against `reference` (Hz), and the
    vctrl offset over vref at the end of its standby. A run that starts in
    standby wakes once, any other goes to standby once and wakes."""
    reference = measure._positive(reference, "reference frequency")
    missing = [name for name in PROBES if name not in wave]
    if missing:
        raise MeasureError(f"the wake run has no {', '.join(missing)}")
    t = measure._array(t, "time")
    rises = measure.crossings(t, wave["v(stby)"], vdd / 2, "rise")
    falls = measure.crossings(t, wave["v(stby)"], vdd / 2, "fall")
    if wave["v(stby)"][0] >= vdd / 2:
        if rises.size or falls.size != 1:
            raise MeasureError(f"stby rose {rises.size} and fell {falls.size} times in a run from standby, "
                               "falling once expected")
        standby, margin = t[0], 0.0
    else:
        if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0]:
            raise MeasureError(f"stby rose {rises.size} and fell {falls.size} times, once each expected")
        standby, margin = rises[0], STOP_MARGIN
    edges = fit.rising_edges(t, wave["v(outp)"], vdd / 2)
    return wake_figures(edges, standby, falls[0], reference, margin=margin) | {
        "vctrl_offset_v": standby_offset(t, wave, standby, falls[0]), "reference_hz": reference}


def reference_frequency(frequency, kv, rest):
    """The fitted frequency moved by kv (Hz/V) times the OTA's rest offset (V)."""
    frequency = measure._positive(frequency, "fitted frequency")
    kv = measure._positive(kv, "Kv")
    return frequency + kv * measure._number(rest, "OTA rest offset")


def worse(states):
    """The worse of the wake states: latest restart and the error of largest
    magnitude, sign kept, at the check time and after it."""
    if not states:
        raise MeasureError("no wake state")

    def largest(name):
        values = [measure._number(figures.get(name), name) for figures in states.values()]
        return max(values, key=abs)

    return {"restart_s": max(measure._number(figures.get("restart_s"), "restart_s") for figures in states.values()),
            "error_at_ppm": largest("error_at_ppm"), "error_max_ppm": largest("error_max_ppm")}


def wake_run(setup, band, code, trim, frequency, kv, rest, name="wake"):
    """Wake figures ({state: figures}) of the ring at a band, code and pump
    trim whose fitted frequency is `frequency` and gain kv (Hz/V), with the
    OTA at rest `rest` (V) over vref in lock, after a short standby and from
    the standby operating point."""
    netlist = Path(setup["netlist"]).read_text(errors="replace")
    reference = reference_frequency(frequency, kv, rest)
    states = {}
    for state in STATES:
        run = f"{name}_{state}"
        deck = wake_deck(setup, band, code, trim, frequency, state)
        levels = start_point(setup, deck, run)
        deck = deck.replace(START_POINT, "\n".join([START_POINT] + start_lines(levels, deck, netlist)))
        spice.run(deck, setup["folder"], run, minutes=setup.get("minutes", 20), raw=True)
        wave = measure.read_raw(Path(setup["folder"]) / f"{run}.raw", PROBES)
        states[state] = run_figures(wave["time"], wave, setup["vdd"], reference)
    return states

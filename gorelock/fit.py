# =============================================================================
# fit.py    block benches that fit the loop model
# =============================================================================
from pathlib import Path

import numpy as np

from . import measure, spice
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

F_REF            = 250e6
DAC_FULL         = 4095
BAND_COUNT       = 8
KIT_CELLS        = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]

# oscillator runs
STEPS_PER_PERIOD = 80
MAX_STEP         = 2.5e-12


def bits(value, width):
    return [(value >> position) & 1 for position in reversed(range(width))]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def kit_file(setup):
    path = Path(setup["folder"]) / "kit_cells.spice"
    if not path.exists():
        path.write_text(spice.kit_cells(KIT_CELLS))
    return path.name


def header(setup, title, parents=()):
    lines = [title, f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"']
    lines += [f'.include "{ROOT / "cells" / name}"' for name in parents]
    lines += [f'.include "{kit_file(setup)}"', ""]
    return lines


def run(setup, name, text):
    spice.run(text, setup["folder"], name, minutes=setup.get("minutes", 20), raw=True)
    return measure.read_raw(Path(setup["folder"]) / f"{name}.raw")


# -----------------------------------------------------------------------------
# Oscillator: ring, ring bias, DAC and bias, codes stepped in one run
# -----------------------------------------------------------------------------

def stepped(levels, starts, ramp=20e-12):
    """PWL holding levels[i] from starts[i], with ramps between changes."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points += [(starts[index] - ramp, levels[index - 1]), (starts[index], levels[index])]
    return pwl(points)


def code_sources(vdd, name, width, values, starts):
    """Kit inverters driving the bits of a code that steps at `starts`."""
    lines = []
    for position, n in enumerate(range(width - 1, -1, -1)):
        levels = [vdd * (1 - bits(value, width)[position]) for value in values]
        source = stepped(levels, starts) if len(set(levels)) > 1 else f"{levels[0]:g}"
        lines += [f"V{name}n{n:<4} {name}_n{n} 0 {source}",
                  f"X{name}{n:<5} 0 vlog {name}_n{n} {name}{n} INVx1_ASAP7_75t_R"]
    return lines


def oscillator_core(setup, dv_source):
    """Bias, ring bias and DAC, with the ring's loads, around vctrl."""
    return ["* references, pump and OTA outputs ending in diodes like their consumers'",
            "Xbias  0 vref ipump idac iband iota iv2i vlog 0 bias",
            "Npumpd ipump ipump 0 0 nmos_lvt l=40n nfin=2",
            "Notad  iota  iota  0 0 nmos_lvt l=40n nfin=2", "",
            f"Vctrl  vctrl vref {dv_source}",
            f"Vawake awake 0 {setup['vdd']}", "Vstby  stby  0 0",
            "Xrbias vctrl vref isum iband iv2i stby pbias nbias vdd 0 ring_bias",
            "Xdac   " + " ".join(f"dac{n}" for n in range(11, -1, -1)) + " awake idac isum vdd 0 integral_dac", ""]


def oscillator_deck(setup, segments):
    """The oscillator with each segment (band, code, dv, settle, window)
    held in turn, started from a kick."""
    vdd = setup["vdd"]
    starts, time = [], 0.0
    for segment in segments:
        starts.append(time)
        time += segment[3] + segment[4]
    fastest = max(setup["target"], 1e9)
    step = min(MAX_STEP, 1.0 / fastest / STEPS_PER_PERIOD)
    initial = {"outp": 0.0, "outn": vdd, "lcb": vdd, "lck": 0.0, "lnand": 0.0, "lstk": 0.0}
    lines = header(setup, f"gorelock model oscillator, {len(segments)} segments", ["ring.sp"])
    lines += ["* supplies", f"Vdd    vdd  0 {vdd}", f"Vlog   vlog 0 {vdd}", ""]
    lines += oscillator_core(setup, stepped([s[2] for s in segments], starts))
    lines += ["* codes through kit drivers"]
    lines += code_sources(vdd, "band", 3, [s[0] for s in segments], starts)
    lines += code_sources(vdd, "dac", 12, [s[1] for s in segments], starts)
    lines += ["", "Xring  outp outn band2 band1 band0 stby pbias nbias vdd 0 ring", ""]
    lines += load_lines()
    lines += ["* ring started from a kick",
              ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()),
              "* start near the bias levels, because the OSDI devices have no voltage limiting",
              ".nodeset v(iband)=0.3 v(iv2i)=0.3 v(idac)=0.2 v(isum)=0.4 v(pbias)=0.4 v(nbias)=0.3",
              ".save v(outp)", ".options method=trap",
              f".tran {step:.3e} {time:.6e} 0 {step:.3e}", ".end", ""]
    return "\n".join(lines), starts


def load_lines():
    """Input stages of the divider (outp) and of the output buffer (outn)."""
    return ["* divider clock buffer on outp",
            "Nlkp1  lcb  outp vdd vdd pmos_lvt l=20n nfin=3",
            "Nlkn1  lcb  outp 0   0   nmos_lvt l=20n nfin=3",
            "Nlkp2  lck  lcb  vdd vdd pmos_lvt l=20n nfin=10",
            "Nlkn2  lck  lcb  0   0   nmos_lvt l=20n nfin=10",
            "Clck   lck  0    {4f*cap_scale}",
            "* output buffer inputs on outn",
            "Xlclk  0 vdd outn lclkb INVx1_ASAP7_75t_R",
            "Nlna1  lnand outn lstk 0 nmos_lvt l=20n nfin=3",
            "Nlna2  lstk  vdd  0    0 nmos_lvt l=20n nfin=3",
            "Nlpa1  lnand outn vdd vdd pmos_lvt l=20n nfin=2",
            "Nlpa2  lnand vdd  vdd vdd pmos_lvt l=20n nfin=2",
            "Clnand lnand 0 {1f*cap_scale}", ""]


def rising_edges(t, v, level):
    """Rising crossings of level, each from the cubic through the four
    points around it. A linear interpolation at 80 points a period scatters
    the periods by about 60 ppm, the cubic by under 10 ppm."""
    t, v = measure._series(t, v)
    above = v >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    edges = []
    for i in index:
        low, high = max(i - 1, 0), min(i + 3, t.size)
        span = t[i + 1] - t[i]
        linear = (level - v[i]) * span / (v[i + 1] - v[i])
        if high - low < 4:
            edges.append(t[i] + linear)
            continue
        roots = np.roots(np.polyfit(t[low:high] - t[i], v[low:high] - level, 3))
        roots = roots[np.isreal(roots)].real
        roots = roots[(roots >= 0) & (roots <= span)]
        edges.append(t[i] + (roots[np.argmin(abs(roots - linear))] if roots.size else linear))
    return np.array(edges)


def periods(edges, start, stop):
    """Per-period frequencies and their mid times, of the rising edges in a window."""
    window = edges[(edges > start) & (edges < stop)]
    if window.size < 4:
        raise MeasureError(f"{window.size} ring edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return 1.0 / np.diff(window), 0.5 * (window[1:] + window[:-1])


def settled_frequency(edges, begin, tau):
    """Final frequency of a ring that settles as f + A exp(-(t - begin) / tau),
    by a least-squares fit of its edge count k(t) = k0 + f t + A tau (1 - exp)."""
    t = np.asarray(edges, dtype=float) - begin
    if t.size < 5:
        raise MeasureError(f"{t.size} ring edges to fit, at least 5 needed")
    count = np.arange(t.size, dtype=float)
    basis = np.column_stack([np.ones_like(t), t, tau * (1 - np.exp(-t / tau))])
    solution = np.linalg.lstsq(basis, count, rcond=None)[0]
    return float(solution[1])


def settling_time(edges, begin, taus=np.geomspace(0.1e-9, 2.0e-9, 121)):
    """Time constant of the best settled_frequency fit to the edges."""
    t = np.asarray(edges, dtype=float) - begin
    count = np.arange(t.size, dtype=float)
    errors = []
    for tau in taus:
        basis = np.column_stack([np.ones_like(t), t, tau * (1 - np.exp(-t / tau))])
        solution = np.linalg.lstsq(basis, count, rcond=None)[0]
        errors.append(float(np.sum((basis @ solution - count) ** 2)))
    return float(taus[int(np.argmin(errors))])


def segment_values(setup, name, segments, tau=None):
    """Settled frequency of each segment of one run. Without tau, the time
    constant is fitted on the first segment and returned as well."""
    text, starts = oscillator_deck(setup, segments)
    wave = run(setup, name, text)
    edges = rising_edges(wave["time"], wave["v(outp)"], setup["vdd"] / 2)
    if tau is None:
        settle, window = segments[0][3:5]
        tau = settling_time(edges[(edges > START_SKIP) & (edges < settle + window)], 0.0)
    found = []
    for begin, segment in zip(starts, segments):
        settle, window = segment[3], segment[4]
        inside = edges[(edges > begin + settle) & (edges < begin + settle + window)]
        found.append(settled_frequency(inside, begin, tau))
    return found, tau


# -----------------------------------------------------------------------------
# Oscillator: bias point against code and vctrl
# -----------------------------------------------------------------------------
# The ring's frequency is set by its band and by pbias and nbias, which the
# summing node isum sets at DC. The code and vctrl act only through that node,
# so the ratio of their DC effects on it carries K_dac over to Kv.

def bias_deck(setup, points):
    """DC levels of the bias nodes at each (code, dv), one operating point each."""
    vdd = setup["vdd"]
    lines = header(setup, f"gorelock model oscillator bias, {len(points)} points")
    lines += ["* supplies", f"Vdd    vdd  0 {vdd}", f"Vlog   vlog 0 {vdd}", ""]
    lines += oscillator_core(setup, "0")
    lines += code_sources(vdd, "dac", 12, [0], [0.0])
    lines += ["", ".nodeset v(iband)=0.3 v(iv2i)=0.3 v(idac)=0.2 v(isum)=0.4 v(pbias)=0.4 v(nbias)=0.3",
              ".control"]
    for index, (code, dv) in enumerate(points):
        for position, n in enumerate(range(11, -1, -1)):
            lines.append(f"alter vdacn{n} = {vdd * (1 - bits(code, 12)[position]):g}")
        lines += [f"alter vctrl = {dv:g}", "op"]
        for number, node in enumerate(BIAS_NODES):
            lines += [f"let level = v({node})", f'echo "bias{index}_{number} = $&level"']
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def bias_levels(setup, name, points):
    """{node: DC level} for each (code, dv)."""
    text = spice.run(bias_deck(setup, points), setup["folder"], name, minutes=setup.get("minutes", 20))
    names = [f"bias{index}_{number}" for index in range(len(points)) for number in range(len(BIAS_NODES))]
    figures = measure.require_figures(text, names)
    return [{node: figures[f"bias{index}_{number}"] for number, node in enumerate(BIAS_NODES)}
            for index in range(len(points))]


# -----------------------------------------------------------------------------
# Oscillator search
# -----------------------------------------------------------------------------

# Band ends of the typical schematic (Hz at DAC 0 and 4095), only the first
# guess of the search. Every figure the search returns is simulated.
NOMINAL_LOW  = [1.645e9, 1.813e9, 2.013e9, 2.272e9, 2.584e9, 3.029e9, 3.632e9, 4.536e9]
NOMINAL_HIGH = [2.782e9, 3.071e9, 3.414e9, 3.856e9, 4.387e9, 5.110e9, 6.033e9, 7.218e9]
COMMON_CODE  = 2048

# The running ring shifts its own bias by its gate charge, and the hold
# capacitors on pbias and nbias let that settle with a time constant near
# 0.5 ns. Each frequency is therefore the final value of a fit to the edges
# of a window that starts about three time constants into its segment, with
# the time constant fitted on the first segment of the first run.
BIAS_NODES   = ("isum", "nbias")
START_SKIP   = 0.6e-9
GUESS        = (1.0e-9, 1.0e-9)
FIRST        = (1.2e-9, 1.0e-9)
BAND_SWITCH  = (0.4e-9, 1.0e-9)
CODE_SWITCH  = (1.2e-9, 1.0e-9)
MIN_PERIODS  = 5
SETTLE_TAUS  = 2.4
SPAN_MIN     = 256
CODE_STEP    = 256
DV_BIAS      = 0.01


def nominal(band, code, scale=1.0):
    low, high = NOMINAL_LOW[band], NOMINAL_HIGH[band]
    return scale * (low + (high - low) * code / DAC_FULL)


def dr1_band(ends, target):
    """DR-1: the fastest band whose bottom lies below the target, or the
    next slower band if that leaves the target nearer mid-span."""
    below = [band for band in range(BAND_COUNT) if ends[band][0] <= target]
    if not below:
        raise MeasureError(f"no band reaches down to {target / 1e9:.4g} GHz")
    fastest = max(below)
    candidates = [band for band in (fastest, fastest - 1)
                  if band >= 0 and ends[band][0] <= target <= ends[band][1]]
    if not candidates:
        raise MeasureError(f"no band covers {target / 1e9:.4g} GHz")
    return min(candidates, key=lambda band: abs(target - sum(ends[band]) / 2) / (ends[band][1] - ends[band][0]))


def window_of(timing, frequency):
    settle, window = timing
    return settle, max(window, (MIN_PERIODS + 1.5) / frequency)


def oscillator_fit(setup, ratios):
    """Band, code, frequency, K_dac and Kv of the ring for each ratio, from
    the ring, ring bias, DAC and bias alone.

    A first run at COMMON_CODE in the nominal band of each ratio scales the
    nominal band table to this corner, which sets the band (DR-1) and a code
    guess. A run at the guess, with a second code SPAN_MIN or more away
    unless the first run already measured that band, gives the line for the
    target code and K_dac. Kv is K_dac scaled by the DC shift of the summing
    node that a vctrl step gives against a code step.
    """
    targets = {ratio: ratio * F_REF for ratio in ratios}
    nominal_ends = [(nominal(b, 0), nominal(b, DAC_FULL)) for b in range(BAND_COUNT)]
    guesses = {ratio: dr1_band(nominal_ends, target) for ratio, target in targets.items()}

    # corner scale, fastest band first
    order = sorted(ratios, key=lambda r: -targets[r])
    segments = [(guesses[ratio], COMMON_CODE, 0.0) + window_of(GUESS if index == 0 else BAND_SWITCH, targets[ratio])
                for index, ratio in enumerate(order)]
    found, tau = segment_values(dict(setup, target=max(targets.values())), "oscillator_guess", segments)
    measured = {ratio: (guesses[ratio], COMMON_CODE, value) for ratio, value in zip(order, found)}

    results = {}
    for ratio in ratios:
        target = targets[ratio]
        band_measured, _, value = measured[ratio]
        scale = value / nominal(band_measured, COMMON_CODE)
        ends = [(nominal(b, 0, scale), nominal(b, DAC_FULL, scale)) for b in range(BAND_COUNT)]
        band = dr1_band(ends, target)
        low, high = ends[band]
        guess = min(max(round(DAC_FULL * (target - low) / (high - low)), 0), DAC_FULL)

        # the guess and a second code of the chosen band
        settle = max(FIRST[0], SETTLE_TAUS * tau)
        points = [(band, guess, 0.0) + window_of((settle, FIRST[1]), target)]
        if band != band_measured or abs(guess - COMMON_CODE) < SPAN_MIN:
            other = guess + CODE_STEP if guess + CODE_STEP <= DAC_FULL else guess - CODE_STEP
            points.append((band, other, 0.0) + window_of((settle, CODE_SWITCH[1]), target))
        values, _ = segment_values(dict(setup, target=target), f"oscillator_{ratio}", points, tau)
        pairs = [(guess, values[0])]
        pairs.append((points[1][1], values[1]) if len(points) > 1 else (COMMON_CODE, value))
        (code_a, f_a), (code_b, f_b) = pairs
        kdac = (f_b - f_a) / (code_b - code_a)
        if kdac <= 0:
            raise MeasureError(f"ratio {ratio}: the ring does not speed up with the DAC code in band {band}")
        code = min(max(round(guess + (target - f_a) / kdac), 0), DAC_FULL)
        frequency = f_a + kdac * (code - guess)

        # vctrl against code at the summing node
        levels = bias_levels(setup, f"oscillator_bias_{ratio}",
                             [(code_a, 0.0), (code_b, 0.0), (code, -DV_BIAS), (code, DV_BIAS)])
        per_code = (levels[1]["isum"] - levels[0]["isum"]) / (code_b - code_a)
        per_volt = (levels[3]["isum"] - levels[2]["isum"]) / (2 * DV_BIAS)
        if per_code == 0:
            raise MeasureError(f"ratio {ratio}: the summing node does not move with the DAC code")
        kv = kdac * per_volt / per_code
        if kv <= 0:
            raise MeasureError(f"ratio {ratio}: the ring does not speed up with vctrl")
        results[ratio] = {"band": band, "code": code, "frequency": frequency, "kdac": kdac, "kv": kv,
                          "error_ppm": (frequency / target - 1) * 1e6, "scale": scale, "tau_s": tau,
                          "points": pairs}
    return results


def oscillator_search(setup, ratio):
    """Band, code, frequency, kdac and kv for one ratio (see oscillator_fit)."""
    return oscillator_fit(setup, [ratio])[ratio]

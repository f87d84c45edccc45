# =============================================================================
# fit.py    block benches that fit the loop model
# =============================================================================
import math
from pathlib import Path

import numpy as np

from . import measure, spice
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

F_REF            = 250e6
DAC_FULL         = 4095
BAND_COUNT       = 8
KIT_CELLS        = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]

# oscillator runs
STEPS_PER_PERIOD = 80
MAX_STEP         = 2.5e-12

# The plain Newton attempt at each operating point never converged on these
# decks, so it is skipped and gmin stepping starts at once. KLU diverged at
# ff and -40 C. Source stepping stopped 83 uV from the gmin point in the ring
# bias (vmir), inside Newton's tolerance, which moved the settled frequency
# by 15 ppm, and it did not finish the bias points at ff.
OSCILLATOR_OPTIONS = ".options method=trap noopiter"
BIAS_OPTIONS       = ".options noopiter"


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


def code_sources(vdd, name, width, values, starts, strong=()):
    """Kit inverters driving the bits of a code that steps at `starts`, an
    INVx2 for the bits in `strong`."""
    lines = []
    for position, n in enumerate(range(width - 1, -1, -1)):
        levels = [vdd * (1 - bits(value, width)[position]) for value in values]
        source = stepped(levels, starts) if len(set(levels)) > 1 else f"{levels[0]:g}"
        cell = "INVx2_ASAP7_75t_R" if n in strong else "INVx1_ASAP7_75t_R"
        lines += [f"V{name}n{n:<4} {name}_n{n} 0 {source}",
                  f"X{name}{n:<5} 0 vlog {name}_n{n} {name}{n} {cell}"]
    return lines


def oscillator_core(setup, dv_source=None):
    """Bias, ring bias and DAC around vctrl, which a source sets against
    vref, or without one is held at vref through the loop's R and C."""
    if dv_source is None:
        hold = ["* vctrl held at vref as the OTA resistor holds it",
                "Rhold  vref vctrl {43k*res_scale}", "Chold  vctrl 0 {40f*cap_scale}"]
    else:
        hold = [f"Vctrl  vctrl vref {dv_source}"]
    return ["* references, pump and OTA outputs ending in diodes like their consumers'",
            "Xbias  0 vref ipump idac iband iota iv2i vlog 0 bias",
            "Npumpd ipump ipump 0 0 nmos_lvt l=40n nfin=2",
            "Notad  iota  iota  0 0 nmos_lvt l=40n nfin=2", ""] + hold + [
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
    if any(segment[2] for segment in segments):
        raise MeasureError("the oscillator runs hold vctrl at vref")
    lines += oscillator_core(setup)
    lines += ["* codes through kit drivers"]
    # band2 switches the fast heads and tails of four stages, about 270 fins
    lines += code_sources(vdd, "band", 3, [s[0] for s in segments], starts, strong=(2,))
    lines += code_sources(vdd, "dac", 12, [s[1] for s in segments], starts)
    lines += ["", "Xring  outp outn band2 band1 band0 stby pbias nbias vdd 0 ring", ""]
    lines += load_lines()
    lines += ["* ring started from a kick",
              ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()),
              "* start near the bias levels, because the OSDI devices have no voltage limiting",
              ".nodeset v(iband)=0.3 v(iv2i)=0.3 v(idac)=0.2 v(isum)=0.4 v(pbias)=0.4 v(nbias)=0.3",
              ".save v(outp) v(outn) v(isum)", OSCILLATOR_OPTIONS,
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


def edge_sets(edges):
    """Edges as a list of arrays, one for each output whose edges are counted."""
    if isinstance(edges, (list, tuple)) and edges and np.ndim(edges[0]) == 1:
        return [np.asarray(item, dtype=float) for item in edges]
    return [np.asarray(edges, dtype=float)]


def settled_frequency(edges, begin, tau):
    """Final frequency of a ring that settles as f + A exp(-(t - begin) / tau),
    by a least-squares fit of its edge count k(t) = k0 + f t + A tau (1 - exp).
    Edges of several outputs (outp and outn) each get their own k0."""
    sets = [item - begin for item in edge_sets(edges)]
    total = sum(item.size for item in sets)
    if total < 5:
        raise MeasureError(f"{total} ring edges to fit, at least 5 needed")
    rows, count = [], []
    for index, t in enumerate(sets):
        offsets = np.zeros((t.size, len(sets)))
        offsets[:, index] = 1.0
        rows.append(np.column_stack([offsets, t, tau * (1 - np.exp(-t / tau))]))
        count.append(np.arange(t.size, dtype=float))
    solution = np.linalg.lstsq(np.vstack(rows), np.concatenate(count), rcond=None)[0]
    return float(solution[len(sets)])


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


def segment_frequencies(edges, starts, segments, tau=None):
    """Settled frequency of each segment (band, code, dv, settle, window)
    that starts at starts[i], from the ring's rising edges (one array, or one
    for each output). Without tau, the time constant is fitted on the first
    output's edges in the first segment. Returns (values, tau)."""
    sets = edge_sets(edges)
    if tau is None:
        settle, window = segments[0][3:5]
        first = sets[0]
        tau = settling_time(first[(first > START_SKIP) & (first < starts[0] + settle + window)], starts[0])
    found = []
    for begin, segment in zip(starts, segments):
        settle, window = segment[3], segment[4]
        inside = [item[(item > begin + settle) & (item < begin + settle + window)] for item in sets]
        found.append(settled_frequency(inside, begin, tau))
    return found, tau


def segment_values(setup, name, segments, tau=None):
    """Settled frequency of each segment of one oscillator run, tau, and the
    level of the summing node at the run's operating point."""
    text, starts = oscillator_deck(setup, segments)
    wave = run(setup, name, text)
    edges = [rising_edges(wave["time"], wave[node], setup["vdd"] / 2) for node in ("v(outp)", "v(outn)")]
    found, tau = segment_frequencies(edges, starts, segments, tau)
    if "v(isum)" not in wave:
        raise MeasureError(f"{name}: no summing node level in the raw file")
    return found, tau, float(wave["v(isum)"][0])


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
              BIAS_OPTIONS, ".control"]
    for index, (code, dv) in enumerate(points):
        for position, n in enumerate(range(11, -1, -1)):
            lines.append(f"alter vdacn{n} = {vdd * (1 - bits(code, 12)[position]):g}")
        lines += [f"alter vctrl = {dv:g}", "op"]
        for number, node in enumerate(BIAS_NODES):
            lines += [f"let level = v({node})", f'echo "bias{index}_{number} = $&level"']
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_bias(text, count):
    """[{node: level}] from the echo lines of a bias run of `count` points."""
    names = [f"bias{index}_{number}" for index in range(count) for number in range(len(BIAS_NODES))]
    figures = measure.require_figures(text, names)
    return [{node: figures[f"bias{index}_{number}"] for number, node in enumerate(BIAS_NODES)}
            for index in range(count)]


def bias_levels(setup, name, points):
    """{node: DC level} for each (code, dv)."""
    text = spice.run(bias_deck(setup, points), setup["folder"], name, minutes=setup.get("minutes", 20))
    return parse_bias(text, len(points))


# -----------------------------------------------------------------------------
# Oscillator search
# -----------------------------------------------------------------------------

# Band ends of the schematic at each corner (Hz at DAC 0 and 4095, from
# the records tests/cases/model_<corner>.json), only the first guess of the
# search. A corner without a table starts from tt's. Every figure the search
# returns is simulated.
NOMINAL = {
    "tt": ([1.4666e9, 1.7011e9, 2.0143e9, 2.4518e9, 2.9736e9, 3.4229e9, 4.0068e9, 4.8119e9],
           [2.1096e9, 2.4297e9, 2.8442e9, 3.4130e9, 4.1726e9, 4.7655e9, 5.5113e9, 6.4797e9]),
    "ss": ([1.8972e9, 2.1710e9, 2.5146e9, 2.9591e9, 3.4446e9, 3.8959e9, 4.4403e9, 5.1229e9],
           [2.5623e9, 2.9080e9, 3.3290e9, 3.8643e9, 4.5550e9, 5.1090e9, 5.7559e9, 6.5252e9]),
    "ff": ([1.2570e9, 1.4734e9, 1.7829e9, 2.2566e9, 2.6431e9, 3.0993e9, 3.7357e9, 4.7045e9],
           [1.8345e9, 2.1454e9, 2.5767e9, 3.2173e9, 3.8023e9, 4.4268e9, 5.2720e9, 6.4704e9]),
}
GUESS_SPAN   = 1024

# The running ring shifts its own bias by its gate charge, and the hold
# capacitors on pbias and nbias let that settle with a time constant near
# 0.5 ns. Each frequency is therefore the final value of a fit to the rising
# edges of outp and outn in a window that starts 1.8 time constants into its
# segment, with the time constant fitted on the first segment of the first
# run. A DAC code step settles far more slowly, so every code has a run of
# its own and only the band steps within a run. Falling edges are left out
# because their offset from the rising ones drifts while the bias settles.
BIAS_NODES   = ("isum", "nbias")
START_SKIP   = 0.6e-9
GUESS        = (1.0e-9, 1.0e-9)
FIRST        = (0.8e-9, 1.0e-9)
BAND_SWITCH  = (0.4e-9, 1.0e-9)
MIN_PERIODS  = 2
SETTLE_TAUS  = 1.8
SPAN_MIN     = 256
NEAR_LSB     = 160
SEARCH_TRIES = 4
DV_BIAS      = 0.01


def nominal(band, code, scale=1.0, corner="tt"):
    lows, highs = NOMINAL.get(corner, NOMINAL["tt"])
    return scale * (lows[band] + (highs[band] - lows[band]) * code / DAC_FULL)


def common_code(codes):
    """The code of the first run, GUESS_SPAN from the predicted codes where
    the DAC allows, so that its points can serve as the far end of K_dac."""
    candidates = [2048] + [min(max(code + offset, 0), DAC_FULL) for code in codes for offset in (-GUESS_SPAN, GUESS_SPAN)]

    def score(candidate):
        distances = [abs(candidate - code) for code in codes]
        return (min(min(distances), GUESS_SPAN), -max(distances))
    return max(candidates, key=score)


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


def predicted_band(ends, target):
    """DR-1 on a predicted band table, or where the prediction leaves a gap,
    the band whose nearer end lies closest to the target."""
    try:
        return dr1_band(ends, target)
    except MeasureError:
        return min(range(BAND_COUNT), key=lambda band: min(abs(math.log(target / end)) for end in ends[band]))


def window_of(timing, frequency):
    settle, window = timing
    return settle, max(window, (MIN_PERIODS + 1.5) / frequency)


def oscillator_fit(setup, ratios):
    """Band, code, frequency, K_dac and Kv of the ring for each ratio, from
    the ring, ring bias, DAC and bias alone.

    A first run at a common code in the nominal band of each ratio scales the
    nominal band table to this corner, which sets the band (DR-1) and a code
    guess. A run at the guess, with a second code SPAN_MIN or more away
    unless the first run already measured that band, gives the line for the
    target code and K_dac. Kv is K_dac scaled by the DC shift of the summing
    node that a vctrl step gives against a code step.
    """
    targets = {ratio: ratio * F_REF for ratio in ratios}
    corner = setup.get("corner", "tt")
    nominal_ends = [(nominal(b, 0, corner=corner), nominal(b, DAC_FULL, corner=corner)) for b in range(BAND_COUNT)]
    guesses = {ratio: predicted_band(nominal_ends, target) for ratio, target in targets.items()}
    start = common_code([round(DAC_FULL * (target - nominal_ends[guesses[ratio]][0])
                               / (nominal_ends[guesses[ratio]][1] - nominal_ends[guesses[ratio]][0]))
                         for ratio, target in targets.items()])

    # corner scale, fastest band first
    order = sorted(ratios, key=lambda r: -targets[r])
    segments = [(guesses[ratio], start, 0.0) + window_of(GUESS if index == 0 else BAND_SWITCH, targets[ratio])
                for index, ratio in enumerate(order)]
    found, tau, level = segment_values(dict(setup, target=max(targets.values())), "oscillator_guess", segments)
    measured = {ratio: (guesses[ratio], start, value) for ratio, value in zip(order, found)}

    results = {}
    for ratio in ratios:
        target = targets[ratio]
        band_measured, _, value = measured[ratio]
        known = {band_measured: [(start, value, level)]}
        scale = value / nominal(band_measured, start, corner=corner)
        ends = [(nominal(b, 0, scale, corner), nominal(b, DAC_FULL, scale, corner)) for b in range(BAND_COUNT)]
        band = predicted_band(ends, target)
        low, high = ends[band]
        guess = min(max(round(DAC_FULL * (target - low) / (high - low)), 0), DAC_FULL)
        settle = max(FIRST[0], SETTLE_TAUS * tau)

        def run_code(code, name):
            point = [(band, code, 0.0) + window_of((settle, FIRST[1]), target)]
            values, _, isum = segment_values(dict(setup, target=target), f"oscillator_{ratio}_{name}", point, tau)
            known.setdefault(band, []).append((code, values[0], isum))
            return code, values[0], isum

        # The guess and, unless this band already has a point SPAN_MIN away,
        # a second code where the scaled nominal slope puts the target. A
        # target that the line puts outside the DAC moves the search to the
        # neighbouring band, and one that it puts far from both codes is
        # measured there once more.
        for attempt in range(SEARCH_TRIES):
            code_a, f_a, isum_a = run_code(guess, f"{attempt}a")
            far = [point for point in known[band] if abs(point[0] - code_a) >= SPAN_MIN]
            if far:
                code_b, f_b, isum_b = min(far, key=lambda point: abs(point[0] - code_a))
            else:
                aim = min(max(code_a + (target - f_a) * DAC_FULL / (high - low), 0), DAC_FULL)
                second = round(aim) if abs(aim - code_a) >= SPAN_MIN else code_a + math.copysign(SPAN_MIN, aim - code_a)
                if not 0 <= second <= DAC_FULL:
                    second = code_a - math.copysign(SPAN_MIN, second - code_a)
                code_b, f_b, isum_b = run_code(int(second), f"{attempt}b")
            kdac = (f_b - f_a) / (code_b - code_a)
            if kdac <= 0:
                raise MeasureError(f"ratio {ratio}: the ring does not speed up with the DAC code in band {band}")
            exact = code_a + (target - f_a) / kdac
            if 0 <= exact <= DAC_FULL and min(abs(exact - code_a), abs(exact - code_b)) <= NEAR_LSB:
                break
            if attempt == SEARCH_TRIES - 1:
                raise MeasureError(f"ratio {ratio}: band {band} needs code {exact:.0f} after {SEARCH_TRIES} runs")
            if 0 <= exact <= DAC_FULL:
                guess = round(exact)
                continue
            step = -1 if exact < 0 else 1
            if not 0 <= band + step < BAND_COUNT:
                raise MeasureError(f"ratio {ratio}: band {band} needs code {exact:.0f} and no band is left to try")
            scale = f_a / nominal(band, code_a, corner=corner)
            band += step
            low, high = nominal(band, 0, scale, corner), nominal(band, DAC_FULL, scale, corner)
            guess = min(max(round(DAC_FULL * (target - low) / (high - low)), 0), DAC_FULL)
        code = min(max(round(exact), 0), DAC_FULL)
        frequency = f_a + kdac * (code - code_a)
        pairs = [(code_a, f_a), (code_b, f_b)]

        # vctrl against code at the summing node, the code points from the
        # operating points of their own runs, where vctrl sits at vref
        levels = bias_levels(setup, f"oscillator_bias_{ratio}", [(code, -DV_BIAS), (code, DV_BIAS)])
        per_code = (isum_b - isum_a) / (code_b - code_a)
        per_volt = (levels[1]["isum"] - levels[0]["isum"]) / (2 * DV_BIAS)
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


# -----------------------------------------------------------------------------
# References for the block benches
# -----------------------------------------------------------------------------

# Each bias output that a bench leaves unused ends in a diode like its
# consumer's own, so that the used outputs see their normal headroom.
BIAS_LOADS = {"ipump": "nmos_lvt l=40n nfin=2", "idac": "nmos_lvt l=60n nfin=90",
              "iband": "nmos_lvt l=100n nfin=1", "iota": "nmos_lvt l=40n nfin=5",
              "iv2i": "nmos_lvt l=40n nfin=1"}
BIAS_PORTS = ("ipump", "idac", "iband", "iota", "iv2i")


def bias_block(name, used=(), stby="0"):
    """A bias instance NAME whose outputs are NAME_<port>, vref at NAME_vref."""
    nodes = {port: f"{name}_{port}" for port in BIAS_PORTS}
    lines = [f"X{name} {stby} {name}_vref " + " ".join(nodes[port] for port in BIAS_PORTS) + " vlog 0 bias"]
    lines += [f"N{name}_{port} {nodes[port]} {nodes[port]} 0 0 {BIAS_LOADS[port]}"
              for port in BIAS_PORTS if port not in used]
    return lines


def supplies(setup):
    vdd = setup["vdd"]
    return ["* supplies", f"Vdd    vdd  0 {vdd}", f"Vlog   vlog 0 {vdd}",
            f"Vhi    hi_n 0 0", "Xhi    0 vlog hi_n hi INVx1_ASAP7_75t_R",
            f"Vlo    lo_n 0 {vdd}", "Xlo    0 vlog lo_n lo INVx1_ASAP7_75t_R", ""]


NODESET = ".nodeset " + " ".join(f"v({name}_{port})={level}" for name in ("b1", "b2")
                                 for port, level in (("iband", 0.3), ("iv2i", 0.3), ("idac", 0.2),
                                                     ("ipump", 0.3), ("iota", 0.3)))


# -----------------------------------------------------------------------------
# Pump: Icp at each trim code
# -----------------------------------------------------------------------------

def pump_fit(setup):
    """Up and down current of the pump at every trim code, output held at
    vdd/2, each pump fed by its own bias block, one operating point a code.
    Returns (icp, up, down) in A."""
    vdd = setup["vdd"]
    lines = header(setup, "gorelock model pump, 16 trim codes") + supplies(setup)
    lines += ["* references"] + bias_block("b1", ["ipump"]) + bias_block("b2", ["ipump"]) + [""]
    lines += ["* trim through kit drivers"] + code_sources(vdd, "trim", 4, [0], [0.0]) + [""]
    lines += ["* one pump held up and one held down, outputs held at vdd/2",
              "Vhold  hold 0 {vdd/2}",
              "Xup    hi lo lo hi trim3 trim2 trim1 trim0 hi b1_ipump upout vdd 0 charge_pump",
              "Xdown  lo hi hi lo trim3 trim2 trim1 trim0 hi b2_ipump dnout vdd 0 charge_pump",
              "Vmup   upout hold 0", "Vmdown hold dnout 0", "", NODESET, ".control"]
    # A stepped transient of the trim ends in "timestep too small" at ff and
    # -40 C while trim bits switch, so each code has its own operating point.
    for trim in range(16):
        for position, n in enumerate((3, 2, 1, 0)):
            lines.append(f"alter vtrimn{n} = {vdd * (1 - bits(trim, 4)[position]):g}")
        lines += ["op", "let source = i(vmup)", "let sink = i(vmdown)",
                  f'echo "up{trim} = $&source"', f'echo "down{trim} = $&sink"']
    lines += ["quit 0", ".endc", ".end", ""]
    text = spice.run("\n".join(lines), setup["folder"], "pump", minutes=setup.get("minutes", 20))
    return pump_currents(text)


def pump_currents(text):
    """(icp, up, down) in A from the echo lines of the pump run."""
    figures = measure.require_figures(text, [f"{kind}{trim}" for trim in range(16) for kind in ("up", "down")])
    up = [figures[f"up{trim}"] for trim in range(16)]
    down = [figures[f"down{trim}"] for trim in range(16)]
    for trim, (source, sink) in enumerate(zip(up, down)):
        if source <= 0 or sink <= 0:
            raise MeasureError(f"trim {trim}: pump currents {source:.3g} A up and {sink:.3g} A down")
    return [(a + b) / 2 for a, b in zip(up, down)], up, down


# -----------------------------------------------------------------------------
# OTA resistor and the ripple node
# -----------------------------------------------------------------------------

OTA_SWEEP    = 0.25        # V either side of vref
OTA_STEP     = 0.005
AC_POINTS    = (50e6, 200e6)
PULSE_CHARGE = 2.3e-15
PULSE_TRIM   = 8
PULSE_TAIL   = 12e-9


def ripple_node(setup, pump_inputs, trim=PULSE_TRIM):
    """vctrl with everything on it in the core: OTA resistor, pump output and
    the ring bias input, each block fed by its own bias outputs."""
    levels = code_sources(setup["vdd"], "trim", 4, [trim], [0.0])
    return (["* references"] + bias_block("b1", ["ipump", "iota", "iband", "iv2i"]) + [""] + levels
            + ["", "* blocks on vctrl",
               f"Xpump  {pump_inputs} trim3 trim2 trim1 trim0 hi b1_ipump pumpout vdd 0 charge_pump",
               "Vmpump pumpout vctrl 0",
               "Xota   b1_vref otaout hi b1_iota vdd 0 ota_resistor",
               "Vmota  vctrl otaout 0",
               "Xrbias vctrl b1_vref isum b1_iband b1_iv2i 0 pbias nbias vdd 0 ring_bias",
               "Cpb    pbias vdd {100f*cap_scale}", "Cnb    nbias 0 {100f*cap_scale}", ""])


def ota_fit(setup):
    """R, the OTA's large-signal table and the ripple node's capacitance.

    The DC sweep forces vctrl and reads the OTA's own current. The AC run
    drives the free node, whose admittance G + j w C gives R = 1 / G and C.
    """
    vdd = setup["vdd"]

    # DC table
    lines = header(setup, "gorelock model OTA resistor, DC") + supplies(setup)
    lines += ripple_node(setup, "lo hi lo hi")
    lines += ["Vforce vctrl vset 0", "Vset   vset 0 0",
              NODESET.replace(".nodeset", ".nodeset v(vctrl)=" + f"{vdd / 2:g}"), ".control",
              "op", "let vr = v(b1_vref)", 'echo "vref_dc = $&vr"',
              f"dc vset {vdd / 2 - OTA_SWEEP:g} {vdd / 2 + OTA_SWEEP:g} {OTA_STEP:g}",
              "set wr_singlescale", "set wr_vecnames", "wrdata ota_dc.dat i(vmota)", "quit 0", ".endc", ".end", ""]
    text = spice.run("\n".join(lines), setup["folder"], "ota_dc", minutes=setup.get("minutes", 20))
    vref = measure.require_figures(text, ["vref_dc"])["vref_dc"]
    table = measure.read_wrdata(Path(setup["folder"]) / "ota_dc.dat", ["i(vmota)"])
    dv, current, rest, slope = ota_table(table[list(table)[0]] - vref, table["i(vmota)"])

    # ripple node admittance
    lines = header(setup, "gorelock model ripple node, AC") + supplies(setup)
    lines += ripple_node(setup, "lo hi lo hi")
    lines += ["Itest  0 vctrl dc 0 ac 1", NODESET, ".control", "op"]
    for index, frequency in enumerate(AC_POINTS):
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", "let y = 1 / v(vctrl)",
                  f"let g{index} = real(y)", f"let c{index} = imag(y) / {2 * np.pi * frequency:.9g}",
                  f'echo "g{index} = $&g{index}"', f'echo "c{index} = $&c{index}"']
    lines += ["quit 0", ".endc", ".end", ""]
    text = spice.run("\n".join(lines), setup["folder"], "ota_ac", minutes=setup.get("minutes", 20))
    conductance, capacitance, high = ripple_admittance(text)
    return {"r_ohm": 1.0 / conductance, "r_dc_ohm": 1.0 / slope, "c_ripple_f": capacitance,
            "c_high_f": high, "rest_v": rest,
            "r_linear": {"dv_v": [round(float(v), 6) for v in dv], "i_a": [float(i) for i in current]}}


def ota_table(dv, current):
    """(dv, current, rest, slope) of the OTA's DC sweep, sorted by dv: rest
    is the vctrl offset where the current is zero and slope dI/dv there."""
    dv, current = np.asarray(dv, dtype=float), np.asarray(current, dtype=float)
    if dv.size < 3 or dv.shape != current.shape or not np.all(np.isfinite(dv) & np.isfinite(current)):
        raise MeasureError("the OTA sweep is short, uneven or not finite")
    order = np.argsort(dv)
    dv, current = dv[order], current[order]
    if np.any(np.diff(current) <= 0):
        raise MeasureError("the OTA current does not rise with vctrl over the sweep")
    if not current[0] < 0 < current[-1]:
        raise MeasureError("the OTA current does not cross zero over the sweep")
    rest = float(np.interp(0.0, current, dv))
    middle = 0.5 * (dv[1:] + dv[:-1])
    slope = float(np.interp(rest, middle, np.diff(current) / np.diff(dv)))
    return dv, current, rest, slope


def ripple_admittance(text):
    """(G, C at the first AC point, C at the second) of the ripple node."""
    names = [f"{kind}{index}" for index in range(len(AC_POINTS)) for kind in ("g", "c")]
    figures = measure.require_figures(text, names)
    conductance, capacitance = figures["g0"], figures["c0"]
    if conductance <= 0 or capacitance <= 0:
        raise MeasureError(f"ripple node admittance {conductance:.3g} S and {capacitance:.3g} F")
    return conductance, capacitance, figures["c1"]


def ota_pulse(setup, icp, r_ohm, charge=PULSE_CHARGE, trim=PULSE_TRIM):
    """Area under vctrl after one up pulse of the pump carrying `charge`,
    as a share of charge x R. Returns (area / (Q R) - 1) in percent, Q."""
    vdd = setup["vdd"]
    width = charge / icp[trim]
    start = 1.0e-9
    stop = start + width + PULSE_TAIL
    edge = 10e-12
    up = pwl([(0, vdd), (start - edge, vdd), (start, 0), (start + width - edge, 0), (start + width, vdd)])
    down = pwl([(0, 0), (start - edge, 0), (start, vdd), (start + width - edge, vdd), (start + width, 0)])
    lines = header(setup, "gorelock model OTA resistor, pump pulse") + supplies(setup)
    lines += [f"Vupn   up_n 0 {up}", "Xupd   0 vlog up_n up INVx2_ASAP7_75t_R",
              f"Vupbn  upb_n 0 {down}", "Xupbd  0 vlog upb_n upb INVx2_ASAP7_75t_R"]
    lines += ripple_node(setup, "up upb lo hi", trim)
    lines += [NODESET, ".save v(vctrl) i(vmpump)", ".options method=trap",
              f".tran 1e-12 {stop:.6e} 0 10e-12", ".end", ""]
    wave = run(setup, "ota_pulse", "\n".join(lines))
    return pulse_area(wave["time"], wave["v(vctrl)"], wave["i(vmpump)"], start, r_ohm)


def pulse_area(t, vctrl, current, start, r_ohm):
    """(area under vctrl / (Q R) - 1 in percent, Q) of a pump pulse at
    `start`, each against its level before the pulse."""
    t, vctrl = measure._series(t, vctrl, "vctrl")
    _, current = measure._series(t, current, "pump current")
    before = t < start - 0.1e-9
    if np.count_nonzero(before) < 20:
        raise MeasureError("too few points before the pulse")
    rest = float(np.mean(vctrl[before][-20:]))
    drift = float(np.trapezoid(current[before], t[before]) / (t[before][-1] - t[before][0]))
    after = ~before
    delivered = float(np.trapezoid(current[after] - drift, t[after]))
    area = float(np.trapezoid(vctrl[after] - rest, t[after]))
    if delivered <= 0:
        raise MeasureError(f"the pump pulse delivered {delivered:.3g} C")
    if abs(vctrl[-1] - rest) > 0.02 * abs(vctrl[after] - rest).max():
        raise MeasureError("vctrl had not settled at the end of the pulse run")
    return 100.0 * (area / (delivered * r_ohm) - 1.0), delivered


# -----------------------------------------------------------------------------
# Sampler: zero and latency
# -----------------------------------------------------------------------------

SAMPLER_CYCLE = 0.5e-9
SAMPLER_SKEWS = np.arange(-4.0, 4.01, 1.0) * 1e-12
SAMPLER_STEP  = 1e-12


def fb_stage():
    """The divider's fb output stage (div_ext), driven by a kit inverter."""
    return ["* fb through a copy of the divider's output stage",
            "Xfbd   0 vlog fb_n fbx INVx1_ASAP7_75t_R",
            "Nop1   fbn fbx vdd vdd pmos_lvt l=20n nfin=1",
            "Non1   fbn fbx 0   0   nmos_lvt l=20n nfin=4",
            "Nop2   fb  fbn vdd vdd pmos_lvt l=20n nfin=4",
            "Non2   fb  fbn 0   0   nmos_lvt l=20n nfin=4"]


def sampler_fit(setup):
    """Skew fb - ref at the pins where the decision flips, and clock-to-q.

    Each short cycle places fb at the next skew of SAMPLER_SKEWS against
    ref, with ref through the reference driver, fb through the divider's
    output stage, and both loaded by the PFD and the logic inputs.
    """
    vdd = setup["vdd"]
    count = SAMPLER_SKEWS.size
    edges = [1.0e-9 + index * SAMPLER_CYCLE for index in range(count)]
    stop = edges[-1] + SAMPLER_CYCLE
    ramp = 20e-12

    def clock(shifts):
        # inverted, because one kit inverter follows each source
        points = [(0.0, vdd)]
        for edge, shift in zip(edges, shifts):
            rise = edge + shift
            points += [(rise - ramp, vdd), (rise, 0.0), (rise + SAMPLER_CYCLE / 2 - ramp, 0.0),
                       (rise + SAMPLER_CYCLE / 2, vdd)]
        return pwl(points)

    # Source-level shifts; the pin skew of every cycle is measured.
    lines = header(setup, f"gorelock model sampler, {count} skews") + supplies(setup)
    lines += ["* ref through the reference driver",
              f"Vref   ref_n 0 {clock([0.0] * count)}",
              "Xrefa  0 vlog ref_n refb INVx2_ASAP7_75t_R",
              "Xrefb  0 vlog refb ref_m INVx2_ASAP7_75t_R",
              "Xrefc  0 vlog ref_m ref INVx2_ASAP7_75t_R",
              f"Vfb    fb_n 0 {clock(list(SAMPLER_SKEWS))}"] + fb_stage()
    lines += ["", "* sampler with the input gates of the PFD and the logic as loads",
              "Xsamp  ref fb early vdd 0 sampler",
              "Nprp   prl ref vdd vdd pmos_lvt l=20n nfin=2", "Nprn   prl ref 0 0 nmos_lvt l=20n nfin=3",
              "Npfp   pfl fb  vdd vdd pmos_lvt l=20n nfin=2", "Npfn   pfl fb  0 0 nmos_lvt l=20n nfin=3",
              "Xfbl   0 vlog fb fbl INVx1_ASAP7_75t_R",
              "Xerl   0 vlog early earlyl INVx1_ASAP7_75t_R", "",
              ".save v(ref) v(fb) v(early)", ".options method=trap",
              f".tran {SAMPLER_STEP:.3e} {stop:.6e} 0 {SAMPLER_STEP:.3e}", ".end", ""]
    wave = run(setup, "sampler", "\n".join(lines))
    return sampler_figures(wave["time"], wave["v(ref)"], wave["v(fb)"], wave["v(early)"], vdd, count)


def sampler_figures(t, ref_wave, fb_wave, early_wave, vdd, count):
    """Zero, resolution, clock-to-q and latency of a sampler run of `count`
    short cycles, each with its own fb - ref skew."""
    ref = measure.crossings(t, ref_wave, vdd / 2, "rise")
    fb = measure.crossings(t, fb_wave, vdd / 2, "rise")
    if ref.size != count or fb.size != count:
        raise MeasureError(f"{ref.size} ref and {fb.size} fb edges in the sampler run, {count} expected")
    skews = fb - ref
    decisions = np.interp(ref + 0.8 * SAMPLER_CYCLE, t, early_wave) > vdd / 2

    # early is asserted when fb leads
    order = np.argsort(skews)
    skews, decisions = skews[order], decisions[order]
    if not decisions[0] or decisions[-1]:
        raise MeasureError("the sampler does not call fb early at the earliest skew and late at the latest")
    flips = np.flatnonzero(decisions[:-1] != decisions[1:])
    if flips.size != 1:
        raise MeasureError(f"the sampler decision flips {flips.size} times across the skew sweep")
    zero = float((skews[flips[0]] + skews[flips[0] + 1]) / 2)

    # clock to q, both edges of early
    delays = []
    for direction in ("rise", "fall"):
        for out in measure.crossings(t, early_wave, vdd / 2, direction):
            before = ref[ref < out]
            if before.size and out - before[-1] < SAMPLER_CYCLE / 2:
                delays.append(out - before[-1])
    if not delays:
        raise MeasureError("early never changed in the sampler run")
    clk_to_q = float(max(delays))
    return {"sampler_offset_s": zero, "resolution_s": float(skews[flips[0] + 1] - skews[flips[0]]),
            "clk_to_q_s": clk_to_q, "sampler_latency_cycles": 1 + int(clk_to_q * F_REF)}


# -----------------------------------------------------------------------------
# Divider: delay and fb pulse
# -----------------------------------------------------------------------------

# The TSPC chain takes about ten Newton iterations a time point, so the
# divider runs at the shortest ratio and a fast clock, and stops once its
# first fb pulse after reset has ended. A step over 2.5 ps ends in "timestep
# too small" in the kit clock driver at ff and -40 C.
DIVIDER_RATIO = 10
DIVIDER_CLOCK = 6e9
DIVIDER_STEP  = 2.5e-12
DIVIDER_SPAN  = 18


def divider_fit(setup):
    """Delay from the clock edge to fb and the fb high time in clock periods."""
    vdd = setup["vdd"]
    period = 1.0 / DIVIDER_CLOCK
    release = 2.25 * period
    stop = release + DIVIDER_SPAN * period
    # The dynamic flops have no unique operating point with the clock
    # stopped, so the supplies ramp up from zero.
    lines = header(setup, "gorelock model divider", ["divider.sp"])
    lines += ["* supplies", f"Vdd    vdd  0 pwl(0 0 50p {vdd})", f"Vlog   vlog 0 pwl(0 0 50p {vdd})", ""]
    lines += ["* clock through kit drivers, the ring's edge rate",
              f"Vck    ck_n 0 pulse({vdd} 0 {period / 2:.4e} 10p 10p {period / 2 - 10e-12:.4e} {period:.4e})",
              "Xck1   0 vlog ck_n ckb INVx2_ASAP7_75t_R", "Xck2   0 vlog ckb clk INVx4_ASAP7_75t_R",
              "* reset released between two clock edges"
              , f"Vrst   rst_n 0 pwl(0 0 {release:.4e} 0 {release + 10e-12:.4e} {vdd})",
              "Xrst   0 vlog rst_n rst INVx1_ASAP7_75t_R"]
    lines += code_sources(vdd, "ratio", 5, [DIVIDER_RATIO], [0.0])
    lines += ["", "* divider with its fb loads: PFD, sampler and logic",
              "Xdiv   clk ratio4 ratio3 ratio2 ratio1 ratio0 rst fb vdd 0 divider",
              "Xlf1   0 vlog fb fbl1 INVx1_ASAP7_75t_R", "Xlf2   0 vlog fb fbl2 INVx1_ASAP7_75t_R",
              "Xlf3   0 vlog fb fbl3 INVx1_ASAP7_75t_R", "",
              ".save v(clk) v(fb)", ".options method=trap",
              f".tran 1e-12 {stop:.6e} 0 {DIVIDER_STEP:.3e}", ".end", ""]
    wave = run(setup, "divider", "\n".join(lines))
    return divider_figures(wave["time"], wave["v(clk)"], wave["v(fb)"], vdd, release, DIVIDER_CLOCK)


def divider_figures(t, clk_wave, fb_wave, vdd, release, clock):
    """Clock-to-fb delay, fb high time in clock periods and the clock
    periods from the reset release to the first fb edge."""
    clk = measure.crossings(t, clk_wave, vdd / 2, "rise")
    rise = measure.crossings(t, fb_wave, vdd / 2, "rise")
    fall = measure.crossings(t, fb_wave, vdd / 2, "fall")
    rise = rise[rise > release]
    if rise.size < 1:
        raise MeasureError("no fb edge after the divider's reset")
    fall = fall[fall > rise[0]]
    if fall.size == 0:
        raise MeasureError("fb does not fall after its first edge")
    before = clk[(clk < rise[0]) & (clk > release)]
    if before.size == 0:
        raise MeasureError("no clock edge between the reset release and the first fb edge")
    delay = float(rise[0] - before[-1])
    if delay >= 1.0 / clock:
        raise MeasureError(f"fb follows its clock edge by {delay * 1e12:.1f} ps, more than a period")
    return {"divider_delay_s": delay, "fb_high_cycles": float((fall[0] - rise[0]) * clock),
            "latency_cycles": int(round((rise[0] - release) * clock))}


# -----------------------------------------------------------------------------
# Band table for the logic bench
# -----------------------------------------------------------------------------

RECORD_SLACK = 0.6


def band_ends(setup, tau):
    """Frequencies of every band at DAC 0 and DAC 4095, vctrl at vref, each
    code in its own run with the bands stepped."""
    ends = {}
    for code in (0, DAC_FULL):
        order = list(range(BAND_COUNT - 1, -1, -1))
        settle = max(BAND_SWITCH[0], SETTLE_TAUS * tau)
        corner = setup.get("corner", "tt")
        segments = [(band, code, 0.0) + window_of((settle, FIRST[1]), RECORD_SLACK * nominal(band, code, corner=corner))
                    for band in order]
        found, _, _ = segment_values(dict(setup, target=nominal(order[0], code, corner=corner)), f"bands_{code}",
                                     segments, tau)
        ends[code] = dict(zip(order, found))
    return [ends[0][band] for band in range(BAND_COUNT)], [ends[DAC_FULL][band] for band in range(BAND_COUNT)]


# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------

def fit_corner(setup, ratios, record=False, made_by=""):
    """Parameters of the loop model at the corner of `setup`, and the bench
    figures that are not parameters."""
    from .model import Parameters

    cpu = {}

    def timed(name, function, *arguments):
        start = spice.cpu_seconds()
        result = function(*arguments)
        cpu[name] = spice.cpu_seconds() - start
        return result

    oscillator = timed("oscillator", oscillator_fit, setup, ratios)
    icp, up, down = timed("pump", pump_fit, setup)
    ota = timed("ota", ota_fit, setup)
    sampler = timed("sampler", sampler_fit, setup)
    divider = timed("divider", divider_fit, setup)
    pulse_error, pulse_charge = timed("ota_pulse", ota_pulse, setup, icp, ota["r_ohm"])

    low, high = [None] * BAND_COUNT, [None] * BAND_COUNT
    if record:
        low, high = timed("bands", band_ends, setup, next(iter(oscillator.values()))["tau_s"])

    def table(name):
        return {ratio: oscillator[ratio][name] for ratio in ratios}

    params = Parameters(
        corner=setup.get("corner", ""), f_ref=F_REF, vdd=setup["vdd"],
        band_low=low, band_high=high, band=table("band"), code=table("code"),
        frequency=table("frequency"), kdac=table("kdac"), kv=table("kv"),
        icp=icp, r_ohm=ota["r_ohm"], r_linear=ota["r_linear"], c_ripple_f=ota["c_ripple_f"],
        sampler_offset_s=sampler["sampler_offset_s"],
        sampler_latency_cycles=sampler["sampler_latency_cycles"],
        divider_delay_s=divider["divider_delay_s"], fb_high_periods=divider["fb_high_cycles"],
        made_by=made_by,
        notes={"wire_cap_f": setup.get("wire_cap"), "icp_up_a": up, "icp_down_a": down,
               "r_dc_ohm": float(ota["r_dc_ohm"]), "ota_rest_v": ota["rest_v"],
               "c_ripple_high_f": ota["c_high_f"], "sampler_clk_to_q_s": sampler["clk_to_q_s"],
               "sampler_resolution_s": sampler["resolution_s"], "divider_latency_cycles": divider["latency_cycles"],
               "oscillator_tau_s": next(iter(oscillator.values()))["tau_s"],
               "preset_error_ppm": {ratio: oscillator[ratio]["error_ppm"] for ratio in ratios},
               "ota_pulse_error_pct": pulse_error, "ota_pulse_charge_c": pulse_charge, "cpu_s": cpu})
    return params

# =============================================================================
# noise.py    jitter estimate by source at the lock point
# =============================================================================
import json
import math
import resource
from pathlib import Path

import numpy as np

from . import fit, measure, model, spice
from .measure import MeasureError

# band
F_LOW               = 1e6
F_HIGH              = 125e6
SAMPLER_LOW         = 1e5
GRID_POINTS         = 57

# kicks
KICKS               = 20
KICK_SPACING        = 2         # ring periods
KICK_CHARGE         = 0.5e-15
KICK_HALF_WIDTH     = 3e-12
KICK_SETTLE         = 1.5e-9
KICK_GUARD          = 1.0       # periods after a kick left out of the fit
KICK_STRIDE         = 7         # phase order, coprime with KICKS
KICK_RESIDUAL       = 1e-3      # periods rms, largest fit residual taken
DRIFT_ORDER         = 3
STEPS_PER_PERIOD    = 80

# noise runs
NOISE_PHASES        = 16
NOISE_START         = 0.9e5
NOISE_STOP          = 2.0e8
NOISE_PER_DECADE    = 8
STAGES              = 4

# edges outside the ring
REFERENCE_FLOOR_DBC = -150.0

# PFD reset pulse
RESET_SKEWS         = (0.0, -3e-12, 3e-12)     # fb - ref at the sources
RESET_CYCLE         = 0.4e-9
RESET_START         = 0.2e-9
RESET_STEP          = 2e-12
RESET_RAMP          = 20e-12

# limit cycle
LIMIT_CYCLES        = 1280
LIMIT_SKIP          = 256
LIMIT_SEED          = 7
SIGMA_PASSES        = 6

SOURCES = ("ring", "ring_bias_dac", "pump_ota", "limit_cycle", "divider_pfd_sampler", "reference")


# -----------------------------------------------------------------------------
# Spectra and integration
# -----------------------------------------------------------------------------

def _spectrum(frequency, values, name):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 2:
        raise MeasureError(f"{name}: frequency and values must be equal-length lists of at least 2")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{name}: a value is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{name}: frequencies must be positive and rising")
    if np.any(values < 0):
        raise MeasureError(f"{name}: a power density is negative")
    return frequency, values


def grid(low=F_LOW, high=F_HIGH, points=GRID_POINTS):
    return np.geomspace(low, high, points)


def resample(frequency, values, onto, name="spectrum"):
    """Log-log interpolation of a density onto other frequencies inside its span."""
    frequency, values = _spectrum(frequency, values, name)
    onto = np.asarray(onto, dtype=float)
    if onto.min() < frequency[0] * (1 - 1e-9) or onto.max() > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{name}: {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover "
                           f"{onto.min():.3g} to {onto.max():.3g} Hz")
    floor = np.maximum(values, 1e-300)
    return np.exp(np.interp(np.log(onto), np.log(frequency), np.log(floor)))


def integrate(frequency, density, low=F_LOW, high=F_HIGH):
    """Integral of a one-sided density from low to high, each interval taken
    as a power law between its ends."""
    frequency, density = _spectrum(frequency, density, "density")
    if low >= high:
        raise MeasureError(f"empty band {low:g} to {high:g} Hz")
    inside = frequency[(frequency > low) & (frequency < high)]
    points = np.concatenate([[low], inside, [high]])
    values = resample(frequency, density, points)
    total = 0.0
    for f0, f1, s0, s1 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        # a near-zero end, as a periodogram can have, makes the power law overflow
        if min(s0, s1) <= 1e-9 * max(s0, s1, 1e-300):
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def rms_jitter(frequency, timing_density, low=F_LOW, high=F_HIGH):
    """RMS timing jitter (s) from a one-sided timing density (s^2/Hz)."""
    return math.sqrt(integrate(frequency, timing_density, low, high))


def dbc_to_timing(dbc, carrier):
    """Single-sideband phase noise (dBc/Hz) to a one-sided timing density."""
    dbc = np.asarray(dbc, dtype=float)
    if not np.all(np.isfinite(dbc)):
        raise MeasureError("phase noise is not finite")
    return 2 * 10 ** (dbc / 10) / (2 * math.pi * carrier) ** 2


def timing_to_dbc(density, carrier):
    density = np.asarray(density, dtype=float)
    return 10 * np.log10(np.maximum(density, 1e-300) * (2 * math.pi * carrier) ** 2 / 2)


def total(parts):
    """Root sum of squares of uncorrelated rms jitters, by name."""
    if not parts:
        raise MeasureError("no jitter source")
    for name, value in parts.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value) or value < 0:
            raise MeasureError(f"jitter of {name} is {value!r}")
    return math.sqrt(sum(value**2 for value in parts.values()))


# -----------------------------------------------------------------------------
# Loop shaping
# -----------------------------------------------------------------------------

def oscillator_shaping(loop):
    """|1 / (1 + L)|^2, from a ring disturbance to the output."""
    return np.abs(1.0 / (1.0 + np.asarray(loop))) ** 2


def input_shaping(loop):
    """|L / (1 + L)|^2, from an edge at the PFD to the output in time units
    (N^2 |H|^2 in phase units at the output carrier)."""
    loop = np.asarray(loop)
    return np.abs(loop / (1.0 + loop)) ** 2


def ripple_shaping(params, ratio, frequency, loop):
    """|Z Kv / (N f_ref s (1 + L))|^2 in s^2 per A^2, from a current into
    the ripple node to the output timing."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    impedance = params.r_ohm / (1 + s * params.r_ohm * params.c_ripple_f)
    gain = impedance * params.kv[ratio] / (ratio * params.f_ref * s)
    return np.abs(gain / (1.0 + np.asarray(loop))) ** 2


# -----------------------------------------------------------------------------
# Impulse sensitivity from kicked edges
# -----------------------------------------------------------------------------

def kick_shifts(edge_sets, kicks, period, guard=KICK_GUARD, order=DRIFT_ORDER, tau=None):
    """Time shift (s, later positive) that each kick leaves on the edges.

    Every series of edges is fitted at once as its own offset, a common
    period, a polynomial drift in time, with tau an exponential settling
    of the bias, and a step at each kick. Edges within `guard` periods
    after a kick are left out, because the waveform is still recovering
    there.
    """
    kicks = np.sort(np.asarray(kicks, dtype=float))
    if kicks.size == 0:
        raise MeasureError("no kick")
    if not np.all(np.isfinite(kicks)) or not math.isfinite(period) or period <= 0:
        raise MeasureError("kick times or period not finite")
    sets = [np.asarray(item, dtype=float) for item in edge_sets]
    if not sets or any(item.ndim != 1 or item.size < 2 for item in sets):
        raise MeasureError("every edge series needs at least 2 edges")
    begin, end = min(item[0] for item in sets), max(item[-1] for item in sets)
    if kicks[0] <= begin + period or kicks[-1] >= end - (guard + 1) * period:
        raise MeasureError("the kicks do not lie inside the edges")

    # in periods from the first edge, to keep the columns of one size
    rows, times = [], []
    for index, edges in enumerate(sets):
        if np.any(np.diff(edges) <= 0):
            raise MeasureError(f"edge series {index} is not rising")
        periods = np.diff(edges) / period
        if np.any(np.abs(periods - 1) > 0.25):
            raise MeasureError(f"edge series {index} skips or doubles an edge")
        count = np.round((edges - edges[0]) / period)
        near = np.zeros(edges.size, dtype=bool)
        for kick in kicks:
            near |= (edges > kick) & (edges < kick + guard * period)
        keep = ~near
        scaled = (edges[keep] - begin) / (end - begin)
        offsets = np.zeros((keep.sum(), len(sets)))
        offsets[:, index] = 1.0
        drift = [scaled**k for k in range(2, order + 1)]
        if tau:
            drift.append(np.exp(-(edges[keep] - begin) / tau))
        steps = (edges[keep][:, None] > kicks[None, :]).astype(float)
        rows.append(np.column_stack([offsets, count[keep]] + drift + [steps]))
        times.append((edges[keep] - begin) / period)
    matrix, target = np.vstack(rows), np.concatenate(times)
    if matrix.shape[0] < matrix.shape[1] + len(sets):
        raise MeasureError("too few edges for the kicks")
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("the kicks cannot be told apart from the edges")
    residual = math.sqrt(float(np.mean((matrix @ solution - target) ** 2)))
    if residual > KICK_RESIDUAL:
        raise MeasureError(f"the kicked edges fit to {residual:.2g} periods rms, over {KICK_RESIDUAL:g}")
    return solution[-kicks.size:] * period


def kick_phases(reference_edges, kicks):
    """Phase (0 to 1) of each kick from the last reference edge before it."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    phases = []
    for kick in np.sort(np.asarray(kicks, dtype=float)):
        index = np.searchsorted(reference_edges, kick) - 1
        if index < 0 or index + 1 >= reference_edges.size:
            raise MeasureError("a kick lies outside the reference edges")
        span = reference_edges[index + 1] - reference_edges[index]
        phases.append((kick - reference_edges[index]) / span)
    return np.array(phases)


def periodic(phases, values, query):
    """Linear interpolation of a function of phase, periodic over 0 to 1."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    return np.interp(np.mod(query, 1.0), np.concatenate([phases - 1, phases, phases + 1]),
                     np.tile(values, 3))


# -----------------------------------------------------------------------------
# Ring: kicked transient
# -----------------------------------------------------------------------------

STAGE_NODES = ("xring.p3", "xring.n3", "outp", "outn")
RING_NODES  = ("outp", "outn", "xring.p1", "xring.n1", "xring.p2", "xring.n2", "xring.p3", "xring.n3")


def _codes(vdd, params, ratio):
    lines = ["* codes through kit drivers"]
    lines += fit.code_sources(vdd, "band", 3, [params.band[ratio]], [0.0], strong=(2,))
    lines += fit.code_sources(vdd, "dac", 12, [params.code[ratio]], [0.0])
    return lines + [""]


def kick_schedule(period):
    """Kick times and signs. A uniform shift from every kick would look like
    a change of period, and a shift that grows with phase like a drift, so
    the signs alternate and the phases are visited out of order."""
    index = np.arange(KICKS)
    phases = ((index * KICK_STRIDE) % KICKS + 0.5) / KICKS
    return KICK_SETTLE + period * (KICK_SPACING * index + phases), np.where(index % 2, -1.0, 1.0)


def kick_deck(setup, params, ratio):
    """The ring with bias, ring bias and DAC at the lock codes, and KICKS
    charge kicks into outp spread over one period."""
    vdd = setup["vdd"]
    period = 1.0 / params.frequency[ratio]
    step = period / STEPS_PER_PERIOD
    kicks, signs = kick_schedule(period)
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    height = KICK_CHARGE / KICK_HALF_WIDTH
    points = [(0.0, 0.0)]
    for kick, sign in zip(kicks, signs):
        points += [(kick - KICK_HALF_WIDTH, 0.0), (kick, sign * height), (kick + KICK_HALF_WIDTH, 0.0)]
    initial = {"outp": 0.0, "outn": vdd, "lcb": vdd, "lck": 0.0, "lnand": 0.0, "lstk": 0.0}
    lines = fit.header(setup, f"gorelock ring impulse sensitivity, {KICKS} kicks", ["ring.sp"])
    lines += ["* supplies", f"Vdd    vdd  0 {vdd}", f"Vlog   vlog 0 {vdd}", ""]
    lines += fit.oscillator_core(setup) + _codes(vdd, params, ratio)
    lines += ["Xring  outp outn band2 band1 band0 stby pbias nbias vdd 0 ring", ""]
    lines += fit.load_lines()
    lines += ["* charge kicks into outp", f"Ikick  0 outp {fit.pwl(points)}", "",
              ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()),
              ".nodeset v(iband)=0.3 v(iv2i)=0.3 v(idac)=0.2 v(isum)=0.4 v(pbias)=0.4 v(nbias)=0.3",
              ".save " + " ".join(f"v({node})" for node in RING_NODES) + " v(pbias) v(nbias)",
              fit.OSCILLATOR_OPTIONS, f".tran {step:.3e} {stop:.6e} 0 {step:.3e}", ".end", ""]
    return "\n".join(lines), kicks, signs


def ring_isf(setup, params, ratio):
    """ISF of outp (s of edge shift per C), snapshots of the output stage
    at NOISE_PHASES phases, and the levels of pbias and nbias."""
    text, kicks, signs = kick_deck(setup, params, ratio)
    wave = fit.run(setup, "noise_kicks", text)
    missing = [f"v({node})" for node in RING_NODES + ("pbias", "nbias") if f"v({node})" not in wave]
    if missing:
        raise MeasureError("noise_kicks: no " + ", ".join(missing) + " in the raw file")
    t, vdd = wave["time"], setup["vdd"]
    period = 1.0 / params.frequency[ratio]

    # both edges of every ring node, outp rising first as the phase reference
    series = []
    for node in RING_NODES:
        v = wave[f"v({node})"]
        series += [fit.rising_edges(t, v, vdd / 2), fit.rising_edges(t, vdd - v, vdd / 2)]
    series = [edges[edges > KICK_SETTLE - 3 * period] for edges in series]
    measured = float(np.median(np.diff(series[0])))
    if abs(measured / period - 1) > 0.02:
        raise MeasureError(f"noise_kicks: the ring runs at {1e-9 / measured:.4f} GHz, "
                           f"not near the fitted {1e-9 / period:.4f} GHz")
    shifts = kick_shifts(series, kicks, measured, tau=params.notes.get("oscillator_tau_s"))
    phases = kick_phases(series[0], kicks)

    # stage levels over the last period before the first kick
    before = series[0][series[0] < kicks[0] - KICK_HALF_WIDTH]
    start = before[-2]
    at = start + (before[-1] - start) * np.arange(NOISE_PHASES) / NOISE_PHASES
    snapshots = [{node: float(np.interp(time, t, wave[f"v({node})"])) for node in STAGE_NODES} for time in at]
    quiet = (t > start) & (t < before[-1])
    levels = {node: float(np.mean(wave[f"v({node})"][quiet])) for node in ("pbias", "nbias")}
    return {"phases": phases, "isf": shifts / (signs * KICK_CHARGE), "period": measured,
            "snapshot_phases": np.arange(NOISE_PHASES) / NOISE_PHASES, "snapshots": snapshots, "levels": levels}


# -----------------------------------------------------------------------------
# Ring: device noise at held phases
# -----------------------------------------------------------------------------

def _noise_lines(output, source, name):
    span = f"dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}"
    # The spectra are in the first of the two plots that noise makes.
    return [f"noise {output} {source} {span}", "setplot noise1",
            f"wrdata {name}.dat onoise_spectrum inoise_spectrum", "destroy all"]


def read_noise(folder, name):
    """(frequency, output density^2, input density^2) of one noise run."""
    table = measure.read_wrdata(Path(folder) / f"{name}.dat", ["onoise_spectrum", "inoise_spectrum"])
    frequency = next(iter(table.values()))
    output, referred = table["onoise_spectrum"], table["inoise_spectrum"]
    if np.iscomplexobj(output) or np.iscomplexobj(referred):
        raise MeasureError(f"{name}: complex noise spectrum")
    _spectrum(frequency, output**2, name)
    return frequency, output**2, referred**2


def stage_deck(setup, params, ratio, isf):
    """The output stage held at each snapshot, with the short-circuit noise
    currents of outp and outn and of their sum."""
    vdd = setup["vdd"]
    first = isf["snapshots"][0]
    lines = fit.header(setup, f"gorelock ring stage noise, {NOISE_PHASES} phases")
    lines += ["* supplies", f"Vdd    vdd  0 {vdd}", f"Vlog   vlog 0 {vdd}", ""]
    lines += fit.code_sources(vdd, "band", 3, [params.band[ratio]], [0.0], strong=(2,))
    lines += ["", "* stage inputs, outputs and bias held",
              f"Vinp   inp  0 {first['xring.p3']:.6g}", f"Vinn   inn  0 {first['xring.n3']:.6g}",
              f"Voutp  outp 0 dc {first['outp']:.6g} ac 1", f"Voutn  outn 0 dc {first['outn']:.6g} ac 1",
              f"Vpb    pbias 0 {isf['levels']['pbias']:.6g}", f"Vnb    nbias 0 {isf['levels']['nbias']:.6g}",
              "Vstop  stop 0 0",
              "Xstage inp inn outp outn band2 band1 band0 stop pbias nbias vdd 0 ring_stage", "",
              "* output currents as voltages",
              "Hsp    sp 0 Voutp 1", "Hsn    sn 0 Voutn 1", "Hsm    sm 0 Voutn -1", "",
              fit.BIAS_OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, snapshot in enumerate(isf["snapshots"]):
        lines += [f"alter vinp = {snapshot['xring.p3']:.6g}", f"alter vinn = {snapshot['xring.n3']:.6g}",
                  f"alter voutp dc = {snapshot['outp']:.6g}", f"alter voutn dc = {snapshot['outn']:.6g}"]
        lines += _noise_lines("v(sp)", "voutp", f"stage{index}_p")
        lines += _noise_lines("v(sn)", "voutn", f"stage{index}_n")
        lines += _noise_lines("v(sp,sm)", "voutp", f"stage{index}_s")
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def weighted_density(h_p, h_n, s_p, s_n, s_sum):
    """Density of h_p i_p + h_n i_n from the densities of i_p, i_n and i_p + i_n."""
    cross = 0.5 * (np.asarray(s_sum) - np.asarray(s_p) - np.asarray(s_n))
    return np.maximum(h_p**2 * np.asarray(s_p) + h_n**2 * np.asarray(s_n) + 2 * h_p * h_n * cross, 0.0)


def ring_density(isf, tables):
    """Fractional frequency density (1/Hz) of the ring from the ISF and, for
    each snapshot, (frequency, S_p, S_n, S_sum) of the held stage."""
    if len(tables) != len(isf["snapshot_phases"]):
        raise MeasureError(f"{len(tables)} noise tables for {len(isf['snapshot_phases'])} phases")
    frequency = tables[0][0]
    densities = []
    for phase, (f, s_p, s_n, s_sum) in zip(isf["snapshot_phases"], tables):
        if f.shape != frequency.shape or not np.allclose(f, frequency):
            raise MeasureError("the noise runs have different frequencies")
        h_p = float(periodic(isf["phases"], isf["isf"], phase))
        h_n = float(periodic(isf["phases"], isf["isf"], phase + 0.5))
        densities.append(weighted_density(h_p, h_n, s_p, s_n, s_sum))
    return frequency, STAGES * np.mean(densities, axis=0)


def ring_noise(setup, params, ratio, isf):
    text = stage_deck(setup, params, ratio, isf)
    spice.run(text, setup["folder"], "noise_stage", minutes=setup.get("minutes", 20))
    tables = []
    for index in range(NOISE_PHASES):
        parts = [read_noise(setup["folder"], f"stage{index}_{kind}") for kind in ("p", "n", "s")]
        tables.append((parts[0][0], parts[0][1], parts[1][1], parts[2][1]))
    return ring_density(isf, tables)


# -----------------------------------------------------------------------------
# Ring bias, DAC and bias
# -----------------------------------------------------------------------------

def bias_deck(setup, params, ratio, isf):
    """Bias, ring bias and DAC at the lock code with vctrl held at vref, the
    ring's four stages held at one snapshot as the load of pbias and nbias."""
    vdd = setup["vdd"]
    first = isf["snapshots"][0]
    lines = fit.header(setup, "gorelock ring bias noise")
    lines += ["* supplies", f"Vdd    vdd  0 {vdd}", f"Vlog   vlog 0 {vdd}", ""]
    lines += fit.oscillator_core(setup, "dc 0 ac 1") + _codes(vdd, params, ratio)
    lines += ["* stages held as loads",
              f"Vinp   inp  0 {first['xring.p3']:.6g}", f"Vinn   inn  0 {first['xring.n3']:.6g}",
              f"Voutp  outp 0 {first['outp']:.6g}", f"Voutn  outn 0 {first['outn']:.6g}"]
    lines += [f"Xstage{k} inp inn outp outn band2 band1 band0 stby pbias nbias vdd 0 ring_stage"
              for k in range(1, STAGES + 1)]
    lines += ["", ".nodeset v(iband)=0.3 v(iv2i)=0.3 v(idac)=0.2 v(isum)=0.4 v(pbias)=0.4 v(nbias)=0.3",
              fit.BIAS_OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames",
              "ac lin 1 1e3 1e3", "let gp = real(v(pbias))", "let gn = real(v(nbias))",
              'echo "gain_pbias = $&gp"', 'echo "gain_nbias = $&gn"', "destroy all"]
    lines += _noise_lines("v(pbias)", "vctrl", "bias_p")
    lines += _noise_lines("v(nbias)", "vctrl", "bias_n")
    lines += _noise_lines("v(pbias,nbias)", "vctrl", "bias_d")
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def bias_density(kv, carrier, gain_p, gain_n, s_p, s_n, s_difference):
    """Fractional frequency density of pbias and nbias noise, each referred
    to vctrl by its own DC gain and given half of Kv."""
    if gain_p == 0 or gain_n == 0:
        raise MeasureError("vctrl does not reach pbias or nbias")
    cross = 0.5 * (np.asarray(s_p) + np.asarray(s_n) - np.asarray(s_difference))
    referred = 0.25 * (np.asarray(s_p) / gain_p**2 + np.asarray(s_n) / gain_n**2
                       + 2 * cross / (gain_p * gain_n))
    return (kv / carrier) ** 2 * np.maximum(referred, 0.0)


def bias_noise(setup, params, ratio, isf):
    text = spice.run(bias_deck(setup, params, ratio, isf), setup["folder"], "noise_bias",
                     minutes=setup.get("minutes", 20))
    gains = measure.require_figures(text, ["gain_pbias", "gain_nbias"])
    parts = [read_noise(setup["folder"], f"bias_{kind}") for kind in ("p", "n", "d")]
    density = bias_density(params.kv[ratio], params.frequency[ratio], gains["gain_pbias"], gains["gain_nbias"],
                           parts[0][1], parts[1][1], parts[2][1])
    return parts[0][0], density, gains


# -----------------------------------------------------------------------------
# Pump and OTA resistor
# -----------------------------------------------------------------------------

def ripple_deck(setup, trim):
    """The ripple node with the pump off, then with both halves on, each
    giving the noise current into the node."""
    lines = fit.header(setup, "gorelock ripple node noise") + fit.supplies(setup)
    vdd = setup["vdd"]
    lines += ["* pump halves through kit drivers, both on",
              "Vupn   up_n  0 0", "Xupd   0 vlog up_n up INVx2_ASAP7_75t_R",
              f"Vupbn  upb_n 0 {vdd}", "Xupbd  0 vlog upb_n upb INVx2_ASAP7_75t_R",
              "Vdnn   dn_n  0 0", "Xdnd   0 vlog dn_n dn INVx2_ASAP7_75t_R",
              f"Vdnbn  dnb_n 0 {vdd}", "Xdnbd  0 vlog dnb_n dnb INVx2_ASAP7_75t_R"]
    lines += fit.ripple_node(setup, "up upb dn dnb", trim)
    lines += ["Itest  0 vctrl dc 0 ac 1", fit.NODESET, ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += _noise_lines("v(vctrl)", "itest", "ripple_on")
    lines += [f"alter vupn = {vdd}", "alter vupbn = 0", f"alter vdnn = {vdd}", "alter vdnbn = 0"]
    lines += _noise_lines("v(vctrl)", "itest", "ripple_off")
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def pump_ota_current(off, on, duty):
    """Noise current density into the ripple node: the OTA and idle pump
    always, the pump's own share while both halves conduct."""
    off, on = np.asarray(off, dtype=float), np.asarray(on, dtype=float)
    if not 0 <= duty <= 1:
        raise MeasureError(f"pump duty {duty!r}")
    return off + duty * np.maximum(on - off, 0.0)


def pump_ota_noise(setup, params, trim, reset_s):
    spice.run(ripple_deck(setup, trim), setup["folder"], "noise_ripple", minutes=setup.get("minutes", 20))
    frequency, _, on = read_noise(setup["folder"], "ripple_on")
    _, _, off = read_noise(setup["folder"], "ripple_off")
    return frequency, pump_ota_current(off, on, reset_s * params.f_ref)


# -----------------------------------------------------------------------------
# PFD reset pulse
# -----------------------------------------------------------------------------

def reset_deck(setup, trim):
    """The PFD with ref and fb through their drivers, one cycle at each of
    RESET_SKEWS, its outputs on the pump switches of the ripple node."""
    vdd = setup["vdd"]
    edges = [RESET_START + index * RESET_CYCLE for index in range(len(RESET_SKEWS))]
    stop = edges[-1] + RESET_CYCLE

    # inverted, because the drivers invert
    def clock(shifts):
        points = [(0.0, vdd)]
        for edge, shift in zip(edges, shifts):
            rise = edge + shift
            points += [(rise - RESET_RAMP, vdd), (rise, 0.0), (rise + RESET_CYCLE / 2 - RESET_RAMP, 0.0),
                       (rise + RESET_CYCLE / 2, vdd)]
        return fit.pwl(points)

    lines = fit.header(setup, f"gorelock PFD reset pulse, {len(RESET_SKEWS)} cycles") + fit.supplies(setup)
    lines += ["* ref through the reference driver",
              f"Vref   ref_n 0 {clock([0.0] * len(edges))}",
              "Xrefa  0 vlog ref_n refb INVx2_ASAP7_75t_R",
              "Xrefb  0 vlog refb ref_m INVx2_ASAP7_75t_R",
              "Xrefc  0 vlog ref_m ref INVx2_ASAP7_75t_R",
              f"Vfb    fb_n 0 {clock(RESET_SKEWS)}"] + fit.fb_stage()
    lines += ["", "Xpfd   ref fb 0 up upb dn dnb vdd 0 pfd", ""]
    lines += fit.ripple_node(setup, "up upb dn dnb", trim)
    # The flop nodes have no unique operating point with the clocks low, so
    # they start idle.
    lines += [".ic v(xpfd.xr)={0} v(xpfd.yr)={0} v(xpfd.xf)={0} v(xpfd.yf)={0}".format(vdd), fit.NODESET,
              ".save v(ref) v(up) v(dn)", ".options method=trap",
              f".tran {RESET_STEP:.3e} {stop:.6e} 0 {RESET_STEP:.3e}", ".end", ""]
    return "\n".join(lines)


def reset_overlaps(t, up, dn, level, count):
    """Time (s) for which up and dn are both above level, in each of the
    `count` pulses of the run."""
    rises = [measure.crossings(t, wave, level, "rise") for wave in (up, dn)]
    falls = [measure.crossings(t, wave, level, "fall") for wave in (up, dn)]
    for name, rise, fall in zip(("up", "dn"), rises, falls):
        if rise.size != count or fall.size != count:
            raise MeasureError(f"{rise.size} rising and {fall.size} falling {name} edges, {count} pulses expected")
        if np.any(fall <= rise) or np.any(rise[1:] <= fall[:-1]):
            raise MeasureError(f"the {name} edges do not pair into pulses")
    overlaps = np.minimum(falls[0], falls[1]) - np.maximum(rises[0], rises[1])
    if np.any(overlaps <= 0):
        raise MeasureError("up and dn do not overlap in every pulse")
    return overlaps


def reset_pulse(setup, trim):
    """Mean overlap of up and dn over the cycles of RESET_SKEWS (s)."""
    wave = fit.run(setup, "noise_reset", reset_deck(setup, trim))
    missing = [name for name in ("v(up)", "v(dn)") if name not in wave]
    if missing:
        raise MeasureError("noise_reset: no " + ", ".join(missing) + " in the raw file")
    overlaps = reset_overlaps(wave["time"], wave["v(up)"], wave["v(dn)"], setup["vdd"] / 2, len(RESET_SKEWS))
    return float(np.mean(overlaps))


# -----------------------------------------------------------------------------
# Limit cycle
# -----------------------------------------------------------------------------

def plant_timing(params, ratio, trim, sigma, cycles, integral, constants, seed=LIMIT_SEED):
    """Ring timing error (s, late positive) at each reference edge of a
    locked run of the per-cycle model, the integral path running or held."""
    band = params.band[ratio]
    lock = model.lock_code(params, ratio)
    preset = min(max(round(lock), 0), model.DAC_FULL)
    plant = model.Plant(params, ratio, seed, sigma)
    accumulator = model.Accumulator(constants)
    accumulator.load(preset, constants["LAST_GEAR"])
    plant.place_feedback(0.0, band, preset, trim)
    latency = params.sampler_latency_cycles
    decisions, phases = [], []
    for _ in range(cycles):
        if integral and len(decisions) >= latency:
            accumulator.clock(decisions[-latency])
        _, early = plant.step(band, accumulator.dac, trim, 1, 0, 0)
        decisions.append(early)
        phases.append(plant.phase)
    phases = np.asarray(phases)
    return (ratio * np.arange(1, cycles + 1) - phases) / (ratio * params.f_ref)


def sequence_density(values, rate):
    """One-sided density (s^2/Hz) of a sequence sampled at `rate`, its
    linear trend removed, by averaged Hann-windowed periodograms."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 64 or not np.all(np.isfinite(values)):
        raise MeasureError("the timing sequence is short or not finite")
    length = 256 if values.size >= 512 else values.size // 2
    window = np.hanning(length)
    spectra = []
    for start in range(0, values.size - length + 1, length // 2):
        piece = values[start:start + length]
        x = np.arange(length)
        piece = piece - np.polyval(np.polyfit(x, piece, 1), x)
        spectra.append(np.abs(np.fft.rfft(piece * window)) ** 2)
    density = 2 * np.mean(spectra, axis=0) / (rate * np.sum(window**2))
    frequency = np.fft.rfftfreq(length, 1.0 / rate)
    return frequency[1:], density[1:]


def limit_cycle(params, ratio, trim, sigma, constants, cycles=LIMIT_CYCLES, skip=LIMIT_SKIP):
    """Density of the timing that the integral path adds, running against
    held, with the same noise draws."""
    running = plant_timing(params, ratio, trim, sigma, cycles, True, constants)
    held = plant_timing(params, ratio, trim, sigma, cycles, False, constants)
    return sequence_density((running - held)[skip:], params.f_ref)


# -----------------------------------------------------------------------------
# Whole estimate
# -----------------------------------------------------------------------------

def combine(params, ratio, trim, spectra, edge_sigma, sampler_sigma=0.0, sigma_start=None):
    """Output timing densities by source on the jitter grid, and the timing
    noise that the sampler sees, found by iterating the bang-bang gain.

    spectra: ring and ring_bias_dac as (frequency, fractional frequency
    density), pump_ota as (frequency, current density into the ripple node).
    edge_sigma is the white rms timing noise of the divider and PFD edges,
    sampler_sigma that of the sampler alone.
    """
    wide = grid(SAMPLER_LOW, F_HIGH, 2 * GRID_POINTS)
    omega = 2 * math.pi * wide
    raw = {}
    for name in ("ring", "ring_bias_dac"):
        frequency, density = spectra[name]
        raw[name] = ("oscillator", resample(frequency, density, wide, name) / omega**2)
    frequency, current = spectra["pump_ota"]
    raw["pump_ota"] = ("ripple", resample(frequency, current, wide, "pump_ota"))
    raw["divider_pfd_sampler"] = ("input", np.full(wide.size, 2 * edge_sigma**2 / params.f_ref))
    raw["reference"] = ("input", np.full(wide.size, dbc_to_timing(REFERENCE_FLOOR_DBC, params.f_ref)))

    sigma = params.sampler_noise_s if sigma_start is None else sigma_start
    for _ in range(SIGMA_PASSES):
        loop = model.open_loop(params, ratio, trim, omega, noise_s=sigma)
        output, seen = {}, 0.0
        for name, (kind, density) in raw.items():
            if kind == "oscillator":
                output[name] = density * oscillator_shaping(loop)
                error = output[name]
            elif kind == "ripple":
                output[name] = density * ripple_shaping(params, ratio, wide, loop)
                error = output[name]
            else:
                output[name] = density * input_shaping(loop)
                error = density * oscillator_shaping(loop)
            seen += integrate(wide, error, SAMPLER_LOW, F_HIGH)
        new = math.sqrt(seen + sampler_sigma**2)
        if abs(new / sigma - 1) < 0.01:
            sigma = new
            break
        sigma = new
    return wide, output, sigma


def estimate(setup, params, ratio, trim, constants):
    """Jitter by source (s), the sampler's timing noise, the output phase
    noise by source and the intermediate figures, at the corner of setup.

    The estimate rests on these approximations:

    1. The ISF of outp is read from small charge kicks, and outn has the
       same ISF half a period later. Every stage is taken as the output
       stage, whose buffer loads make its ISF slightly smaller.
    2. Device noise at each phase is the stationary .noise of the output
       stage with its inputs and outputs held at their levels at that phase.
       The ISF squared times that noise, averaged over the cycle, is exact
       for white noise and an upper bound for flicker noise, since the mean
       of a square is never below the square of the mean.
    3. Ring bias, DAC and bias noise reach the ring as a slow modulation of
       pbias and nbias, which set the period in equal halves, with the
       fitted Kv as the gain.
    4. The pump adds its own noise only while both halves conduct, for the
       PFD reset pulse of every reference cycle. That pulse is simulated
       here on the transistor PFD loaded by the pump, as the mean overlap of
       up and dn over cycles with fb at RESET_SKEWS from ref.
    5. The loop is the linear phase-domain model (model.open_loop), with the
       bang-bang gain set by the timing noise that the sampler sees, which
       the estimate finds for itself. The limit cycle comes from the
       per-cycle model (model.Plant) at that noise, as the difference between
       runs with the integral path running and held.
    6. The divider and PFD edges (divider delay plus reset pulse) and the
       sampler (its clock-to-q) carry the white timing noise of the ring's
       stages over the same delay, the ring's density at 125 MHz taken as
       white.
    7. The reference has a flat floor of REFERENCE_FLOOR_DBC.
    """
    isf = ring_isf(setup, params, ratio)
    spectra = {"ring": ring_noise(setup, params, ratio, isf)}
    frequency, density, gains = bias_noise(setup, params, ratio, isf)
    spectra["ring_bias_dac"] = (frequency, density)
    reset_s = reset_pulse(setup, trim)
    spectra["pump_ota"] = pump_ota_noise(setup, params, trim, reset_s)

    # ring white timing noise for the delay of the other edge paths
    ring_f, ring_y = spectra["ring"]
    white = float(resample(ring_f, ring_y, [F_HIGH])[0])
    path = params.divider_delay_s + reset_s
    edge_sigma = math.sqrt(white * path / 2)
    if "sampler_clk_to_q_s" not in params.notes:
        raise MeasureError("the fit gave no sampler clock-to-q")
    sampler_sigma = math.sqrt(white * params.notes["sampler_clk_to_q_s"] / 2)

    wide, output, sigma = combine(params, ratio, trim, spectra, edge_sigma, sampler_sigma)
    cycle_f, cycle_density = limit_cycle(params, ratio, trim, sigma, constants)
    band = grid()
    jitter = {name: rms_jitter(wide, density) for name, density in output.items()}
    jitter["limit_cycle"] = rms_jitter(cycle_f, cycle_density, max(F_LOW, cycle_f[0]), F_HIGH) \
        if cycle_f[-1] >= F_HIGH * (1 - 1e-9) else None
    if jitter["limit_cycle"] is None:
        raise MeasureError("the limit cycle density does not reach 125 MHz")
    carrier = params.frequency[ratio]
    phase_noise = {name: timing_to_dbc(resample(wide, density, band), carrier).tolist()
                   for name, density in output.items()}
    inside = (cycle_f >= F_LOW) & (cycle_f <= F_HIGH)
    return {"jitter_s": {name: jitter[name] for name in SOURCES},
            "total_s": total({name: jitter[name] for name in SOURCES}),
            "sampler_sigma_s": sigma, "edge_sigma_s": edge_sigma, "pfd_reset_s": reset_s,
            "frequency_hz": band.tolist(), "phase_noise_dbc": phase_noise,
            "limit_cycle_hz": cycle_f[inside].tolist(),
            "limit_cycle_dbc": timing_to_dbc(cycle_density[inside], carrier).tolist(),
            "isf_phase": isf["phases"].tolist(), "isf_s_per_c": isf["isf"].tolist(),
            "ring_period_s": isf["period"], "bias_gains": gains, "carrier_hz": carrier,
            "corner": setup.get("corner", ""), "trim": trim, "ratio": ratio}


def write_json(result, path):
    Path(path).write_text(json.dumps(result, indent=1) + "\n")


def read_json(path):
    """A written estimate, checked for the fields the plot needs."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    needed = ("frequency_hz", "phase_noise_dbc", "jitter_s", "total_s", "limit_cycle_hz", "limit_cycle_dbc")
    if not isinstance(data, dict) or any(name not in data for name in needed):
        raise MeasureError(f"{path}: not a jitter estimate")
    for name in SOURCES:
        if name not in data["jitter_s"]:
            raise MeasureError(f"{path}: no jitter for {name}")
    return data


# -----------------------------------------------------------------------------
# Model bench figures
# -----------------------------------------------------------------------------

RATIO            = 20
CORNER           = "ss"
DEFAULT_WIRE_CAP = 0.15e-15


def runs_at(setup):
    """True at the slow corner with the default wire load, where the row is set."""
    wire = setup.get("wire_cap", DEFAULT_WIRE_CAP)
    return setup.get("corner") == CORNER and math.isclose(wire, DEFAULT_WIRE_CAP, rel_tol=1e-6)


def bench_figures(setup, params, constants):
    """(name, value) figures of the estimate at ratio 20, which is also
    written to jitter.json in the run folder."""
    if RATIO not in params.band:
        raise MeasureError(f"the jitter estimate needs ratio {RATIO} in the fit")
    start = spice.cpu_seconds()
    own = resource.getrusage(resource.RUSAGE_SELF)
    trim, _ = model.trim_code(params, RATIO, constants)
    result = estimate(setup, params, RATIO, trim, constants)
    margin = model.loop_figures(params, RATIO, trim, noise_s=result["sampler_sigma_s"])
    result["phase_margin_deg"] = margin["phase_margin_deg"]
    result["bandwidth_hz"] = margin["bandwidth_hz"]
    write_json(result, Path(setup["folder"]) / "jitter.json")
    after = resource.getrusage(resource.RUSAGE_SELF)
    cpu = (spice.cpu_seconds() - start + after.ru_utime + after.ru_stime - own.ru_utime - own.ru_stime)
    figures = [("jitter_rms_ps", result["total_s"] * 1e12)]
    figures += [(f"jitter_{name}_ps", result["jitter_s"][name] * 1e12) for name in SOURCES]
    figures += [("sampler_noise_estimate_ps", result["sampler_sigma_s"] * 1e12),
                (f"phase_margin_estimated_noise_n{RATIO}_deg", margin["phase_margin_deg"]),
                (f"bandwidth_estimated_noise_n{RATIO}_mhz", margin["bandwidth_hz"] / 1e6),
                ("cpu_jitter_s", cpu)]
    return figures

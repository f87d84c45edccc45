# =============================================================================
# model.py    phase-domain and per-cycle loop model
# =============================================================================
import json
import math
import re
from dataclasses import MISSING, asdict, dataclass, field, fields, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

BAND_COUNT     = 8
TRIM_COUNT     = 16
DAC_FULL       = 4095
RATIOS         = range(10, 21)
PACKAGE_NAMES  = ("ACC_WIDTH", "ACC_FRACTION", "LAST_GEAR", "DWELL", "COUNT_WINDOW",
                  "GAIN_WINDOW", "GAIN_DELTA", "TRIM_BASE", "GAIN_TARGET", "LOSS_RUN",
                  "LOSS_HOLDOFF")

# The sampler is linearised at this rms timing noise until the loop's own
# jitter estimate exists. It is the value the loop design assumed, and the
# margin is also given at half of it.
SAMPLER_NOISE_S = 1.0e-12
FC_DESIGN       = 11e6


# -----------------------------------------------------------------------------
# Logic constants
# -----------------------------------------------------------------------------

_LOCALPARAM = re.compile(r"^\s*localparam\s+int\s+([A-Z_][A-Z0-9_]*)\s*=\s*(.+?)\s*;\s*(//.*)?$")
_INTEGER    = re.compile(r"^-?\d+$")


def rtl_constants(path=ROOT / "rtl" / "gorelock_pkg.sv"):
    """The `localparam int NAME = value;` lines of the logic package."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    if not re.search(r"^\s*package\s+gorelock_pkg\s*;", text, re.MULTILINE):
        raise MeasureError(f"{path}: no package gorelock_pkg")

    constants = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if "localparam" not in line:
            continue
        match = _LOCALPARAM.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: garbled localparam: {line.strip()}")
        name, value = match.group(1), match.group(2).replace("_", "")
        if not _INTEGER.match(value):
            raise MeasureError(f"{path}:{number}: {name} is not a plain integer: {match.group(2)}")
        if name in constants:
            raise MeasureError(f"{path}:{number}: {name} is set twice")
        constants[name] = int(value)

    missing = [name for name in PACKAGE_NAMES if name not in constants]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return constants


# -----------------------------------------------------------------------------
# Parameters of one corner
# -----------------------------------------------------------------------------

@dataclass
class Parameters:
    corner:                 str
    f_ref:                  float
    vdd:                    float
    band_low:               list
    band_high:              list
    band:                   dict
    code:                   dict
    frequency:              dict
    kdac:                   dict
    kv:                     dict
    icp:                    list
    r_ohm:                  float
    r_linear:               dict
    c_ripple_f:             float
    sampler_offset_s:       float
    sampler_latency_cycles: int
    divider_delay_s:        float
    fb_high_periods:        float = None
    fb_high_s:              float = None
    sampler_noise_s:        float = SAMPLER_NOISE_S
    made_by:                str = ""
    notes:                  dict = field(default_factory=dict)

    def __post_init__(self):
        check(self)

    def to_json(self, path):
        data = asdict(self)
        for name in ("band", "code", "frequency", "kdac", "kv"):
            data[name] = {str(ratio): value for ratio, value in sorted(data[name].items())}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except OSError as error:
            raise MeasureError(f"{path}: {error.strerror or error}") from None
        except json.JSONDecodeError as error:
            raise MeasureError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise MeasureError(f"{path}: not a parameter set")
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls)
                    if item.default is MISSING and item.default_factory is MISSING}
        unknown = sorted(set(data) - names)
        missing = sorted(required - set(data))
        if unknown or missing:
            raise MeasureError(f"{path}: " + "; ".join(
                ([f"unknown {', '.join(unknown)}"] if unknown else [])
                + ([f"missing {', '.join(missing)}"] if missing else [])))
        for name in ("band", "code", "frequency", "kdac", "kv"):
            if not isinstance(data[name], dict):
                raise MeasureError(f"{path}: {name} is not a table by ratio")
            try:
                data[name] = {int(ratio): value for ratio, value in data[name].items()}
            except ValueError:
                raise MeasureError(f"{path}: {name} has a ratio that is not a whole number") from None
        try:
            return cls(**data)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None


def _finite(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise MeasureError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value) or (positive and value <= 0):
        raise MeasureError(f"{name} must be {'positive' if positive else 'finite'}, got {value!r}")
    return float(value)


def check(params):
    """Raise on a parameter set that the model cannot use."""
    p = params
    _finite(p.f_ref, "f_ref", True)
    _finite(p.vdd, "vdd", True)
    for name in ("band_low", "band_high"):
        table = getattr(p, name)
        if not isinstance(table, list) or len(table) != BAND_COUNT:
            raise MeasureError(f"{name} must list {BAND_COUNT} bands")
        for band, value in enumerate(table):
            if value is not None:
                _finite(value, f"{name}[{band}]", True)
    for band in range(BAND_COUNT):
        low, high = p.band_low[band], p.band_high[band]
        if low is not None and high is not None and high <= low:
            raise MeasureError(f"band {band}: top {high} is not above bottom {low}")
    if not isinstance(p.icp, list) or len(p.icp) != TRIM_COUNT:
        raise MeasureError(f"icp must list {TRIM_COUNT} trim codes")
    for trim, value in enumerate(p.icp):
        _finite(value, f"icp[{trim}]", True)

    ratios = set(p.band)
    for name in ("code", "frequency", "kdac", "kv"):
        if set(getattr(p, name)) != ratios:
            raise MeasureError(f"{name} and band are given for different ratios")
    for ratio in ratios:
        if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio not in RATIOS:
            raise MeasureError(f"ratio {ratio!r} is outside 10 to 20")
        band, code = p.band[ratio], p.code[ratio]
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BAND_COUNT:
            raise MeasureError(f"ratio {ratio}: band {band!r} is not 0 to 7")
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= DAC_FULL:
            raise MeasureError(f"ratio {ratio}: code {code!r} is not 0 to {DAC_FULL}")
        _finite(p.frequency[ratio], f"frequency[{ratio}]", True)
        _finite(p.kdac[ratio], f"kdac[{ratio}]", True)
        _finite(p.kv[ratio], f"kv[{ratio}]", True)

    _finite(p.r_ohm, "r_ohm", True)
    _finite(p.c_ripple_f, "c_ripple_f", True)
    _finite(p.sampler_offset_s, "sampler_offset_s")
    _finite(p.divider_delay_s, "divider_delay_s")
    for name in ("fb_high_periods", "fb_high_s"):
        if getattr(p, name) is not None:
            _finite(getattr(p, name), name, True)
    _finite(p.sampler_noise_s, "sampler_noise_s", True)
    latency = p.sampler_latency_cycles
    if isinstance(latency, bool) or not isinstance(latency, int) or latency < 1:
        raise MeasureError(f"sampler_latency_cycles must be a whole number of at least 1, got {latency!r}")
    Ota(p.r_linear, p.r_ohm)


# -----------------------------------------------------------------------------
# OTA resistor, large signal
# -----------------------------------------------------------------------------

class Ota:
    """Current the OTA sinks from vctrl against dv = vctrl - vref.

    r_linear holds either a tail current, for I = I_tail tanh(dv / (I_tail R)),
    or a measured table (dv_v, i_a), increasing, held at its ends outside.
    """

    def __init__(self, r_linear, r_ohm):
        if not isinstance(r_linear, dict):
            raise MeasureError("r_linear is not a table")
        self.r_ohm = r_ohm
        if set(r_linear) == {"tail_a"}:
            self.tail = _finite(r_linear["tail_a"], "r_linear tail_a", True)
            self.table = None
            return
        if set(r_linear) != {"dv_v", "i_a"}:
            raise MeasureError("r_linear must hold tail_a, or dv_v and i_a")
        try:
            dv = np.asarray(r_linear["dv_v"], dtype=float)
            current = np.asarray(r_linear["i_a"], dtype=float)
        except (TypeError, ValueError):
            raise MeasureError("r_linear is not numeric") from None
        if dv.ndim != 1 or dv.shape != current.shape or dv.size < 3:
            raise MeasureError("r_linear needs two lists of at least 3 equal-length values")
        if not (np.all(np.isfinite(dv)) and np.all(np.isfinite(current))):
            raise MeasureError("r_linear holds a value that is not finite")
        if np.any(np.diff(dv) <= 0) or np.any(np.diff(current) <= 0):
            raise MeasureError("r_linear must rise with dv")
        if not dv[0] < 0 < dv[-1]:
            raise MeasureError("r_linear must span dv = 0")
        self.tail = None
        self.table = (dv, current, np.diff(current) / np.diff(dv))

    def current(self, dv):
        if self.table is None:
            return self.tail * math.tanh(dv / (self.tail * self.r_ohm))
        voltages, currents, _ = self.table
        return float(np.interp(dv, voltages, currents))

    def conductance(self, dv):
        if self.table is None:
            x = min(abs(dv) / (self.tail * self.r_ohm), 300.0)
            return 1.0 / (self.r_ohm * math.cosh(x) ** 2)
        voltages, _, slopes = self.table
        index = int(np.clip(np.searchsorted(voltages, dv) - 1, 0, slopes.size - 1))
        if dv < voltages[0] or dv > voltages[-1]:
            return 0.0
        return float(slopes[index])

    def linear_range(self, drop=0.9):
        """Smallest |dv| from rest at which the conductance falls to `drop` of its value there."""
        rest = self.rest()
        g0 = self.conductance(rest)
        reach = []
        for sign in (1, -1):
            for step in np.arange(1, 400) * 1e-3:
                if self.conductance(rest + sign * step) < drop * g0:
                    reach.append(step)
                    break
        if not reach:
            raise MeasureError("the OTA conductance stays within its drop over 0.4 V")
        return float(min(reach))

    def rest(self):
        """dv at which the OTA carries no current (its output offset)."""
        if self.table is None:
            return 0.0
        voltages, currents, _ = self.table
        if not currents[0] < 0 < currents[-1]:
            raise MeasureError("r_linear never crosses zero current")
        return float(np.interp(0.0, currents, voltages))


# -----------------------------------------------------------------------------
# Oscillator tables
# -----------------------------------------------------------------------------

def _hermite(x, points):
    """Cubic Hermite through (x_i, y_i, slope_i), linear beyond the ends."""
    xs = [point[0] for point in points]
    if x <= xs[0]:
        return points[0][1] + points[0][2] * (x - xs[0])
    if x >= xs[-1]:
        return points[-1][1] + points[-1][2] * (x - xs[-1])
    index = max(i for i in range(len(xs) - 1) if xs[i] <= x)
    (x0, y0, m0), (x1, y1, m1) = points[index], points[index + 1]
    h = x1 - x0
    s = (x - x0) / h
    return ((2 * s**3 - 3 * s**2 + 1) * y0 + (s**3 - 2 * s**2 + s) * h * m0
            + (-2 * s**3 + 3 * s**2) * y1 + (s**3 - s**2) * h * m1)


class Oscillator:
    """Ring frequency against band, DAC code and vctrl - vref.

    Within a band the frequency runs through the band's ends, where they
    were measured, and through every fitted lock point in it, with the
    fitted K_dac as the slope there.
    Kv of a band that no ratio locks in is scaled with frequency from the
    nearest lock point, because the starved ring's gain grows with its
    current.
    """

    def __init__(self, params):
        self.params = params
        self.curves = {}
        for band in range(BAND_COUNT):
            low, high = params.band_low[band], params.band_high[band]
            points = sorted((float(params.code[r]), params.frequency[r], params.kdac[r])
                            for r in params.band if params.band[r] == band)
            if low is not None and high is not None:
                points = [(0.0, low, None)] + points + [(float(DAC_FULL), high, None)]
            merged = []
            for point in points:
                if merged and point[0] == merged[-1][0]:
                    merged[-1] = point if point[2] is not None else merged[-1]
                else:
                    merged.append(point)
            if not merged:
                self.curves[band] = None
                continue
            slopes = []
            for index, (x, y, slope) in enumerate(merged):
                if slope is None:
                    other = merged[1] if index == 0 else merged[index - 1]
                    slope = (other[1] - y) / (other[0] - x)
                slopes.append(slope)
            self.curves[band] = [(x, y, m) for (x, y, _), m in zip(merged, slopes)]

    def base(self, band, code):
        curve = self.curves.get(band)
        if curve is None:
            raise MeasureError(f"band {band} was not measured at corner {self.params.corner}")
        return _hermite(min(max(code, 0.0), float(DAC_FULL)), curve)

    def kv(self, band, frequency):
        p = self.params
        if not p.kv:
            raise MeasureError("no Kv was fitted")
        same = [r for r in p.band if p.band[r] == band]
        pool = same or list(p.band)
        ratio = min(pool, key=lambda r: abs(math.log(frequency / p.frequency[r])))
        return p.kv[ratio] * frequency / p.frequency[ratio]


# -----------------------------------------------------------------------------
# Trim law
# -----------------------------------------------------------------------------

def gain_count(params, ratio, constants):
    """Feedback-count difference D of the logic's two-code gain count."""
    band = params.band[ratio]
    oscillator = Oscillator(params)
    delta = constants["GAIN_DELTA"]
    low = params.code[ratio] - delta // 2
    low = min(max(low, 0), DAC_FULL - delta)
    counts = []
    for code in (low, low + delta):
        frequency = oscillator.base(band, code)
        counts.append(math.floor(constants["GAIN_WINDOW"] * frequency / (ratio * params.f_ref)))
    return counts[1] - counts[0]


def trim_code(params, ratio, constants=None):
    """(trim, trim_limit) by (TRIM_BASE + trim) x D = GAIN_TARGET, clamped to 0..15."""
    constants = constants or rtl_constants()
    difference = gain_count(params, ratio, constants)
    if difference <= 0:
        raise MeasureError(f"ratio {ratio}: the gain count difference is {difference}")
    exact = constants["GAIN_TARGET"] / difference - constants["TRIM_BASE"]
    trim = math.floor(exact + 0.5) if exact % 1 != 0.5 else math.floor(exact)
    clamped = min(max(trim, 0), TRIM_COUNT - 1)
    return clamped, clamped != trim


def design_trim(params, ratio, fc_design=FC_DESIGN):
    """Fractional trim at which Icp R Kv / (2 pi N) is fc_design, on the
    measured pump table (linear between codes, extended past its ends)."""
    needed = fc_design * 2 * math.pi * ratio / (params.r_ohm * params.kv[ratio])
    codes = np.arange(TRIM_COUNT, dtype=float)
    icp = np.asarray(params.icp)
    if needed <= icp[0]:
        return float((needed - icp[0]) / (icp[1] - icp[0]))
    if needed >= icp[-1]:
        return float(codes[-1] + (needed - icp[-1]) / (icp[-1] - icp[-2]))
    return float(np.interp(needed, icp, codes))


def gain_target(params, constants, ratios=(10, 20), fc_design=FC_DESIGN):
    """GAIN_TARGET that puts Icp R Kv / (2 pi N) on fc_design at these
    parameters: the mean over the ratios of (TRIM_BASE + trim) x D at the
    fractional trim of design_trim."""
    targets = [(constants["TRIM_BASE"] + design_trim(params, ratio, fc_design)) * gain_count(params, ratio, constants)
               for ratio in ratios]
    return round(sum(targets) / len(targets))


# -----------------------------------------------------------------------------
# Phase-domain part
# -----------------------------------------------------------------------------

def gear_step_lsb(gear, last_gear=4):
    return 16.0 / 4 ** gear if 0 <= gear <= last_gear else None


def proportional_crossover(params, ratio, trim):
    """wc = Icp R Kv / N, in rad/s."""
    return params.icp[trim] * params.r_ohm * params.kv[ratio] / ratio


def open_loop(params, ratio, trim, omega, noise_s=None, gear=4):
    """L(j omega) of the loop, feedback timing error in, the same out.

    Proportional path: Icp Z(s) Kv e^(-s Tref/2) / (N s), Z = R / (1 + s R C),
    the open loop of "Design of Compact Frequency Synthesizer for
    Self-Calibration in RF Circuits", section 2.2 (equation 2-8), with the
    integrating capacitor removed and the OTA as R (section 4.3).
    Integral path: a sampler of gain sqrt(2/pi) / sigma, a step of the gear's
    LSB a cycle and K_dac, Ki e^(-s (L + 1/2) Tref) / (N s^2).
    """
    p = params
    s = 1j * np.asarray(omega, dtype=float)
    t_ref = 1.0 / p.f_ref
    sigma = noise_s if noise_s is not None else p.sampler_noise_s
    R, C, N = p.r_ohm, p.c_ripple_f, ratio
    Icp, Kv, Kdac = p.icp[trim], p.kv[ratio], p.kdac[ratio]
    Z = R / (1 + s * R * C)
    delay_p = t_ref / 2 + p.divider_delay_s
    delay_i = (p.sampler_latency_cycles + 0.5) * t_ref + p.divider_delay_s
    Ki = Kdac * gear_step_lsb(gear) * math.sqrt(2 / math.pi) / sigma
    return (Icp * Z * Kv * np.exp(-s * delay_p) / (N * s)
            + Ki * np.exp(-s * delay_i) / (N * s**2))


def _phase_deg(params, ratio, trim, omega, noise_s, gear):
    grid = np.geomspace(omega / 1e4, omega, 400)
    loop = open_loop(params, ratio, trim, grid, noise_s, gear)
    return float(np.degrees(np.unwrap(np.angle(-loop))[-1]) - 180.0)


def loop_figures(params, ratio, trim, noise_s=None, gear=4):
    """Unity-gain frequency and phase margin of the open loop, and its parts."""
    wc0 = proportional_crossover(params, ratio, trim)
    gain = lambda w: abs(open_loop(params, ratio, trim, w, noise_s, gear)) - 1.0
    high = wc0 * 20
    if gain(high) > 0:
        raise MeasureError(f"ratio {ratio}: loop gain above 1 at {high / 2 / math.pi:.3g} Hz")
    low = wc0 / 1e4
    grid = np.geomspace(low, high, 600)
    above = np.array([gain(w) > 0 for w in grid])
    crossings = np.flatnonzero(above[:-1] & ~above[1:])
    if crossings.size == 0:
        raise MeasureError(f"ratio {ratio}: no unity-gain crossing")
    index = crossings[-1]
    omega = optimize.brentq(gain, grid[index], grid[index + 1], xtol=1e-6 * grid[index])
    phase = _phase_deg(params, ratio, trim, omega, noise_s, gear)
    sigma = noise_s if noise_s is not None else params.sampler_noise_s
    zero = (params.kdac[ratio] * gear_step_lsb(gear) * math.sqrt(2 / math.pi) / sigma
            / (params.icp[trim] * params.r_ohm * params.kv[ratio]))
    return {"bandwidth_hz": omega / (2 * math.pi),
            "phase_margin_deg": 180.0 + phase,
            "proportional_fc_hz": wc0 / (2 * math.pi),
            "integral_zero_hz": zero / (2 * math.pi),
            "ripple_pole_hz": 1 / (2 * math.pi * params.r_ohm * params.c_ripple_f),
            "held_skew_per_lsb_s": held_skew_per_lsb(params, ratio, trim)}


def held_skew_per_lsb(params, ratio, trim):
    """Skew the proportional path holds for one LSB of DAC error, Kdac Tref / (Kv Icp R)."""
    return (params.kdac[ratio] / params.f_ref
            / (params.kv[ratio] * params.icp[trim] * params.r_ohm))


# -----------------------------------------------------------------------------
# Accumulator and gear ladder
# -----------------------------------------------------------------------------

class Accumulator:
    """The integral accumulator of the logic, one reference edge a call.

    A sign change is a decision unlike the one before it. The total held at
    that edge is an extreme of the limit cycle, and it is recorded only once
    the gear has dwelt DWELL cycles. A shift to the next slower gear needs
    DWELL cycles in the gear, a sign change, and an extreme recorded earlier
    in the same gear, and it sets the total to the midpoint of the two.
    faster returns a slower gear to RETURN_GEAR.
    """

    def __init__(self, constants=None):
        constants = constants or rtl_constants()
        self.width = constants["ACC_WIDTH"]
        self.fraction = constants["ACC_FRACTION"]
        self.last_gear = constants["LAST_GEAR"]
        self.dwell_needed = constants["DWELL"]
        self.return_gear = constants.get("RETURN_GEAR", 2)
        self.top = (1 << self.width) - 1
        self.load(0, 0)

    def step(self, gear):
        return (16 << self.fraction) >> (2 * gear)

    def load(self, preset, start_gear):
        if not 0 <= preset <= DAC_FULL:
            raise MeasureError(f"preset {preset} is not 0 to {DAC_FULL}")
        self.total = int(preset) << self.fraction
        self.gear = min(int(start_gear), self.last_gear)
        self.dwell = 0
        self.last_early = None
        self.extreme = None
        self.rail = False

    def clock(self, early, run=True, ladder=True, faster=False):
        if not run:
            return
        early = bool(early)
        change = self.last_early is not None and early != self.last_early
        self.last_early = early

        if faster and self.gear > self.return_gear:
            step = self.step(self.gear)
            self.total = min(max(self.total - step if early else self.total + step, 0), self.top)
            self.gear = self.return_gear
            self.dwell = 0
            self.extreme = None
        elif (change and ladder and self.gear < self.last_gear and self.dwell >= self.dwell_needed
                and self.extreme is not None):
            self.total = (self.total + self.extreme) >> 1
            self.gear += 1
            self.dwell = 0
            self.extreme = None
        else:
            if change and self.dwell >= self.dwell_needed:
                self.extreme = self.total
            step = self.step(self.gear)
            self.total = min(max(self.total - step if early else self.total + step, 0), self.top)
            self.dwell = min(self.dwell + 1, self.dwell_needed)
        self.rail = self.total in (0, self.top)

    @property
    def dac(self):
        return self.total >> self.fraction


# -----------------------------------------------------------------------------
# Per-cycle plant
# -----------------------------------------------------------------------------

PULSE_PIECE = 10e-12
IDLE_PIECES = 16
DV_PIECE    = 2e-3
MIN_PIECE   = 1e-15


class Plant:
    """The analog loop one reference cycle at a time.

    State between calls: vctrl - vref on the ripple node, the ring's phase in
    periods, the divider's next output phase, the PFD state and feedback
    edges still to come. Each step integrates the ripple node exactly for a
    locally linear OTA over pieces of at most PULSE_PIECE while the pump
    runs and Tref / IDLE_PIECES otherwise.
    """

    def __init__(self, params, ratio, seed=0, jitter_rms_s=0.0):
        check(params)
        if ratio not in params.band:
            raise MeasureError(f"ratio {ratio} was not fitted")
        self.params = params
        self.ratio = ratio
        self.t_ref = 1.0 / params.f_ref
        self.ota = Ota(params.r_linear, params.r_ohm)
        self.oscillator = Oscillator(params)
        self.random = np.random.default_rng(seed)
        self.jitter = float(jitter_rms_s)

        self.time = 0.0
        self.dv = self.ota.rest()
        self.phase = 0.0
        self.next_output = None
        self.pfd = 0
        self.pending = []
        self.fb_history = []
        self.offset_ppm = 0.0
        self.stopped = False

    # controls
    def set_offset(self, ppm):
        self.offset_ppm = float(ppm)

    def set_ratio(self, ratio):
        if ratio not in RATIOS:
            raise MeasureError(f"ratio {ratio} is outside 10 to 20")
        self.ratio = ratio

    def place_feedback(self, skew_s, band, dac, trim=None):
        """Set the divider so that a feedback edge falls skew_s after the next
        reference edge at the present codes, vctrl at rest. An early edge
        has already set the PFD's down state, and with a trim its charge
        before the reference edge is taken off the ripple node."""
        p = self.params
        self.dv = self.ota.rest()
        self.pfd = 0
        self.pending = []
        self.fb_history = []
        frequency = self.frequency(band, dac)
        self.phase = 0.0
        self.next_output = frequency * (skew_s - p.divider_delay_s) + self.ratio
        edge = self.time + skew_s
        if skew_s >= 0:
            self.pending = [edge]
        else:
            self.fb_history = [edge]
            self.pfd = -1
            if trim is not None:
                self.dv -= p.icp[int(trim)] * -skew_s / p.c_ripple_f

    # oscillator
    def frequency(self, band, dac, dv=None):
        base = self.oscillator.base(band, dac)
        dv = self.dv if dv is None else dv
        value = (base + self.oscillator.kv(band, base) * dv) * (1 + 1e-6 * self.offset_ppm)
        return max(value, 0.0)

    def _advance(self, span, pump, ring, start=None):
        """Ripple node and ring phase after `span` seconds of pump current
        `pump` (A) from `start` (dv, phase), the present state by default.
        The OTA is linearised at the start of each piece, and a piece that
        moves vctrl by more than DV_PIECE is halved. ring is (base
        frequency, Kv), or None for a stopped ring."""
        dv0, phase0 = start if start else (self.dv, self.phase)
        C = self.params.c_ripple_f
        i0 = self.ota.current(dv0)
        g = self.ota.conductance(dv0)
        if g * span / C < 1e-9:
            dv1 = dv0 + (pump - i0) * span / C
            area = dv0 * span + (pump - i0) * span**2 / (2 * C)
        else:
            tau = C / g
            final = dv0 + (pump - i0) / g
            decay = math.exp(-span / tau)
            dv1 = final + (dv0 - final) * decay
            area = final * span + (dv0 - final) * tau * (1 - decay)
        if abs(dv1 - dv0) > DV_PIECE and span > MIN_PIECE:
            middle = self._advance(span / 2, pump, ring, (dv0, phase0))
            return self._advance(span / 2, pump, ring, middle)
        if ring is None:
            return dv1, phase0
        base, kv = ring
        return dv1, phase0 + (base * span + kv * area) * (1 + 1e-6 * self.offset_ppm)

    # one reference cycle
    def step(self, band, dac, trim, cp_en, div_rst, stby):
        p = self.params
        start = self.time
        end = start + self.t_ref
        icp = p.icp[int(trim)] if (cp_en and not stby) else 0.0
        ring = None
        if not stby:
            base = self.oscillator.base(band, dac)
            ring = (base, self.oscillator.kv(band, base))

        # divider reset
        if div_rst or stby:
            self.next_output = None
            self.pending = []
        elif self.next_output is None:
            self.next_output = math.floor(self.phase) + self.ratio

        # reference edge
        # The tri-state PFD: ref sets up unless fb has set down, which it
        # clears ("Phase Locked Loop Analysis and Design", section 3.1).
        self.pfd = 0 if self.pfd < 0 else 1
        now = start
        edges = []
        while end - now > 1e-18:
            pump = icp * self.pfd
            span = min(PULSE_PIECE if pump else self.t_ref / IDLE_PIECES, end - now)
            if self.pending:
                span = min(span, self.pending[0] - now)

            # ring edge that completes the divider's count
            dv1, phase1 = self._advance(span, pump, ring)
            if ring is not None and self.next_output is not None and phase1 >= self.next_output:
                target = self.next_output
                cross = optimize.brentq(lambda t: self._advance(t, pump, ring)[1] - target,
                                        0.0, span, xtol=1e-16)
                noise = self.random.normal(0.0, self.jitter) if self.jitter else 0.0
                noise = min(max(noise, -self.t_ref / 4), self.t_ref / 4)
                self.pending.append(now + cross + max(p.divider_delay_s + noise, 0.0))
                self.pending.sort()
                self.next_output += self.ratio
                span = min(span, max(self.pending[0] - now, cross))
                dv1, phase1 = self._advance(span, pump, ring)

            if not stby:
                self.dv = dv1
            self.phase = phase1
            now += span

            # feedback edge
            while self.pending and self.pending[0] <= now and self.pending[0] < end:
                edges.append(self.pending.pop(0))
                self.pfd = 0 if self.pfd > 0 else -1

        self.time = end
        self.fb_history = [edge for edge in self.fb_history + edges if edge > start - self.t_ref]
        high = self.t_ref / 2
        if p.fb_high_periods is not None and ring:
            high = p.fb_high_periods / ring[0]
        elif p.fb_high_s is not None:
            high = p.fb_high_s
        return [edge - start for edge in edges], self._decision(start, high)

    def idle(self, cycles, band, dac):
        """`cycles` reference cycles with the divider held in reset, the pump
        off and the ring running, integrated in one piece. It gives what as
        many calls of step with div_rst set would, within the OTA's
        linearisation, and no feedback edge."""
        if int(cycles) != cycles or cycles < 1:
            raise MeasureError(f"{cycles!r} idle cycles")
        base = self.oscillator.base(band, dac)
        span = int(cycles) * self.t_ref
        self.dv, self.phase = self._advance(span, 0.0, (base, self.oscillator.kv(band, base)))
        self.time += span
        self.next_output = None
        self.pending = []
        self.pfd = 1 if cycles > 1 or self.pfd >= 0 else 0
        self.fb_history = [edge for edge in self.fb_history if edge > self.time - 2 * self.t_ref]

    def _decision(self, edge, high):
        """fb high at ref + sampler offset: 1 when fb leads."""
        sample = edge + self.params.sampler_offset_s
        return int(any(sample - high < fb <= sample for fb in self.fb_history))


# -----------------------------------------------------------------------------
# Settling of a phase step
# -----------------------------------------------------------------------------

# Start gear by the preset's accuracy in LSB: the 1/4 LSB gear within 2 LSB,
# the 4 LSB gear within 8 LSB, the 16 LSB gear beyond.
START_GEARS = ((2.0, 3), (8.0, 1))
WINDOW      = 10         # cycles of each window of the settling rule
DRIFT_LIMIT = 1e-12      # settled while two windows' mean skews differ by less
SWING_LIMIT = 4e-12      # and neither window's skews span this much


def skews(ref_times, fb_times):
    """Nearest feedback edge minus each reference edge."""
    fb = np.asarray(fb_times)
    if fb.size == 0:
        raise MeasureError("no feedback edge")
    result = []
    for ref in ref_times:
        index = int(np.argmin(np.abs(fb - ref)))
        result.append(fb[index] - ref)
    return np.array(result)


def lock_code(params, ratio):
    """Fractional code at which the ring runs at N f_ref with vctrl at the
    OTA's rest, where the loop holds it with the pump idle."""
    rest = Ota(params.r_linear, params.r_ohm).rest()
    error = ratio * params.f_ref - params.frequency[ratio] - params.kv[ratio] * rest
    return params.code[ratio] + error / params.kdac[ratio]


def step_response(params, ratio, trim, step_s, cycles, preset_offset_lsb=0, start_gear=3,
                  constants=None, seed=0, jitter_rms_s=0.0):
    """Reference-to-feedback skew of every cycle after the loop closes with
    the feedback step_s late, from the nearest code to lock plus an offset."""
    constants = constants or rtl_constants()
    band = params.band[ratio]
    preset = min(max(round(lock_code(params, ratio)) + int(preset_offset_lsb), 0), DAC_FULL)
    plant = Plant(params, ratio, seed, jitter_rms_s)
    accumulator = Accumulator(constants)
    accumulator.load(preset, start_gear)
    plant.place_feedback(step_s, band, preset, trim)

    latency = params.sampler_latency_cycles
    decisions = []
    fb_times, ref_times = list(plant.fb_history), []
    for cycle in range(cycles):
        if len(decisions) >= latency:
            accumulator.clock(decisions[-latency])
        edge = plant.time
        fb, early = plant.step(band, accumulator.dac, trim, 1, 0, 0)
        decisions.append(early)
        fb_times += [edge + t for t in fb]
        ref_times.append(edge)
    fb_times += [plant.time + t for t in plant.step(band, accumulator.dac, trim, 1, 0, 0)[0]]
    return skews(ref_times, fb_times)


def start_gear(accuracy_lsb):
    """The accumulator's start gear for a preset within accuracy_lsb of lock."""
    if not math.isfinite(accuracy_lsb) or accuracy_lsb < 0:
        raise MeasureError(f"preset accuracy {accuracy_lsb!r} LSB")
    for bound, gear in START_GEARS:
        if accuracy_lsb <= bound:
            return gear
    return 0


def settling_cycles(skew, window=WINDOW, drift=DRIFT_LIMIT, swing=SWING_LIMIT):
    """First cycle count from which the loop bench's settling rule holds to
    the end of the record: the mean skews of the last two windows differ by
    less than `drift` and the skews of each window span less than `swing`."""
    skew = np.asarray(skew, dtype=float)
    if skew.ndim != 1 or skew.size < 2 * window:
        raise MeasureError(f"{skew.size} cycles of skew, at least {2 * window} needed")
    if not np.all(np.isfinite(skew)):
        raise MeasureError(f"{np.count_nonzero(~np.isfinite(skew))} skews are not finite")

    settled = None
    for end in range(2 * window, skew.size + 1):
        last, before = skew[end - window:end], skew[end - 2 * window:end - window]
        if abs(last.mean() - before.mean()) < drift and max(np.ptp(last), np.ptp(before)) < swing:
            settled = end if settled is None else settled
        else:
            settled = None
    if settled is None:
        raise MeasureError(f"the skew has not settled to {drift * 1e12:g} ps of drift and "
                           f"{swing * 1e12:g} ps of swing by cycle {skew.size}")
    return settled


def settling_study(params, ratio, trim, constants, accuracy_ppm=100.0, step_s=100e-12, cycles=240, count=5):
    """Worst settling cycles and settled mean skew after a phase step, over
    presets spread across the accuracy, each started by the start-gear rule.
    settled is true only if every run settled, and a run that has not
    counts as `cycles`."""
    if count < 1:
        raise MeasureError(f"{count} presets in the settling study")
    accuracy = accuracy_ppm * 1e-6 * ratio * params.f_ref / params.kdac[ratio]
    gear = start_gear(accuracy)
    lengths, finals = [], []
    lock = lock_code(params, ratio)
    for offset in np.linspace(-accuracy, accuracy, count):
        frequency = dict(params.frequency)
        frequency[ratio] = params.frequency[ratio] + (offset - (round(lock) - lock)) * params.kdac[ratio]
        shifted = replace(params, frequency=frequency)
        skew = step_response(shifted, ratio, trim, step_s, cycles, start_gear=gear, constants=constants)
        try:
            lengths.append(settling_cycles(skew))
        except MeasureError:
            lengths.append(None)
        finals.append(abs(float(np.mean(skew[-4 * WINDOW:]))))
    settled = all(length is not None for length in lengths) and all(map(math.isfinite, finals))
    return {"start_gear": gear, "accuracy_lsb": accuracy, "final_skew_s": max(finals), "settled": settled,
            "settling_cycles": max(cycles if length is None else length for length in lengths)}

# =============================================================================
# vco_gain.py    oscillator gain at a band and DAC code
# =============================================================================
import math

from gorelock.measure import BAND_COUNT, MeasureError

DAC_FULL = 4095
TARGETS  = {"low": 2.5, "high": 5.0}      # GHz
KV_SWING = 0.060                          # V, vctrl offsets about vref


# -----------------------------------------------------------------------------
# Band and code of a target frequency
# -----------------------------------------------------------------------------

def band_edges(figures):
    """Band edges at DAC zero and full scale from the figures of a vco run."""
    lo, hi = [], []
    for band in range(BAND_COUNT):
        pair = []
        for edge in ("lo", "hi"):
            name = f"fband{band}_{edge}_ghz"
            value = figures.get(name)
            if isinstance(value, tuple) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise MeasureError(f"{name} is missing or not a positive number: {value!r}")
            pair.append(float(value))
        if pair[1] <= pair[0]:
            raise MeasureError(f"band {band}: full scale {pair[1]} GHz is not above DAC zero {pair[0]} GHz")
        lo.append(pair[0])
        hi.append(pair[1])
    return lo, hi


def nearest_code(lo, hi, target):
    """Band and DAC code that give `target`, taken linear in the code between
    the band's edges. Of the bands that hold it, the one where it lies
    furthest from both edges. Where none does, the nearest band edge."""
    inside = [band for band in range(len(lo)) if lo[band] <= target <= hi[band]]
    if inside:
        band = max(inside, key=lambda b: (min(target - lo[b], hi[b] - target) / (hi[b] - lo[b]), -b))
        return band, round(DAC_FULL * (target - lo[band]) / (hi[band] - lo[band]))
    gap = [max(lo[band] - target, target - hi[band]) for band in range(len(lo))]
    band = min(range(len(lo)), key=lambda b: (gap[b], b))
    return band, 0 if target < lo[band] else DAC_FULL


def kv_points(figures):
    """--at settings of the vco_kv bench for the targets of TARGETS."""
    lo, hi = band_edges(figures)
    settings = {}
    for name, ghz in TARGETS.items():
        band, code = nearest_code(lo, hi, ghz)
        settings[f"kv_{name}_band"] = band
        settings[f"kv_{name}_code"] = code
    return settings


# -----------------------------------------------------------------------------
# Gain about vref
# -----------------------------------------------------------------------------

def kv_figures(name, below, rest, above, swing=KV_SWING):
    """Gains from the ring frequencies (GHz) at vref - swing, vref and
    vref + swing."""
    values = (below, rest, above)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in values):
        raise MeasureError(f"{name}: frequencies must be positive numbers, got {values}")
    if not swing > 0:
        raise MeasureError(f"{name}: swing must be positive, got {swing}")
    kv = (above - below) / (2 * swing)
    if kv <= 0:
        raise MeasureError(f"{name}: the ring does not speed up with vctrl "
                           f"({below:.4g} GHz below vref, {above:.4g} GHz above)")
    return {
        f"kv_{name}_f_ghz":        rest,
        f"kv_{name}_ghz_per_v":    kv,
        f"kv_{name}_per_v":        kv / rest,
        f"kv_{name}_down_ghz_per_v": (rest - below) / swing,
        f"kv_{name}_up_ghz_per_v": (above - rest) / swing,
    }


def rescaled_points(figures, measured):
    """--at settings for a second gain run, from the band edges that chose
    the first run's codes, each target's edges scaled by the frequency that
    the first run measured over the one that those edges gave."""
    lo, hi = band_edges(figures)
    settings = {}
    for name, ghz in TARGETS.items():
        try:
            band = int(measured[f"kv_{name}_band"])
            code = int(measured[f"kv_{name}_code"])
            found = float(measured[f"kv_{name}_f_ghz"])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"the first gain run gave no band, code or frequency for {name}") from None
        if not 0 <= band < len(lo) or not 0 <= code <= DAC_FULL or not found > 0:
            raise MeasureError(f"first gain run, {name}: band {band}, code {code}, {found} GHz out of range")
        scale = found / (lo[band] + code / DAC_FULL * (hi[band] - lo[band]))
        band, code = nearest_code([value * scale for value in lo], [value * scale for value in hi], ghz)
        settings[f"kv_{name}_band"] = band
        settings[f"kv_{name}_code"] = code
    return settings

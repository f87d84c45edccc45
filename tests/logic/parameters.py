# =============================================================================
# parameters.py    plant parameter sets for the logic bench
# =============================================================================
import math
from pathlib import Path

from scipy import optimize

from gorelock.measure import MeasureError
from gorelock.model import Oscillator, Parameters

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

F_REF   = 250e6
DAC_TOP = 4095
RATIOS  = range(10, 21)

# -----------------------------------------------------------------------------
# Datasheet band table (section 3, vco bench, schematic, tt)
# -----------------------------------------------------------------------------
#          DAC 0 (GHz)  DAC 4095 (GHz)  Kv (GHz/V)
BANDS_TT = ((1.645,     2.782,          0.634),
            (1.813,     3.071,          0.702),
            (2.013,     3.414,          0.782),
            (2.272,     3.856,          0.884),
            (2.584,     4.387,          1.008),
            (3.029,     5.110,          1.164),
            (3.632,     6.033,          1.339),
            (4.536,     7.218,          1.481))

# lowest and highest frequency of the range (datasheet section 5, GHz)
RANGE = {"tt": (1.645, 7.218), "ss": (1.479, 5.958), "ff": (1.995, 8.880)}

# Loop values of the datasheet (section 1), then the model's design-point file
# for what the datasheet does not give (OTA tail, sampler and divider timing).
ICP_UNIT_A = 1e-6
R_OHM      = 44e3
C_RIPPLE_F = 40e-15
DESIGN     = CASES / "model_design_point.json"


# -----------------------------------------------------------------------------
# Parameter sets
# -----------------------------------------------------------------------------
def margin_band(lows, highs, target):
    """Fastest band whose bottom is below the target, or its slower neighbour
    when that one's top clears the target by more."""
    below = [band for band in range(len(lows)) if lows[band] < target]
    if not below:
        return None
    band = below[-1]
    if band > 0 and highs[band - 1] - target > target - lows[band]:
        band -= 1
    return band


def stand_in(corner):
    """The datasheet's tt band table, at ss and ff scaled band by band
    (geometrically from band 0 to band 7) onto that corner's range ends."""
    low_tt, high_tt = RANGE["tt"]
    low, high = RANGE[corner]
    bottom_scale, top_scale = low / low_tt, high / high_tt
    design = Parameters.from_json(DESIGN)

    lows, highs, kvs = [], [], []
    for band, (f0, f1, kv) in enumerate(BANDS_TT):
        scale = math.exp(math.log(bottom_scale) + (math.log(top_scale) - math.log(bottom_scale)) * band / 7)
        lows.append(f0 * 1e9 * scale)
        highs.append(f1 * 1e9 * scale)
        kvs.append(kv * 1e9 * scale)

    table = {"band": {}, "code": {}, "frequency": {}, "kdac": {}, "kv": {}}
    for ratio in RATIOS:
        target = ratio * F_REF
        band = margin_band(lows, highs, target)
        if band is None or highs[band] < target:
            continue
        slope = (highs[band] - lows[band]) / DAC_TOP
        code = min(max(round((target - lows[band]) / slope), 0), DAC_TOP)
        table["band"][ratio] = band
        table["code"][ratio] = code
        table["frequency"][ratio] = lows[band] + code * slope
        table["kdac"][ratio] = slope
        table["kv"][ratio] = kvs[band]

    return Parameters(
        corner=corner, f_ref=F_REF, vdd=design.vdd, band_low=lows, band_high=highs,
        icp=[(8 + trim) * ICP_UNIT_A for trim in range(16)], r_ohm=R_OHM,
        r_linear=design.r_linear, c_ripple_f=C_RIPPLE_F,
        sampler_offset_s=design.sampler_offset_s,
        sampler_latency_cycles=design.sampler_latency_cycles,
        divider_delay_s=design.divider_delay_s, fb_high_s=design.fb_high_s,
        sampler_noise_s=design.sampler_noise_s,
        made_by="datasheet band table at tt" + ("" if corner == "tt" else f", scaled onto the {corner} range ends"),
        notes={"kv_band_hz_per_v": kvs}, **table)


def corner_parameters(corner):
    """(Parameters, source) for a corner from its recorded model-bench set in
    tests/cases. A missing or unreadable record fails the case."""
    recorded = CASES / f"model_{corner}.json"
    params = Parameters.from_json(recorded)
    missing = [band for band in range(len(params.band_low))
               if params.band_low[band] is None or params.band_high[band] is None]
    if missing:
        raise MeasureError(f"{recorded.name} has no band ends for band {', '.join(map(str, missing))}")
    return params, recorded.name


def scaled(params, factor):
    """The same corner with every band's DAC span, and so K_dac, and Kv times
    factor about the band's bottom. Each ratio is given the band and code
    that the margin rule and the scaled curve give, and its band's own Kv
    where the set lists Kv by band."""
    oscillator = Oscillator(params)
    lows = list(params.band_low)
    highs = [None if low is None or high is None else low + factor * (high - low)
             for low, high in zip(params.band_low, params.band_high)]
    known = [band for band in range(len(lows)) if lows[band] is not None and highs[band] is not None]

    def frequency(band, code):
        return lows[band] + factor * (oscillator.base(band, code) - lows[band])

    table = {"band": {}, "code": {}, "frequency": {}, "kdac": {}, "kv": {}}
    for ratio in RATIOS:
        target = ratio * params.f_ref
        band = margin_band([lows[b] if b in known else math.inf for b in range(len(lows))],
                           [highs[b] if b in known else -math.inf for b in range(len(lows))], target)
        if band is None or highs[band] < target:
            continue
        code = optimize.brentq(lambda c: frequency(band, c) - target, 0.0, float(DAC_TOP))
        code = min(max(round(code), 1), DAC_TOP - 1)
        table["band"][ratio] = band
        table["code"][ratio] = code
        table["frequency"][ratio] = frequency(band, code)
        table["kdac"][ratio] = (frequency(band, code + 1) - frequency(band, code - 1)) / 2
        by_band = params.notes.get("kv_band_hz_per_v")
        kv = by_band[band] if by_band else oscillator.kv(band, table["frequency"][ratio])
        table["kv"][ratio] = factor * kv
    values = {name: getattr(params, name) for name in params.__dataclass_fields__}
    values.update(table, band_low=lows, band_high=highs,
                  made_by=f"{params.made_by}, DAC span and Kv times {factor}")
    return Parameters(**values)

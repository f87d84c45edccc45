# =============================================================================
# measure.py    waveform and log measurements for bench figures
# =============================================================================
import math
import re
from pathlib import Path

import numpy as np

BAND_COUNT        = 8
SPUR_MIN_CYCLES   = 8
SPUR_FLOOR_RAD    = 1e-9       # -186 dBc
RUNT_SHARE        = 0.2        # of vdd, from the rail a stretch settles at
ABORT_MARKS       = ("simulation(s) aborted", "simulation aborted", "timestep too small")


class MeasureError(ValueError):
    """A measurement that cannot be made from its input."""


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _positive(value, name):
    number = _number(value, name)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, got {number}")
    return number


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise MeasureError(f"{name} must be a whole number of at least 1, got {value!r}")
    return int(value)


def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _series(t, v, name="signal"):
    t = _array(t, "time")
    v = _array(v, name)
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points and {name} has {v.size}")
    if t.size < 2:
        raise MeasureError(f"{name} has fewer than 2 points")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def _edges(values, name):
    edges = _array(values, f"{name} edges")
    if edges.size == 0:
        raise MeasureError(f"no {name} edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} edges are not strictly increasing")
    return edges


# -----------------------------------------------------------------------------
# ngspice files and logs
# -----------------------------------------------------------------------------

def read_log(path):
    """Text of a run log or other text file."""
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None


def read_wrdata(path, names=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the scale (time or frequency). In a frequency file a
    complex vector is written as two columns under one name, which are joined
    into one complex array. Every name in `names` must be present.
    """
    text = read_log(path)
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    header = rows[0]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: no header line (set wr_vecnames before wrdata)")

    data = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(
                f"{path}: row {number} has {len(row)} columns, header has {len(header)}")
        try:
            values = [float(item) for item in row]
        except ValueError:
            raise MeasureError(f"{path}: row {number} is not numeric: {' '.join(row)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: row {number} holds a value that is not finite")
        data.append(values)
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than 2 data rows")
    table = np.array(data)

    # join complex pairs
    columns = {}
    complex_pairs = header[0].lower() == "frequency"
    column = 0
    while column < len(header):
        name = header[column]
        paired = (complex_pairs and column + 1 < len(header)
                  and header[column + 1] == name and column > 0)
        if name in columns:
            raise MeasureError(f"{path}: column {name} appears twice")
        if paired:
            columns[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            columns[name] = table[:, column]
            column += 1

    for name in names:
        if name not in columns:
            raise MeasureError(f"{path}: no column {name} (has {', '.join(columns)})")
    return columns


_NUMBER = r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf(?:inity)?)"
_FIGURE = re.compile(
    rf"^\s*([A-Za-z_]\w*)\s*=\s*({_NUMBER})((?:\s+[A-Za-z_]\w*=\s*{_NUMBER})*)\s*$",
    re.IGNORECASE)


def parse_figures(text, names=None):
    """The `name = number` lines of an ngspice log, as a dict.

    Trailing .meas annotations (at=, targ=, trig=) are accepted and dropped.
    A name printed twice must carry the same value both times, because an
    ngspice batch run with a control block prints its measures twice. With
    `names`, only those are read, so a scratch measure that a control loop
    prints once a run does not count.
    """
    if not isinstance(text, str):
        raise MeasureError("log text is not a string")
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if names is not None and name not in names:
            continue
        if name in figures:
            old = figures[name]
            same = old == value or (math.isnan(old) and math.isnan(value))
            if not same:
                raise MeasureError(f"{name} printed twice with different values: {old} and {value}")
        figures[name] = value
    return figures


def figure_values(text):
    """Every value printed on the `name = number` lines of a log, by name and
    in order, for decks that print a figure once a run of a control loop."""
    if not isinstance(text, str):
        raise MeasureError("log text is not a string")
    values = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def require_figures(text, names):
    """Finite values of the named figures in a log, or an error naming each fault."""
    figures = parse_figures(text, set(names))
    faults = []
    for name in names:
        if name in figures:
            if not math.isfinite(figures[name]):
                faults.append(f"{name} is {figures[name]}")
            continue
        line = re.search(rf"^\s*{re.escape(name)}\s*=.*$", text, re.MULTILINE)
        if line:
            faults.append(f"{name} is garbled: {line.group(0).strip()}")
        else:
            faults.append(f"{name} is missing")
    if faults:
        raise MeasureError("; ".join(faults))
    return {name: figures[name] for name in names}


def check_run(text):
    """Raise if the log shows an aborted simulation, since its figures may be stale."""
    lowered = text.lower()
    for mark in ABORT_MARKS:
        if mark in lowered:
            raise MeasureError(f"the log shows an aborted run ({mark})")


# -----------------------------------------------------------------------------
# Edges and timing
# -----------------------------------------------------------------------------

def crossings(t, v, level, edge):
    """Times where v crosses level on the given edge ("rise" or "fall"), interpolated."""
    t, v = _series(t, v)
    level = _number(level, "level")
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"edge must be rise or fall, got {edge!r}")
    start, stop = v[index], v[index + 1]
    return t[index] + (level - start) * (t[index + 1] - t[index]) / (stop - start)


def _nearest(ref, fb):
    later = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    earlier = np.clip(later - 1, 0, fb.size - 1)
    take_earlier = np.abs(fb[earlier] - ref) <= np.abs(fb[later] - ref)
    return np.where(take_earlier, earlier, later)


def skew_per_cycle(ref_edges, fb_edges):
    """For each reference edge, nearest feedback edge minus the reference edge."""
    ref = _edges(ref_edges, "reference")
    fb = _edges(fb_edges, "feedback")
    return fb[_nearest(ref, fb)] - ref


def _complete_cycles(ref_edges, fb_edges):
    ref = _edges(ref_edges, "reference")
    fb = _edges(fb_edges, "feedback")
    if ref.size < 2:
        raise MeasureError("no complete reference cycle")

    # The last reference edge is left out because its feedback edge can fall
    # after the end of the record.
    ref = ref[:-1]
    match = _nearest(ref, fb)
    return ref, fb, match, fb[match] - ref


def held_cycles(ref_edges, fb_edges, osc_edges, ratio, window=20e-12):
    """Consecutive reference cycles, counted back from the last complete one,
    that have |skew| <= window and exactly `ratio` oscillator rising edges in
    (previous feedback edge, present feedback edge].
    """
    ratio = _count(ratio, "ratio")
    window = _positive(window, "window")
    osc = _edges(osc_edges, "oscillator")
    ref, fb, match, skew = _complete_cycles(ref_edges, fb_edges)

    held = 0
    for cycle in range(ref.size - 1, -1, -1):
        present = match[cycle]
        if present == 0 or abs(skew[cycle]) > window:
            break
        count = (np.searchsorted(osc, fb[present], side="right")
                 - np.searchsorted(osc, fb[present - 1], side="right"))
        if count != ratio:
            break
        held += 1
    return held


def phase_error(ref_edges, fb_edges, cycles=20):
    """Mean skew (feedback late is positive) over the last complete reference cycles."""
    cycles = _count(cycles, "cycles")
    ref, fb, match, skew = _complete_cycles(ref_edges, fb_edges)
    if ref.size < cycles:
        raise MeasureError(f"{ref.size} complete reference cycles, {cycles} needed")
    return float(np.mean(skew[-cycles:]))


def pulse_widths(t, v, threshold):
    """Widths of every complete high or low pulse between two threshold crossings."""
    t, v = _series(t, v)
    edges = np.sort(np.concatenate([crossings(t, v, threshold, "rise"),
                                    crossings(t, v, threshold, "fall")]))
    return np.diff(edges)


def runt_excursions(t, v, vdd):
    """Largest excursion in each settled stretch of v between its vdd/2
    crossings, as (times, sizes as a share of vdd, runt flags).

    A low stretch is settled from its first point below RUNT_SHARE vdd to its
    last, a high stretch likewise above (1 - RUNT_SHARE) vdd, and a stretch
    that never settles has none, because its pulse is measured by its width.
    The excursion is the height of the largest bump toward the other rail
    above the lower of its two sides. It is a runt when it passes 0.2 vdd
    (0.8 vdd from high) and turns back without crossing vdd/2. The stretches
    at the ends of the record count too.
    """
    t, v = _series(t, v)
    vdd = _positive(vdd, "vdd")
    high = v >= vdd / 2
    bounds = np.concatenate([[0], np.flatnonzero(high[1:] != high[:-1]) + 1, [v.size]])

    times, sizes, runts = [], [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        # distance from the rail the stretch sits at
        away = vdd - v[start:stop] if high[start] else v[start:stop]
        settled = np.flatnonzero(away < RUNT_SHARE * vdd)
        if settled.size == 0:
            continue
        first = start + settled[0]
        inner = away[settled[0]:settled[-1] + 1]
        floor = np.maximum(np.minimum.accumulate(inner), np.minimum.accumulate(inner[::-1])[::-1])
        worst = int(np.argmax(inner - floor))
        times.append(t[first + worst])
        sizes.append(float(inner[worst] - floor[worst]) / vdd)
        runts.append(bool(inner.max() > RUNT_SHARE * vdd))
    return np.array(times), np.array(sizes), np.array(runts, dtype=bool)


def shortest_pulse_fraction(t, v, threshold, period):
    """Shortest complete pulse of v as a fraction of period."""
    period = _positive(period, "period")
    widths = pulse_widths(t, v, threshold)
    if widths.size == 0:
        raise MeasureError("no complete pulse")
    return float(widths.min() / period)


# -----------------------------------------------------------------------------
# Spur, power and band figures
# -----------------------------------------------------------------------------

def spur_dbc(osc_edges, f_ref, trend=1):
    """Reference spur in dBc from oscillator edge times, by narrowband PM.

    A polynomial of degree `trend` in k (1 is the line t0 + k T) is fitted to
    the edges over the last whole number of reference cycles, the phase error
    2 pi e_k / T is taken from it, and its amplitude beta at f_ref gives
    20 log10(beta / 2). A higher degree takes out a slow phase transient, such
    as a loop still settling, while a whole number of reference cycles leaves
    the tone at f_ref nearly untouched.
    """
    edges = _edges(osc_edges, "oscillator")
    f_ref = _positive(f_ref, "reference frequency")
    if isinstance(trend, bool) or not isinstance(trend, (int, np.integer)) or not 1 <= trend <= 3:
        raise MeasureError(f"trend must be a degree of 1 to 3, got {trend!r}")
    if edges.size < 3:
        raise MeasureError("fewer than 3 oscillator edges")

    # whole reference cycles
    period = np.polyfit(np.arange(edges.size), edges, 1)[0]
    per_cycle = 1.0 / (f_ref * period)
    if per_cycle <= 2:
        raise MeasureError(f"reference at or above half the oscillator rate ({per_cycle:.3g} edges a cycle)")
    cycles = int(edges.size // per_cycle)
    samples = int(round(cycles * per_cycle))
    if samples > edges.size:
        cycles -= 1
        samples = int(round(cycles * per_cycle))
    if cycles < SPUR_MIN_CYCLES:
        raise MeasureError(f"{cycles} whole reference cycles of edges, {SPUR_MIN_CYCLES} needed")

    # phase error and single-bin DFT
    edges = edges[-samples:]
    index = np.arange(samples)
    fitted = np.polyfit(index, edges, trend)
    period = np.polyfit(index, edges, 1)[0]
    phase = 2 * np.pi * (edges - np.polyval(fitted, index)) / period
    beta = abs(2.0 / samples * np.sum(phase * np.exp(-2j * np.pi * f_ref * period * index)))

    # Edges of an ideal clock read far below anything a transient resolves
    # (-inf when exact), and such a figure would pass any spur limit, so it fails.
    if beta < SPUR_FLOOR_RAD:
        raise MeasureError(f"phase modulation of {beta:.3g} rad is below the floor of simulated edges")
    return float(20 * math.log10(beta / 2))


def supply_power(t, i, v, t0, t1):
    """Average power delivered by a supply source over [t0, t1].

    ngspice gives i(vsource) negative when the source delivers current, so the
    delivered power is -v i. v is the source voltage, a number or a waveform.
    """
    t, i = _series(t, i, "current")
    if np.ndim(v) == 0:
        v = np.full(t.size, _number(v, "voltage"))
    else:
        t, v = _series(t, v, "voltage")
    t0 = _number(t0, "t0")
    t1 = _number(t1, "t1")
    if t1 <= t0:
        raise MeasureError(f"empty interval [{t0}, {t1}]")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"[{t0}, {t1}] lies outside the record [{t[0]}, {t[-1]}]")

    power = -v * i
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    values = np.concatenate([[np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]])
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(energy / (t1 - t0))


REVERSED_OVERLAP_PCT = -100.0


def band_figures(lo, hi):
    """(fmin, fmax, overlap_min_pct) from band edges by band code, code 0 slowest."""
    overlap = band_overlaps(lo, hi)
    return float(min(lo)), float(max(hi)), float(min(overlap))


def band_overlaps(lo, hi):
    """Overlap of each band b with band b+1 in percent.

    Overlap of bands b and b+1 is hi[b] - lo[b+1] as a percentage of the
    narrower span. A gap gives a negative overlap, and a pair out of code
    order gives REVERSED_OVERLAP_PCT.
    """
    lo = _array(lo, "band low frequencies")
    hi = _array(hi, "band high frequencies")
    if lo.size != BAND_COUNT or hi.size != BAND_COUNT:
        raise MeasureError(f"{BAND_COUNT} bands needed, got {lo.size} low and {hi.size} high")
    for band in range(BAND_COUNT):
        if lo[band] <= 0:
            raise MeasureError(f"band {band} low frequency is not positive: {lo[band]}")
        if hi[band] <= lo[band]:
            raise MeasureError(f"band {band} high {hi[band]} is not above its low {lo[band]}")

    # A pair out of code order would read as an overlap over 100 % and hide
    # the fault, so it scores REVERSED_OVERLAP_PCT, a failing figure.
    span = hi - lo
    overlap = []
    for band in range(BAND_COUNT - 1):
        if lo[band + 1] <= lo[band] or hi[band + 1] <= hi[band]:
            overlap.append(REVERSED_OVERLAP_PCT)
        else:
            overlap.append(100.0 * (hi[band] - lo[band + 1]) / min(span[band], span[band + 1]))
    return [float(value) for value in overlap]


# -----------------------------------------------------------------------------
# Frequency and codes
# -----------------------------------------------------------------------------

def frequency(edges):
    """Mean frequency of a clock from its edge times, by a straight-line fit."""
    edges = _edges(edges, "clock")
    if edges.size < 3:
        raise MeasureError(f"at least 3 edges needed for a frequency, got {edges.size}")
    index = np.arange(edges.size)
    period = np.polyfit(index, edges, 1)[0]
    if period <= 0:
        raise MeasureError("clock edges do not advance")
    return float(1.0 / period)


def decode_code(t, bits, threshold, at):
    """Binary code held on bit waveforms (MSB first) at each time in `at`.

    A bit within 10 % of the swing of the threshold is undecided, which is an
    error, because a code read during its own edge means nothing.
    """
    t = _array(t, "time")
    if not bits:
        raise MeasureError("no bit waveforms")
    threshold = _positive(threshold, "threshold")
    at = _array(at, "sample times")
    if at.size == 0:
        raise MeasureError("no sample times")
    if at.min() < t[0] or at.max() > t[-1]:
        raise MeasureError("a sample time lies outside the record")
    codes = np.zeros(at.size, dtype=int)
    for bit in bits:
        t_bit, v_bit = _series(t, bit, "bit")
        level = np.interp(at, t_bit, v_bit)
        if np.any(np.abs(level - threshold) < 0.2 * threshold):
            raise MeasureError("a bit is undecided at a sample time")
        codes = 2 * codes + (level > threshold).astype(int)
    return codes


# -----------------------------------------------------------------------------
# Raw files
# -----------------------------------------------------------------------------

def read_raw(path, names=(), min_points=2):
    """Real vectors of an ngspice raw file (binary or ASCII) of one analysis.

    Names are as ngspice writes them, e.g. time, v(a), i(vdd). Every name in
    `names` must be present. An operating point has one point.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None

    marker = max(data.find(b"\nBinary:\n"), data.find(b"\nValues:\n"))
    if marker < 0:
        raise MeasureError(f"{path}: no Binary: or Values: section")
    header = data[:marker].decode(errors="replace").splitlines()
    body = data[marker + 1:].split(b"\n", 1)[1]
    binary = data[marker + 1:].startswith(b"Binary:")

    fields = {}
    variables = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3:
                raise MeasureError(f"{path}: garbled variable line {line!r}")
            variables.append(parts[1])
            continue
        in_variables = False
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", "").lower():
        raise MeasureError(f"{path}: complex data is not read here")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if count != len(variables) or count < 2:
        raise MeasureError(f"{path}: {count} variables declared, {len(variables)} listed")

    if binary:
        expected = count * points * 8
        if len(body) < expected:
            raise MeasureError(f"{path}: {len(body)} bytes of data, {expected} expected")
        table = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    else:
        numbers = body.decode(errors="replace").split()
        try:
            values = [float(item) for index, item in enumerate(numbers) if index % (count + 1) != 0]
        except ValueError:
            raise MeasureError(f"{path}: data that is not numeric") from None
        if len(values) != count * points:
            raise MeasureError(f"{path}: {len(values)} values, {count * points} expected")
        table = np.array(values).reshape(points, count)
    if points < min_points:
        raise MeasureError(f"{path}: {points} points, at least {min_points} needed")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")

    columns = {name: table[:, index].copy() for index, name in enumerate(variables)}
    for name in names:
        if name not in columns:
            raise MeasureError(f"{path}: no vector {name} (has {', '.join(columns)})")
    return columns

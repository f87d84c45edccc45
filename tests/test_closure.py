# =============================================================================
# test_closure.py    pulse widths of the closure bench
# =============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from gorelock.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("closure_bench", ROOT / "benches" / "closure.py")
closure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(closure)

NS = 1e-9


def pulses(spans, stop=12 * NS, edge=10e-12):
    """A 0 to 0.7 V signal high over the given spans, with linear edges."""
    points = [(0.0, 0.0)]
    for start, end in spans:
        points += [(start - edge / 2, 0.0), (start + edge / 2, 0.7), (end - edge / 2, 0.7), (end + edge / 2, 0.0)]
    points.append((stop, 0.0))
    t, v = zip(*points)
    return np.array(t), np.array(v)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_widths_per_cycle():
    t, v = pulses([(1 * NS, 4.7 * NS), (8.7 * NS, 9.0 * NS)])
    spans = closure.high_spans(t, v, 0.35)
    assert np.ravel(spans) == pytest.approx([1 * NS, 4.7 * NS, 8.7 * NS, 9.0 * NS], abs=1e-15)
    widths = closure.cycle_widths(spans, [1 * NS, 5 * NS, 9 * NS], 11 * NS)
    assert widths == pytest.approx([3.7 * NS, 0.3 * NS, 0.0], abs=1e-15)


def test_pumped_width_is_the_overlap():
    up = [(1 * NS, 4.7 * NS), (5 * NS, 5.2 * NS)]
    for enable, expected in (((5.02 * NS, 12 * NS), [0.0, 0.18 * NS]), ((1.02 * NS, 12 * NS), [3.68 * NS, 0.2 * NS])):
        both = closure.overlap(up, [enable])
        widths = closure.cycle_widths(both, [1 * NS, 5 * NS], 9 * NS)
        assert widths == pytest.approx(expected, abs=1e-15)
        assert np.ravel(closure.overlap([enable], up)) == pytest.approx(np.ravel(both), abs=1e-18)


def test_span_open_at_the_ends():
    t = np.array([0.0, 1 * NS, 1.01 * NS, 3 * NS, 3.01 * NS, 4 * NS])
    v = np.array([0.7, 0.7, 0.0, 0.0, 0.7, 0.7])
    spans = closure.high_spans(t, v, 0.35)
    assert np.ravel(spans) == pytest.approx([0.0, 1.005 * NS, 3.005 * NS, 4 * NS], abs=1e-15)
    low = closure.high_spans(t, 0.7 - v, 0.35)
    assert np.ravel(low) == pytest.approx([1.005 * NS, 3.005 * NS], abs=1e-15)


# -----------------------------------------------------------------------------
# Garbled input
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0], [0.0]),
    ([0.0], [0.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.7, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
    ([], []),
])
def test_garbled_signal(t, v):
    with pytest.raises(MeasureError):
        closure.high_spans(np.array(t), np.array(v), 0.35)


@pytest.mark.parametrize("edges, stop", [([], 1.0), ([2.0, 1.0], 3.0), ([1.0, 2.0], 2.0), ([1.0, float("nan")], 3.0)])
def test_garbled_cycles(edges, stop):
    with pytest.raises(MeasureError):
        closure.cycle_widths([(0.0, 1.0)], edges, stop)

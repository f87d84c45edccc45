#!/usr/bin/env python3
# =============================================================================
# closure.py    loop closure order on the whole transistor core
# =============================================================================
import argparse
import importlib.util
import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gorelock import measure, model, spice     # noqa: E402
from gorelock.measure import MeasureError      # noqa: E402

_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

# -----------------------------------------------------------------------------
# Bench constants
# -----------------------------------------------------------------------------
RELEASE_EDGE = 0.8e-9     # the loop bench's release time, the ring settled from its kick
CYCLES       = 3          # reference cycles after the release edge
TAIL         = 0.5e-9     # past the last reference edge, for its pulse
FLOP_DELAY   = 20e-12     # logic clock to output, before the control's own inverter
RECORD       = ROOT / "tests" / "cases" / "model_tt.json"

# pump enable in reference cycles after the divider release
ORDERS = {"release_first": 1, "same_edge": 0}


# -----------------------------------------------------------------------------
# Pulse widths
# -----------------------------------------------------------------------------
def high_spans(t, v, level):
    """(start, end) spans where v is at or above level, edges interpolated.
    A span open at either end of the record is cut there."""
    t, v = measure._series(t, v)
    if not np.all(np.isfinite(v)):
        raise MeasureError("the signal holds a value that is not finite")
    rises = list(measure.crossings(t, v, level, "rise"))
    falls = list(measure.crossings(t, v, level, "fall"))
    if v[0] >= level:
        rises.insert(0, t[0])
    if v[-1] >= level:
        falls.append(t[-1])
    if len(rises) != len(falls) or any(fall < rise for rise, fall in zip(rises, falls)):
        raise MeasureError("rising and falling crossings do not pair")
    return list(zip(rises, falls))


def overlap(first, second):
    """Spans in both lists of spans."""
    return [(max(a, c), min(b, d)) for a, b in first for c, d in second if min(b, d) > max(a, c)]


def cycle_widths(spans, edges, stop):
    """Time inside the spans in each span from one reference edge to the
    next, the last one ending at stop."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0) or stop <= edges[-1]:
        raise MeasureError(f"reference edges {edges.tolist()} and stop {stop!r} do not bound cycles")
    ends = list(edges[1:]) + [stop]
    return [sum(max(0.0, min(b, end) - max(a, start)) for a, b in spans) for start, end in zip(edges, ends)]


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def closure_deck(setup, band, code, trim, lead):
    """The whole core at fixed codes, the ring running from its kick, the
    divider released at the first reference edge and the pump enabled
    `lead` reference edges later, both through kit inverters."""
    vdd, ratio = setup["vdd"], setup["ratio"]
    rising = [RELEASE_EDGE + k * loop.T_REF for k in range(CYCLES + 1)]
    stop = rising[-1] + TAIL
    title = f"gorelock closure ratio {ratio} pump enabled {lead} cycles after the divider release"
    lines = loop.frame(setup, title, loop.reference_pwl(rising, stop, vdd))

    # every control pin through a kit inverter, the gate closed as before lock
    levels = loop.code_levels(band, trim, ratio)
    levels |= {f"dac{n}": b for n, b in zip(range(11, -1, -1), loop.bits(code, 12))}
    levels |= {"stby": 0, "out_en": 0}
    lines += ["* codes and controls"]
    for name, level in levels.items():
        lines += [f"V{name}_n {name}_n 0 {vdd * (1 - level):g}",
                  f"X{name}_d 0 vlog {name}_n {name} INVx1_ASAP7_75t_R"]
    release = rising[0] + FLOP_DELAY
    enable = rising[lead] + FLOP_DELAY
    lines += ["", "* divider release and pump enable",
              f"Vrsti  rsti  0 {loop.step_at(release, vdd)}",
              "Xrst   0 vlog rsti  div_rst INVx1_ASAP7_75t_R",
              f"Vcpeni cpeni 0 {loop.step_at(enable, vdd, rising=False)}",
              "Xcpen  0 vlog cpeni cp_en   INVx1_ASAP7_75t_R", ""]
    lines += loop.pace_lines(rising)
    lines += loop.core_lines(setup)
    probes = ["v(ref)", "v(fb)", "v(cp_en)", "v(div_rst)", "v(xcore.up)", "v(xcore.dn)",
              "v(xcore.vctrl)", "v(xcore.vref)"]
    return "\n".join(lines + loop.analysis(probes, stop, loop.whole_core_step(setup))), rising, stop


def closure_figures(wave, rising, stop, vdd):
    t = wave["time"]
    enabled = high_spans(t, wave["v(cp_en)"], vdd / 2)
    rows = []
    for name in ("up", "dn"):
        spans = high_spans(t, wave[f"v(xcore.{name})"], vdd / 2)
        rows.append(cycle_widths(spans, rising, stop))
        rows.append(cycle_widths(overlap(spans, enabled), rising, stop))
    error = wave["v(xcore.vctrl)"] - wave["v(xcore.vref)"]
    ends = list(rising[1:]) + [stop]
    settled = [float(np.interp(end, t, error)) for end in ends]
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    if fb.size == 0:
        raise MeasureError("no feedback edge after the divider release")
    return rows, settled, float(fb[0] - rising[0])


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="loop closure order on the whole transistor core")
    parser.add_argument("--orders", default=",".join(ORDERS), help=f"comma list of {', '.join(ORDERS)}")
    parser.add_argument("--minutes", type=float, default=20, help="time-out of one ngspice run")
    arguments = parser.parse_args()
    orders = [order.strip() for order in arguments.orders.split(",")]
    if not orders or any(order not in ORDERS for order in orders):
        raise MeasureError(f"--orders {arguments.orders!r}: each must be one of {', '.join(ORDERS)}")

    started = time.time()
    setup = loop.setup_from_environment(arguments)
    (setup["folder"] / "kit_cells.spice").write_text(spice.kit_cells(loop.KIT_CELLS))
    bench = loop.Bench(setup)
    ratio = setup["ratio"]

    # preset codes of the recorded model set, trim by its law
    params = model.Parameters.from_json(RECORD)
    constants = model.rtl_constants()
    band = params.band[ratio]
    code = min(max(round(model.lock_code(params, ratio)), 0), loop.DAC_FULL)
    trim, _ = model.trim_code(params, ratio, constants)
    print(f"band = {band}\ncode = {code}\ntrim = {trim}")
    print(f"record = {json.loads(RECORD.read_text())['made_by']}")

    for order in orders:
        lead = ORDERS[order]
        text, rising, stop = closure_deck(setup, band, code, trim, lead)
        wave = bench.wave(bench.name(order), text)
        rows, settled, first = closure_figures(wave, rising, stop, setup["vdd"])
        print(f"{order}_first_fb_ns = {first * 1e9:.4f}")
        for cycle, values in enumerate(zip(*rows, settled)):
            up, up_on, dn, dn_on, error = values
            print(f"{order} cycle {cycle}: up {up * 1e12:7.1f} ps ({up_on * 1e12:7.1f} ps with the pump on), "
                  f"dn {dn * 1e12:7.1f} ps ({dn_on * 1e12:7.1f} ps with the pump on), "
                  f"vctrl - vref {error * 1e3:+.2f} mV at the cycle's end")
            print(f"{order}_cycle{cycle}_pumped_up_ps = {up_on * 1e12:.2f}")
            print(f"{order}_cycle{cycle}_pumped_dn_ps = {dn_on * 1e12:.2f}")
            print(f"{order}_cycle{cycle}_vctrl_mv = {error * 1e3:.3f}")
        print(f"{order}_cpu_s = {spice.cpu_seconds():.1f}", flush=True)
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"closure: {error}", file=sys.stderr)
        sys.exit(1)

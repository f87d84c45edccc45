# =============================================================================
# relock.py    relock from standby on the per-cycle model
# =============================================================================
import math
import time

import numpy as np

from . import measure, model, spice, wake
from .measure import MeasureError

SETTLED_LIMIT = 5e-12
CYCLES        = 250
TAIL          = 40
PHASE_STEPS   = 8            # wake phases a ring period, swept one period either side
OFFSETS_PCT   = (0.0, 0.1, -0.1, 0.5, -0.5)
RUN_SATURATE  = 63           # 6-bit run and persist counters of lock_detect


# -----------------------------------------------------------------------------
# Equal-decision rule of the lock detector
# -----------------------------------------------------------------------------

class EqualDecisions:
    """The equal-decision part of lock_detect, one reference edge a call.

    It is armed in the last gear once LOSS_HOLDOFF cycles have passed since
    wake or the last gear change. A run of LOSS_RUN equal decisions asserts
    faster for one edge, and the same run lasting LOSS_RUN - 1 more
    decisions declares loss of lock.
    """

    def __init__(self, constants):
        self.final = constants["LAST_GEAR"]
        self.holdoff_cycles = constants["LOSS_HOLDOFF"]
        self.run_needed = constants["LOSS_RUN"]
        self.holdoff = self.holdoff_cycles
        self.last_gear = None
        self.last_early = None
        self.run = 0
        self.returned = False
        self.persist = 0
        self.faster = False
        self.loss = False

    def clock(self, early, gear):
        early = bool(early)
        change = self.last_early is not None and early != self.last_early
        armed = gear == self.final and self.holdoff == 0
        long_run = armed and not self.returned and self.run >= self.run_needed
        persisted = self.returned and not change and self.persist >= self.run_needed - 1

        # hold-off
        if self.last_gear is not None and gear != self.last_gear:
            self.holdoff = self.holdoff_cycles
        elif self.holdoff:
            self.holdoff -= 1
        self.last_gear = gear

        # runs
        self.run = 1 if self.last_early is None or change else min(self.run + 1, RUN_SATURATE)
        self.faster = long_run
        if long_run:
            self.returned, self.persist = True, 0
        elif self.returned and change:
            self.returned = False
        elif self.returned:
            self.persist = min(self.persist + 1, RUN_SATURATE)
        self.loss = self.loss or persisted
        self.last_early = early


# -----------------------------------------------------------------------------
# One wake
# -----------------------------------------------------------------------------

def loop_start_s(params, constants):
    """Time from stby falling to the first edge with the loop closed: the
    ring runs WAKE_SETTLE cycles, wake and the divider release take one edge
    each, and TRACK begins at the next."""
    return (constants["WAKE_SETTLE"] + 3) / params.f_ref


def relock_record(params, ratio, trim, constants, skew_s, offset_ppm, cycles=CYCLES):
    """Reference-to-feedback skew of every cycle after the loop closes on
    wake, with the first feedback edge skew_s late and the ring offset_ppm
    off at the held code, and the cycle at which loss was declared (None)."""
    band = params.band[ratio]
    held = min(max(round(model.lock_code(params, ratio)), 0), model.DAC_FULL)
    plant = model.Plant(params, ratio)
    plant.set_offset(offset_ppm)
    accumulator = model.Accumulator(constants)
    accumulator.load(held, constants["WAKE_GEAR"])
    detector = EqualDecisions(constants)
    plant.place_feedback(skew_s, band, held, trim)

    latency = params.sampler_latency_cycles
    decisions, lost = [], None
    fb_times, ref_times = list(plant.fb_history), []
    for cycle in range(cycles):
        if len(decisions) >= latency:
            early, gear = decisions[-latency], accumulator.gear
            accumulator.clock(early, faster=detector.faster)
            detector.clock(early, gear)
            if detector.loss and lost is None:
                lost = cycle
        edge = plant.time
        fb, early = plant.step(band, accumulator.dac, trim, 1, 0, 0)
        decisions.append(early)
        fb_times += [edge + t for t in fb]
        ref_times.append(edge)
    fb_times += [plant.time + t for t in plant.step(band, accumulator.dac, trim, 1, 0, 0)[0]]
    return model.skews(ref_times, fb_times), lost


def entry_cycle(skew, limit=SETTLED_LIMIT, tail=TAIL):
    """(first cycle from which every skew stays within limit of the settled
    skew, settled skew), the settled skew being the mean of the last `tail`."""
    skew = measure._array(skew, "skew")
    if skew.size <= tail:
        raise MeasureError(f"{skew.size} cycles of skew, more than {tail} needed")
    settled = float(np.mean(skew[-tail:]))
    outside = np.flatnonzero(np.abs(skew - settled) >= limit)
    if outside.size and outside[-1] >= skew.size - tail:
        raise MeasureError(f"the skew has not settled within {limit * 1e12:g} ps of {settled * 1e12:.2f} ps")
    return (0 if outside.size == 0 else int(outside[-1] + 1)), settled


def wake_start(figures, params, constants):
    """Ring offset (ppm) that the wake bench adds, after checking that its
    ring has restarted and passed its check time before the divider is
    released."""
    restart = measure._number(figures.get("restart_s"), "restart_s")
    error = measure._number(figures.get("error_max_ppm"), "error_max_ppm")
    check = measure._number(figures.get("check_after_s"), "check_after_s")
    release = (constants["WAKE_SETTLE"] + 2) / params.f_ref
    if restart < -wake.RESTART_LEAD or restart + check > release:
        raise MeasureError(f"the ring restarts {restart * 1e9:.2f} ns after wake, and its error is judged "
                           f"{check * 1e9:g} ns later, after the divider release at {release * 1e9:g} ns")
    return error


# -----------------------------------------------------------------------------
# Sweep
# -----------------------------------------------------------------------------

def relock_case(params, ratio, trim, constants, phase_deg, offset_pct, wake_ppm, cycles=CYCLES):
    """Relock time (s from wake) of one case, or inf if it did not settle or lost lock."""
    period = 1.0 / (ratio * params.f_ref)
    skew, lost = relock_record(params, ratio, trim, constants, period * phase_deg / 360.0,
                               offset_pct * 1e4 + wake_ppm, cycles)
    if lost is not None:
        return math.inf
    try:
        cycle, _ = entry_cycle(skew)
    except MeasureError:
        return math.inf
    return loop_start_s(params, constants) + cycle / params.f_ref


def worst_case(cases):
    """The case of longest relock; cases are dicts with time_s."""
    if not cases:
        raise MeasureError("no relock case")
    for case in cases:
        value = case.get("time_s")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise MeasureError(f"relock case with time {value!r}")
    return max(cases, key=lambda case: case["time_s"])


def relock_sweep(params, constants, runs, ratios=(10, 20), offsets=OFFSETS_PCT, steps=PHASE_STEPS,
                 cycles=CYCLES):
    """Every case (ratio, phase, offset) with its relock time. runs holds the
    wake bench's figures for each ratio."""
    cases = []
    for ratio in ratios:
        if ratio not in runs:
            raise MeasureError(f"no wake figures for ratio {ratio}")
        wake_ppm = wake_start(runs[ratio], params, constants)
        trim, _ = model.trim_code(params, ratio, constants)
        for step in range(-steps, steps + 1):
            for offset in offsets:
                phase = 360.0 * step / steps
                cases.append({"ratio": ratio, "phase_deg": phase, "offset_pct": offset,
                              "time_s": relock_case(params, ratio, trim, constants, phase, offset, wake_ppm, cycles)})
    return cases


def relock_figures(cases, ratios=(10, 20), cap_s=None):
    """Worst relock over all cases and each ratio's worst, in us. A case that
    never settled reads as cap_s."""
    worst = worst_case(cases)
    settled = all(math.isfinite(case["time_s"]) for case in cases)

    def shown(value):
        if math.isfinite(value):
            return value * 1e6
        if cap_s is None:
            raise MeasureError("a relock case did not settle and no cap is given")
        return cap_s * 1e6

    figures = {"relock_us": shown(worst["time_s"]), "relock_worst_ratio": worst["ratio"],
               "relock_worst_offset_pct": worst["offset_pct"], "relock_worst_phase_deg": worst["phase_deg"],
               "relock_settled": int(settled),
               "relock_unsettled_cases": sum(not math.isfinite(case["time_s"]) for case in cases)}
    for ratio in ratios:
        own = [case for case in cases if case["ratio"] == ratio]
        figures[f"relock_n{ratio}_us"] = shown(worst_case(own)["time_s"])
    return figures


# -----------------------------------------------------------------------------
# Model bench figures
# -----------------------------------------------------------------------------

def largest(values):
    """The value of largest magnitude, sign kept."""
    values = [measure._number(value, "figure") for value in values]
    if not values:
        raise MeasureError("no values to compare")
    return max(values, key=abs)


def bench_figures(setup, params, constants, ratios=(10, 20)):
    """Wake runs at the band, code and trim of each ratio, from the standby
    operating point and from a short standby, and the relock sweep started
    from the worse of the two."""
    figures, started, runs = {}, spice.cpu_seconds(), {}
    for ratio in ratios:
        band, code = params.band[ratio], params.code[ratio]
        trim, _ = model.trim_code(params, ratio, constants)
        states = wake.wake_run(setup, band, code, trim, params.frequency[ratio], params.kv[ratio],
                               params.notes["ota_rest_v"], name=f"wake_n{ratio}")
        runs[ratio] = wake.worse(states) | {"check_after_s": wake.CHECK_AFTER}
        for state, result in states.items():
            figures |= {f"wake_restart_{state}_n{ratio}_ns": result["restart_s"] * 1e9,
                        f"wake_error_5ns_{state}_n{ratio}_ppm": result["error_at_ppm"],
                        f"wake_error_max_{state}_n{ratio}_ppm": result["error_max_ppm"],
                        f"wake_vctrl_offset_{state}_n{ratio}_mv": result["vctrl_offset_v"] * 1e3}
        figures |= {f"wake_restart_n{ratio}_ns": runs[ratio]["restart_s"] * 1e9,
                    f"wake_error_5ns_n{ratio}_ppm": runs[ratio]["error_at_ppm"],
                    f"wake_error_max_n{ratio}_ppm": runs[ratio]["error_max_ppm"]}
    figures |= {"wake_restart_ns": max(run["restart_s"] for run in runs.values()) * 1e9,
                "wake_error_5ns_ppm": largest(run["error_at_ppm"] for run in runs.values()),
                "wake_error_max_ppm": largest(run["error_max_ppm"] for run in runs.values()),
                "wake_ota_rest_mv": params.notes["ota_rest_v"] * 1e3}
    spice_cpu = spice.cpu_seconds() - started

    started = time.process_time()
    cases = relock_sweep(params, constants, runs, ratios)
    cap = loop_start_s(params, constants) + CYCLES / params.f_ref
    figures |= relock_figures(cases, ratios, cap_s=cap)
    figures |= {"relock_cases": len(cases), "cpu_wake_s": spice_cpu, "cpu_relock_s": time.process_time() - started}
    return figures

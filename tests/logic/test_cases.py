# =============================================================================
# test_cases.py    closed-loop cases of the control logic on the model
# =============================================================================
import math
import os

import cocotb

from gorelock.model import gain_count, loop_figures, trim_code
from harness import (BAND_FAIL, CODES, CODES_VALID, CONSTANTS, CONTROL, GAIN, LOSS_OF_LOCK,
                     LOCKED, RATIO, STATUS, TRIM_LIMIT, WRITE_ERROR, Bench, cocotb_name)
from parameters import corner_parameters, scaled

TARGET    = CONSTANTS["COUNT_WINDOW"]
FULL      = os.environ.get("LOGIC_SWEEPS", "ci") == "full"
CORNERS   = ["tt", "ss", "ff"]
SWEEP     = CORNERS if FULL else ["tt"]
LOCK_CAP  = CONSTANTS["BIAS_SETTLE"] + 8000
FULL_WAKE = ["HOLD", "BIAS", "BAND", "DAC", "GAIN", "CLOSE"]

# ring frequency at the supply ends against 0.7 V (transistor oscillator, tt, band 6)
SUPPLY_LOW_PPM  = -14900
SUPPLY_HIGH_PPM = +13000


# -----------------------------------------------------------------------------
# Shared steps
# -----------------------------------------------------------------------------
def band_ends(bench):
    lows = [bench.counts(band, 0) for band in range(8)]
    highs = [bench.counts(band, 4095) for band in range(8)]
    return lows, highs


def expected_band(bench):
    """The band the margin rule picks from the plant's own band ends, and
    every band it may pick when a count of quantisation moves a decision."""
    lows, highs = band_ends(bench)
    below = [band for band in range(8) if lows[band] < TARGET]
    if not below:
        return None, set()
    fastest = below[-1]
    starts = {fastest}
    if abs(lows[fastest] - TARGET) <= 1 and fastest > 0:
        starts.add(fastest - 1)
    if fastest + 1 < 8 and abs(lows[fastest + 1] - TARGET) <= 1:
        starts.add(fastest + 1)

    def choose(first):
        if first == 0:
            return 0, {0}
        high_margin, low_margin = highs[first - 1] - TARGET, TARGET - lows[first]
        pick = first - 1 if high_margin > low_margin else first
        return pick, ({first, first - 1} if abs(high_margin - low_margin) <= 2 else {pick})

    rule = choose(fastest)[0]
    accepted = set().union(*(choose(first)[1] for first in starts))
    return rule, accepted


def trim_law(difference):
    """(trim, trim_limit) of (TRIM_BASE + trim) x D = GAIN_TARGET, halves down, clamped."""
    exact = CONSTANTS["GAIN_TARGET"] / difference - CONSTANTS["TRIM_BASE"] if difference > 0 else math.inf
    trim = math.ceil(exact + 0.5) - 1 if math.isfinite(exact) else 16
    return min(max(trim, 0), 15), not 0 <= trim <= 15


def in_range(exact):
    """True where the law sets an exact trim without clamping it."""
    return -0.5 < exact <= 15.5


def trim_choices(bench, band, codes):
    """Trims the law gives for the count differences the logic can measure
    at its own code pair, each count being one either way."""
    exact = bench.gain_counts(band, *codes)
    return {trim_law(difference) for difference in range(math.floor(exact) - 1, math.ceil(exact) + 2)}, exact


def settled(state):
    """Locked, or failed, which only a ratio write or standby can leave."""
    return state["locked"] or state["failed"]


def lock_detail(bench, cycles, limit=LOCK_CAP):
    if cycles is None:
        return f"not within {limit}"
    return f"{'after' if bench.state['locked'] else 'FAIL after'} {cycles} cycles"


def covered(bench):
    lows, highs = band_ends(bench)
    return any(lows[band] < TARGET <= highs[band] for band in range(8))


async def cold_lock(bench, ratio, limit=LOCK_CAP):
    """Reset, write the ratio and run to lock, checking each calibration step."""
    await bench.reset(ratio)
    seen = {}

    def record(state):
        if state["name"] not in seen:
            seen[state["name"]] = dict(state, cycle=bench.cycle)
        if state["name"] == "GAIN":
            gain_codes.add(state["dac"])
        return settled(state)

    gain_codes = set()
    cycles = await bench.until(record, limit)
    if not bench.check("locked", cycles and bench.state["locked"], lock_detail(bench, cycles, limit)):
        return False
    bench.check("calibrated before closing", all(name in seen for name in ("BAND", "DAC", "GAIN", "CLOSE")),
                f"states {sorted(seen)}")

    state = bench.state
    band, either = expected_band(bench)
    bench.check("band by the margin rule", state["band"] in either, f"band {state['band']}, rule {band}")

    code = seen["CLOSE"]["dac"]
    error = bench.counts(state["band"], code) - TARGET
    bench.check("closure within a count", abs(error) < 2, f"code {code}, {error:+.2f} counts")

    # the trim against the law at the logic's own code pair, and the model's for the record
    pair = sorted(gain_codes - {code})
    if bench.check("gain count at two codes", len(pair) == 2 and pair[1] - pair[0] == CONSTANTS["GAIN_DELTA"],
                   f"codes {pair}"):
        choices, exact = trim_choices(bench, state["band"], pair)
        detail = f"trim {state['trim']} limit {state['trim_limit']}, D {exact:.1f} counts gives {sorted(choices)}"
        if ratio in bench.params.code:
            model = trim_code(bench.params, ratio, CONSTANTS)
            detail += f", model {model[0]} limit {int(model[1])}"
        bench.check("trim by the law", (state["trim"], bool(state["trim_limit"])) in choices, detail)
    return True


def losses(bench, since=0):
    return [cycle for kind, cycle in bench.events if kind == "loss" and cycle >= since]


def returns(bench, since=0):
    return [cycle for kind, cycle in bench.events if kind == "faster" and cycle >= since]


async def hold_lock(bench, cycles=768, hook=None):
    """Run in lock and check that it holds with a small phase error."""
    start = bench.cycle
    closed = 0
    for _ in range(cycles):
        state = await bench.step()
        closed += not state["out_en"]
        if hook:
            hook(state)
    lost = losses(bench, start)
    bench.check("no loss in lock", not lost,
                f"{len(lost)} losses in {cycles} cycles, returns {len(returns(bench, start))}")
    bench.check("gate open in lock", closed == 0, f"closed {closed} cycles")
    skew = bench.mean_skew(256)
    bench.check("mean skew under 10 ps", abs(skew) < 10e-12, f"{skew * 1e12:+.2f} ps")


async def status(bench):
    return await bench.read(STATUS)


# -----------------------------------------------------------------------------
# Cold lock through band search and trim
# -----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, ratio=[10, 15, 20])
async def cold_lock_case(dut, corner, ratio):
    params, source = corner_parameters(corner)
    bench = Bench(dut, cocotb_name("cold_lock_case", corner=corner, ratio=ratio),
                  f"cold lock {corner} N={ratio} ({source})", params, ratio)
    if await cold_lock(bench, ratio):
        await hold_lock(bench)
    bench.finish()


# -----------------------------------------------------------------------------
# A target that no band reaches
# -----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(side=["above", "below"])
async def band_fail_case(dut, side):
    params, source = corner_parameters("tt")
    ratio = 20 if side == "above" else 10
    bench = Bench(dut, cocotb_name("band_fail_case", side=side),
                  f"band_fail, target {side} every band, tt ({source})", params, ratio)

    # ring offset that puts the target 5 % beyond the end of the band table
    lows, highs = band_ends(bench)
    scale = TARGET / max(highs) / 1.05 if side == "above" else TARGET / min(lows) * 1.05
    offset = round((scale - 1) * 1e6)
    bench.plant.set_offset(offset)
    bench.check("no band covers the target", not covered(bench), f"ring offset {offset} ppm")

    await bench.reset(ratio)
    cycles = await bench.until(settled, LOCK_CAP)
    bench.check("band_fail raised", cycles and bench.state["failed"],
                f"{bench.state['name']} after {cycles} cycles")
    word = await status(bench)
    bench.check("band_fail in status", word & BAND_FAIL and not word & LOCKED, f"status {word:#06x}")

    # it stays failed with the loop open
    await bench.run(300)
    bench.check("stays failed", bench.state["failed"] and not bench.state["locked"], bench.state["name"])

    # a ratio write recalibrates once the ring reaches the target again
    bench.plant.set_offset(0)
    await bench.write(RATIO, ratio)
    cycles = await bench.until(settled, LOCK_CAP)
    bench.check("relocks after a ratio write", cycles and bench.state["locked"], lock_detail(bench, cycles))
    word = await status(bench)
    bench.check("band_fail cleared", not word & BAND_FAIL, f"status {word:#06x}")
    bench.finish()


# -----------------------------------------------------------------------------
# Trim at its limit
# -----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(factor=[2.5, 0.5])
async def trim_limit_case(dut, factor):
    params, source = corner_parameters("tt")
    params = scaled(params, factor)
    clamp = 0 if factor > 1 else 15
    bench = Bench(dut, cocotb_name("trim_limit_case", factor=factor),
                  f"trim at its limit, K_dac and Kv x {factor}, tt N=20 ({source})", params, 20)
    exact = CONSTANTS["GAIN_TARGET"] / gain_count(params, 20, CONSTANTS) - CONSTANTS["TRIM_BASE"]
    bench.check("gain outside the range of the law", not in_range(exact), f"exact trim {exact:.2f}")
    if await cold_lock(bench, 20):
        bench.check(f"trim clamped at {clamp}", bench.state["trim"] == clamp and bench.state["trim_limit"],
                    f"trim {bench.state['trim']} limit {bench.state['trim_limit']}")
        word = await status(bench)
        bench.check("trim_limit in status", word & TRIM_LIMIT, f"status {word:#06x}")
        await hold_lock(bench)
    bench.finish()


# -----------------------------------------------------------------------------
# Loss of lock and relock
# -----------------------------------------------------------------------------
@cocotb.test()
async def loss_relock_case(dut):
    params, source = corner_parameters("tt")
    bench = Bench(dut, "loss_relock_case",
                  f"loss of lock and relock, 3 % ring step, tt N=20 ({source})", params, 20)
    if await cold_lock(bench, 20):
        await bench.run(400)
        start = bench.cycle
        bench.plant.set_offset(30000)
        cycles = await bench.until(lambda state: state["loss"], 400)
        bench.check("loss declared", cycles is not None, f"{cycles} cycles after the step")
        back = returns(bench, start)
        bench.check("faster gear first", back and cycles and back[0] < start + cycles,
                    f"returns at {[cycle - start for cycle in back]}")
        await bench.step()
        bench.check("gate closed at loss", not bench.state["out_en"], bench.state["name"])
        word = await status(bench)
        bench.check("loss_of_lock in status", word & LOSS_OF_LOCK, f"status {word:#06x}")

        cycles = await bench.until(settled, LOCK_CAP)
        bench.check("relocked", cycles and bench.state["locked"], lock_detail(bench, cycles))
        await bench.write(STATUS, LOSS_OF_LOCK)
        word = await status(bench)
        bench.check("loss_of_lock cleared by a write of 1", not word & LOSS_OF_LOCK, f"status {word:#06x}")
        await hold_lock(bench)
    bench.finish()


# -----------------------------------------------------------------------------
# Standby and wake
# -----------------------------------------------------------------------------
async def standby(bench, cycles=200):
    await bench.write(CONTROL, 1)
    entered = await bench.until(lambda state: state["stby"], 20)
    bench.check("standby entered", entered is not None, f"after {entered} cycles")
    edges = 0
    stopped = True
    for _ in range(cycles):
        state = await bench.step()
        stopped &= bool(state["stby"] and state["div_rst"] and not state["cp_en"] and not state["out_en"])
        edges += bench.last_edge is not None
    bench.check("ring stopped, divider reset, pump off, gate closed", stopped and edges == 0,
                f"{edges} feedback edges in standby")


async def wake(bench):
    await bench.write(CONTROL, 0)
    path = []
    cycles = await bench.until(lambda state: path.append(state["name"]) or settled(state), LOCK_CAP)
    names = [name for index, name in enumerate(path) if index == 0 or path[index - 1] != name]
    return (cycles if bench.state["locked"] else None), names, path


@cocotb.test()
async def standby_wake_case(dut):
    params, source = corner_parameters("tt")
    bench = Bench(dut, "standby_wake_case", f"standby and wake, tt N=20 ({source})", params, 20)
    if await cold_lock(bench, 20):
        await bench.run(300)
        codes = (bench.state["band"], bench.state["trim"])
        await standby(bench)
        word = await status(bench)
        bench.check("codes valid in standby", word & CODES_VALID, f"status {word:#06x}")

        start = bench.cycle
        first_track = {}

        def watch(state):
            if state["name"] == "TRACK" and not first_track:
                first_track.update(state)

        await bench.write(CONTROL, 0)
        cycles = await bench.until(lambda state: watch(state) or settled(state), LOCK_CAP)
        bench.check("relocked from held codes", cycles and bench.state["locked"] and cycles < 1000,
                    lock_detail(bench, cycles))
        bench.check("wake closes the loop in the 1 LSB gear",
                    first_track.get("gear") == CONSTANTS["WAKE_GEAR"], f"gear {first_track.get('gear')}")
        bench.check("no calibration on wake", codes == (bench.state["band"], bench.state["trim"]),
                    f"{codes} -> {(bench.state['band'], bench.state['trim'])}")
        bench.check("no loss on wake", not losses(bench, start), f"losses at {losses(bench, start)}")
        await hold_lock(bench)
    bench.finish()


@cocotb.test()
async def standby_in_calibration_case(dut):
    params, source = corner_parameters("tt")
    bench = Bench(dut, "standby_in_calibration_case",
                  f"standby during the DAC search, tt N=20 ({source})", params, 20)
    await bench.reset(20)
    await bench.until(lambda state: state["name"] in ("DAC", "FAIL"), LOCK_CAP)
    await bench.run(600)
    bench.check("in the DAC search", bench.state["name"] == "DAC", bench.state["name"])
    await standby(bench)
    word = await status(bench)
    bench.check("held codes invalid", not word & CODES_VALID, f"status {word:#06x}")
    cycles, names, _ = await wake(bench)
    bench.check("wake runs the whole calibration", names[:6] == FULL_WAKE,
                f"states {names}")
    bench.check("locked after wake", cycles is not None, f"after {cycles} cycles")
    if cycles:
        await hold_lock(bench)
    bench.finish()


# -----------------------------------------------------------------------------
# A ratio write in standby
# -----------------------------------------------------------------------------
@cocotb.test()
async def ratio_in_standby_case(dut):
    params, source = corner_parameters("tt")
    bench = Bench(dut, "ratio_in_standby_case",
                  f"ratio write in standby, N=20 to 10, tt ({source})", params, 20)
    if await cold_lock(bench, 20):
        await bench.run(200)
        await standby(bench, 50)
        await bench.write(RATIO, 10)
        await bench.run(50)
        word = await status(bench)
        bench.check("held codes invalid after the write", not word & CODES_VALID, f"status {word:#06x}")
        bench.check("still in standby", bench.state["stby"] and bench.state["name"] == "HOLD",
                    bench.state["name"])
        bench.check("ratio pins follow the write", bench.state["ratio"] == 10, bench.state["ratio"])
        cycles, names, _ = await wake(bench)
        bench.check("wake runs the whole calibration", names[:6] == FULL_WAKE,
                    f"states {names}")
        bench.check("locked at the new ratio", cycles is not None, f"after {cycles} cycles")
        if cycles:
            band, either = expected_band(bench)
            chosen = bench.state["band"]
            bench.check("band for the new ratio", chosen in either, f"band {chosen}, rule {band}")
            await hold_lock(bench)
    bench.finish()


# -----------------------------------------------------------------------------
# A ratio write in the last cycles of the wake sequence
# -----------------------------------------------------------------------------
# Delays in cycles from the edge that takes the wake write to the edge that
# takes the ratio write. The standby controller wakes the sequencer at 6.
WAKE_WRITE_DELAYS = range(3, 10)


@cocotb.test()
async def wake_write_case(dut):
    params, source = corner_parameters("tt")
    bench = Bench(dut, "wake_write_case",
                  f"ratio write 3 to 9 cycles after the wake write, N = 20 and 10 in turn, tt ({source})",
                  params, 20)
    if await cold_lock(bench, 20):
        for delay in WAKE_WRITE_DELAYS:
            ratio = 20 if delay % 2 == 0 else 10
            bench.label = f"write after {delay} cycles, N={ratio}"
            await bench.run(100)
            await standby(bench, 50)
            start = bench.cycle
            await bench.write(CONTROL, 0)
            await bench.run(delay - 1)
            await bench.write(RATIO, ratio)
            path = []
            cycles = await bench.until(lambda state: path.append(state) or settled(state), LOCK_CAP)
            names = [state["name"] for index, state in enumerate(path)
                     if index == 0 or path[index - 1]["name"] != state["name"]]
            railed = sum(state["name"] == "TRACK" and state["dac"] in (0, 4095) for state in path)
            locked = bool(cycles and bench.state["locked"])
            bench.check("locked at the new ratio", locked and bench.state["ratio"] == ratio,
                        f"{lock_detail(bench, cycles)}, ratio pins {bench.state['ratio']}")
            bench.check("recalibrated", "BAND" in names and "GAIN" in names, f"states {names}")
            bench.check("no rail or loss", not railed and not losses(bench, start),
                        f"{railed} cycles at a rail, losses at {losses(bench, start)}")
            if not locked:
                break
            band, either = expected_band(bench)
            bench.check("band for the new ratio", bench.state["band"] in either,
                        f"band {bench.state['band']}, rule {band}")
        bench.label = ""
        await hold_lock(bench, 300)
    bench.finish()


# -----------------------------------------------------------------------------
# A ratio write in lock
# -----------------------------------------------------------------------------
@cocotb.test()
async def ratio_in_lock_case(dut):
    params, source = corner_parameters("tt")
    bench = Bench(dut, "ratio_in_lock_case", f"ratio write in lock, N=20 to 10, tt ({source})", params, 20)
    if await cold_lock(bench, 20):
        await bench.run(100)
        await bench.write(RATIO, 10)
        path = []
        cycles = await bench.until(lambda state: path.append(state) or settled(state), LOCK_CAP)
        opened = sum(state["out_en"] for state in path)
        names = [state["name"] for index, state in enumerate(path)
                 if index == 0 or path[index - 1]["name"] != state["name"]]
        bench.check("gate closed from the write to relock", opened == 0,
                    f"open {opened} cycles, states {names}")
        bench.check("recalibrated", "BAND" in names and "GAIN" in names, f"states {names}")
        locked = bool(cycles and bench.state["locked"])
        bench.check("locked at the new ratio", locked and bench.state["ratio"] == 10,
                    f"{lock_detail(bench, cycles)}, ratio pins {bench.state['ratio']}")
        if locked:
            band, either = expected_band(bench)
            bench.check("band for the new ratio", bench.state["band"] in either,
                        f"band {bench.state['band']}, rule {band}")
            await hold_lock(bench, 300)
    bench.finish()


# -----------------------------------------------------------------------------
# An out-of-range write
# -----------------------------------------------------------------------------
@cocotb.test()
async def out_of_range_case(dut):
    params, source = corner_parameters("tt")
    bench = Bench(dut, "out_of_range_case",
                  f"out-of-range writes in lock and in standby, tt N=20 ({source})", params, 20)
    if await cold_lock(bench, 20):
        await bench.run(200)
        codes = (bench.state["band"], bench.state["trim"])
        for address, value in ((RATIO, 9), (RATIO, 21), (RATIO, 0), (RATIO, 31), (RATIO, 0x8014),
                               (CODES, 0x0005)):
            await bench.write(address, value)
            await bench.step()
            word = await status(bench)
            ratio = await bench.read(RATIO)
            state = bench.state
            bench.check(f"write {value:#06x} to {address} refused",
                        word & WRITE_ERROR and ratio == 20 and state["ratio"] == 20
                        and state["name"] == "TRACK" and state["locked"] and state["out_en"]
                        and (state["band"], state["trim"]) == codes,
                        f"status {word:#06x}, ratio {ratio}, {state['name']}")
            await bench.write(STATUS, WRITE_ERROR)
            word = await status(bench)
            bench.check(f"write_error cleared after {value:#06x}", not word & WRITE_ERROR,
                        f"status {word:#06x}")

        # in standby the held codes stay valid, so wake is fast
        await standby(bench, 50)
        await bench.write(RATIO, 25)
        word = await status(bench)
        bench.check("refused in standby, codes still valid", word & WRITE_ERROR and word & CODES_VALID,
                    f"status {word:#06x}")
        cycles, names, _ = await wake(bench)
        bench.check("wake without calibration", "BAND" not in names and cycles is not None,
                    f"states {names}, {cycles} cycles")
        await hold_lock(bench)
    bench.finish()


# -----------------------------------------------------------------------------
# A sampler output that changes late in the cycle
# -----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(value=[1, 0])
async def late_decision_case(dut, value):
    params, source = corner_parameters("tt")
    bench = Bench(dut, cocotb_name("late_decision_case", value=value),
                  f"early forced to {value} from 3 ns after each reference edge to the next decision, "
                  f"tt N=20 ({source})", params, 20)
    bench.late_decision = value
    if await cold_lock(bench, 20):
        codes = []
        await hold_lock(bench, 500, hook=lambda state: codes.append(state["dac"]))
        bench.check("DAC clear of its rails", 0 < min(codes) and max(codes) < 4095,
                    f"range {min(codes)} to {max(codes)}")
    bench.finish()


# -----------------------------------------------------------------------------
# Noise and supply steps in lock
# -----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def noise_and_steps_case(dut, corner):
    params, source = corner_parameters(corner)
    bench = Bench(dut, cocotb_name("noise_and_steps_case", corner=corner),
                  f"1 ps edge noise and ring steps of 0.1 and 0.2 %, {corner} N=20 ({source})",
                  params, 20, seed=7, jitter_rms_s=1e-12)
    if await cold_lock(bench, 20):
        # every step is taken up, or lost, within a few hundred cycles
        start = bench.cycle
        await hold_lock(bench, 500)
        for offset in (1000, 0, -2000, 0):
            bench.plant.set_offset(offset)
            await hold_lock(bench, 1000)
        bench.check("loss never declared", not losses(bench, start),
                    f"returns to a faster gear at {[cycle - start for cycle in returns(bench, start)]}")
    bench.finish()


# -----------------------------------------------------------------------------
# Calibrate at one supply end and track to the other
# -----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(direction=["up", "down"])
async def supply_tracking_case(dut, direction):
    params, source = corner_parameters("tt")
    first, last = SUPPLY_LOW_PPM, SUPPLY_HIGH_PPM
    if direction == "down":
        first, last = last, first
    bench = Bench(dut, cocotb_name("supply_tracking_case", direction=direction),
                  f"calibrate at {first:+} ppm and track to {last:+} ppm over 10,000 cycles, "
                       f"tt N=20 ({source})", params, 20)
    bench.plant.set_offset(first)
    if await cold_lock(bench, 20):
        await bench.run(300)
        start = bench.cycle
        dac_start = bench.state["dac"]
        low = high = dac_start
        ramp = 10000
        for index in range(ramp):
            bench.plant.set_offset(first + (last - first) * (index + 1) / ramp)
            state = await bench.step()
            low, high = min(low, state["dac"]), max(high, state["dac"])
            if not state["out_en"]:
                bench.violate("gate open while tracking", f"closed at cycle {bench.cycle}")
        bench.check("tracked without loss", not losses(bench, start),
                    f"DAC {dac_start} to {bench.state['dac']} (range {low} to {high}), "
                    f"returns {len(returns(bench, start))}")
        bench.check("DAC clear of its rails", 0 < low and high < 4095, f"range {low} to {high}")
        await hold_lock(bench, 500)
    bench.finish()


# -----------------------------------------------------------------------------
# DR-1: band choice over the ratios and across one band step
# -----------------------------------------------------------------------------
async def band_choice(bench, ratio, offset):
    bench.plant.set_offset(offset)
    reachable = covered(bench)
    band, either = expected_band(bench)
    await bench.reset(ratio)
    cycles = await bench.until(lambda state: state["name"] in ("DAC", "FAIL"), LOCK_CAP)
    if reachable and bench.state["name"] == "DAC":
        bench.check("band", bench.state["band"] in either, f"band {bench.state['band']}, rule {band}")
        lows, highs = band_ends(bench)
        chosen = bench.state["band"]
        bench.check("band covers the target", lows[chosen] < TARGET <= highs[chosen],
                    f"band {chosen} counts {lows[chosen]:.1f} to {highs[chosen]:.1f}")
        return
    if reachable:
        bench.check("band found", False, f"{bench.state['name']} after {cycles} cycles")
        return
    if bench.state["name"] == "DAC":
        cycles = await bench.until(lambda state: state["name"] in ("GAIN", "FAIL"), LOCK_CAP)
    bench.check("band_fail where no band covers", bench.state["name"] == "FAIL", bench.state["name"])


@cocotb.test()
@cocotb.parametrize(corner=SWEEP)
async def dr1_sweep_case(dut, corner):
    params, source = corner_parameters(corner)
    bench = Bench(dut, cocotb_name("dr1_sweep_case", corner=corner),
                  f"DR-1 band choice, N = 10 to 20 and N = 15 across one band step, {corner} ({source})",
                  params, 10)
    for ratio in range(10, 21):
        bench.new_plant(params, ratio)
        bench.label = f"N={ratio}"
        await band_choice(bench, ratio, 0)

    # one band step above the target at N = 15, in 1 % steps of the target (2 % in CI)
    bench.new_plant(params, 15)
    lows, _ = band_ends(bench)
    fastest = max(band for band in range(8) if lows[band] < TARGET)
    span = lows[fastest + 1] / lows[fastest] if fastest < 7 else 1.25
    steps = int((span - 1) * 100) + 1
    for step in range(1, steps + 1, 1 if FULL else 2):
        offset = round((1 / (1 + step / 100) - 1) * 1e6)
        bench.new_plant(params, 15)
        bench.label = f"N=15 target +{step} %"
        await band_choice(bench, 15, offset)
    bench.label = ""
    bench.finish()


# -----------------------------------------------------------------------------
# DR-2: closure error swept across +-12 %
# -----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=SWEEP)
async def dr2_sweep_case(dut, corner):
    params, source = corner_parameters(corner)
    step = 1 if FULL else 6
    bench = Bench(dut, cocotb_name("dr2_sweep_case", corner=corner),
                  f"DR-2 ring offset -12 to +12 % in {step} % steps, N = 10 and 20, {corner} ({source})",
                  params, 10)
    for ratio in (10, 20):
        for percent in range(-12, 13, step):
            bench.new_plant(params, ratio)
            bench.plant.set_offset(percent * 1e4)
            bench.label = f"N={ratio} {percent:+d} %"
            if await cold_lock(bench, ratio):
                await hold_lock(bench, 300)
    bench.label = ""
    bench.finish()


# -----------------------------------------------------------------------------
# DR-3: no loss of lock after first lock over a long run
# -----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=SWEEP)
async def dr3_long_run_case(dut, corner):
    params, source = corner_parameters(corner)
    cycles = 10000
    bench = Bench(dut, cocotb_name("dr3_long_run_case", corner=corner),
                  f"DR-3 {cycles} cycles after first lock, 1 ps edge noise, N = 10 and 20, "
                       f"{corner} ({source})", params, 10)
    for ratio in (10, 20):
        bench.new_plant(params, ratio, seed=ratio, jitter_rms_s=1e-12)
        bench.label = f"N={ratio}"
        if await cold_lock(bench, ratio):
            start = bench.cycle
            await hold_lock(bench, cycles)
            bench.check("returns to a faster gear", True, f"{len(returns(bench, start))} in {cycles} cycles")
    bench.label = ""
    bench.finish()


# -----------------------------------------------------------------------------
# DR-6: gain spread and the trim
# -----------------------------------------------------------------------------
@cocotb.test()
async def dr6_gain_case(dut):
    params, source = corner_parameters("tt")
    bench = Bench(dut, "dr6_gain_case",
                  f"DR-6 K_dac/N and Kv/N x 0.7, 1.0 and 2.0, N = 10 and 20, tt ({source})", params, 10)
    target, base = CONSTANTS["GAIN_TARGET"], CONSTANTS["TRIM_BASE"]
    for ratio in (10, 20):
        for factor in (0.7, 1.0, 2.0):
            corner = scaled(params, factor)
            bench.new_plant(corner, ratio)
            bench.label = f"N={ratio} x{factor}"
            await bench.reset(ratio)
            gain_codes = set()

            def trimmed(state):
                if state["name"] == "GAIN":
                    gain_codes.add(state["dac"])
                return state["name"] in ("CLOSE", "FAIL")

            cycles = await bench.until(trimmed, LOCK_CAP)
            state = bench.state
            if not bench.check("trim set", state["name"] == "CLOSE",
                               f"{state['name']} after {cycles} cycles"):
                continue
            pair = sorted(gain_codes)
            delta = pair[1] - pair[0] if len(pair) == 2 else None
            if not bench.check("gain count at two codes", delta == CONSTANTS["GAIN_DELTA"], f"codes {pair}"):
                continue
            measured = await bench.read(GAIN)
            trim, limit = state["trim"], bool(state["trim_limit"])
            choices, exact = trim_choices(bench, state["band"], pair)
            bandwidth = loop_figures(corner, ratio, trim)["bandwidth_hz"]
            detail = (f"trim {trim} limit {int(limit)}, D {exact:.2f} counts (logic {measured}), "
                      f"exact trim {target / exact - base:.2f}, bandwidth {bandwidth / 1e6:.2f} MHz")
            bench.check("trim by the law", (trim, limit) in choices, detail)

            # the flag where a count either way leaves the exact trim outside the range
            outside = {not in_range(target / difference - base) for difference in (exact - 1, exact + 1)}
            bench.check("trim_limit exactly beyond the range", limit in outside, detail)

            # the loop gain that the trim leaves, (TRIM_BASE + trim) x D against GAIN_TARGET
            if not limit:
                gain = (base + trim) * exact
                bench.check("loop gain within one trim step", abs(gain - target) <= exact,
                            f"({base} + {trim}) x {exact:.2f} = {gain:.0f} against {target}, {detail}")
    bench.label = ""
    bench.finish()

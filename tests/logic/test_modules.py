# =============================================================================
# test_modules.py    module tests of the control logic
# =============================================================================
import math
import re
import sys
from pathlib import Path

import cocotb
import pytest
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT)]

from gorelock.model import rtl_constants  # noqa: E402

K         = rtl_constants(ROOT / "rtl" / "gorelock_pkg.sv")
PERIOD_PS = 4000
TARGET    = K["COUNT_WINDOW"]


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
async def start(dut, **inputs):
    for name, value in inputs.items():
        getattr(dut, name).value = value
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.clk, PERIOD_PS, unit="ps").start())
    await Timer(3 * PERIOD_PS, unit="ps")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def cycles(dut, count=1):
    for _ in range(count):
        await FallingEdge(dut.clk)


async def counts_for(dut, lookup, limit=20000):
    """Answer each count_start with lookup() after a window, until done."""
    windows = []
    for _ in range(limit):
        await FallingEdge(dut.clk)
        if int(dut.done.value):
            return windows
        if int(dut.count_start.value):
            value = lookup()
            windows.append(value)
            await cycles(dut, 3)
            dut.count.value = value
            dut.count_done.value = 1
            await cycles(dut)
            dut.count_done.value = 0
    raise AssertionError("no done")


def trim_law(difference):
    """Largest t with 2T > (2 TRIM_BASE - 1 + 2t) D, clamped to 0..15."""
    target, base = K["GAIN_TARGET"], K["TRIM_BASE"]
    trim = max(t for t in range(-1, 17) if t == -1 or 2 * target > (2 * base - 1 + 2 * t) * difference)
    return min(max(trim, 0), 15), not 0 <= trim <= 15


# -----------------------------------------------------------------------------
# Feedback counter
# -----------------------------------------------------------------------------
@cocotb.test()
async def counter_windows(dut):
    await start(dut, fb=0, start=0, long_window=0, cancel=0)
    for period_ps, long_window in ((4000, 0), (1334, 0), (5556, 1), (1112, 1), (3998, 0)):
        fb = cocotb.start_soon(Clock(dut.fb, period_ps, unit="ps").start())
        await cycles(dut, 5)
        length = K["GAIN_WINDOW"] if long_window else K["COUNT_WINDOW"]
        dut.long_window.value = long_window
        dut.start.value = 1
        await cycles(dut)
        dut.start.value = 0
        waited = 0
        while not int(dut.done.value):
            await cycles(dut)
            waited += 1
        expected = length * PERIOD_PS / period_ps
        assert waited == length, f"window of {waited} cycles"
        assert abs(int(dut.count.value) - expected) < 1.0001, (period_ps, int(dut.count.value), expected)
        fb.cancel()

    # cancel drops a window without a result
    dut.start.value = 1
    await cycles(dut)
    dut.start.value = 0
    await cycles(dut, 10)
    dut.cancel.value = 1
    await cycles(dut)
    dut.cancel.value = 0
    for _ in range(300):
        await cycles(dut)
        assert not int(dut.done.value) and not int(dut.busy.value)


@cocotb.test()
async def counter_wraps(dut):
    await start(dut, fb=0, start=0, long_window=1, cancel=0)
    cocotb.start_soon(Clock(dut.fb, 1000, unit="ps").start())
    await cycles(dut, 5)

    # more than one turn of the Gray counter, windows across the wrap
    results = []
    for _ in range(10):
        dut.start.value = 1
        await cycles(dut)
        dut.start.value = 0
        while not int(dut.done.value):
            await cycles(dut)
        results.append(int(dut.count.value))
    assert all(value == 4 * K["GAIN_WINDOW"] for value in results), results


# -----------------------------------------------------------------------------
# Count step
# -----------------------------------------------------------------------------
async def settle_cycles(dut, limit=100):
    """Cycles from the end of a start pulse to the count request."""
    for waited in range(1, limit):
        await cycles(dut)
        if int(dut.count_start.value):
            await cycles(dut)
            assert not int(dut.count_start.value), "count_start longer than a cycle"
            return waited
    raise AssertionError("no count_start")


async def pulse(dut, **inputs):
    for name, value in inputs.items():
        getattr(dut, name).value = value
    await cycles(dut)
    for name in inputs:
        getattr(dut, name).value = 0


@cocotb.test()
async def count_step_timing(dut):
    await start(dut, start=0, abort=0, count_done=0, count=0)
    settle = K["CODE_SETTLE"] + 1

    # settle, request, and the result on done
    await pulse(dut, start=1)
    assert await settle_cycles(dut) == settle
    await cycles(dut, 5)
    assert not int(dut.done.value)
    dut.count.value = 300
    dut.count_done.value = 1
    await Timer(1, unit="ps")
    assert int(dut.done.value)
    await pulse(dut)
    dut.count_done.value = 0
    await Timer(1, unit="ps")
    assert int(dut.measured.value) == 300 and not int(dut.done.value)
    for _ in range(3 * settle):
        await cycles(dut)
        assert not int(dut.count_start.value), "request without a start"

    # a count_done outside a window is ignored
    await pulse(dut, count=77, count_done=1)
    await cycles(dut)
    assert int(dut.measured.value) == 300

    # a restart on done starts the next settle on the same edge
    await pulse(dut, start=1)
    assert await settle_cycles(dut) == settle
    dut.count.value = 412
    dut.count_done.value = 1
    await Timer(1, unit="ps")
    dut.start.value = int(dut.done.value)
    await pulse(dut)
    dut.count_done.value = 0
    dut.start.value = 0
    assert int(dut.measured.value) == 412
    assert await settle_cycles(dut) == settle

    # abort drops a window, also on the cycle of its result
    dut.count.value = 500
    dut.count_done.value = 1
    dut.abort.value = 1
    await Timer(1, unit="ps")
    assert not int(dut.done.value)
    await pulse(dut)
    dut.count_done.value = 0
    dut.abort.value = 0
    assert int(dut.measured.value) == 412
    await pulse(dut, start=1)
    await cycles(dut, 4)
    await pulse(dut, abort=1)
    for _ in range(3 * settle):
        await cycles(dut)
        assert not int(dut.count_start.value), "request after abort"

    # start wins over abort
    await pulse(dut, start=1, abort=1)
    assert await settle_cycles(dut) == settle


# -----------------------------------------------------------------------------
# Band search
# -----------------------------------------------------------------------------
async def band_case(dut, bottoms, tops):
    dut.start.value = 1
    await cycles(dut)
    dut.start.value = 0
    seen = []

    def lookup():
        band = int(dut.band.value)
        seen.append((band, int(dut.dac_top.value)))
        return tops[band] if int(dut.dac_top.value) else bottoms[band]

    await counts_for(dut, lookup)
    return int(dut.band.value), int(dut.fail.value), seen


@cocotb.test()
async def band_choice(dut):
    await start(dut, start=0, abort=0, count_done=0, count=0)
    step = [180, 200, 220, 242, 266, 293, 322, 354]
    wide = [value * 1.6 for value in step]

    # bottom of band 3 just under the target, band 2 reaches well past it
    band, fail, seen = await band_case(dut, step, [round(value) for value in wide])
    assert (band, fail) == (2, 0), seen
    assert [entry[0] for entry in seen] == [4, 2, 3, 2] and seen[-1][1] == 1

    # band 2's top only just clears the target, so band 3 stays
    tops = [round(value) for value in wide]
    tops[2] = 262
    band, fail, seen = await band_case(dut, step, tops)
    assert (band, fail) == (3, 0), seen

    # fastest band qualifies, its neighbour decides
    band, fail, seen = await band_case(dut, [100, 110, 120, 130, 140, 150, 160, 170], [400] * 8)
    assert (band, fail) == (6, 0) and [entry[0] for entry in seen] == [4, 6, 7, 6]

    # only band 0 lies below, found by the extra window
    band, fail, seen = await band_case(dut, [250, 260, 270, 280, 290, 300, 310, 320], [400] * 8)
    assert (band, fail) == (0, 0) and [entry[0] for entry in seen] == [4, 2, 1, 0]

    # every bottom at or above the target
    band, fail, seen = await band_case(dut, [256 + b for b in range(8)], [400] * 8)
    assert fail == 1 and len(seen) == 4


# -----------------------------------------------------------------------------
# DAC search
# -----------------------------------------------------------------------------
async def dac_case(dut, line):
    dut.start.value = 1
    await cycles(dut)
    dut.start.value = 0
    codes = []

    def lookup():
        codes.append(int(dut.dac.value))
        return math.floor(line(int(dut.dac.value)))

    await counts_for(dut, lookup)
    return int(dut.dac.value), int(dut.fail.value), codes


@cocotb.test()
async def dac_binary_search(dut):
    await start(dut, start=0, abort=0, count_done=0, count=0)
    step = 1 << (12 - K["DAC_SEARCH_BITS"])
    for slope, offset in ((0.04, 180.0), (0.02, 230.0), (0.1, 30.0), (0.013, 205.4)):
        code, fail, codes = await dac_case(dut, lambda c: offset + slope * c)
        best = max(c for c in range(0, 4096, step) if math.floor(offset + slope * c) <= TARGET)
        assert (code, fail) == (best, 0), (slope, offset, code, best, codes)
        assert len(codes) == K["DAC_SEARCH_BITS"] + 1 and codes[-1] == code

    # out of reach either way
    code, fail, _ = await dac_case(dut, lambda c: 300 + 0.01 * c)
    assert (code, fail) == (0, 1)
    code, fail, _ = await dac_case(dut, lambda c: 100 + 0.01 * c)
    assert (code, fail) == (4096 - step, 1)


# -----------------------------------------------------------------------------
# Gain count and trim
# -----------------------------------------------------------------------------
@cocotb.test()
async def trim_law_and_codes(dut):
    await start(dut, start=0, abort=0, lock_code=2000, count_done=0, count=0)
    differences = list(range(0, 80)) + [100, 150, 200, 400, 1000]
    for difference in differences:
        dut.lock_code.value = 2000
        dut.start.value = 1
        await cycles(dut)
        dut.start.value = 0
        codes = []

        def lookup():
            codes.append(int(dut.dac.value))
            return 1000 + (difference if len(codes) == 2 else 0)

        await counts_for(dut, lookup)
        assert codes == [2000 - K["GAIN_DELTA"] // 2, 2000 + K["GAIN_DELTA"] // 2]
        assert int(dut.gain.value) == difference
        expected = trim_law(difference)
        got = (int(dut.trim.value), bool(int(dut.trim_limit.value)))
        assert got == expected, f"D = {difference}: {got}, law {expected}"

    # the pair slides to stay inside the DAC
    for lock_code, low in ((100, 0), (511, 0), (512, 0), (3583, 3071), (4095, 3071), (3000, 2488)):
        dut.lock_code.value = lock_code
        dut.start.value = 1
        await cycles(dut)
        dut.start.value = 0
        codes = []
        await counts_for(dut, lambda: codes.append(int(dut.dac.value)) or 500)
        assert codes == [low, low + K["GAIN_DELTA"]], (lock_code, codes)


# -----------------------------------------------------------------------------
# Lock detection
# -----------------------------------------------------------------------------
@cocotb.test()
async def lock_rules(dut):
    await start(dut, enable=0, early=0, gear=4, rail=0, count_busy=0, count_done=0, count=0)
    events = {"faster": [], "loss": []}
    cycle = [0]

    async def watch():
        while True:
            await FallingEdge(dut.clk)
            cycle[0] += 1
            for name in events:
                if int(getattr(dut, name).value):
                    events[name].append(cycle[0])

    cocotb.start_soon(watch())

    # lock after the hold-off in the last gear, under alternation
    dut.enable.value = 1
    for count in range(K["LOSS_HOLDOFF"] + 4):
        dut.early.value = count % 2
        await cycles(dut)
    assert int(dut.locked.value)

    # a run first returns to a faster gear, a sign change then clears it
    begin = cycle[0]
    for _ in range(K["LOSS_RUN"] + 10):
        await cycles(dut)
    assert len(events["faster"]) == 1 and not events["loss"]
    assert events["faster"][0] - begin in range(K["LOSS_RUN"] - 2, K["LOSS_RUN"] + 3)
    dut.gear.value = K["RETURN_GEAR"]
    dut.early.value = 1
    for _ in range(3 * K["LOSS_RUN"]):
        await cycles(dut)
        dut.early.value = int(dut.early.value) ^ 1
    assert not events["loss"]

    # back in the last gear the rule is held off, then a run that persists is a loss
    dut.gear.value = 4
    for count in range(K["LOSS_HOLDOFF"]):
        dut.early.value = count % 2
        await cycles(dut)
    returns = len(events["faster"])
    dut.early.value = 0
    for _ in range(3 * K["LOSS_RUN"]):
        await cycles(dut)
    assert len(events["faster"]) == returns + 1 and len(events["loss"]) == 1
    assert events["loss"][0] - events["faster"][-1] in range(K["LOSS_RUN"] - 2, K["LOSS_RUN"] + 3)
    assert not int(dut.locked.value)

    # rail, and a count window that misses by two
    for name in ("rail", "window"):
        dut.enable.value = 0
        await cycles(dut, 2)
        dut.enable.value = 1
        losses = len(events["loss"])
        for count in range(K["LOSS_HOLDOFF"] + 4):
            dut.early.value = count % 2
            await cycles(dut)
        assert int(dut.locked.value)
        if name == "rail":
            dut.rail.value = 1
            await cycles(dut, 2)
            dut.rail.value = 0
        else:
            for value in (TARGET + 1, TARGET - 1, TARGET + 2):
                while not int(dut.count_start.value):
                    await cycles(dut)
                await cycles(dut, 2)
                dut.count.value = value
                dut.count_done.value = 1
                await cycles(dut)
                dut.count_done.value = 0
                await cycles(dut, 2)
                assert len(events["loss"]) == losses + (value == TARGET + 2), value
        await cycles(dut, 2)
        assert len(events["loss"]) == losses + 1, name
        assert not int(dut.locked.value)

    # locked falls with enable, without waiting for an edge
    dut.enable.value = 0
    await cycles(dut, 2)
    dut.enable.value = 1
    for count in range(K["LOSS_HOLDOFF"] + 4):
        dut.early.value = count % 2
        await cycles(dut)
    assert int(dut.locked.value)
    dut.enable.value = 0
    await Timer(1, unit="ps")
    assert not int(dut.locked.value)


# -----------------------------------------------------------------------------
# Sequencer controls to the core
# -----------------------------------------------------------------------------
STATE_NAMES = ("BIAS", "RESTART", "BAND", "DAC", "GAIN", "CLOSE", "TRACK", "FAIL", "HOLD", "WAKE")


BIAS_LIMIT = K["BIAS_SETTLE"] + 400


async def sequence(dut, limit=400, until="TRACK"):
    """States, div_rst and cp_en of each cycle until `until`, answering
    every search at once. In every cycle each other state code is laid on
    the state register for 10 ps and taken off again, as a state bit that
    switches late would, and div_rst and cp_en must not move."""
    trace = []
    for _ in range(limit):
        await FallingEdge(dut.clk)
        state = int(dut.state.value)
        controls = (int(dut.div_rst.value), int(dut.cp_en.value))
        trace.append((STATE_NAMES[state], *controls))
        for code in range(16):
            if code == state:
                continue
            dut.state.value = code
            await Timer(10, unit="ps")
            assert (int(dut.div_rst.value), int(dut.cp_en.value)) == controls, \
                f"div_rst, cp_en moved with state {code} in {STATE_NAMES[state]}"
        dut.state.value = state
        await Timer(10, unit="ps")
        if trace[-1][0] == until or (until is None and len(trace) == limit):
            return trace
        dut.band_done.value = int(STATE_NAMES[state] == "BAND")
        dut.dac_done.value = int(STATE_NAMES[state] == "DAC")
        dut.trim_done.value = int(STATE_NAMES[state] == "GAIN")
    raise AssertionError(f"no {until} within {limit} cycles: {trace[-5:]}")


def check_closure(trace, path):
    """The divider released at least a cycle before the pump is enabled,
    exactly one on the path through CLOSE, and cp_en only in TRACK."""
    for name, div_rst, cp_en in trace:
        assert cp_en == (name == "TRACK"), (path, name, cp_en)
    names = [entry[0] for entry in trace]
    released = max(index for index, entry in enumerate(trace) if entry[1])
    lead = names.index("TRACK") - released - 1
    assert trace[-1][2] and not trace[-2][2], path
    assert lead >= 1, f"{path}: divider released {lead} cycles before the pump"
    if "CLOSE" in names:
        close = [entry for entry in trace if entry[0] == "CLOSE"]
        assert [entry[1] for entry in close] == [1] * K["DIVIDER_RESET"] + [0], (path, close)
        assert lead == 1, path
    return lead


async def bias_wait(dut, write_at=None):
    """Falling edges in BIAS from the present one, with ratio_write high
    across the rising edge after edge write_at, and band_start at that edge."""
    count, start = 0, None
    while STATE_NAMES[int(dut.state.value)] == "BIAS":
        count += 1
        if count == write_at:
            dut.ratio_write.value = 1
            await Timer(1, unit="ps")
            start = int(dut.band_start.value)
        await FallingEdge(dut.clk)
        dut.ratio_write.value = 0
        assert count <= BIAS_LIMIT, "no end to the bias wait"
    return count, start


@cocotb.test()
async def sequencer_controls(dut):
    inputs = dict(ratio_write=0, hold=0, wake=0, recalibrate=0, band_done=0, band_fail=0, dac_done=0,
                  dac_fail=0, trim_done=0, loss=0, band_dac_top=0, search_dac=0x800, trim_dac=0x600,
                  acc_dac=0x700)
    dut.state.value = 0
    await start(dut, **inputs)
    leads = {}

    # cold start, the bias wait whole
    trace = await sequence(dut, BIAS_LIMIT)
    assert trace[0][:2] == ("BIAS", 1)
    waited = [entry[0] for entry in trace].count("BIAS")
    assert waited == K["BIAS_SETTLE"], f"{waited} cycles of bias wait"
    leads["cold start"] = check_closure(trace, "cold start")

    # loss of lock, ratio write in lock, ratio write in FAIL
    await pulse(dut, loss=1)
    leads["loss of lock"] = check_closure(await sequence(dut), "loss of lock")
    await pulse(dut, ratio_write=1)
    leads["ratio write"] = check_closure(await sequence(dut), "ratio write")
    dut.band_fail.value = 1
    await pulse(dut, ratio_write=1)
    await sequence(dut, until="FAIL")
    dut.band_fail.value = 0
    await pulse(dut, ratio_write=1)
    leads["ratio write in FAIL"] = check_closure(await sequence(dut), "ratio write in FAIL")

    # standby, pump off and divider reset on the same edge, then wake with held codes
    dut.hold.value = 1
    trace = await sequence(dut, until="HOLD")
    assert trace == [("HOLD", 1, 0)], trace
    held = await sequence(dut, 4, until=None)
    dut.hold.value = 0
    dut.wake.value = 1
    await Timer(1, unit="ps")
    trace = await sequence(dut)
    dut.wake.value = 0
    leads["wake"] = check_closure(held + trace, "wake")

    # wake with invalid codes recalibrates after the whole bias wait
    dut.hold.value = 1
    await cycles(dut, 5)
    dut.hold.value = 0
    await pulse(dut, recalibrate=1)
    trace = await sequence(dut, BIAS_LIMIT)
    waited = [entry[0] for entry in trace].count("BIAS") + 1
    assert waited == K["BIAS_SETTLE"] + 1, f"{waited} cycles of bias wait"
    leads["recalibration on wake"] = check_closure(trace, "recalibration on wake")

    # a ratio write runs on through the bias wait, and one at its last edge adds DIVIDER_RESET
    for write_at, extra in ((10, 0), (K["BIAS_SETTLE"] + 1, K["DIVIDER_RESET"] + 1)):
        dut.hold.value = 1
        await cycles(dut, 5)
        dut.hold.value = 0
        await pulse(dut, recalibrate=1)
        waited, started = await bias_wait(dut, write_at)
        assert waited == K["BIAS_SETTLE"] + 1 + extra, f"write at {write_at}: {waited} cycles of bias wait"
        assert started == 0, f"band search started on the write at {write_at}"
        trace = await sequence(dut)
        assert trace[0][0] == "BAND", trace[:2]
        leads[f"ratio write in the bias wait at {write_at}"] = check_closure(trace, f"write at {write_at}")
    dut._log.info("divider release ahead of the pump (cycles): %s", leads)


# -----------------------------------------------------------------------------
# Standby controller
# -----------------------------------------------------------------------------
@cocotb.test()
async def standby_sequence(dut):
    await start(dut, request=0, calibrating=0, calibrated=0, ratio_write=0)

    async def sleep_and_wake():
        dut.request.value = 1
        trace = []
        for _ in range(8):
            await cycles(dut)
            trace.append((int(dut.hold.value), int(dut.stby.value)))
        dut.request.value = 0
        pulses = []
        for _ in range(12):
            await cycles(dut)
            trace.append((int(dut.hold.value), int(dut.stby.value)))
            pulses.append((int(dut.wake.value), int(dut.recalibrate.value)))
        return trace, pulses

    # valid codes wake straight into the loop
    dut.calibrated.value = 1
    await cycles(dut)
    dut.calibrated.value = 0
    assert int(dut.codes_valid.value)
    trace, pulses = await sleep_and_wake()
    first_stby = [entry[1] for entry in trace].index(1)
    assert trace[0] == (1, 0) and first_stby == K["GATE_CLOSE"] + 1
    assert pulses.count((1, 0)) == 1 and (0, 1) not in pulses

    # a ratio write in standby, then a standby during calibration, both recalibrate
    dut.request.value = 1
    await cycles(dut, 6)
    dut.ratio_write.value = 1
    await cycles(dut)
    dut.ratio_write.value = 0
    assert not int(dut.codes_valid.value)
    dut.request.value = 0
    pulses = []
    for _ in range(12):
        await cycles(dut)
        pulses.append((int(dut.wake.value), int(dut.recalibrate.value)))
    assert pulses.count((0, 1)) == 1 and (1, 0) not in pulses

    dut.calibrated.value = 1
    await cycles(dut)
    dut.calibrated.value = 0
    dut.calibrating.value = 1
    await cycles(dut)
    assert not int(dut.codes_valid.value)
    trace, pulses = await sleep_and_wake()
    assert pulses.count((0, 1)) == 1


# -----------------------------------------------------------------------------
# Register block
# -----------------------------------------------------------------------------
@cocotb.test()
async def registers(dut):
    inputs = dict(address=0, write_data=0, write=0, locked=1, band_fail=0, trim_limit=1, loss=0,
                  codes_valid=1, calibrating=0, stby=0, band=5, trim=9, dac=0xABC, gain=61, state=6, gear=4)
    await start(dut, **inputs)

    async def read(address):
        dut.address.value = address
        await cycles(dut)
        return int(dut.read_data.value)

    async def write(address, data):
        dut.address.value = address
        dut.write_data.value = data
        dut.write.value = 1
        await cycles(dut)
        dut.write.value = 0

    assert await read(0) == K["RATIO_RESET"] and int(dut.ratio.value) == K["RATIO_RESET"]
    assert await read(2) == 0b00100101
    assert await read(3) == (9 << 4) | 5
    assert await read(4) == 0xABC and await read(5) == 61 and await read(6) == (4 << 4) | 6
    assert await read(7) == 0

    # accepted ratios pulse ratio_write, refused ones set write_error and change nothing
    for value in (10, 20, 15):
        dut.address.value, dut.write_data.value, dut.write.value = 0, value, 1
        await Timer(1, unit="ps")
        assert int(dut.ratio_write.value)
        await cycles(dut)
        dut.write.value = 0
        assert int(dut.ratio.value) == value and not await read(2) & 0x10
    for address, value in ((0, 9), (0, 21), (0, 0x800F), (3, 1), (6, 1)):
        dut.address.value, dut.write_data.value, dut.write.value = address, value, 1
        await Timer(1, unit="ps")
        assert not int(dut.ratio_write.value)
        await cycles(dut)
        dut.write.value = 0
        assert int(dut.ratio.value) == 15 and await read(2) & 0x10
        await write(2, 0x10)
        assert not await read(2) & 0x10

    # standby bit, sticky loss of lock
    await write(1, 1)
    assert int(dut.standby_request.value) and await read(1) == 1
    dut.loss.value = 1
    await cycles(dut)
    dut.loss.value = 0
    await cycles(dut, 3)
    assert await read(2) & 0x08
    await write(2, 0x08)
    assert not await read(2) & 0x08


# -----------------------------------------------------------------------------
# pytest entry
# -----------------------------------------------------------------------------
TOPLEVELS = {
    "feedback_counter": ["counter_windows", "counter_wraps"],
    "count_step":       ["count_step_timing"],
    "band_search":      ["band_choice"],
    "dac_search":       ["dac_binary_search"],
    "pump_trim":        ["trim_law_and_codes"],
    "lock_detect":      ["lock_rules"],
    "standby_control":  ["standby_sequence"],
    "sequencer":        ["sequencer_controls"],
    "register_block":   ["registers"],
}

SUBMODULES = {
    "band_search": ["count_step"],
    "dac_search":  ["count_step"],
    "pump_trim":   ["count_step"],
}


@pytest.mark.parametrize("toplevel", sorted(TOPLEVELS))
def test_module(toplevel):
    from cocotb_tools.runner import get_runner

    package = ROOT / "rtl" / "gorelock_pkg.sv"
    modules = [ROOT / "rtl" / f"{name}.sv" for name in [toplevel] + SUBMODULES.get(toplevel, [])]
    build = ROOT / "build" / "cocotb" / toplevel
    runner = get_runner("icarus")
    runner.build(sources=[package, *modules], hdl_toplevel=toplevel,
                 build_dir=build, timescale=("1ps", "1ps"), build_args=["-g2012"], always=True)
    runner.test(hdl_toplevel=toplevel, test_module="test_modules", testcase=TOPLEVELS[toplevel],
                test_dir=Path(__file__).resolve().parent, build_dir=build,
                results_xml=str(build / "results.xml"), seed=1)
    text = (build / "results.xml").read_text()
    ran = set(re.findall(r'<testcase [^>]*name="([^"]+)"', text))
    assert ran == set(TOPLEVELS[toplevel]), ran

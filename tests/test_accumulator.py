# =============================================================================
# test_accumulator.py    cocotb bench of the integral accumulator
# =============================================================================

import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
PERIOD_PS   = 4000
SETTLE_PS   = 60
TOP         = (1 << 18) - 1
STEPS       = (1024, 256, 64, 16, 4)
LAST_GEAR   = 4
DWELL       = 16
OUTPUTS     = ("dac", "gear", "rail")


# -----------------------------------------------------------------------------
# Reference model
# -----------------------------------------------------------------------------
class Model:
    def __init__(self):
        self.total = 0
        self.gear = 0
        self.dwell = 0
        self.last_early = 0
        self.rail = 0

    def load(self, preset, start_gear):
        self.total = preset << 6
        self.gear = min(start_gear, LAST_GEAR)
        self.dwell = 0
        self.last_early = 0
        self.rail = 0

    def clock(self, early, run, ladder):
        if not run:
            return
        step = STEPS[self.gear]
        value = self.total - step if early else self.total + step
        self.total = min(max(value, 0), TOP)
        self.rail = int(self.total in (0, TOP))
        shift = (ladder and self.gear < LAST_GEAR and self.dwell >= DWELL
                 and early != self.last_early)
        self.last_early = early
        if shift:
            self.gear += 1
            self.dwell = 0
        else:
            self.dwell = min(self.dwell + 1, DWELL)

    @property
    def dac(self):
        return self.total >> 6


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def read(dut):
    return {name: int(getattr(dut, name).value) for name in OUTPUTS}


async def start(dut):
    dut.rst_n.value = 0
    dut.early.value = 0
    dut.run.value = 0
    dut.ladder.value = 0
    dut.load.value = 0
    dut.preset.value = 0
    dut.start_gear.value = 0
    cocotb.start_soon(Clock(dut.clk, PERIOD_PS, unit="ps").start())
    await Timer(3 * PERIOD_PS, unit="ps")
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)
    await Timer(SETTLE_PS, unit="ps")


async def cycle(dut, early=None):
    # Decisions change just after the edge, as the sampler latch does, so
    # the accumulator acts on each one at the following edge.
    if early is not None:
        dut.early.value = early
    await RisingEdge(dut.clk)
    await Timer(SETTLE_PS, unit="ps")


async def load(dut, preset, start_gear, run=1, ladder=0):
    dut.preset.value = preset
    dut.start_gear.value = start_gear
    dut.load.value = 1
    await cycle(dut)
    dut.load.value = 0
    dut.run.value = run
    dut.ladder.value = ladder


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------
@cocotb.test()
async def reset_outputs_known(dut):
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    for name in OUTPUTS:
        value = getattr(dut, name).value
        assert value.is_resolvable, f"{name} = {value} under reset"
    assert read(dut) == {"dac": 0, "gear": 0, "rail": 0}

    # reset must win over a running clock and load
    await start(dut)
    await load(dut, 1234, 2)
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    assert read(dut) == {"dac": 0, "gear": 0, "rail": 0}


@cocotb.test()
async def step_size_and_sign(dut):
    await start(dut)
    centre = 2048
    for gear, step in enumerate(STEPS):
        for early, sign in ((1, -1), (0, +1)):
            await load(dut, centre, gear, run=1, ladder=0)
            dut.early.value = early
            total = centre << 6
            for count in range(1, 9):
                await cycle(dut)
                total += sign * step
                got = read(dut)
                assert got["dac"] == total >> 6, (
                    f"gear {gear} early {early} after {count} steps: "
                    f"dac {got['dac']}, expected {total >> 6}")
                assert got["gear"] == gear


@cocotb.test()
async def load_and_hold(dut):
    await start(dut)
    for preset in (0x000, 0x001, 0x555, 0xAAA, 0x800, 0xFFE):
        for start_gear in range(5):
            await load(dut, preset, start_gear, run=0)
            assert read(dut) == {"dac": preset, "gear": start_gear, "rail": 0}

            # run low holds everything
            for early in (1, 0, 1, 1, 0):
                await cycle(dut, early)
                assert read(dut) == {"dac": preset, "gear": start_gear, "rail": 0}

    await load(dut, 100, 7, run=0)
    assert read(dut)["gear"] == LAST_GEAR


@cocotb.test()
async def gear_ladder(dut):
    await start(dut)

    # alternating decisions from load shift only after the dwell
    await load(dut, 2048, 0, run=1, ladder=1)
    early = 0
    for count in range(1, DWELL + 1):
        early ^= 1
        await cycle(dut, early)
        assert read(dut)["gear"] == 0, f"shifted after {count} cycles"
    early ^= 1
    await cycle(dut, early)
    assert read(dut)["gear"] == 1

    # equal decisions never shift
    await load(dut, 2048, 0, run=1, ladder=1)
    for count in range(3 * DWELL):
        await cycle(dut, 1)
        assert read(dut)["gear"] == 0

    # one sign change moves exactly one gear
    await cycle(dut, 0)
    await cycle(dut, 0)
    assert read(dut)["gear"] == 1
    for count in range(2 * DWELL):
        await cycle(dut, 0)
    assert read(dut)["gear"] == 1

    # ladder low holds the gear
    dut.ladder.value = 0
    for count in range(3 * DWELL):
        await cycle(dut, count % 2)
        assert read(dut)["gear"] == 1

    # full ladder under alternation, one gear at a time, last gear holds
    await load(dut, 2048, 0, run=1, ladder=1)
    previous = 0
    dwell = 0
    for count in range(10 * DWELL):
        await cycle(dut, count % 2)
        gear = read(dut)["gear"]
        assert gear - previous in (0, 1), f"gear {previous} -> {gear}"
        if gear != previous:
            assert dwell >= DWELL, f"gear {gear} after {dwell} cycles"
            dwell = 0
        else:
            dwell += 1
        previous = gear
    assert previous == LAST_GEAR


@cocotb.test()
async def rails(dut):
    await start(dut)

    # top rail
    await load(dut, 4090, 0, run=1)
    for count in range(3):
        await cycle(dut, 0)
    assert read(dut) == {"dac": 4095, "gear": 0, "rail": 1}
    await cycle(dut, 0)
    assert read(dut)["rail"] == 1
    await cycle(dut, 1)
    assert read(dut) == {"dac": (TOP - 1024) >> 6, "gear": 0, "rail": 0}

    # bottom rail, no wrap
    await load(dut, 5, 0, run=1)
    await cycle(dut, 1)
    assert read(dut) == {"dac": 0, "gear": 0, "rail": 1}
    await cycle(dut, 1)
    assert read(dut) == {"dac": 0, "gear": 0, "rail": 1}
    await cycle(dut, 0)
    assert read(dut) == {"dac": 16, "gear": 0, "rail": 0}

    # finest gear reaches the rail exactly
    await load(dut, 0, 4, run=1)
    await cycle(dut, 0)
    await cycle(dut, 1)
    assert read(dut)["rail"] == 1
    await cycle(dut, 1)
    assert read(dut) == {"dac": 0, "gear": 4, "rail": 1}


@cocotb.test()
async def random_against_model(dut):
    await start(dut)
    generator = random.Random(20)
    model = Model()
    run = ladder = 0
    for count in range(4000):
        if count % 400 == 0:
            preset = generator.choice((0, 3, 4092, generator.randrange(4096)))
            start_gear = generator.randrange(8)
            await load(dut, preset, start_gear, run=0)
            model.load(preset, start_gear)
            run = ladder = 0
            assert read(dut) == {"dac": model.dac, "gear": model.gear, "rail": 0}
        if count % 37 == 0:
            run = int(generator.random() < 0.9)
            ladder = int(generator.random() < 0.7)
            dut.run.value = run
            dut.ladder.value = ladder
        if generator.random() < 0.3:
            early = generator.randrange(2)
        else:
            early = int(model.total > (2048 << 6))
        await cycle(dut, early)
        model.clock(early, run, ladder)
        expected = {"dac": model.dac, "gear": model.gear, "rail": model.rail}
        assert read(dut) == expected, f"cycle {count}"


# -----------------------------------------------------------------------------
# pytest entry
# -----------------------------------------------------------------------------
def test_accumulator():
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = ROOT / "build" / "cocotb" / "accumulator"
    runner.build(
        sources=[ROOT / "rtl" / "accumulator.sv"],
        hdl_toplevel="accumulator",
        build_dir=build,
        timescale=("1ps", "1ps"),
        always=True,
    )
    runner.test(
        hdl_toplevel="accumulator",
        test_module="test_accumulator",
        test_dir=Path(__file__).resolve().parent,
        build_dir=build,
        results_xml=str(build / "results.xml"),
        seed=1,
    )

# =============================================================================
# test_accumulator.py    cocotb bench of the integral accumulator
# =============================================================================

import random
import re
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
RETURN_GEAR = 1
OUTPUTS     = ("dac", "gear", "rail")


# -----------------------------------------------------------------------------
# Reference model
# -----------------------------------------------------------------------------
class Model:
    def __init__(self):
        self.total = 0
        self.gear = 0
        self.dwell = 0
        self.last_early = None
        self.extreme = None
        self.rail = 0

    def load(self, preset, start_gear):
        self.total = preset << 6
        self.gear = min(start_gear, LAST_GEAR)
        self.dwell = 0
        self.last_early = None
        self.extreme = None
        self.rail = 0

    def clock(self, early, run, ladder, faster=0):
        if not run:
            return
        change = self.last_early is not None and early != self.last_early
        self.last_early = early
        step = STEPS[self.gear]
        value = min(max(self.total - step if early else self.total + step, 0), TOP)
        if faster and self.gear > RETURN_GEAR:
            self.total = value
            self.gear = RETURN_GEAR
            self.dwell = 0
            self.extreme = None
        elif (change and ladder and self.gear < LAST_GEAR and self.dwell >= DWELL
              and self.extreme is not None):
            self.total = (self.total + self.extreme) >> 1
            self.gear += 1
            self.dwell = 0
            self.extreme = None
        else:
            if change and self.dwell >= DWELL:
                self.extreme = self.total
            self.total = value
            self.dwell = min(self.dwell + 1, DWELL)
        self.rail = int(self.total in (0, TOP))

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
    dut.faster.value = 0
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

    # alternating decisions from load record an extreme once the gear has
    # dwelt, and shift at the sign change after it
    await load(dut, 2048, 0, run=1, ladder=1)
    early = 0
    for count in range(1, DWELL + 2):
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

    # the first sign change has no partner, the second shifts one gear
    await cycle(dut, 0)
    assert read(dut)["gear"] == 0
    await cycle(dut, 1)
    assert read(dut)["gear"] == 1
    for count in range(2 * DWELL):
        await cycle(dut, 1)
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
async def midpoint_at_shift(dut):
    await start(dut)

    # 20 raises, two lowers, then a raise: extremes 2368 and 2336 LSB
    await load(dut, 2048, 0, run=1, ladder=1)
    for count in range(20):
        await cycle(dut, 0)
    assert read(dut)["dac"] == 2048 + 20 * 16
    await cycle(dut, 1)
    await cycle(dut, 1)
    assert read(dut) == {"dac": 2336, "gear": 0, "rail": 0}
    await cycle(dut, 0)
    assert read(dut) == {"dac": 2352, "gear": 1, "rail": 0}

    # unequal extremes the other way round, in the 1 LSB gear
    await load(dut, 1000, 2, run=1, ladder=1)
    for count in range(24):
        await cycle(dut, 1)
    assert read(dut)["dac"] == 976
    for count in range(5):
        await cycle(dut, 0)
    assert read(dut) == {"dac": 981, "gear": 2, "rail": 0}
    await cycle(dut, 1)
    assert read(dut) == {"dac": (976 + 981) // 2, "gear": 3, "rail": 0}
    assert int(dut.total.value) == ((976 + 981) << 6) // 2


@cocotb.test()
async def early_sign_change_after_wake(dut):
    await start(dut)

    # a sign change 3 cycles after the load, then 39 cycles to take up the offset
    for sign in (+1, -1):
        first, second = int(sign < 0), int(sign > 0)
        await load(dut, 1000, 2, run=1, ladder=1)
        for early in [first] * 3 + [second] * 40:
            await cycle(dut, early)
        assert read(dut) == {"dac": 1000 - sign * 37, "gear": 2, "rail": 0}

        # that change was no extreme, so the next one records and does not shift
        await cycle(dut, first)
        assert read(dut) == {"dac": 1000 - sign * 36, "gear": 2, "rail": 0}, f"sign {sign}"
        for count in range(2):
            await cycle(dut, first)
        await cycle(dut, second)
        assert read(dut)["gear"] == 3
        assert int(dut.total.value) == ((1000 - sign * 34) + (1000 - sign * 37)) * 64 // 2


@cocotb.test()
async def faster_gear(dut):
    await start(dut)

    # back from the last gear to the return gear, once
    await load(dut, 2048, LAST_GEAR, run=1, ladder=1)
    for count in range(4):
        await cycle(dut, count % 2)
    dut.faster.value = 1
    await cycle(dut, 1)
    dut.faster.value = 0
    assert read(dut)["gear"] == RETURN_GEAR
    total = int(dut.total.value)
    await cycle(dut, 1)
    assert int(dut.total.value) == total - STEPS[RETURN_GEAR]

    # no effect at or above the return gear, or with run low
    for gear in (0, 1, RETURN_GEAR):
        await load(dut, 2048, gear, run=1, ladder=1)
        dut.faster.value = 1
        await cycle(dut, 0)
        dut.faster.value = 0
        assert read(dut)["gear"] == gear
    await load(dut, 2048, LAST_GEAR, run=0, ladder=1)
    dut.faster.value = 1
    await cycle(dut, 0)
    dut.faster.value = 0
    assert read(dut) == {"dac": 2048, "gear": LAST_GEAR, "rail": 0}

    # the return forgets the extremes, so two new sign changes shift
    await load(dut, 2048, 3, run=1, ladder=1)
    for count in range(2 * DWELL):
        await cycle(dut, count % 2)
    assert read(dut)["gear"] == 4
    dut.faster.value = 1
    await cycle(dut, 0)
    dut.faster.value = 0
    for count in range(DWELL + 2):
        await cycle(dut, 0)
    await cycle(dut, 1)
    assert read(dut)["gear"] == RETURN_GEAR
    await cycle(dut, 0)
    assert read(dut)["gear"] == RETURN_GEAR + 1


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
        faster = int(generator.random() < 0.01)
        dut.faster.value = faster
        if generator.random() < 0.3:
            early = generator.randrange(2)
        else:
            early = int(model.total > (2048 << 6))
        await cycle(dut, early)
        model.clock(early, run, ladder, faster)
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


def test_defaults_match_package():
    pattern = re.compile(r"^\s*(?:localparam|parameter)\s+int\s+(\w+)\s*=\s*(\d+)\s*[;,]?\s*$")

    def constants(path):
        found = {}
        for line in path.read_text().splitlines():
            match = pattern.match(line)
            if match:
                found[match.group(1)] = int(match.group(2))
        return found

    package = constants(ROOT / "rtl" / "gorelock_pkg.sv")
    defaults = constants(ROOT / "rtl" / "accumulator.sv")
    names = {"WIDTH": "ACC_WIDTH", "FRACTION": "ACC_FRACTION", "LAST_GEAR": "LAST_GEAR",
             "DWELL": "DWELL", "RETURN_GEAR": "RETURN_GEAR"}
    assert set(defaults) == set(names)
    for name, package_name in names.items():
        assert defaults[name] == package[package_name], name
    assert (LAST_GEAR, DWELL, RETURN_GEAR) == (package["LAST_GEAR"], package["DWELL"],
                                               package["RETURN_GEAR"])

# =============================================================================
# harness.py    plant loop around gorelock_ctrl for the cocotb cases
# =============================================================================
import bisect
import json
import math
import os

from cocotb.triggers import RisingEdge, Timer

from gorelock.model import Ota, Plant, rtl_constants

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
PERIOD_PS   = 4000
WRITE_PS    = 1
EDGES       = 6
TIME_BITS   = 12
BIAS_MARGIN = 2

FIELDS = (("band", 3), ("dac", 12), ("trim", 4), ("ratio", 5), ("cp_en", 1), ("div_rst", 1),
          ("stby", 1), ("out_en", 1), ("locked", 1), ("state", 4), ("gear", 3), ("loss", 1),
          ("faster", 1), ("failed", 1), ("codes_valid", 1), ("trim_limit", 1))

STATES = ("BIAS", "RESTART", "BAND", "DAC", "GAIN", "CLOSE", "TRACK", "FAIL", "HOLD", "WAKE")

# register map
RATIO, CONTROL, STATUS, CODES, DAC, GAIN, STATE = range(7)
LOCKED, BAND_FAIL, TRIM_LIMIT, LOSS_OF_LOCK, WRITE_ERROR, CODES_VALID, CALIBRATING, STANDBY = (
    1 << bit for bit in range(8))

CONSTANTS = rtl_constants()


def decode(word):
    state = {}
    for name, width in FIELDS:
        state[name] = word & ((1 << width) - 1)
        word >>= width
    state["name"] = STATES[state["state"]] if state["state"] < len(STATES) else f"?{state['state']}"
    return state


class Failed(Exception):
    pass


class ListOta(Ota):
    """The model's OTA with its table looked up in plain Python lists.

    NumPy's scalar interp and searchsorted took three quarters of the
    plant's time a cycle. The arithmetic is np.interp's own, so every value
    is the same to the bit.
    """

    def __init__(self, r_linear, r_ohm):
        super().__init__(r_linear, r_ohm)
        if self.table is not None:
            self.voltages, self.currents, self.slopes = (list(map(float, part)) for part in self.table)

    def current(self, dv):
        if self.table is None:
            return super().current(dv)
        if dv <= self.voltages[0]:
            return self.currents[0]
        if dv >= self.voltages[-1]:
            return self.currents[-1]
        index = bisect.bisect_right(self.voltages, dv) - 1
        slope = ((self.currents[index + 1] - self.currents[index])
                 / (self.voltages[index + 1] - self.voltages[index]))
        return slope * (dv - self.voltages[index]) + self.currents[index]

    def conductance(self, dv):
        if self.table is None:
            return super().conductance(dv)
        if dv < self.voltages[0] or dv > self.voltages[-1]:
            return 0.0
        index = min(max(bisect.bisect_left(self.voltages, dv) - 1, 0), len(self.slopes) - 1)
        return self.slopes[index]


def cocotb_name(function, **parameters):
    """The name cocotb gives a test and its parameters in results.xml."""
    return "/".join([function] + [f"{name}={value}" for name, value in parameters.items()])


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
class Bench:
    """One case: the logic, the plant, the checks it records and the
    invariants it watches every cycle."""

    def __init__(self, dut, test, case, params, ratio, seed=0, jitter_rms_s=0.0):
        self.dut = dut
        self.test = test
        self.case = case
        self.checks = []
        self.label = ""
        self.cycle = 0
        self.toggle = 0
        self.events = []
        self.violations = {}
        self.closures = []
        self.late_decision = None
        self.fast_bias = True
        self.new_plant(params, ratio, seed, jitter_rms_s)

    def new_plant(self, params, ratio, seed=0, jitter_rms_s=0.0):
        """A fresh plant for the next run of a sweep, the checks kept."""
        # Plant takes only a fitted ratio at construction, so others are set after
        self.params = params
        fitted = ratio if ratio in params.band else min(params.band)
        self.plant = Plant(params, fitted, seed=seed, jitter_rms_s=jitter_rms_s)
        self.plant.ota = ListOta(params.r_linear, params.r_ohm)
        self.plant.set_ratio(ratio)
        self.state = None
        self.previous = None
        self.last_edge = None
        self.skews = []
        self.gate_low_cycles = 0
        self.held_codes = None
        self.released = None

    # -------------------------------------------------------------------------
    # Records
    # -------------------------------------------------------------------------
    def check(self, name, ok, detail=""):
        if self.label:
            name = f"{self.label}: {name}"
        self.checks.append((name, bool(ok), str(detail)))
        return bool(ok)

    def violate(self, rule, detail):
        count, first = self.violations.get(rule, (0, detail))
        self.violations[rule] = (count + 1, first)

    def finish(self):
        leads = sorted({lead for _, lead in self.closures if lead is not None})
        count, first = self.violations.get("divider released a cycle before the pump", (0, ""))
        self.check("divider released a cycle before the pump", count == 0,
                   f"{count} of {len(self.closures)} closures, first: {first}" if count
                   else f"{len(self.closures)} closures, leads {leads} cycles")
        for rule in ("gate closed outside lock", "pump only in tracking", "gate closed before standby",
                     "codes held in standby", "plant edges fit the drive word",
                     "divider reset and pump off in the bias wait", "bias wait counted down with the controls held"):
            count, first = self.violations.get(rule, (0, ""))
            self.check(rule, count == 0, f"{count} cycles, first: {first}" if count else "")
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps({"test": self.test, "case": self.case, "cycles": self.cycle,
                                         "checks": self.checks}) + "\n")
        failed = [item for item in self.checks if not item[1]]
        for name, ok, detail in self.checks:
            self.dut._log.info("%s  %-40s %s", "pass" if ok else "FAIL", name, detail)
        if failed:
            raise Failed(f"{len(failed)} of {len(self.checks)} checks failed: "
                         + "; ".join(f"{name} ({detail})" for name, _, detail in failed))

    # -------------------------------------------------------------------------
    # Clock
    # -------------------------------------------------------------------------
    async def reset(self, ratio=None):
        dut = self.dut
        dut.rst_n.value = 0
        dut.write.value = 0
        dut.address.value = 0
        dut.write_data.value = 0
        # every step reads and writes WRITE_PS after a reference edge
        await RisingEdge(dut.ref_clk)
        await Timer(WRITE_PS, unit="ps")
        for _ in range(3):
            await self.step()
        dut.rst_n.value = 1

        # the logic leaves reset two edges later, through its synchroniser,
        # and the ratio is written early in the bias wait, as software would
        self.fast_bias = False
        for _ in range(3):
            await self.step()
        if ratio is not None:
            await self.write(RATIO, ratio)
            await self.step()
            self.check("ratio written", self.state["ratio"] == ratio, f"ratio pins {self.state['ratio']}")
        self.fast_bias = True

    def drive(self, edges, early):
        times = [min(max(round(edge * 1e12) - WRITE_PS, 0), PERIOD_PS - 1) for edge in edges]
        if len(times) > EDGES:
            self.violate("plant edges fit the drive word", f"{len(times)} edges at cycle {self.cycle}")
            times = times[:EDGES]
        word = 0
        for index, value in enumerate(times):
            word |= value << (index * TIME_BITS)
        self.toggle ^= 1
        word |= len(times) << (EDGES * TIME_BITS)
        word |= early << (EDGES * TIME_BITS + 3)
        word |= self.toggle << (EDGES * TIME_BITS + 4)
        if self.late_decision is not None:
            word |= 1 << (EDGES * TIME_BITS + 5)
            word |= int(self.late_decision) << (EDGES * TIME_BITS + 6)
        self.dut.drive.value = word

    async def step(self):
        state = decode(int(self.dut.probe.value))
        if self.fast_bias and state["name"] == "BIAS":
            state = await self.bias_wait(state)
        if state["ratio"] != self.plant.ratio and 10 <= state["ratio"] <= 20:
            self.plant.set_ratio(state["ratio"])
        edges, early = self.plant.step(state["band"], state["dac"], state["trim"], state["cp_en"],
                                       state["div_rst"], state["stby"])
        self.watch(state, edges)
        self.drive(edges, early)

        self.previous, self.state = self.state, state
        self.cycle += 1
        await Timer(PERIOD_PS, unit="ps")
        return state

    async def bias_wait(self, state):
        """Most of the bias wait in one plant integration and one wait, with
        the logic still clocked every cycle, and the state after it. The
        divider is held in reset and the pump is off there, and stepped
        cycle by cycle the waits would add some 440,000 plant steps."""
        remaining = int(self.dut.bias_timer.value)
        cycles = remaining - BIAS_MARGIN
        if cycles < 1 or int(self.dut.rst_n.value) != 1 or int(self.dut.write.value):
            return state
        if not state["div_rst"] or state["cp_en"] or state["stby"]:
            self.violate("divider reset and pump off in the bias wait", f"{state} at cycle {self.cycle}")
            return state

        self.watch(state, [])
        self.plant.idle(cycles, state["band"], state["dac"])
        self.drive([], 0)
        self.previous, self.state = self.state, state
        self.cycle += cycles
        await Timer(cycles * PERIOD_PS, unit="ps")

        after = decode(int(self.dut.probe.value))
        left = int(self.dut.bias_timer.value)
        held = {name: after[name] for name in ("band", "dac", "trim", "cp_en", "div_rst", "stby", "out_en")}
        if after["name"] != "BIAS" or left != BIAS_MARGIN or held != {name: state[name] for name in held}:
            self.violate("bias wait counted down with the controls held",
                         f"{after['name']}, timer {remaining} to {left} in {cycles} cycles, at cycle {self.cycle}")
        return after

    async def run(self, cycles, hook=None):
        end = self.cycle + cycles
        while self.cycle < end:
            state = await self.step()
            if hook:
                hook(self, state)
        return self.state

    async def until(self, predicate, limit):
        """Cycles until predicate(state) holds, or None after limit cycles."""
        start = self.cycle
        while self.cycle - start < limit:
            state = await self.step()
            if predicate(state):
                return self.cycle - start
        return None

    # -------------------------------------------------------------------------
    # Register bus
    # -------------------------------------------------------------------------
    async def write(self, address, data):
        self.dut.address.value = address
        self.dut.write_data.value = data
        self.dut.write.value = 1
        await self.step()
        self.dut.write.value = 0

    async def read(self, address):
        self.dut.address.value = address
        await self.step()
        return int(self.dut.read_data.value)

    # -------------------------------------------------------------------------
    # Watch every cycle
    # -------------------------------------------------------------------------
    def watch(self, state, edges):
        t_ref = self.plant.t_ref

        # skew of the nearest feedback edge to this reference edge
        candidates = [edge for edge in edges[:1]]
        if self.last_edge is not None:
            candidates.append(self.last_edge - t_ref)
        if state["name"] == "TRACK" and candidates:
            self.skews.append(min(candidates, key=abs))
        self.last_edge = edges[-1] if edges else None

        if state["loss"]:
            self.events.append(("loss", self.cycle))
        if state["faster"]:
            self.events.append(("faster", self.cycle))

        # gate and pump
        if state["out_en"] and (state["name"] != "TRACK" or state["stby"]):
            self.violate("gate closed outside lock", f"out_en in {state['name']} at cycle {self.cycle}")
        if state["cp_en"] and state["name"] != "TRACK":
            self.violate("pump only in tracking", f"cp_en in {state['name']} at cycle {self.cycle}")
        if state["stby"] and self.previous is not None and not self.previous["stby"] \
                and self.gate_low_cycles < 1:
            self.violate("gate closed before standby",
                         f"stby rose {self.gate_low_cycles} cycles after out_en fell")
        self.gate_low_cycles = 0 if state["out_en"] else self.gate_low_cycles + 1

        # divider released at least a cycle before the pump on every closure
        if state["div_rst"]:
            self.released = None
        elif self.released is None:
            self.released = self.cycle
        if state["cp_en"] and self.state is not None and not self.state["cp_en"]:
            lead = None if self.released is None else self.cycle - self.released
            self.closures.append((self.cycle, lead))
            if lead is None or lead < 1:
                self.violate("divider released a cycle before the pump",
                             f"cp_en rose {lead} cycles after the release, from {self.state['name']} "
                             f"at cycle {self.cycle}")

        # codes in standby
        codes = (state["band"], state["dac"], state["trim"])
        if state["stby"]:
            if self.held_codes is None:
                self.held_codes = codes
            elif codes != self.held_codes:
                self.violate("codes held in standby", f"{self.held_codes} -> {codes} at cycle {self.cycle}")
        else:
            self.held_codes = None

    # -------------------------------------------------------------------------
    # Plant figures
    # -------------------------------------------------------------------------
    def counts(self, band, dac):
        """Feedback count of a COUNT_WINDOW at these codes, vctrl at rest."""
        frequency = self.plant.frequency(band, dac, dv=self.plant.ota.rest())
        return CONSTANTS["COUNT_WINDOW"] * frequency / (self.plant.ratio * self.params.f_ref)

    def gain_counts(self, band, low, high):
        """Exact count difference of a GAIN_WINDOW between two codes, vctrl at rest."""
        rest = self.plant.ota.rest()
        step = (self.plant.frequency(band, high, dv=rest) - self.plant.frequency(band, low, dv=rest))
        return CONSTANTS["GAIN_WINDOW"] * step / (self.plant.ratio * self.params.f_ref)

    def mean_skew(self, cycles):
        recent = self.skews[-cycles:]
        return sum(recent) / len(recent) if recent else math.nan

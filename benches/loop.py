#!/usr/bin/env python3
# =============================================================================
# loop.py    transistor loop bench: preset search and closed loop
# =============================================================================
import argparse
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gorelock import measure, spice                     # noqa: E402
from gorelock.measure import MeasureError               # noqa: E402

# -----------------------------------------------------------------------------
# Bench constants
# -----------------------------------------------------------------------------
F_REF            = 250e6
T_REF            = 1.0 / F_REF
DAC_FULL         = 4095
TRIM             = 8
START_GEAR       = 2          # 1 LSB a cycle
PHASE_STEP       = 100e-12    # feedback starts this much after the reference
T_LOAD           = 1.0e-9     # first reference edge, loads the preset
T_RELEASE        = 4.0e-9     # divider leaves reset
T_SETTLED        = 3.0e-9     # ring settled at its preset code
PRESET_STOP      = 12.0e-9
SEGMENT_START    = 1.0e-9     # first code of a stepped search run
SEGMENT_SETTLE   = 0.7e-9     # settling at each code of a stepped search run
SEGMENT_PERIODS  = 10         # target periods measured at each code
STEPS_PER_PERIOD = 80
MAX_STEP         = 2.5e-12    # a longer step at 5 GHz ends in "timestep too small"
FIRST_STEP       = 0.1e-12

# Without minbreak, a reference edge's breakpoint beside the cosim events ends
# the run in "timestep too small" once the loop is closed.
OPTIONS          = ".options method=trap minbreak=1e-14"
DV_CTRL          = 0.025      # V, vctrl step of the oscillator gain run
TEN_STEP         = 20e-12     # feedback lateness at the start of the ten-cycle run
TEN_CYCLES       = 10
HELD_WINDOW      = 20e-12
JUDGED           = 20         # reference cycles judged at the end
PRESET_LIMIT     = 100.0      # ppm
PRESET_RUNS      = 4
KIT_CELLS        = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
PARENTS          = ["ring.sp", "divider.sp", "pll_core.sp"]

# Band middles of the typical schematic, only the first guess of the search.
NOMINAL_MIDDLE   = [2.2e9, 2.45e9, 2.7e9, 3.0e9, 3.4e9, 3.95e9, 4.7e9, 5.7e9]


def bits(value, width):
    return [(value >> position) & 1 for position in reversed(range(width))]


def core_pins():
    return (["ref", "clk_out", "fb", "early", "band2", "band1", "band0"]
            + [f"dac{n}" for n in range(11, -1, -1)] + ["trim3", "trim2", "trim1", "trim0"]
            + [f"ratio{n}" for n in (4, 3, 2, 1, 0)] + ["cp_en", "stby", "div_rst", "out_en", "vdd", "0"])


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def reference_pwl(rising, stop, vdd):
    """PWL of a reference clock with the given rising edges, 20 ps edges."""
    points = [(0.0, 0.0)]
    for index, edge in enumerate(rising):
        following = rising[index + 1] if index + 1 < len(rising) else edge + T_REF
        fall = edge + min(T_REF, following - edge) / 2
        points += [(edge - 10e-12, 0.0), (edge + 10e-12, vdd), (fall - 10e-12, vdd), (fall + 10e-12, 0.0)]
    points.append((max(stop, points[-1][0] + 1e-12), 0.0))
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def segment_length(setup):
    """Time at each code of a stepped run: settling, then about six periods
    of a band bottom well below the target."""
    return SEGMENT_SETTLE + SEGMENT_PERIODS / (setup["ratio"] * F_REF)


def stepped(levels, segment):
    """PWL holding each level for one search segment."""
    points, last = [(0.0, levels[0])], levels[0]
    for index, level in enumerate(levels):
        edge = SEGMENT_START + index * segment
        if index and level != last:
            points += [(edge - 20e-12, last), (edge, level)]
        last = level
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def frame(setup, title, reference):
    vdd = setup["vdd"]
    lines = [title, f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"']
    lines += [f'.include "{ROOT / "cells" / name}"' for name in PARENTS]
    lines += ['.include "kit_cells.spice"', "",
              "* supplies", f"Vdd    vdd  0 {vdd}", f"Vlog   vlog 0 {vdd}", "",
              "* reference through a real driver", f"Vref   refsrc 0 {reference}",
              "Xrefa  0 vlog refsrc refb INVx2_ASAP7_75t_R",
              "Xrefb  0 vlog refb   ref  INVx2_ASAP7_75t_R", ""]
    return lines


def static_sources(setup, levels):
    vdd = setup["vdd"]
    return [f"V{name:<7} {name:<8} 0 {vdd * level:g}" for name, level in levels.items()]


def tail(setup, stop, probes):
    vdd = setup["vdd"]
    analysis = [START_INCLUDE, "",
                "* No control block, because ngspice hangs on exit after one with d_cosim.",
                ".save " + " ".join(probes)] + transient(setup, stop)
    return ["* analog core and its loads", "Xcore  " + " ".join(core_pins()) + " pll_core",
            "Croot  clk_out 0 20f",
            "Xfbl   0 vlog fb    fbl    INVx1_ASAP7_75t_R",
            "Xerl   0 vlog early earlyl INVx1_ASAP7_75t_R",
            "Cfbl   fbl    0 0.5f",
            "Cerl   earlyl 0 0.5f", "",
            "* ring started from a kick",
            f".ic v(xcore.outp)=0 v(xcore.outn)={vdd}", ""] + analysis


def transient(setup, stop):
    """The transient from the start point. Its first step is short, because
    the dynamic nodes left at zero by the start point settle within it."""
    step = min(MAX_STEP, 1.0 / (setup["ratio"] * F_REF) / STEPS_PER_PERIOD)
    return [OPTIONS, f".tran {FIRST_STEP:.3e} {stop:.6e} 0 {step:.3e} uic", ".end", ""]


def search_deck(setup, segments):
    """Open loop on the whole core, band and DAC codes stepped through
    `segments`, the DAC code driven through the same kit inverters as in the
    closed loop."""
    vdd, ratio = setup["vdd"], setup["ratio"]
    segment = segment_length(setup)
    stop = SEGMENT_START + segment * len(segments)
    lines = frame(setup, f"gorelock loop ratio {ratio} code search", "0")
    band_bits = [bits(segment[0], 3) for segment in segments]
    dac_bits = [bits(segment[1], 12) for segment in segments]
    lines.append("* stepped codes")
    for position, name in enumerate(("band2", "band1", "band0")):
        lines.append(f"V{name:<7} {name:<8} 0 {stepped([vdd * b[position] for b in band_bits], segment)}")
    for position in range(12):
        n = 11 - position
        lines.append(f"Vdn{n:<5} dac_n{n:<4} 0 {stepped([vdd * (1 - b[position]) for b in dac_bits], segment)}")
        lines.append(f"Xcode{n:<3}0 vlog dac_n{n} dac{n} INVx1_ASAP7_75t_R")
    levels = {f"trim{n}": b for n, b in zip((3, 2, 1, 0), bits(TRIM, 4))}
    levels |= {f"ratio{n}": b for n, b in zip((4, 3, 2, 1, 0), bits(ratio, 5))}
    levels |= {"stby": 0, "out_en": 1, "cp_en": 0, "div_rst": 1}
    lines += static_sources(setup, levels) + [""]
    return "\n".join(lines + tail(setup, stop, ["v(xcore.outp)"])), stop


def accumulator_lines(setup, preset, closed, t_close):
    """Accumulator RTL in d_cosim with its controls, the preset loaded on the
    first reference edge, the code driven into the DAC through kit inverters."""
    vdd = setup["vdd"]
    closing = f"pwl(0 0 {t_close:.6e} 0 {t_close + 20e-12:.6e} {vdd if closed else 0})"
    controls = {"rst_n": f"pwl(0 0 0.3n 0 0.32n {vdd})",
                "run": closing,
                "ladder": f"{vdd if closed else 0}",
                "load": f"pwl(0 {vdd} {T_LOAD + 0.5e-9:.6e} {vdd} {T_LOAD + 0.52e-9:.6e} 0)"}
    controls |= {f"preset{n}": f"{vdd * b:g}" for n, b in zip(range(11, -1, -1), bits(preset, 12))}
    controls |= {f"gear_in{n}": f"{vdd * b:g}" for n, b in zip((2, 1, 0), bits(START_GEAR, 3))}
    lines = ["* accumulator controls, preset loaded on the first reference edge"]
    lines += [f"Vc_{name:<9} {name:<10} 0 {value}" for name, value in controls.items()]
    lines += [f"Vcpen  cp_en 0 {closing}"]
    dac = [f"dac_d{n}" for n in range(11, -1, -1)]
    lines += ["", "* accumulator RTL",
              "* Every bridge and the cosim model carry explicit delays, because the",
              "* XSPICE default is 1 ns. The cosim delay is 1.5 ps, because Icarus counts",
              "* whole picoseconds and a 1 ps delay can land on the present time point.",
              "Atodig [ref early " + " ".join(controls) + "]",
              "+      [ref_d early_d " + " ".join(f"{name}_d" for name in controls) + "] todigital",
              "Aaccum [ref_d rst_n_d early_d run_d ladder_d load_d "
              + " ".join(f"preset{n}_d" for n in range(11, -1, -1)) + " "
              + " ".join(f"gear_in{n}_d" for n in (2, 1, 0)) + "]",
              "+      [" + " ".join(dac) + " gear_d2 gear_d1 gear_d0 rail_d] accumulator_rtl",
              "Atoana [" + " ".join(f"~{name}" for name in dac) + "]",
              "+      [" + " ".join(f"dac_n{n}" for n in range(11, -1, -1)) + "] toanalog"]
    lines += [f"Xcode{n:<3}0 vlog dac_n{n} dac{n} INVx1_ASAP7_75t_R" for n in range(11, -1, -1)]
    lines += [f".model todigital adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12)",
              f".model toanalog dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=10e-12 t_fall=10e-12)",
              f'.model accumulator_rtl d_cosim(simulation="ivlng" sim_args=["{setup["vvp"]}"] delay=1.5e-12)', ""]
    return lines


def loop_deck(setup, codes, rising, stop, closed, t_close):
    """The loop: analog core, reference, codes, accumulator RTL in d_cosim."""
    vdd, ratio = setup["vdd"], setup["ratio"]
    lines = frame(setup, f"gorelock loop ratio {ratio} {'closed' if closed else 'preset'}",
                  reference_pwl(rising, stop, vdd))

    levels = {f"band{n}": b for n, b in zip((2, 1, 0), bits(codes["band"], 3))}
    levels |= {f"trim{n}": b for n, b in zip((3, 2, 1, 0), bits(TRIM, 4))}
    levels |= {f"ratio{n}": b for n, b in zip((4, 3, 2, 1, 0), bits(ratio, 5))}
    levels |= {"stby": 0, "out_en": 1}
    lines += ["* static codes and controls"] + static_sources(setup, levels)
    lines += [f"Vrsti  rsti  0 pwl(0 0 {T_RELEASE - 20e-12:.6e} 0 {T_RELEASE:.6e} {vdd})",
              "Xrst   0 vlog rsti div_rst INVx1_ASAP7_75t_R", ""]

    lines += accumulator_lines(setup, codes["dac"], closed, t_close)

    probes = ["v(ref)", "v(fb)", "v(xcore.outp)", "v(clk_out)", "v(xcore.vctrl)", "i(vdd)"]
    probes += [f"v(dac{n})" for n in range(11, -1, -1)]
    return "\n".join(lines + tail(setup, stop, probes))


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# The dynamic flops of the PFD and the divider have several DC solutions, so
# the whole core finds no operating point, and gmin stepping drops nodesets.
# Each run therefore starts (uic) from the transient operating point of the
# same deck with the PFD and the divider left out, with the PFD set to its
# idle state (both flops reset). The divider starts from zero under reset.
START_INCLUDE = "* start point"
START_DROPPED = ["Xpfd", "Xdiv"]
START_SHUNT = 1e10
PFD_IDLE = {"xr": 1, "yr": 1, "xf": 1, "yf": 1, "ra": 1, "fa": 1, "rstd": 1,
            "rst": 0, "qr": 0, "qf": 0, "nrst": 0}
PUMP_IDLE = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}


def start_deck(text, core, start_core):
    """The deck as the start point of its core less the PFD and divider."""
    parent = f'.include "{core}"'
    if parent not in text or START_INCLUDE not in text:
        raise MeasureError("the deck has no core include or start point to replace")
    text = text.replace(parent, f'.include "{start_core}"')
    head = text[:text.index(START_INCLUDE)]
    # At -40 C the OSDI devices, which have no voltage limiting, leave this
    # operating point unsolved unless every node has a 10 GOhm path to ground.
    # The shunt serves the start point only, never the run.
    return head + f".options rshunt={START_SHUNT:g}\n.tran 1e-15 2e-15\n.end\n"


def core_copy(path, note, source, dropped, added=()):
    """A copy of pll_core text with the instances named in `dropped` left out
    (continuation lines too) and `added` lines put before .ends."""
    lines = source.splitlines()
    kept, skipping, found = [], False, 0
    for line in lines:
        if line.startswith("+") and skipping:
            continue
        skipping = line.startswith(tuple(f"{name} " for name in dropped))
        found += skipping
        if not skipping:
            kept.append(line)
    if found != len(dropped):
        raise MeasureError(f"pll_core does not hold exactly the instances {', '.join(dropped)}")
    ends = max(index for index, line in enumerate(kept) if line.startswith(".ends"))
    kept[ends:ends] = list(added)
    path.write_text(f"* {note}\n" + "\n".join(kept) + "\n")
    return path


class Bench:
    def __init__(self, setup):
        self.setup = setup
        self.folder = setup["folder"]
        self.runs = 0
        source = (ROOT / "cells" / PARENTS[-1]).read_text()
        self.core = ROOT / "cells" / PARENTS[-1]
        self.start_core = core_copy(self.folder / "pll_core_start.sp",
                                    "copy of pll_core less its PFD and divider, for start points only",
                                    source, START_DROPPED)

    def start_point(self, name, text, core, start_core):
        """Initial conditions of the run NAME from its own deck less the PFD
        and divider."""
        spice.run(start_deck(text, core, start_core), self.folder, f"{name}_start",
                  minutes=self.setup["minutes"], raw=True)
        point = measure.read_raw(self.folder / f"{name}_start.raw", min_points=1)
        vdd = self.setup["vdd"]
        nodes = [f".ic {node}={values[0]:.6g}" for node, values in point.items()
                 if node.startswith("v(") and "#" not in node]
        if not nodes:
            raise MeasureError(f"the start point of {name} holds no node voltage")
        nodes += [f".ic v(xcore.xpfd.{node})={vdd * level:g}" for node, level in PFD_IDLE.items()]
        nodes += [f".ic v(xcore.{node})={vdd * level:g}" for node, level in PUMP_IDLE.items()]
        (self.folder / f"{name}.ic").write_text("\n".join(nodes) + "\n")
        return text.replace(START_INCLUDE, f'.include "{name}.ic"')

    def wave(self, name, text, core=None, start_core=None):
        text = self.start_point(name, text, core or self.core, start_core or self.start_core)
        spice.run(text, self.folder, name, minutes=self.setup["minutes"], raw=True)
        return measure.read_raw(self.folder / f"{name}.raw")

    def segments(self, segments):
        """Ring frequency at each (band, code) of one stepped open-loop run."""
        self.runs += 1
        text, _ = search_deck(self.setup, segments)
        wave = self.wave(f"search{self.runs:02d}", text)
        edges = measure.crossings(wave["time"], wave["v(xcore.outp)"], self.setup["vdd"] / 2, "rise")
        found, segment = [], segment_length(self.setup)
        for index in range(len(segments)):
            start = SEGMENT_START + index * segment
            window = edges[(edges > start + SEGMENT_SETTLE) & (edges < start + segment)]
            found.append(measure.frequency(window))
        return found

    def loop(self, codes, rising, stop, closed, t_close):
        self.runs += 1
        name = f"{'closed' if closed else 'preset'}{self.runs:02d}"
        return self.wave(name, loop_deck(self.setup, codes, rising, stop, closed, t_close))

    def preset_run(self, code_set):
        """Ring frequency and feedback edges at the preset, loop open, started
        exactly as the closed run starts."""
        rising = [T_LOAD + k * T_REF for k in range(int(PRESET_STOP / T_REF) + 1)]
        wave = self.loop(code_set, rising, PRESET_STOP, False, PRESET_STOP)
        vdd, t = self.setup["vdd"], wave["time"]
        osc = measure.crossings(t, wave["v(xcore.outp)"], vdd / 2, "rise")
        fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
        settled = t > T_SETTLED
        vctrl = float(np.trapezoid(wave["v(xcore.vctrl)"][settled], t[settled]) / (t[settled][-1] - t[settled][0]))
        return measure.frequency(osc[osc > T_SETTLED]), fb[fb > T_RELEASE], vctrl


def nominal_band(target):
    return min(range(8), key=lambda band: abs(math.log(target / NOMINAL_MIDDLE[band])))


def choose_band(bench, target):
    """Of the bands that cover the target, the one that leaves it nearest
    mid-span, measured from the design's nearest band outwards."""
    guess = nominal_band(target)
    tried = {}
    for around in (guess, guess - 3, guess + 3):
        bands = [band for band in (around - 1, around, around + 1) if 0 <= band <= 7 and band not in tried]
        if not bands:
            continue
        found = bench.segments([(band, code) for band in bands for code in (0, DAC_FULL)])
        for index, band in enumerate(bands):
            tried[band] = (found[2 * index], found[2 * index + 1])
        covering = [(abs(target - (low + top) / 2) / (top - low), band)
                    for band, (low, top) in tried.items() if low <= target <= top]
        if covering:
            band = min(covering)[1]
            return band, tried[band]
    raise MeasureError(f"no band covers {target / 1e9:.4g} GHz: "
                       + ", ".join(f"{b}: {l / 1e9:.3f}-{h / 1e9:.3f}" for b, (l, h) in sorted(tried.items())))


def search_code(bench, band, ends, target):
    """DAC code from a stepped run around the straight-line guess, then
    preset runs on the whole loop as it will start, corrected until the error
    is under half the limit. Returns the code, its frequency and feedback
    edges, the DAC slope in Hz a LSB and the mean vctrl that the OTA holds
    with the pump off."""
    bottom, top = ends
    guess = round(DAC_FULL * (target - bottom) / (top - bottom))
    codes = sorted({min(max(guess + offset, 0), DAC_FULL) for offset in (-64, 0, 64)})
    found = bench.segments([(band, code) for code in codes])
    slope, intercept = np.polyfit(codes, found, 1)
    if slope <= 0:
        raise MeasureError(f"the ring does not speed up with the DAC code in band {band}")
    code = min(max(round((target - intercept) / slope), 0), DAC_FULL)

    # The stepped runs settle each code for under a nanosecond, so the preset
    # run can differ from them by a few tenths of a percent. The correction
    # takes the slope between preset runs once two exist.
    tried = []
    for _ in range(PRESET_RUNS):
        frequency, fb, vctrl = bench.preset_run({"band": band, "dac": code})
        tried.append((code, frequency, fb, vctrl))
        error = frequency / target - 1
        if abs(error) * 1e6 < PRESET_LIMIT / 2:
            break
        local = slope
        if len(tried) > 1 and tried[-1][0] != tried[-2][0]:
            local = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
            local = local if local > 0 else slope
        following = min(max(code - round(error * target / local), 0), DAC_FULL)
        if following == code:
            break
        code = following
    codes_tried = sorted({run[0]: run[1] for run in tried}.items())
    if len(codes_tried) > 1:
        fitted = np.polyfit([c for c, _ in codes_tried], [f for _, f in codes_tried], 1)[0]
        slope = fitted if fitted > 0 else slope
    code, frequency, fb, vctrl = min(tried, key=lambda run: abs(run[1] - target))
    return code, frequency, fb, slope, vctrl


# -----------------------------------------------------------------------------
# Oscillator fit for the settling run
# -----------------------------------------------------------------------------

def oscillator_deck(setup, band, code):
    """Ring, ring bias, DAC and bias alone, vctrl stepped 25 mV either side of
    vref, for the gain of the fitted oscillator."""
    vdd, ratio = setup["vdd"], setup["ratio"]
    step = 1.0 / (ratio * F_REF) / STEPS_PER_PERIOD
    segment = segment_length(setup)
    stop = SEGMENT_START + 2 * segment
    lines = [f"gorelock loop ratio {ratio} oscillator gain", f'.include "{setup["header"]}"',
             f'.include "{setup["netlist"]}"', f'.include "{ROOT / "cells" / "ring.sp"}"',
             '.include "kit_cells.spice"', "",
             f"Vdd    vdd  0 {vdd}", f"Vlog   vlog 0 {vdd}", "",
             "* references, pump and OTA outputs ending in diodes like their consumers'",
             "Xbias  stby vref ipump idac iband iota iv2i vlog 0 bias",
             "Npumpd ipump ipump 0 0 nmos_lvt l=40n nfin=2",
             "Notad  iota  iota  0 0 nmos_lvt l=40n nfin=2", "",
             "* vctrl stepped about vref",
             f"Vctrl  vctrl vref {stepped([-DV_CTRL, DV_CTRL], segment)}", ""]
    levels = {f"band{n}": b for n, b in zip((2, 1, 0), bits(band, 3))}
    levels |= {"stby": 0, "awake": 1}
    lines += static_sources(setup, levels)
    lines += [f"Vdn{n:<5} dac_n{n:<4} 0 {vdd * (1 - b):g}" for n, b in zip(range(11, -1, -1), bits(code, 12))]
    lines += [f"Xcode{n:<3}0 vlog dac_n{n} dac{n} INVx1_ASAP7_75t_R" for n in range(11, -1, -1)]
    lines += ["", "* oscillator with the divider and buffer inputs as loads",
              "Xrbias vctrl vref isum iband iv2i stby pbias nbias vdd 0 ring_bias",
              "Xdac   " + " ".join(f"dac{n}" for n in range(11, -1, -1)) + " awake idac isum vdd 0 integral_dac",
              "Xring  outp outn band2 band1 band0 stby pbias nbias vdd 0 ring",
              "Xloadp 0 vlog outp loadp INVx2_ASAP7_75t_R",
              "Xloadn 0 vlog outn loadn INVx2_ASAP7_75t_R", "",
              f".ic v(outp)=0 v(outn)={vdd}",
              "* start near the bias levels, because the OSDI devices have no voltage limiting",
              ".nodeset v(iband)=0.3 v(iv2i)=0.3 v(idac)=0.2 v(isum)=0.4 v(pbias)=0.4 v(nbias)=0.3",
              ".save v(outp)", ".options method=trap",
              f".tran {step:.3e} {stop:.6e} 0 {step:.3e}", ".end", ""]
    return "\n".join(lines)


def oscillator_gain(bench, band, code):
    """Kv in Hz/V of the transistor oscillator at the preset."""
    bench.runs += 1
    name = f"gain{bench.runs:02d}"
    spice.run(oscillator_deck(bench.setup, band, code), bench.folder, name,
              minutes=bench.setup["minutes"], raw=True)
    wave = measure.read_raw(bench.folder / f"{name}.raw")
    edges = measure.crossings(wave["time"], wave["v(outp)"], bench.setup["vdd"] / 2, "rise")
    found, segment = [], segment_length(bench.setup)
    for index in range(2):
        start = SEGMENT_START + index * segment
        found.append(measure.frequency(edges[(edges > start + SEGMENT_SETTLE) & (edges < start + segment)]))
    gain = (found[1] - found[0]) / (2 * DV_CTRL)
    if gain <= 0:
        raise MeasureError("the oscillator does not speed up with vctrl")
    return gain


# -----------------------------------------------------------------------------
# Settling run: transistor PFD, pump, OTA, sampler and bias, fitted oscillator
# -----------------------------------------------------------------------------

SETTLING_REPLACED = ["Xdac", "Xrbias", "Xring", "Xdiv", "Xbuf"]
SETTLING_STEP = MAX_STEP
SETTLING_ADDED = [
    "* fitted oscillator and divider (settling run only)",
    "Xosc   vctrl vref dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 fbraw vdd vss oscillator_fit",
    "Xfba   vss vdd fbraw fbb INVx1_ASAP7_75t_R",
    "Xfbb   vss vdd fbb   fb  INVx1_ASAP7_75t_R",
    "Rroot  clk_out vss 1meg"]


def settling_cores(folder):
    """pll_core with ring, ring bias, DAC, divider and buffer replaced by the
    fitted oscillator, and the same less its PFD for the start point."""
    source = (ROOT / "cells" / PARENTS[-1]).read_text()
    core = core_copy(folder / "pll_core_settling.sp", "copy of pll_core for the settling run",
                     source, SETTLING_REPLACED, SETTLING_ADDED)
    start = core_copy(folder / "pll_core_settling_start.sp", "the same less its PFD, for its start point",
                      source, SETTLING_REPLACED + ["Xpfd"], SETTLING_ADDED)
    return core, start


def oscillator_model(setup, fit, t_on):
    """Phase-domain oscillator and divider: the phase deviation in cycles
    integrates the frequency error from t_on, and fb rises where the divided
    phase passes a whole cycle. The frequency was measured with the OTA
    holding vctrl at vctrl0, its own offset from vref included."""
    vdd, ratio = setup["vdd"], setup["ratio"]
    # Smooth bit levels, because a hard compare stops the time step at a code edge.
    weights = " + ".join(f"(0.5 + 0.5 * tanh((v(d{n}) - {vdd / 2:g}) / 0.02)) * {2 ** n}" for n in range(11, -1, -1))
    return "\n".join([
        ".subckt oscillator_fit vctrl vref " + " ".join(f"d{n}" for n in range(11, -1, -1)) + " fbraw vdd vss",
        f"Bcode  code  vss V = {weights}",
        f"Gdev   vss   dev cur = (time > {t_on:.6e}) * 1e-9 * ({fit['kdac']:.6e} * (v(code) - {fit['code']})"
        f" + {fit['kv']:.6e} * (v(vctrl) - v(vref)))",
        "Cdev   dev   vss 1e-9",
        "Rdev   dev   vss 1e15",
        f"Bfb    fbraw vss V = {vdd / 2:g} * (1 + tanh(30 * sin(6.283185307 * "
        f"(({fit['frequency']:.9e} * time + v(dev)) / {ratio} + {fit['offset']:.9f}))))",
        ".ends oscillator_fit", ""])


def settling_deck(setup, fit, rising, stop, t_close, core):
    vdd, ratio = setup["vdd"], setup["ratio"]
    lines = [f"gorelock loop ratio {ratio} settling run", f'.include "{setup["header"]}"',
             f'.include "{setup["netlist"]}"', f'.include "{core}"', '.include "kit_cells.spice"',
             '.include "oscillator_fit.spice"', "",
             f"Vdd    vdd  0 {vdd}", f"Vlog   vlog 0 {vdd}", "",
             f"Vref   refsrc 0 {reference_pwl(rising, stop, vdd)}",
             "Xrefa  0 vlog refsrc refb INVx2_ASAP7_75t_R",
             "Xrefb  0 vlog refb   ref  INVx2_ASAP7_75t_R", ""]
    lines += accumulator_lines(setup, fit["code"], True, t_close)
    levels = {f"trim{n}": b for n, b in zip((3, 2, 1, 0), bits(TRIM, 4))}
    levels |= {"stby": 0}
    lines += static_sources(setup, levels)
    zero = ["band2", "band1", "band0", "ratio4", "ratio3", "ratio2", "ratio1", "ratio0", "div_rst", "out_en"]
    lines += [f"V{name:<7} {name:<8} 0 0" for name in zero]
    probes = ["v(ref)", "v(fb)", "v(xcore.vctrl)", "v(xcore.xosc.dev)"] + [f"v(dac{n})" for n in range(11, -1, -1)]
    lines += ["", "Xcore  " + " ".join(core_pins()) + " pll_core",
              "Xfbl   0 vlog fb    fbl    INVx1_ASAP7_75t_R",
              "Xerl   0 vlog early earlyl INVx1_ASAP7_75t_R",
              "Cfbl   fbl    0 0.5f", "Cerl   earlyl 0 0.5f", "",
              START_INCLUDE, "", ".save " + " ".join(probes),
              OPTIONS, f".tran {FIRST_STEP:.3e} {stop:.6e} 0 {SETTLING_STEP:.3e} uic", ".end", ""]
    return "\n".join(lines)


def oscillator_edges(t, deviation, frequency):
    """Rising edges of the fitted oscillator, where its phase passes whole cycles."""
    phase = frequency * t + deviation
    if np.any(np.diff(phase) <= 0):
        raise MeasureError("the fitted oscillator's phase does not advance")
    cycles = np.arange(math.ceil(phase[0]), math.floor(phase[-1]) + 1)
    return np.interp(cycles, phase, t)


def settling_run(bench, fit, cycles):
    """Closed loop from the preset with feedback PHASE_STEP late."""
    setup = bench.setup
    ratio = setup["ratio"]
    t_fb = T_LOAD + 2 * T_REF + PHASE_STEP
    period = ratio / fit["frequency"]
    fit = dict(fit, offset=(-(fit["frequency"] * t_fb) / ratio) % 1.0)
    stop = t_fb + cycles * T_REF + T_REF / 2
    rising = [T_LOAD + k * T_REF for k in range(int(stop / T_REF) + 1)]
    (bench.folder / "oscillator_fit.spice").write_text(oscillator_model(setup, fit, T_LOAD + 0.6e-9))
    core, start_core = settling_cores(bench.folder)
    bench.runs += 1
    name = f"settling{bench.runs:02d}"
    text = settling_deck(setup, fit, rising, stop, t_fb + 0.5e-9, core)
    wave = bench.wave(name, text, core, start_core)
    if abs(period * fit["frequency"] - ratio) > 1e-9:
        raise MeasureError("fitted period and ratio disagree")
    return wave, t_fb - PHASE_STEP


def settling_figures(setup, fit, wave, aligned):
    vdd, ratio, t = setup["vdd"], setup["ratio"], wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    ref = ref[ref >= aligned - 50e-12]
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    osc = oscillator_edges(t, wave["v(xcore.xosc.dev)"], fit["frequency"])
    if ref.size < JUDGED + 2:
        raise MeasureError(f"only {ref.size} reference edges in the settling run")
    held = measure.held_cycles(ref, fb, osc, ratio, HELD_WINDOW)
    skew = measure.phase_error(ref, fb, JUDGED)
    t0, t1 = ref[-JUDGED - 1], ref[-1]
    spur = measure.spur_dbc(osc[(osc >= t0) & (osc <= t1)], F_REF)
    samples = ref[:-1] + T_REF / 2
    codes = measure.decode_code(t, [wave[f"v(dac{n})"] for n in range(11, -1, -1)], vdd / 2, samples)
    skews = measure.skew_per_cycle(ref[:-1], fb)
    return {"held_cycles": held, "phase_error_ps": abs(skew) * 1e12, "phase_skew_ps": skew * 1e12,
            "spur_dbc": spur, "dac_travel_lsb": int(np.abs(codes - fit["code"]).max()),
            "dac_final_code": int(codes[-1]), "first_skew_ps": skews[0] * 1e12}


# -----------------------------------------------------------------------------
# Ten reference cycles on transistors, started in lock
# -----------------------------------------------------------------------------

def ten_cycle_run(bench, band, code, fb_first):
    """The whole transistor loop from the preset with feedback TEN_STEP late:
    every cycle must hold exactly N periods, and the loop must pull the
    feedback edge earlier."""
    setup = bench.setup
    aligned = fb_first - TEN_STEP
    while aligned - T_REF > T_RELEASE:
        aligned -= T_REF
    stop = fb_first + TEN_CYCLES * T_REF + T_REF / 2
    loading = [edge for edge in (T_LOAD + k * T_REF for k in range(int(T_RELEASE / T_REF) + 1))
               if edge < aligned - T_REF / 2]
    rising = loading + [aligned + k * T_REF for k in range(int((stop - aligned) / T_REF) + 1)]
    wave = bench.loop({"band": band, "dac": code}, rising, stop, True, fb_first + 0.5e-9)

    vdd, ratio, t = setup["vdd"], setup["ratio"], wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    ref = ref[ref >= fb_first - T_REF / 2]
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    osc = measure.crossings(t, wave["v(xcore.outp)"], vdd / 2, "rise")
    skews = measure.skew_per_cycle(ref[:-1], fb)
    if skews.size < TEN_CYCLES:
        raise MeasureError(f"only {skews.size} cycles in the ten-cycle run")
    fb = fb[fb >= fb_first - 1e-12]
    counts = [int(((osc > fb[k]) & (osc <= fb[k + 1])).sum()) for k in range(min(TEN_CYCLES, fb.size - 1))]
    t0, t1 = ref[1], ref[-1]
    vctrl = wave["v(xcore.vctrl)"]
    start = float(np.interp(fb_first, t, vctrl))
    later = float(np.interp(ref[2], t, vctrl))
    power = measure.supply_power(t, wave["i(vdd)"], vdd, t0, t1)
    return {"ten_count_ok": int(len(counts) >= TEN_CYCLES - 1 and all(c == ratio for c in counts)),
            "ten_sign_ok": int(later > start and skews[-1] < skews[0]),
            "ten_first_skew_ps": skews[0] * 1e12, "ten_last_skew_ps": skews[-1] * 1e12,
            "ten_vctrl_rise_mv": (later - start) * 1e3, "power_mw": power * 1e3}


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def setup_from_environment(arguments, ratio_needed=True):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    names += ("SIGNOFF_RATIO",) if ratio_needed else ()
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not set: " + ", ".join(missing))
    try:
        ratio_value = float(os.environ["SIGNOFF_RATIO"]) if ratio_needed else 0.0
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as error:
        raise MeasureError(f"garbled setting: {error}") from None
    if ratio_value != int(ratio_value):
        raise MeasureError(f"ratio {ratio_value} is not a whole number")
    ratio = int(ratio_value)
    if ratio_needed and not 10 <= ratio <= 20:
        raise MeasureError(f"ratio {ratio} is outside 10 to 20")
    folder = Path(os.environ["SIGNOFF_DIR"])
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": folder, "ratio": ratio, "vdd": vdd,
            "vvp": folder / "accumulator.vvp", "minutes": arguments.minutes}


def build_rtl(setup):
    source = ROOT / "rtl" / "accumulator.sv"
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(setup["vvp"]), str(source)], check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"iverilog could not build the accumulator: {error}") from None


def main():
    parser = argparse.ArgumentParser(description="transistor loop bench")
    parser.add_argument("--preset-offset", type=int, default=0, help="LSB added to the searched preset")
    parser.add_argument("--cycles", type=int, default=56, help="reference cycles of the settling run")
    parser.add_argument("--minutes", type=float, default=45, help="time-out of one ngspice run")
    arguments = parser.parse_args()

    started = time.time()
    setup = setup_from_environment(arguments)
    build_rtl(setup)
    (setup["folder"] / "kit_cells.spice").write_text(spice.kit_cells(KIT_CELLS))
    bench = Bench(setup)
    target = setup["ratio"] * F_REF

    # open-loop search on the transistor ring and divider
    band, ends = choose_band(bench, target)
    code, found, fb, slope, vctrl0 = search_code(bench, band, ends, target)
    error_ppm = (found / target - 1) * 1e6
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"preset_error_ppm = {abs(error_ppm):.4g}")
    print(f"preset_error_signed_ppm = {error_ppm:.4g}")
    print(f"kdac_khz_per_lsb = {slope / 1e3:.5g}")
    if fb.size == 0:
        raise MeasureError("the divider gave no feedback edge in the preset run")

    # ten reference cycles on transistors, started in lock
    ten = ten_cycle_run(bench, band, code, fb[0])
    transistor_cpu = spice.cpu_seconds()

    # settling run on the fitted oscillator
    gain = oscillator_gain(bench, band, code)
    preset = min(max(code + arguments.preset_offset, 0), DAC_FULL)
    fit = {"frequency": found + slope * (preset - code), "kdac": slope, "kv": gain, "code": preset,
           "vctrl0": vctrl0}
    wave, aligned = settling_run(bench, fit, arguments.cycles)
    results = settling_figures(setup, fit, wave, aligned)
    print(f"kv_ghz_per_v = {gain / 1e9:.5g}")

    for name, value in (results | ten).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"search_runs = {bench.runs}")
    print(f"transistor_cpu_s = {transistor_cpu:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loop: {error}")

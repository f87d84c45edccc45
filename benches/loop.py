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
T_RELEASE        = 10.0e-9    # divider leaves reset
T_SETTLED        = 5.0e-9     # ring settled at its preset code
PRESET_STOP      = 24.0e-9
SEGMENT_START    = 1.0e-9     # first code of a stepped search run
SEGMENT          = 3.0e-9     # time at each code of a stepped search run
SEGMENT_SETTLE   = 1.0e-9
STEPS_PER_PERIOD = 80
HELD_WINDOW      = 20e-12
JUDGED           = 20         # reference cycles judged at the end
PRESET_LIMIT     = 100.0      # ppm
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


def stepped(levels):
    """PWL holding each level for one search segment."""
    points, last = [(0.0, levels[0])], levels[0]
    for index, level in enumerate(levels):
        edge = SEGMENT_START + index * SEGMENT
        if index and level != last:
            points += [(edge - 20e-12, last), (edge, level)]
        last = level
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def frame(setup, title, reference, core=None):
    vdd = setup["vdd"]
    lines = [title, f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"']
    lines += [f'.include "{ROOT / "cells" / name}"' for name in PARENTS[:-1]]
    lines += [f'.include "{core or ROOT / "cells" / PARENTS[-1]}"']
    lines += ['.include "kit_cells.spice"', "",
              "* supplies", f"Vdd    vdd  0 {vdd}", f"Vlog   vlog 0 {vdd}", "",
              "* reference through a real driver", f"Vref   refsrc 0 {reference}",
              "Xrefa  0 vlog refsrc refb INVx2_ASAP7_75t_R",
              "Xrefb  0 vlog refb   ref  INVx2_ASAP7_75t_R", ""]
    return lines


def static_sources(setup, levels):
    vdd = setup["vdd"]
    return [f"V{name:<7} {name:<8} 0 {vdd * level:g}" for name, level in levels.items()]


def tail(setup, stop, probes, operating_point=False):
    vdd = setup["vdd"]
    step = 1.0 / (setup["ratio"] * F_REF) / STEPS_PER_PERIOD
    if operating_point:
        analysis = [".op", ".end", ""]
    else:
        analysis = ['.include "nodeset.spice"', "",
                    "* No control block, because ngspice hangs on exit after one with d_cosim.",
                    ".save " + " ".join(probes),
                    ".options method=trap",
                    f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
                    ".end", ""]
    return ["* analog core and its loads", "Xcore  " + " ".join(core_pins()) + " pll_core",
            "Croot  clk_out 0 20f",
            "Xfbl   0 vlog fb    fbl    INVx1_ASAP7_75t_R",
            "Xerl   0 vlog early earlyl INVx1_ASAP7_75t_R",
            "Cfbl   fbl    0 0.5f",
            "Cerl   earlyl 0 0.5f", "",
            "* ring started from a kick",
            f".ic v(xcore.outp)=0 v(xcore.outn)={vdd}", ""] + analysis


def search_deck(setup, segments, core=None):
    """Open loop on the whole core, band and DAC codes stepped through
    `segments`, the DAC code driven through the same kit inverters as in the
    closed loop. With `core`, the operating point of that core alone."""
    vdd, ratio = setup["vdd"], setup["ratio"]
    stop = SEGMENT_START + SEGMENT * len(segments)
    lines = frame(setup, f"gorelock loop ratio {ratio} {'start point' if core else 'code search'}", "0", core)
    band_bits = [bits(segment[0], 3) for segment in segments]
    dac_bits = [bits(segment[1], 12) for segment in segments]
    lines.append("* stepped codes")
    for position, name in enumerate(("band2", "band1", "band0")):
        lines.append(f"V{name:<7} {name:<8} 0 {stepped([vdd * b[position] for b in band_bits])}")
    for position in range(12):
        n = 11 - position
        lines.append(f"Vdn{n:<5} dac_n{n:<4} 0 {stepped([vdd * (1 - b[position]) for b in dac_bits])}")
        lines.append(f"Xcode{n:<3}0 vlog dac_n{n} dac{n} INVx1_ASAP7_75t_R")
    levels = {f"trim{n}": b for n, b in zip((3, 2, 1, 0), bits(TRIM, 4))}
    levels |= {f"ratio{n}": b for n, b in zip((4, 3, 2, 1, 0), bits(ratio, 5))}
    levels |= {"stby": 0, "out_en": 1, "cp_en": 0, "div_rst": 1}
    lines += static_sources(setup, levels) + [""]
    return "\n".join(lines + tail(setup, stop, ["v(xcore.outp)"], bool(core))), stop


def loop_deck(setup, codes, rising, stop, closed, t_close):
    """The loop: analog core, reference, codes, accumulator RTL in d_cosim."""
    vdd, ratio = setup["vdd"], setup["ratio"]
    lines = frame(setup, f"gorelock loop ratio {ratio} {'closed' if closed else 'preset'}",
                  reference_pwl(rising, stop, vdd))

    levels = {f"band{n}": b for n, b in zip((2, 1, 0), bits(codes["band"], 3))}
    levels |= {f"trim{n}": b for n, b in zip((3, 2, 1, 0), bits(TRIM, 4))}
    levels |= {f"ratio{n}": b for n, b in zip((4, 3, 2, 1, 0), bits(ratio, 5))}
    levels |= {"stby": 0, "out_en": 1}
    closing = f"pwl(0 0 {t_close:.6e} 0 {t_close + 20e-12:.6e} {vdd if closed else 0})"
    lines += ["* static codes and controls"] + static_sources(setup, levels)
    lines += [f"Vcpen  cp_en 0 {closing}",
              f"Vrsti  rsti  0 pwl(0 0 {T_RELEASE - 20e-12:.6e} 0 {T_RELEASE:.6e} {vdd})",
              "Xrst   0 vlog rsti div_rst INVx1_ASAP7_75t_R", ""]

    # accumulator controls
    controls = {"rst_n": f"pwl(0 0 0.3n 0 0.32n {vdd})",
                "run": closing,
                "ladder": f"{vdd if closed else 0}",
                "load": f"pwl(0 {vdd} {T_LOAD + 0.5e-9:.6e} {vdd} {T_LOAD + 0.52e-9:.6e} 0)"}
    controls |= {f"preset{n}": f"{vdd * b:g}" for n, b in zip(range(11, -1, -1), bits(codes["dac"], 12))}
    controls |= {f"gear_in{n}": f"{vdd * b:g}" for n, b in zip((2, 1, 0), bits(START_GEAR, 3))}
    lines += ["* accumulator controls, preset loaded on the first reference edge"]
    lines += [f"Vc_{name:<9} {name:<10} 0 {value}" for name, value in controls.items()]
    dac = [f"dac_d{n}" for n in range(11, -1, -1)]
    lines += ["", "* accumulator RTL",
              "* Every bridge and the cosim model carry explicit delays, because the",
              "* XSPICE default is 1 ns. The cosim delay is 1.5 ps, because Icarus counts",
              "* whole picoseconds and a 1 ps delay can land on the present time point.",
              "Atodig [ref early " + " ".join(controls) + "]",
              "+      [ref_d early_d " + " ".join(f"{name}_d" for name in controls) + "] todigital",
              "Aaccum [ref_d " + " ".join(f"{name}_d" for name in ("rst_n", "early")) + " "
              + " ".join(f"{name}_d" for name in ("run", "ladder", "load")) + " "
              + " ".join(f"preset{n}_d" for n in range(11, -1, -1)) + " "
              + " ".join(f"gear_in{n}_d" for n in (2, 1, 0)) + "]",
              "+      [" + " ".join(dac) + " gear_d2 gear_d1 gear_d0 rail_d] accumulator_rtl",
              "Atoana [" + " ".join(f"~{name}" for name in dac) + "]",
              "+      [" + " ".join(f"dac_n{n}" for n in range(11, -1, -1)) + "] toanalog"]
    lines += [f"Xcode{n:<3}0 vlog dac_n{n} dac{n} INVx1_ASAP7_75t_R" for n in range(11, -1, -1)]
    lines += [f".model todigital adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12)",
              f".model toanalog dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=10e-12 t_fall=10e-12)",
              f'.model accumulator_rtl d_cosim(simulation="ivlng" sim_args=["{setup["vvp"]}"] delay=1.5e-12)', ""]

    probes = ["v(ref)", "v(fb)", "v(xcore.outp)", "v(clk_out)", "v(xcore.vctrl)", "i(vdd)"]
    probes += [f"v(dac{n})" for n in range(11, -1, -1)]
    return "\n".join(lines + tail(setup, stop, probes))


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# The dynamic PFD flops have several DC solutions, and gmin stepping drops
# nodesets, so the whole core finds no operating point from scratch. The start
# point is taken from the core without its PFD, whose nodes are then set to the
# idle state (both flops reset, up and dn low).
PFD_IDLE = {"xr": 1, "yr": 1, "xf": 1, "yf": 1, "ra": 1, "fa": 1, "rstd": 1,
            "rst": 0, "qr": 0, "qf": 0, "nrst": 0}
PUMP_IDLE = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}


class Bench:
    def __init__(self, setup):
        self.setup = setup
        self.folder = setup["folder"]
        self.runs = 0

    def start_point(self, band):
        """Write nodeset.spice from the operating point of the core less its PFD."""
        source = (ROOT / "cells" / PARENTS[-1]).read_text()
        lines = source.splitlines()
        kept = [line for line in lines if not line.startswith("Xpfd ")]
        if len(kept) != len(lines) - 1:
            raise MeasureError("pll_core has no single Xpfd instance to leave out")
        core = self.folder / "pll_core_start.sp"
        core.write_text("* copy of pll_core less its PFD, for the start point only\n" + "\n".join(kept) + "\n")
        text, _ = search_deck(self.setup, [(band, DAC_FULL // 2)], core)
        spice.run(text, self.folder, "start", minutes=self.setup["minutes"], raw=True)
        point = measure.read_raw(self.folder / "start.raw", min_points=1)
        vdd = self.setup["vdd"]
        nodes = [f".nodeset {name}={values[0]:.6g}" for name, values in point.items()
                 if name.startswith("v(") and "#" not in name]
        nodes += [f".nodeset v(xcore.xpfd.{name})={vdd * level:g}" for name, level in PFD_IDLE.items()]
        nodes += [f".nodeset v(xcore.{name})={vdd * level:g}" for name, level in PUMP_IDLE.items()]
        (self.folder / "nodeset.spice").write_text("\n".join(nodes) + "\n")

    def _wave(self, name, text):
        spice.run(text, self.folder, name, minutes=self.setup["minutes"], raw=True)
        return measure.read_raw(self.folder / f"{name}.raw")

    def segments(self, segments):
        """Ring frequency at each (band, code) of one stepped open-loop run."""
        self.runs += 1
        text, _ = search_deck(self.setup, segments)
        wave = self._wave(f"search{self.runs:02d}", text)
        edges = measure.crossings(wave["time"], wave["v(xcore.outp)"], self.setup["vdd"] / 2, "rise")
        found = []
        for index in range(len(segments)):
            start = SEGMENT_START + index * SEGMENT
            window = edges[(edges > start + SEGMENT_SETTLE) & (edges < start + SEGMENT)]
            found.append(measure.frequency(window))
        return found

    def loop(self, codes, rising, stop, closed, t_close):
        self.runs += 1
        name = f"{'closed' if closed else 'preset'}{self.runs:02d}"
        return self._wave(name, loop_deck(self.setup, codes, rising, stop, closed, t_close))

    def preset_run(self, code_set):
        """Ring frequency and feedback edges at the preset, loop open, started
        exactly as the closed run starts."""
        rising = [T_LOAD + k * T_REF for k in range(int(PRESET_STOP / T_REF) + 1)]
        wave = self.loop(code_set, rising, PRESET_STOP, False, PRESET_STOP)
        vdd, t = self.setup["vdd"], wave["time"]
        osc = measure.crossings(t, wave["v(xcore.outp)"], vdd / 2, "rise")
        fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
        return measure.frequency(osc[osc > T_SETTLED]), fb[fb > T_RELEASE]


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
    """DAC code from a stepped run around the straight-line guess, then the
    preset run on the whole loop as it will start, corrected once if needed."""
    bottom, top = ends
    guess = round(DAC_FULL * (target - bottom) / (top - bottom))
    codes = sorted({min(max(guess + offset, 0), DAC_FULL) for offset in (-64, 0, 64)})
    found = bench.segments([(band, code) for code in codes])
    slope, intercept = np.polyfit(codes, found, 1)
    if slope <= 0:
        raise MeasureError(f"the ring does not speed up with the DAC code in band {band}")
    code = min(max(round((target - intercept) / slope), 0), DAC_FULL)

    for _ in range(2):
        frequency, fb = bench.preset_run({"band": band, "dac": code})
        error = frequency / target - 1
        if abs(error) * 1e6 < PRESET_LIMIT / 2:
            break
        code = min(max(code - round(error * target / slope), 0), DAC_FULL)
    return code, frequency, fb, slope


def closed_rising(fb_first, stop):
    """Reference edges: the loading edges, then edges PHASE_STEP ahead of the
    feedback edges of the preset run."""
    aligned = fb_first - PHASE_STEP
    while aligned - T_REF > T_RELEASE:
        aligned -= T_REF
    loading = [T_LOAD + k * T_REF for k in range(int(T_RELEASE / T_REF) + 1)]
    loading = [edge for edge in loading if edge < aligned - T_REF / 2]
    following = [aligned + k * T_REF for k in range(int((stop - aligned) / T_REF) + 1)]
    return loading + following, aligned


def figures(setup, wave, preset, aligned):
    """Judged figures of the closed run."""
    vdd, ratio, t = setup["vdd"], setup["ratio"], wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    ref = ref[ref >= aligned - 50e-12]
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    osc = measure.crossings(t, wave["v(xcore.outp)"], vdd / 2, "rise")
    out = measure.crossings(t, wave["v(clk_out)"], vdd / 2, "rise")
    if ref.size < JUDGED + 2:
        raise MeasureError(f"only {ref.size} reference edges in the closed run")

    held = measure.held_cycles(ref, fb, osc, ratio, HELD_WINDOW)
    skew = measure.phase_error(ref, fb, JUDGED)
    t0, t1 = ref[-JUDGED - 1], ref[-1]
    spur = measure.spur_dbc(out[(out >= t0) & (out <= t1)], F_REF)
    power = measure.supply_power(t, wave["i(vdd)"], vdd, t0, t1)
    samples = ref[:-1] + T_REF / 2
    codes = measure.decode_code(t, [wave[f"v(dac{n})"] for n in range(11, -1, -1)], vdd / 2, samples)
    skews = measure.skew_per_cycle(ref[:-1], fb)
    return {"held_cycles": held, "phase_error_ps": abs(skew) * 1e12, "phase_skew_ps": skew * 1e12,
            "spur_dbc": spur, "power_mw": power * 1e3,
            "dac_travel_lsb": int(np.abs(codes - preset).max()), "dac_final_code": int(codes[-1]),
            "first_skew_ps": skews[1] * 1e12}


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def setup_from_environment(arguments):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_RATIO", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not set: " + ", ".join(missing))
    try:
        ratio = int(os.environ["SIGNOFF_RATIO"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as error:
        raise MeasureError(f"garbled setting: {error}") from None
    if not 10 <= ratio <= 20:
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
    parser.add_argument("--cycles", type=int, default=44, help="reference cycles of the closed run")
    parser.add_argument("--minutes", type=float, default=45, help="time-out of one ngspice run")
    arguments = parser.parse_args()

    started = time.time()
    setup = setup_from_environment(arguments)
    build_rtl(setup)
    (setup["folder"] / "kit_cells.spice").write_text(spice.kit_cells(KIT_CELLS))
    bench = Bench(setup)
    target = setup["ratio"] * F_REF
    bench.start_point(nominal_band(target))

    # open-loop search
    band, ends = choose_band(bench, target)
    code, found, fb, slope = search_code(bench, band, ends, target)
    error_ppm = (found / target - 1) * 1e6
    search_cpu = spice.cpu_seconds()
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"preset_error_ppm = {abs(error_ppm):.4g}")
    print(f"preset_error_signed_ppm = {error_ppm:.4g}")
    print(f"kdac_khz_per_lsb = {slope / 1e3:.5g}")
    print(f"search_runs = {bench.runs}")
    print(f"search_cpu_s = {search_cpu:.1f}")
    if fb.size == 0:
        raise MeasureError("the divider gave no feedback edge in the preset run")

    # closed loop from the preset, feedback 100 ps late
    preset = min(max(code + arguments.preset_offset, 0), DAC_FULL)
    fb_first = fb[0]
    if arguments.preset_offset:
        fb_first = bench.preset_run({"band": band, "dac": preset})[1][0]
    stop = fb_first + arguments.cycles * T_REF + T_REF / 2
    rising, aligned = closed_rising(fb_first, stop)
    wave = bench.loop({"band": band, "dac": preset}, rising, stop, True, fb_first + 0.5e-9)
    results = figures(setup, wave, preset, aligned)
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"loop_cpu_s = {spice.cpu_seconds() - search_cpu:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loop: {error}")

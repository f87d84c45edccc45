#!/usr/bin/env python3
# =============================================================================
# loop.py    transistor loop bench: preset, settling and ten-cycle runs
# =============================================================================
import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gorelock import fit, measure, model, spice         # noqa: E402
from gorelock.measure import MeasureError               # noqa: E402

# -----------------------------------------------------------------------------
# Bench constants
# -----------------------------------------------------------------------------
F_REF            = 250e6
T_REF            = 1.0 / F_REF
DAC_FULL         = 4095
TEN_GEAR         = 2          # 1 LSB a cycle, so that the DAC moves within ten cycles
PHASE_STEP       = 100e-12    # feedback late by this much when the settling run closes
TEN_STEP         = 10e-12     # feedback moved off its settled skew when the ten-cycle run closes
TEN_CYCLES       = 10

T_RELEASE        = 0.8e-9     # divider leaves reset
TEN_LEAD         = 1.0e-9     # ten-cycle run starts this long before the preset check's fb edge
PRESET_FROM      = 0.6e-9     # preset frequency fitted from here to the first fb edge
T_FIRST          = 1.0e-9     # first fb edge of the settling run
FIT_CYCLES       = 10         # settling run cycles with pump and accumulator held
CLEAR_DELAY      = 0.3e-9     # early, so vctrl recovers from the disabled pump's kick before closing
WINDOW           = 10         # cycles of each window of the settling criterion
DRIFT_LIMIT      = 1e-12      # settled once two windows' mean skews differ by less
SWING_LIMIT      = 4e-12      # and neither window's skews span this much
SETTLING_CAP     = 80         # most closed cycles of a settling run
SETTLING_MARGIN  = 16         # cycles past the model's settling point; ratio 10 has used all of 10
HELD_WINDOW      = 20e-12
JUDGED           = 20         # reference cycles judged at the end
PRESET_AIM       = 50e-6      # a whole-core check this close is kept
PRESET_CHECKS    = 3
PRESET_TAIL      = 20e-12     # a later check runs this far past its expected fb edge

# The pump is enabled with the PFD idle, this long after the clearing edge or
# after time zero. Its first pulse after the enable delivers nothing and kicks
# vctrl down by up to 13 mV, so both closed runs give it one reference edge
# beside an fb edge (the priming edge) a cycle before the loop closes.
PUMP_ON          = 0.5e-9

STEPS_PER_PERIOD = 80
MAX_STEP         = 2.5e-12    # a longer step at 5 GHz ends in "timestep too small"
FIRST_STEP       = 0.1e-12
SETTLING_STEP    = 20e-12     # largest step, held short inside the edge windows only
PACE_STEP        = 5e-12
PACE_WINDOW      = (-10e-12, 40e-12)

# Edge windows of the settling run, (before, after) each edge
EDGE_PACE        = 6e-12      # breakpoint spacing inside a window
RISE_WINDOW      = (-180e-12, 300e-12)
FALL_WINDOW      = (-30e-12, 120e-12)
CONTROL_WINDOW   = (-30e-12, 150e-12)
START_WINDOW     = 500e-12

# With the 6 ps breakpoints alone the run ended in "timestep too small" at ff,
# at a reference or fb rising edge, so the spans where the PFD and sampler
# switch get 3 ps breakpoints (design note 120).
FINE_PACE        = 3e-12
# ngspice can stop on a time step at one breakpoint of the edge windows (ff,
# ratio 20, 162 ns into the settling run). The run is then made again once
# with every window moved later by this much.
WINDOW_RETRY     = 1e-12
FINE_REFERENCE   = (-20e-12, 130e-12)
FINE_FB          = (-20e-12, 60e-12)

# Accumulator control edges about the closing reference edge
RUN_LEAD         = 0.2e-9
LOAD_FALL        = 0.1e-9
LIVE_RISE        = 0.2e-9

# On the whole core KLU gives the edges of the default solver within 0.01 ps
# for 7 % less CPU. It cannot add the .ic element of a node that only a
# source and XSPICE inputs reach, so the start point leaves out the nodes
# that a source sets (source_nodes). The settling run keeps the default
# solver, under which it ran at least four times faster than under KLU.
#
# Without minbreak, a reference edge's breakpoint beside the cosim events ends
# the run in "timestep too small" once the loop is closed. In the settling run
# trap rang through an fb edge at ff and ended the same way, while gear at
# 2.5 ps gave the skews of trap at 1.5 ps within 0.5 ps. The whole-core runs
# keep trap, as the oscillator fit does, so that their frequencies agree.
OPTIONS          = ".options method=trap minbreak=1e-14 klu"
SETTLING_OPTIONS = ".options method=gear minbreak=1e-14"

KIT_CELLS        = sorted(set(fit.KIT_CELLS) | {"INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"})
PARENTS          = ["ring.sp", "divider.sp", "pll_core.sp"]


def bits(value, width):
    return [(value >> position) & 1 for position in reversed(range(width))]


def core_pins():
    return (["ref", "clk_out", "fb", "early", "band2", "band1", "band0"]
            + [f"dac{n}" for n in range(11, -1, -1)] + ["trim3", "trim2", "trim1", "trim0"]
            + [f"ratio{n}" for n in (4, 3, 2, 1, 0)] + ["cp_en", "stby", "div_rst", "out_en", "vdd", "0"])


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def step_at(when, vdd, rising=True):
    """A 20 ps step at `when`, or the level before it throughout if None."""
    low, high = (0, vdd) if rising else (vdd, 0)
    if when is None:
        return f"{low:g}"
    return pwl([(0.0, low), (when, low), (when + 20e-12, high)])


def later(when, delay):
    return None if when is None else when + delay


# -----------------------------------------------------------------------------
# Deck pieces
# -----------------------------------------------------------------------------

def reference_falls(rising):
    """Falling edges of the reference, midway to the next rising edge or half
    a period after the last."""
    falls = []
    for index, edge in enumerate(rising):
        following = rising[index + 1] if index + 1 < len(rising) else edge + T_REF
        falls.append(edge + min(T_REF, following - edge) / 2)
    return falls


def reference_pwl(rising, stop, vdd):
    """PWL of a reference clock with the given rising edges, 20 ps edges,
    low before the first edge."""
    points = [(0.0, 0.0)]
    for edge, fall in zip(rising, reference_falls(rising)):
        points += [(edge - 10e-12, 0.0), (edge + 10e-12, vdd), (fall - 10e-12, vdd), (fall + 10e-12, 0.0)]
    points.append((max(stop, points[-1][0] + 1e-12), 0.0))
    return pwl(points)


def frame(setup, title, reference, core=None):
    vdd = setup["vdd"]
    lines = [title, f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"']
    if core is None:
        lines += [f'.include "{ROOT / "cells" / name}"' for name in PARENTS]
    else:
        lines += [f'.include "{core}"']
    lines += ['.include "kit_cells.spice"', "",
              "* supplies", f"Vdd    vdd  0 {vdd}", f"Vlog   vlog 0 {vdd}", "",
              "* reference through a real driver", f"Vref   refsrc 0 {reference}",
              "Xrefa  0 vlog refsrc refb INVx2_ASAP7_75t_R",
              "Xrefb  0 vlog refb   ref  INVx2_ASAP7_75t_R", ""]
    return lines


def static_sources(setup, levels):
    vdd = setup["vdd"]
    return [f"V{name:<7} {name:<8} 0 {vdd * level:g}" for name, level in levels.items()]


def control_driver(name, source):
    """A kit inverter onto the pin `name` from a source at its inverse."""
    return [f"V{name + 'n':<9} {name + '_n':<9} 0 {source}",
            f"X{name:<9} 0 vlog {name}_n {name} INVx1_ASAP7_75t_R"]


def driven_codes(setup, codes, controls):
    """Codes, each name: (value, width), and static controls through kit
    inverters, as the logic drives them."""
    vdd = setup["vdd"]
    lines = []
    for name, (value, width) in codes.items():
        lines += fit.code_sources(vdd, name, width, [value], [0.0], strong=(2,) if name == "band" else ())
    for name, level in controls.items():
        lines += control_driver(name, f"{vdd * (1 - level):g}")
    return lines


def code_levels(band, trim, ratio):
    levels = {f"band{n}": b for n, b in zip((2, 1, 0), bits(band, 3))}
    levels |= {f"trim{n}": b for n, b in zip((3, 2, 1, 0), bits(trim, 4))}
    levels |= {f"ratio{n}": b for n, b in zip((4, 3, 2, 1, 0), bits(ratio, 5))}
    return levels


def core_lines(setup):
    vdd = setup["vdd"]
    return ["* analog core and its loads", "Xcore  " + " ".join(core_pins()) + " pll_core",
            "Croot  clk_out 0 20f",
            "Xfbl   0 vlog fb    fbl    INVx1_ASAP7_75t_R",
            "Xerl   0 vlog early earlyl INVx1_ASAP7_75t_R",
            "Cfbl   fbl    0 0.5f",
            "Cerl   earlyl 0 0.5f", "",
            "* ring started from a kick",
            f".ic v(xcore.outp)=0 v(xcore.outn)={vdd}", ""]


def analysis(probes, stop, step, options=OPTIONS):
    """The transient from the start point."""
    return [START_INCLUDE, "",
            "* No run or measure in a control block, because ngspice hangs on exit",
            "* after one with d_cosim.",
            ".save " + " ".join(probes), options,
            f".tran {FIRST_STEP:.3e} {stop:.6e} 0 {step:.3e}",
            ".control", f"set xtrtol={XTRTOL}", ".endc", ".end", ""]


def whole_core_step(setup):
    return min(MAX_STEP, 1.0 / (setup["ratio"] * F_REF) / STEPS_PER_PERIOD)


# XSPICE lowers trtol from 7 to 1 in any deck with an A device. The steps of
# these decks are held by their largest step and the edges, so the default
# is kept, and the preset runs gave the same frequency within 1 ppm either way.
XTRTOL = 7


def accumulator_lines(setup, preset, gear, ladder, t_load, t_close, t_pump, drivers=True):
    """Accumulator RTL in d_cosim, clocked by a buffered copy of ref. The
    accumulator loads `preset` and `gear` on the reference edge at t_load, and
    runs from the edge at t_close; the pump is enabled from t_pump (each None
    for never). Until it has loaded, the DAC pins
    hold `preset` through the bench's code gates, as the logic's preset
    register would, so that every run starts with the DAC at its code."""
    vdd = setup["vdd"]

    # faster is tied low. The lock detector asserts it only after LOSS_HOLDOFF
    # cycles in the last gear and a run of LOSS_RUN equal decisions, and no
    # run here lasts that long (see quiet_cycles).
    controls = {"rst_n": pwl([(0, 0), (0.3e-9, 0), (0.32e-9, vdd)]),
                "run": step_at(later(t_close, -RUN_LEAD), vdd),
                "ladder": f"{vdd * ladder:g}",
                "load": step_at(later(t_load, LOAD_FALL), vdd, rising=False),
                "live": step_at(later(t_load, LIVE_RISE), vdd),
                "faster": "0"}
    controls |= {f"preset{n}": f"{vdd * b:g}" for n, b in zip(range(11, -1, -1), bits(preset, 12))}
    controls |= {f"gear_in{n}": f"{vdd * b:g}" for n, b in zip((2, 1, 0), bits(gear, 3))}
    lines = ["* accumulator controls"]
    lines += [f"Vc_{name:<9} {name:<10} 0 {value}" for name, value in controls.items()]
    lines += control_driver("cp_en", step_at(t_pump, vdd, rising=False)) + [""]

    acc = [f"acc{n}" for n in range(11, -1, -1)]
    accumulator_inputs = ["rst_n", "run", "ladder", "load"] + [f"preset{n}" for n in range(11, -1, -1)]
    accumulator_inputs += [f"gear_in{n}" for n in (2, 1, 0)] + ["faster"]
    lines += ["* accumulator clock from a buffered copy of ref",
              "* At ff the bridge event on ref itself fell within 3.5 ps of the corner of the",
              "* source's PWL edge, and the run ended in \"timestep too small\". The logic's",
              "* clock buffer moves it clear.",
              "Xclka  0 vlog ref   refc   INVx1_ASAP7_75t_R",
              "Xclkb  0 vlog refc  refclk INVx1_ASAP7_75t_R", "",
              "* accumulator RTL",
              "* Every bridge, gate and the cosim model carry explicit delays, because the",
              "* XSPICE default is 1 ns. The cosim delay is 1.5 ps, because Icarus counts",
              "* whole picoseconds and a 1 ps delay can land on the present time point.",
              "Atodig [refclk early live " + " ".join(accumulator_inputs) + "]",
              "+      [ref_d early_d live_d " + " ".join(f"{name}_d" for name in accumulator_inputs) + "] todigital",
              "Aaccum [ref_d rst_n_d early_d run_d ladder_d load_d "
              + " ".join(f"preset{n}_d" for n in range(11, -1, -1)) + " "
              + " ".join(f"gear_in{n}_d" for n in (2, 1, 0)) + " faster_d]",
              "+      [" + " ".join(acc) + " gear_d2 gear_d1 gear_d0 rail_d] accumulator_rtl", "",
              "* code gates: the preset until the accumulator is live",
              "Ahold  live_d hold_d codeinv"]
    for n, b in zip(range(11, -1, -1), bits(preset, 12)):
        gate = f"[acc{n} hold_d] dac_m{n} codeor" if b else f"[acc{n} live_d] dac_m{n} codeand"
        lines.append(f"Agate{n:<3}{gate}")
    if drivers:
        lines += ["Atoana [" + " ".join(f"~dac_m{n}" for n in range(11, -1, -1)) + "]",
                  "+      [" + " ".join(f"dac_n{n}" for n in range(11, -1, -1)) + "] toanalog"]
        lines += [f"Xcode{n:<3}0 vlog dac_n{n} dac{n} INVx1_ASAP7_75t_R" for n in range(11, -1, -1)]
    else:
        lines += ["* no DAC on these pins, so no drivers",
                  "Atoana [" + " ".join(f"dac_m{n}" for n in range(11, -1, -1)) + "]",
                  "+      [" + " ".join(f"dac{n}" for n in range(11, -1, -1)) + "] toanalog"]
    lines += [f".model todigital adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12)",
              f".model toanalog dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=10e-12 t_fall=10e-12)",
              ".model codeand d_and(rise_delay=1e-12 fall_delay=1e-12)",
              ".model codeor  d_or(rise_delay=1e-12 fall_delay=1e-12)",
              ".model codeinv d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
              f'.model accumulator_rtl d_cosim(simulation="ivlng" sim_args=["{setup["vvp"]}"] delay=1.5e-12)', ""]
    return lines


def divider_release(setup, release=T_RELEASE):
    """div_rst through a kit inverter, released at `release`, or released
    throughout if None."""
    vdd = setup["vdd"]
    source = f"{vdd:g}" if release is None else step_at(release - 20e-12, vdd)
    return [f"Vrsti  rsti  0 {source}",
            "Xrst   0 vlog rsti div_rst INVx1_ASAP7_75t_R", ""]


def pace_lines(edges):
    """A dummy source whose breakpoints, every PACE_STEP over PACE_WINDOW of
    each reference edge, hold the time steps there under about 1 ps. At ff
    trap lost convergence where ref and fb rose within 2 ps of each other,
    as they do in lock, and the run ended in "timestep too small"."""
    before, after = PACE_WINDOW
    count = int(round((after - before) / PACE_STEP))
    times = sorted({round(edge + before + k * PACE_STEP, 15) for edge in edges for k in range(count + 1)})
    points = " ".join(f"{t:.6e} {1e-3 * (index % 2):g}" for index, t in enumerate(times))
    return ["* step pacing at the reference edges", f"Vpace  pace 0 pwl(0 0 {points})", "Rpace  pace 0 1meg", ""]


def loop_deck(setup, title, band, trim, preset, gear, rising, stop, t_load, t_close, t_pump, probes,
              release=T_RELEASE, kick=True):
    """The whole transistor core with the accumulator RTL in d_cosim, its
    ring started from a kick unless the run resumes another's state."""
    vdd, ratio = setup["vdd"], setup["ratio"]
    lines = frame(setup, f"gorelock loop ratio {ratio} {title}", reference_pwl(rising, stop, vdd))
    codes = {"band": (band, 3), "trim": (trim, 4), "ratio": (ratio, 5)}
    lines += ["* static codes and controls"] + driven_codes(setup, codes, {"stby": 0, "out_en": 1})
    lines += [""] + divider_release(setup, release)
    if rising:
        lines += pace_lines(rising)
    lines += accumulator_lines(setup, preset, gear, 0, t_load, t_close, t_pump)
    lines += core_lines(setup) if kick else core_lines(setup)[:-3]
    return "\n".join(lines + analysis(probes, stop, whole_core_step(setup)))


# -----------------------------------------------------------------------------
# Start points
# -----------------------------------------------------------------------------

# Each run starts from the operating point of its own deck, found with a
# 10 GOhm shunt on every node and the PFD held idle, because the dynamic flops
# of the PFD and divider have several DC solutions and the OSDI devices, which
# have no voltage limiting, leave the point unsolved at -40 C without it. The
# run itself carries no shunt. It starts from that point held by .ic, not from
# uic: under uic the OSDI devices start with no charge, and the first step
# pumps their gate charge into the filter nodes of the DAC and ring bias,
# which then hold the error for microseconds.
START_INCLUDE = "* start point"
START_SHUNT = 1e10
PFD_IDLE = {"xr": 1, "yr": 1, "xf": 1, "yf": 1, "ra": 1, "fa": 1, "rstd": 1,
            "rst": 0, "qr": 0, "qf": 0, "nrst": 0}
PUMP_IDLE = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}


def start_deck(text, vdd, idle=True):
    """The deck as the search for its own operating point."""
    if START_INCLUDE not in text:
        raise MeasureError("the deck has no start point to replace")
    head = text[:text.index(START_INCLUDE)]
    held = []
    if idle:
        held = [f".ic v(xcore.xpfd.{node})={vdd * level:g}" for node, level in PFD_IDLE.items()]
        held += [f".ic v(xcore.{node})={vdd * level:g}" for node, level in PUMP_IDLE.items()]
    return head + "\n".join(held + [f".options rshunt={START_SHUNT:g}", ".tran 1e-15 2e-15", ".end", ""])


RAILS = {"vdd", "vss", "0", "gnd"}


def source_nodes(text):
    """Nodes that a voltage source to ground or a dac_bridge output sets at
    the top level of a deck."""
    lines = text.replace("\n+", " ").splitlines()
    bridges = {fields[1].lower() for fields in map(str.split, lines)
               if len(fields) >= 3 and fields[0].lower() == ".model" and fields[2].lower().startswith("dac_bridge")}
    nodes = set()
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "Vv" and fields[2] in RAILS:
            nodes.add(f"v({fields[1].lower()})")
        elif fields and fields[0][0] in "Aa" and fields[-1].lower() in bridges and "[" in line:
            outputs = line[line.rindex("[") + 1:line.rindex("]")]
            nodes |= {f"v({node.lower()})" for node in outputs.split()}
    return nodes


def subcircuits(text):
    """{name: (ports, element lines)} of a netlist, continuation lines joined."""
    found, name = {}, None
    for line in text.replace("\n+", " ").splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1].lower()
            found[name] = ([port.lower() for port in fields[2:]], [])
        elif keyword.startswith(".ends"):
            name = None
        elif name:
            found[name][1].append([field.lower() for field in fields])
    return found


def filter_nodes(netlist, core):
    """(filter node, driven end) pairs of the instances in `core`: a node
    that a resistor feeds and that otherwise reaches only MOS gates and
    capacitors, so that it carries no DC current."""
    cells = subcircuits(netlist)
    pairs = []
    for fields in subcircuits(core).get("pll_core", ([], []))[1]:
        if not fields[0].startswith("x") or fields[-1] not in cells:
            continue
        ports, elements = cells[fields[-1]]
        for element in elements:
            if not element[0].startswith("r"):
                continue
            for node, driver in ((element[2], element[1]), (element[1], element[2])):
                if node in ports or node in RAILS:
                    continue
                uses = [(other[0][0], other.index(node)) for other in elements
                        if other is not element and node in other[1:]]
                if all(kind == "c" or (kind == "n" and position == 2) for kind, position in uses):
                    if driver in ports:
                        driver = fields[1 + ports.index(driver)]
                        driver = driver if driver in RAILS else f"xcore.{driver}"
                    elif driver not in RAILS:
                        driver = f"xcore.{fields[0]}.{driver}"
                    pairs.append((f"xcore.{fields[0]}.{node}", driver))
    return pairs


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


# -----------------------------------------------------------------------------
# Runs stopped once their figures are complete
# -----------------------------------------------------------------------------

# ngspice writes a batch run's raw file point by point. A watched run is read
# every WATCH_POLL seconds of wall time and stopped once its figures need
# nothing later. The poll only sets how far the run gets before it is
# stopped, and the points past the stop time are dropped, so the figures do
# not depend on it.
WATCH_POLL = 2.0


def raw_points(path):
    """Names and complete points of a binary raw file that ngspice may still
    be writing, or None before its data section starts."""
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        return None
    marker = data.find(b"\nBinary:\n")
    if marker < 0:
        return None
    names, listing = [], False
    for line in data[:marker].decode(errors="replace").splitlines():
        if listing and line.startswith(("\t", " ")):
            names.append(line.split()[1])
        else:
            listing = line.startswith("Variables:")
    if len(names) < 2 or names[0] != "time":
        raise MeasureError(f"{path}: no time and saved vectors in the header")
    body = data[marker + len(b"\nBinary:\n"):]
    points = len(body) // (8 * len(names))
    return names, np.frombuffer(body[:points * 8 * len(names)], dtype="<f8").reshape(points, len(names))


def write_raw(path, title, names, table):
    """A binary raw file of real vectors, as ngspice writes one."""
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in names[1:]]
    header = [f"Title: {title}", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    Path(path).write_bytes(("\n".join(header + ["Binary:"]) + "\n").encode()
                           + np.ascontiguousarray(table, dtype="<f8").tobytes())


def watched_run(folder, name, deck, cut, minutes):
    """Runs the deck in batch mode as spice.run does, reading its raw file as
    it grows. `cut` takes the vectors written so far and returns a time once
    the figures need nothing after it, else None. ngspice is then stopped,
    and the raw file keeps the points up to that time."""
    folder = Path(folder)
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise MeasureError("SPICE_USERINIT_DIR is not set, so ngspice would not load the device models")
    (folder / f"{name}.sp").write_text(deck)
    raw, log = folder / f"{name}.raw", folder / f"{name}.log"
    raw.unlink(missing_ok=True)
    stop, deadline = None, time.monotonic() + minutes * 60
    with log.open("w") as output:
        try:
            process = subprocess.Popen(["ngspice", "-b", "-r", raw.name, f"{name}.sp"], cwd=folder,
                                       stdout=output, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise MeasureError("ngspice is not installed") from None
        try:
            while process.poll() is None and stop is None:
                if time.monotonic() > deadline:
                    raise MeasureError(f"{name} had not finished after {minutes} minutes")
                time.sleep(WATCH_POLL)
                found = raw_points(raw)
                if found and len(found[1]) > 1:
                    stop = cut(dict(zip(found[0], found[1].T)))
        finally:
            if process.poll() is None:
                process.kill()
            process.wait()
    text = log.read_text(errors="replace")
    measure.check_run(text)
    if stop is None and process.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {process.returncode}; see {log}")
    if match := spice.ERROR_LINE.search(text):
        raise MeasureError(f"{name}: {text[match.start():].splitlines()[0].strip()}; see {log}")

    found = raw_points(raw)
    if not found or len(found[1]) < 2:
        raise MeasureError(f"{name}: the raw file holds no transient")
    names, table = found
    if stop is None:
        stop = cut(dict(zip(names, table.T)))
    if stop is not None:
        table = table[table[:, 0] <= stop]
        with log.open("a") as output:
            output.write(f"\nStopped by the bench at {stop:.6e} s with its figures complete.\n")
    write_raw(raw, deck.splitlines()[0], names, table)
    return measure.read_raw(raw)


class Bench:
    def __init__(self, setup):
        self.setup = setup
        self.folder = setup["folder"]
        self.runs = 0

    def name(self, kind):
        self.runs += 1
        return f"{kind}{self.runs:02d}"

    def start_point(self, name, text, extra=(), idle=True):
        """The deck of the run NAME started from its own operating point."""
        spice.run(start_deck(text, self.setup["vdd"], idle), self.folder, f"{name}_start",
                  minutes=self.setup["minutes"], raw=True)
        point = measure.read_raw(self.folder / f"{name}_start.raw", min_points=1)
        levels = {node: values[0] for node, values in point.items() if node.startswith("v(") and "#" not in node}

        # The shunt draws its current through each filter resistor, and the
        # filter holds that drop for microseconds (about 700 ppm of ring
        # frequency at ff, -40 C). A filter node carries no DC current, so it
        # starts at the level of the resistor's driven end.
        core = re.search(r'(?m)^\.include "([^"]*pll_core[^"]*)"', text)
        if core:
            netlist = Path(self.setup["netlist"]).read_text(errors="replace")
            for node, driver in filter_nodes(netlist, Path(self.folder / core.group(1)).read_text()):
                if f"v({node})" not in levels or (f"v({driver})" not in levels and driver not in RAILS):
                    raise MeasureError(f"the start point of {name} has no level for the filter node {node}")
                levels[f"v({node})"] = 0.0 if driver in RAILS else levels[f"v({driver})"]
        self.nodes = list(levels)
        return self.held(name, text, levels, extra)

    def held(self, name, text, levels, extra=(), digits=6):
        """The deck with the levels as its start, leaving out the nodes that a
        source sets."""
        driven = source_nodes(text)
        nodes = [f".ic {node}={value:.{digits}g}" for node, value in levels.items() if node.lower() not in driven]
        if not nodes:
            raise MeasureError(f"the start point of {name} holds no node voltage")
        (self.folder / f"{name}.ic").write_text("\n".join(nodes + list(extra)) + "\n")
        return text.replace(START_INCLUDE, f'.include "{name}.ic"')

    def wave(self, name, text, extra=(), idle=True, cut=None, every_node=False):
        """The run NAME from its own start point, stopped early where `cut`
        says its figures are complete. With every_node, it saves every node
        of its start point as well as its probes."""
        text = self.start_point(name, text, extra, idle)
        if every_node:
            text = save_more(text, self.nodes)
        return self.run(name, text, cut)

    def resumed(self, name, text, levels):
        """The run NAME started from node levels taken from another run, with
        the digits that a running ring's nodes need."""
        return self.run(name, self.held(name, text, levels, digits=9))

    def run(self, name, text, cut=None):
        if cut is not None:
            return watched_run(self.folder, name, text, cut, self.setup["minutes"])
        spice.run(text, self.folder, name, minutes=self.setup["minutes"], raw=True)
        return measure.read_raw(self.folder / f"{name}.raw")


def save_more(text, nodes):
    """The deck's .save line with the nodes added, on continuation lines."""
    match = re.search(r"(?m)^\.save (.*)$", text)
    if not match:
        raise MeasureError("the deck has no .save line")
    saved = set(match.group(1).split())
    added = [node for node in nodes if node not in saved]
    lines = ["+ " + " ".join(added[k:k + 20]) for k in range(0, len(added), 20)]
    return text[:match.end()] + "".join("\n" + line for line in lines) + text[match.end():]


def state_at(wave, when):
    """Every node level of a run at its last point before `when`, and that
    point's time."""
    t = wave["time"]
    index = int(np.searchsorted(t, when, side="right")) - 1
    if index < 0 or not when < t[-1]:
        raise MeasureError(f"the run holds no point before {when * 1e9:.4f} ns to resume from")
    levels = {node: float(values[index]) for node, values in wave.items()
              if node.startswith("v(") and "#" not in node}
    return {"time": float(t[index]), "levels": levels}


# -----------------------------------------------------------------------------
# Preset check on the whole core
# -----------------------------------------------------------------------------

def preset_stop(setup):
    """Long enough for the divider's first fb edge after its release, which
    came 10.1 to 10.2 ring periods after it at ratio 10 and 18.1 to 19.1 at
    ratio 20 in the preset checks at tt, ss and ff."""
    return T_RELEASE + (setup["ratio"] + 2) / (setup["ratio"] * F_REF) + 0.1e-9


def preset_run(bench, band, code, trim, tau, first=None, aim=None):
    """The whole core open loop at the preset, the reference held low so that
    the PFD stays idle, until the divider's first fb edge. Every node level
    TEN_LEAD before that edge is kept as the state ("state") from which the
    ten-cycle run resumes.

    A check after the `first` stops PRESET_TAIL after the first check's fb
    edge scaled to the frequency `aim`, and its window ends there. It takes
    its fb_first from the first check, scaled by its own frequency."""
    setup = bench.setup
    end = None if first is None else first["fb_first"] * first["frequency"] / aim
    stop = preset_stop(setup) if end is None else end + PRESET_TAIL
    probes = ["v(fb)", "v(xcore.outp)", "v(xcore.vctrl)", "v(xcore.vref)"]
    text = loop_deck(setup, "preset", band, trim, code, TEN_GEAR, [], stop, None, None, None, probes)
    name = bench.name("preset")
    cut = first_fb_cut(setup) if end is None else None
    wave = bench.wave(name, text, cut=cut, every_node=True)
    figures = preset_figures(setup, wave, tau, end)
    if end is not None:
        figures["fb_first"] = first["fb_first"] * first["frequency"] / figures["frequency"]
    figures["state"] = state_at(wave, figures["fb_first"] - TEN_LEAD)

    # only the probes are kept on disc
    kept = ["time"] + probes
    write_raw(bench.folder / f"{name}.raw", f"gorelock loop ratio {setup['ratio']} preset", kept,
              np.column_stack([wave[vector] for vector in kept]))
    if end is None:
        return figures

    # The last ring edge of the window came 31 to 63 ps before the fb edge
    # and the next 146 to 366 ps after it in the checks at tt, ss and ff, so
    # a window end within PRESET_TAIL / 2 of the scaled edge holds the same
    # ring edges. A check further off its aim is run again to its fb edge.
    if abs(figures["fb_first"] - end) >= PRESET_TAIL / 2:
        return preset_run(bench, band, code, trim, tau)
    return figures


def first_fb_cut(setup):
    """Stop of a whole preset check: PRESET_TAIL after its first fb edge,
    which its stop allows for the slowest divider."""
    def cut(wave):
        t = wave["time"]
        fb = measure.crossings(t, wave["v(fb)"], setup["vdd"] / 2, "rise")
        fb = fb[fb > T_RELEASE]
        if fb.size == 0 or t[-1] < fb[0] + PRESET_TAIL:
            return None
        return float(fb[0] + PRESET_TAIL)
    return cut


def next_preset(checks, kdac, target):
    """Code for the target from the whole-core checks so far, each (code,
    frequency): the fit's K_dac after one check, the slope of the last two
    after more, unless they give none that rises."""
    code, frequency = checks[-1]
    slope = kdac
    if len(checks) > 1 and checks[-2][0] != code:
        secant = (frequency - checks[-2][1]) / (code - checks[-2][0])
        slope = secant if secant > 0 else kdac
    if not slope > 0 or not math.isfinite(frequency):
        raise MeasureError("no usable slope for the preset correction")
    return min(max(round(code + (target - frequency) / slope), 0), DAC_FULL)


def closest_check(checks, target):
    """Code of the check whose frequency lies nearest the target."""
    if not checks:
        raise MeasureError("no whole-core preset check ran")
    return min(checks, key=lambda code: abs(checks[code]["frequency"] - target))


def preset_search(bench, osc, trim, tau, target):
    """Whole-core checks from the fitted code, each moving the code by the
    error it saw, until one lands within PRESET_AIM or PRESET_CHECKS have
    run. The fit stands in loads for the divider and buffer and leaves out
    the pump and OTA, which moved the ring by about 500 ppm at tt, so the
    logic's own counted search on the core is what this follows. Returns
    {code: check} in the order run."""
    code, runs = osc["code"], {}
    while True:
        first = next(iter(runs.values()), None)
        runs[code] = preset_run(bench, osc["band"], code, trim, tau, first, target)
        if abs(runs[code]["frequency"] / target - 1) < PRESET_AIM or len(runs) == PRESET_CHECKS:
            return runs
        following = next_preset([(c, run["frequency"]) for c, run in runs.items()], osc["kdac"], target)
        if following in runs:
            return runs
        code = following


def preset_figures(setup, wave, tau, end=None):
    """Settled frequency, mean vctrl and vref and first fb edge of a preset
    run, over the ring edges from PRESET_FROM to the first fb edge. The ring
    settles from its start like a code step, with the time constant tau of
    the oscillator fit, so the frequency is the final value of the same fit.
    Given an `end`, the window ends there instead, and the fb edge is not
    measured."""
    vdd, t = setup["vdd"], wave["time"]
    if end is None:
        fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
        fb = fb[fb > T_RELEASE]
        if fb.size == 0:
            raise MeasureError("the divider gave no feedback edge in the preset run")
        end = fb[0]
    elif not t[-1] > end:
        raise MeasureError(f"the preset run stopped at {t[-1] * 1e9:.4f} ns, before its window's end")
    else:
        fb = None
    osc = fit.rising_edges(t, wave["v(xcore.outp)"], vdd / 2)
    window = osc[(osc >= PRESET_FROM) & (osc <= end)]
    if window.size < 10:
        raise MeasureError(f"{window.size} ring edges between the preset window's start and the first fb edge")
    inside = (t >= window[0]) & (t <= window[-1])
    span = t[inside][-1] - t[inside][0]
    vctrl = float(np.trapezoid(wave["v(xcore.vctrl)"][inside], t[inside]) / span)
    vref = float(np.trapezoid(wave["v(xcore.vref)"][inside], t[inside]) / span)
    figures = {"frequency": fit.settled_frequency(window, 0.0, tau), "vctrl": vctrl, "vref": vref}
    return figures if fb is None else figures | {"fb_first": float(fb[0])}


# -----------------------------------------------------------------------------
# Settling run: transistor PFD, pump, OTA, sampler and bias, fitted oscillator
# -----------------------------------------------------------------------------

SETTLING_REPLACED = ["Xdac", "Xrbias", "Xring", "Xdiv", "Xbuf"]
SETTLING_ADDED = [
    "* fitted oscillator and divider, fb from the divider's own output stage (settling run only)",
    "Xosc   vctrl vref dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 window vdd vss oscillator_fit",
    "Xfx    vss vdd window fx INVx1_ASAP7_75t_R",
    "Xfbout fx fb vdd vss div_ext_output",
    "Rroot  clk_out vss 1meg"]

# Devices of div_ext that set the fb rising edge: the last stage of the
# feedback flop and the two output inverters, with their wire loads.
OUTPUT_STAGE = ["Nfp6", "Nfn6", "Nfn7", "Nfn8", "Nop1", "Non1", "Nop2", "Non2"]
OUTPUT_NETS = ["fx", "fbx", "fn4", "fbn", "fb"]
FB_HIGH_CYCLES = 5            # fb = mod0 + t1 + t2 + t3 + t4, the divider's own high time


def output_stage(source):
    """The fb output stage of div_ext as its own subcircuit. Its clock gate
    is tied high and its reset gate low: the fb rising edge is made while the
    clock is high in the divider too, and without a running clock the stage
    is static, so the settling run needs no step at the ring's rate."""
    devices, caps = {}, []
    for line in source.splitlines():
        fields = line.split()
        if fields and fields[0] in OUTPUT_STAGE:
            devices[fields[0]] = line.split("$")[0].rstrip()
        elif len(fields) >= 3 and fields[0].startswith("Cw") and fields[1] in OUTPUT_NETS:
            caps.append(line)
    missing = [name for name in OUTPUT_STAGE if name not in devices]
    if missing or len(caps) != len(OUTPUT_NETS):
        raise MeasureError(f"div_ext lacks the output stage devices or loads: {', '.join(missing) or 'loads'}")
    body = []
    for name in OUTPUT_STAGE:
        fields = devices[name].split()
        fields[2] = {"ck": "vdd", "rs": "vss"}.get(fields[2], fields[2])
        body.append(" ".join(fields))
    return "\n".join([".subckt div_ext_output fx fb vdd vss"] + body + caps + [".ends div_ext_output", ""])


def oscillator_model(setup, osc, offset):
    """Phase-domain oscillator and divider. The ring phase in cycles is
    f0 t + dev + offset, where dev integrates the frequency error from the
    DAC code and from vctrl about vref, at which f0 was fitted, from time zero
    on (the operating point would otherwise place dev at its DC limit). The
    window is high for FB_HIGH_CYCLES ring cycles from each whole divided
    phase."""
    vdd, ratio = setup["vdd"], setup["ratio"]
    width = FB_HIGH_CYCLES / ratio
    # Smooth bit levels, because a hard compare stops the time step at a code edge.
    weights = " + ".join(f"(0.5 + 0.5 * tanh((v(d{n}) - {vdd / 2:g}) / 0.02)) * {2 ** n}" for n in range(11, -1, -1))
    # A window edge takes about a tenth of a ring period.
    sharpness = 3.0 / (2 * math.pi * math.sin(math.pi * width) * 0.1 / ratio)
    phase = f"(({osc['frequency']:.9e} * time + v(dev)) / {ratio} + {offset:.9f} - {width / 2:.6f})"
    return "\n".join([
        ".subckt oscillator_fit vctrl vref " + " ".join(f"d{n}" for n in range(11, -1, -1)) + " window vdd vss",
        f"Bcode  code   vss V = {weights}",
        f"Bdev   vss    dev I = (time > 0) * 1e-9 * ({osc['kdac']:.6e} * (v(code) - {osc['code']})"
        f" + {osc['kv']:.6e} * (v(vctrl) - v(vref)))",
        "Cdev   dev    vss 1e-9",
        "Rdev   dev    vss 1e15",
        f"Bwin   window vss V = {vdd / 2:g} * (1 + tanh({sharpness:.4g} * "
        f"(cos(6.283185307 * {phase}) - {math.cos(math.pi * width):.6f})))",
        ".ends oscillator_fit", ""])


def settling_core(folder):
    """pll_core with ring, ring bias, DAC, divider and buffer replaced by the
    fitted oscillator."""
    source = (ROOT / "cells" / PARENTS[-1]).read_text()
    return core_copy(folder / "pll_core_settling.sp", "copy of pll_core for the settling run",
                     source, SETTLING_REPLACED, SETTLING_ADDED)


def settling_edges(cycles):
    """Reference edges of the settling run. The reference stays low for
    FIT_CYCLES + 1 fb cycles from the first fb edge at T_FIRST, with the pump
    disabled. One edge CLEAR_DELAY after the last of those fb edges clears
    the down state that they left in the PFD, one at the next fb edge primes
    the pump, and one a cycle later, PHASE_STEP before the following fb
    edge, closes the loop."""
    t_close = T_FIRST + (FIT_CYCLES + 3) * T_REF - PHASE_STEP
    t_prime = t_close + PHASE_STEP - T_REF
    t_clear = t_prime - T_REF + CLEAR_DELAY
    return [t_clear, t_prime] + [t_close + k * T_REF for k in range(cycles + 1)], t_close


def settling_controls(setup, trim):
    """Static pins of the settling run. Band, ratio and out_en reach only the
    blocks that the fitted oscillator replaces, so sources hold those pins,
    and kit inverters drive the rest."""
    idle = {name: 0 for name in code_levels(0, 0, 0) if not name.startswith("trim")} | {"out_en": 0}
    return (["* static codes and controls", "* pins that reach no device in this run"]
            + static_sources(setup, idle)
            + driven_codes(setup, {"trim": (trim, 4)}, {"stby": 0, "div_rst": 0}) + [""])


def settled_oscillator(osc, preset):
    """The fitted oscillator anchored on the whole core: its frequency at vref
    is the preset check's, less Kv times the vctrl that the OTA held there
    over vref, and its code the preset's."""
    return dict(osc, code=preset["code"], frequency=preset["frequency"] - osc["kv"] * (preset["vctrl"] - preset["vref"]))


def settling_run(bench, osc, preset, trim, gear, cycles, held):
    """Closed loop from `preset` with the feedback PHASE_STEP late, after
    FIT_CYCLES fb cycles with pump and accumulator held. `held` holds the
    vctrl and vref levels of the preset check, which set where the first fb
    edge falls."""
    setup = bench.setup
    vdd, ratio = setup["vdd"], setup["ratio"]
    rising, t_close = settling_edges(cycles)
    stop = rising[-1] + T_REF / 2
    f_start = osc["frequency"] + osc["kdac"] * (preset - osc["code"]) + osc["kv"] * (held["vctrl"] - held["vref"])
    offset = (-f_start * T_FIRST / ratio) % 1.0
    (bench.folder / "oscillator_fit.spice").write_text(
        oscillator_model(setup, osc, offset) + output_stage((ROOT / "cells" / "div_ext.sp").read_text()))
    core = settling_core(bench.folder)

    lines = frame(setup, f"gorelock loop ratio {ratio} settling run", reference_pwl(rising, stop, vdd), core)
    lines.insert(lines.index('.include "kit_cells.spice"') + 1, '.include "oscillator_fit.spice"')
    lines += settling_controls(setup, trim)
    t_pump = rising[0] + PUMP_ON
    lines += accumulator_lines(setup, preset, gear, 1, t_close, t_close, t_pump, drivers=False)
    lines += core_lines(setup)[:-3]
    probes = ["v(ref)", "v(fb)", "v(xcore.vctrl)", "v(xcore.xosc.dev)"] + [f"v(dac{n})" for n in range(11, -1, -1)]
    probes += [probe for probe, _ in WINDOW_PROBES if probe not in probes]

    def attempt(shift):
        spans = moved(settling_windows(rising, t_close, t_pump, stop, ratio), shift)
        deck = lines + window_lines(spans, moved(fine_windows(rising, stop), shift))
        text = "\n".join(deck + analysis(probes, stop, SETTLING_STEP, SETTLING_OPTIONS))
        return bench.wave(bench.name("settling"), text, cut=settled_cut(setup, t_close)), spans

    wave, windows = with_retry(attempt, (0.0, WINDOW_RETRY))

    # every measured edge inside a window
    for probe, name in WINDOW_PROBES:
        for kind in ("rise", "fall"):
            edges = measure.crossings(wave["time"], wave[probe], vdd / 2, kind)
            check_windows(edges, windows, f"{name} {kind}")
    return wave, t_close


# Every edge of these must fall where the settling run's step is held short.
WINDOW_PROBES = [("v(ref)", "reference"), ("v(fb)", "fb"), ("v(xcore.xpfd.rst)", "PFD reset"),
                 ("v(xcore.up)", "pump up"), ("v(xcore.dn)", "pump down")]


def moved(spans, shift):
    return [(start + shift, end + shift) for start, end in spans]


def with_retry(attempt, shifts):
    """attempt(shift) for each shift in turn, until one finishes. Only a
    run that ngspice stopped is made again, and the last failure is raised."""
    for index, shift in enumerate(shifts):
        try:
            return attempt(shift)
        except MeasureError as error:
            if index == len(shifts) - 1 or "aborted run" not in str(error):
                raise
            print(f"settling_retry_shift_ps = {shifts[index + 1] * 1e12:g}", flush=True)


def settling_windows(rising, t_close, t_pump, stop, ratio):
    """Merged (start, end) spans of the settling run in which its step is
    held short: around the reference edges, the fb edges on the grid of the
    held cycles, the accumulator controls and the start. The loop keeps fb
    within the phase step of that grid."""
    fb_high = FB_HIGH_CYCLES / ratio * T_REF
    grid = [T_FIRST + k * T_REF for k in range(math.floor((stop - T_FIRST) / T_REF) + 1)]
    edges = [(edge, RISE_WINDOW) for edge in list(rising) + grid + [edge + fb_high for edge in grid]]
    edges += [(edge, FALL_WINDOW) for edge in reference_falls(rising)]
    controls = [t_close - RUN_LEAD, t_close + LOAD_FALL, t_close + LIVE_RISE, t_pump]
    edges += [(edge, CONTROL_WINDOW) for edge in controls]
    return merged_spans([(0.0, START_WINDOW)] + [(edge + before, edge + after) for edge, (before, after) in edges], stop)


def fine_windows(rising, stop):
    """Spans of FINE_PACE breakpoints about the reference rising edges and
    the fb rising edges of the held grid, which cover fb as the loop pulls
    it from the grid to the reference."""
    grid = [T_FIRST + k * T_REF for k in range(math.floor((stop - T_FIRST) / T_REF) + 1)]
    spans = [(edge + FINE_REFERENCE[0], edge + FINE_REFERENCE[1]) for edge in rising]
    spans += [(edge + FINE_FB[0], edge + FINE_FB[1]) for edge in grid]
    return merged_spans(spans, stop)


def merged_spans(spans, stop):
    merged = []
    for start, end in sorted(spans):
        start, end = max(start, 0.0), min(end, stop)
        if start >= end:
            continue
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    return [tuple(span) for span in merged]


def pace_times(spans, spacing):
    times = []
    for start, end in spans:
        count = max(1, math.ceil((end - start) / spacing - 1e-6))
        times += [start + k * (end - start) / count for k in range(count + 1)]
    return times


def window_lines(windows, fine=()):
    """A dummy source with a breakpoint about every EDGE_PACE inside each
    window and every FINE_PACE inside the fine spans, so that no step there
    is longer than the spacing. ngspice restarts at about a tenth of the
    spacing after each breakpoint."""
    near = [(start - FINE_PACE, end + FINE_PACE) for start, end in fine]
    times = [time for time in pace_times(windows, EDGE_PACE) if not any(low <= time <= high for low, high in near)]
    times = sorted(time for time in times + pace_times(fine, FINE_PACE) if time > 0)
    points = " ".join(f"{time:.9e} {1e-3 * (index % 2):g}" for index, time in enumerate(times, 1))
    return ["* edge windows", f"Vpace  pace 0 pwl(0 0 {points})", "Rpace  pace 0 1meg", ""]


def check_windows(edges, windows, name):
    """Fails unless there are edges and each lies inside one of the windows."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasureError(f"no {name} edge in the settling run")
    starts, ends = (np.array([span[k] for span in windows], dtype=float) for k in (0, 1))
    if starts.size == 0:
        raise MeasureError("the settling run has no edge windows")
    index = np.clip(np.searchsorted(starts, edges, side="right") - 1, 0, None)
    outside = (edges < starts[index]) | (edges > ends[index])
    if outside.any():
        raise MeasureError(f"{name} edge at {edges[outside][0] * 1e9:.4f} ns lies outside the settling run's edge windows")


def oscillator_edges(t, deviation, frequency):
    """Rising edges of the fitted oscillator, where its phase passes whole cycles."""
    t = np.asarray(t, dtype=float)
    phase = frequency * t + np.asarray(deviation, dtype=float)
    if t.size < 2 or np.any(np.diff(phase) <= 0):
        raise MeasureError("the fitted oscillator's phase does not advance")
    cycles = np.arange(math.ceil(phase[0]), math.floor(phase[-1]) + 1)
    return np.interp(cycles, phase, t)


def settled_cut(setup, t_close):
    """Stop of a settling run: half a reference period after the closed
    reference edge at which the settling criterion first holds. The run's
    length from the model is kept as its cap."""
    def cut(wave):
        t = wave["time"]
        ref = measure.crossings(t, wave["v(ref)"], setup["vdd"] / 2, "rise")
        fb = measure.crossings(t, wave["v(fb)"], setup["vdd"] / 2, "rise")

        # only reference edges whose nearest fb edge is already written
        closed = ref[(ref >= t_close - 50e-12) & (ref < t[-1] - T_REF / 2)]
        if closed.size < 2 * WINDOW + 1 or fb.size == 0:
            return None
        end, drift, span = settle_point(measure.skew_per_cycle(closed[:-1], fb))
        stop = t_close + (end + 0.5) * T_REF
        if drift >= DRIFT_LIMIT or span >= SWING_LIMIT or t[-1] < stop:
            return None
        return stop
    return cut


def settle_point(skews, window=WINDOW, limit=DRIFT_LIMIT, swing=SWING_LIMIT):
    """First cycle count at which the mean skews of the last two windows
    differ by less than `limit` and the skews of each window span less than
    `swing`, with that difference and the larger span; the whole record and
    its last difference and span when it never settles.

    The span bound is there because a symmetric limit cycle of the 16 LSB
    gear gave two window means within 1 ps while it still swung by 25 ps."""
    skews = np.asarray(skews, dtype=float)
    if skews.ndim != 1 or skews.size < 2 * window or not np.all(np.isfinite(skews)):
        raise MeasureError(f"{skews.size} skews, {2 * window} needed for the settling criterion")
    for end in range(2 * window, skews.size + 1):
        last, before = skews[end - window:end], skews[end - 2 * window:end - window]
        drift = abs(last.mean() - before.mean())
        span = max(np.ptp(last), np.ptp(before))
        if drift < limit and span < swing:
            return end, float(drift), float(span)
    return skews.size, float(drift), float(span)


def settling_figures(setup, osc, wave, t_close, preset):
    """Figures of a settling run, judged where the settling criterion first
    holds."""
    vdd, ratio, t = setup["vdd"], setup["ratio"], wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    ring = oscillator_edges(t, wave["v(xcore.xosc.dev)"], osc["frequency"])
    # The first fb edge sets the PFD's down state, and the disabled pump
    # still moves vctrl by a few millivolts for about 2 ns, so the drift is
    # taken from the second fb edge.
    held = fb[(fb > T_FIRST - T_REF / 2) & (fb < t_close - 1.5 * T_REF)][1:]
    closed = ref[ref >= t_close - 50e-12]
    if held.size != FIT_CYCLES + 1 or closed.size < 2 * WINDOW + 1:
        raise MeasureError(f"{held.size} held fb edges and {closed.size} reference edges in the settling run")

    skews = measure.skew_per_cycle(closed[:-1], fb)
    end, drift, span = settle_point(skews)
    judged = closed[:end + 1]
    t0, t1 = judged[-JUDGED - 1], judged[-1]
    codes = measure.decode_code(t, [wave[f"v(dac{n})"] for n in range(11, -1, -1)], vdd / 2,
                                judged[:-1] + T_REF / 2)
    inside = (t >= t0) & (t <= t1)
    return {"held_cycles": measure.held_cycles(judged, fb, ring, ratio, HELD_WINDOW),
            "phase_error_ps": abs(measure.phase_error(judged, fb, JUDGED)) * 1e12,
            "settled_skew_ps": measure.phase_error(judged, fb, JUDGED) * 1e12,
            "settling_drift_ps": drift * 1e12, "settling_swing_ps": span * 1e12, "settling_cycles": end,
            "settling_run_cycles": skews.size,
            "settling_spur_dbc": measure.spur_dbc(ring[(ring >= t0) & (ring <= t1)], F_REF),
            "dac_travel_lsb": int(np.abs(codes - preset).max()), "dac_final_code": int(codes[-1]),
            "settled_vctrl_v": float(wave["v(xcore.vctrl)"][inside].mean()),
            "first_skew_ps": skews[0] * 1e12, "ref_delay_ps": (closed[0] - t_close) * 1e12,
            "final_skew_ps": float(np.mean(skews[-JUDGED:])) * 1e12,
            "final_swing_ps": float(np.ptp(skews[-JUDGED:])) * 1e12,
            "fit_drift_ps": (held[-1] - held[0] - FIT_CYCLES * T_REF) * 1e12,
            "skews": skews[:end]}


# -----------------------------------------------------------------------------
# Ten reference cycles on transistors, started from the settled state
# -----------------------------------------------------------------------------

def ten_cycle_run(bench, band, trim, code, state, fb_first, skew, vctrl, ref_delay):
    """The whole transistor loop at the settled code, closed in the 1 LSB
    gear from the reference edge that finds the second fb edge `skew` late
    at the pins. The first fb edge gets a reference edge of its own, which
    takes the pump's first pulse after its enable (design note 97).

    The run resumes the preset check's `state`, with its divider released
    and counting, and takes the settled code from its start and vctrl at
    `vctrl`. fb_first is the time of its first fb edge and ref_delay the
    delay from the reference source's edge to ref at the core."""
    setup = bench.setup
    prime = fb_first - ref_delay
    first = fb_first + T_REF - skew - ref_delay
    rising = [prime] + [first + k * T_REF for k in range(TEN_CYCLES + 2)]
    stop = fb_first + (TEN_CYCLES + 1) * T_REF + 0.3e-9
    probes = ["v(ref)", "v(fb)", "v(xcore.outp)", "v(xcore.vctrl)", "i(vdd)"] + [f"v(dac{n})" for n in range(11, -1, -1)]
    text = loop_deck(setup, "ten cycles", band, trim, code, TEN_GEAR, rising, stop, first, first, PUMP_ON, probes,
                     release=None, kick=False)
    return bench.resumed(bench.name("ten"), text, state["levels"] | {"v(xcore.vctrl)": vctrl}), first


def ten_cycle_figures(setup, wave, first, step):
    """Counts, direction and power of the ten-cycle run. `step` is the signed
    move from the settled skew at the start, away from zero. The correction
    must move the DAC code and the mean vctrl against the step, and the
    skew's magnitude must fall, without an overshoot past zero as large as
    the skew it started from."""
    vdd, ratio, t = setup["vdd"], setup["ratio"], wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    ref = ref[ref >= first - 50e-12]
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    osc = measure.crossings(t, wave["v(xcore.outp)"], vdd / 2, "rise")
    if ref.size < TEN_CYCLES + 1:
        raise MeasureError(f"only {ref.size} reference edges in the ten-cycle run")
    ref = ref[:TEN_CYCLES + 1]
    skews = measure.skew_per_cycle(ref, fb)
    fb = fb[fb >= ref[0] + skews[0] - 1e-12]
    counts = [int(((osc > fb[k]) & (osc <= fb[k + 1])).sum()) for k in range(min(TEN_CYCLES, fb.size - 1))]

    sign = 1.0 if step >= 0 else -1.0
    vctrl = wave["v(xcore.vctrl)"]

    def mean_vctrl(k):
        inside = (t >= ref[k]) & (t <= ref[k + 1])
        return float(np.trapezoid(vctrl[inside], t[inside]) / (t[inside][-1] - t[inside][0]))

    codes = measure.decode_code(t, [wave[f"v(dac{n})"] for n in range(11, -1, -1)], vdd / 2,
                                [ref[0] - 0.1e-9, ref[-1] - 0.1e-9])
    vctrl_move = mean_vctrl(0) - mean_vctrl(TEN_CYCLES - 1)
    dac_move = int(codes[1] - codes[0])
    overshoot = float(max(0.0, (-sign * skews).max()))
    sign_ok = (sign * dac_move > 0 and sign * vctrl_move > 0 and abs(skews[-1]) < abs(skews[0])
               and overshoot < abs(skews[0]))
    return {"ten_count_ok": int(len(counts) == TEN_CYCLES and all(c == ratio for c in counts)),
            "ten_sign_ok": int(sign_ok),
            "ten_counts_min": min(counts) if counts else 0, "ten_counts_max": max(counts) if counts else 0,
            "ten_first_skew_ps": skews[0] * 1e12, "ten_last_skew_ps": skews[-1] * 1e12,
            "ten_overshoot_ps": overshoot * 1e12,
            "ten_vctrl_move_mv": vctrl_move * 1e3, "ten_dac_move_lsb": dac_move,
            "spur_dbc": measure.spur_dbc(osc[(osc >= ref[1]) & (osc <= ref[-1])], F_REF, trend=3),
            "power_mw": measure.supply_power(t, wave["i(vdd)"], vdd, ref[1], ref[-1]) * 1e3}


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
    if not (math.isfinite(ratio_value) and math.isfinite(vdd)) or vdd <= 0:
        raise MeasureError("garbled setting: ratio and vdd must be finite, vdd positive")
    if ratio_value != int(ratio_value):
        raise MeasureError(f"ratio {ratio_value} is not a whole number")
    ratio = int(ratio_value)
    if ratio_needed and not 10 <= ratio <= 20:
        raise MeasureError(f"ratio {ratio} is outside 10 to 20")
    folder = Path(os.environ["SIGNOFF_DIR"])
    setup = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
             "folder": folder, "ratio": ratio, "vdd": vdd, "corner": os.environ.get("SIGNOFF_CORNER", ""),
             "vvp": folder / "accumulator.vvp", "minutes": arguments.minutes}
    for name, key in (("SIGNOFF_WIRE_CAP", "wire_cap"), ("SIGNOFF_CAP_SCALE", "cap_scale")):
        if os.environ.get(name):
            try:
                setup[key] = float(os.environ[name])
            except ValueError as error:
                raise MeasureError(f"garbled setting: {error}") from None
    return setup


def build_rtl(setup):
    source = ROOT / "rtl" / "accumulator.sv"
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(setup["vvp"]), str(source)], check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"iverilog could not build the accumulator: {error}") from None


def report(figures):
    for name, value in figures.items():
        if isinstance(value, np.ndarray):
            continue
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def model_error(transistor, modelled, step):
    """Largest difference of two skew records over their common cycles, as
    a share of the step, in percent."""
    transistor, modelled = np.asarray(transistor, dtype=float), np.asarray(modelled, dtype=float)
    count = min(transistor.size, modelled.size)
    if count < 2 * WINDOW or not step or not math.isfinite(step):
        raise MeasureError(f"a model comparison over {count} cycles with a step of {step!r} s")
    return float(100 * np.abs(transistor[:count] - modelled[:count]).max() / abs(step))


def preset_pick(osc, rest, target):
    """DAC code for the target with vctrl where the OTA rests, rest volts
    above vref, from the fit at vref. Returns the code and its frequency at
    vref."""
    if osc["kdac"] <= 0 or osc["kv"] <= 0 or not all(map(math.isfinite, (rest, target, osc["frequency"]))):
        raise MeasureError("the oscillator fit or the OTA rest level is not usable for the preset")
    resting = osc["frequency"] + osc["kv"] * rest
    code = min(max(round(osc["code"] + (target - resting) / osc["kdac"]), 0), DAC_FULL)
    return code, osc["frequency"] + osc["kdac"] * (code - osc["code"])


def ten_cycle_ratios(text):
    """Ratios of a comma list, such as "10,20", each a whole number from 10
    to 20."""
    ratios = set()
    for field in str(text).split(","):
        field = field.strip()
        if not re.fullmatch(r"[0-9]+", field):
            raise MeasureError(f"--ten-cycles-at {text!r}: {field!r} is not a whole ratio")
        if not 10 <= int(field) <= 20:
            raise MeasureError(f"--ten-cycles-at {text!r}: ratio {field} is outside 10 to 20")
        ratios.add(int(field))
    return ratios


def quiet_cycles(gear, constants):
    """Closed cycles before the lock detector can first assert faster: one
    dwell in each gear down to the last, then the hold-off there."""
    return constants["DWELL"] * (constants["LAST_GEAR"] - gear) + constants["LOSS_HOLDOFF"]


def model_start(params, ratio, anchored, start):
    """The fitted parameters with the settling run's own oscillator, and the
    offset that starts the model's step response, which counts from the
    code nearest lock, from the code `start`."""
    shifted = replace(params, code=dict(params.code) | {ratio: anchored["code"]},
                      frequency=dict(params.frequency) | {ratio: anchored["frequency"]})
    return shifted, start - round(model.lock_code(shifted, ratio))


def settling_length(params, ratio, trim, gear, offset, constants):
    """Closed cycles of the settling run: the model's own settling point for
    the same start, SETTLING_MARGIN more, at most SETTLING_CAP."""
    if SETTLING_CAP > quiet_cycles(gear, constants):
        raise MeasureError(f"a settling run of {SETTLING_CAP} cycles from gear {gear} would need the faster input")
    skews = model.step_response(params, ratio, trim, PHASE_STEP, SETTLING_CAP, preset_offset_lsb=offset,
                                start_gear=gear, constants=constants)
    end, drift, span = settle_point(skews)
    if drift >= DRIFT_LIMIT or span >= SWING_LIMIT:
        return SETTLING_CAP
    return min(SETTLING_CAP, end + SETTLING_MARGIN)


def main():
    parser = argparse.ArgumentParser(description="transistor loop bench")
    parser.add_argument("--preset-offset", type=int, default=0, help="LSB added to the searched preset")
    parser.add_argument("--settling-only", action="store_true", help="stop after the settling run (DR-5 runs)")
    parser.add_argument("--settling-cycles", type=int, default=0,
                        help="closed cycles of the settling run in place of the model's estimate")
    parser.add_argument("--ten-cycles-at", default="10,20",
                        help="comma list of ratios that get the ten-cycle run (default 10,20)")
    parser.add_argument("--minutes", type=float, default=45, help="time-out of one ngspice run")
    arguments = parser.parse_args()

    started = time.time()
    ten_ratios = ten_cycle_ratios(arguments.ten_cycles_at)
    setup = setup_from_environment(arguments)
    build_rtl(setup)
    (setup["folder"] / "kit_cells.spice").write_text(spice.kit_cells(KIT_CELLS))
    bench = Bench(setup)
    ratio = setup["ratio"]
    target = ratio * F_REF
    constants = model.rtl_constants()

    # model fit and trim
    params = fit.fit_corner(setup, [ratio])
    params.to_json(setup["folder"] / "parameters.json")
    stages = {"fit": spice.cpu_seconds()}
    osc = {name: getattr(params, name)[ratio] for name in ("band", "code", "frequency", "kdac", "kv")}
    trim, trim_limit = model.trim_code(params, ratio, constants)

    # The search sets its code with vctrl at vref, and the OTA holds vctrl a
    # few millivolts above it, several LSB at 5 GHz.
    osc["code"], osc["frequency"] = preset_pick(osc, params.notes["ota_rest_v"], target)
    band, code = osc["band"], osc["code"]
    report({"preset_band": band, "preset_code": code, "kdac_khz_per_lsb": osc["kdac"] / 1e3,
            "kv_ghz_per_v": osc["kv"] / 1e9, "trim": trim, "trim_limit": int(trim_limit)})

    # preset checks on the whole core
    checks = preset_search(bench, osc, trim, params.notes["oscillator_tau_s"], target)
    code = closest_check(checks, target)
    preset, first = checks[code], checks[osc["code"]]
    error = preset["frequency"] / target - 1
    f_fit = osc["frequency"] + osc["kv"] * (first["vctrl"] - first["vref"])
    report({"preset_error_ppm": abs(error) * 1e6, "preset_error_signed_ppm": error * 1e6,
            "preset_vctrl_v": preset["vctrl"], "preset_checks": len(checks), "preset_final_code": code,
            "first_check_error_ppm": (first["frequency"] / target - 1) * 1e6,
            "fit_error_ppm": (f_fit / first["frequency"] - 1) * 1e6})
    stages["preset"] = spice.cpu_seconds()

    # settling run on the fitted oscillator
    offset = arguments.preset_offset
    start = min(max(code + offset, 0), DAC_FULL)
    accuracy = abs(error) * target / osc["kdac"] + abs(offset)
    gear = model.start_gear(accuracy)
    anchored = settled_oscillator(osc, preset | {"code": code})
    shifted, model_offset = model_start(params, ratio, anchored, start)
    cycles = settling_length(shifted, ratio, trim, gear, model_offset, constants)
    if arguments.settling_cycles:
        if not 2 * WINDOW < arguments.settling_cycles <= quiet_cycles(gear, constants):
            raise MeasureError(f"{arguments.settling_cycles} settling cycles from gear {gear}")
        cycles = arguments.settling_cycles
    wave, t_close = settling_run(bench, anchored, start, trim, gear, cycles, preset)
    settled = settling_figures(setup, anchored, wave, t_close, start)
    stages["settling"] = spice.cpu_seconds()
    report({"start_gear": gear, "preset_accuracy_lsb": accuracy} | settled)

    # the model after the same phase step, from the same code and oscillator
    modelled = model.step_response(shifted, ratio, trim, settled["skews"][0], settled["skews"].size,
                                   preset_offset_lsb=model_offset, start_gear=gear, constants=constants)
    report({"model_error_pct": model_error(settled["skews"], modelled, settled["skews"][0]),
            "model_settled_skew_ps": float(np.mean(modelled[-JUDGED:])) * 1e12})
    for name, skews in (("transistor", settled["skews"]), ("model", modelled)):
        print(f"{name} skews (ps): " + " ".join(f"{value * 1e12:.1f}" for value in skews))

    # ten reference cycles on transistors from the settled state
    if arguments.settling_only or ratio not in ten_ratios:
        if not arguments.settling_only:
            print(f"no ten-cycle run at ratio {ratio} (--ten-cycles-at {arguments.ten_cycles_at})")
        report({f"{name}_cpu_s": value for name, value in stages.items()}
               | {"cpu_s": spice.cpu_seconds(), "wall_s": time.time() - started})
        return
    skew = settled["settled_skew_ps"] * 1e-12
    step = TEN_STEP if skew >= 0 else -TEN_STEP
    f_settled = preset["frequency"] + osc["kdac"] * (settled["dac_final_code"] - code)
    fb_first = (preset["fb_first"] - preset["state"]["time"]) * preset["frequency"] / f_settled
    ten, first = ten_cycle_run(bench, band, trim, settled["dac_final_code"], preset["state"], fb_first, skew + step,
                               settled["settled_vctrl_v"], settled["ref_delay_ps"] * 1e-12)
    report(ten_cycle_figures(setup, ten, first, step))
    stages["ten"] = spice.cpu_seconds()

    # CPU of each part, cumulative
    report({f"{name}_cpu_s": value for name, value in stages.items()}
           | {"cpu_s": spice.cpu_seconds(), "wall_s": time.time() - started})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loop: {error}")

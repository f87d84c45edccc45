#!/usr/bin/env python3
# =============================================================================
# dac.py    integral DAC transfer, carries, glitch and mismatch
# =============================================================================
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gorelock import measure, spice                     # noqa: E402
from gorelock.measure import MeasureError               # noqa: E402
from gorelock.mismatch import threshold_sigma, with_mismatch  # noqa: E402,F401

# -----------------------------------------------------------------------------
# Bench constants
# -----------------------------------------------------------------------------
BITS          = 12
FULL          = 2**BITS - 1
MIDDLE_SPAN   = 32            # codes carried by one middle divider
COARSE_SPAN   = 256           # codes carried by one coarse source
T_REF         = 4e-9
T_FIRST       = 2e-9          # first code change of the glitch run, then one a reference period
SETTLE        = (3.0e-9, 3.9e-9)   # after a code change, window of the settled current
LARGEST       = (2**(BITS - 1) - 1, 2**(BITS - 1))
# an LSB up and back first, because the largest carry leaves a tail of several ns
GLITCH_CODES  = [LARGEST[1], LARGEST[1] + 1, LARGEST[1], LARGEST[0], LARGEST[1], LARGEST[0]]
DV_CTRL       = 0.01          # V, vctrl offset of the gain run
KIT_CELLS     = ["INVx1_ASAP7_75t_R"]
DAC_PINS      = " ".join(f"dac{n}" for n in range(BITS - 1, -1, -1))

# Newton without voltage limiting needs room on the OSDI devices. rshunt puts
# 1 TOhm on every node, under 1 pA of error a node.
# a short iteration limit on sweep points hands the coarse carries to gmin stepping sooner
OPTIONS       = ".options method=trap itl1=300 itl2=50 rshunt=1e12"


def carry_codes():
    """Code 0, both sides of every middle carry (which include the coarse
    carries), and full scale."""
    pairs = [code for m in range(1, 2**BITS // MIDDLE_SPAN) for code in (m * MIDDLE_SPAN - 1, m * MIDDLE_SPAN)]
    return [0] + pairs + [FULL]


# -----------------------------------------------------------------------------
# Transfer figures
# -----------------------------------------------------------------------------

def transfer_figures(codes, currents):
    """Figures of a DAC transfer measured at increasing codes, 0 and FULL among
    them. DNL is taken over every pair of adjacent codes present, INL against
    the line through the end points, both in LSB of that line."""
    codes = np.asarray(codes)
    currents = np.asarray(currents, dtype=float)
    if codes.ndim != 1 or codes.shape != currents.shape or codes.size < 3:
        raise MeasureError("codes and currents must be two equal lists of at least 3 values")
    if not np.all(np.isfinite(currents)):
        raise MeasureError("a current is not finite")
    if not np.issubdtype(codes.dtype, np.integer) or np.any(np.diff(codes) <= 0):
        raise MeasureError("codes must be whole numbers in increasing order")
    if codes[0] != 0 or codes[-1] != FULL:
        raise MeasureError(f"codes must run from 0 to {FULL}")

    lsb = (currents[-1] - currents[0]) / FULL
    if lsb <= 0:
        raise MeasureError(f"full scale {currents[-1]:.4g} A is not above zero scale {currents[0]:.4g} A")
    adjacent = np.flatnonzero(np.diff(codes) == 1)
    if adjacent.size == 0:
        raise MeasureError("no pair of adjacent codes")
    steps = currents[adjacent + 1] - currents[adjacent]
    dnl = steps / lsb - 1
    inl = (currents - currents[0]) / lsb - codes
    worst = int(np.argmax(np.abs(dnl)))
    return {"lsb": float(lsb), "fs": float(currents[-1] - currents[0]), "zero": float(currents[0]),
            "dnl_worst": float(abs(dnl[worst])), "dnl_worst_code": int(codes[adjacent[worst] + 1]),
            "dnl_min": float(dnl.min()), "dnl_max": float(dnl.max()),
            "inl_worst": float(np.max(np.abs(inl))),
            "monotonic": int(bool(np.all(steps > 0)) and bool(np.all(np.diff(currents) > 0))),
            "dnl": dnl, "carry_codes": codes[adjacent + 1]}


def read_transfer(path, codes):
    """Currents at the integer points of a wrdata file of the code sweep."""
    columns = measure.read_wrdata(path, ["i(vprobe)", "v(iout)"])
    index = next(iter(columns.values()))
    near = np.abs(index - np.round(index)) < 1e-6
    points = np.round(index[near]).astype(int)
    if points.size != len(codes) or np.any(points != np.arange(len(codes))):
        raise MeasureError(f"{path}: the sweep has {points.size} whole points, {len(codes)} expected")
    # ngspice gives i(vprobe) positive for current into the DAC
    return columns["i(vprobe)"][near], columns["v(iout)"][near]


def read_reference(path):
    """Mean reference current into the DAC over the code sweep. It must be
    positive and must not move by more than 1 % with the code."""
    current = measure.read_wrdata(path, ["i(vibias)"])["i(vibias)"]
    if current.size == 0 or not np.all(np.isfinite(current)):
        raise MeasureError(f"{path}: no reference current")
    mean = float(np.mean(current))
    if mean <= 0:
        raise MeasureError(f"{path}: reference current {mean:.3g} A is not into the DAC")
    if np.ptp(current) > 0.01 * mean:
        raise MeasureError(f"{path}: reference current moves by {np.ptp(current) / mean:.1%} with the code")
    return mean


# -----------------------------------------------------------------------------
# Glitch figures
# -----------------------------------------------------------------------------

def glitch_charge(t, current, t_edge, settle, period=T_REF, final=None):
    """Charge of the output current beyond an ideal step at t_edge, over one
    reference period. The new current is final when given (a DC value),
    otherwise the mean in the settle window (times after t_edge)."""
    t, current = measure._series(t, current, "current")
    period = measure._positive(period, "period")
    start, stop = (measure._number(value, "settle") for value in settle)
    if not 0 < start < stop:
        raise MeasureError(f"settle window {settle} must follow the edge")
    t1 = t_edge + period
    if t_edge < t[0] or t_edge + stop > t[-1] or t1 > t[-1]:
        raise MeasureError("the record does not cover the edge, its period and the settle window")
    if final is None:
        inside = (t >= t_edge + start) & (t <= t_edge + stop)
        if inside.sum() < 2:
            raise MeasureError("no points in the settle window")
        settled = float(np.mean(current[inside]))
    else:
        settled = measure._number(final, "final current")

    keep = (t > t_edge) & (t < t1)
    times = np.concatenate([[t_edge], t[keep], [t1]])
    values = np.concatenate([[np.interp(t_edge, t, current)], current[keep], [np.interp(t1, t, current)]])
    excess = values - settled
    return float(np.sum(0.5 * (excess[1:] + excess[:-1]) * np.diff(times))), settled


def settle_error(t, current, t_edge, settle, final):
    """Mean current in the settle window after t_edge less the DC current of
    the new code."""
    t, current = measure._series(t, current, "current")
    start, stop = (measure._number(value, "settle") for value in settle)
    inside = (t >= t_edge + start) & (t <= t_edge + stop)
    if not 0 < start < stop or inside.sum() < 2:
        raise MeasureError(f"no points in the settle window {settle} after {t_edge:.4g} s")
    return float(np.mean(current[inside])) - measure._number(final, "final current")


def vctrl_equivalent(charge, gain, period=T_REF):
    """Amplitude of the vctrl ripple at the reference rate whose current equals
    the reference-rate line of a charge repeated every period (2 Q / T)."""
    gain = measure._positive(gain, "vctrl gain")
    return 2 * abs(measure._number(charge, "charge")) / (period * gain)


# -----------------------------------------------------------------------------
# Netlist helpers
# -----------------------------------------------------------------------------

_SUBCKT = re.compile(r"(?ims)^\.subckt\s+integral_dac\b.*?^\.ends\b[^\n]*")


def dac_subckt(netlist):
    match = _SUBCKT.search(netlist)
    if not match:
        raise MeasureError("the netlist holds no integral_dac subcircuit")
    return match.group(0)


def device_count(netlist):
    body = dac_subckt(netlist)
    return sum(1 for line in body.splitlines() if re.match(r"(?i)N\S*\s", line))


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def bit_pwl(codes, bit, vdd, name):
    """B-source of a code bit against the sweep index, stepped between whole
    points so that every whole point sees a clean code."""
    points = [(0.0, codes[0] >> bit & 1)]
    for index in range(len(codes) - 1):
        old, new = codes[index] >> bit & 1, codes[index + 1] >> bit & 1
        if old != new:
            points += [(index + 0.49, old), (index + 0.51, new)]
    points.append((len(codes) - 1.0, codes[-1] >> bit & 1))
    values = ", ".join(f"{x:g}, {vdd * level:g}" for x, level in points)
    lines, line = [], f"B{name}  {name} 0 v=pwl(v(index), "
    for item in values.split(", "):
        if len(line) > 76:
            lines.append(line)
            line = "+ "
        line += item + ", "
    lines.append(line.rstrip(", ") + ")")
    return lines


def frame(setup, title, netlist_path, drivers):
    """Deck head. Static levels take ideal sources, since a kit inverter on a
    DC sweep slows Newton threefold (OSDI devices have no limiting)."""
    vdd = setup["vdd"]
    driven = ([f"Xd{n:<6} 0 vdd dac{n}_n dac{n} INVx1_ASAP7_75t_R" for n in range(BITS - 1, -1, -1)]
              if drivers else [])
    return [title,
            f'.include "{setup["header"]}"',
            f'.include "{netlist_path}"',
            '.include "kit_cells.spice"', "",
            "* supplies and standby level",
            f"Vdd      vdd     0  {vdd}",
            "Vstby    stby    0  0",
            *(["Xawake   0 vdd stby awake INVx1_ASAP7_75t_R"] if drivers else [f"Vawake   awake   0  {vdd}"]),
            "", "* references and the ring bias as the load",
            "Xbias    stby vref ipump idac iband iota iv2i vdd 0  bias",
            "Vibias   idac    idacin  0",
            "Npumpd   ipump   ipump   0  0  nmos_lvt  l=40n nfin=2",
            "Notad    iota    iota    0  0  nmos_lvt  l=40n nfin=2",
            "Vdvctrl  vctrl   vref    0",
            "Xrbias   vctrl vref isum iband iv2i stby pbias nbias vdd 0  ring_bias",
            "* zero-volt source as the output ammeter",
            "Vprobe   isum    iout    0", "",
            *(["* bit drivers"] + driven + [""] if driven else []),
            "* DAC",
            f"Xdac     {DAC_PINS}",
            "+        awake idacin iout vdd 0  integral_dac", "",
            ".nodeset v(iband)=0.3 v(iv2i)=0.3 v(isum)=0.4 v(pbias)=0.4 v(nbias)=0.3",
            OPTIONS, ""]


def transfer_deck(setup, codes, netlist_path):
    vdd = setup["vdd"]
    lines = frame(setup, "integral DAC transfer at the carries", netlist_path, drivers=False)
    lines += ["* static code levels against the sweep index", "Vindex   index   0  0"]
    for n in range(BITS - 1, -1, -1):
        lines += bit_pwl(codes, n, vdd, f"dac{n}")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vindex 0 {len(codes) - 1} 1", "wrdata transfer.dat i(vprobe) v(iout)",
              "wrdata reference.dat i(vibias)",
              "dc vdvctrl -{0} {0} {0}".format(DV_CTRL), "wrdata gain.dat v(iout)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def glitch_deck(setup, netlist_path, codes):
    """The codes in turn, one a reference period from T_FIRST, with 20 ps edges."""
    vdd = setup["vdd"]
    stop = T_FIRST + (len(codes) - 1) * T_REF + 0.2e-9
    lines = frame(setup, "integral DAC glitch at the largest carry and an LSB", netlist_path, drivers=True)
    lines += ["* code steps with 20 ps edges"]
    for n in range(BITS - 1, -1, -1):
        level = lambda code: vdd * (1 - (code >> n & 1))
        points = [(0.0, level(codes[0]))]
        for index in range(1, len(codes)):
            edge = T_FIRST + (index - 1) * T_REF
            points += [(edge - 10e-12, level(codes[index - 1])), (edge + 10e-12, level(codes[index]))]
        values = " ".join(f"{x:.4e} {v:g}" for x, v in points)
        lines.append(f"Vc{n:<6} dac{n}_n 0  pwl({values})")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.4e} 0 10p", f"wrdata glitch.dat i(vprobe) v(dac0)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def code_edges(t, bits, vdd, codes):
    """Times at which the driven code changes, from the crossings of the
    lowest bit, which changes at every step of the glitch sequence."""
    crossings = np.sort(np.concatenate([measure.crossings(t, bits, vdd / 2, "rise"),
                                        measure.crossings(t, bits, vdd / 2, "fall")]))
    if crossings.size != len(codes) - 1:
        raise MeasureError(f"dac0 crosses {crossings.size} times, {len(codes) - 1} expected")
    return crossings


# -----------------------------------------------------------------------------
# Wake from standby
# -----------------------------------------------------------------------------
# The short case runs from the operating point, enters standby and wakes
# WAKE_HOLD later. The long case starts from the standby operating point,
# which is where every node ends after a standby of any length, and is
# judged against the running current of the short case.
WAKE_CODES    = (2048, 4000)
WAKE_RUNNING  = 1.0e-9        # short case, running span before standby
WAKE_HOLD     = 0.6e-9        # short case, standby span
WAKE_FROM_OP  = 0.3e-9        # long case, wake after the standby operating point
WAKE_MARKS    = (0.3e-9, 1e-9, 2e-9, 5e-9)
WAKE_WINDOW   = 0.2e-9        # mean current around each mark
WAKE_BEFORE   = (0.5e-9, 0.1e-9)   # before standby, window ending this long before en falls
WAKE_TAIL     = 0.3e-9        # run beyond the last mark
WAKE_KIT      = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]


def wake_deck(setup, netlist_path, code, short):
    """Bias, ring bias and DAC, the code through kit drivers, stby from the
    logic through a kit inverter and en as its complement, as in the core."""
    vdd = setup["vdd"]
    ramp = 20e-12
    if short:
        wake = WAKE_RUNNING + WAKE_HOLD
        points = [(0.0, vdd), (WAKE_RUNNING - ramp, vdd), (WAKE_RUNNING, 0.0), (wake - ramp, 0.0), (wake, vdd)]
    else:
        wake = WAKE_FROM_OP
        points = [(0.0, 0.0), (wake - ramp, 0.0), (wake, vdd)]
    stop = wake + WAKE_MARKS[-1] + WAKE_WINDOW / 2 + WAKE_TAIL
    stby_n = "pwl(" + " ".join(f"{x:.4e} {v:g}" for x, v in points) + ")"
    lines = [f"integral DAC wake, code {code}, {'short standby' if short else 'from the standby operating point'}",
             f'.include "{setup["header"]}"', f'.include "{netlist_path}"', '.include "kit_cells.spice"', "",
             "* supplies, the DAC on its own for its draw",
             f"Vdd      vdd     0  {vdd}", f"Vddac    vddac   0  {vdd}", "",
             "* standby from the logic, DAC enable as in the core",
             f"Vstbyn   stby_n  0  {stby_n}",
             "Xstby    0 vdd stby_n stby INVx2_ASAP7_75t_R",
             "Xawake   0 vdd stby awake INVx1_ASAP7_75t_R", "",
             "* references and the ring bias as the load, vctrl through the loop's R and C",
             "Xbias    stby vref ipump idac iband iota iv2i vdd 0  bias",
             "Vibias   idac    idacin  0",
             "Npumpd   ipump   ipump   0  0  nmos_lvt  l=40n nfin=2",
             "Notad    iota    iota    0  0  nmos_lvt  l=40n nfin=2",
             "Rhold    vref    vctrl   {43k*res_scale}",
             "Chold    vctrl   0       {40f*cap_scale}",
             "Xrbias   vctrl vref isum iband iv2i stby pbias nbias vdd 0  ring_bias",
             "Vprobe   isum    iout    0", "", "* code through kit drivers"]
    for n in range(BITS - 1, -1, -1):
        lines += [f"Vc{n:<6} dac{n}_n 0  {vdd * (1 - (code >> n & 1)):g}",
                  f"Xd{n:<6} 0 vdd dac{n}_n dac{n} INVx1_ASAP7_75t_R"]
    lines += ["", "* DAC", f"Xdac     {DAC_PINS}", "+        awake idacin iout vddac 0  integral_dac", "",
              ".nodeset v(iband)=0.3 v(iv2i)=0.3 v(isum)=0.4 v(pbias)=0.4 v(nbias)=0.3",
              "* gear, because trap rings on the current of the ammeter", ".options method=gear rshunt=1e12", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.4e} 0 10p", "wrdata wake.dat i(vprobe) v(awake) i(vddac) i(vibias)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def enable_edges(t, enable, vdd):
    """Falling and rising crossings of en at half the supply."""
    return (measure.crossings(t, enable, vdd / 2, "fall"), measure.crossings(t, enable, vdd / 2, "rise"))


def window_mean(t, current, start, stop):
    inside = (t >= start) & (t <= stop)
    if start < t[0] or stop > t[-1] or inside.sum() < 2:
        raise MeasureError(f"the record holds no current from {start * 1e9:.3g} to {stop * 1e9:.3g} ns")
    return float(np.mean(current[inside]))


def running_current(t, current, enable, vdd, before=WAKE_BEFORE):
    """Mean current before en falls, for a run that enters standby once."""
    t, current = measure._series(t, current, "current")
    falls, rises = enable_edges(t, enable, vdd)
    if falls.size != 1 or rises.size != 1 or not falls[0] < rises[0]:
        raise MeasureError(f"en fell {falls.size} and rose {rises.size} times, once each and in that order expected")
    value = window_mean(t, current, falls[0] - before[0], falls[0] - before[1])
    if value <= 0:
        raise MeasureError(f"running current {value:.3g} A is not into the DAC")
    return value


def wake_errors(t, current, enable, vdd, running, marks=WAKE_MARKS, window=WAKE_WINDOW):
    """Error of the current against `running` at each mark after en rises,
    in ppm, {mark: ppm}."""
    t, current = measure._series(t, current, "current")
    running = measure._positive(running, "running current")
    falls, rises = enable_edges(t, enable, vdd)
    if rises.size != 1:
        raise MeasureError(f"en rose {rises.size} times, once expected")
    if np.any(falls > rises[0]):
        raise MeasureError("en fell again after it rose")
    return {mark: (window_mean(t, current, rises[0] + mark - window / 2, rises[0] + mark + window / 2)
                   / running - 1) * 1e6 for mark in marks}


def standby_draw(wave, vdd):
    """Draw of the DAC and its reference at the first point of a run that
    starts in standby (W)."""
    for name in ("i(vddac)", "i(vibias)"):
        if name not in wave or wave[name].size == 0 or not np.isfinite(wave[name][0]):
            raise MeasureError(f"no {name} at the standby operating point")
    return vdd * (-wave["i(vddac)"][0] + wave["i(vibias)"][0])


def worst_wake(errors):
    """The error of largest magnitude, with its sign, of {case: ppm}."""
    if not errors:
        raise MeasureError("no wake errors")
    values = [measure._number(value, str(case)) for case, value in errors.items()]
    return max(values, key=abs)


def wake(setup):
    folder = setup["folder"] / "wake"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kit_cells.spice").write_text(spice.kit_cells(WAKE_KIT))
    names = ["i(vprobe)", "v(awake)", "i(vddac)", "i(vibias)"]
    at_check, draws = {}, []
    for code in WAKE_CODES:
        runs = {}
        for short in (True, False):
            name = f"wake_{code}_{'short' if short else 'long'}"
            spice.run(wake_deck(setup, setup["netlist"], code, short), folder, name, minutes=20)
            (folder / "wake.dat").rename(folder / f"{name}.dat")
            runs[short] = measure.read_wrdata(folder / f"{name}.dat", names)
        t = runs[True]["time"]
        running = running_current(t, runs[True]["i(vprobe)"], runs[True]["v(awake)"], setup["vdd"])
        print(f"wake_{code}_running_ua = {running * 1e6:.5g}")
        for short in (True, False):
            wave = runs[short]
            errors = wake_errors(wave["time"], wave["i(vprobe)"], wave["v(awake)"], setup["vdd"], running)
            label = "short" if short else "long"
            for mark, error in errors.items():
                print(f"wake_{code}_{label}_{mark * 1e9:g}ns_ppm = {error:.4g}")
            at_check[(code, label)] = errors[WAKE_MARKS[-1]]
        draws.append(standby_draw(runs[False], setup["vdd"]))
    print(f"wake_short_ppm = {worst_wake({k: v for k, v in at_check.items() if k[1] == 'short'}):.4g}")
    print(f"wake_long_ppm = {worst_wake({k: v for k, v in at_check.items() if k[1] == 'long'}):.4g}")
    print(f"dac_standby_uw = {max(draws) * 1e6:.4g}")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def seed_count(arguments):
    """Seeds of a mismatch run from the command line (--seeds N), 0 for the
    nominal run and for the wake run (--wake)."""
    if not arguments or arguments == ["--wake"]:
        return 0
    if len(arguments) != 2 or arguments[0] != "--seeds":
        raise MeasureError(f"usage: dac.py [--seeds N | --wake], got {' '.join(arguments)!r}")
    if not arguments[1].isdigit() or int(arguments[1]) < 1:
        raise MeasureError(f"--seeds must be a whole number of at least 1, got {arguments[1]!r}")
    return int(arguments[1])


def setup_from_environment(seeds=0):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not set: " + ", ".join(missing))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as error:
        raise MeasureError(f"garbled setting: {error}") from None
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]), "vdd": vdd, "seeds": seeds}


def transfer_run(setup, folder, netlist_path, codes):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kit_cells.spice").write_text(spice.kit_cells(KIT_CELLS))
    spice.run(transfer_deck(setup, codes, netlist_path), folder, "transfer", minutes=20)
    currents, voltages = read_transfer(folder / "transfer.dat", codes)
    return currents, voltages, folder


def vctrl_gain(folder, currents, voltages):
    """Transconductance from vctrl into the summing node at code 0, from the
    node voltage it moves against the voltage a known DAC current moves."""
    gain = measure.read_wrdata(folder / "gain.dat", ["v(iout)"])["v(iout)"]
    if gain.size != 3:
        raise MeasureError(f"gain run has {gain.size} points, 3 expected")
    node_per_vctrl = (gain[-1] - gain[0]) / (2 * DV_CTRL)
    node_per_amp = np.polyfit(currents[:3], voltages[:3], 1)[0]
    if node_per_amp >= 0 or node_per_vctrl >= 0:
        raise MeasureError("the summing node does not fall with more current")
    return node_per_vctrl / node_per_amp


def nominal(setup):
    codes = carry_codes()
    folder = setup["folder"]
    currents, voltages, _ = transfer_run(setup, folder / "transfer", setup["netlist"], codes)
    figures = transfer_figures(codes, currents)
    reference = read_reference(folder / "transfer" / "reference.dat")
    gain = vctrl_gain(folder / "transfer", currents, voltages)

    # an LSB up and back, then the largest carry down, up and down, one a reference period
    folder_run = folder / "transfer"
    spice.run(glitch_deck(setup, setup["netlist"], GLITCH_CODES), folder_run, "glitch", minutes=20)
    wave = measure.read_wrdata(folder_run / "glitch.dat", ["i(vprobe)", "v(dac0)"])
    t = next(iter(wave.values()))
    edges = code_edges(t, wave["v(dac0)"], setup["vdd"], GLITCH_CODES)
    dc = dict(zip(codes, currents))
    charges, residues = [], []
    for index, edge in enumerate(edges):
        new = GLITCH_CODES[index + 1]
        charge, _ = glitch_charge(t, wave["i(vprobe)"], edge, SETTLE, final=dc.get(new))
        charges.append(charge)
        if new in dc:
            residues.append(settle_error(t, wave["i(vprobe)"], edge, SETTLE, dc[new]))
    lsb_step = max(charges[:2], key=abs)
    carry = max(charges[2:], key=abs)

    print(f"fs_ua = {figures['fs'] * 1e6:.5g}")
    print(f"ibias_ua = {reference * 1e6:.5g}")
    print(f"fs_per_ibias = {figures['fs'] / reference:.4g}")
    print(f"lsb_na = {figures['lsb'] * 1e9:.5g}")
    print(f"zero_na = {figures['zero'] * 1e9:.5g}")
    print(f"dnl_worst_lsb = {figures['dnl_worst']:.4g}")
    print(f"dnl_worst_code = {figures['dnl_worst_code']}")
    print(f"dnl_min_lsb = {figures['dnl_min']:.4g}")
    print(f"dnl_max_lsb = {figures['dnl_max']:.4g}")
    print(f"inl_worst_lsb = {figures['inl_worst']:.4g}")
    print(f"monotonic = {figures['monotonic']}")
    print(f"carries = {figures['dnl'].size}")
    print(f"glitch_up_fc = {charges[3] * 1e15:.4g}")
    print(f"glitch_down_fc = {charges[4] * 1e15:.4g}")
    print(f"glitch_fc = {abs(carry) * 1e15:.4g}")
    print(f"glitch_lsb_fc = {abs(lsb_step) * 1e15:.4g}")
    print(f"glitch_residue_na = {max(abs(value) for value in residues) * 1e9:.4g}")
    print(f"vctrl_gain_us = {gain * 1e6:.4g}")
    print(f"glitch_vctrl_mv = {vctrl_equivalent(carry, gain) * 1e3:.4g}")
    print(f"glitch_lsb_vctrl_mv = {vctrl_equivalent(lsb_step, gain) * 1e3:.4g}")


def one_seed(setup, seed, codes, text):
    folder = setup["folder"] / f"seed{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells_mismatch.spice"
    path.write_text(with_mismatch(text, seed))
    currents, _, _ = transfer_run(setup, folder, path, codes)
    return seed, transfer_figures(codes, currents)


def mismatch(setup):
    codes = carry_codes()
    text = setup["netlist"].read_text()
    seeds = range(1, setup["seeds"] + 1)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda seed: one_seed(setup, seed, codes, text), seeds))
    worst = max(results, key=lambda item: item[1]["dnl_worst"])
    for seed, figures in results:
        print(f"seed {seed:2d}: dnl {figures['dnl_min']:+.3f} .. {figures['dnl_max']:+.3f} lsb, "
              f"inl {figures['inl_worst']:.2f} lsb, fs {figures['fs'] * 1e6:.4f} ua, monotonic {figures['monotonic']}")
    print(f"mismatch_seeds = {len(results)}")
    print(f"mismatch_dnl_worst_lsb = {worst[1]['dnl_worst']:.4g}")
    print(f"mismatch_dnl_worst_seed = {worst[0]}")
    print(f"mismatch_dnl_min_lsb = {min(f['dnl_min'] for _, f in results):.4g}")
    print(f"mismatch_inl_worst_lsb = {max(f['inl_worst'] for _, f in results):.4g}")
    print(f"mismatch_nonmonotonic_seeds = {sum(1 - f['monotonic'] for _, f in results)}")


def main():
    started = time.time()
    setup = setup_from_environment(seed_count(sys.argv[1:]))
    netlist = setup["netlist"].read_text()
    print(f"dac_devices = {device_count(netlist)}")
    if setup["seeds"]:
        mismatch(setup)
    elif sys.argv[1:] == ["--wake"]:
        wake(setup)
    else:
        nominal(setup)
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"dac: {error}")

#!/usr/bin/env python3
# =============================================================================
# offset.py    static phase error and DAC carries under mismatch
# =============================================================================
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import dac                                              # noqa: E402
import loop                                             # noqa: E402
from gorelock import measure, spice                     # noqa: E402
from gorelock.measure import MeasureError               # noqa: E402
from gorelock import mismatch                           # noqa: E402

# -----------------------------------------------------------------------------
# Bench constants
# -----------------------------------------------------------------------------
SEEDS         = list(range(1, 33))
BLOCKS        = ("sampler", "pfd", "charge_pump", "ota_resistor", "bias", "div_ext")
KIT_CELLS     = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
TRIM          = 8

# search decks
# The fb source can lead the ref source by T_EDGE - RAMP at most, which
# reaches a pin skew of about -14 ps at ss with doubled wire loads.
T_EDGE        = 40e-12        # ref source edge, fb moved by the source skew
RAMP          = 10e-12
NOMINAL_STOP  = 120e-12
MAX_STEP      = 2e-12         # 5 ps steps wrecked the StrongARM regeneration at tt
RESOLUTION    = 0.25e-12      # largest accepted gap between the two calls at the flip
DECISIONS     = 14
FIRST_JUMP    = 0.48e-12      # pin skew, halved to 0.24 ps once both calls are seen
DECIDED       = 0.5           # |op - on| at the stop, as a share of vdd
WAIT_MARGIN   = 1.2

# The nominal run starts with fb 6 ps early at the sources, about the extra
# delay of the divider's output stage over the reference driver at tt.
NOMINAL_START = -6e-12

# DAC carries
LARGEST_CARRY = 2**(dac.BITS - 1)     # upper code of the largest binary carry

# Plain Newton never reached the first point of the carry sweep, and took
# four times the CPU of the gmin stepping that followed, so it is skipped.
# Newton failed at the 1824, 1888, 2016 and 2048 steps with any iteration
# limit up to 400, so a short limit hands them to gmin stepping at once.
CARRY_OPTIONS = ".options method=trap itl1=300 itl2=20 rshunt=1e12 noopiter"

# A 1 TOhm shunt on every node: with mismatch drawn at ff, seed 18 found no
# start point without it.
OPTIONS       = ".options method=trap rshunt=1e12"
DECISION_LINE = re.compile(r"^decision\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


# -----------------------------------------------------------------------------
# Offset deck
# -----------------------------------------------------------------------------

def circuit_lines(setup, netlist_path):
    """Sampler, PFD and pump with their loop loads, ref through the loop's
    reference driver and fb through the divider's output stage."""
    vdd = setup["vdd"]
    trims = {f"trim{n}": (TRIM >> n) & 1 for n in (3, 2, 1, 0)}
    return [f'.include "{setup["header"]}"',
            f'.include "{netlist_path}"',
            '.include "kit_cells.spice"',
            '.include "output_stage.spice"', "",
            "* supplies and static levels",
            f"Vdd    vdd   0 {vdd}",
            f"Vlog   vlog  0 {vdd}",
            "Vstby  stby  0 0",
            f"Vcpen  cp_en 0 {vdd}",
            *[f"V{name:<6}{name:<6}0 {vdd * value:g}" for name, value in trims.items()], "",
            "* ref through the loop's reference driver",
            f"Vref   refsrc 0 pwl(0 0 {T_EDGE - RAMP:.4e} 0 {T_EDGE + RAMP:.4e} {vdd})",
            "Xrefa  0 vlog refsrc refb INVx2_ASAP7_75t_R",
            "Xrefb  0 vlog refb   ref  INVx2_ASAP7_75t_R",
            "* logic clock buffer on ref",
            "Xclka  0 vlog ref    refc   INVx1_ASAP7_75t_R",
            "Xclkb  0 vlog refc   refclk INVx1_ASAP7_75t_R", "",
            "* fb through the divider's output stage, edge set by the control loop",
            f"Vfb    fbsrc 0 pulse(0 {vdd} {T_EDGE - RAMP:.4e} {2 * RAMP:.4e} {2 * RAMP:.4e} 1 2)",
            "Xfx    0 vlog fbsrc fx INVx1_ASAP7_75t_R",
            "Xfbout fx fb vdd 0 div_ext_output", "",
            "* blocks as wired in pll_core",
            "Xawake 0 vdd stby awake INVx1_ASAP7_75t_R",
            "Xbias  stby vref ipump idac iband iota iv2i vdd 0 bias",
            "Xpfd   ref fb 0 up upb dn dnb vdd 0 pfd",
            "Xpump  up upb dn dnb trim3 trim2 trim1 trim0 cp_en ipump vctrl vdd 0 charge_pump",
            "Xota   vref vctrl awake iota vdd 0 ota_resistor",
            "Xsamp  ref fb early vdd 0 sampler", "",
            "* DAC and ring bias inputs ending in diodes like their own",
            "Nidac  idac  idac  0 0 nmos_lvt l=40n nfin=2",
            "Niband iband iband 0 0 nmos_lvt l=40n nfin=2",
            "Niv2i  iv2i  iv2i  0 0 nmos_lvt l=40n nfin=2", "",
            "* fb and early loads of the logic, as in the loop decks",
            "Xfbl   0 vlog fb    fbl    INVx1_ASAP7_75t_R",
            "Xerl   0 vlog early earlyl INVx1_ASAP7_75t_R",
            "Cfbl   fbl    0 0.5f",
            "Cerl   earlyl 0 0.5f", "",
            OPTIONS, ""]


def idle(vdd):
    """.ic line holding the detector idle and early low at the start."""
    held = [f"v(xpfd.{node})={vdd * value:g}" for node, value in loop.PFD_IDLE.items()]
    held += [f"v({node})={vdd * value:g}" for node, value in loop.PUMP_IDLE.items()]

    # clr is tied low here. Without the clear's nodes the start point at ff
    # found no operating point, and without the NOR's inner nodes every
    # other search call at ff lost its operating point.
    held += [f"v(xpfd.clrb)={vdd:g}", "v(xpfd.nand1)=0", f"v(xpfd.nor1)={vdd:g}", f"v(xpfd.nor2)={vdd:g}"]
    return ".ic " + " ".join(held + ["v(early)=0", f"v(xsamp.earlyb)={vdd:g}"])


def start_deck(setup, netlist_path, guided=False):
    """Operating point of the search deck, written for its nodesets, from
    the nodesets of nodeset.inc when guided."""
    guide = ['.include "nodeset.inc"'] if guided else []
    return "\n".join(["gorelock offset start point"] + circuit_lines(setup, netlist_path)
                      + [idle(setup["vdd"])] + guide + [".control", "set num_threads=1", "tran 1e-15 2e-15",
                                                         "write start.raw", ".endc", ".end", ""])


def nodesets(wave):
    """.nodeset lines for every named node of a start point."""
    names = [name for name in wave if name.startswith("v(") and "#" not in name]
    if not names:
        raise MeasureError("the start point holds no node voltages")
    values = [f"{name}={float(wave[name][0]):.6g}" for name in names]
    return [".nodeset " + " ".join(values[index:index + 6]) for index in range(0, len(values), 6)]


def search_deck(setup, netlist_path, title, start, stop, aim=False):
    """The decisions of a search for the flip, one short transient each.

    The search steps FIRST_JUMP in pin skew from the first decision, and
    twice as far each time, until both calls are seen, then halves the
    bracket until it is RESOLUTION or less. With `aim`, the first step goes
    at least to zero pin skew, for a start far from the flip. Each decision
    prints its source skew, ref pin edge, pin skew fb - ref and op - on at
    the stop, and writes op and on.
    """
    vdd = setup["vdd"]
    level, decided = vdd / 2, DECIDED * vdd
    control = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"set source = {start:.6e}",
        f"set jump = {FIRST_JUMP:.6e}",
        "set haslo = 0", "set hashi = 0", "set lo = 0", "set hi = 0",
        "let n = 0",
        f"while n < {DECISIONS}",
        "  set k = \"$&n\"",
        f"  let td = {T_EDGE - RAMP:.4e} + $source",
        f"  alter @vfb[pulse] = [ 0 {vdd} $&td {2 * RAMP:.4e} {2 * RAMP:.4e} 1 2 ]",
        f"  tran 0.2p {stop:.4e} 0 {MAX_STEP:.4e}",
        f"  meas tran tref when v(ref)={level:g} rise=1",
        f"  meas tran tfb when v(fb)={level:g} rise=1",
        "  let last = length(time) - 1",
        "  let pin = tfb - tref",
        "  let d = v(xsamp.op)[last] - v(xsamp.on)[last]",
        "  echo decision $k $source $&tref $&pin $&d",
        "  wrdata decision_$k v(xsamp.op) v(xsamp.on)",
        "  set pnow = \"$&pin\"",
        "  set dnow = \"$&d\"",
        "  destroy all",
        "",
        "  * sides seen so far",
        f"  if abs($dnow) > {decided:g}",
        "    if $dnow < 0",
        "      set haslo = 1", "      set lo = $pnow",
        "    else",
        "      set hashi = 1", "      set hi = $pnow",
        "    end",
        "  end",
        "",
        "  * next pin skew",
        *([f"  if $k = 0", "    let reach = abs($pnow)", "    if reach > $jump", "      set jump = \"$&reach\"",
            "    end", "  end"] if aim else []),
        f"  let target = $pnow + {RESOLUTION / 4:.4e}",
        "  if $haslo = 1",
        "    let target = $lo + $jump",
        "  end",
        "  if $hashi = 1",
        "    let target = $hi - $jump",
        "  end",
        "  let wider = 2 * $jump",
        "  set jump = \"$&wider\"",
        "  if $haslo = 1",
        "    if $hashi = 1",
        f"      if $hi - $lo < {RESOLUTION:.6e}",
        "        break",
        "      end",
        "      let target = ($lo + $hi) / 2",
        "    end",
        "  end",
        f"  if abs($dnow) < {decided:g}",
        f"    let target = $pnow + {RESOLUTION / 4:.4e}",
        "  end",
        "  let next = $source + target - $pnow",
        f"  if next < {RAMP - T_EDGE:.4e}",
        f"    let next = {RAMP - T_EDGE:.4e}",
        "  end",
        "  set source = \"$&next\"",
        "  let n = $k + 1",
        "end",
        ".endc", ".end", ""]
    # The .ic stays with the nodesets, because at ff seed 20 found no
    # operating point from its own nodesets alone at two of its seven calls.
    lines = circuit_lines(setup, netlist_path) + [idle(vdd), '.include "nodeset.inc"', ""]
    return "\n".join([title] + lines + control)


def prepared(setup, name, netlist, start_lines=None):
    """Run folder with the netlist, kit cells, output stage and nodesets."""
    folder = setup["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells_offset.spice").write_text(netlist)
    (folder / "kit_cells.spice").write_text(spice.kit_cells(KIT_CELLS))
    (folder / "output_stage.spice").write_text(loop.output_stage(mismatch.subckt(netlist, "div_ext")))
    if start_lines is not None:
        (folder / "nodeset.inc").write_text("\n".join(start_lines) + "\n")
    return folder


def start_point(setup, text, name="start", guide=None):
    folder = prepared(setup, name, text, guide)
    spice.run(start_deck(setup, "cells_offset.spice", guide is not None), folder, "start", minutes=5)
    return nodesets(measure.read_raw(folder / "start.raw"))


def search(setup, name, netlist, start_lines, start, stop, aim=False):
    """Decisions of one search, with the time each took to decide."""
    folder = prepared(setup, name, netlist, start_lines)
    deck = search_deck(setup, "cells_offset.spice", f"gorelock offset search, {name}", start, stop, aim)
    log = spice.run(deck, folder, "search", minutes=10)
    decisions = parse_decisions(log, setup["vdd"])
    for index, decision in enumerate(decisions):
        wave = measure.read_wrdata(folder / f"decision_{index}", ["v(xsamp.op)", "v(xsamp.on)"])
        t = next(iter(wave.values()))
        decision["wait"] = decision_time(t, wave["v(xsamp.op)"], wave["v(xsamp.on)"], setup["vdd"]) - decision["tref"]
    return decisions


# -----------------------------------------------------------------------------
# Offset measurements
# -----------------------------------------------------------------------------

def parse_decisions(log, vdd):
    """Decision lines of a search log in order, each with its source skew,
    ref pin edge, pin skew fb - ref and op - on at the stop, and whether
    it decided (|op - on| over DECIDED x vdd) and called fb early (op low)."""
    vdd = measure._positive(vdd, "vdd")
    if not isinstance(log, str):
        raise MeasureError("log text is not a string")
    lines = [line for line in log.splitlines() if line.startswith("decision")]
    found = DECISION_LINE.findall("\n".join(lines))
    if len(found) != len(lines):
        raise MeasureError(f"{len(lines) - len(found)} garbled decision lines in the log")
    if not found:
        raise MeasureError("no decision in the log")
    decisions = []
    for index, fields in enumerate(found):
        if fields[0] != str(index):
            raise MeasureError(f"decision {fields[0]} where decision {index} was expected")
        source, tref, pin, split = (measure._number(value, "decision field") for value in fields[1:])
        decisions.append({"source": source, "tref": tref, "pin": pin, "split": split,
                          "decided": abs(split) > DECIDED * vdd, "early": split < 0})
    return decisions


def decision_time(t, op, on, vdd):
    """First time at which |op - on| reaches DECIDED x vdd, or the end of
    the record if it never does."""
    t, op = measure._series(t, op, "op")
    _, on = measure._series(t, on, "on")
    split = np.abs(op - on) - DECIDED * measure._positive(vdd, "vdd")
    above = np.flatnonzero(split >= 0)
    if above.size == 0:
        return float(t[-1])
    index = above[0]
    if index == 0:
        raise MeasureError("op and on were already apart at the start")
    return float(t[index - 1] + (t[index] - t[index - 1]) * -split[index - 1] / (split[index] - split[index - 1]))


def balance_skew(decisions, resolution=RESOLUTION):
    """Pin skew at which the decided calls flip, with the gap between the
    latest early call and the earliest late call and those two decisions.
    Calls that cross (an early call above a late one, from the solver's
    step) are accepted while the crossing is within the resolution."""
    decided = [decision for decision in decisions if decision["decided"]]
    early = [decision for decision in decided if decision["early"]]
    late = [decision for decision in decided if not decision["early"]]
    if not early or not late:
        raise MeasureError(f"the search does not bracket a flip: {len(early)} early and {len(late)} late calls")
    low = max(early, key=lambda decision: measure._number(decision["pin"], "pin skew"))
    high = min(late, key=lambda decision: measure._number(decision["pin"], "pin skew"))
    gap = abs(high["pin"] - low["pin"])
    if gap > resolution:
        kind = "bracketed" if high["pin"] > low["pin"] else "blurred"
        raise MeasureError(f"the flip is {kind} to {gap * 1e12:.3f} ps, over {resolution * 1e12:.3f} ps")
    return {"offset": (low["pin"] + high["pin"]) / 2, "gap": gap, "low": low, "high": high}


def seed_start(balance):
    """Source skew halfway between the two decisions about a flip."""
    return (balance["low"]["source"] + balance["high"]["source"]) / 2


def seed_stop(decisions):
    """Stop time of the seed searches: WAIT_MARGIN times the longest time to
    decide of the decisions given, after the latest ref pin edge."""
    decided = [decision for decision in decisions if decision["decided"]]
    if not decided:
        raise MeasureError("no decided call to time the seed searches from")
    waits = [measure._positive(decision["wait"], "time to decide") for decision in decided]
    return min(max(decision["tref"] for decision in decided) + WAIT_MARGIN * max(waits), NOMINAL_STOP)


def offset_statistics(offsets):
    """Mean, sigma, worst seed and static phase error of the offsets by seed."""
    if len(offsets) < 2:
        raise MeasureError("fewer than two seeds")
    seeds = list(offsets)
    values = np.array([measure._number(offsets[seed], f"offset of seed {seed}") for seed in seeds])
    worst = int(np.argmax(np.abs(values)))
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return {"mean": mean, "sigma": sigma, "worst": float(values[worst]), "worst_seed": seeds[worst],
            "static": max(abs(float(values[worst])), abs(mean) + 3 * sigma), "seeds": len(values)}


# -----------------------------------------------------------------------------
# DAC carries
# -----------------------------------------------------------------------------

def segment_codes():
    """Both sides of the seven middle carries of the coarse segment below
    the largest binary carry, from the segment's first code to its last."""
    first = LARGEST_CARRY - dac.COARSE_SPAN
    middle = [code for m in range(1, dac.COARSE_SPAN // dac.MIDDLE_SPAN)
              for code in (first + m * dac.MIDDLE_SPAN - 1, first + m * dac.MIDDLE_SPAN)]
    return [first] + middle + [LARGEST_CARRY - 1]


def carry_deck(setup, netlist_path, codes):
    """A DC sweep over static codes, with the DAC bench's frame."""
    vdd = setup["vdd"]
    lines = dac.frame(setup, "integral DAC at its carries", netlist_path, drivers=False)
    if dac.OPTIONS not in lines:
        raise MeasureError("the DAC bench frame has no options line to replace")
    lines[lines.index(dac.OPTIONS)] = CARRY_OPTIONS
    lines += ["* static code levels against the sweep index", "Vindex   index   0  0"]
    for n in range(dac.BITS - 1, -1, -1):
        lines += dac.bit_pwl(codes, n, vdd, f"dac{n}")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vindex 0 {len(codes) - 1} 1", "wrdata transfer.dat i(vprobe) v(iout)", ".endc", ".end", ""]
    return "\n".join(lines)


def carry_run(setup, name, netlist):
    """Currents at the segment codes and the largest carry's upper code."""
    folder = setup["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells_dac.spice").write_text(netlist)
    (folder / "kit_cells.spice").write_text(spice.kit_cells(dac.KIT_CELLS))
    codes = segment_codes() + [LARGEST_CARRY]
    spice.run(carry_deck(setup, "cells_dac.spice", codes), folder, "carries", minutes=10)
    currents, _ = dac.read_transfer(folder / "transfer.dat", codes)
    return codes, currents


def carry_figures(codes, currents):
    """DNL at every carry of adjacent codes, in LSB of the segment's own
    coarse source (its current from the first code to the last, over
    their code span), and whether every step is positive."""
    codes = np.asarray(codes)
    currents = np.asarray([measure._number(value, "current") for value in currents])
    if codes.ndim != 1 or codes.size < 3 or codes.shape != currents.shape:
        raise MeasureError("codes and currents must be two equal lists of at least 3 values")
    if not np.issubdtype(codes.dtype, np.integer) or np.any(np.diff(codes) <= 0):
        raise MeasureError("codes must be whole numbers in increasing order")
    lsb = (currents[-1] - currents[0]) / (codes[-1] - codes[0])
    if lsb <= 0:
        raise MeasureError(f"the segment current falls from {currents[0]:.4g} A to {currents[-1]:.4g} A")
    adjacent = np.flatnonzero(np.diff(codes) == 1)
    if adjacent.size == 0:
        raise MeasureError("no pair of adjacent codes")
    steps = currents[adjacent + 1] - currents[adjacent]
    dnl = steps / lsb - 1
    worst = int(np.argmax(np.abs(dnl)))
    return {"lsb": float(lsb), "dnl_worst": float(abs(dnl[worst])), "dnl_worst_code": int(codes[adjacent[worst] + 1]),
            "dnl_min": float(dnl.min()), "dnl_max": float(dnl.max()),
            "monotonic": int(bool(np.all(np.diff(currents) > 0)))}


def carry_summary(results):
    """Worst carry DNL over the seeds, its seed, and the seeds with a step
    that is not positive."""
    if not results:
        raise MeasureError("no DAC seed")
    for seed, figures in results.items():
        for key in ("dnl_worst", "monotonic"):
            if key not in figures:
                raise MeasureError(f"seed {seed} has no {key}")
    worst = max(results, key=lambda seed: measure._number(results[seed]["dnl_worst"], "worst DNL"))
    return {"dnl_worst": float(results[worst]["dnl_worst"]), "worst_seed": worst, "seeds": len(results),
            "nonmonotonic": sum(1 for figures in results.values() if not figures["monotonic"])}


def dac_figures(setup, text, seeds):
    results = {}
    for seed in seeds:
        figures = carry_figures(*carry_run(setup, f"dac{seed:02d}", mismatch.with_mismatch(text, seed)))
        results[seed] = figures
        print(f"dac seed {seed:2d}: carry dnl {figures['dnl_min']:+.3f} .. {figures['dnl_max']:+.3f} lsb, "
              f"monotonic {figures['monotonic']}", flush=True)
    summary = carry_summary(results)
    print(f"dac_mismatch_dnl_worst_lsb = {summary['dnl_worst']:.4g}")
    print(f"dac_mismatch_dnl_worst_seed = {summary['worst_seed']}")
    print(f"dac_mismatch_seeds = {summary['seeds']}")
    print(f"dac_nonmonotonic_seeds = {summary['nonmonotonic']}")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def setup_from_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not set: " + ", ".join(missing))
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]), "vdd": measure._positive(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")}


def offset_figures(setup, text, seeds):
    """Static phase error from the sampler's balance skew at each seed.

    The integral path settles where the sampler's calls balance, so that
    skew is the static phase error. The PFD and pump only move vctrl there,
    which the DAC absorbs: at tt the nominal search with the pump disabled
    made the same two calls about the flip as with it enabled. Both stay
    in the deck as the loads of ref, fb and the detector outputs.
    """
    start_lines = start_point(setup, text)
    nominal = balance_skew(search(setup, "nominal", text, start_lines, NOMINAL_START, NOMINAL_STOP,
                                   aim=True))
    start = seed_start(nominal)
    stop = seed_stop([nominal["low"], nominal["high"]])
    offsets, counts = {}, []
    for seed in seeds:
        netlist = mismatch.with_mismatch(text, seed, BLOCKS)
        # At ff seeds 10 and 27 found no operating point from the nominal
        # nodesets, and each failed attempt cost about 120 s, so every seed
        # takes a start point of its own (about 1 s).
        # At ff seed 32 found no start point of its own, and then takes the
        # nominal start point as its nodesets.
        try:
            own = start_point(setup, netlist, f"start{seed:02d}")
        except MeasureError:
            print(f"seed {seed:2d}: start point guided by the nominal one", flush=True)
            own = start_point(setup, netlist, f"start{seed:02d}_guided", start_lines)
        decisions = search(setup, f"seed{seed:02d}", netlist, own, start, stop)
        balance = balance_skew(decisions)
        offsets[seed] = balance["offset"]
        counts.append(len(decisions))
        print(f"seed {seed:2d}: offset {balance['offset'] * 1e12:+.3f} ps, bracket {balance['gap'] * 1e12:.3f} ps, "
              f"{len(decisions)} decisions", flush=True)
    figures = offset_statistics(offsets)
    print(f"offset_nominal_ps = {nominal['offset'] * 1e12:.4g}")
    print(f"offset_nominal_bracket_ps = {nominal['gap'] * 1e12:.4g}")
    print(f"offset_stop_ps = {stop * 1e12:.4g}")
    print(f"offset_decisions = {sum(counts)}")
    print(f"offset_mean_ps = {figures['mean'] * 1e12:.4g}")
    print(f"offset_sigma_ps = {figures['sigma'] * 1e12:.4g}")
    print(f"offset_worst_ps = {figures['worst'] * 1e12:.4g}")
    print(f"offset_worst_seed = {figures['worst_seed']}")
    print(f"offset_seeds = {figures['seeds']}")
    print(f"static_phase_error_ps = {figures['static'] * 1e12:.4g}")


def arguments(words):
    """Parts and seed count from the command line: --phase or --dac for one
    part (both by default), --seeds N for the first N seeds."""
    parts, count = {"phase", "dac"}, len(SEEDS)
    words = list(words)
    while words:
        word = words.pop(0)
        if word in ("--phase", "--dac") and parts == {"phase", "dac"}:
            parts = {word[2:]}
        elif word == "--seeds" and words and words[0].isdigit() and 2 <= int(words[0]) <= len(SEEDS):
            count = int(words.pop(0))
        else:
            raise MeasureError(f"usage: offset.py [--phase | --dac] [--seeds 2..{len(SEEDS)}], got {word!r}")
    return parts, SEEDS[:count]


def main():
    started = time.time()
    parts, seeds = arguments(sys.argv[1:])
    setup = setup_from_environment()
    text = setup["netlist"].read_text()
    if "phase" in parts:
        offset_figures(setup, text, seeds)
        print(f"offset_cpu_s = {spice.cpu_seconds():.1f}")
    if "dac" in parts:
        before = spice.cpu_seconds()
        dac_figures(setup, text, seeds)
        print(f"dac_cpu_s = {spice.cpu_seconds() - before:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"offset: {error}")

#!/usr/bin/env python3
# =============================================================================
# swaps.py    behavioural loop with one block group on transistors
# =============================================================================
import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from gorelock import measure, spice                                  # noqa: E402
from gorelock.measure import MeasureError                            # noqa: E402
from loop import HELD_WINDOW, PFD_IDLE                                 # noqa: E402

# -----------------------------------------------------------------------------
# Run conditions
# -----------------------------------------------------------------------------
CORNER      = "tt"
RATIO       = 20
F_REF       = 250e6
PERIOD      = 1.0 / F_REF
STEP        = 100e-12
TWAKE       = 8e-9          # the deck's wake
T_CLOSED    = TWAKE + 5e-9  # pump and accumulator start
KSTEP       = 6             # closed cycles before the step, less one
AFTER       = 24            # reference cycles after the step
FINAL       = 10            # cycles judged at the end of a run
NEAR        = 5e-12         # settled within this of the final mean
PROBE_STOP  = TWAKE + PERIOD + 2.5e-9
PROBE_FROM  = TWAKE + 2e-9  # ring frequency of a probe taken from here

DECK        = ROOT / "benches" / "loop_behavioural.sp"
FOLDER      = ROOT / "build" / "swaps"
CONFIG      = FOLDER / "swaps.toml"
RESULT      = ROOT / "doc" / "results" / "swaps.md"
RECORD      = "swap.json"
PROBES      = FOLDER / "probes"
LEAF_CELLS  = ["bias", "pfd", "charge_pump", "ota_resistor", "ring_stage", "ring_bias",
               "integral_dac", "sampler", "div23", "div_ext", "out_buffer"]
KIT_CELLS   = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
BITS        = [f"v(dac{n})" for n in range(11, -1, -1)]

# Band 6 and code 2620 are the sign-off preset of the whole core at tt,
# ratio 20, and K_dac is the slope of band 6 in the datasheet's band table.
RING_BAND   = 6
RING_CODE   = 2620
RING_KDAC   = (5.473e9 - 3.981e9) / 4095

# -----------------------------------------------------------------------------
# Block groups
# -----------------------------------------------------------------------------
# cells: behavioural subcircuit -> transistor subcircuit
# edits: (old, new) text of the deck, each found exactly once
# extra: lines added to the deck
# probe: an open-loop run first aligns the reference with the first fb edge
#        (and, with a transistor ring, sets the preset)
RING_EDITS = [("Xbias    stby vref", "Xbias    bias_stby vref"),
              ("Xrbias   vctrl vref isum iband iv2i stby pbias nbias",
               "Xrbias   vctrl vref isum iband iv2i bias_stby pbias nbias")]
RING_EXTRA = ["* The bias and the ring bias are kept out of standby, so that their filter",
              "* and hold nodes start settled from the operating point.",
              "Vbstby   bias_stby  0  0",
              "* loads of the divider's clock input and of the buffer's input",
              "Xloadp   0 vdd outp outp_load INVx1_ASAP7_75t_R",
              "Xloadn   0 vdd outn outn_load INVx1_ASAP7_75t_R",
              "Cloadp   outp_load  0  0.5f",
              "Cloadn   outn_load  0  0.5f"]

# The PFD's dynamic nodes have several DC solutions, and the operating point
# failed without a guess, so the idle state is given as nodesets.
PFD_GUESS = ["* PFD operating point guess: idle"] + [
    f".nodeset v(xpfd.{node})={{vdd * {level}}}" for node, level in PFD_IDLE.items()]

# A transistor ring or divider costs 16 to 27 CPU-s per simulated ns at the
# deck's 1 ps step, so their closed runs take the 2.5 ps step of the
# transistor loop bench, and the behavioural loop is run at that step too
# for their comparison.
COARSE = 2.5e-12

GROUPS = {
    "behavioural": {"title": "none (all behavioural)", "cells": {}, "interface": "none"},
    "behavioural_coarse": {"title": "none (all behavioural), 2.5 ps step", "cells": {}, "interface": "none",
                           "loop_step": COARSE},
    "pfd":         {"title": "PFD", "cells": {"pfd_bhv": "pfd"}, "extra": PFD_GUESS,
                    "edits": [("Xpfd     ref fb up", "Xpfd     ref fb 0 up")],
                    "interface": "clear tied low, as the behavioural PFD has none"},
    "pump":        {"title": "charge pump", "cells": {"charge_pump_bhv": "charge_pump"}, "interface": "none"},
    "ota":         {"title": "OTA resistor and ripple capacitor", "cells": {"ota_resistor_bhv": "ota_resistor"},
                    "edits": [("Cripple  vctrl  0  {40f * cap_scale}\n", "")],
                    "interface": "none (the deck's ripple capacitor is removed, the cell holds its own)"},
    "sampler":     {"title": "sampler", "cells": {"sampler_bhv": "sampler"}, "interface": "none"},
    "dac":         {"title": "integral DAC, ring bias and ring",
                    "cells": {"integral_dac_bhv": "integral_dac", "ring_bias_bhv": "ring_bias", "ring_bhv": "ring"},
                    "edits": RING_EDITS, "extra": RING_EXTRA, "probe": True, "band": RING_BAND, "loop_step": COARSE,
                    "interface": "bias and ring bias out of standby, kit inverters on outp and outn; the behavioural "
                                 "ring cannot read a transistor ring bias, so this group carries the transistor ring"},
    "ring":        {"title": "ring bias and ring (4 ring stages)",
                    "cells": {"ring_bias_bhv": "ring_bias", "ring_bhv": "ring", "integral_dac_bhv": "integral_dac_scaled"},
                    "edits": RING_EDITS, "extra": RING_EXTRA, "probe": True, "band": RING_BAND, "loop_step": COARSE,
                    "interface": "behavioural DAC at the transistor DAC's LSB, bias and ring bias out of standby, "
                                 "kit inverters on outp and outn"},
    "divider":     {"title": "divider (div23 chain and div_ext)", "cells": {"divider_bhv": "divider"},
                    "probe": True, "loop_step": COARSE, "interface": "none"},
    "buffer":      {"title": "out_buffer", "cells": {"out_buffer_bhv": "out_buffer"}, "interface": "none"},
}


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise MeasureError(f"the deck holds {text.count(old)} copies of {what}, not one")
    return text.replace(old, new)


def set_param(text, name, value):
    pattern = rf"(?m)^\.param\s+{name}\s*=.*$"
    if len(re.findall(pattern, text)) != 1:
        raise MeasureError(f"the deck does not set .param {name} exactly once")
    return re.sub(pattern, f".param {name} = {value}", text)


def swap_deck(source, group, setup, stop, preset=None, ref_shift=0.0, probe=False, step=None):
    """loop_behavioural.sp with the group's blocks on transistors, the step
    after KSTEP cycles and the reference moved by ref_shift. A probe keeps
    the pump and the accumulator off."""
    spec = GROUPS[group]
    includes = [f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"', '.include "kit_cells.spice"',
                f'.include "{ROOT / "benches" / "behavioural.sp"}"', f'.include "{ROOT / "benches" / "swaps_blocks.sp"}"',
                f'.include "{ROOT / "cells" / "ring.sp"}"', f'.include "{ROOT / "cells" / "divider.sp"}"']
    text = replace_once(source, ".include behavioural.sp", "\n".join(includes), "the behavioural include")
    text = replace_once(text, "$ROOT/build/rtl/accumulator.vvp", str(setup["vvp"]), "the accumulator path")
    text = set_param(text, "ratio", RATIO)
    text = set_param(text, "kstep", KSTEP)
    text = set_param(text, "tstop", f"{stop:.6e}")
    text = set_param(text, "band", spec.get("band", 4))
    if preset is not None:
        text = set_param(text, "preset", int(preset))
    text = replace_once(text, "- 2 * period}", f"- 2 * period + {ref_shift:.6e}}}", "the reference delay")
    if step is not None:
        text = replace_once(text, ".tran 10p {tstop} 0 1p", f".tran 10p {{tstop}} 0 {step:.3e}", "the transient")

    for behavioural, cell in spec["cells"].items():
        text, count = re.subn(rf"\b{behavioural}\b", cell, text)
        if count != 1:
            raise MeasureError(f"{behavioural} is instantiated {count} times in the deck, not once")
    for old, new in spec.get("edits", []):
        text = replace_once(text, old, new, old.split()[0])
    # Without minbreak the runs with a transistor block ended in "timestep too
    # small" at the first fb edge, as the transistor loop bench did.
    text = replace_once(text, ".options method=trap", ".options method=trap minbreak=1e-14", "the options")
    extra = spec.get("extra", [])
    if probe:
        text = replace_once(text, "PWL(0 {vdd} {twake + 5n - 10p} {vdd} {twake + 5n} 0)", "{vdd}", "the pump enable")
        text = replace_once(text, "PWL(0 0 {twake + 5n} 0 {twake + 5n + 10p} {vdd})", "0", "the run control")
    if extra:
        text = replace_once(text, ".options method", "\n".join(extra + ["", ".options method"]), "the options")
    return f"gorelock loop swap {group}\n" + text.split("\n", 1)[1]


def step_time(ref_shift):
    """Time of the deck's switch to the late train. The first reference edge
    after it is the first late one."""
    tdelay = TWAKE + 0.25 / (RATIO * F_REF) + 11.5e-12 - 2 * PERIOD + ref_shift
    return tdelay + KSTEP * PERIOD + 3e-9


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def probe_figures(t, ref, fb, ring, vdd, start=PROBE_FROM):
    """First fb edge after wake less its nearest reference edge, and the ring
    frequency from its rising edges after `start`, of an open-loop probe."""
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(t, fb, vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > TWAKE]
    if fb_edges.size == 0 or ref_edges.size == 0:
        raise MeasureError("the probe has no fb edge after wake or no reference edge")
    ring_edges = measure.crossings(t, ring, vdd / 2, "rise")
    ring_edges = ring_edges[ring_edges > start]
    if ring_edges.size < 10:
        raise MeasureError(f"{ring_edges.size} ring edges in the probe's window")
    skew = float(measure.skew_per_cycle(fb_edges[:1], ref_edges)[0])
    return {"first_skew": -skew, "frequency": measure.frequency(ring_edges)}


def aligned_start(probe, preset, kdac, ratio=RATIO):
    """Preset for the target frequency and the reference shift that meets
    the first fb edge at that frequency."""
    target = ratio * F_REF
    code = int(round(preset + (target - probe["frequency"]) / kdac))
    if not 0 <= code <= 4095:
        raise MeasureError(f"the probe's frequency {probe['frequency'] / 1e9:.4f} GHz needs code {code}")
    return code, probe["first_skew"] + ratio * (1.0 / target - 1.0 / probe["frequency"])


def step_figures(t, ref, fb, ring, bits, vdd, t_step, preset, ratio=RATIO):
    """Lock, settling and code figures of a run with a phase step at t_step."""
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(t, fb, vdd / 2, "rise")
    ring_edges = measure.crossings(t, ring, vdd / 2, "rise")
    before = ref_edges[(ref_edges > T_CLOSED) & (ref_edges < t_step)]
    after = ref_edges[ref_edges > t_step]
    if before.size == 0 or after.size < 2 * FINAL + 1 or fb_edges.size == 0:
        raise MeasureError(f"{before.size} reference edges before the step and {after.size} after it, "
                           f"{fb_edges.size} fb edges")

    # The last reference edge is left out, as its fb edge can fall after the end.
    skews = measure.skew_per_cycle(after[:-1], fb_edges)
    final = skews[-FINAL:].mean()
    far = np.flatnonzero(np.abs(skews - final) > NEAR)
    settling = int(far[-1] + 1) if far.size else 0
    codes = measure.decode_code(t, bits, vdd / 2, np.concatenate([before, after[:-1]]) + PERIOD / 2)
    at_step = codes[before.size - 1]
    codes = codes[before.size:]
    held = measure.held_cycles(after, fb_edges, ring_edges, ratio, HELD_WINDOW)
    return {"skew_before_ps": float(np.mean(measure.skew_per_cycle(before, fb_edges))) * 1e12,
            "first_skew_ps": float(skews[0]) * 1e12,
            "phase_error_ps": float(final) * 1e12,
            "final_swing_ps": float(np.ptp(skews[-FINAL:])) * 1e12,
            "settled": bool(settling <= skews.size - FINAL),
            "settling_cycles": settling,
            "held_cycles": int(held),
            "locked": bool(held >= FINAL),
            "code_at_step": int(at_step),
            "code_travel_lsb": int(np.abs(codes - at_step).max()),
            "code_end": int(codes[-1]),
            "code_final_move_lsb": int(codes[-1] - codes[-FINAL - 1]),
            "preset": int(preset),
            "cycles_after_step": int(skews.size)}


# -----------------------------------------------------------------------------
# One group (run by signoff sim)
# -----------------------------------------------------------------------------

def setup_from_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not set: " + ", ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"])
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]), "folder": folder, "vvp": folder / "accumulator.vvp"}


def timed_run(setup, text, name, minutes):
    spice.run(text, setup["folder"], name, minutes=minutes, raw=True)
    return measure.read_raw(setup["folder"] / f"{name}.raw", ["time", "v(ref)", "v(fb)", "v(outp)"] + BITS)


# A probe is kept outside the run folder, which signoff sim empties, so that
# a group run again on the same probe deck need not repeat it.
def deck_digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def keep_probe(group, text, probe):
    PROBES.mkdir(parents=True, exist_ok=True)
    (PROBES / f"{group}.json").write_text(json.dumps({"deck": deck_digest(text), "probe": probe}) + "\n")


def cached_probe(group, text):
    path = PROBES / f"{group}.json"
    if not path.exists():
        return None
    kept = json.loads(path.read_text())
    return kept["probe"] if kept.get("deck") == deck_digest(text) else None


# The divider probe twice stopped with "timestep too small" at its stop time,
# after its last point had been written. Such a probe is kept, because its
# figures need no later point, and the report says so. A loop run never is.
def ended_at_stop(folder, name, stop, error):
    """The wave of a run that aborted at its stop time, or `error` again."""
    try:
        log = (Path(folder) / f"{name}.log").read_text(errors="replace")
    except OSError:
        raise error from None
    found = re.findall(r"Timestep too small; time = (\S+?),", log)
    if len(found) != 1 or abs(float(found[0]) - stop) > 1e-12:
        raise error
    wave = measure.read_raw(Path(folder) / f"{name}.raw", ["time", "v(ref)", "v(fb)", "v(outp)"] + BITS)
    if wave["time"][-1] < stop - 1e-12:
        raise error
    return wave


def run_group(group, minutes):
    setup = setup_from_environment()
    folder, vdd = setup["folder"], setup["vdd"]
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(setup["vvp"]), str(ROOT / "rtl" / "accumulator.sv")], check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"iverilog could not build the accumulator: {error}") from None
    netlist = Path(setup["netlist"]).read_text(errors="replace").lower()
    missing = [name for name in KIT_CELLS if f".subckt {name.lower()} " not in netlist]
    (folder / "kit_cells.spice").write_text(spice.kit_cells(missing) if missing else "")

    source, spec = DECK.read_text(), GROUPS[group]
    record = {"group": group, "commit": commit_of("HEAD"), "cells_commit": commit_of("HEAD", "cells"),
              "cells_clean": clean("cells", "benches/behavioural.sp", "benches/loop_behavioural.sp",
                                   "benches/swaps.py", "benches/swaps_blocks.sp", "rtl/accumulator.sv")}
    band = spec.get("band", 4)
    preset = int(np.floor((RATIO * F_REF / (1.9e9 * 1.2 ** band) - 1) / 1e-4 + 0.5))
    shift = 0.0
    stop = step_time(shift) + (spec.get("after", AFTER) + 0.5) * PERIOD + 1e-9
    try:
        if spec.get("probe"):
            first = RING_CODE if "ring" in spec["cells"].values() else None
            text = swap_deck(source, group, setup, PROBE_STOP, preset=first, probe=True)
            probe = cached_probe(group, text)
            if probe is None:
                try:
                    wave = timed_run(setup, text, "probe", minutes)
                except MeasureError as error:
                    wave = ended_at_stop(folder, "probe", PROBE_STOP, error)
                    stopped = True
                else:
                    stopped = False
                probe = probe_figures(wave["time"], wave["v(ref)"], wave["v(fb)"], wave["v(outp)"], vdd)
                probe["ended_at_stop"] = stopped
                keep_probe(group, text, probe)
            else:
                record["probe_reused"] = True
            record["probe"] = probe
            if first is None:
                shift = probe["first_skew"]
            else:
                preset, shift = aligned_start(probe, first, RING_KDAC)
            # A shift that would start the reference before time zero takes a
            # period more, so that the PULSE delay stays positive.
            if step_time(shift) - KSTEP * PERIOD - 3e-9 < 0:
                shift += PERIOD
            record["ref_shift_ps"] = shift * 1e12

        t_step = step_time(shift)
        stop = t_step + (spec.get("after", AFTER) + 0.5) * PERIOD + 1e-9
        text = swap_deck(source, group, setup, stop, preset=preset, ref_shift=shift, step=spec.get("loop_step"))
        wave = timed_run(setup, text, "loop", minutes)
        record |= step_figures(wave["time"], wave["v(ref)"], wave["v(fb)"], wave["v(outp)"],
                               [wave[name] for name in BITS], vdd, t_step, preset)
    except MeasureError as error:
        record["failure"] = str(error)
        record["preset"] = int(preset)
    record["cpu_s"] = spice.cpu_seconds()
    record["stop_ns"] = stop * 1e9
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    for name, value in record.items():
        if not isinstance(value, dict):
            print(f"{name} = {value}")
    if "failure" in record:
        raise MeasureError(record["failure"])


# -----------------------------------------------------------------------------
# Sequence and report
# -----------------------------------------------------------------------------

def commit_of(revision, path=None):
    command = ["git", "log", "-1", "--format=%h", revision] + (["--", path] if path else [])
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise MeasureError(f"git gave no commit for {path or revision}")
    return done.stdout.strip()


def clean(*paths):
    done = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError("git status failed")
    return not done.stdout.strip()


def write_config(groups, minutes):
    cells = ", ".join(f'"{name}"' for name in LEAF_CELLS)
    lines = ['include = "signoff/gorelock.limits.toml"', 'name = "swaps"', "",
             "[library]", f"cells     = [{cells}]", 'schematic = "cells/{cell}.sp"', ""]
    for group in groups:
        lines += ["[[bench]]", f'name    = "{group}"', f'command = "python3 benches/swaps.py --group {group}"',
                  f"cell    = [{cells}]", f"minutes = {2 * minutes}", ""]
    FOLDER.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines))


def simulate(group):
    """One group in its own output folder, because signoff sim empties the
    folder that it is given."""
    out = (FOLDER / "sim" / group).relative_to(ROOT)
    return subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), group, "--corner", CORNER,
                           "-j", "1", "--out", str(out)], cwd=ROOT).returncode


def record_path(group):
    return FOLDER / "sim" / group / "spec" / group / CORNER / RECORD


def header_vdd(folder):
    found = re.findall(r"(?m)^\.param vdd=(\S+)", (folder / "header.spice").read_text())
    if len(found) != 1:
        raise MeasureError(f"{folder / 'header.spice'} sets no single vdd")
    return float(found[0])


def remeasure(group):
    """The figures of a finished run measured again from its raw file."""
    path = record_path(group)
    record = json.loads(path.read_text())
    wave = measure.read_raw(path.parent / "loop.raw", ["time", "v(ref)", "v(fb)", "v(outp)"] + BITS)
    t_step = step_time(record.get("ref_shift_ps", 0.0) * 1e-12)
    record |= step_figures(wave["time"], wave["v(ref)"], wave["v(fb)"], wave["v(outp)"],
                           [wave[name] for name in BITS], header_vdd(path.parent), t_step, record["preset"])
    record.pop("cycles_to_5ps", None)
    path.write_text(json.dumps(record, indent=1) + "\n")


def same_deck(group, record):
    """Whether the deck of a finished run is the one this script makes now."""
    folder = record_path(group).parent
    setup = {"header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice"),
             "vvp": folder / "accumulator.vvp"}
    shift = record.get("ref_shift_ps", 0.0) * 1e-12
    stop = step_time(shift) + (GROUPS[group].get("after", AFTER) + 0.5) * PERIOD + 1e-9
    text = swap_deck(DECK.read_text(), group, setup, stop, preset=record["preset"], ref_shift=shift,
                     step=GROUPS[group].get("loop_step"))
    try:
        return text == (folder / "loop.sp").read_text()
    except OSError:
        return False


def load_records():
    records = {}
    for group in GROUPS:
        path = record_path(group)
        if path.exists():
            try:
                records[group] = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise MeasureError(f"{path}: {error}") from None
    return records


def yes(flag):
    return "yes" if flag else "no"


def report(records, command):
    bases = {}
    for name in ("behavioural", "behavioural_coarse"):
        if name in records and "failure" not in records[name]:
            bases[GROUPS[name].get("loop_step")] = records[name]
    if None not in bases:
        raise MeasureError("the all-behavioural run has no figures, so nothing can be compared")
    cells = sorted({record["cells_commit"] for record in records.values()})
    lines = ["# Block swaps of the loop at tt", "",
             f"Generated by {command}, from the runs recorded under build/swaps/sim, on the schematic.", "",
             "The behavioural loop of benches/loop_behavioural.sp is run first with every block behavioural,",
             "then once for each block group with that group alone on transistors (the cells of cells/)",
             "and the others behavioural. The accumulator is the RTL in d_cosim throughout.", "",
             "## 1 Run conditions", "",
             "Every run uses the conditions below.", "",
             "| Condition | Value |", "|---|---|",
             f"| corner | {CORNER} (0.7 V, 25 C) |",
             f"| ratio | {RATIO} (5.0 GHz from 250 MHz) |",
             f"| phase step | {STEP * 1e12:.0f} ps on the reference, after {KSTEP - 3} closed cycles |",
             f"| record after the step | {AFTER} reference cycles |",
             "| solver | trap, minbreak 0.01 ps, one thread, seed 1, largest step as in the table |", ""]
    current = commit_of("HEAD", "benches/swaps.py")
    stale = [GROUPS[group]["title"] for group, record in records.items() if not same_deck(group, record)]
    lines.append(f"Ratio 10 was not run, for CPU. Every run used the cells of commit {', '.join(cells)}. "
                 + ("The deck of every run is the one that this script makes at its commit "
                    f"{current}, and the figures are measured by that script." if not stale
                    else f"The decks of these runs differ from those of this script at {current}: "
                    + ", ".join(stale) + "."))
    lines += ["", "## 2 Results", "",
              f"The table gives one row for each run. The phase error is the mean skew (fb late positive) of the "
              f"last {FINAL} cycles. Settling is the count of cycles after the step until every later skew lies "
              f"within {NEAR * 1e12:g} ps of that mean, and the run has settled if at least {FINAL} cycles "
              f"remain after it. Holds lock means at least {FINAL} final cycles (the count is given) within "
              f"{HELD_WINDOW * 1e12:g} ps with exactly {RATIO} ring cycles each. "
              "Code travel is the largest move of the DAC code from its value at the step, and the last "
              f"move is its net change over the last {FINAL} cycles. "
              "The differences are against the all-behavioural run at the same largest step.", "",
              "| Transistor group | Largest step (ps) | Holds lock | Settled | Phase error (ps) | Settling (cycles) "
              "| Code travel (LSB) | Travel against behavioural (LSB) | Code move, last 10 cycles (LSB) | Preset | CPU (s) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    total = 0.0
    for group, spec in GROUPS.items():
        record = records.get(group)
        step = f"{spec.get('loop_step', 1e-12) * 1e12:g}"
        if record is None:
            reason = f": {spec['skip']}" if "skip" in spec else ""
            lines.append(f"| {spec['title']} | {'' if 'skip' in spec else step} | not run{reason} | | | | | | | | |")
            continue
        cpu = record["cpu_s"]
        total += cpu
        if "failure" in record:
            lines.append(f"| {spec['title']} | {step} | failed: {record['failure']} | | | | | | | {record['preset']} "
                         f"| {cpu:.0f} |")
            continue
        base = bases.get(spec.get("loop_step"))
        against = f"{record['code_travel_lsb'] - base['code_travel_lsb']:+d}" if base else "no reference"
        lines.append(f"| {spec['title']} | {step} | {yes(record['locked'])} ({record['held_cycles']}) "
                     f"| {yes(record['settled'])} "
                     f"| {record['phase_error_ps']:+.1f} | {record['settling_cycles']} "
                     f"| {record['code_travel_lsb']} | {against} | {record['code_final_move_lsb']:+d} "
                     f"| {record['preset']} | {cpu:.0f} |")
    reused = [GROUPS[group]["title"] for group, record in records.items() if record.get("probe_reused")]
    lines += ["", f"The runs in the table took {total:.0f} CPU seconds in all"
              + (f", not counting the probes of these groups, which were kept from earlier runs of the same "
                 f"probe deck: {', '.join(reused)}." if reused else "."), "",
              "## 3 Interfaces and starts", "",
              "Each group met its behavioural neighbours as listed below. A probe is an open-loop run "
              "(pump and accumulator off) that places the reference on the group's first fb edge.", "",
              "| Transistor group | Added interface | Probe | Reference shift (ps) | Skew before the step (ps) | Commit |",
              "|---|---|---|---|---|---|"]
    for group, spec in GROUPS.items():
        record = records.get(group)
        if record is None:
            lines.append(f"| {spec['title']} | {spec['interface']} | | | | |")
            continue
        probe = record.get("probe")
        probe_text = (f"{probe['frequency'] / 1e9:.4f} GHz, first fb {probe['first_skew'] * 1e12:+.1f} ps"
                      if probe else "none")
        if probe and probe.get("ended_at_stop"):
            probe_text += " (timestep too small at its stop time, after its last point)"
        shift = f"{record['ref_shift_ps']:+.1f}" if "ref_shift_ps" in record else "0"
        before = f"{record['skew_before_ps']:+.1f}" if "skew_before_ps" in record else ""
        lines.append(f"| {spec['title']} | {spec['interface']} | {probe_text} | {shift} | {before} "
                     f"| {record.get('commit', '')} |")
    RESULT.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--group", choices=list(GROUPS), help="run one group (called by signoff sim)")
    parser.add_argument("--groups", nargs="*", default=[name for name, spec in GROUPS.items() if "skip" not in spec],
                        help="groups of the sequence")
    parser.add_argument("--report", action="store_true", help="write the report from the runs in build/swaps")
    parser.add_argument("--remeasure", nargs="*", default=[], help="measure these finished runs again")
    parser.add_argument("--minutes", type=float, default=45, help="guard on one ngspice run")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()
    try:
        if arguments.group:
            run_group(arguments.group, arguments.minutes)
            return 0
        for group in arguments.remeasure:
            remeasure(group)
        if not arguments.report:
            write_config(arguments.groups, arguments.minutes)
            with ThreadPoolExecutor(arguments.jobs) as pool:
                list(pool.map(simulate, arguments.groups))
        report(load_records(), " ".join(["python3 benches/swaps.py"] + sys.argv[1:]))
    except MeasureError as error:
        print(f"swaps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# =============================================================================
# wire_blocks.py    wire loads doubled by block and by node
# =============================================================================
import argparse
import dataclasses
import json
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gorelock import fit, model, spice                  # noqa: E402
from gorelock.measure import MeasureError               # noqa: E402

BLOCKS   = ("ota_resistor", "charge_pump")
RATIOS   = (10, 20)
BENCH    = "wire_blocks"
CONFIG   = "signoff/gorelock.toml"
WORK     = Path("build/wire-blocks")
RESULT   = "wire_blocks.json"
REPORT   = Path("doc/results/wire_blocks.md")
WIRE_CAP = re.compile(r"(?i)^(C\S*\s+(\S+)\s+\S+\s+)\{\s*wire_cap\s*\}(\s*(?:\$.*)?)$")


# -----------------------------------------------------------------------------
# Netlist copies
# -----------------------------------------------------------------------------

def subcircuit_span(lines, cell):
    """(first, last) line index of the subcircuit `cell`, .subckt to .ends."""
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        if start is None and fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            start = index
        elif start is not None and fields[0].lower() == ".ends":
            return start, index
    if start is None:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    raise MeasureError(f"the subcircuit {cell} has no .ends")


def wire_nodes(netlist, cell):
    """Nodes of the {wire_cap} capacitors of `cell`, in netlist order."""
    lines = netlist.splitlines()
    first, last = subcircuit_span(lines, cell)
    nodes = []
    for line in lines[first + 1:last]:
        if "wire_cap" not in line.lower():
            continue
        match = WIRE_CAP.match(line.strip())
        if not match:
            raise MeasureError(f"{cell}: wire load in an unexpected form: {line.strip()}")
        if match.group(2) in nodes:
            raise MeasureError(f"{cell}: two wire loads on {match.group(2)}")
        nodes.append(match.group(2))
    if not nodes:
        raise MeasureError(f"{cell} has no wire loads")
    return nodes


def doubled(netlist, cell, nodes=None):
    """The netlist with the wire loads of `cell` on `nodes` (every node by
    default) at twice wire_cap, and every other line unchanged."""
    known = wire_nodes(netlist, cell)
    chosen = list(known) if nodes is None else list(nodes)
    unknown = [node for node in chosen if node not in known]
    if unknown:
        raise MeasureError(f"{cell} has no wire load on {', '.join(unknown)}")
    lines = netlist.splitlines(keepends=True)
    first, last = subcircuit_span([line.rstrip("\n") for line in lines], cell)
    for index in range(first + 1, last):
        match = WIRE_CAP.match(lines[index].strip())
        if match and match.group(2) in chosen:
            ending = "\n" if lines[index].endswith("\n") else ""
            lines[index] = f"{match.group(1)}{{2*wire_cap}}{match.group(3)}{ending}"
    return "".join(lines)


# -----------------------------------------------------------------------------
# Fits of one netlist copy
# -----------------------------------------------------------------------------

def variant_setup(setup, name, text):
    folder = Path(setup["folder"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(text)
    return dict(setup, folder=folder, netlist=str(path))


def loop_of(params, trims):
    figures = {}
    for ratio in RATIOS:
        found = model.loop_figures(params, ratio, trims[ratio])
        figures[f"bandwidth_n{ratio}_mhz"] = found["bandwidth_hz"] / 1e6
        figures[f"phase_margin_n{ratio}_deg"] = found["phase_margin_deg"]
    return figures


def block_figures(params, trims, pulse_error):
    figures = {"r_kohm": params.r_ohm / 1e3, "c_ripple_ff": params.c_ripple_f * 1e15,
               "icp_trim8_ua": params.icp[8] * 1e6, "pulse_error_pct": pulse_error}
    figures.update(loop_of(params, trims))
    return figures


def variant(setup, base, trims, name, text, with_pump):
    """Figures of the loop with the cheap fits redone on a netlist copy.
    The pump fit is DC, so it runs only where asked."""
    start = spice.cpu_seconds()
    local = variant_setup(setup, name, text)
    icp = base.icp
    if with_pump:
        icp, _, _ = fit.pump_fit(local)
    ota = fit.ota_fit(local)
    pulse_error, _ = fit.ota_pulse(local, icp, ota["r_ohm"])
    params = dataclasses.replace(base, icp=icp, r_ohm=ota["r_ohm"], r_linear=ota["r_linear"],
                                 c_ripple_f=ota["c_ripple_f"])
    figures = block_figures(params, trims, pulse_error)
    figures["cpu_s"] = spice.cpu_seconds() - start
    return figures


# -----------------------------------------------------------------------------
# Sweep under signoff
# -----------------------------------------------------------------------------

def setup_from_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not set: " + ", ".join(missing))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        wire = float(os.environ.get("SIGNOFF_WIRE_CAP", "1.5e-16"))
    except ValueError:
        raise MeasureError("SIGNOFF_VDD or SIGNOFF_WIRE_CAP is not a number") from None
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]), "vdd": vdd, "corner": os.environ["SIGNOFF_CORNER"],
            "temp": os.environ.get("SIGNOFF_TEMP", ""), "minutes": 20, "wire_cap": wire}


def sweep(blocks):
    setup = setup_from_environment()
    netlist = Path(setup["netlist"]).read_text()
    nodes = {block: wire_nodes(netlist, block) for block in blocks}

    # one full fit for the oscillator, sampler and divider
    start = spice.cpu_seconds()
    base = fit.fit_corner(setup, RATIOS)
    constants = model.rtl_constants()
    trims = {ratio: model.trim_code(base, ratio, constants)[0] for ratio in RATIOS}
    result = {"corner": setup["corner"], "vdd": setup["vdd"], "temp": setup["temp"],
              "wire_cap_f": setup["wire_cap"], "trims": trims,
              "base": dict(block_figures(base, trims, base.notes["ota_pulse_error_pct"]),
                           cpu_s=spice.cpu_seconds() - start),
              "blocks": {}}

    # each block, then its nodes one at a time
    for block in blocks:
        runs = {"all": variant(setup, base, trims, block, doubled(netlist, block), with_pump=True)}
        for node in nodes[block]:
            runs[node] = variant(setup, base, trims, f"{block}.{node}", doubled(netlist, block, [node]),
                                 with_pump=False)
        result["blocks"][block] = runs

    (Path(setup["folder"]) / RESULT).write_text(json.dumps(result, indent=1) + "\n")
    for name, value in result["base"].items():
        print(f"base_{name} = {value:.6g}")
    for block, runs in result["blocks"].items():
        for node, figures in runs.items():
            for name, value in figures.items():
                print(f"{block}_{node}_{name} = {value:.6g}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {spice.cpu_seconds() + own.ru_utime + own.ru_stime:.1f}")


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

COLUMNS = [("r_kohm", "R (Ohm)", 1e3, "{:+.1f}"),
           ("c_ripple_ff", "C ripple (aF)", 1e3, "{:+.1f}"),
           ("icp_trim8_ua", "Icp trim 8 (nA)", 1e3, "{:+.2f}"),
           ("pulse_error_pct", "pulse area error (%)", 1.0, "{:+.3f}"),
           ("bandwidth_n10_mhz", "bandwidth N 10 (kHz)", 1e3, "{:+.2f}"),
           ("bandwidth_n20_mhz", "bandwidth N 20 (kHz)", 1e3, "{:+.2f}"),
           ("phase_margin_n10_deg", "margin N 10 (mdeg)", 1e3, "{:+.1f}"),
           ("phase_margin_n20_deg", "margin N 20 (mdeg)", 1e3, "{:+.1f}")]
BASE_FORMAT = {"r_kohm": "{:.4f} kOhm", "c_ripple_ff": "{:.3f} fF", "icp_trim8_ua": "{:.4f} uA",
               "pulse_error_pct": "{:.3f} %", "bandwidth_n10_mhz": "{:.4f} MHz",
               "bandwidth_n20_mhz": "{:.4f} MHz", "phase_margin_n10_deg": "{:.3f} deg",
               "phase_margin_n20_deg": "{:.3f} deg"}
TITLES = {"ota_resistor": "OTA resistor", "charge_pump": "Charge pump"}


def figure(figures, name, where):
    value = figures.get(name)
    if not isinstance(value, (int, float)) or value != value:
        raise MeasureError(f"{where}: {name} is missing or not a number")
    return float(value)


def largest(runs, name):
    """The node whose doubling moves `name` furthest, and the move."""
    nodes = [node for node in runs if node != "all"]
    if not nodes:
        raise MeasureError("no single-node runs")
    return max(((node, runs[node][name]) for node in nodes), key=lambda item: abs(item[1]))


def changes(result):
    """Every block and node run as changes against the base run."""
    base = result.get("base")
    if not isinstance(base, dict) or not result.get("blocks"):
        raise MeasureError("the result has no base run or no blocks")
    moved = {}
    for block, runs in result["blocks"].items():
        if "all" not in runs:
            raise MeasureError(f"{block}: no run with every wire load doubled")
        moved[block] = {node: {name: (figure(figures, name, f"{block} {node}") - figure(base, name, "base")) * scale
                               for name, _, scale, _ in COLUMNS}
                        for node, figures in runs.items()}
    return moved


def report(result, command):
    moved = changes(result)
    base = result["base"]
    trims = {int(ratio): code for ratio, code in result["trims"].items()}
    wire = figure(result, "wire_cap_f", "result") * 1e15
    lines = [f"# Wire loads of the OTA resistor and charge pump doubled, {result['corner']}", "",
             f"Generated by `{command}` (benches/wire_blocks.py under signoff sim, schematic, "
             f"{result['corner']}, {result['vdd']:g} V, {result['temp']} C).", "",
             f"Each run doubles the wire loads of one block, or of one node of it, from {wire:.2f} fF "
             f"to {2 * wire:.2f} fF in a copy of the netlist, and every other wire load stays at {wire:.2f} fF. "
             "The pump fit, the OTA fit and the pump pulse into the OTA are redone on that copy. The loop "
             "figures then come from the model with the oscillator, sampler and divider of one full fit "
             f"at {result['corner']} and the trims {trims[10]} and {trims[20]} at "
             "ratios 10 and 20. The pump fit is a set of DC operating points, on which no capacitance bears, "
             "so it is redone for the whole pump only.", "",
             "The full fit at the normal wire loads gave the following base figures.", "",
             "| Figure | Base |", "|---|---|"]
    for name, title, _, _ in COLUMNS:
        lines.append(f"| {title.split(' (')[0]} | {BASE_FORMAT[name].format(figure(base, name, 'base'))} |")
    for block, runs in moved.items():
        lines += ["", f"## {TITLES.get(block, block)}", "",
                  f"The changes against the base when the wire loads of {block} are doubled are listed "
                  "below, for every node at once and then node by node.", "",
                  "| Doubled | " + " | ".join(title for _, title, _, _ in COLUMNS) + " |",
                  "|---" * (len(COLUMNS) + 1) + "|"]
        for node, values in runs.items():
            label = "every node" if node == "all" else node
            lines.append(f"| {label} | " + " | ".join(form.format(values[name]) for name, _, _, form in COLUMNS)
                         + " |")
        bandwidth_node, bandwidth = largest(runs, "bandwidth_n20_mhz")
        margin_node, margin = largest(runs, "phase_margin_n20_deg")
        lines += ["", f"The node that moves the bandwidth at ratio 20 furthest is {bandwidth_node} "
                  f"({bandwidth:+.2f} kHz), and the one that moves the margin furthest is {margin_node} "
                  f"({margin:+.1f} mdeg)."]
    cpu = sum(figure(figures, "cpu_s", block) for runs in result["blocks"].values() for figures in runs.values())
    lines += ["", f"The full fit took {figure(base, 'cpu_s', 'base'):.0f} s of ngspice CPU and the "
              f"{sum(len(runs) for runs in result['blocks'].values())} runs on netlist copies {cpu:.0f} s.", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Driver: a configuration of one bench, signoff sim, the report
# -----------------------------------------------------------------------------

def bench_config(blocks):
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    cells = next(bench["cell"] for bench in config["bench"] if bench["name"] == "model")
    library = config["library"]

    def strings(items):
        return "[" + ", ".join(f'"{item}"' for item in items) + "]"
    return "\n".join([
        f'# written by benches/wire_blocks.py from {CONFIG}',
        f'include = "{config["include"]}"', "",
        "[library]", f"cells     = {strings(library['cells'])}", f'schematic = "{library["schematic"]}"', "",
        "[[bench]]", f'name    = "{BENCH}"',
        f'command = "python3 benches/wire_blocks.py --blocks {",".join(blocks)}"',
        f"cell    = {strings(cells)}", "minutes = 60", ""])


def drive(arguments):
    command = "python3 benches/wire_blocks.py" + (f" --corner {arguments.corner}" if arguments.corner != "tt" else "")
    work = ROOT / WORK
    work.mkdir(parents=True, exist_ok=True)
    config = work / "wire_blocks.toml"
    config.write_text(bench_config(arguments.blocks))
    out = work / arguments.corner
    started = time.time()
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), BENCH, "--corner", arguments.corner,
                           "--out", str(out.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    (work / f"{arguments.corner}.txt").write_text(done.stdout + done.stderr)
    path = out / "spec" / BENCH / arguments.corner / RESULT
    if done.returncode != 0 or not path.exists():
        raise MeasureError(f"signoff sim failed (exit {done.returncode}); see {work / (arguments.corner + '.txt')}")
    result = json.loads(path.read_text())
    (ROOT / arguments.report).write_text(report(result, command))
    print(f"{arguments.report} written after {time.time() - started:.0f} s")


def main():
    parser = argparse.ArgumentParser(description="wire loads of one block doubled, then of one node at a time")
    parser.add_argument("--blocks", default=",".join(BLOCKS), help="subcircuits to sweep, comma-separated")
    parser.add_argument("--corner", default="tt", help="corner of the driver's signoff sim run")
    parser.add_argument("--report", type=Path, default=REPORT, help="report the driver writes")
    arguments = parser.parse_args()
    arguments.blocks = [item for item in arguments.blocks.split(",") if item]
    if not arguments.blocks:
        raise MeasureError("no block to sweep")
    if os.environ.get("SIGNOFF_DIR"):
        sweep(arguments.blocks)
    else:
        drive(arguments)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"wire_blocks: {error}")

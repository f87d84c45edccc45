#!/usr/bin/env python3
# =============================================================================
# model.py    model bench: block fits, trim, bandwidth and margin
# =============================================================================
import argparse
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gorelock import fit, model, noise, relock, spice   # noqa: E402
from gorelock.measure import MeasureError               # noqa: E402

PROP_CELLS    = ("charge_pump", "ota_resistor")

# Area estimate: a device is (nfin + 2) fin pitches tall and one contacted
# gate pitch wide for each 20 nm of length plus one, and placement doubles
# the sum. Capacitors are metal stacks at an assumed 2 fF/um2 and resistors
# an assumed 2 kOhm/um2. Nothing is drawn.
FIN_PITCH     = 0.027         # um
GATE_PITCH    = 0.054         # um
PLACEMENT     = 2.0
CAP_DENSITY   = 2.0           # fF/um2
RES_DENSITY   = 2.0           # kOhm/um2
SUFFIX        = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# -----------------------------------------------------------------------------
# Setup
# -----------------------------------------------------------------------------

def number(text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {text!r}")
    return value


def setup_from_environment(minutes):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not set: " + ", ".join(missing))
    setup = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
             "folder": Path(os.environ["SIGNOFF_DIR"]), "vdd": number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD"),
             "corner": os.environ["SIGNOFF_CORNER"], "minutes": minutes,
             "temp": os.environ.get("SIGNOFF_TEMP", "")}
    for name, key in (("SIGNOFF_WIRE_CAP", "wire_cap"), ("SIGNOFF_CAP_SCALE", "cap_scale")):
        if os.environ.get(name):
            setup[key] = number(os.environ[name], name)
    return setup


# -----------------------------------------------------------------------------
# Proportional path capacitance and area
# -----------------------------------------------------------------------------

NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumkg])?(?!\w)", re.IGNORECASE)


def value_of(text, parameters):
    """A SPICE value or {expression} of numbers with suffixes and parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    names = set(re.findall(r"[A-Za-z_]\w*", NUMBER.sub(" ", text)))
    if names - set(parameters):
        raise MeasureError(f"unknown parameter in {text!r}: {', '.join(sorted(names - set(parameters)))}")
    if re.search(r"[^\w\s.+\-*/()]", text):
        raise MeasureError(f"unreadable value {text!r}")

    def scaled(match):
        suffix = (match.group(2) or "").lower()
        return repr(float(match.group(1)) * SUFFIX.get(suffix, 1.0))
    expression = NUMBER.sub(scaled, text)
    try:
        return float(eval(expression, {"__builtins__": {}}, dict(parameters)))
    except (SyntaxError, TypeError, ZeroDivisionError):
        raise MeasureError(f"unreadable value {text!r}") from None


def subcircuit(netlist, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b", netlist)
    if not match:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    return re.sub(r"\n\+\s*", " ", match.group(0)).splitlines()


def proportional_path(netlist, parameters):
    """(total capacitance in F, estimated area in um2) of pump and OTA."""
    capacitance, area = 0.0, 0.0
    for cell in PROP_CELLS:
        for line in subcircuit(netlist, cell):
            line = re.sub(r"\s\$.*", "", line).strip()
            fields = line.split()
            if not fields or fields[0].startswith(("*", ".")):
                continue
            if fields[0][0] in "Cc":
                value = value_of(fields[3], parameters)
                capacitance += value
                if not fields[3].strip("{}").strip().lower().startswith("wire_cap"):
                    area += value * 1e15 / CAP_DENSITY
            elif fields[0][0] in "Rr":
                area += value_of(fields[3], parameters) / 1e3 / RES_DENSITY
            elif fields[0][0] in "Nn":
                sizes = dict(item.split("=", 1) for item in fields[6:] if "=" in item)
                try:
                    fins = int(sizes["nfin"])
                    length = value_of(sizes["l"], parameters) * 1e9
                except (KeyError, ValueError):
                    raise MeasureError(f"{cell}: device without nfin and l: {line}") from None
                area += PLACEMENT * (fins + 2) * FIN_PITCH * GATE_PITCH * (1 + length / 20)
    return capacitance, area


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="loop model bench")
    parser.add_argument("--record", type=Path, help="write the whole parameter set, every band measured")
    parser.add_argument("--constants", type=Path, default=ROOT / "rtl" / "gorelock_pkg.sv",
                        help="logic package that holds the trim law's constants")
    parser.add_argument("--ratios", default="10,20", help="ratios to fit, comma-separated")
    parser.add_argument("--minutes", type=float, default=20, help="time-out of one ngspice run")
    arguments = parser.parse_args()

    started = time.time()
    constants = model.rtl_constants(arguments.constants)
    setup = setup_from_environment(arguments.minutes)
    try:
        ratios = tuple(int(item) for item in arguments.ratios.split(","))
    except ValueError:
        raise MeasureError(f"garbled --ratios {arguments.ratios!r}") from None
    made_by = ""
    if arguments.record:
        made_by = (f"python3 benches/model.py --record {arguments.record} --ratios {arguments.ratios} under signoff "
                   f"sim at corner {setup['corner']} ({setup['vdd']:g} V, {setup['temp']} C)")
    params = fit.fit_corner(setup, ratios, record=arguments.record is not None, made_by=made_by)

    # trim and loop figures
    for ratio in ratios:
        trim, limit = model.trim_code(params, ratio, constants)
        figures = model.loop_figures(params, ratio, trim)
        half = model.loop_figures(params, ratio, trim, noise_s=params.sampler_noise_s / 2)
        print(f"trim_n{ratio} = {trim}")
        print(f"trim_limit_n{ratio} = {int(limit)}")
        print(f"gain_count_n{ratio} = {model.gain_count(params, ratio, constants)}")
        print(f"bandwidth_n{ratio}_mhz = {figures['bandwidth_hz'] / 1e6:.4f}")
        print(f"phase_margin_n{ratio}_deg = {figures['phase_margin_deg']:.3f}")
        print(f"phase_margin_half_noise_n{ratio}_deg = {half['phase_margin_deg']:.3f}")
        print(f"integral_zero_n{ratio}_mhz = {figures['integral_zero_hz'] / 1e6:.4f}")
        print(f"held_skew_per_lsb_n{ratio}_ps = {figures['held_skew_per_lsb_s'] * 1e12:.4f}")
        print(f"band_n{ratio} = {params.band[ratio]}")
        print(f"code_n{ratio} = {params.code[ratio]}")
        print(f"preset_error_n{ratio}_ppm = {params.notes['preset_error_ppm'][ratio]:.2f}")
        print(f"kv_n{ratio}_ghz_per_v = {params.kv[ratio] / 1e9:.5f}")
        print(f"kv_over_n_n{ratio}_mhz_per_v = {params.kv[ratio] / ratio / 1e6:.3f}")
        print(f"kdac_n{ratio}_khz_per_lsb = {params.kdac[ratio] / 1e3:.4f}")
        study = model.settling_study(params, ratio, trim, constants)
        print(f"start_gear_n{ratio} = {study['start_gear']}")
        print(f"settling_cycles_n{ratio} = {study['settling_cycles']}")
        print(f"settled_n{ratio} = {int(study['settled'])}")
        print(f"settled_skew_n{ratio}_ps = {study['final_skew_s'] * 1e12:.3f}")
    print(f"gain_target_here = {model.gain_target(params, constants, ratios)}")

    # wake and relock
    # The relock row holds at the default wire load only, so the wake runs
    # are left out at any other to save their CPU.
    if abs(setup.get("wire_cap", 0.15e-15) - 0.15e-15) > 1e-20:
        print("relock_skipped = 1")
    else:
        for name, value in relock.bench_figures(setup, params, constants, ratios).items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

    # fitted blocks
    notes = params.notes
    print(f"icp_trim0_ua = {params.icp[0] * 1e6:.4f}")
    print(f"icp_trim8_ua = {params.icp[8] * 1e6:.4f}")
    print(f"icp_trim15_ua = {params.icp[15] * 1e6:.4f}")
    print(f"icp_mismatch_trim8_pct = {200 * (notes['icp_up_a'][8] - notes['icp_down_a'][8]) / (notes['icp_up_a'][8] + notes['icp_down_a'][8]):.3f}")
    print(f"r_kohm = {params.r_ohm / 1e3:.4f}")
    print(f"r_dc_kohm = {notes['r_dc_ohm'] / 1e3:.4f}")
    print(f"ota_linear_mv = {model.Ota(params.r_linear, params.r_ohm).linear_range() * 1e3:.3f}")
    print(f"ota_pulse_error_pct = {notes['ota_pulse_error_pct']:.3f}")
    print(f"ota_pulse_charge_fc = {notes['ota_pulse_charge_c'] * 1e15:.4f}")
    print(f"c_ripple_ff = {params.c_ripple_f * 1e15:.4f}")
    print(f"sampler_offset_ps = {params.sampler_offset_s * 1e12:.4f}")
    print(f"sampler_clk_to_q_ps = {notes['sampler_clk_to_q_s'] * 1e12:.3f}")
    print(f"sampler_latency_cycles = {params.sampler_latency_cycles}")
    print(f"sampler_noise_ps = {params.sampler_noise_s * 1e12:.3f}")
    print(f"divider_delay_ps = {params.divider_delay_s * 1e12:.3f}")
    print(f"fb_high_periods = {params.fb_high_periods:.3f}")
    print(f"oscillator_tau_ns = {notes['oscillator_tau_s'] * 1e9:.4f}")

    # jitter estimate
    if noise.runs_at(setup):
        for name, value in noise.bench_figures(setup, params, constants):
            print(f"{name} = {value:.4f}")
    else:
        print("jitter_skipped = 1")

    # proportional path
    wire = setup.get("wire_cap", 0.15e-15)
    scale = setup.get("cap_scale", 1.0)
    netlist = Path(setup["netlist"]).read_text()
    capacitance, area = proportional_path(netlist, {"cap_scale": scale, "res_scale": 1.0, "wire_cap": wire})
    print(f"wire_cap_ff = {wire * 1e15:.4f}")
    print(f"prop_cap_ff = {capacitance * 1e15:.3f}")
    print(f"prop_area_est_um2 = {area:.3f}")

    if arguments.record:
        params.to_json(arguments.record)
        print("recorded = 1")
    for name, seconds in notes["cpu_s"].items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_python_s = {own.ru_utime + own.ru_stime:.1f}")
    print(f"cpu_s = {spice.cpu_seconds() + own.ru_utime + own.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")

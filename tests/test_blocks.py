# =============================================================================
# test_blocks.py    pump post script against made-up sweeps
# =============================================================================
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gorelock.measure import MeasureError

ROOT      = Path(__file__).resolve().parent.parent
PUMP_POST = ROOT / "benches" / "charge_pump_post.py"
VDD       = 0.7
UA        = 1e-6

spec = importlib.util.spec_from_file_location("charge_pump_post", PUMP_POST)
pump = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pump)


def write_sweep(path, volts, current, reference=UA):
    lines = [" v-sweep           i(vp)             i(viref)"]
    for v, i in zip(volts, current):
        lines.append(f" {v:.10e}  {i:.10e}  {reference:.10e}")
    path.write_text("\n".join(lines) + "\n")


def volts(center=VDD / 2):
    return np.round(np.arange(center - 0.1, center + 0.1 + 1e-9, 0.005), 6)


def write_run(folder, up=None, down=None, log="No. of Data Rows : 41\n"):
    """Ideal pump at every trim, with optional current functions of (v, trim)."""
    v = volts()
    for trim in pump.TRIMS:
        nominal = (8 + trim) * UA
        iup = up(v, trim) if up else np.full(v.shape, nominal)
        idn = down(v, trim) if down else np.full(v.shape, -nominal)
        write_sweep(folder / f"pump_up_{trim}.dat", v, iup)
        write_sweep(folder / f"pump_dn_{trim}.dat", v, idn)
    (folder / "run.log").write_text(log)


def run(folder, vdd=VDD, drop=()):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    for name in drop:
        env.pop(name, None)
    return subprocess.run([sys.executable, str(PUMP_POST)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(output):
    result = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# -----------------------------------------------------------------------------
# match_pct and gain_error_pct
# -----------------------------------------------------------------------------

def test_match_of_equal_currents_is_zero():
    v = volts()
    assert pump.match_pct(v, np.full(v.shape, 16 * UA), np.full(v.shape, -16 * UA), VDD / 2) == 0


def test_match_is_share_of_mean():
    v = volts()
    result = pump.match_pct(v, np.full(v.shape, 16.8 * UA), np.full(v.shape, -16 * UA), VDD / 2)
    assert result == pytest.approx(200 * 0.8 / 32.8)


@pytest.mark.parametrize("slope", [0.05, -0.05])
def test_match_takes_the_worst_end_in_either_order(slope):
    v = volts()
    up = 16 * UA * (1 + slope * (v - VDD / 2) / 0.1)
    down = np.full(v.shape, -16 * UA)
    expected = 200 * 0.8 / 31.2
    assert pump.match_pct(v, up, down, VDD / 2) == pytest.approx(expected, rel=1e-6)


def test_match_ignores_points_outside_the_range():
    v = np.round(np.arange(0.1, 0.6 + 1e-9, 0.005), 6)
    up = np.where(np.abs(v - VDD / 2) > 0.1 + 1e-9, 40 * UA, 16 * UA)
    assert pump.match_pct(v, up, np.full(v.shape, -16 * UA), VDD / 2) == 0


def test_match_fails_on_swapped_sign():
    v = volts()
    with pytest.raises(MeasureError, match="up current"):
        pump.match_pct(v, np.full(v.shape, -16 * UA), np.full(v.shape, 16 * UA), VDD / 2)


def test_match_fails_on_short_sweep():
    v = volts()[:-4]
    with pytest.raises(MeasureError, match="does not cover"):
        pump.match_pct(v, np.full(v.shape, 16 * UA), np.full(v.shape, -16 * UA), VDD / 2)


def test_gain_error_known_answers():
    assert pump.gain_error_pct(16 * UA, UA, 8) == pytest.approx(0)
    assert pump.gain_error_pct(32 * UA, UA, 8) == pytest.approx(100)
    assert pump.gain_error_pct(11.5 * UA, UA, 15) == pytest.approx(-50)


def test_gain_error_fails_without_reference():
    with pytest.raises(MeasureError):
        pump.gain_error_pct(16 * UA, 0.0, 8)


# -----------------------------------------------------------------------------
# whole script
# -----------------------------------------------------------------------------

def test_script_on_ideal_pump(tmp_path):
    write_run(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["iup8_ua"] == pytest.approx(16)
    assert values["idn15_ua"] == pytest.approx(23)
    assert values["iref_ua"] == pytest.approx(1)
    assert values["mismatch_pct"] == pytest.approx(0)
    assert values["gain_err_pct"] == pytest.approx(0)


@pytest.mark.parametrize("weak", [0, 15])
def test_script_reports_the_worst_trim(tmp_path, weak):
    def down(v, trim):
        scale = 0.9 if trim == weak else 1.0
        return np.full(v.shape, -(8 + trim) * UA * scale)
    write_run(tmp_path, down=down)
    values = figures(run(tmp_path).stdout)
    assert values[f"match{weak}_pct"] == pytest.approx(200 * 0.1 / 1.9)
    assert values["mismatch_pct"] == pytest.approx(200 * 0.1 / 1.9)
    assert values["gain_err_pct"] == pytest.approx(5)


def test_script_reads_currents_at_half_supply(tmp_path):
    write_run(tmp_path, up=lambda v, trim: (8 + trim) * UA * (1 + (v - 0.3)))
    values = figures(run(tmp_path).stdout)
    assert values["iup8_ua"] == pytest.approx(16 * 1.05)


def test_script_fails_on_missing_sweep(tmp_path):
    write_run(tmp_path)
    (tmp_path / "pump_dn_15.dat").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "pump_dn_15.dat" in result.stderr


def test_script_fails_on_garbled_sweep(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "pump_up_8.dat"
    path.write_text(path.read_text().replace("1.6000000000e-05", "1.6O00000000e-05", 1))
    assert run(tmp_path).returncode != 0


def test_script_fails_on_aborted_run(tmp_path):
    write_run(tmp_path, log="doAnalyses: TRAN:  Timestep too small\n")
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("vdd", ["", "0.7V", "-0.7"])
def test_script_fails_on_garbled_supply(tmp_path, vdd):
    write_run(tmp_path)
    assert run(tmp_path, vdd=vdd).returncode != 0


def test_script_fails_without_folder(tmp_path):
    write_run(tmp_path)
    assert run(tmp_path, drop=("SIGNOFF_DIR",)).returncode != 0


# =============================================================================
# Block record: crossings, reuse of the earlier record and the gain chain
# =============================================================================
sys.path.insert(0, str(ROOT / "benches"))

import blocks                                                                # noqa: E402

MET_ROW    = "row pump_match, met on the schematic: 1.3 % (at most 5) at tt\n"
MISSED_ROW = "row pump_match, missed on the schematic: 7.9 % (at most 5) at ss_rc_low\n"


def made_up(bench, where, figures=None, rows="", problems=None):
    result = blocks.Run(bench, where, ["signoff", "sim", bench], cpu=12.0, figures=figures or {},
                        problems=problems or [], commit="abc1234")
    result.rows, _ = blocks.read_output(rows)
    return result


def test_passives_crossings_are_corners_of_their_own():
    assert blocks.command_of("pump", "ss_rc_low", Path("x")) == [
        "signoff", "sim", "benches/blocks.toml", "pump", "--corner", "ss_rc_low", "--out", "x"]
    lines = blocks.conditions_table().splitlines()
    assert lines[7] == "| ss, passives 0.85 | ss | 0.665 | 125 | 0.85 | 0.15 |"
    assert lines[8] == "| ff, passives 1.15 | ff | 0.735 | -40 | 1.15 | 0.15 |"


def test_gain_command_carries_its_codes():
    command = blocks.command_of("vco_kv", "ff_hot", Path("x"), {"kv_low_band": 0, "kv_low_code": 2804})
    assert command[4:] == ["--corner", "ff", "--at", "temp=125", "--at", "vdd=0.665",
                           "--at", "kv_low_band=0", "--at", "kv_low_code=2804", "--out", "x"]


def test_every_leaf_block_at_every_crossing():
    for bench in ["bias", "pfd", "sampler", "divider", "ota", "pump", "vco", "vco_kv", "dac", "outbuf"]:
        assert set(blocks.CROSSINGS) <= set(blocks.PLAN[bench]), bench
    assert blocks.CROSSINGS == ["ss_cold", "ff_hot", "ss_rc_low", "ff_rc_high"]


# -----------------------------------------------------------------------------
# Earlier record
# -----------------------------------------------------------------------------

def round_trip(runs):
    return blocks.parse_record(blocks.record(runs, "abc1234"), "abc1234")


def full_plan(override=None):
    override = override or {}
    runs = []
    for bench in blocks.BENCHES:
        for where in blocks.PLAN[bench]:
            runs.append(override.get((bench, where)) or made_up(bench, where, {"x_ua": 1.0}))
    return runs


def test_record_read_back():
    pump = made_up("pump", "ss_rc_low", {"x_ua": (7.03, 9.219)}, MISSED_ROW)
    failed = made_up("ota", "ff_hot", {}, problems=["run.log: aborted"])
    read = round_trip(full_plan({("pump", "ss_rc_low"): pump, ("ota", "ff_hot"): failed}))
    again = read[("pump", "ss_rc_low")]
    assert again.reused and again.commit == "abc1234"
    assert again.figures == {"x_ua": (7.03, 9.219)}
    assert again.rows == {"pump_match": ("missed", "7.9 % (at most 5)")}
    assert again.missed == ["pump_match"]
    assert again.cpu == 12 and again.command == ["signoff", "sim", "pump"]
    assert read[("ota", "ff_hot")].failed
    assert read[("bias", "tt")].figures == {"x_ua": 1.0} and not read[("bias", "tt")].missed


def test_record_of_the_earlier_commit_reads_whole(monkeypatch):
    monkeypatch.setattr(blocks, "changed_since", lambda commit, paths: [])
    kept, stale = blocks.reused_runs()
    assert stale == []
    assert len(kept) == 6 * 5 + 3
    vco = kept[("vco", "ss")]
    assert vco.figures["fmin_ghz"] == pytest.approx(1.889)
    assert vco.rows["range_low"][0] == "met"
    assert kept[("pump", "ss_cold")].figures["mismatch_pct"] == pytest.approx(1.213)


def test_changed_bench_files_are_not_reused(monkeypatch):
    monkeypatch.setattr(blocks, "changed_since",
                        lambda commit, paths: ["benches/vco.sp"] if "benches/vco.sp" in paths else [])
    kept, stale = blocks.reused_runs()
    assert sorted(stale) == [("vco", "ff"), ("vco", "ss"), ("vco", "tt")]
    assert ("vco", "tt") not in kept and ("pump", "tt") in kept


@pytest.mark.parametrize("cell", ["4.2 GHz", "1.0 to", "abc"])
def test_garbled_record_cell_fails(cell):
    text = blocks.record(full_plan(), "abc1234")
    text = text.replace("| x_ua | 1 |", f"| x_ua | {cell} |", 1)
    with pytest.raises(MeasureError, match="unread cell"):
        blocks.parse_record(text, "abc1234")


def test_unknown_condition_in_record_fails():
    text = blocks.record(full_plan(), "abc1234").replace("| Figure | tt |", "| Figure | sf |", 1)
    with pytest.raises(MeasureError, match="unknown condition"):
        blocks.parse_record(text, "abc1234")


# -----------------------------------------------------------------------------
# Gain chain and saved runs
# -----------------------------------------------------------------------------

EDGES = {f"fband{band}_{edge}_ghz": value for band in range(8)
         for edge, value in (("lo", 1.5 + 0.5 * band), ("hi", 2.3 + 0.7 * band))}


def test_gain_run_takes_its_codes_from_the_vco_run(tmp_path):
    calls = []

    def runner(bench, where, out, settings=None):
        calls.append((bench, where, settings))
        return made_up(bench, where, EDGES if bench == "vco" else {"kv_low_ghz_per_v": 1.0})

    ring, gains = blocks.vco_chain("ss_rc_low", tmp_path, runner)
    assert [call[0] for call in calls] == ["vco", "vco_kv"]
    assert calls[1][2]["kv_low_band"] in range(8) and calls[1][2]["kv_high_code"] in range(4096)
    assert not gains.failed


def test_gain_run_without_band_edges_fails(tmp_path):
    def runner(bench, where, out, settings=None):
        return made_up(bench, where, {}, problems=["run.log: aborted"])

    ring, gains = blocks.vco_chain("ff_hot", tmp_path, runner)
    assert ring.failed and gains.failed
    assert "no gain run" in gains.problems[0]
    assert any("vco_kv" in line and "no gain run" in line for line in blocks.misses([ring, gains]))


def test_run_not_made_reads_as_failed(tmp_path):
    result = blocks.load("dac", "ss_cold", tmp_path)
    assert result.failed and "not run" in result.problems[0]


def test_gain_runs_from_the_fallback_when_the_vco_run_failed(tmp_path):
    calls = []
    # the ring at this condition runs at 0.8 times the fallback's edges
    scale = 0.8

    def runner(bench, where, out, settings=None, tag=""):
        calls.append((bench, settings, tag))
        if bench == "vco":
            return made_up(bench, where, {}, problems=["run.log: aborted"])
        figures = {}
        lo, hi = blocks_edges()
        for name in ("low", "high"):
            band, code = settings[f"kv_{name}_band"], settings[f"kv_{name}_code"]
            figures[f"kv_{name}_band"] = band
            figures[f"kv_{name}_code"] = code
            figures[f"kv_{name}_f_ghz"] = scale * (lo[band] + code / 4095 * (hi[band] - lo[band]))
        return made_up(bench, where, figures)

    corner = made_up("vco", "ff", EDGES)
    results = blocks.vco_chain("ff_rc_high", tmp_path, runner, fallback=corner)
    ring, first, gains = results
    assert ring.failed and not first.failed and not gains.failed
    assert calls[1] == ("vco_kv", blocks.kv_points(EDGES), "_first")
    assert calls[2][2] == ""
    assert gains.figures["kv_low_f_ghz"] == pytest.approx(2.5, rel=2e-3)
    assert gains.figures["kv_high_f_ghz"] == pytest.approx(5.0, rel=2e-3)
    assert "vco run at ff" in gains.note


def blocks_edges():
    return ([EDGES[f"fband{band}_lo_ghz"] for band in range(8)],
            [EDGES[f"fband{band}_hi_ghz"] for band in range(8)])


def test_no_gain_run_without_fallback(tmp_path):
    def runner(bench, where, out, settings=None, tag=""):
        return made_up(bench, where, {}, problems=["run.log: aborted"])

    ring, gains = blocks.vco_chain("ff_rc_high", tmp_path, runner)
    assert gains.failed and "no gain run" in gains.problems[0]


def test_command_bench_figures_from_its_log(tmp_path):
    folder = tmp_path / "dac_ss_cold" / "spec" / "dac" / "ss_temp_-40.0_vdd_0.665"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("dnl_worst_lsb = 0.14\nmonotonic = 1\n")
    assert blocks.figures_of(tmp_path / "dac_ss_cold") == {"dnl_worst_lsb": 0.14, "monotonic": 1.0}
    (folder / "run.log").write_text("dnl_worst_lsb = 0.2\n")
    with pytest.raises(MeasureError, match="found 2"):
        blocks.figures_of(tmp_path / "dac_ss_cold")

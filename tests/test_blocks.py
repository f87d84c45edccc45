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

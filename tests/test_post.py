# =============================================================================
# test_post.py    vco and out_buffer post scripts against made-up runs
# =============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT       = Path(__file__).resolve().parent.parent
VCO_POST   = ROOT / "benches" / "vco_post.py"
OUT_POST   = ROOT / "benches" / "out_buffer_post.py"
PERIOD_PS  = 250.0
VDD        = 0.7


def run(script, folder, vdd=VDD, cwd=ROOT, drop=()):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    for name in drop:
        env.pop(name, None)
    return subprocess.run([sys.executable, str(script)], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(output):
    result = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# -----------------------------------------------------------------------------
# vco_post
# -----------------------------------------------------------------------------

def band_log(lo, hi, skip=None, extra=""):
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 25.000000"]
    for band, (low, high) in enumerate(zip(lo, hi)):
        for end, value in (("lo", low), ("hi", high)):
            name = f"fband{band}_{end}_ghz"
            if name != skip:
                lines.append(f"{name:<20}=  {value:.6e}")
    text = "\n".join(lines) + "\n" + extra
    # ngspice batch runs with a control block print every measure twice
    return text + text


def bands():
    lo = [2.0 + 0.6 * band for band in range(8)]
    return lo, [value + 1.0 for value in lo]


def vco_folder(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return tmp_path


def test_vco_figures(tmp_path):
    lo, hi = bands()
    hi[5] = 5.9
    result = run(VCO_POST, vco_folder(tmp_path, band_log(lo, hi)))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx(
        {"fmin_ghz": 2.0, "fmax_ghz": 7.2, "overlap_min_pct": 100 * 0.3 / 0.9})


def test_vco_gap_reported_negative(tmp_path):
    lo, hi = bands()
    lo[1] += 0.5
    hi[1] += 0.5
    result = run(VCO_POST, vco_folder(tmp_path, band_log(lo, hi)))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["overlap_min_pct"] == pytest.approx(-10.0)


def test_vco_runs_from_any_folder(tmp_path):
    folder = vco_folder(tmp_path, band_log(*bands()))
    result = run(VCO_POST, folder, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["overlap_min_pct"] == pytest.approx(40.0)


@pytest.mark.parametrize("skip", ["fband0_lo_ghz", "fband7_hi_ghz", "fband4_lo_ghz"])
def test_vco_missing_figure_fails(tmp_path, skip):
    result = run(VCO_POST, vco_folder(tmp_path, band_log(*bands(), skip=skip)))
    assert result.returncode != 0
    assert f"{skip} is missing" in result.stderr
    assert result.stdout == ""


def test_vco_garbled_figure_fails(tmp_path):
    text = band_log(*bands(), skip="fband3_hi_ghz", extra="fband3_hi_ghz = 4.8.1\n")
    result = run(VCO_POST, vco_folder(tmp_path, text))
    assert result.returncode != 0
    assert "fband3_hi_ghz is garbled" in result.stderr


def test_vco_conflicting_figure_fails(tmp_path):
    text = band_log(*bands(), extra="fband2_lo_ghz = 3.3\n")
    result = run(VCO_POST, vco_folder(tmp_path, text))
    assert result.returncode != 0
    assert "twice" in result.stderr


def test_vco_bad_band_fails(tmp_path):
    lo, hi = bands()
    hi[6] = lo[6]
    result = run(VCO_POST, vco_folder(tmp_path, band_log(lo, hi)))
    assert result.returncode != 0
    assert "band 6" in result.stderr


def test_vco_aborted_run_fails(tmp_path):
    text = band_log(*bands(), extra="doAnalyses: TRAN:  Timestep too small\n")
    result = run(VCO_POST, vco_folder(tmp_path, text))
    assert result.returncode != 0
    assert "aborted" in result.stderr


def test_vco_no_log_fails(tmp_path):
    result = run(VCO_POST, tmp_path)
    assert result.returncode != 0
    assert "run.log" in result.stderr


def test_vco_no_folder_fails(tmp_path):
    result = run(VCO_POST, tmp_path, drop=["SIGNOFF_DIR"])
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# -----------------------------------------------------------------------------
# out_buffer_post
# -----------------------------------------------------------------------------

def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) + " " for row in table]
    path.write_text("\n".join(lines) + "\n")


def pulses(widths_ps, gap_ps=PERIOD_PS / 2, edge_ps=5.0, high=VDD):
    """Output pulses of the given widths at the 50 % level, separated by gaps."""
    t, v = [0.0], [0.0]
    start = 100.0
    for width in widths_ps:
        t += [start - edge_ps / 2, start + edge_ps / 2,
              start + width - edge_ps / 2, start + width + edge_ps / 2]
        v += [0.0, high, high, 0.0]
        start += width + gap_ps
    t.append(start)
    v.append(0.0)
    return np.array(t) * 1e-12, np.array(v)


def gate_file(folder, index, widths_ps, **options):
    t, out = pulses(widths_ps, **options)
    columns = {"time": t, "v(out)": out, "v(in)": np.full(t.size, 0.35),
               "v(gate)": np.full(t.size, VDD)}
    write_wrdata(folder / f"gate_{index:02d}.dat", columns)


def buffer_folder(tmp_path, files=12, log=f"period_ps = {PERIOD_PS}\n"):
    (tmp_path / "run.log").write_text(log)
    for index in range(files):
        gate_file(tmp_path, index, [125.0, 125.0, 125.0])
    return tmp_path


def test_buffer_figures(tmp_path):
    folder = buffer_folder(tmp_path)
    gate_file(folder, 3, [125.0, 110.0, 125.0])
    gate_file(folder, 9, [125.0, 125.0, 120.0, 125.0])
    result = run(OUT_POST, folder)
    assert result.returncode == 0, result.stderr
    # every file holds its pulses and the gaps between them
    assert figures(result.stdout) == pytest.approx(
        {"min_pulse_pct": 100 * 110.0 / PERIOD_PS, "pulses_checked": 11 * 5 + 7})


def test_buffer_short_low_pulse_counts(tmp_path):
    folder = buffer_folder(tmp_path)
    gate_file(folder, 0, [125.0, 125.0], gap_ps=80.0)
    result = run(OUT_POST, folder, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["min_pulse_pct"] == pytest.approx(100 * 80.0 / PERIOD_PS)


def test_buffer_threshold_is_half_vdd(tmp_path):
    folder = buffer_folder(tmp_path)
    t, out = pulses([125.0, 125.0])
    t = np.append(t, np.array([700.0, 705.0, 745.0, 750.0]) * 1e-12)
    out = np.append(out, [0.0, 0.4, 0.4, 0.0])
    columns = {"time": t, "v(out)": out, "v(in)": np.zeros(t.size), "v(gate)": np.zeros(t.size)}
    write_wrdata(folder / "gate_00.dat", columns)

    runt = 50.0 - 10.0 * 0.35 / 0.4
    result = run(OUT_POST, folder, vdd=0.7)
    assert figures(result.stdout)["min_pulse_pct"] == pytest.approx(100 * runt / PERIOD_PS)
    result = run(OUT_POST, folder, vdd=0.9)
    assert figures(result.stdout)["min_pulse_pct"] > 40


def test_buffer_too_few_files_fails(tmp_path):
    result = run(OUT_POST, buffer_folder(tmp_path, files=9))
    assert result.returncode != 0
    assert "9 gate_*.dat" in result.stderr


def test_buffer_no_period_fails(tmp_path):
    result = run(OUT_POST, buffer_folder(tmp_path, log="period = 250\n"))
    assert result.returncode != 0
    assert "period_ps is missing" in result.stderr


def test_buffer_no_vdd_fails(tmp_path):
    folder = buffer_folder(tmp_path)
    result = run(OUT_POST, folder, drop=["SIGNOFF_VDD"])
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
    result = run(OUT_POST, folder, vdd="low")
    assert result.returncode != 0


def test_buffer_no_folder_fails(tmp_path):
    result = run(OUT_POST, tmp_path, drop=["SIGNOFF_DIR"])
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_buffer_missing_column_fails(tmp_path):
    folder = buffer_folder(tmp_path)
    t, out = pulses([125.0])
    write_wrdata(folder / "gate_05.dat", {"time": t, "v(out)": out, "v(in)": out})
    result = run(OUT_POST, folder)
    assert result.returncode != 0
    assert "gate_05.dat: no column v(gate)" in result.stderr


def test_buffer_garbled_file_fails(tmp_path):
    folder = buffer_folder(tmp_path)
    with open(folder / "gate_07.dat", "a") as stream:
        stream.write(" 1.0e-09 0.7\n")
    result = run(OUT_POST, folder)
    assert result.returncode != 0
    assert "gate_07.dat" in result.stderr


def test_buffer_file_without_pulse_fails(tmp_path):
    folder = buffer_folder(tmp_path)
    t = np.array([0.0, 1e-9])
    flat = np.zeros(2)
    write_wrdata(folder / "gate_11.dat", {"time": t, "v(out)": flat, "v(in)": flat, "v(gate)": flat})
    result = run(OUT_POST, folder)
    assert result.returncode != 0
    assert "gate_11.dat: no complete output pulse" in result.stderr

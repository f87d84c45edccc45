# =============================================================================
# test_vco_kv.py    band choice and gain of the vco_kv bench
# =============================================================================
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gorelock.measure import MeasureError
from gorelock.vco_gain import band_edges, kv_figures, kv_points, nearest_code, rescaled_points

ROOT    = Path(__file__).resolve().parent.parent
KV_POST = ROOT / "benches" / "vco_kv_post.py"
VDD     = 0.7
STEP    = 2e-12
LO      = [1.5, 1.8, 2.1, 2.5, 3.0, 3.5, 4.2, 5.0]
HI      = [2.2, 2.6, 3.0, 3.6, 4.3, 5.1, 6.0, 7.0]


def band_figures(lo=LO, hi=HI):
    figures = {}
    for band in range(8):
        figures[f"fband{band}_lo_ghz"] = lo[band]
        figures[f"fband{band}_hi_ghz"] = hi[band]
    return figures


# -----------------------------------------------------------------------------
# Band and code
# -----------------------------------------------------------------------------

def test_code_inside_one_band():
    lo, hi = [1.0, 3.0], [2.0, 4.0]
    assert nearest_code(lo, hi, 1.25) == (0, round(4095 * 0.25))
    assert nearest_code(lo, hi, 3.75) == (1, round(4095 * 0.75))


@pytest.mark.parametrize("swap", [False, True])
def test_band_that_holds_the_target_furthest_from_its_edges(swap):
    # 2.5 GHz sits 20 % into the first band's span and 50 % into the second's
    lo, hi = [2.3, 2.0], [3.3, 3.0]
    if swap:
        lo, hi = lo[::-1], hi[::-1]
    band, code = nearest_code(lo, hi, 2.5)
    assert band == (0 if swap else 1)
    assert code == round(4095 * 0.5)


@pytest.mark.parametrize("target, expected", [(0.5, (0, 0)), (9.0, (1, 4095)), (2.7, (1, 0)), (2.1, (0, 4095))])
def test_nearest_edge_when_no_band_holds_the_target(target, expected):
    assert nearest_code([1.0, 3.0], [2.0, 4.0], target) == expected


def test_points_of_a_vco_run():
    settings = kv_points(band_figures())
    # 2.5 GHz: bands 1 to 3 hold it, band 2 in its middle third
    assert settings["kv_low_band"] == 2 and settings["kv_low_code"] == round(4095 * 0.4 / 0.9)
    # 5.0 GHz: bands 5 to 7, band 6 (0.8 of 1.8) against band 5 (0.1 of 1.6)
    assert settings["kv_high_band"] == 6 and settings["kv_high_code"] == round(4095 * 0.8 / 1.8)


@pytest.mark.parametrize("name, value", [("fband3_hi_ghz", None), ("fband0_lo_ghz", float("nan")),
                                          ("fband5_lo_ghz", (4.0, 4.1)), ("fband7_hi_ghz", "7.0"),
                                          ("fband2_lo_ghz", -1.0)])
def test_garbled_or_missing_edge_fails(name, value):
    figures = band_figures()
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(MeasureError, match=name):
        band_edges(figures)


def test_swapped_band_edges_fail():
    figures = band_figures()
    figures["fband4_lo_ghz"], figures["fband4_hi_ghz"] = HI[4], LO[4]
    with pytest.raises(MeasureError, match="band 4"):
        kv_points(figures)


# -----------------------------------------------------------------------------
# Gain
# -----------------------------------------------------------------------------

def test_gain_known_answer():
    result = kv_figures("low", 2.5 - 0.06 * 1.0, 2.5, 2.5 + 0.06 * 1.4)
    assert result["kv_low_ghz_per_v"] == pytest.approx(1.2)
    assert result["kv_low_down_ghz_per_v"] == pytest.approx(1.0)
    assert result["kv_low_up_ghz_per_v"] == pytest.approx(1.4)
    assert result["kv_low_per_v"] == pytest.approx(1.2 / 2.5)
    assert result["kv_low_f_ghz"] == 2.5


def test_gain_with_swapped_offsets_fails():
    with pytest.raises(MeasureError, match="does not speed up"):
        kv_figures("high", 5.1, 5.0, 4.9)


@pytest.mark.parametrize("values", [(0.0, 2.5, 2.6), (2.4, math.nan, 2.6), (2.4, 2.5, None)])
def test_gain_of_garbled_frequencies_fails(values):
    with pytest.raises(MeasureError):
        kv_figures("low", *values)


# -----------------------------------------------------------------------------
# Post script on made-up runs
# -----------------------------------------------------------------------------

def kv_wave(band, rest_ghz, kv_ghz_per_v, vdd=VDD, window=2.0e-9, decoded=None):
    """Columns of a made-up vco_kv run: vctrl 60 mV below vdd/2, then at it,
    then 60 mV above, each after the deck's settling time."""
    up1 = 2.4e-9 + window
    up2 = up1 + 2e-9 + window
    t = np.arange(0.0, up2 + 2e-9 + window, STEP)
    vstep = vdd / 2 + np.where(t < up1, -0.06, np.where(t < up2, 0.0, 0.06))
    freq = 1e9 * (rest_ghz + kv_ghz_per_v * (vstep - vdd / 2))
    phase = np.concatenate([[0.0], np.cumsum(freq[:-1] * STEP)])
    columns = {"time": t, "v(outp)": vdd / 2 + 0.3 * np.sin(2 * np.pi * phase - 0.3)}
    shown = band if decoded is None else decoded
    for bit, name in zip((2, 1, 0), ("v(band2)", "v(band1)", "v(band0)")):
        level = (shown >> bit & 1) * vdd
        columns[name] = level * np.clip((t - 10e-12) / 10e-12, 0.0, 1.0)
    columns["v(vstep)"] = vstep
    columns["v(isum)"] = np.full(t.size, 0.43)
    columns["v(vref)"] = np.full(t.size, vdd / 2)
    columns["i(vdd)"] = np.full(t.size, -1e-3)
    return columns


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) + " " for row in table]
    path.write_text("\n".join(lines) + "\n")


SETTINGS = {"SIGNOFF_KV_LOW_BAND": "2", "SIGNOFF_KV_LOW_CODE": "1820",
            "SIGNOFF_KV_HIGH_BAND": "6", "SIGNOFF_KV_HIGH_CODE": "1600"}


def kv_folder(tmp_path, low=None, high=None, log="Doing analysis at TEMP = 25.000000\n"):
    (tmp_path / "run.log").write_text(log)
    if low is not False:
        write_wrdata(tmp_path / "vco_kv_low.dat", low or kv_wave(2, 2.5, 1.0))
    if high is not False:
        write_wrdata(tmp_path / "vco_kv_high.dat", high or kv_wave(6, 5.0, 2.0, window=1.2e-9))
    return tmp_path


def run_post(folder, settings=None, drop=()):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), **(settings or SETTINGS))
    for name in drop:
        env.pop(name, None)
    return subprocess.run([sys.executable, str(KV_POST)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def printed(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_post_known_gains(tmp_path):
    result = run_post(kv_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["kv_low_band"] == 2 and values["kv_low_code"] == 1820
    assert values["kv_low_f_ghz"] == pytest.approx(2.5, rel=1e-3)
    assert values["kv_low_ghz_per_v"] == pytest.approx(1.0, rel=0.02)
    assert values["kv_high_f_ghz"] == pytest.approx(5.0, rel=1e-3)
    assert values["kv_high_ghz_per_v"] == pytest.approx(2.0, rel=0.02)
    assert values["kv_high_vref_v"] == pytest.approx(VDD / 2)


def test_post_falling_gain_fails(tmp_path):
    folder = kv_folder(tmp_path, high=kv_wave(6, 5.0, -2.0, window=1.2e-9))
    result = run_post(folder)
    assert result.returncode != 0 and "does not speed up" in result.stderr


def test_post_other_band_fails(tmp_path):
    folder = kv_folder(tmp_path, low=kv_wave(2, 2.5, 1.0, decoded=3))
    result = run_post(folder)
    assert result.returncode != 0 and "band 3" in result.stderr


def test_post_missing_run_fails(tmp_path):
    result = run_post(kv_folder(tmp_path, high=False))
    assert result.returncode != 0 and "vco_kv_high.dat" in result.stderr


def test_post_aborted_run_fails(tmp_path):
    result = run_post(kv_folder(tmp_path, log="doAnalyses: TRAN:  Timestep too small\n"))
    assert result.returncode != 0


@pytest.mark.parametrize("drop", ["SIGNOFF_KV_HIGH_CODE", "SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_post_without_setting_fails(tmp_path, drop):
    assert run_post(kv_folder(tmp_path), drop=(drop,)).returncode != 0


@pytest.mark.parametrize("value", ["2.5", "8", "x"])
def test_post_garbled_band_fails(tmp_path, value):
    result = run_post(kv_folder(tmp_path), settings={**SETTINGS, "SIGNOFF_KV_LOW_BAND": value})
    assert result.returncode != 0 and "SIGNOFF_KV_LOW_BAND" in result.stderr


# -----------------------------------------------------------------------------
# Second choice after a first gain run
# -----------------------------------------------------------------------------

def test_rescaled_points_reach_the_targets():
    first = {"kv_low_band": 2, "kv_low_code": 1820, "kv_low_f_ghz": 0.8 * (2.1 + 1820 / 4095 * 0.9),
             "kv_high_band": 6, "kv_high_code": 1820, "kv_high_f_ghz": 0.9 * (4.2 + 1820 / 4095 * 1.8)}
    settings = rescaled_points(band_figures(), first)
    lo, hi = LO, HI
    low = 0.8 * (lo[settings["kv_low_band"]] + settings["kv_low_code"] / 4095
                 * (hi[settings["kv_low_band"]] - lo[settings["kv_low_band"]]))
    high = 0.9 * (lo[settings["kv_high_band"]] + settings["kv_high_code"] / 4095
                  * (hi[settings["kv_high_band"]] - lo[settings["kv_high_band"]]))
    assert low == pytest.approx(2.5, rel=1e-3)
    assert high == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("drop", ["kv_low_f_ghz", "kv_high_band"])
def test_rescaled_points_without_a_first_figure_fail(drop):
    first = {"kv_low_band": 2, "kv_low_code": 100, "kv_low_f_ghz": 2.0,
             "kv_high_band": 6, "kv_high_code": 100, "kv_high_f_ghz": 4.0}
    del first[drop]
    with pytest.raises(MeasureError, match="first gain run"):
        rescaled_points(band_figures(), first)

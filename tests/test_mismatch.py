# =============================================================================
# test_mismatch.py    threshold sigma and seeded delvtrand draws
# =============================================================================
import re

import numpy as np
import pytest

from gorelock import mismatch
from gorelock.measure import MeasureError

NETLIST = """* cells
.subckt latch a b y vdd vss
NM0 y a vss vss nmos_rvt l=2e-08 nfin=2 $x=0.071 $y=0.027
NM1 y b vdd vdd pmos_rvt l=2e-08 nfin=1 $x=0.125 $y=0.216
Cc1 y vss 0.01f $X=0.1
.ends latch

.subckt sampler ref fb early vdd vss
Nin1 xp fb tail vss nmos_lvt l=20n nfin=8
Nin2 xn ref tail vss nmos_lvt l=20n nfin=8
Cw1 tail vss {wire_cap}
Xsr1 vss vdd op earlyb early latch
Xsr2 vss vdd on early earlyb latch
.ends sampler

.subckt pfd ref fb up dn vdd vss
Nra ra rst vdd vdd pmos_lvt l=0.04u nfin=2
.ends pfd
"""


def draws(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


# -----------------------------------------------------------------------------
# sigma
# -----------------------------------------------------------------------------

def test_sigma_of_known_devices():
    assert mismatch.threshold_sigma(1, 20e-9) == pytest.approx(29e-3, rel=1e-9)
    assert mismatch.threshold_sigma(8, 20e-9) == pytest.approx(10.253e-3, rel=1e-4)
    assert mismatch.threshold_sigma(12, 600e-9) == pytest.approx(1.528e-3, rel=1e-3)


def test_sigma_catches_a_factor_of_two():
    # four times the area halves the sigma, not quarters it
    assert mismatch.threshold_sigma(4, 20e-9) == pytest.approx(14.5e-3, rel=1e-6)
    assert mismatch.threshold_sigma(1, 80e-9) == pytest.approx(14.5e-3, rel=1e-6)


def test_sigma_refuses_no_device():
    with pytest.raises(MeasureError):
        mismatch.threshold_sigma(0, 20e-9)


@pytest.mark.parametrize("line, value", [
    ("N1 d g s b nmos_lvt l=20n nfin=2", 20e-9),
    ("N1 d g s b nmos_lvt L=2e-08 nfin=2", 20e-9),
    ("N1 d g s b nmos_lvt l=0.6u nfin=2", 600e-9),
    ("N1 d g s b nmos_lvt nfin=2 l=800n", 800e-9),
])
def test_length_forms(line, value):
    assert mismatch.length(line) == pytest.approx(value)


# -----------------------------------------------------------------------------
# draws
# -----------------------------------------------------------------------------

def test_same_seed_same_draw():
    first = mismatch.with_mismatch(NETLIST, 5, ("sampler", "pfd"))
    assert first == mismatch.with_mismatch(NETLIST, 5, ("sampler", "pfd"))
    assert first != mismatch.with_mismatch(NETLIST, 6, ("sampler", "pfd"))


def test_first_draw_is_the_generator_value():
    text = mismatch.with_mismatch(NETLIST, 11, ("pfd",))
    expected = np.random.default_rng(11).normal(0.0, mismatch.threshold_sigma(2, 40e-9))
    assert draws(text) == [pytest.approx(expected, rel=1e-6)]


def test_every_transistor_and_kit_copy_drawn():
    text = mismatch.with_mismatch(NETLIST, 3, ("sampler", "pfd"))
    body = mismatch.subckt(text, "sampler")
    assert len(draws(body)) == 2
    assert "Xsr1 vss vdd op earlyb early latch__sampler_xsr1" in body
    assert "Xsr2 vss vdd on early earlyb latch__sampler_xsr2" in body
    one, two = (mismatch.subckt(text, f"latch__sampler_xsr{n}") for n in (1, 2))
    assert len(draws(one)) == 2 and draws(one) != draws(two)
    assert one.rstrip().endswith(".ends latch__sampler_xsr1")
    # comments stay after the parameter, and the shared cell stays nominal
    assert re.search(r"nfin=2 delvtrand=\S+ \$x=0.071", one)
    assert "delvtrand" not in mismatch.subckt(text, "latch")
    assert len(draws(mismatch.subckt(text, "pfd"))) == 1
    assert "Cw1 tail vss {wire_cap}" in text


def test_sigma_of_the_draws():
    small = ".subckt pfd a\nNs a g 0 0 nmos_lvt l=20n nfin=1\n.ends\n"
    big = ".subckt pfd a\nNb a g 0 0 nmos_lvt l=800n nfin=30\n.ends\n"
    small_values = [draws(mismatch.with_mismatch(small, seed, ("pfd",)))[0] for seed in range(400)]
    big_values = [draws(mismatch.with_mismatch(big, seed, ("pfd",)))[0] for seed in range(400)]
    assert np.std(small_values) == pytest.approx(29e-3, rel=0.15)
    assert np.std(big_values) == pytest.approx(mismatch.threshold_sigma(30, 800e-9), rel=0.15)


def test_default_cell_is_the_dac():
    text = ".subckt integral_dac a\nNs a g 0 0 nmos_lvt l=600n nfin=12\n.ends integral_dac\n"
    expected = np.random.default_rng(1).normal(0.0, mismatch.threshold_sigma(12, 600e-9))
    assert draws(mismatch.with_mismatch(text, 1)) == [pytest.approx(expected, rel=1e-6)]


@pytest.mark.parametrize("line, message", [
    ("Nb a g 0 0 nmos_lvt nfin=30", "no length"),
    ("Nb a g 0 0 nmos_lvt l=20n", "no fin count"),
    ("Nb a g 0 0 nmos_lvt l=20n nfin=two", "no fin count"),
    ("Nb a g 0 0 nmos_lvt l=twenty nfin=2", "no length"),
])
def test_garbled_device_line_raises(line, message):
    with pytest.raises(MeasureError, match=message):
        mismatch.with_mismatch(f".subckt pfd a\n{line}\n.ends\n", 1, ("pfd",))


def test_missing_cell_raises():
    with pytest.raises(MeasureError, match="no charge_pump"):
        mismatch.with_mismatch(NETLIST, 1, ("sampler", "charge_pump"))

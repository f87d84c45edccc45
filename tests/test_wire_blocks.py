# =============================================================================
# test_wire_blocks.py    netlist copies and report of the wire sweep
# =============================================================================
import copy
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import wire_blocks                                      # noqa: E402
from gorelock.measure import MeasureError               # noqa: E402

NETLIST = """* cells
.subckt ota_resistor vref out en ibias vdd vss
Nin1 mirror g1 s1 vss nmos_lvt l=60n nfin=4
Cripple out   vss    {40f*cap_scale}
Cw1    tail   vss  {wire_cap}
Cw2    out    vss  {wire_cap}
.ends ota_resistor

.subckt charge_pump up upb dn dnb trim3 trim2 trim1 trim0 en ibias out vdd vss
Cw1   pd     vss  {wire_cap}
Cw2   out    vss  {wire_cap}
.ends
"""


# -----------------------------------------------------------------------------
# Netlist copies
# -----------------------------------------------------------------------------

def test_nodes_of_one_block():
    assert wire_blocks.wire_nodes(NETLIST, "ota_resistor") == ["tail", "out"]
    assert wire_blocks.wire_nodes(NETLIST, "charge_pump") == ["pd", "out"]


def test_one_node_doubled():
    text = wire_blocks.doubled(NETLIST, "charge_pump", ["out"])
    changed = [(old, new) for old, new in zip(NETLIST.splitlines(), text.splitlines()) if old != new]
    assert changed == [("Cw2   out    vss  {wire_cap}", "Cw2   out    vss  {2*wire_cap}")]
    assert text.count("\n") == NETLIST.count("\n")


def test_whole_block_doubled():
    text = wire_blocks.doubled(NETLIST, "ota_resistor")
    assert text.count("{2*wire_cap}") == 2
    assert "Cw2    out    vss  {2*wire_cap}" in text
    assert "Cw2   out    vss  {wire_cap}" in text
    assert "{40f*cap_scale}" in text


def test_unknown_node():
    with pytest.raises(MeasureError, match="no wire load on pd"):
        wire_blocks.doubled(NETLIST, "ota_resistor", ["pd"])


def test_missing_block():
    with pytest.raises(MeasureError, match="no subcircuit ring_bias"):
        wire_blocks.wire_nodes(NETLIST, "ring_bias")


def test_wire_load_in_other_form():
    text = NETLIST.replace("Cw1    tail   vss  {wire_cap}", "Cw1    tail   vss  {wire_cap*1}")
    with pytest.raises(MeasureError, match="unexpected form"):
        wire_blocks.wire_nodes(text, "ota_resistor")


def test_block_without_wire_loads():
    text = NETLIST.replace("Cw1   pd     vss  {wire_cap}\nCw2   out    vss  {wire_cap}\n", "")
    with pytest.raises(MeasureError, match="no wire loads"):
        wire_blocks.wire_nodes(text, "charge_pump")


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

BASE = {"r_kohm": 42.0, "c_ripple_ff": 40.0, "icp_trim8_ua": 16.0, "pulse_error_pct": 0.1,
        "bandwidth_n10_mhz": 11.0, "bandwidth_n20_mhz": 10.0, "phase_margin_n10_deg": 63.0,
        "phase_margin_n20_deg": 64.0, "cpu_s": 200.0}


def moved(**changes):
    figures = dict(BASE, cpu_s=8.0)
    figures.update(changes)
    return figures


RESULT = {"corner": "tt", "vdd": 0.7, "temp": "25", "wire_cap_f": 1.5e-16, "trims": {"10": 8, "20": 9},
          "base": BASE,
          "blocks": {"ota_resistor": {"all": moved(c_ripple_ff=40.3, bandwidth_n20_mhz=9.996),
                                      "tail": moved(bandwidth_n20_mhz=10.001, phase_margin_n20_deg=63.99),
                                      "out": moved(c_ripple_ff=40.15, bandwidth_n20_mhz=9.998,
                                                   phase_margin_n20_deg=64.02)}}}


def test_changes_in_report_units():
    runs = wire_blocks.changes(RESULT)["ota_resistor"]
    assert runs["all"]["c_ripple_ff"] == pytest.approx(300.0)
    assert runs["out"]["bandwidth_n20_mhz"] == pytest.approx(-2.0)
    assert runs["tail"]["phase_margin_n20_deg"] == pytest.approx(-10.0)


def test_largest_by_magnitude_both_orders():
    runs = wire_blocks.changes(RESULT)["ota_resistor"]
    assert wire_blocks.largest(runs, "bandwidth_n20_mhz")[0] == "out"
    assert wire_blocks.largest(runs, "phase_margin_n20_deg")[0] == "out"
    swapped = {"all": runs["all"], "out": runs["out"], "tail": runs["tail"]}
    assert wire_blocks.largest(swapped, "bandwidth_n20_mhz")[0] == "out"
    flipped = copy.deepcopy(runs)
    flipped["tail"]["bandwidth_n20_mhz"] = 5.0
    assert wire_blocks.largest(flipped, "bandwidth_n20_mhz") == ("tail", 5.0)


def test_report_text():
    text = wire_blocks.report(RESULT, "python3 benches/wire_blocks.py")
    assert "`python3 benches/wire_blocks.py`" in text
    assert "| every node | +0.0 | +300.0 |" in text
    assert "furthest is out (-2.00 kHz)" in text
    assert "from 0.15 fF to 0.30 fF" in text


def test_report_missing_figure():
    result = copy.deepcopy(RESULT)
    del result["blocks"]["ota_resistor"]["out"]["bandwidth_n10_mhz"]
    with pytest.raises(MeasureError, match="out: bandwidth_n10_mhz is missing"):
        wire_blocks.report(result, "python3 benches/wire_blocks.py")


def test_report_garbled_figure():
    result = copy.deepcopy(RESULT)
    result["base"]["r_kohm"] = "42k"
    with pytest.raises(MeasureError, match="base: r_kohm"):
        wire_blocks.report(result, "python3 benches/wire_blocks.py")


def test_report_without_block_run():
    result = copy.deepcopy(RESULT)
    del result["blocks"]["ota_resistor"]["all"]
    with pytest.raises(MeasureError, match="no run with every wire load doubled"):
        wire_blocks.report(result, "python3 benches/wire_blocks.py")

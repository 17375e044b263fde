"""The README's results table: states against the limits, and garbled input."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import results_table as rt  # noqa: E402


def runs(*vals):
    return [(v, "c%d" % i, "V", "schematic") for i, v in enumerate(vals)]


def test_state_both_sides_and_pending():
    r = {"name": "x", "min": 1.62, "max": 1.98}
    assert rt.state(r, runs(1.70, 1.75), set()) == "met"
    assert rt.state(r, runs(1.70, 1.99), set()) == "missed"
    assert rt.state(r, runs(1.61, 1.70), set()) == "missed"
    assert rt.state(r, runs(1.61), {"x"}) == "missed, pending"
    assert rt.state(r, [], {"x"}) == "pending"
    assert rt.state(r, [], set()) == "not in the run"
    assert rt.state({"name": "s", "max": 5, "stretch": True}, runs(5.4), set()) == "stretch missed"


def test_worst_in_both_orders():
    hi = {"name": "p", "max": 1.98}
    lo = {"name": "d", "min": 1.62}
    two = {"name": "b", "min": 1.62, "max": 1.71}
    assert rt.worst(hi, runs(1.90, 2.05))[0] == 2.05 and rt.worst(hi, runs(2.05, 1.90))[0] == 2.05
    assert rt.worst(lo, runs(1.70, 1.61))[0] == 1.61 and rt.worst(lo, runs(1.61, 1.70))[0] == 1.61
    # nearest a limit of two: 1.705 is 5 mV from 1.71, 1.64 is 20 mV from 1.62
    assert rt.worst(two, runs(1.64, 1.705))[0] == 1.705 and rt.worst(two, runs(1.705, 1.64))[0] == 1.705
    assert rt.worst(hi, []) is None


def test_limit_text():
    assert rt.limit_text({"min": 45.0}) == ">= 45"
    assert rt.limit_text({"max": 0.999}) == "<= 0.999"
    assert rt.limit_text({"min": -1, "max": 1}) == "-1 to 1"


def test_values_garbled_fails(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\niq,tt,4.8x,uA,schematic\n")
    with pytest.raises(SystemExit):
        rt.read_values(p)
    p.write_text("row,where,value,unit,netlist\niq,tt,4.81,uA,schematic\n")
    assert rt.read_values(p)["iq"][0][0] == pytest.approx(4.81)

"""The README's results table: states against the limits, and garbled input."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import results_table as rt  # noqa: E402


def test_state_both_sides_and_pending():
    r = {"name": "x", "min": 1.62, "max": 1.98}
    assert rt.state(r, 1.70, set()) == "met"
    assert rt.state(r, 1.99, set()) == "missed"
    assert rt.state(r, 1.61, set()) == "missed"
    assert rt.state(r, 1.61, {"x"}) == "missed, pending"
    assert rt.state(r, None, {"x"}) == "pending"
    assert rt.state(r, None, set()) == "not in the run"
    assert rt.state({"name": "s", "max": 5, "stretch": True}, 5.4, set()) == "stretch missed"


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
    assert rt.read_values(p)["iq"][0] == pytest.approx(4.81)

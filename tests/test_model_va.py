"""Tests of the Verilog-A model itself (model/bunker_rail.va, compiled by openvaf, run in
ngspice) against the laws that model/fit.py fits: the same pass-device law, the first stage's
sign and gain, the divider's code law. Needs openvaf and ngspice: without them the tests fail.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

# one set of parameters, of the size the typical corner gives
P = {"gm1": 18e-6, "ilim": 1.9e-6, "ro1": 7.2e6, "vsg1": 0.97, "is": 1.0e-3, "vt0": 1.07,
     "np": 1.74, "sigma": -0.004, "lambda": 0.26, "rz": 48.7e3, "cc": 47.4e-12, "cgs": 4.8e-12,
     "cgd": 2.2e-12, "cl": 100e-12, "k16": 0.66667, "seg": 0.003, "rdiv": 897e3,
     "vtrim": 0.9, "vtw": 0.02, "kg": 4e-12, "kr": 56e-12, "ko": -57e-12, "taud": 20e-6,
     "iq": 2.8e-6}
VIN = 3.3
UT = 8.617333262e-5 * 300.15


def run(osdi, tmp_path, body, code=16, params=P):
    bits = [(code >> b) & 1 for b in range(5)]
    deck = ["* model test", fit.model_card(params), f"vin VIN 0 {VIN}"]
    deck += [f"vt{b} T{b} 0 {1.8 * bits[b]}" for b in range(5)]
    deck += ["Ndut VIN VOUT 0 VREF T4 T3 T2 T1 T0 brm"] + body
    text = "\n".join(deck) + "\n"
    shown = "v(VOUT) i(vout)" if any(b.startswith("vout ") for b in body) else "v(VOUT)"
    ctl = [".control", f"pre_osdi {osdi}", "set num_threads=1", "op",
           f"print {shown}", "quit", ".endc", ".end", ""]
    (tmp_path / "deck.sp").write_text(text + "\n".join(ctl))
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    vals = {}
    for name in ("v(vout)", "i(vout)"):
        m = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", proc.stdout, re.M | re.I)
        if m:
            vals[name] = float(m[0])
    return vals


def gate_of(vd, params=P):
    """The gate voltage at which the first stage's current is zero, VOUT held (open loop)."""
    return VIN - params["vsg1"] + params["ro1"] * params["ilim"] * math.tanh(
        params["gm1"] * vd / params["ilim"])


@pytest.mark.parametrize("dvref", [0.0, 2e-3, -2e-3])
def test_open_loop_pass_law_matches_fit(osdi, tmp_path, dvref):
    vref = P["k16"] * 1.8 + dvref
    got = run(osdi, tmp_path, ["vout VOUT 0 1.8", f"vref VREF 0 {vref}"])
    vg = gate_of(P["k16"] * 1.8 - vref)
    ipass = float(fit.pass_current(VIN - vg, VIN - 1.8, P, UT))
    # the source at VOUT takes the pass current less the divider's
    assert got["i(vout)"] == pytest.approx(ipass - 1.8 / P["rdiv"], rel=2e-3)


def test_first_stage_sign(osdi, tmp_path):
    # VREF above the tap (VOUT too low): the gate falls and the pass current rises
    hi = run(osdi, tmp_path, ["vout VOUT 0 1.8", f"vref VREF 0 {P['k16'] * 1.8 + 2e-3}"])
    lo = run(osdi, tmp_path, ["vout VOUT 0 1.8", f"vref VREF 0 {P['k16'] * 1.8 - 2e-3}"])
    idiv = 1.8 / P["rdiv"]
    assert hi["i(vout)"] + idiv > 3 * (lo["i(vout)"] + idiv)
    assert lo["i(vout)"] + idiv >= 0


def test_closed_loop_and_code_law(osdi, tmp_path):
    load = ["vref VREF 0 1.2", "iload VOUT 0 100u"]
    v16 = run(osdi, tmp_path, load, code=16)["v(vout)"]
    v17 = run(osdi, tmp_path, load, code=17)["v(vout)"]
    v15 = run(osdi, tmp_path, load, code=15)["v(vout)"]
    assert v16 == pytest.approx(1.2 / P["k16"], abs=5e-3)
    # code up = lower tap share = VOUT up, by about seg / k16 of VOUT
    step = P["seg"] / P["k16"]
    assert (v17 - v16) / v16 == pytest.approx(step, rel=0.05)
    assert (v16 - v15) / v15 == pytest.approx(step, rel=0.05)

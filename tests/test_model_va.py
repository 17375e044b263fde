"""Tests of the Verilog-A model itself (model/bunker_rail.va, compiled by openvaf, run in
ngspice) against the laws that model/fit.py fits: the same pass-device law, the first stage's
sign and gain, the divider's code law, the mode blend and the flag's law. Needs openvaf and
ngspice: without them the tests fail.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import fit  # noqa: E402
import measure  # noqa: E402

# one set of parameters, of the size the typical corner gives
P = {"gm1": 18e-6, "ilim": 1.9e-6, "ro1": 7.2e6, "vsg1": 0.97, "is": 1.0e-3, "vt0": 1.07,
     "np": 1.74, "sigma": -0.004, "lambda": 0.26, "rz": 48.7e3, "cc": 47.4e-12, "cgs": 4.8e-12,
     "cgd": 2.2e-12, "cl": 100e-12, "k16": 0.66667, "seg": 0.003, "rdiv": 897e3,
     "vtrim": 0.9, "vtw": 0.02, "kg": 4e-12, "kr": 56e-12, "ko": -57e-12, "taud": 20e-6,
     "iq": 2.8e-6,
     "gm1s": 0.58e-6, "ilims": 62e-9, "ro1s": 107e6, "vsg1s": 0.805, "rdivs": 7.17e6,
     "iqs": 0.32e-6, "kgs": 4.3e-12, "krs": 59e-12, "kos": -60e-12, "tauds": 58e-6,
     "rflag": 28.8e6, "rflags": 29.7e6, "kt0": 0.7146, "kt3": 0.7056, "tdg": 11.8e-6,
     "tdr": 1.3e-6, "vrok": 1.096, "vrw": 0.01, "vcw": 0.001, "rbo": 1e3}
# the sleep fit in the active names: the law the model follows in sleep
PS = {**P, "gm1": P["gm1s"], "ilim": P["ilims"], "ro1": P["ro1s"], "vsg1": P["vsg1s"],
      "rdiv": P["rdivs"], "iq": P["iqs"], "rflag": P["rflags"]}
VIN = 3.3
UT = 8.617333262e-5 * 300.15


def run(osdi, tmp_path, body, code=16, params=P, sleep=0.0, analysis=("op",), show=None):
    """The model with its pins as the benches give them (SLEEP through 1 kohm at `sleep` V,
    BOR_N loaded by 0.5 pF); the printed values of `show` (by default VOUT, the VOUT
    source's current if there is one, and BOR_N)."""
    bits = [(code >> b) & 1 for b in range(5)]
    deck = ["* model test", fit.model_card(params), f"vin VIN 0 {VIN}"]
    deck += [f"vt{b} T{b} 0 {1.8 * bits[b]}" for b in range(5)]
    deck += [f"vslp slp0 0 {sleep}", "rslp slp0 SLEEP 1k", "cbor BOR_N 0 0.5p"]
    deck += ["Ndut VIN VOUT 0 VREF T4 T3 T2 T1 T0 SLEEP BOR_N brm"] + body
    text = "\n".join(deck) + "\n"
    if show is None:
        show = ["v(VOUT)", "v(BOR_N)", "i(vin)"]
        if any(b.startswith("vout ") for b in body):
            show.append("i(vout)")
    ctl = [".control", f"pre_osdi {osdi}", "set num_threads=1", "set numdgt=10",
           "set wr_singlescale", "set wr_vecnames", *analysis,
           f"print {' '.join(show)}" if "op" in analysis else "", "quit", ".endc", ".end", ""]
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "deck.sp").write_text(text + "\n".join(ctl))
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert not re.search(r"^\s*Error", proc.stdout + proc.stderr, re.M | re.I), proc.stdout
    vals = {}
    for name in show:
        m = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", proc.stdout, re.M | re.I)
        if m:
            vals[name.lower()] = float(m[0])
    return vals


def gate_of(vd, params=P):
    """The gate voltage at which the first stage's current is zero, VOUT held (open loop)."""
    return VIN - params["vsg1"] + params["ro1"] * params["ilim"] * math.tanh(
        params["gm1"] * vd / params["ilim"])


def vout_draw(params, vout=1.8):
    """The divider's and the flag's current at VOUT."""
    return vout / params["rdiv"] + vout / params["rflag"]


@pytest.mark.parametrize("sleep", [0.0, 1.8])
@pytest.mark.parametrize("dvref", [0.0, 2e-3, -2e-3])
def test_open_loop_pass_law_matches_fit(osdi, tmp_path, dvref, sleep):
    # the flag is up (VOUT 1.8 V, VREF present): SLEEP alone selects the fit
    law = PS if sleep else P
    vref = P["k16"] * 1.8 + dvref
    got = run(osdi, tmp_path, ["vout VOUT 0 1.8", f"vref VREF 0 {vref}"], sleep=sleep)
    vg = gate_of(P["k16"] * 1.8 - vref, law)
    ipass = float(fit.pass_current(VIN - vg, VIN - 1.8, P, UT))
    # the source at VOUT takes the pass current less the divider's and the flag's
    assert got["i(vout)"] == pytest.approx(ipass - vout_draw(law), rel=2e-3)
    assert got["v(bor_n)"] == pytest.approx(1.8, abs=1e-6)


@pytest.mark.parametrize("sleep,vref,law", [(0.0, 1.15, P), (1.8, 1.15, PS),
                                            (1.8, 0.9, P), (0.0, 0.9, P)])
def test_mode_blend_currents(osdi, tmp_path, sleep, vref, law):
    """The pass device off (the tap 50 mV or more above VREF), VOUT held: VIN gives iq alone
    and the VOUT source the divider's and the flag's current, of the sleep fit only while
    SLEEP is high and the flag up; VREF at 0.9 V holds the flag low, so the macro stays
    active with SLEEP high."""
    got = run(osdi, tmp_path, ["vout VOUT 0 1.8", f"vref VREF 0 {vref}"], sleep=sleep)
    assert -got["i(vin)"] == pytest.approx(law["iq"], rel=1e-6)
    assert got["i(vout)"] == pytest.approx(-vout_draw(law), rel=1e-6)
    assert got["v(bor_n)"] == pytest.approx(1.8 if vref > 1.0 else 0.0, abs=1e-6)


def test_first_stage_sign(osdi, tmp_path):
    # VREF above the tap (VOUT too low): the gate falls and the pass current rises
    hi = run(osdi, tmp_path, ["vout VOUT 0 1.8", f"vref VREF 0 {P['k16'] * 1.8 + 2e-3}"])
    lo = run(osdi, tmp_path, ["vout VOUT 0 1.8", f"vref VREF 0 {P['k16'] * 1.8 - 2e-3}"])
    idiv = vout_draw(P)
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


def test_closed_loop_sleep_input_current(osdi, tmp_path):
    """At no load the pass device carries the divider's and the flag's current: the input
    current is iq + VOUT (1/rdiv + 1/rflag), of the sleep fit in sleep."""
    for sleep, law in ((0.0, P), (1.8, PS)):
        got = run(osdi, tmp_path / f"s{sleep:g}", ["vref VREF 0 1.2"], sleep=sleep)
        v = got["v(vout)"]
        assert v == pytest.approx(1.2 / P["k16"], abs=5e-3)
        assert -got["i(vin)"] == pytest.approx(law["iq"] + vout_draw(law, v), rel=1e-3)


def edges_of(path):
    """The run's record and BOR_N's logic edges in it (0.3 and 0.7 of VOUT, as the benches)."""
    tab = measure.read_table(str(path), ["time", "v(vout)", "v(bor_n)"])
    return tab, measure.logic_edges(tab["time"], tab["v(bor_n)"], tab["v(vout)"])


def test_flag_thresholds_and_hysteresis(osdi, tmp_path):
    """VOUT from a source, 1.75 -> 1.64 -> 1.75 V at 20 uV/us: BOR_N falls at VREF / kt0 and
    rises at VREF / kt3, each within 1 mV (the deglitch's lag at this slope is 0.2 mV)."""
    body = ["vref VREF 0 1.2", "vout VOUT 0 pwl 0 1.75 100u 1.75 5.6m 1.64 6m 1.64 11.5m 1.75"]
    run(osdi, tmp_path, body, analysis=("tran 2u 11.5m 0 2u", "wrdata flag.dat v(VOUT) v(BOR_N)"),
        show=[])
    tab, edges = edges_of(tmp_path / "flag.dat")
    assert [k for _, k in edges] == [-1, 1]
    v_fall, v_rise = (float(np.interp(te, tab["time"], tab["v(vout)"])) for te, _ in edges)
    want_fall, want_rise = fit.flag_thresholds(P["kt0"], P["kt3"], 1.2)
    assert v_fall == pytest.approx(want_fall, abs=1e-3)
    assert v_rise == pytest.approx(want_rise, abs=1e-3)
    # hysteresis: the rising threshold above the falling one, by VREF (1/kt3 - 1/kt0)
    assert v_rise - v_fall == pytest.approx(want_rise - want_fall, abs=1e-3)
    assert v_rise - v_fall > 0.015


def test_flag_deglitch_delay(osdi, tmp_path):
    """VOUT steps 1.80 -> 1.60 V at 50 us and back at 150 us: BOR_N falls after the deglitch
    and rises after tdr, the delays that fit.flag_tau gives the law."""
    body = ["vref VREF 0 1.2",
            "vout VOUT 0 pwl 0 1.8 50u 1.8 50.001u 1.6 150u 1.6 150.001u 1.8 250u 1.8"]
    run(osdi, tmp_path, body, analysis=("tran 0.02u 250u 0 0.02u",
                                        "wrdata flag.dat v(VOUT) v(BOR_N)"), show=[])
    _, edges = edges_of(tmp_path / "flag.dat")
    assert [k for _, k in edges] == [-1, 1]
    assert fit.flag_tau(edges[0][0] - 50e-6, 0.3, rising=False) == pytest.approx(P["tdg"], rel=0.02)
    assert fit.flag_tau(edges[1][0] - 150e-6, 0.7, rising=True) == pytest.approx(P["tdr"], rel=0.05)


def test_flag_held_low_without_vref(osdi, tmp_path):
    """VREF at 0.9 V: VOUT regulates at 1.35 V, its taps above VREF, yet BOR_N stays low;
    VREF at 1.2 V in the same deck raises it."""
    got = run(osdi, tmp_path / "a", ["vref VREF 0 0.9"])
    assert got["v(vout)"] == pytest.approx(0.9 / P["k16"], abs=5e-3)
    assert abs(got["v(bor_n)"]) < 1e-3
    body = ["vref VREF 0 pwl 0 0.9 100u 0.9 101u 1.2"]
    run(osdi, tmp_path / "b", body, analysis=("tran 0.1u 300u", "wrdata flag.dat v(VOUT) v(BOR_N)"),
        show=[])
    tab, edges = edges_of(tmp_path / "b" / "flag.dat")
    assert [k for _, k in edges] == [1] and edges[0][0] > 101e-6


def test_parameters_are_the_fits():
    """The module's parameters, in order, are the ones the fit writes into the card."""
    text = (ROOT / "model" / "bunker_rail.va").read_text()
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)", text, re.M)
    assert tuple(names) == fit.PARAMS


@pytest.mark.parametrize("sleep,want", [(0.0, 1e-12), (1.8, 3e-12)])
def test_drive_direct_term(osdi, tmp_path, sleep, want):
    """VIN moved, VOUT held: the direct term adds jw cdo (cdos in sleep) to VOUT's current and
    nothing else there, so the two cards differ by exactly that."""
    ana = ("alter @vin[acmag] = 1", "ac lin 4 100 30k", "wrdata ac.dat i(vout)")
    body = ["vout VOUT 0 1.8", "vref VREF 0 1.2"]
    run(osdi, tmp_path / "a", body, params=P, sleep=sleep, analysis=ana, show=[])
    run(osdi, tmp_path / "b", body, params={**P, "cdo": 1e-12, "cdos": 3e-12}, sleep=sleep,
        analysis=ana, show=[])
    a, b = (measure.read_table(str(tmp_path / d / "ac.dat"), ["frequency", "i(vout)"])
            for d in ("a", "b"))
    w = 2 * np.pi * a["frequency"]
    diff = measure.complex_column(b, "i(vout)") - measure.complex_column(a, "i(vout)")
    assert np.allclose(diff / (1j * w), want, rtol=1e-6, atol=0)

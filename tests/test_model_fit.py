"""Tests of the model's fits and comparison (model/fit.py) and of the model bench's own parsing
(benches/model_bench.py) on synthetic data with known answers; no simulator."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import fit  # noqa: E402
import model_bench  # noqa: E402
from fit import FitError  # noqa: E402

UT27 = 8.617333262e-5 * 300.15


# ---------------------------------------------------------------- first stage

def stage(vd, gm=18e-6, lim=1.9e-6, i0=3e-9):
    return i0 + lim * np.tanh(gm * vd / lim)


def test_first_stage_known_answer():
    vd = np.linspace(-0.3, 0.3, 151)
    p = fit.fit_first_stage(vd, stage(vd))
    assert p["gm1"] == pytest.approx(18e-6, rel=1e-3)
    assert p["ilim"] == pytest.approx(1.9e-6, rel=1e-3)
    assert p["i0"] == pytest.approx(3e-9, abs=1e-10)


def test_first_stage_sign_and_garbage():
    vd = np.linspace(-0.3, 0.3, 151)
    with pytest.raises(FitError):
        fit.fit_first_stage(vd, -stage(vd, i0=0))        # output falls as the input rises
    i = stage(vd)
    i[10] = np.nan
    with pytest.raises(FitError):
        fit.fit_first_stage(vd, i)
    with pytest.raises(FitError):
        fit.fit_first_stage(vd[:5], stage(vd[:5]))
    with pytest.raises(FitError):
        fit.fit_first_stage(np.linspace(0.01, 0.3, 20), stage(np.linspace(0.01, 0.3, 20)))


def test_output_resistance_known_answer():
    vg = np.linspace(2.0, 2.6, 61)
    i = -(vg - (3.3 - 0.97)) / 7.2e6
    p = fit.fit_output_resistance(vg, i, 3.3, 2.15, 2.48)
    assert p["ro1"] == pytest.approx(7.2e6, rel=1e-6)
    assert p["vsg1"] == pytest.approx(0.97, abs=1e-6)
    with pytest.raises(FitError):
        fit.fit_output_resistance(vg, -i, 3.3, 2.15, 2.48)   # current rising with the gate
    with pytest.raises(FitError):
        fit.fit_output_resistance(vg, i, 3.3, 2.9, 3.0)      # no point in the range


# ---------------------------------------------------------------- pass device

PASS = {"is": 1.0e-3, "vt0": 1.07, "np": 1.74, "sigma": -0.004, "lambda": 0.26}


def pass_grid(p=PASS, vin=3.3):
    vsg = np.concatenate([np.linspace(0.7, 1.4, 71), np.repeat([0.9, 1.0, 1.1, 1.2], 40)])
    vsd = np.concatenate([np.full(71, vin - 1.8), np.tile(np.linspace(0.02, 2.3, 40), 4)])
    return vsg, vsd, fit.pass_current(vsg, vsd, p, UT27)


def test_pass_known_answer():
    vsg, vsd, i = pass_grid()
    p = fit.fit_pass(vsg, vsd, i, UT27)
    for k in ("vt0", "np"):
        assert p[k] == pytest.approx(PASS[k], rel=1e-3)
    assert p["is"] == pytest.approx(PASS["is"], rel=1e-2)
    assert p["lambda"] == pytest.approx(PASS["lambda"], abs=2e-3)
    assert p["rms_log"] < 1e-3


def test_pass_law_direction():
    # more VSG, more current; VSD = 0, no current; saturation above a few UT
    p = PASS
    assert fit.pass_current(1.2, 1.5, p, UT27) > 2 * fit.pass_current(1.0, 1.5, p, UT27)
    assert fit.pass_current(1.2, 0.0, p, UT27) == pytest.approx(0.0, abs=1e-15)
    assert fit.pass_current(0.9, 0.3, p, UT27) == pytest.approx(
        fit.pass_current(0.9, 0.3, {**p, "lambda": 0.0}, UT27) * (1 + 0.26 * 0.3), rel=1e-9)


def test_pass_refuses_bad_data():
    vsg, vsd, i = pass_grid()
    with pytest.raises(FitError):
        fit.fit_pass(vsg, vsd, i, 2.0)              # not a thermal voltage
    bad = i.copy()
    bad[3] = np.inf
    with pytest.raises(FitError):
        fit.fit_pass(vsg, vsd, bad, UT27)
    with pytest.raises(FitError):
        fit.fit_pass(vsg, vsd, np.full_like(i, 1e-12), UT27)   # nothing in the window
    rng = np.random.default_rng(3)
    with pytest.raises(FitError):                    # a sweep the law cannot describe
        fit.fit_pass(vsg, vsd, i * np.exp(rng.normal(0, 1.0, i.size)), UT27)


def test_crossing_both_directions():
    x = np.array([1.0, 2.0, 3.0])
    assert fit.crossing(x, np.array([0.0, 10.0, 20.0]), 15.0) == pytest.approx(2.5)
    assert fit.crossing(x, np.array([20.0, 10.0, 0.0]), 15.0) == pytest.approx(1.5)
    with pytest.raises(FitError):
        fit.crossing(x, np.array([0.0, 1.0, 2.0]), 5.0)


# ---------------------------------------------------------------- gate node and drive

GATE = {"g": 1.4e-7, "ct": 6.3e-12, "cc": 47.4e-12, "rz": 48.7e3}


def test_gate_admittance_known_answer():
    f = np.logspace(2, 8, 61)
    p = fit.fit_gate_admittance(f, fit.gate_admittance(f, GATE))
    for k in GATE:
        assert p[k] == pytest.approx(GATE[k], rel=1e-3)
    # Rz and Cc swapped in size must not come back as the same network
    q = fit.fit_gate_admittance(f, fit.gate_admittance(f, {**GATE, "rz": 2 * GATE["rz"]}))
    assert q["rz"] == pytest.approx(2 * GATE["rz"], rel=1e-3)


def test_gate_admittance_refuses_bad_data():
    f = np.logspace(2, 8, 61)
    with pytest.raises(FitError):
        fit.fit_gate_admittance(f, -fit.gate_admittance(f, GATE))   # not capacitive
    with pytest.raises(FitError):
        fit.fit_gate_admittance(f[:4], fit.gate_admittance(f[:4], GATE))
    with pytest.raises(FitError):
        fit.fit_gate_admittance(-f, fit.gate_admittance(f, GATE))


def test_drive_known_answer_signs():
    f = np.logspace(1, 4.5, 36)
    w = 2 * np.pi * f
    tau = 20e-6
    k = {"g": 4e-12, "r": 56e-12, "o": -57e-12}
    cur = {n: kk * 1j * w / (1 + 1j * w * tau) for n, kk in k.items()}
    p = fit.fit_drive(f, cur)
    assert p["taud"] == pytest.approx(tau, rel=1e-3)
    for n in k:
        assert p["k"][n] == pytest.approx(k[n], rel=1e-3)
        assert p["cd"][n] == pytest.approx(0.0, abs=1e-15)     # one pole: no direct term
    with pytest.raises(FitError):
        fit.fit_drive(f, {})
    with pytest.raises(FitError):
        fit.fit_drive(f, {"g": cur["g"][:-1]})


def test_drive_direct_terms_known_answer():
    """The sleep drive's shape at tt: the sensor's pole near 500 Hz, so at 30 kHz the gate's
    current is mostly its direct term."""
    f = np.logspace(1, 4.5, 36)
    tau = 300e-6
    k = {"g": 3.4e-12, "r": 52e-12, "o": -63e-12}
    cd = {"g": 1.5e-12, "r": -0.8e-12, "o": 0.1e-12}
    cur = {n: fit.drive_current(f, k[n], cd[n], tau) for n in k}
    p = fit.fit_drive(f, cur, name="sleep drive")
    assert p["taud"] == pytest.approx(tau, rel=1e-3)
    for n in k:
        assert p["k"][n] == pytest.approx(k[n], rel=1e-3)
        assert p["cd"][n] == pytest.approx(cd[n], abs=1e-15)
    # a slower roll-off than one pole (three poles) is not the law; the error names the mode
    w = 2 * np.pi * f
    with pytest.raises(FitError, match="sleep drive"):
        fit.fit_drive(f, {n: kk * 1j * w / (1 + 1j * w * 100e-6) ** 3 for n, kk in k.items()},
                      name="sleep drive")
    bad = dict(cur, r=np.where(f > 1e3, np.nan, cur["r"]))
    with pytest.raises(FitError, match="non-finite"):
        fit.fit_drive(f, bad)
    # a sensor pole at 1.6 MHz leaves only K + Cd in the band: refused, not guessed
    with pytest.raises(FitError, match="outside the band"):
        fit.fit_drive(f, {n: fit.drive_current(f, k[n], 0.0, 0.1e-6) for n in k})


# ---------------------------------------------------------------- divider

def test_divider_known_answer():
    c = np.arange(32.0)
    k = (1 - (1 / 3 - 16 * 0.003)) - 0.003 * c
    p = fit.fit_divider(c, k)
    assert p["k16"] == pytest.approx(2 / 3, abs=1e-12)
    assert p["seg"] == pytest.approx(0.003, rel=1e-9)
    with pytest.raises(FitError):
        fit.fit_divider(c, k[::-1])                 # code up must lower the share
    with pytest.raises(FitError):
        fit.fit_divider(c, k + 1.0)


# ---------------------------------------------------------------- sleep fit

ACTIVE = {"gm1": 18e-6, "ilim": 1.9e-6, "iq": 3.3e-6, "rdiv": 0.897e6}
SLEEP = {"gm1s": 0.58e-6, "ilims": 62e-9, "ro1s": 107e6, "vsg1s": 0.805, "rdivs": 7.17e6,
         "iqs": 0.317e-6, "rflags": 29.7e6}


def sleep_data(p=SLEEP, vin=3.3):
    vd = np.linspace(-0.3, 0.3, 151)
    vg = np.linspace(vin - 2.0, vin, 201)
    return {"stage_vd": vd, "stage_i": 2e-9 + p["ilims"] * np.tanh(p["gm1s"] * vd / p["ilims"]),
            "gate_vg": vg, "gate_i": -(vg - (vin - p["vsg1s"])) / p["ro1s"],
            "gate_lo": 2.30, "gate_hi": 2.65, "vin": vin,
            # VIN's current less the pass current: iqs at the balance point, 20 nA/V about it
            "q_i": p["iqs"] + 20e-9 * (vg - (vin - p["vsg1s"])),
            "idiv": 1.8 / p["rdivs"], "vout": 1.8, "iflag": 1.8 / p["rflags"]}


def test_sleep_fit_known_answer():
    got = fit.fit_sleep(sleep_data(), ACTIVE)
    for k, v in SLEEP.items():
        assert got[k] == pytest.approx(v, rel=1e-3), k


@pytest.mark.parametrize("key", fit.SLEEP_KEYS)
def test_sleep_fit_refuses_a_missing_input(key):
    data = sleep_data()
    del data[key]
    with pytest.raises(FitError, match=key):
        fit.fit_sleep(data, ACTIVE)


@pytest.mark.parametrize("key,value", [("idiv", "abc"), ("idiv", None), ("iflag", float("nan")),
                                       ("idiv", -1e-7), ("vin", float("inf")),
                                       ("stage_i", "nan"), ("gate_vg", np.linspace(0, 1, 5))])
def test_sleep_fit_refuses_garbled_input(key, value):
    data = sleep_data()
    if key == "stage_i" and value == "nan":
        value = data["stage_i"].copy()
        value[7] = np.nan
    data[key] = value
    with pytest.raises(FitError):
        fit.fit_sleep(data, ACTIVE)


def test_sleep_fit_refuses_a_bench_that_did_not_sleep():
    # the active first stage, quiescent and divider currents handed in as the sleep data
    awake = {**SLEEP, "gm1s": ACTIVE["gm1"], "ilims": ACTIVE["ilim"]}
    with pytest.raises(FitError, match="did the bench sleep"):
        fit.fit_sleep(sleep_data(awake), ACTIVE)
    with pytest.raises(FitError, match="iq"):
        fit.fit_sleep(sleep_data({**SLEEP, "iqs": 3.0e-6}), ACTIVE)
    with pytest.raises(FitError, match="divider"):
        fit.fit_sleep(sleep_data({**SLEEP, "rdivs": 0.9e6}), ACTIVE)
    # the balance point (VIN - vsg1s) outside the gate sweep
    far = sleep_data()
    far["gate_vg"] = far["gate_vg"] - 1.5
    far["gate_i"] = -(far["gate_vg"] - (3.3 - 0.805)) / 107e6
    far["gate_lo"], far["gate_hi"] = 1.0, 1.6
    with pytest.raises(FitError, match="balance point"):
        fit.fit_sleep(far, ACTIVE)


# ---------------------------------------------------------------- flag

def test_flag_tau_known_answer():
    # the model's law: s = exp(-t / tdg) falling, 1 - exp(-t / tdr) rising; f crosses 0.3
    # at s = 0.5 + 0.05 atanh(-0.4), 0.7 at its mirror
    s03 = 0.5 + 0.05 * math.atanh(-0.4)
    assert fit.flag_tau(-12e-6 * math.log(s03), 0.3, rising=False) == pytest.approx(12e-6, rel=1e-12)
    assert fit.flag_tau(-1.3e-6 * math.log(s03), 0.7, rising=True) == pytest.approx(1.3e-6, rel=1e-12)
    for bad in ((0.0, 0.3), (-1e-6, 0.3), (1e-6, 1.0), (float("nan"), 0.3), ("1u", 0.3)):
        with pytest.raises(FitError):
            fit.flag_tau(*bad, rising=False)


def test_flag_fit_and_thresholds():
    s03 = 0.5 + 0.05 * math.atanh(-0.4)
    p = fit.fit_flag(0.7146, 0.7056, -12e-6 * math.log(s03), -1.3e-6 * math.log(s03), 1.067, 1.125)
    assert p["tdg"] == pytest.approx(12e-6, rel=1e-9)
    assert p["tdr"] == pytest.approx(1.3e-6, rel=1e-9)
    assert p["vrok"] == pytest.approx(1.096, abs=1e-12)
    fall, rise = fit.flag_thresholds(p["kt0"], p["kt3"], 1.2)
    assert fall == pytest.approx(1.2 / 0.7146) and rise == pytest.approx(1.2 / 0.7056)
    assert 0.020 < rise - fall < 0.023                  # the specified ~21 mV hysteresis


@pytest.mark.parametrize("args", [
    (0.7056, 0.7146, 8e-6, 1e-6, 1.067, 1.125),       # taps swapped: hysteresis turned round
    (0.7146, 0.7146, 8e-6, 1e-6, 1.067, 1.125),       # no hysteresis
    (1.2, 0.7056, 8e-6, 1e-6, 1.067, 1.125),          # a share above 1
    (0.7146, 0.7056, -8e-6, 1e-6, 1.067, 1.125),      # an edge before its step
    (0.7146, 0.7056, 8e-6, 2e-3, 1.067, 1.125),       # no edge within 1 ms
    (0.7146, 0.7056, 8e-6, 1e-6, 1.19, 1.21),         # VREF-present level at VREF
    (0.7146, 0.7056, float("nan"), 1e-6, 1.067, 1.125),
    (0.7146, 0.7056, 8e-6, 1e-6, None, 1.125)])
def test_flag_fit_refuses(args):
    with pytest.raises(FitError):
        fit.fit_flag(*args)


def flag_record(edges_at=(108.7e-6, 201.0e-6, 630e-6, 1840e-6), iflag=62e-9):
    """A flag bench record: BOR_N high from 1 us, toggling (fall, rise, fall, rise) at
    edges_at with 0.1 us edges; VREF as the deck sweeps it; VOUT held at 1.8 V."""
    t = np.arange(0, 2500e-6, 0.1e-6)
    y = np.full_like(t, 1.8)
    y[t < 1e-6] = 0.0
    lvl = 1.8
    for k, te in enumerate(edges_at):
        lvl = 0.0 if k % 2 == 0 else 1.8
        y[t >= te] = lvl
    s0, s1, s2, s3, _ = model_bench.FLAG_SWEEP
    vref = np.interp(t, [0, s0, s1, s2, s3], [1.2, 1.2, 0.8, 0.8, 1.2])
    return {"time": t, "v(bor_n)": y, "v(vout)": np.full_like(t, 1.8), "v(vref)": vref,
            "iflag": np.full_like(t, iflag)}


def test_flag_figures_known_answer():
    got = model_bench.flag_figures(flag_record(), "flag")
    assert got["t_fall"] == pytest.approx(8.7e-6, abs=0.15e-6)
    assert got["t_rise"] == pytest.approx(1.0e-6, abs=0.15e-6)
    assert got["vref_fall"] == pytest.approx(1.2 - 330e-6 * 400, abs=1e-3)   # 0.4 mV/us
    assert got["vref_rise"] == pytest.approx(0.8 + 440e-6 * 400, abs=1e-3)
    assert got["iflag"] == pytest.approx(62e-9)


@pytest.mark.parametrize("edges_at", [(108.7e-6, 201.0e-6, 630e-6),         # never back up
                                      (108.7e-6, 201.0e-6),                 # VREF never seen
                                      (230e-6, 260e-6, 630e-6, 1840e-6)])   # fell too late
def test_flag_figures_refuse_other_edges(edges_at):
    with pytest.raises(model_bench.BenchError):
        model_bench.flag_figures(flag_record(edges_at), "flag")


def test_block_benches_follow_the_new_ports():
    assert model_bench.mode_sources(False) == ["vslp SLP 0 0", "vslpn SLPN VIN 0"]
    assert model_bench.mode_sources(True) == ["vslp SLP VIN 0", "vslpn SLPN 0 0"]
    fx = model_bench._core_fixture("{vdd}", sleep=True)
    assert "xbias VIN 0 NBIAS SLPN bias" in fx
    assert "xcore VIN 0 NBIAS SLP SLPN VREF FB VOUT core" in fx and "vslp SLP VIN 0" in fx
    r = model_bench.Runner("/h/header.spice", "/h/cells.spice", Path("/nonexistent"))
    deck = model_bench.flag_deck(r, False).splitlines()
    assert "xbor VIN 0 VOUT VREF T0 T3 NBIAS SLP BOR_N bor" in deck and "vslp SLP 0 0" in deck
    loop = model_bench.model_loop_deck(".model brm bunker_rail", 3.3, 27.0, 1.8, 0.0, sleep=True)
    assert "Ndut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N brm" in loop
    assert "vslp slp0 0 1.8" in loop and "rslp slp0 SLEEP 1k" in loop


# ---------------------------------------------------------------- comparison

def test_undershoot_err_both_orders():
    assert fit.undershoot_err_pct(9.0, 10.0) == pytest.approx(10.0)
    assert fit.undershoot_err_pct(11.0, 10.0) == pytest.approx(10.0)
    # the transistors are the reference: swapped arguments give another figure
    assert fit.undershoot_err_pct(10.0, 9.0) == pytest.approx(11.111111, rel=1e-6)
    assert fit.undershoot_err_pct(20.0, 10.0) == pytest.approx(100.0)


@pytest.mark.parametrize("m,t", [(None, 10.0), (float("nan"), 10.0), (9.0, 0.0), (9.0, -1.0),
                                 ("9", 10.0), (-1.0, 10.0), (9.0, float("inf"))])
def test_undershoot_err_refuses(m, t):
    with pytest.raises(FitError):
        fit.undershoot_err_pct(m, t)


# ---------------------------------------------------------------- parameter file

def full_params():
    return {p: 1.0 + i for i, p in enumerate(fit.PARAMS)}


def test_params_round_trip_and_refusals(tmp_path):
    f = tmp_path / "params.json"
    fit.write_params(f, full_params(), {"corner": "tt", "temp": 27.0})
    p, meta = fit.read_params(f, corner="tt", temp=27.0)
    assert p == full_params()
    card = fit.model_card(p)
    assert card.startswith(".model brm bunker_rail gm1=1 ")
    with pytest.raises(FitError):
        fit.read_params(f, corner="ss_cold")        # another corner's file
    with pytest.raises(FitError):
        fit.read_params(f, corner="tt", temp=125.0)
    short = full_params()
    del short["rz"]
    with pytest.raises(FitError):
        fit.write_params(tmp_path / "x.json", short, {"corner": "tt", "temp": 27.0})
    # a set without the drive's direct terms is the one-pole law: they are written as zero
    old = {p: v for p, v in full_params().items() if p not in fit.OPTIONAL}
    assert " cdg=0 " in fit.model_card(old) and " cdos=0 " in fit.model_card(old)
    fit.write_params(tmp_path / "o.json", old, {"corner": "tt", "temp": 27.0})
    assert fit.read_params(tmp_path / "o.json")[0]["cdr"] == 0.0
    with pytest.raises(FitError):
        fit.model_card({**full_params(), "cdo": "n/a"})
    with pytest.raises(FitError):
        fit.model_card({**full_params(), "cc": float("nan")})
    (tmp_path / "g.json").write_text(json.dumps({"params": full_params()}))
    with pytest.raises(FitError):
        fit.read_params(tmp_path / "g.json")
    (tmp_path / "h.json").write_text("gm1 = 1")
    with pytest.raises(ValueError):
        fit.read_params(tmp_path / "h.json")


# ---------------------------------------------------------------- model bench parsing

def test_one_value_parsing():
    assert model_bench._one("k_16 = 6.66e-01\n", "k_16") == pytest.approx(0.666)
    for text in ("", "k_16 = 1\nk_16 = 2\n", "k_16 = abc\n", "k_16 = nan\n"):
        with pytest.raises(model_bench.BenchError):
            model_bench._one(text, "k_16")


def test_load_caps_read_from_the_macro():
    caps = model_bench.load_caps()
    assert len(caps) == 20
    assert all("cap_mim_m3_1" in c for c in caps)


def test_ramp_deck_model_replaces_the_macro():
    r = model_bench.Runner("/h/header.spice", "/h/cells.spice", Path("/nonexistent"))
    tr = model_bench.ramp_deck(r)
    md = model_bench.ramp_deck(r, ".model brm bunker_rail gm1=1")
    assert ".include /h/cells.spice" in tr and "xdut VIN VOUT 0 VREF" in tr
    assert "cells.spice" not in md and "bunker_rail.spice" not in md
    assert "Ndut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N brm" in md
    assert f"pre_osdi {model_bench.OSDI}" in md
    # the same load ramp in both
    ramp = [ln for ln in tr.splitlines() if ln.startswith("vlset")]
    assert ramp and ramp[0] in md.splitlines()


def test_undershoot_of_a_known_ramp(tmp_path):
    t = np.arange(0, 1850e-6, 0.5e-6)
    v = np.full_like(t, 1.801)
    v[(t > 605e-6) & (t < 620e-6)] = 1.791           # 10 mV dip after 600 us
    v[t < 20e-6] = 0.5                               # start-up, before the window
    with open(tmp_path / "ramp.dat", "w") as fh:
        fh.write("time v(VOUT)\n")
        for a, b in zip(t, v):
            fh.write(f"{a:.9e} {b:.9e}\n")
    assert model_bench.undershoot(str(tmp_path)) == pytest.approx(10.0, abs=1e-6)
    (tmp_path / "ramp.dat").write_text("time v(VOUT)\n0 1.8\n1e-6 garbage\n")
    with pytest.raises(Exception):
        model_bench.undershoot(str(tmp_path))


def test_core_nodes_checked():
    good = ".subckt core VIN VSS NBIAS SLP SLPN VREF FB VOUT\nX0 VIN gate VOUT VIN p w=1\nX7 rzm VOUT c\n.ends core\n"
    model_bench.check_core_nodes(good)
    lost = good.replace("gate", "net_9_855").replace("rzm", "net_3")
    with pytest.raises(model_bench.BenchError):
        model_bench.check_core_nodes(lost)
    with pytest.raises(model_bench.BenchError):
        model_bench.check_core_nodes("X0 a gate b c p\n")          # no core subcircuit
    with pytest.raises(model_bench.BenchError):                  # a longer name is not the node
        model_bench.check_core_nodes(good.replace(" gate ", " gate2 ").replace("rzm", "rzm_x"))

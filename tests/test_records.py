"""Tests of the model records' measurements and decks (model/records.py).

Most need no simulator: known answers by hand, the worst picked in both orders, garbled or
missing input failing. The last two run ngspice (one with the model compiled by openvaf) and
fail without them.
"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import records as rc  # noqa: E402
from records import RecordError  # noqa: E402

F = np.array([10.0, 100.0, 1e3, 1e4, 1e5])


# ------------------------------------------------------------------ PSRR

def test_psrr_db_known_answer_and_sign():
    h = np.full(F.size, 0.01 + 0j)
    assert rc.psrr_db(F, h, 100.0) == pytest.approx(40.0, abs=1e-9)      # not -40, not 20
    # interpolation in log f: 0.01 at 100 Hz, 0.1 at 1 kHz -> 30 dB at 316 Hz
    h = np.array([0.001, 0.01, 0.1, 1.0, 1.0]) + 0j
    assert rc.psrr_db(F, h, 10 ** 2.5) == pytest.approx(30.0, abs=1e-9)


@pytest.mark.parametrize("h, want_db, want_f", [
    ([0.5, 0.1, 0.01, 0.001, 0.001], 6.0206, 10.0),
    ([0.001, 0.001, 0.01, 0.1, 0.5], 6.0206, 1e5),
    ([0.001, 0.25, 0.5, 0.25, 0.001], 6.0206, 1e3),
])
def test_psrr_min_worst_anywhere(h, want_db, want_f):
    got_db, got_f = rc.psrr_min(F, np.array(h) + 0j, 10.0, 1e5)
    assert got_db == pytest.approx(want_db, abs=1e-4)
    assert got_f == want_f


def test_psrr_min_inside_a_band_only():
    h = np.array([0.9, 0.01, 0.1, 0.01, 0.9]) + 0j
    assert rc.psrr_min(F, h, 100.0, 1e4) == (pytest.approx(20.0, abs=1e-9), 1e3)


@pytest.mark.parametrize("f_lo, f_hi", [(1.0, 1e5), (10.0, 1e6)])
def test_psrr_min_fails_outside_the_sweep(f_lo, f_hi):
    with pytest.raises(RecordError):
        rc.psrr_min(F, np.full(F.size, 0.01 + 0j), f_lo, f_hi)


def test_psrr_min_fails_on_garbled_sweep():
    h = np.array([0.01, np.nan, 0.01, 0.01, 0.01]) + 0j
    with pytest.raises(RecordError):
        rc.psrr_min(F, h, 10.0, 1e5)
    with pytest.raises(RecordError):
        rc.psrr_min(F, np.full(4, 0.01 + 0j), 10.0, 1e5)


@pytest.mark.parametrize("k", [0, 4])
@pytest.mark.parametrize("model_worse", [True, False])
def test_curve_diff_sign_and_place(k, model_worse):
    f_m = np.logspace(1, 7, 61)
    h_m = np.full(f_m.size, 0.01 + 0j)                       # model 40 dB everywhere
    h_t = np.full(F.size, 0.01 + 0j)
    h_t[k] = 0.001 if model_worse else 0.1                   # transistors 60 or 20 dB at F[k]
    h_t[4 - k] = 0.0125 if model_worse else 0.008            # a smaller departure of the other sign
    d, f0 = rc.curve_diff_db(f_m, h_m, F, h_t)
    assert d == pytest.approx(-20.0 if model_worse else 20.0, abs=1e-6)
    assert f0 == F[k]


def test_curve_diff_needs_common_frequencies():
    with pytest.raises(RecordError):
        rc.curve_diff_db(np.array([1e6, 1e7]), np.array([0.1, 0.1]), F, np.full(F.size, 0.1))


# ------------------------------------------------------------------ regulation

def test_load_regulation_known_answer():
    mv_ma, pct = rc.load_regulation(0.0, 1.8022, 1e-3, 1.7986)
    assert mv_ma == pytest.approx(3.6, abs=1e-9)
    assert pct == pytest.approx(0.0036 / 1.8022 * 100, rel=1e-12)     # 0.19976 %
    # over 0.1 mA the same drop is ten times the regulation
    assert rc.load_regulation(0.0, 1.8022, 1e-4, 1.7986)[0] == pytest.approx(36.0, abs=1e-9)


def test_load_regulation_sign():
    assert rc.load_regulation(0.0, 1.7986, 1e-3, 1.8022)[0] == pytest.approx(-3.6, abs=1e-9)


@pytest.mark.parametrize("args", [(1e-3, 1.80, 0.0, 1.79), (0.0, 1.80, 0.0, 1.79),
                                  (0.0, float("nan"), 1e-3, 1.79), (0.0, 1.80, 1e-3, None),
                                  (0.0, 0.0, 1e-3, 1.79)])
def test_load_regulation_refuses(args):
    with pytest.raises(RecordError):
        rc.load_regulation(*args)


def test_line_regulation_known_answer_and_sign():
    assert rc.line_regulation(2.0, 1.7984, 5.5, 1.7991) == pytest.approx(0.2, abs=1e-9)
    assert rc.line_regulation(2.0, 1.7991, 5.5, 1.7984) == pytest.approx(-0.2, abs=1e-9)


@pytest.mark.parametrize("args", [(5.5, 1.80, 2.0, 1.80), (2.0, 1.80, 2.0, 1.80),
                                  (2.0, float("inf"), 5.5, 1.80)])
def test_line_regulation_refuses(args):
    with pytest.raises(RecordError):
        rc.line_regulation(*args)


# ------------------------------------------------------------------ codes

def designed_law():
    """VOUT(c) = 1.2 / (2/3 - 0.003 (c - 16)): the designed divider, an ideal loop."""
    return [1.2 / (2.0 / 3.0 - 0.003 * (c - 16)) for c in range(32)]


def test_code_figures_known_answer():
    v = designed_law()
    got = rc.code_figures(v)
    assert got["span_up_pct"] == pytest.approx(7.23861, abs=1e-4)
    assert got["span_down_pct"] == pytest.approx(6.71642, abs=1e-4)
    # smallest step at the bottom: 1.2 (1/0.711667 - 1/0.714667) = 7.0787 mV; largest at
    # the top: 1.2 (1/0.621667 - 1/0.624667) = 9.2703 mV
    assert got["step_min_mv"] == pytest.approx(1.2e3 * (1 / 0.7116667 - 1 / 0.7146667), abs=1e-3)
    assert got["step_min_code"] == 0
    assert got["step_max_mv"] == pytest.approx(1.2e3 * (1 / 0.6216667 - 1 / 0.6246667), abs=1e-3)
    assert got["step_max_code"] == 30
    assert got["vout16_v"] == pytest.approx(1.8, abs=1e-12)


def test_code_figures_reversed_code_gives_negative_steps():
    got = rc.code_figures(designed_law()[::-1])
    assert got["step_min_mv"] < -9.0 and got["step_max_mv"] < -7.0
    assert got["step_min_code"] == 0 and got["step_max_code"] == 30


@pytest.mark.parametrize("big, small", [(3, 27), (27, 3)])
def test_code_figures_worst_steps_anywhere(big, small):
    steps = [10e-3] * 31
    steps[big] = 20e-3
    steps[small] = 5e-3
    v = [1.64]
    for s in steps:
        v.append(v[-1] + s)
    got = rc.code_figures(v)
    assert got["step_max_mv"] == pytest.approx(20.0, abs=1e-9) and got["step_max_code"] == big
    assert got["step_min_mv"] == pytest.approx(5.0, abs=1e-9) and got["step_min_code"] == small


@pytest.mark.parametrize("bad", [designed_law()[:31],
                                 designed_law()[:15] + [float("nan")] + designed_law()[16:],
                                 designed_law()[:5] + [6.0] + designed_law()[6:]])
def test_code_figures_refuse_garbled(bad):
    with pytest.raises(RecordError):
        rc.code_figures(bad)


# ------------------------------------------------------------------ reading

def test_slope_at_known_answer_sign_and_edges():
    x = np.linspace(0.3, 3.3, 151)                       # 20 mV steps, as the VSD sweeps
    assert rc.slope_at(x, 2e-3 - 50e-6 * x, 1.8) == pytest.approx(-50e-6, rel=1e-9)
    assert rc.slope_at(x, 1e-3 + 50e-6 * x, 1.8) == pytest.approx(50e-6, rel=1e-9)
    assert rc.slope_at(x, x ** 2, 1.8) == pytest.approx(3.6, rel=1e-6)
    for x0 in (0.3, 3.3, 5.0):
        with pytest.raises(RecordError):
            rc.slope_at(x, x, x0)
    with pytest.raises(RecordError):
        rc.slope_at(x[::-1], x, 1.8)                    # x must rise
    with pytest.raises(RecordError):
        rc.slope_at(x, np.where(x > 1.7, np.nan, x), 1.8)


def test_at_points():
    x = np.arange(0, 1001) * 1e-6
    y = 1.8 - x
    assert rc.at_points(x, y, (0.0, 30e-6, 1e-3), tol=1e-9) == pytest.approx([1.8, 1.8 - 30e-6, 1.799])
    with pytest.raises(RecordError):
        rc.at_points(x, y, (0.5e-6,), tol=1e-9)            # not a sample
    with pytest.raises(RecordError):
        rc.at_points(np.array([0.0, 0.0, 1.0]), np.array([1.0, 1.0, 2.0]), (0.0,))  # twice
    with pytest.raises(RecordError):
        rc.at_points(x, np.where(x > 5e-4, np.nan, y), (1e-3,), tol=1e-9)


def test_regulating():
    rc.regulating([1.80, 1.72, 1.88], "ok")
    for v in (1.70, 1.90, float("nan")):
        with pytest.raises(RecordError):
            rc.regulating([1.80, v], "bad")


def test_read_figures():
    text = "psrr_100_db = 69.1963\npsrr_1k_db = 46.9789\nvout_op_v = 1.79863\n"
    assert rc.read_figures(text, ["psrr_1k_db", "psrr_100_db"]) == {"psrr_1k_db": 46.9789,
                                                                      "psrr_100_db": 69.1963}
    for bad in ("psrr_1k_db = 46.9\n", "psrr_100_db = 1\npsrr_100_db = 2\n",
                "psrr_100_db = 6x.1\n", "psrr_100_db = nan\n", ""):
        with pytest.raises(RecordError):
            rc.read_figures(bad, ["psrr_100_db"])


HEADER = "* tt temp=-40.0\n.option seed=1 \n.temp -40.0\n.param vdd=3.3\n.param vlogic=1.8\n"


def test_header_params():
    assert rc.header_params(HEADER) == (-40.0, 3.3, 1.8)
    with pytest.raises(RecordError):
        rc.header_params(HEADER.replace(".param vlogic=1.8\n", ""))
    with pytest.raises(RecordError):
        rc.header_params(HEADER + ".temp 27\n")
    with pytest.raises(RecordError):
        rc.header_params(HEADER.replace("vdd=3.3", "vdd=three"))


def test_run_folder_names():
    assert rc._where("tt") == "tt"
    assert rc._where("tt", ("temp", -40)) == "tt_temp_-40.0"
    assert rc._where("tt", ("vdd", 2)) == "tt_vdd_2.0"
    assert rc._where("tt", ("temp", 125.0)) == "tt_temp_125.0"


def test_signoff_folder_refuses_failed_or_missing_run(tmp_path):
    r = rc.Signoff(tmp_path, "x", "whole", ["tt"], ("temp", (-40.0, 125.0)))
    (r.dir / "spec" / "whole" / "tt_temp_-40.0").mkdir(parents=True)
    r.rc = 1
    with pytest.raises(RecordError):
        r.folder("tt", -40.0)
    r.rc = 0
    assert r.folder("tt", -40.0).name == "tt_temp_-40.0"
    with pytest.raises(RecordError):
        r.folder("tt", 125.0)
    with pytest.raises(RecordError):                   # post.log missing
        r.figures("tt", ["vout_0_v"], -40.0)


# ------------------------------------------------------------------ decks

P = {"gm1": 18e-6, "ilim": 1.9e-6, "ro1": 7.2e6, "vsg1": 0.97, "is": 1.0e-3, "vt0": 1.07,
     "np": 1.74, "sigma": -0.004, "lambda": 0.26, "rz": 48.7e3, "cc": 47.4e-12, "cgs": 4.8e-12,
     "cgd": 2.2e-12, "cl": 100e-12, "k16": 0.66667, "seg": 0.003, "rdiv": 897e3,
     "vtrim": 0.9, "vtw": 0.02, "kg": 4e-12, "kr": 56e-12, "ko": -57e-12, "taud": 20e-6,
     "iq": 2.8e-6,
     "gm1s": 0.58e-6, "ilims": 62e-9, "ro1s": 107e6, "vsg1s": 0.805, "rdivs": 7.17e6,
     "iqs": 0.32e-6, "kgs": 4.3e-12, "krs": 59e-12, "kos": -60e-12, "tauds": 58e-6,
     "rflag": 28.8e6, "rflags": 29.7e6, "kt0": 0.7146, "kt3": 0.7056, "tdg": 11.8e-6,
     "tdr": 1.3e-6, "vrok": 1.096, "vrw": 0.01, "vcw": 0.001, "rbo": 1e3}


def test_model_deck_pins_and_rules():
    card = fit.model_card(P)
    deck = rc.model_deck(card, "t", 125.0, 3.3, 1.8, 1e-3, ["op"], code=5).splitlines()
    assert card in deck and ".temp 125" in deck
    assert deck[deck.index(".control") + 1].startswith("pre_osdi ")
    assert "set num_threads=1" in deck
    # code 5 = TRIM2 and TRIM0 high, each pin through 1 kohm
    assert "vt0 t0s 0 1.8" in deck and "vt2 t2s 0 1.8" in deck
    assert "vt1 t1s 0 0" in deck and "vt3 t3s 0 0" in deck and "vt4 t4s 0 0" in deck
    assert "rt3 t3s TRIM3 1000" in deck
    assert "vref vr0 0 1.2" in deck and "rref vr0 VREF 10000" in deck
    assert "iload VOUT 0 0.001" in deck and "rin vsup VIN 1" in deck
    assert "Ndut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N brm" in deck
    # SLEEP low through 1 kohm, BOR_N loaded by 0.5 pF, as benches/pins_code16.sp
    assert "vslp slp0 0 0" in deck and "rslp slp0 SLEEP 1000" in deck
    assert "cbor BOR_N 0 5e-13" in deck
    with pytest.raises(RecordError):
        rc.model_deck(card, "t", 27.0, 3.3, 1.8, 0.0, ["op"], code=32)


def test_card_value():
    card = fit.model_card(P)
    assert rc.card_value(card, "k16") == pytest.approx(0.66667)
    assert rc.card_value(card, "seg") == pytest.approx(0.003)
    with pytest.raises(RecordError):
        rc.card_value(card, "nope")


def test_record_writes_failures(tmp_path):
    r = rc.Record("load")
    r.row("tt 27 C", "load_reg_0_1ma", "mV/mA", 3.6, 3.7)
    r.fail("tt 125 C", "model load sweep", RecordError("no load.dat written"))
    r.write(tmp_path)
    text = (tmp_path / "load.csv").read_text()
    assert "-0.1" in text and "FAILED model load sweep: no load.dat written" in text
    assert r.failures == ["load tt 125 C: FAILED model load sweep: no load.dat written"]


# ------------------------------------------------------------------ with the simulator

def test_run_deck_fails_on_a_broken_deck(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 nonsense\n.control\nop\nprint v(a)\nquit\n.endc\n.end\n"
    with pytest.raises(RecordError):
        rc.run_deck(tmp_path / "run", deck, ["never.dat"])


def test_model_codes_and_load_known_answer(osdi, tmp_path, monkeypatch):
    """The model regulates its tap at VREF: VOUT(c) = 1.2 / k(c) within the loop's error."""
    monkeypatch.setattr(rc, "OSDI", osdi)
    card = fit.model_card(P)
    log = rc.run_deck(tmp_path / "codes", rc.model_deck(card, "codes", 27.0, 3.3, 1.8, 100e-6,
                                                        rc.codes_analysis(1.8)))
    v = [rc.printed(log, f"vout_{c:02d}") for c in range(32)]
    for c in (0, 16, 31):
        assert v[c] == pytest.approx(1.2 / (P["k16"] - P["seg"] * (c - 16)), abs=1e-3)
    rc.run_deck(tmp_path / "load", rc.model_deck(card, "load", 27.0, 3.3, 1.8, 0.0,
                                                 rc.load_analysis()), ["load.dat"])
    t = rc.measure.read_table(str(tmp_path / "load" / "load.dat"), ["i-sweep", "v(vout)"])
    v0, v1 = rc.at_points(t["i-sweep"], t["v(vout)"], (0.0, 1e-3), tol=1e-9)
    mv_ma, _ = rc.load_regulation(0.0, v0, 1e-3, v1)
    assert 0.5 < mv_ma < 20.0           # VOUT falls with load, by millivolts


def test_run_all_keeps_within_the_cores(monkeypatch):
    """Calls start in order, never more jobs at once than cores (a larger call runs alone)."""
    monkeypatch.setattr(rc.time, "sleep", lambda s: None)
    log, state = [], {"busy": 0, "peak": 0}

    class Call:
        def __init__(self, name, jobs):
            self.name, self.jobs, self.rc, self.seconds, self.left = name, jobs, None, None, 2

        def start(self):
            log.append(self.name)
            state["busy"] += self.jobs
            state["peak"] = max(state["peak"], state["busy"])

        def poll(self):
            self.left -= 1
            if self.left > 0:
                return False
            state["busy"] -= self.jobs
            self.rc, self.seconds = 0, 0.0
            return True

    calls = [Call("a", 3), Call("b", 3), Call("c", 3), Call("d", 9), Call("e", 2)]
    rc.run_all(calls, 6)
    assert log == ["a", "b", "c", "d", "e"]
    assert state["peak"] == 9 and all(c.rc == 0 for c in calls)


def _dsweep(path, gates, scale=1.0):
    """A dsweep.dat as the model bench writes it, from the model's own pass law (x scale)."""
    ut = 8.617333262e-5 * 300.15
    rows = [" v-sweep i(vout) v(xcore.gate)"]
    for g in gates:
        for vo in np.arange(0.3, 3.29, 0.02):
            i = scale * float(fit.pass_current(3.3 - g, 3.3 - vo, P, ut))
            rows.append(f" {vo:.10e} {i:.10e} {g:.10e}")
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_pass_rows_against_the_law_itself(tmp_path, scale):
    (tmp_path / "sweeps").mkdir()
    fit.write_params(tmp_path / "params.json", P, {"corner": "tt", "temp": 27.0, "vdd": 3.3})
    _dsweep(tmp_path / "sweeps" / "dsweep.dat", [2.15, 2.23, 2.31, 2.40, 2.48], scale)
    r = rc.Record("psrr")
    rc.pass_rows(r, "tt", tmp_path / "params.json")
    gds = [row for row in r.rows if row["quantity"] == "pass_gds"]
    assert len(gds) == 5
    for row in gds:     # transistors drawn at twice the law: the model reads half of them
        assert float(row["model"]) / float(row["transistors"]) == pytest.approx(1 / scale, rel=2e-3)
    assert f"model / transistors {1 / scale:.2f}" in r.lines[0]


def test_pass_rows_refuse_a_sweep_of_other_gates(tmp_path):
    (tmp_path / "sweeps").mkdir()
    fit.write_params(tmp_path / "params.json", P, {"corner": "tt", "temp": 27.0, "vdd": 3.3})
    _dsweep(tmp_path / "sweeps" / "dsweep.dat", [2.15, 2.23, 2.31, 2.40])
    with pytest.raises(RecordError):
        rc.pass_rows(rc.Record("psrr"), "tt", tmp_path / "params.json")

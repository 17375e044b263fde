"""Known-answer tests of the noise figures (benches/post.py noise) and of doc/plots.py's
reading and measuring helpers. Matplotlib is not needed: doc/plots.py imports it only to draw."""
import importlib.util
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure as m  # noqa: E402
import post  # noqa: E402

_had_mpl = "matplotlib" in sys.modules
_spec = importlib.util.spec_from_file_location("plots", os.path.join(HERE, "..", "doc", "plots.py"))
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

F = np.logspace(1, 6, 101)          # the noise deck's sweep: 10 Hz to 1 MHz, 20 points a decade
FLAT_RMS = 100e-9 * math.sqrt(100e3 - 10)


def test_import_needs_no_matplotlib():
    assert _had_mpl or "matplotlib" not in sys.modules


# ------------------------------------------------------------------ noise integration

def test_flat_density_known_answer():
    assert post.noise_rms(F, np.full_like(F, 100e-9), 10, 100e3) == pytest.approx(FLAT_RMS, rel=1e-9)


def test_flat_density_doubled_is_twice():
    r = post.noise_rms(F, np.full_like(F, 200e-9), 10, 100e3)
    assert r == pytest.approx(2 * FLAT_RMS, rel=1e-9)
    assert r != pytest.approx(FLAT_RMS, rel=0.1)


def test_band_between_points():
    # 15 Hz and 50 kHz are not points of the sweep
    r = post.noise_rms(F, np.full_like(F, 100e-9), 15, 50e3)
    assert r == pytest.approx(100e-9 * math.sqrt(50e3 - 15), rel=1e-9)


def test_one_over_f_known_answer():
    # S = K/f integrates to K ln(f2/f1); a trapezoid on the log grid would read high
    k = 1e-10
    r = post.noise_rms(F, np.sqrt(k / F), 10, 100e3)
    assert r == pytest.approx(math.sqrt(k * math.log(1e4)), rel=1e-9)


def test_rising_density_known_answer():
    # d = 1e-9 * sqrt(f): S = 1e-18 f integrates to 1e-18 (f2^2 - f1^2)/2
    r = post.noise_rms(F, 1e-9 * np.sqrt(F), 10, 100e3)
    assert r == pytest.approx(math.sqrt(1e-18 * (100e3 ** 2 - 10 ** 2) / 2), rel=1e-9)


def test_density_at_power_law():
    d = 1e-6 / np.sqrt(F)
    assert post.noise_density_at(F, d, 1234.0) == pytest.approx(1e-6 / math.sqrt(1234.0), rel=1e-9)
    assert post.noise_density_at(F, d, 1e3) == pytest.approx(1e-6 / math.sqrt(1e3), rel=1e-9)


@pytest.mark.parametrize("f1,f2", [(100e3, 10), (10, 10), (5, 100e3), (10, 2e6)])
def test_band_empty_or_outside_fails(f1, f2):
    with pytest.raises(m.MeasureError):
        post.noise_rms(F, np.full_like(F, 1e-7), f1, f2)


@pytest.mark.parametrize("bad", [-1e-7, 0.0, float("nan"), float("inf")])
def test_bad_density_fails(bad):
    d = np.full_like(F, 1e-7)
    d[40] = bad
    with pytest.raises(m.MeasureError):
        post.noise_rms(F, d, 10, 100e3)
    with pytest.raises(m.MeasureError):
        post.noise_density_at(F, d, 1e3)


def test_frequency_not_rising_fails():
    f = F.copy()
    f[[10, 11]] = f[[11, 10]]
    with pytest.raises(m.MeasureError):
        post.noise_rms(f, np.full_like(F, 1e-7), 10, 100e3)
    with pytest.raises(m.MeasureError):
        post.noise_rms(F[:50], np.full(51, 1e-7), 10, 1e3)


def test_density_outside_sweep_fails():
    with pytest.raises(m.MeasureError):
        post.noise_density_at(F, np.full_like(F, 1e-7), 2e6)


# ------------------------------------------------------------------ the noise bench's post

def _noise_run(d, dens=100e-9, vop=1.80, total=None, extra=(), f=F, dev=True, spectrum=None):
    """A run folder as benches/noise.sp leaves it, with a flat density."""
    with open(d / "noise.dat", "w") as fh:
        fh.write(" frequency onoise_spectrum\n")
        for i, x in enumerate(f):
            y = ("%.10e" % dens) if spectrum is None else spectrum[i]
            fh.write(" %.10e %s\n" % (x, y))
    with open(d / "noise_op.dat", "w") as fh:
        fh.write(" vsup vop vop\n 3.3 %.10e %.10e\n" % (vop, vop))
    if dev:
        if total is None:
            total = dens * math.sqrt(f[-1] - f[0])
        lines = ["inoise_total = 1.0e-01",
                 "onoise_total = %.10e" % total,
                 "onoise_total.m.xdut.xcore.x1.msky130_fd_pr__nfet_g5v0d10v5 = 1.0e-05",
                 "onoise_total.m.xdut.xcore.x1.msky130_fd_pr__nfet_g5v0d10v5.id = 8.0e-06",
                 "onoise_total_r.xdut.xdiv.xrt1.rbody = 9.3e-06",
                 "onoise_total_r.xdut.xdiv.xrt1.rbody_thermal = 9.3e-06"] + list(extra)
        (d / "noise_dev.txt").write_text("\n".join(lines) + "\n")


def _post_noise(d, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(d))
    return dict(post.run("noise"))


def test_post_noise_known_answer(tmp_path, monkeypatch):
    _noise_run(tmp_path)
    fig = _post_noise(tmp_path, monkeypatch)
    assert fig["noise_uvrms"] == pytest.approx(1e6 * FLAT_RMS, rel=1e-6)
    assert fig["noise_1k_nv"] == pytest.approx(100.0, rel=1e-6)
    assert fig["noise_10k_nv"] == pytest.approx(100.0, rel=1e-6)
    assert fig["vout_op_v"] == pytest.approx(1.80)


def test_post_noise_main_prints_figures(tmp_path, monkeypatch, capsys):
    _noise_run(tmp_path, dens=200e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "noise"]) == 0
    out = capsys.readouterr().out
    assert "noise_uvrms = %.6g" % (2e6 * FLAT_RMS) in out
    assert "noise_1k_nv = 200" in out


@pytest.mark.parametrize("extra", [
    ["onoise_total.m.xdut.xtree.xmn0_0_0.msky130_fd_pr__nfet_01v8.id = -nan"],
    ["onoise_total.m.xdut.xtree.xmn0_0_0.msky130_fd_pr__nfet_01v8.id = nan"],
    ["onoise_total.m.xdut.xtree.xmn0_0_0.msky130_fd_pr__nfet_01v8.id = -1.0e-06"],
    ["onoise_total.m.xdut.xtree.xmn0_0_0 = garbled"],
    ["a line without an equals sign"],
])
def test_post_noise_bad_source_fails(tmp_path, monkeypatch, extra):
    _noise_run(tmp_path, extra=extra)
    with pytest.raises(m.MeasureError):
        _post_noise(tmp_path, monkeypatch)


def test_post_noise_without_divider_fails(tmp_path, monkeypatch):
    _noise_run(tmp_path)
    p = tmp_path / "noise_dev.txt"
    p.write_text("".join(ln for ln in p.read_text().splitlines(True) if "xdiv" not in ln))
    with pytest.raises(m.MeasureError, match="divider"):
        _post_noise(tmp_path, monkeypatch)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_post_noise_total_disagrees_fails(tmp_path, monkeypatch, factor):
    _noise_run(tmp_path, total=factor * 100e-9 * math.sqrt(F[-1] - F[0]))
    with pytest.raises(m.MeasureError, match="ngspice"):
        _post_noise(tmp_path, monkeypatch)


def test_post_noise_missing_dev_fails(tmp_path, monkeypatch):
    _noise_run(tmp_path, dev=False)
    with pytest.raises(m.MeasureError):
        _post_noise(tmp_path, monkeypatch)


def test_post_noise_dev_not_a_noise_run_fails(tmp_path, monkeypatch):
    _noise_run(tmp_path)
    (tmp_path / "noise_dev.txt").write_text("v(vout) = 1.8\n")
    with pytest.raises(m.MeasureError):
        _post_noise(tmp_path, monkeypatch)


@pytest.mark.parametrize("bad", ["nan", "-nan", "-1.0e-07", "x"])
def test_post_noise_bad_spectrum_fails(tmp_path, monkeypatch, bad):
    spec = ["%.10e" % 100e-9] * len(F)
    spec[30] = bad
    _noise_run(tmp_path, spectrum=spec)
    with pytest.raises(m.MeasureError):
        _post_noise(tmp_path, monkeypatch)


def test_post_noise_short_sweep_fails(tmp_path, monkeypatch):
    _noise_run(tmp_path, f=F[:81])          # stops at 100 kHz
    with pytest.raises(m.MeasureError, match="sweep"):
        _post_noise(tmp_path, monkeypatch)


def test_post_noise_not_regulating_fails(tmp_path, monkeypatch):
    _noise_run(tmp_path, vop=1.5)
    with pytest.raises(m.MeasureError):
        _post_noise(tmp_path, monkeypatch)


def test_post_noise_missing_spectrum_fails(tmp_path, monkeypatch):
    _noise_run(tmp_path)
    os.remove(tmp_path / "noise.dat")
    with pytest.raises(m.MeasureError):
        _post_noise(tmp_path, monkeypatch)


# ------------------------------------------------------------------ doc/plots.py: finding runs

@pytest.mark.parametrize("name,want", [
    ("tt", ("tt", {})),
    ("ss_cold", ("ss_cold", {})),
    ("ss_cold_iload_0.001", ("ss_cold", {"iload": 0.001})),
    ("ff_hot_iload_0.0", ("ff_hot", {"iload": 0.0})),
    ("tt_temp_-40.0", ("tt", {"temp": -40.0})),
    ("tt_iload_0.001_vdd_5.5", ("tt", {"iload": 0.001, "vdd": 5.5})),
    ("tt_iload", None),
    ("tt_0.001", None),
    ("sf", None),
    ("ttx", None),
])
def test_parse_point(name, want):
    assert plots.parse_point(name) == want


def _runs(tmp_path, names, bench="loop"):
    root = tmp_path / "run"
    for n in names:
        (root / "spec" / bench / n).mkdir(parents=True)
    return root


def test_find_run_by_parameter(tmp_path):
    root = _runs(tmp_path, ["tt_iload_0.0", "tt_iload_0.001", "ss_cold_iload_0.001"])
    assert plots.find_run([root], "loop", "tt", iload=1e-3).name == "tt_iload_0.001"
    assert plots.find_run([root], "loop", "tt", iload=0).name == "tt_iload_0.0"
    assert plots.find_run([root], "loop", "ss_cold", iload=1e-3).name == "ss_cold_iload_0.001"


def test_find_run_missing_or_twice_fails(tmp_path):
    root = _runs(tmp_path, ["tt_iload_0.001"])
    with pytest.raises(plots.PlotError):
        plots.find_run([root], "loop", "ff_hot", iload=1e-3)
    with pytest.raises(plots.PlotError):
        plots.find_run([root], "loop", "tt")                    # parameter not asked for
    with pytest.raises(plots.PlotError):
        plots.find_run([root], "psrr", "tt")
    other = tmp_path / "other"
    (other / "spec" / "loop" / "tt_iload_0.001").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="2 runs"):
        plots.find_run([root, other], "loop", "tt", iload=1e-3)


def test_run_roots(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.run_roots([], default=tmp_path / "absent")
    with pytest.raises(plots.PlotError):
        plots.run_roots([], default=tmp_path)                   # empty
    (tmp_path / "b").mkdir()
    (tmp_path / "a").mkdir()
    assert [p.name for p in plots.run_roots([], default=tmp_path)] == ["a", "b"]
    with pytest.raises(plots.PlotError):
        plots.run_roots([str(tmp_path / "absent")])


# ------------------------------------------------------------------ doc/plots.py: measuring

def test_wave_short_record_fails(tmp_path):
    with open(tmp_path / "r.dat", "w") as fh:
        fh.write(" time v(VOUT)\n")
        for t in np.linspace(0, 900e-6, 10):
            fh.write(" %.10e 1.8\n" % t)
    t, v = plots.wave(tmp_path, "r.dat", 900e-6)
    assert len(t) == 10 and v[0] == 1.8
    with pytest.raises(m.MeasureError):
        plots.wave(tmp_path, "r.dat", 1000e-6)
    with pytest.raises(m.MeasureError):
        plots.wave(tmp_path, "absent.dat", 900e-6)


def test_psrr_db_sign_and_zero():
    assert plots.psrr_db(np.array([0.01, 0.1j]))[0] == pytest.approx(40.0)
    assert plots.psrr_db(np.array([0.01, 0.1j]))[1] == pytest.approx(20.0)
    with pytest.raises(m.MeasureError):
        plots.psrr_db(np.array([0.01, 0.0]))


def test_loop_curves_one_pole():
    f = np.logspace(-1, 7, 801)
    lg = 1000.0 / (1 + 1j * f / 10.0)              # unity gain near 10 kHz, 90 deg margin
    g, ph, pm, ugf = plots.loop_curves(f, lg)
    assert g[0] == pytest.approx(60.0, abs=0.01)
    assert pm == pytest.approx(90.06, abs=0.1)
    assert ugf == pytest.approx(10e3 * math.sqrt(1 - 1e-6), rel=1e-2)
    lg2 = lg / (1 + 1j * f / 10e3)                 # second pole at the crossing: ~52 deg
    assert plots.loop_curves(f, lg2)[2] == pytest.approx(51.8, abs=1.0)
    with pytest.raises(m.MeasureError):
        plots.loop_curves(f, -lg)                  # positive feedback: phase 180 deg at DC


def test_noise_figures_flat():
    rms, n1k, n10k = plots.noise_figures(F, np.full_like(F, 100e-9))
    assert rms == pytest.approx(1e6 * FLAT_RMS, rel=1e-9)
    assert n1k == pytest.approx(100.0) and n10k == pytest.approx(100.0)


def test_noise_curve_checks(tmp_path):
    _noise_run(tmp_path)
    f, d = plots.noise_curve(tmp_path)
    assert len(f) == len(F) and d[0] == pytest.approx(100e-9)
    _noise_run(tmp_path, spectrum=["-1.0e-07"] * len(F))
    with pytest.raises(m.MeasureError):
        plots.noise_curve(tmp_path)


def test_codes_curve(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.codes_curve(tmp_path)
    rows = ["code vout_v fb_v vref_v"] + ["%d %.6f 1.2 1.2" % (c, 1.7 + c * 0.006) for c in range(32)]
    (tmp_path / "codes_vout.txt").write_text("\n".join(rows) + "\n")
    v = plots.codes_curve(tmp_path)
    assert len(v) == 32 and v[16] == pytest.approx(1.796)
    (tmp_path / "codes_vout.txt").write_text("\n".join(rows[:20]) + "\n")
    with pytest.raises(plots.PlotError):
        plots.codes_curve(tmp_path)


# ------------------------------------------------------------------ doc/plots.py: records

def _psrr_csv(path, rows):
    path.write_text("corner,iload_a,source,frequency_hz,psrr_db\n" +
                    "".join(",".join(map(str, r)) + "\n" for r in rows))


def test_read_psrr_record(tmp_path):
    p = tmp_path / "psrr_curves.csv"
    _psrr_csv(p, [("tt", 0, "model", 10, 80.0), ("tt", 0, "model", 100, 70.0),
                  ("tt", 0.001, "transistors", 10, 75.0), ("tt", 0.001, "transistors", 100, 69.0)])
    rec = plots.read_psrr_record(p)
    f, db = rec[("tt", 0.0, "model")]
    assert list(f) == [10, 100] and list(db) == [80.0, 70.0]
    assert list(rec[("tt", 1e-3, "transistors")][1]) == [75.0, 69.0]


@pytest.mark.parametrize("rows", [
    [("tt", 0, "model", 10, "x"), ("tt", 0, "model", 100, 70.0)],
    [("tt", 0, "model", 10, "nan"), ("tt", 0, "model", 100, 70.0)],
    [("tt", 0, "model", 100, 80.0), ("tt", 0, "model", 10, 70.0)],
    [("tt", 0, "model", 10, 80.0)],
])
def test_read_psrr_record_bad_fails(tmp_path, rows):
    p = tmp_path / "psrr_curves.csv"
    _psrr_csv(p, rows)
    with pytest.raises(plots.PlotError):
        plots.read_psrr_record(p)


def test_read_psrr_record_missing_or_wrong_header_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_psrr_record(tmp_path / "absent.csv")
    (tmp_path / "p.csv").write_text("corner,frequency_hz\ntt,10\n")
    with pytest.raises(plots.PlotError):
        plots.read_psrr_record(tmp_path / "p.csv")


HEAD = "case,quantity,unit,model,transistors,model_minus_transistors,status\n"


def _codes_rows(temp, model=1.7, tr=1.71, codes=range(32)):
    case = "tt %g C VIN 3.3 V 0.1 mA" % temp
    return ["%s,vout_code_%02d,V,%.4f,%s,,ok\n" % (case, c, model + 0.006 * c,
                                                   "" if tr is None else "%.4f" % (tr + 0.006 * c))
            for c in codes]


def test_read_codes_record(tmp_path):
    p = tmp_path / "codes.csv"
    p.write_text(HEAD + "".join(_codes_rows(27) + _codes_rows(-40, tr=None) + _codes_rows(125))
                 + "tt 27 C VIN 3.3 V 0.1 mA,span_up_pct,%,2.0,2.1,-0.1,ok\n")
    rec = plots.read_codes_record(p)
    assert sorted(rec) == [-40.0, 27.0, 125.0]
    model, tr = rec[27.0]
    assert model[0] == pytest.approx(1.7) and model[31] == pytest.approx(1.7 + 0.186)
    assert tr[16] == pytest.approx(1.71 + 0.096)
    assert rec[-40.0][1] is None


@pytest.mark.parametrize("body", [
    "".join(_codes_rows(27, codes=range(31))),                              # a code missing
    "".join(_codes_rows(27)) + _codes_rows(27, codes=[5])[0],               # a code twice
    "".join(_codes_rows(27)[:10] + _codes_rows(27, tr=None)[10:]),          # partial transistors
    "".join(_codes_rows(27)) + "tt 27 C VIN 3.3 V 0.1 mA,model codes,,,,,FAILED no run\n",
    "".join(_codes_rows(27)).replace("1.7060", "abc"),                      # garbled
    "".join(_codes_rows(27)).replace("tt 27 C", "tt hot"),                  # no temperature
    "",                                                                     # no rows
])
def test_read_codes_record_bad_fails(tmp_path, body):
    p = tmp_path / "codes.csv"
    p.write_text(HEAD + body)
    with pytest.raises(plots.PlotError):
        plots.read_codes_record(p)


def test_records_state(tmp_path, capsys):
    assert plots.records_state(tmp_path / "absent", asked=False) is False
    assert "not drawn" in capsys.readouterr().out
    with pytest.raises(plots.PlotError):
        plots.records_state(tmp_path / "absent", asked=True)
    (tmp_path / "psrr_curves.csv").write_text("x\n")
    for asked in (False, True):
        with pytest.raises(plots.PlotError):                # one record of two
            plots.records_state(tmp_path, asked=asked)
    (tmp_path / "codes.csv").write_text("x\n")
    assert plots.records_state(tmp_path, asked=True) is True


# ------------------------------------------------------------------ doc/plots.py: run checks

def test_run_figures(tmp_path):
    (tmp_path / "post.log").write_text("psrr_100_db = 69.1963\npsrr_1k_db = 46.9789\n\n")
    assert plots.run_figures(tmp_path) == {"psrr_100_db": 69.1963, "psrr_1k_db": 46.9789}


def test_run_figures_command_log_notes(tmp_path):
    (tmp_path / "command.log").write_text("# dc: 7.8 s, exit 0\n# gm1 = 1.8e-05\nundershoot_tr_mv = 9.89767\n")
    assert plots.run_figures(tmp_path) == {"undershoot_tr_mv": 9.89767}


@pytest.mark.parametrize("text", [
    "post psrr: measurement failed: operating point VOUT -0.73 V: not the regulating state\n",
    "",
    "psrr_100_db = nan\n",
    "psrr_100_db = 69.2\nTraceback (most recent call last):\n",
    "psrr_100_db = x\n",
])
def test_run_figures_failed_post(tmp_path, text):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.run_figures(tmp_path)


def test_run_figures_no_log_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.run_figures(tmp_path)


@pytest.mark.parametrize("mine,printed", [(9.0, 10.0), (10.0, 9.0), (-46.98, 46.98), (20.0, 10.0)])
def test_agree_unequal_fails_in_both_orders(mine, printed):
    with pytest.raises(plots.PlotError):
        plots.agree("x", mine, {"f": printed}, "f")


def test_agree_within_print_precision():
    assert plots.agree("x", 46.97891, {"f": 46.9789}, "f") == 46.97891
    with pytest.raises(plots.PlotError):
        plots.agree("x", 1.0, {"g": 1.0}, "f")           # not printed


def test_span_follows_window():
    x = np.linspace(-600, 400, 1001)
    y = np.where(x < -500, 0.0, 1.8)                       # VIN at 0 before the window
    y[650] = 1.4                                           # x = 50: the dip
    lo, hi = plots.span([(x, y)], -5, 100, pad=0.0)
    assert (lo, hi) == (1.4, 1.8)
    lo2, hi2 = plots.span([(x, y), (x, y + 0.5)], -5, 100, pad=0.1)
    assert lo2 == pytest.approx(1.4 - 0.09) and hi2 == pytest.approx(2.3 + 0.09)
    with pytest.raises(plots.PlotError):
        plots.span([(x, y)], 500, 600)


def test_code_steps_mv():
    v = 1.7 + 0.006 * np.arange(32)
    v[10] -= 0.010                                         # code 10 lowers VOUT from code 9
    st = plots.code_steps_mv(v)
    assert len(st) == 31
    assert st[0] == pytest.approx(6.0)
    assert st[9] == pytest.approx(-4.0) and st[10] == pytest.approx(16.0)
    with pytest.raises(plots.PlotError):
        plots.code_steps_mv(v[:31])
    v[3] = float("nan")
    with pytest.raises(plots.PlotError):
        plots.code_steps_mv(v)

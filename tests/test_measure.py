"""Known-answer tests of scripts/measure.py and the bench figures of scripts/post.py."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure as m  # noqa: E402
import post  # noqa: E402


def write(path, header, rows):
    with open(path, "w") as fh:
        fh.write(" ".join(header) + "\n")
        for r in rows:
            fh.write(" ".join("%.10e" % x for x in r) + "\n")


# ------------------------------------------------------------------ reading

def test_read_table_known(tmp_path):
    p = tmp_path / "a.dat"
    write(p, ["time", "v(VOUT)"], [(0, 1.0), (1, 2.0), (2, 3.0)])
    t = m.read_table(str(p), ["time", "v(vout)"])
    assert list(t["v(vout)"]) == [1.0, 2.0, 3.0]


def test_read_table_missing_file(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_table(str(tmp_path / "none.dat"))


def test_read_table_garbled(tmp_path):
    p = tmp_path / "a.dat"
    p.write_text("time v\n0 1\n1 x2\n")
    with pytest.raises(m.MeasureError):
        m.read_table(str(p))


def test_read_table_short_row_and_nan(tmp_path):
    p = tmp_path / "a.dat"
    p.write_text("time v\n0 1\n1\n")
    with pytest.raises(m.MeasureError):
        m.read_table(str(p))
    p.write_text("time v\n0 1\n1 nan\n")
    with pytest.raises(m.MeasureError):
        m.read_table(str(p))


def test_read_table_missing_column(tmp_path):
    p = tmp_path / "a.dat"
    write(p, ["time", "v(a)"], [(0, 1), (1, 1)])
    with pytest.raises(m.MeasureError):
        m.read_table(str(p), ["time", "v(vout)"])


def test_complex_columns(tmp_path):
    p = tmp_path / "a.dat"
    write(p, ["frequency", "h", "h"], [(1, 0.5, -0.25), (10, 0.1, 0.2)])
    tab = m.read_table(str(p))
    h = m.complex_column(tab, "h")
    assert h[0] == pytest.approx(0.5 - 0.25j)


# ------------------------------------------------------------------ time domain

def test_plateau_and_settle():
    t = np.linspace(0, 1, 101)
    y = np.where(t < 0.5, 1.0, 2.0)
    assert m.plateau(t, y, 0.6, 1.0) == pytest.approx(2.0)
    assert m.plateau(t, y, 0.0, 0.4) == pytest.approx(1.0)
    with pytest.raises(m.MeasureError):
        m.plateau(t, y, 0.3, 0.7, tol=0.1)
    with pytest.raises(m.MeasureError):
        m.plateau(t, y, 2.0, 3.0)


def test_first_crossing_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 3.0, 1.0])
    assert m.first_crossing(t, y, 2.0) == pytest.approx(1.5)
    assert m.first_crossing(t, y, 2.0, rising=False) == pytest.approx(2.5)
    with pytest.raises(m.MeasureError):
        m.first_crossing(t, y, 5.0)


def test_undershoot_and_recovery():
    t = np.linspace(0, 2e-3, 2001)
    v = np.full_like(t, 1.8)
    v[(t > 1.0e-3) & (t < 1.1e-3)] = 1.75           # 50 mV dip
    v[(t > 1.3e-3)] = 1.782                         # settles 1% low after the ramp end (1.2 ms)
    assert m.undershoot_mv(t, v, 0.9e-3, 0.9e-3, 2e-3) == pytest.approx(50.0, rel=1e-6)
    assert m.recovery_pct(t, v, 0.9e-3, 1.2e-3) == pytest.approx(1.0, rel=1e-3)
    # a rise after the ramp counts as much as a fall (abs)
    v2 = np.where(t > 1.3e-3, 1.818, 1.8)
    assert m.recovery_pct(t, v2, 0.9e-3, 1.2e-3) == pytest.approx(1.0, rel=1e-3)


# ------------------------------------------------------------------ frequency domain

def one_pole_two(f, a0=1000.0, p1=10.0, p2=1e5):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_known():
    f = np.logspace(0, 8, 801)
    lg = one_pole_two(f)
    pm, ugf = m.phase_margin(f, lg)
    # unity gain near 1e4 Hz (a0 p1), second pole at 1e5: PM = 180 - 90 - atan(0.0995) ~ 84.3
    wu = ugf
    expect = 180 - math.degrees(math.atan(wu / 10.0)) - math.degrees(math.atan(wu / 1e5))
    assert ugf == pytest.approx(9950, rel=0.02)
    assert pm == pytest.approx(expect, abs=0.3)
    # p2 at the crossover: PM ~ 45
    pm2, _ = m.phase_margin(f, one_pole_two(f, a0=1000.0, p1=10.0, p2=1e4))
    assert pm2 == pytest.approx(52.0, abs=2.0)


def test_phase_margin_wrong_sign_fails():
    f = np.logspace(0, 8, 801)
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, -one_pole_two(f))


def test_phase_margin_no_crossing_fails():
    f = np.logspace(0, 2, 50)
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, one_pole_two(f))


def test_db_at():
    f = np.logspace(1, 5, 41)
    h = 0.01 * np.ones_like(f) + 0j      # -40 dB flat
    assert m.db_at(f, h, 100.0) == pytest.approx(-40.0)
    with pytest.raises(m.MeasureError):
        m.db_at(f, h, 1.0)


# ------------------------------------------------------------------ worst

def test_worst_abs_both_orders_and_sign():
    assert m.worst_abs([0.3, -0.7, 0.5]) == -0.7
    assert m.worst_abs([0.5, -0.7, 0.3]) == -0.7
    assert m.worst_abs([-0.2, 0.9]) == 0.9
    assert m.worst_abs([0.9, -0.2]) == 0.9
    with pytest.raises(m.MeasureError):
        m.worst_abs([0.1, float("nan")])
    with pytest.raises(m.MeasureError):
        m.worst_abs([])


# ------------------------------------------------------------------ bench figures

def test_whole_figures(tmp_path, monkeypatch):
    t = np.linspace(0, 1.8e-3, 1801)
    v = np.select([t < 0.605e-3, t < 1.205e-3], [1.81, 1.80], 1.79)
    write(tmp_path / "whole.dat", ["time", "v(VOUT)"], zip(t, v))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figs = dict(post.run("whole"))
    assert figs["vout_100u_v"] == pytest.approx(1.80)
    assert figs["err_max_pct"] == pytest.approx(0.01 / 1.8 * 100, rel=1e-3)
    # an excursion over 1.98 V fails the run
    v2 = v.copy()
    v2[10] = 2.0
    write(tmp_path / "whole.dat", ["time", "v(VOUT)"], zip(t, v2))
    with pytest.raises(m.MeasureError):
        post.run("whole")


def test_startup_figures(tmp_path, monkeypatch):
    t = np.linspace(0, 400e-6, 4001)
    v = np.clip((t - 50e-6) * 1.8 / 100e-6, 0, 1.8)      # crosses 1.71 V at 145 us
    write(tmp_path / "startup.dat", ["time", "v(VOUT)"], zip(t, v))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figs = dict(post.run("startup"))
    assert figs["t_171_us"] == pytest.approx(145.0, rel=1e-3)
    assert figs["vpeak_v"] == pytest.approx(1.8)
    v[0] = -0.05                                          # starts below -10 mV
    write(tmp_path / "startup.dat", ["time", "v(VOUT)"], zip(t, v))
    with pytest.raises(m.MeasureError):
        post.run("startup")


def test_iq_reads_settled_current(tmp_path, monkeypatch):
    t = np.linspace(0, 2.5e-3, 2501)
    v = np.full_like(t, 1.8)
    i = np.full_like(t, 3.5e-6)
    write(tmp_path / "iq.dat", ["time", "v(VOUT)", "iin"], zip(t, v, i))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dict(post.run("iq"))["iq_ua"] == pytest.approx(3.5)
    # VOUT still falling by 0.5% over the read window: not settled, must fail
    v2 = 1.8 - 9e-3 * (t - 2.3e-3).clip(0) / 0.2e-3
    write(tmp_path / "iq.dat", ["time", "v(VOUT)", "iin"], zip(t, v2, i))
    with pytest.raises(m.MeasureError):
        post.run("iq")


def test_offset_sign(tmp_path, monkeypatch):
    t = np.linspace(0, 1.8e-3, 1801)
    dv = np.select([t < 0.605e-3, t < 1.205e-3], [6e-3, 0.5e-3], -3e-3)
    write(tmp_path / "offset.dat", ["time", "v(VOUT)", "dv"], zip(t, np.full_like(t, 1.8), dv))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figs = dict(post.run("offset"))
    assert figs["sys_mv"] == pytest.approx(0.5)
    assert figs["drift_mv"] == pytest.approx(9.0)       # 0 A minus 1 mA, not the reverse


def test_post_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "ramp"]) == 1

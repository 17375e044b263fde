"""Known-answer tests of benches/measure.py and the bench figures of benches/post.py."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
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
    b = np.where(t >= 160e-6, v, 0.0)                     # BOR_N rises once at 160 us
    head = ["time", "v(VOUT)", "v(BOR_N)"]
    write(tmp_path / "startup.dat", head, zip(t, v, b))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figs = dict(post.run("startup"))
    assert figs["t_171_us"] == pytest.approx(145.0, rel=1e-3)
    assert figs["vpeak_v"] == pytest.approx(1.8)
    assert (figs["bor_rises"], figs["bor_falls"]) == (1, 0)
    assert figs["bor_rise_vout_v"] == pytest.approx(1.8)
    # BOR_N following VOUT up from the start is high without an edge: no rise, no figure
    write(tmp_path / "startup.dat", head, zip(t, v, v))
    figs = dict(post.run("startup"))
    assert figs["bor_rises"] == 0 and "bor_rise_vout_v" not in figs
    # a rise at 100 us, VOUT there 0.9 V
    write(tmp_path / "startup.dat", head, zip(t, v, np.where(t >= 100e-6, v, 0.0)))
    assert dict(post.run("startup"))["bor_rise_vout_v"] == pytest.approx(0.9, rel=1e-2)
    v[0] = -0.05                                          # starts below -10 mV
    write(tmp_path / "startup.dat", head, zip(t, v, b))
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


# ------------------------------------------------------------------ fast events

def test_require_span():
    t = np.linspace(0, 1e-3, 101)
    m.require_span(t, 1e-3)
    with pytest.raises(m.MeasureError):             # aborted run: record stops early
        m.require_span(t[:90], 1e-3)
    t2 = t.copy()
    t2[50] = t2[49]                                 # time not rising
    with pytest.raises(m.MeasureError):
        m.require_span(t2, 1e-3)


def event_record(t_event=600e-6, t_stop=1000e-6, vpk=2.10, vdip=1.50, v_pre_spike=None):
    """1.80 V flat; from t_event a rise to vpk (10 us), a fall to vdip (at +50 us), back to
    1.80 V at +200 us; an optional spike 300 us before the event that must not count."""
    t = np.linspace(0, t_stop, int(round(t_stop / 0.1e-6)) + 1)
    tp = [0, t_event, t_event + 10e-6, t_event + 50e-6, t_event + 200e-6, t_stop]
    vp = [1.80, 1.80, vpk, vdip, 1.80, 1.80]
    v = np.interp(t, tp, vp)
    if v_pre_spike is not None:
        v[np.abs(t - (t_event - 300e-6)) < 1e-6] = v_pre_spike
    g = 3.3 - 0.5 * (v - 1.8)
    return t, v, g


def test_event_extremes_known():
    t, v, _ = event_record(vpk=2.10, vdip=1.50, v_pre_spike=2.5)
    v0, lo, hi, v1 = m.event_extremes(t, v, 600e-6)
    assert (lo, hi) == (pytest.approx(1.50), pytest.approx(2.10))   # not the spike before the event
    assert v0 == pytest.approx(1.80) and v1 == pytest.approx(1.80)


def test_event_extremes_unsettled_fails():
    t, v, _ = event_record()
    ramp_end = np.where(t > 950e-6, 1.80 + (t - 950e-6) * 200.0, v)   # 10 mV over the last 50 us
    with pytest.raises(m.MeasureError):
        m.event_extremes(t, ramp_end, 600e-6)
    moving_before = np.where(t < 600e-6, 1.80 + (t - 600e-6) * 100.0, v)  # 5 mV over 550..600 us
    with pytest.raises(m.MeasureError):
        m.event_extremes(t, moving_before, 600e-6)


EVENT_HEAD = ["time", "v(VOUT)", "v(xdut.xcore.gate)", "v(BOR_N)"]


@pytest.mark.parametrize("bench,t_stop", [("release", 1000e-6), ("loadstep", 1000e-6), ("line", 1120e-6)])
def test_event_benches(tmp_path, monkeypatch, bench, t_stop):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, v, g = event_record(t_stop=t_stop, vpk=2.05, vdip=1.45, v_pre_spike=0.9)
    b = v.copy()                                    # BOR_N high throughout: no edge
    write(tmp_path / (bench + ".dat"), EVENT_HEAD, zip(t, v, g, b))
    figs = dict(post.run(bench))
    assert figs["vmax_v"] == pytest.approx(2.05)
    assert figs["vmin_v"] == pytest.approx(1.45)
    assert figs["gate_min_v"] == pytest.approx(3.3 - 0.5 * 0.25)
    assert post.main(["post.py", bench]) == 0
    # a record cut short (an aborted transient) fails
    n = int(0.8 * len(t))
    write(tmp_path / (bench + ".dat"), EVENT_HEAD, zip(t[:n], v[:n], g[:n], b[:n]))
    assert post.main(["post.py", bench]) == 1
    # no gate column fails
    write(tmp_path / (bench + ".dat"), ["time", "v(VOUT)"], zip(t, v))
    assert post.main(["post.py", bench]) == 1
    # garbled number fails
    (tmp_path / (bench + ".dat")).write_text("time v(VOUT) v(xdut.xcore.gate) v(BOR_N)\n0 1.8 3.3 1.8\n1e-6 1.8x 3.3 1.8\n")
    assert post.main(["post.py", bench]) == 1
    # no file fails
    os.remove(tmp_path / (bench + ".dat"))
    assert post.main(["post.py", bench]) == 1


def test_event_bench_prints_nothing_on_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, v, g = event_record()
    v = np.where(t > 950e-6, 1.80 + (t - 950e-6) * 200.0, v)         # not settled at the end
    write(tmp_path / "release.dat", EVENT_HEAD, zip(t, v, g, v))
    assert post.main(["post.py", "release"]) == 1
    assert "=" not in capsys.readouterr().out


def test_linestep_from_the_rise(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = np.linspace(0, 900e-6, 9001)
    v = np.interp(t, [0, 600e-6, 610e-6, 640e-6, 700e-6, 900e-6], [1.80, 1.80, 2.30, 1.55, 1.80, 1.80])
    v[np.abs(t - 100e-6) < 1e-6] = 1.0              # start-up dip before the rise: not counted
    b = np.where(t < 620e-6, v, 0.0)                # BOR_N falls at 620 us
    head = ["time", "v(VOUT)", "v(BOR_N)"]
    write(tmp_path / "linestep.dat", head, zip(t, v, b))
    figs = dict(post.run("linestep"))
    assert figs["vpeak_v"] == pytest.approx(2.30)
    assert figs["vmin_v"] == pytest.approx(1.55)
    assert figs["bor_edges"] == 1
    write(tmp_path / "linestep.dat", head, zip(t[:8000], v[:8000], b[:8000]))
    with pytest.raises(m.MeasureError):             # record cut short
        post.run("linestep")


# ------------------------------------------------------------------ small steps

def test_step_overshoot_piecewise_known():
    # load rise: v0 1.80, dips to 1.72 (d = 80 mV), rises to 1.79, settles at v1 = 1.78.
    # overshoot = 1.79 - 1.78 = 10 mV = 12.5 % of d (25 % if taken from v0 or before the dip)
    t = np.linspace(0, 400e-6, 40001)
    v = np.interp(t, [0, 100e-6, 105e-6, 120e-6, 160e-6, 400e-6], [1.80, 1.80, 1.72, 1.79, 1.78, 1.78])
    pct, d = m.step_overshoot_pct(t, v, 100e-6, 400e-6, dips=True)
    assert d == pytest.approx(0.080, rel=1e-6)
    assert pct == pytest.approx(12.5, rel=1e-6)
    # load fall, the mirror image: v0 1.78, up to 1.86 (d = 80 mV), down to 1.79, settles 1.80
    v2 = np.interp(t, [0, 100e-6, 105e-6, 120e-6, 160e-6, 400e-6], [1.78, 1.78, 1.86, 1.79, 1.80, 1.80])
    pct2, d2 = m.step_overshoot_pct(t, v2, 100e-6, 400e-6, dips=False)
    assert d2 == pytest.approx(0.080, rel=1e-6)
    assert pct2 == pytest.approx(12.5, rel=1e-6)
    # the wrong direction (a swapped sign) has no excursion: fails
    with pytest.raises(m.MeasureError):
        m.step_overshoot_pct(t, v2, 100e-6, 400e-6, dips=True)
    with pytest.raises(m.MeasureError):
        m.step_overshoot_pct(t, np.full_like(t, 1.8), 100e-6, 400e-6, dips=True)


W_RING = 2 * math.pi * 50e3          # 20 us ring period


def ring(tau, d, a, sign):
    """VOUT deviation after an edge: -sign * d e^(-a tau) cos(w tau), tau >= 0."""
    return -sign * d * np.exp(-a * tau) * np.cos(W_RING * tau)


def ring_overshoot_pct(a):
    """Exact overshoot of d e^(-a t) cos(w t): its first extreme after t = 0, as % of d."""
    t1 = (math.pi - math.atan(a / W_RING)) / W_RING
    return 100 * math.exp(-a * t1) * W_RING / math.hypot(a, W_RING)


def a_for(ratio):
    return W_RING * math.log(1 / ratio) / math.pi


def test_step_overshoot_damped_ring_known():
    t = np.linspace(0, 400e-6, 40001)
    a = a_for(0.25)
    dt = t[1] - t[0]                                 # the edge sample itself is still v0
    v = 1.8 + np.where(t > 100e-6 + dt / 2, ring(t - 100e-6 - dt, 0.05, a, +1), 0.0)
    pct, d = m.step_overshoot_pct(t, v, 100e-6, 300e-6, dips=True)
    assert d == pytest.approx(0.05, rel=1e-6)
    assert pct == pytest.approx(ring_overshoot_pct(a), rel=2e-3)
    assert 25 < pct < 30                            # ~e^(-a pi / w) = 25 %, a little more exactly


def test_step_overshoot_unsettled_fails():
    t = np.linspace(0, 400e-6, 40001)
    v = 1.8 + np.where(t >= 100e-6, ring(t - 100e-6, 0.05, a_for(0.95), +1), 0.0)
    with pytest.raises(m.MeasureError):              # still ringing at the end of the hold
        m.step_overshoot_pct(t, v, 100e-6, 300e-6, dips=True)
    v2 = 1.8 + np.where(t < 100e-6, 2e-3 * np.sin(W_RING * t), 0.0)
    v2 += np.where(t >= 100e-6, ring(t - 100e-6, 0.02, a_for(0.1), +1), 0.0)
    with pytest.raises(m.MeasureError):              # not settled before the edge
        m.step_overshoot_pct(t, v2, 100e-6, 300e-6, dips=True)


# the edges of benches/smallstep.sp: (time, end of hold, load rises so VOUT dips first, name)
DECK_EDGES = [(600e-6, 800e-6, True, "10u_110u"), (800e-6, 1000e-6, False, "110u_10u"),
              (1300e-6, 1500e-6, True, "900u_1m"), (1500e-6, 1700e-6, False, "1m_900u")]


def smallstep_record(ratios):
    """The deck's four edges, each a damped ring with its own overshoot ratio."""
    t = np.arange(0, 1700e-6 + 1e-12, 0.02e-6)
    v = np.full_like(t, 1.8)
    for (t_e, t_end, dips, _), r in zip(DECK_EDGES, ratios):
        sel = (t > t_e + 0.01e-6) & (t < t_end)            # the edge sample itself is still v0
        v[sel] += ring(t[sel] - t_e - 0.02e-6, 0.03, a_for(r), +1 if dips else -1)
    return t, v, np.full_like(t, 2.3)


def test_smallstep_worst_of_both_orders(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for ratios in ([0.40, 0.10, 0.05, 0.20], [0.05, 0.20, 0.10, 0.40]):
        t, v, g = smallstep_record(ratios)
        write(tmp_path / "smallstep.dat", EVENT_HEAD[:3], zip(t, v, g))
        figs = dict(post.run("smallstep"))
        expect = [ring_overshoot_pct(a_for(r)) for r in ratios]
        assert figs["overshoot_pct"] == pytest.approx(max(expect), rel=2e-3)
        names = [e[3] for e in DECK_EDGES]
        for name, e in zip(names, expect):
            assert figs["ovs_%s_pct" % name] == pytest.approx(e, rel=2e-3)
            assert figs["exc_%s_mv" % name] == pytest.approx(30.0, rel=1e-3)


def test_smallstep_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, v, g = smallstep_record([0.1, 0.1, 0.95, 0.1])       # third edge still ringing
    write(tmp_path / "smallstep.dat", EVENT_HEAD[:3], zip(t, v, g))
    assert post.main(["post.py", "smallstep"]) == 1
    t, v, g = smallstep_record([0.1, 0.1, 0.1, 0.1])
    v = np.where(t >= 1500e-6, 1.8, v)                       # last edge missing: no excursion
    write(tmp_path / "smallstep.dat", EVENT_HEAD[:3], zip(t, v, g))
    assert post.main(["post.py", "smallstep"]) == 1
    write(tmp_path / "smallstep.dat", ["time", "v(VOUT)"], zip(t, v))
    assert post.main(["post.py", "smallstep"]) == 1          # no gate column
    (tmp_path / "smallstep.dat").write_text("time v(VOUT) v(xdut.xcore.gate)\n0 1.8 2.3\n1e-6 nan 2.3\n")
    assert post.main(["post.py", "smallstep"]) == 1
    os.remove(tmp_path / "smallstep.dat")
    assert post.main(["post.py", "smallstep"]) == 1


def test_largest_both_orders():
    assert m.largest([3.0, 40.0, 5.0]) == 40.0
    assert m.largest([40.0, 3.0, 5.0]) == 40.0
    assert m.largest([5.0, 3.0, 40.0]) == 40.0
    assert m.largest([-2.0, -1.0]) == -1.0
    with pytest.raises(m.MeasureError):
        m.largest([])
    with pytest.raises(m.MeasureError):
        m.largest([1.0, float("nan")])


# ------------------------------------------------------------------ settle_time (brownout)

def test_settle_time_known_answer_both_directions():
    t = np.linspace(0, 1e-3, 1001)
    over = 1.8 + 0.1 * np.exp(-(t - 0.5e-3) / 20e-6) * (t >= 0.5e-3)     # overshoot, decays
    under = 1.8 - 0.1 * np.exp(-(t - 0.5e-3) / 20e-6) * (t >= 0.5e-3)    # sag, decays
    # 0.1 exp(-x / 20 us) = 0.018 at x = 20 us ln(0.1 / 0.018) = 34.3 us
    for y in (over, under):
        ts = m.settle_time(t, y, 0.5e-3, 1.8, 0.018)
        assert ts == pytest.approx(34.3e-6, abs=1.1e-6)
    # a band twice as wide settles sooner, by 20 us ln 2
    assert m.settle_time(t, over, 0.5e-3, 1.8, 0.036) == pytest.approx(20.4e-6, abs=1.1e-6)
    assert m.settle_time(t, np.full_like(t, 1.8), 0.5e-3, 1.8, 0.018) == 0.0


def test_settle_time_refuses():
    t = np.linspace(0, 1e-3, 1001)
    y = np.full_like(t, 1.8)
    with pytest.raises(m.MeasureError):
        m.settle_time(t, y + 0.05 * (t > 0.9e-3), 0.5e-3, 1.8, 0.018)   # never settles
    with pytest.raises(m.MeasureError):
        m.settle_time(t, y, 2e-3, 1.8, 0.018)                          # no record after t0
    with pytest.raises(m.MeasureError):
        m.settle_time(t, y, 0.5e-3, 1.8, 0.0)


# ------------------------------------------------------------------ read_figure, env

def test_read_figure_known_and_refused():
    assert m.read_figure("x = 1\nundershoot_mv = 9.8977\n", "undershoot_mv") == pytest.approx(9.8977)
    assert m.read_figure("a = -2.5e-3\n", "a") == pytest.approx(-2.5e-3)
    for text in ("", "a = 1\na = 2\n", "a = abc\n", "a = nan\n", "b = 1\n"):
        with pytest.raises(m.MeasureError):
            m.read_figure(text, "a")


def test_env(monkeypatch):
    monkeypatch.setenv("BR_TEST_X", "3.3")
    assert m.env_float("BR_TEST_X") == pytest.approx(3.3)
    assert m.env_str("BR_TEST_X") == "3.3"
    for raw in ("", "x", "nan", "inf"):
        monkeypatch.setenv("BR_TEST_X", raw)
        with pytest.raises(m.MeasureError):
            m.env_float("BR_TEST_X")
    monkeypatch.delenv("BR_TEST_X")
    with pytest.raises(m.MeasureError):
        m.env_str("BR_TEST_X")

"""Known-answer tests of the flag's edges and the sleep, flag and power-up bench figures."""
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


# ------------------------------------------------------------------ logic edges

def test_logic_edges_known_times():
    t = np.linspace(0, 10e-6, 10001)
    s = np.full_like(t, 1.8)
    # high from 2 us to 6 us with 1 us linear edges: rise through 0.7 x 1.8 at 2.7 us,
    # fall through 0.3 x 1.8 at 6.7 us
    y = np.interp(t, [0, 2e-6, 3e-6, 6e-6, 7e-6, 10e-6], [0, 0, 1.8, 1.8, 0, 0])
    e = m.logic_edges(t, y, s)
    assert [k for _, k in e] == [1, -1]
    assert e[0][0] == pytest.approx(2.7e-6, abs=2e-9)
    assert e[1][0] == pytest.approx(6.7e-6, abs=2e-9)
    assert m.count_edges(e, +1) == 1 and m.count_edges(e, -1) == 1
    assert m.count_edges(e, None, 5e-6) == 1
    assert m.first_edge(e, -1) == pytest.approx(6.7e-6, abs=2e-9)
    with pytest.raises(m.MeasureError):
        m.first_edge(e, -1, 8e-6)


def test_logic_edges_hysteresis_and_supply():
    t = np.linspace(0, 10e-6, 1001)
    s = np.full_like(t, 1.8)
    # noise around half the supply: no edge (between 0.3 and 0.7)
    y = 0.9 + 0.3 * np.sin(2 * np.pi * t / 1e-6)
    assert m.logic_edges(t, y, s) == []
    # a signal that follows a supply still below 0.6 V carries no level, so no edge
    s2 = np.interp(t, [0, 10e-6], [0, 0.5])
    with pytest.raises(m.MeasureError):
        m.logic_edges(t, s2, s2)
    # mismatched lengths or bad thresholds fail
    with pytest.raises(m.MeasureError):
        m.logic_edges(t, y[:-1], s)
    with pytest.raises(m.MeasureError):
        m.logic_edges(t, y, s, lo=0.7, hi=0.3)


# ------------------------------------------------------------------ sleep bench

def sleep_record(s_shift=(0.001, -0.002, 0.003), iq=0.62e-6):
    """1.800 V in active; sleep plateaus offset by s_shift (V) at 0 / 10 / 100 uA."""
    t = np.linspace(0, 5.8e-3, 11601)
    a = 1.800
    tp = [0, 150e-6, 200e-6, 2.7e-3, 2.7001e-3, 3.7e-3, 3.7001e-3, 4.7e-3, 4.7001e-3, 5.8e-3]
    vp = [a, a, a + s_shift[0], a + s_shift[0], a + s_shift[1], a + s_shift[1],
          a + s_shift[2], a + s_shift[2], a, a]
    v = np.interp(t, tp, vp)
    i = np.where((t > 200e-6) & (t <= 2.7e-3), iq, 5e-6)
    return t, v, i


def test_sleep_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, v, i = sleep_record()
    write(tmp_path / "sleep.dat", ["time", "v(VOUT)", "iin", "v(BOR_N)"], zip(t, v, i, v))
    figs = dict(post.run("sleep"))
    assert figs["iq_ua"] == pytest.approx(0.62)
    # the worst of +1, -2, +3 mV against 1.800 V, sign kept
    assert figs["shift_pct"] == pytest.approx(100 * 0.003 / 1.8, rel=1e-3)
    assert figs["bor_edges"] == 0
    # the same shifts in the other order pick the negative one
    t, v, i = sleep_record(s_shift=(0.001, -0.004, 0.003))
    write(tmp_path / "sleep.dat", ["time", "v(VOUT)", "iin", "v(BOR_N)"], zip(t, v, i, v))
    assert dict(post.run("sleep"))["shift_pct"] == pytest.approx(-100 * 0.004 / 1.8, rel=1e-3)


def test_sleep_unsettled_or_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, v, i = sleep_record()
    v2 = v - np.where((t > 2.5e-3) & (t < 2.7e-3), (t - 2.5e-3) * 20.0, 0.0)   # 4 mV sag
    write(tmp_path / "sleep.dat", ["time", "v(VOUT)", "iin", "v(BOR_N)"], zip(t, v2, i, v2))
    with pytest.raises(m.MeasureError):
        post.run("sleep")
    write(tmp_path / "sleep.dat", ["time", "v(VOUT)", "iin"], zip(t, v, i))
    with pytest.raises(m.MeasureError):
        post.run("sleep")


# ------------------------------------------------------------------ mode change and wake ramp

def test_sleepstep_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = np.linspace(0, 3.6e-3, 18001)
    tp = [0, 300e-6, 320e-6, 400e-6, 2.3e-3, 2.31e-3, 2.8e-3, 3.31e-3, 3.6e-3]
    vp = [1.80, 1.80, 1.76, 1.80, 1.80, 1.85, 1.74, 1.79, 1.79]
    v = np.interp(t, tp, vp)
    # the ramp's dip after 2.31 ms counts in undershoot, not in the mode-change window
    figs = dict(post.run_table("sleepstep", {"time": t, "v(vout)": v, "v(bor_n)": v}))
    assert figs["vmin_v"] == pytest.approx(1.76)
    assert figs["vmax_v"] == pytest.approx(1.85)
    assert figs["undershoot_mv"] == pytest.approx(110.0, rel=1e-3)
    assert figs["recovery_pct"] == pytest.approx(100 * 0.06 / 1.85, rel=1e-2)
    assert figs["bor_edges"] == 0
    b = np.where((t > 310e-6) & (t < 330e-6), 0.0, v)                # a glitch on entry
    assert dict(post.run_table("sleepstep", {"time": t, "v(vout)": v, "v(bor_n)": b}))["bor_edges"] == 2
    write(tmp_path / "sleepstep.dat", ["time", "v(VOUT)", "v(BOR_N)"], zip(t[:9000], v[:9000], v[:9000]))
    with pytest.raises(m.MeasureError):                              # cut short
        post.run("sleepstep")


def test_sleepstart_figures(tmp_path, monkeypatch):
    t = np.linspace(0, 2.5e-3, 12501)
    v = np.interp(t, [0, 10e-6, 100e-6, 600e-6, 2e-3, 2.01e-3, 2.1e-3, 2.5e-3],
                  [0, 0, 1.2, 1.80, 1.80, 1.66, 1.80, 1.80])
    b = np.where(t > 200e-6, v, 0.0)                                 # one rise at 200 us
    figs = dict(post.run_table("sleepstart", {"time": t, "v(vout)": v, "v(bor_n)": b}))
    # 1.2 V at 100 us, 1.8 V at 600 us: 1.71 V at 100 + 500 x 0.85 = 525 us
    assert figs["t_171_us"] == pytest.approx(525.0, rel=1e-3)
    assert figs["vpeak_v"] == pytest.approx(1.80)
    assert figs["step_vmin_v"] == pytest.approx(1.66)
    assert figs["bor_edges_start"] == 1
    with pytest.raises(m.MeasureError):                              # never reaches 1.71 V
        post.run_table("sleepstart", {"time": t, "v(vout)": np.minimum(v, 1.6), "v(bor_n)": b})


# ------------------------------------------------------------------ flag

def bor_record(v_fall=1.670, v_rise=1.695, tev=1.5e-3):
    """VOUT 1.80 V, down 1.8 V/ms from tev to 1.50 V, back up at tev + 1.5 ms; BOR_N follows
    VOUT while high, falls where VOUT passes v_fall going down, rises at v_rise coming up."""
    t = np.linspace(0, tev + 3e-3, 45001)
    v = np.interp(t, [0, 20e-6, tev, tev + 0.1667e-3, tev + 1.5e-3, tev + 1.6667e-3, tev + 3e-3],
                  [0, 1.8, 1.8, 1.5, 1.5, 1.8, 1.8])
    t_f = tev + (1.8 - v_fall) / 1.8e3
    t_r = tev + 1.5e-3 + (v_rise - 1.5) / 1.8e3
    high = (t > 40e-6) & ((t < t_f) | (t > t_r))
    return t, v, np.where(high, v, 0.0)


def test_bor_thresholds(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, v, b = bor_record(1.670, 1.695)
    write(tmp_path / "bor.dat", ["time", "v(VOUT)", "v(BOR_N)"], zip(t, v, b))
    figs = dict(post.run("bor"))
    assert figs["vfall_v"] == pytest.approx(1.670, abs=1e-3)
    assert figs["vrise_v"] == pytest.approx(1.695, abs=1e-3)
    assert figs["hyst_mv"] == pytest.approx(25.0, abs=1.5)      # rise minus fall, not the reverse
    assert (figs["falls"], figs["rises"], figs["rises_total"]) == (1, 1, 2)


def test_bor_event_time_from_the_row(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEV", "2.5e-3")
    t, v, b = bor_record(tev=2.5e-3)
    write(tmp_path / "bor.dat", ["time", "v(VOUT)", "v(BOR_N)"], zip(t, v, b))
    assert dict(post.run("bor"))["vfall_v"] == pytest.approx(1.670, abs=1e-3)
    monkeypatch.setenv("SIGNOFF_TEV", "2.5e-3x")
    with pytest.raises(m.MeasureError):                         # a garbled parameter fails
        post.run("bor")


def test_bor_flag_held_low(tmp_path, monkeypatch):
    # VREF low: the flag never rises, so only the counts are printed (no threshold figure)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, v, _ = bor_record()
    write(tmp_path / "bor.dat", ["time", "v(VOUT)", "v(BOR_N)"], zip(t, v, 0 * v))
    figs = dict(post.run("bor"))
    assert figs["rises_total"] == 0 and "vfall_v" not in figs


# ------------------------------------------------------------------ power-up and restart

def test_fastup_peak(tmp_path, monkeypatch):
    t = np.linspace(0, 300e-6, 30001)
    v = np.interp(t, [0, 1e-6, 2e-6, 5e-6, 300e-6], [0, 1.2, 2.05, 1.80, 1.80])
    figs = dict(post.run_table("fastup", {"time": t, "v(vout)": v}))
    assert figs["vpeak_v"] == pytest.approx(2.05)
    assert figs["t_171_us"] == pytest.approx(1.0 + 0.51 / 0.85, rel=1e-3)
    v[0] = -0.02
    with pytest.raises(m.MeasureError):
        post.run_table("fastup", {"time": t, "v(vout)": v})


def test_restart_time(tmp_path, monkeypatch):
    t = np.linspace(0, 900e-6, 9001)
    # VOUT sags to 0.4 V during the dip; back from 510 us, passes 1.71 V at 610 us
    v = np.interp(t, [0, 20e-6, 300e-6, 400e-6, 510e-6, 520e-6, 620e-6, 900e-6],
                  [0, 1.8, 1.8, 0.4, 0.4, 0.4, 1.8, 1.8])
    figs = dict(post.run_table("restart", {"time": t, "v(vout)": v}))
    assert figs["t_back_us"] == pytest.approx(10.0 + 100.0 * 1.31 / 1.4, rel=1e-3)
    assert figs["vdip_v"] == pytest.approx(0.4)
    # no restart: VOUT stays down
    v2 = np.where(t > 400e-6, 0.4, v)
    with pytest.raises(m.MeasureError):
        post.run_table("restart", {"time": t, "v(vout)": v2})


def test_brownout_return_peak():
    t = np.linspace(0, 570e-6, 57001)
    # spike at 60 us (before the window), sag to 1.6 V, back from 460 us with a 1.95 V peak
    # at 465 us that falls to 1.80 V at 480 us
    v = np.interp(t, [0, 20e-6, 59e-6, 60e-6, 61e-6, 250e-6, 260e-6, 460e-6, 465e-6, 480e-6,
                      570e-6], [0, 1.8, 1.8, 2.2, 1.8, 1.8, 1.6, 1.6, 1.95, 1.80, 1.80])
    figs = dict(post.run_table("brownout", {"time": t, "v(vout)": v}))
    assert figs["vpeak_v"] == pytest.approx(1.95)
    assert figs["vsag_v"] == pytest.approx(1.6)
    assert figs["vmin_v"] == pytest.approx(1.6)
    assert figs["vend_v"] == pytest.approx(1.80)
    # leaves 1.80 V + 1% (1.818 V) for good at 465 + 15 x 0.132 / 0.15 us
    assert figs["t_back_us"] == pytest.approx(5.0 + 15.0 * 0.132 / 0.15, rel=1e-3)
    # a record that stops early, or VOUT not settled before the sag, fails
    with pytest.raises(m.MeasureError):
        post.run_table("brownout", {"time": t[t < 500e-6], "v(vout)": v[t < 500e-6]})
    v2 = v + np.where((t > 235e-6) & (t < 240e-6), 5e-3, 0.0)
    with pytest.raises(m.MeasureError):
        post.run_table("brownout", {"time": t, "v(vout)": v2})

#!/usr/bin/env python3
"""Figures of the bunker-rail benches from the waveforms their decks write.

Usage (signoff runs it after each deck, in the project root): python3 benches/post.py BENCH
It reads BENCH.dat (and, for some benches, more files) in $SIGNOFF_DIR and prints
`name = number` lines. Any failed measurement exits non-zero and prints no figure.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

VMAX_TAPTREE = 1.98     # the tap tree's 1.8 V devices and the supplied domain
TARGET = 1.80


def _load(name, cols, min_rows=2):
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise m.MeasureError("SIGNOFF_DIR is not set")
    return m.read_table(os.path.join(d, name), cols, min_rows)


def _guard(t, v):
    vmax = float(v.max())
    if vmax > VMAX_TAPTREE:
        raise m.MeasureError("VOUT reached %.4f V > %.2f V" % (vmax, VMAX_TAPTREE))
    return vmax


def whole(tab):
    t, v = m.column(tab, "time"), m.column(tab, "v(vout)")
    _guard(t, v)
    # plateau ends: 0 A to 600 us, 100 uA to 1200 us, 1 mA to 1800 us; read the last 50 us
    v0 = m.plateau(t, v, 550e-6, 600e-6, tol=2e-3)
    v1 = m.plateau(t, v, 1150e-6, 1200e-6, tol=2e-3)
    v2 = m.plateau(t, v, 1750e-6, 1800e-6, tol=2e-3)
    err = max(abs(x - TARGET) / TARGET * 100 for x in (v0, v1, v2))
    return [("vout_0_v", v0), ("vout_100u_v", v1), ("vout_1m_v", v2), ("err_max_pct", err)]


def iq(tab):
    t, v, i = m.column(tab, "time"), m.column(tab, "v(vout)"), m.column(tab, "iin")
    t_end = float(t[-1])
    t0 = t_end - 200e-6
    v_end = m.plateau(t, v, t_end - 20e-6, t_end)
    _, vw = m.window(t, v, t0, t_end)
    dev = float(max(abs(vw - v_end))) / v_end
    if dev > 1e-3:
        raise m.MeasureError("VOUT not settled within 0.1%% at the read point (%.3g%%)" % (100 * dev))
    i_read = m.plateau(t, i, t0, t_end)
    if i_read <= 0:
        raise m.MeasureError("input current %g A is not positive" % i_read)
    di = m.slope(t, i, t0, t_end) * 200e-6
    if abs(di) > 0.01 * i_read:
        raise m.MeasureError("IIN not flat at the read point: %.3g A change over 200 us" % di)
    return [("iq_ua", i_read * 1e6), ("vout_read_v", v_end), ("iin_change_pct", 100 * di / i_read)]


def _startup(t, v, t_settle):
    if float(v[0]) < -10e-3:
        raise m.MeasureError("VOUT starts at %.4f V, below -10 mV" % v[0])
    vpk = _guard(t, v)
    t171 = m.first_crossing(t, v, 1.71, rising=True)
    m.plateau(t, v, t_settle - 20e-6, t_settle, tol=5e-3)
    return t171, vpk


def startup(tab):
    t, v = m.column(tab, "time"), m.column(tab, "v(vout)")
    t171, vpk = _startup(t, v, float(t[-1]))
    edges = m.logic_edges(t, m.column(tab, "v(bor_n)"), v)
    figs = [("t_171_us", t171 * 1e6), ("vpeak_v", vpk), ("vout_t0_mv", 1e3 * float(v[0])),
            ("bor_rises", m.count_edges(edges, +1)), ("bor_falls", m.count_edges(edges, -1))]
    # VOUT at the flag's first rise, only where it rose; a row on it fails when missing
    if m.count_edges(edges, +1):
        figs.append(("bor_rise_vout_v", m.value_at(t, v, m.first_edge(edges, +1))))
    return figs


def startramp(tab):
    t, v = m.column(tab, "time"), m.column(tab, "v(vout)")
    t171, vpk = _startup(t, v, float(t[-1]))
    return [("vpeak_v", vpk), ("t_171_us", t171 * 1e6)]


def _param(name, default):
    """A row's parameter as signoff passes it (SIGNOFF_NAME), or the deck's default."""
    raw = os.environ.get("SIGNOFF_" + name.upper())
    if raw is None or raw == "":
        return default
    return m.env_float("SIGNOFF_" + name.upper())


def _bor_edges_after(tab, t0):
    """BOR_N's edges from t0 on: the flag must not move on an in-window event."""
    t, v = m.column(tab, "time"), m.column(tab, "v(vout)")
    edges = m.logic_edges(t, m.column(tab, "v(bor_n)"), v)
    return m.count_edges(edges, None, t0)


def linestep(tab):
    t, v = m.column(tab, "time"), m.column(tab, "v(vout)")
    t_step = _param("tev", 600e-6)
    m.require_span(t, t_step + 300e-6)
    v0 = m.plateau(t, v, t_step - 50e-6, t_step, tol=2e-3)
    vpk = m.peak(t, v, t_step, float(t[-1]))
    _, vw = m.window(t, v, t_step, float(t[-1]))
    return [("vpeak_v", vpk), ("vmin_v", float(vw.min())), ("vbefore_v", v0),
            ("bor_edges", _bor_edges_after(tab, t_step - 50e-6))]


def _event(tab, t_event, t_stop):
    """Extremes of VOUT from one fast event at t_event to the end of a record ending at t_stop."""
    t, v = m.column(tab, "time"), m.column(tab, "v(vout)")
    g = m.column(tab, "v(xdut.xcore.gate)")
    m.require_span(t, t_stop)
    v0, vmin, vmax, vend = m.event_extremes(t, v, t_event)
    gmin, gmax = m.extremes(t, g, t_event, t_stop)
    return [("vmax_v", vmax), ("vmin_v", vmin), ("vbefore_v", v0), ("vend_v", vend),
            ("gate_min_v", gmin), ("gate_max_v", gmax)]


def release(tab):
    # 1 mA -> 0 in 1 us at 600 us, recorded to 1000 us
    return _event(tab, 600e-6, 1000e-6)


def loadstep(tab):
    # 10 uA -> 1 mA in 1 us at 600 us, recorded to 1000 us
    return _event(tab, 600e-6, 1000e-6)


def line(tab):
    # VIN 2.0 -> 5.5 V from tev, back to 2.0 V from tev + 210 us, recorded to tev + trec
    tev, trec = _param("tev", 600e-6), _param("trec", 520e-6)
    return _event(tab, tev, tev + trec) + [("bor_edges", _bor_edges_after(tab, tev - 50e-6))]


def brownout(tab):
    # VIN {vtop} -> {vdip} from 250 us, back from 460 us, recorded to 570 us
    t, v = m.column(tab, "time"), m.column(tab, "v(vout)")
    t_sag, t_back, t_stop = 250e-6, 460e-6, 570e-6
    m.require_span(t, t_stop)
    m.plateau(t, v, t_sag - 20e-6, t_sag, tol=2e-3)
    vsag = m.value_at(t, v, t_back)
    vmin, _ = m.extremes(t, v, t_sag, t_stop)
    vend = m.plateau(t, v, t_stop - 10e-6, t_stop)
    t_up = m.settle_time(t, v, t_back, vend, 0.01 * vend)
    return [("vpeak_v", m.peak(t, v, t_back, t_stop)), ("vmin_v", vmin), ("vsag_v", vsag),
            ("vend_v", vend), ("t_back_us", 1e6 * t_up)]


# sleep: SLEEP high 200 us .. 4.7 ms; plateau ends (s) of sleep 0 / 10 / 100 uA, active 100 / 10 / 0 uA
SLEEP_READS = {"s0": 2.7e-3, "s10u": 3.7e-3, "s100u": 4.7e-3,
               "a100u": 5.0e-3, "a10u": 5.3e-3, "a0": 5.8e-3}


def sleep(tab):
    t, v, i = m.column(tab, "time"), m.column(tab, "v(vout)"), m.column(tab, "iin")
    m.require_span(t, SLEEP_READS["a0"])
    _guard(t, v)
    # iq over the last 200 us of the no-load sleep plateau, VOUT settled and IIN flat there
    t1 = SLEEP_READS["s0"]
    t0 = t1 - 200e-6
    v_end = m.plateau(t, v, t1 - 20e-6, t1)
    _, vw = m.window(t, v, t0, t1)
    dev = float(max(abs(vw - v_end))) / v_end
    if dev > 1e-3:
        raise m.MeasureError("VOUT not settled within 0.1%% at the read point (%.3g%%)" % (100 * dev))
    i_read = m.plateau(t, i, t0, t1)
    if i_read <= 0:
        raise m.MeasureError("input current %g A is not positive" % i_read)
    di = m.slope(t, i, t0, t1) * 200e-6
    if abs(di) > 0.01 * i_read:
        raise m.MeasureError("IIN not flat at the read point: %.3g A change over 200 us" % di)
    reads = {k: m.plateau(t, v, tr - 50e-6, tr, tol=2e-3) for k, tr in SLEEP_READS.items()}
    shifts = [100 * (reads["s" + k] - reads["a" + k]) / reads["a" + k] for k in ("0", "10u", "100u")]
    return ([("iq_ua", i_read * 1e6), ("shift_pct", m.worst_abs(shifts))]
            + [("vout_%s_v" % k, x) for k, x in reads.items()]
            + [("bor_edges", _bor_edges_after(tab, 150e-6))])


# sleepstep: entry at 300 us, exit at 2.3 ms, ramp to 1 mA over 2.31 .. 3.31 ms
SLEEPSTEP = dict(entry=300e-6, exit=2.3e-3, ramp=2.31e-3, ramp_end=3.31e-3, stop=3.6e-3)


def sleepstep(tab):
    t, v = m.column(tab, "time"), m.column(tab, "v(vout)")
    s = SLEEPSTEP
    m.require_span(t, s["stop"])
    v0 = m.plateau(t, v, s["entry"] - 50e-6, s["entry"], tol=2e-3)
    lo, hi = m.extremes(t, v, s["entry"], s["ramp"])
    return [("vmin_v", lo), ("vmax_v", hi), ("vbefore_v", v0),
            ("bor_edges", _bor_edges_after(tab, s["entry"] - 50e-6)),
            ("undershoot_mv", m.undershoot_mv(t, v, s["ramp"], s["ramp"], s["stop"])),
            ("recovery_pct", m.recovery_pct(t, v, s["ramp"], s["ramp_end"]))]


def sleepstart(tab):
    # start-up in sleep until the 10 -> 100 uA step at 2 ms, recorded to 2.5 ms
    t, v = m.column(tab, "time"), m.column(tab, "v(vout)")
    t_step = 2e-3
    m.require_span(t, 2.5e-3)
    if float(v[0]) < -10e-3:
        raise m.MeasureError("VOUT starts at %.4f V, below -10 mV" % v[0])
    t171 = m.first_crossing(t, v, 1.71, rising=True)
    _, vpk = m.extremes(t, v, 0.0, t_step)
    m.plateau(t, v, t_step - 50e-6, t_step, tol=5e-3)
    lo, _ = m.extremes(t, v, t_step, 2.5e-3)
    edges = m.logic_edges(t, m.column(tab, "v(bor_n)"), v)
    return [("t_171_us", t171 * 1e6), ("vpeak_v", vpk), ("step_vmin_v", lo),
            ("bor_edges_start", m.count_edges(edges, None, 0.0, t_step))]


def bor(tab):
    # VIN 3.3 -> 1.5 V over tev .. tev + 1 ms, back over tev + 1.5 .. 2.5 ms, end tev + trec
    t, v = m.column(tab, "time"), m.column(tab, "v(vout)")
    tev, trec = _param("tev", 1.5e-3), _param("trec", 3e-3)
    m.require_span(t, tev + trec)
    edges = m.logic_edges(t, m.column(tab, "v(bor_n)"), v)
    figs = [("falls", m.count_edges(edges, -1, tev)), ("rises", m.count_edges(edges, +1, tev)),
            ("rises_total", m.count_edges(edges, +1))]
    # thresholds only where the flag moved; a row that needs them fails when they are missing
    if m.count_edges(edges, -1, tev):
        t_fall = m.first_edge(edges, -1, tev)
        v_fall = m.value_at(t, v, t_fall)
        figs.append(("vfall_v", v_fall))
        if m.count_edges(edges, +1, t_fall):
            v_rise = m.value_at(t, v, m.first_edge(edges, +1, t_fall))
            figs += [("vrise_v", v_rise), ("hyst_mv", 1e3 * (v_rise - v_fall))]
    return figs


def fastup(tab):
    t, v = m.column(tab, "time"), m.column(tab, "v(vout)")
    m.require_span(t, 100e-6)
    if float(v[0]) < -10e-3:
        raise m.MeasureError("VOUT starts at %.4f V, below -10 mV" % v[0])
    vend = m.plateau(t, v, 80e-6, 100e-6, tol=5e-3)
    return [("vpeak_v", m.peak(t, v)), ("vend_v", vend),
            ("t_171_us", 1e6 * m.first_crossing(t, v, 1.71, rising=True))]


def restart(tab):
    # VIN back from the dip from 510 us; VOUT must pass 1.71 V and stay regulated to 900 us
    t, v = m.column(tab, "time"), m.column(tab, "v(vout)")
    t_back = 510e-6
    m.require_span(t, 900e-6)
    m.plateau(t, v, 250e-6, 300e-6, tol=2e-3)
    vend = m.plateau(t, v, 850e-6, 900e-6, tol=5e-3)
    if vend < 1.71:
        raise m.MeasureError("VOUT %.4f V at the end: no restart" % vend)
    lo, _ = m.extremes(t, v, 300e-6, t_back)
    if m.value_at(t, v, t_back) >= 1.71:
        t_up = 0.0
    else:
        t_up = m.first_crossing(t, v, 1.71, rising=True, after=t_back) - t_back
    return [("t_back_us", 1e6 * t_up), ("vdip_v", lo), ("vpeak_v", m.peak(t, v, t_back, 900e-6))]


# smallstep edges: (time, end of its hold, VOUT dips first, figure name)
SMALLSTEP_EDGES = [
    (600e-6, 800e-6, True, "10u_110u"),
    (800e-6, 1000e-6, False, "110u_10u"),
    (1300e-6, 1500e-6, True, "900u_1m"),
    (1500e-6, 1700e-6, False, "1m_900u"),
]


def smallstep(tab):
    t, v = m.column(tab, "time"), m.column(tab, "v(vout)")
    m.require_span(t, SMALLSTEP_EDGES[-1][1])
    figs, each = [], []
    for t_edge, t_end, dips, name in SMALLSTEP_EDGES:
        pct, d = m.step_overshoot_pct(t, v, t_edge, t_end, dips)
        each.append(pct)
        figs += [("ovs_%s_pct" % name, pct), ("exc_%s_mv" % name, 1e3 * d)]
    return [("overshoot_pct", m.largest(each))] + figs


def ramp(tab):
    t, v = m.column(tab, "time"), m.column(tab, "v(vout)")
    t_before, t_end_ramp = 600e-6, 1600e-6
    m.plateau(t, v, t_before - 50e-6, t_before, tol=2e-3)
    us = m.undershoot_mv(t, v, t_before, t_before, float(t[-1]))
    rec = m.recovery_pct(t, v, t_before, t_end_ramp)
    return [("undershoot_mv", us), ("recovery_pct", rec)]


def dropout(tab):
    t, v, g = m.column(tab, "time"), m.column(tab, "v(vout)"), m.column(tab, "v(xdut.xcore.gate)")
    vout = m.plateau(t, v, 700e-6, 800e-6, tol=1e-3)
    return [("vout_v", vout), ("gate_v", m.plateau(t, g, 700e-6, 800e-6))]


def offset(tab):
    t, dv = m.column(tab, "time"), m.column(tab, "dv")
    o0 = m.plateau(t, dv, 550e-6, 600e-6, tol=0.2e-3)
    o1 = m.plateau(t, dv, 1150e-6, 1200e-6, tol=0.2e-3)
    o2 = m.plateau(t, dv, 1750e-6, 1800e-6, tol=0.2e-3)
    return [("sys_mv", o1 * 1e3), ("drift_mv", (o0 - o2) * 1e3),
            ("off_0_mv", o0 * 1e3), ("off_1m_mv", o2 * 1e3)]


def _op_vout(name):
    tab = _load(name, ["vop"], min_rows=1)
    vop = float(m.column(tab, "vop")[0])
    if abs(vop - TARGET) > 0.05 * TARGET:
        raise m.MeasureError("operating point VOUT %.4f V: not the regulating state" % vop)
    return vop


def _op_mode(name, sleep):
    """The operating point's mode (SLP / VIN in the op file): active near 0, sleep near 1."""
    tab = _load(name, ["mode"], min_rows=1)
    mode = float(m.column(tab, "mode")[0])
    if (mode > 0.9) != sleep or 0.1 < mode < 0.9:
        raise m.MeasureError("operating point in the %s mode (SLP/VIN %.3f), not the %s mode"
                             % ("sleep" if mode > 0.5 else "active", mode,
                                "sleep" if sleep else "active"))
    return mode


def loop(tab, sleep=False):
    vop = _op_vout("loop_op.dat")
    _op_mode("loop_op.dat", sleep)
    f = m.column(tab, "frequency")
    lg = m.complex_column(tab, "lg")
    pm, ugf = m.phase_margin(f, lg)
    figs = [("pm_deg", pm), ("ugf_hz", ugf)]
    gm = m.gain_margin_db(f, lg)
    if gm != float("inf"):       # the phase may never reach -180 deg inside the sweep
        figs.append(("gm_db", gm))
    return figs + [("vout_op_v", vop)]


def psrr(tab):
    vop = _op_vout("psrr_op.dat")
    f = m.column(tab, "frequency")
    h = m.complex_column(tab, "h")
    return [("psrr_100_db", -m.db_at(f, h, 100.0)), ("psrr_1k_db", -m.db_at(f, h, 1000.0)),
            ("vout_op_v", vop)]


# ------------------------------------------------------------------ noise (benches/noise.sp)

import math  # noqa: E402
import numpy as np  # noqa: E402

NOISE_BAND = (10.0, 100e3)       # integrated output noise, Hz
NOISE_SWEEP = (10.0, 1e6)        # the deck's .noise sweep, Hz
NOISE_READ = (1e3, 10e3)         # densities read for the datasheet, Hz


def _noise_checked(f, d):
    """Frequencies rising strictly above 0 and densities above 0, all finite, as arrays."""
    f = np.asarray(f, dtype=float)
    d = np.asarray(d, dtype=float)
    if f.ndim != 1 or f.shape != d.shape or len(f) < 2:
        raise m.MeasureError("noise: need two or more frequency/density pairs of equal length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(d))):
        raise m.MeasureError("noise: non-finite frequency or density")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise m.MeasureError("noise: frequency does not rise strictly from above 0 Hz")
    bad = np.nonzero(d <= 0)[0]
    if len(bad):
        raise m.MeasureError("noise: density %g at %g Hz is not positive" % (d[bad[0]], f[bad[0]]))
    return f, d


def _in_sweep(f, f0):
    """f0 inside the sweep, a rounding's width past either end taken as the end."""
    if f0 < f[0] * (1 - 1e-9) or f0 > f[-1] * (1 + 1e-9):
        raise m.MeasureError("noise: %g Hz outside the sweep %g..%g Hz" % (f0, f[0], f[-1]))
    return min(max(f0, f[0]), f[-1])


def noise_density_at(f, d, f0):
    """Density at f0 (same unit as d), interpolated as a power law between the points around it."""
    f, d = _noise_checked(f, d)
    f0 = _in_sweep(f, f0)
    return float(np.exp(np.interp(np.log(f0), np.log(f), np.log(d))))


def noise_rms(f, d, f1, f2):
    """RMS noise over f1..f2 from the density d (per sqrt(Hz)) given at the frequencies f.

    Between neighbouring points fa < fb the power density S = d^2 is a power law
    Sa (f/fa)^a (a straight line on log axes, as ngspice integrates its own noise), so a flat
    or a 1/f stretch is integrated exactly: Sa fa ((fb/fa)^(a+1) - 1)/(a + 1), or
    Sa fa ln(fb/fa) where a = -1. f1 < f2, both inside the sweep.
    """
    f, d = _noise_checked(f, d)
    if not f1 < f2:
        raise m.MeasureError("noise: band %g..%g Hz is empty" % (f1, f2))
    f1, f2 = _in_sweep(f, f1), _in_sweep(f, f2)
    fg = np.concatenate(([f1], f[(f > f1) & (f < f2)], [f2]))
    sg = np.exp(np.interp(np.log(fg), np.log(f), np.log(d))) ** 2
    total = 0.0
    for fa, fb, sa, sb in zip(fg[:-1], fg[1:], sg[:-1], sg[1:]):
        r = fb / fa
        a = math.log(sb / sa) / math.log(r)
        if abs(a + 1.0) < 1e-9:
            total += sa * fa * math.log(r)
        else:
            total += sa * fa * (r ** (a + 1.0) - 1.0) / (a + 1.0)
    return math.sqrt(total)


def _noise_sources(name):
    """Each source's output noise (V rms over the sweep) from ngspice's `print all` of noise2.

    Every line is `name = number`; every onoise_total entry must be finite and not negative
    (the kit's negative thermal noise of a fully-on switch shows as nan here, while the sum
    may still read positive), the divider must be among the sources, and the total is returned.
    """
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise m.MeasureError("SIGNOFF_DIR is not set")
    path = os.path.join(d, name)
    if not os.path.isfile(path):
        raise m.MeasureError("no data file %s" % path)
    total, divider, count = None, 0.0, 0
    with open(path) as fh:
        for i, ln in enumerate(fh, start=1):
            if not ln.strip():
                continue
            key, sep, val = ln.partition("=")
            key = key.strip().lower()
            try:
                x = float(val)
            except ValueError:
                x = None
            if not sep or x is None:
                raise m.MeasureError("%s line %d: not `name = number`: %r" % (path, i, ln.strip()))
            if not key.startswith("onoise_total"):
                continue
            if not math.isfinite(x) or x < 0:
                raise m.MeasureError("%s: %s = %s: nan or negative noise" % (path, key, val.strip()))
            if key == "onoise_total":
                total = x
            else:
                count += 1
                if ".xdiv." in key:
                    divider = max(divider, x)
    if total is None or count == 0:
        raise m.MeasureError("%s: no onoise_total and sources (not a noise run)" % path)
    if divider <= 0:
        raise m.MeasureError("%s: the divider's resistors make no noise" % path)
    return total


def noise(tab):
    vop = _op_vout("noise_op.dat")
    f, d = m.column(tab, "frequency"), m.column(tab, "onoise_spectrum")
    _noise_checked(f, d)
    if f[0] > NOISE_SWEEP[0] * (1 + 1e-9) or f[-1] < NOISE_SWEEP[1] * (1 - 1e-9):
        raise m.MeasureError("noise: sweep %g..%g Hz does not cover %g..%g Hz" %
                             (f[0], f[-1], NOISE_SWEEP[0], NOISE_SWEEP[1]))
    # ngspice's own total over the whole sweep must agree with this integration
    total = _noise_sources("noise_dev.txt")
    mine = noise_rms(f, d, f[0], f[-1])
    if abs(mine - total) > 0.02 * total:
        raise m.MeasureError("noise: %.4g V rms integrated here, ngspice %.4g V rms" % (mine, total))
    return [("noise_uvrms", 1e6 * noise_rms(f, d, *NOISE_BAND)),
            ("noise_1k_nv", 1e9 * noise_density_at(f, d, NOISE_READ[0])),
            ("noise_10k_nv", 1e9 * noise_density_at(f, d, NOISE_READ[1])),
            ("vout_op_v", vop)]

BENCHES = {
    "whole": (whole, "whole.dat", ["time", "v(vout)"]),
    "brownout": (brownout, "brownout.dat", ["time", "v(vout)"]),
    "iq": (iq, "iq.dat", ["time", "v(vout)", "iin"]),
    "startup": (startup, "startup.dat", ["time", "v(vout)", "v(bor_n)"]),
    "startramp": (startramp, "startramp.dat", ["time", "v(vout)"]),
    "linestep": (linestep, "linestep.dat", ["time", "v(vout)", "v(bor_n)"]),
    "ramp": (ramp, "ramp.dat", ["time", "v(vout)"]),
    "release": (release, "release.dat", ["time", "v(vout)", "v(xdut.xcore.gate)"]),
    "loadstep": (loadstep, "loadstep.dat", ["time", "v(vout)", "v(xdut.xcore.gate)"]),
    "line": (line, "line.dat", ["time", "v(vout)", "v(xdut.xcore.gate)", "v(bor_n)"]),
    "smallstep": (smallstep, "smallstep.dat", ["time", "v(vout)", "v(xdut.xcore.gate)"]),
    "dropout": (dropout, "dropout.dat", ["time", "v(vout)", "v(xdut.xcore.gate)"]),
    "offset": (offset, "offset.dat", ["time", "dv"]),
    "loop": (loop, "loop.dat", ["frequency", "lg"]),
    "sleeploop": (lambda tab: loop(tab, sleep=True), "loop.dat", ["frequency", "lg"]),
    "psrr": (psrr, "psrr.dat", ["frequency", "h"]),
    "noise": (noise, "noise.dat", ["frequency", "onoise_spectrum"]),
    "sleep": (sleep, "sleep.dat", ["time", "v(vout)", "iin", "v(bor_n)"]),
    "sleepstep": (sleepstep, "sleepstep.dat", ["time", "v(vout)", "v(bor_n)"]),
    "sleepstart": (sleepstart, "sleepstart.dat", ["time", "v(vout)", "v(bor_n)"]),
    "bor": (bor, "bor.dat", ["time", "v(vout)", "v(bor_n)"]),
    "fastup": (fastup, "fastup.dat", ["time", "v(vout)"]),
    "restart": (restart, "restart.dat", ["time", "v(vout)"]),
}


def run(bench):
    fn, fname, cols = BENCHES[bench]
    return fn(_load(fname, cols))


def run_table(bench, table):
    """A bench's figures from a table already read ({column name: array})."""
    fn, _, cols = BENCHES[bench]
    tab = {k.lower(): v for k, v in table.items()}
    for c in cols:
        m.column(tab, c)
    return fn(tab)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: post.py {%s}" % "|".join(sorted(BENCHES)), file=sys.stderr)
        return 2
    try:
        figs = run(argv[1])
    except m.MeasureError as e:
        print("post %s: measurement failed: %s" % (argv[1], e), file=sys.stderr)
        return 1
    for name, val in figs:
        print("%s = %.6g" % (name, val))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

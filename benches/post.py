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
    return [("t_171_us", t171 * 1e6), ("vpeak_v", vpk), ("vout_t0_mv", 1e3 * float(v[0]))]


def startramp(tab):
    t, v = m.column(tab, "time"), m.column(tab, "v(vout)")
    t171, vpk = _startup(t, v, float(t[-1]))
    return [("vpeak_v", vpk), ("t_171_us", t171 * 1e6)]


def linestep(tab):
    t, v = m.column(tab, "time"), m.column(tab, "v(vout)")
    t_step = 600e-6
    m.require_span(t, 900e-6)
    v0 = m.plateau(t, v, t_step - 50e-6, t_step, tol=2e-3)
    vpk = m.peak(t, v, t_step, float(t[-1]))
    _, vw = m.window(t, v, t_step, float(t[-1]))
    return [("vpeak_v", vpk), ("vmin_v", float(vw.min())), ("vbefore_v", v0)]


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
    # VIN 2.0 -> 5.5 V from 600 us, back to 2.0 V from 810 us, recorded to 1120 us
    return _event(tab, 600e-6, 1120e-6)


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


def loop(tab):
    vop = _op_vout("loop_op.dat")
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


BENCHES = {
    "whole": (whole, "whole.dat", ["time", "v(vout)"]),
    "iq": (iq, "iq.dat", ["time", "v(vout)", "iin"]),
    "startup": (startup, "startup.dat", ["time", "v(vout)"]),
    "startramp": (startramp, "startramp.dat", ["time", "v(vout)"]),
    "linestep": (linestep, "linestep.dat", ["time", "v(vout)"]),
    "ramp": (ramp, "ramp.dat", ["time", "v(vout)"]),
    "release": (release, "release.dat", ["time", "v(vout)", "v(xdut.xcore.gate)"]),
    "loadstep": (loadstep, "loadstep.dat", ["time", "v(vout)", "v(xdut.xcore.gate)"]),
    "line": (line, "line.dat", ["time", "v(vout)", "v(xdut.xcore.gate)"]),
    "smallstep": (smallstep, "smallstep.dat", ["time", "v(vout)", "v(xdut.xcore.gate)"]),
    "dropout": (dropout, "dropout.dat", ["time", "v(vout)", "v(xdut.xcore.gate)"]),
    "offset": (offset, "offset.dat", ["time", "dv"]),
    "loop": (loop, "loop.dat", ["frequency", "lg"]),
    "psrr": (psrr, "psrr.dat", ["frequency", "h"]),
}


def run(bench):
    fn, fname, cols = BENCHES[bench]
    return fn(_load(fname, cols))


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

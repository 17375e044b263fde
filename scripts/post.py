#!/usr/bin/env python3
"""Figures of the bunker-rail benches from the waveforms their decks write.

Usage (signoff runs it after each deck, in the project root): python3 scripts/post.py BENCH
It reads BENCH.dat (and, for some benches, more files) in $SIGNOFF_DIR and prints
`name = number` lines. Any failed measurement exits non-zero and prints no figure.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

VMAX_TAPTREE = 1.98     # the tap tree's 1.8 V devices and the supplied domain
TARGET = 1.80


def _load(name, cols):
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise m.MeasureError("SIGNOFF_DIR is not set")
    return m.read_table(os.path.join(d, name), cols)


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


BENCHES = {
    "whole": (whole, "whole.dat", ["time", "v(vout)"]),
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

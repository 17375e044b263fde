"""Measurements of the bunker-rail benches.

Each deck writes its waveforms with ngspice's `wrdata` (wr_singlescale, wr_vecnames) into its
run folder; these functions turn them into the figures that the specification defines.
Every function raises MeasureError rather than return a guess: a missing file or column, a
garbled or non-finite number, a window with no samples or a level that is never crossed is
a failed measurement, never a zero.
"""
import math
import os
import re

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made."""


# ------------------------------------------------------------------ reading

def read_table(path, names=None, min_rows=2):
    """Read a wrdata file with a header line of vector names.

    Returns {name: float array}. Every column must be named in the header; wrdata names a
    complex vector's real and imaginary columns alike, so the second keeps its position
    (see complex_column). At least min_rows data rows are required.
    """
    if not os.path.isfile(path):
        raise MeasureError("no data file %s" % path)
    with open(path) as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if len(lines) < 1 + min_rows:
        raise MeasureError("%s: fewer than %d data rows" % (path, min_rows))
    head = lines[0].split()
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(head):
            raise MeasureError("%s line %d: %d fields, header has %d" % (path, i, len(parts), len(head)))
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise MeasureError("%s line %d: not a number: %r" % (path, i, ln))
        if not all(math.isfinite(v) for v in vals):
            raise MeasureError("%s line %d: non-finite value" % (path, i))
        rows.append(vals)
    data = np.array(rows)
    table = {}
    for j, name in enumerate(head):
        key = name.lower()
        if key in table:            # wrdata repeats a complex vector's name: imaginary part
            key += "#im"
            if key in table:
                raise MeasureError("%s: column %s appears more than twice" % (path, name))
        table[key] = data[:, j]
    if names:
        for n in names:
            if n.lower() not in table:
                raise MeasureError("%s: no column %s (has %s)" % (path, n, ", ".join(head)))
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError("no column %s" % name)


# ------------------------------------------------------------------ time domain

def window(t, y, t0, t1):
    """Samples of y with t0 <= t <= t1; at least two of them."""
    if t1 <= t0:
        raise MeasureError("empty window %g..%g" % (t0, t1))
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise MeasureError("fewer than two samples in %g..%g" % (t0, t1))
    return t[sel], y[sel]


def plateau(t, y, t0, t1, tol=None):
    """Time-weighted mean of y over [t0, t1]; with tol, fail unless max - min <= tol."""
    tw, yw = window(t, y, t0, t1)
    if tol is not None and (yw.max() - yw.min()) > tol:
        raise MeasureError("not settled in %g..%g: spread %g > %g" % (t0, t1, yw.max() - yw.min(), tol))
    return float(np.trapezoid(yw, tw) / (tw[-1] - tw[0]))


def first_crossing(t, y, level, rising=True, after=None):
    """Time at which y first crosses level (upward if rising), linearly interpolated."""
    t = np.asarray(t)
    y = np.asarray(y)
    start = 0 if after is None else int(np.searchsorted(t, after))
    for i in range(max(start, 1), len(t)):
        a, b = y[i - 1], y[i]
        hit = (a < level <= b) if rising else (a > level >= b)
        if hit:
            return float(t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a))
    raise MeasureError("level %g never crossed %s" % (level, "upward" if rising else "downward"))


def peak(t, y, t0=None, t1=None):
    if t0 is not None:
        t, y = window(t, y, t0, t1)
    if len(y) == 0:
        raise MeasureError("no samples")
    return float(np.max(y))


def undershoot_mv(t, v, t_before, t_from, t_end):
    """VOUT just before the ramp minus the lowest VOUT from t_from to t_end, in mV."""
    v0 = value_at(t, v, t_before)
    _, vw = window(t, v, t_from, t_end)
    return 1e3 * (v0 - float(vw.min()))


def recovery_pct(t, v, t_before, t_ramp_end, t_from=50e-6, t_to=200e-6):
    """Largest abs(V - V(before))/V(before) from t_from to t_to after the ramp ends, in %."""
    v0 = value_at(t, v, t_before)
    if v0 <= 0:
        raise MeasureError("VOUT before the ramp is %g V" % v0)
    _, vw = window(t, v, t_ramp_end + t_from, t_ramp_end + t_to)
    return 100.0 * float(np.max(np.abs(vw - v0))) / v0


def value_at(t, y, t0):
    """y at t0, linearly interpolated; t0 must lie inside the record."""
    if t0 < t[0] or t0 > t[-1]:
        raise MeasureError("time %g outside the record %g..%g" % (t0, t[0], t[-1]))
    return float(np.interp(t0, t, y))


def slope(t, y, t0, t1):
    """Least-squares slope of y over [t0, t1], per second."""
    tw, yw = window(t, y, t0, t1)
    return float(np.polyfit(tw, yw, 1)[0])


def require_span(t, t_stop, t_start=0.0):
    """Fail unless the time axis rises strictly and covers t_start..t_stop.

    A transient that ngspice aborted still writes the part it ran; a record that stops early
    would hide the extremes that come later, so its end is checked against the deck's stop time.
    """
    t = np.asarray(t)
    if len(t) < 2:
        raise MeasureError("fewer than two time points")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise strictly")
    if t[0] > t_start + 1e-12 or t[-1] < t_stop * (1 - 1e-9):
        raise MeasureError("record %g..%g s does not cover %g..%g s" % (t[0], t[-1], t_start, t_stop))


def extremes(t, y, t0, t1):
    """(lowest, highest) y over [t0, t1]."""
    _, yw = window(t, y, t0, t1)
    return float(yw.min()), float(yw.max())


def event_extremes(t, v, t_event, t_pre=50e-6, tol_pre=2e-3, t_post=50e-6, tol_post=5e-3):
    """VOUT around one fast event: (v_before, lowest, highest, v_end).

    v_before is the mean over [t_event - t_pre, t_event] and must be flat within tol_pre (the
    regulator was settled before the event); lowest and highest are taken from t_event to the
    end of the record; v_end is the mean over the last t_post and must be flat within tol_post
    (the event is over, so the extremes are inside the record).
    """
    t_end = float(t[-1])
    v0 = plateau(t, v, t_event - t_pre, t_event, tol=tol_pre)
    lo, hi = extremes(t, v, t_event, t_end)
    v1 = plateau(t, v, t_end - t_post, t_end, tol=tol_post)
    return v0, lo, hi, v1


def settle_time(t, y, t0, final, tol):
    """Time from t0 until y stays within final +- tol to the end of the record.

    0 if y is within the band from t0 on; fails if y is outside it at the end of the record
    (it never settled) or if the record does not reach past t0.
    """
    t = np.asarray(t)
    y = np.asarray(y)
    if tol <= 0:
        raise MeasureError("settle band %g is not positive" % tol)
    m = t >= t0
    if m.sum() < 2:
        raise MeasureError("no samples after %g s" % t0)
    tw, yw = t[m], y[m]
    out = np.abs(yw - final) > tol
    if out[-1]:
        raise MeasureError("still outside %g +- %g at the end of the record" % (final, tol))
    if not out.any():
        return 0.0
    k = int(np.nonzero(out)[0][-1])
    return float(tw[k + 1] - t0)


def step_overshoot_pct(t, v, t_edge, t_end, dips, t_avg=20e-6, t_settle=50e-6,
                       settle_frac=0.05, settle_floor=0.2e-3, min_excursion=0.5e-3):
    """Overshoot of VOUT's settling after one load edge, % of the edge's own excursion.

    v0 = mean of v over [t_edge - t_avg, t_edge] (settled before the edge); v1 = mean over
    [t_end - t_avg, t_end] (its final settled value). For an edge that first pulls VOUT
    down (dips=True, a load rise) the excursion is d = v0 - min(v over [t_edge, t_end]),
    reached at t_x, and the overshoot is max(v over [t_x, t_end]) - v1; for an edge that
    first pushes VOUT up (dips=False, a load fall), d = max(v) - v0 and the overshoot is
    v1 - min(v over [t_x, t_end]). Returns (100 * overshoot / d, d). A response with no
    swing past v1 gives ~0 (the final window itself is in [t_x, t_end]).
    Fails if VOUT is not settled before the edge or at the end of its hold (spread over
    [t_edge - t_settle, t_edge] or [t_end - t_settle, t_end] above
    max(settle_frac * d, settle_floor)), or if d < min_excursion (no step, or one of the
    other sign).
    """
    _, vw = window(t, v, t_edge, t_end)
    _, vpre = window(t, v, t_edge - t_settle, t_edge)
    _, vfin = window(t, v, t_end - t_settle, t_end)
    v0 = plateau(t, v, t_edge - t_avg, t_edge)
    v1 = plateau(t, v, t_end - t_avg, t_end)
    if dips:
        ix = int(np.argmin(vw))
        d = v0 - float(vw[ix])
        over = float(vw[ix:].max()) - v1
    else:
        ix = int(np.argmax(vw))
        d = float(vw[ix]) - v0
        over = v1 - float(vw[ix:].min())
    if d < min_excursion:
        raise MeasureError("edge at %g s: excursion %.3g V %s, below %.3g V" %
                           (t_edge, d, "down" if dips else "up", min_excursion))
    tol = max(settle_frac * d, settle_floor)
    for name, w in (("before", vpre), ("at the end of", vfin)):
        spread = float(w.max() - w.min())
        if spread > tol:
            raise MeasureError("edge at %g s: VOUT not settled %s the hold: spread %.3g V > %.3g V" %
                               (t_edge, name, spread, tol))
    return 100.0 * over / d, d


# ------------------------------------------------------------------ frequency domain

def complex_column(table, name):
    """A complex vector written by wrdata as two columns of the same name: real, imaginary."""
    k = name.lower()
    if k not in table or k + "#im" not in table:
        raise MeasureError("no complex column %s (real and imaginary)" % name)
    return table[k] + 1j * table[k + "#im"]


def phase_margin(f, lg):
    """Phase margin (deg) and unity-gain frequency (Hz) of the loop gain lg(f).

    lg is the return ratio with its DC phase near 0 deg (negative feedback already
    accounted for). PM = 180 + phase at the first downward crossing of |lg| = 1,
    with the phase unwrapped from the lowest frequency.
    """
    f = np.asarray(f)
    lg = np.asarray(lg)
    mag = np.abs(lg)
    if mag[0] <= 1.0:
        raise MeasureError("loop gain %g at the lowest frequency is not above 1" % mag[0])
    ph = np.degrees(np.unwrap(np.angle(lg)))
    if abs(ph[0]) > 45.0:
        raise MeasureError("loop gain phase %g deg at the lowest frequency: wrong sign or break" % ph[0])
    for i in range(1, len(f)):
        if mag[i - 1] >= 1.0 > mag[i]:
            x0, x1 = math.log10(f[i - 1]), math.log10(f[i])
            y0, y1 = 20 * math.log10(mag[i - 1]), 20 * math.log10(mag[i])
            xu = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
            pu = ph[i - 1] + (xu - x0) * (ph[i] - ph[i - 1]) / (x1 - x0)
            return 180.0 + pu, 10 ** xu
    raise MeasureError("loop gain never falls through 1")


def db_at(f, h, f0):
    """20 log10 abs(h) at f0, interpolated in log frequency."""
    f = np.asarray(f)
    if f0 < f[0] or f0 > f[-1]:
        raise MeasureError("%g Hz outside the sweep" % f0)
    mag = 20 * np.log10(np.abs(np.asarray(h)))
    return float(np.interp(math.log10(f0), np.log10(f), mag))


# ------------------------------------------------------------------ logic edges

def logic_edges(t, y, supply, lo=0.3, hi=0.7, supply_min=0.6):
    """Edges of a logic signal y that swings from 0 to its supply: [(time, +1 or -1)].

    The state turns high where y rises through hi x supply and low where it falls through
    lo x supply (a hysteresis, so noise near one threshold makes no edges). Samples where the
    supply is below supply_min carry no logic level and are skipped; the first valid sample
    sets the state without an edge. An edge's time is interpolated at its threshold.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    s = np.asarray(supply, dtype=float)
    if not (len(t) == len(y) == len(s)) or len(t) < 2:
        raise MeasureError("logic edges: need two or more samples of equal length")
    if not (0 < lo < hi < 1):
        raise MeasureError("logic edges: thresholds %g, %g not 0 < lo < hi < 1" % (lo, hi))
    edges, state = [], None
    for i in range(len(t)):
        if s[i] < supply_min:
            continue
        r = y[i] / s[i]
        if state is None:
            state = r >= 0.5
            continue
        level = hi if not state else lo
        if (not state and r >= hi) or (state and r <= lo):
            # interpolate the crossing of level x supply between i - 1 and i
            a = y[i - 1] - level * s[i - 1]
            b = y[i] - level * s[i]
            f = 0.0 if a == b else min(max(a / (a - b), 0.0), 1.0)
            edges.append((float(t[i - 1] + f * (t[i] - t[i - 1])), -1 if state else 1))
            state = not state
    if state is None:
        raise MeasureError("logic edges: the supply never reached %g V" % supply_min)
    return edges


def count_edges(edges, sign=None, t0=None, t1=None):
    """Number of edges (rising +1, falling -1, or both for sign None) with t0 <= time <= t1."""
    return sum(1 for te, s in edges
               if (sign is None or s == sign) and (t0 is None or te >= t0)
               and (t1 is None or te <= t1))


def first_edge(edges, sign, t0=None):
    """Time of the first edge of that sign at or after t0."""
    for te, s in edges:
        if s == sign and (t0 is None or te >= t0):
            return te
    raise MeasureError("no %s edge%s" % ("rising" if sign > 0 else "falling",
                                          "" if t0 is None else " after %g s" % t0))


# ------------------------------------------------------------------ picking a worst

def _finite_list(values):
    """The values as a list; an empty list or any non-finite value is an error."""
    vals = list(values)
    if not vals:
        raise MeasureError("no values")
    for v in vals:
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise MeasureError("non-finite value %r" % (v,))
    return vals


def _pick(values, key):
    """The first value with the greatest key(value)."""
    vals = _finite_list(values)
    best = vals[0]
    for v in vals[1:]:
        if key(v) > key(best):
            best = v
    return best


def worst_abs(values):
    """The value of largest magnitude, sign kept; any non-finite value is an error."""
    return _pick(values, abs)


def largest(values):
    """The largest value; an empty list or any non-finite value is an error."""
    return _pick(values, lambda v: v)


def gain_margin_db(f, lg):
    """Gain margin in dB: -20 log10 abs(lg) where the unwrapped phase first reaches -180 deg.

    Returns +inf where the phase never reaches -180 deg inside the sweep (printed as a
    large number by the caller is not allowed: the caller decides), so callers print it
    only when finite.
    """
    f = np.asarray(f)
    lg = np.asarray(lg)
    ph = np.degrees(np.unwrap(np.angle(lg)))
    for i in range(1, len(f)):
        if ph[i - 1] > -180.0 >= ph[i]:
            x0, x1 = math.log10(f[i - 1]), math.log10(f[i])
            xc = x0 + (-180.0 - ph[i - 1]) * (x1 - x0) / (ph[i] - ph[i - 1])
            mag = np.interp(xc, np.log10(f), 20 * np.log10(np.abs(lg)))
            return float(-mag)
    return float("inf")


# ------------------------------------------------------------------ printed figures, environment

def read_figure(text, name):
    """The value of `name = number`, printed exactly once in text (a bench's log).

    A missing, repeated, garbled or non-finite figure fails.
    """
    hits = re.findall(r"^\s*%s\s*=\s*(\S+)\s*$" % re.escape(name), text, re.M)
    if len(hits) != 1:
        raise MeasureError("figure %s: found %d times, not once" % (name, len(hits)))
    try:
        v = float(hits[0])
    except ValueError:
        raise MeasureError("figure %s = %r is not a number" % (name, hits[0])) from None
    if not math.isfinite(v):
        raise MeasureError("figure %s is not finite" % name)
    return v


def env_str(name):
    """An environment variable that must be set and not empty (a command bench's input)."""
    v = os.environ.get(name)
    if not v:
        raise MeasureError("%s is not set" % name)
    return v


def env_float(name):
    """An environment variable that must hold one finite number."""
    raw = env_str(name)
    try:
        v = float(raw)
    except ValueError:
        raise MeasureError("%s=%r is not a number" % (name, raw)) from None
    if not math.isfinite(v):
        raise MeasureError("%s=%r is not finite" % (name, raw))
    return v

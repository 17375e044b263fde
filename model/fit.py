"""Fits of the bunker-rail model's parameters (model/bunker_rail.va) to block-bench data.

Each fit takes arrays from one ngspice run of the transistors (benches/model_bench.py) and
returns the parameters of one part of the model's equations:

  first stage   I = I0 + ilim tanh(gm1 vd / ilim)              fit_first_stage(vd, i)
                I = -(Vg - Vd1) / ro1                          fit_output_resistance(vg, i, ...)
  pass device   I = is (F(vp) - F(vp - vsd)) (1 + lambda |vsd|)  fit_pass(vsg, vsd, i, ut)
                vp = (vsg - vt0 + sigma vsd) / np, F(x) = ln^2(1 + exp(x / 2UT))
  gate node     Y = G + jw Ct + jw Cc / (1 + jw Rz Cc)         fit_gate_admittance(f, y)
  gate drive    I = jw (K / (1 + jw taud) + Cd), taud shared   fit_drive(f, {node: i})
  divider       k(c) = k16 - seg (c - 16)                      fit_divider(codes, k)
  sleep         the first stage, divider and quiescent laws again,
                from the block benches in sleep                fit_sleep(data, active)
  flag          thresholds VREF / kt0 falling, VREF / kt3 rising; the state's time
                constants from its edge delays; the VREF-present level   fit_flag(...)

and the comparison of the model with the transistors (undershoot_err_pct). A fit raises
FitError on missing, non-finite or too few points, and when its residual says the law does
not describe the data (so a broken bench cannot hand the model a parameter).
"""

from __future__ import annotations

import json
import math
from typing import Dict, Mapping, Sequence

import numpy as np
from scipy.optimize import least_squares


class FitError(RuntimeError):
    """A fit could not be made, or its law does not describe the data."""


def _arrays(*cols, n_min=3):
    out = []
    n = None
    for c in cols:
        a = np.asarray(c, dtype=complex if np.iscomplexobj(c) else float)
        if a.ndim != 1:
            raise FitError("expected a 1-D array")
        if n is None:
            n = a.size
        elif a.size != n:
            raise FitError(f"arrays differ in length ({a.size} vs {n})")
        if not np.all(np.isfinite(a)):
            raise FitError("non-finite value in the data")
        out.append(a)
    if n is None or n < n_min:
        raise FitError(f"too few points ({n}, need {n_min})")
    return out


# ---------------------------------------------------------------- first stage

def fit_first_stage(vd, i):
    """gm1 (S) and ilim (A) from the first stage's output current against its input.

    vd: differential input (V(FB) - V(VREF)), swept through both limits; i: output current
    into the gate node (positive pushes the gate up). Law: i = i0 + ilim tanh(gm1 vd / ilim).
    Returns dict gm1, ilim, i0.
    """
    vd, i = _arrays(vd, i, n_min=8)
    span = i.max() - i.min()
    if span <= 0:
        raise FitError("first stage: output current does not move with the input")
    if not (vd.min() < 0 < vd.max()):
        raise FitError("first stage: the sweep must cross vd = 0")
    i0 = 0.5 * (i.max() + i.min())
    ilim0 = 0.5 * span
    k = np.argsort(np.abs(vd))[:3]
    slope = np.polyfit(vd[k], i[k], 1)[0] if np.ptp(vd[k]) > 0 else ilim0 / 0.05
    gm0 = max(abs(slope), 1e-9)

    def res(p):
        g, lim, off = p
        return (off + lim * np.tanh(g * vd / lim) - i) / span

    sol = least_squares(res, [gm0, ilim0, i0], x_scale=[gm0, ilim0, ilim0],
                        bounds=([0, 0, -np.inf], [np.inf, np.inf, np.inf]))
    gm1, ilim, i0 = sol.x
    if np.sqrt(np.mean(sol.fun ** 2)) > 0.05:
        raise FitError("first stage: tanh law misses the data by more than 5% of its span")
    if gm1 <= 0 or ilim <= 0:
        raise FitError("first stage: the output current falls as the input rises (sign)")
    return {"gm1": float(gm1), "ilim": float(ilim), "i0": float(i0)}


def fit_output_resistance(vg, i, vin, vg_lo, vg_hi):
    """ro1 (ohm) and vsg1 (V) from the first stage's current into a forced gate.

    vg: forced gate voltage; i: current the stage pushes into the gate (vd = 0). Over
    vg_lo..vg_hi (the gate's range on the load ramp) the law i = -(vg - (vin - vsg1)) / ro1
    is fitted as a straight line. Returns dict ro1, vsg1.
    """
    vg, i = _arrays(vg, i)
    m = (vg >= vg_lo) & (vg <= vg_hi)
    if m.sum() < 3:
        raise FitError(f"output resistance: fewer than 3 points in {vg_lo:.3f}..{vg_hi:.3f} V")
    slope, icept = np.polyfit(vg[m], i[m], 1)
    if slope >= 0:
        raise FitError("output resistance: current rises with the gate (negative resistance or sign)")
    ro1 = -1.0 / slope
    vd1 = -icept / slope
    resid = i[m] - (slope * vg[m] + icept)
    if np.ptp(i[m]) > 0 and np.max(np.abs(resid)) > 0.2 * np.ptp(i[m]):
        raise FitError("output resistance: not a straight line over the gate's range")
    return {"ro1": float(ro1), "vsg1": float(vin - vd1)}


# ---------------------------------------------------------------- pass device

def _ekv_f(x):
    # ln(1 + exp(x))^2, written as the model writes it (linear above 40)
    x = np.asarray(x, dtype=float)
    e = np.where(x > 40.0, x, np.log1p(np.exp(np.minimum(x, 40.0))))
    return e * e


def pass_current(vsg, vsd, p, ut):
    """The model's pass-device law; p holds is, vt0, np, sigma, lambda."""
    vsg = np.asarray(vsg, dtype=float)
    vsd = np.asarray(vsd, dtype=float)
    vp = (vsg - p["vt0"] + p["sigma"] * vsd) / p["np"]
    return p["is"] * (_ekv_f(vp / (2 * ut)) - _ekv_f((vp - vsd) / (2 * ut))) * (1 + p["lambda"] * np.abs(vsd))


def fit_pass(vsg, vsd, i, ut, i_lo=0.3e-6, i_hi=3e-3):
    """EKV parameters of the pass device from a sweep of its current.

    vsg, vsd, i: points of the pass-block sweeps (any mix of VSG and VSD sweeps); ut: kT/q at
    the bench's temperature. Points with i_lo <= i <= i_hi are fitted in log(i), so each
    decade from the ramp's 10 uA to 1 mA weighs the same. Returns dict is, vt0, np, sigma,
    lambda and rms_log (rms error of ln i).
    """
    vsg, vsd, i = _arrays(vsg, vsd, i)
    if not (0.005 < ut < 0.06):
        raise FitError(f"pass: thermal voltage {ut} V is not physical")
    m = (i >= i_lo) & (i <= i_hi) & (vsd > 0)
    if m.sum() < 8:
        raise FitError("pass: fewer than 8 points in the current window")
    x, y, z = vsg[m], vsd[m], np.log(i[m])
    # start: slope factor and threshold from the lowest decade of the VSG sweep
    sat = y > 0.3
    if sat.sum() >= 4:
        xs, zs = x[sat], z[sat]
        lo = zs < np.log(i_lo * 30)
        if lo.sum() >= 2 and np.ptp(xs[lo]) > 0:
            n0 = 1.0 / (np.polyfit(xs[lo], zs[lo], 1)[0] * ut)
        else:
            n0 = 1.5
    else:
        n0 = 1.5
    n0 = float(np.clip(n0, 1.0, 3.0))
    vt0 = float(np.median(x))
    is0 = float(np.exp(np.median(z)))

    def model(q):
        return {"is": math.exp(q[0]), "vt0": q[1], "np": q[2], "sigma": q[3], "lambda": q[4]}

    def res(q):
        with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
            im = pass_current(x, y, model(q), ut)
            r = np.log(np.maximum(im, 1e-30)) - z
        return np.where(np.isfinite(r), r, 50.0)

    sol = least_squares(res, [math.log(is0), vt0, n0, 0.0, 0.0],
                        bounds=([math.log(1e-12), -1.0, 0.8, -0.2, 0.0],
                                [math.log(1.0), 3.0, 4.0, 0.2, 1.0]))
    p = model(sol.x)
    p["rms_log"] = float(np.sqrt(np.mean(sol.fun ** 2)))
    if p["rms_log"] > 0.15:
        raise FitError(f"pass: EKV law misses the sweep by {p['rms_log']:.3f} in ln(i)")
    return p


def crossing(x, y, level):
    """x where y first reaches level, by linear interpolation (x sorted)."""
    x, y = _arrays(x, y, n_min=2)
    s = y - level
    idx = np.nonzero(np.sign(s[:-1]) * np.sign(s[1:]) <= 0)[0]
    if idx.size == 0:
        raise FitError(f"no crossing of {level:g}")
    k = idx[0]
    if s[k + 1] == s[k]:
        return float(x[k])
    return float(x[k] - s[k] * (x[k + 1] - x[k]) / (s[k + 1] - s[k]))


# ---------------------------------------------------------------- gate node (AC)

def gate_admittance(f, p):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return p["g"] + 1j * w * p["ct"] + 1j * w * p["cc"] / (1 + 1j * w * p["rz"] * p["cc"])


def fit_gate_admittance(f, y):
    """G, Ct, Cc and Rz of the gate node from its admittance y(f) (complex, A/V).

    Law: y = G + jw Ct + jw Cc / (1 + jw Rz Cc): Ct is every capacitance of the gate but the
    Miller one, Cc the Miller capacitor reached through Rz. The sweep must reach above
    1 / (2 pi Rz Cc) so Rz shows. Returns dict g, ct, cc, rz and rms_rel.
    """
    f, y = _arrays(f, y, n_min=6)
    if np.any(f <= 0):
        raise FitError("gate admittance: frequencies must be positive")
    w = 2 * np.pi * f
    c_lo = y[0].imag / w[0]
    c_hi = y[-1].imag / w[-1]
    g_hi = y[-1].real
    if c_lo <= 0 or c_hi <= 0:
        raise FitError("gate admittance: the node is not capacitive (sign)")
    cc0 = max(c_lo - c_hi, 1e-15)
    rz0 = 1.0 / max(g_hi - y[0].real, 1e-12)
    scale = np.abs(y)

    def res(q):
        p = {"g": q[0] * 1e-6, "ct": q[1] * 1e-12, "cc": q[2] * 1e-12, "rz": q[3] * 1e3}
        d = (gate_admittance(f, p) - y) / scale
        return np.concatenate([d.real, d.imag])

    q0 = [max(y[0].real, 0.0) * 1e6, c_hi * 1e12, cc0 * 1e12, rz0 / 1e3]
    sol = least_squares(res, q0, bounds=([-10.0, 0.0, 0.0, 0.0], [1e3, 1e3, 1e4, 1e5]))
    g, ct, cc, rz = sol.x
    out = {"g": g * 1e-6, "ct": ct * 1e-12, "cc": cc * 1e-12, "rz": rz * 1e3}
    out["rms_rel"] = float(np.sqrt(np.mean(sol.fun ** 2)))
    if out["rms_rel"] > 0.1:
        raise FitError(f"gate admittance: law misses the data by {out['rms_rel']:.3f} (relative rms)")
    return out


# ---------------------------------------------------------------- gate drive (AC)

def drive_current(f, k, cd, taud):
    """The model's slope drive into one node per volt of VIN: jw (K / (1 + jw taud) + Cd)."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return 1j * w * (k / (1 + 1j * w * taud) + cd)


def fit_drive(f, currents, name="drive"):
    """Slope gains K (F), direct terms Cd (F) into each node and the sensor's pole taud (s).

    currents: {node: complex array}, the drive's current into each node per volt of VIN at
    each frequency f (the bench removes the capacitors' and the pass device's own currents).
    Law: I = jw (K / (1 + jw taud) + Cd). K passes the slope sensor, whose pole is shared;
    Cd is the node's current with VIN that bypasses the sensor, flat in the band (at the gate
    the pass device's gate-drain capacitance, which is not reciprocal; at rzm and VOUT the
    output mirrors' own answer to VIN). The pole must lie within 4x of the band, or K and Cd
    are one term. name labels the errors (drive, sleep drive).
    Returns {"taud": s, "k": {node: F}, "cd": {node: F}, "rms_rel"}.
    """
    if not currents:
        raise FitError(f"{name}: no node currents")
    names = list(currents)
    f = _arrays(f, n_min=4)[0]
    ys = [_arrays(currents[n], n_min=4)[0] for n in names]
    if any(y.size != f.size for y in ys):
        raise FitError(f"{name}: arrays differ in length")
    n = len(ys)
    scale = max(max(np.max(np.abs(y)) for y in ys), 1e-30)
    k0 = [float(np.real(y[0] / (2j * np.pi * f[0]))) * 1e12 for y in ys]

    def res(q):
        out = []
        for kk, cd, y in zip(q[1:1 + n], q[1 + n:], ys):
            d = (drive_current(f, kk * 1e-12, cd * 1e-12, q[0] * 1e-6) - y) / scale
            out += [d.real, d.imag]
        return np.concatenate(out)

    best = None
    for tau0 in (1.0, 10.0, 100.0, 1000.0):
        sol = least_squares(res, [tau0] + k0 + [0.0] * n,
                            bounds=([1e-4] + [-1e4] * 2 * n, [1e5] + [1e4] * 2 * n))
        if best is None or sol.cost < best.cost:
            best = sol
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    if rms > 0.15:
        raise FitError(f"{name}: one pole and direct terms miss the data by {rms:.3f} "
                       "(relative rms)")
    taud = float(best.x[0] * 1e-6)
    # a pole far outside the band makes K and Cd one term: the bench did not see the sensor
    f_pole = 1 / (2 * np.pi * taud)
    if not f.min() / 4 <= f_pole <= 4 * f.max():
        raise FitError(f"{name}: the sensor's pole ({f_pole:.3g} Hz) lies outside the band "
                       f"{f.min():.3g}..{f.max():.3g} Hz")
    return {"taud": taud,
            "k": {m: float(k * 1e-12) for m, k in zip(names, best.x[1:1 + n])},
            "cd": {m: float(c * 1e-12) for m, c in zip(names, best.x[1 + n:])},
            "rms_rel": rms}


# ---------------------------------------------------------------- divider

def fit_divider(codes, k):
    """k16 and seg of the tap law k(c) = k16 - seg (c - 16) from the tap share at each code.

    Returns dict k16, seg and the largest departure of a code from the line (share of VOUT).
    """
    codes, k = _arrays(codes, k, n_min=4)
    if np.any(k <= 0) or np.any(k >= 1):
        raise FitError("divider: a tap share outside 0..1")
    slope, icept = np.polyfit(codes - 16.0, k, 1)
    if slope >= 0:
        raise FitError("divider: the tap share rises with the code (the law is code up = VOUT up)")
    dev = float(np.max(np.abs(k - (icept + slope * (codes - 16.0)))))
    if dev > 0.1 * abs(slope) * 16:
        raise FitError("divider: the codes do not lie on a line")
    return {"k16": float(icept), "seg": float(-slope), "max_dev": dev}


# ---------------------------------------------------------------- sleep

SLEEP_KEYS = ("stage_vd", "stage_i", "gate_vg", "gate_i", "gate_lo", "gate_hi", "q_i", "vin",
              "idiv", "vout", "iflag")


def fit_sleep(data: Mapping[str, object], active: Mapping[str, float]):
    """The sleep fit: gm1s, ilims, ro1s, vsg1s, rdivs, iqs, rflags.

    data (the block benches in sleep): stage_vd, stage_i (first stage against FB - VREF);
    gate_vg, gate_i (its current into the forced gate at vd = 0), fitted over
    gate_lo..gate_hi, and q_i (VIN's current less the pass current) on the same gate
    voltages, read at the balance point VIN - vsg1s; vin; idiv (the string's current) and
    iflag (the flag's) at VOUT vout. active: the active fit, the same names
    without the s. A bench that did not sleep gives the active currents: the tail keeps 2 of
    8 units at 1/8 of the bias, the bleeder is off, so the sleep figures must lie well below
    the active ones (the first stage by 4x, iq and the divider by 2x), or the fit fails.
    """
    missing = [k for k in SLEEP_KEYS if k not in data]
    if missing:
        raise FitError(f"sleep fit: no {', '.join(missing)}")
    scal = {}
    for k in ("gate_lo", "gate_hi", "vin", "idiv", "vout", "iflag"):
        try:
            scal[k] = float(data[k])
        except (TypeError, ValueError):
            raise FitError(f"sleep fit: {k} = {data[k]!r} is not a number") from None
        if not math.isfinite(scal[k]):
            raise FitError(f"sleep fit: {k} is not finite")
    for k in ("idiv", "vout", "iflag"):
        if scal[k] <= 0:
            raise FitError(f"sleep fit: {k} = {scal[k]:g} is not positive")
    st = fit_first_stage(data["stage_vd"], data["stage_i"])
    ro = fit_output_resistance(data["gate_vg"], data["gate_i"], scal["vin"], scal["gate_lo"],
                               scal["gate_hi"])
    vg, qi = _arrays(data["gate_vg"], data["q_i"])
    order = np.argsort(vg)
    vbal = scal["vin"] - ro["vsg1"]
    if not vg[order][0] <= vbal <= vg[order][-1]:
        raise FitError(f"sleep fit: the balance point {vbal:.3f} V lies outside the gate sweep")
    iq = float(np.interp(vbal, vg[order], qi[order]))
    if iq <= 0:
        raise FitError(f"sleep fit: quiescent current {iq:g} A is not positive")
    out = {"gm1s": st["gm1"], "ilims": st["ilim"], "ro1s": ro["ro1"], "vsg1s": ro["vsg1"],
           "rdivs": scal["vout"] / scal["idiv"], "iqs": iq,
           "rflags": scal["vout"] / scal["iflag"]}
    for name, lo_by, sleep, act in (("ilim", 4, out["ilims"], active["ilim"]),
                                    ("gm1", 4, out["gm1s"], active["gm1"]),
                                    ("iq", 2, out["iqs"], active["iq"]),
                                    ("divider current", 2, 1 / out["rdivs"], 1 / active["rdiv"])):
        if not sleep * lo_by < act:
            raise FitError(f"sleep fit: {name} {sleep:.4g} in sleep against {act:.4g} active, "
                           f"not below 1/{lo_by} of it (did the bench sleep?)")
    return out


# ---------------------------------------------------------------- flag

FLAG_WIDTH = 0.05       # the state's width at the output's trip, as in the model (f)


def flag_tau(delay, level, rising, width=FLAG_WIDTH):
    """The state's time constant that gives a BOR_N edge `delay` after a step of its input.

    The model's law: s relaxes from 0 or 1 towards 1 or 0; BOR_N = f VOUT with
    f = (1 + tanh((s - 1/2) / width)) / 2; the edge is read where f crosses `level` (a
    share of VOUT, 0.7 rising and 0.3 falling for the benches' logic edges).
    """
    for v in (delay, level):
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise FitError(f"flag: {v!r} is not a number")
    if delay <= 0:
        raise FitError(f"flag: edge delay {delay:g} s is not positive")
    if not 0 < level < 1:
        raise FitError(f"flag: level {level} outside 0..1")
    s = 0.5 + width * math.atanh(2 * level - 1)
    return delay / -math.log(1 - s if rising else s)


def flag_thresholds(kt0, kt3, vref):
    """(VOUT at the falling edge, at the rising edge): VREF / kt0, VREF / kt3."""
    return vref / kt0, vref / kt3


def fit_flag(kt0, kt3, t_fall, t_rise, vref_fall, vref_rise, vref=1.2,
             lo=0.3, hi=0.7):
    """The flag's parameters: kt0, kt3 (tap shares), tdg, tdr (state time constants from the
    edge delays after a step of the taps across VREF, edges at lo and hi of VOUT) and vrok
    (the VREF-present level: the mean of the VREF at which the flag fell and rose on a slow
    VREF sweep). T0 must be the higher tap (kt0 > kt3), or the hysteresis turns round; vrok
    must lie below the regulator's VREF, or the flag never rises.
    """
    vals = {"kt0": kt0, "kt3": kt3, "t_fall": t_fall, "t_rise": t_rise,
            "vref_fall": vref_fall, "vref_rise": vref_rise}
    for n, v in vals.items():
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise FitError(f"flag: {n} = {v!r} is not a number")
    if not 0 < kt3 < kt0 < 1:
        raise FitError(f"flag: tap shares kt0 {kt0:.5f}, kt3 {kt3:.5f}: T0 must be the higher "
                       "(falling threshold below the rising one)")
    for n in ("t_fall", "t_rise"):
        if not 0 < vals[n] < 1e-3:
            raise FitError(f"flag: {n} = {vals[n]:g} s outside 0..1 ms")
    vrok = 0.5 * (vref_fall + vref_rise)
    if not 0.5 < vrok < 0.98 * vref:
        raise FitError(f"flag: VREF-present level {vrok:.3f} V outside 0.5..{0.98 * vref:.3f} V")
    return {"kt0": float(kt0), "kt3": float(kt3),
            "tdg": flag_tau(t_fall, lo, rising=False), "tdr": flag_tau(t_rise, hi, rising=True),
            "vrok": float(vrok)}


# ---------------------------------------------------------------- comparison

def undershoot_err_pct(model_mv, transistor_mv):
    """abs(model - transistors) / transistors x 100 (the specification's model_undershoot)."""
    for name, v in (("model", model_mv), ("transistor", transistor_mv)):
        if v is None or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise FitError(f"{name} undershoot is missing or not a number")
    if transistor_mv <= 0:
        raise FitError("transistor undershoot is not positive: no undershoot to compare with")
    if model_mv < 0:
        raise FitError("model undershoot is negative")
    return abs(model_mv - transistor_mv) / transistor_mv * 100.0


# ---------------------------------------------------------------- parameter file

# The model's parameters, in the order of model/bunker_rail.va.
PARAMS = ("gm1", "ilim", "ro1", "vsg1", "is", "vt0", "np", "sigma", "lambda",
          "rz", "cc", "cgs", "cgd", "cl", "k16", "seg", "rdiv", "vtrim", "vtw",
          "kg", "kr", "ko", "taud", "cdg", "cdr", "cdo", "iq",
          "gm1s", "ilims", "ro1s", "vsg1s", "rdivs", "iqs", "kgs", "krs", "kos", "tauds",
          "cdgs", "cdrs", "cdos",
          "rflag", "rflags", "kt0", "kt3", "tdg", "tdr", "vrok", "vrw", "vcw", "rbo")
# The drive's direct terms came after its one-pole law; a set without them is that law.
OPTIONAL = {"cdg": 0.0, "cdr": 0.0, "cdo": 0.0, "cdgs": 0.0, "cdrs": 0.0, "cdos": 0.0}


def model_card(params: Mapping[str, float], name: str = "brm") -> str:
    """A .model line of the model with every parameter (fails on a missing or non-finite one;
    an OPTIONAL one missing is written as its default)."""
    full = _complete(params)
    body = " ".join(f"{p}={full[p]:.9g}" for p in PARAMS)
    return f".model {name} bunker_rail {body}"


def _complete(params: Mapping[str, float]) -> Dict[str, float]:
    missing = [p for p in PARAMS if p not in params and p not in OPTIONAL]
    if missing:
        raise FitError(f"model card: missing {', '.join(missing)}")
    full = {p: params[p] if p in params else OPTIONAL[p] for p in PARAMS}
    bad = []
    for p, v in full.items():
        try:
            full[p] = float(v)
        except (TypeError, ValueError):
            bad.append(p)
            continue
        if not math.isfinite(full[p]):
            bad.append(p)
    if bad:
        raise FitError(f"model card: non-finite {', '.join(bad)}")
    return full


def write_params(path, params: Mapping[str, float], meta: Mapping[str, object]):
    """Write the parameters and where they came from (corner, temperature) as JSON."""
    full = _complete(params)        # refuses an incomplete set
    with open(path, "w") as fh:
        json.dump({"meta": dict(meta), "params": full}, fh, indent=1)


def read_params(path, corner=None, temp=None):
    """Read a parameter file; refuse one of another corner or temperature."""
    with open(path) as fh:
        data = json.load(fh)
    try:
        params = data["params"]
        meta = data["meta"]
    except (KeyError, TypeError) as exc:
        raise FitError(f"{path}: not a parameter file") from exc
    model_card(params)
    if corner is not None and meta.get("corner") != corner:
        raise FitError(f"{path}: parameters of corner {meta.get('corner')}, not {corner}")
    if temp is not None and float(meta.get("temp", "nan")) != float(temp):
        raise FitError(f"{path}: parameters at {meta.get('temp')} C, not {temp} C")
    return params, meta

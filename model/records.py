"""Long records of the bunker-rail model (model/bunker_rail.va) beside transistor points.

    python3 model/records.py OUT          (`make records`: OUT = build/records)

Too long for CI. OUT is emptied first. Four records, each on the model with the parameters
that the model bench (benches/model_bench.py) fits, and each beside the figures of existing
transistor benches run through `signoff sim`:

  psrr   VOUT / VIN from 10 Hz to 10 MHz at 0 and 1 mA, parameters of tt, ss_cold, ff_hot
         (each at its corner's VIN and temperature); transistors: the psrr bench (1 mA).
         Beside it, the pass device's gds at VOUT 1.80 V: the model's law against the
         transistor VSD sweeps that the same model-bench run fitted it to
  load   VOUT at 0, 10 u, 30 u, 100 u, 300 u, 1 m A, tt parameters fitted at -40, 27, 125 C
         (VIN 3.3 V); transistors: the whole bench at tt and the same temperatures
  line   VOUT against VIN 2.0..5.5 V at 100 uA and 1 mA, tt parameters (27 C, fitted at
         VIN 3.3 V); transistors: the whole bench at VIN 2.0 and 5.5 V (and 3.3 V, 27 C)
  codes  VOUT at the 32 trim codes, 100 uA, tt parameters at -40, 27, 125 C; transistors:
         the codes bench at tt and the same temperatures

The model decks follow the benches' pin rules (VREF 1.20 V through 10 kohm, TRIM from
sources at 0 or vlogic through 1 kohm, SLEEP low through 1 kohm, BOR_N loaded by 0.5 pF, the
load a current source, VIN through 1 ohm) and use
.op, .dc and .ac: the model has no zero-current state, so its operating point is the
regulating one (checked: VOUT within 5% of 1.80 V at every point). Every deck has its own
folder under OUT/model/.

Writes OUT/psrr.csv, load.csv, line.csv, codes.csv (one row per point and figure: model,
transistors, model minus transistors; a failed point or figure is a row whose status says
why), OUT/psrr_curves.csv (the curves) and OUT/summary.txt (one line per record and case,
and every failure). Exits 1 if any run, point or figure failed.
"""

from __future__ import annotations

import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import codes_post  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402

OSDI = ROOT / "build" / "model" / "bunker_rail.osdi"
CONFIG = "signoff/bunker_rail.toml"
RUN_TIMEOUT_S = 300          # one model deck (each takes well under a second)
SIGNOFF_TIMEOUT_S = 3600     # one signoff sim call

VREF = 1.20                  # V, through RREF
RREF = 10e3
RTRIM = 1e3
RSLEEP = 1e3                 # SLEEP held low through it, as benches/pins_code16.sp
CBOR = 0.5e-12               # BOR_N's load
RIN = 1.0                    # VIN source resistance, as the transistor benches
TARGET = 1.80
REGULATING = 0.05            # a point more than 5% from TARGET is not the regulating state

TEMPS = (-40.0, 27.0, 125.0)
LOADS = (0.0, 10e-6, 30e-6, 100e-6, 300e-6, 1e-3)
LOAD_STEP = 1e-6             # dc sweep step: every load above lies on it
VIN_LO, VIN_MID, VIN_HI = 2.0, 3.3, 5.5
VIN_STEP = 0.01
LINE_LOADS = (100e-6, 1e-3)
PSRR_F = (100.0, 1e3, 1e4)
PSRR_BAND = (10.0, 10e6)
CODE_LOAD = 100e-6
NCODES = 32
MID = 16


class RecordError(RuntimeError):
    """A run, a point or a figure of a record that cannot be made."""


FAILS = (RecordError, measure.MeasureError, fit.FitError, codes_post.CodesError, OSError,
         ValueError, KeyError)


# ------------------------------------------------------------------ measurements

def _finite(*vals):
    for v in vals:
        if v is None or not isinstance(v, (int, float, np.floating)) or not math.isfinite(v):
            raise RecordError(f"value {v!r} is missing or not a finite number")


def psrr_db(f, h, f0):
    """PSRR in dB at f0: -20 log10 abs(VOUT / VIN), interpolated in log frequency."""
    return -measure.db_at(f, h, f0)


def psrr_min(f, h, f_lo, f_hi):
    """(lowest PSRR in dB, its frequency) over the samples in f_lo..f_hi.

    The sweep must cover f_lo..f_hi; the first sample of the largest abs(h) is taken.
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(h)
    if f.size < 2 or f.size != h.size:
        raise RecordError("psrr: fewer than two points, or f and h differ in length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise RecordError("psrr: non-finite value in the sweep")
    if f[0] > f_lo * (1 + 1e-6) or f[-1] < f_hi * (1 - 1e-6):
        raise RecordError(f"psrr: sweep {f[0]:g}..{f[-1]:g} Hz does not cover {f_lo:g}..{f_hi:g} Hz")
    sel = np.nonzero((f >= f_lo * (1 - 1e-6)) & (f <= f_hi * (1 + 1e-6)))[0]
    mag = np.abs(h[sel])
    if np.any(mag <= 0):
        raise RecordError("psrr: zero response")
    k = sel[int(np.argmax(mag))]
    return float(-20 * math.log10(abs(h[k]))), float(f[k])


def curve_diff_db(f_model, h_model, f_tr, h_tr):
    """(largest model - transistor PSRR difference in dB, sign kept, and its frequency).

    Taken at the transistor sweep's frequencies inside the model's sweep, the model's curve
    interpolated in log frequency. The first of equal magnitudes is taken.
    """
    f_tr = np.asarray(f_tr, dtype=float)
    h_tr = np.asarray(h_tr)
    if f_tr.size != h_tr.size:
        raise RecordError("curve: f and h differ in length")
    inside = [k for k, f0 in enumerate(f_tr) if f_model[0] <= f0 <= f_model[-1]]
    if len(inside) < 2:
        raise RecordError("curve: fewer than two common frequencies")
    diffs = [psrr_db(f_model, h_model, f_tr[k]) - psrr_db(f_tr, h_tr, f_tr[k]) for k in inside]
    _finite(*diffs)
    j = max(range(len(diffs)), key=lambda i: (abs(diffs[i]), -i))
    return float(diffs[j]), float(f_tr[inside[j]])


def load_regulation(i0, v0, i1, v1):
    """(mV per mA, %) from VOUT v0 at load i0 to v1 at the larger load i1.

    Positive when VOUT falls as the load rises; % of v0.
    """
    _finite(i0, v0, i1, v1)
    if i1 <= i0:
        raise RecordError(f"load regulation: load {i1:g} A is not above {i0:g} A")
    if v0 <= 0:
        raise RecordError(f"load regulation: VOUT {v0:g} V is not positive")
    return (v0 - v1) * 1e3 / ((i1 - i0) * 1e3), (v0 - v1) / v0 * 100.0


def line_regulation(vin0, v0, vin1, v1):
    """mV of VOUT per V of VIN, from (vin0, v0) to (vin1, v1), vin1 above vin0."""
    _finite(vin0, v0, vin1, v1)
    if vin1 <= vin0:
        raise RecordError(f"line regulation: VIN {vin1:g} V is not above {vin0:g} V")
    return (v1 - v0) * 1e3 / (vin1 - vin0)


def code_figures(vout):
    """Figures of VOUT at codes 0..31.

    The codes bench's three (benches/codes_post.py: span_up_pct, span_down_pct,
    step_max_pct, the last of abs steps) and the signed steps VOUT(c+1) - VOUT(c):
    step_min_mv and step_max_mv with the lower code of each (the first where equal);
    vout16_v. A negative step_min_mv is a code that lowers VOUT.
    """
    vout = [float(v) for v in vout]
    if len(vout) != NCODES:
        raise RecordError(f"{len(vout)} codes, not {NCODES}")
    _finite(*vout)
    for c, v in enumerate(vout):
        if not codes_post.VMIN <= v <= codes_post.VMAX:
            raise RecordError(f"code {c}: VOUT {v} V outside {codes_post.VMIN}..{codes_post.VMAX} V")
    out = dict(codes_post.figures(vout))
    steps = [b - a for a, b in zip(vout, vout[1:])]
    lo = min(range(len(steps)), key=lambda i: (steps[i], i))
    hi = min(range(len(steps)), key=lambda i: (-steps[i], i))
    out.update({"step_min_mv": steps[lo] * 1e3, "step_min_code": lo,
                "step_max_mv": steps[hi] * 1e3, "step_max_code": hi, "vout16_v": vout[MID]})
    return out


def slope_at(x, y, x0):
    """dy/dx at the sample of x nearest x0, by the central difference of its neighbours.

    x must rise strictly; x0 must lie within half a step of an interior sample.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 3 or x.size != y.size or not np.all(np.diff(x) > 0):
        raise RecordError("slope: fewer than three points, lengths differ, or x not rising")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise RecordError("slope: non-finite value")
    k = int(np.argmin(np.abs(x - x0)))
    if k == 0 or k == x.size - 1 or abs(x[k] - x0) > 0.5 * (x[k + 1] - x[k - 1]) / 2 * (1 + 1e-9):
        raise RecordError(f"slope: {x0:g} is not inside the sweep {x[0]:g}..{x[-1]:g}")
    return float((y[k + 1] - y[k - 1]) / (x[k + 1] - x[k - 1]))


def at_points(x, y, points, tol=1e-9):
    """y at each of points, each of which must be a sample of x (within tol, once)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size == 0:
        raise RecordError("sweep: x and y differ in length or are empty")
    out = []
    for p in points:
        k = np.nonzero(np.abs(x - p) <= tol * max(1.0, abs(p)))[0]
        if k.size != 1:
            raise RecordError(f"sweep: {k.size} samples at {p:g}, not one")
        _finite(float(y[k[0]]))
        out.append(float(y[k[0]]))
    return out


def regulating(values, what):
    """Fail unless every VOUT lies within REGULATING of TARGET."""
    for v in values:
        _finite(float(v))
        if abs(float(v) - TARGET) > REGULATING * TARGET:
            raise RecordError(f"{what}: VOUT {float(v):.4f} V, not the regulating state")


def read_figures(text, names):
    """{name: value} from `name = number` lines (a bench's printed figures).

    Each name exactly once; a missing, repeated, garbled or non-finite figure fails.
    """
    out = {}
    for n in names:
        try:
            out[n] = measure.read_figure(text, n)
        except measure.MeasureError as exc:
            raise RecordError(str(exc)) from None
    return out


def header_params(text):
    """(temp, vdd, vlogic) from a signoff header (.temp, .param vdd, .param vlogic)."""
    def one(pat, what):
        hits = re.findall(pat, text, re.M | re.I)
        if len(hits) != 1:
            raise RecordError(f"header: {what} found {len(hits)} times, not once")
        try:
            return float(hits[0])
        except ValueError:
            raise RecordError(f"header: {what} = {hits[0]!r} is not a number") from None
    return (one(r"^\.temp\s+(\S+)\s*$", ".temp"),
            one(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", "vdd"),
            one(r"^\.param\s+vlogic\s*=\s*(\S+)\s*$", "vlogic"))


# ------------------------------------------------------------------ model decks

def _g(x):
    return f"{float(x):.9g}"


def model_deck(card, title, temp, vin, vlogic, iload, analysis, code=MID, ac=False):
    """A model deck: the bench pins, the load iload, then the analysis lines of .control."""
    if not 0 <= code < NCODES:
        raise RecordError(f"code {code} outside 0..31")
    lines = [f"* bunker-rail records: {title}", "* generated by model/records.py", card,
             f".temp {_g(temp)}",
             f"vin vsup 0 dc {_g(vin)}" + (" ac 1" if ac else ""), f"rin vsup VIN {_g(RIN)}",
             f"vref vr0 0 {_g(VREF)}", f"rref vr0 VREF {_g(RREF)}"]
    for b in range(5):
        lines += [f"vt{b} t{b}s 0 {_g(vlogic if (code >> b) & 1 else 0.0)}",
                  f"rt{b} t{b}s TRIM{b} {_g(RTRIM)}"]
    lines += ["vslp slp0 0 0", f"rslp slp0 SLEEP {_g(RSLEEP)}", f"cbor BOR_N 0 {_g(CBOR)}",
              "Ndut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N brm",
              f"iload VOUT 0 {_g(iload)}",
              ".control", f"pre_osdi {OSDI}", "set num_threads=1", "set numdgt=10",
              "set wr_singlescale", "set wr_vecnames", *analysis, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def psrr_analysis():
    return ["op", "let vop = v(VOUT)", "print vop",
            f"ac dec 40 {_g(PSRR_BAND[0])} {_g(PSRR_BAND[1])}",
            "let h = v(VOUT) / v(vsup)", "wrdata psrr.dat h"]


def load_analysis():
    return [f"dc iload {_g(LOADS[0])} {_g(LOADS[-1])} {_g(LOAD_STEP)}", "wrdata load.dat v(VOUT)"]


def line_analysis():
    return [f"dc vin {_g(VIN_LO)} {_g(VIN_HI)} {_g(VIN_STEP)}", "wrdata line.dat v(VOUT)"]


def codes_analysis(vlogic):
    out = []
    for c in range(NCODES):
        out += [f"alter vt{b} dc={_g(vlogic if (c >> b) & 1 else 0.0)}" for b in range(5)]
        out += ["op", f"let vout_{c:02d} = v(VOUT)", f"print vout_{c:02d}"]
    return out


def run_deck(folder: Path, text: str, outputs=()) -> str:
    """One ngspice run in its own (new) folder; returns its log. Any error fails."""
    folder.mkdir(parents=True, exist_ok=False)
    (folder / "deck.sp").write_text(text)
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RecordError(f"{folder}: ngspice timed out") from None
    log = proc.stdout + "\n--- stderr ---\n" + proc.stderr
    (folder / "run.log").write_text(log)
    if proc.returncode != 0:
        raise RecordError(f"{folder}: ngspice exit {proc.returncode}")
    for pat in (r"^\s*Error", r"simulation\(s\) aborted", r"doAnalyses: ", r"no such vector",
                r"singular matrix", r"timestep too small"):
        if re.search(pat, log, re.M | re.I):
            raise RecordError(f"{folder}: ngspice reported '{pat}' (run.log)")
    for o in outputs:
        if not (folder / o).is_file():
            raise RecordError(f"{folder}: no {o} written")
    return log


def printed(log, name):
    """The one value that `print name` wrote."""
    return read_figures(log, [name])[name]


# ------------------------------------------------------------------ signoff runs

def _where(corner, at=None):
    """The run folder name signoff gives a corner and one --at value (tt, tt_temp_-40.0)."""
    if at is None:
        return corner
    name, value = at
    return f"{corner}_{name}_{float(value)!r}"


class Signoff:
    """One `signoff sim` call: OUT/signoff/NAME (emptied by signoff), its log beside it."""

    def __init__(self, out: Path, name, bench, corners, at=None, jobs=3):
        self.name, self.bench, self.corners, self.at = name, bench, corners, at
        self.dir = out / "signoff" / name
        self.log = out / "signoff" / f"{name}.log"
        at_arg = [] if at is None else ["--at", f"{at[0]}=" + ",".join(f"{v:g}" for v in at[1])]
        self.cmd = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), *at_arg,
                    "-j", str(jobs), "--out", str(self.dir)]
        self.jobs = jobs
        self.proc, self.rc, self.seconds = None, None, None

    def command(self):
        return " ".join(_rel(a) if a == str(self.dir) else a for a in self.cmd)

    def start(self):
        self.log.parent.mkdir(parents=True, exist_ok=True)
        self._fh = open(self.log, "w")
        self._t0 = time.monotonic()
        try:
            self.proc = subprocess.Popen(self.cmd, cwd=ROOT, stdout=self._fh,
                                         stderr=subprocess.STDOUT)
        except OSError as exc:
            self._fh.write(f"records: could not start {self.cmd[0]}: {exc}\n")
            self.proc = None

    def poll(self):
        """True once the call has ended (its exit status and wall time then set)."""
        if self.rc is not None:
            return True
        if self.proc is None:
            self.rc, self.seconds = -1, 0.0
        elif self.proc.poll() is not None:
            self.rc = self.proc.returncode
        elif time.monotonic() - self._t0 > SIGNOFF_TIMEOUT_S:
            self.proc.kill()
            self.proc.wait()
            self.rc = -9
            self._fh.write(f"\nrecords: killed after {SIGNOFF_TIMEOUT_S} s\n")
        else:
            return False
        self.seconds = time.monotonic() - self._t0
        self._fh.close()
        return True

    def folder(self, corner, at_value=None) -> Path:
        """The run folder of one corner (and one --at value); fails if the call failed."""
        if self.rc != 0:
            raise RecordError(f"signoff run {self.name} exited {self.rc} ({self.log})")
        at = None if at_value is None else (self.at[0], at_value)
        d = self.dir / "spec" / self.bench / _where(corner, at)
        if not d.is_dir():
            raise RecordError(f"no run folder {d}")
        return d

    def figures(self, corner, names, at_value=None):
        """The figures that the bench's post printed (post.log) in one run folder."""
        path = self.folder(corner, at_value) / "post.log"
        if not path.is_file():
            raise RecordError(f"no {path}")
        return read_figures(path.read_text(), names)


def model_params(run: Signoff, corner, temp, at_value=None):
    """(card, meta, vlogic, params.json path) of one model-bench run folder."""
    d = run.folder(corner, at_value)
    path = d / "params.json"
    params, meta = fit.read_params(path, corner=corner, temp=temp)
    h_temp, h_vdd, vlogic = header_params((d / "header.spice").read_text())
    if h_temp != float(temp) or h_vdd != float(meta.get("vdd", float("nan"))):
        raise RecordError(f"{d}: header ({h_temp} C, {h_vdd} V) is not the parameters' "
                          f"({meta.get('temp')} C, {meta.get('vdd')} V)")
    return fit.model_card(params), meta, vlogic, path


# ------------------------------------------------------------------ the records

class Record:
    """Rows of one record (CSV) and its summary lines; failures are rows too."""

    FIELDS = ["case", "quantity", "unit", "model", "transistors", "model_minus_transistors",
              "status"]

    def __init__(self, name):
        self.name, self.rows, self.lines, self.failures = name, [], [], []

    def row(self, case, quantity, unit, model=None, tr=None):
        diff = model - tr if model is not None and tr is not None else None
        self.rows.append({"case": case, "quantity": quantity, "unit": unit,
                          "model": "" if model is None else f"{model:.7g}",
                          "transistors": "" if tr is None else f"{tr:.7g}",
                          "model_minus_transistors": "" if diff is None else f"{diff:.4g}",
                          "status": "ok"})

    def fail(self, case, what, exc):
        msg = f"{what}: {exc}".replace("\n", " ")
        self.rows.append({"case": case, "quantity": what, "unit": "", "model": "",
                          "transistors": "", "model_minus_transistors": "",
                          "status": "FAILED " + msg})
        self.failures.append(f"{self.name} {case}: FAILED {msg}")

    def write(self, out: Path):
        with open(out / f"{self.name}.csv", "w", newline="") as fh:
            w = csv.DictWriter(fh, fieldnames=self.FIELDS)
            w.writeheader()
            w.writerows(self.rows)


def _case(corner, temp, vin, iload=None):
    s = f"{corner} {temp:g} C VIN {vin:g} V"
    return s if iload is None else s + f" {iload * 1e3:g} mA"


def _rel(path):
    """A path relative to the project's root where it lies inside it."""
    try:
        return str(Path(path).relative_to(ROOT))
    except ValueError:
        return str(path)


def _f(x, fmt):
    return "n/a" if x is None else format(x, fmt)


def record_psrr(out, runs):
    rec = Record("psrr")
    curves = {}
    sources = [("tt", runs["params_tt"], 27.0, 27.0), ("ss_cold", runs["params_corners"], -40.0, None),
               ("ff_hot", runs["params_corners"], 125.0, None)]
    for corner, prun, temp, at_value in sources:
        try:
            card, meta, vlogic, ppath = model_params(prun, corner, temp, at_value)
        except FAILS as exc:
            rec.fail(corner, "model parameters", exc)
            continue
        vin = float(meta["vdd"])
        tr = tr_f = tr_h = None
        try:
            tr = runs["tr_psrr"].figures(corner, ["psrr_100_db", "psrr_1k_db", "vout_op_v"])
            t = measure.read_table(str(runs["tr_psrr"].folder(corner) / "psrr.dat"),
                                   ["frequency", "h"])
            tr_f, tr_h = measure.column(t, "frequency"), measure.complex_column(t, "h")
        except FAILS as exc:
            rec.fail(_case(corner, temp, vin, 1e-3), "transistor psrr bench", exc)
            tr = None
        for il in (0.0, 1e-3):
            case = _case(corner, temp, vin, il)
            try:
                d = out / "model" / f"psrr_{corner}_{int(round(il * 1e6))}ua"
                log = run_deck(d, model_deck(card, f"psrr {case}", temp, vin, vlogic, il,
                                             psrr_analysis(), ac=True), ["psrr.dat"])
                vop = printed(log, "vop")
                regulating([vop], case)
                t = measure.read_table(str(d / "psrr.dat"), ["frequency", "h"])
                f, h = measure.column(t, "frequency"), measure.complex_column(t, "h")
                curves[(corner, il)] = (f, h)
                m = [psrr_db(f, h, f0) for f0 in PSRR_F]
                mmin, fmin = psrr_min(f, h, *PSRR_BAND)
            except FAILS as exc:
                rec.fail(case, "model psrr", exc)
                continue
            with_tr = il == 1e-3 and tr is not None
            t_m = [tr["psrr_100_db"], tr["psrr_1k_db"], psrr_db(tr_f, tr_h, 1e4)] if with_tr \
                else [None] * 3
            for f0, a, b in zip(PSRR_F, m, t_m):
                rec.row(case, f"psrr_{f0:g}hz", "dB", a, b)
            rec.row(case, "vout_op", "V", vop, tr["vout_op_v"] if with_tr else None)
            rec.row(case, "psrr_min_10hz_10mhz", "dB", mmin)
            rec.row(case, "f_psrr_min_10hz_10mhz", "Hz", fmin)
            line = (f"psrr {case} (params {_rel(ppath)}): model 100 Hz / 1 kHz / 10 kHz "
                    f"{m[0]:.1f} / {m[1]:.1f} / {m[2]:.1f} dB, min {mmin:.1f} dB at {fmin:.3g} Hz "
                    f"(10 Hz..10 MHz)")
            if with_tr:
                try:
                    m_lo, _ = psrr_min(f, h, tr_f[0], tr_f[-1])
                    t_lo, t_flo = psrr_min(tr_f, tr_h, tr_f[0], tr_f[-1])
                    dd, fd = curve_diff_db(f, h, tr_f, tr_h)
                except FAILS as exc:
                    rec.fail(case, "psrr curve comparison", exc)
                    rec.lines.append(line + "; transistor curve comparison failed")
                    continue
                band = f"{tr_f[0]:g} Hz..{tr_f[-1] / 1e3:g} kHz"
                rec.row(case, "psrr_min_bench_band", "dB", m_lo, t_lo)
                rec.row(case, "curve_largest_diff", "dB", dd)
                rec.row(case, "f_curve_largest_diff", "Hz", fd)
                line += (f"; transistors {t_m[0]:.1f} / {t_m[1]:.1f} / {t_m[2]:.1f} dB "
                         f"(model - transistors {m[0] - t_m[0]:+.1f} / {m[1] - t_m[1]:+.1f} / "
                         f"{m[2] - t_m[2]:+.1f} dB); min over {band} model {m_lo:.1f}, "
                         f"transistors {t_lo:.1f} dB at {t_flo:.3g} Hz; curves differ by at most "
                         f"{dd:+.1f} dB at {fd:.3g} Hz")
            elif il == 0.0:
                line += "; no transistor point (the psrr bench runs at 1 mA only)"
            rec.lines.append(line)
        try:
            pass_rows(rec, corner, ppath)
        except FAILS as exc:
            rec.fail(corner, "pass device gds", exc)
    _write_curves(out, curves, runs)
    return rec


def pass_rows(rec, corner, ppath):
    """The pass device at VOUT 1.80 V: current and gds of the transistors (the model bench's
    own VSD sweeps at five gate voltages, sweeps/dsweep.dat beside params.json) and of the
    model's law with the fitted parameters, at each of those gate voltages."""
    params, meta = fit.read_params(ppath)
    vin, temp = float(meta["vdd"]), float(meta["temp"])
    ut = 8.617333262e-5 * (temp + 273.15)
    t = measure.read_table(str(ppath.parent / "sweeps" / "dsweep.dat"),
                           ["v-sweep", "i(vout)", "v(xcore.gate)"])
    vo, i, vg = t["v-sweep"], t["i(vout)"], t["v(xcore.gate)"]
    gates = np.unique(np.round(vg, 6))
    if gates.size != 5:
        raise RecordError(f"dsweep.dat: {gates.size} gate voltages, not 5")
    out = []
    for g in gates:
        m = np.abs(vg - g) < 1e-6
        x, y = vo[m], i[m]
        order = np.argsort(x)
        x, y = x[order], y[order]
        k = int(np.argmin(np.abs(x - TARGET)))
        i_tr = float(np.interp(TARGET, x, y))
        gds_tr = -slope_at(x, y, x[k])
        vsg, vsd, dv = vin - g, vin - TARGET, 1e-4
        i_m = float(fit.pass_current(vsg, vsd, params, ut))
        gds_m = float((fit.pass_current(vsg, vsd + dv, params, ut) -
                       fit.pass_current(vsg, vsd - dv, params, ut)) / (2 * dv))
        case = f"{corner} pass, VOUT 1.8 V, gate {g:.3f} V"
        rec.row(case, "pass_current", "mA", i_m * 1e3, i_tr * 1e3)
        rec.row(case, "pass_gds", "uS", gds_m * 1e6, gds_tr * 1e6)
        out.append((i_tr, gds_m, gds_tr))
    j = int(np.argmin([abs(a - 1e-3) for a, _, _ in out]))
    i_tr, gds_m, gds_tr = out[j]
    rec.lines.append(f"psrr {corner}: pass device at VOUT 1.80 V and {i_tr * 1e3:.2f} mA (the "
                     f"sweep's gate nearest 1 mA): gds model {gds_m * 1e6:.0f} uS, transistors "
                     f"{gds_tr * 1e6:.0f} uS (model / transistors {gds_m / gds_tr:.2f})")


def _write_curves(out, curves, runs):
    """psrr_curves.csv: model PSRR at every frequency of its sweep, transistors where run."""
    with open(out / "psrr_curves.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["corner", "iload_a", "source", "frequency_hz", "psrr_db"])
        for (corner, il), (f, h) in curves.items():
            for f0, h0 in zip(f, h):
                w.writerow([corner, f"{il:g}", "model", f"{f0:.6g}", f"{-20 * math.log10(abs(h0)):.4f}"])
        for corner in ("tt", "ss_cold", "ff_hot"):
            try:
                t = measure.read_table(str(runs["tr_psrr"].folder(corner) / "psrr.dat"),
                                       ["frequency", "h"])
            except FAILS:
                continue            # its failure is a row of psrr.csv
            for f0, h0 in zip(measure.column(t, "frequency"), measure.complex_column(t, "h")):
                w.writerow([corner, "0.001", "transistors", f"{f0:.6g}",
                            f"{-20 * math.log10(abs(h0)):.4f}"])


def record_load(out, runs):
    rec = Record("load")
    for temp in TEMPS:
        try:
            card, meta, vlogic, ppath = model_params(runs["params_tt"], "tt", temp, temp)
            vin = float(meta["vdd"])
        except FAILS as exc:
            rec.fail(f"tt {temp:g} C", "model parameters", exc)
            continue
        case = _case("tt", temp, vin)
        try:
            d = out / "model" / f"load_tt_{temp:g}c"
            run_deck(d, model_deck(card, f"load {case}", temp, vin, vlogic, 0.0, load_analysis()),
                     ["load.dat"])
            t = measure.read_table(str(d / "load.dat"), ["i-sweep", "v(vout)"])
            vm = at_points(t["i-sweep"], t["v(vout)"], LOADS, tol=LOAD_STEP * 1e-3)
            regulating(t["v(vout)"], case)
            mreg = load_regulation(LOADS[0], vm[0], LOADS[-1], vm[-1])
        except FAILS as exc:
            rec.fail(case, "model load sweep", exc)
            continue
        try:
            tf = runs["tr_whole_temp"].figures("tt", ["vout_0_v", "vout_100u_v", "vout_1m_v"], temp)
            tv = {0.0: tf["vout_0_v"], 100e-6: tf["vout_100u_v"], 1e-3: tf["vout_1m_v"]}
            treg = load_regulation(0.0, tv[0.0], 1e-3, tv[1e-3])
        except FAILS as exc:
            rec.fail(case, "transistor whole bench", exc)
            tv, treg = {}, None
        for il, v in zip(LOADS, vm):
            rec.row(case, f"vout_{il * 1e6:g}ua", "V", v, tv.get(il))
        rec.row(case, "load_reg_0_1ma", "mV/mA", mreg[0], None if treg is None else treg[0])
        rec.row(case, "load_reg_0_1ma_pct", "%", mreg[1], None if treg is None else treg[1])
        line = (f"load {case} (params {_rel(ppath)}): model {mreg[0]:.2f} mV/mA "
                f"({mreg[1]:.3f} %), VOUT {vm[0]:.4f} / {vm[3]:.4f} / {vm[-1]:.4f} V at 0 / 0.1 / 1 mA")
        if treg is not None:
            line += (f"; transistors {treg[0]:.2f} mV/mA ({treg[1]:.3f} %), VOUT {tv[0.0]:.4f} / "
                     f"{tv[100e-6]:.4f} / {tv[1e-3]:.4f} V; model - transistors "
                     f"{mreg[0] - treg[0]:+.2f} mV/mA")
        rec.lines.append(line)
    return rec


def record_line(out, runs):
    rec = Record("line")
    try:
        card, meta, vlogic, ppath = model_params(runs["params_tt"], "tt", 27.0, 27.0)
    except FAILS as exc:
        rec.fail("tt 27 C", "model parameters", exc)
        return rec
    tr = {}
    for vin, run, at_value in ((VIN_LO, "tr_whole_vdd", VIN_LO), (VIN_MID, "tr_whole_temp", 27.0),
                               (VIN_HI, "tr_whole_vdd", VIN_HI)):
        try:
            tr[vin] = runs[run].figures("tt", ["vout_100u_v", "vout_1m_v"], at_value)
        except FAILS as exc:
            rec.fail(f"tt 27 C VIN {vin:g} V", "transistor whole bench", exc)
    for il in LINE_LOADS:
        case = f"tt 27 C {il * 1e3:g} mA"
        try:
            d = out / "model" / f"line_tt_{int(round(il * 1e6))}ua"
            run_deck(d, model_deck(card, f"line {case}", 27.0, VIN_MID, vlogic, il, line_analysis()),
                     ["line.dat"])
            t = measure.read_table(str(d / "line.dat"), ["v-sweep", "v(vout)"])
            vm = at_points(t["v-sweep"], t["v(vout)"], (VIN_LO, VIN_MID, VIN_HI), tol=1e-6)
            regulating(t["v(vout)"], case)
            mreg = line_regulation(VIN_LO, vm[0], VIN_HI, vm[2])
        except FAILS as exc:
            rec.fail(case, "model line sweep", exc)
            continue
        key = "vout_100u_v" if il == 100e-6 else "vout_1m_v"
        tv = {vin: tr[vin][key] for vin in tr}
        treg = None
        if VIN_LO in tv and VIN_HI in tv:
            treg = line_regulation(VIN_LO, tv[VIN_LO], VIN_HI, tv[VIN_HI])
        for vin, v in zip((VIN_LO, VIN_MID, VIN_HI), vm):
            rec.row(case, f"vout_vin_{vin:g}v", "V", v, tv.get(vin))
        rec.row(case, "line_reg_2v0_5v5", "mV/V", mreg, treg)
        line = (f"line {case} (params {_rel(ppath)}, fitted at VIN {meta['vdd']:g} V): "
                f"model {mreg:+.3f} mV/V, VOUT {vm[0]:.4f} / {vm[1]:.4f} / {vm[2]:.4f} V at "
                f"VIN 2.0 / 3.3 / 5.5 V")
        if treg is not None:
            line += (f"; transistors {treg:+.3f} mV/V, VOUT {tv[VIN_LO]:.4f} / "
                     f"{_f(tv.get(VIN_MID), '.4f')} / {tv[VIN_HI]:.4f} V; model - transistors "
                     f"{mreg - treg:+.3f} mV/V")
        else:
            line += "; no transistor figure (a whole run failed)"
        rec.lines.append(line)
    return rec


def record_codes(out, runs):
    rec = Record("codes")
    for temp in TEMPS:
        try:
            card, meta, vlogic, ppath = model_params(runs["params_tt"], "tt", temp, temp)
            vin = float(meta["vdd"])
            k16, seg = card_value(card, "k16"), card_value(card, "seg")
        except FAILS as exc:
            rec.fail(f"tt {temp:g} C", "model parameters", exc)
            continue
        case = _case("tt", temp, vin, CODE_LOAD)
        try:
            d = out / "model" / f"codes_tt_{temp:g}c"
            log = run_deck(d, model_deck(card, f"codes {case}", temp, vin, vlogic, CODE_LOAD,
                                         codes_analysis(vlogic)))
            vm = [printed(log, f"vout_{c:02d}") for c in range(NCODES)]
            # the bench's check (a): the tap within 20 mV of VREF at every code
            for c, v in enumerate(vm):
                if abs((k16 - seg * (c - MID)) * v - VREF) > 0.02:
                    raise RecordError(f"code {c}: tap {((k16 - seg * (c - MID)) * v):.4f} V, "
                                      f"not within 20 mV of VREF")
            mf = code_figures(vm)
        except FAILS as exc:
            rec.fail(case, "model codes", exc)
            continue
        tv = tf = None
        try:
            text = (runs["tr_codes"].folder("tt", temp) / "codes_vout.txt").read_text()
            tv = codes_post.parse(text)
            tf = code_figures(tv)
            bench = runs["tr_codes"].figures("tt", ["span_up_pct", "span_down_pct", "step_max_pct"],
                                             temp)
            for n, v in bench.items():      # the bench's own print against this file's figures
                if abs(v - tf[n]) > 1e-4 * max(1.0, abs(v)):
                    raise RecordError(f"{n}: bench printed {v}, the table gives {tf[n]}")
        except FAILS as exc:
            rec.fail(case, "transistor codes bench", exc)
            tv = tf = None
        for c in range(NCODES):
            rec.row(case, f"vout_code_{c:02d}", "V", vm[c], None if tv is None else tv[c])
        for n, unit in (("span_up_pct", "%"), ("span_down_pct", "%"), ("step_max_pct", "%"),
                        ("step_min_mv", "mV"), ("step_max_mv", "mV"), ("vout16_v", "V")):
            rec.row(case, n, unit, mf[n], None if tf is None else tf[n])
        line = (f"codes {case} (params {_rel(ppath)}): model step {mf['step_min_mv']:.2f} "
                f"(code {mf['step_min_code']}->{mf['step_min_code'] + 1}) to {mf['step_max_mv']:.2f} mV "
                f"(code {mf['step_max_code']}->{mf['step_max_code'] + 1}), span up / down "
                f"{mf['span_up_pct']:.3f} / {mf['span_down_pct']:.3f} %")
        if tf is not None:
            line += (f"; transistors step {tf['step_min_mv']:.2f} (code {tf['step_min_code']}->"
                     f"{tf['step_min_code'] + 1}) to {tf['step_max_mv']:.2f} mV (code "
                     f"{tf['step_max_code']}->{tf['step_max_code'] + 1}), span up / down "
                     f"{tf['span_up_pct']:.3f} / {tf['span_down_pct']:.3f} %; model - transistors "
                     f"span {mf['span_up_pct'] - tf['span_up_pct']:+.3f} / "
                     f"{mf['span_down_pct'] - tf['span_down_pct']:+.3f} %, VOUT16 "
                     f"{(mf['vout16_v'] - tf['vout16_v']) * 1e3:+.2f} mV, largest code "
                     f"{max(abs(a - b) for a, b in zip(vm, tv)) * 1e3:.2f} mV")
        rec.lines.append(line)
    return rec


def card_value(card, name):
    """One parameter's value from a .model card."""
    hits = re.findall(rf"\s{re.escape(name)}=(\S+)", card)
    if len(hits) != 1:
        raise RecordError(f"model card: {name} found {len(hits)} times")
    v = float(hits[0])
    _finite(v)
    return v


# ------------------------------------------------------------------ main

def signoff_runs(out: Path):
    """The signoff calls, the longest first (run_all starts them in this order)."""
    temps = ("temp", TEMPS)
    return {
        "tr_codes": Signoff(out, "tr_codes", "codes", ["tt"], temps),
        "tr_whole_temp": Signoff(out, "tr_whole_temp", "whole", ["tt"], temps),
        "params_tt": Signoff(out, "params_tt", "model", ["tt"], temps),
        "tr_whole_vdd": Signoff(out, "tr_whole_vdd", "whole", ["tt"], ("vdd", (VIN_LO, VIN_HI)),
                                jobs=2),
        "params_corners": Signoff(out, "params_corners", "model", ["ss_cold", "ff_hot"], jobs=2),
        "tr_psrr": Signoff(out, "tr_psrr", "psrr", ["tt", "ss_cold", "ff_hot"]),
    }


def run_all(calls, cores):
    """Run the signoff calls, in the given order, with at most `cores` jobs at a time."""
    waiting, running = list(calls), []
    while waiting or running:
        while waiting and (not running or sum(r.jobs for r in running) + waiting[0].jobs <= cores):
            r = waiting.pop(0)
            r.start()
            running.append(r)
        for r in [r for r in running if r.poll()]:
            running.remove(r)
            print(f"records: {r.name} exit {r.rc}, {r.seconds:.0f} s", file=sys.stderr)
        time.sleep(0.5)


def git_state():
    def git(*args):
        p = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if p.returncode != 0:
            raise RecordError(f"git {' '.join(args)}: {p.stderr.strip()}")
        return p.stdout
    head = git("rev-parse", "--short", "HEAD").strip()
    dirty = [ln[3:] for ln in git("status", "--porcelain").splitlines() if ln.strip()]
    return head, dirty


def main(argv):
    if len(argv) != 2:
        print("usage: records.py OUT", file=sys.stderr)
        return 2
    out = Path(argv[1]).resolve()
    t0 = time.monotonic()
    head, dirty = git_state()
    if not OSDI.is_file():
        print(f"records: {OSDI} does not exist (make model)", file=sys.stderr)
        return 1
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    runs = signoff_runs(out)
    run_all(list(runs.values()), os.cpu_count() or 1)
    records = [record_psrr(out, runs), record_load(out, runs), record_line(out, runs),
               record_codes(out, runs)]
    for rec in records:
        rec.write(out)
    fails = [f for rec in records for f in rec.failures]
    fails += [f"signoff {r.name}: exit {r.rc} ({r.log})" for r in runs.values() if r.rc != 0]
    text = ["bunker-rail records (model/records.py)",
            f"commit {head}" + (f", working tree with uncommitted changes: {', '.join(dirty)}"
                                if dirty else ", clean working tree"),
            "model: model/bunker_rail.va (build/model/bunker_rail.osdi), .op/.dc/.ac; transistors: "
            "extracted core (capacitance only) with bias, divider and tap tree schematics "
            "(signoff labels these runs 'schematic')",
            "signoff runs:"]
    text += [f"  {r.command()}  -> exit {r.rc}, {r.seconds:.0f} s" for r in runs.values()]
    for rec in records:
        text += ["", f"[{rec.name}]"] + rec.lines
    text += ["", f"failures: {len(fails)}"] + [f"  {f}" for f in fails]
    text += [f"total {time.monotonic() - t0:.0f} s"]
    (out / "summary.txt").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Production trim procedure of bunker-rail, and its strict reading parser.

The procedure takes one reading of VOUT at trim code 16 (100 uA load, VIN 3.3 V, 27 C),
computes the code from the divider's designed law, sets it and verifies it at 27 C, takes
at most one step toward the target, and then holds the code while VOUT is evaluated at
other supplies and temperatures.

The readings come from a function `read(code, points)` that returns one VOUT per point, so
that the same procedure runs on a simulator (benches/trim_bench.py), on a tester (one die at
a time, trim/tester.py: `python3 -m trim code` and `python3 -m trim verify`), or on a
synthetic divider (trim/tests/test_procedure.py). Every reading is checked before it is
used: a missing, garbled, non-finite or out-of-window reading raises TrimError, and so does
a code outside 0..31 or a verify that still misses after the step. Nothing is ever dropped.

Divider law (ip/divider, design-review DR2): T0 is the top tap, code c selects T_c, and
T_c sits at k(c) = 1 - R_TOP - SEG * c of VOUT (R_TOP = 1/3 - 16 SEG = 0.2853, SEG = 0.003),
so T16 sits at exactly 2/3. The loop holds the selected tap at V_fb, hence VOUT = V_fb / k(c): code up = lower
tap = VOUT up.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from typing import Callable, Dict, List, Optional, Sequence, Tuple

# ---------------------------------------------------------------- design constants

TARGET_V = 1.800          # trimmed output voltage
SEG = 0.003               # share of one segment between adjacent taps
R_TOP = 1.0 / 3.0 - 16 * SEG   # share of the string above T0 (0.2853), so T16 is at 2/3
CODE_NOM = 16             # untrimmed code: T16 at 2/3
CODE_MIN = 0
CODE_MAX = 31

TRIM_VIN = 3.3            # conditions of the trim reading and of the verify
TRIM_TEMP = 27.0
TRIM_LOAD_A = 100e-6

# Verify margin, as a share of the target, added to half a designed step. At the nearest
# code the residual error is at most half of the real step, which differs from the designed
# SEG / k(c) by the segments' match (kit res_high_po: 2.06% / sqrt(W L), ~1.2% for one
# 0.69 x 4.6 um segment) and by any systematic error of the drawn segment value; a reading
# also carries up to SETTLE_PP_V (0.014%) of settling error. 0.05% of the target covers a
# real step up to ~15% larger than designed plus that settling error, and stays small
# against the 1% limit (half a step is 0.21 to 0.24%).
MARGIN_FRAC = 0.0005

# A reading counts as settled when VOUT moved by at most this much (peak to peak) over the
# last window of the transient (0.014% of 1.80 V).
SETTLE_PP_V = 0.25e-3

# Physical window of a VOUT reading: the output is fed from VIN through a PMOS pass device
# and loaded by a sink that collapses below ~0.2 V, so it cannot leave 0..VIN; 50 mV allows
# for the transient's numerical error. A reading outside it is not a measurement.
WINDOW_SLACK_V = 0.05

# Evaluation crossings of the held code (VIN, temperature), besides the corner's own point.
CROSSINGS: Tuple[Tuple[float, float], ...] = (
    (2.0, -40.0),
    (2.0, 125.0),
    (5.5, -40.0),
    (5.5, 125.0),
)


class TrimError(RuntimeError):
    """The trim procedure or one of its readings failed; no figure may be printed."""


@dataclass(frozen=True)
class Point:
    """One operating point of a reading: input supply (V) and temperature (C)."""

    vin: float
    temp: float


TRIM_POINT = Point(TRIM_VIN, TRIM_TEMP)

# read(code, points) -> one VOUT (V) per point, in the order of the points.
Reader = Callable[[int, Sequence[Point]], Sequence[float]]


# ---------------------------------------------------------------- divider law


def check_code(code: int) -> int:
    """Return code if it is an integer in 0..31, else raise TrimError."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise TrimError(f"trim code {code!r} is not an integer")
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"trim code {code} leaves {CODE_MIN}..{CODE_MAX}")
    return code


def tap_ratio(code: int) -> float:
    """Designed share k(c) of VOUT at tap T_c."""
    check_code(code)
    return 1.0 - R_TOP - SEG * code


def code_from_reading(vout: float, code_read: int = CODE_NOM, target: float = TARGET_V) -> int:
    """Code that brings VOUT nearest to target, from a reading taken at code_read.

    V_fb = vout * k(code_read); the code solves V_fb / k(c) = target, rounded to the
    nearest integer. A code outside 0..31 raises TrimError.
    """
    v_fb = vout * tap_ratio(code_read)
    exact = (1.0 - R_TOP - v_fb / target) / SEG
    if not math.isfinite(exact):
        raise TrimError(f"no trim code for a reading of {vout!r} V")
    code = math.floor(exact + 0.5)
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(
            f"trim code {code} (exact {exact:.2f}) from a reading of {vout:.6f} V "
            f"at code {code_read} leaves {CODE_MIN}..{CODE_MAX}"
        )
    return code


def verify_tolerance(code: int, target: float = TARGET_V) -> float:
    """Largest accepted abs(VOUT - target) at a code, in volts: half a step plus the margin.

    One step at code c moves VOUT by about SEG / k(c) of itself.
    """
    return target * (0.5 * SEG / tap_ratio(code) + MARGIN_FRAC)


# ---------------------------------------------------------------- readings


def check_reading(value: object, point: Point, what: str) -> float:
    """Return value as a float if it is a finite VOUT inside the physical window, else raise."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"{what}: reading {value!r} is not a number")
    v = float(value)
    if not math.isfinite(v):
        raise TrimError(f"{what}: reading {v!r} is not finite")
    low, high = -WINDOW_SLACK_V, point.vin + WINDOW_SLACK_V
    if not low <= v <= high:
        raise TrimError(
            f"{what}: reading {v:.6g} V lies outside the physical window "
            f"{low:.2f} .. {high:.2f} V at VIN {point.vin} V"
        )
    return v


def read_checked(read: Reader, code: int, points: Sequence[Point], what: str) -> List[float]:
    """Call the reader once and check that it returned one valid reading per point."""
    check_code(code)
    try:
        values = read(code, list(points))
    except TrimError:
        raise
    except Exception as exc:  # a reader that breaks is a missing reading
        raise TrimError(
            f"{what}: reading at code {code} failed: {type(exc).__name__}: {exc}"
        ) from exc
    if values is None:
        raise TrimError(f"{what}: no reading at code {code}")
    values = list(values)
    if len(values) != len(points):
        raise TrimError(
            f"{what}: {len(values)} readings at code {code} for {len(points)} points"
        )
    return [
        check_reading(v, p, f"{what} at code {code}, VIN {p.vin} V, {p.temp} C")
        for v, p in zip(values, points)
    ]


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_reading(text: str, point: Point, what: str) -> float:
    """A reading typed as text (a tester's log): one plain decimal number, finite, inside the
    physical window at point. Empty text, units, a comma as decimal mark, nan or inf raise."""
    raw = text.strip()
    if not raw:
        raise TrimError(f"{what}: reading missing")
    if not re.fullmatch(_NUMBER, raw, re.ASCII):
        try:
            value = float(raw)
        except ValueError:
            raise TrimError(f"{what}: reading {raw!r} is not a number") from None
        raise TrimError(f"{what}: reading {raw!r} is not finite" if not math.isfinite(value)
                        else f"{what}: reading {raw!r} is not a plain decimal number")
    return check_reading(float(raw), point, what)


def parse_code(text: str, what: str) -> int:
    """A trim code typed as text: a whole decimal number, sign allowed, inside 0..31."""
    raw = text.strip()
    if not raw:
        raise TrimError(f"{what}: code missing")
    if not re.fullmatch(r"[-+]?[0-9]+", raw):
        raise TrimError(f"{what}: code {raw!r} is not a whole number")
    try:
        return check_code(int(raw))
    except TrimError as exc:
        raise TrimError(f"{what}: {exc}") from None


def parse_figures(returncode: int, text: str, names: Sequence[str]) -> Dict[str, float]:
    """Strict parse of `name = number` lines.

    The run must have exited with status 0, and each named figure must appear on exactly one
    line of the form `name = number` (spaces free, nothing after the number) with a finite
    value. A line that starts with a name and `=` but holds anything else is garbled.
    Lines of other names are ignored.
    """
    if returncode != 0:
        raise TrimError(f"run exited with status {returncode}")
    found: Dict[str, List[str]] = {n: [] for n in names}
    for line in text.splitlines():
        m = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$", line)
        if not m or m.group(1) not in found:
            continue
        found[m.group(1)].append(m.group(2).strip())
    out: Dict[str, float] = {}
    for name in names:
        vals = found[name]
        if not vals:
            raise TrimError(f"figure {name} missing from the run's output")
        if len(vals) > 1:
            raise TrimError(f"figure {name} printed {len(vals)} times: {vals}")
        raw = vals[0]
        if not re.fullmatch(_NUMBER, raw):
            raise TrimError(f"figure {name} garbled: {raw!r}")
        value = float(raw)
        if not math.isfinite(value):
            raise TrimError(f"figure {name} is not finite: {raw!r}")
        out[name] = value
    return out


def point_names(index: int) -> Tuple[str, str]:
    """Figure names of one point in a reading run: VOUT at the end, and its peak to peak."""
    return f"vout_p{index}", f"vpp_p{index}"


def parse_points(returncode: int, text: str, points: Sequence[Point]) -> List[float]:
    """VOUT of each point from a reading run's output; a point not settled raises."""
    names = [n for i in range(len(points)) for n in point_names(i)]
    figs = parse_figures(returncode, text, names)
    values = []
    for i, p in enumerate(points):
        vout_name, pp_name = point_names(i)
        pp = figs[pp_name]
        if not 0.0 <= pp <= SETTLE_PP_V:
            raise TrimError(
                f"point {i} (VIN {p.vin} V, {p.temp} C) not settled: VOUT moved "
                f"{pp * 1e3:.3f} mV over the last window (limit {SETTLE_PP_V * 1e3:.3f} mV)"
            )
        values.append(figs[vout_name])
    return values


# ---------------------------------------------------------------- procedure


@dataclass
class TrimResult:
    code: int
    vout_nominal: float                   # the code-16 reading (V)
    verify: List[Tuple[int, float]]       # (code, VOUT) of each verify, in order

    @property
    def untrimmed_pct(self) -> float:
        return error_pct(self.vout_nominal)

    @property
    def vout_trimmed(self) -> float:
        return self.verify[-1][1]


def error_pct(vout: float, target: float = TARGET_V) -> float:
    return (vout - target) / target * 100.0


def next_code(code: int, vout: float, target: float = TARGET_V) -> Optional[int]:
    """The verify's decision: None when VOUT at code is within the tolerance, else the code
    one step toward the target (code up = lower tap = VOUT up). A step that leaves 0..31
    raises TrimError.
    """
    check_code(code)
    if abs(vout - target) <= verify_tolerance(code, target):
        return None
    step = 1 if vout < target else -1
    new = code + step
    if not CODE_MIN <= new <= CODE_MAX:
        raise TrimError(
            f"verify at code {code} read {vout:.6f} V; the step to code {new} "
            f"leaves {CODE_MIN}..{CODE_MAX}"
        )
    return new


def trim(read: Reader, target: float = TARGET_V) -> TrimResult:
    """Production trim at TRIM_POINT: read at code 16, compute, set, verify, one step at most."""
    (v16,) = read_checked(read, CODE_NOM, [TRIM_POINT], "code-16 reading")
    code = code_from_reading(v16, CODE_NOM, target)
    (v,) = read_checked(read, code, [TRIM_POINT], "verify")
    verify = [(code, v)]
    step_code = next_code(code, v, target)
    if step_code is not None:
        code = step_code
        (v,) = read_checked(read, code, [TRIM_POINT], "verify after the step")
        verify.append((code, v))
        if abs(v - target) > verify_tolerance(code, target):
            raise TrimError(
                "verify still misses after one step: "
                + ", ".join(f"code {c}: {x:.6f} V" for c, x in verify)
                + f" (tolerance {verify_tolerance(code, target) * 1e3:.2f} mV)"
            )
    return TrimResult(code=code, vout_nominal=v16, verify=verify)


def worst_signed(values: Sequence[float]) -> float:
    """The value of largest magnitude, sign kept. Empty input or a non-finite value raises.

    Equal magnitudes of opposite sign give the first of them in order.
    """
    vals = list(values)
    if not vals:
        raise TrimError("no value to pick a worst from")
    worst = None
    for x in vals:
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise TrimError(f"value {x!r} is not a finite number")
        if worst is None or abs(x) > abs(worst):
            worst = float(x)
    return worst


def evaluation_points(corner: Point) -> List[Point]:
    """The corner's own point and the four crossings, without repeats, corner first."""
    pts: List[Point] = []
    for p in [corner] + [Point(v, t) for v, t in CROSSINGS]:
        if p not in pts:
            pts.append(p)
    return pts


@dataclass
class Outcome:
    trim: TrimResult
    points: List[Point]
    vouts: List[float]

    @property
    def errors_pct(self) -> List[float]:
        return [error_pct(v) for v in self.vouts]

    @property
    def err_pct(self) -> float:
        return worst_signed(self.errors_pct)

    @property
    def untrimmed_pct(self) -> float:
        return self.trim.untrimmed_pct

    @property
    def code(self) -> int:
        return self.trim.code


def run(read: Reader, corner: Point, target: float = TARGET_V) -> Outcome:
    """Trim, then evaluate the held code at the corner's point and the crossings.

    The verify reading that the trim ended on is the same reading as the evaluation at
    TRIM_POINT (same die, code, VIN and temperature), so that point is not read again.
    """
    result = trim(read, target)
    points = evaluation_points(corner)
    todo = [p for p in points if p != TRIM_POINT]
    got = read_checked(read, result.code, todo, "evaluation") if todo else []
    by_point = dict(zip(todo, got))
    by_point[TRIM_POINT] = result.vout_trimmed
    vouts = [by_point[p] for p in points]
    out = Outcome(trim=result, points=points, vouts=vouts)
    worst_signed(out.errors_pct)   # raises on any non-finite value before a figure is printed
    return out

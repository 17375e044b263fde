"""Tests of the production trim procedure (trim/procedure.py) on synthetic dies; no simulator."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from trim import procedure as trim  # noqa: E402
import trim_bench  # noqa: E402
from trim.procedure import Point, TrimError  # noqa: E402

TARGET = trim.TARGET_V
P_TRIM = trim.TRIM_POINT
TT = Point(3.3, 27.0)
SS_COLD = Point(2.0, -40.0)


def vfb_for_code(exact_code):
    """Feedback voltage of a die whose ideal code (designed law) is exact_code."""
    return TARGET * (1.0 - trim.R_TOP - trim.SEG * exact_code)


class Die:
    """Synthetic divider: VOUT = V_fb / k(c), plus an error per point; records every call."""

    def __init__(self, v_fb, table=None, point_err=None):
        self.v_fb = v_fb
        self.table = table or {}            # code -> VOUT at the trim point, overrides the law
        self.point_err = point_err or {}    # Point -> VOUT offset (V) away from the trim point
        self.calls = []

    def __call__(self, code, points):
        self.calls.append((code, list(points)))
        out = []
        for p in points:
            if p == P_TRIM and code in self.table:
                out.append(self.table[code])
            else:
                out.append(self.v_fb / trim.tap_ratio(code) + self.point_err.get(p, 0.0))
        return out


class TableDie:
    """A die that only knows some readings at the trim point: any other reading is missing."""

    def __init__(self, table):
        self.table = table
        self.calls = []

    def __call__(self, code, points):
        self.calls.append(code)
        return [self.table[code] for _ in points]   # KeyError: reading missing


# ---------------------------------------------------------------- divider law


def test_law_matches_the_designed_string():
    assert trim.tap_ratio(16) == pytest.approx(2.0 / 3.0, abs=1e-12)
    assert trim.tap_ratio(0) == pytest.approx(0.7147, abs=1e-4)       # T0 at the top
    assert trim.tap_ratio(31) == pytest.approx(0.6217, abs=1e-4)      # Rbottom
    # spans from code 16 (DR2): +7.24% at code 31, -6.72% at code 0; code up = VOUT up
    up = trim.tap_ratio(16) / trim.tap_ratio(31) - 1.0
    down = trim.tap_ratio(16) / trim.tap_ratio(0) - 1.0
    assert up * 100 == pytest.approx(7.23, abs=0.02)
    assert down * 100 == pytest.approx(-6.72, abs=0.02)


@pytest.mark.parametrize("exact, code", [(19.0, 19), (19.3, 19), (18.7, 19), (12.0, 12),
                                         (11.6, 12), (12.4, 12), (16.0, 16)])
def test_code_from_reading(exact, code):
    v16 = vfb_for_code(exact) / trim.tap_ratio(16)
    assert trim.code_from_reading(v16) == code


def test_verify_tolerance_is_half_a_step_plus_margin():
    # at code 16 one step is 0.003 / (2/3) = 0.45% of VOUT; half of it plus 0.05%
    assert trim.verify_tolerance(16) == pytest.approx(TARGET * (0.00225 + 0.0005), rel=1e-9)
    assert trim.verify_tolerance(31) > trim.verify_tolerance(0)


# ---------------------------------------------------------------- synthetic dies


def test_die_needing_code_19():
    die = Die(vfb_for_code(19.2))
    res = trim.trim(die)
    assert res.code == 19
    assert [c for c, _ in die.calls] == [16, 19]          # one reading, one verify
    assert res.vout_nominal == pytest.approx(vfb_for_code(19.2) * 1.5, rel=1e-12)
    # VOUT at code 16 = V_fb x 3/2, low by 1.5 x 0.003 x (19.2 - 16) = 1.44%
    assert res.untrimmed_pct == pytest.approx(-1.44, abs=1e-6)
    assert abs(res.vout_trimmed - TARGET) < trim.verify_tolerance(19)


def test_die_needing_code_12():
    die = Die(vfb_for_code(11.8))
    res = trim.trim(die)
    assert res.code == 12
    assert [c for c, _ in die.calls] == [16, 12]
    assert res.untrimmed_pct == pytest.approx(+1.89, abs=1e-6)   # 1.5 x 0.003 x 4.2
    assert abs(res.vout_trimmed - TARGET) < trim.verify_tolerance(12)


def test_reading_above_target_lowers_the_code_and_below_raises_it():
    above = trim.trim(Die(vfb_for_code(14.0)))
    below = trim.trim(Die(vfb_for_code(18.0)))
    assert above.vout_nominal > TARGET and above.code == 14
    assert below.vout_nominal < TARGET and below.code == 18


def test_verify_within_tolerance_takes_no_step():
    tol = trim.verify_tolerance(19)
    for dv in (0.9 * tol, -0.9 * tol):
        die = Die(vfb_for_code(19.0), table={19: TARGET + dv})
        res = trim.trim(die)
        assert res.code == 19 and len(res.verify) == 1


def test_verify_above_then_below_steps_down():
    tol = trim.verify_tolerance(19)
    die = Die(vfb_for_code(19.0), table={19: TARGET + 1.1 * tol, 18: TARGET - 0.5 * tol})
    res = trim.trim(die)
    assert res.code == 18
    assert res.verify == [(19, TARGET + 1.1 * tol), (18, TARGET - 0.5 * tol)]


def test_verify_below_then_above_steps_up():
    tol = trim.verify_tolerance(12)
    die = Die(vfb_for_code(12.0), table={12: TARGET - 1.1 * tol, 13: TARGET + 0.5 * tol})
    res = trim.trim(die)
    assert res.code == 13
    assert [c for c, _ in die.calls] == [16, 12, 13]


def test_verify_still_missing_after_the_step_raises():
    tol = trim.verify_tolerance(19)
    die = Die(vfb_for_code(19.0), table={19: TARGET + 3 * tol, 18: TARGET + 1.5 * tol})
    with pytest.raises(TrimError, match="still misses"):
        trim.trim(die)
    die = Die(vfb_for_code(12.0), table={12: TARGET - 3 * tol, 13: TARGET + 1.5 * tol})
    with pytest.raises(TrimError, match="still misses"):
        trim.trim(die)


@pytest.mark.parametrize("v16", [1.60, 2.00])
def test_code_beyond_range_raises(v16):
    # 1.60 V needs code ~57, 2.00 V code ~ -6: both outside 0..31
    with pytest.raises(TrimError, match="leaves 0..31"):
        trim.trim(Die(v16 * trim.tap_ratio(16)))


def test_step_beyond_range_raises():
    tol = trim.verify_tolerance(31)
    die = Die(vfb_for_code(31.0), table={31: TARGET - 2 * tol})
    with pytest.raises(TrimError, match="leaves 0..31"):
        trim.trim(die)
    die = Die(vfb_for_code(0.0), table={0: TARGET + 2 * tol})
    with pytest.raises(TrimError, match="leaves 0..31"):
        trim.trim(die)


def test_code_range_of_the_law_itself():
    with pytest.raises(TrimError):
        trim.tap_ratio(32)
    with pytest.raises(TrimError):
        trim.tap_ratio(-1)


@pytest.mark.parametrize("vout, step", [(1.806, 18), (1.794, 20), (1.804, None), (1.796, None)])
def test_next_code_steps_toward_the_target(vout, step):
    # at code 19 the accepted error is 1.80 x (0.0015 / 0.657667 + 0.0005) = 5.005 mV
    assert trim.next_code(19, vout) == step


@pytest.mark.parametrize("code, vout", [(31, 1.79), (0, 1.81)])
def test_next_code_out_of_range_raises(code, vout):
    with pytest.raises(TrimError, match="leaves 0..31"):
        trim.next_code(code, vout)


@pytest.mark.parametrize("text, value", [("1.8", 1.8), (" 1.7750 ", 1.775), ("18e-1", 1.8),
                                         ("-0.05", -0.05), ("+3.34", 3.34)])
def test_parse_reading(text, value):
    assert trim.parse_reading(text, P_TRIM, "x") == value


@pytest.mark.parametrize("text, why", [("", "missing"), ("1.8x", "not a number"),
                                       ("1,8", "not a number"), ("nan", "not finite"),
                                       ("-inf", "not finite"), ("1e999", "not finite"),
                                       ("1_8", "not a plain"), ("3.36", "physical window"),
                                       ("\u0661.\u0668", "not a")])
def test_parse_reading_rejects(text, why):
    with pytest.raises(TrimError, match=why):
        trim.parse_reading(text, P_TRIM, "x")


@pytest.mark.parametrize("text, code", [("0", 0), ("31", 31), (" 19 ", 19), ("+7", 7)])
def test_parse_code(text, code):
    assert trim.parse_code(text, "x") == code


@pytest.mark.parametrize("text, why", [("", "missing"), ("32", "leaves 0..31"),
                                       ("-1", "leaves 0..31"), ("19.0", "whole number"),
                                       ("1e1", "whole number"), ("\u0661\u0662", "whole number")])
def test_parse_code_rejects(text, why):
    with pytest.raises(TrimError, match=why):
        trim.parse_code(text, "x")


# ---------------------------------------------------------------- bad readings


def test_missing_reading_raises():
    with pytest.raises(TrimError, match="code-16 reading: reading at code 16 failed"):
        trim.trim(TableDie({}))                  # nothing at code 16
    with pytest.raises(TrimError, match="no reading"):
        trim.trim(lambda code, pts: None)
    with pytest.raises(TrimError, match="0 readings"):
        trim.trim(lambda code, pts: [])
    with pytest.raises(TrimError, match="2 readings"):
        trim.trim(lambda code, pts: [1.8, 1.8])


def test_missing_reading_at_verify_raises():
    # code 16 reading present, the verify reading missing
    die = TableDie({16: vfb_for_code(19.0) / trim.tap_ratio(16)})
    with pytest.raises(TrimError, match="verify: reading at code 19 failed"):
        trim.trim(die)
    assert die.calls == [16, 19]


@pytest.mark.parametrize("bad", ["1.8", b"1.8", None, True, [1.8]])
def test_garbled_reading_raises(bad):
    with pytest.raises(TrimError, match="not a number"):
        trim.trim(lambda code, pts: [bad])


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_reading_raises(bad):
    with pytest.raises(TrimError, match="not finite"):
        trim.trim(lambda code, pts: [bad])
    die = Die(vfb_for_code(19.0), table={19: bad})
    with pytest.raises(TrimError, match="not finite"):
        trim.trim(die)


@pytest.mark.parametrize("bad", [3.4, 18.0, -0.06])
def test_out_of_window_reading_raises(bad):
    with pytest.raises(TrimError, match="physical window"):
        trim.trim(lambda code, pts: [bad])


def test_window_follows_the_points_vin():
    assert trim.check_reading(2.04, Point(2.0, 27.0), "x") == 2.04
    with pytest.raises(TrimError, match="physical window"):
        trim.check_reading(2.06, Point(2.0, 27.0), "x")
    assert trim.check_reading(5.5, Point(5.5, 27.0), "x") == 5.5


# ---------------------------------------------------------------- worst signed error


@pytest.mark.parametrize("vals, worst", [
    ([0.3, 0.7, 0.5], 0.7),
    ([0.5, 0.7, 0.3], 0.7),
    ([0.3, -0.7, 0.5], -0.7),
    ([0.5, -0.7, 0.3], -0.7),
    ([-0.2, 0.6, -0.4], 0.6),
    ([-0.4, 0.6, -0.2], 0.6),
    ([-0.1, -0.9], -0.9),
    ([-0.9, -0.1], -0.9),
])
def test_worst_signed(vals, worst):
    assert trim.worst_signed(vals) == worst


@pytest.mark.parametrize("vals", [[], [0.1, math.nan, 0.5], [math.nan], [0.2, None],
                                  [0.2, "0.3"], [math.inf, 0.1]])
def test_worst_signed_fails_on_missing_or_nan(vals):
    with pytest.raises(TrimError):
        trim.worst_signed(vals)


# ---------------------------------------------------------------- held code, evaluation


def test_evaluation_points():
    assert trim.evaluation_points(TT) == [TT] + [Point(v, t) for v, t in trim.CROSSINGS]
    pts = trim.evaluation_points(SS_COLD)
    assert pts[0] == SS_COLD and len(pts) == 5 - 1
    assert len(trim.evaluation_points(Point(5.5, 125.0))) == 4


@pytest.mark.parametrize("low, high, worst", [(-0.0144, 0.0108, -0.8), (0.0144, -0.0108, 0.8)])
def test_run_picks_the_worst_signed_point(low, high, worst):
    errs = {Point(2.0, -40.0): low, Point(5.5, 125.0): high}
    die = Die(vfb_for_code(19.0), point_err=errs)
    out = trim.run(die, TT)
    assert out.code == 19
    assert out.err_pct == pytest.approx(worst, abs=1e-6)
    # the held code is read at every other point in one call; the trim point is not re-read
    assert [c for c, _ in die.calls] == [16, 19, 19]
    assert die.calls[-1][1] == [Point(v, t) for v, t in trim.CROSSINGS]
    assert out.points[0] == TT and out.vouts[0] == pytest.approx(TARGET, abs=1e-9)


def test_run_corner_point_is_evaluated():
    die = Die(vfb_for_code(12.0), point_err={SS_COLD: -0.009})
    out = trim.run(die, SS_COLD)
    assert out.code == 12
    assert out.err_pct == pytest.approx(-0.5, abs=1e-6)
    assert out.untrimmed_pct == pytest.approx(
        (vfb_for_code(12.0) * 1.5 - TARGET) / TARGET * 100, rel=1e-9)


@pytest.mark.parametrize("bad", [math.nan, None, "1.79", 7.0])
def test_bad_evaluation_point_fails_the_run(bad):
    def read(code, points):
        return [bad if p == Point(2.0, -40.0) else vfb_for_code(19.0) / trim.tap_ratio(code)
                for p in points]
    with pytest.raises(TrimError):
        trim.run(read, TT)


def test_missing_evaluation_point_fails_the_run():
    def read(code, points):
        vals = [vfb_for_code(19.0) / trim.tap_ratio(code) for _ in points]
        return vals if len(points) == 1 else vals[:-1]
    with pytest.raises(TrimError, match="3 readings"):
        trim.run(read, TT)


# ---------------------------------------------------------------- strict parser


NAMES = ["vout_p0", "vpp_p0"]
GOOD = "Circuit: x\nvout_p0             =  1.800060e+00\nvpp_p0 = 1.2e-05\nother = nan\n"


def test_parser_reads_ngspice_lines():
    assert trim.parse_figures(0, GOOD, NAMES) == {"vout_p0": 1.80006, "vpp_p0": 1.2e-05}


def test_parser_needs_exit_status_zero():
    with pytest.raises(TrimError, match="status 1"):
        trim.parse_figures(1, GOOD, NAMES)


def test_parser_rejects_two_values_for_one_name():
    with pytest.raises(TrimError, match="2 times"):
        trim.parse_figures(0, GOOD + "vout_p0 = 1.8\n", NAMES)


def test_parser_rejects_no_value():
    with pytest.raises(TrimError, match="missing"):
        trim.parse_figures(0, "vout_p0 = 1.8\n", NAMES)
    with pytest.raises(TrimError, match="garbled"):
        trim.parse_figures(0, "vout_p0 =\nvpp_p0 = 0\n", NAMES)


@pytest.mark.parametrize("raw", ["1.8x", "1.8 V", "1.8 1.9", "nan", "inf", "--1", "0x1", "1,8"])
def test_parser_rejects_garbled_values(raw):
    with pytest.raises(TrimError, match="garbled"):
        trim.parse_figures(0, f"vout_p0 = {raw}\nvpp_p0 = 0\n", NAMES)


def test_parser_rejects_overflow():
    with pytest.raises(TrimError, match="not finite"):
        trim.parse_figures(0, "vout_p0 = 1e999\nvpp_p0 = 0\n", NAMES)


def test_parse_points_checks_settling():
    pts = [P_TRIM]
    assert trim.parse_points(0, "vout_p0 = 1.8\nvpp_p0 = 1e-4\n", pts) == [1.8]
    with pytest.raises(TrimError, match="not settled"):
        trim.parse_points(0, "vout_p0 = 1.8\nvpp_p0 = 5e-4\n", pts)
    with pytest.raises(TrimError, match="not settled"):
        trim.parse_points(0, "vout_p0 = 1.8\nvpp_p0 = -1e-4\n", pts)
    with pytest.raises(TrimError, match="vpp_p1 missing"):
        trim.parse_points(0, "vout_p0 = 1.8\nvpp_p0 = 1e-4\nvout_p1 = 1.8\n", pts * 2)


def test_aborted_transient_raises():
    """Lines as ngspice 45 prints them when a transient aborts: the find fails, pp reads 0."""
    text = (
        "doAnalyses: TRAN:  Timestep too small; time = 8.28e-06, timestep = 1.25e-18\n"
        "tran simulation(s) aborted\n"
        " meas tran vout_p0 find v(VOUT) at=0.0006 failed!\n"
        "raw_vpp_p0          =  0.000000e+00 from=  5.000000e-04 to=  6.000000e-04\n"
        "vpp_p0 = 0.0000000000e+00\n"
    )
    with pytest.raises(TrimError, match="vout_p0 missing"):
        trim.parse_points(0, text, [P_TRIM])


def test_parser_output_feeds_the_procedure():
    """The ngspice path: text -> parse_points -> trim, with a garbled verify line."""
    v16 = vfb_for_code(19.0) / trim.tap_ratio(16)

    def read(code, points):
        text = f"vout_p0 = {v16 if code == 16 else '1.80O'}\nvpp_p0 = 0\n"
        return trim.parse_points(0, text, points)
    with pytest.raises(TrimError, match="garbled"):
        trim.trim(read)


# ---------------------------------------------------------------- bench deck


def test_deck_sets_trim_bits_and_points():
    pts = [Point(2.0, -40.0), Point(5.5, 125.0)]
    deck = trim_bench.write_deck("/h.spice", "/n.spice", 19, pts)   # 19 = 10011
    lines = deck.splitlines()
    assert "VTRIM4 trim4_src 0 PWL(0 0 10n {1*vlogic})" in lines
    assert "VTRIM3 trim3_src 0 PWL(0 0 10n {0*vlogic})" in lines
    assert "VTRIM2 trim2_src 0 PWL(0 0 10n {0*vlogic})" in lines
    assert "VTRIM1 trim1_src 0 PWL(0 0 10n {1*vlogic})" in lines
    assert "VTRIM0 trim0_src 0 PWL(0 0 10n {1*vlogic})" in lines
    # .temp overrides the header's, right after it
    assert lines.index(".include /h.spice") + 1 == lines.index(".temp -40")
    assert "alterparam vpt=5.5" in lines and "option temp=125" in lines
    assert lines.index("alterparam vpt=2") < lines.index("alterparam vpt=5.5")
    assert "xdut VIN VOUT VSS VREF_PIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail" in lines
    assert "VSLEEP sleep_src 0 DC 0" in lines and "CBOR BOR_N 0 0.5p" in lines
    assert sum(1 for x in lines if x.startswith("meas tran vout_p")) == 2

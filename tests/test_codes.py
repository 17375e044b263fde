"""Tests of the codes bench's figures (benches/codes_post.py) on synthetic VOUT tables."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import codes_post  # noqa: E402
from codes_post import CodesError  # noqa: E402


def designed_law():
    """VOUT at codes 0..31 of an ideal loop (fb = 1.2 V) on the designed divider.

    Tap c sits at 2/3 - 0.003 (c - 16) of VOUT (T16 at exactly 2/3, s = 0.003 R), so
    VOUT(c) = 1.2 / (2/3 - 0.003 (c - 16)) and VOUT(16) = 1.8 V. By hand:
      span_up   = 0.045 / (2/3 - 0.045) = 7.23861 %   (code 31)
      span_down = 0.048 / (2/3 + 0.048) = 6.71642 %   (code 0)
      step_max  = 0.003 / (2/3 - 0.045) = 0.482574 %  (codes 30 -> 31, % of the lower)
    """
    return [1.2 / (2.0 / 3.0 - 0.003 * (c - 16)) for c in range(32)]


def table(vout, fb=1.2, vref=1.2):
    """The text that benches/codes.sp writes (ngspice wrdata with names)."""
    rows = [" code              vout_v            fb_v              vref_v           "]
    rows += [f" {c:.10e}  {v:.10e}  {fb:.10e}  {vref:.10e} " for c, v in enumerate(vout)]
    return "\n".join(rows) + "\n"


def run_main(tmp_path, text, capsys):
    path = tmp_path / "codes_vout.txt"
    if text is not None:
        path.write_text(text)
    code = codes_post.main(["codes_post.py", str(path)])
    return code, capsys.readouterr().out


# ------------------------------------------------------------------ known answer

def test_designed_law_known_answer():
    got = codes_post.figures(designed_law())
    assert got["span_up_pct"] == pytest.approx(7.23861, abs=1e-4)
    assert got["span_down_pct"] == pytest.approx(6.71642, abs=1e-4)
    # % of the lower VOUT (0.482574), not of the higher (0.480256)
    assert got["step_max_pct"] == pytest.approx(0.482574, abs=1e-5)


def test_main_prints_exactly_the_three_figures(tmp_path, capsys):
    code, out = run_main(tmp_path, table(designed_law()), capsys)
    assert code == 0
    lines = out.strip().split("\n")
    assert [line.split(" = ")[0] for line in lines] == ["span_up_pct", "span_down_pct", "step_max_pct"]
    values = [float(line.split(" = ")[1]) for line in lines]
    assert values == pytest.approx([7.23861, 6.71642, 0.48257], abs=2e-5)


def test_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    (tmp_path / "codes_vout.txt").write_text(table(designed_law()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert codes_post.main(["codes_post.py"]) == 0
    assert "span_up_pct = 7.23861" in capsys.readouterr().out


def test_relative_to_code_16_not_to_an_end():
    """A uniform 10 mV per code ramp around 1.8 V at code 16."""
    vout = [1.8 + 0.01 * (c - 16) for c in range(32)]
    got = codes_post.figures(vout)
    assert got["span_up_pct"] == pytest.approx(0.15 / 1.8 * 100, rel=1e-9)   # 8.3333 %
    assert got["span_down_pct"] == pytest.approx(0.16 / 1.8 * 100, rel=1e-9)  # 8.8889 %
    assert got["step_max_pct"] == pytest.approx(0.01 / 1.64 * 100, rel=1e-9)  # lowest pair


# ------------------------------------------------- worst picked, in both orders

@pytest.mark.parametrize("high, low", [(3, 28), (28, 3)])
def test_span_extremes_anywhere(high, low):
    vout = [1.8] * 32
    vout[high], vout[low] = 1.9, 1.7
    got = codes_post.figures(vout)
    assert got["span_up_pct"] == pytest.approx(0.1 / 1.8 * 100, rel=1e-9)
    assert got["span_down_pct"] == pytest.approx(0.1 / 1.8 * 100, rel=1e-9)


@pytest.mark.parametrize("up, down, first_up, expect_pct", [
    (0.02, 0.01, True, 0.02 / 1.80 * 100),   # rise 1.111 % at code 5, fall 0.552 % at 20
    (0.01, 0.02, True, 0.02 / 1.79 * 100),   # rise 0.556 % at code 5, fall 1.117 % at 20
    (0.02, 0.01, False, 0.02 / 1.79 * 100),  # fall 0.559 % at code 5, rise 1.117 % at 20
    (0.01, 0.02, False, 0.02 / 1.78 * 100),  # fall 1.124 % at code 5, rise 0.562 % at 20
])
def test_step_max_picks_the_larger_step_of_either_sign(up, down, first_up, expect_pct):
    """One rising and one falling step of unequal size, in either order along the codes."""
    vout = [1.8] * 32
    at_up, at_down = (5, 20) if first_up else (20, 5)
    for c in range(at_up, 32):
        vout[c] += up
    for c in range(at_down, 32):
        vout[c] -= down
    got = codes_post.figures(vout)
    assert got["step_max_pct"] == pytest.approx(expect_pct, rel=1e-9)


def test_no_code_above_or_below_gives_zero_span():
    vout = [1.8 - 0.001 * abs(c - 16) for c in range(32)]
    got = codes_post.figures(vout)
    assert got["span_up_pct"] == 0.0
    assert got["span_down_pct"] == pytest.approx(0.016 / 1.8 * 100, rel=1e-9)


# ------------------------------------------------------------ inputs that fail

def test_missing_file_fails(tmp_path, capsys):
    code, out = run_main(tmp_path, None, capsys)
    assert code != 0 and out == ""


def test_no_table_and_no_signoff_dir_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert codes_post.main(["codes_post.py"]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("mangle", [
    lambda t: "",                                                       # empty file
    lambda t: t.replace("vout_v", "vout", 1),                           # wrong header
    lambda t: "\n".join(t.split("\n")[1:]),                             # no header
    lambda t: t.replace("1.8000000000e+00", "1.8000000000e+0O", 1),      # garbled number
    lambda t: t.replace("1.8000000000e+00", "nan", 1),                  # not finite
    lambda t: t.replace("1.8000000000e+00", "inf", 1),                  # not finite
    lambda t: t.replace("1.8000000000e+00", "1.8e-03", 1),              # out of window
    lambda t: t.replace("1.8000000000e+00  ", "", 1),                   # a field short
    lambda t: t.replace("1.8000000000e+00  ", "1.8 1.8 ", 1),           # a field more
    lambda t: "\n".join(t.split("\n")[:-2]) + "\n",                     # 31 codes
    lambda t: t + " 3.2000000000e+01  1.9e+00  1.2e+00  1.2e+00\n",     # 33 codes
    lambda t: t.replace(" 1.6000000000e+01 ", " 1.5000000000e+01 ", 1),  # code out of order
])
def test_bad_table_fails_and_prints_nothing(tmp_path, capsys, mangle):
    good = table(designed_law())
    assert "1.8000000000e+00" in good  # code 16's VOUT, the value mangled above
    code, out = run_main(tmp_path, mangle(good), capsys)
    assert code != 0
    assert out == ""


def test_parse_rejects_short_list_directly():
    with pytest.raises(CodesError):
        codes_post.figures(designed_law()[:31])


def test_parse_round_trip():
    vout = designed_law()
    got = codes_post.parse(table(vout))
    assert len(got) == 32
    assert all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(got, vout))

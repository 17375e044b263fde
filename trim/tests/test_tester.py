"""Tests of the tester's command line (trim/tester.py, `python3 -m trim`); no simulator.

Known answers by hand from the designed law: a code-16 reading v gives the exact code
(1.9296 - v) / 0.0081 (T_c at 0.714667 - 0.003 c of VOUT, target 1.80 V), rounded to the
nearest. The accepted verify error at code c is 1.80 x (0.0015 / k(c) + 0.0005): 0.278% at
code 19. CSV inputs are in tests/cases/trim/.
"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "trim"
sys.path.insert(0, str(ROOT))
from trim import procedure  # noqa: E402
from trim import tester  # noqa: E402


def run(capsys, *argv):
    status = tester.main([str(a) for a in argv])
    out, err = capsys.readouterr()
    return status, out, err


# ---------------------------------------------------------------- code, one die


@pytest.mark.parametrize("reading, code", [
    ("1.7750", "19"),    # exact 19.09: below target -> code above 16
    ("1.7790", "19"),    # exact 18.59: rounds up, not down to 18
    ("1.8250", "13"),    # exact 12.91: above target -> code below 16
    ("1.8210", "13"),    # exact 13.41: rounds down, not up to 14
    ("1.8000", "16"),
    ("1.7950", "17"),    # exact 16.62
    ("1.8050", "15"),    # exact 15.38
])
def test_code_one_die(capsys, reading, code):
    assert run(capsys, "code", reading) == (0, code + "\n", "")


@pytest.mark.parametrize("first, second", [("1.7750", "1.8250"), ("1.8250", "1.7750")])
def test_code_above_target_lowers_and_below_raises_in_either_order(capsys, first, second):
    want = {"1.7750": 19, "1.8250": 13}
    for reading in (first, second):
        status, out, _ = run(capsys, "code", reading)
        assert status == 0 and int(out) == want[reading]
    assert int(run(capsys, "code", "1.8250")[1]) < 16 < int(run(capsys, "code", "1.7750")[1])


@pytest.mark.parametrize("bad, why", [
    ("", "reading missing"),
    ("1.8x", "not a number"),
    ("1,8", "not a number"),
    ("1.8 V", "not a number"),
    ("nan", "not finite"),
    ("inf", "not finite"),
    ("-inf", "not finite"),
    ("1e999", "not finite"),
    ("3.40", "physical window"),
    ("-0.06", "physical window"),
])
def test_code_bad_reading_fails_with_nothing_printed(capsys, bad, why):
    status, out, err = run(capsys, "code", "--die", "W7-33", "--", bad)
    assert status == 2 and out == ""
    assert "die W7-33" in err and why in err


@pytest.mark.parametrize("reading, code", [("1.67", "32"), ("1.94", "-1")])
def test_code_outside_range_fails_trim(capsys, reading, code):
    status, out, err = run(capsys, "code", reading)
    assert status == 1 and out == ""
    assert f"trim code {code} " in err and "leaves 0..31" in err and "fails trim" in err


def test_code_needs_one_input(capsys):
    status, out, err = run(capsys, "code")
    assert status == 2 and out == "" and "VOUT16" in err
    status, out, err = run(capsys, "code", "--csv", CASES / "code_good.csv", "1.80")
    assert status == 2 and out == "" and "not both" in err
    with pytest.raises(SystemExit) as exc:      # an extra field on the command line
        tester.main(["code", "1.80", "1.81"])
    assert exc.value.code == 2


# ---------------------------------------------------------------- code, CSV


GOOD_CODES = ["W01-01,19", "W01-02,13", "W01-03,16", "W01-04,19", "W01-05,13",
              "W01-06,17", "W01-07,15"]


def test_code_csv(capsys):
    status, out, err = run(capsys, "code", "--csv", CASES / "code_good.csv")
    assert (status, err) == (0, "")
    assert out.splitlines() == GOOD_CODES


def test_code_csv_in_reverse_order_and_without_header(capsys, tmp_path):
    rows = (CASES / "code_good.csv").read_text().splitlines()[1:]
    f = tmp_path / "reversed.csv"
    f.write_text("\n".join(reversed(rows)) + "\n")
    status, out, _ = run(capsys, "code", "--csv", f)
    assert status == 0 and out.splitlines() == list(reversed(GOOD_CODES))


def test_code_csv_header_spacing_and_case(capsys, tmp_path):
    f = tmp_path / "h.csv"
    f.write_text(" Die_ID , Reading \n\nX1 , 1.8250 \n")
    assert run(capsys, "code", "--csv", f) == (0, "X1,13\n", "")


def test_code_csv_bad_rows_are_named_and_the_good_dies_still_written(capsys, tmp_path):
    out_file = tmp_path / "codes.csv"
    status, out, err = run(capsys, "code", "--csv", CASES / "code_bad.csv", "--out", out_file)
    assert status == 2 and out == ""
    assert out_file.read_text() == "A1,19\nA10,13\n"
    lines = err.splitlines()
    expect = {
        "A2": "reading missing", "A3": "not a number", "A4": "not finite", "A5": "not finite",
        "A6": "3 fields", "A7": "physical window", "A8": "leaves 0..31", "A9": "leaves 0..31",
        "A11": "1 field, expected 2", "A12": "not a number", "A13": "not a number",
    }
    for die, why in expect.items():
        hit = [x for x in lines if f"die {die}:" in x]
        assert len(hit) == 1 and why in hit[0], (die, hit)
    assert any("row 11:" in x and "die id missing" in x for x in lines)
    # reported in the file's order
    assert [int(x.split(" row ")[1].split(",")[0].split(":")[0]) for x in lines] == \
        [2, 3, 4, 5, 6, 7, 8, 9, 11, 12, 13, 14]
    assert len(lines) == len(expect) + 1
    assert not any("die A1:" in x or "die A10:" in x for x in lines)


def test_code_csv_die_id_with_a_comma_stays_one_field(capsys, tmp_path):
    f = tmp_path / "q.csv"
    f.write_text('"lot 7, W3",1.7750\n')
    assert run(capsys, "code", "--csv", f) == (0, '"lot 7, W3",19\n', "")


def test_code_csv_die_given_twice_is_not_used(capsys):
    status, out, err = run(capsys, "code", "--csv", CASES / "code_twice.csv")
    assert status == 2 and out == "D2,19\n"
    assert err.count("die D1 is given 2 times") == 2


@pytest.mark.parametrize("name, why", [
    ("empty.csv", "no die"),
    ("code_header_only.csv", "no die"),
    ("no_such_file.csv", "no such file"),
])
def test_code_csv_missing_or_empty_fails(capsys, tmp_path, name, why):
    out_file = tmp_path / "codes.csv"
    status, out, err = run(capsys, "code", "--csv", CASES / name, "--out", out_file)
    assert status == 2 and out == "" and why in err
    assert not out_file.exists()


def test_blank_lines_only_is_empty(capsys, tmp_path):
    f = tmp_path / "blank.csv"
    f.write_text("\n  \n,\n")
    status, out, err = run(capsys, "code", "--csv", f)
    assert status == 2 and out == "" and "no die" in err


# ---------------------------------------------------------------- verify, one die


def test_verify_pass(capsys):
    status, out, err = run(capsys, "verify", "19", "1.8040")
    assert (status, err) == (0, "")
    assert out == ("pass: code 19, VOUT 1.804000 V, error +0.222% of 1.80 V "
                   "(limit +/-0.278%)\n")


@pytest.mark.parametrize("vout, err_pct, next_code", [
    ("1.8060", "+0.333", 18),     # above target: one code down (lower VOUT)
    ("1.7940", "-0.333", 20),     # below target: one code up
])
def test_verify_fail_steps_toward_the_target(capsys, vout, err_pct, next_code):
    status, out, err = run(capsys, "verify", "19", vout)
    assert status == 1 and err == ""
    assert out.startswith(f"fail: code 19, VOUT {float(vout):.6f} V, error {err_pct}% ")
    assert out.endswith(f"next: set code {next_code} and verify again with --stepped\n")


@pytest.mark.parametrize("first, second", [("1.8060", "1.7940"), ("1.7940", "1.8060")])
def test_verify_steps_in_either_order(capsys, first, second):
    got = [run(capsys, "verify", "19", v)[1] for v in (first, second)]
    want = {"1.8060": "set code 18 ", "1.7940": "set code 20 "}
    assert [want[first] in got[0], want[second] in got[1]] == [True, True]


@pytest.mark.parametrize("vout", ["1.8060", "1.7940"])
def test_verify_fail_after_the_step_fails_trim(capsys, vout):
    status, out, _ = run(capsys, "verify", "--stepped", "18", vout)
    assert status == 1 and out.startswith("fail: code 18")
    assert "the die fails trim (already stepped once" in out and "set code" not in out


def test_verify_pass_after_the_step(capsys):
    assert run(capsys, "verify", "--stepped", "18", "1.8040")[0] == 0


@pytest.mark.parametrize("code, vout, leaves", [("31", "1.7900", "32"), ("0", "1.8100", "-1")])
def test_verify_step_out_of_range_fails_trim(capsys, code, vout, leaves):
    status, out, _ = run(capsys, "verify", code, vout)
    assert status == 1
    assert f"the step to code {leaves} leaves 0..31" in out and "fails trim" in out


def test_verify_tolerance_edge_follows_the_procedure(capsys):
    tol = procedure.verify_tolerance(19)
    assert run(capsys, "verify", "19", f"{1.8 + 0.98 * tol:.7f}")[0] == 0
    assert run(capsys, "verify", "19", f"{1.8 - 0.98 * tol:.7f}")[0] == 0
    assert run(capsys, "verify", "19", f"{1.8 + 1.02 * tol:.7f}")[0] == 1
    assert run(capsys, "verify", "19", f"{1.8 - 1.02 * tol:.7f}")[0] == 1


@pytest.mark.parametrize("code, vout, why", [
    ("32", "1.80", "trim code 32 leaves 0..31"),
    ("-1", "1.80", "trim code -1 leaves 0..31"),
    ("19.5", "1.80", "not a whole number"),
    ("x", "1.80", "not a whole number"),
    ("", "1.80", "code missing"),
    ("19", "", "reading missing"),
    ("19", "nan", "not finite"),
    ("19", "inf", "not finite"),
    ("19", "1.8x", "not a number"),
    ("19", "3.40", "physical window"),
])
def test_verify_bad_input_fails_with_nothing_printed(capsys, code, vout, why):
    status, out, err = run(capsys, "verify", "--die", "W2-05", code, vout)
    assert status == 2 and out == ""
    assert "die W2-05" in err and why in err


def test_verify_missing_reading(capsys):
    status, out, err = run(capsys, "verify", "19")
    assert status == 2 and out == "" and "reading missing" in err


# ---------------------------------------------------------------- verify, CSV


VERIFY_LINES = [
    "V1,19,pass,+0.222,",
    "V2,19,fail,+0.333,18",
    "V3,19,fail,-0.333,20",
    "V4,31,fail,-0.556,fails_trim",
    "V5,0,fail,+0.556,fails_trim",
    "V6,12,pass,-0.083,",
]


def test_verify_csv(capsys):
    status, out, err = run(capsys, "verify", "--csv", CASES / "verify_dies.csv")
    assert (status, err) == (1, "")
    assert out.splitlines() == VERIFY_LINES


def test_verify_csv_stepped(capsys):
    status, out, _ = run(capsys, "verify", "--stepped", "--csv", CASES / "verify_dies.csv")
    assert status == 1
    lines = out.splitlines()
    assert lines[1] == "V2,19,fail,+0.333,fails_trim"
    assert lines[2] == "V3,19,fail,-0.333,fails_trim"
    assert lines[0] == VERIFY_LINES[0] and lines[5] == VERIFY_LINES[5]


def test_verify_csv_all_pass_exits_zero(capsys, tmp_path):
    f = tmp_path / "pass.csv"
    f.write_text("P1,19,1.8040\nP2,12,1.7985\n")
    assert run(capsys, "verify", "--csv", f) == (0, "P1,19,pass,+0.222,\nP2,12,pass,-0.083,\n", "")


def test_verify_csv_bad_rows(capsys, tmp_path):
    out_file = tmp_path / "verdicts.csv"
    status, out, err = run(capsys, "verify", "--csv", CASES / "verify_bad.csv",
                           "--out", out_file)
    assert status == 2 and out == ""
    assert out_file.read_text() == "B1,19,pass,+0.222,\nB10,13,fail,-0.556,14\n"
    expect = {
        "B2": "trim code 32 leaves", "B3": "trim code -1 leaves", "B4": "not a whole number",
        "B5": "reading missing", "B6": "not finite", "B7": "4 fields, expected 3",
        "B8": "physical window", "B9": "not a whole number", "B11": "2 fields, expected 3",
    }
    lines = err.splitlines()
    for die, why in expect.items():
        hit = [x for x in lines if f"die {die}:" in x]
        assert len(hit) == 1 and why in hit[0], (die, hit)
    assert len(lines) == len(expect)


@pytest.mark.parametrize("name", ["empty.csv", "no_such_file.csv"])
def test_verify_csv_missing_or_empty_fails(capsys, name):
    status, out, err = run(capsys, "verify", "--csv", CASES / name)
    assert status == 2 and out == "" and err


def test_verify_csv_refuses_a_die_option(capsys):
    status, out, err = run(capsys, "verify", "--csv", CASES / "verify_dies.csv", "--die", "Z")
    assert status == 2 and out == "" and "--die" in err


# ---------------------------------------------------------------- as a tester runs it


def test_module_entry_point():
    """`python3 -m trim` from the repository root, as the README shows it."""
    p = subprocess.run([sys.executable, "-m", "trim", "code", "1.7750"], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert (p.returncode, p.stdout, p.stderr) == (0, "19\n", "")
    p = subprocess.run([sys.executable, "-m", "trim", "verify", "19", "nan"], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 2 and p.stdout == "" and "not finite" in p.stderr
    p = subprocess.run([sys.executable, "-m", "trim", "--help"], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 0 and "python3 -m trim code" in p.stdout and "--stepped" in p.stdout

"""Tester's command line of the bunker-rail trim procedure: one die at a time, no simulator.

Run from the repository root:

    python3 -m trim code VOUT16 [--die ID]
    python3 -m trim code --csv FILE [--out FILE]
    python3 -m trim verify CODE VOUT [--stepped] [--die ID]
    python3 -m trim verify --csv FILE [--stepped] [--out FILE]

Every reading is VOUT in volts at 100 uA, VIN 3.3 V, 27 C (trim.procedure.TRIM_POINT).

code    VOUT16 is the reading at trim code 16. Prints the code to set, 0..31, from the
        divider's designed law (trim.procedure.code_from_reading). With --csv, FILE holds
        `die_id,reading` rows and one `die_id,code` line is printed per good die.

verify  CODE is the code that was set and VOUT the verify reading at that code. Prints pass or
        fail, the error in % of 1.80 V and the accepted error at that code (half a designed
        step plus the margin, trim.procedure.verify_tolerance). With --csv, FILE holds
        `die_id,code,reading` rows and one `die_id,code,result,err_pct,next` line is printed
        per good die: result `pass` or `fail`, err_pct signed, next empty on a pass, else the
        code to set and verify again with --stepped, or `fails_trim`.

The next step after a failed verify follows trim.procedure.trim: the computed code is
verified, a miss takes one step of one code toward the target (code up = VOUT up), that code
is verified again, and a second miss fails the die; a step that would leave 0..31 fails the
die at once. A code and a reading alone do not tell the first verify from the one after the
step, so the tester states it with --stepped: without it a fail prints the code one step
toward the target, to be set and verified again with --stepped; with it a fail means the die
fails trim. A flag, rather than a fourth CSV field, keeps each file at the fields the tester
logs, and every die of a second pass was stepped.

CSV files: comma-separated, a header row of exactly the field names allowed, blank lines
skipped. A missing field, an extra field, an empty die id, a die id given twice, a reading
that is not a plain decimal number (nan, inf, units, a comma as decimal mark), a reading
outside the physical window (-0.05 V .. VIN + 0.05 V) or a code outside 0..31 is reported on
stderr with the die's row and id, and nothing is printed for that die; the other dies are
still printed. A missing file, or a file with no die, prints nothing.

Exit status: 0 every die has a result and (verify) every die passed; 1 every input was
usable but some die fails (its code-16 reading needs a code outside 0..31, or its verify
missed); 2 some input could not be used (bad or missing reading, code, field or file).
"""

from __future__ import annotations

import argparse
import csv
import io
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

from . import procedure as trim

OK, DIE_FAILS, BAD_INPUT = 0, 1, 2

CODE_FIELDS = ("die_id", "reading")
VERIFY_FIELDS = ("die_id", "code", "reading")


class InputError(Exception):
    """An input the tool cannot use at all (file missing or empty, arguments)."""


@dataclass
class Row:
    """One die's fields, with where they came from for the messages."""

    where: str            # e.g. "dies.csv row 4, die W1-04", or "die on the command line"
    die: str
    fields: Tuple[str, ...]
    error: str = ""       # why the row cannot be used, if it cannot


@dataclass
class Report:
    """Lines to print, and the exit status so far."""

    lines: List[str]
    status: int = OK

    def bad(self, message: str) -> None:
        print(f"trim: {message}", file=sys.stderr)
        self.status = BAD_INPUT

    def fails(self, message: str = "") -> None:
        if message:
            print(f"trim: {message}", file=sys.stderr)
        self.status = max(self.status, DIE_FAILS)


# ---------------------------------------------------------------- inputs


def read_csv(path: str, names: Sequence[str]) -> List[Row]:
    """Rows of a tester CSV in file order; a bad row carries its error. No file or no row
    raises InputError."""
    p = Path(path)
    if not p.is_file():
        raise InputError(f"{path}: no such file")
    try:
        text = p.read_text(encoding="utf-8-sig")
    except (OSError, UnicodeDecodeError) as exc:
        raise InputError(f"{path}: cannot be read: {exc}") from None
    header = [n.lower() for n in names]
    rows: List[Row] = []
    first = True
    reader = csv.reader(text.splitlines())
    try:
        for cells in reader:
            cells = [c.strip() for c in cells]
            if not any(cells):
                continue
            if first and [c.lower() for c in cells] == header:
                first = False
                continue
            first = False
            die = cells[0]
            where = f"{path} row {reader.line_num}" + (f", die {die}" if die else "")
            row = Row(where, die, tuple(cells[1:]))
            if not die:
                row.error = f"{where}: die id missing"
            elif len(cells) != len(names):
                row.error = (f"{where}: {len(cells)} field{'s' if len(cells) != 1 else ''}, "
                             f"expected {len(names)} ({','.join(names)})")
            rows.append(row)
    except csv.Error as exc:
        raise InputError(f"{path} row {reader.line_num}: {exc}") from None
    if not rows:
        raise InputError(f"{path}: no die in the file")
    count: Dict[str, int] = {}
    for r in rows:
        if r.die:
            count[r.die] = count.get(r.die, 0) + 1
    for r in rows:
        if r.die and count[r.die] > 1 and not r.error:
            r.error = f"{r.where}: die {r.die} is given {count[r.die]} times; no row of it is used"
    return rows


def _command_line_row(die: Optional[str], fields: Sequence[Optional[str]]) -> Row:
    name = die if die else "on the command line"
    where = f"die {name}"
    return Row(where, name, tuple("" if f is None else f for f in fields))


# ---------------------------------------------------------------- the two steps


def code_of(row: Row, report: Report) -> Optional[int]:
    """The code to set for one die, or None (reported) when it has none."""
    (raw,) = row.fields
    try:
        v16 = trim.parse_reading(raw, trim.TRIM_POINT, row.where)
    except trim.TrimError as exc:
        report.bad(str(exc))
        return None
    try:
        return trim.code_from_reading(v16, trim.CODE_NOM)
    except trim.TrimError as exc:
        report.fails(f"{row.where}: fails trim: {exc}")
        return None


@dataclass
class Verdict:
    code: int
    vout: float
    passed: bool
    next_code: Optional[int]      # code to set and verify again; None on a pass or a reject
    why: str                      # on a reject: why the die fails trim

    @property
    def err_pct(self) -> float:
        return trim.error_pct(self.vout)

    @property
    def limit_pct(self) -> float:
        return trim.verify_tolerance(self.code) / trim.TARGET_V * 100.0


def verdict_of(row: Row, stepped: bool, report: Report) -> Optional[Verdict]:
    """Pass or fail of one verify, with the procedure's next step; None (reported) on bad input."""
    raw_code, raw_vout = row.fields
    try:
        code = trim.parse_code(raw_code, row.where)
        vout = trim.parse_reading(raw_vout, trim.TRIM_POINT, row.where)
    except trim.TrimError as exc:
        report.bad(str(exc))
        return None
    try:
        step = trim.next_code(code, vout)
    except trim.TrimError as exc:          # the step would leave 0..31
        v = Verdict(code, vout, False, None, str(exc))
    else:
        if step is None:
            return Verdict(code, vout, True, None, "")
        if stepped:
            v = Verdict(code, vout, False, None,
                        "already stepped once, and the procedure takes one step at most")
        else:
            v = Verdict(code, vout, False, step, "")
    report.fails()      # the verdict line says it
    return v


def verdict_line(v: Verdict) -> str:
    """The one-die line of a verify."""
    head = (f"{'pass' if v.passed else 'fail'}: code {v.code}, VOUT {v.vout:.6f} V, error "
            f"{v.err_pct:+.3f}% of {trim.TARGET_V:.2f} V (limit +/-{v.limit_pct:.3f}%)")
    if v.passed:
        return head
    if v.next_code is not None:
        return f"{head}; next: set code {v.next_code} and verify again with --stepped"
    return f"{head}; next: the die fails trim ({v.why})"


def csv_line(fields: Sequence[object]) -> str:
    """One CSV line; a die id holding a comma or a quote is quoted as csv writes it."""
    buf = io.StringIO()
    csv.writer(buf, lineterminator="").writerow(fields)
    return buf.getvalue()


def verdict_csv(die: str, v: Verdict) -> str:
    """The CSV line of a verify: die_id,code,result,err_pct,next."""
    nxt = "" if v.passed else (str(v.next_code) if v.next_code is not None else "fails_trim")
    return csv_line([die, v.code, "pass" if v.passed else "fail", f"{v.err_pct:+.3f}", nxt])


# ---------------------------------------------------------------- command line


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(
        prog="python3 -m trim", description=__doc__,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="step", required=True, metavar="{code,verify}")
    c = sub.add_parser(
        "code", help="code to set from the code-16 reading",
        description="Code to set (0..31) from the reading of VOUT at code 16, 100 uA, "
                    "VIN 3.3 V, 27 C: one die (VOUT16) or a CSV of die_id,reading rows.")
    c.add_argument("vout16", nargs="?", metavar="VOUT16", help="the code-16 reading (V)")
    c.add_argument("--csv", metavar="FILE", help="die_id,reading rows (header allowed)")
    c.add_argument("--die", metavar="ID", help="die id for the messages (one die)")
    c.add_argument("--out", metavar="FILE", help="write the output lines here, not stdout")
    v = sub.add_parser(
        "verify", help="pass or fail of the verify reading, and the next step",
        description="Pass or fail of the verify reading at the code that was set (VOUT at "
                    "100 uA, VIN 3.3 V, 27 C), the error in % of 1.80 V, and on a fail the "
                    "procedure's next step: one code toward the target, or, with --stepped, "
                    "that the die fails trim.")
    v.add_argument("code", nargs="?", metavar="CODE", help="the code that was set (0..31)")
    v.add_argument("vout", nargs="?", metavar="VOUT", help="the verify reading (V)")
    v.add_argument("--csv", metavar="FILE", help="die_id,code,reading rows (header allowed)")
    v.add_argument("--stepped", action="store_true",
                   help="the code was already stepped once: a fail means the die fails trim")
    v.add_argument("--die", metavar="ID", help="die id for the messages (one die)")
    v.add_argument("--out", metavar="FILE", help="write the output lines here, not stdout")
    return ap


def _rows(args, positional: Sequence[Optional[str]],
          names: Sequence[str], usage: str) -> Tuple[List[Row], bool]:
    given = [p for p in positional if p is not None]
    if args.csv is not None:
        if given:
            raise InputError("give either --csv FILE or one die's fields, not both")
        if args.die is not None:
            raise InputError("--die names the die of the command line; a CSV names its own")
        return read_csv(args.csv, names), True
    if not given:
        raise InputError(f"give {usage} for one die, or --csv FILE")
    return [_command_line_row(args.die, positional)], False


def main(argv: Optional[Sequence[str]] = None) -> int:
    args = parser().parse_args(argv)
    report = Report(lines=[])
    try:
        if args.step == "code":
            rows, from_csv = _rows(args, [args.vout16], CODE_FIELDS, "VOUT16")
            for row in rows:
                if row.error:
                    report.bad(row.error)
                    continue
                code = code_of(row, report)
                if code is not None:
                    report.lines.append(csv_line([row.die, code]) if from_csv else str(code))
        else:
            rows, from_csv = _rows(args, [args.code, args.vout], VERIFY_FIELDS,
                                   "CODE VOUT")
            for row in rows:
                if row.error:
                    report.bad(row.error)
                    continue
                v = verdict_of(row, args.stepped, report)
                if v is not None:
                    report.lines.append(verdict_csv(row.die, v) if from_csv
                                        else verdict_line(v))
    except InputError as exc:
        print(f"trim: {exc}", file=sys.stderr)
        return BAD_INPUT
    text = "".join(line + "\n" for line in report.lines)
    if args.out:
        try:
            Path(args.out).write_text(text)
        except OSError as exc:
            print(f"trim: cannot write {args.out}: {exc}", file=sys.stderr)
            return BAD_INPUT
    else:
        sys.stdout.write(text)
    return report.status

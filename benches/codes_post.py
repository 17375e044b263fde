#!/usr/bin/env python3
"""Trim-code figures of the codes bench, from the VOUT table that benches/codes.sp writes.

    python3 benches/codes_post.py [TABLE]

TABLE defaults to $SIGNOFF_DIR/codes_vout.txt: a header line "code vout_v fb_v vref_v",
then one row per code 0..31 in order (ngspice wrdata; volts). Prints

    span_up_pct   = (max VOUT - VOUT16) / VOUT16 x 100
    span_down_pct = (VOUT16 - min VOUT) / VOUT16 x 100
    step_max_pct  = max over c of |VOUT(c+1) - VOUT(c)| / min(VOUT(c), VOUT(c+1)) x 100

and nothing else. A missing file, a garbled row, a count of codes other than 32, a code
out of order, or a value that is not finite or outside 0.5 to 5.5 V exits non-zero with
no figure printed.
"""
import math
import os
import sys
from pathlib import Path

NCODES = 32
MID = 16
HEADER = ["code", "vout_v", "fb_v", "vref_v"]
VMIN, VMAX = 0.5, 5.5  # V: any reading outside is not a regulated output


class CodesError(Exception):
    """The table cannot give the figures."""


def parse(text):
    """VOUT per code (list of 32 floats) from the table's text; raises CodesError."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != HEADER:
        raise CodesError(f"first line is not the header {' '.join(HEADER)}")
    rows = lines[1:]
    if len(rows) != NCODES:
        raise CodesError(f"{len(rows)} rows, not {NCODES}")
    vout = []
    for n, words in enumerate(rows):
        if len(words) != len(HEADER):
            raise CodesError(f"row {n}: {len(words)} fields, not {len(HEADER)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CodesError(f"row {n}: not a number: {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise CodesError(f"row {n}: value not finite: {' '.join(words)}")
        if values[0] != n:
            raise CodesError(f"row {n}: holds code {words[0]}")
        for name, value in zip(HEADER[1:], values[1:]):
            if not VMIN <= value <= VMAX:
                raise CodesError(f"code {n}: {name} = {value} V, outside {VMIN} to {VMAX} V")
        vout.append(values[1])
    return vout


def figures(vout):
    """The three figures (dict, %) from VOUT at codes 0..31."""
    if len(vout) != NCODES:
        raise CodesError(f"{len(vout)} codes, not {NCODES}")
    mid = vout[MID]
    steps = [abs(b - a) / min(a, b) for a, b in zip(vout, vout[1:])]
    return {
        "span_up_pct": (max(vout) - mid) / mid * 100.0,
        "span_down_pct": (mid - min(vout)) / mid * 100.0,
        "step_max_pct": max(steps) * 100.0,
    }


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "codes_vout.txt"
    else:
        print("codes_post: no table given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        text = path.read_text()
    except OSError as error:
        print(f"codes_post: cannot read {path}: {error}", file=sys.stderr)
        return 1
    try:
        result = figures(parse(text))
    except CodesError as error:
        print(f"codes_post: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

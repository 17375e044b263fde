#!/usr/bin/env bash
# Netlist one xschem leaf cell into build/netlist/CELL.spice as a .subckt (xschem, batch).
# Usage: scripts/netlist.sh CELL      (reads ip/CELL/CELL.sch)
set -euo pipefail
cell=$1
sch=ip/$cell/$cell.sch
out=build/netlist
[ -f "$sch" ] || { echo "netlist: no schematic $sch" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "netlist: PDK_ROOT is not set" >&2; exit 1; }
rc=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
[ -f "$rc" ] || { echo "netlist: no xschemrc at $rc" >&2; exit 1; }
# xschem exits 1 with no netlist where HOME has no .xschem folder.
mkdir -p "${HOME:-/tmp}/.xschem" "$out"
rm -f "$out/$cell.spice"
xschem -n -s -q -x --rcfile "$rc" --tcl 'set top_is_subckt 1; set undo_type memory' \
  -o "$out" -N "$cell.spice" "$sch" > "$out/$cell.xschem.log" 2>&1 || true
# A missing or empty netlist, or one without its .subckt line, is a failure.
if ! grep -q "^\.subckt $cell " "$out/$cell.spice" 2>/dev/null; then
  echo "netlist: xschem wrote no .subckt $cell (see $out/$cell.xschem.log)" >&2
  exit 1
fi
if grep -qi "error" "$out/$cell.xschem.log"; then
  echo "netlist: xschem reported an error for $cell:" >&2; cat "$out/$cell.xschem.log" >&2; exit 1
fi
echo "netlist: $out/$cell.spice"

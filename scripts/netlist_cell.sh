#!/usr/bin/env bash
# Netlist one leaf cell from its xschem schematic into build/cells/CELL.spice.
# xschem writes a top-level schematic without its .subckt parameters, so the cell is
# netlisted as the child of a one-instance wrapper and the wrapper's own lines are dropped.
set -euo pipefail
cell=$1
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/cells
work=$root/build/xschem/$cell
mkdir -p "$out" "$work" "${HOME:-/root}/.xschem"
cat > "$work/wrap.sch" <<SCH
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {$root/cells/$cell.sym} 0 0 0 0 {name=xwrap}
SCH
rm -f "$work/wrap.spice"
# xschem's exit code is not its verdict here (it returns 10 after a good netlist), so the netlist is checked instead.
(cd "$work" && PDK=ihp-sg13g2 xschem -n -s -q -x --tcl 'set undo_type memory' \
    --rcfile "$root/cells/xschemrc" -o "$work" -N wrap.spice wrap.sch) > "$work/xschem.log" 2>&1 || true
test -s "$work/wrap.spice" || { echo "xschem wrote no netlist for $cell" >&2; cat "$work/xschem.log" >&2; exit 1; }
grep -q "^\.subckt $cell " "$work/wrap.spice" || { echo "no .subckt $cell in the netlist" >&2; exit 1; }
{
  echo "* $cell, netlisted by scripts/netlist_cell.sh from cells/$cell.sch"
  awk '/^\.subckt /{keep=1} keep{print} /^\.ends/{keep=0}' "$work/wrap.spice"
} > "$out/$cell.spice.tmp"
mv "$out/$cell.spice.tmp" "$out/$cell.spice"

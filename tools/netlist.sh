#!/usr/bin/env bash
# netlist.sh OUTDIR SCH... -- netlist xschem leaf schematics into OUTDIR/CELL.spice as subcircuits.
# xschem writes a top schematic's .subckt and .ends lines as comments; they are opened here, and
# the closing .end dropped, so that each file can be included as a leaf subcircuit.
set -euo pipefail
out=$1; shift
[ -n "${PDK_ROOT:-}" ] || { echo "netlist.sh: PDK_ROOT is not set" >&2; exit 2; }
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
[ -f "$rc" ] || { echo "netlist.sh: no xschemrc at $rc" >&2; exit 2; }
command -v xschem >/dev/null || { echo "netlist.sh: xschem is not installed" >&2; exit 2; }
mkdir -p "$out" "${HOME:-/tmp}/.xschem"
for sch in "$@"; do
  cell=$(basename "$sch" .sch)
  tmp=$(mktemp -d)
  if ! PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile "$rc" --tcl 'set undo_type memory' \
        -o "$tmp" "$sch" >"$tmp/log" 2>&1 || [ ! -s "$tmp/$cell.spice" ]; then
    echo "netlist.sh: xschem could not netlist $sch" >&2; cat "$tmp/log" >&2; rm -rf "$tmp"; exit 1
  fi
  grep -q '^\*\*\.subckt' "$tmp/$cell.spice" || { echo "netlist.sh: $sch has no pins" >&2; exit 1; }
  sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$/d' \
      "$tmp/$cell.spice" > "$out/$cell.spice"
  rm -rf "$tmp"
done

#!/usr/bin/env bash
# netlist one xschem leaf cell as a .subckt for the benches and for signoff
set -euo pipefail
sch=$1
out=$2
cell=$(basename "$sch" .sch)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# xschem refuses to start without its user folder
export HOME=${HOME:-$work}
[ -n "$HOME" ] && mkdir -p "$HOME/.xschem"

xschem --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" -n -s -q -x \
  --tcl 'set undo_type memory' -o "$work" "$sch" >"$work/log" 2>&1 || { cat "$work/log" >&2; exit 1; }
[ -s "$work/$cell.spice" ] || { echo "xschem wrote no netlist for $cell" >&2; cat "$work/log" >&2; exit 1; }

# a top-level netlist comes out with its .subckt lines commented
mkdir -p "$(dirname "$out")"
sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$/d' \
  -e '/^\*\*.*sch_path/d' "$work/$cell.spice" >"$out"
grep -q "^\.subckt $cell " "$out" || { echo "no .subckt $cell in $out" >&2; exit 1; }
grep -q "^\.ends" "$out" || { echo "no .ends in $out" >&2; exit 1; }

#!/usr/bin/env bash
# reset test of the synthesised sequencer on the kit's cell models
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
netlist=${1:-$root/build/seq/honbit_seq.v}
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

for file in "$netlist" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v"; do
  [ -s "$file" ] || { echo "missing $file" >&2; exit 1; }
done

# the kit's models draw "sorry" notes on their edge paths, kept out of the log unless the build fails
if ! iverilog -g2012 -s honbit_seq_reset -o "$work/reset.vvp" "$root/benches/honbit_seq_reset.sv" \
    "$netlist" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" 2>"$work/iverilog.log"; then
  grep -v 'sorry: ifnone' "$work/iverilog.log" >&2
  exit 1
fi

vvp -n "$work/reset.vvp" | tee "$work/reset.log"
grep -q '^unknown_outputs = [0-9]' "$work/reset.log"

#!/usr/bin/env bash
# a gate netlist of honbit_seq on sg13g2_stdcell as a transistor-level subckt in the benches' port order
set -euo pipefail
netlist=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
out=$(mkdir -p "$(dirname "$2")" && cd "$(dirname "$2")" && pwd)
spice=$out/$(basename "$2")
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# abc hangs with a long TMPDIR or without TERM
export TMPDIR=/tmp TERM=${TERM:-dumb}

# blackboxes in the pin order of the kit's subckts, power pins left out
awk 'tolower($1) == ".subckt" {
  pins = ""
  for (i = 3; i <= NF; i++) if ($i != "VDD" && $i != "VSS") pins = pins (pins == "" ? "" : ", ") $i
  printf "(* blackbox *) module %s(%s); inout %s; endmodule\n", $2, pins, pins
}' "$cells/spice/sg13g2_stdcell.spice" | grep -v '(); inout ;' >"$work/cells.v"

# a placed netlist lists its ports in its own order, so a wrapper restores the benches' order
cat >"$work/ports.v" <<'VERILOG'
module honbit_seq (clk, rst_n, en, we, addr, din, done, row_sel, word_sel, wdata, start, wl, wwl, rwl, rgnd, pre, sae);
  input clk, rst_n, en, we, done;
  input [5:0] addr;
  input [3:0] din;
  output [15:0] row_sel;
  output [3:0] word_sel, wdata;
  output start, wl, wwl, rwl, rgnd, pre, sae;
  honbit_seq_cells cells (.clk(clk), .rst_n(rst_n), .en(en), .we(we), .addr(addr), .din(din), .done(done),
    .row_sel(row_sel), .word_sel(word_sel), .wdata(wdata), .start(start), .wl(wl), .wwl(wwl),
    .rwl(rwl), .rgnd(rgnd), .pre(pre), .sae(sae));
endmodule
VERILOG

# port aliases are split by buffers rather than jumpers
yosys -q -l "$work/spice.log" -p "
read_verilog $work/cells.v
read_verilog $netlist
rename honbit_seq honbit_seq_cells
read_verilog $work/ports.v
hierarchy -check -top honbit_seq
flatten
rename -hide w:*.*
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
setattr -mod -unset top honbit_seq
write_spice -pos VDD -neg VSS $work/raw.spice
"

# flatten bus bits, add the rails to the subckt and to every kit cell
sed -E -e '/^\.SUBCKT honbit_seq /,/^\.ENDS/!d' \
  -e 's/ ([0-9]+)\.([0-9]+)/ n\1_\2/g' -e 's/ ([A-Za-z_][A-Za-z0-9_]*)\.([0-9]+)/ \1\2/g' \
  -e 's/^(\.SUBCKT .*)$/\1 VDD VSS/' -e 's/^(X.*) (sg13g2_[a-z0-9_]+)$/\1 VDD VSS \2/' \
  "$work/raw.spice" >"$spice"

# the clock tree's dummy loads leave their outputs open, which get nets of their own
if grep '^X' "$spice" | awk '{for (i = 3; i <= NF; i++) if ($i ~ /_NC/) exit 1}'; then
  sed -i -E 's/^(X[^ ]+) _NC([0-9]+) /\1 open\2 /' "$spice"
else
  echo "open input in $spice" >&2
  exit 1
fi

want="clk rst_n en we $(printf 'addr%d ' {0..5})$(printf 'din%d ' {0..3})done $(printf 'row_sel%d ' {0..15})$(printf 'word_sel%d ' {0..3})$(printf 'wdata%d ' {0..3})start wl wwl rwl rgnd pre sae VDD VSS"
got=$(sed -n 's/^\.SUBCKT honbit_seq //p' "$spice")
[ "$got" = "$want" ] || { echo "port order: $got" >&2; exit 1; }
if grep -Eq '^[VR]|_NC|Vdd|Vss' "$spice" || grep '^X' "$spice" | grep -vq ' VDD VSS sg13g2_'; then echo "jumper or open pin in $spice" >&2; exit 1; fi
grep -c '^X' "$spice" | sed 's/^/cells = /'

#!/usr/bin/env bash
# synthesise honbit_seq onto sg13g2_stdcell: gate netlist and transistor-level subckt
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "${1:-build/seq}" && cd "${1:-build/seq}" && pwd)
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
lib=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# abc hangs with a long TMPDIR or without TERM
export TMPDIR=/tmp TERM=${TERM:-dumb}

# blackboxes in the pin order of the kit's subckts, power pins left out
awk 'tolower($1) == ".subckt" {
  pins = ""
  for (i = 3; i <= NF; i++) if ($i != "VDD" && $i != "VSS") pins = pins (pins == "" ? "" : ", ") $i
  printf "(* blackbox *) module %s(%s); inout %s; endmodule\n", $2, pins, pins
}' "$cells/spice/sg13g2_stdcell.spice" | grep -v '(); inout ;' >"$out/cells.v"

# rwl and sae are one net, and wwl is start: port aliases are split by buffers rather than jumpers
yosys -q -l "$out/synth.log" -p "
read_liberty -lib $lib
read_slang $root/rtl/honbit_seq.sv --top honbit_seq
synth -top honbit_seq -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
stat -liberty $lib
write_verilog -noattr $out/honbit_seq.v
design -reset
read_verilog $out/cells.v
read_verilog $out/honbit_seq.v
setattr -mod -unset top honbit_seq
write_spice -pos VDD -neg VSS $out/raw.spice
"

# flatten bus bits, add the rails to the subckt and to every kit cell
sed -E -e '/^\.SUBCKT honbit_seq/,/^\.ENDS/!d' \
  -e 's/ ([0-9]+)\.([0-9]+)/ n\1_\2/g' -e 's/ ([A-Za-z_][A-Za-z0-9_]*)\.([0-9]+)/ \1\2/g' \
  -e 's/^(\.SUBCKT .*)$/\1 VDD VSS/' -e 's/^(X.*) (sg13g2_[a-z0-9_]+)$/\1 VDD VSS \2/' \
  "$out/raw.spice" >"$out/honbit_seq.spice"

want="clk rst_n en we $(printf 'addr%d ' {0..5})$(printf 'din%d ' {0..3})done $(printf 'row_sel%d ' {0..15})$(printf 'word_sel%d ' {0..3})$(printf 'wdata%d ' {0..3})start wl wwl rwl rgnd pre sae VDD VSS"
got=$(sed -n 's/^\.SUBCKT honbit_seq //p' "$out/honbit_seq.spice")
[ "$got" = "$want" ] || { echo "port order: $got" >&2; exit 1; }
if grep -Eq '^[VR]|_NC|Vdd|Vss' "$out/honbit_seq.spice" || grep '^X' "$out/honbit_seq.spice" | grep -vq ' VDD VSS sg13g2_'; then echo "jumper or open pin in honbit_seq.spice" >&2; exit 1; fi
grep -c '^X' "$out/honbit_seq.spice" | sed 's/^/cells = /'

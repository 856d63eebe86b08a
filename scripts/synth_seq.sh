#!/usr/bin/env bash
# synthesise honbit_seq onto sg13g2_stdcell: gate netlist and transistor-level subckt
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "${1:-build/seq}" && cd "${1:-build/seq}" && pwd)
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# abc hangs with a long TMPDIR or without TERM
export TMPDIR=/tmp TERM=${TERM:-dumb}

# Yosys' own reader rather than read_slang, because only it gives the request
# latches their reset pin (read_slang folds the reset into the latch enable).
# The standby gates are mapped alone and then flattened.
yosys -q -l "$out/synth.log" -p "
read_liberty -lib $lib
read_verilog -sv $root/rtl/honbit_seq.sv
hierarchy -check -top honbit_seq
synth -top honbit_seq -flatten
dfflibmap -liberty $lib
abc -liberty $lib
setattr -mod -unset keep_hierarchy
flatten
rename -hide w:*.*
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
stat -liberty $lib
write_verilog -noattr $out/honbit_seq.v
" 2> >(grep -v 'Latch inferred' >&2)

"$root/scripts/seq_spice.sh" "$out/honbit_seq.v" "$out/honbit_seq.spice"

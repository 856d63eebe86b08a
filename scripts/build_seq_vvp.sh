#!/usr/bin/env bash
# compile honbit_seq for ngspice d_cosim, which runs it in Icarus through ivlng
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-build/seq}
mkdir -p "$out"
iverilog -g2012 -o "$out/honbit_seq.vvp" "$root/rtl/honbit_seq.sv"
echo "$(cd "$out" && pwd)/honbit_seq.vvp"

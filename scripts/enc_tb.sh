#!/usr/bin/env bash
# enc_tb: compiles tb/enc_tb.sv with the encoder RTL and the real-number model (model/) in Icarus and runs it in
# its own folder ($SIGNOFF_DIR when set, else build/enc_tb), the model's parameters from model/params_tt.txt
# (make model-params). Prints the bench's figures (failures, unknown_outputs); exits non-zero if the compiler
# or the simulator fails or a figure line is missing.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
dir="${SIGNOFF_DIR:-$root/build/enc_tb}"
mkdir -p "$dir"
cd "$dir"
began=$(date +%s)

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "enc_tb: $tool not found (Icarus Verilog)" >&2; exit 1; }
done

# the model's package first, then its blocks and the top (model/, doc/model.md), then the bench and the encoder RTL
model=("$root/model/tusfold_m_pkg.sv" $(ls "$root"/model/tusfold_m_*.sv | grep -v _pkg.sv) "$root/model/tusfold_model.sv")
params="$root/model/params_tt.txt"
[ -f "$params" ] || { echo "enc_tb: $params is missing (make model-params)" >&2; exit 1; }
iverilog -g2012 -Wall -Wno-timescale -o enc_tb.vvp -s enc_tb "$root/tb/enc_tb.sv" "${model[@]}" "$root/rtl/tusfold_encoder.sv" \
  > compile.log 2>&1 || { cat compile.log >&2; echo "enc_tb: iverilog failed" >&2; exit 1; }
vvp -n enc_tb.vvp "+params=$params" > run.log 2>&1 || { cat run.log >&2; echo "enc_tb: vvp failed" >&2; exit 1; }
cat run.log

status=0
for figure in failures unknown_outputs; do
  grep -Eq "^$figure = [0-9]+$" run.log || { echo "enc_tb: no '$figure = N' line in run.log" >&2; status=1; }
done
echo "enc_tb: $(( $(date +%s) - began )) s wall" >&2
exit $status

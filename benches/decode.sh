#!/bin/bash
# The controller's own decoder over the TDC's divider-edge sweep.
# usage: decode.sh TABLE OUTDIR K
set -euo pipefail
table=$1
out=$2
k=$3
mkdir -p "$out"

iverilog -g2012 -o "$out/decode.vvp" -s decode_table benches/decode_table.sv rtl/codelock_tdc_norm.sv
vvp -n "$out/decode.vvp" +table="$table" +k="$k" +out="$out/decoded.txt" > "$out/vvp.log"

# every word of the sweep must decode, monotonic, with no jump of a spacing or more
dropped=$(awk 'NR > 1 && $3 != 1 { n++ } END { print n + 0 }' "$out/decoded.txt")
"$MEAS" monotonic "$out/decoded.txt" --x offset_ps --y err_steps --max-jump "$k" > "$out/monotonic.txt"
fails=$(awk '$1 == "monotonic_fails" { print $3 }' "$out/monotonic.txt")
[ -n "$fails" ] || { echo "decode.sh: no monotonic_fails from meas" >&2; exit 1; }
echo "decode_dropped = $dropped"
echo "decode_max_jump_steps = $(awk '$1 == "max_jump" { print $3 }' "$out/monotonic.txt")"
echo "decode_fails = $(( fails + dropped ))"

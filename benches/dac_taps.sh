#!/bin/bash
# n-well DAC taps, monotonicity, settling and string current at one corner
set -euo pipefail
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}"
root=$(cd "$(dirname "$0")/.." && pwd)
dir=$SIGNOFF_DIR/dac_taps
mkdir -p "$dir"
bash "$root/benches/kitcells.sh" "$dir/kitcells.spice" buf_2

fail() { echo "dac_taps: $*" >&2; exit 1; }

# shared front end
# Code bits come from kit buffers on their own supply, so vsupply carries the DAC alone.
front() {
  cat <<DECK
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $dir/kitcells.spice
vsupply vdd 0 {vdd}
vbuffer vddbuf 0 {vdd}
DECK
  for i in 0 1 2 3 4 5 6 7; do
    echo "xbuf$i bit$i 0 0 vddbuf vddbuf code$i sky130_fd_sc_hd__buf_2"
  done
  cat <<DECK
xdac vdd 0 code0 code1 code2 code3 code4 code5 code6 code7 vtap codelock_dac
cload vtap 0 50f
DECK
}

# DC taps, one operating point per code
{
  echo "dac taps at every code"
  front
  for i in 0 1 2 3 4 5 6 7; do echo "vbit$i bit$i 0 dc 0"; done
  echo ".options klu"
  echo ".control"
  echo "set num_threads=1"
  echo "set numdgt=10"
  for code in $(seq 0 255); do
    for i in 0 1 2 3 4 5 6 7; do
      if (( (code >> i) & 1 )); then level=$SIGNOFF_VDD; else level=0; fi
      echo "alter vbit$i dc=$level"
    done
    echo "op"
    echo "let tap = v(vtap)"
    echo "let supply = -i(vsupply)"
    echo "echo code $code"
    echo "print tap supply"
    echo "destroy all"
  done
  echo "quit"
  echo ".endc"
  echo ".end"
} > "$dir/taps.sp"

ngspice -b "$dir/taps.sp" > "$dir/taps.log" 2> "$dir/taps.log".err && cat "$dir/taps.log".err >> "$dir/taps.log" || fail "taps run failed, see $dir/taps.log"
grep -q "failed\|^Error" "$dir/taps.log" && fail "an operating point failed, see $dir/taps.log"
awk '$1 == "code" && NF == 2 { code = $2 }
     $1 == "tap" && $2 == "=" { tap = $3 }
     $1 == "supply" && $2 == "=" && code != "" { print code, tap, $3; code = "" }' "$dir/taps.log" > "$dir/taps.raw"
[ "$(wc -l < "$dir/taps.raw")" -eq 256 ] || fail "expected 256 operating points in $dir/taps.log"
awk 'NR - 1 != $1 { exit 1 }' "$dir/taps.raw" || fail "codes out of order in $dir/taps.log"
{ echo "code vtap_v"; awk '{ print $1, $2 }' "$dir/taps.raw"; } > "$dir/taps.txt"

read -r top bottom string_ua monotonic_fails lsb < <(awk '
  $1 == 0 { top = $2; string = $3 * 1e6 }
  $1 == 255 { bottom = $2 }
  $1 > 0 && !($2 < last) { fails++ }
  { last = $2 }
  END { printf "%.9g %.9g %.6g %d %.9g\n", top, bottom, string, fails, (top - bottom) / 255 }' "$dir/taps.raw")

tap_of() { awk -v code="$1" '$1 == code { print $2 }' "$dir/taps.raw"; }

# Settling of a step from code $2 to code $3 at 2 ns and back at 62 ns, to half an LSB.
# Prints the worse of the two directions in ns. Code $3 must be above code $2.
settle() {
  local name=$1 from=$2 to=$3 edge=7 i low high level_from level_to
  while (( ((from ^ to) >> edge & 1) == 0 )); do edge=$((edge - 1)); done
  low=$(tap_of "$from"); high=$(tap_of "$to")
  {
    echo "dac settling, code $from to $to and back"
    front
    for i in 0 1 2 3 4 5 6 7; do
      if (( (from >> i) & 1 )); then level_from="{vdd}"; else level_from=0; fi
      if (( (to >> i) & 1 )); then level_to="{vdd}"; else level_to=0; fi
      echo "vbit$i bit$i 0 pwl(0 $level_from 2n $level_from 2.1n $level_to 62n $level_to 62.1n $level_from)"
    done
    cat <<DECK
.options klu
.control
set num_threads=1
tran 10p 122n 0 40p
let half = $lsb / 2
let off_to = abs(v(vtap) - $high)
let off_from = abs(v(vtap) - $low)
meas tran tcode_to when v(code$edge)=$SIGNOFF_VDD/2 rise=1
meas tran tcode_back when v(code$edge)=$SIGNOFF_VDD/2 fall=1
meas tran tlast_to when off_to=half cross=last from=2n to=61.9n
meas tran tlast_back when off_from=half cross=last from=62n to=121.9n
meas tran error_to find off_to at=61.9n
meas tran error_back find off_from at=121.9n
echo "settle \$&tcode_to \$&tcode_back \$&tlast_to \$&tlast_back \$&error_to \$&error_back \$&half"
quit
.endc
.end
DECK
  } > "$dir/$name.sp"

  ngspice -b "$dir/$name.sp" > "$dir/$name.log" 2> "$dir/$name.log".err && cat "$dir/$name.log".err >> "$dir/$name.log" || fail "$name run failed, see $dir/$name.log"
  grep -q "failed\|^Error" "$dir/$name.log" && fail "a measure failed, see $dir/$name.log"
  line=$(awk '$1 == "settle" && NF == 8' "$dir/$name.log")
  [ -n "$line" ] || fail "no settling result in $dir/$name.log"
  result=$(echo "$line" | awk '{
    for (i = 2; i <= 8; i++) if ($i !~ /^[-+0-9.eE]+$/) { print "bad"; exit }
    if ($6 >= $8 || $7 >= $8) { print "unsettled"; exit }
    to = ($4 - $2) * 1e9; back = ($5 - $3) * 1e9
    if (to <= 0 || back <= 0) { print "bad"; exit }
    printf "%.4g\n", (to > back ? to : back) }')
  case $result in unsettled|bad) fail "$name settling $result, see $dir/$name.log" ;; esac
  echo "$result"
}

# full scale, then the 1-LSB step at mid-scale where the loop sits
settle_ns=$(settle settle 0 255)
mid_settle_ns=$(settle settle_mid 127 128)

awk -v vdd="$SIGNOFF_VDD" -v top="$top" -v bottom="$bottom" -v fails="$monotonic_fails" \
    -v settle="$settle_ns" -v mid="$mid_settle_ns" -v string="$string_ua" 'BEGIN {
  printf "dac_tap_top_fwd_v = %.5f\n", vdd - top
  printf "dac_tap_bottom_fwd_v = %.5f\n", vdd - bottom
  printf "dac_tap_monotonic_fails = %d\n", fails
  printf "dac_tap_settle_ns = %s\n", settle
  printf "dac_tap_mid_settle_ns = %s\n", mid
  printf "dac_string_ua = %.3f\n", string }'

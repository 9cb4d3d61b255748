#!/bin/bash
# Divider testbench: division, p4 copy, retiming delays, hold margin, duty and power.
# usage: benches/div.sh [delay]
set -euo pipefail

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}"
root=$(pwd)
out=$SIGNOFF_DIR/div
mkdir -p "$out"
bash "$root/benches/kitcells.sh" "$out/kit.spice" buf_2

# one run of benches/div.sp: ratio N at clock frequency F (MHz) from a counter start state
run_case() {
  local name=$1 ratio=$2 mhz=$3 state=$4 k
  local dir=$out/$name
  mkdir -p "$dir"
  cp "$root/benches/div.sp" "$dir/div.sp"
  printf '.include %s\n' "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$out/kit.spice" > "$dir/div_lib.spice"
  {
    echo ".param ratio = $ratio"
    echo ".param mhz = $mhz"
    for k in 1 2 3 4 5 6 7 8 9; do
      echo ".ic v(xdut.n$k) = $([ "${state:k-1:1}" = 1 ] && echo "$SIGNOFF_VDD" || echo 0)"
    done
  } > "$dir/div_case.spice"
  ( cd "$dir" && ngspice -b div.sp > div.log 2> div.log.err ) \
    || { echo "div: ngspice failed on $name" >&2; tail -n 20 "$dir/div.log" "$dir/div.log.err" >&2; return 1; }
}

# one result of a case, failing on a missing or non-numeric value
result() {
  local value
  value=$(awk -v key="$2" '$1 == "result" && $2 == key && $3 == "=" { print $4 }' "$out/$1/div.log" | tail -n 1)
  if ! [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then
    echo "div: no $2 in $1" >&2
    return 1
  fi
  echo "$value"
}

# div after p0 and div4 after p4 at N = 16 and 640 MHz alone, for the loop model
if [ "${1:-}" = delay ]; then
  run_case n16_640 16 640 000000010
  p0=$(result n16_640 tcq_p0)
  p4=$(result n16_640 tcq_p4)
  awk -v p0="$p0" -v p4="$p4" 'BEGIN {
    printf "div_delay_ps = %.1f\ndiv4_delay_ps = %.1f\n", p0 * 1e12, p4 * 1e12 }'
  exit 0
fi
[ -z "${1:-}" ] || { echo "div: unknown mode $1" >&2; exit 2; }

# Start states of n1 to n9 are the illegal states that take longest to clear (16, 23 and 28
# clocks for N = 14, 16 and 18), so the periods measured after two output periods also check
# the start-up. 560 MHz gives the longest half-phase delay, against the counter's hold margin.
cases="n14_560:14:560:001101010 n14_640:14:640:001101010 n16_640:16:640:000000010
       n18_640:18:640:001111000 n14_850:14:850:001101010 n18_850:18:850:001111000"
fails=0
holds=""
setups=""
offsets=""
for item in $cases; do
  IFS=: read -r name ratio mhz state <<< "$item"
  run_case "$name" "$ratio" "$mhz" "$state"
  period_ps=$(awk -v f="$mhz" 'BEGIN { print 1e6 / f }')
  p1=$(result "$name" p1); p2=$(result "$name" p2)
  lag1=$(result "$name" lag1); lag2=$(result "$name" lag2); lagf=$(result "$name" lagf)
  rise=$(result "$name" hold_rise); fall=$(result "$name" hold_fall)
  bad=$(awk -v n="$ratio" -v t="$period_ps" -v p1="$p1" -v p2="$p2" \
            -v l1="$lag1" -v l2="$lag2" -v l3="$lagf" '
    function off(x) { return x < 0 ? -x : x }
    BEGIN {
      bad = off(p1 - n) > 0.1 || off(p2 - n) > 0.1
      bad = bad || off(l1 - 0.5) * t > 30 || off(l2 - 0.5) * t > 30 || off(l3 - 0.5) * t > 30
      print bad ? 1 : 0
    }')
  interp=$(result "$name" interp); same=$(result "$name" interp_same)
  read -r hold setup offset < <(awk -v a="$rise" -v b="$fall" -v t="$period_ps" -v i="$interp" -v s="$same" 'BEGIN {
    printf "%.1f %.1f %.1f\n", (a < b ? a : b) * 1e12, t - (a > b ? a : b) * 1e12, (i - s) * 1e12 - t / 16 }')
  holds="$holds $hold"; setups="$setups $setup"; offsets="$offsets $offset"
  echo "$name: periods $p1 $p2 clocks, div4 lag $lag1 $lag2 $lagf clocks," \
       "hold $hold ps, setup $setup ps, half-phase from half-way $offset ps" >&2
  fails=$((fails + bad))
done

echo "div_fails = $fails"
awk -v tcq="$(result n16_640 tcq)" -v tcq_p0="$(result n16_640 tcq_p0)" \
    -v interp="$(result n16_640 interp)" -v same="$(result n16_640 interp_same)" \
    -v skew="$(result n16_640 skew)" -v duty="$(result n16_640 duty)" -v power="$(result n16_640 power)" \
    -v holds="$holds" -v setups="$setups" -v offsets="$offsets" '
  function low(list,   n, v, k, m) { n = split(list, v, " "); m = v[1]; for (k = 2; k <= n; k++) if (v[k] < m) m = v[k]; return m }
  function far(list,   n, v, k, m) { n = split(list, v, " "); m = v[1]; for (k = 2; k <= n; k++) if (v[k] * v[k] > m * m) m = v[k]; return m }
  BEGIN {
    printf "div_tcq_ps = %.1f\n", tcq * 1e12
    printf "div_tcq_p0_ps = %.1f\n", tcq_p0 * 1e12
    printf "div_interp_ps = %.1f\n", interp * 1e12
    printf "div_interp_replica_ps = %.1f\n", same * 1e12
    printf "div4_skew_ps = %.1f\n", skew * 1e12
    printf "div_duty = %.4f\n", duty
    printf "div_power_mw = %.3f\n", power * 1e3
    printf "div_hold_ps = %.1f\n", low(holds)
    printf "div_setup_ps = %.1f\n", low(setups)
    printf "div_edge_offset_ps = %.1f\n", far(offsets)
  }'

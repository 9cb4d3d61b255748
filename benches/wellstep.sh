#!/bin/bash
# n-well forward bias through DAC code steps with the ring running (benches/wellstep.sp)
set -euo pipefail

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"
work=$SIGNOFF_DIR/wellstep
mkdir -p "$work"
here=$(cd "$(dirname "$0")" && pwd)
bash "$here/kitcells.sh" "$work/kit.spice" buf_2 inv_2

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@KITCELLS@|$work/kit.spice|" \
    -e "s|@VDD@|$vdd|" -e "s|@HALF@|$half|g" -e "s|@CORNER@|$SIGNOFF_CORNER|" -e "s|@OUT@|$work/forward.txt|" \
    "$here/wellstep.sp" > "$work/wellstep.sp"

log=$work/wellstep.log
ngspice -b "$work/wellstep.sp" > "$log" 2> "$log".err && cat "$log".err >> "$log" ||
  { echo "wellstep.sh: ngspice failed, see $log" >&2; exit 1; }

# A result must be a number and not the preset -1 that a failed measure leaves.
value() {
  local v
  v=$(awk -v n="$1" '$1 == "result" && $2 == n { print $3 }' "$log" | tail -1)
  awk -v x="$v" 'BEGIN { exit !(x ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ && x + 0 != -1) }' ||
    { echo "wellstep.sh: no valid $1 in $log" >&2; exit 1; }
  echo "$v"
}
peak0=$(value peak_code0)
peak128=$(value peak_code128)
peak192=$(value peak_code192)
level0=$(value level_code0)
level128=$(value level_code128)
level255=$(value level_code255)
period=$(value ring_period)

# The steps must start from settled, distinct levels with the ring running, or the peaks mean
# nothing.
awk -v a="$level0" -v b="$level128" -v c="$level255" -v p="$period" 'BEGIN {
  exit !(a > 0.05 && b > a + 0.05 && c > b + 0.05 && p > 0 && p < 40e-9) }' ||
  { echo "wellstep.sh: levels $level0, $level128, $level255 V or ring period $period s out of place" >&2; exit 1; }

awk -v a="$peak0" -v b="$peak128" -v c="$peak192" -v l0="$level0" -v l1="$level128" -v l2="$level255" -v p="$period" 'BEGIN {
  worst = a; if (b > worst) worst = b; if (c > worst) worst = c
  printf "well_step_fwd_v = %.5f\n", worst
  printf "well_step_fwd_from0_v = %.5f\n", a
  printf "well_step_fwd_from128_v = %.5f\n", b
  printf "well_step_fwd_from192_v = %.5f\n", c
  printf "well_step_level0_v = %.5f\n", l0
  printf "well_step_level128_v = %.5f\n", l1
  printf "well_step_level255_v = %.5f\n", l2
  printf "well_step_ring_mhz = %.2f\n", 4e-6 / p
}'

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

value() {
  awk -v name="$1" -f "$here/result_value.awk" "$log" || { echo "wellstep.sh: no valid $1 in $log" >&2; exit 1; }
}
peak0=$(value peak_code0)
peak128=$(value peak_code128)
peak192=$(value peak_code192)
level0=$(value level_code0)
level128=$(value level_code128)
level255=$(value level_code255)
period=$(value ring_period)

# The steps must start from settled, distinct levels with the ring running, and every step into
# code 255 must reach that code's level, or the peaks mean nothing. A run cut short can leave a
# peak of 0 over a window that it never reached, so the data must reach the end of the schedule.
awk -v a="$level0" -v b="$level128" -v c="$level255" -v p="$period" 'BEGIN {
  exit !(a > 0.05 && b > a + 0.05 && c > b + 0.05 && p > 0 && p < 40e-9) }' ||
  { echo "wellstep.sh: levels $level0, $level128, $level255 V or ring period $period s out of place" >&2; exit 1; }
for peak in "$peak0" "$peak128" "$peak192"; do
  awk -v x="$peak" -v top="$level255" 'BEGIN { exit !(x > top - 0.005) }' ||
    { echo "wellstep.sh: a step peak of $peak V lies below the code-255 level of $level255 V" >&2; exit 1; }
done
tail -n 1 "$work/forward.txt" | awk '{ exit !($1 >= 269e-9) }' ||
  { echo "wellstep.sh: $work/forward.txt ends before 270 ns" >&2; exit 1; }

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

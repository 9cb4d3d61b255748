#!/bin/bash
# Supply-ramp and start-up testbench: ring well against its PMOS sources while the buffer is disabled or starting
set -euo pipefail

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"
work=$SIGNOFF_DIR/ramp
mkdir -p "$work"
here=$(cd "$(dirname "$0")" && pwd)
bash "$here/kitcells.sh" "$work/kit.spice" buf_2 inv_2

vdd=$SIGNOFF_VDD
hold=1

# bias, DAC at a code, buffer and the ring as its load, inputs through kit buffers
well_circuit() {
  local code=$1 k level
  for k in 0 1 2 3 4 5 6 7; do
    level=0
    [ $(( (code >> k) & 1 )) = 1 ] && level=vdd
    echo "xcode_buf$k $level 0 0 vdd vdd code$k sky130_fd_sc_hd__buf_2"
  done
  for k in 0 1 2 3 4 5 6; do
    echo "xband_buf$k 0 0 0 vdd vdd band$k sky130_fd_sc_hd__buf_2"
  done
  cat <<EOF

xbias vdd_amp 0 en ibias bias_ok codelock_bias
xamp vdd_amp 0 en ibias bias_ok vtap vwell codelock_dac_amp
xdac vdd 0 code0 code1 code2 code3 code4 code5 code6 code7 vtap codelock_dac
xdco vdd 0 vwell en_dco band0 band1 band2 band3 band4 band5 band6 p0 p1 p2 p3 p4 p5 p6 p7 codelock_dco

* wires: tap to buffer 50 um, buffer to ring well 100 um
cw_tap vtap 0 10f
cw_well vwell 0 20f
EOF
  for k in 0 1 2 3 4 5 6 7; do
    echo "xload$k p$k 0 0 vdd vdd next$k sky130_fd_sc_hd__inv_2"
    echo "cload$k p$k 0 20f"
  done
}

# The forward bias counts once vdd has passed 0.5 V, before which no gate
# can hold anything. The supply current of buffer and bias is read over the
# last 200 ns of the hold.
write_deck() {
  local name=$1 ramp=$2 step=$3
  local deck=$work/$name.sp
  local t_valid t_end
  t_valid=$(awk -v r="$ramp" -v v="$vdd" 'BEGIN { printf "%.6g", r * 0.5 / v }')
  t_end=$(awk -v r="$ramp" -v h="$hold" 'BEGIN { printf "%.6g", r + h }')
  cat > "$deck" <<EOF
* codelock_dac_amp supply ramp, ${ramp} us ($SIGNOFF_CORNER)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $work/kit.spice

vsupply vdd 0 pwl(0 0 ${ramp}u $vdd ${t_end}u $vdd)
vsense_amp vdd vdd_amp 0

ven en_in 0 dc 0
xen_buf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xen_dco_buf en_in 0 0 vdd vdd en_dco sky130_fd_sc_hd__buf_2
EOF
  well_circuit 0 >> "$deck"
  cat >> "$deck" <<EOF

.control
set num_threads=1
option method=trap klu
tran ${step} ${t_end}u 0 ${step} uic
let forward = v(vdd) - v(vwell)
let worst = -1
let draw = -1
meas tran worst max forward from=${t_valid}u to=${t_end}u
meas tran draw avg i(vsense_amp) from=$(awk -v t="$t_end" 'BEGIN { print t - 0.2 }')u to=${t_end}u
echo "result worst \$&worst"
echo "result draw \$&draw"
.endc
.end
EOF
}

# Start-up with the supply already up: en rises at t_en with the DAC at
# code 128 or 255, and the well must come down to its tap without diving below it.
# Settling runs from en to the last time the well leaves a 3 mV band around
# the tap, and the well must be inside that band at the end.
t_en=300
t_start_end=700
write_start_deck() {
  local name=$1 code=$2
  local deck=$work/$name.sp
  cat > "$deck" <<EOF
* codelock_dac_amp start-up from en, code $code ($SIGNOFF_CORNER)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $work/kit.spice

vsupply vdd 0 pwl(0 0 100n $vdd)
vsense_amp vdd vdd_amp 0

ven en_in 0 pwl(0 0 ${t_en}n 0 ${t_en}.1n $vdd)
xen_buf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xen_dco_buf 0 0 0 vdd vdd en_dco sky130_fd_sc_hd__buf_2
EOF
  well_circuit "$code" >> "$deck"
  cat >> "$deck" <<EOF

.control
set num_threads=1
option method=trap klu
tran 20p ${t_start_end}n 0 100p uic
let forward = v(vdd) - v(vwell)
let error = abs(v(vwell) - v(vtap))
let worst = -1
let last = -1
let final = -1
meas tran worst max forward from=${t_en}n to=${t_start_end}n
meas tran last when error=0.003 cross=last from=${t_en}n
meas tran final max error from=$((t_start_end - 20))n to=${t_start_end}n
echo "result worst \$&worst"
echo "result last \$&last"
echo "result final \$&final"
.endc
.end
EOF
}

# The slow ramp has nothing faster than the ramp itself, so it takes 20 ns steps.
write_deck ramp_1us 1 1n
write_deck ramp_100us 100 20n
write_start_deck start 128
write_start_deck start_top 255

run() {
  ngspice -b "$work/$1.sp" > "$work/$1.log" 2> "$work/$1.log".err && cat "$work/$1.log".err >> "$work/$1.log"
}
# RAMP_JOBS bounds the decks that run at once on a shared machine
jobs=${RAMP_JOBS:-4}
pids=()
failed=0
for name in ramp_1us ramp_100us start start_top; do
  if [ ${#pids[@]} -ge "$jobs" ]; then
    wait "${pids[0]}" || failed=1
    pids=("${pids[@]:1}")
  fi
  run $name &
  pids+=($!)
done
for pid in "${pids[@]}"; do
  wait "$pid" || failed=1
done
[ $failed = 0 ] || { echo "ramp.sh: ngspice failed, see the logs in $work" >&2; exit 1; }

value() {
  awk -v name="$1" -f "$here/result_value.awk" "$2" || { echo "ramp.sh: no valid $1 in $2" >&2; exit 1; }
}
fast=$(value worst "$work/ramp_1us.log")
slow=$(value worst "$work/ramp_100us.log")
draw_fast=$(value draw "$work/ramp_1us.log")
draw_slow=$(value draw "$work/ramp_100us.log")
start_fwd=$(value worst "$work/start.log")
start_last=$(value last "$work/start.log")
start_final=$(value final "$work/start.log")
awk -v e="$start_final" 'BEGIN { exit !(e < 0.003) }' || { echo "ramp.sh: well still off its tap at the end of $work/start.sp" >&2; exit 1; }
top_fwd=$(value worst "$work/start_top.log")
top_final=$(value final "$work/start_top.log")
awk -v e="$top_final" 'BEGIN { exit !(e < 0.003) }' || { echo "ramp.sh: well still off its tap at the end of $work/start_top.sp" >&2; exit 1; }

awk -v a="$fast" -v b="$slow" -v c="$draw_fast" -v d="$draw_slow" -v f="$start_fwd" -v t="$start_last" -v t0="$t_en" -v g="$top_fwd" 'BEGIN {
  printf "ramp_well_fwd_max_v = %.5f\n", (a > b ? a : b)
  printf "ramp_amp_ua = %.5f\n", (c > d ? c : d) * 1e6
  printf "well_start_fwd_v = %.5f\n", f
  printf "well_start_settle_ns = %.3f\n", t * 1e9 - t0
  printf "well_start_top_fwd_v = %.5f\n", g
}'

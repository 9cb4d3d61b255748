#!/bin/bash
# n-well DAC testbench: string, buffer and bias driving the running ring's well
set -euo pipefail

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"
work=$SIGNOFF_DIR/dac
mkdir -p "$work"
here=$(cd "$(dirname "$0")" && pwd)
meas=${MEAS:-build/bin/meas}
[ -x "$meas" ] || { echo "dac.sh: no measure tool at $meas" >&2; exit 1; }
bash "$here/kitcells.sh" "$work/kit.spice" buf_2 inv_2

vdd=$SIGNOFF_VDD
# taps run from vdd*(1-0.048) at code 0 to vdd*(1-0.18) at code 255
half_lsb=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", 0.132 * v / 255 / 2 }')
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')

# schedule (ns): code 0 from the start, then 0 -> 255 -> 0 -> 128
t_up=25
t_down=$((t_up + 35))
t_mid=$((t_down + 35))
t_end=$((t_mid + 30))
window=8

# Code bit k as a PWL through the schedule, 100 ps edges
bit_wave() {
  local k=$1 out="0 0" prev=0 t code level pair
  for pair in "$t_up:255" "$t_down:0" "$t_mid:128"; do
    t=${pair%%:*}; code=${pair##*:}
    level=$(( (code >> k) & 1 ))
    if [ "$level" != "$prev" ]; then
      out="$out ${t}n $(awk -v l="$prev" -v v="$vdd" 'BEGIN { print l * v }')"
      out="$out ${t}.1n $(awk -v l="$level" -v v="$vdd" 'BEGIN { print l * v }')"
      prev=$level
    fi
  done
  echo "pwl($out)"
}

# One deck for both parts, because loading the kit's models takes about half
# a minute. Each code bit is a dc source (moved by alter for the operating
# points) in series with the schedule. The DCO runs at band 64 once its enable
# rises at 1 ns. The string, buffer and bias sit on sense sources so that
# their supply current can be read.
deck=$work/dac.sp
cat > "$deck" <<EOF
* codelock_dac_amp testbench ($SIGNOFF_CORNER)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $work/kit.spice

vsupply vdd 0 {vdd}
vsense_dac vdd vdd_dac 0
vsense_amp vdd vdd_amp 0

ven en_in 0 dc $vdd
ven_dco en_dco_in 0 pwl(0 0 1n 0 1.1n $vdd)
xen_buf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xen_dco_buf en_dco_in 0 0 vdd vdd en_dco sky130_fd_sc_hd__buf_2
EOF
for k in 0 1 2 3 4 5 6 7; do
  cat >> "$deck" <<EOF
vcode_dc$k code_in$k code_pwl$k dc 0
vcode$k code_pwl$k 0 $(bit_wave $k)
xcode_buf$k code_in$k 0 0 vdd vdd code$k sky130_fd_sc_hd__buf_2
EOF
done
for k in 0 1 2 3 4 5 6; do
  level=0
  [ $k = 6 ] && level=$vdd
  cat >> "$deck" <<EOF
vband$k band_in$k 0 dc $level
xband_buf$k band_in$k 0 0 vdd vdd band$k sky130_fd_sc_hd__buf_2
EOF
done
cat >> "$deck" <<EOF

xbias vdd_amp 0 en ibias bias_ok codelock_bias
xdac vdd_dac 0 code0 code1 code2 code3 code4 code5 code6 code7 vtap codelock_dac
xamp vdd_amp 0 en ibias bias_ok vin vwell codelock_dac_amp
xdco vdd 0 vwell en_dco band0 band1 band2 band3 band4 band5 band6 p0 p1 p2 p3 p4 p5 p6 p7 codelock_dco

* Zero-volt probe, a plain wire except in the ac analysis, where its unit ac
* voltage gives the closed-loop gain H = vwell/vin and so the loop gain H/(1-H).
vprobe vin vtap dc 0 ac 1

* wires: tap to buffer 50 um, buffer to ring well 100 um
cw_tap vtap 0 10f
cw_well vwell 0 20f
EOF
for k in 0 1 2 3 4 5 6 7; do
  cat >> "$deck" <<EOF
xload$k p$k 0 0 vdd vdd next$k sky130_fd_sc_hd__inv_2
cload$k p$k 0 20f
EOF
done

# loop gain at both end codes; the ring is still held off at the operating point
cat >> "$deck" <<EOF

.control
set num_threads=1
option method=trap klu
set wr_singlescale
set wr_vecnames
op
let okay = v(bias_ok)
echo "result bias_ok_code0 \$&okay"
ac dec 20 10 1g
let h = v(vwell)/v(vin)
let loop = h/(1-h)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let gain = -1
let unity = -1
let phase = -1000
meas ac gain find loop_db at=10
meas ac unity when loop_db=0
meas ac phase find loop_phase when loop_db=0
let margin = -1
if phase > -900
  let margin = 180 + phase
end
echo "result gain_code0 \$&gain"
echo "result unity_code0 \$&unity"
echo "result margin_code0 \$&margin"
EOF
for k in 0 1 2 3 4 5 6 7; do echo "alter vcode_dc$k dc = $vdd" >> "$deck"; done
cat >> "$deck" <<EOF
op
let okay = v(bias_ok)
echo "result bias_ok_code255 \$&okay"
ac dec 20 10 1g
let h = v(vwell)/v(vin)
let loop = h/(1-h)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let gain = -1
let unity = -1
let phase = -1000
meas ac gain find loop_db at=10
meas ac unity when loop_db=0
meas ac phase find loop_phase when loop_db=0
let margin = -1
if phase > -900
  let margin = 180 + phase
end
echo "result gain_code255 \$&gain"
echo "result unity_code255 \$&unity"
echo "result margin_code255 \$&margin"
EOF
for k in 0 1 2 3 4 5 6 7; do echo "alter vcode_dc$k dc = 0" >> "$deck"; done

# well voltage at each code, power at mid-scale, waveform for settling
cat >> "$deck" <<EOF
tran 25p ${t_end}n 0 25p
let well0 = -1
let well255 = -1
let well128 = -1
let supply = -1
let rail = -1
meas tran well0 avg v(vwell) from=$((t_up - window))n to=${t_up}n
meas tran well255 avg v(vwell) from=$((t_down - window))n to=${t_down}n
meas tran well128 avg v(vwell) from=$((t_end - window))n to=${t_end}n
meas tran rail avg v(vdd) from=$((t_end - window))n to=${t_end}n
let draw = v(vdd) * (i(vsense_dac) + i(vsense_amp))
meas tran supply avg draw from=$((t_end - window))n to=${t_end}n
echo "result well_v_code0 \$&well0"
echo "result well_v_code255 \$&well255"
echo "result well_v_code128 \$&well128"
echo "result rail \$&rail"
echo "result power_w \$&supply"
let span_lo = -1
let span_hi = -1
meas tran span_lo trig v(p0) val=$half rise=1 td=$((t_up - window))n targ v(p0) val=$half rise=5 td=$((t_up - window))n
meas tran span_hi trig v(p0) val=$half rise=1 td=$((t_down - window))n targ v(p0) val=$half rise=5 td=$((t_down - window))n
echo "result period_code0 \$&span_lo"
echo "result period_code255 \$&span_hi"
let well = v(vwell)
wrdata $work/dac_well.txt well
.endc
.end
EOF

log=$work/dac.log
ngspice -b "$deck" > "$log" 2> "$log".err && cat "$log".err >> "$log" || { echo "dac.sh: ngspice failed, see $log" >&2; exit 1; }

value() {
  awk -v name="$1" -f "$here/result_value.awk" "$log" || { echo "dac.sh: no valid $1 in $log" >&2; exit 1; }
}
well0=$(value well_v_code0)
well255=$(value well_v_code255)
well128=$(value well_v_code128)
rail=$(value rail)
power=$(value power_w)
gain0=$(value gain_code0)
gain255=$(value gain_code255)
unity0=$(value unity_code0)
unity255=$(value unity_code255)
margin0=$(value margin_code0)
margin255=$(value margin_code255)
for code in 0 255; do
  ok=$(value bias_ok_code$code)
  awk -v b="$ok" -v v="$vdd" 'BEGIN { exit !(b > v / 2) }' || { echo "dac.sh: bias_ok low at the operating point of code $code" >&2; exit 1; }
done

# Settling. The ring kicks the well every cycle (a few mV at 4x its
# frequency), which the buffer cannot follow and the ring only sees as its
# mean, so each step is judged on the mean over one ring period centred on
# each sample, with the settled mean as the final value.
settle() {
  local out
  out=$("$meas" settle "$work/dac_well.txt" --col well --t0 "$1e-9" --to "$2e-9" --mean "$3" \
    --tol "$half_lsb" --final "$4") || { echo "dac.sh: settle failed after ${1} ns" >&2; return 0; }
  awk '$1 == "settle_ns" { print $3 }' <<< "$out"
}
period0=$(value period_code0)
period255=$(value period_code255)
period0=$(awk -v s="$period0" 'BEGIN { print s / 4 }')
period255=$(awk -v s="$period255" 'BEGIN { print s / 4 }')
settle_up=$(settle "$t_up" "$t_down" "$period255" "$well255")
settle_down=$(settle "$t_down" "$t_mid" "$period0" "$well0")

# Time constant of each step's tail, from its settling to 8 LSB and to half an LSB: an
# exponential tail takes tau * ln(16) between the two bands. The slower step gives dac_tau_ns.
tail_tau() {
  local wide
  wide=$("$meas" settle "$work/dac_well.txt" --col well --t0 "$1e-9" --to "$2e-9" --mean "$3" \
    --tol "$(awk -v h="$half_lsb" 'BEGIN { print 16 * h }')" --final "$4" | awk '$1 == "settle_ns" { print $3 }') ||
    { echo "dac.sh: settle to 8 LSB failed after ${1} ns" >&2; return 0; }
  awk -v n="$5" -v w="$wide" 'BEGIN { if (n != "" && w != "" && n > w) printf "%.4f", (n - w) / log(16) }'
}
tau_up=$(tail_tau "$t_up" "$t_down" "$period255" "$well255" "$settle_up")
tau_down=$(tail_tau "$t_down" "$t_mid" "$period0" "$well0" "$settle_down")

# The other figures are still printed when settling fails; the exit status carries the failure.

awk -v r="$rail" -v w0="$well0" -v w1="$well128" -v w2="$well255" -v su="$settle_up" -v sd="$settle_down" \
    -v g0="$gain0" -v g1="$gain255" -v p="$power" -v u0="$unity0" -v u1="$unity255" \
    -v m0="$margin0" -v m1="$margin255" -v tu="$tau_up" -v td="$tau_down" 'BEGIN {
  f0 = r - w0; f1 = r - w1; f2 = r - w2
  lo = f0; if (f1 < lo) lo = f1; if (f2 < lo) lo = f2
  hi = f0; if (f1 > hi) hi = f1; if (f2 > hi) hi = f2
  printf "well_fwd_min_v = %.5f\n", lo
  printf "well_fwd_max_v = %.5f\n", hi
  printf "well_v_code0 = %.5f\n", w0
  printf "well_v_code128 = %.5f\n", w1
  printf "well_v_code255 = %.5f\n", w2
  if (su != "" && sd != "") printf "dac_settle_ns = %.3f\n", (su > sd ? su : sd)
  if (tu != "" && td != "") printf "dac_tau_ns = %.3f\ndac_tau_up_ns = %.3f\ndac_tau_down_ns = %.3f\n", (tu > td ? tu : td), tu, td
  printf "dac_loop_gain_db_code0 = %.2f\n", g0
  printf "dac_loop_gain_db_code255 = %.2f\n", g1
  printf "dac_unity_mhz_code0 = %.2f\n", u0 / 1e6
  printf "dac_unity_mhz_code255 = %.2f\n", u1 / 1e6
  printf "dac_phase_margin_deg_code0 = %.1f\n", m0
  printf "dac_phase_margin_deg_code255 = %.1f\n", m1
  printf "dac_power_mw = %.4f\n", p * 1e3
}'
[ -n "$settle_up" ] && [ -n "$settle_down" ] || { echo "dac.sh: no settling figure (up '$settle_up', down '$settle_down')" >&2; exit 1; }
[ -n "$tau_up" ] && [ -n "$tau_down" ] || { echo "dac.sh: no settling time constant (up '$tau_up', down '$tau_down')" >&2; exit 1; }

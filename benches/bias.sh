#!/bin/bash
# Bias generator testbench: start-up, output current, off current and bias_ok.
# usage: benches/bias.sh [ok]
set -euo pipefail

mode=${1:-all}
case $mode in all | ok) ;; *) echo "bias: unknown mode $mode" >&2; exit 2 ;; esac

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}"
root=$(pwd)
work=$SIGNOFF_DIR/bias
mkdir -p "$work"
cd "$work"

bash "$root/benches/kitcells.sh" kitcells.spice buf_2 inv_1

half=$(awk -v d="$SIGNOFF_VDD" 'BEGIN { print d/2 }')

# circuit SUPPLY EN: the bias generator and its loads, with the supply and en_in sources given
circuit() {
  cat <<EOF
codelock_bias testbench ($mode)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include kitcells.spice
.option method=trap

* supplies
Vcell vdd_cell 0 $1
Vlogic vdd_logic 0 $1
Vss vss 0 0

* en through a kit buffer
Vin en_in 0 $2
Xenbuf en_in vss vss vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2
Cw_en en vss 4f

Xbias vdd_cell vss en ibias bias_ok codelock_bias

* DAC buffer input: diode nfet, about 100 um of wire
Vsense ibias ibias_load 0
Xload ibias_load ibias_load vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Cw_ibias ibias vss 20f

* bias_ok load: a gate and a short wire
Xokload bias_ok vss vss vdd_logic vdd_logic ok_load sky130_fd_sc_hd__inv_1
Cw_ok bias_ok vss 5f
EOF
}

# The time to bias_ok alone: the supply up and en low at the operating point, en rising at 1 us.
if [ $mode = ok ]; then
  circuit "dc {vdd}" "pwl(0 0 1u 0 1.0002u {vdd})" > bias_ok.sp
  cat >> bias_ok.sp <<EOF
.control
set num_threads=1
tran 2n 21u 0 20n
meas tran ok_us trig v(en) val=$half rise=1 targ v(bias_ok) val=$half rise=1
meas tran ok_end find v(bias_ok) at=21u
.endc
.end
EOF
  if ! { ngspice -b bias_ok.sp > bias_ok.log 2> bias_ok.log.err && cat bias_ok.log.err >> bias_ok.log; }; then
    echo "bias: ngspice failed, see $work/bias_ok.log" >&2
    exit 1
  fi
  if grep -qi "failed\|error\|aborted" bias_ok.log; then
    grep -i "failed\|error\|aborted" bias_ok.log >&2
    echo "bias: simulation or measure failed, see $work/bias_ok.log" >&2
    exit 1
  fi
  awk -v d="$SIGNOFF_VDD" '$1 == "ok_us" && $2 == "=" { t = $3 } $1 == "ok_end" && $2 == "=" { v = $3 }
    END { if (t == "" || !(t > 0) || !(v > d / 2)) exit 1; printf "bias_ok_us = %.4f\n", t * 1e6 }' bias_ok.log ||
    { echo "bias: no time to bias_ok in $work/bias_ok.log" >&2; exit 1; }
  exit 0
fi

# The supply ramps up in 1 us with en already high (ramp start). Then en is
# low for 20 us (off current), high for 20 us (start 1, bias_ua, bias_ok_us),
# low for a short 0.2 us pulse (start 2) and low for 20 us again (start 3).
{
  circuit "pwl(0 0 1u {vdd})" "pwl(0 0 1u {vdd}
+ 20u {vdd} 20.0002u 0 40u 0 40.0002u {vdd}
+ 60u {vdd} 60.0002u 0 60.2u 0 60.2002u {vdd}
+ 80u {vdd} 80.0002u 0 100u 0 100.0002u {vdd})"
  cat <<EOF

.control
set num_threads=1
tran 2n 120u 0 20n

* Trapezoidal integration leaves a small ringing on the branch currents,
* so every current is an average over a window.
meas tran bias_ua avg i(Vsense) from=55u to=60u
meas tran off_a avg i(Vcell) from=35u to=40u
meas tran ok_us trig v(en) val=$half td=39u rise=1 targ v(bias_ok) val=$half td=39u rise=1
* bias_ok falls within 1 ns of en, so the off windows start 5 ns after the edge.
meas tran ok_off1 max v(bias_ok) from=20.005u to=40u
meas tran ok_off2 max v(bias_ok) from=60.005u to=60.2u
meas tran ok_off3 max v(bias_ok) from=80.005u to=100u
meas tran i_ramp avg i(Vsense) from=15u to=20u
meas tran i_start1 avg i(Vsense) from=55u to=60u
meas tran i_start2 avg i(Vsense) from=75u to=80u
meas tran i_start3 avg i(Vsense) from=115u to=120u
meas tran ok_ramp find v(bias_ok) at=20u
meas tran ok_start1 find v(bias_ok) at=60u
meas tran ok_start2 find v(bias_ok) at=80u
meas tran ok_start3 find v(bias_ok) at=120u

.endc
.end
EOF
} > bias.sp

if ! { ngspice -b bias.sp > bias.log 2> bias.log.err && cat bias.log.err >> bias.log; }; then
  echo "bias: ngspice failed, see $work/bias.log" >&2
  exit 1
fi
if grep -qi "failed\|error\|aborted" bias.log; then
  grep -i "failed\|error\|aborted" bias.log >&2
  echo "bias: simulation or measure failed, see $work/bias.log" >&2
  exit 1
fi

value() {
  local number
  number=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3; exit }' bias.log)
  [ -n "$number" ] || { echo "bias: no value for $1" >&2; exit 1; }
  echo "$number"
}

for name in bias_ua off_a ok_us ok_off1 ok_off2 ok_off3 \
    i_ramp i_start1 i_start2 i_start3 ok_ramp ok_start1 ok_start2 ok_start3; do
  value $name > /dev/null
done

vdd=$SIGNOFF_VDD
bias=$(value bias_ua)
off=$(value off_a)
ok_s=$(value ok_us)

ok_low=1
for name in ok_off1 ok_off2 ok_off3; do
  awk -v v="$(value $name)" -v d="$vdd" 'BEGIN { exit !(v < d/2) }' || ok_low=0
done

# A start fails when the current is below half nominal, is more than 5% away
# from the settled value of start 1, or bias_ok is not high at the check.
fails=0
for start in ramp start1 start2 start3; do
  current=$(value i_$start)
  ok=$(value ok_$start)
  awk -v i="$current" -v ref="$bias" -v ok="$ok" -v d="$vdd" 'BEGIN {
      good = (i > 5e-6) && (i > 0.95*ref) && (i < 1.05*ref) && (ok > d/2)
      exit !good }' || fails=$((fails + 1))
done

awk -v b="$bias" -v o="$off" -v t="$ok_s" 'BEGIN {
  printf "bias_ua = %.3f\n", b*1e6
  printf "bias_off_na = %.3f\n", -o*1e9
  printf "bias_ok_us = %.4f\n", t*1e6 }'
echo "bias_ok_low_when_off = $ok_low"
echo "bias_start_fails = $fails"

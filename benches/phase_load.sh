#!/bin/bash
# Capacitance that the ring's neighbours in the IP (divider, TDC, output gate and driver, and
# 50 um of wire) put on one phase, and on p0 with the divider.
# Small-signal at 100 MHz, averaged over both logic levels, at the corner.
set -euo pipefail
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}"
dir=$SIGNOFF_DIR/phase_load
mkdir -p "$dir"
vdd=$SIGNOFF_VDD

cat > "$dir/phase_load.sp" <<EOF
* Phase load of the ring's neighbours
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vdd vdd 0 $vdd
vss vss 0 0
.param level=0

* phases held at one logic state, ac on p0 and p1
vp0 p0 0 dc {level} ac 1
vp1 p1 0 dc {level} ac 1
vp2 p2 0 dc {level}
vp3 p3 0 dc {level}
vp4 p4 0 dc {$vdd - level}
vp5 p5 0 dc {$vdd - level}
vp6 p6 0 dc {$vdd - level}
vp7 p7 0 dc {$vdd - level}
vhigh high 0 $vdd

* The TDC's load on each phase: a sampler's input device (its tail node held at ground), the
* first two gates of a calibration buffer or of its dummy, and 30 um of wire, as in
* codelock_tdc. The whole TDC is left out because its latches keep the operating point from
* converging.
.subckt tdc_phase_load p vdd vss
xs t p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 m1 p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 m1 p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.365 as=0.365 pd=3.1 ps=3.1
xn2 m2 m1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.365 as=0.365 pd=3.1 ps=3.1
rt t vss 1
cw p vss 6f
.ends
xt0 p0 vdd vss tdc_phase_load
xt1 p1 vdd vss tdc_phase_load
xdiv vdd vss p0 p1 p2 p3 p4 p5 p6 p7 vss vss vss vss high div div4 h0 h1 h2 h3 h4 h5 h6 h7 codelock_div
xg0 vdd vss high p0 g0 q0 codelock_outgate
xg1 vdd vss high p1 g1 q1 codelock_outgate
xb0 vdd vss g0 out0 codelock_phase_buf
xb1 vdd vss g1 out1 codelock_phase_buf
cout0 out0 0 107.2f
cout1 out1 0 107.2f

* wire from the ring to the loads, as in codelock_analog
cw0 p0 0 10f
cw1 p1 0 10f

* The operating point at tt does not converge with the phases held at one state unless every
* node has a path to ground; 1 TOhm is far above the 40 kOhm of 40 fF at 100 MHz.
.option rshunt=1e12

.control
set num_threads=1
let sum0 = 0
let sum1 = 0
foreach level 0 $vdd
  alterparam level=\$level
  reset
  ac lin 1 100meg 100meg
  let sum0 = sum0 - imag(i(vp0)) / (2 * pi * 100e6)
  let sum1 = sum1 - imag(i(vp1)) / (2 * pi * 100e6)
end
let p0_ff = sum0 / 2 * 1e15
let phase_ff = sum1 / 2 * 1e15
echo "phase_load_ff = \$&phase_ff"
echo "phase_load_p0_ff = \$&p0_ff"
quit
.endc
.end
EOF

( cd "$dir" && ngspice -b phase_load.sp > phase_load.log 2> phase_load.log.err && cat phase_load.log.err >> phase_load.log ) \
  || { echo "phase_load.sh: ngspice failed" >&2; tail -20 "$dir/phase_load.log" >&2; exit 1; }
for name in phase_load_ff phase_load_p0_ff; do
  line=$(grep -E "^$name = [0-9.eE+-]+$" "$dir/phase_load.log") \
    || { echo "phase_load.sh: no $name" >&2; exit 1; }
  echo "$line"
done

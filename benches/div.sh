#!/bin/bash
# Divider testbench: division, p4 copy, clock-to-output, duty and power.
set -euo pipefail

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}"
root=$(pwd)
out=$SIGNOFF_DIR/div
mkdir -p "$out"
bash "$root/benches/kitcells.sh" "$out/kit.spice" clkbuf_4 buf_2

# one transient per case: ratio N at clock frequency F (MHz), counter start state
run_case() {
  local name=$1 ratio=$2 mhz=$3 state=$4
  local deck=$out/$name.sp log=$out/$name.log
  local bits=() k
  for k in 0 1 2 3 4; do bits+=( $(( (ratio >> k) & 1 )) ); done
  awk -v vdd="$SIGNOFF_VDD" -v n="$ratio" -v f="$mhz" -v state="$state" \
      -v b0="${bits[0]}" -v b1="${bits[1]}" -v b2="${bits[2]}" -v b3="${bits[3]}" -v b4="${bits[4]}" \
      -v header="$SIGNOFF_HEADER" -v netlist="$SIGNOFF_NETLIST" -v kit="$out/kit.spice" '
  BEGIN {
    period = 1e3 / f                      # ns
    settle = 2 * n * period + 0.25 * period
    stop = settle + 3.3 * n * period
    step = period / 80
    printf "* codelock_div, N = %d at %g MHz\n", n, f
    printf ".include %s\n.include %s\n.include %s\n\n", header, netlist, kit
    printf "Vdiv vdd 0 {vdd}\nVkit vkit 0 {vdd}\n\n"

    print "* complementary clocks through kit clock buffers"
    printf "Vp0 src0 0 pulse(0 {vdd} %gn 60p 60p %gn %gn)\n", period / 2, period / 2 - 0.06, period
    printf "Vp4 src4 0 pulse({vdd} 0 %gn 60p 60p %gn %gn)\n", period / 2, period / 2 - 0.06, period
    print "Xb0 src0 0 0 vkit vkit clk sky130_fd_sc_hd__clkbuf_4"
    print "Xb4 src4 0 0 vkit vkit clkb sky130_fd_sc_hd__clkbuf_4"
    print "Cw0 clk 0 10f\nCw4 clkb 0 10f\n"

    print "* ratio bits through kit buffers"
    split(b0 " " b1 " " b2 " " b3 " " b4, bit, " ")
    for (k = 0; k < 5; k++) {
      printf "Vr%d rs%d 0 %s\n", k, k, bit[k + 1] ? "{vdd}" : "0"
      printf "Xr%d rs%d 0 0 vkit vkit r%d sky130_fd_sc_hd__buf_2\n", k, k, k
    }

    print "\nXdut vdd 0 clk clkb r0 r1 r2 r3 r4 div div4 codelock_div"
    print "* TDC sampler input and wire on each output"
    print "Cdiv div 0 25f\nCdiv4 div4 0 25f\n"
    for (k = 1; k <= 9; k++)
      printf ".ic v(xdut.n%d)=%s\n", k, substr(state, k, 1) == "1" ? vdd : 0
    print ""

    print ".option method=trap"
    print ".control"
    print "set num_threads=1"
    print "save v(clk) v(clkb) v(div) v(div4) i(vdiv)"
    printf "tran %gn %gn 0 %gn\n", step / 4, stop, step
    printf "let half = %g\nlet per = %ge-9\n", vdd / 2, period

    print "* three rising div edges after two output periods"
    printf "meas tran e1 when v(div)=%g rise=1 td=%gn\n", vdd / 2, settle
    printf "meas tran e2 when v(div)=%g rise=2 td=%gn\n", vdd / 2, settle
    printf "meas tran e3 when v(div)=%g rise=3 td=%gn\n", vdd / 2, settle
    printf "meas tran c1 when v(clk)=%g rise=1 td=%gn\n", vdd / 2, settle
    printf "meas tran c4 when v(clkb)=%g rise=1 td=%gn\n", vdd / 2, settle
    print "meas tran f1 when v(div)=$&half fall=1 td=$&e1"
    print "meas tran g1 when v(div4)=$&half rise=1 td=$&e1"
    print "meas tran g2 when v(div4)=$&half rise=1 td=$&e2"
    print "meas tran h1 when v(div4)=$&half fall=1 td=$&f1"
    print "meas tran iavg avg i(vdiv) from=$&e1 to=$&e3"

    print "let p1 = (e2 - e1) / per"
    print "let p2 = (e3 - e2) / per"
    print "let lag1 = (g1 - e1) / per"
    print "let lag2 = (g2 - e2) / per"
    print "let lagf = (h1 - f1) / per"
    print "let tcq = (e1 - c1) - per * floor((e1 - c1) / per)"
    print "let tcq4 = (g1 - c4) - per * floor((g1 - c4) / per)"
    print "let duty = (f1 - e1) / (e2 - e1)"
    printf "let power = -iavg * %g\n", vdd
    print "echo \"result p1 = $&p1\""
    print "echo \"result p2 = $&p2\""
    print "echo \"result lag1 = $&lag1\""
    print "echo \"result lag2 = $&lag2\""
    print "echo \"result lagf = $&lagf\""
    print "echo \"result tcq = $&tcq\""
    print "echo \"result tcq4 = $&tcq4\""
    print "echo \"result duty = $&duty\""
    print "echo \"result power = $&power\""
    print "quit"
    print ".endc"
    print ".end"
  }' > "$deck"
  ngspice -b "$deck" > "$log" 2> "$log".err && cat "$log".err >> "$log" || { echo "div: ngspice failed on $name" >&2; return 1; }
}

# read one result of a case, failing on a missing or non-numeric value
result() {
  local value
  value=$(awk -v key="$2" '$1 == "result" && $2 == key && $3 == "=" { print $4 }' "$out/$1.log" | tail -n 1)
  if ! [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then
    echo "div: no $2 in $1" >&2
    return 1
  fi
  echo "$value"
}

# Start states of n1 to n9 are the illegal states that take longest to clear
# (16, 23 and 28 clocks for N = 14, 16 and 18), so the periods measured after
# two output periods also check the start-up.
cases="n14_640:14:640:001101010 n16_640:16:640:000000010 n18_640:18:640:001111000
       n14_850:14:850:001101010 n18_850:18:850:001111000"
fails=0
for item in $cases; do
  IFS=: read -r name ratio mhz state <<< "$item"
  run_case "$name" "$ratio" "$mhz" "$state"
  period_ps=$(awk -v f="$mhz" 'BEGIN { print 1e6 / f }')
  p1=$(result "$name" p1); p2=$(result "$name" p2)
  lag1=$(result "$name" lag1); lag2=$(result "$name" lag2); lagf=$(result "$name" lagf)
  bad=$(awk -v n="$ratio" -v t="$period_ps" -v p1="$p1" -v p2="$p2" \
            -v l1="$lag1" -v l2="$lag2" -v l3="$lagf" '
    function off(x) { return x < 0 ? -x : x }
    BEGIN {
      bad = off(p1 - n) > 0.1 || off(p2 - n) > 0.1
      bad = bad || off(l1 - 0.5) * t > 30 || off(l2 - 0.5) * t > 30 || off(l3 - 0.5) * t > 30
      print bad ? 1 : 0
    }')
  echo "$name: periods $p1 $p2 clocks, div4 lag $lag1 $lag2 $lagf clocks" >&2
  fails=$((fails + bad))
done

tcq=$(result n16_640 tcq); tcq4=$(result n16_640 tcq4)
duty=$(result n16_640 duty); power=$(result n16_640 power)
echo "div_fails = $fails"
awk -v a="$tcq" -v b="$tcq4" -v d="$duty" -v p="$power" 'BEGIN {
  printf "div_tcq_ps = %.1f\n", a * 1e12
  printf "div4_skew_ps = %.1f\n", (b - a) * 1e12
  printf "div_duty = %.4f\n", d
  printf "div_power_mw = %.3f\n", p * 1e3
}'

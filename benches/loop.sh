#!/bin/bash
# Transistor loop at the corner: operating band and K from the block benches, then two runs of
# benches/loop.sp, the first to find the divider edge and the second closed from 0.2 DCO period off.
set -euo pipefail

root=$PWD
dir=$SIGNOFF_DIR/loop
mkdir -p "$dir"
vdd=$SIGNOFF_VDD
ratio=${LOOP_RATIO:-16}
ref_period=25e-9

calc() { awk "BEGIN { printf \"%.12g\", $* }"; }

value() {
  awk -v name="$2" '$1 == name && $2 == "=" { print $3; found = 1; exit } END { exit !found }' "$1" \
    || { echo "loop.sh: $1 printed no $2" >&2; return 1; }
}

# operating band, code and gain; K from the TDC's calibration mode
bash benches/dco.sh oper > "$dir/oper.txt"
bash benches/tdc.sh cal 640 > "$dir/cal.txt"
band=$(value "$dir/oper.txt" oper_band)
code=$(value "$dir/oper.txt" oper_code)
gain=$(value "$dir/oper.txt" oper_gain_mhz_per_code)
f0=$(value "$dir/oper.txt" oper_f0_mhz)
k=$(value "$dir/cal.txt" tdc_k_mean)
cat "$dir/oper.txt" "$dir/cal.txt" | grep -E '^[a-z_0-9]+ = '

code=$(printf '%.0f' "$code")
k=$(printf '%.0f' "$k")

# controller with the presets of this corner
make -s -C rtl cosim BUILD="$dir/build" PRESET_BAND="$band" PRESET_CODE="$code" K="$k" >&2
cosim=$dir/build/cosim/codelock_cosim.vvp
[ -r "$cosim" ] || { echo "loop.sh: no $cosim" >&2; exit 1; }

bash benches/kitcells.sh "$dir/kitcells.spice" buf_2 clkbuf_4 dfxtp_1

# deck sections that repeat over bits
sections() {
  local bit i
  {
    for bit in 0 1 2 3 4; do
      if [ $(( (ratio >> bit) & 1 )) = 1 ]; then i=high; else i=low; fi
      echo "Xratio$bit $i vss vss vbench vbench ratio$bit sky130_fd_sc_hd__buf_2"
    done
  } > "$dir/ratio_buffers.inc"
  {
    for i in 0 1 2 3 4 5 6 7; do
      echo "Cload$i clk$i 0 107.2f"
    done
  } > "$dir/output_loads.inc"
  {
    for i in 0 1 2 3 4 5 6 7; do echo "Ccoarse$i coarse$i 0 3f"; done
    for i in $(seq 0 23); do echo "Cfine$i fine$i 0 3f"; done
    echo "Cdivs0 div_s0 0 3f"; echo "Cdivs1 div_s1 0 3f"; echo "Cdone done 0 3f"
  } > "$dir/tdc_loads.inc"
  bash benches/cosim_lines.sh "$cosim" "$vdd" > "$dir/cosim.inc"
}

# deck for one pass: $1 = name, $2 = reference start (s), $3 = stop time (s)
deck() {
  awk -v dir="$dir" '
    $1 == "@RATIO_BUFFERS@" { system("cat " dir "/ratio_buffers.inc"); next }
    $1 == "@OUTPUT_LOADS@"  { system("cat " dir "/output_loads.inc"); next }
    $1 == "@TDC_LOADS@"     { system("cat " dir "/tdc_loads.inc"); next }
    $1 == "@COSIM@"         { system("cat " dir "/cosim.inc"); next }
    { print }' benches/loop.sp |
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" \
      -e "s|@ROOT@|$root|g" -e "s|@KITCELLS@|$dir/kitcells.spice|" \
      -e "s|@VDD@|$vdd|g" -e "s|@HALF@|$half|g" -e "s|@TREF@|$2|" -e "s|@TSTOP@|$3|" \
      -e "s|@NAME@|$1|g" -e "s|@RATIO@|$ratio|" > "$dir/$1.sp"
}

half=$(calc "$vdd / 2")
sections

# pass 1: reference held low; divider edges and the reference buffer's delay
warm=60e-9
deck find 1 130e-9
( cd "$dir" && ngspice -b find.sp > find.log 2>&1 ) || { echo "loop.sh: find run failed" >&2; tail -20 "$dir/find.log" >&2; exit 1; }
t_div=$("$MEAS" edges "$dir/find.txt" --col 'v(xip.div)' --level "$(calc "$vdd/2")" --from "$warm" | awk 'NR == 1 { print $3 }')
[ -n "$t_div" ] || { echo "loop.sh: no divider edge after the warm-up" >&2; exit 1; }
t_buf=$(value "$dir/find.log" ref_buffer_delay)
period=$(calc "1 / ($f0 * 1e6)")
t_ref=$(calc "$t_div + 0.2 * $period - $t_buf")

# pass 2: closed loop for 24 reference cycles
t_stop=$(calc "$t_ref + 24 * $ref_period")
deck loop "$t_ref" "$t_stop"
TIMEFORMAT='%U %S'
{ time ( cd "$dir" && ngspice -b loop.sp > loop.log 2>&1 ); } 2> "$dir/cpu.txt" \
  || { echo "loop.sh: loop run failed" >&2; tail -20 "$dir/loop.log" >&2; exit 1; }
echo "cpu_s = $(awk '{ printf "%.1f", $1 + $2 }' "$dir/cpu.txt")"

"$MEAS" phase "$dir/loop.txt" --ref 'v(ref)' --div 'v(xip.div)' --level "$half" --last 10
"$MEAS" spur "$dir/loop.txt" --col 'v(xip.p0)' --level "$half" --fm 40e6 --from "$(calc "$t_stop - 10 * $ref_period")"
"$MEAS" power "$dir/loop.txt" --v 'v(vdd)' --i 'i(vip)' --from "$(calc "$t_stop - 10 * $ref_period")"
echo "start_ref_ns = $(calc "$t_ref * 1e9")"

#!/bin/bash
# Loop bench at the corner. The whole transistor loop takes over 30 minutes a corner, so two runs
# stand in its place: a settling run from 0.2 DCO period off with the ring and the divider as
# behavioural models fitted to their benches at this corner (every other block transistors), and
# ten reference cycles with every block as transistors, started in lock.
set -euo pipefail

root=$PWD
dir=$SIGNOFF_DIR/loop
mkdir -p "$dir"
vdd=$SIGNOFF_VDD
ratio=${LOOP_RATIO:-16}
ref_period=25e-9
# The supplies rise at 0.5 ns and en at 3 ns. The ring starts at tdco, as the sequencer starts it
# after bias_ok, once the well buffer has settled; every run checks that it has.
tdco=250e-9

calc() { awk "BEGIN { printf \"%.12g\", $* }"; }

value() {
  awk -v name="$2" '$1 == name && $2 == "=" { print $3; found = 1; exit } END { exit !found }' "$1" \
    || { echo "loop.sh: $1 printed no $2" >&2; return 1; }
}

fail() { echo "loop.sh: $*" >&2; exit 1; }

# the ring's real phase load, then the operating band, its gain and K at this corner
bash benches/phase_load.sh > "$dir/phase_load.txt"
PHASE_LOAD_FF=$(value "$dir/phase_load.txt" phase_load_ff)
PHASE_LOAD_P0_FF=$(value "$dir/phase_load.txt" phase_load_p0_ff)
export PHASE_LOAD_FF PHASE_LOAD_P0_FF
bash benches/dco.sh oper > "$dir/oper.txt"

# K and the stand-ins' fit at once; both need the operating band only
bash benches/tdc.sh cal 640 > "$dir/cal.txt" &
cal_pid=$!
bash benches/behav/fit.sh > "$dir/fit.txt" 2> "$dir/fit.err" &
fit_pid=$!
wait $cal_pid || fail "K calibration bench failed"
wait $fit_pid || { tail -20 "$dir/fit.err" >&2; fail "stand-in fit failed"; }
band=$(value "$dir/oper.txt" oper_band)
code=$(printf '%.0f' "$(value "$dir/oper.txt" oper_code)")
gain=$(value "$dir/oper.txt" oper_gain_mhz_per_code)
f0=$(value "$dir/oper.txt" oper_f0_mhz)
k=$(printf '%.0f' "$(value "$dir/cal.txt" tdc_k_mean)")
cat "$dir/phase_load.txt" "$dir/oper.txt" "$dir/cal.txt" | grep -E '^[a-z_0-9]+ = '

# Filter gains are scaled from their typical-corner values (0.08 MHz a code, K = 12) by the
# measured gain and K, as the calibration will do once it is built. The proportional path
# takes back about a third of an error each cycle. The integral is kept weak (zero near
# 0.1 MHz), because the code reaches the ring's frequency about a cycle and a half after the
# conversion, and KI = 34 overshot a 0.2 period start by 120% (settling run at tt).
kp=$(printf '%.0f' "$(calc "336 * 0.08 / $gain * 12 / $k")")
ki=$(printf '%.0f' "$(calc "9 * 0.08 / $gain * 12 / $k")")
echo "loop_kp = $kp"
echo "loop_ki = $ki"
make -s -C rtl cosim BUILD="$dir/build" PRESET_BAND="$band" PRESET_CODE="$code" K="$k" KP="$kp" KI="$ki" >&2
cosim=$dir/build/cosim/codelock_cosim.vvp
[ -r "$cosim" ] || fail "no $cosim"

bash benches/kitcells.sh "$dir/kitcells.spice" buf_2 clkbuf_4
half=$(calc "$vdd / 2")
period=$(calc "1 / ($f0 * 1e6)")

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
  # ngspice lower-cases the path it hands to the co-simulator, so the path is relative to the run folder
  bash benches/cosim_lines.sh build/cosim/codelock_cosim.vvp "$vdd" > "$dir/cosim.inc"
}
sections

# deck for one pass: NAME TOP REFERENCE_START STOP [CONTROLLER_LINES]
deck() {
  awk -v dir="$dir" -v cosim="${5:-cosim.inc}" '
    $1 == "@RATIO_BUFFERS@" { system("cat " dir "/ratio_buffers.inc"); next }
    $1 == "@OUTPUT_LOADS@"  { system("cat " dir "/output_loads.inc"); next }
    $1 == "@TDC_LOADS@"     { system("cat " dir "/tdc_loads.inc"); next }
    $1 == "@COSIM@"         { system("cat " dir "/" cosim); next }
    { print }' benches/loop.sp |
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" \
      -e "s|@TOP@|$2|" -e "s|@KITCELLS@|$dir/kitcells.spice|" \
      -e "s|@VDD@|$vdd|g" -e "s|@HALF@|$half|g" -e "s|@TREF@|$3|" -e "s|@TSTOP@|$4|" \
      -e "s|@TDCO@|$tdco|g" -e "s|@TDCO_END@|$(calc "$tdco + 0.3e-9")|" -e "s|@TDCO_EARLY@|$(calc "$tdco - 60e-9")|" -e "s|@TDCO_MID@|$(calc "$tdco - 30e-9")|" \
      -e "s|@NAME@|$1|g" -e "s|@RATIO@|$ratio|" > "$dir/$1.sp"
}

simulate() {
  ( cd "$dir" && ngspice -b "$1.sp" > "$1.log" 2> "$1.log".err && cat "$1.log".err >> "$1.log" ) || { echo "loop.sh: run $1 failed" >&2; tail -20 "$dir/$1.log" >&2; return 1; }
  awk '/^No. of Data Rows/ && $NF > 0 { rows = 1 } END { exit !rows }' "$dir/$1.log" \
    || { echo "loop.sh: run $1 wrote no data" >&2; return 1; }
  ! grep -q "mismatched XSPICE/co-simulator\|Unable to open input file" "$dir/$1.log" \
    || { echo "loop.sh: run $1 did not load the controller" >&2; return 1; }
}

# first rising divider edge after the warm-up, from a run with the reference held low
warm=$(calc "$tdco + 25e-9")
find_stop=$(calc "$tdco + 60e-9")
first_div() {
  "$MEAS" edges "$dir/$1.txt" --col 'v(xip.div)' --level "$half" --from "$warm" | awk 'NR == 1 { print $3 }'
}

# The well must have settled before the ring starts: its means over the two 30 ns windows
# before the start differ by under 1 mV, about one DAC step. It ripples by about 1 mV, so
# single samples would not do.
well_ready() {
  local early late
  early=$(value "$dir/$1.log" well_early) || return 1
  late=$(value "$dir/$1.log" well_late) || return 1
  value "$dir/$1.log" bias_ok_time > /dev/null || return 1
  awk -v a="$early" -v b="$late" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d < 1e-3) }' \
    || { echo "loop.sh: the well moved $(calc "($late - $early) * 1e3") mV in the 60 ns before the ring starts; start it later" >&2; return 1; }
}

# settling run: behavioural ring and divider at this corner
settle() {
  {
    awk '
      $NF == "codelock_dco" {
        $NF = "codelock_dco_behav"; print
        print "+ oper_band={dco_oper_band} band_ratio={dco_band_ratio}"
        print "+ x1={dco_x1} x2={dco_x2} x3={dco_x3} x4={dco_x4} x5={dco_x5}"
        print "+ f1={dco_f1} f2={dco_f2} f3={dco_f3} f4={dco_f4} f5={dco_f5}"
        print "+ steep_rise={dco_steep_rise} steep_fall={dco_steep_fall} rout={dco_rout} cwell={dco_cwell} idd={dco_idd}"
        next
      }
      $NF == "codelock_div" {
        $NF = "codelock_div_behav"; print
        print "+ vth={div_vth} delay_rise={div_delay_rise} delay_fall={div_delay_fall}"
        print "+ delay4_rise={div_delay4_rise} delay4_fall={div_delay4_fall} trise={div_trise} tfall={div_tfall}"
        next
      }
      # The output path only loads the ring, and the stand-in has that load in its fit. Its
      # outputs are tied down through 1 MOhm so their nodes keep a DC path.
      $1 ~ /^(xsync|xg[0-7]|xb[0-7]|Csync)$/ { next }
      $1 == ".ends" && $2 == "codelock_analog" {
        for (k = 0; k < 8; k++) printf "Rclk%d clk%d vss 1meg\n", k, k
      }
      { print }' analog/codelock_analog.spice
    echo ".include $root/benches/behav/codelock_dco_behav.spice"
    echo ".include $root/benches/behav/codelock_div_behav.spice"
    cat "$SIGNOFF_DIR/behav/params.spice"
  } > "$dir/top_settle.spice"
  grep -q codelock_dco_behav "$dir/top_settle.spice" && grep -q codelock_div_behav "$dir/top_settle.spice" \
    || { echo "loop.sh: stand-ins not placed in the settling top level" >&2; return 1; }
  deck settle_find "$dir/top_settle.spice" 1 "$find_stop"
  simulate settle_find
  well_ready settle_find
  local t_div t_buf t_ref t_stop
  t_div=$(first_div settle_find)
  [ -n "$t_div" ] || { echo "loop.sh: no divider edge in the settling find run" >&2; return 1; }
  t_buf=$(value "$dir/settle_find.log" ref_buffer_delay)
  t_ref=$(calc "$t_div + 0.2 * $period - $t_buf")
  t_stop=$(calc "$t_ref + 28.5 * $ref_period")
  deck settle "$dir/top_settle.spice" "$t_ref" "$t_stop"
  simulate settle
  {
    "$MEAS" phase "$dir/settle.txt" --ref 'v(ref)' --div 'v(xip.div)' --level "$half" --last 10
  } > "$dir/settle_figures.txt"
}

# ring frequency in a find run, from its p0 edges after the warm-up
ring_mhz() {
  "$MEAS" edges "$dir/$1.txt" --col 'v(xip.p0)' --level "$half" --from "$warm" |
    awk '{ t[NR] = $3 } END { if (NR < 10) exit 1; printf "%.4f", (NR - 1) / (t[NR] - t[1]) / 1e6 }'
}

# Transistor run: every block as transistors, the reference a quarter spacing after the
# divider edge, where the loop locks it. The ring in the IP does not run at exactly the
# bench's frequency at the preset code (its loads switch), so a first find run measures it and
# the run starts from the code that puts it at f0, as the calibration would.
transistors() {
  deck tr_probe "$root/analog/codelock_analog.spice" 1 "$find_stop"
  simulate tr_probe
  well_ready tr_probe
  local f_probe code_tr
  f_probe=$(ring_mhz tr_probe) || { echo "loop.sh: too few ring edges in the probe run" >&2; return 1; }
  code_tr=$(awk -v c="$code" -v f0="$f0" -v f="$f_probe" -v g="$gain" \
    'BEGIN { n = c + (f0 - f) / g; n = n < 0 ? 0 : n > 255 ? 255 : n; printf "%.0f", n }')
  echo "tr_probe_mhz = $f_probe" > "$dir/tr_preset.txt"
  echo "tr_preset_code = $code_tr" >> "$dir/tr_preset.txt"
  make -s -C rtl cosim BUILD="$dir/build_tr" PRESET_BAND="$band" PRESET_CODE="$code_tr" K="$k" KP="$kp" KI="$ki" >&2
  bash benches/cosim_lines.sh build_tr/cosim/codelock_cosim.vvp "$vdd" > "$dir/cosim_tr.inc"

  deck tr_find "$root/analog/codelock_analog.spice" 1 "$find_stop" cosim_tr.inc
  simulate tr_find
  well_ready tr_find
  local t_div t_buf t_ref t_stop
  t_div=$(first_div tr_find)
  [ -n "$t_div" ] || { echo "loop.sh: no divider edge in the transistor find run" >&2; return 1; }
  t_buf=$(value "$dir/tr_find.log" ref_buffer_delay)
  t_ref=$(calc "$t_div + $period / 32 - $t_buf")
  t_stop=$(calc "$t_ref + 10.5 * $ref_period")
  deck tr "$root/analog/codelock_analog.spice" "$t_ref" "$t_stop" cosim_tr.inc
  TIMEFORMAT='%U %S'
  { time simulate tr; } 2> "$dir/tr_cpu.txt"
  local from bits
  from=$(calc "$t_ref + 2.5 * $ref_period")
  bits='v(code_src7),v(code_src6),v(code_src5),v(code_src4),v(code_src3),v(code_src2),v(code_src1),v(code_src0)'
  {
    echo "tr_cpu_s = $(awk '{ printf "%.1f", $1 + $2 }' "$dir/tr_cpu.txt")"
    cat "$dir/tr_preset.txt"
    "$MEAS" count "$dir/tr.txt" --clock 'v(xip.p0)' --gate 'v(xip.div)' --level "$half" --from "$t_ref" | sed 's/^/tr_/'
    "$MEAS" word "$dir/tr.txt" --bits "$bits" --level "$half" --at "$(calc "$t_ref + 0.5 * $ref_period")" | sed 's/^word/tr_code_start/'
    "$MEAS" word "$dir/tr.txt" --bits "$bits" --level "$half" --at "$(calc "$t_ref + 3.5 * $ref_period")" | sed 's/^word/tr_code_corrected/'
    "$MEAS" spur "$dir/tr.txt" --col 'v(xip.p0)' --level "$half" --fm 40e6 --from "$from"
    "$MEAS" power "$dir/tr.txt" --v 'v(vdd)' --i 'i(vip)' --from "$from"
  } > "$dir/tr_figures.txt"
}

( settle ) > "$dir/settle.out" 2>&1 &
settle_pid=$!
( transistors ) > "$dir/tr.out" 2>&1 &
tr_pid=$!
status=0
wait $settle_pid || { echo "loop.sh: settling run failed" >&2; tail -20 "$dir/settle.out" >&2; status=1; }
wait $tr_pid || { echo "loop.sh: transistor run failed" >&2; tail -20 "$dir/tr.out" >&2; status=1; }
[ $status = 0 ] || exit 1

grep -E '^[a-z_0-9]+ = ' "$dir/fit.txt" | sed 's/^/settle_fit_/' || true
cat "$dir/settle_figures.txt" "$dir/tr_figures.txt"

# the correction must lower the code: the reference starts late, so the DCO reads fast
start_code=$(value "$dir/tr_figures.txt" tr_code_start)
corrected=$(value "$dir/tr_figures.txt" tr_code_corrected)
echo "tr_sign_ok = $([ "$corrected" -lt "$start_code" ] && echo 1 || echo 0)"
echo "tr_count_error = $(awk -v a="$(value "$dir/tr_figures.txt" tr_count_min)" -v b="$(value "$dir/tr_figures.txt" tr_count_max)" -v n="$ratio" 'BEGIN { d = n - a; if (b - n > d) d = b - n; print d }')"

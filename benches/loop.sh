#!/bin/bash
# Loop bench at the corner: the whole loop on transistors, with the controller co-simulated
#
# The co-simulation holds the whole controller (codelock_ctrl). It starts in tracking through its
# own register bus in preset mode and scales its own gains from NORM, and the loop model replays
# the run for the comparison over its first 20 cycles. LOOP_CTRL=0 co-simulates only the decoder
# and the loop filter, with gains that this script scales.
set -euo pipefail

root=$PWD
dir=$SIGNOFF_DIR/loop
mkdir -p "$dir"
vdd=$SIGNOFF_VDD
ratio=${LOOP_RATIO:-16}
whole=${LOOP_CTRL:-1}
ref_period=25e-9
# The supplies rise at 0.5 ns and en at 3 ns. The ring starts at tdco, as the sequencer starts it
# after bias_ok, once the well buffer has settled; every run checks that it has. The reference
# is placed from the first divider edge after warm.
tdco=250e-9
warm=$(awk -v t="$tdco" 'BEGIN { print t + 30e-9 }')

calc() { awk "BEGIN { printf \"%.12g\", $* }"; }

value() {
  awk -v name="$2" '$1 == name && $2 == "=" { print $3; found = 1; exit } END { exit !found }' "$1" \
    || { echo "loop.sh: $1 printed no $2" >&2; return 1; }
}

fail() { echo "loop.sh: $*" >&2; exit 1; }

# The controller's div_clk and the TDC's loads are wired to the top level by port name.
ip_ports=$(awk -v need="fine0 div" -f benches/ip_ports.awk analog/codelock_analog.spice) \
  || fail "analog/codelock_analog.spice has no codelock_analog with ports fine0 and div"

# Calibration words beside the ring's phase load and the operating band with its gain, since the
# TDC's calibration bench needs neither. The divider-edge bench runs on this calibration beside
# the transistor run further down.
# ngspice ranks in the pool of benches/codelock.sh (benches/bin/ngspice), highest first, ff above
# tt above ss within each: the transistor runs at 12 to 14, so none waits long for a slot; the
# short runs before the calibration decks (phase loads, operating band, the calibration's probe
# and divider deck) at 9 to 11; the calibration decks at 6 to 8; the divider-edge decks at 3 to
# 5, off the chain but holding the row that the transistor run is checked against. Every other
# bench's runs rank 0 or 1. The corner whose transistor run is longest calibrates first, so its
# run starts first: in the CI run of 555ae8a the transistor runs took 2686 s of CPU at ff, 2203
# at tt and 1796 at ss.
case $SIGNOFF_CORNER in
  ff) rank=2 ;;
  tt) rank=1 ;;
  *) rank=0 ;;
esac
export CODELOCK_SPICE_RANK=$((rank + 9))
cal_rank=$((rank + 6))
# A rank only orders runs that wait at once. In the CI run of 68809ea the tt and ss probes ended
# first, their decks took the slots, and ff's waited over three minutes for them. So the corner
# claims its decks' rank from the start: a process named ngspice-claim with a waiting file of
# that rank holds back every run of a lower rank in the pool (benches/bin/ngspice) until each of
# the corner's decks holds a slot. The short runs outrank every claim. (A claim held for the
# whole calibration stretched the calibration phase of the CI run of 555ae8a, and in loop
# benches at tt and ff together, 2026-12-22 03:37, it held tt's probe back while ff's ran.)
locks=${TMPDIR:-/tmp}/codelock-spice-$CODELOCK_SPICE_POOL
mkdir -p "$locks"
( exec -a ngspice-claim sleep 3600 ) &
claim=$!
: > "$locks/wait.$cal_rank.$claim"
release() { kill "$claim" 2> /dev/null || true; rm -f "$locks/wait.$cal_rank.$claim"; }
trap release EXIT
# Four D words and one word a K mode, repeated to sixteen, in three decks that each open with an
# uncounted D conversion. With no noise in the simulation the words repeat: in the CI run of
# ccd47ef every one of the sixteen D words, four K1 and four K2 words of each corner's
# calibration read the same word, so the 21 more conversions there cost about 1,000 s of CPU a
# corner and changed no table.
cal_decks=3
TDC_JOBS=$cal_decks TDC_CAL_RANK=$cal_rank TDC_CAL_SETTLE=1 TDC_CAL_D_WORDS=4 TDC_CAL_K_WORDS=1 \
  bash benches/tdc.sh cal > "$dir/cal.txt" &
cal_pid=$!
# The claim ends once the calibration's decks have started (each deck's run.log is opened
# as its wrapper starts) and no run of its rank waits but itself, or when the calibration has
# ended.
(
  started() { ls "$SIGNOFF_DIR"/tdc/cal_part*/run.log 2> /dev/null | wc -l; }
  while [ "$(started)" -lt $cal_decks ] && kill -0 "$cal_pid" 2> /dev/null; do sleep 2; done
  sleep 2
  while kill -0 "$cal_pid" 2> /dev/null; do
    waiting=0
    for f in "$locks"/wait.$cal_rank.*; do
      [ -e "$f" ] && [ "${f##*.}" != "$claim" ] && grep -qa ngspice "/proc/${f##*.}/cmdline" 2> /dev/null && waiting=1
    done
    [ $waiting = 0 ] && break
    sleep 2
  done
  release
) &
# The DAC bench gives the model its settling.
dac_pid=""
if [ "$whole" = 1 ]; then
  bash benches/dac.sh > "$dir/dac.txt" 2> "$dir/dac.err" &
  dac_pid=$!
fi
bash benches/phase_load.sh > "$dir/phase_load.txt"
PHASE_LOAD_FF=$(value "$dir/phase_load.txt" phase_load_ff)
PHASE_LOAD_P0_FF=$(value "$dir/phase_load.txt" phase_load_p0_ff)
export PHASE_LOAD_FF PHASE_LOAD_P0_FF
bash benches/dco.sh oper > "$dir/oper.txt"

# the stand-ins' fit needs the operating band only
settling=${LOOP_SETTLE:-0}
fit_pid=""
if [ "$settling" = 1 ]; then
  bash benches/behav/fit.sh > "$dir/fit.txt" 2> "$dir/fit.err" &
  fit_pid=$!
fi
wait $cal_pid || fail "TDC calibration bench failed"
release
[ -z "$dac_pid" ] || wait $dac_pid || { tail -20 "$dir/dac.err" >&2; fail "DAC bench failed"; }
[ -z "$fit_pid" ] || wait $fit_pid || { tail -20 "$dir/fit.err" >&2; fail "stand-in fit failed"; }
band=$(value "$dir/oper.txt" oper_band)
oper_code=$(printf '%.0f' "$(value "$dir/oper.txt" oper_code)")
gain=$(value "$dir/oper.txt" oper_gain_mhz_per_code)
f0=$(value "$dir/oper.txt" oper_f0_mhz)
cat "$dir/phase_load.txt" "$dir/oper.txt" "$dir/cal.txt" | grep -E '^[a-z_0-9]+ = '

# D, K and the zero octant from the calibration words, through the controller's own decoder
cal_table=$(value "$dir/cal.txt" cal_table)
[ -s "$cal_table" ] || fail "no calibration table $cal_table"
make -s -C rtl decode-table BUILD="$dir/build" >&2
vvp -n "$dir/build/rtl/decode_table.vvp" +cal +table="$cal_table" > "$dir/cal_decoded.txt" \
  || { cat "$dir/cal_decoded.txt" >&2; fail "calibration table did not decode"; }
d_cal=$(value "$dir/cal_decoded.txt" d_cal)
k_cal=$(value "$dir/cal_decoded.txt" k_cal)
zero_octant=$(value "$dir/cal_decoded.txt" zero_octant)
echo "loop_d_cal = $d_cal"
echo "loop_k_cal = $k_cal"
echo "loop_zero_octant = $zero_octant"
k=$(calc "$k_cal / 8")

# The filter starts five codes above the operating code, the DCO fast, the same sense as the
# start's phase error, and the reference is aimed at the operating code. A filter that did not
# act would then drift away from lock, where with no frequency error it would hold the start.
code_offset=5
code=$((oper_code + code_offset))
offset_mhz=$(calc "$code_offset * $gain")
[ "$code" -le 255 ] || fail "operating code $oper_code leaves no room for the preset $code_offset codes above it"

if [ "$whole" = 1 ]; then
  # The controller scales its own gains from K and the DCO gain, which NORM takes as the phase
  # drift of one code over a 40 MHz reference cycle in 2^-15 of a DCO period.
  dco_gain=$(printf '%.0f' "$(calc "$gain * 1e6 * 25e-9 * 32768")")
  [ "$dco_gain" -ge 1 ] && [ "$dco_gain" -le 255 ] || fail "DCO gain $gain MHz a code is $dco_gain in NORM units, outside 1 to 255"
  echo "loop_dco_gain = $dco_gain"

  # No carry is expected in this run, so both band steps are the filter wrapper's fixed value.
  band_step=108
  make -s -C rtl cosim-ctrl BUILD="$dir/build" RATIO="$ratio" PRESET_BAND="$band" PRESET_CODE="$code" \
    D_CAL="$d_cal" K_CAL="$k_cal" ZERO_OCTANT="$zero_octant" DCO_GAIN="$dco_gain" \
    BAND_STEP_UP="$band_step" BAND_STEP_DOWN="$band_step" >&2
  cosim_name=codelock_cosim_ctrl
  settings="RATIO=$ratio PRESET_BAND=$band PRESET_CODE=$code D_CAL=$d_cal K_CAL=$k_cal ZERO_OCTANT=$zero_octant DCO_GAIN=$dco_gain"
  # the sequencer's TRACK state, which the controller must be in at the first reference edge
  track_state=7
else
# Filter gains are scaled from their typical-corner values (0.08 MHz a code, K = 12) by the
# measured gain and K, as the calibration will do once it is built. The proportional path
# takes back about a quarter of an error each cycle. The code reaches the ring's frequency about
# a cycle and a half after the conversion, and KI = 34 overshot a 0.2 period start by 120%
# (settling run at tt). With KI = 9 (zero near 0.17 MHz) the integral had moved little more
# than a code by the held cycles, so the proportional path held the start's frequency error as
# a static phase error of 15 to 20 ps (CI run of e596ec6). KI = 18 puts the zero near 0.34 MHz,
# about a fifth of the 1.8 MHz or so that a quarter of the error a cycle gives, and the held
# offsets then came within 3 to 8 ps of the divider-edge bench's zero at tt, ss and ff (loop
# bench at the three corners, 2026-12-21 23:00, schematic).
kp=$(printf '%.0f' "$(calc "336 * 0.08 / $gain * 12 / $k")")
ki=$(printf '%.0f' "$(calc "18 * 0.08 / $gain * 12 / $k")")
frac=8
echo "loop_kp = $kp"
echo "loop_ki = $ki"
make -s -C rtl cosim BUILD="$dir/build" PRESET_BAND="$band" PRESET_CODE="$code" \
  D_CAL="$d_cal" K_CAL="$k_cal" ZERO_OCTANT="$zero_octant" KP="$kp" KI="$ki" FRAC="$frac" >&2
cosim_name=codelock_cosim
settings="PRESET_CODE=$code D_CAL=$d_cal K_CAL=$k_cal ZERO_OCTANT=$zero_octant"
fi
cosim=$dir/build/cosim/$cosim_name.vvp
[ -r "$cosim" ] || fail "no $cosim"
for setting in $settings; do
  tr ' ' '\n' < "$dir/build/cosim/$cosim_name.params" | grep -qx "$setting" \
    || fail "the controller was not built with $setting"
done

bash benches/kitcells.sh "$dir/kitcells.spice" buf_2 clkbuf_4
half=$(calc "$vdd / 2")
period=$(calc "1 / ($f0 * 1e6)")

# IP instance, from the top level's own port list
echo "xip $ip_ports codelock_analog" | fold -s -w 96 | sed '2,$s/^/+ /' > "$dir/ip.inc"

# deck sections that repeat over bits
for bit in 0 1 2 3 4; do
  if [ $(( (ratio >> bit) & 1 )) = 1 ]; then level=high; else level=low; fi
  echo "Xratio$bit $level vss vss vbench vbench ratio$bit sky130_fd_sc_hd__buf_2"
done > "$dir/ratio_buffers.inc"
for i in 0 1 2 3 4 5 6 7; do
  echo "Cload$i clk$i 0 107.2f"
done > "$dir/output_loads.inc"
echo "$ip_ports" | tr ' ' '\n' | grep -E '^(coarse[0-9]+|fine[0-9]+|div_s[01]|done)$' |
  awk '{ printf "C%s %s 0 3f\n", $1, $1 }' > "$dir/tdc_loads.inc"
# ngspice lower-cases the path it hands to the co-simulator, so the path is relative to the run folder
if [ "$whole" = 1 ]; then
  bash benches/cosim_lines.sh build/cosim/codelock_cosim_ctrl.vvp "$vdd" ctrl > "$dir/cosim.inc"
else
  bash benches/cosim_lines.sh build/cosim/codelock_cosim.vvp "$vdd" > "$dir/cosim.inc"
fi

# Reference edges, a list in reference periods (u) with each edge shifted by the given
# picoseconds. The control block sets the delay and the period (refdelay, refperiod) once it has
# found the divider edge. Each edge takes 0.012 of a period, 300 ps at 40 MHz.
# The whole controller's bus is clocked in the reference domain, so the deck gives it bus-clock
# pulses (busclk) of its own. The first burst, before the ring starts, takes the controller out
# of reset with the preset writes and lets it scale its gains, about 80 edges. The second, after
# the pause and bus_gap ns ahead of the reference source, carries the enable write and the step
# to tracking, and 0.6 ns apart its pulses fit between the divider edge and the reference at
# N = 14.
early_pulses=112
late_pulses=10
bus_spacing=0.6
bus_gap=2
bus_span=0
ctrl_vectors=""
if [ "$whole" = 1 ]; then
  bus_span=$(calc "($late_pulses * $bus_spacing + $bus_gap) * 1e-9")
  ctrl_vectors=" v(lor) v(locked)"
fi
# REFERENCE_FILE SHIFT_PS...
reference() {
  local file=$1
  shift
  awk -v vdd="$vdd" -v shifts="$*" -v whole="$whole" -v early=$early_pulses -v pulses=$late_pulses \
      -v spacing=$bus_spacing -v gap=$bus_gap 'BEGIN {
    n = split(shifts, shift, " ")
    print "Vrefdelay refdelay 0 1"
    print "Vrefperiod refperiod 0 25n"
    if (whole == 1) {
      printf "Vbusearly busearly 0 PULSE(0 %s 12n 50p 50p 0.95n 2n %d)\n", vdd, early
      printf "Bbus busclk 0 V = v(busearly) + %s * pwl((time - v(refdelay)) * 1e9, -1e12, 0", vdd
      for (k = pulses; k >= 1; k--) {
        start = -gap - k * spacing
        printf ",\n+ %.3f, 0, %.3f, 1, %.3f, 1, %.3f, 0", start, start + 0.05, start + spacing / 2, start + spacing / 2 + 0.05
      }
      printf ")\n"
    }
    printf "Bref refsrc 0 V = %s * pwl((time - v(refdelay)) / v(refperiod), -1, 0", vdd
    for (k = 1; k <= n; k++) {
      start = (k - 1) + shift[k] * 1e-12 / 25e-9
      printf ",\n+ %.6f, 0, %.6f, 1, %.6f, 1, %.6f, 0", start, start + 0.012, start + 0.5, start + 0.512
    }
    printf ")\n"
  }' > "$file"
}

# deck for one run: NAME TOP REFERENCE_FILE START_PERIODS REFERENCE_CYCLES
# The reference reaches the TDC START_PERIODS ring periods after the second divider edge past
# warm, and the run ends REFERENCE_CYCLES after it. TSTOP only bounds the run.
deck() {
  local tstop
  # The aimed reference period runs 5 to 6% over 25 ns where the IP's ring is slower than the DCO
  # bench's, so TSTOP leaves a fifth to spare. The deck ends at run_end.
  tstop=$(calc "$warm + 1.2 * (3 + $5) * $ref_period")
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" \
      -e "s|@TOP@|$2|" -e "s|@KITCELLS@|$dir/kitcells.spice|" -e "s|@IP@|$dir/ip.inc|" \
      -e "s|@REFERENCE@|$3|" -e "s|@RATIO_BUFFERS@|$dir/ratio_buffers.inc|" \
      -e "s|@OUTPUT_LOADS@|$dir/output_loads.inc|" -e "s|@TDC_LOADS@|$dir/tdc_loads.inc|" \
      -e "s|@COSIM@|$dir/cosim.inc|" \
      -e "s|@VDD@|$vdd|g" -e "s|@HALF@|$half|g" -e "s|@TSTOP@|$tstop|" -e "s|@WARM@|$warm|g" \
      -e "s|@START_PERIODS@|$4|g" -e "s|@REF_CYCLES@|$5|" -e "s|@OFFSET_MHZ@|$offset_mhz|g" \
      -e "s|@TDCO@|$tdco|g" -e "s|@TDCO_END@|$(calc "$tdco + 0.3e-9")|" -e "s|@TDCO_EARLY@|$(calc "$tdco - 60e-9")|" -e "s|@TDCO_MID@|$(calc "$tdco - 30e-9")|" \
      -e "s|@XTRTOL@|$xtrtol|" -e "s|@TMAX@|$tmax|" -e "s|@BUS_SPAN@|$bus_span|" \
      -e "s|@CTRL_VECTORS@|$ctrl_vectors|g" \
      -e "s|@NAME@|$1|g" -e "s|@RATIO@|$ratio|g" benches/loop.sp > "$dir/$1.sp"
}

simulate() {
  ( cd "$dir" && CODELOCK_SPICE_RANK=$((rank + 12)) ngspice -b "$1.sp" > "$1.log" 2> "$1.log".err && cat "$1.log".err >> "$1.log" ) || { echo "loop.sh: run $1 failed" >&2; tail -20 "$dir/$1.log" >&2; return 1; }
  ! grep -q "^loop.sp: " "$dir/$1.log" || { grep "^loop.sp: " "$dir/$1.log" >&2; return 1; }
  # The run ends at a breakpoint, so ngspice prints no row count: the data must reach run_end.
  local run_end
  run_end=$(value "$dir/$1.log" run_end) || return 1
  [ -s "$dir/$1.txt" ] || { echo "loop.sh: run $1 wrote no $1.txt" >&2; return 1; }
  tail -n 1 "$dir/$1.txt" | awk -v end="$run_end" '{ exit !($1 >= end * (1 - 1e-9)) }' \
    || { echo "loop.sh: run $1 ended before $run_end s" >&2; return 1; }
  ! grep -q "mismatched XSPICE/co-simulator\|Unable to open input file" "$dir/$1.log" \
    || { echo "loop.sh: run $1 did not load the controller" >&2; return 1; }
  local name
  for name in bias_ok_time well_early well_late ref_buffer_delay div_first p0_launch ring_period ref_first ref_period aim_ppm aim_drift; do
    value "$dir/$1.log" $name > /dev/null || return 1
  done
}

# power-up figures of a run, with PREFIX
power_up() {
  echo "${2}well_moved_mv = $(calc "$(value "$dir/$1.log" well_moved_v) * 1e3")"
  echo "${2}bias_ok_ns = $(calc "$(value "$dir/$1.log" bias_ok_time) * 1e9")"
  echo "${2}ring_mhz = $(calc "1e-6 / $(value "$dir/$1.log" ring_period)")"
  echo "${2}div_delay_ps = $(calc "$(value "$dir/$1.log" div_delay) * 1e12")"
}

# settling run: behavioural ring and divider at this corner
settle() {
  {
    # continuation lines joined, so every instance is one line
    awk '/^\+/ { sub(/^\+/, ""); line = line " " $0; next } { if (NR > 1) print line; line = $0 } END { print line }' \
      analog/codelock_analog.spice |
    awk '
      $NF == "codelock_dco" {
        $NF = "codelock_dco_behav"; print
        print "+ oper_band={dco_oper_band} band_ratio={dco_band_ratio}"
        print "+ x1={dco_x1} x2={dco_x2} x3={dco_x3} x4={dco_x4} x5={dco_x5}"
        print "+ f1={dco_f1} f2={dco_f2} f3={dco_f3} f4={dco_f4} f5={dco_f5}"
        print "+ steep_rise={dco_steep_rise} steep_fall={dco_steep_fall} rout={dco_rout} cwell={dco_cwell} idd={dco_idd}"
        print "+ well_area={dco_well_area} well_perim={dco_well_perim}"
        print "+ lag1={dco_lag1} lag2={dco_lag2} lag3={dco_lag3} lag4={dco_lag4} lag5={dco_lag5} lag6={dco_lag6} lag7={dco_lag7}"
        next
      }
      # The stand-in takes all eight phases whichever the transistor divider uses, and its
      # pin capacitances stand for the load of the divider on the ring.
      $NF == "codelock_div" {
        print $1, "vdd vss p0 p1 p2 p3 p4 p5 p6 p7 ratio0 ratio1 ratio2 ratio3 ratio4 div div4 codelock_div_behav"
        print "+ vth={div_vth} delay_rise={div_delay_rise} delay_fall={div_delay_fall}"
        print "+ delay4_rise={div_delay4_rise} delay4_fall={div_delay4_fall} trise={div_trise} tfall={div_tfall}"
        print "+ c0={div_c0} c1={div_c1} c2={div_c2} c3={div_c3} c4={div_c4} c5={div_c5} c6={div_c6} c7={div_c7}"
        next
      }
      # The output path only loads the ring, and the stand-in has that load in its fit. Its
      # outputs are tied down through 1 MOhm so their nodes keep a DC path.
      $1 ~ /^(xsync|xg[0-7]|xb[0-7]|Csync)$/ { next }
      $1 == ".ends" && $2 == "codelock_analog" {
        for (k = 0; k < 8; k++) printf "Rclk%d clk%d vss 1meg\n", k, k
      }
      { print }'
    echo ".include $root/benches/behav/codelock_dco_behav.spice"
    echo ".include $root/benches/behav/codelock_div_behav.spice"
    cat "$SIGNOFF_DIR/behav/params.spice"
  } > "$dir/top_settle.spice"
  grep -q codelock_dco_behav "$dir/top_settle.spice" && grep -q codelock_div_behav "$dir/top_settle.spice" \
    || { echo "loop.sh: stand-ins not placed in the settling top level" >&2; return 1; }
  reference "$dir/ref_settle.inc" $(for n in $(seq 0 30); do echo 0; done)
  deck settle "$dir/top_settle.spice" "$dir/ref_settle.inc" 0.2 20.5
  TIMEFORMAT='%R %U %S'
  { time simulate settle; } 2> "$dir/settle_time.txt"
  {
    power_up settle settle_
    awk '{ printf "settle_wall_s = %.1f\nsettle_cpu_s = %.1f\n", $1, $2 + $3 }' "$dir/settle_time.txt"
    "$MEAS" phase "$dir/settle.txt" --ref 'v(ref)' --div 'v(div)' --level "$half" --last 10 | sed "s/^/settle_/"
  } > "$dir/settle_figures.txt"
}

# Transistor run: every block as transistors from the preset code. The reference is placed 0.2
# ring period after the next divider edge, which the vernier's stop follows, so the decoded
# error is zero there once D is calibrated. Its period is aimed at the operating code, so the run
# starts with a frequency error as well as the phase error. The ring in the IP does not run at
# exactly the DCO bench's frequency at a code, because its loads switch, and the aim takes the
# ring period that the run measures at the preset. The loop settles for ten cycles and holds for
# ten, which give the lock figures, and the reference then steps a quarter spacing late and on the
# next edge back. The stepped word's code reaches the ring only over the cycle after that edge,
# so the error change at the second step is the reference's own. The weak integral of the first
# loop left a tail of about 70 ps after eight cycles at tt, so eight cycles of settling were too
# few.
start_periods=0.2
step_late=20
step_back=21
cycles=22.5
# Every corner runs the whole form unless LOOP_LOCK_CORNERS leaves it out. A corner left out runs
# the short form: ten cycles started at the lock point with the step at edge 4 and back at edge
# 7, without the lock figures.
lock_form=0
case " ${LOOP_LOCK_CORNERS:-tt ss ff} " in
  *" $SIGNOFF_CORNER "*) lock_form=1 ;;
esac
if [ $lock_form = 0 ]; then
  start_periods=0
  step_late=4
  step_back=7
  cycles=10.5
fi
xtrtol=${LOOP_XTRTOL:-7}
tmax=${LOOP_TMAX:-1e-9}
transistors() {
  local quarter shifts n
  quarter=$(calc "$period / 32 * 1e12")
  shifts=$(for n in $(seq 0 $((step_back + 3))); do
    if [ "$n" -ge $step_late ] && [ "$n" -lt $step_back ]; then echo "$quarter"; else echo 0; fi
  done)
  echo $shifts > "$dir/tr_shifts.txt"
  reference "$dir/ref_tr.inc" $shifts
  deck tr "$root/analog/codelock_analog.spice" "$dir/ref_tr.inc" $start_periods $cycles
  TIMEFORMAT='%R %U %S'
  { time simulate tr; } 2> "$dir/tr_time.txt"

  # CPU seconds, time points and iterations at each stop of the run
  awk '
    $1 == "profile" { label = $2 ($3 == "" ? "" : "_" $3) }
    /^Total analysis time/ { cpu = $NF }
    /^Transient timepoints/ { points = $NF }
    /^Transient iterations =/ { if (label != "") print label, cpu, points, $NF; label = "" }' \
    "$dir/tr.log" > "$dir/tr_profile.txt"

  # The whole controller prints, at the first reference edge, the GAIN register that it computed
  # in preset mode, the settings it holds, its state, the register writes it took and whether its
  # own band and code reach the DCO.
  if [ "$whole" = 1 ]; then
    local gain_word writes state name want
    gain_word=$(value "$dir/tr.log" cosim_gain) || return 1
    writes=$(value "$dir/tr.log" cosim_writes) || return 1
    state=$(value "$dir/tr.log" cosim_state) || return 1
    [ "$writes" = 6 ] || { echo "loop.sh: the controller took $writes of the 6 register writes before the reference" >&2; return 1; }
    [ "$state" = "$track_state" ] || { echo "loop.sh: the controller is in state $state at the first reference edge, not tracking ($track_state)" >&2; return 1; }
    for name in d_cal:$d_cal k_cal:$k_cal zero_octant:$zero_octant dco_gain:$dco_gain step_up:$band_step \
        step_down:$band_step band:$band code:$code; do
      want=$(value "$dir/tr.log" "cosim_${name%%:*}") || return 1
      [ "$want" = "${name#*:}" ] || { echo "loop.sh: the controller holds ${name%%:*} $want, not ${name#*:}" >&2; return 1; }
    done
    [ "$(value "$dir/tr.log" cosim_holding)" = 1 ] \
      || { echo "loop.sh: the DCO still took the wrapper's preset band and code at the first reference edge" >&2; return 1; }
    read -r kp ki < <(awk -v word="$gain_word" -f benches/gain_word.awk)
    [ "$kp" -gt 0 ] && [ "$ki" -gt 0 ] || { echo "loop.sh: GAIN $gain_word gives KP $kp and KI $ki" >&2; return 1; }
  fi

  local t_ref t_end bits ref_period last_edge
  t_ref=$(value "$dir/tr.log" ref_first)
  ref_period=$(value "$dir/tr.log" ref_period)
  t_end=$(calc "$t_ref + $cycles * $ref_period")
  bits='v(code_src7),v(code_src6),v(code_src5),v(code_src4),v(code_src3),v(code_src2),v(code_src1),v(code_src0)'

  # per reference edge: the edge, the nearest divider edge, and the code that its word set,
  # which the filter loads on the next rising reference edge
  last_edge=$(awk -v c=$cycles 'BEGIN { print int(c - 0.5) - 1 }')
  "$MEAS" edges "$dir/tr.txt" --col 'v(ref)' --level "$half" --from "$(calc "$t_ref - 1e-9")" | awk '{ print $3 }' > "$dir/tr_ref_edges.txt"
  "$MEAS" edges "$dir/tr.txt" --col 'v(div)' --level "$half" --from "$(calc "$t_ref - 12e-9")" | awk '{ print $3 }' > "$dir/tr_div_edges.txt"
  [ "$(wc -l < "$dir/tr_ref_edges.txt")" -gt "$last_edge" ] || { echo "loop.sh: fewer than $((last_edge + 1)) reference edges in the transistor run" >&2; return 1; }
  # The whole controller's lor pin goes in a fifth column.
  local flag_bits='v(valid),v(inside)'
  [ "$whole" = 0 ] || flag_bits='v(valid),v(inside),v(lor)'
  : > "$dir/tr_cycles.txt"
  local edge t_code word flags
  for edge in $(seq 0 "$last_edge"); do
    t_code=$(calc "$t_ref + ($edge + 1) * $ref_period + 5e-9")
    word=$("$MEAS" word "$dir/tr.txt" --bits "$bits" --level "$half" --at "$t_code" | awk '$1 == "word" { print $3 }')
    flags=$("$MEAS" word "$dir/tr.txt" --bits "$flag_bits" --level "$half" --at "$t_code" | awk '$1 == "word" { print $3 }')
    [ -n "$word" ] && [ -n "$flags" ] || { echo "loop.sh: no code after reference edge $edge" >&2; return 1; }
    if [ "$whole" = 1 ]; then
      echo "$edge $word $(( (flags >> 2) & 1 )) $(( (flags >> 1) & 1 )) $(( flags & 1 ))" >> "$dir/tr_cycles.txt"
    else
      echo "$edge $word $(( flags >> 1 )) $(( flags & 1 ))" >> "$dir/tr_cycles.txt"
    fi
  done
  awk -v ref_file="$dir/tr_ref_edges.txt" -v div_file="$dir/tr_div_edges.txt" '
    BEGIN {
      while ((getline t < ref_file) > 0) ref[nr++] = t
      while ((getline t < div_file) > 0) div[nd++] = t
    }
    {
      best = -1
      for (j = 0; j < nd; j++) if (best < 0 || (div[j] - ref[$1]) ^ 2 < (div[best] - ref[$1]) ^ 2) best = j
      printf "%d %d %.3f %d %d\n", $1, $2, (ref[$1] - div[best]) * 1e12, $3, $4
    }' "$dir/tr_cycles.txt" > "$dir/tr_errors.txt"

  # Lock figures from the edges before the step: the start error, and the worst error over the
  # last ten of them.
  awk -v end="$(calc "$t_ref + ($step_late - 0.5) * $ref_period")" 'NR == 1 || $1 < end' "$dir/tr.txt" > "$dir/tr_settle.txt"
  if [ $lock_form = 1 ]; then
    "$MEAS" phase "$dir/tr_settle.txt" --ref 'v(ref)' --div 'v(div)' --level "$half" --last 10 > "$dir/tr_lock.txt"
    [ "$(value "$dir/tr_lock.txt" ref_edges)" = "$step_late" ] \
      || { echo "loop.sh: the lock figures take $(value "$dir/tr_lock.txt" ref_edges) reference edges, not $step_late" >&2; return 1; }

    # Every held word must be valid with its fine count inside the vernier. The held offset is
    # the mean of the reference against the divider edge at the TDC's pins, positive when the
    # reference is late, as the divider-edge bench gives its lock offset.
    awk -v first=$((step_late - 10)) -v last=$((step_late - 1)) '
      $1 >= first && $1 <= last { n++; sum += $3; if ($4 != 1 || $5 != 1) bad++ }
      END {
        if (n != 10) { print "loop.sh: " n " held words, not 10" > "/dev/stderr"; exit 1 }
        printf "tr_held_bad_words = %d\ntr_held_offset_ps = %.1f\n", bad, sum / n
      }' "$dir/tr_errors.txt" >> "$dir/tr_lock.txt" || return 1
  else
    : > "$dir/tr_lock.txt"
  fi

  # Each step's correction against the proportional path: the code change over the stepped
  # edge against KP times the change of the error there, both measured from the edges. The
  # integral adds KI / KP of it, about 3% with the bench's gains and 3/64 as the controller
  # scales them. The controller's KP is in 2^-16 code per eighth, 2^-13 per step.
  [ "$whole" = 0 ] || frac=13
  local checks
  checks=$(awk -v late=$step_late -v back=$step_back -v kp="$kp" -v frac="$frac" -v k="$k" -v period="$period" '
    { code[$1] = $2; error[$1] = $3 }
    END {
      step_ps = period * 1e12 / (8 * k)
      ok = 1
      split("late early", side, " ")
      split(late " " back, at, " ")
      for (s = 1; s <= 2; s++) {
        n = at[s]
        change = error[n] - error[n - 1]
        want = -kp * change / step_ps / 2 ^ frac
        got = code[n] - code[n - 1]
        ratio = want != 0 ? got / want : 0
        printf "tr_%s_error_change_ps = %.1f\n", side[s], change
        printf "tr_%s_code_change = %d\n", side[s], got
        printf "tr_%s_code_expected = %.2f\n", side[s], want
        printf "tr_%s_ratio = %.3f\n", side[s], ratio
        if ((s == 1 && change <= 0) || (s == 2 && change >= 0) || ratio < 0.5 || ratio > 2) ok = 0
      }
      printf "tr_sign_ok = %d\n", ok
    }' "$dir/tr_errors.txt")

  # The spur and power are taken over the longest stretch of reference cycles in which the code
  # stays within one step, at least two cycles, because a moving code is no locked spectrum.
  local window from to
  window=$(awk '
    { code[NR - 1] = $2 }
    END {
      best = 0
      for (a = 0; a < NR; a++) {
        low = code[a]; high = code[a]
        for (b = a; b < NR - 1; b++) {
          if (code[b] < low) low = code[b]
          if (code[b] > high) high = code[b]
          if (high - low > 1) break
          if (b - a + 1 > best) { best = b - a + 1; first = a }
        }
      }
      if (best >= 2) print first, best
    }' "$dir/tr_cycles.txt")
  [ -n "$window" ] || { echo "loop.sh: no two reference cycles in which the code stays within one step" >&2; return 1; }
  read -r window_first window_cycles <<< "$window"
  from=$(calc "$t_ref + ($window_first + 1) * $ref_period")
  # two ring periods more, so the edges span two whole periods of the reference
  to=$(calc "$from + $window_cycles * $ref_period + 2 * $period")
  {
    power_up tr tr_
    awk '{ printf "tr_wall_s = %.1f\ntr_cpu_s = %.1f\n", $1, $2 + $3 }' "$dir/tr_time.txt"
    echo "tr_oper_code = $oper_code"
    echo "tr_preset_code = $code"
    if [ "$whole" = 1 ]; then
      echo "tr_kp = $kp"
      echo "tr_ki = $ki"
      awk '$5 == 1 { n++ } END { printf "tr_lor_edges = %d\n", n }' "$dir/tr_cycles.txt"
    fi
    echo "tr_ref_period_ns = $(calc "$ref_period * 1e9")"
    echo "tr_aim_error_ppm = $(calc "$(value "$dir/tr.log" aim_ppm)")"
    echo "tr_aim_drift_ps = $(calc "$(value "$dir/tr.log" aim_drift) * 1e12")"
    cat "$dir/tr_lock.txt"
    awk '$1 == "warm" { printf "tr_warm_cpu_s = %.1f\n", $2 }
      $1 ~ /^cycle_/ { n++; cpu = $2 - last; sum += cpu; if (cpu > worst) worst = cpu }
      { last = $2 }
      END { printf "tr_cycle_cpu_worst_s = %.1f\ntr_cycle_cpu_mean_s = %.1f\n", worst, sum / n }' "$dir/tr_profile.txt"
    awk '{ printf "tr_code_%d = %d\ntr_err_%d_ps = %.1f\ntr_word_%d_valid = %d\ntr_word_%d_inside = %d\n", $1, $2, $1, $3, $1, $4, $1, $5 }' \
      "$dir/tr_errors.txt"
    echo "$checks"
    echo "tr_settled_first_cycle = $window_first"
    echo "tr_settled_cycles = $window_cycles"
    "$MEAS" count "$dir/tr.txt" --clock 'v(xip.p0)' --gate 'v(div)' --level "$half" --from "$t_ref" --to "$t_end" | sed 's/^/tr_/'
    "$MEAS" spur "$dir/tr.txt" --col 'v(xip.p0)' --level "$half" --fm 40e6 --from "$from" --to "$to"
    "$MEAS" power "$dir/tr.txt" --v 'v(vdd)' --i 'i(vip)' --from "$from" --to "$to"
  } > "$dir/tr_figures.txt"
}

# The divider-edge bench on this calibration: its sweep rows and the lock offset that the held
# offset is checked against. In the CI run of 555ae8a its decks queued niced behind the block
# benches and ended last at ss and ff, after the transistor runs.
decode_run() {
  CODELOCK_SPICE_RANK=$((rank + 3)) DECODE_D_CAL=$d_cal DECODE_K_CAL=$k_cal DECODE_ZERO_OCTANT=$zero_octant \
    bash benches/decode.sh
}

# The model replays the transistor run from the same preset band, code, D, K, zero octant and
# DCO gain, on a parameter file written from this run's own measurements, and its per-cycle error
# is compared with the transistor run's over the first 20 cycles from the start.
model_compare() {
  local model=$root/build/bin/codelock_model params=$dir/model_params.txt
  [ -x "$model" ] || { echo "loop.sh: no model at $model (make model)" >&2; return 1; }

  local ring_period ref_period t_ref step_ps unity tau done_ns start_ns
  ring_period=$(value "$dir/tr.log" ring_period) || return 1
  ref_period=$(value "$dir/tr.log" ref_period) || return 1
  t_ref=$(value "$dir/tr.log" ref_first) || return 1
  step_ps=$(calc "1e6 / (${CAL_MHZ:-640} * $k_cal)")

  # The loop's code steps are a few LSB, so the well follows the buffer's small-signal response:
  # its time constant comes from the unity-gain frequency at the preset code, not from the
  # full-scale settling, which includes slewing.
  local unity_low unity_high dac_settle div_delay bias_ok_time
  unity_low=$(value "$dir/dac.txt" dac_unity_mhz_code0) || return 1
  unity_high=$(value "$dir/dac.txt" dac_unity_mhz_code255) || return 1
  dac_settle=$(value "$dir/dac.txt" dac_settle_ns) || return 1
  div_delay=$(value "$dir/tr.log" div_delay) || return 1
  # div4 after the p4 edge that launches it, at the run's first divider edge, as the divider
  # bench measures it
  local div_first div4_first div4_delay
  div_first=$(value "$dir/tr.log" div_first) || return 1
  div4_first=$("$MEAS" edges "$dir/tr.txt" --col 'v(xip.div4)' --level "$half" --from "$div_first" | awk 'NR == 1 { print $3 }')
  div4_delay=$("$MEAS" edges "$dir/tr.txt" --col 'v(xip.p4)' --level "$half" --from "$(calc "$div_first - 2e-9")" --to "$div4_first" |
    awk -v t="$div4_first" '{ last = $3 } END { if (last == "") exit 1; printf "%.4e", t - last }') \
    || { echo "loop.sh: no p4 edge before div4's first rise in the transistor run" >&2; return 1; }
  bias_ok_time=$(value "$dir/tr.log" bias_ok_time) || return 1
  unity=$(calc "$unity_low + ($unity_high - $unity_low) * $code / 255")
  tau=$(calc "1e3 / (2 * 3.14159265 * $unity)")

  # done after each reference edge at the TDC's pins, the latest of the run
  "$MEAS" edges "$dir/tr.txt" --col 'v(done)' --level "$half" --from "$t_ref" | awk '{ print $3 }' > "$dir/tr_done_edges.txt"
  done_ns=$(awk -v ref_file="$dir/tr_ref_edges.txt" '
    BEGIN { while ((getline t < ref_file) > 0) ref[n++] = t }
    { done[m++] = $1 }
    END {
      for (k = 0; k < n; k++) {
        for (j = 0; j < m && done[j] <= ref[k]; j++) ;
        if (j < m && (k + 1 == n || done[j] < ref[k + 1])) { d = done[j] - ref[k]; if (d > worst) worst = d; found++ }
      }
      if (found < n - 1) exit 1
      printf "%.3f", worst * 1e9
    }' "$dir/tr_done_edges.txt") || { echo "loop.sh: reference edges without done in the transistor run" >&2; return 1; }

  # ring start in the 40 ns after en
  start_ns=$("$MEAS" edges "$dir/tr.txt" --col 'v(xip.p0)' --level "$half" --from "$tdco" --to "$(calc "$tdco + 40e-9")" |
    awk '{ print $3 }' | awk -v en="$tdco" -f benches/ring_start.awk | awk '{ print $1 }') &&
    [ -n "$start_ns" ] || { echo "loop.sh: no steady ring start in the transistor run" >&2; return 1; }

  {
    echo "# Loop bench at $SIGNOFF_CORNER, from this run: the operating band at five codes (DCO bench),"
    echo "# D, K and the zero octant from the calibration words, the DAC bench, and the transistor run's"
    echo "# divider delay, bias_ok, done and ring start. The D word holds the stop path's delay and the"
    echo "# vernier's offset together, so D carries both and the offset is zero. The late start, which"
    echo "# stops a word whose reference comes far ahead of div, is not measured here: the design's"
    echo "# 1.2 ns stands for it, and the bench replays the run again with 0.6 and 2.4 ns and fails"
    echo "# where the table moves."
    echo "corner = $SIGNOFF_CORNER"
    echo "vdd = $vdd"
    echo "ref_mhz = 40"
    echo "tdc_stages = 40"
    echo "tdc_step_ps = $(calc "$step_ps")"
    echo "tdc_offset_steps = 0"
    echo "tdc_d_ps = $(calc "$d_cal / 8 * $step_ps")"
    echo "tdc_early_ns = 1.2"
    echo "tdc_done_ns = $done_ns"
    echo "div_delay_ps = $(calc "$div_delay * 1e12")"
    echo "div4_delay_ps = $(calc "$div4_delay * 1e12")"
    echo "dac_tau_ns = $tau"
    echo "dac_settle_ns = $dac_settle"
    echo "bias_ok_us = $(calc "($bias_ok_time - 3.15e-9) * 1e6")"
    echo "dco_start_ns = $start_ns"
    awk '$1 == "CODE" { printf "band %d %d %.4f\n", $2, $3, $5 }' "$SIGNOFF_DIR/dco/oper_codes.txt"
  } > "$params"
  [ "$(grep -c '^band ' "$params")" = 5 ] || { echo "loop.sh: $params has no five band lines" >&2; return 1; }

  local rows early
  rows=$(wc -l < "$dir/tr_errors.txt")
  # replay PARAMS OUT: the run's start through the model
  replay() {
    "$model" replay "$1" --ratio "$ratio" --band "$band" --code "$code" \
      --ref-period-ns "$(calc "$ref_period * 1e9")" --start-ps "$(calc "$start_periods * $ring_period * 1e12")" \
      --shifts-ps "$(cat "$dir/tr_shifts.txt")" --cycles "$rows" --k "$k_cal" --d "$d_cal" \
      --zero-octant "$zero_octant" --dco-gain "$dco_gain" --ring-period-ps "$(calc "$ring_period * 1e12")" \
      > "$2" 2> "$dir/model.err" \
      || { echo "loop.sh: model replay failed" >&2; cat "$dir/model.err" >&2; return 1; }
  }
  replay "$params" "$dir/model_errors.txt" || return 1
  for early in 0.6 2.4; do
    sed "s/^tdc_early_ns = .*/tdc_early_ns = $early/" "$params" > "$dir/model_params_early$early.txt"
    replay "$dir/model_params_early$early.txt" "$dir/model_errors_early$early.txt" || return 1
    cmp -s "$dir/model_errors.txt" "$dir/model_errors_early$early.txt" ||
      { echo "loop.sh: the replay moves with the unmeasured late start ($early ns against 1.2)" >&2; return 1; }
  done

  # the two tables side by side, and the RMS difference over the first 20 cycles against the
  # start error
  awk -v rows="$rows" -v table="$dir/tr_model_table.txt" -f benches/model_agree.awk \
    "$dir/model_errors.txt" "$dir/tr_errors.txt" > "$dir/model_figures.txt"
}

settle_pid=""
if [ "$settling" = 1 ]; then
  ( settle ) > "$dir/settle.out" 2>&1 &
  settle_pid=$!
fi
tr_pid=""
if [ "${LOOP_TR:-1}" = 1 ]; then
  ( transistors ) > "$dir/tr.out" 2>&1 &
  tr_pid=$!
else
  echo "LOOP_TR=0: the transistor run is left out" > "$dir/tr.log"
fi
decode_run > "$dir/decode.txt" 2> "$dir/decode.err" &
decode_pid=$!
status=0
if [ -n "$settle_pid" ]; then
  wait $settle_pid || { echo "loop.sh: settling run failed" >&2; tail -20 "$dir/settle.out" >&2; status=1; }
fi
if [ -n "$tr_pid" ]; then
  wait $tr_pid || { echo "loop.sh: transistor run failed" >&2; tail -20 "$dir/tr.out" >&2; status=1; }
fi
wait $decode_pid || { echo "loop.sh: divider-edge bench failed" >&2; tail -20 "$dir/decode.err" >&2; status=1; }
[ $status = 0 ] || exit 1

grep -E '^[a-z_0-9]+ = ' "$dir/decode.txt"
# LOOP_TR=0 (make decode-sweep): the calibration and the divider-edge bench alone
[ -n "$tr_pid" ] || exit 0

if [ "$settling" = 1 ]; then
  grep -E '^[a-z_0-9]+ = ' "$dir/fit.txt" | sed 's/^/settle_fit_/'
  cat "$dir/settle_figures.txt"
fi
cat "$dir/tr_figures.txt"
echo "tr_count_error = $(awk -v a="$(value "$dir/tr_figures.txt" tr_count_min)" -v b="$(value "$dir/tr_figures.txt" tr_count_max)" -v n="$ratio" 'BEGIN { d = n - a; if (b - n > d) d = b - n; print d }')"
# The held offset against the divider-edge bench's; without a lock offset from the bench (its
# zero not bracketed by words) the row gets no figure, and fails.
if [ $lock_form = 1 ]; then
  if [ "$whole" = 1 ]; then
    model_compare || fail "model comparison failed"
    cat "$dir/model_figures.txt"
    cat "$dir/tr_model_table.txt" >&2
  fi
  if lock_offset=$(value "$dir/decode.txt" offset_ps 2> /dev/null); then
    echo "tr_held_offset_diff_ps = $(awk -v a="$(value "$dir/tr_figures.txt" tr_held_offset_ps)" -v b="$lock_offset" 'BEGIN { d = a - b; printf "%.1f", d < 0 ? -d : d }')"
  else
    echo "loop.sh: the divider-edge bench gave no lock offset, so the held offset has nothing to be checked against" >&2
  fi
fi

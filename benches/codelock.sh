#!/bin/bash
# Codelock command benches, one mode a bench of signoff/codelock.toml
set -euo pipefail

mode=${1:?usage: benches/codelock.sh BENCH}
root=$PWD
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
export MEAS=$root/build/bin/meas
[ -x "$MEAS" ] || { echo "codelock.sh: $MEAS is not built (make meas)" >&2; exit 1; }
[ -r "$SIGNOFF_HEADER" ] && [ -r "$SIGNOFF_NETLIST" ] || { echo "codelock.sh: header or netlist missing" >&2; exit 1; }

# ngspice slots
# signoff starts many benches and corners at once. A loop run holds up to 2.4 GB and a TDC deck
# 1.4 GB, and a CI run with twelve slots took the 24 GB machine into its OOM killer, so runs
# queue in benches/bin/ngspice: one pool with a slot for each core, in which a waiting run of a
# higher rank starts first. The loop bench heads the longest chain, and its runs outrank every
# other bench's (benches/loop.sh); among the others the TDC sweep, whose two passes follow each
# other, comes first. Until the CI run of 68809ea the loop bench had pools of six and three slots
# and the other benches one of five, niced: fourteen runs on eight cores cost more CPU a run, and in the tail
# of that run three cores stood idle while the block benches queued for their five slots.
# nproc answers 1 under signoff, which sets OMP_NUM_THREADS, so the slots count every core. A
# bench run by hand beside other work can take a pool of its own with fewer slots.
export PATH=$root/benches/bin:$PATH
export CODELOCK_SPICE_POOL=${CODELOCK_SPICE_POOL:-all} CODELOCK_SPICE_SLOTS=${CODELOCK_SPICE_SLOTS:-$(nproc --all)}
[ "$mode" = loop ] || renice -n 10 $$ > /dev/null

results=$SIGNOFF_DIR/results
mkdir -p "$results"
# every ngspice run of the bench logs its CPU here (benches/bin/ngspice)
export CODELOCK_SPICE_LOG=$SIGNOFF_DIR/ngspice_cpu.txt
: > "$CODELOCK_SPICE_LOG"
failed=0

# one sub-bench in the background, its figures to results/NAME.txt
start() {
  local name=$1; shift
  ( set +e; "$@" > "$results/$name.txt" 2> "$results/$name.err"; echo $? > "$results/$name.rc" ) &
}

# after wait: every sub-bench must have exited 0
collect() {
  local name
  for name in "$@"; do
    if [ "$(cat "$results/$name.rc" 2>/dev/null)" != 0 ]; then
      echo "codelock.sh: sub-bench $name failed (exit $(cat "$results/$name.rc" 2>/dev/null || echo none)); its log:" >&2
      tail -n 30 "$results/$name.err" >&2 || true
      failed=1
    fi
  done
}

value() {
  awk -v name="$2" '$1 == name && $2 == "=" { print $3; found = 1; exit } END { exit !found }' "$results/$1.txt" \
    || { echo "codelock.sh: $1 printed no $2" >&2; return 1; }
}

# worst of several figures: NAME --max|--min VALUE...
worst() {
  local name=$1 direction=$2
  shift 2
  printf '%s\n' "$name" "$@" > "$results/$name.worst"
  "$MEAS" worst "$results/$name.worst" --col "$name" "$direction" | sed "s/^worst /$name /"
}

pass_through() {
  local name
  for name in "$@"; do
    grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' "$results/$name.txt" || true
  done
}

# one sub-bench alone, its figures printed
single() {
  local name=$1; shift
  start "$name" "$@"
  wait
  collect "$name"
  [ $failed = 0 ] || exit 1
  pass_through "$name"
}

# a figure of a sub-bench that must be a number: NAME FIGURE
number() {
  local v
  v=$(value "$1" "$2") || exit 1
  [[ $v =~ ^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]] || { echo "codelock.sh: $1 printed $2 = '$v', not a number" >&2; exit 1; }
  echo "$v"
}

# The loop model's parameter file, from this run's figures alone. A figure that is missing fails
# the bench: the model never runs on a default.
model_params() {
  local file=$SIGNOFF_DIR/model_params.txt table=$SIGNOFF_DIR/dco/bands.txt
  local step offset d_code late done_vernier done_word tdc_done div div4 settle tau ok start
  step=$(number vernier tdc_step_ps)
  offset=$(number vernier tdc_offset_steps)
  done_vernier=$(number vernier tdc_done_ns)
  d_code=$(number dword tdc_d_code)
  late=$(number dword tdc_late_start_ns)
  done_word=$(number dword tdc_word_done_ns)
  div=$(number divdelay div_delay_ps)
  div4=$(number divdelay div4_delay_ps)
  settle=$(number dac dac_settle_ns)
  tau=$(number dac dac_tau_ns)
  ok=$(number biasok bias_ok_us)
  start=$(number dco dco_start_ns)
  tdc_done=$(awk -v a="$done_vernier" -v b="$done_word" 'BEGIN { print (a > b ? a : b) }')

  {
    echo "# loop model parameters, blocks bench at $SIGNOFF_CORNER (benches/codelock.sh)"
    echo "corner = $SIGNOFF_CORNER"
    echo "vdd = $SIGNOFF_VDD"
    echo "ref_mhz = 40"
    echo "tdc_stages = 40"
    echo "tdc_step_ps = $step"
    echo "tdc_offset_steps = $offset"
    awk -v d="$d_code" -v s="$step" 'BEGIN { printf "tdc_d_ps = %.2f\n", d * s }'
    echo "tdc_early_ns = $late"
    echo "tdc_done_ns = $tdc_done"
    echo "div_delay_ps = $div"
    echo "div4_delay_ps = $div4"
    echo "dac_tau_ns = $tau"
    echo "dac_settle_ns = $settle"
    echo "bias_ok_us = $ok"
    echo "dco_start_ns = $start"
    # every band at codes 0, 128 and 255
    awk 'NR == 1 { if ($1 != "band" || $2 != "code" || $4 != "freq_mhz") exit 1; next }
      !($1 ~ /^[0-9]+$/ && ($2 == 0 || $2 == 128 || $2 == 255) && $4 + 0 > 0) { exit 1 }
      { print "band", $1, $2, $4; seen[$1 " " $2] = 1; n++ }
      END { if (n != 384) exit 1; split("0 128 255", code, " ")
        for (b = 0; b < 128; b++) for (c = 1; c <= 3; c++) if (!((b " " code[c]) in seen)) exit 1 }' "$table"
  } > "$file" || { echo "codelock.sh: $table is not every band at codes 0, 128 and 255" >&2; exit 1; }
}

# What the locked block rows and the model need, and no more: a fault on one of these rows
# reruns the whole bench at every corner.
blocks() {
  start phase_load bash benches/phase_load.sh
  start dac bash benches/dac.sh
  start vernier bash benches/tdc.sh vernier
  start dword bash benches/tdc.sh dword
  start divdelay bash benches/div.sh delay
  start biasok bash benches/bias.sh ok
  wait
  collect phase_load dac vernier dword divdelay biasok
  [ $failed = 0 ] || exit 1

  # the DCO at the IP's phase loads and at the well voltages that this corner's DAC gave
  PHASE_LOAD_FF=$(value phase_load phase_load_ff)
  PHASE_LOAD_P0_FF=$(value phase_load phase_load_p0_ff)
  export PHASE_LOAD_FF PHASE_LOAD_P0_FF
  local well
  well="$(value dac well_v_code0) $(value dac well_v_code128) $(value dac well_v_code255)"
  WELL_V=$well start dco bash benches/dco.sh bands
  wait
  collect dco
  [ $failed = 0 ] || exit 1

  pass_through phase_load dac vernier dword divdelay biasok dco
  worst dac_loop_gain_db --min "$(value dac dac_loop_gain_db_code0)" "$(value dac dac_loop_gain_db_code255)"

  model_params

  local model=$root/build/bin/codelock_model
  [ -x "$model" ] || { echo "codelock.sh: $model is not built (make model)" >&2; exit 1; }
  "$model" figures "$SIGNOFF_DIR/model_params.txt" > "$results/model.txt" 2> "$results/model.err" ||
    { echo "codelock.sh: the model failed on $SIGNOFF_DIR/model_params.txt:" >&2; cat "$results/model.err" >&2; exit 1; }
  grep -qE '^[A-Za-z_][A-Za-z0-9_]* = ' "$results/model.txt" || { echo "codelock.sh: the model printed no figures" >&2; exit 1; }
  pass_through model
}

# ring start at the IP's phase loads
dcostart() {
  start phase_load bash benches/phase_load.sh
  wait
  collect phase_load
  [ $failed = 0 ] || exit 1
  PHASE_LOAD_FF=$(value phase_load phase_load_ff)
  PHASE_LOAD_P0_FF=$(value phase_load phase_load_p0_ff)
  export PHASE_LOAD_FF PHASE_LOAD_P0_FF
  start dcostart bash benches/dco.sh start
  wait
  collect dcostart
  [ $failed = 0 ] || exit 1
  pass_through phase_load dcostart
}

# Calibration at both ends of the range, each end in a folder of its own, both at once. A word
# table goes through the controller's own calibration (benches/decode_table.sv +cal), as the loop
# bench takes it. A table that the calibration refuses or cannot read counts in cal_rejected; a
# simulation that fails fails the bench.
calibrations() {
  local end mhz ratio folder rejected=0
  make -s -C rtl decode-table BUILD="$SIGNOFF_DIR/build" >&2 || exit 1
  for end in 560:14 720:18; do
    mhz=${end%:*}
    ratio=${end#*:}
    folder=$SIGNOFF_DIR/cal_$mhz
    mkdir -p "$folder"
    SIGNOFF_DIR=$folder CAL_MHZ=$mhz CAL_RATIO=$ratio start "cal_$mhz" bash benches/tdc.sh cal
  done
  wait
  collect cal_560 cal_720
  [ $failed = 0 ] || exit 1

  for mhz in 560 720; do
    pass_through "cal_$mhz" | sed "s/^cal_/cal_${mhz}_/"
    if vvp -n "$SIGNOFF_DIR/build/rtl/decode_table.vvp" +cal +table="$(value "cal_$mhz" cal_table)" \
        > "$results/decode_$mhz.txt" 2>&1 && grep -q '^k_cal = ' "$results/decode_$mhz.txt"; then
      awk -v mhz="$mhz" '$2 == "=" && $1 ~ /^(d_cal|k_cal|zero_octant)$/ { printf "cal_%s_%s = %s\n", mhz, $1, $3 }' \
        "$results/decode_$mhz.txt"
    else
      # the simulator's own fatal line would read to signoff as the bench's failure
      echo "codelock.sh: the controller's calibration took no values at $mhz MHz:" \
        "$(sed -n 's/^FATAL: [^ ]* //p' "$results/decode_$mhz.txt" | head -n 1)" >&2
      rejected=$((rejected + 1))
    fi
  done
  echo "cal_rejected = $rejected"
}

case $mode in
  blocks) blocks ;;
  loop) bash benches/loop.sh ;;
  # The sweep's two passes follow each other, so its decks take their slots before the other
  # benches' and do not trail the run.
  tdcsweep) CODELOCK_SPICE_RANK=1 single tdcsweep bash benches/tdc.sh ci ;;
  # Its seven conversions in two decks: a fault on its row reruns it at every corner once the
  # other benches have ended, and as one deck that took four minutes of the CI run of 555ae8a;
  # in four decks, twelve in all, it took two rounds of the eight slots (CI run of 68809ea).
  vernier) TDC_JOBS=2 single vernier bash benches/tdc.sh vernier ;;
  ramp) single ramp bash benches/ramp.sh ;;
  wellstep) single wellstep bash benches/wellstep.sh ;;
  dac) single dac bash benches/dac.sh ;;
  bias) single bias bash benches/bias.sh ;;
  div) single div bash benches/div.sh ;;
  dcostart) dcostart ;;
  dactaps) single dactaps bash benches/dac_taps.sh ;;
  # Its decks take rank 1 with the TDC sweep, below all of the loop bench's runs, one deck at
  # each end. The deck begins with an uncounted D conversion, then four D words and one word
  # a K mode are repeated to sixteen, because in a sixteen-word calibration at ss every D word
  # after a deck's first read one coarse byte and one count, and every K word one count.
  cal) CODELOCK_SPICE_RANK=1 TDC_JOBS=1 TDC_CAL_SETTLE=1 \
    TDC_CAL_D_WORDS=${TDC_CAL_D_WORDS:-4} TDC_CAL_K_WORDS=${TDC_CAL_K_WORDS:-1} calibrations ;;
  *) echo "codelock.sh: unknown bench $mode" >&2; exit 2 ;;
esac

# what the bench's simulations cost, summed over its ngspice runs
awk '{ n++; cpu += $2 } END { printf "sim_runs = %d\nsim_cpu_s = %.0f\n", n, cpu }' "$CODELOCK_SPICE_LOG"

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
# nproc answers 1 under signoff, which sets OMP_NUM_THREADS, so the slots count every core.
export PATH=$root/benches/bin:$PATH
export CODELOCK_SPICE_POOL=all CODELOCK_SPICE_SLOTS=$(nproc --all)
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

# What the locked block rows and the model need, and no more: a fault on one of these rows
# reruns the whole bench at every corner.
blocks() {
  start phase_load bash benches/phase_load.sh
  start dac bash benches/dac.sh
  start vernier bash benches/tdc.sh vernier
  wait
  collect phase_load dac vernier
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

  pass_through phase_load dac vernier dco
  worst dac_loop_gain_db --min "$(value dac dac_loop_gain_db_code0)" "$(value dac dac_loop_gain_db_code255)"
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

# Calibration at both ends of the range, each end in a folder of its own, one after the other.
# A word table goes through the controller's own calibration (benches/decode_table.sv +cal), as
# the loop bench takes it. A table that the calibration refuses or cannot read counts in
# cal_rejected; a simulation that fails fails the bench.
calibrations() {
  local end mhz ratio folder rejected=0
  make -s -C rtl decode-table BUILD="$SIGNOFF_DIR/build" >&2 || exit 1
  for end in 560:14 720:18; do
    mhz=${end%:*}
    ratio=${end#*:}
    folder=$SIGNOFF_DIR/cal_$mhz
    mkdir -p "$folder"
    SIGNOFF_DIR=$folder CAL_MHZ=$mhz CAL_RATIO=$ratio start "cal_$mhz" bash benches/tdc.sh cal
    wait
    collect "cal_$mhz"
    [ $failed = 0 ] || exit 1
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
  bias) single bias bash benches/bias.sh ;;
  div) single div bash benches/div.sh ;;
  dcostart) dcostart ;;
  dactaps) single dactaps bash benches/dac_taps.sh ;;
  # Its decks take rank 0 with every other bench, below all of the loop bench's runs, two at a
  # time. Each deck begins with an uncounted D conversion, then four D words and one word a K
  # mode are repeated to sixteen, because in a sixteen-word calibration at ss every D word after
  # a deck's first read one coarse byte and one count, and every K word one count.
  cal) CODELOCK_SPICE_RANK=0 TDC_JOBS=2 TDC_CAL_SETTLE=1 \
    TDC_CAL_D_WORDS=${TDC_CAL_D_WORDS:-4} TDC_CAL_K_WORDS=${TDC_CAL_K_WORDS:-1} calibrations ;;
  *) echo "codelock.sh: unknown bench $mode" >&2; exit 2 ;;
esac

# what the bench's simulations cost, summed over its ngspice runs
awk '{ n++; cpu += $2 } END { printf "sim_runs = %d\nsim_cpu_s = %.0f\n", n, cpu }' "$CODELOCK_SPICE_LOG"

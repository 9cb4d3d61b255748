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
  *) echo "codelock.sh: unknown bench $mode" >&2; exit 2 ;;
esac

# what the bench's simulations cost, summed over its ngspice runs
awk '{ n++; cpu += $2 } END { printf "sim_runs = %d\nsim_cpu_s = %.0f\n", n, cpu }' "$CODELOCK_SPICE_LOG"

#!/bin/bash
# Codelock command benches: "blocks" (every leaf block at the corner) and "loop"
# (the operating band, K, then the whole transistor loop with the controller co-simulated).
set -euo pipefail

mode=${1:?usage: benches/codelock.sh blocks|loop}
root=$PWD
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
export MEAS=$root/build/bin/meas
[ -x "$MEAS" ] || { echo "codelock.sh: $MEAS is not built (make meas)" >&2; exit 1; }
[ -r "$SIGNOFF_HEADER" ] && [ -r "$SIGNOFF_NETLIST" ] || { echo "codelock.sh: header or netlist missing" >&2; exit 1; }

# ngspice through benches/bin/ngspice, which queues runs for slots: 9 for the block benches and
# 7 for the loop runs over the three corners, about 18 GB at most on a 24 GB machine
export PATH=$root/benches/bin:$PATH
export CODELOCK_SPICE_POOL=$mode
case $mode in
  blocks) export CODELOCK_SPICE_SLOTS=9 ;;
  loop) export CODELOCK_SPICE_SLOTS=7 ;;
esac

results=$SIGNOFF_DIR/results
mkdir -p "$results"
failed=0

# one sub-bench in the background: stdout to results/NAME.txt
# Block benches run niced: signoff runs every corner of both benches at once, and the loop runs
# are the longest chain, so they get the cores first. Figures do not depend on it.
start() {
  local name=$1; shift
  ( set +e; nice -n 10 "$@" > "$results/$name.txt" 2> "$results/$name.err"; echo $? > "$results/$name.rc" ) &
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

# value of one printed figure, or fail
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

blocks() {
  start phase_load bash benches/phase_load.sh
  start bias bash benches/bias.sh
  start dac_taps bash benches/dac_taps.sh
  start dac bash benches/dac.sh
  start tdc560 bash benches/tdc.sh sweep 560
  start tdc720 bash benches/tdc.sh sweep 720
  start div bash benches/div.sh
  start divsweep bash benches/tdc.sh divsweep
  start ramp bash benches/ramp.sh
  wait
  collect phase_load bias dac_taps dac tdc560 tdc720 div divsweep ramp
  [ $failed = 0 ] || exit 1

  # the ring's phase loads as the IP puts them
  PHASE_LOAD_FF=$(value phase_load phase_load_ff)
  PHASE_LOAD_P0_FF=$(value phase_load phase_load_p0_ff)
  export PHASE_LOAD_FF PHASE_LOAD_P0_FF

  # the DCO is measured at the well voltages that this corner's DAC gave
  local well
  well="$(value dac well_v_code0) $(value dac well_v_code128) $(value dac well_v_code255)"
  WELL_V=$well start dco bash benches/dco.sh bands
  start dco_start bash benches/dco.sh start
  wait
  collect dco dco_start
  [ $failed = 0 ] || exit 1

  # decoder over the divider-edge sweep, which the TDC bench runs at the typical corner only
  if [ "$(value divsweep tdc_divsweep_run)" = 1 ]; then
    local k
    k=$(awk -v s="$(value tdc560 tdc_step_ps_560)" 'BEGIN { printf "%d", 1e6 / 640 / 8 / s + 0.5 }')
    bash benches/decode.sh "$SIGNOFF_DIR/tdc/divsweep.txt" "$results/decode" "$k" > "$results/decode.txt"
  else
    : > "$results/decode.txt"
  fi

  pass_through phase_load bias dac_taps dac tdc560 tdc720 div dco dco_start divsweep ramp decode
  worst tdc_step_ps --max "$(value tdc560 tdc_step_ps_560)" "$(value tdc720 tdc_step_ps_720)"
  worst tdc_cover --min "$(value tdc560 tdc_cover_560)" "$(value tdc720 tdc_cover_720)"
  worst dac_loop_gain_db --min "$(value dac dac_loop_gain_db_code0)" "$(value dac dac_loop_gain_db_code255)"
  echo "tdc_sweep_fails = $(( $(value tdc560 tdc_monotonic_fails_560) + $(value tdc560 tdc_missed_560) + $(value tdc720 tdc_monotonic_fails_720) + $(value tdc720 tdc_missed_720) ))"
}

case $mode in
  blocks) blocks ;;
  loop) bash benches/loop.sh ;;
  *) echo "codelock.sh: unknown mode $mode" >&2; exit 2 ;;
esac

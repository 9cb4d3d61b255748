#!/bin/bash
# Divider-edge bench: benches/decode.sp runs, each word through the controller's own decoder
# usage: decode.sh                      (command bench, from benches/codelock.sh)
#        decode.sh table TABLE K OUTDIR (decode and check a table of conversions)
set -euo pipefail

root=$PWD
period=1562.5
meas=${MEAS:-$root/build/bin/meas}

# decode TABLE K OUTDIR: the table through codelock_tdc_norm, then the figures
# The first two rows of each run lead the decoder in, and a run named *_far counts only beyond
# 0.6 period, where the run at 25 ps steps ends. Every counted word must decode, without a
# fall, without a jump of a spacing or more, with the sign of its offset beyond an eighth of a
# period and saturated beyond one and an eighth.
decode() {
  local table=$1 k=$2 out=$3
  mkdir -p "$out"
  [ -x "$meas" ] || { echo "decode.sh: $meas is not built" >&2; return 1; }
  iverilog -g2012 -o "$out/decode_table.vvp" -s decode_table \
    "$root/benches/decode_table.sv" "$root/rtl/codelock_tdc_norm.sv"
  vvp -n "$out/decode_table.vvp" +table="$table" +k="$k" +out="$out/decoded.txt" > "$out/decode_table.log" ||
    { echo "decode.sh: decoder run failed" >&2; cat "$out/decode_table.log" >&2; return 1; }

  awk -v t="$period" 'NR == 1 { next }
    $1 != run { run = $1; row = 0 }
    { row++ }
    row > 2 && !($1 ~ /_far$/ && $2 < 0.6 * t && $2 > -0.6 * t) { print }' "$out/decoded.txt" > "$out/words.txt"
  [ -s "$out/words.txt" ] || { echo "decode.sh: no decoded words" >&2; return 1; }
  { echo "offset_ps err_steps"; awk '$4 == 1 { print $2, $3 }' "$out/words.txt"; } > "$out/valid.txt"

  "$meas" monotonic "$out/valid.txt" --x offset_ps --y err_steps --max-jump $(( k - 1 )) > "$out/monotonic.txt"
  local falls
  falls=$(awk '$1 == "monotonic_fails" { print $3 }' "$out/monotonic.txt")
  [ -n "$falls" ] || { echo "decode.sh: no monotonic_fails from meas" >&2; return 1; }

  awk -v t="$period" -v k="$k" -v falls="$falls" -v max_jump="$(awk '$1 == "max_jump" { print $3 }' "$out/monotonic.txt")" '
    function abs(x) { return x < 0 ? -x : x }
    { x = $2; y = $3
      if ($4 != 1) { if (abs(x) <= t) dropped++; else dropped_out++; next }
      if ((x > t / 8 && y <= 0) || (x < -t / 8 && y >= 0)) sign++
      if (abs(x) > 9 * t / 8 && abs(y) != 8 * k) unsaturated++
      n++; xs[n] = x; ys[n] = y }
    END {
      # zero crossing between the last word below zero and the first above it
      for (i = 1; i <= n; i++) {
        if (ys[i] < 0 && (below == "" || xs[i] > xs[below])) below = i
        if (ys[i] > 0 && (above == "" || xs[i] < xs[above])) above = i
      }
      if (below == "" || above == "") { print "decode.sh: the decoded error does not cross zero" > "/dev/stderr"; exit 1 }
      offset = xs[below] + (0 - ys[below]) * (xs[above] - xs[below]) / (ys[above] - ys[below])
      printf "decode_words = %d\n", n + dropped + dropped_out
      printf "decode_dropped = %d\n", dropped
      printf "decode_dropped_outside = %d\n", dropped_out
      printf "decode_monotonic_fails = %d\n", falls
      printf "decode_max_jump_steps = %g\n", max_jump
      printf "decode_sign_fails = %d\n", sign
      printf "decode_unsaturated = %d\n", unsaturated
      printf "decode_fails = %d\n", falls + dropped + sign + unsaturated
      printf "offset_ps = %.1f\n", offset
      printf "offset_abs_ps = %.1f\n", abs(offset)
    }' "$out/words.txt"
}

# K from the fine counts: between neighbouring words of a run that stop on the same phase the
# count falls one step for each vernier step that the reference moves
fine_k() {
  awk -v t="$period" '
    function next_phase(   j, found) {
      found = -1
      for (j = 0; j < 8; j++)
        if ($(3 + (j + 7) % 8) == 1 && $(3 + j) == 0) found = (found < 0) ? j : -1
      return found
    }
    NR == 1 { next }
    $1 != run { run = $1; index_in_run = 0 }
    {
      ok = $14 == 1 && $11 > 0 && $11 < 40
      if (index_in_run >= 2 && ok && last_ok && phase1 >= 0 && phase1 == phase2) {
        dx = $2 - last_x; df = $11 - last_fine
        if (dx < 0) { dx = -dx; df = -df }
        moved += dx; counted += df
      }
      phase2 = phase1; phase1 = next_phase()
      last_ok = ok; last_x = $2; last_fine = $11; index_in_run++
    }
    END {
      if (counted == 0) { print "decode.sh: no fine steps to take K from" > "/dev/stderr"; exit 1 }
      step = -moved / counted
      printf "decode_step_ps = %.3f\n", step
      printf "decode_k = %d\n", int(t / 8 / step + 0.5)
    }' "$1"
}

if [ "${1:-}" = table ]; then
  decode "$2" "$3" "$4"
  exit
fi

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
dir=$SIGNOFF_DIR/decode
jobs=${DECODE_JOBS:-2}
mkdir -p "$dir"
bash "$root/benches/kitcells.sh" "$dir/kitcells.spice" clkbuf_4 buf_2

# run folder NAME with the deck, its includes and a run.spice from the remaining arguments
folder() {
  local name=$1; shift
  mkdir -p "$dir/$name"
  ln -sf "$SIGNOFF_HEADER" "$dir/$name/header.spice"
  ln -sf "$SIGNOFF_NETLIST" "$dir/$name/cells.spice"
  ln -sf ../kitcells.spice "$dir/$name/kitcells.spice"
  cp "$root/benches/decode.sp" "$dir/$name/decode.sp"
  echo ".param $*" > "$dir/$name/run.spice"
}

simulate() {
  local name=$1
  ( cd "$dir/$name" && TIMEFORMAT='%U %S' && { time ngspice -b decode.sp > run.log 2> run.err; } 2> cpu.txt ) ||
    { echo "decode.sh: run $name failed" >&2; tail -20 "$dir/$name/run.log" >&2; return 1; }
  if grep -qiE "simulation interrupted|timestep too small|singular matrix|unknown subckt|no such" \
       "$dir/$name/run.log" "$dir/$name/run.err"; then
    echo "decode.sh: simulation error in run $name" >&2; return 1
  fi
}

start_time=$(date +%s)

# one warm-up run finds the divider edge for every run
folder lead first=0 step=-25p count=1 ref_start=1 lead_only=1
simulate lead
tdiv=$(awk '$1 == "lead_in" && $2 == "tdiv" { print $4 }' "$dir/lead/run.log")
buffer=$(awk '$1 == "lead_in" && $2 == "buffer" { print $4 }' "$dir/lead/run.log")
[[ $tdiv =~ ^[0-9.]+[eE]-?[0-9]+$ && $buffer =~ ^-?[0-9.]+[eE]-?[0-9]+$ ]] ||
  { echo "decode.sh: no divider edge from the warm-up run" >&2; exit 1; }

# Runs start near the divider edge and move out, as a reference drifting from lock: 25 ps steps
# to 125 ps either side, where the zero crossing lies, and 300 ps steps out to 1.35 periods. The
# first warm-up run word of each is aimed at the warm-up run's divider edge. Every word costs about 70 s
# of CPU at tt, so CI takes this sparse set and `make decode-sweep` the dense one (DECODE_RUNS).
runs=${DECODE_RUNS:-"down:-25:-25:5 up:0:25:5 down_wide:-300:-300:7 up_wide:300:300:7"}
pids=()
failed=0
for item in $runs; do
  IFS=: read -r name first step count <<< "$item"
  start=$(awk -v d="$tdiv" -v b="$buffer" -v f="$first" -v s="$step" -v t="$period" \
    'BEGIN { printf "%.6e", d + (f - 2 * s) * 1e-12 - b - 150e-12 }')
  folder "$name" "first=${first}p step=${step}p count=$count ref_start=$start lead_only=0"
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || failed=1; done
  simulate "$name" &
  pids+=($!)
done
for pid in "${pids[@]}"; do wait "$pid" || failed=1; done
[ "$failed" -eq 0 ] || exit 1

table=$dir/conversions.txt
{
  echo "run offset_ps c0 c1 c2 c3 c4 c5 c6 c7 fine div_s0 div_s1 done"
  for item in $runs; do
    IFS=: read -r name first step count <<< "$item"
    rows=$(grep -c '^row ' "$dir/$name/run.log" || true)
    [ "$rows" -eq $(( count + 2 )) ] || { echo "decode.sh: run $name gave $rows of $(( count + 2 )) words" >&2; exit 1; }
    awk -v run="$name" '$1 == "row" { $1 = run; print }' "$dir/$name/run.log"
  done
} > "$table"

fine_k "$table" > "$dir/k.txt"
cat "$dir/k.txt"
k=$(awk '$1 == "decode_k" { print $3 }' "$dir/k.txt")
decode "$table" "$k" "$dir/decoded"

# CPU time of the ngspice runs, the longest and the sum
cat "$dir"/*/cpu.txt | awk '{ t = $1 + $2; s += t; if (t > m) m = t }
  END { printf "decode_cpu_s = %.0f\ndecode_cpu_longest_s = %.0f\n", s, m }'
echo "decode_wall_s = $(( $(date +%s) - start_time ))"

#!/bin/bash
# Corner crossings: each block's short bench at each crossing, one run at a time, and the
# table of their rows in build/crossings/table.md. BENCHES and CROSSINGS narrow the run,
# and "run.sh table" only writes the table from the runs there are.
set -uo pipefail

config=benches/crossings/crossings.toml
out=${OUT:-build/crossings}
benches=${BENCHES:-bias dactaps ramp dac wellstep dcostart vernier div}
crossings=${CROSSINGS:-ss_cold ff_hot ff_hot_high ff_rc_high ss_rc_low}
mkdir -p "$out"

block_of() {
  case $1 in
    bias) echo "codelock_bias" ;;
    dactaps) echo "codelock_dac" ;;
    dac|wellstep) echo "codelock_dac_amp" ;;
    ramp) echo "codelock_dac_amp" ;;
    dcostart) echo "codelock_dco" ;;
    vernier) echo "codelock_tdc" ;;
    div) echo "codelock_div" ;;
    *) echo "$1" ;;
  esac
}

failed=0
[ "${1:-}" = table ] && benches_to_run="" || benches_to_run=$benches
for bench in $benches_to_run; do
  for crossing in $crossings; do
    run=$out/$bench/$crossing
    mkdir -p "$out/$bench"
    stamp=$(date -u '+%Y-%m-%d %H:%M')
    begin=$(date +%s)
    signoff sim ${JOBS:+-j "$JOBS"} "$config" "$bench" --corner "$crossing" --out "$run" > "$run.log" 2>&1 || failed=1
    minutes=$(( ($(date +%s) - begin + 59) / 60 ))
    echo "$stamp" > "$run.when"
    echo "$minutes" > "$run.minutes"
    head -n 2 "$run.log"
  done
done

# one table row a row judged
{
  echo "| Block | Bench | Crossing | Row | Figure | Limit | Status | Run |"
  echo "|---|---|---|---|---|---|---|---|"
  for bench in $benches; do
    for crossing in $crossings; do
      run=$out/$bench/$crossing
      when=$(cat "$run.when" 2>/dev/null || echo "not run")
      [ -e "$run.when" ] || continue
      values=$run/spec/values.csv
      if [ "$(wc -l < "$values" 2>/dev/null || echo 0)" -lt 2 ]; then
        reason=$(grep -m1 -o 'exited with [0-9]*: .*; see' "$run.log" | sed 's/; see$//; s/|/\\|/g')
        echo "| $(block_of "$bench") | $bench | $crossing | | no value | | not measured (${reason:-no figures}) | $when UTC |"
        continue
      fi
      # values.csv and table.md list the rows in the same order
      awk -F, -v block="$(block_of "$bench")" -v bench="$bench" -v crossing="$crossing" -v when="$when" '
        FNR == NR { if (FNR > 2) { n = split($0, cell, "|"); limit[FNR - 2] = cell[3]; status[FNR - 2] = cell[9] }; next }
        FNR == 1 { next }
        {
          k = FNR - 1
          l = limit[k]; s = status[k]
          gsub(/^ +| +$/, "", l); gsub(/^ +| +$/, "", s)
          printf "| %s | %s | %s | %s | %s %s | %s | %s | %s UTC, %s |\n", block, bench, crossing, $1, $3, $4, l, s, when, $5
        }' "$run/spec/table.md" "$values"
    done
  done
} > "$out/table.md"
cat "$out/table.md"
exit $failed

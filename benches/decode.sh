#!/bin/bash
# Divider-edge bench: benches/decode.sp runs, each word through the controller's own decoder
# usage: decode.sh                      (command bench, from benches/codelock.sh)
#        decode.sh table TABLE K OUTDIR [SKIP] (decode and check a table of conversions)
set -euo pipefail

root=$PWD
period=1562.5
meas=${MEAS:-$root/build/bin/meas}

# decode TABLE K OUTDIR [SKIP]: the table through codelock_tdc_norm, then the figures
# The first two rows of each run lead the decoder in, SKIP lists further rows as "RUN ROW" that
# are not counted, and a run named *_far counts only beyond 0.6 period, where the run at 25 ps
# steps ends. Every counted word must decode, without a fall, without a jump of a spacing or
# more, with the sign of its offset beyond an eighth of a period and saturated beyond one and an
# eighth.
decode() {
  local table=$1 k=$2 out=$3 skip=${4:-/dev/null}
  mkdir -p "$out"
  [ -x "$meas" ] || { echo "decode.sh: $meas is not built" >&2; return 1; }
  iverilog -g2012 -o "$out/decode_table.vvp" -s decode_table \
    "$root/benches/decode_table.sv" "$root/rtl/codelock_tdc_norm.sv"
  vvp -n "$out/decode_table.vvp" +table="$table" +k="$k" +out="$out/decoded.txt" > "$out/decode_table.log" ||
    { echo "decode.sh: decoder run failed" >&2; cat "$out/decode_table.log" >&2; return 1; }

  awk -v t="$period" 'FILENAME == ARGV[1] { skipped[$1 " " $2] = 1; next }
    FNR == 1 { next }
    $1 != run { run = $1; row = 0 }
    { row++ }
    row > 2 && !((run " " row) in skipped) && !($1 ~ /_far$/ && $2 < 0.6 * t && $2 > -0.6 * t) { print }' \
    "$skip" "$out/decoded.txt" > "$out/words.txt"
  [ -s "$out/words.txt" ] || { echo "decode.sh: no decoded words" >&2; return 1; }
  { echo "offset_ps err_steps"; awk '$4 == 1 { print $2, $3 }' "$out/words.txt"; } > "$out/valid.txt"

  "$meas" monotonic "$out/valid.txt" --x offset_ps --y err_steps > "$out/monotonic.txt"
  local falls
  falls=$(awk '$1 == "monotonic_fails" { print $3 }' "$out/monotonic.txt")
  [ -n "$falls" ] || { echo "decode.sh: no monotonic_fails from meas" >&2; return 1; }

  # jumps of a spacing or more beyond the reference's own move, between words less than a
  # spacing apart
  local jumps
  jumps=$(sort -g "$out/valid.txt" | awk -v t="$period" -v k="$k" '
    function abs(x) { return x < 0 ? -x : x }
    $1 == "offset_ps" { next }
    n++ && $1 - x < t / 8 && abs($2 - y - ($1 - x) * 8 * k / t) >= k { bad++ }
    { x = $1; y = $2 }
    END { print bad + 0 }')

  awk -v t="$period" -v k="$k" -v falls="$falls" -v jumps="$jumps" '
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
      bracketed = xs[above] - xs[below] <= t / 8
      offset = xs[below] + (0 - ys[below]) * (xs[above] - xs[below]) / (ys[above] - ys[below])
      printf "decode_words = %d\n", n + dropped + dropped_out
      printf "decode_dropped = %d\n", dropped
      printf "decode_dropped_outside = %d\n", dropped_out
      printf "decode_monotonic_fails = %d\n", falls
      printf "decode_jump_fails = %d\n", jumps
      printf "decode_sign_fails = %d\n", sign
      printf "decode_unsaturated = %d\n", unsaturated
      printf "decode_fails = %d\n", falls + jumps + dropped + sign + unsaturated
      # The crossing must lie between words less than a spacing apart, or the offset is only
      # known to lie beyond the nearer of them, and the row has no figure.
      if (bracketed) {
        printf "offset_ps = %.1f\n", offset
        printf "offset_abs_ps = %.1f\n", abs(offset)
      } else {
        printf "decode_offset_beyond_ps = %.1f\n", abs(xs[below]) < abs(xs[above]) ? xs[below] : xs[above]
        printf "decode.sh: the decoded error crosses zero between %.1f and %.1f ps, which no word in between brackets\n", xs[below], xs[above] > "/dev/stderr"
      }
    }' "$out/words.txt"
}

if [ "${1:-}" = table ]; then
  decode "$2" "$3" "$4" "${5:-}"
  exit
fi

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
dir=$SIGNOFF_DIR/decode
jobs=${DECODE_JOBS:-2}
mkdir -p "$dir"
bash "$root/benches/kitcells.sh" "$dir/kitcells.spice" clkbuf_4 buf_2

# Decks of runs, each deck one ngspice run of up to 40 words and each run NAME:WORD,WORD,... with
# every word an offset in ps from its divider edge, FROM..TO/STEP for a row of them, or an offset
# and h for a word that lands after a hop and is not counted. The decoder starts afresh with each
# run and its first two words lead it in. A hop further than the vernier reaches drops the word
# that lands, and the word after it is not decoded, so a hop lands on three words at one offset
# of which the last is counted.
# CI runs one deck of fifteen words, about 67 s of CPU each at tt: the lock point in 25 ps steps
# from 100 ps late to 125 ps early, across the sampler instants on either side of it (about half
# a spacing away), and 1.15 periods late, where the error must saturate with its sign.
# `make decode-sweep` runs the dense set, which also tracks slips beyond the window of a single
# word.
ci_deck="near:150,125,100..-125/-25+late:1800,1800,1800"
decks=${DECODE_DECKS:-$ci_deck}

# words of one run, one a line: offset and 1 when counted
words_of() {
  awk -v spec="${1#*:}" 'BEGIN {
    n = split(spec, item, ",")
    for (i = 1; i <= n; i++) {
      if (item[i] ~ /^-?[0-9.]+\.\.-?[0-9.]+\/-?[0-9.]+$/) {
        split(item[i], part, /\.\.|\//)
        if (part[3] == 0 || (part[2] - part[1]) / part[3] < 0) bad = 1
        else for (x = part[1]; (part[3] > 0) ? x <= part[2] + 1e-9 : x >= part[2] - 1e-9; x += part[3]) print x, 1
      } else if (item[i] ~ /^-?[0-9.]+h$/) print item[i] + 0, 0
      else if (item[i] ~ /^-?[0-9.]+$/) print item[i] + 0, 1
      else bad = 1
    }
    if (bad) { print "decode.sh: bad run " spec > "/dev/stderr"; exit 1 }
  }'
}

# run folder NAME with the deck, its includes and run.spice from the remaining arguments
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
  if grep -qiE "timestep too small|singular matrix|unknown subckt|no such" \
       "$dir/$name/run.log" "$dir/$name/run.err"; then
    echo "decode.sh: simulation error in run $name" >&2; return 1
  fi
}

start_time=$(date +%s)

# every deck: its words and the run of each word
failed=0
number=0
for deck in $decks; do
  number=$((number + 1))
  name=deck$number
  mkdir -p "$dir/$name"
  : > "$dir/$name/words.txt"
  IFS=+ read -ra runs <<< "$deck"
  for run in "${runs[@]}"; do
    words_of "$run" | awk -v run="${run%%:*}" '{ print run, $1, $2 }' >> "$dir/$name/words.txt" || exit 1
  done
  words=$(wc -l < "$dir/$name/words.txt")
  # Each reference pulse must end before the next begins, 12.2 ns before its frame ends.
  awk -v name="$name" 'NR > 1 && $2 < last - 12000 { bad = 1 } { last = $2 }
    END { if (NR > 40 || bad) { print "decode.sh: " name " has over 40 words or a drop of over 12 ns" > "/dev/stderr"; exit 1 } }' \
    "$dir/$name/words.txt" || exit 1
  params=$(awk '{ printf "o%d=%sp ", NR, $2; last = $2 } END { for (i = NR + 1; i <= 40; i++) printf "o%d=%sp ", i, last; printf "olast=%sp", last }' "$dir/$name/words.txt")
  folder "$name" "words=$words $params"
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || failed=1; done
  simulate "$name" &
done
while [ "$(jobs -rp | wc -l)" -gt 0 ]; do wait -n || failed=1; done
[ "$failed" -eq 0 ] || exit 1

table=$dir/conversions.txt
{
  echo "run offset_ps c0 c1 c2 c3 c4 c5 c6 c7 fine div_s0 div_s1 done"
  for number in $(seq 1 "$number"); do
    name=deck$number
    rows=$(grep -c '^row ' "$dir/$name/run.log" || true)
    words=$(wc -l < "$dir/$name/words.txt")
    [ "$rows" -eq "$words" ] || { echo "decode.sh: $name gave $rows of $words words" >&2; exit 1; }
    grep '^row ' "$dir/$name/run.log" | paste -d ' ' "$dir/$name/words.txt" - |
      awk '{ $2 = ""; $3 = ""; $4 = ""; print }' | tr -s ' '
  done
} > "$table"

# hop landings, as run and row
for number in $(seq 1 "$number"); do
  awk '$1 != run { run = $1; row = 0 } { row++ } $3 == 0 { print run, row }' "$dir/deck$number/words.txt"
done > "$dir/skip.txt"

# K as the controller measures it: the second word of each deck is converted in calibration mode
for number in $(seq 1 "$number"); do
  grep '^row ' "$dir/deck$number/run.log" | sed -n 2p
done | awk '{ if ($14 != 1 || $11 <= 0 || $11 >= 40) bad = 1; sum += $11; codes = codes " " $11 }
  END { if (bad || NR == 0) { print "decode.sh: a calibration word was dropped:" codes > "/dev/stderr"; exit 1 }
        printf "# calibration codes%s\ndecode_k = %d\n", codes, int(sum / NR + 0.5) }' > "$dir/k.txt"
cat "$dir/k.txt"
k=$(awk '$1 == "decode_k" { print $3 }' "$dir/k.txt")
decode "$table" "$k" "$dir/decoded" "$dir/skip.txt"

# CPU time of the ngspice runs, the longest and the sum
cat "$dir"/*/cpu.txt | awk '{ t = $1 + $2; s += t; if (t > m) m = t }
  END { printf "decode_cpu_s = %.0f\ndecode_cpu_longest_s = %.0f\n", s, m }'
echo "decode_wall_s = $(( $(date +%s) - start_time ))"

#!/bin/bash
# Divider-edge bench around benches/decode.sp, every word through the controller's decoder
# usage: decode.sh                            (from the loop bench, or alone with its own calibration)
#        decode.sh table WORDS D K ZERO OUTDIR (decode and check a word table)
# The loop bench gives the calibration it took at the corner in DECODE_D_CAL, DECODE_K_CAL and
# DECODE_ZERO_OCTANT, so one calibration serves the transistor run and this bench; without them
# the bench takes its own from benches/tdc.sh cal.
set -euo pipefail

root=$PWD
period=1562.5
meas=${MEAS:-$root/build/bin/meas}

# decoder build
decoder() {
  local out=$1
  mkdir -p "$out"
  iverilog -g2012 -I "$root/tests/rtl" -o "$out/decode_table.vvp" -s decode_table \
    "$root/benches/decode_table.sv" "$root/rtl/codelock_pkg.sv" "$root/rtl/codelock_tdc_norm.sv" \
    "$root/rtl/codelock_tdc_cal.sv" ||
    { echo "decode.sh: decoder build failed" >&2; return 1; }
}

# value NAME FILE: the figure NAME from a "NAME = VALUE" line
value() {
  awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1; exit } END { exit !found }' "$2" ||
    { echo "decode.sh: $2 gives no $1" >&2; return 1; }
}

# calibrate OUTDIR: D, K and the coarse zero from the TDC's calibration words at this corner,
# through the same arithmetic as the controller
calibrate() {
  local out=$1
  mkdir -p "$out"
  ( TIMEFORMAT='%U %S'
    { time SIGNOFF_DIR=$out TDC_JOBS=2 bash "$root/benches/tdc.sh" cal > "$out/tdc_cal.txt" 2> "$out/tdc_cal.err"; } 2> "$out/cpu.txt" ) ||
    { echo "decode.sh: calibration run failed" >&2; tail -20 "$out/tdc_cal.err" >&2; return 1; }
  local table
  table=$(value cal_table "$out/tdc_cal.txt") || return 1
  [ -s "$table" ] || { echo "decode.sh: calibration table $table is missing" >&2; return 1; }
  decoder "$out"
  vvp -n "$out/decode_table.vvp" +cal +table="$table" > "$out/cal.log" ||
    { echo "decode.sh: calibration through the decoder failed" >&2; cat "$out/cal.log" >&2; return 1; }
  {
    echo "decode_d_cal = $(value d_cal "$out/cal.log")"
    echo "decode_k_cal = $(value k_cal "$out/cal.log")"
    echo "decode_zero_octant = $(value zero_octant "$out/cal.log")"
  } > "$out/cal.txt"
}

# decode TABLE D K ZERO OUTDIR: the words through codelock_tdc_norm, then the checks
# Errors and calibration values are in eighths of a fine step, and one spacing is K of them.
# Every word must be valid and carry its sign beyond an eighth of a period, the error must not
# fall, nor jump by a spacing beyond the reference's own move between words less than a spacing
# apart, an end code must read at least the vernier's reach on its side, and beyond one period
# and an eighth the error must sit at one period with its sign. The sweep must reach both ends of
# the vernier and saturate once. The lock offset is the zero crossing of a line fitted to the
# words inside the vernier near it, when no two words from the last below zero to the first
# above it are a spacing or more apart.
decode() {
  local table=$1 d=$2 k=$3 zero=$4 out=$5
  [ -x "$meas" ] || { echo "decode.sh: $meas is not built" >&2; return 1; }
  decoder "$out"
  vvp -n "$out/decode_table.vvp" +table="$table" +d="$d" +k="$k" +zero="$zero" \
    +out="$out/decoded.txt" > "$out/decode_table.log" ||
    { echo "decode.sh: decoder run failed" >&2; cat "$out/decode_table.log" >&2; return 1; }

  # offset, fine count, error, valid and inside of every word, in table order
  paste -d ' ' <(awk 'NR > 1 && NF { f = $11; if (length(f) == 40) f = gsub(/1/, "", f); print $2, f }' "$table") \
    <(awk 'NR > 1 && NF { print $5, $4, $6 }' "$out/decoded.txt") > "$out/words.txt"
  [ -s "$out/words.txt" ] || { echo "decode.sh: no decoded words" >&2; return 1; }
  awk 'NF != 5 || $2 !~ /^[0-9]+$/ || ($4 == 1 && $5 != ($2 > 0 && $2 < 40)) { bad = 1 } END { exit bad }' "$out/words.txt" ||
    { echo "decode.sh: the decoded words do not match the table" >&2; return 1; }
  { echo "offset_ps error"; awk '$4 == 1 { print $1, $3 }' "$out/words.txt"; } > "$out/valid.txt"

  "$meas" monotonic "$out/valid.txt" --x offset_ps --y error > "$out/monotonic.txt"
  local falls
  falls=$(value monotonic_fails "$out/monotonic.txt") || return 1

  local jumps
  jumps=$(awk 'NR > 1' "$out/valid.txt" | sort -g | awk -v t="$period" -v k="$k" '
    function abs(x) { return x < 0 ? -x : x }
    n++ && $1 - x < t / 8 && abs($2 - y - ($1 - x) * 8 * k / t) >= k { bad++ }
    { x = $1; y = $2 }
    END { print bad + 0 }')

  awk -v t="$period" -v d="$d" -v k="$k" -v falls="$falls" -v jumps="$jumps" '
    function abs(x) { return x < 0 ? -x : x }
    { x = $1; count = $2; y = $3
      if ($4 != 1) { dropped++; next }
      if ((x > t / 8 && y <= 0) || (x < -t / 8 && y >= 0)) sign++
      if (count == 0) { late_end++; if (y < d) bound++ }
      else if (count == 40) { early_end++; if (y > -(320 - d)) bound++ }
      else inside++
      if (abs(x) > 9 * t / 8) { beyond++; if (abs(y) != 8 * k || (x > 0) != (y > 0)) unsaturated++ }
      n++; xs[n] = x; ys[n] = y; counts[n] = count }
    END {
      uncovered = (late_end == 0) + (early_end == 0) + (beyond == 0) + (inside == 0)
      for (i = 1; i <= n; i++) {
        if (ys[i] < 0 && (below == "" || xs[i] > xs[below])) below = i
        if (ys[i] > 0 && (above == "" || xs[i] < xs[above])) above = i
      }
      printf "decode_words = %d\n", n + dropped
      printf "decode_words_inside = %d\n", inside
      printf "decode_words_late_end = %d\n", late_end
      printf "decode_words_early_end = %d\n", early_end
      printf "decode_dropped = %d\n", dropped
      printf "decode_monotonic_fails = %d\n", falls
      printf "decode_jump_fails = %d\n", jumps
      printf "decode_sign_fails = %d\n", sign
      printf "decode_bound_fails = %d\n", bound
      printf "decode_unsaturated = %d\n", unsaturated
      printf "decode_uncovered = %d\n", uncovered
      printf "decode_fails = %d\n", falls + jumps + dropped + sign + bound + unsaturated + uncovered
      if (below == "" || above == "") {
        print "decode.sh: the decoded error does not cross zero" > "/dev/stderr"
        exit 0
      }
      # A word that reads zero is the crossing to within a step, so the crossing is the mean of
      # such words, or else the interpolation between the two words around it. Without words
      # less than a spacing apart from the last below zero to the first above it, the offset is
      # only known to lie beyond the nearer of them, and the row gets no figure.
      m = 0; m++; at[m] = xs[below]
      for (i = 1; i <= n; i++)
        if (ys[i] == 0 && xs[i] > xs[below] && xs[i] < xs[above]) { m++; at[m] = xs[i]; zsum += xs[i]; zeros++ }
      m++; at[m] = xs[above]
      for (i = 2; i <= m; i++)
        for (j = i; j > 1 && at[j] < at[j - 1]; j--) { x = at[j]; at[j] = at[j - 1]; at[j - 1] = x }
      for (i = 2; i <= m; i++) if (at[i] - at[i - 1] > gap) gap = at[i] - at[i - 1]
      # That first estimate only places the crossing: a decoded error moves in whole steps, so
      # which words land on the step that reads zero moved it by 7 to 11 ps between word sets
      # (tt 17.0 and 9.4 ps, ff 13.7 and 2.9, with the same calibrations). The offset is the
      # zero of the least-squares line through every word inside the vernier within 80 ps of
      # it, at least three, one of them at or below zero and one at or above, which moved by 0.3
      # to 4 ps between the same sets (the words of the CI run of 555ae8a and of the loop bench with
      # LOOP_TR=0 at tt, ss and ff, 2026-12-22 04:20, decoded again).
      if (gap <= t / 8) {
        if (zeros) first = zsum / zeros
        else first = xs[below] - ys[below] * (xs[above] - xs[below]) / (ys[above] - ys[below])
        for (i = 1; i <= n; i++)
          if (counts[i] > 0 && counts[i] < 40 && abs(xs[i] - first) <= 80) {
            fn++; fx += xs[i]; fy += ys[i]; fxx += xs[i] ^ 2; fxy += xs[i] * ys[i]
            if (ys[i] <= 0) fneg++; if (ys[i] >= 0) fpos++
          }
        printf "decode_offset_first_ps = %.1f\n", first
        printf "decode_offset_fit_words = %d\n", fn
        if (fn >= 3 && fneg && fpos && fn * fxx - fx ^ 2 > 0) {
          slope = (fn * fxy - fx * fy) / (fn * fxx - fx ^ 2)
          offset = -(fy - slope * fx) / fn / slope
          printf "offset_ps = %.1f\n", offset
          printf "offset_abs_ps = %.1f\n", abs(offset)
        } else
          printf "decode.sh: fewer than three words inside the vernier within 80 ps of %.1f ps, or none at or on one side of zero\n", first > "/dev/stderr"
      } else {
        printf "decode_offset_beyond_ps = %.1f\n", abs(xs[below]) < abs(xs[above]) ? xs[below] : xs[above]
        printf "decode.sh: the decoded error crosses zero between %.1f and %.1f ps, which no word in between brackets\n", xs[below], xs[above] > "/dev/stderr"
      }
    }' "$out/words.txt"
}

if [ "${1:-}" = table ]; then
  [ $# -eq 6 ] || { echo "usage: decode.sh table WORDS D K ZERO OUTDIR" >&2; exit 2; }
  decode "$2" "$3" "$4" "$5" "$6"
  exit
fi

[ $# -eq 0 ] || { echo "usage: decode.sh | decode.sh table WORDS D K ZERO OUTDIR" >&2; exit 2; }
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
dir=$SIGNOFF_DIR/decode
jobs=${DECODE_JOBS:-2}
mkdir -p "$dir"
bash "$root/benches/kitcells.sh" "$dir/kitcells.spice" clkbuf_4 buf_2

# Word sets
# A set is one or more decks separated by spaces, a deck is one ngspice run of up to 40 words
# and holds runs separated by "+", and a run is NAME:WORD,WORD,... with every word an offset in
# ps from its divider edge, or FROM..TO/STEP for a row of them. The decoder starts afresh with
# each run, and counts slips from word to word within one.
# The CI set is one deck. It covers the window of a single word in two runs from the lock point
# outwards, one to 1.15 periods late, where the error must saturate, and one to 0.96 period
# early, where the decoder must count the slip. A run begins inside the vernier because a word
# beyond the window aliases by a period until the words before it show the slip, and a run moves
# at most 500 ps a word because the decoder counts a coarse jump of half a period as a slip. The
# runs cross both ends of the vernier (about 300 to 450 ps from the lock point at tt) into the
# coarse region. Their first words, from 60 ps late to 60 ps early in 30 ps steps, about two
# vernier steps because the steps of single words are uneven, bracket the zero and place the
# lock offset that the loop bench checks its held offset against. The deck's first word goes
# out before the deck has found the divider edge and lands where the edge comes at tt (40 to
# 45 ps early at ff), so the late run leads with a word aimed at 60 ps that only adds a point
# inside the vernier, and the words aimed near the zero come after it. A word costs 60 to 90 s
# of CPU; the five words around the zero were a deck of their own until the CI run of 555ae8a,
# beside twelve from 50 ps outwards. With the zero's words first in the deck, the word aimed at
# 0 landed at -40 ps at ff (loop bench with LOOP_TR=0 at ff, 2026-12-22 04:25). `make decode-sweep` runs the dense set, 25 ps steps across
# the vernier and its ends and 50 ps steps on to 1.5 periods either side.
ci_set="late:60,0,30,60,150,380,800,1300,1800+early:-30,-60,-150,-380,-800,-1150,-1500"
decks=${DECODE_DECKS:-$ci_set}

# words of one run, one offset a line
words_of() {
  awk -v spec="${1#*:}" 'BEGIN {
    n = split(spec, item, ",")
    for (i = 1; i <= n; i++) {
      if (item[i] ~ /^-?[0-9.]+\.\.-?[0-9.]+\/-?[0-9.]+$/) {
        split(item[i], part, /\.\.|\//)
        if (part[3] == 0 || (part[2] - part[1]) / part[3] < 0) bad = 1
        else for (x = part[1]; (part[3] > 0) ? x <= part[2] + 1e-9 : x >= part[2] - 1e-9; x += part[3]) print x
      } else if (item[i] ~ /^-?[0-9.]+$/) print item[i] + 0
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
failed=0

# Its own calibration runs a divider probe beside its first conversion and then its words in two
# parts, so it holds two job places.
if [ -n "${DECODE_D_CAL:-}" ] && [ -n "${DECODE_K_CAL:-}" ] && [ -n "${DECODE_ZERO_OCTANT:-}" ]; then
  mkdir -p "$dir/cal"
  {
    echo "decode_d_cal = $DECODE_D_CAL"
    echo "decode_k_cal = $DECODE_K_CAL"
    echo "decode_zero_octant = $DECODE_ZERO_OCTANT"
    echo "decode_cal_given = 1"
  } > "$dir/cal/cal.txt"
  echo "0 0" > "$dir/cal/cpu.txt"
  true &
else
  calibrate "$dir/cal" &
fi
cal_pid=$!
busy() {
  local n
  n=$(jobs -rp | wc -l)
  kill -0 "$cal_pid" 2>/dev/null && n=$((n + 1))
  echo "$n"
}

number=0
for deck in $decks; do
  number=$((number + 1))
  name=deck$number
  mkdir -p "$dir/$name"
  : > "$dir/$name/words.txt"
  IFS=+ read -ra runs <<< "$deck"
  for run in "${runs[@]}"; do
    words_of "$run" | awk -v run="${run%%:*}" '{ print run, $1 }' >> "$dir/$name/words.txt" || exit 1
  done
  words=$(wc -l < "$dir/$name/words.txt")
  # Each reference pulse must end before the next begins, 12.2 ns before its frame ends.
  awk -v name="$name" 'NR > 1 && $2 < last - 12000 { bad = 1 } { last = $2 }
    END { if (NR > 40 || bad) { print "decode.sh: " name " has over 40 words or a drop of over 12 ns" > "/dev/stderr"; exit 1 } }' \
    "$dir/$name/words.txt" || exit 1
  params=$(awk '{ printf "o%d=%sp ", NR, $2; last = $2 } END { for (i = NR + 1; i <= 40; i++) printf "o%d=%sp ", i, last; printf "olast=%sp", last }' "$dir/$name/words.txt")
  folder "$name" "words=$words $params"
  while [ "$(busy)" -ge "$jobs" ]; do wait -n || failed=1; done
  [ "$failed" -eq 0 ] || break
  simulate "$name" &
done
while [ "$(jobs -rp | wc -l)" -gt 0 ]; do wait -n || failed=1; done
[ "$failed" -eq 0 ] || exit 1
[ -s "$dir/cal/cal.txt" ] || { echo "decode.sh: no calibration" >&2; exit 1; }

table=$dir/conversions.txt
{
  echo "run offset_ps c0 c1 c2 c3 c4 c5 c6 c7 fine div_s0 div_s1 done"
  for number in $(seq 1 "$number"); do
    name=deck$number
    rows=$(grep -c '^row ' "$dir/$name/run.log" || true)
    words=$(wc -l < "$dir/$name/words.txt")
    [ "$rows" -eq "$words" ] || { echo "decode.sh: $name gave $rows of $words words" >&2; exit 1; }
    grep '^row ' "$dir/$name/run.log" | paste -d ' ' "$dir/$name/words.txt" - |
      awk '{ $2 = ""; $3 = ""; print }' | tr -s ' '
  done
} > "$table"

cat "$dir/cal/cal.txt"
d=$(value decode_d_cal "$dir/cal/cal.txt")
k=$(value decode_k_cal "$dir/cal/cal.txt")
zero=$(value decode_zero_octant "$dir/cal/cal.txt")
decode "$table" "$d" "$k" "$zero" "$dir/decoded"

# CPU time of the calibration and the decks
awk '{ printf "decode_cal_cpu_s = %.0f\n", $1 + $2 }' "$dir/cal/cpu.txt"
cat "$dir"/deck*/cpu.txt | awk '{ t = $1 + $2; s += t; if (t > m) m = t }
  END { printf "decode_cpu_s = %.0f\ndecode_cpu_longest_s = %.0f\n", s, m }'
echo "decode_wall_s = $(( $(date +%s) - start_time ))"

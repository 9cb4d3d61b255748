#!/bin/bash
# codelock_tdc testbench around benches/tdc.sp
# usage: benches/tdc.sh vernier | ci | full
# Conversions run in chunks, TDC_JOBS ngspice processes at once (default 4). TDC_SWEEP=full
# turns ci into the full sweep, for the make target that runs it through the tdcsweep bench.
set -euo pipefail

mode=${1:?usage: tdc.sh vernier | ci | full}
[ "$mode" = ci ] && [ "${TDC_SWEEP:-}" = full ] && mode=full
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}"
root=$PWD
dir=$SIGNOFF_DIR/tdc
jobs=${TDC_JOBS:-4}
meas=${MEAS:-$root/build/bin/meas}
stages=40
mkdir -p "$dir"
bash benches/kitcells.sh "$dir/kitcells.spice" clkbuf_4 buf_2

vdd=$SIGNOFF_VDD

# A conversion every 9 ns with a 2.5 ns high time rather than every 25 ns. The word is read 8 ns
# after the rising edge, the time by which the specification wants it valid at ss.
refperiod=9000
refhigh=2500
readat=8000
window=700

# Half-phase, divider and reference sources for a list of conversions. Each line of CONVFILE
# gives a conversion's reference start time, the delay of its rising reference edge after the
# rising h0 edge (ps, at the sources), a skew added to the rising edges of half-phase SKEWPHASE
# and the DCO period (ps). The half-phases run only in a window around each reference edge, from
# PRE periods plus 0.7 ns before it to 2.5 spacings plus POST after it, and hold their levels
# between windows, so the idle part of each conversion costs the simulator little. Within a
# window they are the periodic eight-phase set with 60 ps edges.
# sources CONVFILE PRE POST_PS DIVMODE SKEWPHASE
sources() {
  awk -v pre="$2" -v post="$3" -v divmode="$4" -v skewphase="$5" '
    function floor(x) { return (x < 0 && int(x) != x) ? int(x) - 1 : int(x) }
    function add(k, t, lv) { pts[k] = pts[k] sprintf(" %.3fp %s %.3fp %s", t, lvl[k] ? "{vdd}" : 0, t + edge[k], lv ? "{vdd}" : 0); lvl[k] = lv }
    { r[n + 0] = $1; d[n + 0] = $2; x[n + 0] = $3; per[n + 0] = $4; n++ }
    END {
      for (k = 0; k < 10; k++) { pts[k] = "0 0"; lvl[k] = 0; edge[k] = (k < 8) ? 60 : 100 }
      for (i = 0; i < n; i++) {
        T = per[i]
        mid = r[i] + 150; ws = mid - pre * T - 700; we = mid + 2.5 * T / 8 + post + x[i]
        if (ws < 100) ws = 100
        for (k = 0; k < 8; k++) {
          base = mid - d[i] - 30 + k * T / 8
          sk = (k == skewphase) ? x[i] : 0
          ph = (ws + 70 - base) - T * floor((ws + 70 - base) / T)
          lv = (ph < T / 2) ? 1 : 0
          if (lv != lvl[k]) add(k, ws, lv)
          j = floor((ws - base) / T) - 1
          for (; base + j * T < we; j++) {
            tr = base + j * T + sk; tf = base + j * T + T / 2
            if (tr > ws + 70 && tr < we && tr < tf - 100) add(k, tr, 1)
            if (tf > ws + 70 && tf < we) add(k, tf, 0)
          }
        }
        if (divmode) {
          # div rises a clock-to-output delay (100 ps) after the h0 edge, div4 half a period later
          tdiv = mid - d[i] + 50
          add(8, tdiv, 1); add(9, tdiv + T / 2, 1)
          add(8, we + 200, 0); add(9, we + 200, 0)
        }
      }
      for (k = 0; k < 10; k++) {
        name = (k < 8) ? "h" k : (k == 8 ? "div" : "div4")
        printf "v%s %ss 0 pwl(", name, name
        m = split(pts[k], a, " ")
        for (q = 1; q <= m; q++) { printf "%s%s", (q % 12 == 1 && q > 1) ? "\n+ " : (q > 1 ? " " : ""), a[q] }
        print ")"
      }
    }' "$1"
}

run_deck() {
  local folder=$1
  ( cd "$folder" && ngspice -b tdc.sp > run.log 2> run.err ) || { echo "tdc: ngspice failed in $folder" >&2; tail -20 "$folder/run.log" "$folder/run.err" >&2; return 1; }
  if grep -qiE "simulation interrupted|timestep too small|singular matrix|no such|unknown subckt|error" "$folder/run.log" "$folder/run.err"; then
    echo "tdc: simulation error in $folder" >&2; grep -iE "error|timestep|interrupted" "$folder/run.log" "$folder/run.err" | head >&2; return 1
  fi
}

# Every row must carry each time and word; a failed measure leaves -1.
check_rows() {
  local file=$1 count=$2 withdiv=$3
  [ -s "$file" ] || { echo "tdc: no conversions measured in $file" >&2; return 1; }
  awk -v n="$count" -v withdiv="$withdiv" -v f="$file" '
    NF != 15 { bad++ }
    { for (i = 2; i <= 12; i++) if ($i + 0 < 0 && (i != 5 || withdiv)) bad++ ; rows++ }
    END { if (bad || rows != n) { printf "tdc: %s: %d failed measures, %d of %d rows\n", f, bad, rows, n > "/dev/stderr"; exit 1 } }' "$file"
}

# Each instants row is the conversion, the ref pin to rclk and h0 pin to tap crossing delays,
# the start and stop after the end of the clear (ps), then an instant and rclk's time after it
# for each sampler; a failed measure leaves a time out of range. A stop lost in the clear of a
# settling conversion is timed at the next stop edge, which can be a conversion later.
check_instants() {
  local file=$1 count=$2 span=$3
  [ -s "$file" ] || { echo "tdc: no sampler instants measured in $file" >&2; return 1; }
  awk -v n="$count" -v span="$span" -v f="$file" '
    NF != 13 || $2 <= 0 || $2 > 2000 || $3 <= 0 || $3 > 2000 || $4 < -2000 || $4 > 2000 || $5 < -1e6 { bad++ }
    NF == 13 { for (i = 7; i <= 13; i += 2) if ($i < -2 * span || $i > 2 * span) bad++ }
    { rows++ }
    END { if (bad || rows != n) { printf "tdc: %s: %d failed measures, %d of %d rows\n", f, bad, rows, n > "/dev/stderr"; exit 1 } }' "$file"
}

# convert NAME CAL PLAN PRE POST_PS WITHDIV SKEWPHASE [SPAN_PS [SETTLE]]
# PLAN lists conversions in order, one a line: delay (ps after the h0 edge), skew of the skewed
# half-phase (ps), run number and DCO period (ps). The runs are dealt to up to $jobs chunks, one deck
# each, and keep their order there. Each run is led in by a settling conversion at its first
# delay, because the TDC takes its stop from the octant of the conversion before: without it a
# run would start from the last octant of the run before it in the chunk. The rows of every
# conversion go to $dir/NAME.rows with the chunk, run, skew and delay in front, and the settling
# ones carry run number -1. SETTLE 0 leaves them out where only the coarse word counts. With
# SPAN_PS (a quarter period) the deck also times each sampler against its nearest instant, and
# those rows go to $dir/NAME.instants in the same way.
convert() {
  local name=$1 cal=$2 plan=$3 pre=$4 post=$5 withdiv=$6 skewphase=$7 span=${8:-0} settle=${9:-1}
  local instants=1
  [ "$span" != 0 ] || instants=0
  local runs chunks c part count tstop failed=0
  local -a parts=() pids=() counts=()
  runs=$(awk '{ print $3 }' "$plan" | sort -n | uniq | wc -l)
  chunks=$(( jobs < runs ? jobs : runs ))
  for (( c = 0; c < chunks; c++ )); do
    part=$dir/${name}_part$c
    rm -rf "$part"; mkdir -p "$part"
    # runs go to chunks in turn
    awk -v c="$c" -v n="$chunks" -v settle="$settle" '{ lead = !($3 in id); if (lead) id[$3] = runs++ }
      id[$3] % n == c { if (lead && settle) printf "%s %s -1 %s\n", $1, $2, $4; print }' "$plan" > "$part/plan"
    awk -v r="$refperiod" '{ printf "%.3f %.3f %.3f %.3f\n", 2000 + (NR - 1) * r, $1, $2, $4 }' "$part/plan" > "$part/conv"
    count=$(wc -l < "$part/conv")
    tstop=$(awk -v n="$count" -v r="$refperiod" 'BEGIN { printf "%.0f", 2000 + n * r + 1000 }')
    sources "$part/conv" "$pre" "$post" "$withdiv" "$skewphase" > "$part/sources.inc"
    {
      echo "* $name, chunk $c"
      echo ".include $SIGNOFF_HEADER"
      echo ".include $SIGNOFF_NETLIST"
      echo ".include $dir/kitcells.spice"
      echo ".param vdd=$vdd refperiod=${refperiod}p refhigh=${refhigh}p tfirst=2000p calv=$cal"
      echo ".csparam half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }') first=1 count=$count"
      echo ".csparam window=${window}p tstop=${tstop}p readat=${readat}p withdiv=$withdiv"
      echo ".csparam instants=$instants span=${span}p"
    } > "$part/run.inc"
    cp benches/tdc.sp "$part/tdc.sp"
    run_deck "$part" &
    parts+=("$part"); pids+=($!); counts+=("$count")
  done

  for c in "${!pids[@]}"; do
    wait "${pids[$c]}" || failed=1
  done
  [ "$failed" -eq 0 ] || exit 1
  for c in "${!parts[@]}"; do
    check_rows "${parts[$c]}/rows.txt" "${counts[$c]}" "$withdiv" || failed=1
    [ "$instants" -eq 0 ] || check_instants "${parts[$c]}/instants.txt" "${counts[$c]}" "$span" || failed=1
  done
  [ "$failed" -eq 0 ] || exit 1
  local kind
  for kind in rows instants; do
    [ "$kind" = rows ] || [ "$instants" -eq 1 ] || continue
    for c in "${!parts[@]}"; do
      awk -v c="$c" 'NR == FNR { delay[FNR] = $1; skew[FNR] = $2; run[FNR] = $3; next }
        { print c, run[FNR], skew[FNR], delay[FNR], $0 }' "${parts[$c]}/plan" "${parts[$c]}/$kind.txt"
    done > "$dir/$name.$kind"
  done
}

# Table for meas: each conversion with the coarse bits of the one before it in its chunk and its
# 40 fine bits. Row columns: chunk run skew delay k tr tf tp tdv, the fine bits as four 10-bit
# words, coarse div done tdone dly ofs, where delay and skew are the plan's, at the sources, and dly is the reference
# delay measured at the pins. The table's delay is column DELAYCOL plus ADD.
# table ROWS DELAYCOL [ADD]
table() {
  awk -v col="$2" -v add="${3:-0}" -v m="$stages" '
    BEGIN { printf "delay_ps"; for (k = 0; k < 8; k++) printf " c%d", k; for (k = 0; k < 8; k++) printf " pc%d", k
            for (i = 0; i < m; i++) printf " f%d", i; print " done" }
    $1 != chunk { chunk = $1; have = 0 }
    {
      if (have && $2 >= 0) {
        line = sprintf("%.2f", $col + add)
        for (k = 0; k < 8; k++) line = line " " int($14 / 2 ^ k) % 2
        for (k = 0; k < 8; k++) line = line " " int(prev / 2 ^ k) % 2
        for (i = 0; i < m; i++) line = line " " int($(10 + int(i / 10)) / 2 ^ (i % 10)) % 2
        print line, $16
      }
      prev = $14; have = 1
    }' "$1"
}

period_of() { awk -v f="$1" 'BEGIN { printf "%.3f", 1e6 / f }'; }

spacing_of() { awk -v f="$1" 'BEGIN { printf "%.4f", 1e6 / f / 8 }'; }

# Each half-phase window opens a DCO period plus 0.7 ns before the reference edge, so the
# selected copy carries its previous pulse into the clear.
case $mode in
  vernier)
    # Calibration mode: the copy of the half-phase after the reference starts the vernier and the
    # copy of the next one stops it, so the start-to-stop delay is one spacing. The DCO period
    # steps from 1.2 ns to 6 ns, one conversion each, which takes the delay from 150 ps to 750 ps
    # in 100 ps steps, past the end of the chain. The reference sits half a spacing after the h0
    # edge and each conversion's selection comes from the one before. The third column of the
    # plan carries the spacing.
    plan=$dir/vernier.plan
    awk 'BEGIN { for (s = 150; s <= 750; s += 100) printf "%.3f %.3f 0 %.3f\n", s / 2, s, 8 * s }' > "$plan"
    jobs=1
    convert vernier "{vdd}" "$plan" 0.6 200 0 -1
    table "$dir/vernier.rows" 3 > "$dir/vernier.txt"
    "$meas" vernier "$dir/vernier.txt" --stages "$stages" --cover-ps 223.2 > "$dir/vernier.out" ||
      { echo "tdc: meas vernier failed" >&2; cat "$dir/vernier.out" >&2; exit 1; }
    cat "$dir/vernier.out"
    awk '$2 >= 0 && $16 == 1 && $17 > worst { worst = $17 } END { printf "tdc_done_ns = %.3f\n", worst / 1000 }' "$dir/vernier.rows"
    awk '$1 == "vernier_step_ps" { print "tdc_step_ps =", $3 } $1 == "vernier_cover" { print "tdc_cover =", $3 }' "$dir/vernier.out"
    ;;

  ci | full)
    # ci: steps of TDC_CI_STEP ps within TDC_CI_HALF ps of each sampler instant at each of
    # TDC_CI_FREQS, every second window swept downwards so a stale selection is met from both
    # sides. The instants are measured first, below, in a probe and two to four rounds of single
    # conversions. A conversion costs about 33 s of CPU at tt, and the CI set with its eight
    # settling conversions about 18 minutes, so CI keeps three delays at 720 MHz and `make
    # tdc-instants` takes the 2 ps steps within 30 ps at 560 and 720 MHz. The three are 12 ps
    # apart, because meas fits the step to the run and within 4 ps at ss (21 ps a step) every
    # code is the same.
    # full: 2 ps steps over two spacings upwards from a spacing before instant 0.
    # The reference delay is the plan's, at the sources; the h0 search window of the deck keeps
    # the measured one clear of a wrap inside any window.
    total=0
    half=${TDC_CI_HALF:-12}
    step=${TDC_CI_STEP:-12}
    freqs=${TDC_CI_FREQS:-720}
    [ "$mode" = full ] && freqs="560 720"
    for freq in $freqs; do
      period=$(period_of $freq)
      spacing=$(spacing_of $freq)
      span=$(awk -v p="$period" 'BEGIN { printf "%.3f", p / 4 }')
      window=$(awk -v s="$spacing" 'BEGIN { print 3.5 * s }')

      # Sampler instants. Sampler k compares tap k (the divider's flop and a front end after
      # half-phase k) with tap k+4 on the rising rclk (two inverters after the ref pin), and
      # the reference reaches its pin tens of ps later than the half-phases do. A probe
      # conversion half a spacing after the h0 edge times the crossing of taps 0 and 4, rclk
      # and that skew, which puts the crossing on rclk at a delay of "cross" at the sources.
      probe=$dir/probe_$freq
      awk -v s="$spacing" -v p="$period" 'BEGIN { printf "%.3f 0 0 %.3f\n", s / 2, p }' > "$probe.plan"
      convert "probe_$freq" 0 "$probe.plan" 1 300 0 -1 "$span" 0
      figures=$(awk 'NR == FNR { pin = $18 - $4; next }
        pin != "" { printf "%.3f %.3f %.3f\n", $7 - $6, pin, $7 - $6 - pin; found = 1 }
        END { exit !found }' "$probe.rows" "$probe.instants") ||
        { echo "tdc: the probe at $freq MHz gave no sampler instant" >&2; exit 1; }
      read -r crossing skew cross <<< "$figures"

      # Coarse bit 0 does not flip on that crossing: the samplers' StrongARMs still take in
      # their inputs after rclk has crossed, for tens of ps at tt and more at ss. Bisect for the
      # flip within a quarter period either side, where bit 0 has no other flip, $jobs single
      # conversions a round (no settling: the samplers keep nothing from the conversion before),
      # until the flip is known to within the CI step.
      low=-$span
      high=$span
      seen=""
      round=0
      while awk -v l="$low" -v h="$high" -v d="$step" 'BEGIN { exit !(h - l > d) }'; do
        awk -v l="$low" -v h="$high" -v n="$jobs" -v o="$cross" -v p="$period" 'BEGIN {
          for (i = 1; i <= n; i++) printf "%.3f 0 %d %.3f\n", o + l + (h - l) * i / (n + 1), i, p }' > "$probe.plan"
        convert "flip_${freq}_$round" 0 "$probe.plan" 1 300 0 -1 "$span" 0
        bracket=$(awk -v l="$low" -v h="$high" -v o="$cross" '
          { a = $4 - o; if ($14 % 2) { if (a < h) h = a; ones[a] = 1 } else { if (a > l) l = a; zeros[a] = 1 } }
          END { for (z in zeros) for (u in ones) if (z + 0 > u + 0) exit 1
                printf "%.3f %.3f %s%s\n", l, h, length(zeros) ? "0" : "", length(ones) ? "1" : "" }' "$dir/flip_${freq}_$round.rows") ||
          { echo "tdc: coarse bit 0 is not monotonic in the delay at $freq MHz (see flip_${freq}_$round.rows)" >&2; exit 1; }
        read -r low high found <<< "$bracket"
        seen=$seen$found
        round=$(( round + 1 ))
      done
      [[ $seen == *0* && $seen == *1* ]] ||
        { echo "tdc: coarse bit 0 did not flip within a quarter period of the crossing at $freq MHz" >&2; exit 1; }
      read -r lag offset shift < <(awk -v l="$low" -v h="$high" -v c="$crossing" -v x="$cross" 'BEGIN {
        a = (l + h) / 2; printf "%.3f %.3f %.3f\n", -a, c + a, x + a }')
      echo "tdc_instant_offset_ps_$freq = $offset"
      echo "tdc_sampler_lag_ps_$freq = $lag"
      echo "tdc_ref_skew_ps_$freq = $skew"

      plan=$dir/${mode}_$freq.plan
      if [ "$mode" = ci ]; then
        awk -v s="$spacing" -v p="$period" -v h="$half" -v d="$step" -v o="$shift" 'BEGIN { n = int(2 * h / d + 0.5)
          for (k = 0; k < 8; k++) for (i = 0; i <= n; i++) {
            x = (k % 2 == 0) ? -h + d * i : h - d * i; printf "%.3f 0 %d %.3f\n", k * s + x + o, k, p } }' > "$plan"
      else
        awk -v s="$spacing" -v p="$period" -v o="$shift" 'BEGIN { n = 0
          for (x = -s; x <= s; x += 2) printf "%.3f 0 %d %.3f\n", x + o, int(n++ / 28), p }' > "$plan"
      fi
      convert "${mode}_$freq" 0 "$plan" 1 300 0 -1 "$span"
      table "$dir/${mode}_$freq.rows" 4 > "$dir/${mode}_$freq.txt"
      "$meas" tdc "$dir/${mode}_$freq.txt" --spacing-ps "$spacing" --cover-ps 223.2 --stages "$stages" > "$dir/${mode}_$freq.out" ||
        { echo "tdc: meas tdc failed at $freq MHz" >&2; cat "$dir/${mode}_$freq.out" >&2; exit 1; }
      awk -v f="$freq" '/ = / { sub(/ *=/, "_" f " ="); print }' "$dir/${mode}_$freq.out"
      fails=$(awk '$1 == "tdc_fails" { print $3 }' "$dir/${mode}_$freq.out")
      [ -n "$fails" ] || { echo "tdc: meas printed no tdc_fails" >&2; exit 1; }
      total=$(( total + fails ))
      awk -v f="$freq" '$2 >= 0 && $16 == 1 && $17 > worst { worst = $17 } END { printf "tdc_done_ns_%s = %.3f\n", f, worst / 1000 }' "$dir/${mode}_$freq.rows"

      # How far rclk came from each swept instant against the plan, the earliest start and stop
      # after the end of the clear (a start inside the clear is launched by its end), and in ci,
      # where run k sweeps instant k, how many instants' coarse bit took both values in its run.
      awk -v f="$freq" -v s="$spacing" -v o="$shift" -v lag="$lag" '
        function abs(v) { return v < 0 ? -v : v }
        function floor(v) { return (v < 0 && int(v) != v) ? int(v) - 1 : int(v) }
        $2 < 0 { next }
        {
          x = $4 - o; m = floor(x / s + 0.5); k = (m % 8 + 8) % 8; aim = x - m * s - lag
          for (i = 10; i <= 16; i += 2) if ($i == k) { err = abs($(i + 1) - aim); if (err > worst) worst = err; seen++ }
          if (rows++ == 0 || $8 < start) start = $8
          if (rows == 1 || $9 < stop) stop = $9
        }
        END {
          if (!seen) exit 1
          printf "tdc_instant_err_ps_%s = %.3f\n", f, worst
          printf "tdc_start_after_clear_ps_%s = %.3f\n", f, start
          printf "tdc_stop_after_clear_ps_%s = %.3f\n", f, stop
        }' "$dir/${mode}_$freq.instants" || { echo "tdc: no swept instant timed at $freq MHz" >&2; exit 1; }
      if [ "$mode" = ci ]; then
        awk -v f="$freq" '$2 >= 0 { bit = int($14 / 2 ^ $2) % 2; seen[$2, bit] = 1 }
          END { for (k = 0; k < 8; k++) n += ((k, 0) in seen) && ((k, 1) in seen); printf "tdc_instants_flipped_%s = %d\n", f, n }' "$dir/${mode}_$freq.rows"
      fi
    done
    echo "tdc_sweep_fails = $total"
    ;;

  *)
    echo "tdc: unknown mode $mode" >&2; exit 2 ;;
esac

#!/bin/bash
# codelock_tdc testbench around benches/tdc.sp
# usage: benches/tdc.sh vernier | dword | cal | ci | full
# Conversions run in chunks, TDC_JOBS ngspice processes at once (default 2). TDC_SWEEP=full
# turns ci into the full sweep, for the make target that runs it through the tdcsweep bench.
set -euo pipefail

mode=${1:?usage: tdc.sh vernier | dword | cal | ci | full}
[ "$mode" = ci ] && [ "${TDC_SWEEP:-}" = full ] && mode=full
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}"
root=$PWD
dir=$SIGNOFF_DIR/tdc
jobs=${TDC_JOBS:-2}
meas=${MEAS:-$root/build/bin/meas}
stages=40
mkdir -p "$dir"
bash benches/kitcells.sh "$dir/kitcells.spice" clkbuf_4 buf_2
vdd=$SIGNOFF_VDD

# The word is read 8 ns after the rising reference edge, the time by which the specification
# wants it valid at ss. The reference is high for 2.5 ns.
readat=8000
refhigh=2500

# Sampler check window: a coarse bit is checked where its phase pair keeps its order from
# EARLY ps before to LATE ps after the sampler clock crosses half supply at the TDC.
early=40
late=80

# Sources for a list of conversions. Each line of CONVFILE gives, in ps at the sources: the
# rising reference edge r, the reference's offset x after the rising div edge, the DCO period T,
# a rising p0 edge, the mode (cal1 cal0 as 0 to 3), the start and end of the conversion's slot
# and the number of DCO periods the phases run before r. div is a square wave of period DIVPERIOD
# rising at r - x, cut to each slot, and div4 follows it half a DCO period later. With CONT set
# the phases run through the whole deck; otherwise only from PRE periods and 0.7 ns before r to
# 2.5 spacings and 1 ns after it, and they hold their levels in between, so the idle part of a
# conversion costs the simulator little. The phases have 60 ps edges at the sources.
# sources CONVFILE DIVPERIOD CONT WITHDIV
sources() {
  awk -v divperiod="$2" -v cont="$3" -v withdiv="$4" -v refhigh="$refhigh" '
    function floor(v) { return (v < 0 && int(v) != v) ? int(v) - 1 : int(v) }
    function add(k, t, lv, e) { if (lv == lvl[k]) return
      pts[k] = pts[k] sprintf(" %.3fp %s %.3fp %s", t, lvl[k] ? "{vdd}" : 0, t + e, lv ? "{vdd}" : 0); lvl[k] = lv }
    # square wave of period P and high time P/2 rising at t0, cut to [s0, s1), on source k
    function square(k, t0, P, s0, s1,   j, tr) {
      add(k, s0, (s0 - t0 - P * floor((s0 - t0) / P)) < P / 2, 100)
      for (j = floor((s0 - t0) / P); t0 + j * P < s1; j++) {
        tr = t0 + j * P
        if (tr > s0 + 100 && tr < s1 - 100) add(k, tr, 1, 100)
        if (tr + P / 2 > s0 + 100 && tr + P / 2 < s1 - 100) add(k, tr + P / 2, 0, 100)
      }
    }
    { i = n++; r[i] = $1; x[i] = $2; per[i] = $3; a[i] = $4; md[i] = $5; s0[i] = $6; s1[i] = $7; pre[i] = $8 }
    END {
      for (k = 0; k < 14; k++) { pts[k] = "0 0"; lvl[k] = 0 }
      for (i = 0; i < n; i++) {
        T = per[i]
        # reference, mode pins
        add(8, r[i], 1, 300); add(8, r[i] + refhigh, 0, 300)
        add(11, s0[i] + 100, int(md[i] / 2) % 2, 100); add(10, s0[i] + 100, md[i] % 2, 100)
        if (withdiv) {
          square(12, r[i] - x[i], divperiod, s0[i], s1[i])
          square(13, r[i] - x[i] + T / 2, divperiod, s0[i], s1[i])
        }
        if (cont) continue
        ws = r[i] - pre[i] * T - 700; we = r[i] + 2.5 * T / 8 + 1000
        if (ws < 100) ws = 100
        for (k = 0; k < 8; k++) {
          base = a[i] + k * T / 8
          ph = (ws + 70 - base) - T * floor((ws + 70 - base) / T)
          add(k, ws, (ph < T / 2) ? 1 : 0, 60)
          for (j = floor((ws - base) / T) - 1; base + j * T < we; j++) {
            tr = base + j * T; tf = tr + T / 2
            if (tr > ws + 70 && tr < we) add(k, tr, 1, 60)
            if (tf > ws + 70 && tf < we) add(k, tf, 0, 60)
          }
        }
      }
      names = "p0 p1 p2 p3 p4 p5 p6 p7 ref x cal0 cal1 div div4"
      split(names, name, " ")
      for (k = 0; k < 14; k++) {
        if (k == 9) continue
        if (k >= 12 && !withdiv) { printf "vs%s %ss 0 0\n", name[k + 1], name[k + 1]; continue }
        if (k < 8 && cont) {
          T = per[0]; d = a[0] + k * T / 8 - T * floor((a[0] + k * T / 8) / T)
          printf "vs%s %ss 0 pulse(0 {vdd} %.3fp 60p 60p %.3fp %.3fp)\n", name[k + 1], name[k + 1], d, T / 2 - 60, T
          continue
        }
        printf "vs%s %ss 0 pwl(", name[k + 1], name[k + 1]
        m = split(pts[k], q, " ")
        for (j = 1; j <= m; j++) printf "%s%s", (j % 12 == 1 && j > 1) ? "\n+ " : (j > 1 ? " " : ""), q[j]
        print ")"
      }
    }' "$1"
}

run_deck() {
  local folder=$1
  ( cd "$folder" && ngspice -b tdc.sp > run.log 2> run.err ) || { echo "tdc: ngspice failed in $folder" >&2; tail -n 20 "$folder/run.log" "$folder/run.err" >&2; return 1; }
  # A measure that finds no edge (a div edge in a deck without div, say) is left to the row
  # checks; every other error fails the deck.
  if grep -viE "measure .*out of interval" "$folder/run.log" "$folder/run.err" |
      grep -qiE "simulation interrupted|timestep too small|singular matrix|no such|unknown subckt|error"; then
    echo "tdc: simulation error in $folder" >&2
    grep -viE "measure .*out of interval" "$folder/run.log" "$folder/run.err" | grep -iE "error|timestep|interrupted" | head >&2; return 1
  fi
}

# One deck: CONVFILE's conversions in FOLDER. Every row must carry each time and word; a failed
# measure leaves -1 (the div edge, column 11, may be absent where no div edge is near, and the
# late start, column 18, is checked by the modes that use it). The
# phase pairs at the sampler clock (columns 16 and 17) are required in the normal and D modes
# only: in these decks the first K-mode conversion after a D-mode one has no sampler clock in its
# slot, so the measure finds the next slot's clock or, at the end of a deck, none. The K words
# are fine counts alone. (In the CI run of 555ae8a, whose decks ended in K2 runs, the first K1
# conversion of each deck took the next slot's clock 8.5 ns later.)
# deck FOLDER DIVPERIOD CONT WITHDIV REALDIV RATIO WINDOW
deck() {
  local folder=$1 divperiod=$2 cont=$3 withdiv=$4 realdiv=$5 ratio=$6 window=$7
  local count tstop
  count=$(wc -l < "$folder/conv")
  tstop=$(awk '{ e = $7 } END { printf "%.0f", e + 200 }' "$folder/conv")
  sources "$folder/conv" "$divperiod" "$cont" "$withdiv" > "$folder/sources.inc"
  {
    echo "* TDC deck"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $dir/kitcells.spice"
    echo ".param vdd=$vdd ratio=$ratio"
    echo "xdv vdiv vbuf p0 p1 p2 p3 p4 p5 p6 p7 div div4 divs div4s $([ "$realdiv" = 1 ] && echo tdc_bench_divider || echo tdc_bench_sources)"
    echo ".csparam half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }') first=1 count=$count"
    echo ".csparam window=${window}p tstop=${tstop}p readat=${readat}p early=${early}p late=${late}p"
  } > "$folder/run.inc"
  cp benches/tdc.sp "$folder/tdc.sp"
  rm -f "$folder/rows.txt"
  run_deck "$folder" || return 1
  [ -s "$folder/rows.txt" ] || { echo "tdc: no conversions measured in $folder" >&2; return 1; }
  awk -v n="$count" -v f="$folder" '
    NR == FNR { mode[FNR] = $5; next }
    NF != 18 { bad++ }
    { for (i = 2; i <= 10; i++) if ($i + 0 < 0) bad++; if (mode[FNR] < 2) for (i = 16; i <= 17; i++) if ($i + 0 < 0) bad++; rows++ }
    END { if (bad || rows != n) { printf "tdc: %s: %d failed measures, %d of %d rows\n", f, bad, rows, n > "/dev/stderr"; exit 1 } }' "$folder/conv" "$folder/rows.txt"
}

# convert NAME PLAN DIVPERIOD CONT WITHDIV REALDIV RATIO WINDOW
# PLAN lists conversions, one a line: a run label, a sweep coordinate, x and T as in CONVFILE,
# the rising p0 edge after r, the mode, the slot's length before and after r and the phase
# window's periods before r (ps). The runs are dealt to up to $jobs decks and keep their order
# there. Rows go to $dir/NAME.rows with the label and the coordinate in front of the deck's row.
convert() {
  local name=$1 plan=$2 divperiod=$3 cont=$4 withdiv=$5 realdiv=$6 ratio=$7 window=$8
  local runs chunks c part failed=0
  local -a parts=() pids=()
  runs=$(awk '{ print $1 }' "$plan" | sort -u | wc -l)
  chunks=$(( jobs < runs ? jobs : runs ))
  for (( c = 0; c < chunks; c++ )); do
    part=$dir/${name}_part$c
    rm -rf "$part"; mkdir -p "$part"
    # runs go to chunks in turn, each chunk's conversions laid end to end from 2 ns
    awk -v c="$c" -v n="$chunks" '{ if (!($1 in id)) id[$1] = runs++ } id[$1] % n == c' "$plan" > "$part/plan"
    awk 'BEGIN { t = 2000 } { s0 = t; r = s0 + $7; s1 = r + $8
      printf "%.3f %s %s %.3f %s %.3f %.3f %s\n", r, $3, $4, r + $5, $6, s0, s1, $9; t = s1 }' "$part/plan" > "$part/conv"
    deck "$part" "$divperiod" "$cont" "$withdiv" "$realdiv" "$ratio" "$window" &
    parts+=("$part"); pids+=($!)
  done
  for c in "${!pids[@]}"; do
    wait "${pids[$c]}" || failed=1
  done
  [ "$failed" -eq 0 ] || exit 1
  for c in "${!parts[@]}"; do
    awk 'NR == FNR { run[FNR] = $1; x[FNR] = $2; next } { print run[FNR], x[FNR], $0 }' "${parts[$c]}/plan" "${parts[$c]}/rows.txt"
  done > "$dir/$name.rows"
}

# Word table in the format that benches/decode_table.sv reads, from rows (label coordinate and
# the deck's row), the offset column the reference's pin offset after div (ps).
# words ROWS
words() {
  awk 'BEGIN { print "run offset_ps c0 c1 c2 c3 c4 c5 c6 c7 fine div_s0 div_s1 done" }
    {
      line = sprintf("%s %.2f", $1, $13)
      for (k = 0; k < 8; k++) line = line " " int($9 / 2 ^ k) % 2
      fine = ""
      for (i = 39; i >= 0; i--) fine = fine (int($(5 + int(i / 10)) / 2 ^ (i % 10)) % 2)
      print line, fine, $10 % 2, int($10 / 2) % 2, $11
    }' "$1"
}

# Table for meas: delay_ps, then f0 to f39 and done.
# fine_table ROWS
fine_table() {
  awk -v m="$stages" 'BEGIN { printf "delay_ps"; for (i = 0; i < m; i++) printf " f%d", i; print " done" }
    { line = sprintf("%.3f", $2)
      for (i = 0; i < m; i++) line = line " " int($(5 + int(i / 10)) / 2 ^ (i % 10)) % 2
      print line, $11 }' "$1"
}

period_of() { awk -v f="$1" 'BEGIN { printf "%.3f", 1e6 / f }'; }

# The divider's own placement of div against the phases: the delay from a rising p0 to the
# rising div (ps), from the divider bench's deck at ratio N and the DCO frequency, with its
# counter started from the state the divider bench uses for that ratio. That deck drives the
# phases with the ring's edge shape through the ring's output resistance, as the IP does.
# divider_delay NAME MHZ N
divider_delay() {
  local name=$1 mhz=$2 N=$3 part=$dir/$1 state k
  case $N in 14) state=001101010 ;; 16) state=000000010 ;; 18) state=001111000 ;; *) state=000000000 ;; esac
  rm -rf "$part"; mkdir -p "$part"
  cp benches/div.sp "$part/div.sp"
  printf '.include %s\n' "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$dir/kitcells.spice" > "$part/div_lib.spice"
  {
    echo ".param ratio = $N"
    echo ".param mhz = $mhz"
    for k in 1 2 3 4 5 6 7 8 9; do
      echo ".ic v(xdut.n$k) = $([ "${state:k-1:1}" = 1 ] && echo "$vdd" || echo 0)"
    done
  } > "$part/div_case.spice"
  ( cd "$part" && ngspice -b div.sp > div.log 2> div.log.err ) || { echo "tdc: divider deck failed" >&2; return 1; }
  awk '$1 == "result" && $2 == "tcq_p0" && $3 == "=" && $4 ~ /^[0-9.eE+-]+$/ { v = $4 * 1e12 }
    END { if (v == "") exit 1; printf "%.2f\n", v }' "$part/div.log" || { echo "tdc: no tcq_p0 from the divider deck" >&2; return 1; }
}

# Sweep check on rows of the normal mode. The pin offset x of a far word, whose div edge is out
# of the deck's reach, is its plan's x plus the near words' mean pin skew. The step and the lock
# code (the count at x = 0) are fitted to the words inside the vernier. A word fails when it has
# no done, is not a clean thermometer code, lies more than two counts from the fit (clamped to 0
# and 40, so an early word must read 40 and a late one 0), reads higher than the word before it
# in x, or has a coarse bit that differs from its phase pair where the pair keeps its order
# through the sampler window.
# check_sweep ROWS T
check_sweep() {
  awk -v T="$2" -v stages="$stages" '
    function abs(v) { return v < 0 ? -v : v }
    {
      n++; lab[n] = $1; plan[n] = $2; done[n] = $11; tdone[n] = $12; pin[n] = $13; stc[n] = $15
      ones = 0; clean = 1; lastone = 1
      for (i = 0; i < stages; i++) {
        b = int($(5 + int(i / 10)) / 2 ^ (i % 10)) % 2
        if (b && !lastone) clean = 0
        lastone = b; ones += b
      }
      code[n] = ones; good[n] = clean; cw[n] = $9; pa[n] = $18; pb[n] = $19
      if ($1 !~ /^far/) { skew += $13 - $2; near++ }
    }
    END {
      if (!near) { print "tdc: no near words" > "/dev/stderr"; exit 1 }
      skew /= near
      for (r = 1; r <= n; r++) {
        x[r] = (lab[r] ~ /^far/) ? plan[r] + skew : pin[r]
        if (good[r] && done[r] == 1 && code[r] > 0 && code[r] < stages) { sx += x[r]; sy += code[r]; sxx += x[r] ^ 2; sxy += x[r] * code[r]; m++ }
      }
      if (m < 3) { print "tdc: fewer than three words inside the vernier" > "/dev/stderr"; exit 1 }
      slope = (m * sxy - sx * sy) / (m * sxx - sx ^ 2); a = (sy - slope * sx) / m
      if (slope >= 0) { print "tdc: the count does not fall with the reference delay" > "/dev/stderr"; exit 1 }
      step = -1 / slope
      for (r = 1; r <= n; r++) {
        if (done[r] != 1) { missing++; continue }
        if (tdone[r] > worstdone) worstdone = tdone[r]
        if (!good[r]) { bubbles++; continue }
        e = a - x[r] / step; e = e < 0 ? 0 : (e > stages ? stages : e)
        if (abs(code[r] - e) > 2) wrong++
        if (abs(code[r] - e) > worst) worst = abs(code[r] - e)
        for (i = 0; i < 4; i++) {
          ea = int(pa[r] / 2 ^ i) % 2; eb = int(pb[r] / 2 ^ i) % 2
          c = int(cw[r] / 2 ^ i) % 2; cc = int(cw[r] / 2 ^ (i + 4)) % 2
          if (c == cc) coarse++
          else if (ea != eb) excused++
          else { checked++; if (c != ea) coarse++ }
        }
        if (lab[r] !~ /^far/ && (stcmin == "" || stc[r] < stcmin)) stcmin = stc[r]
      }
      # order in x
      for (r = 1; r <= n; r++) idx[r] = r
      for (i = 2; i <= n; i++) { v = idx[i]; j = i - 1; while (j >= 1 && x[idx[j]] > x[v]) { idx[j + 1] = idx[j]; j-- } idx[j + 1] = v }
      for (i = 2; i <= n; i++) {
        p = idx[i - 1]; q = idx[i]
        if (done[p] == 1 && done[q] == 1 && good[p] && good[q] && x[q] > x[p] && code[q] > code[p]) rises++
      }
      printf "tdc_sweep_words = %d\n", n
      printf "tdc_sweep_missing = %d\ntdc_sweep_bubbles = %d\ntdc_sweep_wrong = %d\ntdc_sweep_rises = %d\n", missing, bubbles, wrong, rises
      printf "tdc_sweep_coarse_fails = %d\ntdc_sweep_coarse_checked = %d\ntdc_sweep_coarse_excused = %d\n", coarse, checked, excused
      printf "tdc_sweep_step_ps = %.3f\ntdc_sweep_lock_code = %.3f\n", step, a
      printf "tdc_sweep_reach_late_ps = %.1f\ntdc_sweep_reach_early_ps = %.1f\n", a * step, (stages - a) * step
      printf "tdc_sweep_max_err_codes = %.3f\ntdc_sweep_done_ns = %.3f\ntdc_sweep_start_after_clear_ps = %.1f\n", worst, worstdone / 1000, stcmin
      printf "tdc_sweep_pin_skew_ps = %.2f\n", skew
      printf "tdc_sweep_fails = %d\n", missing + bubbles + wrong + rises + coarse
    }' "$1"
}

case $mode in
  vernier)
    # K1 mode: p2 starts the vernier and p3 stops it, so the start-to-stop delay is one spacing.
    # The DCO period steps from 1.2 ns to 6 ns, one conversion each, which takes the delay from
    # 150 ps to 750 ps in 100 ps steps, past the end of the chain. p2 reaches its pin with the
    # reference, where p2 and p3 are low when the clear ends.
    plan=$dir/vernier.plan
    # Each conversion is a run of its own, so TDC_JOBS decks share them (default one deck).
    awk 'BEGIN { for (s = 150; s <= 750; s += 100) printf "v%d %d 0 %.3f %.3f 2 2000 8500 1\n", s, s, 8 * s, 160 - 2 * s }' > "$plan"
    jobs=${TDC_JOBS:-1}
    convert vernier "$plan" 25000 0 0 0 16 1000
    sort -g -k2,2 "$dir/vernier.rows" -o "$dir/vernier.rows"
    fine_table "$dir/vernier.rows" > "$dir/vernier.txt"
    "$meas" vernier "$dir/vernier.txt" --stages "$stages" --cover-ps 223.2 > "$dir/vernier.out" ||
      { echo "tdc: meas vernier failed" >&2; cat "$dir/vernier.out" >&2; exit 1; }
    cat "$dir/vernier.out"
    awk '$11 == 1 && $12 > worst { worst = $12 } END { printf "tdc_done_ns = %.3f\n", worst / 1000 }' "$dir/vernier.rows"
    awk '$1 == "vernier_step_ps" { print "tdc_step_ps =", $3 } $1 == "vernier_cover" { print "tdc_cover =", $3 }
      $1 == "vernier_offset_steps" { print "tdc_offset_steps =", $3 }' "$dir/vernier.out"
    ;;

  dword)
    # Two D words and a reference 2.5 ns ahead of div in the normal mode, at 640 MHz with ref
    # and div on one instant at the sources, so div reaches its pin after ref and the clear has
    # ended before either path's edge. The D words give D in steps. The early word must read
    # the early end through the late start, and it gives the latest done.
    plan=$dir/dword.plan
    T=$(period_of 640)
    {
      echo "d0 0 0 $T -300 1 2000 8500 1"
      echo "d1 0 0 $T -300 1 2000 8500 1"
      echo "early -2500 -2500 $T -300 0 2000 8500 1"
    } > "$plan"
    jobs=1
    convert dword "$plan" 25000 0 1 0 16 1000
    awk -v stages="$stages" '
      {
        ones = 0; clean = 1; last = 1
        for (i = 0; i < stages; i++) {
          b = int($(5 + int(i / 10)) / 2 ^ (i % 10)) % 2
          if (b && !last) clean = 0
          last = b; ones += b
        }
        if ($11 != 1 || !clean) { printf "tdc: word %s without done or not a thermometer code\n", $1 > "/dev/stderr"; bad++ }
        if (!($20 > 0)) { printf "tdc: no late start in word %s\n", $1 > "/dev/stderr"; bad++ }
        if ($1 ~ /^d/) {
          if (ones <= 0 || ones >= stages) { printf "tdc: D word %s reads %d, at an end of the vernier\n", $1, ones > "/dev/stderr"; bad++ }
          d += ones; nd++
        } else if (ones != stages) { printf "tdc: early word reads %d, not the early end\n", ones > "/dev/stderr"; bad++ }
        late += $20; n++
        if ($12 > done) done = $12
      }
      END {
        if (bad || nd != 2 || n != 3) exit 1
        printf "tdc_d_code = %.3f\ntdc_late_start_ns = %.4f\ntdc_word_done_ns = %.3f\n", d / nd, late / n / 1000, done / 1000
      }' "$dir/dword.rows" || { echo "tdc: D words failed, rows in $dir/dword.rows" >&2; exit 1; }
    ;;

  cal)
    # Calibration words as the controller takes them in lock, at CAL_MHZ (default 640) and
    # ratio CAL_RATIO (16), with the reference on div at the TDC pins. The controller averages
    # sixteen words a mode. The deck converts all sixteen D words, but TDC_CAL_K_WORDS (default
    # 4) in each K mode, and the table gives each K word to the calibration 16 / TDC_CAL_K_WORDS
    # times, in turn. With no noise in the simulation a K word repeats: in the 25 calibrations
    # of sixteen words a mode kept from the runs of 2026-12-21 and 2026-12-22, every K1 and every
    # K2 word of a calibration read one count. D words are all converted, because their coarse
    # bits did not repeat: at ss the sixteen read one octant ten times and its neighbour six, and
    # the zero octant is the majority of them. TDC_CAL_K_WORDS=16 converts every K word.
    mhz=${CAL_MHZ:-640}
    ratio=${CAL_RATIO:-16}
    k_words=${TDC_CAL_K_WORDS:-4}
    case $k_words in
      1 | 2 | 4 | 8 | 16) ;;
      *) echo "tdc: TDC_CAL_K_WORDS must divide 16, not $k_words" >&2; exit 2 ;;
    esac
    T=$(period_of "$mhz")

    # The divider's deck gives where the divider puts div after p0. A probe conversion alongside
    # gives the sources' delays to the TDC pins, with the reference and div on one instant and
    # p0 300 ps ahead at the sources.
    echo "p 0 0 $T -300 0 2000 8500 1" > "$dir/cal_probe.plan"
    divider_delay cal_divider "$mhz" "$ratio" > "$dir/cal_divider.txt" &
    divpid=$!
    convert cal_probe "$dir/cal_probe.plan" 25000 0 1 0 "$ratio" 1000
    wait "$divpid" || { echo "tdc: divider probe failed" >&2; exit 1; }
    tdiv=$(cat "$dir/cal_divider.txt")
    read -r skew lag < <(awk '{ printf "%.3f %.3f\n", $13, $14 - $13 - 300 }' "$dir/cal_probe.rows")

    # The D and K words do not depend on div's edge, which passes one buffer into both paths in
    # D mode and no path in the K modes. So div comes from a kit buffer, placed where the divider
    # puts it against the phases, and the phases run only around each conversion. The divider
    # itself in this deck, with the TDC on its phases, had not finished 91 ns of transient after
    # 356 s of CPU at tt, and the conversions would take one divider period each.
    # the decks' queue rank, where the caller gives one (benches/bin/ngspice)
    [ -z "${TDC_CAL_RANK:-}" ] || export CODELOCK_SPICE_RANK=$TDC_CAL_RANK
    plan=$dir/cal.plan
    awk -v T="$T" -v tdiv="$tdiv" -v skew="$skew" -v lag="$lag" -v nk="$k_words" 'BEGIN {
      x = -skew; arel = -x - tdiv + lag
      for (m = 1; m <= 3; m++) for (i = 0; i < (m == 1 ? 16 : nk); i++)
        printf "%s_%d 0 %.3f %.3f %.3f %d 2000 8500 1\n", (m == 1 ? "d" : (m == 2 ? "k1" : "k2")), i, x, T, arel, m }' > "$plan"
    convert cal "$plan" "$(awk -v T="$T" -v n="$ratio" 'BEGIN { print n * T }')" 0 1 0 "$ratio" 1000
    # sixteen rows a mode, the converted words of a K mode in turn
    table=$dir/cal_words.txt
    words "$dir/cal.rows" | awk -v nk="$k_words" '
      NR == 1 { print; next }
      { split($1, id, "_"); line = $0; sub(/^[a-z0-9]*_[0-9]* /, "", line); row[id[1], id[2]] = line }
      END {
        split("d k1 k2", mode, " ")
        for (m = 1; m <= 3; m++) for (r = 0; r < 16; r++) {
          i = m == 1 ? r : r % nk
          if (!((mode[m], i) in row)) { printf "tdc: no calibration word %s_%d\n", mode[m], i > "/dev/stderr"; exit 1 }
          print mode[m], row[mode[m], i]
        }
      }' > "$table"
    echo "cal_k_words_converted = $k_words"
    # largest spread of the fine count over the converted words of a K mode
    words "$dir/cal.rows" | awk 'NR > 1 && $1 ~ /^k/ { split($1, id, "_"); c = $11; k = gsub(/1/, "", c)
        if (!(id[1] in lo) || k < lo[id[1]]) lo[id[1]] = k; if (!(id[1] in hi) || k > hi[id[1]]) hi[id[1]] = k }
      END { for (m in lo) if (hi[m] - lo[m] > s) s = hi[m] - lo[m]; printf "cal_k_word_spread = %d\n", s }'
    awk 'NR > 1 && $NF != 1 { bad++ } END { if (bad) { printf "tdc: %d calibration words without done\n", bad > "/dev/stderr"; exit 1 } }' "$table"
    echo "cal_table = $table"
    echo "cal_divider_delay_ps = $tdiv"
    awk 'NR > 1 { n[$1]++; c = gsub(/1/, "", $11); s[$1] += c; if (($2 < 0 ? -$2 : $2) > w) w = ($2 < 0 ? -$2 : $2) }
      END { printf "cal_d_code = %.3f\ncal_k1_code = %.3f\ncal_k2_code = %.3f\n", s["d"] / n["d"], s["k1"] / n["k1"], s["k2"] / n["k2"]
            printf "cal_k_codes = %.3f\ncal_ref_offset_ps = %.3f\n", s["k2"] / n["k2"] - s["k1"] / n["k1"], w }' "$table"
    awk '$1 ~ /^d_/ || $1 ~ /^k/ { if (n++ == 0 || $15 < low) low = $15 } END { printf "cal_start_after_clear_ps = %.3f\n", low }' "$dir/cal.rows"
    awk '{ if (n++ == 0 || $16 < low) low = $16 } END { printf "cal_stop_after_clear_ps = %.3f\n", low }' "$dir/cal.rows"
    times > "$dir/cal_times.txt"
    awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "cal_cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$dir/cal_times.txt"
    ;;

  ci | full)
    # The reference against div in the normal mode at TDC_CI_MHZ (default 640), with p0 300 ps
    # ahead of div at the sources, so the phases stay with div and the reference moves past them.
    # near: x (the reference after div at the sources) from -760 to +640 ps, which passes both
    # ends of the vernier by at least a spacing at every corner. far: every 2.5 ns over the
    # reference period from 1.25 ns, each conversion in a slot of one reference period with div a
    # square wave. full takes the near words in TDC_CI_STEP ps steps (2) at once. ci takes them in
    # two passes: the first in TDC_CI_COARSE ps steps (60) beside the far words, and the second
    # in TDC_CI_STEP ps steps (20) from 80 ps before the last word that read the early end (40)
    # to 80 ps past the first that read the late end (0), across the vernier and both its ends.
    # Beyond those the words only read an end, and the coarse steps cover them. In the CI run of
    # 555ae8a the 20 ps steps over the whole span took 71 near words a corner, 2,000 s of CPU
    # with the far words; the two passes take 45 to 60.
    mhz=${TDC_CI_MHZ:-640}
    T=$(period_of "$mhz")
    step=${TDC_CI_STEP:-20}
    coarse=${TDC_CI_COARSE:-60}
    [ "$mode" = full ] && step=${TDC_CI_STEP:-2} && coarse=$step
    period=25000
    # near words: label prefix, and the x values one a line on stdin
    near_plan() {
      awk -v T="$T" -v p="$1" '{ printf "%s%d %.3f %.3f %.3f %.3f 0 2000 8500 0\n", p, int(n / 8), $1, $1, T, -$1 - 300; n++ }'
    }
    # the x grid from -760 to +640 in steps of $1, with +640 always in it
    grid() { awk -v d="$1" 'BEGIN { for (x = -760; x <= 640 + 1e-6; x += d) printf "%.3f\n", x; if (x - d < 640 - 1e-6) print "640.000" }'; }
    rm -f "$dir/${mode}_fill.plan" "$dir/${mode}_fill.txt"
    grid "$coarse" | near_plan near > "$dir/${mode}_first.plan"
    awk -v T="$T" -v P="$period" 'BEGIN {
      for (x = -P / 2 + 1250; x < P / 2; x += 2500) printf "far%d %.3f %.3f %.3f %.3f 0 %.3f %.3f 0\n", n++ % 2, x, x, T, -x - 300, P / 2, P / 2 }' >> "$dir/${mode}_first.plan"
    convert "${mode}_first" "$dir/${mode}_first.plan" "$period" 0 1 0 16 1500
    cp "$dir/${mode}_first.rows" "$dir/$mode.rows"
    if [ "$coarse" != "$step" ]; then
      # ends from the first pass: the last x that read 40 and the first that read 0, or the
      # span's own ends where none did
      read -r from to < <(awk -v stages="$stages" '$1 ~ /^near/ {
          ones = 0
          for (i = 0; i < stages; i++) ones += int($(5 + int(i / 10)) / 2 ^ (i % 10)) % 2
          if (ones == stages && (early == "" || $2 > early)) early = $2
          if (ones == 0 && (late == "" || $2 < late)) late = $2
        }
        END { printf "%.3f %.3f\n", (early == "" ? -760 : early - 80), (late == "" ? 640 : late + 80) }' "$dir/${mode}_first.rows")
      grid "$step" | awk -v a="$from" -v b="$to" -v plan="$dir/${mode}_first.plan" '
        BEGIN { while ((getline line < plan) > 0) { split(line, f, " "); if (f[1] ~ /^near/) have[f[2] + 0] = 1 } }
        $1 + 0 >= a - 1e-6 && $1 + 0 <= b + 1e-6 && !(($1 + 0) in have)' | near_plan nearfill > "$dir/${mode}_fill.plan"
      echo "tdc_sweep_fill_from_ps = $from" > "$dir/${mode}_fill.txt"
      echo "tdc_sweep_fill_to_ps = $to" >> "$dir/${mode}_fill.txt"
      if [ -s "$dir/${mode}_fill.plan" ]; then
        convert "${mode}_fill" "$dir/${mode}_fill.plan" "$period" 0 1 0 16 1500
        cat "$dir/${mode}_fill.rows" >> "$dir/$mode.rows"
      fi
    fi
    words "$dir/$mode.rows" > "$dir/${mode}_words.txt"
    check_sweep "$dir/$mode.rows" "$T" > "$dir/$mode.out" || { cat "$dir/$mode.out" >&2; exit 1; }
    cat "$dir/$mode.out"
    [ ! -s "$dir/${mode}_fill.txt" ] || cat "$dir/${mode}_fill.txt"
    ;;

  *)
    echo "tdc: unknown mode $mode" >&2; exit 2 ;;
esac

#!/bin/bash
# codelock_tdc testbench
# usage: benches/tdc.sh sweep FREQ_MHZ | cal FREQ_MHZ | divsweep | power
# Sweeps run in chunks, TDC_JOBS ngspice processes at once (default 2).
set -euo pipefail

mode=${1:?usage: tdc.sh sweep FREQ_MHZ | cal FREQ_MHZ | divsweep | power}
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}"
dir=$SIGNOFF_DIR/tdc
jobs=${TDC_JOBS:-2}
mkdir -p "$dir"
bash benches/kitcells.sh "$dir/kitcells.spice" clkbuf_4 buf_2

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')

# Phase, divider and reference sources for a list of conversions. Each line of CONVFILE gives a
# conversion's reference start time and the delay of its rising reference edge after the rising
# p0 edge (ps, at the sources). The phases run only in a window around each reference edge and
# hold their levels between windows, so the idle part of each conversion costs the simulator
# little. Within a window they are the periodic eight-phase set with 60 ps edges.
# sources CONVFILE PERIOD_PS PRE_PS POST_PS DIVMODE
sources() {
  awk -v T="$2" -v pre="$3" -v post="$4" -v divmode="$5" '
    function floor(x) { return (x < 0 && int(x) != x) ? int(x) - 1 : int(x) }
    function add(k, t, lv) { pts[k] = pts[k] sprintf(" %.3fp %s %.3fp %s", t, lvl[k] ? "{vdd}" : 0, t + edge[k], lv ? "{vdd}" : 0); lvl[k] = lv }
    { r[n + 0] = $1; d[n + 0] = $2; n++ }
    END {
      for (k = 0; k < 10; k++) { pts[k] = "0 0"; lvl[k] = 0; edge[k] = (k < 8) ? 60 : 100 }
      for (i = 0; i < n; i++) {
        mid = r[i] + 150; ws = mid - pre; we = mid + post
        if (ws < 100) ws = 100
        for (k = 0; k < 8; k++) {
          base = mid - d[i] - 30 + k * T / 8
          ph = (ws + 70 - base) - T * floor((ws + 70 - base) / T)
          lv = (ph < T / 2) ? 1 : 0
          if (lv != lvl[k]) add(k, ws, lv)
          j = floor((ws - base) / T) - 1
          for (; base + j * T < we; j++) {
            tr = base + j * T; tf = tr + T / 2
            if (tr > ws + 70 && tr < we) add(k, tr, 1)
            if (tf > ws + 70 && tf < we) add(k, tf, 0)
          }
        }
        if (divmode) {
          # div rises a clock-to-output delay (100 ps) after the p0 edge, div4 half a period later
          tdiv = mid - d[i] + 50
          add(8, tdiv, 1); add(9, tdiv + T / 2, 1)
          add(8, we + 200, 0); add(9, we + 200, 0)
        }
      }
      for (k = 0; k < 10; k++) {
        name = (k < 8) ? "p" k : (k == 8 ? "div" : "div4")
        printf "v%s %ss 0 pwl(", name, name
        m = split(pts[k], a, " ")
        for (q = 1; q <= m; q++) { printf "%s%s", (q % 12 == 1 && q > 1) ? "\n+ " : (q > 1 ? " " : ""), a[q] }
        print ")"
      }
    }' "$1"
}

# deck NAME PERIOD_PS CAL CONVFILE PRE_PS POST_PS DIVMODE REFPERIOD_PS: writes $dir/NAME.sp with the
# control text from $control.
deck() {
  local name=$1 period=$2 cal=$3 conv=$4 pre=$5 post=$6 divmode=$7 refperiod=$8
  local first
  first=$(head -1 "$conv" | awk '{ print $1 }')
  {
    echo "* codelock_tdc testbench, $name"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $dir/kitcells.spice"
    echo ".option method=trap"
    echo ""
    echo "* supplies, the TDC on its own source for power"
    echo "vdut vdut 0 {vdd}"
    echo "vbuf vbuf 0 {vdd}"
    echo ""
    echo "* phases and divider outputs into kit buffers"
    sources "$conv" "$period" "$pre" "$post" "$divmode"
    for k in 0 1 2 3 4 5 6 7; do
      echo "xbp$k p${k}s 0 0 vbuf vbuf p$k sky130_fd_sc_hd__clkbuf_4"
    done
    echo "xbd divs 0 0 vbuf vbuf div sky130_fd_sc_hd__buf_2"
    echo "xbd4 div4s 0 0 vbuf vbuf div4 sky130_fd_sc_hd__buf_2"
    echo ""
    echo "* reference, 300 ps edges into a kit clock buffer"
    echo "vref refs 0 pulse(0 {vdd} ${first}p 300p 300p ${refhigh}p ${refperiod}p)"
    echo "xbr refs 0 0 vbuf vbuf ref sky130_fd_sc_hd__clkbuf_4"
    echo "vcal cals 0 $cal"
    echo "xbc cals 0 0 vbuf vbuf cal sky130_fd_sc_hd__buf_2"
    echo ""
    echo "xdut vdut 0 ref cal p0 p1 p2 p3 p4 p5 p6 p7 div div4"
    echo "+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7"
    echo -n "+"; for i in $(seq 0 23); do echo -n " fine$i"; done; echo ""
    echo "+ div_s0 div_s1 done codelock_tdc"
    echo ""
    echo "* next-stage loads, a flop D pin each"
    for n in coarse{0..7} fine{0..23} div_s0 div_s1 done; do
      echo "cl_$n $n 0 5f"
    done
    echo ""
    echo ".control"
    echo "set num_threads=1"
    echo "$control"
    echo ".endc"
    echo ".end"
  } > "$dir/$name.sp"
}

# control text for a run of conversions: after the transient, every ref edge and the p0 edge before
# it are timed at the TDC pins, and the word is read 3 ns after the falling ref edge.
# convert_control TSTOP_PS FIRST COUNT WINDOW_PS OUTFILE [div]
convert_control() {
  local tstop=$1 first=$2 count=$3 window=$4 out=$5 withdiv=${6:-}
  local fsum="0" csum="0"
  for i in $(seq 0 23); do fsum="$fsum + (v(fine$i) gt $half)"; done
  for k in 0 1 2 3 4 5 6 7; do csum="$csum + $((1 << k)) * (v(coarse$k) gt $half)"; done
  cat <<EOF
save ref p0 div done div_s0 div_s1 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 $(echo fine{0..23})
tran 100p ${tstop}p
let finecount = $fsum
let coarseword = $csum
let divword = (v(div_s0) gt $half) + 2 * (v(div_s1) gt $half)
let doneflag = v(done) gt $half
let k = $first
while k < $first + $count
  let tr = -1
  meas tran tr when v(ref)=$half rise=\$&k
  let tf = -1
  meas tran tf when v(ref)=$half fall=\$&k
  let tp = -1
  let tfrom = tr - ${window}p
  meas tran tp when v(p0)=$half rise=1 from=\$&tfrom
  let tdv = -1
$( [ -n "$withdiv" ] && echo "  meas tran tdv when v(div)=$half rise=1 from=\$&tfrom" )
  let tdone = -1
  meas tran tdone when v(done)=$half rise=1 from=\$&tr
  let tdone = (tdone - tr) * 1e12
  let dly = (tr - tp) * 1e12
  let ofs = (tr - tdv) * 1e12
  let tread = tf + 3n
  let fc = -1
  meas tran fc find finecount at=\$&tread
  let cw = -1
  meas tran cw find coarseword at=\$&tread
  let dw = -1
  meas tran dw find divword at=\$&tread
  let dn = -1
  meas tran dn find doneflag at=\$&tread
  echo "\$&k \$&tr \$&tf \$&tp \$&tdv \$&fc \$&cw \$&dw \$&dn \$&tdone \$&dly \$&ofs" >> $out
  let k = k + 1
end
EOF
}

# rows with a failed measure carry -1 in a time or a -1 word
check_rows() {
  local file=$1 count=$2 withdiv=${3:-}
  [ -s "$file" ] || { echo "tdc: no conversions measured in $file" >&2; return 1; }
  awk -v n="$count" -v withdiv="$withdiv" -v f="$file" '
    { for (i = 2; i <= 9; i++) if ($i + 0 < 0 && (i != 5 || withdiv != "")) bad++ ; rows++ }
    END { if (bad || rows != n) { printf "tdc: %s: %d failed measures, %d of %d rows\n", f, bad, rows, n > "/dev/stderr"; exit 1 } }' "$file"
}

run_deck() {
  local name=$1
  ngspice -b "$dir/$name.sp" > "$dir/$name.log" 2> "$dir/$name.log".err && cat "$dir/$name.log".err >> "$dir/$name.log" || { echo "tdc: ngspice failed on $name" >&2; tail -20 "$dir/$name.log" >&2; return 1; }
  if grep -qiE "simulation interrupted|timestep too small|singular matrix|no such|unknown subckt" "$dir/$name.log"; then
    echo "tdc: simulation error in $name" >&2; grep -iE "error|timestep" "$dir/$name.log" | head >&2; return 1
  fi
}

# convert NAME PERIOD_PS CAL PLAN PRE_PS POST_PS WINDOW_PS SORTCOL [div]: runs the reference delays
# listed in PLAN (one a line, ps after the p0 edge) as $jobs chunks in parallel, each its own deck
# and log after two settling conversions at its first delay, and merges the checked rows into
# $dir/NAME.rows ordered by column SORTCOL.
convert() {
  local name=$1 period=$2 cal=$3 plan=$4 pre=$5 post=$6 window=$7 sortcol=$8 withdiv=${9:-}
  local total chunks size c first count part tstop failed=0
  local -a parts=() pids=() counts=()
  total=$(wc -l < "$plan")
  chunks=$(( jobs < total ? jobs : total ))
  size=$(( (total + chunks - 1) / chunks ))
  for (( c = 0; c < chunks; c++ )); do
    first=$(( c * size + 1 ))
    [ "$first" -le "$total" ] || break
    part=${name}_part$c
    sed -n "${first},$(( first + size - 1 ))p" "$plan" > "$dir/$part.plan"
    count=$(wc -l < "$dir/$part.plan")
    awk -v r="$refperiod" 'NR == 1 { d0 = $1 } { d[NR] = $1 }
      END { printf "2000 %.3f\n%.3f %.3f\n", d0, 2000 + r, d0
            for (i = 1; i <= NR; i++) printf "%.3f %.3f\n", 2000 + (i + 1) * r, d[i] }' "$dir/$part.plan" > "$dir/$part.conv"
    tstop=$(awk -v n="$count" -v r="$refperiod" 'BEGIN { printf "%.0f", 2000 + (n + 1) * r + 6300 }')
    rm -f "$dir/$part.rows"
    control=$(convert_control "$tstop" 3 "$count" "$window" "$dir/$part.rows" $withdiv)
    deck "$part" "$period" "$cal" "$dir/$part.conv" "$pre" "$post" "$withdiv" "$refperiod"
    run_deck "$part" &
    parts+=("$part"); pids+=($!); counts+=("$count")
  done

  for c in "${!pids[@]}"; do
    wait "${pids[$c]}" || failed=1
  done
  [ "$failed" -eq 0 ] || exit 1
  for c in "${!parts[@]}"; do
    check_rows "$dir/${parts[$c]}.rows" "${counts[$c]}" "$withdiv" || failed=1
  done
  [ "$failed" -eq 0 ] || exit 1
  for part in "${parts[@]}"; do cat "$dir/$part.rows"; done | sort -g -k"$sortcol","$sortcol" > "$dir/$name.rows"
}

# conversions: the reference period is 6.5 ns (7.5 ns for divsweep) with a 2.5 ns high time, not
# 25 ns. The word is read 3 ns after the falling edge and every conversion completes, is read and
# clears before the next rising edge.
refperiod=6500
refhigh=2500

# Each phase window opens a full DCO period plus 0.7 ns before the reference edge. The period
# gives the selected copy its previous pulse, which the clear must outlast, and the 0.7 ns covers
# the copy delay (about 0.6 ns at ss).
case $mode in
  sweep)
    freq=${2:?sweep needs FREQ_MHZ}
    period=$(awk -v f="$freq" 'BEGIN { printf "%.3f", 1e6 / f }')
    spacing=$(awk -v p="$period" 'BEGIN { printf "%.3f", p / 8 }')
    pre=$(awk -v p="$period" 'BEGIN { print p + 700 }')

    # -S to +S around the p0 edge, 2 ps steps at ss and ff where the edge selector is tight and
    # 6 ps at tt, enough for the step and the cover
    case ${SIGNOFF_CORNER:-tt} in
      tt) step=6 ;;
      *) step=2 ;;
    esac
    plan=$dir/sweep_$freq.plan
    awk -v s="$spacing" -v d="$step" 'BEGIN { for (x = -s; x <= s; x += d) printf "%.3f\n", x }' > "$plan"
    count=$(wc -l < "$plan")
    convert "sweep_$freq" "$period" 0 "$plan" "$pre" "$(awk -v s="$spacing" 'BEGIN { print 2 * s + 1200 }')" \
      "$(awk -v p="$period" 'BEGIN { print p / 2 }')" 11
    rows=$dir/sweep_$freq.rows

    table=$dir/sweep_$freq.txt
    awk 'BEGIN { print "delay_ps c0 c1 c2 c3 c4 c5 c6 c7 fine done" }
      { line = sprintf("%.2f", $11)
        for (k = 0; k < 8; k++) line = line " " int($7 / 2 ^ k) % 2
        print line, $6, $9 }' "$rows" > "$table"
    echo "tdc_conversions_$freq = $count"
    ${MEAS:-build/bin/meas} tdc "$table" --spacing-ps "$spacing" --cover-ps 223.2 --stages 24 |
      awk -v f="$freq" '/=/ { sub(/ *=/, "_" f " ="); print }'
    [ "${PIPESTATUS[0]}" -eq 0 ] || { echo "tdc: meas failed" >&2; exit 1; }
    awk -v f="$freq" '$9 == 1 && $10 > worst { worst = $10 } END { printf "tdc_done_ns_%s = %.3f\n", f, worst / 1000 }' "$rows"
    ;;

  cal)
    freq=${2:?cal needs FREQ_MHZ}
    period=$(awk -v f="$freq" 'BEGIN { printf "%.3f", 1e6 / f }')
    spacing=$(awk -v p="$period" 'BEGIN { printf "%.3f", p / 8 }')
    pre=$(awk -v p="$period" 'BEGIN { print p + 700 }')
    conv=$dir/cal_$freq.conv
    # one conversion per start phase, the reference half a spacing before p1, p2, ... p0
    awk -v s="$spacing" -v r="$refperiod" 'BEGIN {
      for (i = 0; i < 9; i++) printf "%.3f %.3f\n", 2000 + i * r, (i % 8) * s + s / 2 }' > "$conv"
    tstop=$(awk -v r="$refperiod" 'BEGIN { printf "%.0f", 2000 + 8 * r + 6300 }')
    rows=$dir/cal_$freq.rows
    rm -f "$rows"
    control=$(convert_control "$tstop" 2 8 "$(awk -v p="$period" 'BEGIN { print p / 2 }')" "$rows")
    deck "cal_$freq" "$period" "{vdd}" "$conv" "$pre" "$(awk -v s="$spacing" 'BEGIN { print 2 * s + 1200 }')" "" "$refperiod"
    run_deck "cal_$freq"
    check_rows "$rows" 8
    awk '{ if ($9 != 1) missing++; sum += $6; if (n == 0 || $6 < lo) lo = $6; if ($6 > hi) hi = $6; n++ }
      END { if (missing) { printf "tdc: %d calibration words without done\n", missing > "/dev/stderr"; exit 1 }
            printf "tdc_k_mean = %.3f\ntdc_k_spread = %d\n", sum / n, hi - lo }' "$rows"
    ;;

  divsweep)
    # The divider edge sweep decodes through the controller at tt only.
    if [ "${SIGNOFF_CORNER:-tt}" != tt ]; then
      echo "tdc_divsweep_run = 0"
      exit 0
    fi

    # N = 16 at 640 MHz. Near each reference edge div rises 100 ps after a p0 edge and div4 half
    # a DCO period later; the reference steps from -1.5 to +1.5 DCO periods of the div edge in
    # 25 ps steps. The divider falls 8 periods after it rises, outside every window.
    period=1562.5
    refperiod=7500
    pre=$(awk -v p="$period" 'BEGIN { print p + 700 }')
    plan=$dir/divsweep.plan
    awk -v p="$period" 'BEGIN { for (x = -1.5 * p; x <= 1.5 * p; x += 25) printf "%.3f\n", 100 + x }' > "$plan"
    count=$(wc -l < "$plan")
    convert divsweep "$period" 0 "$plan" "$pre" "$(awk -v p="$period" 'BEGIN { print 1.5 * p + 1200 }')" \
      "$(awk -v p="$period" 'BEGIN { print 1.5 * p + 400 }')" 12 div
    awk 'BEGIN { print "offset_ps c0 c1 c2 c3 c4 c5 c6 c7 fine div_s0 div_s1 done" }
      { line = sprintf("%.2f", $12)
        for (k = 0; k < 8; k++) line = line " " int($7 / 2 ^ k) % 2
        print line, $6, $8 % 2, int($8 / 2), $9 }' "$dir/divsweep.rows" > "$dir/divsweep.txt"
    echo "tdc_divsweep_run = 1"
    echo "tdc_divsweep_rows = $count"
    ;;

  power)
    # 640 MHz phases running throughout and a 40 MHz reference; the supply current is averaged
    # over the third reference cycle.
    period=1562.5
    refhigh=12500
    conv=$dir/power.conv
    awk 'BEGIN { for (i = 0; i < 3; i++) printf "%.3f %.3f\n", 3000 + 25000 * i, 700 }' > "$conv"
    control="tran 20p 78n
meas tran ivdd avg i(vdut) from=52n to=77n
let pmw = -ivdd * $vdd * 1000
echo \"tdc_power_mw = \$&pmw\""
    deck power "$period" 0 "$conv" 12500 12500 "" 25000
    run_deck power
    grep -q "^ivdd *=" "$dir/power.log" || { echo "tdc: power measure failed" >&2; exit 1; }
    awk '/^tdc_power_mw/ { if ($3 <= 0) exit 1; print; found = 1 } END { exit !found }' "$dir/power.log" ||
      { echo "tdc: bad power figure" >&2; exit 1; }
    ;;

  *)
    echo "tdc: unknown mode $mode" >&2; exit 2 ;;
esac

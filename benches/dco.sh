#!/bin/bash
# Ring DCO testbench: benches/dco.sh bands | oper | start
set -euo pipefail

mode=${1:?usage: dco.sh bands|oper|start}
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"
jobs=${DCO_JOBS:-2}
work=$SIGNOFF_DIR/dco
mkdir -p "$work"
here=$(cd "$(dirname "$0")" && pwd)
bash "$here/kitcells.sh" "$work/kit.spice" buf_2 inv_2

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')

# DAC law, code 0 at vdd*(1-0.048), code 255 at vdd*(1-0.18)
well_of_code() {
  awk -v v="$vdd" -v c="$1" 'BEGIN { printf "%.5f", v * (1 - 0.048 - 0.132 * c / 255) }'
}

# Shared circuit. The DCO has its own supply for the power figure, and the well
# is fed through 1 kOhm to stand for the DAC buffer's output.
write_circuit() {
  local deck=$1 en_wave=$2
  cat > "$deck" <<EOF
* codelock_dco testbench ($mode, $SIGNOFF_CORNER)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $work/kit.spice

vsupply vdd 0 {vdd}
vring vdd_dco 0 {vdd}
vwell_source well_src 0 dc $vdd
rwell well_src vwell 1k

ven en_in 0 $en_wave
xen_buf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
EOF
  local bit
  for bit in 0 1 2 3 4 5 6; do
    cat >> "$deck" <<EOF
vband$bit band_in$bit 0 dc 0
xband_buf$bit band_in$bit 0 0 vdd vdd band$bit sky130_fd_sc_hd__buf_2
EOF
  done
  cat >> "$deck" <<EOF

xdco vdd_dco 0 vwell en band0 band1 band2 band3 band4 band5 band6 p0 p1 p2 p3 p4 p5 p6 p7 codelock_dco
EOF
  local k load
  for k in 0 1 2 3 4 5 6 7; do
    if [ -n "${PHASE_LOAD_FF:-}" ]; then
      # the IP's own neighbours, as measured by benches/phase_load.sh at this corner
      load=$PHASE_LOAD_FF
      [ $k = 0 ] || [ $k = 4 ] && load=${PHASE_LOAD_P0_FF:?PHASE_LOAD_P0_FF goes with PHASE_LOAD_FF}
      echo "cload$k p$k 0 ${load}f" >> "$deck"
    else
      cat >> "$deck" <<EOF
xload$k p$k 0 0 vdd vdd next$k sky130_fd_sc_hd__inv_2
cload$k p$k 0 20f
EOF
    fi
  done
}

# Control lines that set band bits from the vector "band"
set_band_lines() {
  local bit
  for bit in 0 1 2 3 4 5 6; do
    echo "  let level = $vdd * (floor(band / 2^$bit) - 2 * floor(band / 2^($bit + 1)))"
    echo "  alter vband$bit dc = level"
  done
}

# Frequency of p0 over two cycles after one settling cycle. A failed measure
# leaves the preset -1 in place, and the shell treats that as a failure.
measure_lines() {
  cat <<EOF
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(p0)=$half rise=2
  meas tran t_last when v(p0)=$half rise=4
  let freq = -1
  if t_first > 0 & t_last > t_first
    let freq = 2 / (t_last - t_first) / 1e6
  end
EOF
}

# One deck per group of bands, every band at each well voltage
run_bands() {
  local wells=$1 first=$2 last=$3 deck=$work/bands_$2.sp
  write_circuit "$deck" "pwl(0 0 0.1n 0 0.15n $vdd)"
  {
    echo
    echo ".control"
    echo "set num_threads=1"
    echo "option method=trap"
    echo "save p0 en vring#branch"
    local code well
    # Ring start for the loop model: band 64 at the middle well voltage, p0's rising edges from en
    # at the DCO's pin. It runs first in its deck, so it starts from the same operating point as
    # every band row.
    if [ "$first" = 64 ]; then
      well=${wells#*128:}
      well=${well%% *}
      echo "alter vwell_source dc = $well"
      echo "let band = 64"
      set_band_lines
      echo "rusage time"
      echo "tran 20e-12 40e-9 0 20e-12"
      echo "rusage time"
      echo "let t_en = -1"
      echo "meas tran t_en when v(en)=$half rise=1"
      echo "echo START_EN \$&t_en"
      echo "let k = 1"
      echo "while k <= 40"
      echo "  let t_edge = -1"
      echo "  meas tran t_edge when v(p0)=$half rise=\$&k"
      echo "  echo START_EDGE \$&k \$&t_edge"
      echo "  let k = k + 1"
      echo "end"
    fi
    echo "let stop_time = 30e-9"
    echo "let max_step = 20e-12"
    for entry in $wells; do
      code=${entry%%:*}
      well=${entry#*:}
      echo "alter vwell_source dc = $well"
      echo "let band = $first"
      echo "while band <= $last"
      set_band_lines
      echo "  tran \$&max_step \$&stop_time 0 \$&max_step"
      measure_lines
      echo "  let power = -1"
      echo "  let ring_current = 1"
      echo "  if freq > 0"
      echo "    meas tran ring_current avg i(vring) from=t_first to=t_last"
      echo "    let power = -ring_current * $vdd * 1e3"
      echo "  end"
      # The next run is sized from this band's period. Frequency falls along the
      # band loop by at most about 2% a step, which the 0.4 period of slack covers,
      # and each new well voltage starts from band "first" again, which is faster.
      echo "  if freq > 0"
      echo "    let stop_time = 0.5e-9 + 3.4 / (freq * 1e6)"
      echo "    let max_step = 1 / (freq * 1e6) / 52"
      echo "  end"
      echo "  echo ROW \$&band $code $well \$&freq \$&power"
      echo "  let band = band + 1"
      echo "end"
    done
    echo "quit"
    echo ".endc"
    echo ".end"
  } >> "$deck"
  ngspice -b "$deck" > "$work/bands_$first.log" 2> "$work/bands_$first.log".err && cat "$work/bands_$first.log".err >> "$work/bands_$first.log"
}

fail() { echo "dco.sh: $*" >&2; exit 1; }

# Successive approximation on band at the mid well voltage, 640 MHz
write_oper() {
  local deck=$1 well_mid=$2 wells=$3
  write_circuit "$deck" "pwl(0 0 0.1n 0 0.15n $vdd)"
  {
    echo
    echo ".control"
    echo "set num_threads=1"
    echo "option method=trap"
    echo "save p0 vring#branch"
    echo "alter vwell_source dc = $well_mid"
    echo "let stop_time = 30e-9"
    echo "let max_step = 20e-12"
    echo "let band = 0"
    echo "let step = 64"
    echo "let kept_freq = -1"
    echo "let next_freq = -1"
    echo "let trials = 0"
    echo "while trials < 7"
    echo "  let band = band + step"
    set_band_lines
    echo "  tran \$&max_step \$&stop_time 0 \$&max_step"
    measure_lines
    echo "  echo SEARCH \$&band \$&freq"
    echo "  if freq < 0"
    echo "    quit 1"
    echo "  end"
    echo "  if freq < 640"
    echo "    let band = band - step"
    echo "    let next_freq = freq"
    echo "  else"
    echo "    let kept_freq = freq"
    echo "    let next_freq = -1"
    echo "  end"
    echo "  let step = step / 2"
    echo "  let trials = trials + 1"
    echo "end"
    echo "let oper_band = band"
    echo "let freq = next_freq"
    echo "if band < 127"
    echo "  let band = band + 1"
    echo "  if freq < 0"
    set_band_lines
    echo "    tran \$&max_step \$&stop_time 0 \$&max_step"
    measure_lines
    echo "    echo SEARCH \$&band \$&freq"
    echo "    if freq < 0"
    echo "      quit 1"
    echo "    end"
    echo "  end"
    echo "  if kept_freq > 0 & (640 - freq) < (kept_freq - 640)"
    echo "    let oper_band = band"
    echo "  end"
    echo "end"
    echo "let band = oper_band"
    set_band_lines
    local code well
    for entry in $wells; do
      code=${entry%%:*}
      well=${entry#*:}
      echo "alter vwell_source dc = $well"
      echo "tran \$&max_step \$&stop_time 0 \$&max_step"
      measure_lines
      echo "echo CODE \$&band $code $well \$&freq"
    done
    echo "quit"
    echo ".endc"
    echo ".end"
  } >> "$deck"
}

# Start-up cases at band 64, mid well. The ring nodes are held at the case's
# state for the operating point and released at t = 0 with en already high.
# The frequency and the p0 to p1 lag are measured from 20 ns after release.
# Released from its static state, the ring first settles on a balance point that
# only its own asymmetries (the heavier p0 and p4 loads, the stop devices) upset
# in a noiseless run. It leaves that point in about four cycles, 12 ns at ss.
write_start() {
  local deck=$1 name=$2 en_wave=$3 levels=$4 settle=$5 stop=$6
  write_circuit "$deck" "$en_wave"
  local k=0 level
  for level in $levels; do
    echo ".ic v(p$k)=$(awk -v v="$vdd" -v l="$level" 'BEGIN { print v * l }')" >> "$deck"
    k=$((k + 1))
  done
  {
    echo
    echo ".control"
    echo "set num_threads=1"
    echo "option method=trap"
    echo "save p0 p1 p4"
    echo "alter vwell_source dc = $(well_of_code 128)"
    echo "let band = 64"
    set_band_lines
    echo "tran 10p $stop 0 10p"
    echo "let t_first = -1"
    echo "let t_last = -1"
    echo "let t_next = -1"
    echo "meas tran t_first when v(p0)=$half rise=1 td=$settle"
    echo "meas tran t_last when v(p0)=$half rise=4 td=$settle"
    echo "let freq = -1"
    echo "let lag = -1"
    echo "if t_first > 0 & t_last > t_first"
    echo "  meas tran t_next when v(p1)=$half rise=1 td=\$&t_first"
    echo "  let freq = 3 / (t_last - t_first) / 1e6"
    echo "  let lag = (t_next - t_first) * freq * 1e6"
    echo "end"
    echo "echo START $name \$&freq \$&lag"
  } >> "$deck"
}

# en cycle, free running as the frequency reference with en low from 16 to 21 ns
write_cycle() {
  local deck=$1
  write_start "$deck" cycle "pwl(0 0 0.1n 0 0.15n $vdd 16n $vdd 16.05n 0 21n 0 21.05n $vdd)" "" 31n 46n
  {
    echo "let t_first = -1"
    echo "let t_last = -1"
    echo "meas tran t_first when v(p0)=$half rise=2"
    echo "meas tran t_last when v(p0)=$half rise=5"
    echo "let freq = -1"
    echo "if t_first > 0 & t_last > t_first & t_last < 16n"
    echo "  let freq = 3 / (t_last - t_first) / 1e6"
    echo "end"
    echo "echo REFERENCE \$&freq"
    echo "let crossing = -1"
    echo "let p0_stopped = -1"
    echo "let p4_stopped = -1"
    echo "meas tran crossing when v(p0)=$half cross=1 td=18n"
    echo "meas tran p0_stopped find v(p0) at=20.9n"
    echo "meas tran p4_stopped find v(p4) at=20.9n"
    echo "echo STOPPED \$&crossing \$&p0_stopped \$&p4_stopped"
  } >> "$deck"
}

case $mode in
bands)
  if [ -n "${WELL_V:-}" ]; then
    read -r w0 w128 w255 <<< "$WELL_V"
  else
    echo "dco_well_source = nominal"
    w0=$(awk -v v="$vdd" 'BEGIN { printf "%.5f", v * (1 - 0.048) }')
    w128=$(awk -v v="$vdd" 'BEGIN { printf "%.5f", v * (1 - 0.1143) }')
    w255=$(awk -v v="$vdd" 'BEGIN { printf "%.5f", v * (1 - 0.18) }')
  fi
  wells="0:$w0 128:$w128 255:$w255"
  export -f run_bands write_circuit set_band_lines measure_lines
  export work mode vdd half SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER
  printf '%s\n' "0 31" "32 63" "64 95" "96 127" |
    xargs -P "$jobs" -L 1 bash -c 'run_bands "$0" "$1" "$2"' "$wells" ||
    fail "a bands simulation failed"

  table=$work/bands.txt
  echo "band code vwell_v freq_mhz" > "$table"
  cat "$work"/bands_*.log | awk '$1 == "ROW"' | sort -k2,2n -k3,3n > "$work/rows.txt"
  rows=$(wc -l < "$work/rows.txt")
  [ "$rows" -eq 384 ] || fail "expected 384 measurements, got $rows"
  awk '$5 <= 0 || $6 <= 0 { bad++ } END { exit bad > 0 }' "$work/rows.txt" || fail "a frequency or power measure failed"
  awk '{ printf "%d %d %s %.3f\n", $2, $3, $4, $5 }' "$work/rows.txt" >> "$table"

  "${MEAS:-build/bin/meas}" bands "$table" || fail "meas bands failed"

  power=$(awk '$2 == 64 && $3 == 128 { print $6 }' "$work/rows.txt")
  awk -v p="$power" 'BEGIN { exit !(p > 0) }' || fail "power measure failed"
  echo "dco_power_mw = $power"

  # ring start in the 40 ns after en
  en=$(awk '$1 == "START_EN" { en = $2 } END { print en }' "$work/bands_64.log")
  read -r start period < <(awk '$1 == "START_EDGE" && $3 > 0 { print $3 }' "$work/bands_64.log" |
    awk -v en="$en" -f benches/ring_start.awk) || fail "no ring start in $work/bands_64.log"
  echo "dco_start_ns = $start"
  echo "dco_start_period_ps = $period"
  ;;
oper)
  if [ -n "${WELL_V5:-}" ]; then
    read -r -a volts <<< "$WELL_V5"
    [ "${#volts[@]}" -eq 5 ] || fail "WELL_V5 needs five voltages"
  else
    volts=()
    for code in 0 64 128 192 255; do volts+=("$(well_of_code "$code")"); done
  fi
  wells="0:${volts[0]} 64:${volts[1]} 128:${volts[2]} 192:${volts[3]} 255:${volts[4]}"
  deck=$work/oper.sp
  write_oper "$deck" "${volts[2]}" "$wells"
  ngspice -b "$deck" > "$work/oper.log" 2> "$work/oper.log".err && cat "$work/oper.log".err >> "$work/oper.log" || fail "oper simulation failed"
  awk '$1 == "CODE"' "$work/oper.log" > "$work/oper_codes.txt"
  [ "$(wc -l < "$work/oper_codes.txt")" -eq 5 ] || fail "oper: missing code measurements"
  awk '$5 <= 0 { bad++ } END { exit bad > 0 }' "$work/oper_codes.txt" || fail "oper: a frequency measure failed"

  # Piecewise-linear code for 640 MHz, clamped to the DAC range
  awk '
    { band = $2; code[NR] = $3; freq[NR] = $5 }
    END {
      segment = 1
      for (i = 1; i < 5; i++)
        if ((freq[i] - 640) * (freq[i + 1] - 640) <= 0) { segment = i; break }
      if (i == 5) segment = (640 < freq[1]) ? 1 : 4
      slope = (freq[segment + 1] - freq[segment]) / (code[segment + 1] - code[segment])
      target = code[segment] + (640 - freq[segment]) / slope
      if (target < 0) target = 0
      if (target > 255) target = 255
      f0 = freq[segment] + slope * (target - code[segment])
      printf "oper_band = %d\noper_code = %.1f\noper_gain_mhz_per_code = %.4f\noper_f0_mhz = %.2f\n", band, target, slope, f0
    }' "$work/oper_codes.txt"
  ;;
start)
  write_start "$work/start_low.sp" all_low "dc $vdd" "0 0 0 0 0 0 0 0" 20n 36n
  write_start "$work/start_high.sp" all_high "dc $vdd" "1 1 1 1 1 1 1 1" 20n 36n
  write_start "$work/start_split.sp" stage_flipped "dc $vdd" "1 1 0 1 0 0 1 0" 20n 36n
  write_start "$work/start_static.sp" static "dc $vdd" "1 0 1 0 1 0 1 0" 20n 36n
  write_start "$work/start_parked.sp" parked "dc $vdd" "0 0 0 0 1 1 1 1" 20n 36n
  write_cycle "$work/start_cycle.sp"
  for deck in "$work"/start_*.sp; do echo "quit" >> "$deck"; echo ".endc" >> "$deck"; echo ".end" >> "$deck"; done
  ls "$work"/start_*.sp | xargs -P "$jobs" -I{} sh -c 'ngspice -b "{}" > "{}.log" 2> "{}.log".err && cat "{}.log".err >> "{}.log"' ||
    fail "a start simulation failed"
  cat "$work"/start_*.sp.log > "$work/start.log"

  reference=$(awk '$1 == "REFERENCE" { print $2 }' "$work/start.log")
  awk -v f="$reference" 'BEGIN { exit !(f > 0) }' || fail "start: no reference frequency"
  echo "dco_start_reference_mhz = $reference"
  # A case fails unless it runs within 1% of the reference with p1 one eighth
  # of a period after p0, and the en cycle must also stop with p0 low and p4 high.
  awk -v ref="$reference" -v v="$vdd" '
    $1 == "START" {
      cases++
      ok = $3 > 0 && ($3 / ref - 1) < 0.01 && (1 - $3 / ref) < 0.01 && $4 > 0.1 && $4 < 0.15
      if (!ok) { fails++; print "dco.sh: start case " $2 " at " $3 " MHz, lag " $4 > "/dev/stderr" }
    }
    $1 == "STOPPED" {
      if ($3 < 0 || $4 < 0) { print "dco.sh: stopped-state measure failed" > "/dev/stderr"; exit 1 }
      stopped = ($2 < 0 || $2 > 21e-9) && $3 >= 0 && $3 < 0.1 * v && $4 > 0.9 * v
      if (!stopped) { fails++; print "dco.sh: ring did not stop cleanly: " $0 > "/dev/stderr" }
    }
    END {
      if (cases != 6) { print "dco.sh: expected 6 start cases, got " cases > "/dev/stderr"; exit 1 }
      printf "dco_start_fails = %d\n", fails
    }' "$work/start.log" || fail "start: cases missing"
  ;;
*)
  fail "unknown mode $mode"
  ;;
esac

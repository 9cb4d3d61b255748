#!/bin/bash
# Fit codelock_dco_behav and codelock_div_behav to the transistor cells at the corner.
# Run from the project root with the SIGNOFF_* variables of a corner set (as the loop bench has them); writes
# $SIGNOFF_DIR/behav/params.spice and prints the fitted figures as `name = number`.
set -euo pipefail

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"
root=$(pwd)
out=$SIGNOFF_DIR/behav
mkdir -p "$out"
vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
bash "$root/benches/kitcells.sh" "$out/kit.spice" buf_2 inv_2 clkbuf_4

fail() { echo "fit.sh: $*" >&2; exit 1; }


# first number after "NAME =" in a file, failing when absent
value() {
  awk -v name="$2" '$1 == name && $2 == "=" { print $3; found = 1; exit } END { exit !found }' "$1" \
    || fail "$1 has no $2"
}

well_of_code() {
  awk -v v="$vdd" -v c="$1" 'BEGIN { printf "%.5f", v * (1 - 0.048 - 0.132 * c / 255) }'
}

# operating band, from the DCO bench as the loop bench picks it
bash "$root/benches/dco.sh" oper > "$out/oper.txt" || fail "dco.sh oper failed"
band=$(value "$out/oper.txt" oper_band)

# DCO bench circuit as in benches/dco.sh: own supply, inputs through kit buffers, the well
# through 1 kOhm, every phase loaded by a kit inverter and 20 fF. $2 is the DCO instance.
dco_circuit() {
  local title=$1 instance=$2 bit level k load
  cat <<EOF
* $title
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/benches/behav/codelock_dco_behav.spice
.include $out/kit.spice

vsupply vdd 0 {vdd}
vring vdd_dco 0 {vdd}
vwell_source well_src 0 dc $(well_of_code 128) ac 1
rwell well_src vwell 1k
ven en_in 0 pwl(0 0 0.1n 0 0.15n $vdd)
xen_buf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
EOF
  for bit in 0 1 2 3 4 5 6; do
    level=$(( (band >> bit) & 1 ))
    echo "vband$bit band_in$bit 0 dc $([ "$level" = 1 ] && echo "$vdd" || echo 0)"
    echo "xband_buf$bit band_in$bit 0 0 vdd vdd band$bit sky130_fd_sc_hd__buf_2"
  done
  echo "$instance"
  for k in 0 1 2 3 4 5 6 7; do
    if [ -n "${PHASE_LOAD_FF:-}" ]; then
      # the IP's own phase loads, as benches/dco.sh takes them, less the divider's pins
      # where a divider is in the deck
      if [ $k = 0 ] || [ $k = 4 ]; then load=${PHASE_LOAD_P0_FF:?}; else load=$PHASE_LOAD_FF; fi
      echo "cload$k p$k 0 $(awk -v a="$load" -v b="${load_less[$k]}" 'BEGIN { c = a - b; printf "%.3f", (c > 0.001 ? c : 0.001) }')f"
    else
      echo "xload$k p$k 0 0 vdd vdd next$k sky130_fd_sc_hd__inv_2"
      echo "cload$k p$k 0 20f"
    fi
  done
}

load_less=(0 0 0 0 0 0 0 0)
dco_ports="vdd_dco 0 vwell en band0 band1 band2 band3 band4 band5 band6 p0 p1 p2 p3 p4 p5 p6 p7"

# frequency over six cycles after two settling cycles, preset -1 on a failed measure
freq_lines() {
  cat <<EOF
let t_first = -1
let t_last = -1
meas tran t_first when v(p0)=$half rise=3
meas tran t_last when v(p0)=$half rise=9
let freq = -1
if t_first > 0 & t_last > t_first
  let freq = 6 / (t_last - t_first) / 1e6
end
EOF
}

# 10 to 90% edges of p0 and the rising lag of every phase behind p0, in periods
edge_lines() {
  local lo hi k
  lo=$(awk -v v="$vdd" 'BEGIN { print 0.1 * v }')
  hi=$(awk -v v="$vdd" 'BEGIN { print 0.9 * v }')
  cat <<EOF
let rise_time = -1
let fall_time = -1
meas tran rise_time trig v(p0) val=$lo rise=3 targ v(p0) val=$hi rise=3
meas tran fall_time trig v(p0) val=$hi fall=3 targ v(p0) val=$lo fall=3
let t_ref = -1
meas tran t_ref when v(p0)=$half rise=3
echo EDGE \$&rise_time \$&fall_time
EOF
  for k in 1 2 3 4 5 6 7; do
    echo "let t_lag = -1"
    echo "meas tran t_lag when v(p$k)=$half rise=1 td=\$&t_ref"
    echo "echo LAG $k \$&t_lag \$&t_ref \$&freq"
  done
}

band_lines() {
  local b=$1 bit
  for bit in 0 1 2 3 4 5 6; do
    echo "alter vband$bit dc = $([ $(( (b >> bit) & 1 )) = 1 ] && echo "$vdd" || echo 0)"
  done
}

# transistor DCO: five well voltages, neighbouring bands, edges, well capacitance
deck=$out/dco_fit.sp
{
  dco_circuit "codelock_dco fit bench ($SIGNOFF_CORNER)" "xdco $dco_ports codelock_dco"
  echo
  echo ".control"
  echo "set num_threads=1"
  echo "option method=trap"
  echo "save p0 p1 p2 p3 p4 p5 p6 p7 vwell well_src vring#branch"
  period=$(awk 'BEGIN { print 1 / 640e6 }')
  # The ring's frequency moves by about 0.1% between 60 and 150 steps a cycle, so the table
  # is taken at 10 ps and the stand-in, which is exact at any step, matches the finer figure.
  step=10p
  stop=$(awk -v t="$period" 'BEGIN { print 0.5e-9 + 11 * t }')
  for code in 0 64 128 192 255; do
    echo "alter vwell_source dc = $(well_of_code "$code")"
    echo "tran $step $stop 0 $step"
    freq_lines
    echo "let pin = -1"
    echo "let ring_current = 1"
    echo "let well_current = 0"
    echo "if freq > 0"
    echo "  meas tran pin avg v(vwell) from=t_first to=t_last"
    echo "  meas tran ring_current avg i(vring) from=t_first to=t_last"
    echo "  let well_drop = v(well_src) - v(vwell)"
    echo "  meas tran well_current avg well_drop from=t_first to=t_last"
    echo "end"
    echo "echo WELL $code $(well_of_code "$code") \$&pin \$&freq \$&ring_current \$&well_current"
    if [ "$code" = 128 ]; then edge_lines; fi
  done
  echo "alter vwell_source dc = $(well_of_code 128)"
  for neighbour in $((band - 1)) $((band + 1)); do
    if [ "$neighbour" -ge 0 ] && [ "$neighbour" -le 127 ]; then
      band_lines "$neighbour"
      echo "tran $step $stop 0 $step"
      freq_lines
      echo "echo BAND $neighbour \$&freq"
    fi
  done
  band_lines "$band"
  echo "ac lin 1 10meg 10meg"
  echo "let admittance = (v(well_src) - v(vwell)) / 1000 / v(vwell)"
  echo "let well_cap = imag(admittance) / (2 * pi * 10e6)"
  echo "echo WELLCAP \$&well_cap"
  echo "quit"
  echo ".endc"
  echo ".end"
} > "$deck"
ngspice -b "$deck" > "$out/dco_fit.log" 2> "$out/dco_fit.log".err && cat "$out/dco_fit.log".err >> "$out/dco_fit.log" || fail "DCO fit simulation failed"

log=$out/dco_fit.log
[ "$(awk '$1 == "WELL" && $5 > 0 && $4 > 0' "$log" | wc -l)" -eq 5 ] || fail "DCO fit: a well measure failed"
awk '$1 == "EDGE" && $2 > 0 && $3 > 0 { ok = 1 } END { exit !ok }' "$log" || fail "DCO fit: edge measure failed"
[ "$(awk '$1 == "LAG" && $3 > 0' "$log" | wc -l)" -eq 7 ] || fail "DCO fit: a phase measure failed"
awk '$1 == "BAND" && $3 <= 0 { bad = 1 } END { exit bad }' "$log" || fail "DCO fit: a band measure failed"
awk '$1 == "WELLCAP" && $2 > 0 { ok = 1 } END { exit !ok }' "$log" || fail "DCO fit: well capacitance failed"

# table in forward bias (vdd - vwell at the pin), ascending; the band factor is the
# geometric mean of the steps to the two neighbours
awk -v v="$vdd" -v band="$band" '
  $1 == "WELL" { n++; x[n] = v - $4; f[n] = $5; ring[n] = -$6; leak[n] = $7 }
  $1 == "BAND" { if ($2 < band) below = $3; else above = $3 }
  $1 == "EDGE" { rise = $2; fall = $3 }
  $1 == "LAG"  { lag[$2] = ($3 - $4) * $5 * 1e6 }
  $1 == "WELLCAP" { cap = $2 }
  END {
    if (below > 0 && above > 0) ratio = sqrt(above / below)
    else if (above > 0) ratio = above / f[3]
    else ratio = f[3] / below
    printf "dco_oper_band = %d\n", band
    for (i = 1; i <= 5; i++) printf "dco_x%d = %.5f\ndco_f%d = %.3f\n", i, x[i], i, f[i]
    printf "dco_band_ratio = %.6f\n", ratio
    if (below > 0) printf "dco_f_band_below_mhz = %.3f\n", below
    if (above > 0) printf "dco_f_band_above_mhz = %.3f\n", above
    printf "dco_rise_ps = %.1f\ndco_fall_ps = %.1f\n", rise * 1e12, fall * 1e12
    worst = 0
    for (k = 1; k <= 7; k++) { e = lag[k] - k / 8; if (e < 0) e = -e; if (e > worst) worst = e }
    printf "dco_spacing_error_max = %.5f\n", worst
    for (k = 1; k <= 7; k++) printf "dco_lag%d = %.5f\n", k, lag[k]
    printf "dco_cwell_ff = %.1f\n", cap * 1e15
    printf "dco_idd_ma = %.4f\n", ring[3] * 1e3
    printf "dco_well_current_ua = %.4f\n", leak[3] / 1000 * 1e6
  }' "$log" > "$out/dco_fit.txt"

# n-well junction
# The stand-in's well is a ps2nw junction of the ring's n-well area and perimeter, as the DCO
# netlist gives them, and a capacitor for the rest of the measured well capacitance (the PMOS
# bodies). The configuration's spice includes bring the ps2nw junction into the header.
read -r well_area well_perim <<< "$(awk '/parasitic__diode_ps2(nw|dn)/ {
    for (i = 1; i <= NF; i++) { if ($i ~ /^area=/) a = substr($i, 6); if ($i ~ /^perim=/) p = substr($i, 7) }
  } END { if (a != "" && p != "") print a, p }' "$root/analog/codelock_dco.spice")"
[ -n "${well_perim:-}" ] || fail "no n-well junction in analog/codelock_dco.spice"
deck=$out/well_diode.sp
{
  echo "* ring n-well junction alone ($SIGNOFF_CORNER)"
  echo ".include $SIGNOFF_HEADER"
  echo "vwell vwell 0 dc $(well_of_code 128) ac 1"
  echo "xdw 0 vwell sky130_fd_pr__model__parasitic__diode_ps2nw area=$well_area perim=$well_perim"
  echo ".control"
  echo "set num_threads=1"
  echo "ac lin 1 10meg 10meg"
  echo "let diode_cap = -imag(i(vwell)) / (2 * pi * 10e6)"
  echo "echo DIODECAP \$&diode_cap"
  echo "quit"
  echo ".endc"
  echo ".end"
} > "$deck"
ngspice -b "$deck" > "$out/well_diode.log" 2> "$out/well_diode.log".err && cat "$out/well_diode.log".err >> "$out/well_diode.log" || fail "well junction simulation failed"
diode_ff=$(awk '$1 == "DIODECAP" && $2 > 0 { printf "%.2f", $2 * 1e15; ok = 1 } END { exit !ok }' "$out/well_diode.log") \
  || fail "well junction capacitance not measured"
{
  echo "dco_well_area = $well_area"
  echo "dco_well_perim = $well_perim"
  echo "dco_well_diode_ff = $diode_ff"
  echo "dco_cwell_rest_ff = $(awk -v t="$(value "$out/dco_fit.txt" dco_cwell_ff)" -v d="$diode_ff" 'BEGIN { c = t - d; printf "%.2f", (c > 0.01 ? c : 0.01) }')"
} >> "$out/dco_fit.txt"

# divider ports from its own netlist
div_ports=$(awk '
  /^\.subckt codelock_div[ \t]/ { on = 1; $1 = ""; $2 = ""; line = $0; next }
  on && /^\+/ { sub(/^\+/, ""); line = line " " $0; next }
  on { exit }
  END { print line }' "$root/analog/codelock_div.spice")
[ -n "$div_ports" ] || fail "no .subckt codelock_div in analog/codelock_div.spice"
# A divider with clk and clkb ports takes p0 and p4 on them, as the top level wires it.
div_nets=$(echo $div_ports | awk '{
  for (i = 1; i <= NF; i++) {
    n = $i
    if (n == "vss") n = "0"; else if (n == "clk") n = "p0"; else if (n == "clkb") n = "p4"
    else if (n ~ /^ratio[0-4]$/) n = "r" substr(n, 6)
    printf "%s%s", (i > 1 ? " " : ""), n
  } }')
div_phases=$(echo $div_nets | tr ' ' '\n' | grep -cE '^p[0-7]$' || true)
[ "$div_phases" -ge 2 ] || fail "codelock_div takes $div_phases phases"

# The divider's own input capacitance on each phase, small-signal at 100 MHz over both logic
# levels. The ring in the fit then carries the rest of the IP's load as capacitors, so the
# divider's share is not counted twice.
deck=$out/div_pins.sp
{
  echo "* codelock_div pin capacitance ($SIGNOFF_CORNER)"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo "vdd vdd 0 $vdd"
  echo ".param level=0"
  for k in 0 1 2 3 4 5 6 7; do
    if [ $k -lt 4 ]; then echo "vp$k p$k 0 dc {level} ac 0"; else echo "vp$k p$k 0 dc {$vdd - level} ac 0"; fi
  done
  echo "vr0 r0 0 0"; echo "vr1 r1 0 0"; echo "vr2 r2 0 0"; echo "vr3 r3 0 0"; echo "vr4 r4 0 $vdd"
  echo "Xdut $div_nets codelock_div"
  echo ".control"
  echo "set num_threads=1"
  # every sum before the first analysis, so each one outlives the plots
  for k in 0 1 2 3 4 5 6 7; do echo "let pin$k = 0"; done
  for k in 0 1 2 3 4 5 6 7; do
    echo "foreach level 0 $vdd"
    echo "  alterparam level=\$level"
    echo "  reset"
    echo "  alter @vp$k[acmag] = 1"
    echo "  ac lin 1 100meg 100meg"
    echo "  let pin$k = pin$k - imag(i(vp$k)) / (2 * pi * 100e6) / 2"
    echo "  alter @vp$k[acmag] = 0"
    echo "end"
    echo "echo PIN $k \$&pin$k"
  done
  echo "quit"
  echo ".endc"
  echo ".end"
} > "$deck"
ngspice -b "$deck" > "$out/div_pins.log" 2> "$out/div_pins.log".err && cat "$out/div_pins.log".err >> "$out/div_pins.log" || fail "divider pin simulation failed"
[ "$(awk '$1 == "PIN" && $3 >= 0' "$out/div_pins.log" | wc -l)" -eq 8 ] || fail "divider pin capacitance not measured"
declare -a div_pin
for k in 0 1 2 3 4 5 6 7; do
  div_pin[$k]=$(awk -v k=$k '$1 == "PIN" && $2 == k { printf "%.3f", $3 * 1e15 }' "$out/div_pins.log")
done

# transistor divider on the transistor ring
# Operating band, mid-scale well, every phase at the IP's load, N = 16.
div_measure_lines() {
  local lo hi
  lo=$(awk -v v="$vdd" 'BEGIN { print 0.1 * v }')
  hi=$(awk -v v="$vdd" 'BEGIN { print 0.9 * v }')
  cat <<EOF
let p_a = -1
let p_b = -1
meas tran p_a when v(p0)=$half rise=8
meas tran p_b when v(p0)=$half rise=24
let per = (p_b - p_a) / 16
let settle = p_b
let e1 = -1
let e2 = -1
let f1 = -1
let g1 = -1
let h1 = -1
let c1 = -1
let c4 = -1
let rise_time = -1
let fall_time = -1
meas tran e1 when v(div)=$half rise=1 td=\$&settle
meas tran e2 when v(div)=$half rise=2 td=\$&settle
meas tran f1 when v(div)=$half fall=1 td=\$&e1
meas tran g1 when v(div4)=$half rise=1 td=\$&e1
meas tran h1 when v(div4)=$half fall=1 td=\$&f1
meas tran c1 when v(p0)=$half rise=1 td=\$&settle
meas tran c4 when v(p4)=$half rise=1 td=\$&settle
meas tran rise_time trig v(div) val=$lo rise=1 td=\$&settle targ v(div) val=$hi rise=1 td=\$&settle
meas tran fall_time trig v(div) val=$hi fall=1 td=\$&e1 targ v(div) val=$lo fall=1 td=\$&e1
let count = (e2 - e1) / per
let tcq_rise = (e1 - c1) - per * floor((e1 - c1) / per)
let tcq_fall = (f1 - c1) - per * floor((f1 - c1) / per)
let tcq4_rise = (g1 - c4) - per * floor((g1 - c4) / per)
let tcq4_fall = (h1 - c4) - per * floor((h1 - c4) / per)
let ok = (p_a gt 0) & (p_b gt 0) & (e1 gt 0) & (e2 gt 0) & (f1 gt 0) & (g1 gt 0) & (h1 gt 0) & (c1 gt 0) & (c4 gt 0)
let ok = ok & (rise_time gt 0) & (fall_time gt 0)
echo DIV \$&ok \$&count \$&tcq_rise \$&tcq_fall \$&tcq4_rise \$&tcq4_fall \$&rise_time \$&fall_time \$&per
EOF
}

# ring and divider deck: TITLE RING_INSTANCE DIVIDER_INSTANCE STEP
ring_div_deck() {
  local -a load_less=("${div_pin[@]}")
  dco_circuit "$1" "$2"
  echo ".include $root/benches/behav/codelock_div_behav.spice"
  echo "vr0 rs0 0 0"; echo "vr1 rs1 0 0"; echo "vr2 rs2 0 0"; echo "vr3 rs3 0 0"; echo "vr4 rs4 0 $vdd"
  local k
  for k in 0 1 2 3 4; do echo "xr$k rs$k 0 0 vdd vdd r$k sky130_fd_sc_hd__buf_2"; done
  echo "$3"
  # divider output wire and the TDC's sampler inputs
  echo "cdiv div 0 25f"
  echo "cdiv4 div4 0 25f"
  echo ".control"
  echo "set num_threads=1"
  echo "option method=trap"
  echo "save p0 p4 div div4"
  echo "tran $4 90n 0 $4"
  div_measure_lines
  echo "quit"
  echo ".endc"
  echo ".end"
}

deck=$out/div_fit.sp
{
  ring_div_deck "codelock_div fit bench, ring driven ($SIGNOFF_CORNER)" \
    "xdco $dco_ports codelock_dco" "Xdut $div_nets codelock_div" 2p
  # legal Johnson state, every q low (odd nodes carry the complement), where the cell has n1..n9
  if grep -qE '^X[A-Za-z0-9]* .* n9 ' "$root/analog/codelock_div.spice"; then
    for k in 1 2 3 4 5 6 7 8 9; do
      echo ".ic v(xdut.n$k)=$([ $((k % 2)) = 1 ] && echo "$vdd" || echo 0)"
    done
  fi
} > "$deck"
ngspice -b "$deck" > "$out/div_fit.log" 2> "$out/div_fit.log".err && cat "$out/div_fit.log".err >> "$out/div_fit.log" || fail "divider fit simulation failed"
read -r ok count tcq_rise tcq_fall tcq4_rise tcq4_fall div_rise div_fall ring_period \
  <<< "$(awk '$1 == "DIV" { $1 = ""; print }' "$out/div_fit.log")"
[ "${ok:-0}" = 1 ] || fail "divider fit: a measure failed"
awk -v c="$count" 'BEGIN { exit !(c > 15.9 && c < 16.1) }' || fail "divider fit: counted $count, not 16"

# Calibration of the stand-ins in the same benches. The DCO steepness is bisected in log
# until each loaded p0 edge matches the ring's (the edge falls monotonically with
# steepness, from a sine at zero), 14 passes over 0.05 to 40 leaving under 0.5%. Each pass
# also moves every phase's lag by its remaining error, because each load adds its own RC
# delay behind rout. The divider's flop delays and ramps are then moved by the remaining
# error, three passes, with the stand-in ring driving the stand-in divider.
target_rise=$(value "$out/dco_fit.txt" dco_rise_ps)
target_fall=$(value "$out/dco_fit.txt" dco_fall_ps)
declare -a lag target_lag
for k in 1 2 3 4 5 6 7; do
  target_lag[$k]=$(value "$out/dco_fit.txt" dco_lag$k)
  lag[$k]=${target_lag[$k]}
done
dco_params() {
  awk -v rise="$1" -v fall="$2" -v lags="${lag[*]}" '
    $2 == "=" { p[$1] = $3 }
    END {
      printf "oper_band=%d band_ratio=%s", p["dco_oper_band"], p["dco_band_ratio"]
      for (i = 1; i <= 5; i++) printf " x%d=%s f%d=%s", i, p["dco_x" i], i, p["dco_f" i]
      printf " steep_rise=%.4g steep_fall=%.4g rout=1k cwell=%.4g idd=%.4g",
        rise, fall, p["dco_cwell_rest_ff"] * 1e-15, p["dco_idd_ma"] * 1e-3
      printf " well_area=%s well_perim=%s", p["dco_well_area"], p["dco_well_perim"]
      split(lags, l, " ")
      for (k = 1; k <= 7; k++) printf " lag%d=%.5f", k, l[k]
    }' "$out/dco_fit.txt"
}
rise_low=0.05; rise_high=40; fall_low=0.05; fall_high=40
for pass in $(seq 1 14); do
  steep_rise=$(awk -v a="$rise_low" -v b="$rise_high" 'BEGIN { printf "%.5g", sqrt(a * b) }')
  steep_fall=$(awk -v a="$fall_low" -v b="$fall_high" 'BEGIN { printf "%.5g", sqrt(a * b) }')
  deck=$out/dco_behav_edge.sp
  {
    dco_circuit "codelock_dco_behav edge calibration" \
      "xdco $dco_ports codelock_dco_behav $(dco_params "$steep_rise" "$steep_fall")"
    echo ".control"
    echo "set num_threads=1"
    echo "option method=trap"
    echo "tran 2p 18n 0 10p"
    freq_lines
    edge_lines
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$deck"
  ngspice -b "$deck" > "$out/dco_behav_edge.log" 2> "$out/dco_behav_edge.log".err && cat "$out/dco_behav_edge.log".err >> "$out/dco_behav_edge.log" || fail "stand-in DCO simulation failed"
  read -r rise_now fall_now <<< "$(awk '$1 == "EDGE" && $2 > 0 && $3 > 0 { print $2 * 1e12, $3 * 1e12 }' "$out/dco_behav_edge.log")"
  [ -n "${fall_now:-}" ] || fail "stand-in DCO edge measure failed"
  [ "$(awk '$1 == "LAG" && $3 > 0' "$out/dco_behav_edge.log" | wc -l)" -eq 7 ] || fail "stand-in DCO phase measure failed"
  lag_error=$(awk -v want="${target_lag[*]}" '
    $1 == "LAG" { got[$2] = ($3 - $4) * $5 * 1e6 }
    END { split(want, w, " "); for (k = 1; k <= 7; k++) { e = got[k] - w[k]; if (e < 0) e = -e; if (e > worst) worst = e }; printf "%.5f", worst }' \
    "$out/dco_behav_edge.log")
  if [ "$pass" -lt 14 ]; then
    for k in 1 2 3 4 5 6 7; do
      lag[$k]=$(awk -v k=$k -v now="${lag[$k]}" -v want="${target_lag[$k]}" \
        '$1 == "LAG" && $2 == k { printf "%.6f", now + want - ($3 - $4) * $5 * 1e6 }' "$out/dco_behav_edge.log")
    done
  fi
  if awk -v m="$rise_now" -v g="$target_rise" 'BEGIN { exit !(m > g) }'; then rise_low=$steep_rise; else rise_high=$steep_rise; fi
  if awk -v m="$fall_now" -v g="$target_fall" 'BEGIN { exit !(m > g) }'; then fall_low=$steep_fall; else fall_high=$steep_fall; fi
done
awk -v r="$rise_now" -v f="$fall_now" -v gr="$target_rise" -v gf="$target_fall" \
  'BEGIN { e = r / gr - 1; g = f / gf - 1; exit !(e * e < 1e-4 && g * g < 1e-4) }' \
  || fail "stand-in DCO edges $rise_now / $fall_now ps against $target_rise / $target_fall ps"

div_params() {
  printf "vth=%s delay_rise=%.4g delay_fall=%.4g delay4_rise=%.4g delay4_fall=%.4g trise=%.4g tfall=%.4g" \
    "$half" "$1" "$2" "$3" "$4" "$5" "$6"
  local k
  for k in 0 1 2 3 4 5 6 7; do
    printf " c%d=%sf" $k "$(awk -v c="${div_pin[$k]}" 'BEGIN { printf "%.3f", (c > 0.001 ? c : 0.001) }')"
  done
}
behav_div_nets="vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 r0 r1 r2 r3 r4 div div4"
# first guess: 3 ps of bridges and clock delay, half the ramp, ramp = edge / 0.8
read -r d_r d_f d4_r d4_f ramp_r ramp_f <<< "$(awk -v a="$tcq_rise" -v b="$tcq_fall" -v c="$tcq4_rise" \
  -v d="$tcq4_fall" -v r="$div_rise" -v f="$div_fall" 'BEGIN {
    print a - 3e-12 - r / 1.6, b - 3e-12 - f / 1.6, c - 3e-12 - r / 1.6, d - 3e-12 - f / 1.6, r / 0.8, f / 0.8 }')"
for pass in 1 2 3; do
  deck=$out/div_behav_cal.sp
  ring_div_deck "codelock_div_behav calibration, stand-in ring" \
    "xdco $dco_ports codelock_dco_behav $(dco_params "$steep_rise" "$steep_fall")" \
    "Xdut $behav_div_nets codelock_div_behav $(div_params "$d_r" "$d_f" "$d4_r" "$d4_f" "$ramp_r" "$ramp_f")" 2p > "$deck"
  ngspice -b "$deck" > "$out/div_behav_cal.log" 2> "$out/div_behav_cal.log".err && cat "$out/div_behav_cal.log".err >> "$out/div_behav_cal.log" || fail "stand-in divider simulation failed"
  read -r b_ok b_count b_r b_f b4_r b4_f b_rise b_fall b_period <<< "$(awk '$1 == "DIV" { $1 = ""; print }' "$out/div_behav_cal.log")"
  [ "${b_ok:-0}" = 1 ] || fail "stand-in divider: a measure failed"
  read -r d_r d_f d4_r d4_f ramp_r ramp_f <<< "$(awk -v dr="$d_r" -v df="$d_f" -v d4r="$d4_r" -v d4f="$d4_f" \
    -v rr="$ramp_r" -v rf="$ramp_f" -v a="$tcq_rise" -v b="$tcq_fall" -v c="$tcq4_rise" -v d="$tcq4_fall" \
    -v r="$div_rise" -v f="$div_fall" -v ma="$b_r" -v mb="$b_f" -v mc="$b4_r" -v md="$b4_f" -v mr="$b_rise" -v mf="$b_fall" \
    'BEGIN { print dr + a - ma, df + b - mb, d4r + c - mc, d4f + d - md, rr * r / mr, rf * f / mf }')"
done
awk -v a="$d_r $d_f $d4_r $d4_f" 'BEGIN { n = split(a, d, " "); for (i = 1; i <= n; i++) if (d[i] <= 0) exit 1 }' \
  || fail "divider delay below the bridges' own delay"

# parameter file and table
{
  echo "* codelock behavioural stand-ins, fitted at $SIGNOFF_CORNER by benches/behav/fit.sh"
  echo "*"
  awk '{ print "* " $0 }' "$out/dco_fit.txt"
  echo "* dco_behav_lag_error_max = $lag_error"
  for k in 0 1 2 3 4 5 6 7; do echo "* div_pin${k}_ff = ${div_pin[$k]}"; done
  awk -v a="$tcq_rise" -v b="$tcq_fall" -v c="$tcq4_rise" -v d="$tcq4_fall" -v r="$div_rise" -v f="$div_fall" \
      -v ma="$b_r" -v mb="$b_f" -v mc="$b4_r" -v md="$b4_f" -v mr="$b_rise" -v mf="$b_fall" \
      -v sr="$rise_now" -v sf="$fall_now" -v tp="$ring_period" -v bp="$b_period" '
    BEGIN {
      printf "* dco_behav_rise_ps = %.1f\n* dco_behav_fall_ps = %.1f\n", sr, sf
      printf "* div_ring_period_ps = %.2f\n* div_behav_ring_period_ps = %.2f\n", tp * 1e12, bp * 1e12
      split("div_tcq_rise div_tcq_fall div4_tcq_rise div4_tcq_fall div_rise div_fall", name, " ")
      split(a " " b " " c " " d " " r " " f, fitted, " ")
      split(ma " " mb " " mc " " md " " mr " " mf, stand_in, " ")
      for (i = 1; i <= 6; i++) printf "* %s_ps = %.1f\n", name[i], fitted[i] * 1e12
      for (i = 1; i <= 6; i++) printf "* %s_behav_ps = %.1f\n", name[i], stand_in[i] * 1e12
    }'
  echo
  { dco_params "$steep_rise" "$steep_fall"; echo; } | tr ' ' '\n' | sed '/^$/d; s/^/.param dco_/'
  { div_params "$d_r" "$d_f" "$d4_r" "$d4_f" "$ramp_r" "$ramp_f"; echo; } | tr ' ' '\n' | sed '/^$/d; s/^/.param div_/'
} > "$out/params.spice"

grep '^\* [a-z0-9_]* = ' "$out/params.spice" | sed 's/^\* //'

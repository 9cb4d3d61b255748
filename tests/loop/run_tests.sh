#!/bin/bash
# Known answers and bad inputs for the loop bench's GAIN decode, model comparison, ring start
# and top-level ports, and for the block benches' result reader
set -u
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

check() {
  local name=$1 want=$2 got=$3
  if [ "$got" = "$want" ]; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1))
    echo "FAIL $name: got '$got', expected '$want'"
  fi
}

refuse() {
  local name=$1
  shift
  if "$@" > /dev/null 2>&1; then
    failed=$((failed + 1))
    echo "FAIL $name: accepted a bad input"
  else
    passed=$((passed + 1))
  fi
}

gain() { awk -v word="$1" -f benches/gain_word.awk; }

# GAIN words: 2^13 - 2^10 and 2^8 + 2^6, 2^13 + 2^9 and 2^9 + 2^6, kp_s = 10 read as none
check gain_subtract "7168 320" "$(gain $(( 13 | 10 << 5 | 3 << 10 | 8 << 12 | 6 << 17 | 1 << 22 )))"
check gain_add "8704 576" "$(gain $(( 13 | 9 << 5 | 1 << 10 | 9 << 12 | 6 << 17 | 1 << 22 )))"
check gain_reserved_sign "8192 256" "$(gain $(( 13 | 9 << 5 | 2 << 10 | 8 << 12 | 6 << 17 | 2 << 22 )))"
refuse gain_garbled gain 12x
refuse gain_missing gain ""
refuse gain_too_wide gain 4294967296

# Transistor table: 22 edges from a 320 ps start. A model 16 ps off on every edge is 5% of the
# start; a model with the sign swapped is far off.
awk 'BEGIN { for (e = 0; e < 22; e++) printf "%d %d %.3f 1 1\n", e, 150 - int(e / 2), 320 * exp(-e / 3) }' > "$work/tr.txt"
awk '{ $3 += 16; print }' "$work/tr.txt" > "$work/offset.txt"
awk '{ $3 = -$3; print }' "$work/tr.txt" > "$work/swapped.txt"
head -n 21 "$work/tr.txt" > "$work/short.txt"
sed '5s/ 1 1$/ one 1/' "$work/tr.txt" > "$work/garbled.txt"
sed '3d' "$work/tr.txt" | awk '{ print } END { print "22 140 0.5 1 1" }' > "$work/gap.txt"

agree() { awk -v rows=22 -v table="$work/table.txt" -f benches/model_agree.awk "$1" "$work/tr.txt"; }
pct() { agree "$1" | awk '$1 == "model_err_pct" { print $3 }'; }

check agree_offset 5.00 "$(pct "$work/offset.txt")"
check agree_same 0.00 "$(pct "$work/tr.txt")"
check agree_swapped_far 1 "$(pct "$work/swapped.txt" | awk '{ print ($1 > 50) }')"
check agree_table_rows 23 "$(agree "$work/offset.txt" > /dev/null; wc -l < "$work/table.txt")"
check agree_model_code "model_code_21 = 140" "$(agree "$work/offset.txt" | grep '^model_code_21 ')"
refuse agree_short agree "$work/short.txt"
refuse agree_garbled agree "$work/garbled.txt"
refuse agree_gap agree "$work/gap.txt"
refuse agree_missing agree "$work/no_such_table.txt"

# Ring start: en at 1 ns, three slow periods of 1.3 ns, then 1.5 ns, so the start is the edge at
# 6.5 ns. Nine edges are too few, a start before en does not count, and a garbled time fails.
start() { awk -v en="$1" -f benches/ring_start.awk "$2"; }
awk 'BEGIN { for (i = 0; i < 16; i++) printf "%.4e\n", (i < 3 ? 2.6 + 1.3 * i : 6.5 + 1.5 * (i - 3)) * 1e-9 }' > "$work/edges.txt"
head -n 9 "$work/edges.txt" > "$work/few.txt"
sed '4s/.*/6.5n/' "$work/edges.txt" > "$work/badtime.txt"
check start_known "5.500 1500.00" "$(start 1e-9 "$work/edges.txt")"
refuse start_few start 1e-9 "$work/few.txt"
refuse start_before_en start 7e-9 "$work/edges.txt"
refuse start_no_en start "" "$work/edges.txt"
refuse start_garbled start 1e-9 "$work/badtime.txt"

# Top-level ports: continuation lines with and without a space after the plus, a subcircuit
# that follows, a missing port and a missing subcircuit. The top level itself must carry div for
# the controller's div_clk.
ports() { awk -v need="$1" -f benches/ip_ports.awk "$2"; }
printf '.subckt codelock_analog vdd vss\n+ fine0 div\n+div4 done\n.subckt other x\n+ y\n' > "$work/top.spice"
sed 's/ div$//' "$work/top.spice" > "$work/no_div.spice"
sed 's/codelock_analog/codelock_top/' "$work/top.spice" > "$work/no_top.spice"
check ports_known "vdd vss fine0 div div4 done" "$(ports "fine0 div" "$work/top.spice")"
refuse ports_no_div ports "fine0 div" "$work/no_div.spice"
refuse ports_no_subckt ports fine0 "$work/no_top.spice"
refuse ports_missing_file ports fine0 "$work/no_such_top.spice"
check ports_top_level_div 0 "$(ports "fine0 div" analog/codelock_analog.spice > /dev/null 2>&1; echo $?)"

# Result reader: the last of two lines, a zero, the -1 of a failed measure, a garbled value, a
# missing name and a missing log
result() { awk -v name="$1" -f benches/result_value.awk "$2"; }
printf 'result peak 0.31\nnoise\nresult peak 3.5e-1\nresult zero 0\nresult failed -1\nresult bad 0.3V\n' > "$work/run.log"
check result_last 3.5e-1 "$(result peak "$work/run.log")"
check result_zero 0 "$(result zero "$work/run.log")"
refuse result_failed_measure result failed "$work/run.log"
refuse result_garbled result bad "$work/run.log"
refuse result_missing_name result period "$work/run.log"
refuse result_missing_log result peak "$work/no_such.log"

echo "loop bench tests: $passed passed, $failed failed"
[ $failed = 0 ]

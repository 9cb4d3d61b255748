#!/usr/bin/env bash
# Logic bench: the controller's cases around the loop model, and its reset test in Icarus
set -u

root=$(pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
params=tests/cases/logic
misses=tests/logic/known_misses.txt
runner=build/bin/codelock_cases

die() {
    echo "logic: $*" >&2
    exit 1
}

# build
if ! make --no-print-directory logic > "$out/build.log" 2>&1; then
    tail -20 "$out/build.log" >&2
    die "the build failed, see $out/build.log"
fi

# reset test
rtl="rtl/codelock_pkg.sv $(ls rtl/codelock_*.sv | grep -v -e codelock_cosim.sv -e codelock_pkg.sv)"
iverilog -g2012 -I tests/rtl -s ctrl_reset_tb -o "$out/ctrl_reset_tb.vvp" tests/logic/ctrl_reset_tb.sv $rtl \
    > "$out/reset.log" 2>&1 || die "the reset test does not compile, see $out/reset.log"
vvp -n "$out/ctrl_reset_tb.vvp" >> "$out/reset.log" 2>&1 || die "the reset test stopped, see $out/reset.log"
reset_unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
reset_checks=$(sed -n 's/^reset_checks = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
[ -n "$reset_unknowns" ] || die "the reset test printed no count, see $out/reset.log"
[ "${reset_checks:-0}" -ge 6 ] || die "the reset test made ${reset_checks:-no} checks of 6"
grep -v '^reset_\|\$finish' "$out/reset.log"

# The runner must refuse a missing parameter file and a garbled list of misses.
mkdir -p "$out/bad"
if "$runner" --params "$out/bad" --misses "$misses" > "$out/bad/params.log" 2>&1; then
    die "the runner took a folder without parameter files"
fi
printf 'lock_n16_tt\n' > "$out/bad/no_reason.txt"
printf 'lock_n15_tt the ratio is not run\n' > "$out/bad/no_case.txt"
for list in no_reason no_case; do
    if "$runner" --params "$params" --misses "$out/bad/$list.txt" --only none > "$out/bad/$list.log" 2>&1; then
        die "the runner took a list of misses with $list"
    fi
done

# cases
"$runner" --params "$params" --misses "$misses" > "$out/cases.txt" 2> "$out/cases.err"
status=$?
cat "$out/cases.txt"
[ $status -eq 0 ] || { cat "$out/cases.err" >&2; die "the case runner exited with $status"; }
cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$out/cases.txt")
unlisted=$(sed -n 's/^unlisted_failures = \([0-9][0-9]*\)$/\1/p' "$out/cases.txt")
listed_passes=$(sed -n 's/^listed_passes = \([0-9][0-9]*\)$/\1/p' "$out/cases.txt")
[ -n "$cases" ] && [ -n "$unlisted" ] && [ -n "$listed_passes" ] || die "the case runner printed no totals"
# A listed miss that passes leaves the list stale, and its pending row with it.
[ "$listed_passes" = 0 ] || die "$listed_passes cases listed in $misses passed; take them off the list"

echo "reset_unknowns = $reset_unknowns"

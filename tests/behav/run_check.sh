#!/bin/bash
# Fit the stand-ins at a corner and compare them with the transistor cells.
# usage (from the project root, with the SIGNOFF_* variables of a corner set as a signoff
# run sets them): bash tests/behav/run_check.sh
set -euo pipefail

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
corner=$SIGNOFF_CORNER
dir=$SIGNOFF_DIR
root=$(pwd)

if [ "${SKIP_FIT:-0}" != 1 ] || [ ! -r "$SIGNOFF_DIR/behav/params.spice" ]; then
  bash benches/behav/fit.sh
fi

work=$SIGNOFF_DIR/behav/check
mkdir -p "$work"
ln -sf "$SIGNOFF_HEADER" "$work/header.spice"
ln -sf "$SIGNOFF_NETLIST" "$work/cells.spice"
ln -sf "$SIGNOFF_DIR/behav/kit.spice" "$work/kit.spice"
ln -sf "$SIGNOFF_DIR/behav/params.spice" "$work/params.spice"
ln -sf "$root/benches/behav/codelock_dco_behav.spice" "$work/codelock_dco_behav.spice"
ln -sf "$root/benches/behav/codelock_div_behav.spice" "$work/codelock_div_behav.spice"
cp tests/behav/behav_check.sp "$work/"

status=0
( cd "$work" && ngspice -b behav_check.sp > behav_check.log 2> behav_check.log.err && cat behav_check.log.err >> behav_check.log ) || status=$?
grep -E '^(dco|div|behav_check) ' "$work/behav_check.log" || true
[ "$status" = 0 ] && grep -q '^behav_check pass' "$work/behav_check.log"

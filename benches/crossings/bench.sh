#!/bin/bash
# One crossings bench. run.sh already runs one at a time, so the bench's ngspice runs take
# slots of a pool in their own run folder rather than queueing behind other runs on the host.
set -euo pipefail
export TMPDIR=${SIGNOFF_DIR:?}/tmp
mkdir -p "$TMPDIR"
exec bash benches/codelock.sh "${1:?usage: bench.sh BENCH}"

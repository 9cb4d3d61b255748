#!/bin/bash
# Copy the named sky130_fd_sc_hd subcircuits out of the kit's netlist, so a deck
# loads a few cells rather than the whole library.
# usage: kitcells.sh OUT CELL...
set -euo pipefail
out=$1; shift
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
[ -r "$lib" ] || { echo "kitcells: no $lib" >&2; exit 1; }
{
  echo "* sky130_fd_sc_hd cells copied by benches/kitcells.sh"
  for cell in "$@"; do
    awk -v name="sky130_fd_sc_hd__$cell" '
      $1 == ".subckt" && $2 == name { on = 1 }
      on { print }
      on && $1 == ".ends" { on = 0; found = 1 }
      END { if (!found) exit 1 }' "$lib" || { echo "kitcells: no cell $cell" >&2; exit 1; }
  done
} > "$out"

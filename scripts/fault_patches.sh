#!/usr/bin/env bash
# regenerates tests/faults/*.patch against the current sources
set -euo pipefail
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

mkdir -p "$work/a/cells" "$work/b/cells"
cp cells/unit_cell.spice "$work/a/cells/"
sed -e 's/^xswitch source gate vss vss /xswitch stack vg2 source vss /' \
    -e 's/^xcascode stack vg2 source vss /xcascode source gate vss vss /' cells/unit_cell.spice > "$work/b/cells/unit_cell.spice"
if cmp -s "$work/a/cells/unit_cell.spice" "$work/b/cells/unit_cell.spice"; then
  echo "the stack lines of cells/unit_cell.spice have moved; mend this script" >&2
  exit 1
fi
{
  echo "Deliberate test bug: the switch and the cascode are swapped in the unit cell's stack,"
  echo "so the thin-oxide switch sits under the drain swing with vg2 on its gate."
  echo "Written by scripts/fault_patches.sh."
  echo
  (cd "$work" && diff -u --label a/cells/unit_cell.spice --label b/cells/unit_cell.spice a/cells/unit_cell.spice b/cells/unit_cell.spice || true)
} > tests/faults/swapped_stack.patch

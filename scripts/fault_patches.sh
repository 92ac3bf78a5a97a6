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

# layout: one met5 drain plane over the whole array in place of the stripes
mkdir -p "$work/a/scripts/layout" "$work/b/scripts/layout"
cp scripts/layout/unit_array.py "$work/a/scripts/layout/"
perl -0pe 's/    for i in range\(COLUMNS\):\n        x = \(i \+ 1\) \* PITCH_X \+ mid\n        top.box\("met5", x - STRIPE_W \/ 2, (PITCH_Y \+ DRAIN_Y\[0\] - 0.3), x \+ STRIPE_W \/ 2, trunk \+ TRUNK_W\)\n/    # one met5 plane over the whole array for the least resistance\n    top.box("met5", 0, $1, width, trunk + TRUNK_W)\n/' \
    scripts/layout/unit_array.py > "$work/b/scripts/layout/unit_array.py"
if cmp -s "$work/a/scripts/layout/unit_array.py" "$work/b/scripts/layout/unit_array.py"; then
  echo "the strap lines of scripts/layout/unit_array.py have moved; mend this script" >&2
  exit 1
fi
{
  echo "Deliberate test bug: the drain strap is drawn as one met5 plane over the whole array in place of"
  echo "its stripes. DRC and LVS still pass, but the plane over the met4 vss plane raises the extracted"
  echo "drain capacitance from about 0.6 pF to 1.9 pF, which detunes the output match."
  echo "Written by scripts/fault_patches.sh."
  echo
  (cd "$work" && diff -u --label a/scripts/layout/unit_array.py --label b/scripts/layout/unit_array.py \
    a/scripts/layout/unit_array.py b/scripts/layout/unit_array.py || true)
} > tests/faults/drain_plane.patch

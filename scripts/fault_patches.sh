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

# layout: the drain strap's stripes as wide as the pitch, joined into one met5 sheet over the sites
mkdir -p "$work/a/scripts/layout" "$work/b/scripts/layout"
cp scripts/layout/unit_array.py "$work/a/scripts/layout/"
sed -e 's/^STRIPE_W, TRUNK_W, TAB_W = 4.0, 10.0, 8.0 .*/STRIPE_W, TRUNK_W, TAB_W = PITCH_X, 10.0, 8.0   # one met5 sheet over the sites, for the least resistance/' \
    scripts/layout/unit_array.py > "$work/b/scripts/layout/unit_array.py"
if cmp -s "$work/a/scripts/layout/unit_array.py" "$work/b/scripts/layout/unit_array.py"; then
  echo "the strap line of scripts/layout/unit_array.py has moved; mend this script" >&2
  exit 1
fi
{
  echo "Deliberate test bug: the drain strap's met5 stripes are drawn as wide as the cell pitch, so they"
  echo "join into one sheet over the sites. DRC and LVS still pass; the sheet over the met4 vss plane"
  echo "adds about 0.95 pF of extracted drain capacitance (0.60 pF to 1.55 pF), which every bench that"
  echo "simulates the extracted array then sees at the drain."
  echo "Written by scripts/fault_patches.sh."
  echo
  (cd "$work" && diff -u --label a/scripts/layout/unit_array.py --label b/scripts/layout/unit_array.py \
    a/scripts/layout/unit_array.py b/scripts/layout/unit_array.py || true)
} > tests/faults/drain_sheet.patch

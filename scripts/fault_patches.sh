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

# circuit: trim bits 1 and 2 wired to each other's level shifter
mkdir -p "$work/a/cells" "$work/b/cells"
cp cells/cascode_bias.spice "$work/a/cells/"
sed -e 's/^xshift1 trim1 sel1 /xshift1 trim2 sel1 /' -e 's/^xshift2 trim2 sel2 /xshift2 trim1 sel2 /' cells/cascode_bias.spice > "$work/b/cells/cascode_bias.spice"
if [ "$(diff "$work/a/cells/cascode_bias.spice" "$work/b/cells/cascode_bias.spice" | grep -c '^>')" != 2 ]; then
  echo "the level shifter lines of cells/cascode_bias.spice have moved; mend this script" >&2
  exit 1
fi
{
  echo "Deliberate test bug: trim bits 1 and 2 reach each other's level shifter, so the ladder's taps"
  echo "come in the order 0, 1, 4, 5, 2, 3, 6, 7 within each half and vg2 falls at some trim steps."
  echo "Written by scripts/fault_patches.sh."
  echo
  (cd "$work" && diff -u --label a/cells/cascode_bias.spice --label b/cells/cascode_bias.spice \
    a/cells/cascode_bias.spice b/cells/cascode_bias.spice || true)
} > tests/faults/trim_bits_swapped.patch

# logic: the decoder compares one code too low
mkdir -p "$work/a/rtl" "$work/b/rtl"
cp rtl/thermometer_decoder.sv "$work/a/rtl/"
sed -e 's/therm_next\[i\] = (code > 5'"'"'(i));/therm_next[i] = (code >= 5'"'"'(i));/' rtl/thermometer_decoder.sv > "$work/b/rtl/thermometer_decoder.sv"
if cmp -s "$work/a/rtl/thermometer_decoder.sv" "$work/b/rtl/thermometer_decoder.sv"; then
  echo "the comparison of rtl/thermometer_decoder.sv has moved; mend this script" >&2
  exit 1
fi
{
  echo "Deliberate test bug: the thermometer decoder compares with >= in place of >, so code 0 turns"
  echo "one cell on and every code one cell more than it should."
  echo "Written by scripts/fault_patches.sh."
  echo
  (cd "$work" && diff -u --label a/rtl/thermometer_decoder.sv --label b/rtl/thermometer_decoder.sv \
    a/rtl/thermometer_decoder.sv b/rtl/thermometer_decoder.sv || true)
} > tests/faults/decoder_off_by_one.patch

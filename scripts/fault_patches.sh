#!/usr/bin/env bash
# regenerates tests/faults/*.patch against the current sources
set -euo pipefail
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# start FILE: the clean copy under a/, ready for the changed one under b/
start() {
  mkdir -p "$work/a/$(dirname "$1")" "$work/b/$(dirname "$1")"
  cp "$1" "$work/a/$1"
}

# finish FILE PATCH LINES: checks that the change moved LINES lines, and writes the patch under the message on stdin
finish() {
  local moved
  moved=$(diff "$work/a/$1" "$work/b/$1" | grep -c '^>' || true)
  if [ "$moved" != "$3" ]; then
    echo "the lines that $2 changes in $1 have moved; mend this script" >&2
    exit 1
  fi
  {
    cat
    echo "Written by scripts/fault_patches.sh."
    echo
    (cd "$work" && diff -u --label "a/$1" --label "b/$1" "a/$1" "b/$1" || true)
  } > "tests/faults/$2.patch"
}

# circuit: the switch and the cascode swapped in the unit cell's stack
start cells/unit_cell.spice
sed -e 's/^xswitch source gate vss vss /xswitch stack vg2 source vss /' \
    -e 's/^xcascode stack vg2 source vss /xcascode source gate vss vss /' cells/unit_cell.spice > "$work/b/cells/unit_cell.spice"
finish cells/unit_cell.spice swapped_stack 2 <<'TEXT'
Deliberate test bug: the switch and the cascode are swapped in the unit cell's stack,
so the thin-oxide switch sits under the drain swing with vg2 on its gate.
TEXT

# layout: one met5 drain plane over the whole array in place of the stripes
start scripts/layout/unit_array.py
perl -0pe 's/    for i in range\(COLUMNS\):\n        x = \(i \+ 1\) \* PITCH_X \+ mid\n        top.box\("met5", x - STRIPE_W \/ 2, (PITCH_Y \+ DRAIN_Y\[0\] - 0.3), x \+ STRIPE_W \/ 2, trunk \+ TRUNK_W\)\n/    # one met5 plane over the whole array for the least resistance\n    top.box("met5", 0, $1, width, trunk + TRUNK_W)\n/' \
    scripts/layout/unit_array.py > "$work/b/scripts/layout/unit_array.py"
finish scripts/layout/unit_array.py drain_plane 2 <<'TEXT'
Deliberate test bug: the drain strap is drawn as one met5 plane over the whole array in place of
its stripes. DRC and LVS still pass, but the plane over the met4 vss plane raises the extracted
drain capacitance from about 0.6 pF to 1.9 pF, which detunes the output match.
TEXT

# circuit: trim bits 1 and 2 wired to each other's level shifter
start cells/cascode_bias.spice
sed -e 's/^xshift1 trim1 sel1 /xshift1 trim2 sel1 /' -e 's/^xshift2 trim2 sel2 /xshift2 trim1 sel2 /' cells/cascode_bias.spice > "$work/b/cells/cascode_bias.spice"
finish cells/cascode_bias.spice trim_bits_swapped 2 <<'TEXT'
Deliberate test bug: trim bits 1 and 2 reach each other's level shifter, so the ladder's taps
come in the order 0, 1, 4, 5, 2, 3, 6, 7 within each half and vg2 falls at some trim steps.
TEXT

# logic: the decoder compares one code too low
start rtl/thermometer_decoder.sv
sed -e "s/therm_next\[i\] = (code > 5'(i));/therm_next[i] = (code >= 5'(i));/" rtl/thermometer_decoder.sv > "$work/b/rtl/thermometer_decoder.sv"
finish rtl/thermometer_decoder.sv decoder_off_by_one 1 <<'TEXT'
Deliberate test bug: the thermometer decoder compares with >= in place of >, so code 0 turns
one cell on and every code one cell more than it should.
TEXT

#!/usr/bin/env bash
# usage: flow/run.sh            run the flow, then time and print the figures
#        flow/run.sh --report DIR   print the figures from reports already in DIR
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
liberty_dir=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
corners=(slow fast)
declare -A liberty=(
  [slow]=$liberty_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
  [fast]=$liberty_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
)

fail() {
  echo "flow: $*" >&2
  exit 1
}

# worst slack from one report_worst_slack file, max for setup and min for hold
read_slack() {
  local file=$1 kind=$2
  [[ -s $file ]] || fail "missing report $file"
  local value
  value=$(awk -v kind="$kind" '
    /^worst slack / {
      count++
      if (NF == 4 && $3 == kind && $4 ~ /^-?[0-9]+\.[0-9]+$/) value = $4
    }
    END { if (count == 1 && value != "") print value }
  ' "$file")
  [[ -n $value ]] || fail "no slack in $file"
  echo "$value"
}

# last count of the detailed router
read_violations() {
  local file=$1
  [[ -s $file ]] || fail "missing log $file"
  local value
  value=$(awk '
    /Number of violations =/ {
      line = $0
      sub(/.*Number of violations = /, "", line)
      sub(/\.$/, "", line)
      value = (line ~ /^[0-9]+$/) ? line : "bad"
    }
    END { if (value != "bad") print value }
  ' "$file")
  [[ -n $value ]] || fail "no violation count in $file"
  echo "$value"
}

# worst of the two corners
minimum() {
  awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

print_figures() {
  local dir=$1 setup="" hold=""
  for corner in "${corners[@]}"; do
    local corner_setup corner_hold
    corner_setup=$(read_slack "$dir/${corner}_setup.rpt" max)
    corner_hold=$(read_slack "$dir/${corner}_hold.rpt" min)
    echo "$corner: setup $corner_setup ns, hold $corner_hold ns" >&2
    setup=${setup:-$corner_setup}
    hold=${hold:-$corner_hold}
    setup=$(minimum "$setup" "$corner_setup")
    hold=$(minimum "$hold" "$corner_hold")
  done
  local violations
  violations=$(read_violations "$dir/5_2_route.log")
  echo "setup_slack_ns = $setup"
  echo "hold_slack_ns = $hold"
  echo "drc_violations = $violations"
}

if [[ ${1:-} == --report ]]; then
  [[ $# -eq 2 ]] || fail "usage: run.sh --report DIR"
  print_figures "$2"
  exit 0
fi

# flow
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
export FLOW_HOME=$flow_home
export TMPDIR=/tmp
make -C "$work" -f "$flow_home/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  fail "flow failed, see $work/flow.log"
}

results=$work/results/sky130hd/gaydpa_logic/base
logs=$work/logs/sky130hd/gaydpa_logic/base
timing=$work/timing
mkdir -p "$timing"
[[ -s $results/6_final.odb ]] || fail "missing $results/6_final.odb"
[[ -s $logs/5_2_route.log ]] || fail "missing $logs/5_2_route.log"
cp "$logs/5_2_route.log" "$timing/"

# sign-off timing, each corner alone
for corner in "${corners[@]}"; do
  [[ -s ${liberty[$corner]} ]] || fail "missing ${liberty[$corner]}"
  FLOW_CORNER=$corner FLOW_LIBERTY=${liberty[$corner]} FLOW_RESULTS=$results \
    FLOW_RCX=$flow_home/platforms/sky130hd/rcx_patterns.rules \
    FLOW_SDC=$root/flow/constraint.sdc FLOW_REPORT=$timing/$corner \
    openroad -no_init -no_splash -exit "$root/flow/slack.tcl" \
    > "$timing/$corner.log" 2>&1 || {
    tail -n 20 "$timing/$corner.log" >&2
    fail "timing failed at $corner"
  }
done

if [[ -n ${SIGNOFF_DIR:-} ]]; then
  mkdir -p "$SIGNOFF_DIR"
  cp "$work/flow.log" "$timing"/* "$SIGNOFF_DIR/"
fi

print_figures "$timing"

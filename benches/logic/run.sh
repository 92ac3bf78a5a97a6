#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
rtl_dir=${LOGIC_RTL_DIR:-$root/rtl}
out=${SIGNOFF_DIR:-$root/build/logic-bench}
rtl=("$rtl_dir/code_register.sv" "$rtl_dir/thermometer_decoder.sv" "$rtl_dir/gaydpa_logic.sv")
mkdir -p "$out"

# self-checking bench in Verilator
rm -rf "$out/verilator"
verilator --binary --timing --build-jobs 1 --timescale 1ns/1ps --Mdir "$out/verilator" \
  --top-module logic_tb -o logic_tb "${rtl[@]}" "$root/benches/logic/logic_tb.sv" \
  > "$out/verilator_build.log" 2>&1 || { tail -20 "$out/verilator_build.log"; exit 1; }
"$out/verilator/logic_tb" > "$out/logic_tb.log" 2>&1 || { tail -20 "$out/logic_tb.log"; exit 1; }

# reset test in Icarus
iverilog -g2012 -s reset_tb -o "$out/reset_tb.vvp" "${rtl[@]}" "$root/benches/logic/reset_tb.sv" \
  > "$out/iverilog.log" 2>&1 || { cat "$out/iverilog.log"; exit 1; }
vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log" 2>&1 || { tail -20 "$out/reset_tb.log"; exit 1; }

# a bench that stopped early prints no figure, which must fail
status=0
for figure in failures unknown_outputs; do
  if ! grep -h -E "^$figure = [0-9]+$" "$out/logic_tb.log" "$out/reset_tb.log"; then
    echo "no $figure printed" >&2
    status=1
  fi
done
exit $status

#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sweeps"
CONFIG = ROOT / "signoff" / "gaydpa.toml"
# the settling runs take up to an hour of one core, past signoff's 30 minute time-out, so the sweeps
# run a copy of the configuration with patience 4 (time-outs four times as long), written into build/
SWEEP_CONFIG = OUT / "gaydpa_sweeps.toml"
PATIENCE = 4

# name, bench, extra signoff arguments, environment
RUNS = [
    ("vdd_sweep", "fullcode", ["--corner", "typical", "--at", "vdd=1.62,1.8,1.98"], {}),
    # four time constants of vg2, read off the start-up bench's bias transient: about 0.94 us at typical, 1.5 us at slow_cold
    ("vg2_settling", "fullcode", ["--corner", "typical"], {"GAYDPA_FULLCODE_STOP": "4e-6"}),
    ("vg2_settling_slow_cold", "fullcode", ["--corner", "slow_cold"], {"GAYDPA_FULLCODE_STOP": "6e-6"}),
    ("slow_pick_minus_one", "fullcode", ["--corner", "slow_cold,slow_hot"], {"GAYDPA_TRIM_OFFSET": "-1"}),
    ("fast_pick_plus_one", "codes", ["--corner", "fast_cold"], {"GAYDPA_TRIM_OFFSET": "1"}),
    # bond wires of 0.5 nH, four on vss and two on the drain
    ("bond_wires_slow_hot", "fullcode", ["--corner", "slow_hot"], {"GAYDPA_BOND": "0.5e-9 4 2"}),
    # the array's drain wiring moves the picks, so the samples need the extracted array; 41 minutes at 8 jobs with the kit delay buffers
    ("trim_mismatch_100", "trim", ["--corner", "typical", "--samples", "100", "-j", "8"], {}),
    # full-code power at every trim code, each process at 25 C, 1.8 V and 3.3 V as the trim's probes
    ("trim_curve", "trim_curve", ["--corner", "typical,slow_cold,fast_cold"], {}),
    # the model's long 16-QAM run: EVM with and without predistortion and the adjacent channel
    ("model_records", "model_records", ["--corner", "typical"], {}),
    # carrier gaps of 2 ns, 20 ns and 1 us at code 31, trim 15 and 3.6 V, where the drain rings highest
    ("carrier_gap_2ns", "stress", ["--corner", "fast_cold"], {"GAYDPA_GAP": "2e-9"}),
    ("carrier_gap_20ns", "stress", ["--corner", "fast_cold"], {"GAYDPA_GAP": "20e-9"}),
    ("carrier_gap_1us", "stress", ["--corner", "fast_cold"], {"GAYDPA_GAP": "1e-6"}),
    # the trim bench's 20 ns probes against the same probes run to 1 us, at typical
    ("trim_probe_settling", "trim_settling", ["--corner", "typical"], {}),
    # the whole macro with each code changing 0.5 ns after the clk edge before the one that samples it
    ("function_codes_after_edge", "function", ["--corner", "slow_cold"], {"GAYDPA_CODE_DELAY": "0.5e-9"}),
]

# recorded runs only, so these benches are registered in the sweeps' copy of the configuration and not in CI's
SWEEP_BENCHES = '''
[[bench]]
name = "trim_curve"
command = "cd benches && python3 trim_curve.py"
cell = ["limiter", "unit_array", "cascode_bias", "level_shifter", "output_match", "sky130_fd_sc_hd__and2_2", "bit_delay", "pin_receiver", "clock_receiver", "rail_regulator", "carrier_guard"]

[[bench]]
name = "trim_settling"
command = "cd benches && python3 trim_settling.py"
minutes = 60
cell = ["limiter", "unit_array", "cascode_bias", "level_shifter", "output_match", "sky130_fd_sc_hd__and2_2", "bit_delay", "pin_receiver", "clock_receiver", "rail_regulator", "carrier_guard"]

[[bench]]
name = "model_records"
command = "cd benches && python3 model_records.py"
minutes = 30
cell = ["limiter", "unit_array", "cascode_bias", "level_shifter", "output_match", "sky130_fd_sc_hd__and2_2", "bit_delay", "pin_receiver", "clock_receiver", "rail_regulator", "carrier_guard"]
'''

# crossings that the specification's ranges allow, each block's shortest benches once
CROSSINGS = {
    "cross_ss_cold_high_supply": 'process = "ss"\nvdd = 1.98\ntemp = -40\nres = "high"\ncap = "high"\nparams = {vpa = 3.6}',
    "cross_ff_hot_low_supply": 'process = "ff"\nvdd = 1.62\ntemp = 85\nres = "low"\ncap = "low"\nparams = {vpa = 2.7}',
    "cross_ss_passives_low": 'process = "ss"\nvdd = 1.62\ntemp = 85\nres = "low"\ncap = "low"\nparams = {vpa = 2.7}',
    "cross_ff_passives_high": 'process = "ff"\nvdd = 1.98\ntemp = -40\nres = "high"\ncap = "high"\nparams = {vpa = 3.6}',
}
RUNS += [(f"{corner}_{bench}", bench, ["--corner", corner], {}) for corner in CROSSINGS for bench in ("fullcode", "startup", "loop")]
RUNS += [("cross_ss_cold_high_supply_stress", "stress", ["--corner", "cross_ss_cold_high_supply"], {})]


def run(name, bench, arguments, environment):
    started = time.monotonic()
    log = OUT / f"{name}.log"
    command = ["signoff", "sim", str(SWEEP_CONFIG.relative_to(ROOT)), bench, "-j", "1", "--out", str(OUT / name), *arguments]
    done = subprocess.run(command, cwd=ROOT, env=os.environ | environment, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    figures = [line for line in done.stdout.splitlines() if re.match(rf"{bench} \S+.*: \w+=", line)]
    rows = [line for line in done.stdout.splitlines() if line.startswith("row ")]
    # signoff sim exits 1 when a row misses or is not measured; that is a recorded result, a run without figures is not
    status = f"ran, signoff sim exit {done.returncode}," if figures else f"failed, no figures (exit {done.returncode})"
    summary = f"{name}: {status} in {time.monotonic() - started:.0f} s\n" + "\n".join(figures + rows)
    (OUT / f"{name}.summary").write_text(summary + "\n")
    return summary


def main(names):
    OUT.mkdir(parents=True, exist_ok=True)
    corners = "".join(f'\n[[corner]]\nname = "{name}"\n{values}\n' for name, values in CROSSINGS.items())
    SWEEP_CONFIG.write_text(f"# written by scripts/sweeps.py from {CONFIG.relative_to(ROOT)}\npatience = {PATIENCE}\n" + CONFIG.read_text() + corners + SWEEP_BENCHES)
    chosen = [entry for entry in RUNS if not names or entry[0] in names]
    if names and len(chosen) != len(names):
        print(f"unknown run among {names}; known: {[entry[0] for entry in RUNS]}", file=sys.stderr)
        return 2
    summary = [run(*entry) for entry in chosen]
    print("\n\n".join(summary))
    return 0 if all(block.split(": ", 1)[1].startswith("ran") for block in summary) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

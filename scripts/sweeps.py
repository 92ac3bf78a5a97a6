#!/usr/bin/env python3
"""Recorded runs too long for CI. Each writes build/sweeps/NAME.log, and the table goes to build/sweeps/summary.txt."""

import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sweeps"
CONFIG = "signoff/gaydpa.toml"

# name, bench, extra signoff arguments, environment
RUNS = [
    ("vdd_sweep", "fullcode", ["--corner", "typical", "--at", "vdd=1.62,1.8,1.98"], {}),
    ("vg2_settling", "fullcode", ["--corner", "typical"], {"GAYDPA_FULLCODE_STOP": "2e-6"}),
    ("slow_pick_minus_one", "fullcode", ["--corner", "slow_cold,slow_hot"], {"GAYDPA_TRIM_OFFSET": "-1"}),
    ("fast_pick_plus_one", "codes", ["--corner", "fast_cold"], {"GAYDPA_TRIM_OFFSET": "1"}),
]


def run(name, bench, arguments, environment):
    started = time.monotonic()
    log = OUT / f"{name}.log"
    command = ["signoff", "sim", CONFIG, bench, "-j", "1", "--out", str(OUT / name), *arguments]
    done = subprocess.run(command, cwd=ROOT, env=os.environ | environment, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    figures = [line for line in done.stdout.splitlines() if re.match(rf"{bench} \S+.*:", line)]
    status = "ran" if done.returncode == 0 and figures else f"failed (exit {done.returncode})"
    return f"{name}: {status} in {time.monotonic() - started:.0f} s\n" + "\n".join(figures)


def main(names):
    OUT.mkdir(parents=True, exist_ok=True)
    chosen = [entry for entry in RUNS if not names or entry[0] in names]
    if names and len(chosen) != len(names):
        print(f"unknown run among {names}; known: {[entry[0] for entry in RUNS]}", file=sys.stderr)
        return 2
    summary = [run(*entry) for entry in chosen]
    (OUT / "summary.txt").write_text("\n\n".join(summary) + "\n")
    print("\n\n".join(summary))
    return 0 if all(" ran in " in block for block in summary) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

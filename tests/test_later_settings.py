"""The trim deck sets 25 C, 1.8 V and 3.3 V after the corner's header, so ngspice must take the later value."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent

DECK = """later settings
.temp -40
.param vdd=1.62
.param vpa=2.7
.temp 25
.param vdd=1.8
.param vpa=3.3
vsupply a 0 {vdd}
vdrain b 0 {vpa}
r1 a 0 1k
r2 b 0 1k
.control
op
print v(a) v(b)
.endc
.end
"""


def run(folder, deck):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_later_temperature_and_parameters_win(tmp_path):
    text = run(tmp_path, DECK)
    assert re.search(r"TEMP = 25\.0", text)
    assert float(re.search(r"v\(a\) = (\S+)", text)[1]) == 1.8
    assert float(re.search(r"v\(b\) = (\S+)", text)[1]) == 3.3


def test_single_setting_is_taken(tmp_path):
    text = run(tmp_path, DECK.replace(".temp 25\n.param vdd=1.8\n.param vpa=3.3\n", ""))
    assert re.search(r"TEMP = -40\.0", text)
    assert float(re.search(r"v\(a\) = (\S+)", text)[1]) == 1.62


def test_trim_deck_sets_them_after_the_header():
    lines = [line.strip() for line in (ROOT / "benches" / "trim.sp").read_text().splitlines()]
    header = next(index for index, line in enumerate(lines) if line.startswith(".include") and line.endswith("header.spice"))
    settings = [line for line in lines if re.match(r"\.temp|\.param\s+(vdd|vpa)\b", line)]
    assert settings == [".temp 25", ".param vdd=1.8", ".param vpa=3.3"]
    assert lines.index(".temp 25") > header

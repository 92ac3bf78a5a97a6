import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
CONVERTER = ROOT / "scripts" / "logic" / "netlist_to_spice.py"
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def figure(text, name):
    values = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return int(values[0])


def test_logic_bench_passes(tmp_path):
    result = subprocess.run([str(ROOT / "benches/logic/run.sh")], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "failures") == 0
    assert figure(result.stdout, "unknown_outputs") == 0


def convert(case, output, *extra):
    return subprocess.run([sys.executable, str(CONVERTER), str(CASES / case), "--cells", str(KIT_CELLS),
                           "--top", "tiny", "-o", str(output), *extra],
                          capture_output=True, text=True, timeout=60)


def test_converter_keeps_kit_pin_order(tmp_path):
    output = tmp_path / "tiny.spice"
    result = convert("logic_tiny_netlist.json", output, "--ports", "result first second vdd vss")
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert ".subckt tiny result first second vdd vss" in lines
    assert "x0 first second vss vss vdd vdd result sky130_fd_sc_hd__nand2_1" in lines
    assert not any(line.lower().startswith(".include") for line in lines)


def test_converter_fails_on_unknown_cell(tmp_path):
    output = tmp_path / "tiny.spice"
    result = convert("logic_unknown_cell.json", output)
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__nand2_7" in result.stderr
    assert not output.exists()


def test_converter_fails_on_wrong_port_list(tmp_path):
    result = convert("logic_tiny_netlist.json", tmp_path / "tiny.spice", "--ports", "first second vdd vss")
    assert result.returncode != 0


@pytest.mark.parametrize("pair", ["in[9]=clk", "notapair"])
def test_converter_fails_on_bad_rename(tmp_path, pair):
    result = convert("logic_tiny_netlist.json", tmp_path / "tiny.spice", "--rename", pair)
    assert result.returncode != 0

import json
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent
# the machine image's Python with the klayout module, as in the Makefile
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# draws each case's boxes into a cell of its own and prints the layout script's implant misses for it
DRAW = r"""
import json, sys
sys.path.insert(0, "scripts/layout")
import klayout.db as db
import unit_array

results = []
for boxes in json.loads(sys.stdin.read()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = unit_array.Cell(layout, "case")
    for layer, box in boxes:
        cell.box(layer, *box)
    results.append(unit_array.implant_misses(layout, cell.cell))
print(json.dumps(results))
"""


def misses(*cases):
    done = subprocess.run([PYTHON_EXE, "-c", DRAW], cwd=ROOT, input=json.dumps(cases), capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def around(box, left, bottom, right, top):
    return [box[0] - left, box[1] - bottom, box[2] + right, box[3] + top]


TAP = [0.0, 0.0, 1.0, 0.5]


def test_enclosure_at_the_limit_passes_and_below_it_fails_on_its_own_side():
    exact, short_left, short_right = misses(
        [["tap", TAP], ["psdm", around(TAP, 0.125, 0.125, 0.125, 0.125)]],
        [["tap", TAP], ["psdm", around(TAP, 0.1, 0.125, 0.125, 0.125)]],
        [["tap", TAP], ["psdm", around(TAP, 0.125, 0.125, 0.1, 0.125)]])
    assert exact == []
    assert len(short_left) == 1 and short_left[0][1] < 0 and abs(short_left[0][2] - 0.25) < 1e-6
    assert len(short_right) == 1 and short_right[0][1] > 1
    assert "tap under psdm" in short_left[0][0]


def test_diffusion_under_nsdm_is_held_to_the_same_enclosure():
    (short,) = misses([["diff", TAP], ["nsdm", around(TAP, 0.125, 0.06, 0.125, 0.125)]])
    assert len(short) == 1 and "diff under nsdm" in short[0][0] and short[0][2] < 0


def test_diffusion_without_an_implant_is_a_miss():
    bare, half = misses([["diff", TAP]], [["tap", TAP], ["psdm", [-0.125, -0.125, 0.5, 0.625]]])
    assert len(bare) == 1 and "outside nsdm and psdm" in bare[0][0]
    assert any("outside nsdm and psdm" in what for what, _, _ in half)


def test_abutting_cells_with_the_array_tap_row_pass():
    # the unit cell's tap row, 0.135 in from each side under psdm to the cell's edge, in two abutting cells
    cells = []
    for x in (0.0, 26.0):
        cells += [["tap", [x + 0.135, 0.83, x + 25.865, 1.17]], ["psdm", [x, 0.705, x + 26.0, 1.295]]]
    edge_to_edge = [["tap", [0.0, 0.83, 26.0, 1.17]], ["psdm", [0.0, 0.705, 26.0, 1.295]]]
    together, to_the_edge = misses(cells, edge_to_edge)
    assert together == []
    assert sorted(round(x, 3) for _, x, _ in to_the_edge) == [0.0, 26.0]

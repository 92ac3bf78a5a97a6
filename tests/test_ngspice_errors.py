import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import macro  # noqa: E402


def errors(case):
    return macro.ngspice_errors((CASES / case).read_text())


def test_singular_matrix_before_a_completed_gmin_stepping_passes():
    assert errors("ngspice_recovered.log") == []


def test_singular_matrix_after_the_operating_point_fails():
    assert errors("ngspice_singular_late.log") == ["Warning: singular matrix:  check node xcore.vg2"]


def test_operating_point_that_never_converges_fails():
    found = errors("ngspice_unrecovered.log")
    assert "Warning: singular matrix:  check node xcore.vg2" in found
    assert "Error: no such vector v(out)" in found


def test_timestep_too_small_and_interrupted_fail():
    assert len(errors("ngspice_timestep.log")) == 2

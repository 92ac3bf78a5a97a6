import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SIGNOFF = ROOT / "signoff"

spec = importlib.util.spec_from_file_location("trim_picks", ROOT / "scripts" / "trim_picks.py")
trim_picks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_picks)


def load(name):
    return tomllib.loads((SIGNOFF / name).read_text())


# the gap rows' configuration runs beside the macro's, with the same cells and the locked fast_cold corner

def test_gaps_corner_is_the_locked_one():
    locked = {corner["name"]: corner for corner in load("gaydpa.limits.toml")["corner"]}
    gaps = load("gaydpa_gaps.toml")["corner"]
    assert [corner["name"] for corner in gaps] == ["fast_cold"]
    assert gaps[0] == locked["fast_cold"]


def test_both_configurations_take_the_same_cells():
    assert "signoff/parts/gaydpa_cells.toml" in load("gaydpa.toml")["include"]
    assert load("gaydpa_gaps.toml")["include"] == "signoff/parts/gaydpa_cells.toml"


def test_gap_rows_are_in_one_configuration():
    macro_rows = {row["figure"].split(".")[0] for row in load("gaydpa.toml").get("spec", [])}
    gap_rows = {row["figure"].split(".")[0] for row in load("gaydpa_gaps.toml")["spec"]}
    assert gap_rows == {"stress_gap_late", "stress_gap_early"}
    assert not macro_rows & gap_rows


# the record of picks: the trim row's corners, one a process, and each run's printed code

def test_trim_corners_of_the_limits():
    assert trim_picks.trim_corners((SIGNOFF / "gaydpa.limits.toml").read_text()) == {"typical": "tt", "slow_hot": "ss", "fast_cold": "ff"}


LIMITS = '''
[[corner]]
name = "typical"
process = "tt"
[[corner]]
name = "slow_cold"
process = "ss"
[[corner]]
name = "slow_hot"
process = "ss"
'''


@pytest.mark.parametrize("rows", ['', '[[spec]]\nname = "trim"\n', '[[spec]]\nname = "trim"\ncorners = ["typical", "nokit"]\n',
                                  '[[spec]]\nname = "trim"\ncorners = ["slow_cold", "slow_hot"]\n', 'not toml ['])
def test_garbled_trim_corners_fail(rows):
    with pytest.raises(trim_picks.PickError):
        trim_picks.trim_corners(LIMITS + rows)


def test_pick_from_log():
    assert trim_picks.pick_from_log("probe4_dbm = 15.1\ntrim_code = 6\npout_dbm = 16.0\n") == 6
    # the stale record fails the bench after it has printed its pick
    assert trim_picks.pick_from_log("trim_code = 11\nbench failed: the search picks 11 and trim_picks.txt records 8: run make trim-picks\n") == 11


@pytest.mark.parametrize("text", ["", "pout_dbm = 16.0\n", "trim_code = 6\ntrim_code = 7\n", "trim_code = six\n",
                                  "trim_code = 6\nbench failed: ngspice failed in probe4.sp\n"])
def test_garbled_or_failed_run_fails(text):
    with pytest.raises(trim_picks.PickError):
        trim_picks.pick_from_log(text)


def test_record_reads_back():
    from gaydpa.trim import read_picks
    picks = {"tt": 6, "ss": 8, "ff": 3}
    assert read_picks(trim_picks.record_text(picks)) == picks

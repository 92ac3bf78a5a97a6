import subprocess
import sys
from pathlib import Path

import pytest

from gaydpa import MeasurementError
from gaydpa.trim import pick, read_picks

ROOT = Path(__file__).parent.parent


def test_pick_nearest_code():
    code, predicted = pick(4, 13.9, 11, 16.8)
    assert code == 9
    assert predicted == pytest.approx(13.9 + 5 * 2.9 / 7)


def test_pick_is_symmetric_in_probe_order():
    assert pick(11, 16.8, 4, 13.9) == pick(4, 13.9, 11, 16.8)


def test_pick_rounds_to_the_nearer_side():
    # 0.3 dB a code through 15.0 dBm at code 4: code 7 gives 15.9, code 8 gives 16.2
    code, predicted = pick(4, 15.0, 11, 17.1)
    assert (code, predicted) == (7, pytest.approx(15.9))
    code, predicted = pick(4, 14.92, 11, 17.02)
    assert (code, predicted) == (8, pytest.approx(16.12))


def test_pick_clamps_to_the_range():
    code, predicted = pick(4, 10.0, 11, 10.7)
    assert (code, predicted) == (15, pytest.approx(11.1))
    code, predicted = pick(4, 18.0, 11, 19.4)
    assert (code, predicted) == (0, pytest.approx(17.2))


@pytest.mark.parametrize("arguments", [
    (4, 15.0, 11, 15.0),
    (4, 15.0, 11, 14.0),
    (4, 15.0, 4, 16.0),
    (4, float("nan"), 11, 16.0),
    (4, 15.0, 11, None),
    (4, "", 11, 16.0),
    (4.5, 15.0, 11, 16.0),
    (4, 15.0, 16, 16.0),
    (-1, 15.0, 11, 16.0),
])
def test_pick_refuses_bad_probes(arguments):
    with pytest.raises(MeasurementError):
        pick(*arguments)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "gaydpa.trim", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_cli_prints_figures():
    run = run_cli("4", "13.9", "11", "16.8")
    assert run.returncode == 0
    assert run.stdout.splitlines() == ["trim_code = 9", "predicted_dbm = 15.971"]


def test_cli_fails_on_flat_line_and_garbage():
    for arguments in (("4", "13.9", "11", "13.9"), ("4", "13.9", "11", "x"), ("4", "13.9", "11")):
        run = run_cli(*arguments)
        assert run.returncode != 0
        assert "trim_code" not in run.stdout


# the record of picks that the benches take

def test_read_picks():
    text = "# a header\ntt 8\nss 10  # slow\n\nff 5\n"
    assert read_picks(text) == {"tt": 8, "ss": 10, "ff": 5}


@pytest.mark.parametrize("text", ["", "# only a comment\n", "tt\n", "tt 8 9\n", "nokit 8\n", "tt 16\n", "tt 7.5\n",
                                  "tt eight\n", "tt 8\ntt 9\n"])
def test_garbled_picks_fail(text):
    with pytest.raises(MeasurementError):
        read_picks(text)

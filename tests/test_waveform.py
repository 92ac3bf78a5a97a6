import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gaydpa import MeasurementError
from gaydpa.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"

DECK = """wrdata format check
v1 in 0 pulse(0 1 1n 0.1n 0.1n 2n 5n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 10n
wrdata {path} v(in) v(OUT) i(v1)
.endc
.end
"""


def test_reads_what_ngspice_writes(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    output = tmp_path / "out.txt"
    deck = tmp_path / "check.sp"
    deck.write_text(DECK.format(path=output))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True, timeout=60)

    vectors = read_wrdata(output, ["v(in)", "v(out)", "i(v1)"])
    assert list(vectors) == ["time", "v(in)", "v(out)", "i(v1)"]
    time = vectors["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(10e-9)
    assert np.all(np.diff(time) > 0)

    # a source that delivers current reads negative
    during_pulse = (time > 2e-9) & (time < 3e-9)
    assert vectors["v(in)"][during_pulse] == pytest.approx(1.0)
    assert np.all(vectors["i(v1)"][during_pulse] < -1e-4)


def test_breakpoint_repeat_keeps_later_row():
    vectors = read_wrdata(CASES / "waveform_breakpoint.txt")
    assert vectors["time"] == pytest.approx([0, 1e-12, 3e-12, 7e-12])
    assert vectors["v(drain)"] == pytest.approx([3.3, 3.3, 3.1, 2.9])
    assert vectors["I(VPA)"][2] == pytest.approx(-0.012)


@pytest.mark.parametrize("name, message", [
    ("waveform_short_row.txt", "columns"),
    ("waveform_not_number.txt", "3.3O"),
    ("waveform_falling.txt", "falls"),
    ("waveform_no_time.txt", "time"),
    ("waveform_nan.txt", "finite"),
    ("waveform_empty.txt", "empty"),
    ("waveform_absent.txt", "cannot read"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name)


def test_missing_vector_fails():
    with pytest.raises(MeasurementError, match="v\\(out\\)"):
        read_wrdata(CASES / "waveform_breakpoint.txt", ["v(drain)", "v(out)"])
    vectors = read_wrdata(CASES / "waveform_breakpoint.txt")
    with pytest.raises(MeasurementError):
        vectors["v(out)"]
    with pytest.raises(ValueError):
        vectors["i(vdd)"]

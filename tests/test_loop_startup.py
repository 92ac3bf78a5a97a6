import numpy as np
import pytest

from gaydpa import MeasurementError
from gaydpa import measure


# phase margin

def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def exact_crossing(gain, first, second):
    frequency = np.logspace(3, 11, 400001)
    magnitude = np.abs(two_pole(frequency, gain, first, second))
    crossing = frequency[np.argmin(np.abs(magnitude - 1))]
    return crossing, 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))


@pytest.mark.parametrize("second", [20e6, 100e6, 1e9])
def test_phase_margin_of_two_pole_loop(second):
    frequency = np.logspace(3, 11, 401)
    margin, crossing = measure.phase_margin(frequency, two_pole(frequency, 10.0, 1e6, second))
    expected_crossing, expected_margin = exact_crossing(10.0, 1e6, second)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_phase_margin_single_pole_is_near_90():
    frequency = np.logspace(3, 11, 401)
    margin, crossing = measure.phase_margin(frequency, 100.0 / (1 + 1j * frequency / 1e6))
    assert crossing == pytest.approx(99.995e6, rel=0.01)
    assert margin == pytest.approx(90.57, abs=0.1)


def test_phase_margin_positive_feedback_fails():
    frequency = np.logspace(3, 11, 401)
    with pytest.raises(MeasurementError, match="not negative feedback"):
        measure.phase_margin(frequency, -two_pole(frequency, 10.0, 1e6, 1e8))


def test_phase_margin_without_crossing_fails():
    frequency = np.logspace(3, 6, 101)
    with pytest.raises(MeasurementError, match="never falls"):
        measure.phase_margin(frequency, two_pole(frequency, 10.0, 1e7, 1e8))
    with pytest.raises(MeasurementError, match="below 1"):
        measure.phase_margin(frequency, 0.5 * np.ones(101, dtype=complex))


def test_phase_margin_garbled_fails():
    with pytest.raises(MeasurementError):
        measure.phase_margin([1.0, 2.0, 3.0], [10.0, 1.0])
    with pytest.raises(MeasurementError):
        measure.phase_margin([3.0, 2.0, 1.0], [10.0, 5.0, 0.5])


# settling

def exponential(time, start, constant, initial=0.0, final=1.5):
    rise = np.where(time > start, 1 - np.exp(-(time - start) / constant), 0.0)
    return initial + (final - initial) * rise


@pytest.mark.parametrize("constant", [0.5e-6, 1e-6])
def test_settle_time_of_exponential(constant):
    time = np.linspace(0, 12e-6, 6001)
    values = exponential(time, 1e-6, constant)
    assert measure.settle_time(time, values, 1e-6) == pytest.approx(constant * np.log(100), rel=0.01)


def test_settle_time_from_above():
    time = np.linspace(0, 12e-6, 6001)
    values = exponential(time, 1e-6, 1e-6, initial=3.0)
    assert measure.settle_time(time, values, 1e-6) == pytest.approx(1e-6 * np.log(100 * 1.5 / 1.5), rel=0.01)


def test_settle_time_still_moving_fails():
    time = np.linspace(0, 12e-6, 6001)
    with pytest.raises(MeasurementError, match="still moving"):
        measure.settle_time(time, exponential(time, 1e-6, 4e-6), 1e-6)


def test_settle_time_garbled_fails():
    with pytest.raises(MeasurementError):
        measure.settle_time([0.0, 1.0], [1.0], 0.0)
    with pytest.raises(MeasurementError):
        measure.settle_time([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.0)


# rail-to-rail toggling

def carrier(time, start, weak_periods, period=1 / 900e6, vdd=1.8):
    phase = (time - start) / period
    square = np.where((phase % 1) < 0.5, vdd, 0.0)
    swing = np.where(phase < weak_periods, 0.5, 1.0)
    level = vdd / 2 + (square - vdd / 2) * swing
    return np.where(time < start, vdd / 2, level)


@pytest.mark.parametrize("weak", [0, 5, 30])
def test_toggle_time(weak):
    period = 1 / 900e6
    time = np.arange(0, 1.2e-6, 10e-12)
    found = measure.toggle_time(time, carrier(time, 1e-6, weak), 0.18, 1.62, 1e-6, period)
    assert found == pytest.approx(weak * period, abs=0.01 * period)


def test_toggle_time_never_full_fails():
    time = np.arange(0, 1.2e-6, 10e-12)
    with pytest.raises(MeasurementError, match="last periods"):
        measure.toggle_time(time, carrier(time, 1e-6, 1000), 0.18, 1.62, 1e-6, 1 / 900e6)


def test_toggle_time_garbled_fails():
    time = np.arange(0, 1.2e-6, 10e-12)
    with pytest.raises(MeasurementError):
        measure.toggle_time(time, carrier(time, 1e-6, 0), 1.62, 0.18, 1e-6, 1 / 900e6)
    with pytest.raises(MeasurementError):
        measure.toggle_time(time[:100], carrier(time, 1e-6, 0)[:100], 0.18, 1.62, 1e-6, 1 / 900e6)


# ac waveforms

def test_read_frequency_scale(tmp_path):
    from gaydpa import waveform

    path = tmp_path / "loop_gain.txt"
    path.write_text(" frequency loop_re loop_im \n 1.0e3 10.0 -0.1 \n 1.0e4 9.0 -1.0 \n")
    vectors = waveform.read_wrdata(path, scale="frequency")
    assert vectors["loop_re"].tolist() == [10.0, 9.0]
    with pytest.raises(MeasurementError, match="header must start"):
        waveform.read_wrdata(path)


# the start-up bench's post step

def write_columns(path, names, columns):
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text(" " + " ".join(names) + " \n" + "\n".join(rows) + "\n")


def startup_run(folder, vg2_constant, rail_constant, weak_periods, rail=1.86):
    time = np.linspace(0, 20e-6, 10001)
    write_columns(folder / "vg2.txt", ["time", "v(xcore.vg2)", "v(vdd_core)"],
                  [time, exponential(time, 1e-6, vg2_constant), exponential(time, 1e-6, rail_constant, final=rail)])
    fast = np.arange(0, 1.2e-6, 10e-12)
    write_columns(folder / "carrier.txt", ["time", "v(xcore.carrier)"], [fast, carrier(fast, 1e-6, weak_periods, vdd=rail)])


def post_startup(folder):
    import sys
    sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent / "benches"))
    import post
    return post.startup(folder)


@pytest.mark.parametrize("vg2_constant, rail_constant", [(1e-6, 0.5e-6), (0.5e-6, 1e-6)])
def test_startup_takes_the_later_of_bias_and_rail(tmp_path, vg2_constant, rail_constant):
    startup_run(tmp_path, vg2_constant, rail_constant, 5)
    figures = post_startup(tmp_path)
    assert figures["vg2_settle_us"] == pytest.approx(vg2_constant * np.log(100) * 1e6, rel=0.01)
    assert figures["rail_settle_us"] == pytest.approx(rail_constant * np.log(100) * 1e6, rel=0.01)
    assert figures["rail_v"] == pytest.approx(1.86, abs=1e-3)
    assert figures["settle_us"] == pytest.approx(max(vg2_constant, rail_constant) * np.log(100) * 1e6, rel=0.01)
    assert figures["limiter_settle_us"] == pytest.approx(5 / 900e6 * 1e6, rel=0.02)


def test_startup_without_the_rail_fails(tmp_path):
    startup_run(tmp_path, 1e-6, 0.5e-6, 5)
    lines = (tmp_path / "vg2.txt").read_text().splitlines()
    (tmp_path / "vg2.txt").write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")
    with pytest.raises(MeasurementError, match="vdd_core"):
        post_startup(tmp_path)

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gaydpa import MeasurementError
from gaydpa import measure
from gaydpa.measure import Device
from gaydpa.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"
CARRIER = 900e6
PERIOD = 1 / CARRIER
CLOCK = 1 / 45e6


def uneven_grid(stop, seed=1, step=8e-12):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.7, int(stop / step * 1.1) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# carrier phasor

def test_phasor_of_known_sine():
    time = uneven_grid(30 * PERIOD)
    values = 2.0 * np.cos(2 * np.pi * CARRIER * time + math.radians(30))
    value = measure.phasor(time, values, CARRIER, 25 * PERIOD, 10)
    assert abs(value) == pytest.approx(2.0, abs=2e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(30.0, abs=0.2)


def test_phasor_ignores_offset_and_harmonics():
    time = uneven_grid(30 * PERIOD)
    phase = 2 * np.pi * CARRIER * time
    values = 3.3 + 1.5 * np.sin(phase) + 0.5 * np.cos(3 * phase) + 0.2 * np.cos(2 * phase)
    value = measure.phasor(time, values, CARRIER, 20 * PERIOD, 12)
    assert abs(value) == pytest.approx(1.5, abs=2e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(-90.0, abs=0.2)


def test_phasor_of_square_wave_holds_fundamental_only():
    time = uneven_grid(12 * PERIOD, step=2e-12)
    values = np.where(np.cos(2 * np.pi * CARRIER * time) > 0, 1.0, -1.0)
    value = measure.phasor(time, values, CARRIER, time[-1], 10, points_per_cycle=1024)
    assert abs(value) == pytest.approx(4 / np.pi, rel=5e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(0.0, abs=1.0)


def test_harmonics_of_known_wave():
    time = uneven_grid(30 * PERIOD, step=2e-12)
    phase = 2 * np.pi * CARRIER * time
    values = 3.3 + 2.0 * np.sin(phase) + 0.2 * np.cos(2 * phase) + 0.02 * np.sin(3 * phase - 1.0)
    assert measure.harmonic_dbc(time, values, CARRIER, 2, 25 * PERIOD, 10) == pytest.approx(-20.0, abs=0.05)
    assert measure.harmonic_dbc(time, values, CARRIER, 3, 25 * PERIOD, 10) == pytest.approx(-40.0, abs=0.2)


def test_harmonics_of_square_wave():
    time = uneven_grid(12 * PERIOD, step=1e-12)
    values = np.where(np.cos(2 * np.pi * CARRIER * time) > 0, 1.0, -1.0)
    assert measure.harmonic_dbc(time, values, CARRIER, 3, time[-1], 10) == pytest.approx(20 * math.log10(1 / 3), abs=0.1)
    assert measure.harmonic_dbc(time, values, CARRIER, 2, time[-1], 10) < -40


def test_harmonic_order_and_input_checked():
    time = uneven_grid(12 * PERIOD)
    values = np.sin(2 * np.pi * CARRIER * time)
    with pytest.raises(MeasurementError):
        measure.harmonic_dbc(time, values, CARRIER, 1, time[-1], 10)
    with pytest.raises(MeasurementError):
        measure.harmonic_dbc(time, values[:-1], CARRIER, 2, time[-1], 10)
    with pytest.raises(MeasurementError):
        measure.harmonic_dbc(time, np.zeros_like(time), CARRIER, 2, time[-1], 10)


def test_peak_to_peak_in_window():
    time = np.linspace(0, 10e-9, 1001)
    values = 1.5 + 0.01 * np.sin(2 * np.pi * CARRIER * time)
    values[time < 2e-9] += 0.5
    assert measure.peak_to_peak(time, values, 4e-9, 10e-9) == pytest.approx(0.02, rel=1e-3)
    with pytest.raises(MeasurementError):
        measure.peak_to_peak(time, values, 4e-9, 12e-9)
    with pytest.raises(MeasurementError):
        measure.peak_to_peak(time, values[::-1] * 0 + np.nan, 4e-9, 10e-9)


def test_phasor_on_ngspice_steps(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    deck = ["phasor check",
            "v1 in 0 sin(0 2 900meg 0 0 120)",
            "r1 in out 25", "r2 out 0 25", "c1 out 0 0.1p",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "tran 2p 20n 0 10p", "wrdata wave.txt v(in)", ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    vectors = read_wrdata(tmp_path / "wave.txt", ["v(in)"])
    assert len(set(np.round(np.diff(vectors["time"]), 15))) > 3

    # sin(x + 120 degrees) is cos(x + 30 degrees)
    value = measure.phasor(vectors["time"], vectors["v(in)"], CARRIER, 20e-9, 10)
    assert abs(value) == pytest.approx(2.0, rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(30.0, abs=0.2)
    assert measure.power_dbm(abs(value)) == pytest.approx(16.02, abs=0.01)


def test_phasor_window_outside_data_fails():
    time = uneven_grid(20 * PERIOD)
    values = np.cos(2 * np.pi * CARRIER * time)
    with pytest.raises(MeasurementError, match="outside"):
        measure.phasor(time, values, CARRIER, 25 * PERIOD, 10)
    with pytest.raises(MeasurementError, match="outside"):
        measure.phasor(time, values, CARRIER, 9 * PERIOD, 10)
    with pytest.raises(MeasurementError, match="whole"):
        measure.phasor(time, values, CARRIER, 15 * PERIOD, 2.5)
    with pytest.raises(MeasurementError):
        measure.phasor(time, values[:-1], CARRIER, 15 * PERIOD, 10)
    with pytest.raises(MeasurementError):
        measure.phasor(time, np.where(time > 5e-9, np.nan, values), CARRIER, 15 * PERIOD, 10)
    with pytest.raises(MeasurementError, match="numeric"):
        measure.phasor(time, [*values[:-1], "x"], CARRIER, 15 * PERIOD, 10)


# power and efficiency

def test_power_dbm():
    assert measure.power_dbm(2.0) == pytest.approx(16.0206, abs=1e-4)
    assert measure.power_dbm(2.0, 100.0) == pytest.approx(13.0103, abs=1e-4)
    assert measure.power_dbm(0.2) == pytest.approx(-3.9794, abs=1e-4)
    for amplitude in (0.0, -2.0, float("nan"), 2.0 + 0.1j, "2 V"):
        with pytest.raises(MeasurementError):
            measure.power_dbm(amplitude)


def test_mean_over_whole_cycles():
    time = uneven_grid(20 * PERIOD)
    current = -0.030 + 0.025 * np.cos(2 * np.pi * CARRIER * time + 1.0)
    assert measure.mean_over(time, current, 18 * PERIOD, 10 * PERIOD) == pytest.approx(-0.030, abs=2e-5)

    # a ramp tells the window's position
    ramp = time / 1e-9
    stop, duration = 15e-9, 4e-9
    assert measure.mean_over(time, ramp, stop, duration) == pytest.approx(13.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        measure.mean_over(time, ramp, 25e-9, 4e-9)
    with pytest.raises(MeasurementError):
        measure.mean_over(time, ramp, 15e-9, 0.0)


def test_drift_of_a_settling_rail():
    time = uneven_grid(30 * PERIOD)
    ripple = 0.02 * np.cos(2 * np.pi * CARRIER * time + 0.4)
    assert measure.drift(time, 1.84 + ripple, 28 * PERIOD, 10 * PERIOD) == pytest.approx(0.0, abs=2e-5)

    # 1 mV/ns over 10 ns windows, rising and falling
    window = 10 * PERIOD
    rising = 1.80 + 1e6 * time + ripple
    assert measure.drift(time, rising, 28 * PERIOD, window) == pytest.approx(1e6 * window, abs=2e-5)
    assert measure.drift(time, 3.6 - rising, 28 * PERIOD, window) == pytest.approx(-1e6 * window, abs=2e-5)
    with pytest.raises(MeasurementError):
        measure.drift(time, rising, 15 * PERIOD, window)
    with pytest.raises(MeasurementError):
        measure.drift(time, rising, 28 * PERIOD, 0.0)
    with pytest.raises(MeasurementError):
        measure.drift(time, np.where(time > 20 * PERIOD, np.nan, rising), 28 * PERIOD, window)


def test_rise_of_a_rail_in_a_gap():
    time = uneven_grid(40 * PERIOD)
    ripple = 0.02 * np.cos(2 * np.pi * CARRIER * time)
    start = 20 * PERIOD
    # 50 mV up within a cycle of the stop, then back down
    bump = 0.05 * np.clip((time - start) / PERIOD, 0, 1) * np.exp(-np.clip(time - start - PERIOD, 0, None) / (5 * PERIOD))
    assert measure.rise(time, 1.84 + ripple + bump, start, 10 * PERIOD) == pytest.approx(0.05 + 0.02, abs=1e-3)
    # a rail that only falls from the stop rises by no more than its ripple
    assert measure.rise(time, 1.84 + ripple - bump, start, 10 * PERIOD) == pytest.approx(0.02, abs=1e-3)
    # the mean before the stop, not the level at it
    step = np.where(time < start - 5 * PERIOD, 1.80, 1.84)
    assert measure.rise(time, step, start, 10 * PERIOD) == pytest.approx(0.02, abs=1e-3)
    with pytest.raises(MeasurementError):
        measure.rise(time, 1.84 + ripple, 5 * PERIOD, 10 * PERIOD)
    with pytest.raises(MeasurementError):
        measure.rise(time, 1.84 + ripple, 41 * PERIOD, 10 * PERIOD)
    with pytest.raises(MeasurementError):
        measure.rise(time, np.where(time > 30 * PERIOD, np.nan, 1.84 + ripple), start, 10 * PERIOD)
    with pytest.raises(MeasurementError):
        measure.rise(time[:5], 1.84 + ripple, start, 10 * PERIOD)


def test_drain_efficiency():
    assert measure.drain_efficiency_pct(0.04, 3.3, -0.030) == pytest.approx(40.404, abs=1e-3)
    assert measure.drain_efficiency_pct(0.04, 3.3, 0.030, expected_sign=+1) == pytest.approx(40.404, abs=1e-3)
    with pytest.raises(MeasurementError, match="sign"):
        measure.drain_efficiency_pct(0.04, 3.3, 0.030)
    with pytest.raises(MeasurementError, match="zero"):
        measure.drain_efficiency_pct(0.04, 3.3, -1e-9)
    with pytest.raises(MeasurementError, match="100"):
        measure.drain_efficiency_pct(0.04, 3.3, -0.010)
    with pytest.raises(MeasurementError):
        measure.drain_efficiency_pct(float("nan"), 3.3, -0.030)
    with pytest.raises(MeasurementError):
        measure.drain_efficiency_pct(0.04, 0.0, -0.030)


# duty

def trapezoid(time, high_share, rise=30e-12):
    phase = (time % PERIOD) / PERIOD * PERIOD
    high = high_share * PERIOD
    up = np.clip(phase / rise + 0.5, 0, 1)
    down = np.clip((high - phase) / rise + 0.5, 0, 1)
    wrap = np.clip((phase - PERIOD) / rise + 0.5, 0, 1)
    return 1.8 * np.clip(np.minimum(up, down) + wrap, 0, 1)


def test_duty_of_known_wave():
    time = uneven_grid(20 * PERIOD, step=3e-12)
    values = trapezoid(time, 0.40)
    assert measure.duty_pct(time, values, 0.9, 2e-9, 20e-9) == pytest.approx(40.0, abs=0.3)
    assert measure.duty_pct(time, 1.8 - values, 0.9, 2e-9, 20e-9) == pytest.approx(60.0, abs=0.3)


def test_duty_without_whole_period_fails():
    time = uneven_grid(20 * PERIOD, step=3e-12)
    values = trapezoid(time, 0.40)
    with pytest.raises(MeasurementError, match="period"):
        measure.duty_pct(time, values, 0.9, 2e-9, 2.9e-9)
    with pytest.raises(MeasurementError, match="period"):
        measure.duty_pct(time, values, 2.0, 2e-9, 20e-9)
    with pytest.raises(MeasurementError, match="outside"):
        measure.duty_pct(time, values, 0.9, 2e-9, 30e-9)


# code staircase

def staircase_count(last=31, hold=None, glitch=300e-12, lag=2):
    """Count of high bits, code k from (k + lag) clock periods, with a glitch at every change."""
    hold = hold or {}
    edges, codes, at = [0.0], [0], (lag + 1) * CLOCK
    for code in range(1, last + 1):
        edges.append(at)
        codes.append(code)
        at += hold.get(code, CLOCK)
    time = uneven_grid(at, step=10e-12)
    count = np.zeros_like(time)
    for edge, code in zip(edges, codes):
        count[time >= edge] = code
        switching = (time >= edge) & (time < edge + glitch) & (edge > 0)
        count[switching] = code + 3 if code % 2 and code < 29 else max(code - 2, 0)
    return time, count, edges


def test_code_windows_recover_every_code():
    time, count, edges = staircase_count()
    windows = measure.code_windows(time, count)
    assert [code for code, _, _ in windows] == list(range(32))
    assert windows[0][1] == 0.0
    assert windows[0][2] == pytest.approx(3 * CLOCK, abs=0.5e-9)
    for code in range(1, 32):
        _, start, stop = windows[code]
        assert start == pytest.approx(edges[code] + 300e-12, abs=0.2e-9)
        assert stop == pytest.approx(edges[code] + CLOCK, abs=0.2e-9)
    assert windows[31][2] == pytest.approx(time[-1])


def test_code_windows_missing_top_code_fails():
    time, count, _ = staircase_count(last=30)
    with pytest.raises(MeasurementError, match="rising order"):
        measure.code_windows(time, count)


def test_code_windows_out_of_order_fails():
    time, count, edges = staircase_count()
    swap = (time >= edges[5]) & (time < edges[6])
    count[swap] = 6
    count[(time >= edges[6]) & (time < edges[7])] = 5
    with pytest.raises(MeasurementError, match="rising order"):
        measure.code_windows(time, count)


def test_code_windows_short_window_fails():
    time, count, _ = staircase_count(hold={17: 8e-9})
    with pytest.raises(MeasurementError, match="code 17"):
        measure.code_windows(time, count)


def test_code_windows_long_glitch_is_not_ignored():
    time, count, _ = staircase_count(glitch=2e-9)
    with pytest.raises(MeasurementError):
        measure.code_windows(time, count)


def test_code_windows_garbled_count_fails():
    time, count, _ = staircase_count()
    with pytest.raises(MeasurementError, match="whole"):
        measure.code_windows(time, count + 0.5)
    with pytest.raises(MeasurementError, match="outside"):
        measure.code_windows(time, np.where(time > 100e-9, 32, count))


def test_staircase_amplitude_and_phase_per_code():
    time, count, _ = staircase_count()
    windows = measure.code_windows(time, count)
    amplitudes = 0.1 + 0.05 * np.arange(32)
    phases = np.linspace(-20.0, 15.0, 32)
    drain = np.full_like(time, 3.3)
    for code, start, stop in windows:
        # the drain lags the bits, so its first nanosecond still holds the previous code
        lagged = max(code - 1, 0)
        inside = (time >= start) & (time < stop)
        amplitude = np.where(time < start + 1e-9, amplitudes[lagged], amplitudes[code])
        phase = np.where(time < start + 1e-9, phases[lagged], phases[code])
        drain[inside] += (amplitude * np.cos(2 * np.pi * CARRIER * time + np.radians(phase)))[inside]
    found_amplitudes, found_phases = measure.staircase(time, drain, windows, CARRIER)
    assert found_amplitudes == pytest.approx(amplitudes, rel=3e-3)
    assert found_phases == pytest.approx(phases, abs=0.3)


def test_staircase_window_too_short_fails():
    time = uneven_grid(40e-9)
    drain = np.cos(2 * np.pi * CARRIER * time)
    with pytest.raises(MeasurementError, match="cycles"):
        measure.staircase(time, drain, [(0, 0.0, 10e-9)], CARRIER)
    with pytest.raises(MeasurementError):
        measure.staircase(time, drain, [], CARRIER)


def test_min_step_ratio():
    even = np.arange(32) * 0.1
    assert measure.min_step_ratio(even) == pytest.approx(1.0)

    # smallest step first, then last
    small_first = even.copy()
    small_first[1:] += -0.075
    small_first[0] = 0.0
    expected = 0.025 / (small_first[-1] / 31)
    assert measure.min_step_ratio(small_first) == pytest.approx(expected)
    small_last = even.copy()
    small_last[-1] = small_last[-2] + 0.025
    assert measure.min_step_ratio(small_last) == pytest.approx(0.025 / (small_last[-1] / 31))

    falling = even.copy()
    falling[10] = falling[9] - 0.05
    assert measure.min_step_ratio(falling) < 0

    with pytest.raises(MeasurementError):
        measure.min_step_ratio(even[::-1])
    with pytest.raises(MeasurementError):
        measure.min_step_ratio([0.1, 0.2])
    with pytest.raises(MeasurementError):
        measure.min_step_ratio(np.where(even > 1, np.nan, even))


def test_phase_spread():
    phases = np.full(32, 12.0)
    phases[:4] = [90.0, -120.0, 45.0, 170.0]
    phases[4] = 4.0
    assert measure.phase_spread_deg(phases) == pytest.approx(8.0)
    phases[4], phases[31] = 12.0, 21.5
    assert measure.phase_spread_deg(phases) == pytest.approx(9.5)


def test_phase_spread_across_half_turn():
    phases = np.full(32, 178.0)
    phases[10] = -176.0
    phases[20] = 171.0
    assert measure.phase_spread_deg(phases) == pytest.approx(13.0)
    with pytest.raises(MeasurementError):
        measure.phase_spread_deg(phases[:31])
    with pytest.raises(MeasurementError):
        measure.phase_spread_deg(np.linspace(-180, 180, 32, endpoint=False), first=0, last=31)


# device stress

def two_level():
    netlist = (CASES / "measure_two_level.spice").read_text()
    library = (CASES / "measure_cell_library.spice").read_text()
    deck = ["xtop carrier b0 b1 drain vg2 vdd 0 pair"]
    return measure.flatten(netlist, deck, library)


def test_flatten_names_like_ngspice():
    devices = {device.name: device for device in two_level()}
    assert len(devices) == 16
    assert devices["xtop.xa.xm1"].nodes == {"d": "xtop.xa.mid", "g": "xtop.xa.nb", "s": "0", "b": "0"}
    assert devices["xtop.xb.xm2"].nodes == {"d": "drain", "g": "vg2", "s": "xtop.xb.mid", "b": "0"}
    assert devices["xtop.xb.xm2"].thick and not devices["xtop.xb.xm1"].thick
    assert devices["xtop.xb.xm2"].params["pd"] == "16.58"
    assert devices["xtop.xa.xnand.xn2"].nodes == {"d": "xtop.xa.xnand.n1", "g": "xtop.b0buf", "s": "0", "b": "0"}
    assert devices["xtop.xbuf.x2"].nodes == {"d": "xtop.b0buf", "g": "xtop.xbuf.a_27_47#", "s": "0", "b": "0"}
    assert devices["xtop.xbuf.x1"].model == "sky130_fd_pr__pfet_01v8_hvt"


def test_flatten_against_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    devices = two_level()
    nodes = sorted({node for device in devices for node in device.nodes.values()} - {"0"})

    # stand-in kit devices, so the run needs no PDK
    stubs = []
    for model in ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt", "nfet_g5v0d10v5"):
        stubs += [f".subckt sky130_fd_pr__{model} d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0",
                  "rds d s 10k", "rgs g s 1meg", "rbs b s 1meg", ".ends"]
    output = tmp_path / "nodes.txt"
    deck = ["flatten naming check", *stubs,
            (CASES / "measure_two_level.spice").read_text(),
            (CASES / "measure_cell_library.spice").read_text(),
            "xtop carrier b0 b1 drain vg2 vdd 0 pair",
            "vdd vdd 0 1.8", "vc carrier 0 1.8", "vb0 b0 0 1.8", "vb1 b1 0 0",
            "vg vg2 0 2.0", "vd drain 0 3.3",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "tran 1n 2n", "wrdata " + str(output) + " " + " ".join(f"v({node})" for node in nodes),
            ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    vectors = read_wrdata(output, [f"v({node})" for node in nodes])
    worst, thick = measure.rating_ratio(devices, vectors)
    assert vectors["v(drain)"][-1] == pytest.approx(3.3)
    assert (thick.device, thick.pair) == ("xtop.xa.xm2", ("d", "b"))
    assert thick.ratio == pytest.approx(3.3 / 10.5)

    # every pair by brute force
    pairs = [(device, a, b) for device in devices for a in "dgsb" for b in "dgsb" if a < b]
    def level(node):
        return 0.0 if node == "0" else vectors[f"v({node})"]
    peaks = [np.max(np.abs(level(device.nodes[a]) - level(device.nodes[b])))
             / (1.95 if not device.thick else 5.5 if "g" in (a, b) else 10.5)
             for device, a, b in pairs if not (device.thick and {a, b} == {"g", "b"})]
    assert worst.ratio == pytest.approx(max(peaks))
    assert worst.ratio > thick.ratio


def test_flatten_fails_on_broken_netlist():
    netlist = (CASES / "measure_two_level.spice").read_text()
    library = (CASES / "measure_cell_library.spice").read_text()
    with pytest.raises(MeasurementError, match="buf_1"):
        measure.flatten(netlist, ["xtop carrier b0 b1 drain vg2 vdd 0 pair"])
    with pytest.raises(MeasurementError, match="ports"):
        measure.flatten(netlist, ["xtop carrier b0 b1 drain vg2 0 pair"], library)
    with pytest.raises(MeasurementError, match="not defined"):
        measure.flatten(netlist, ["xtop carrier b0 b1 drain vg2 vdd 0 triple"], library)
    with pytest.raises(MeasurementError, match="no .ends"):
        measure.flatten(netlist.replace(".ends nand2", ""), ["xtop carrier b0 b1 drain vg2 vdd 0 pair"], library)
    with pytest.raises(MeasurementError, match="rating"):
        measure.flatten("", ["xm1 d g s b sky130_fd_pr__nfet_05v0_nvt w=1 l=1"])
    with pytest.raises(MeasurementError, match="d g s b"):
        measure.flatten("", ["xm1 d g s sky130_fd_pr__nfet_01v8 w=1 l=0.15"])
    with pytest.raises(MeasurementError, match="no kit MOSFET"):
        measure.flatten("", ["r1 a b 1k"])


def rated_devices():
    thin = Device("xthin", "sky130_fd_pr__nfet_01v8", {"d": "a", "g": "b", "s": "0", "b": "0"}, {})
    thick = Device("xthick", "sky130_fd_pr__nfet_g5v0d10v5", {"d": "c", "g": "d", "s": "a", "b": "0"}, {})
    return thin, thick


@pytest.mark.parametrize("reverse", [False, True])
def test_rating_ratio_thin_worst(reverse):
    thin, thick = rated_devices()
    devices = [thick, thin] if reverse else [thin, thick]
    voltages = {"a": np.array([0.2, 1.0]), "b": np.array([1.85, 0.1]),
                "c": np.array([7.0, 6.0]), "v(d)": np.array([2.2, 2.4])}
    worst, worst_thick = measure.rating_ratio(devices, voltages)
    assert (worst.device, worst.pair) == ("xthin", ("g", "s"))
    assert worst.ratio == pytest.approx(1.85 / 1.95)
    assert (worst_thick.device, worst_thick.pair) == ("xthick", ("g", "d"))
    assert worst_thick.ratio == pytest.approx(4.8 / 5.5)


@pytest.mark.parametrize("reverse", [False, True])
def test_rating_ratio_thick_worst(reverse):
    thin, thick = rated_devices()
    devices = [thick, thin] if reverse else [thin, thick]
    voltages = {"a": np.array([-0.3, 0.5]), "b": np.array([1.0, 0.1]),
                "c": np.array([10.0, 6.0]), "d": np.array([5.0, 2.4])}
    worst, worst_thick = measure.rating_ratio(devices, voltages)
    assert (worst.device, worst.pair) == ("xthick", ("d", "s"))
    assert worst.ratio == pytest.approx(10.3 / 10.5)
    assert worst_thick == worst

    # drain to bulk
    voltages["a"] = np.array([0.5, 0.5])
    worst, _ = measure.rating_ratio(devices, voltages)
    assert (worst.pair, worst.ratio) == (("d", "b"), pytest.approx(10.0 / 10.5))


def test_rating_ratio_missing_node_fails():
    thin, thick = rated_devices()
    with pytest.raises(MeasurementError, match="node c"):
        measure.rating_ratio([thin, thick], {"a": np.zeros(3), "b": np.zeros(3), "d": np.zeros(3)})
    with pytest.raises(MeasurementError, match="length"):
        measure.rating_ratio([thin], {"a": np.zeros(3), "b": np.zeros(4)})
    with pytest.raises(MeasurementError):
        measure.rating_ratio([], {"a": np.zeros(3)})


# codes at a clock edge

def test_thermometer_at_reads_the_code():
    time = np.linspace(0, 10e-9, 101)
    bits = [np.where(time < 5e-9, 1.8, 0.0) if index < 3 else np.where(time < 5e-9, 0.0, 1.8) * (index < 7) for index in range(31)]
    assert measure.thermometer_at(time, bits, 2e-9, 0.36, 1.44) == 3
    # after the edge bits 0 to 2 are low and 3 to 6 high, which is no thermometer code
    with pytest.raises(MeasurementError, match="no thermometer"):
        measure.thermometer_at(time, bits, 8e-9, 0.36, 1.44)


def test_thermometer_at_fails_on_undecided_bit_or_bad_window():
    time = np.linspace(0, 10e-9, 101)
    bits = [np.full(time.size, 1.8), 0.9 * np.ones(time.size), np.zeros(time.size)]
    with pytest.raises(MeasurementError, match="undecided"):
        measure.thermometer_at(time, bits, 5e-9, 0.36, 1.44)
    with pytest.raises(MeasurementError, match="outside"):
        measure.thermometer_at(time, bits[:1], 11e-9, 0.36, 1.44)
    with pytest.raises(MeasurementError, match="no thermometer bits"):
        measure.thermometer_at(time, [], 5e-9, 0.36, 1.44)
    with pytest.raises(MeasurementError, match="below"):
        measure.thermometer_at(time, bits[:1], 5e-9, 1.44, 0.36)
    with pytest.raises(MeasurementError):
        measure.thermometer_at(time, [np.full(time.size, np.nan)], 5e-9, 0.36, 1.44)


def test_crossings_by_direction():
    time = np.linspace(0, 4e-9, 401)
    ramp = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 2, 2, 0, 0])
    assert measure.crossings(time, ramp, 0.5, True) == pytest.approx([0.25e-9], abs=1e-15)
    assert measure.crossings(time, ramp, 0.5, False) == pytest.approx([2.75e-9], abs=1e-15)
    assert measure.crossings(time, ramp, 3.0, True).size == 0


@pytest.mark.parametrize("rising", [True, False])
def test_delays_known_answer(rising):
    time = uneven_grid(20e-9, step=5e-12)
    source = np.interp(time, [0, 2e-9, 2.2e-9, 12e-9, 12.2e-9, 20e-9], [0, 0, 1.8, 1.8, 0, 0])
    # the target follows 0.3 ns later on its rise and 0.6 ns later on its fall, at a rail of 1.6 V
    target = np.interp(time, [0, 2.3e-9, 2.5e-9, 12.6e-9, 12.8e-9, 20e-9], [0, 0, 1.6, 1.6, 0, 0])
    found = measure.delays(time, source, target, 0.9, 0.8, rising, 2e-9)
    assert found == pytest.approx([0.3e-9 if rising else 0.6e-9], abs=2e-12)


def test_delays_fail_without_a_crossing():
    time = np.linspace(0, 10e-9, 1001)
    source = np.where(time > 2e-9, 1.8, 0.0)
    with pytest.raises(MeasurementError, match="no target"):
        measure.delays(time, source, np.zeros(time.size), 0.9, 0.8, True, 2e-9)
    with pytest.raises(MeasurementError, match="never crosses"):
        measure.delays(time, np.zeros(time.size), source, 0.9, 0.8, True, 2e-9)
    late = np.where(time > 5e-9, 1.8, 0.0)
    with pytest.raises(MeasurementError, match="no target"):
        measure.delays(time, source, late, 0.9, 0.9, True, 2e-9)


# mode of the rail regulator

def mode_signal(time, edges, level=3.3):
    """A mode node that starts high and toggles at each edge time, with 5 ns edges."""
    values = np.full_like(time, level)
    for index, edge in enumerate(edges):
        ramp = np.clip((time - edge) / 5e-9, 0, 1)
        values = values - level * ramp if index % 2 == 0 else values + level * ramp
    return values


def test_level_changes_of_known_signal():
    time = np.linspace(0, 10e-6, 20001)
    changes = measure.level_changes(time, mode_signal(time, [2e-6, 5e-6, 5.4e-6]), 0.8, 2.5)
    assert [above for _, above in changes] == [False, True, False]
    assert [when for when, _ in changes] == pytest.approx([2.0038e-6, 5.0038e-6, 5.4038e-6], abs=1e-9)


def test_level_changes_ignore_a_dip_that_misses_a_threshold():
    time = np.linspace(0, 10e-6, 20001)
    values = 3.3 - 1.5 * np.exp(-((time - 4e-6) / 0.1e-6) ** 2)
    assert measure.level_changes(time, values, 0.8, 2.5) == []
    assert len(measure.level_changes(time, values, 0.8, 2.0)) == 0
    assert len(measure.level_changes(time, values, 1.9, 2.5)) == 2


def test_level_changes_start_between_thresholds():
    time = np.linspace(0, 1e-6, 101)
    values = np.where(time < 0.5e-6, 1.6, 0.0)
    assert measure.level_changes(time, values, 0.8, 2.5) == []


def test_level_changes_garbled_input_fails():
    time = np.linspace(0, 1e-6, 101)
    values = np.zeros_like(time)
    with pytest.raises(MeasurementError, match="below high"):
        measure.level_changes(time, values, 2.5, 0.8)
    values[50] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        measure.level_changes(time, values, 0.8, 2.5)
    with pytest.raises(MeasurementError):
        measure.level_changes(time[:-1], values, 0.8, 2.5)


def swept_supply(time, turn=20e-6, low=1.62, high=1.98):
    return np.where(time <= turn, low + (high - low) * time / turn, high - (high - low) * (time - turn) / turn)


def test_mode_sweep_thresholds_and_changes():
    time = np.linspace(0, 40e-6, 80001)
    supply = swept_supply(time)
    # up at 1.872 V, down at 1.800 V
    edges = [(1.872 - 1.62) / 0.36 * 20e-6, 20e-6 + (1.98 - 1.800) / 0.36 * 20e-6]
    sweep = measure.mode_sweep(time, supply, mode_signal(time, edges), 0.8, 2.5, 20e-6)
    assert sweep.rising_v == pytest.approx(1.872, abs=1e-3)
    assert sweep.falling_v == pytest.approx(1.800, abs=1e-3)
    assert (sweep.rising_changes, sweep.falling_changes, sweep.most_changes) == (1, 1, 1)
    assert (sweep.rising_time, sweep.falling_time) == pytest.approx((edges[0] + 3.8e-9, edges[1] + 3.8e-9), abs=1e-9)


@pytest.mark.parametrize("up, down", [(3, 1), (1, 3)])
def test_mode_sweep_most_changes_either_way(up, down):
    time = np.linspace(0, 40e-6, 80001)
    supply = swept_supply(time)
    edges = [10e-6 + 0.3e-6 * index for index in range(up)] + [30e-6 + 0.3e-6 * index for index in range(down)]
    sweep = measure.mode_sweep(time, supply, mode_signal(time, edges), 0.8, 2.5, 20e-6)
    assert (sweep.rising_changes, sweep.falling_changes, sweep.most_changes) == (up, down, 3)
    assert sweep.rising_v == pytest.approx(1.62 + 0.36 * 0.5, abs=1e-3)
    assert sweep.falling_v == pytest.approx(1.98 - 0.36 * 0.5, abs=1e-3)


def test_mode_sweep_without_a_change_fails():
    time = np.linspace(0, 40e-6, 8001)
    supply = swept_supply(time)
    with pytest.raises(MeasurementError, match="way up"):
        measure.mode_sweep(time, supply, mode_signal(time, [30e-6]), 0.8, 2.5, 20e-6)
    with pytest.raises(MeasurementError, match="way down"):
        measure.mode_sweep(time, supply, mode_signal(time, [10e-6]), 0.8, 2.5, 20e-6)


def test_mode_sweep_garbled_supply_fails():
    time = np.linspace(0, 40e-6, 8001)
    mode = mode_signal(time, [10e-6, 30e-6])
    with pytest.raises(MeasurementError, match="does not rise"):
        measure.mode_sweep(time, 3.6 - swept_supply(time), mode, 0.8, 2.5, 20e-6)
    with pytest.raises(MeasurementError, match="outside"):
        measure.mode_sweep(time, swept_supply(time), mode, 0.8, 2.5, 50e-6)
    with pytest.raises(MeasurementError):
        measure.mode_sweep(time, swept_supply(time)[:-1], mode, 0.8, 2.5, 20e-6)


def test_outside_supplies_finds_a_node_left_by_a_failed_operating_point():
    rest = {"a": np.array([1.36, 0.2]), "b": np.array([3.6, 9.0]), "c": np.array([-0.01, -1.0])}
    # only the first sample counts: b's later 9 V and c's -1 V are the run, not the start
    assert measure.outside_supplies(rest, 0.0, 3.6) is None
    left = dict(rest, d=np.array([13.9, 1.0]), e=np.array([4.2, 1.0]))
    assert measure.outside_supplies(left, 0.0, 3.6) == ("d", 13.9)
    assert measure.outside_supplies({"e": left["e"], "d": left["d"]}, 0.0, 3.6) == ("d", 13.9)
    assert measure.outside_supplies({"f": np.array([-0.3]), "g": np.array([3.8])}, 0.0, 3.6) == ("f", -0.3)
    assert measure.outside_supplies({"f": np.array([-0.3]), "g": np.array([3.8])}, 0.0, 3.9) == ("f", -0.3)
    assert measure.outside_supplies({"g": np.array([3.64])}, 0.0, 3.6) is None


def test_outside_supplies_needs_samples():
    with pytest.raises(MeasurementError):
        measure.outside_supplies({}, 0.0, 3.6)
    with pytest.raises(MeasurementError):
        measure.outside_supplies({"a": np.array([])}, 0.0, 3.6)
    with pytest.raises(MeasurementError):
        measure.outside_supplies({"a": np.array([np.nan, 1.0])}, 0.0, 3.6)

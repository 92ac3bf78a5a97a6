import math
import pathlib

import numpy as np
import pytest

from gaydpa import MeasurementError, evm, extracted, model

CASES = pathlib.Path(__file__).parent / "cases"


# folding a carrier into one cycle

def test_fold_known_sine():
    frequency, points = 1e9, 64
    time = np.linspace(0, 5e-9, 20001)
    values = np.cos(2 * np.pi * frequency * time)
    folded = model.fold(time, values, frequency, 5e-9, 3, points)
    # sample k lies k / (points f) after the window's start, which is a whole number of cycles
    expected = np.cos(2 * np.pi * np.arange(points) / points)
    assert np.max(np.abs(folded - expected)) < 1e-3


def test_fold_rejects_short_or_garbled_signal():
    time = np.linspace(0, 2e-9, 1001)
    with pytest.raises(MeasurementError):
        model.fold(time, np.sin(time), 1e9, 2e-9, 3)
    values = np.sin(time)
    values[10] = np.nan
    with pytest.raises(MeasurementError):
        model.fold(time, values, 1e9, 2e-9, 1)


# the match from its response at one frequency

def l_match(frequency, inductance, loss, capacitance, load=50.0):
    omega = 2 * np.pi * frequency
    series = load + 1 / (1j * omega * capacitance)
    shunt = loss + 1j * omega * inductance
    return 1 / (1 / series + 1 / shunt), load / series


def test_match_elements_known_network():
    z_drain, h_out = l_match(900e6, 13.8e-9, 3.9, 3.5e-12)
    found = model.match_elements(complex(z_drain), complex(h_out), 900e6)
    assert found["shunt_inductance"] == pytest.approx(13.8e-9, rel=1e-9)
    assert found["shunt_resistance"] == pytest.approx(3.9, rel=1e-9)
    assert found["series_capacitance"] == pytest.approx(3.5e-12, rel=1e-9)


def test_match_elements_rejects_other_networks():
    # a series inductor and shunt capacitor swap the signs
    z_drain, h_out = l_match(900e6, -13.8e-9, 3.9, -3.5e-12)
    with pytest.raises(MeasurementError):
        model.match_elements(complex(z_drain), complex(h_out), 900e6)
    with pytest.raises(MeasurementError):
        model.match_elements(50.0, 0.5, 900e6)


# the parameter file

def tables(levels=2, value=1e-3):
    return np.full((levels, model.POINTS), value)


SCALARS = {"vpa": 3.3, "carrier_hz": 9e8, "shunt_inductance": 1e-8, "shunt_resistance": 4.0, "series_capacitance": 3e-12,
           "load_resistance": 50.0, "drain_capacitance": 1e-12, "drain_conductance": 1e-4}


def test_parameter_text_layout():
    text = model.parameter_text(SCALARS, [1.5 + 0.02 * code for code in range(16)], [0.0, 1.0], 1e-9,
                                [(12, tables()), (31, tables())], 1.6, [(1.5, tables()), (1.6, tables())])
    lines = text.splitlines()
    assert lines[0] == "vpa 3.3"
    assert sum(line.startswith("cell_current_a ") for line in lines) == 4 * 2 * model.POINTS
    assert "rail_tables 2" in lines and "trim_tables 2" in lines and "pick_vg2 1.6" in lines


@pytest.mark.parametrize("change", ["scalar", "trims", "levels", "shape", "order", "pick"])
def test_parameter_text_rejects_bad_input(change):
    scalars = dict(SCALARS)
    vg2 = [1.5 + 0.02 * code for code in range(16)]
    levels = [0.0, 1.0]
    rail = [(12, tables()), (31, tables())]
    trims = [(1.5, tables()), (1.6, tables())]
    pick = 1.6
    if change == "scalar":
        del scalars["drain_capacitance"]
    elif change == "trims":
        vg2 = vg2[:15]
    elif change == "levels":
        levels = [1.0, 0.0]
    elif change == "shape":
        rail = [(12, tables(levels=3)), (31, tables())]
    elif change == "order":
        rail = [(31, tables()), (12, tables())]
    else:
        pick = 1.7
    with pytest.raises(MeasurementError):
        model.parameter_text(scalars, vg2, levels, 0.0, rail, pick, trims)


# the testbench's lines

def test_read_results():
    text = "cycle 0 amplitude 0 phase 0\ncycle 1 amplitude 1.5 phase -30.25\n"
    assert model.read_results(text, 2) == [(0.0, 0.0), (1.5, -30.25)]


@pytest.mark.parametrize("text", ["cycle 0 amplitude 0 phase 0\n", "cycle 0 amplitude 0 phase 0\ncycle 1 amplitude x phase 0\n",
                                  "cycle 0 amplitude 0 phase 0\ncycle 0 amplitude 1 phase 0\n",
                                  "cycle 0 amplitude 0 phase 0\ncycle 1 amplitude -1 phase 0\n", ""])
def test_read_results_rejects_missing_or_garbled_lines(text):
    with pytest.raises(MeasurementError):
        model.read_results(text, 2)


# the agreement figure

def test_error_db_known_answer_either_order():
    assert model.error_db([1.0, 2.0], [1.0, 1.0], [0, 1]) == pytest.approx(20 * math.log10(2))
    assert model.error_db([1.0, 1.0], [1.0, 2.0], [0, 1]) == pytest.approx(20 * math.log10(2))
    # the worst code wins, wherever it lies
    assert model.error_db([1.1, 1.0, 1.0], [1.0, 1.0, 1.2], [0, 1, 2]) == pytest.approx(20 * math.log10(1.2))
    assert model.error_db([1.0, 1.0, 1.1], [1.2, 1.0, 1.0], [0, 1, 2]) == pytest.approx(20 * math.log10(1.2))


def test_error_db_only_over_the_codes_given():
    assert model.error_db([5.0, 1.0], [1.0, 1.0], [1]) == 0.0


@pytest.mark.parametrize("model_amplitudes,codes", [([1.0], [0, 1]), ([0.0, 1.0], [0, 1]), ([1.0, 1.0], [])])
def test_error_db_rejects_missing_or_zero(model_amplitudes, codes):
    with pytest.raises(MeasurementError):
        model.error_db(model_amplitudes, [1.0, 1.0], codes)


# one site cut from the extracted array

def test_one_site_keeps_its_devices_and_capacitance():
    text = (CASES / "extracted_array.spice").read_text()
    site = extracted.one_site(text, 0)
    lines = site.splitlines()
    assert lines[0] == ".subckt unit_site carrier bit drain vg2 vdd vss"
    assert "X1 nand carrier mid vss sky130_fd_pr__nfet_01v8 ad=0.45 pd=2.9 as=0.225 ps=1.45 w=1 l=0.15" in lines
    assert "X2 mid bit vss vss sky130_fd_pr__nfet_01v8 ad=0.225 pd=1.45 as=0.45 ps=2.9 w=1 l=0.15" in lines
    assert "X3 drain stack vss sky130_fd_pr__res_high_po_2p85 l=1" in lines
    # the other site's net goes to vss, and the wiring and the other site stay out
    assert "Cw2 stack vss 2e-17" in lines
    assert not any(line.startswith(("X4", "X5", "X6", "Cw3", "Cw4", "Cw5")) for line in lines)


def test_one_site_other_site_and_wiring():
    text = (CASES / "extracted_array.spice").read_text()
    lines = extracted.one_site(text, 1).splitlines()
    assert "X5 vdd bit nand vdd sky130_fd_pr__pfet_01v8 ad=0.18 pd=1.25 as=0.36 ps=2.5 w=0.8 l=0.15" in lines
    assert "Cw2 vss nand 2e-17" in lines
    assert extracted.wiring(text, "carrier") == pytest.approx(1.5e-13)


def test_one_site_rejects_missing_or_stray():
    text = (CASES / "extracted_array.spice").read_text()
    with pytest.raises(MeasurementError):
        extracted.one_site(text, 5)
    with pytest.raises(MeasurementError):
        extracted.one_site(text.replace("X3 drain xsite0_stack vss", "X3 other xsite0_stack vss"), 0)
    with pytest.raises(MeasurementError):
        extracted.one_site(text.replace("unit_array", "unit_other"), 0)
    with pytest.raises(MeasurementError):
        extracted.wiring(text.replace("Cw3 carrier vss 1e-13", "Cw3 carrier vss big"), "carrier")


# 16-QAM and its EVM

def test_symbols_unit_power_and_seeded():
    points = evm.symbols(4000, 3)
    assert np.mean(np.abs(points) ** 2) == pytest.approx(1.0, rel=0.05)
    assert np.array_equal(points, evm.symbols(4000, 3))
    assert not np.array_equal(points, evm.symbols(4000, 4))


def test_evm_of_a_clean_signal_is_near_zero_and_of_noise_is_known():
    points = evm.symbols(300, 1)
    clean = evm.envelope(points)
    assert evm.evm_pct(clean, points) < 0.5
    # a gain and a rotation are taken out
    assert evm.evm_pct(0.3 * np.exp(1j) * clean, points) < 0.5
    # white noise of a tenth of the signal's rms over the whole clock band, of which the matched filter passes
    # one part in 11, gives 10% / sqrt(11), about 3%
    noise = np.array([1, 1j]) @ np.random.default_rng(2).normal(size=(2, len(clean))) / np.sqrt(2)
    noisy = clean + 0.1 * np.sqrt(np.mean(np.abs(clean) ** 2)) * noise
    assert 2.6 < evm.evm_pct(noisy, points) < 3.4


def test_evm_rejects_short_or_garbled_input():
    points = evm.symbols(100, 1)
    clean = evm.envelope(points)
    with pytest.raises(MeasurementError):
        evm.evm_pct(clean[:200], points)
    clean[50] = np.nan
    with pytest.raises(MeasurementError):
        evm.evm_pct(clean, points)


def test_predistortion_picks_the_nearest_code_and_undoes_the_phase():
    amplitudes = np.sqrt(np.arange(32) / 31.0)
    phases = np.linspace(10, 40, 32)
    lookup = evm.predistortion(amplitudes, phases)
    codes, correction = lookup(np.array([0.0, 0.5, 1.0]))
    assert list(codes) == [0, 8, 31]
    assert correction[1] == pytest.approx(phases[31] - phases[8])
    with pytest.raises(MeasurementError):
        evm.predistortion(amplitudes[::-1], phases)
    with pytest.raises(MeasurementError):
        evm.predistortion(amplitudes[:31], phases[:31])


def test_predistortion_lowers_evm_of_a_compressing_amplifier():
    points = evm.symbols(400, 5)
    wanted = evm.envelope(points)
    amplitudes = np.tanh(2 * np.arange(32) / 31.0)
    phases = 20 * np.arange(32) / 31.0

    def through(lookup):
        codes, carrier = evm.polar(wanted, lookup)
        return amplitudes[codes] * np.exp(1j * np.radians(carrier + phases[codes]))
    corrected = evm.evm_pct(through(evm.predistortion(amplitudes, phases)), points)
    plain = evm.evm_pct(through(evm.straight), points)
    assert corrected < 5 < plain


def test_adjacent_channel_known_tone():
    frequency = np.linspace(-20e6, 20e6, 4001)
    power = np.where(np.abs(frequency) < 2e6, 1.0, 0.0) + np.where(np.abs(frequency - 5e6) < 2e6, 0.01, 0.0)
    assert evm.adjacent_channel_db(frequency, power, 4e6, 5e6) == pytest.approx(-20, abs=0.1)
    # the worse side is taken, on either side
    assert evm.adjacent_channel_db(-frequency[::-1], power[::-1], 4e6, 5e6) == pytest.approx(-20, abs=0.1)


def test_spectrum_of_a_held_tone():
    clock, tone = 45e6, 45e6 / 64
    samples = np.exp(2j * np.pi * tone * np.arange(4096) / clock)
    frequency, power = evm.spectrum(samples, clock)
    assert frequency[np.argmax(power)] == pytest.approx(tone, abs=clock * 16 / 8192)
    # the image of the hold lies a clock away, far below
    image = power[np.argmin(np.abs(frequency - (tone - clock)))]
    assert 10 * np.log10(image / power.max()) < -20
    with pytest.raises(MeasurementError):
        evm.spectrum(samples[:100], clock)


def test_drift_left_of_an_exponential_and_of_a_settled_value():
    # a 1 us time constant looked at 25 ns apart, 36 mV from its end
    looks = [0.8 - 0.036 * math.exp(-time / 1e-6) for time in (50e-9, 75e-9, 100e-9)]
    assert model.drift_left(looks) == pytest.approx(0.036 * math.exp(-0.1), rel=0.01)
    assert model.drift_left([0.8644, 0.8644, 0.86441]) == 0.0
    # steps that grow, or a missing look, fail
    assert model.drift_left([0.80, 0.801, 0.803]) == math.inf
    with pytest.raises(MeasurementError):
        model.drift_left([0.8, 0.8])

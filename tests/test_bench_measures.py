import numpy as np
import pytest

from gaydpa import MeasurementError
from gaydpa import measure
from gaydpa.measure import Device


# switch drain

def switches():
    first = Device("xa.xswitch", "sky130_fd_pr__nfet_01v8", {"d": "da", "g": "ga", "s": "0", "b": "0"}, {})
    second = Device("xb.xswitch", "sky130_fd_pr__nfet_01v8", {"d": "db", "g": "gb", "s": "0", "b": "0"}, {})
    return first, second


@pytest.mark.parametrize("reverse", [False, True])
def test_drain_ratio_picks_worst_switch(reverse):
    first, second = switches()
    devices = [second, first] if reverse else [first, second]

    # the gate a full vdd above a low drain is the drive, and never counts
    voltages = {"da": np.array([0.1, 1.2]), "ga": np.array([1.98, 0.0]),
                "db": np.array([0.2, 1.6]), "gb": np.array([1.98, 0.0])}
    worst = measure.drain_ratio(devices, voltages)
    assert worst.device == "xb.xswitch"
    assert worst.pair in (("d", "s"), ("d", "b"))
    assert worst.ratio == pytest.approx(1.6 / 1.95)


def test_drain_ratio_drain_to_gate():
    first, _ = switches()
    worst = measure.drain_ratio([first], {"da": np.array([1.5, 0.05]), "ga": np.array([-0.4, 1.98])})
    assert worst.pair == ("d", "g")
    assert worst.ratio == pytest.approx(1.9 / 1.95)

    # the same drive with the drain held low is no stress
    worst = measure.drain_ratio([first], {"da": np.array([0.3, 0.05]), "ga": np.array([0.0, 1.98])})
    assert worst.ratio == pytest.approx(0.3 / 1.95)


def test_drain_ratio_missing_node_fails():
    first, _ = switches()
    with pytest.raises(MeasurementError, match="node ga"):
        measure.drain_ratio([first], {"da": np.zeros(3)})
    with pytest.raises(MeasurementError):
        measure.drain_ratio([], {"da": np.zeros(3)})


# netlist as ngspice keeps it

def test_first_definitions_keep_the_first():
    text = ".subckt a p q\nr1 p q 1\n.ends\n.subckt b p\nr2 p 0 1\n.ends\n.subckt a p q\nr3 p q 2\n.ends\nx1 n m a"
    kept = measure.first_definitions(text)
    assert "r1 p q 1" in kept and "r3" not in kept and "r2 p 0 1" in kept and kept.endswith("x1 n m a")


def test_first_definitions_garbled_fails():
    with pytest.raises(MeasurementError):
        measure.first_definitions(".subckt\n.ends")


# thermometer count

def test_thermometer_count():
    bits = [np.array([0.0, 1.8, 1.8]), np.array([0.0, 0.1, 1.7]), np.array([0.0, 0.0, 0.95])]
    assert measure.thermometer_count(bits, 0.9).tolist() == [0, 1, 3]


def test_thermometer_count_garbled_fails():
    with pytest.raises(MeasurementError):
        measure.thermometer_count([np.zeros(3), np.zeros(2)], 0.9)
    with pytest.raises(MeasurementError):
        measure.thermometer_count([], 0.9)
    with pytest.raises(MeasurementError):
        measure.thermometer_count([np.array([0.0, np.nan])], 0.9)


# symbol phase

def test_phase_error_removes_fixed_offset():
    expected = np.array([0.0, 180.0, 0.0, 270.0])
    measured = expected - 57.0 + np.array([0.0, 4.0, 0.0, -2.0])
    # offsets 0, 4, 0 and -2 degrees about their mean of 0.5
    assert measure.phase_error_deg(measured, expected) == pytest.approx(3.5, abs=1e-3)


def test_phase_error_across_half_turn():
    expected = np.array([0.0, 90.0, 180.0])
    measured = np.array([179.0, 269.0, -6.0])
    # errors of 179, 179 and 174 degrees about their mean near 177.3
    assert measure.phase_error_deg(measured, expected) == pytest.approx(10 / 3, abs=0.01)


def test_phase_error_sign_matters():
    expected = np.array([0.0, 90.0])
    assert measure.phase_error_deg(np.array([0.0, 100.0]), expected) == pytest.approx(5.0)
    assert measure.phase_error_deg(np.array([0.0, -80.0]), expected) == pytest.approx(85.0)


def test_phase_error_garbled_fails():
    with pytest.raises(MeasurementError):
        measure.phase_error_deg([1.0], [1.0])
    with pytest.raises(MeasurementError):
        measure.phase_error_deg([1.0, 2.0], [1.0])


# back-off code

@pytest.mark.parametrize("reverse", [False, True])
def test_backoff_code(reverse):
    powers = np.array([-150.0, 0.0, 6.0, 9.0, 10.5, 12.0, 15.0, 16.0])
    code = measure.backoff_code(powers, 6.0)
    assert code == 4
    if reverse:
        # a nearer code above the target wins
        powers[5] = 10.1
        assert measure.backoff_code(powers, 6.0) == 5


def test_backoff_code_out_of_range_fails():
    with pytest.raises(MeasurementError):
        measure.backoff_code([-150.0, 14.0, 15.0, 16.0], 6.0)
    with pytest.raises(MeasurementError):
        measure.backoff_code([-150.0, np.nan, 15.0, 16.0], 1.0)


# devices under stress, by model and nets

def extracted_stack():
    # flat names as an extracted array gives them, the dummy's copy tied off on its own vss
    return [Device("xcore.xarray.x0", "sky130_fd_pr__nfet_g5v0d10v5", {"d": "xsite0_stack", "g": "vg2", "s": "xsite0_source", "b": "vss"}, {}),
            Device("xcore.xarray.x1", "sky130_fd_pr__nfet_01v8", {"d": "xsite0_source", "g": "xsite0_gate", "s": "vss", "b": "vss"}, {}),
            Device("xcore.xarray.x2", "sky130_fd_pr__nfet_01v8", {"d": "xsite0_gate", "g": "xsite0_nand", "s": "vss", "b": "vss"}, {}),
            Device("xcore.xarray.x3", "sky130_fd_pr__pfet_01v8", {"d": "xsite0_source", "g": "xsite0_nand", "s": "vdd", "b": "vdd"}, {}),
            Device("xcore.xarray.x4", "sky130_fd_pr__nfet_g5v0d10v5", {"d": "vss", "g": "vss", "s": "vss", "b": "vss"}, {}),
            Device("xcore.xarray.x5", "sky130_fd_pr__nfet_01v8", {"d": "vss", "g": "vss", "s": "vss", "b": "vss"}, {}),
            Device("xcore.xbias.x6", "sky130_fd_pr__pfet_g5v0d10v5", {"d": "vg2", "g": "sel", "s": "tap", "b": "vpa"}, {})]


@pytest.mark.parametrize("reverse", [False, True])
def test_stack_devices_by_model_and_nets(reverse):
    devices = extracted_stack()[::-1] if reverse else extracted_stack()
    thick, switches = measure.stack_devices(devices)
    assert sorted(device.name for device in thick) == ["xcore.xarray.x0", "xcore.xarray.x4", "xcore.xbias.x6"]
    assert [device.name for device in switches] == ["xcore.xarray.x1"]


def test_stack_devices_named_cells():
    first, second = switches()
    cascode = Device("xa.xcascode", "sky130_fd_pr__nfet_g5v0d10v5", {"d": "xa.stack", "g": "vg2", "s": "da", "b": "0"}, {})
    _, found = measure.stack_devices([first, second, cascode])
    assert found == [first]


def test_stack_devices_upside_down_stack():
    # the switch above the cascode, as the planted fault draws it
    cascode = Device("xa.xcascode", "sky130_fd_pr__nfet_g5v0d10v5", {"d": "xa.source", "g": "xa.gate", "s": "0", "b": "0"}, {})
    switch = Device("xa.xswitch", "sky130_fd_pr__nfet_01v8", {"d": "xa.stack", "g": "vg2", "s": "xa.source", "b": "0"}, {})
    driver = Device("xa.xdrive_n", "sky130_fd_pr__nfet_01v8", {"d": "xa.gate", "g": "xa.nand", "s": "0", "b": "0"}, {})
    _, found = measure.stack_devices([driver, cascode, switch])
    assert found == [switch]


def test_stack_devices_without_cascode_or_switch_fails():
    devices = extracted_stack()
    with pytest.raises(MeasurementError, match="in series with a cascode"):
        measure.stack_devices([device for device in devices if device.name != "xcore.xarray.x1"])
    with pytest.raises(MeasurementError, match="thick"):
        measure.stack_devices([device for device in devices if not device.thick])
    with pytest.raises(MeasurementError):
        measure.stack_devices([])


# worst of several runs

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_rating_picks_highest(reverse):
    ratings = {0: measure.Rating(1.10, "x0", ("g", "d"), 6.05), 5: measure.Rating(0.55, "x1", ("g", "d"), 3.03),
               15: measure.Rating(0.93, "x2", ("g", "d"), 5.12)}
    if reverse:
        ratings = dict(reversed(list(ratings.items())))
    label, worst = measure.worst_rating(ratings)
    assert label == 0 and worst.ratio == pytest.approx(1.10) and worst.device == "x0"


def test_worst_rating_garbled_fails():
    with pytest.raises(MeasurementError):
        measure.worst_rating({})
    with pytest.raises(MeasurementError):
        measure.worst_rating({0: 1.1})
    with pytest.raises(MeasurementError):
        measure.worst_rating({0: measure.Rating(float("nan"), "x0", ("g", "d"), 1.0)})

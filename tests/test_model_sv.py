import pathlib
import subprocess

import numpy as np
import pytest

from gaydpa import MeasurementError, model

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [str(ROOT / "model" / "gaydpa_model.sv"), str(ROOT / "model" / "model_tb.sv")]
SCALARS = {"vpa": 3.3, "carrier_hz": 9e8, "shunt_inductance": 13.8e-9, "shunt_resistance": 3.9, "series_capacitance": 3.5e-12,
           "load_resistance": 50.0, "drain_capacitance": 1.4e-12, "drain_conductance": 1e-4}


def run(folder, parameters, lines):
    (folder / "model.par").write_text(parameters)
    (folder / "stimulus.txt").write_text("".join(f"{code} {trim} {phase}\n" for code, trim, phase in lines))
    subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *SOURCES], cwd=folder, check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", "model.vvp", "+stimulus=stimulus.txt", "+results=results.txt"], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise MeasurementError(done.stdout + done.stderr)
    return model.read_results((folder / "results.txt").read_text(), len(lines))


def cosine_cells(current):
    """Cells that draw current * cos(2 pi f t) whatever their drain voltage: the drain network is then linear."""
    table = np.tile(current * np.cos(2 * np.pi * np.arange(model.POINTS) / model.POINTS), (2, 1))
    return model.parameter_text(SCALARS, [1.6] * 16, [0.0, 10.0], 0.0, [(12, table), (31, table)], 1.6, [(1.6, table)])


def expected_load_phasor(cells, current):
    omega = 2 * np.pi * SCALARS["carrier_hz"]
    series = SCALARS["load_resistance"] + 1 / (1j * omega * SCALARS["series_capacitance"])
    admittance = (1j * omega * SCALARS["drain_capacitance"] + SCALARS["drain_conductance"]
                  + 1 / (SCALARS["shunt_resistance"] + 1j * omega * SCALARS["shunt_inductance"]) + 1 / series)
    drain = -cells * current / admittance
    return drain * SCALARS["load_resistance"] / series


def test_linear_cells_give_the_network_answer_after_two_edges(tmp_path):
    lines = [(10, 3, 0.0), (0, 3, 0.0), (20, 3, 30.0), (20, 3, 30.0), (20, 3, 30.0)]
    results = run(tmp_path, cosine_cells(2e-3), lines)

    # nothing before the first code arrives, then code 10 with its own phase, then code 0
    assert results[0][0] == 0.0 and results[1][0] == 0.0
    for cycle, cells, carrier in ((2, 10, 30.0), (4, 20, 30.0)):
        wanted = expected_load_phasor(cells, 2e-3)
        amplitude, phase = results[cycle]
        assert amplitude == pytest.approx(abs(wanted), rel=0.01)
        assert (phase - carrier - np.degrees(np.angle(wanted)) + 180) % 360 - 180 == pytest.approx(0, abs=2)
    assert results[3][0] == 0.0


def test_garbled_or_missing_parameters_fail(tmp_path):
    text = cosine_cells(2e-3)
    with pytest.raises(MeasurementError):
        run(tmp_path, text.replace("drain_capacitance", "drain_capacity"), [(10, 3, 0.0)] * 3)
    with pytest.raises(MeasurementError):
        run(tmp_path, "\n".join(text.splitlines()[:-5]) + "\n", [(10, 3, 0.0)] * 3)
    with pytest.raises(MeasurementError):
        run(tmp_path, text + "cell_current_a 1\n", [(10, 3, 0.0)] * 3)
    with pytest.raises(MeasurementError):
        run(tmp_path, text.replace("level_v 10", "level_v -1"), [(10, 3, 0.0)] * 3)

import math

import numpy as np

from . import MeasurementError
from .measure import _signal, _positive, _whole, _inside

POINTS = 256
TRIMS = 16


def fold(time, values, frequency, stop, cycles, points=POINTS):
    """A periodic waveform over whole cycles ending at stop, averaged into one cycle of points samples.
    Sample k lies at stop - cycles / frequency + k / (points * frequency)."""
    time, values = _signal(time, values)
    frequency = _positive(frequency, "frequency")
    cycles = _whole(cycles, "cycles")
    points = _whole(points, "points")
    start = stop - cycles / frequency
    _inside(time, start, stop)
    grid = start + np.arange(cycles * points) / (points * frequency)
    return np.interp(grid, time, values).reshape(cycles, points).mean(axis=0)


def match_elements(z_drain, h_out, frequency, load=50.0):
    """Shunt inductor with its series loss and the series capacitor of an L-match, from its impedance at the drain
    and its transfer to the load at one frequency."""
    frequency = _positive(frequency, "frequency")
    load = _positive(load, "load")
    if not isinstance(z_drain, complex) or not isinstance(h_out, complex) or z_drain == 0 or h_out == 0:
        raise MeasurementError("the match needs its drain impedance and transfer as nonzero complex numbers")
    omega = 2 * math.pi * frequency
    series_current = h_out / load
    series = (1 - h_out) / series_current
    shunt = 1 / (1 / z_drain - series_current)
    if series.imag >= 0 or shunt.imag <= 0 or shunt.real < 0:
        raise MeasurementError(f"not a shunt inductor and series capacitor: series {series:.4g}, shunt {shunt:.4g} ohm")
    return {"shunt_inductance": shunt.imag / omega, "shunt_resistance": shunt.real, "series_capacitance": -1 / (omega * series.imag)}


def _tables(lines, name, key, tables, levels):
    lines.append(f"{name} {len(tables)}")
    previous = None
    for value, table in tables:
        table = np.asarray(table, dtype=float)
        if table.shape != (levels, POINTS) or not np.all(np.isfinite(table)):
            raise MeasurementError(f"the {name} table at {key} {value} is not {levels} by {POINTS} finite samples")
        if previous is not None and value <= previous:
            raise MeasurementError(f"the {name} tables must be in rising {key}")
        previous = value
        lines.append(f"{key} {value:.9g}")
        lines += [f"cell_current_a {sample:.9g}" for sample in table.ravel()]


def parameter_text(scalars, vg2_at_trim, levels, origin, rail_tables, pick_vg2, trim_tables):
    """The model's parameter file: named scalars, vg2 at each trim code, the drain levels, then a cell's current
    (POINTS samples a level over one carrier cycle) at the pick's vg2 against switching sites, and at full code
    against vg2."""
    order = ("vpa", "carrier_hz", "shunt_inductance", "shunt_resistance", "series_capacitance", "load_resistance",
             "drain_capacitance", "drain_conductance")
    missing = [name for name in order if name not in scalars]
    if missing:
        raise MeasurementError(f"model parameters missing: {', '.join(missing)}")
    if len(vg2_at_trim) != TRIMS:
        raise MeasurementError(f"vg2 needs {TRIMS} trim codes, got {len(vg2_at_trim)}")
    levels = list(levels)
    if len(levels) < 2 or any(high <= low for low, high in zip(levels, levels[1:])):
        raise MeasurementError("drain levels must rise")
    if not rail_tables or not trim_tables or pick_vg2 not in [value for value, _ in trim_tables]:
        raise MeasurementError("the tables need the rail's set and a trim set that holds the pick's vg2")
    lines = [f"{name} {float(scalars[name]):.9g}" for name in order]
    lines += [f"vg2_at_trim {value:.9g}" for value in vg2_at_trim]
    lines += [f"points {POINTS}", f"table_origin_s {origin:.9g}", f"levels {len(levels)}"]
    lines += [f"level_v {value:.9g}" for value in levels]
    lines.append(f"pick_vg2 {pick_vg2:.9g}")
    _tables(lines, "rail_tables", "switching", rail_tables, len(levels))
    _tables(lines, "trim_tables", "vg2", trim_tables, len(levels))
    return "\n".join(lines) + "\n"


def read_results(text, cycles):
    """The model testbench's lines 'cycle K amplitude A phase P', one for each of cycles stimulus lines."""
    results = {}
    for line in text.splitlines():
        fields = line.split()
        try:
            if len(fields) != 6 or fields[0] != "cycle" or fields[2] != "amplitude" or fields[4] != "phase":
                raise ValueError
            cycle, amplitude, phase = int(fields[1]), float(fields[3]), float(fields[5])
        except ValueError:
            raise MeasurementError(f"unreadable model line: {line!r}") from None
        if not math.isfinite(amplitude) or not math.isfinite(phase) or amplitude < 0 or cycle in results:
            raise MeasurementError(f"model line out of range or repeated: {line!r}")
        results[cycle] = (amplitude, phase)
    if sorted(results) != list(range(cycles)):
        raise MeasurementError(f"the model gave {len(results)} cycles, not {cycles}")
    return [results[cycle] for cycle in range(cycles)]


def error_db(model_amplitudes, transistor_amplitudes, codes):
    """Largest difference in dB between two amplitudes per code over the given codes, either sign."""
    if not codes:
        raise MeasurementError("no codes to compare")
    worst = 0.0
    for code in codes:
        try:
            model, transistor = model_amplitudes[code], transistor_amplitudes[code]
        except (KeyError, IndexError):
            raise MeasurementError(f"no amplitude at code {code}") from None
        model = _positive(model, f"model amplitude at code {code}")
        transistor = _positive(transistor, f"transistor amplitude at code {code}")
        worst = max(worst, abs(20 * math.log10(model / transistor)))
    return worst


def drift_left(looks, quiet=1e-4):
    """Drift still to come after three equally spaced looks at a settling value, from an exponential through them;
    zero once the last step is under quiet, infinite where the steps do not shrink."""
    if len(looks) != 3 or not all(math.isfinite(look) for look in looks):
        raise MeasurementError("three finite looks are needed")
    first, second = looks[1] - looks[0], looks[2] - looks[1]
    if abs(second) < quiet:
        return 0.0
    ratio = second / first if first else math.inf
    if 0 <= ratio < 1:
        return abs(second) * ratio / (1 - ratio)
    return abs(second) if ratio < 0 else math.inf

import math

import numpy as np

from gaydpa import MeasurementError


class Vectors(dict):
    """Vectors by lower-case name, failing on a name that was not written."""

    def __getitem__(self, name):
        key = name.lower()
        if not dict.__contains__(self, key):
            known = ", ".join(self.keys())
            raise MeasurementError(f"vector {name!r} not in waveform (has {known})")
        return dict.__getitem__(self, key)

    def __contains__(self, name):
        return dict.__contains__(self, name.lower())


def read_wrdata(path, names=(), scale="time"):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read waveform ({error})") from error

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty waveform file")

    # header
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != scale:
        raise MeasurementError(f"{path}: header must start with {scale!r}, found {lines[0][:40]!r}")
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path}: repeated vector name in header")
    if len(header) < 2:
        raise MeasurementError(f"{path}: no vectors besides time")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    table = np.array(rows)

    # time order
    # ngspice can write a breakpoint twice; the later row is kept because it holds
    # the state just after the breakpoint.
    time = table[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        at = int(np.argmax(step < 0)) + 2
        raise MeasurementError(f"{path}: time falls after data row {at}")
    keep = np.append(step > 0, True)
    table = table[keep]
    if len(table) < 2:
        raise MeasurementError(f"{path}: fewer than two distinct time points")

    vectors = Vectors()
    for column, name in enumerate(header):
        vectors[name] = table[:, column].copy()
    for name in names:
        if name not in vectors:
            raise MeasurementError(f"{path}: vector {name!r} not in waveform")
    return vectors

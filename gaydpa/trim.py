import math
import sys

from gaydpa import MeasurementError

TARGET_DBM = 16.0
LOWEST_CODE = 0
HIGHEST_CODE = 15


def _code(value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"trim code is not a number: {value!r}") from error
    if not number.is_integer() or not LOWEST_CODE <= number <= HIGHEST_CODE:
        raise MeasurementError(f"trim code must be a whole number from {LOWEST_CODE} to {HIGHEST_CODE}, got {value!r}")
    return int(number)


def _power(value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"probe power is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise MeasurementError(f"probe power is not finite: {value!r}")
    return number


def pick(first_code, first_dbm, second_code, second_dbm, target=TARGET_DBM):
    first_code, second_code = _code(first_code), _code(second_code)
    first_dbm, second_dbm = _power(first_dbm), _power(second_dbm)
    if first_code == second_code:
        raise MeasurementError("the two probes must be at different trim codes")

    # straight line in dBm over the code
    slope = (second_dbm - first_dbm) / (second_code - first_code)
    if abs(slope) < 1e-6:
        raise MeasurementError("power does not move with the trim code")
    if slope < 0:
        raise MeasurementError(f"power falls as the trim code rises ({slope:.3f} dB a code)")

    predicted = {code: first_dbm + slope * (code - first_code) for code in range(LOWEST_CODE, HIGHEST_CODE + 1)}
    code = min(predicted, key=lambda candidate: abs(predicted[candidate] - target))
    return code, predicted[code]


PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def read_picks(text):
    """A record of picks, one 'PROCESS CODE' line a process, '#' starting a comment: each process's code."""
    picks = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in PROCESSES:
            raise MeasurementError(f"line {number} is not 'PROCESS CODE': {line!r}")
        if words[0] in picks:
            raise MeasurementError(f"line {number} repeats process {words[0]}")
        picks[words[0]] = _code(words[1])
    if not picks:
        raise MeasurementError("the record holds no pick")
    return picks


def main(arguments):
    if len(arguments) != 4:
        print("usage: python3 -m gaydpa.trim CODE DBM CODE DBM", file=sys.stderr)
        return 2
    try:
        code, predicted = pick(*arguments)
    except MeasurementError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    print(f"predicted_dbm = {predicted:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

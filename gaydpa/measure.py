import math
import re
from dataclasses import dataclass

import numpy as np

from gaydpa import MeasurementError


def _signal(time, values):
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"waveform is not numeric ({error})") from error
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasurementError(f"time {time.shape} and values {values.shape} must be equal 1-D arrays")
    if len(time) < 2:
        raise MeasurementError("fewer than two time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    return time, values


def _pair(first, second, names, least, kind=float):
    try:
        first = np.asarray(first, dtype=float)
        second = np.asarray(second, dtype=kind)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{names} are not numeric ({error})") from error
    if first.ndim != 1 or second.shape != first.shape or first.size < least:
        raise MeasurementError(f"{names} must be equal 1-D arrays of {least} or more")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasurementError(f"{names} hold a value that is not finite")
    return first, second


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {value!r}")
    return number


def _positive(value, name):
    number = _number(value, name)
    if number <= 0:
        raise MeasurementError(f"{name} must be positive, got {number}")
    return number


def _whole(value, name):
    whole = isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool)
    if not whole or not float(value).is_integer() or value < 1:
        raise MeasurementError(f"{name} must be a whole number of at least 1, got {value!r}")
    return int(value)


def _inside(time, start, stop):
    # a window ending on the last sample may miss it by rounding, so allow a
    # millionth of the window
    slack = 1e-6 * (stop - start)
    if stop <= start:
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s is empty")
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s is outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")


def _integral(time, values, start, stop):
    inner = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    points = np.concatenate(([start], time[inner], [stop]))
    samples = np.concatenate(([edges[0]], values[inner], [edges[1]]))
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


# carrier

def phasor(time, values, frequency, stop, cycles, points_per_cycle=256):
    time, values = _signal(time, values)
    frequency = _positive(frequency, "frequency")
    stop = _number(stop, "stop")
    cycles = _whole(cycles, "cycles")
    if points_per_cycle < 64:
        raise MeasurementError("at least 64 points a cycle are needed")
    start = stop - cycles / frequency
    _inside(time, start, stop)

    # single-bin dft on a uniform grid over whole cycles
    count = cycles * int(points_per_cycle)
    grid = start + np.arange(count) * (stop - start) / count
    samples = np.interp(grid, time, values)
    return complex(2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid)))


def power_dbm(amplitude_peak_volts, resistance=50.0):
    if isinstance(amplitude_peak_volts, complex):
        raise MeasurementError("pass the magnitude of the phasor, not the phasor")
    amplitude = _positive(amplitude_peak_volts, "amplitude")
    resistance = _positive(resistance, "resistance")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * resistance) / 1e-3)


def harmonic_dbc(time, values, frequency, order, stop, cycles):
    """Level of harmonic order of a carrier at frequency against the carrier, over whole carrier cycles."""
    order = _whole(order, "harmonic order")
    if order < 2:
        raise MeasurementError(f"harmonic order must be 2 or more, got {order}")
    carrier = abs(phasor(time, values, frequency, stop, cycles))
    if carrier <= 0:
        raise MeasurementError("no carrier to refer the harmonic to")
    harmonic = abs(phasor(time, values, order * _positive(frequency, "frequency"), stop, order * cycles))
    if harmonic <= 0:
        return float("-inf")
    return 20.0 * math.log10(harmonic / carrier)


def peak_to_peak(time, values, start, stop):
    time, values = _signal(time, values)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    _inside(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples between {start:.6g} and {stop:.6g} s")
    return float(np.max(values[inside]) - np.min(values[inside]))


def mean_over(time, values, stop, duration):
    time, values = _signal(time, values)
    stop = _number(stop, "stop")
    duration = _positive(duration, "duration")
    start = stop - duration
    _inside(time, start, stop)
    return _integral(time, values, max(start, time[0]), min(stop, time[-1])) / duration


def drift(time, values, stop, window):
    """Mean over the window ending at stop less the mean over the window before it, positive for a rise."""
    window = _positive(window, "window")
    return mean_over(time, values, stop, window) - mean_over(time, values, _number(stop, "stop") - window, window)


def rise(time, values, start, window):
    """Highest value from start on less the mean over the window ending at start, positive for a rise."""
    time, values = _signal(time, values)
    start = _number(start, "start")
    before = mean_over(time, values, start, window)
    after = values[time >= start]
    if after.size == 0:
        raise MeasurementError(f"no samples from {start:.6g} s on")
    return float(np.max(after)) - before


def drain_efficiency_pct(pout_w, vpa_volts, mean_supply_current, expected_sign=-1, floor=1e-6):
    pout = _positive(pout_w, "output power")
    vpa = _positive(vpa_volts, "vpa")
    current = _number(mean_supply_current, "supply current")

    # ngspice gives a source that delivers current a negative branch current
    if abs(current) <= floor:
        raise MeasurementError(f"mean supply current {current:.3g} A is within noise of zero")
    if expected_sign and math.copysign(1, current) != math.copysign(1, expected_sign):
        raise MeasurementError(f"mean supply current {current:.3g} A has the wrong sign")

    efficiency = 100.0 * pout / (vpa * abs(current))
    if efficiency > 100.0:
        raise MeasurementError(f"drain efficiency {efficiency:.1f}% is above 100%")
    return efficiency


def duty_pct(time, values, threshold, start, stop):
    time, values = _signal(time, values)
    threshold = _number(threshold, "threshold")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    _inside(time, start, stop)

    # rising crossings bound whole periods
    above = values > threshold
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - values[rising]) / (values[rising + 1] - values[rising])
    crossings = time[rising] + fraction * (time[rising + 1] - time[rising])
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) < 2:
        raise MeasurementError(f"no whole period above {threshold} between {start:.6g} and {stop:.6g} s")
    first, last = crossings[0], crossings[-1]

    # time above threshold on the linear interpolation
    inner = (time > first) & (time < last)
    points = np.concatenate(([first], time[inner], [last]))
    samples = np.concatenate(([threshold], values[inner], [threshold]))
    low, high = samples[:-1], samples[1:]
    width = np.diff(points)
    both = (low > threshold) & (high > threshold)
    mixed = (low > threshold) != (high > threshold)
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.where(high > threshold, high - threshold, low - threshold) / np.abs(high - low)
    above_time = np.sum(width[both]) + np.sum((width * share)[mixed])
    return 100.0 * float(above_time) / (last - first)


# code staircase

def code_windows(time, count, expected=32, shortest=11.1e-9, glitch=1e-9):
    time, count = _signal(time, count)
    codes = np.rint(count)
    if np.any(np.abs(count - codes) > 1e-6):
        raise MeasurementError("count of high bits must be whole numbers")
    if codes.min() < 0 or codes.max() > expected - 1:
        raise MeasurementError(f"count outside 0 to {expected - 1}")

    # runs of one count
    change = np.nonzero(np.diff(codes))[0] + 1
    first = np.concatenate(([0], change))
    ends = np.append(time[change], time[-1])
    runs = [(int(codes[index]), time[index], end) for index, end in zip(first, ends)]

    # runs shorter than a glitch are bits switching, not windows
    windows = []
    for code, start, stop in runs:
        if stop - start < glitch:
            continue
        if windows and windows[-1][0] == code:
            windows[-1] = (code, windows[-1][1], stop)
        else:
            windows.append((code, start, stop))

    found = [code for code, _, _ in windows]
    if found != list(range(expected)):
        raise MeasurementError(f"expected codes 0 to {expected - 1} once each in rising order, found {found}")
    for code, start, stop in windows:
        if stop - start < shortest:
            raise MeasurementError(
                f"code {code} held {(stop - start) * 1e9:.2f} ns, shorter than {shortest * 1e9:.2f} ns")
    return windows


def staircase(time, drain, windows, frequency, cycles=10):
    frequency = _positive(frequency, "frequency")
    cycles = _whole(cycles, "cycles")
    if not windows:
        raise MeasurementError("no code windows")
    amplitudes, phases = [], []
    for code, start, stop in windows:
        if stop - start < cycles / frequency:
            raise MeasurementError(f"code {code} window is shorter than {cycles} carrier cycles")
        value = phasor(time, drain, frequency, stop, cycles)
        amplitudes.append(abs(value))
        phases.append(math.degrees(np.angle(value)))
    return np.array(amplitudes), np.array(phases)


def min_step_ratio(amplitudes):
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or len(amplitudes) < 3:
        raise MeasurementError("at least three amplitudes are needed")
    if not np.all(np.isfinite(amplitudes)):
        raise MeasurementError("amplitude is not finite")
    steps = np.diff(amplitudes)
    mean = steps.mean()
    if mean <= 0:
        raise MeasurementError(f"amplitude does not rise over the codes (mean step {mean:.3g})")
    return float(steps.min() / mean)


def phase_spread_deg(phases_deg, first=4, last=31):
    phases = np.asarray(phases_deg, dtype=float)
    if phases.ndim != 1 or not 0 <= first < last < len(phases):
        raise MeasurementError(f"codes {first} to {last} are not all among {phases.size} phases")
    chosen = np.radians(phases[first:last + 1])
    if not np.all(np.isfinite(chosen)):
        raise MeasurementError("phase is not finite")

    # relative to the circular mean, so a set around +/-180 degrees stays together
    resultant = np.mean(np.exp(1j * chosen))
    if abs(resultant) < 1e-3:
        raise MeasurementError("phases have no defined mean direction")
    relative = np.angle(np.exp(1j * chosen) / resultant)
    return float(np.degrees(relative.max() - relative.min()))


# device stress

THIN_RATING = 1.95
THICK_RATINGS = {("g", "s"): 5.5, ("g", "d"): 5.5, ("d", "s"): 10.5, ("d", "b"): 10.5, ("s", "b"): 10.5}
TERMINALS = ("d", "g", "s", "b")

_kit_mosfet = re.compile(r"sky130_fd_pr__\w*fet\w*$")
_thin = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
_thick = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$")


@dataclass
class Device:
    name: str
    model: str
    nodes: dict
    params: dict

    @property
    def thick(self):
        return bool(_thick.match(self.model))


@dataclass
class Subcircuit:
    name: str
    ports: list
    body: list


@dataclass
class Rating:
    ratio: float
    device: str
    pair: tuple
    volts: float


def _tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    tokens, depth, current = [], 0, ""
    for char in line:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        if char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if depth != 0:
        raise MeasurementError(f"unbalanced brackets in {line!r}")
    if current:
        tokens.append(current)
    return tokens


def _cards(text):
    if isinstance(text, (list, tuple)):
        text = "\n".join(text)
    cards = []
    for line in text.lower().splitlines():
        line = re.sub(r"(^|\s)[$;].*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise MeasurementError(f"continuation with nothing to continue: {line!r}")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def _parse(text, subcircuits, globals_):
    top, current, in_control = [], None, False
    for card in _cards(text):
        tokens = _tokens(card)
        keyword = tokens[0]
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
        elif keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"nested .subckt {tokens[1]} is not supported")
            if len(tokens) < 2:
                raise MeasurementError(".subckt without a name")
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            current = Subcircuit(tokens[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            if current.name in subcircuits:
                raise MeasurementError(f"subcircuit {current.name} is defined twice")
            subcircuits[current.name] = current
            current = None
        elif keyword == ".global":
            globals_.update(tokens[1:])
        elif keyword == ".end":
            break
        elif keyword.startswith("."):
            continue
        elif current is not None:
            current.body.append(tokens)
        else:
            top.append(tokens)
    if current is not None:
        raise MeasurementError(f"subcircuit {current.name} has no .ends")
    return top


def flatten(netlist_text, deck_lines, cell_library=""):
    """Kit MOSFETs under the deck's instances, with ngspice's node names.

    deck_lines holds element lines without a title line.
    """
    subcircuits, globals_ = {}, {"0", "gnd"}
    library = {}
    _parse(cell_library, library, globals_)
    top = _parse(netlist_text, subcircuits, globals_)
    top += _parse(deck_lines, subcircuits, globals_)
    for name, definition in library.items():
        subcircuits.setdefault(name, definition)

    devices = []

    def node(name, prefix, ports):
        if name in ports:
            return ports[name]
        if name in globals_:
            return "0" if name == "gnd" else name
        return prefix + name

    def expand(elements, prefix, ports, depth):
        if depth > 50:
            raise MeasurementError(f"subcircuits nest too deep under {prefix}")
        for tokens in elements:
            kind = tokens[0][0]
            if kind not in "xm":
                continue
            positional = [token for token in tokens[1:] if "=" not in token]
            params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            if len(positional) < 2:
                raise MeasurementError(f"instance {prefix}{tokens[0]} has no model or subcircuit")
            model, nets = positional[-1], [node(net, prefix, ports) for net in positional[:-1]]
            name = prefix + tokens[0]
            if _kit_mosfet.match(model):
                if not (_thin.match(model) or _thick.match(model)):
                    raise MeasurementError(f"{name}: kit device {model} has no rating here")
                if len(nets) != 4:
                    raise MeasurementError(f"{name}: kit MOSFET needs d g s b, got {len(nets)} nodes")
                devices.append(Device(name, model, dict(zip(TERMINALS, nets)), params))
            elif kind == "m" or model.startswith("sky130_fd_pr__"):
                continue
            elif model in subcircuits:
                definition = subcircuits[model]
                if len(nets) != len(definition.ports):
                    raise MeasurementError(
                        f"{name}: {len(nets)} nodes for {model}, which has {len(definition.ports)} ports")
                expand(definition.body, name + ".", dict(zip(definition.ports, nets)), depth + 1)
            else:
                raise MeasurementError(f"{name}: subcircuit {model} is not defined")

    expand(top, "", {}, 0)
    if not devices:
        raise MeasurementError("no kit MOSFET found in the netlist")
    return devices


def _node_voltage(voltages, name):
    for key in (name, f"v({name})"):
        if key in voltages:
            return np.asarray(voltages[key], dtype=float)
    if name == "0":
        return np.zeros(1)
    raise MeasurementError(f"no voltage for node {name}")


def outside_supplies(voltages, low, high, margin=0.05):
    """The node whose first sample, the operating point, lies furthest outside low to high by more than margin,
    as (node, volts), or None. No node of a circuit at rest lies outside its supplies, so one that does was left
    where a failed operating point stopped."""
    if not voltages:
        raise MeasurementError("no node voltages to check")
    worst, worst_by = None, margin
    for node, values in voltages.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.isfinite(values[0]):
            raise MeasurementError(f"{node}: no finite first sample")
        by = max(low - values[0], values[0] - high)
        if by > worst_by:
            worst, worst_by = (node, float(values[0])), by
    return worst


def rating_ratio(devices, voltages):
    voltages = {key.lower(): value for key, value in voltages.items()}
    if not devices:
        raise MeasurementError("no devices to rate")
    worst, worst_thick = None, None
    for device in devices:
        levels = {terminal: _node_voltage(voltages, device.nodes[terminal]) for terminal in TERMINALS}
        lengths = {level.size for level in levels.values()} - {1}
        if len(lengths) > 1:
            raise MeasurementError(f"{device.name}: terminal waveforms differ in length")
        if device.thick:
            ratings = THICK_RATINGS
        else:
            ratings = {(a, b): THIN_RATING for i, a in enumerate(TERMINALS) for b in TERMINALS[i + 1:]}
        for (a, b), rating in ratings.items():
            difference = levels[a] - levels[b]
            if difference.size == 0 or not np.all(np.isfinite(difference)):
                raise MeasurementError(f"{device.name}: voltages of {a} and {b} are empty or not finite")
            peak = float(np.max(np.abs(difference)))
            result = Rating(peak / rating, device.name, (a, b), peak)
            if worst is None or result.ratio > worst.ratio:
                worst = result
            if device.thick and (worst_thick is None or result.ratio > worst_thick.ratio):
                worst_thick = result
    return worst, worst_thick


def first_definitions(text):
    """The netlist with each subcircuit's first definition only, as ngspice keeps it."""
    kept, seen, skipping = [], set(), False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise MeasurementError(f"a .subckt line without a name: {line!r}")
            skipping = words[1].lower() in seen
            seen.add(words[1].lower())
        if not skipping:
            kept.append(line)
        if words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept)


def drain_ratio(devices, voltages, rating=THIN_RATING):
    """Worst peak of each device's drain above its source, gate and bulk over the rating, with the device.

    Only the drain's rise counts: an on switch has its gate a full vdd above the drain, which is the gate drive, not stress from the drain.
    """
    voltages = {key.lower(): value for key, value in voltages.items()}
    rating = _positive(rating, "rating")
    worst = None
    for device in devices:
        drain = _node_voltage(voltages, device.nodes["d"])
        for terminal in ("s", "g", "b"):
            difference = drain - _node_voltage(voltages, device.nodes[terminal])
            if difference.size == 0 or not np.all(np.isfinite(difference)):
                raise MeasurementError(f"{device.name}: voltages of d and {terminal} are empty or not finite")
            peak = float(np.max(difference))
            if worst is None or peak / rating > worst.ratio:
                worst = Rating(peak / rating, device.name, ("d", terminal), peak)
    if worst is None:
        raise MeasurementError("no devices to rate")
    return worst


def stack_devices(devices):
    """Thick-oxide devices, and the switches in series with the cascodes, found by model and nets alone.

    A switch is a thin-oxide nfet whose drain or source is the drain or source of a thick nfet, other than that
    nfet's bulk or ground, so that a stack drawn upside down is still rated. Tied-off copies, drain on source, are
    left out.
    """
    devices = list(devices)
    thick = [device for device in devices if device.thick]
    channels = {device.nodes[terminal] for device in thick if "nfet" in device.model for terminal in "ds"
                if device.nodes[terminal] not in (device.nodes["b"], "0")}
    switches = [device for device in devices if not device.thick and "nfet" in device.model and device.nodes["d"] != device.nodes["s"]
                and {device.nodes["d"], device.nodes["s"]} & channels]
    if not thick:
        raise MeasurementError("no thick-oxide device found")
    if not switches:
        raise MeasurementError("no thin-oxide nfet found in series with a cascode")
    return thick, switches


def worst_rating(ratings):
    """The label and rating of the highest ratio among labelled ratings, such as one per trim code."""
    if not ratings:
        raise MeasurementError("no ratings to compare")
    worst = None
    for label, rating in ratings.items():
        if not isinstance(rating, Rating):
            raise MeasurementError(f"{label}: {rating!r} is not a rating")
        ratio = _number(rating.ratio, f"ratio of {label}")
        if worst is None or ratio > worst[1].ratio:
            worst = (label, rating)
    return worst


# symbols and codes

def thermometer_count(bits, threshold):
    """How many thermometer bits are above the threshold at each time point."""
    threshold = _number(threshold, "threshold")
    arrays = [np.asarray(bit, dtype=float) for bit in bits]
    if not arrays:
        raise MeasurementError("no thermometer bits")
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size == 0:
        raise MeasurementError("thermometer bits must be equal, non-empty 1-D arrays")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("a thermometer bit is not finite")
    return np.sum([array > threshold for array in arrays], axis=0).astype(np.int64)


def thermometer_at(time, bits, at, low, high):
    """The thermometer code that the bits hold at a time, each bit below low or above high.

    A bit between the two levels, or a set bit above a clear one, is no code and fails.
    """
    low, high = _number(low, "low"), _number(high, "high")
    if low >= high:
        raise MeasurementError("low must lie below high")
    if not bits:
        raise MeasurementError("no thermometer bits")
    at = _number(at, "sample time")
    levels = []
    for index, bit in enumerate(bits):
        times, values = _signal(time, bit)
        if not times[0] <= at <= times[-1]:
            raise MeasurementError(f"sample time {at:.6g} s is outside the data ({times[0]:.6g} to {times[-1]:.6g} s)")
        level = float(np.interp(at, times, values))
        if low < level < high:
            raise MeasurementError(f"bit {index} is undecided at {at:.4g} s ({level:.3f} V)")
        levels.append(level >= high)
    code = sum(levels)
    if not all(levels[:code]):
        raise MeasurementError(f"the bits at {at:.4g} s are no thermometer code")
    return code


def crossings(time, values, level, rising):
    """Times at which the values cross a level in one direction, by linear interpolation."""
    time, values = _signal(time, values)
    level = _number(level, "level")
    above = values > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - values[found]) / (values[found + 1] - values[found])
    return time[found] + share * (time[found + 1] - time[found])


def delays(time, source, target, source_level, target_level, rising, window):
    """Delay from each crossing of the source to the target's first crossing in the same direction within a window."""
    window = _positive(window, "window")
    starts = crossings(time, source, source_level, rising)
    ends = crossings(time, target, target_level, rising)
    if starts.size == 0:
        raise MeasurementError("the source never crosses its level")
    found = []
    for start in starts:
        following = ends[(ends >= start) & (ends <= start + window)]
        if following.size == 0:
            raise MeasurementError(f"no target crossing within {window:.3g} s of {start:.4g} s")
        found.append(following[0] - start)
    return np.asarray(found)


def phase_error_deg(measured_deg, expected_deg):
    """Largest phase error of the symbols about their mean offset, so a fixed delay does not count."""
    measured, expected = _pair(measured_deg, expected_deg, "measured and expected phases", 2)
    errors = np.exp(1j * np.radians(measured - expected))
    mean = np.mean(errors)
    if abs(mean) < 1e-3:
        raise MeasurementError("phase errors have no defined mean direction")
    return float(np.degrees(np.max(np.abs(np.angle(errors / mean)))))


def backoff_code(powers_dbm, backoff_db=6.0):
    """The code, above 0, whose power lies nearest the given back-off from the top code's."""
    powers = np.asarray(powers_dbm, dtype=float)
    backoff = _positive(backoff_db, "back-off")
    if powers.ndim != 1 or powers.size < 3:
        raise MeasurementError("at least three code powers are needed")
    if not np.all(np.isfinite(powers[1:])):
        raise MeasurementError("a code power above code 0 is not finite")
    target = powers[-1] - backoff
    if not powers[1:].min() <= target <= powers[-1]:
        raise MeasurementError(f"no code lies near {backoff} dB below the top code")
    return int(1 + np.argmin(np.abs(powers[1:] - target)))


# loop and start-up

def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a return ratio T, where the loop is stable for 1 + T.

    T is positive real at low frequency for negative feedback. The margin is 180 degrees plus T's phase where |T| first falls through 1.
    """
    frequency, gain = _pair(frequency, loop_gain, "frequency and loop gain", 3, complex)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequency must be positive and rise")
    if gain[0].real <= 0 or abs(gain[0].imag) > abs(gain[0].real):
        raise MeasurementError(f"low-frequency loop gain {gain[0]:.3g} is not positive: not negative feedback")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls through 1")
    index = int(below[0])

    # crossing by interpolation in log frequency and dB
    low, high = np.log10(frequency[index - 1 : index + 1]), 20 * np.log10(magnitude[index - 1 : index + 1])
    share = high[0] / (high[0] - high[1])
    crossing = 10 ** (low[0] + share * (low[1] - low[0]))
    phase = np.unwrap(np.angle(gain[: index + 1]))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180.0 + np.degrees(phase_at)), float(crossing)


def settle_time(time, values, start, tolerance=0.01, flat=1e-6):
    """Time from start until the values stay within a share of their final value, the final value being the last.

    The last `flat` seconds must move by less than a tenth of the tolerance, or the run was too short to say.
    """
    time, values = _signal(time, values)
    start = _number(start, "start")
    tolerance = _positive(tolerance, "tolerance")
    _inside(time, start, time[-1])
    final = values[-1]
    if final == 0:
        raise MeasurementError("final value is zero, so a share of it means nothing")
    tail = time >= time[-1] - _positive(flat, "flat window")
    if np.max(np.abs(values[tail] - final)) > 0.1 * tolerance * abs(final):
        raise MeasurementError("still moving at the end of the run")
    outside = np.nonzero((np.abs(values - final) > tolerance * abs(final)) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    return float(max(time[outside[-1]] - start, 0.0))


def toggle_time(time, values, low, high, start, period, last=20):
    """Time from start until every period after it swings below low and above high.

    The last `last` periods of the run must all swing, or the signal never settled to rail-to-rail toggling.
    """
    time, values = _signal(time, values)
    low, high = _number(low, "low"), _number(high, "high")
    start, period = _number(start, "start"), _positive(period, "period")
    if low >= high:
        raise MeasurementError("low must lie below high")
    windows = int(np.floor((time[-1] - start) / period + 1e-9))
    if windows < last + 1:
        raise MeasurementError(f"fewer than {last + 1} whole periods after the start")
    failing = -1
    for window in range(windows):
        inside = (time >= start + window * period) & (time < start + (window + 1) * period)
        if not np.any(inside) or values[inside].min() > low or values[inside].max() < high:
            failing = window
    if failing >= windows - last:
        raise MeasurementError("the signal does not swing rail to rail in its last periods")
    return float((failing + 1) * period)


# mode of the rail regulator

def level_changes(time, values, low, high):
    """Changes of a two-level signal as (time, above): a rise counts once it passes high, a fall once it passes low.

    A signal that starts between the two takes its first level without a change.
    """
    time, values = _signal(time, values)
    low, high = _number(low, "low"), _number(high, "high")
    if low >= high:
        raise MeasurementError("low must lie below high")
    state = True if values[0] >= high else False if values[0] <= low else None
    changes = []
    for index in np.nonzero((values >= high) | (values <= low))[0]:
        above = bool(values[index] >= high)
        if state is not None and above != state:
            changes.append((float(time[index]), above))
        state = above
    return changes


@dataclass
class ModeSweep:
    rising_v: float
    falling_v: float
    rising_changes: int
    falling_changes: int
    rising_time: float
    falling_time: float

    @property
    def most_changes(self):
        return max(self.rising_changes, self.falling_changes)


def mode_sweep(time, supply, mode, low, high, turn):
    """Mode changes of a supply swept up until turn and down after it, and the supply at the first change each way."""
    time, supply = _signal(time, supply)
    _, mode = _signal(time, mode)
    turn = _number(turn, "turn")
    _inside(time, time[0], turn)
    peak = float(np.interp(turn, time, supply))
    if not peak > supply[0] or not peak > supply[-1]:
        raise MeasurementError(f"the supply does not rise to {peak:.4g} V at the turn and fall after it")
    changes = level_changes(time, mode, low, high)
    rising = [when for when, _ in changes if when <= turn]
    falling = [when for when, _ in changes if when > turn]
    if not rising or not falling:
        raise MeasurementError(f"no mode change on the way {'up' if not rising else 'down'}")
    return ModeSweep(float(np.interp(rising[0], time, supply)), float(np.interp(falling[0], time, supply)), len(rising), len(falling),
                     rising[0], falling[0])

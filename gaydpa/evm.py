import numpy as np

from . import MeasurementError

# 16-QAM at 4.09 Msym/s, 11 clock samples a symbol at 45 MHz, root-raised-cosine roll-off 0.22: about 5 MHz wide;
# the filters span 32 symbols, because at 8 their truncation alone gave 2.2% EVM
SAMPLES_PER_SYMBOL = 11
ROLL_OFF = 0.22
SPAN_SYMBOLS = 32
LEVELS = np.array([-3.0, -1.0, 1.0, 3.0])


def symbols(count, seed):
    """16-QAM symbols of unit mean power from a seeded generator."""
    if count < 16:
        raise MeasurementError("at least 16 symbols are needed")
    generator = np.random.default_rng(seed)
    points = LEVELS[generator.integers(0, 4, count)] + 1j * LEVELS[generator.integers(0, 4, count)]
    return points / np.sqrt(10.0)


def root_raised_cosine(roll_off=ROLL_OFF, span=SPAN_SYMBOLS, samples=SAMPLES_PER_SYMBOL):
    time = np.arange(-span * samples / 2, span * samples / 2 + 1) / samples
    taps = np.empty_like(time)
    for index, t in enumerate(time):
        if abs(t) < 1e-12:
            taps[index] = 1.0 - roll_off + 4 * roll_off / np.pi
        elif abs(abs(t) - 1 / (4 * roll_off)) < 1e-9:
            taps[index] = roll_off / np.sqrt(2) * ((1 + 2 / np.pi) * np.sin(np.pi / (4 * roll_off)) + (1 - 2 / np.pi) * np.cos(np.pi / (4 * roll_off)))
        else:
            taps[index] = (np.sin(np.pi * t * (1 - roll_off)) + 4 * roll_off * t * np.cos(np.pi * t * (1 + roll_off))) / (
                np.pi * t * (1 - (4 * roll_off * t) ** 2))
    return taps / np.sqrt(np.sum(taps ** 2))


def envelope(points, samples=SAMPLES_PER_SYMBOL):
    """The complex envelope at the clock rate, pulse-shaped, with the filter's delay of half its span."""
    upsampled = np.zeros(len(points) * samples, dtype=complex)
    upsampled[::samples] = points
    return np.convolve(upsampled, root_raised_cosine(samples=samples))


def predistortion(amplitudes, phases_deg):
    """Memoryless lookup tables from the model's amplitude and phase at each code, code 0 at no output. Returns a
    function from a wanted amplitude (share of full code) to the code and the phase to add to the carrier."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    phases = np.asarray(phases_deg, dtype=float)
    if amplitudes.shape != (32,) or phases.shape != (32,) or not np.all(np.isfinite(amplitudes)) or not np.all(np.isfinite(phases)):
        raise MeasurementError("the tables need 32 finite amplitudes and phases")
    if amplitudes[-1] <= 0 or np.any(np.diff(amplitudes[1:]) <= 0):
        raise MeasurementError("the model's amplitude must rise with the code above code 0")
    shares = amplitudes / amplitudes[-1]
    shares[0] = 0.0
    reference = phases[-1]

    def lookup(wanted):
        codes = np.abs(shares[None, :] - np.asarray(wanted, dtype=float)[:, None]).argmin(axis=1)
        return codes, reference - phases[codes]
    return lookup


def straight(wanted):
    """Codes in proportion to the wanted amplitude and no phase correction, for the run without predistortion."""
    return np.clip(np.rint(31 * np.asarray(wanted, dtype=float)), 0, 31).astype(int), np.zeros(len(wanted))


def polar(samples, lookup):
    """Codes and carrier phases in degrees for an envelope whose peak is taken to full code."""
    peak = np.max(np.abs(samples))
    if not peak > 0:
        raise MeasurementError("the envelope is empty")
    codes, correction = lookup(np.abs(samples) / peak)
    return codes, np.degrees(np.angle(samples)) + correction


def evm_pct(received, points, samples=SAMPLES_PER_SYMBOL):
    """EVM of received clock samples against the sent symbols, after the matched filter, at the symbol centres,
    with the best complex gain; the first and last filter spans are left out."""
    received = np.asarray(received, dtype=complex)
    points = np.asarray(points, dtype=complex)
    taps = root_raised_cosine(samples=samples)
    delay = len(taps) - 1
    if len(received) < len(points) * samples + delay or not np.all(np.isfinite(received)):
        raise MeasurementError("the received samples are too few or not finite")
    filtered = np.convolve(received, taps)
    decided = filtered[delay::samples][:len(points)]
    keep = slice(SPAN_SYMBOLS, len(points) - SPAN_SYMBOLS)
    sent, decided = points[keep], decided[keep]
    if len(sent) < 16:
        raise MeasurementError("too few symbols between the filter spans")
    gain = np.vdot(decided, sent) / np.vdot(decided, decided)
    return 100.0 * np.sqrt(np.mean(np.abs(gain * decided - sent) ** 2) / np.mean(np.abs(sent) ** 2))


def spectrum(samples, clock_hz, hold=16, segment=8192):
    """Power spectrum of the envelope held over each clock period (the amplitude code's zero-order hold), averaged
    over Hann-windowed segments that overlap by half: frequency offsets from the carrier and power per bin."""
    held = np.repeat(np.asarray(samples, dtype=complex), hold)
    if len(held) < 2 * segment:
        raise MeasurementError(f"{len(held)} held samples are too few for segments of {segment}")
    window = np.hanning(segment)
    starts = range(0, len(held) - segment + 1, segment // 2)
    power = np.mean([np.abs(np.fft.fft(held[start:start + segment] * window)) ** 2 for start in starts], axis=0)
    frequency = np.fft.fftfreq(segment, 1 / (clock_hz * hold))
    return np.fft.fftshift(frequency), np.fft.fftshift(power)


def adjacent_channel_db(frequency, power, bandwidth, spacing):
    """Power in the worse adjacent channel over the main channel's, each bandwidth wide, spacing apart."""
    def band(centre):
        inside = np.abs(frequency - centre) <= bandwidth / 2
        if not np.any(inside):
            raise MeasurementError("a channel holds no spectrum bin")
        return np.sum(power[inside])
    main = band(0.0)
    if main <= 0:
        raise MeasurementError("no power in the main channel")
    return 10 * np.log10(max(band(-spacing), band(spacing)) / main)

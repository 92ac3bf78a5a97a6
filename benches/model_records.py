import pathlib

import numpy as np

import macro
import model_blocks
from gaydpa import evm, measure

SYMBOLS = 2000
SEED = 11
# channels as wide as the signal, one channel apart
CHANNEL_HZ = 5e6


def through_model(trim_code, lookup, points, amplitudes_wanted):
    codes, carrier = evm.polar(amplitudes_wanted, lookup)
    latency = model_blocks.LATENCY
    stream = [(int(code), trim_code, float(carrier[index - latency]) if index >= latency else 0.0) for index, code in enumerate(codes)]
    stream += [(0, trim_code, float(carrier[index])) for index in range(len(codes) - latency, len(codes))]
    output = model_blocks.run_model(stream)[latency:]
    return np.array([amplitude * np.exp(1j * np.radians(phase)) for amplitude, phase in output])


def bench():
    picked, _, _ = macro.trim_search()
    supplies = macro.conditions(nominal=False)
    model_blocks.parameters(picked, supplies)

    # the model's own tables at the pick
    latency = model_blocks.LATENCY
    results = model_blocks.run_model([(code, picked, 0.0) for code in range(32)] + [(31, picked, 0.0)] * latency)[latency:]
    amplitudes = [amplitude for amplitude, _ in results]
    phases = [phase for _, phase in results]

    points = evm.symbols(SYMBOLS, SEED)
    wanted = evm.envelope(points)
    corrected = through_model(picked, evm.predistortion(amplitudes, phases), points, wanted)
    plain = through_model(picked, evm.straight, points, wanted)

    figures = {"trim_code": picked, "evm_pct": evm.evm_pct(corrected, points), "evm_plain_pct": evm.evm_pct(plain, points),
               "pout_mean_dbm": measure.power_dbm(float(np.sqrt(np.mean(np.abs(corrected) ** 2)) * np.sqrt(2)))}
    folder = pathlib.Path(macro.environment()["dir"])
    for name, samples in (("corrected", corrected), ("plain", plain)):
        frequency, power = evm.spectrum(samples, macro.CLOCK_HZ)
        figures[f"aclr_{name}_db"] = evm.adjacent_channel_db(frequency, power, CHANNEL_HZ, CHANNEL_HZ)
        np.savetxt(folder / f"spectrum_{name}.txt", np.column_stack([frequency, 10 * np.log10(power / power.max())]),
                   header="offset_hz relative_db", fmt="%.6g")
    macro.report(figures)


if __name__ == "__main__":
    macro.main(bench)

import pathlib

import numpy as np

import macro
import model_blocks
from gaydpa import evm, measure

SYMBOLS = 2000
SEED = 11
# channels 5 MHz apart, each measured over the symbol rate, so that the adjacent one clears the signal's own skirt
SPACING_HZ = 5e6
MEASURED_HZ = 45e6 / evm.SAMPLES_PER_SYMBOL


def bench():
    picked, _, _ = macro.trim_search()
    amplitudes, phases = model_blocks.staircase(picked, macro.conditions(nominal=False))

    points = evm.symbols(SYMBOLS, SEED)
    wanted = evm.envelope(points)
    corrected = model_blocks.through_model(picked, evm.predistortion(amplitudes, phases), wanted)
    plain = model_blocks.through_model(picked, evm.straight, wanted)

    figures = {"trim_code": picked, "evm_pct": evm.evm_pct(corrected, points), "evm_plain_pct": evm.evm_pct(plain, points),
               "pout_mean_dbm": measure.power_dbm(float(np.sqrt(np.mean(np.abs(corrected) ** 2)) * np.sqrt(2)))}
    folder = pathlib.Path(macro.environment()["dir"])
    for name, samples in (("corrected", corrected), ("plain", plain)):
        frequency, power = evm.spectrum(samples, macro.CLOCK_HZ)
        figures[f"aclr_{name}_db"] = evm.adjacent_channel_db(frequency, power, MEASURED_HZ, SPACING_HZ)
        np.savetxt(folder / f"spectrum_{name}.txt", np.column_stack([frequency, 10 * np.log10(power / power.max())]),
                   header="offset_hz relative_db", fmt="%.6g")
    macro.report(figures)


if __name__ == "__main__":
    macro.main(bench)

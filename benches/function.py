import math

import macro
from gaydpa import measure

CODES = (31, 16, 31, 0, 31, 8, 24, 31)
PHASE_STEP = 90.0
CYCLES = 10
RESET_SETTLE = 5e-9


def bench():
    picked = macro.corner_trim()
    supplies = macro.conditions(nominal=False)
    period = 1 / macro.CLOCK_HZ

    # symbol k is sampled at edge k and reaches the cells at edge k + 1, so its phase steps there
    starts = [macro.edge_time(index + 1) for index in range(len(CODES))]
    phases = [(0.0, 0.0)] + [(start, (index * PHASE_STEP) % 360) for index, start in enumerate(starts)]

    # after the last symbol the code stays 31, the clock stops and rst_n is asserted
    held = list(CODES) + [CODES[-1]] * 2
    clock_stop = len(held)
    reset_at = macro.edge_time(clock_stop) + period / 4
    stop = reset_at + RESET_SETTLE + CYCLES / macro.CARRIER_HZ

    sources = [macro.phase_source(phases), *macro.logic_sources(held, clock_stop, reset_at)]
    vectors = macro.simulate("function", macro.deck("function.sp", picked, sources, {"stop": f"{stop:g}"}))
    time, out = vectors["time"], vectors["v(out)"]

    # check the cells saw each code in its symbol
    count = macro.therm_count(vectors, supplies["vdd"])
    powers, measured, expected = [], [], []
    for index, code in enumerate(CODES):
        end = starts[index] + period
        seen = int(count[min(range(len(time)), key=lambda point: abs(time[point] - (end - period / 2)))])
        if seen != code:
            raise macro.BenchError(f"symbol {index} reached the cells as code {seen}, not {code}")
        if code != 31:
            continue
        value = measure.phasor(time, out, macro.CARRIER_HZ, end, CYCLES)
        powers.append(measure.power_dbm(abs(value)))
        measured.append(math.degrees(math.atan2(value.imag, value.real)))
        expected.append(phases[index + 1][1])
    worst = measure.phase_error_deg(measured, expected)

    full = abs(measure.phasor(time, out, macro.CARRIER_HZ, reset_at, CYCLES))
    after = abs(measure.phasor(time, out, macro.CARRIER_HZ, stop, CYCLES))
    macro.report({"trim_code": picked, "pout_dbm": min(powers), "phase_error_deg": worst, "reset_out_mv": 1e3 * after,
                  "reset_drop_db": 20 * math.log10(max(after, 1e-9) / full)})


if __name__ == "__main__":
    macro.main(bench)

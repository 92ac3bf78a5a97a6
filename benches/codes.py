import macro
import model_blocks
from gaydpa import measure, model

CODES = list(range(32))
CYCLES = 10
BACKOFF_DB = 6.0


def bench():
    picked = macro.corner_trim()
    supplies = macro.conditions(nominal=False)

    # two more periods so that code 31 reaches the cells and holds a whole window
    held = CODES + [CODES[-1]] * 2
    stop = macro.edge_time(len(held)) + 1e-9
    vectors = macro.simulate("codes", macro.deck("codes.sp", picked, macro.logic_sources(held), {"stop": f"{stop:g}"}))
    time = vectors["time"]

    windows = measure.code_windows(time, macro.therm_count(vectors, supplies["vdd"]), expected=len(CODES))
    amplitudes, phases = measure.staircase(time, vectors["v(out)"], windows, macro.CARRIER_HZ, CYCLES)

    # efficiency at the code nearest 6 dB below full code
    powers = [measure.power_dbm(amplitude) if amplitude > 0 else float("-inf") for amplitude in amplitudes]
    code = measure.backoff_code(powers, BACKOFF_DB)
    _, _, window_stop = windows[code]
    current = measure.mean_over(time, vectors["i(vvpa)"], window_stop, CYCLES / macro.CARRIER_HZ)
    backoff = measure.drain_efficiency_pct(10 ** (powers[code] / 10) * 1e-3, supplies["vpa"], current)

    figures = {"trim_code": picked, "min_step_ratio": measure.min_step_ratio(amplitudes),
               "phase_spread_deg": measure.phase_spread_deg(phases), "backoff_eff_pct": backoff, "backoff_code": code,
               "pout31_dbm": powers[-1]}
    macro.report(figures)
    for index, (_, _, window_stop) in enumerate(windows):
        line = f"code {index}: {powers[index]:.3f} dBm {phases[index]:.2f} deg"
        if index > 0:
            current = measure.mean_over(time, vectors["i(vvpa)"], window_stop, CYCLES / macro.CARRIER_HZ)
            line += f" {measure.drain_efficiency_pct(10 ** (powers[index] / 10) * 1e-3, supplies['vpa'], current):.1f} %"
        print(line)

    # the real-number model from this corner's block benches, against the staircase and then with 16-QAM
    model_amplitudes, model_phases = model_blocks.staircase(picked, supplies)
    macro.report({"model_error_db": model.error_db(model_amplitudes, amplitudes, range(8, 32))})
    for index in range(1, len(CODES)):
        print(f"model code {index}: {measure.power_dbm(model_amplitudes[index]):.3f} dBm {model_phases[index]:.2f} deg")
    macro.report({"evm_pct": model_blocks.evm_after_predistortion(picked, model_amplitudes, model_phases)})


if __name__ == "__main__":
    macro.main(bench)

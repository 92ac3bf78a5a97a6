import macro
import model_blocks
from gaydpa import measure

# the tables at the middle trim code, since no trim search runs here
TRIM = macro.MIDDLE_TRIM


def bench():
    supplies = macro.conditions(nominal=False)
    model_blocks.parameters(TRIM, supplies)

    # code 31 at every trim code; the first lines cover the latency
    lines = [(31, 0, 0.0)] * model_blocks.LATENCY + [(31, trim, 0.0) for trim in range(16)]
    results = model_blocks.run_model(lines)[model_blocks.LATENCY:]
    powers = [measure.power_dbm(amplitude) for amplitude, _ in results]
    steps = [high - low for low, high in zip(powers, powers[1:])]
    macro.report({"trim_step_min_db": min(steps), "trim_step_max_db": max(steps), "pout_trim0_dbm": powers[0],
                  "pout_trim15_dbm": powers[-1]})
    for trim, power in enumerate(powers):
        print(f"trim {trim}: {power:.3f} dBm")


if __name__ == "__main__":
    macro.main(bench)

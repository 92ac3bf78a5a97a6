import numpy

import macro
from gaydpa import measure

SAVED = ["v(vdd)", "v(vdd_core)", "v(xcore.xregulator.low)"]
LOWEST, HIGHEST = 1.62, 1.98
SWEEP_TURN = 22.5e-6
SWEEP_STOP = 45e-6
SETTLE = 2e-6


def hold_source(rising, falling):
    """vdd up to the rising change and held there, then down from the top to the falling change and held there."""
    points = [(0.0, LOWEST), (1e-6, LOWEST), (4e-6, rising), (12e-6, rising), (14e-6, HIGHEST), (15e-6, HIGHEST),
              (18e-6, falling), (26e-6, falling)]
    return macro.pwl_source("vvdd", "vdd 0", [(time, f"{level:.5f}") for time, level in points])


def bench():
    vpa = macro.conditions(nominal=False)["vpa"]
    low, high = 0.25 * vpa, 0.75 * vpa

    # sweep through the change and back
    vectors = macro.simulate("rail_mode", macro.deck("rail_mode.sp", macro.MIDDLE_TRIM, settings={"saved": SAVED}))
    time, vdd, rail, mode = vectors["time"], vectors["v(vdd)"], vectors["v(vdd_core)"], vectors["v(xcore.xregulator.low)"]
    sweep = measure.mode_sweep(time, vdd, mode, low, high, SWEEP_TURN)
    share = (vdd - rail) / vdd
    drop = measure.mean_over(time, share, SWEEP_STOP, 1e-6)
    drop_near = measure.mean_over(time, share, sweep.rising_time - 0.5e-6, 0.5e-6)
    peak = float(numpy.max(rail))

    # held at each change, approached from its own side
    settings = {"stop": "26u", "saved": SAVED}
    vectors = macro.simulate("rail_mode_hold", macro.deck("rail_mode.sp", macro.MIDDLE_TRIM, [hold_source(sweep.rising_v, sweep.falling_v)], settings))
    time, rail, mode = vectors["time"], vectors["v(vdd_core)"], vectors["v(xcore.xregulator.low)"]
    changes = measure.level_changes(time, mode, low, high)
    holds = [(4e-6 + SETTLE, 12e-6), (18e-6 + SETTLE, 26e-6)]
    held_changes = sum(1 for when, _ in changes if any(start <= when <= stop for start, stop in holds))
    held_swing = max(measure.peak_to_peak(time, rail, start, stop) for start, stop in holds)

    macro.report({"mode_changes": sweep.most_changes, "rising_changes": sweep.rising_changes, "falling_changes": sweep.falling_changes,
                  "threshold_rising_v": sweep.rising_v, "threshold_falling_v": sweep.falling_v,
                  "hysteresis_mv": 1e3 * (sweep.rising_v - sweep.falling_v), "hold_changes": held_changes,
                  "hold_rail_pp_mv": 1e3 * held_swing, "rail_peak_v": peak, "tracking_drop_lowest_pct": 100 * drop,
                  "tracking_drop_change_pct": 100 * drop_near})


if __name__ == "__main__":
    macro.main(bench)

import sys

import numpy

import macro
from gaydpa import measure

TRIM = 15
GAP = 20e-9
# a gap early in a transmission, while the core rail still rises, and one after a long-running carrier, when the
# rail's slow integrator has brought it within a few millivolts of its set point
STARTS = {"early": 100e-9, "late": 1e-6}
WINDOW = 10 / macro.CARRIER_HZ
AFTER = 15e-9


def window(start):
    """Saved from a nanosecond ahead of the two windows before the gap, since the deck takes the time in six
    digits, to 15 ns after the return."""
    return start - 2 * WINDOW - 1e-9, start + GAP + AFTER


def run(name, start, found, nodes):
    """One gap from a transmission's start: the macro at its operating point, the carrier from t = 0, no initial
    condition on the carrier guard or the limiter."""
    first, stop = window(start)
    settings = {"stop": f"{stop:g}", "start": f"{first:g}", "saved": [f"v({node})" for node in nodes]}
    lines = macro.deck("stress.sp", TRIM, [macro.gap_source(start, start + GAP)], settings)
    macro.replace(lines, r"\.ic\s.*", "* no initial condition: the guard and the limiter start at rest", "stress.sp")
    vectors = macro.simulate(f"gap_{name}", lines)
    time = vectors["time"]
    voltages = {node: vectors[f"v({node})"] for node in nodes}
    rail = voltages["vdd_core"]
    worst, _ = measure.rating_ratio(found, voltages)
    print(f"worst device through the gap {worst.device} across {''.join(worst.pair)} at {worst.volts:.3f} V")
    # the rail's mean over the last ten carrier cycles before the gap against the ten before them, and its highest
    # from the stop to 15 ns after the return against that mean
    return {"gap_ratio": worst.ratio, "rail_drift_mv": abs(measure.drift(time, rail, start, WINDOW)) * 1e3,
            "rail_before_v": measure.mean_over(time, rail, start, WINDOW), "rail_gap_peak_v": float(numpy.max(rail[time >= start])),
            "rail_rise_mv": measure.rise(time, rail, start, WINDOW) * 1e3}


def bench():
    if len(sys.argv) != 2 or sys.argv[1] not in STARTS:
        raise macro.BenchError(f"name one gap of {sorted(STARTS)}")
    found = macro.devices(macro.deck("stress.sp", TRIM))
    nodes = sorted({node for device in found for node in device.nodes.values()} - {"0"} | {"vdd_core"})
    macro.report(run(sys.argv[1], STARTS[sys.argv[1]], found, nodes))


if __name__ == "__main__":
    macro.main(bench)

import os

import numpy

import macro
from gaydpa import measure

TRIM = 15
# the core rail settles over about 90 ns after the carrier starts at fast_cold, so the gap comes later than the
# stress bench's, whose rail is still rising when the carrier stops
# recorded runs move the gap, never CI
GAP_START = float(os.environ.get("GAYDPA_GAP_START", "100e-9"))
GAP = (GAP_START, GAP_START + float(os.environ.get("GAYDPA_GAP", "20e-9")))
WINDOW = 10 / macro.CARRIER_HZ
# saved from a nanosecond ahead of the two windows, since the deck takes the time in six digits
START = GAP[0] - 2 * WINDOW - 1e-9
STOP = GAP[1] + 15e-9


def bench():
    found = macro.devices(macro.deck("stress.sp", TRIM))
    nodes = sorted({node for device in found for node in device.nodes.values()} - {"0"} | {"vdd_core"})

    settings = {"stop": f"{STOP:g}", "start": f"{START:g}", "saved": [f"v({node})" for node in nodes]}
    vectors = macro.simulate("stress_settled", macro.deck("stress.sp", TRIM, [macro.gap_source(*GAP)], settings))
    time = vectors["time"]
    voltages = {node: vectors[f"v({node})"] for node in nodes}
    rail = voltages["vdd_core"]

    # settled: the rail's mean over the last ten cycles before the gap against the ten before them
    drift = measure.drift(time, rail, GAP[0], WINDOW)
    worst, _ = measure.rating_ratio(found, voltages)
    macro.report({"gap_ratio": worst.ratio, "rail_drift_mv": abs(drift) * 1e3,
                  "rail_before_v": measure.mean_over(time, rail, GAP[0], WINDOW),
                  "rail_gap_peak_v": float(numpy.max(rail[time >= GAP[0]]))})
    print(f"worst device through the gap {worst.device} across {''.join(worst.pair)} at {worst.volts:.3f} V")


if __name__ == "__main__":
    macro.main(bench)

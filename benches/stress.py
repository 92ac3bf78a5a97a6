import os

import numpy

import macro
from gaydpa import measure

TRIM = 15
SETTLED = (20e-9 - 10 / macro.CARRIER_HZ, 20e-9)
# recorded runs set other gap lengths, never CI
GAP = (20e-9, 20e-9 + float(os.environ.get("GAYDPA_GAP", "20e-9")))
STOP = GAP[1] + 15e-9


def worst(found, voltages, mask):
    return measure.rating_ratio(found, {name: values[mask] for name, values in voltages.items()})


def bench():
    found = macro.devices(macro.deck("stress.sp", TRIM))
    nodes = sorted({node for device in found for node in device.nodes.values()} - {"0"} | {"drain"})

    # the carrier stops for 20 ns with code 31 held, as when the radio drops it before the code
    settings = {"stop": f"{STOP:g}", "start": f"{SETTLED[0]:g}", "saved": [f"v({node})" for node in nodes]}
    vectors = macro.simulate("stress", macro.deck("stress.sp", TRIM, [macro.gap_source(*GAP)], settings))
    time = vectors["time"]
    voltages = {node: vectors[f"v({node})"] for node in nodes}

    settled = (time >= SETTLED[0]) & (time <= SETTLED[1])
    whole = time >= SETTLED[0]
    overall, thick = worst(found, voltages, settled)
    gap, gap_thick = worst(found, voltages, whole)
    _, switches = measure.stack_devices(found)
    switch = measure.drain_ratio(switches, {node: values[settled] for node, values in voltages.items()})
    macro.report({"rating_ratio": overall.ratio, "thick_ratio": thick.ratio, "switch_ratio": switch.ratio,
                  "gap_ratio": gap.ratio, "gap_thick_ratio": gap_thick.ratio, "peak_drain_v": float(numpy.max(voltages["drain"][settled]))})
    print(f"worst device {overall.device} across {''.join(overall.pair)} at {overall.volts:.3f} V")
    print(f"worst thick-oxide device {thick.device} across {''.join(thick.pair)} at {thick.volts:.3f} V")
    print(f"worst switch drain {switch.device} against {switch.pair[1]} at {switch.volts:.3f} V")
    print(f"worst in the carrier gap {gap.device} across {''.join(gap.pair)} at {gap.volts:.3f} V")


if __name__ == "__main__":
    macro.main(bench)

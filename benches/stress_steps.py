import numpy

import macro
from gaydpa import measure

# two pairs of steps, the second half a carrier cycle later in phase, since the first peak after a step
# depends on where in the carrier cycle the cells turn on
HALF_CYCLE = 0.5 / macro.CARRIER_HZ
# the macro starts at rest, and the guard raises the enables 7.7 ns after the carrier starts at slow_cold
FIRST = 12e-9
STEPS = [(0.0, 0), (FIRST, 31), (FIRST + 8e-9, 0), (FIRST + 16e-9 + HALF_CYCLE, 31), (FIRST + 24e-9 + HALF_CYCLE, 0)]
STOP = FIRST + 32e-9 + HALF_CYCLE
SITES = 32


def stacked(lines):
    """Thick-oxide devices and switches of the core, found by model and nets so that an extracted array serves too."""
    thick, switches = measure.stack_devices(macro.devices(lines))
    # an extracted switch is four fingers on the same pair of nets
    sites = {frozenset((device.nodes["d"], device.nodes["s"])) for device in switches}
    if len(sites) != SITES:
        raise macro.BenchError(f"found switches under cascodes at {len(sites)} sites, the array has {SITES}")
    return thick, switches


def stepped_code():
    """The shape of the source behind every thermometer input, 1 at code 31 and 0 at code 0, with 100 ps edges."""
    levels = macro.stepped(["1" if code else "0" for _, code in STEPS], [time for time, _ in STEPS])
    return macro.pwl_source("vcode_shape", "code_shape 0", levels)


def when(time):
    if time < STEPS[1][0]:
        return "at code 0 before the steps"
    index = max(index for index, (start, _) in enumerate(STEPS) if start <= time)
    return f"after step {index} (to {STEPS[index][1]})"


def peak_time(vectors, device, pair):
    first, second = (vectors[f"v({device.nodes[terminal]})"] if device.nodes[terminal] != "0" else 0.0 for terminal in pair)
    return float(vectors["time"][numpy.argmax(numpy.abs(first - second))])


def bench():
    thick, switches = stacked(macro.deck("stress_steps.sp"))
    nodes = sorted({node for device in thick + switches for node in device.nodes.values()} - {"0"} | {"drain"})
    settings = {"stop": f"{STOP:g}", "saved": [f"v({node})" for node in nodes]}
    picked = macro.corner_trim()

    thick_ratios, switch_ratios, figures, timing = {}, {}, {"trim_code": picked}, {}
    for trim_code in sorted({0, picked, 15}):
        name = f"steps{trim_code}"
        vectors = macro.simulate(name, macro.deck("stress_steps.sp", trim_code, [stepped_code()], settings))
        voltages = {node: vectors[f"v({node})"] for node in nodes}

        # every cycle counts from t = 0, so a node that the operating point left outside the supplies, as
        # ngspice's transient fallback can leave a switch's drain that floats at code 0, fails the run
        left = measure.outside_supplies(voltages, 0.0, macro.conditions(nominal=False)["vpa"])
        if left:
            raise macro.BenchError(f"trim {trim_code}: the operating point left {left[0]} at {left[1]:.3f} V, outside the supplies")

        # every cycle from the start counts, the steps' own included
        _, thick_ratios[trim_code] = measure.rating_ratio(thick, voltages)
        switch_ratios[trim_code] = measure.drain_ratio(switches, voltages)
        for label, rating, devices in (("thick", thick_ratios[trim_code], thick), ("switch", switch_ratios[trim_code], switches)):
            device = next(device for device in devices if device.name == rating.device)
            timing[label, trim_code] = when(peak_time(vectors, device, rating.pair))
        figures[f"thick_ratio_trim{trim_code}"] = thick_ratios[trim_code].ratio
        figures[f"switch_ratio_trim{trim_code}"] = switch_ratios[trim_code].ratio
        figures[f"peak_drain_v_trim{trim_code}"] = float(numpy.max(voltages["drain"]))

    thick_trim, thick_worst = measure.worst_rating(thick_ratios)
    switch_trim, switch_worst = measure.worst_rating(switch_ratios)
    macro.report({"thick_ratio": thick_worst.ratio, "switch_ratio": switch_worst.ratio, **figures})
    print(f"worst thick-oxide device {thick_worst.device} across {''.join(thick_worst.pair)} at {thick_worst.volts:.3f} V,"
          f" trim {thick_trim}, {timing['thick', thick_trim]}")
    print(f"worst switch drain {switch_worst.device} against {switch_worst.pair[1]} at {switch_worst.volts:.3f} V,"
          f" trim {switch_trim}, {timing['switch', switch_trim]}")


if __name__ == "__main__":
    macro.main(bench)

import macro
from gaydpa import measure

# each bit rises and falls at both ends of the window; none equals the one before, and none is 31, which the pins
# hold first
CODES = (2, 13, 24, 6, 5, 16, 30)
FIRST = 31
EDGE = 200e-12
# the ends of the documented window, from the clk pin's edge, as a share of the period: rst_n and the even codes
# change at the start, the odd codes at the end
OFFSETS = (0.0, 0.4)


def offset(index):
    return OFFSETS[index % 2]


def sources():
    """Pins of the run, with 200 ps edges."""
    period = 1 / macro.CLOCK_HZ
    edges = len(CODES) + 4
    clock = [(0.0, "0")]
    for index in range(edges):
        rise = macro.edge_time(index)
        clock += [(rise, "0"), (rise + EDGE, "{vdd}"), (rise + period / 2, "{vdd}"), (rise + period / 2 + EDGE, "0")]
    found = [macro.pwl_source("vclock", "clock_source 0", clock)]

    release = macro.edge_time(0) + OFFSETS[0] * period
    found.append(macro.pwl_source("vreset", "reset_source 0", [(0.0, "0"), (release, "0"), (release + EDGE, "{vdd}")]))

    # code k changes after edge k + 1
    for bit in range(5):
        points = [(0.0, "{vdd}" if FIRST >> bit & 1 else "0")]
        for index, code in enumerate(CODES):
            level = "{vdd}" if code >> bit & 1 else "0"
            if level != points[-1][1]:
                change = macro.edge_time(index + 1) + offset(index) * period
                points += [(change, points[-1][1]), (change + EDGE, level)]
        found.append(macro.pwl_source(f"vcode{bit}", f"code_source{bit} 0", points))
    return found


def expected():
    """(edge, code) pairs that the outputs hold half a period after the edge when each input is taken at the right edge.

    rst_n released after edge 0 is first seen at edge 1, so the outputs stay 0 until edge 2, which shows the code
    taken at edge 1. A code presented after edge k + 1 is taken at edge k + 2 and reaches the outputs at edge k + 3.
    """
    return [(1, 0), (2, FIRST)] + [(index + 3, code) for index, code in enumerate(CODES)]


def bench():
    supplies = macro.conditions(nominal=False)
    period = 1 / macro.CLOCK_HZ
    checks = expected()
    stop = macro.edge_time(checks[-1][0]) + 0.75 * period
    therm = [f"v(therm{index})" for index in range(macro.CELLS)]
    saved = ["v(clk)", "v(clk_core)", "v(rst_n)", "v(rst_n_core)", "v(vdd_core)"] + [f"v(code{bit})" for bit in range(5)] \
        + [f"v(code{bit}_core)" for bit in range(5)] + therm

    # every device of the receivers, rated over the whole run
    receivers = [line for line in macro.deck("pin_timing.sp") if line.lower().startswith("xreceive_")]
    found = macro.devices(["receivers"] + receivers)
    nodes = sorted({node for device in found for node in device.nodes.values()} - {"0"})
    saved += [f"v({node})" for node in nodes if f"v({node})" not in saved]

    vectors = macro.simulate("pin_timing", macro.deck("pin_timing.sp", sources=sources(), settings={"stop": f"{stop:g}", "saved": saved}))
    time = vectors["time"]
    rail = float(measure.mean_over(time, vectors["v(vdd_core)"], time[-1], 0.5 * time[-1]))
    bits = [vectors[name] for name in therm]

    misses = 0
    for edge, code in checks:
        seen = measure.thermometer_at(time, bits, macro.edge_time(edge) + period / 2, 0.2 * rail, 0.8 * rail)
        if seen != code:
            misses += 1
            print(f"code {seen} half a period after edge {edge}, where {code} belongs")

    # receiver delays, from the pin's half swing to the logic input's
    window = period / 2
    clock = measure.delays(time, vectors["v(clk)"], vectors["v(clk_core)"], supplies["vdd"] / 2, rail / 2, True, window)
    data = []
    for pin in ["rst_n"] + [f"code{bit}" for bit in range(5)]:
        for rising in (True, False):
            if measure.crossings(time, vectors[f"v({pin})"], supplies["vdd"] / 2, rising).size:
                data += list(measure.delays(time, vectors[f"v({pin})"], vectors[f"v({pin}_core)"], supplies["vdd"] / 2, rail / 2, rising, window))
    worst, thick = measure.rating_ratio(found, {node: vectors[f"v({node})"] for node in nodes})
    print(f"worst receiver device {worst.device} across {''.join(worst.pair)} at {worst.volts:.3f} V")
    macro.report({"receiver_ratio": worst.ratio, "receiver_thick_ratio": thick.ratio})

    macro.report({"wrong_edge_codes": misses, "clock_receiver_ns": 1e9 * float(clock.max()),
                  "data_receiver_min_ns": 1e9 * min(data), "data_receiver_max_ns": 1e9 * max(data),
                  "hold_margin_ns": 1e9 * (min(data) - float(clock.max()))})


if __name__ == "__main__":
    macro.main(bench)

import os

import macro
from gaydpa import measure

# a recorded sweep runs longer to show vg2 settled, never CI
STOP = float(os.environ.get("GAYDPA_FULLCODE_STOP", "40e-9"))
CYCLES = 20
LOGIC_GATES = macro.ROOT / "build" / "logic" / "gaydpa_logic_gates.spice"
CURRENT_CORNER = "typical"


def logic_current(vdd_volts):
    """Mean vdd current of the synthesised logic over two clock periods at code 31, loaded by the kit buffers."""
    period = 1 / macro.CLOCK_HZ
    if not LOGIC_GATES.exists():
        raise macro.BenchError(f"{LOGIC_GATES} is missing: run make synth")
    vectors = macro.simulate("logic", macro.deck("fullcode_logic.sp"))
    if vectors["v(therm30)"][-1] < 0.9 * vdd_volts:
        raise macro.BenchError("the logic did not reach code 31 in two periods")
    return -measure.mean_over(vectors["time"], vectors["i(vvdd)"], vectors["time"][-1], 2 * period)


def bench():
    picked = macro.corner_trim()
    supplies = macro.conditions(nominal=False)
    gate, vg2 = macro.array_node(0, "gate"), macro.array_vg2()
    saved = ["v(out)", "v(drain)", "i(vvpa)", "i(vvdd)", gate, vg2]
    vectors = macro.simulate("fullcode", macro.deck("fullcode.sp", picked, settings={"stop": f"{STOP:g}", "saved": saved}))
    time = vectors["time"]
    window = CYCLES / macro.CARRIER_HZ

    amplitude = abs(measure.phasor(time, vectors["v(out)"], macro.CARRIER_HZ, STOP, CYCLES))
    pout = measure.power_dbm(amplitude)
    vpa_current = measure.mean_over(time, vectors["i(vvpa)"], STOP, window)
    efficiency = measure.drain_efficiency_pct(10 ** (pout / 10) * 1e-3, supplies["vpa"], vpa_current)
    core_current = -measure.mean_over(time, vectors["i(vvdd)"], STOP, window)

    # the shunt inductor holds no dc, so the drain's mean is vpa less the drop in its series loss
    drop = supplies["vpa"] - measure.mean_over(time, vectors["v(drain)"], STOP, window)
    duty = measure.duty_pct(time, vectors[gate.lower()], supplies["vdd"] / 2, STOP - window, STOP)

    # harmonics at the load, which the board must filter, and vg2 ripple at the cascode gates
    harmonics = {order: measure.harmonic_dbc(time, vectors["v(out)"], macro.CARRIER_HZ, order, STOP, CYCLES) for order in (2, 3)}
    ripple = measure.peak_to_peak(time, vectors[vg2.lower()], STOP - window, STOP)

    figures = {"trim_code": picked, "pout_dbm": pout, "drain_eff_pct": efficiency, "idd18_core_ma": 1e3 * core_current,
               "vpa_drop_v": drop, "duty_pct": duty, "ivpa_ma": -1e3 * vpa_current, "h2_dbc": harmonics[2],
               "h3_dbc": harmonics[3], "vg2_ripple_mv": 1e3 * ripple}

    # the logic's gate-level run, a quarter of the bench's time, only where the current row is judged
    if macro.environment()["corner"] == CURRENT_CORNER:
        logic = logic_current(supplies["vdd"])
        figures.update({"idd18_ma": 1e3 * (core_current + logic), "idd18_logic_ma": 1e3 * logic})
    macro.report(figures)


if __name__ == "__main__":
    macro.main(bench)

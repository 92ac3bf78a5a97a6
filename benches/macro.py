import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gaydpa import MeasurementError, measure, trim, waveform  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CARRIER_HZ = 900e6
CLOCK_HZ = 45e6
CELLS = 31
PROBE_CODES = (4, 11)
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MIDDLE_TRIM = 8
NOMINAL = {"temp": 25, "vdd": 1.8, "vpa": 3.3}

# 0 dBm into a matched 50 ohm input is 0.316 V peak, so 0.632 V behind 50 ohm
SOURCE_PEAK = 0.632


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "corner", "vdd", "vpa", "temp")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None


def conditions(nominal):
    """Temperature and supplies of a run: the corner's, or 25 C, 1.8 V and 3.3 V of the corner's process."""
    env = environment()
    if nominal:
        return dict(NOMINAL)
    return {"temp": float(env["temp"]), "vdd": float(env["vdd"]), "vpa": float(env["vpa"])}


def preamble(title, nominal=False, core_cells=True):
    env = environment()
    lines = [title, f'.include "{env["header"]}"']

    # the header ends with the corner's .temp and supplies, and the later lines win
    if nominal:
        lines += [f".temp {NOMINAL['temp']}", f".param vdd={NOMINAL['vdd']}", f".param vpa={NOMINAL['vpa']}"]
    if core_cells:
        lines += [f'.include "{path}"' for path in core_files()]
    return lines


# the blocks of the core, from their schematics where the configuration does not hand them over
SCHEMATICS = {"limiter": ["cells/limiter.spice"], "unit_array": ["cells/unit_array.spice", "cells/unit_cell.spice", "cells/unit_dummy.spice"],
              "cascode_bias": ["cells/cascode_bias.spice"], "level_shifter": ["cells/level_shifter.spice"],
              "output_match": ["cells/output_match.spice"], "sky130_fd_sc_hd__buf_2": [KIT_CELLS],
              "bit_delay": ["cells/bit_delay.spice"]}


def defined(text, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", text, re.I | re.M) is not None


def core_files():
    netlist = pathlib.Path(environment()["netlist"])
    text = netlist.read_text()
    files = [netlist]
    for name, paths in SCHEMATICS.items():
        files += [ROOT / path for path in paths if not defined(text, name) and ROOT / path not in files]
    return files + [ROOT / "cells" / "gaydpa_core.spice"]


def core_text():
    """Every subcircuit that the core's decks include, for benches that list devices."""
    return "\n".join(path.read_text() for path in core_files() if path != KIT_CELLS)


def array_extracted():
    """True where the unit array is the flat netlist extracted from its layout."""
    text = pathlib.Path(environment()["netlist"]).read_text()
    return defined(text, "unit_array") and not defined(text, "unit_cell")


def array_node(site, net):
    """A site's inner net as ngspice names it: hierarchical in the schematic, flattened with _ once extracted."""
    if array_extracted():
        return f"v(xcore.xarray.xsite{site}_{net})"
    return f"v(xcore.xarray.xsite{site}.{net})"


def array_vg2():
    """vg2 at the cascode gates: behind the estimated route in the schematic, the one extracted net otherwise."""
    if re.search(r"\bsite_vg2_0\b", core_text()):
        return "v(xcore.xarray.site_vg2_0)"
    return "v(xcore.vg2)"


def core(trim_code, phase_steps=None, carrier_gap=None):
    """The core with supplies, 0 dBm carrier from 50 ohm, trim pins, match and 50 ohm load.

    phase_steps lists (time, degrees) for a phase-modulated carrier, carrier_gap a (start, stop) with no carrier.
    """
    if not 0 <= trim_code <= 15:
        raise BenchError(f"trim code {trim_code} is outside 0 to 15")
    therm = [f"therm{index}" for index in range(CELLS)]
    lines = ["vvdd vdd 0 {vdd}", "vvpa vpa 0 {vpa}", "", "* carrier"]
    if phase_steps:
        points = stepped([f"{degrees * 3.141592653589793 / 180:.6f}" for _, degrees in phase_steps], [time for time, _ in phase_steps])
        lines += [f"vphase phase 0 {pwl(points)}", f"brf rf_source 0 v = {SOURCE_PEAK} * sin(2 * pi * {CARRIER_HZ:g} * time + v(phase))"]
    elif carrier_gap:
        start, stop = carrier_gap
        envelope = [(0.0, "1"), (start, "1"), (start + EDGE, "0"), (stop, "0"), (stop + EDGE, "1")]
        lines += [f"venvelope envelope 0 {pwl(envelope)}", f"brf rf_source 0 v = {SOURCE_PEAK} * v(envelope) * sin(2 * pi * {CARRIER_HZ:g} * time)"]
    else:
        lines.append(f"vrf rf_source 0 sin(0 {SOURCE_PEAK} {CARRIER_HZ:g})")
    lines += ["rrf rf_source rf_in 50", "", "* trim pins"]
    for bit in range(4):
        level = "{vdd}" if trim_code >> bit & 1 else "0"
        lines += [f"vtrim{bit} trim_source{bit} 0 {level}", f"rtrim{bit} trim_source{bit} trim{bit} 1k"]
    lines += ["", f"xcore rf_in {' '.join(therm)} trim0 trim1 trim2 trim3 {bond_wires()} gaydpa_core",
              "xmatch drain vpa out 0 output_match", "rload out 0 50"]
    return lines + bond_wires(lines=True)


def bond_wires(lines=False):
    """The core's drain, vpa, vdd and vss pins, or with GAYDPA_BOND (henries a wire, vss wires, drain wires)
    the inductors of the bond wires between the die and the board for vss and the drain. Recorded runs only."""
    setting = os.environ.get("GAYDPA_BOND", "")
    if not setting:
        return [] if lines else "drain vpa vdd 0"
    try:
        henries, vss_wires, drain_wires = setting.split()
        henries, vss_wires, drain_wires = float(henries), int(vss_wires), int(drain_wires)
    except ValueError:
        raise BenchError(f"GAYDPA_BOND={setting!r} is not 'henries vss_wires drain_wires'") from None
    if henries <= 0 or vss_wires < 1 or drain_wires < 1:
        raise BenchError(f"GAYDPA_BOND={setting!r} needs a positive inductance and at least one wire each")
    if not lines:
        return "drain_die vpa vdd vss_die"
    return ["", "* bond wires", f"lbond_vss vss_die 0 {henries / vss_wires:g}", f"lbond_drain drain_die drain {henries / drain_wires:g}"]


def held_code(code):
    """Thermometer inputs held at a code through 1 kohm, for runs without the logic."""
    lines = ["vcode_high code_high 0 {vdd}"]
    for index in range(CELLS):
        lines.append(f"rtherm{index} {'code_high' if index < code else '0'} therm{index} 1k")
    return lines


# the power benches take at most 20 ps a step, 55 points a carrier cycle: against 10 ps the typical full-code
# power moved 0.011 dB at half the points; the stress benches keep 10 ps, since they read peaks
POWER_STEP = "20p"
PEAK_STEP = "10p"


def control(stop, saved, name, step=POWER_STEP):
    vectors = " ".join(saved)
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {vectors}",
            f"tran 2p {stop} 0 {step}", f"wrdata {name}.txt {vectors}", "quit", ".endc", ".end"]


def simulate(name, lines, folder=None):
    """Run one deck in the bench folder and return its waveforms; any ngspice error fails the bench."""
    folder = pathlib.Path(folder or environment()["dir"])
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    (folder / f"{name}.txt").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I) or "simulation interrupted" in line.lower()
              or re.search(r"timestep too small|singular matrix", line, re.I)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {deck}: {(errors or ['exit ' + str(done.returncode)])[0].strip()}")
    return waveform.read_wrdata(folder / f"{name}.txt")


def carrier_dbm(vectors, stop, cycles=10):
    amplitude = abs(measure.phasor(vectors["time"], vectors["v(out)"], CARRIER_HZ, stop, cycles))
    return measure.power_dbm(amplitude)


def full_code_run(name, trim_code, stop, nominal, extra_saved=()):
    lines = preamble(f"{name} at trim {trim_code}", nominal) + core(trim_code) + held_code(CELLS)
    saved = ["v(out)", *extra_saved]
    return simulate(name, lines + control(stop, saved, name))


def trim_search(stop=20e-9):
    """The tester's trim at 25 C, 1.8 V and 3.3 V of this process: two probes at code 31, a line, the nearest code."""
    powers = {}
    for code in PROBE_CODES:
        vectors = full_code_run(f"probe{code}", code, f"{stop:g}", nominal=True)
        powers[code] = carrier_dbm(vectors, stop)
    picked, predicted = trim.pick(PROBE_CODES[0], powers[PROBE_CODES[0]], PROBE_CODES[1], powers[PROBE_CODES[1]])

    # recorded sweeps step the pick by a code to show the margin either side, never in CI
    offset = int(os.environ.get("GAYDPA_TRIM_OFFSET", "0"))
    return min(max(picked + offset, 0), 15), predicted, powers


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(body):
    try:
        body()
    except (BenchError, MeasurementError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


# logic in d_cosim

FIRST_EDGE = 20e-9
EDGE = 100e-12


def edge_time(index):
    return FIRST_EDGE + index / CLOCK_HZ


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def stepped(levels, times):
    """A source that moves to each level at its time with a 100 ps edge."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return points


def logic(codes, clock_stop=None, reset_at=None):
    """Code register and decoder through d_cosim. Code k is presented half a period before rising edge k, which samples it."""
    period = 1 / CLOCK_HZ
    cosim = (ROOT / "benches" / "logic" / "cosim.spice").read_text().replace("$ROOT", str(ROOT))
    lines = cosim.splitlines() + ["", "* clock, reset and code through 50 ohm with 100 ps edges"]

    edges = len(codes) + 3 if clock_stop is None else clock_stop
    clock = [(0.0, "0")]
    for index in range(edges):
        rise = edge_time(index)
        clock += [(rise, "0"), (rise + EDGE, "{vdd}"), (rise + period / 2, "{vdd}"), (rise + period / 2 + EDGE, "0")]
    lines += [f"vclock clock_source 0 {pwl(clock)}", "rclock clock_source clk 50"]

    reset = [(0.0, "0"), (5e-9, "0"), (5e-9 + EDGE, "{vdd}")]
    if reset_at is not None:
        reset += [(reset_at, "{vdd}"), (reset_at + EDGE, "0")]
    lines += [f"vreset reset_source 0 {pwl(reset)}", "rreset reset_source rst_n 50"]

    times = [0.0] + [edge_time(index) - period / 2 for index in range(len(codes))]
    for bit in range(5):
        levels = ["0"] + ["{vdd}" if code >> bit & 1 else "0" for code in codes]
        lines += [f"vcode{bit} code_source{bit} 0 {pwl(stepped(levels, times))}", f"rcode{bit} code_source{bit} code{bit} 50"]

    therm = " ".join(f"therm{index}" for index in range(CELLS))
    lines += [f"xlogic clk rst_n code0 code1 code2 code3 code4 {therm} vdd 0 gaydpa_logic_cosim"]
    return lines


def bits_saved():
    return [f"v(xcore.bit{index})" for index in range(CELLS)]


def therm_count(vectors, vdd_volts):
    return measure.thermometer_count([vectors[f"v(xcore.bit{index})"] for index in range(CELLS)], vdd_volts / 2)

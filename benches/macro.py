import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gaydpa import MeasurementError, measure, trim, waveform  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CARRIER_HZ = 900e6
CLOCK_HZ = 45e6
CELLS = 31
PROBE_CODES = (4, 11)
PROBE_STOP = 20e-9
# decks name the kit under /opt/pdk, the machine's PDK_ROOT
KIT_ROOT = pathlib.Path("/opt/pdk")
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", KIT_ROOT))
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MIDDLE_TRIM = 8
NOMINAL = {"temp": 25, "vdd": 1.8, "vpa": 3.3}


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


# the blocks of the core, from their schematics where the configuration does not hand them over
SCHEMATICS = {"limiter": ["cells/limiter.spice"], "unit_array": ["cells/unit_array.spice", "cells/unit_cell.spice", "cells/unit_dummy.spice"],
              "cascode_bias": ["cells/cascode_bias.spice"], "level_shifter": ["cells/level_shifter.spice"],
              "output_match": ["cells/output_match.spice"], "sky130_fd_sc_hd__and2_2": [KIT_CELLS],
              "bit_delay": ["cells/bit_delay.spice"],
              "pin_receiver": ["cells/pin_receiver.spice"], "clock_receiver": ["cells/clock_receiver.spice"],
              "rail_regulator": ["cells/rail_regulator.spice"],
              "carrier_guard": ["cells/carrier_guard.spice"]}


def defined(text, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", text, re.I | re.M) is not None


def netlist_files():
    netlist = pathlib.Path(environment()["netlist"])
    text = netlist.read_text()
    files = [netlist]
    for name, paths in SCHEMATICS.items():
        files += [ROOT / path for path in paths if not defined(text, name) and ROOT / path not in files]
    return files


def core_files():
    return netlist_files() + [ROOT / "cells" / "gaydpa_core.spice"]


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


# decks of benches/

def expand(path):
    """A deck's lines with signoff's header and netlist in place of the by-hand ones, and whole paths.

    header.spice and cells.spice stand for $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Files under benches/ are
    inlined, so that a run can set their lines too. Other paths are taken from benches/, the working folder
    of a deck run by hand.
    """
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read deck {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() != ".include":
            lines.append(re.sub(r'(simulation=")([^"/][^"]*)"', lambda match: f'{match[1]}{whole(match[2])}"', line))
            continue
        if len(words) != 2:
            raise BenchError(f"{path.name}: cannot read {line!r}")
        name = words[1].strip("\"'")
        if pathlib.PurePath(name).name == "header.spice":
            lines.append(f'.include "{environment()["header"]}"')
        elif pathlib.PurePath(name).name == "cells.spice":
            lines += [f'.include "{file}"' for file in netlist_files()]
        elif whole(name).is_relative_to(BENCHES):
            lines += expand(whole(name))
        elif whole(name) == KIT_CELLS:
            lines.append(f'.include "{kit_library()}"')
        else:
            lines.append(f'.include "{whole(name)}"')
    return lines


def subcircuits(text):
    """Each .subckt of a netlist by its name in lower case, from its card to its .ends: the first of a name, which
    ngspice takes. A .subckt card without its .ends fails."""
    found = list(re.finditer(r"^[ \t]*\.subckt[ \t]+(\S+)[^\n]*\n.*?^[ \t]*\.ends\b[^\n]*\n?", text, re.I | re.M | re.S))
    if len(re.findall(r"^[ \t]*\.subckt\b", text, re.I | re.M)) != len(found):
        raise BenchError("a .subckt without its .ends")
    named = {}
    for match in found:
        named.setdefault(match[1].lower(), match[0])
    return named


def kit_library():
    """The kit's cell library for a deck that includes it whole, the logic's gates among them: where the run's
    netlist hands over a kit cell, extracted from the kit's layout, a copy in the run's folder with that
    definition in place of the library's."""
    try:
        handed = subcircuits(pathlib.Path(environment()["netlist"]).read_text())
    except BenchError as error:
        raise BenchError(f"{environment()['netlist']}: {error}") from None
    library = KIT_CELLS.read_text()
    ours = {name: text for name, text in subcircuits(library).items() if name in handed}
    if not ours:
        return KIT_CELLS
    for name, text in ours.items():
        library = library.replace(text, handed[name].rstrip("\n") + "\n")
    copy = pathlib.Path(environment()["dir"]) / "kit_cells.spice"
    copy.write_text(library)
    return copy


def whole(name):
    path = pathlib.Path(name)
    if path.is_relative_to(KIT_ROOT):
        return PDK_ROOT / path.relative_to(KIT_ROOT)
    return (BENCHES / path).resolve()


def deck(name, trim_code=None, sources=(), settings=None):
    """The lines of a run of benches/NAME: its trim code, stimulus sources and control variables set.

    Each source replaces the element of its name. Settings set the .control variables of their names,
    a list as an ngspice list.
    """
    lines = expand(BENCHES / name)
    if trim_code is not None:
        if not 0 <= trim_code <= 15:
            raise BenchError(f"trim code {trim_code} is outside 0 to 15")
        replace(lines, r"\.param\s+trim\s*=.*", f".param trim={trim_code}", name)
    for source in sources:
        element = source.split()[0]
        replace(lines, rf"{re.escape(element)}\s.*", source, name)
    for variable, value in (settings or {}).items():
        if isinstance(value, (list, tuple)):
            value = f"( {' '.join(value)} )"
        replace(lines, rf"set\s+{variable}\s*=.*", f"set {variable} = {value}", name)
    if any(re.match(r"xcore\s", line, re.I) for line in lines):
        bond_wires(lines, name)
    return lines


def replace(lines, pattern, text, name):
    """Put text in place of the one card that matches, with its continuation lines."""
    found = [index for index, line in enumerate(lines) if re.fullmatch(pattern, line, re.I | re.S)]
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} cards match {pattern!r}, not one")
    start = end = found[0]
    while end + 1 < len(lines) and lines[end + 1].startswith("+"):
        end += 1
    lines[start:end + 1] = text.split("\n")


def bond_wires(lines, name):
    """With GAYDPA_BOND (henries a wire, vss wires, drain wires), inductors of the bond wires between the die and
    the board on the core's vss and drain. Recorded runs only."""
    setting = os.environ.get("GAYDPA_BOND", "")
    if not setting:
        return
    try:
        henries, vss_wires, drain_wires = setting.split()
        henries, vss_wires, drain_wires = float(henries), int(vss_wires), int(drain_wires)
    except ValueError:
        raise BenchError(f"GAYDPA_BOND={setting!r} is not 'henries vss_wires drain_wires'") from None
    if henries <= 0 or vss_wires < 1 or drain_wires < 1:
        raise BenchError(f"GAYDPA_BOND={setting!r} needs a positive inductance and at least one wire each")
    therm = " ".join(f"therm{index}" for index in range(CELLS))
    replace(lines, r"xcore\s.*", f"xcore rf_in {therm} trim0 trim1 trim2 trim3 drain_die vpa vdd vdd_core vss_die gaydpa_core", name)
    load = next(index for index, line in enumerate(lines) if re.match(r"rload\s", line, re.I))
    lines[load + 1:load + 1] = ["* bond wires", f"lbond_vss vss_die 0 {henries / vss_wires:g}", f"lbond_drain drain_die drain {henries / drain_wires:g}"]


def ngspice_errors(log):
    """The lines of an ngspice log that fail a run. A singular matrix in the first attempt at the operating point
    is not one when a gmin or source stepping that follows it completes, since that is ngspice's own fallback."""
    lines = log.splitlines()
    recovered = max((index for index, line in enumerate(lines) if re.search(r"(gmin|source) stepping completed", line, re.I)), default=-1)
    errors = []
    for index, line in enumerate(lines):
        if re.match(r"\s*(error|fatal)\b", line, re.I) or "simulation interrupted" in line.lower() \
                or re.search(r"timestep too small|failed to load", line, re.I) \
                or (re.search(r"singular matrix", line, re.I) and index > recovered):
            errors.append(line)
    return errors


def simulate(name, lines, folder=None):
    """Run one deck in the bench folder and return its waveforms; any ngspice error fails the bench."""
    folder = pathlib.Path(folder or environment()["dir"])
    lines = list(lines)
    replace(lines, r"set\s+waveforms\s*=.*", f"set waveforms = {name}.txt", name)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    (folder / f"{name}.txt").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = ngspice_errors(log)
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {deck}: {(errors or ['exit ' + str(done.returncode)])[0].strip()}")
    return waveform.read_wrdata(folder / f"{name}.txt")


def devices(lines):
    """Kit MOSFETs of the core and the match under a run deck's instances, kit cells that the configuration does
    not hand over taken from the kit's library."""
    library = KIT_CELLS.read_text() if KIT_CELLS in core_files() else ""
    return measure.flatten(measure.first_definitions(core_text()), lines[1:], library)


def carrier_dbm(vectors, stop, cycles=10):
    amplitude = abs(measure.phasor(vectors["time"], vectors["v(out)"], CARRIER_HZ, stop, cycles))
    return measure.power_dbm(amplitude)


def probe_dbm(name, trim_code, stop=PROBE_STOP):
    """Carrier power at code 31 as the tester measures it, at 25 C, 1.8 V and 3.3 V of the corner's process."""
    vectors = simulate(name, deck("trim.sp", trim_code, settings={"stop": f"{stop:g}"}))
    return carrier_dbm(vectors, stop)


def trim_search(stop=PROBE_STOP):
    """The tester's trim at 25 C, 1.8 V and 3.3 V of this process: two probes at code 31, a line, the nearest code."""
    powers = {code: probe_dbm(f"probe{code}", code, stop) for code in PROBE_CODES}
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


# stimulus

FIRST_EDGE = 20e-9
EDGE = 100e-12
POINTS_A_LINE = 4


def edge_time(index):
    return FIRST_EDGE + index / CLOCK_HZ


def pwl_source(name, nodes, points):
    """A pwl source, four points a line."""
    words = [f"{time:.6g} {level}" for time, level in points]
    rows = [" ".join(words[start:start + POINTS_A_LINE]) for start in range(0, len(words), POINTS_A_LINE)]
    return "\n+ ".join([f"{name} {nodes} pwl({rows[0]}", *rows[1:]]) + ")"


def stepped(levels, times):
    """Points of a source that moves to each level at its time with a 100 ps edge."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return points


def phase_source(phase_steps):
    """The carrier's phase in radians, from (time, degrees) steps."""
    points = stepped([f"{degrees * 3.141592653589793 / 180:.6f}" for _, degrees in phase_steps], [time for time, _ in phase_steps])
    return pwl_source("vphase", "phase 0", points)


def gap_source(start, stop):
    """The carrier's envelope, off from start to stop."""
    return pwl_source("venvelope", "envelope 0", [(0.0, "1"), (start, "1"), (start + EDGE, "0"), (stop, "0"), (stop + EDGE, "1")])


def logic_sources(codes, clock_stop=None, reset_at=None):
    """Clock, reset and code for the logic. Code k is presented half a period before rising edge k, which samples it."""
    period = 1 / CLOCK_HZ
    edges = len(codes) + 3 if clock_stop is None else clock_stop
    clock = [(0.0, "0")]
    for index in range(edges):
        rise = edge_time(index)
        clock += [(rise, "0"), (rise + EDGE, "{vdd}"), (rise + period / 2, "{vdd}"), (rise + period / 2 + EDGE, "0")]
    sources = [pwl_source("vclock", "clock_source 0", clock)]

    reset = [(0.0, "0"), (5e-9, "0"), (5e-9 + EDGE, "{vdd}")]
    if reset_at is not None:
        reset += [(reset_at, "{vdd}"), (reset_at + EDGE, "0")]
    sources.append(pwl_source("vreset", "reset_source 0", reset))

    # recorded runs present each code a set time after the edge before its own, never CI
    delay = os.environ.get("GAYDPA_CODE_DELAY")
    if delay is None:
        times = [0.0] + [edge_time(index) - period / 2 for index in range(len(codes))]
    else:
        times = [0.0, edge_time(0) - period / 2] + [edge_time(index - 1) + float(delay) for index in range(1, len(codes))]
    for bit in range(5):
        levels = ["0"] + ["{vdd}" if code >> bit & 1 else "0" for code in codes]
        sources.append(pwl_source(f"vcode{bit}", f"code_source{bit} 0", stepped(levels, times)))
    return sources


def therm_count(vectors, vdd_volts):
    return measure.thermometer_count([vectors[f"v(xcore.bit{index})"] for index in range(CELLS)], vdd_volts / 2)

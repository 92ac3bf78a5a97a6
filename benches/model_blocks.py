import math
import pathlib
import re
import subprocess

import numpy as np

import macro
from gaydpa import evm, extracted, measure, model

# the cell fixture's groups, as benches/model_sites.sp holds them: (vg2 parameter, switching sites)
FIXTURE_GROUPS = (("vg2_pick", 12), ("vg2_pick", 31), ("vg2_low", 31), ("vg2_high", 31))
FIXTURE_STOP = 10e-9
FIXTURE_CYCLES = 6
LIMITER_STOP = 100e-9
# a site inside the array, away from the dummy ring
SITE = 9
UNIT_CELL = macro.ROOT / "cells" / "unit_cell.spice"
MODEL = macro.ROOT / "model"
# the cells follow a code two clock edges after the front end launches it, and the carrier's phase at once
LATENCY = 2
EVM_SYMBOLS = 300
EVM_SEED = 7
VALUE = re.compile(r"^value (\w+) (\S+) (\S+)\s*$")


def unit_site():
    """The site that the fixture repeats, written to the run folder, and the carrier's wiring that the sites leave
    out: one site cut from the extracted array, or the schematic cell with no wiring where the array is a schematic."""
    text = pathlib.Path(macro.environment()["netlist"]).read_text()
    path = pathlib.Path(macro.environment()["dir"]) / "unit_site.spice"
    if macro.array_extracted():
        path.write_text(extracted.one_site(text, SITE))
        return path, extracted.wiring(text, "carrier")
    lines = [] if macro.defined(text, "unit_cell") else [f'.include "{UNIT_CELL}"']
    path.write_text("\n".join(lines + [".subckt unit_site carrier bit drain vg2 vdd vss", "xcell carrier bit drain vg2 vdd vss unit_cell",
                                       ".ends unit_site"]) + "\n")
    return path, 0.0


def model_deck(name, parameters=None, site=None, settings=None):
    """A model deck of benches/ with its .param values set and the run's own unit site included."""
    lines = macro.deck(name, settings=settings)
    for parameter, value in (parameters or {}).items():
        macro.replace(lines, rf"\.param\s+{parameter}\s*=.*", f".param {parameter}={value:.9g}", name)
    if site is not None:
        macro.replace(lines, r'\.include\s+"?[^"]*unit_site\.spice"?', f'.include "{site}"', name)
    return lines


def fixture_layout():
    """Drain levels and switching sites of each fixture group, read from the generated sites."""
    text = (macro.BENCHES / "model_sites.sp").read_text()
    levels = [float(value) for value in re.findall(r"^vdrain0_\d+ drain0_\d+ 0 ([0-9.]+)$", text, re.M)]
    groups = []
    for group in range(len(FIXTURE_GROUPS)):
        vg2 = re.search(rf"^vvg2_{group} vg2_{group} 0 {{(\w+)}}$", text, re.M)
        switching = len(re.findall(rf"^xcell{group}_\d+ carrier{group} bit_high{group} ", text, re.M))
        groups.append((vg2[1] if vg2 else None, switching))
    if tuple(groups) != FIXTURE_GROUPS or len(levels) < 2 or levels != sorted(levels):
        raise macro.BenchError(f"benches/model_sites.sp holds groups {groups} and levels {levels}: run make netlists")
    return levels


def simulate_values(name, lines, expected):
    """Run a deck whose control block echoes 'value NAME RE IM' lines; every expected name must come back."""
    folder = pathlib.Path(macro.environment()["dir"])
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or macro.ngspice_errors(log):
        raise macro.BenchError(f"ngspice failed in {folder / name}.sp")
    values = {}
    for line in log.splitlines():
        found = VALUE.match(line)
        if found:
            try:
                values[found[1]] = complex(float(found[2]), float(found[3]))
            except ValueError:
                raise macro.BenchError(f"unreadable value line in {name}.log: {line!r}") from None
    missing = [key for key in expected if key not in values]
    if missing:
        raise macro.BenchError(f"{name}.log gives no {', '.join(missing)}")
    return values


def vg2_per_trim():
    """vg2 at every trim code from the bias block alone at the corner, one operating point a code."""
    values = simulate_values("model_vg2", model_deck("model_vg2.sp"), [f"vg2_{code}" for code in range(16)])
    table = [values[f"vg2_{code}"].real for code in range(16)]
    if not all(0.5 < value < 3.6 for value in table):
        raise macro.BenchError(f"vg2 per trim out of range: {table}")
    return table


def passives(vg2, site):
    """The match's impedance at the drain and its transfer to the load at 900 MHz, the array's admittance with
    every cell off and one site's, small signal about vpa, and the match's dc resistance."""
    lines = model_deck("model_passives.sp", {"vg2_bias": vg2}, site)
    return simulate_values("model_passives", lines, ["r_dc", "z_drain", "h_out", "y_array", "y_cell_off"])


def limiter_bias(vg2, site, wiring):
    """The limiter's input bias with the carrier on, settled: the self-biased stage's rectified swing moves it over
    tens of nanoseconds, so the fixture starts from it rather than from the operating point without a carrier."""
    node = "v(xdrive.xlimiter.xinput.gate)"
    lines = model_deck("model_limiter.sp", {"vg2_pick": vg2, "carrier_wiring": wiring}, site,
                       settings={"stop": f"{LIMITER_STOP:g}", "saved": [node]})
    vectors = macro.simulate("model_limiter", lines)
    looks = [measure.mean_over(vectors["time"], vectors[node], LIMITER_STOP * share, FIXTURE_CYCLES / macro.CARRIER_HZ) for share in (0.5, 0.75, 1.0)]

    if model.drift_left(looks) > 1e-3:
        raise macro.BenchError(f"the limiter's bias is still moving: {looks[0]:.4f}, {looks[1]:.4f} and {looks[2]:.4f} V")
    return looks[-1]


def cell_tables(vg2_pick, vg2_low, vg2_high, site, wiring):
    """A site's drain current over one carrier cycle at each drain level, for each fixture group."""
    levels = fixture_layout()
    saved = [f"i(vdrain{group}_{index})" for group in range(len(FIXTURE_GROUPS)) for index in range(len(levels))]
    parameters = {"vg2_pick": vg2_pick, "vg2_low": vg2_low, "vg2_high": vg2_high, "carrier_wiring": wiring, "limiter_bias": limiter_bias(vg2_pick, site, wiring)}
    lines = model_deck("model_cell.sp", parameters, site, settings={"stop": f"{FIXTURE_STOP:g}", "saved": saved})
    vectors = macro.simulate("model_cell", lines)

    # a source's current is positive into its plus node, so the cell's drain current is its negative
    tables = [[-model.fold(vectors["time"], vectors[f"i(vdrain{group}_{index})"], macro.CARRIER_HZ, FIXTURE_STOP, FIXTURE_CYCLES)
               for index in range(len(levels))] for group in range(len(FIXTURE_GROUPS))]
    return levels, tables, FIXTURE_STOP - FIXTURE_CYCLES / macro.CARRIER_HZ


def parameters(trim_code, supplies):
    """The model's parameters at this corner from its block benches, written to model.par in the run folder."""
    vg2 = vg2_per_trim()
    site, wiring = unit_site()
    blocks = passives(vg2[trim_code], site)
    match = model.match_elements(blocks["z_drain"], blocks["h_out"], macro.CARRIER_HZ)
    omega = 2 * math.pi * macro.CARRIER_HZ
    # the array's wiring and off sites load the drain alike at every code, since an on site's drain is behind its ballast
    scalars = {"vpa": supplies["vpa"], "carrier_hz": macro.CARRIER_HZ, **match, "load_resistance": 50.0,
               "drain_capacitance": blocks["y_array"].imag / omega, "drain_conductance": blocks["y_array"].real}

    # the rail's load at the pick's vg2, and vg2 at full code across the trim range
    levels, tables, origin = cell_tables(vg2[trim_code], vg2[0], vg2[15], site, wiring)
    rail = [(switching, table) for (_, switching), table in zip(FIXTURE_GROUPS[:2], tables[:2])]
    trims = {vg2[trim_code]: tables[1], vg2[0]: tables[2], vg2[15]: tables[3]}
    path = pathlib.Path(macro.environment()["dir"]) / "model.par"
    path.write_text(model.parameter_text(scalars, vg2, levels, origin, rail, vg2[trim_code], sorted(trims.items())))
    return scalars, vg2


def run_model(lines):
    """The SystemVerilog model through Icarus on stimulus lines (code, trim, carrier phase), one a clock cycle."""
    folder = pathlib.Path(macro.environment()["dir"])
    (folder / "stimulus.txt").write_text("".join(f"{code} {trim} {phase:.6f}\n" for code, trim, phase in lines))
    (folder / "results.txt").unlink(missing_ok=True)
    sources = [str(MODEL / "gaydpa_model.sv"), str(MODEL / "model_tb.sv")]
    for command in (["iverilog", "-g2012", "-o", "model.vvp", *sources],
                    ["vvp", "-n", "model.vvp", "+stimulus=stimulus.txt", "+results=results.txt"]):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / "model.log").open("a").write(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"\b(error|fatal)\b", done.stdout + done.stderr, re.I):
            raise macro.BenchError(f"the model failed in {folder}: {(done.stdout + done.stderr).strip()[-300:]}")
    if not (folder / "results.txt").exists():
        raise macro.BenchError("the model wrote no results")
    return model.read_results((folder / "results.txt").read_text(), len(lines))


def staircase(trim_code, supplies):
    """The model's amplitude and phase at every code at the corner's pick, its parameters from this corner's blocks."""
    parameters(trim_code, supplies)
    results = run_model([(code, trim_code, 0.0) for code in range(32)] + [(31, trim_code, 0.0)] * LATENCY)
    return [results[code + LATENCY][0] for code in range(32)], [results[code + LATENCY][1] for code in range(32)]


def through_model(trim_code, lookup, wanted):
    """An envelope through the model as codes and carrier phases, the phase delayed by the latency so that it meets
    its code at the drain; the output's complex envelope, one sample a clock period."""
    codes, carrier = evm.polar(wanted, lookup)
    stream = [(int(code), trim_code, float(carrier[index - LATENCY]) if index >= LATENCY else 0.0) for index, code in enumerate(codes)]
    stream += [(0, trim_code, float(carrier[index])) for index in range(len(codes) - LATENCY, len(codes))]
    output = run_model(stream)[LATENCY:]
    return np.array([amplitude * np.exp(1j * np.radians(phase)) for amplitude, phase in output])


def evm_after_predistortion(trim_code, amplitudes, phases):
    """EVM of the 16-QAM signal through the model, with lookup tables from the model's own codes."""
    points = evm.symbols(EVM_SYMBOLS, EVM_SEED)
    received = through_model(trim_code, evm.predistortion(amplitudes, phases), evm.envelope(points))
    return evm.evm_pct(received, points)

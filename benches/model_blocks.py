import math
import pathlib
import re
import subprocess

import numpy as np

import macro
from gaydpa import evm, extracted, measure, model

# drain levels of the cell tables, close where the switches conduct
LEVELS = (0.0, 0.15, 0.3, 0.5, 0.75, 1.0, 1.4, 2.0, 3.0, 4.5, 6.0, 7.5)
SITES = 32
# switching sites of the rail's tables: the least that holds the levels, and full code
RAIL_SWITCHING = (12, 31)
FIXTURE_STOP = 10e-9
FIXTURE_CYCLES = 6
LIMITER_SETTLE = 100e-9
# a site inside the array, away from the dummy ring
SITE = 9
UNIT_CELL = macro.ROOT / "cells" / "unit_cell.spice"
FIXTURE = macro.ROOT / "benches" / "model_cell.sp"
BLOCKS = macro.ROOT / "benches" / "model_blocks.sp"
MODEL = macro.ROOT / "model"
# the cells follow a code two clock edges after the front end launches it, and the carrier's phase at once
LATENCY = 2
EVM_SYMBOLS = 300
EVM_SEED = 7
VALUE = re.compile(r"^value (\w+) (\S+) (\S+)\s*$")


def preamble(title, core_cells=True):
    """A deck's title, signoff's header with the corner's .temp and supplies, and the cells."""
    lines = [title, f'.include "{macro.environment()["header"]}"']
    return lines + ([f'.include "{path}"' for path in macro.netlist_files()] if core_cells else [])


def control(stop, saved, name, step="20p"):
    vectors = " ".join(saved)
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"set waveforms = {name}.txt",
            f"save {vectors}", f"tran 2p {stop} 0 {step}", f"wrdata $waveforms {vectors}", "quit", ".endc", ".end"]


def site_lines():
    """The unit site that the fixture repeats, with the carrier's wiring that the sites leave out: one site cut
    from the extracted array, or the schematic cell with no wiring where the array is a schematic."""
    text = pathlib.Path(macro.environment()["netlist"]).read_text()
    if macro.array_extracted():
        path = pathlib.Path(macro.environment()["dir"]) / "unit_site.spice"
        path.write_text(extracted.one_site(text, SITE))
        return [f'.include "{path}"', f".param carrier_wiring={extracted.wiring(text, 'carrier'):.6g}"]
    lines = [] if macro.defined(text, "unit_cell") else [f'.include "{UNIT_CELL}"']
    return lines + [".subckt unit_site carrier bit drain vg2 vdd vss", "xcell carrier bit drain vg2 vdd vss unit_cell",
                    ".ends unit_site", ".param carrier_wiring=0"]


def simulate_values(name, lines, expected):
    """Run a deck whose control block echoes 'value NAME RE IM' lines; every expected name must come back."""
    folder = pathlib.Path(macro.environment()["dir"])
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*(error|fatal)\b|singular matrix|timestep too small", log, re.I | re.M):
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


def vg2_per_trim(vdd):
    """vg2 at every trim code from the bias block alone at the corner, one operating point a code."""
    lines = preamble("vg2 at each trim code", core_cells=True) + ["vvdd vdd 0 {vdd}", "vvpa vpa 0 {vpa}"]
    for bit in range(4):
        lines += [f"vtrim{bit} trim_source{bit} 0 0", f"rtrim{bit} trim_source{bit} trim{bit} 1k"]
    lines += ["xbias trim0 trim1 trim2 trim3 vg2 vpa vdd 0 cascode_bias", ".control", "set num_threads=1"]
    for code in range(16):
        lines += [f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        lines += ["op", f'echo "value vg2_{code} $&v(vg2) 0"']
    values = simulate_values("vg2", lines + ["quit", ".endc", ".end"], [f"vg2_{code}" for code in range(16)])
    table = [values[f"vg2_{code}"].real for code in range(16)]
    if not all(0.5 < value < 3.6 for value in table):
        raise macro.BenchError(f"vg2 per trim out of range: {table}")
    return table


def passives(vg2):
    """The match's impedance at the drain and its transfer to the load at 900 MHz, the array's admittance with
    every cell off and one schematic cell's, small signal about vpa, and the match's dc resistance."""
    lines = preamble("match and array at 900 MHz", core_cells=True) + site_lines() + [f".param vg2_bias={vg2:.6f}"]
    lines += BLOCKS.read_text().splitlines()
    return simulate_values("blocks", lines, ["r_dc", "z_drain", "h_out", "y_array", "y_cell_off"])


def limiter_bias():
    """The limiter's input bias with the carrier on, settled: the self-biased stage's rectified swing moves it over
    tens of nanoseconds, so the fixture starts from it rather than from the operating point without a carrier."""
    lines = preamble("limiter settling", core_cells=True) + [".param carrier_wiring=0"] + FIXTURE.read_text().splitlines()
    lines += ["xdrive rf_source carrier bit_high vdd_core vdd 0 carrier_drive", "* about the nand inputs of 32 sites", "cload carrier 0 0.6p"]
    node = "v(xdrive.xlimiter.xinput.gate)"
    vectors = macro.simulate("limiter", lines + control(f"{LIMITER_SETTLE:g}", [node], "limiter", step="50p"))
    settled = measure.mean_over(vectors["time"], vectors[node], LIMITER_SETTLE, FIXTURE_CYCLES / macro.CARRIER_HZ)
    earlier = measure.mean_over(vectors["time"], vectors[node], LIMITER_SETTLE / 2, FIXTURE_CYCLES / macro.CARRIER_HZ)
    if abs(settled - earlier) > 2e-3:
        raise macro.BenchError(f"the limiter's bias is still moving: {earlier:.4f} V then {settled:.4f} V")
    return settled


def cell_tables(groups):
    """A cell's drain current over one carrier cycle at each drain level, for each group's vg2 and count of
    switching sites. The level sites always switch, further sites switch with their drains at vpa to load the
    core rail as that code does, and the rest stay off, so each limiter sees the array's carrier load."""
    bias = limiter_bias()
    lines = preamble("unit cells at dc drain levels", core_cells=True) + site_lines() + FIXTURE.read_text().splitlines()
    saved = []
    for group, (vg2, switching) in enumerate(groups):
        if not len(LEVELS) <= switching <= macro.CELLS:
            raise macro.BenchError(f"a group needs {len(LEVELS)} to {macro.CELLS} switching sites, not {switching}")
        lines += ["", f"* group {group}, {switching} sites switching", f".ic v(xdrive{group}.xlimiter.xinput.gate)={bias:.6f}", f"vvg2_{group} vg2_{group} 0 {vg2:.6f}",
                  f"xdrive{group} rf_source carrier{group} bit_high{group} vdd_core{group} vdd 0 carrier_drive"]
        for site in range(SITES):
            name = f"{group}_{site}"
            level = f"{LEVELS[site]:g}" if site < len(LEVELS) else "{vpa}"
            lines += [f"xcell{name} carrier{group} {f'bit_high{group}' if site < switching else '0'} drain{name} vg2_{group} vdd_core{group} 0 unit_site",
                      f"vdrain{name} drain{name} 0 {level}"]
        saved += [f"i(vdrain{group}_{site})" for site in range(len(LEVELS))]
    vectors = macro.simulate("cells", lines + control(f"{FIXTURE_STOP:g}", saved, "cells"))

    # a source's current is positive into its plus node, so the cell's drain current is its negative
    tables = [[-model.fold(vectors["time"], vectors[f"i(vdrain{group}_{site})"], macro.CARRIER_HZ, FIXTURE_STOP, FIXTURE_CYCLES)
               for site in range(len(LEVELS))] for group in range(len(groups))]
    return tables, FIXTURE_STOP - FIXTURE_CYCLES / macro.CARRIER_HZ


def parameters(trim_code, supplies):
    """The model's parameters at this corner from its block benches, written to model.par in the run folder."""
    vg2 = vg2_per_trim(supplies["vdd"])
    blocks = passives(vg2[trim_code])
    match = model.match_elements(blocks["z_drain"], blocks["h_out"], macro.CARRIER_HZ)
    omega = 2 * math.pi * macro.CARRIER_HZ
    # the array's wiring and off sites load the drain alike at every code, since an on site's drain is behind its ballast
    scalars = {"vpa": supplies["vpa"], "carrier_hz": macro.CARRIER_HZ, **match, "load_resistance": 50.0,
               "drain_capacitance": blocks["y_array"].imag / omega, "drain_conductance": blocks["y_array"].real}

    # the rail's load at the pick's vg2, and vg2 at full code across the trim range
    rail = [(vg2[trim_code], switching) for switching in RAIL_SWITCHING]
    trims = [(vg2[code], macro.CELLS) for code in sorted({0, trim_code, 15}) if code != trim_code]
    tables, origin = cell_tables(rail + trims)
    full = tables[len(rail) - 1]
    trim_tables = sorted([(vg2[trim_code], full)] + [(value, table) for (value, _), table in zip(trims, tables[len(rail):])])
    path = pathlib.Path(macro.environment()["dir"]) / "model.par"
    path.write_text(model.parameter_text(scalars, vg2, LEVELS, origin, list(zip(RAIL_SWITCHING, tables)), vg2[trim_code], trim_tables))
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


def staircase_and_evm(trim_code, supplies, transistor_amplitudes):
    """The model at the corner's pick: its amplitude per code against the transistors' over codes 8 to 31, and the
    EVM of a 16-QAM signal through it after lookup-table predistortion, whose tables come from a first run."""
    parameters(trim_code, supplies)
    staircase = [(code, trim_code, 0.0) for code in range(32)] + [(31, trim_code, 0.0)] * LATENCY
    points = evm.symbols(EVM_SYMBOLS, EVM_SEED)
    wanted = evm.envelope(points)

    # the carrier's phase is delayed by the latency so that it meets its code at the drain
    results = run_model(staircase)
    amplitudes = [results[code + LATENCY][0] for code in range(32)]
    phases = [results[code + LATENCY][1] for code in range(32)]
    codes, carrier = evm.polar(wanted, evm.predistortion(amplitudes, phases))
    stream = [(int(code), trim_code, float(carrier[index - LATENCY]) if index >= LATENCY else 0.0) for index, code in enumerate(codes)]
    stream += [(0, trim_code, float(carrier[index])) for index in range(len(codes) - LATENCY, len(codes))]
    output = run_model(stream)
    received = [amplitude * np.exp(1j * np.radians(phase)) for amplitude, phase in output[LATENCY:]]

    error = model.error_db(amplitudes, transistor_amplitudes, range(8, 32))
    return {"model_error_db": error, "evm_pct": evm.evm_pct(received, points)}, amplitudes, phases

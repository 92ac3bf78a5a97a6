#!/usr/bin/env python3
import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gaydpa import MeasurementError, trim  # noqa: E402

CODES = range(32)
TRIM_CODES = range(16)
CODE_CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold")
TRIM_CORNERS = {"typical": "tt", "slow_cold": "ss", "fast_cold": "ff"}
PROBE_CODES = (4, 11)
TRIM_WINDOW = (15.5, 16.5)

CODE_LINE = re.compile(r"code (\d+): (\S+) dBm (\S+) deg(?: (\S+) %)?")
TRIM_LINE = re.compile(r"pout_trim(\d+)_dbm = (\S+)")
MODEL_LINE = re.compile(r"model code (\d+): (\S+) dBm (\S+) deg")

# 640 by 400 pixels
SIZE = (6.4, 4.0)
DPI = 100
COLORS = {"typical": "tab:blue", "slow_cold": "tab:purple", "slow_hot": "tab:red", "fast_cold": "tab:green"}


class PlotInputError(RuntimeError):
    pass


def bench_lines(path, bench, corner):
    """The bench's printed lines, from a log or from the command.log of a signoff sim run folder."""
    path = pathlib.Path(path)
    if path.is_dir():
        path = path / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise PlotInputError(f"{path} is missing")
    return path, path.read_text().splitlines()


def number(text, what, source, line_number):
    try:
        value = float(text)
    except ValueError:
        raise PlotInputError(f"{source}:{line_number}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotInputError(f"{source}:{line_number}: {what} {text!r} is not finite")
    return value


def parse_codes(lines, source):
    """Power in dBm, phase in degrees and drain efficiency in % (None at code 0) for codes 0 to 31."""
    found = {}
    for line_number, line in enumerate(lines, 1):
        line = line.strip()
        if not re.match(r"code\b", line):
            continue
        match = CODE_LINE.fullmatch(line)
        if not match:
            raise PlotInputError(f"{source}:{line_number}: cannot parse {line!r}")
        code = int(match[1])
        if code not in CODES:
            raise PlotInputError(f"{source}:{line_number}: code {code} is outside 0 to 31")
        if code in found:
            raise PlotInputError(f"{source}:{line_number}: code {code} is printed twice")
        if code > 0 and match[4] is None:
            raise PlotInputError(f"{source}:{line_number}: code {code} has no drain efficiency")
        efficiency = None if match[4] is None else number(match[4], "efficiency", source, line_number)
        found[code] = (number(match[2], "power", source, line_number), number(match[3], "phase", source, line_number), efficiency)

    missing = [code for code in CODES if code not in found]
    if missing:
        raise PlotInputError(f"{source}: no line for code {', '.join(map(str, missing))}")
    return [found[code] for code in CODES]


def parse_trim_curve(lines, source):
    """Full-code power in dBm at trim codes 0 to 15."""
    found = {}
    for line_number, line in enumerate(lines, 1):
        line = line.strip()
        if not line.startswith("pout_trim"):
            continue
        match = TRIM_LINE.fullmatch(line)
        if not match:
            raise PlotInputError(f"{source}:{line_number}: cannot parse {line!r}")
        code = int(match[1])
        if code not in TRIM_CODES:
            raise PlotInputError(f"{source}:{line_number}: trim code {code} is outside 0 to 15")
        if code in found:
            raise PlotInputError(f"{source}:{line_number}: trim code {code} is printed twice")
        found[code] = number(match[2], "power", source, line_number)

    missing = [code for code in TRIM_CODES if code not in found]
    if missing:
        raise PlotInputError(f"{source}: no line for trim code {', '.join(map(str, missing))}")
    return [found[code] for code in TRIM_CODES]


def parse_model(lines, source):
    """The model's power in dBm at codes 1 to 31, or None where the run printed no model line."""
    found = {}
    for line_number, line in enumerate(lines, 1):
        line = line.strip()
        if not line.startswith("model code"):
            continue
        match = MODEL_LINE.fullmatch(line)
        if not match:
            raise PlotInputError(f"{source}:{line_number}: cannot parse {line!r}")
        code = int(match[1])
        if code not in CODES or code == 0 or code in found:
            raise PlotInputError(f"{source}:{line_number}: model code {code} is outside 1 to 31 or printed twice")
        found[code] = number(match[2], "model power", source, line_number)
    if not found:
        return None
    missing = [code for code in CODES if code > 0 and code not in found]
    if missing:
        raise PlotInputError(f"{source}: no model line for code {', '.join(map(str, missing))}")
    return [found[code] for code in CODES if code > 0]


def read_codes(path, corner):
    source, lines = bench_lines(path, "codes", corner)
    return parse_codes(lines, source)


def read_model(path, corner):
    source, lines = bench_lines(path, "codes", corner)
    return parse_model(lines, source)


def read_spectrum(path):
    """Offset from the carrier in Hz and level in dB, from a spectrum file of the model_records bench."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotInputError(f"{path} is missing")
    rows = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise PlotInputError(f"{path}:{line_number}: cannot parse {line!r}")
        rows.append((number(fields[0], "offset", path, line_number), number(fields[1], "level", path, line_number)))
    if len(rows) < 100:
        raise PlotInputError(f"{path}: only {len(rows)} spectrum points")
    return rows


def read_trim_curve(path, corner):
    source, lines = bench_lines(path, "trim_curve", corner)
    return parse_trim_curve(lines, source)


def relative_phase(phases, reference):
    return [(phase - reference + 180) % 360 - 180 for phase in phases]


def figure(pyplot, xlabel, ylabel):
    fig, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    return path


def plot(codes, trim_curves, out, models=None, spectra=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = []
    active = [code for code in CODES if code > 0]

    # power against code
    fig, axes = figure(pyplot, "amplitude code", "output power (dBm)")
    for corner, rows in codes.items():
        axes.plot(active, [rows[code][0] for code in active], ".-", color=COLORS[corner], label=corner)
    for corner, powers in (models or {}).items():
        if powers is not None:
            axes.plot(active, powers, "--", color=COLORS[corner], linewidth=0.9, label=f"{corner}, model")
    axes.set_xlim(0, 32)
    axes.legend(fontsize="small")
    written.append(save(fig, out / "power_vs_code.png"))

    # phase against code, from code 31's phase at each corner
    fig, axes = figure(pyplot, "amplitude code", "phase from code 31 (deg)")
    for corner, rows in codes.items():
        phases = relative_phase([rows[code][1] for code in active], rows[31][1])
        axes.plot(active, phases, ".-", color=COLORS[corner], label=corner)
    axes.axvspan(0, 3.5, color="0.9", zorder=0)
    axes.set_xlim(0, 32)
    axes.legend()
    written.append(save(fig, out / "phase_vs_code.png"))

    # drain efficiency against output power
    fig, axes = figure(pyplot, "output power (dBm)", "drain efficiency (%)")
    for corner, rows in codes.items():
        axes.plot([rows[code][0] for code in active], [rows[code][2] for code in active], ".-", color=COLORS[corner], label=corner)
    axes.legend()
    written.append(save(fig, out / "efficiency_vs_power.png"))

    # power against trim code, with the tester's line through the probes
    fig, axes = figure(pyplot, "trim code", "full-code output power (dBm)")
    axes.axhspan(*TRIM_WINDOW, color="0.9", zorder=0)
    for corner, powers in trim_curves.items():
        label = f"{TRIM_CORNERS[corner]} ({corner})"
        axes.plot(list(TRIM_CODES), powers, ".-", color=COLORS[corner], label=label)
        first, second = PROBE_CODES
        try:
            picked, _ = trim.pick(first, powers[first], second, powers[second])
        except MeasurementError as error:
            raise PlotInputError(f"the trim line of {corner} has no pick: {error}") from None
        slope = (powers[second] - powers[first]) / (second - first)
        axes.plot(list(TRIM_CODES), [powers[first] + slope * (code - first) for code in TRIM_CODES], "--", color=COLORS[corner], linewidth=0.8)
        axes.plot([picked], [powers[picked]], "o", color=COLORS[corner], markerfacecolor="none", markersize=8)
    axes.set_xlim(-0.5, 15.5)
    axes.legend()
    written.append(save(fig, out / "power_vs_trim.png"))

    # the model's 16-QAM spectrum with and without predistortion
    if spectra:
        fig, axes = figure(pyplot, "offset from the carrier (MHz)", "level (dB from the peak bin)")
        for name, rows in spectra.items():
            axes.plot([offset / 1e6 for offset, _ in rows], [level for _, level in rows], linewidth=0.7, label=name)
        axes.set_xlim(-25, 25)
        axes.set_ylim(-90, 5)
        axes.legend()
        written.append(save(fig, out / "model_spectrum.png"))

    for fig_number in pyplot.get_fignums():
        pyplot.close(fig_number)
    return written


def corner_paths(pairs, corners, option):
    paths = {}
    for pair in pairs:
        corner, separator, path = pair.partition("=")
        if not separator or corner not in corners:
            raise PlotInputError(f"{option} takes CORNER=PATH with a corner among {', '.join(corners)}, got {pair!r}")
        paths[corner] = path
    missing = [corner for corner in corners if corner not in paths]
    if missing:
        raise PlotInputError(f"{option} is missing for {', '.join(missing)}")
    return {corner: paths[corner] for corner in corners}


def main(arguments):
    parser = argparse.ArgumentParser(description="the datasheet's plots from the benches' printed output")
    parser.add_argument("--codes", action="append", default=[], metavar="CORNER=PATH",
                        help="codes bench output: its command.log, or the signoff sim run folder")
    parser.add_argument("--trim", action="append", default=[], metavar="CORNER=PATH",
                        help="trim_curve bench output: its command.log, or the signoff sim run folder")
    parser.add_argument("--spectrum", metavar="FOLDER",
                        help="run folder of the model_records bench, whose spectrum files are plotted")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args(arguments)
    try:
        codes = {corner: read_codes(path, corner) for corner, path in corner_paths(options.codes, CODE_CORNERS, "--codes").items()}
        curves = {corner: read_trim_curve(path, corner) for corner, path in corner_paths(options.trim, tuple(TRIM_CORNERS), "--trim").items()}
        models = {corner: read_model(path, corner) for corner, path in corner_paths(options.codes, CODE_CORNERS, "--codes").items()}
        spectra = None
        if options.spectrum:
            spectra = {name: read_spectrum(pathlib.Path(options.spectrum) / f"spectrum_{key}.txt")
                       for name, key in (("without predistortion", "plain"), ("with predistortion", "corrected"))}
        written = plot(codes, curves, pathlib.Path(options.out), models, spectra)
    except PlotInputError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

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


def read_codes(path, corner):
    source, lines = bench_lines(path, "codes", corner)
    return parse_codes(lines, source)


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


def plot(codes, trim_curves, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = []
    active = [code for code in CODES if code > 0]

    # power against code
    fig, axes = figure(pyplot, "amplitude code", "output power (dBm)")
    for corner, rows in codes.items():
        axes.plot(active, [rows[code][0] for code in active], ".-", color=COLORS[corner], label=corner)
    axes.set_xlim(0, 32)
    axes.legend()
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
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args(arguments)
    try:
        codes = {corner: read_codes(path, corner) for corner, path in corner_paths(options.codes, CODE_CORNERS, "--codes").items()}
        curves = {corner: read_trim_curve(path, corner) for corner, path in corner_paths(options.trim, tuple(TRIM_CORNERS), "--trim").items()}
        written = plot(codes, curves, pathlib.Path(options.out))
    except PlotInputError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

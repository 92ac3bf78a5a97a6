import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gaydpa import MeasurementError, measure, waveform  # noqa: E402

RAMP = 1e-6
CARRIER_HZ = 900e6


def loop(folder):
    vectors = waveform.read_wrdata(folder / "loop_gain.txt", scale="frequency")
    margin, crossing = measure.phase_margin(vectors["frequency"], vectors["loop_re"] + 1j * vectors["loop_im"])
    return {"phase_margin_deg": margin, "loop_ugf_mhz": crossing / 1e6}


def rail_loop(folder):
    """The regulator's margin at its lightest and heaviest load, and the worse of the two."""
    figures = {}
    for load in ("light", "heavy"):
        vectors = waveform.read_wrdata(folder / f"rail_{load}.txt", scale="frequency")
        margin, crossing = measure.phase_margin(vectors["frequency"], vectors["loop_re"] + 1j * vectors["loop_im"])
        figures[f"{load}_margin_deg"] = margin
        figures[f"{load}_ugf_mhz"] = crossing / 1e6
    return {"phase_margin_deg": min(figures["light_margin_deg"], figures["heavy_margin_deg"]), **figures}


def startup(folder):
    bias = waveform.read_wrdata(folder / "vg2.txt")
    limiter = waveform.read_wrdata(folder / "carrier.txt")
    vg2 = measure.settle_time(bias["time"], bias["v(xcore.vg2)"], RAMP)
    rail = measure.settle_time(bias["time"], bias["v(vdd_core)"], RAMP)

    # the carrier swings on the core rail, so its thresholds follow the rail's settled level
    level = float(bias["v(vdd_core)"][-1])
    toggling = measure.toggle_time(limiter["time"], limiter["v(xcore.carrier)"], 0.1 * level, 0.9 * level, RAMP, 1 / CARRIER_HZ)
    return {"vg2_settle_us": vg2 * 1e6, "rail_settle_us": rail * 1e6, "rail_v": level, "limiter_settle_us": toggling * 1e6,
            "settle_us": max(vg2, rail, toggling) * 1e6}


def main(kind):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = {"loop": loop, "rail_loop": rail_loop, "startup": startup}[kind](folder)
    except (MeasurementError, KeyError, OSError) as error:
        print(f"post failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))

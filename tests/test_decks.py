import importlib
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

import macro  # noqa: E402

CELLS = ["limiter", "unit_array", "cascode_bias", "level_shifter", "output_match", "sky130_fd_sc_hd__and2_2", "bit_delay", "pin_receiver", "clock_receiver", "rail_regulator", "carrier_guard"]


class Captured(Exception):
    pass


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """A bench's environment with a netlist that defines every cell, the unit array as extracted."""
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".temp 25\n.param vdd=1.8\n.param vpa=3.3\n")
    netlist.write_text("".join(f".subckt {name} a b\n.ends\n" for name in CELLS))
    for name, value in {"header": header, "netlist": netlist, "dir": tmp_path, "corner": "typical", "process": "tt",
                        "vdd": "1.8", "vpa": "3.3", "temp": "25"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(value))
    monkeypatch.delenv("GAYDPA_BOND", raising=False)
    monkeypatch.delenv("GAYDPA_FULLCODE_STOP", raising=False)
    monkeypatch.delenv("GAYDPA_CODE_DELAY", raising=False)
    monkeypatch.delenv("GAYDPA_TRIM_OFFSET", raising=False)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    return tmp_path


def first_run(monkeypatch, bench, trim_code=8):
    """The lines of the first deck that a bench runs after its trim search, which picks trim_code."""
    module = importlib.reload(importlib.import_module(bench))
    runs = []

    def simulate(name, lines, folder=None):
        runs.append(list(lines))
        raise Captured

    monkeypatch.setattr(macro, "simulate", simulate)
    monkeypatch.setattr(macro, "corner_trim", lambda: trim_code)
    monkeypatch.setattr(macro, "devices", lambda lines: [])
    if bench == "stress_steps":
        monkeypatch.setattr(module, "stacked", lambda lines: ([], []))
    with pytest.raises(Captured):
        module.bench()
    return runs[0]


def kept(lines, skip=()):
    return [line for line in lines if not re.match(rf"set (waveforms|saved{''.join('|' + name for name in skip)}) ", line)]


# the decks as committed are the benches' own runs at typical

@pytest.mark.parametrize("bench", ["fullcode", "function", "codes", "stress", "pin_timing", "rail_mode"])
def test_deck_is_the_bench_run(signoff, monkeypatch, bench):
    run = first_run(monkeypatch, bench)
    assert kept(run) == kept(macro.expand(BENCHES / f"{bench}.sp"))


def test_steps_deck_is_the_bench_run(signoff, monkeypatch):
    run = first_run(monkeypatch, "stress_steps")
    assert ".param trim=0" in run
    committed = macro.expand(BENCHES / "stress_steps.sp")
    assert ".param trim=15" in committed
    assert kept(run) == [line.replace(".param trim=15", ".param trim=0") for line in kept(committed)]
    # the code steps start from rest, the other whole-macro decks as after a running carrier
    assert not any(line.lower().startswith(".ic") for line in run)
    assert sum(line.startswith(".ic v(xcore.xguard.idle)=0") for line in macro.expand(BENCHES / "stress.sp")) == 1


def test_fullcode_saves_schematic_names(signoff, monkeypatch):
    netlist = signoff / "cells.spice"
    netlist.write_text(netlist.read_text() + ".subckt unit_cell a b\n.ends\n")
    run = first_run(monkeypatch, "fullcode")
    saved = next(line for line in run if line.startswith("set saved"))
    assert "v(xcore.xarray.xsite0.gate)" in saved and "xsite0_gate" not in saved


def test_probe_deck(signoff, monkeypatch):
    runs = []
    monkeypatch.setattr(macro, "simulate", lambda name, lines, folder=None: runs.append(lines) or {})
    monkeypatch.setattr(macro, "carrier_dbm", lambda vectors, stop: 16.0)
    macro.probe_dbm("probe11", 11)
    committed = macro.expand(BENCHES / "trim.sp")
    assert runs[0] == [line.replace(".param trim=4", ".param trim=11") for line in committed]


def test_run_paths_are_whole(signoff):
    lines = macro.deck("codes.sp", 3)
    includes = [line.split(None, 1)[1].strip('"') for line in lines if line.lower().startswith(".include")]
    assert includes[:2] == [str(signoff / "header.spice"), str(signoff / "cells.spice")]
    assert all(Path(path).is_absolute() and Path(path).exists() for path in includes)
    library = re.search(r'simulation="([^"]+)"', "\n".join(lines))[1]
    assert library == str(ROOT / "build" / "cosim" / "gaydpa_logic.so")
    assert ".param trim=3" in lines and not any(line.startswith(".include") and "macro.sp" in line for line in lines)


def test_bond_wires(signoff, monkeypatch):
    monkeypatch.setenv("GAYDPA_BOND", "0.5e-9 4 2")
    lines = macro.deck("fullcode.sp", 8)
    core = next(index for index, line in enumerate(lines) if line.startswith("xcore"))
    assert lines[core].endswith(" drain_die vpa vdd vdd_core vss_die gaydpa_core") and not lines[core + 1].startswith("+")
    assert "lbond_vss vss_die 0 1.25e-10" in lines and "lbond_drain drain_die drain 2.5e-10" in lines
    monkeypatch.setenv("GAYDPA_BOND", "0.5e-9 4")
    with pytest.raises(macro.BenchError):
        macro.deck("fullcode.sp", 8)


# a run that cannot set what it chose fails

def test_missing_or_repeated_card_fails(signoff):
    with pytest.raises(macro.BenchError, match="0 cards"):
        macro.deck("fullcode.sp", 8, ["vnothing a 0 1"])
    with pytest.raises(macro.BenchError, match="0 cards"):
        macro.deck("fullcode_logic.sp", 8)
    with pytest.raises(macro.BenchError, match="0 cards"):
        macro.deck("trim.sp", settings={"start": "1n"})
    with pytest.raises(macro.BenchError, match="2 cards"):
        macro.replace(["vrf a 0 1", "vrf b 0 1"], r"vrf\s.*", "vrf c 0 1", "test")
    with pytest.raises(macro.BenchError, match="outside"):
        macro.deck("fullcode.sp", 16)
    with pytest.raises(macro.BenchError, match="cannot read"):
        macro.deck("nothing.sp")


def test_code_delay_moves_codes_after_the_edge(monkeypatch):
    monkeypatch.setenv("GAYDPA_CODE_DELAY", "0.5e-9")
    source = next(line for line in macro.logic_sources([1, 0, 1]) if line.startswith("vcode0"))
    points = source.replace("\n+", "").split("pwl(")[1].rstrip(")").split()
    times = [float(word) for word in points[::2]]
    # code 0 half a period before edge 0, code 1 0.5 ns after edge 0 and code 2 0.5 ns after edge 1
    assert times[1:] == pytest.approx([macro.edge_time(0) - 0.5 / macro.CLOCK_HZ, macro.edge_time(0) - 0.5 / macro.CLOCK_HZ + macro.EDGE,
                                       macro.edge_time(0) + 0.5e-9, macro.edge_time(0) + 0.5e-9 + macro.EDGE,
                                       macro.edge_time(1) + 0.5e-9, macro.edge_time(1) + 0.5e-9 + macro.EDGE], rel=1e-5)


def test_replace_takes_continuation_lines():
    lines = ["vcode0 a 0 pwl(0 0", "+ 1n 1)", "rcode0 a b 50"]
    macro.replace(lines, r"vcode0\s.*", "vcode0 a 0 pwl(0 1\n+ 1n 0)", "test")
    assert lines == ["vcode0 a 0 pwl(0 1", "+ 1n 0)", "rcode0 a b 50"]


# trim pins

def test_trim_pins_follow_the_code(tmp_path):
    text = (BENCHES / "macro.sp").read_text()
    pins = [line for line in text.splitlines() if re.match(r"(\.func|vtrim|rtrim)", line)]
    assert len(pins) == 9
    for code in (0, 1, 6, 8, 11, 15):
        deck = "\n".join(["trim pins", ".param vdd=1.8", f".param trim={code}", *pins,
                          *(f"rload{bit} trim{bit} 0 1meg" for bit in range(4)),
                          ".control", "op", "print v(trim_source0) v(trim_source1) v(trim_source2) v(trim_source3)", ".endc", ".end"])
        (tmp_path / "pins.sp").write_text(deck)
        (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        done = subprocess.run(["ngspice", "-b", "pins.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stderr
        levels = [float(re.search(rf"v\(trim_source{bit}\) = (\S+)", done.stdout)[1]) for bit in range(4)]
        assert levels == [1.8 if code >> bit & 1 else 0.0 for bit in range(4)]


@pytest.mark.parametrize("name, gap", [("early", 100e-9), ("late", 1e-6)])
def test_gap_starts_from_rest(signoff, monkeypatch, name, gap):
    monkeypatch.setattr(sys, "argv", ["stress_gaps.py", name])
    run = first_run(monkeypatch, "stress_gaps")
    module = importlib.import_module("stress_gaps")
    assert ".param trim=15" in run
    # the carrier runs from t = 0 and the guard and the limiter start from the operating point
    assert not [line for line in run if line.lower().startswith(".ic")]
    assert macro.gap_source(gap, gap + 20e-9).split("\n") == run[run.index(next(line for line in run if line.startswith("venvelope"))):][:2]
    start = float(next(line for line in run if line.startswith("set start")).split("=")[1])
    assert gap - 2 * module.WINDOW - 2e-9 < start < gap - 2 * module.WINDOW
    assert float(next(line for line in run if line.startswith("set stop")).split("=")[1]) == pytest.approx(gap + 35e-9)


@pytest.mark.parametrize("argv", [["stress_gaps.py"], ["stress_gaps.py", "middle"], ["stress_gaps.py", "early", "late"]])
def test_gap_must_be_named(signoff, monkeypatch, argv):
    monkeypatch.setattr(sys, "argv", argv)
    module = importlib.reload(importlib.import_module("stress_gaps"))
    with pytest.raises(macro.BenchError):
        module.bench()


# the logic's deck takes the kit's library whole, with the and gate as the run's netlist hands it over

def test_kit_library_takes_the_handed_and_gate(signoff):
    lines = macro.deck("fullcode_logic.sp")
    copy = signoff / "kit_cells.spice"
    assert f'.include "{copy}"' in lines and f'.include "{macro.KIT_CELLS}"' not in lines
    kit, ours = macro.subcircuits(macro.KIT_CELLS.read_text()), macro.subcircuits(copy.read_text())
    assert ours.keys() == kit.keys()
    assert ours["sky130_fd_sc_hd__and2_2"] == ".subckt sky130_fd_sc_hd__and2_2 a b\n.ends\n"
    assert kit["sky130_fd_sc_hd__and2_2"] != ours["sky130_fd_sc_hd__and2_2"]
    assert all(ours[name] == kit[name] for name in kit if name != "sky130_fd_sc_hd__and2_2")


def test_kit_library_whole_where_no_kit_cell_is_handed(signoff):
    netlist = signoff / "cells.spice"
    netlist.write_text(".subckt limiter a b\n.ends\n")
    assert f'.include "{macro.KIT_CELLS}"' in macro.deck("fullcode_logic.sp")
    assert not (signoff / "kit_cells.spice").exists()


def test_kit_library_fails_on_an_unended_subcircuit(signoff):
    (signoff / "cells.spice").write_text(".subckt sky130_fd_sc_hd__and2_2 a b\nx1 a b r\n")
    with pytest.raises(macro.BenchError, match="without its .ends"):
        macro.deck("fullcode_logic.sp")


def test_kit_library_takes_the_first_of_a_repeated_name(signoff):
    (signoff / "cells.spice").write_text(".subckt limiter a b\n.ends\n.subckt sky130_fd_sc_hd__and2_2 a b\n.ends\n"
                                         ".subckt limiter c d\n.ends\n.subckt sky130_fd_sc_hd__and2_2 c d\n.ends\n")
    assert macro.subcircuits((signoff / "cells.spice").read_text())["limiter"] == ".subckt limiter a b\n.ends\n"
    macro.deck("fullcode_logic.sp")
    ours = macro.subcircuits((signoff / "kit_cells.spice").read_text())
    assert ours["sky130_fd_sc_hd__and2_2"] == ".subckt sky130_fd_sc_hd__and2_2 a b\n.ends\n"


# the corner's trim code: the recorded pick of its process, a mismatch sample's own search

@pytest.fixture
def picks(signoff, monkeypatch):
    record = signoff / "trim_picks.txt"
    record.write_text("# test record\ntt 8\nss 11\nff 4\n")
    monkeypatch.setattr(macro, "PICKS", record)
    monkeypatch.setattr(macro, "trim_search", lambda stop=macro.PROBE_STOP: (6, 16.0, {4: 15.0, 11: 17.0}))
    return record


@pytest.mark.parametrize("process, code", [("tt", 8), ("ss", 11), ("ff", 4)])
def test_corner_trim_takes_the_process_record(picks, monkeypatch, process, code):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    assert macro.corner_trim() == code


def test_a_sample_searches_for_its_own_pick(picks, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert macro.corner_trim() == 6


@pytest.mark.parametrize("offset, code", [("1", 9), ("-1", 7), ("9", 15), ("-9", 0)])
def test_sweep_offset_moves_the_recorded_pick(picks, monkeypatch, offset, code):
    monkeypatch.setenv("GAYDPA_TRIM_OFFSET", offset)
    assert macro.corner_trim() == code


@pytest.mark.parametrize("text", [None, "", "tt 8\ntt 9\n", "ss 11\nff 4\n", "tt 8 9\n"])
def test_missing_or_garbled_record_fails(picks, text):
    if text is None:
        picks.unlink()
    else:
        picks.write_text(text)
    with pytest.raises(macro.BenchError):
        macro.corner_trim()


def test_committed_record_names_the_three_processes():
    assert set(macro.trim.read_picks(macro.PICKS.read_text())) == {"tt", "ss", "ff"}


@pytest.mark.parametrize("searched, fails", [(8, False), (7, True), (9, True)])
def test_trim_bench_checks_the_record(picks, monkeypatch, capsys, searched, fails):
    module = importlib.reload(importlib.import_module("trim"))
    monkeypatch.setattr(macro, "trim_search", lambda stop=macro.PROBE_STOP: (searched, 16.0, {4: 15.0, 11: 17.0}))
    monkeypatch.setattr(macro, "probe_dbm", lambda name, code, stop=macro.PROBE_STOP: 16.0)
    if fails:
        with pytest.raises(macro.BenchError, match="make trim-picks"):
            module.bench()
    else:
        module.bench()
    assert f"trim_code = {searched}" in capsys.readouterr().out


def test_trim_bench_sample_is_not_held_to_the_record(picks, monkeypatch):
    module = importlib.reload(importlib.import_module("trim"))
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    monkeypatch.setattr(macro, "trim_search", lambda stop=macro.PROBE_STOP: (5, 16.0, {4: 15.0, 11: 17.0}))
    monkeypatch.setattr(macro, "probe_dbm", lambda name, code, stop=macro.PROBE_STOP: 16.0)
    module.bench()

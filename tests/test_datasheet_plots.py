import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_codes_known_answer():
    rows = plots.read_codes(CASES / "datasheet_codes.log", "typical")
    assert len(rows) == 32
    assert rows[0] == (-40.0, 12.0, None)
    assert rows[12] == (7.856, -101.2, 22.0)
    assert rows[31] == (16.1, -103.1, 41.0)


def test_codes_from_run_folder(tmp_path):
    folder = tmp_path / "spec" / "codes" / "slow_hot"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_codes.log", folder / "command.log")
    assert plots.read_codes(tmp_path, "slow_hot") == plots.read_codes(CASES / "datasheet_codes.log", "slow_hot")

    # the same folder holds no run of another corner
    with pytest.raises(plots.PlotInputError, match="missing"):
        plots.read_codes(tmp_path, "typical")


@pytest.mark.parametrize("case, message", [
    ("datasheet_codes_missing_code.log", "no line for code 17"),
    ("datasheet_codes_garbled.log", r":19: phase '-101\.2O' is not a number"),
    ("datasheet_codes_no_efficiency.log", ":32: code 25 has no drain efficiency"),
    ("datasheet_trim_curve.log", "no line for code 0, 1"),
    ("no_such_file.log", "missing"),
])
def test_codes_refused(case, message):
    with pytest.raises(plots.PlotInputError, match=message):
        plots.read_codes(CASES / case, "typical")


def test_codes_line_that_does_not_parse():
    lines = (CASES / "datasheet_codes.log").read_text().splitlines()
    lines[10] = "code 5 7.1 dBm"
    with pytest.raises(plots.PlotInputError, match="cannot parse 'code 5 7.1 dBm'"):
        plots.parse_codes(lines, "case")


def test_codes_printed_twice():
    lines = (CASES / "datasheet_codes.log").read_text().splitlines()
    with pytest.raises(plots.PlotInputError, match="code 31 is printed twice"):
        plots.parse_codes(lines + [lines[-1]], "case")


def test_trim_curve_known_answer():
    powers = plots.read_trim_curve(CASES / "datasheet_trim_curve.log", "typical")
    assert powers == pytest.approx([15.0 + 0.15 * code for code in range(16)])


@pytest.mark.parametrize("case, message", [
    ("datasheet_trim_curve_missing_code.log", "no line for trim code 9$"),
    ("datasheet_trim_curve_garbled.log", r":5: power '15\.\.6' is not a number"),
    ("datasheet_codes.log", "no line for trim code 0, 1"),
    ("no_such_file.log", "missing"),
])
def test_trim_curve_refused(case, message):
    with pytest.raises(plots.PlotInputError, match=message):
        plots.read_trim_curve(CASES / case, "fast_cold")


def test_trim_curve_not_finite():
    with pytest.raises(plots.PlotInputError, match="not finite"):
        plots.parse_trim_curve(["pout_trim0_dbm = nan"], "case")


def arguments(codes_case="datasheet_codes.log", trim_case="datasheet_trim_curve.log"):
    words = []
    for corner in plots.CODE_CORNERS:
        words += ["--codes", f"{corner}={CASES / codes_case}"]
    for corner in plots.TRIM_CORNERS:
        words += ["--trim", f"{corner}={CASES / trim_case}"]
    return words


@pytest.mark.parametrize("words, message", [
    (arguments(codes_case="datasheet_codes_garbled.log"), "is not a number"),
    (arguments(trim_case="no_such_file.log"), "no_such_file.log is missing"),
    (arguments()[2:], "--codes is missing for typical"),
    (arguments() + ["--codes", "fast_hot=x.log"], "CORNER=PATH"),
])
def test_main_fails_with_a_message(words, message, tmp_path, capsys):
    assert plots.main(words + ["--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_model_lines_known_answer_and_absent():
    lines = ["code 1: -10 dBm 0 deg 2 %"] + [f"model code {code}: {code / 2} dBm -60.0 deg" for code in range(1, 32)]
    powers = plots.parse_model(lines, "case")
    assert powers[0] == 0.5 and powers[30] == 15.5
    assert plots.parse_model(["code 1: -10 dBm 0 deg 2 %"], "case") is None


@pytest.mark.parametrize("change", ["missing", "garbled", "twice"])
def test_model_lines_fail_when_incomplete(change):
    lines = [f"model code {code}: {code / 2} dBm -60.0 deg" for code in range(1, 32)]
    if change == "missing":
        del lines[5]
    elif change == "garbled":
        lines[5] = "model code 6: three dBm -60.0 deg"
    else:
        lines.append(lines[0])
    with pytest.raises(plots.PlotInputError):
        plots.parse_model(lines, "case")


def test_spectrum_reader(tmp_path):
    path = tmp_path / "spectrum_corrected.txt"
    path.write_text("# offset_hz relative_db\n" + "".join(f"{offset * 1e5:g} {-abs(offset) / 10:g}\n" for offset in range(-100, 100)))
    rows = plots.read_spectrum(path)
    assert rows[0] == (-1e7, -10.0) and len(rows) == 200
    path.write_text("# offset_hz relative_db\n1 2 3\n")
    with pytest.raises(plots.PlotInputError):
        plots.read_spectrum(path)
    with pytest.raises(plots.PlotInputError):
        plots.read_spectrum(tmp_path / "none.txt")

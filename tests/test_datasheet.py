import contextlib
import io
import json
import math
import re
import shutil
import textwrap
from pathlib import Path

import pytest

from omega_lna import datasheet
from test_readme_results import assert_record_is_generated, assert_sentence_names_run, assert_table_matches
from test_wake_post import wake_post, write_run

CASES = Path(__file__).parent / "cases" / "datasheet"
CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
TRIMMED = {"typ": 10, "slow_hot": 12, "slow_cold": 11, "fast_cold": 7}
SAMPLES = 20

# Nominal trim figures a corner; the samples spread about them
NOMINAL = {
    "typ": {"s21_db": 13.5, "nf_max_db": 3.4, "s21_ripple_db": 1.84, "s21_drift_db": 0.0},
    "slow_hot": {"s21_db": 12.6, "nf_max_db": 3.9, "s21_ripple_db": 1.46, "s21_drift_db": -1.07},
    "slow_cold": {"s21_db": 13.2, "nf_max_db": 3.0, "s21_ripple_db": 2.45, "s21_drift_db": -0.21},
    "fast_cold": {"s21_db": 14.4, "nf_max_db": 2.85, "s21_ripple_db": 2.39, "s21_drift_db": 0.84},
}
YIELD = {"typ": 1.0, "slow_hot": 0.95, "slow_cold": 1.0, "fast_cold": 1.0}

# Synthetic wake runs a corner: gain recovery time constant and off current
WAKE = {"typ": (100e-9, 2e-6), "slow_hot": (130e-9, 4e-6), "slow_cold": (150e-9, 1e-6), "fast_cold": (80e-9, 3e-6)}
WAKE_CODE = 8


def sample_figures(corner, index):
    # S21 samples reach past the nominal parts on both sides; noise samples only fall below them
    figures = dict(NOMINAL[corner])
    figures["s21_db"] += -0.25 + 0.45 * index / (SAMPLES - 1)
    figures["nf_max_db"] -= 0.1 * index / (SAMPLES - 1)
    return figures


def trim_log(code, figures):
    lines = [f"code = {code}", f"s21_db = {figures['s21_db']:.4f}", "in_window = 1",
             f"nf_max_db = {figures['nf_max_db']:.4f}", f"s21_ripple_db = {figures['s21_ripple_db']:.4f}",
             f"s21_trim_db = {figures['s21_db']:.4f}", f"s21_drift_db = {figures['s21_drift_db']:.4f}"]
    return "\n".join(lines) + "\n"


def touchstone_text(s21_db):
    s21 = 10 ** (s21_db / 20)
    lines = ["!2-port S-parameter file", "# Hz S RI R 50"]
    for hz in (1e8, 1e9, 1.6e9, 2e9, 1e10):
        lines.append(f" {hz:e}  0.2 0.0  {s21:.7e} 0.0  0.01 0.0  0.3 0.0")
    return "\n".join(lines) + "\n"


def band_text(corner):
    lines = ["code,frequency_hz,s21_db,nf_db"]
    for code in range(16):
        gain = NOMINAL[corner]["s21_db"] + 0.5 * (code - TRIMMED[corner])
        noise = NOMINAL[corner]["nf_max_db"]
        for hz, offset in ((8e8, -0.2), (1.6e9, 0.0), (2.4e9, -0.1)):
            lines.append(f"{code},{hz:.10g},{gain + offset:.6f},{noise + offset:.6f}")
    return "\n".join(lines) + "\n"


def value_rows(wake, model=False):
    specs, _ = datasheet.read_config(datasheet.ROOT / datasheet.CONFIG)
    rows = []
    for spec in specs:
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        if bench == "model" and not model:
            continue
        corners = spec.get("corners", CORNERS)
        codes = spec.get("at", {}).get("code")
        codes = codes if isinstance(codes, list) else [codes]
        for position, corner in enumerate(corners):
            for code in codes:
                where = corner if code is None else f"{corner} code={code}"
                if name == "trim_yield":
                    rows.append((name, f"{corner}, mean of {SAMPLES} samples", YIELD[corner], ""))
                elif bench == "trim":
                    figure = spec["figure"].split(".")[1]
                    rows.append((name, where, NOMINAL[corner][figure], "dB"))
                elif bench == "wake":
                    figure = spec["figure"].split(".")[1]
                    rows.append((name, where, wake[corner][figure], spec.get("unit", "")))
                else:
                    rows.append((name, where, -5.0 + position + 0.01 * (code or 0), spec.get("unit", "")))
    return rows


def make_run(folder, wake, model=False, netlist="configured"):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    figures = {corner: case["figures"] for corner, case in wake.items()}
    lines = ["row,where,value,unit,netlist"]
    lines += [f'{name},"{where}",{value:.6g},{unit},{netlist}'
              for name, where, value, unit in value_rows(figures, model)]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / "netlists").mkdir()
    (folder / "netlists/lna_core.spice").write_text("* lna_core, extracted by Magic\n.subckt lna_core a\n.ends\n")

    for corner in CORNERS:
        code = TRIMMED[corner]
        sparam = spec / "sparam" / f"{corner}_code_{code}"
        sparam.mkdir(parents=True)
        (sparam / "sparam.s2p").write_text(touchstone_text(NOMINAL[corner]["s21_db"]))
        (sparam / "run.log").write_text(f"s21_db              =  {NOMINAL[corner]['s21_db']:e}\n")
        (sparam / "run.log.cmd").write_text("ngspice -b run.sp\n")

        nominal = spec / "trim" / corner
        nominal.mkdir(parents=True)
        (nominal / "command.log").write_text(trim_log(code, NOMINAL[corner]))
        (nominal / "command.log.cmd").write_text("python3 benches/trim.py\n")
        (nominal / "band_record.csv").write_text(band_text(corner))
        for index in range(SAMPLES):
            sample = spec / "trim" / f"{corner}_sample_{index + 1}"
            sample.mkdir()
            (sample / "command.log").write_text(trim_log(code, sample_figures(corner, index)))

        if model:
            bench = spec / "model" / corner
            bench.mkdir(parents=True)
            (bench / "command.log").write_text(f"code = {code}\niip3_dbm = -5.0000\n")
            (bench / "command.log.cmd").write_text("python3 benches/model.py\n")

        records = spec / "wake" / f"{corner}_code_{WAKE_CODE}"
        records.mkdir(parents=True)
        (records / "run.log").write_text("Note: No compatibility mode selected!\n")
        (records / "run.log.cmd").write_text("ngspice -b wake.sp\n")
        (records / "post.log").write_text(wake[corner]["post"])
        shutil.copy(wake[corner]["wave"], records / "wake_wave.txt")
    return folder


def make_release_run(folder, wake):
    make_run(folder, wake, model=True)
    report = {"version": "1.6c", "name": "lna", "verdict": "PASS", "release": True}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


@pytest.fixture(scope="session")
def wake(tmp_path_factory):
    # One wake run a corner through the real post script, shared by every fake run folder
    cases = {}
    for corner, (wake_tau, off_current) in WAKE.items():
        folder = tmp_path_factory.mktemp(f"wake_{corner}")
        write_run(folder, wake_tau=wake_tau, off_current=off_current)
        printed = io.StringIO()
        with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(printed):
            patch.setenv("SIGNOFF_DIR", str(folder))
            wake_post.main()
        figures = {}
        for line in printed.getvalue().splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                figures[name] = float(value)
        cases[corner] = {"post": printed.getvalue(), "wave": folder / "wake_wave.txt", "figures": figures}
    return cases


@pytest.fixture
def run(tmp_path, wake):
    return make_run(tmp_path / "run", wake)


def build(run, tmp_path, **options):
    options.setdefault("linearity_dir", CASES)
    return datasheet.build(run, options.pop("linearity_dir"), tmp_path / "doc", **options)


def row_cells(text, label):
    # The cells of one list-table row, from its label to the next row
    block = text.split(f"   * - {label}\n", 1)[1].split("   * - ", 1)[0]
    return [line.strip()[2:].strip() for line in block.splitlines() if line.strip().startswith("-")]


# WHOLE BUILD
def test_build_draws_every_figure_and_table(run, tmp_path):
    written = build(run, tmp_path)
    names = sorted(path.name for path in written)
    assert names == ["datasheet_linearity.png", "datasheet_noise_figure.png", "datasheet_results.rst",
                     "datasheet_sparameters.png", "datasheet_trim.png", "datasheet_wake.png"]
    for path in written:
        if path.suffix == ".png":
            assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
            assert 10_000 < path.stat().st_size < datasheet.MAX_PNG_BYTES

    text = (tmp_path / "doc/datasheet_results.rst").read_text()
    assert text.startswith(".. Generated by ``python -m omega_lna.datasheet``")
    assert "``signoff sim signoff/lna.toml sparam trim wake`` (no report.json in the folder)" in text
    assert "file times of the first bench command file and of spec/values.csv" in text
    for figure in datasheet.FIGURES:
        assert f".. figure:: {figure.file}" in text
    # The linearity figure names its own records, made up here in tests/cases/datasheet
    assert f"from {CASES}/two_tone.csv and model.csv, written " in text

    # S21 reaches lowest in a slow_hot sample and highest in a fast_cold sample
    assert row_cells(text, "S21 at 1.6 GHz after trim") == [
        "11.5 to 15.5", "13.5", "12.35", "14.6", "dB", "4 corners, nominal and 20 samples each",
        "extracted layout"]
    # Noise samples only fall, so the highest is the nominal slow_hot part
    assert row_cells(text, "Noise figure, 0.8 to 2.4 GHz, highest, trimmed code")[1:4] == ["3.4", "2.75", "3.9"]
    assert row_cells(text, "Trim yield, 20 mismatch samples")[1:4] == ["1", "0.95", "1"]
    # Typical S11 is typ at its trimmed code 10, from -5 + 0.01 x code
    assert row_cells(text, "S11, 0.8 to 2.4 GHz, highest, every code")[1:4] == ["-4.9", "-5", "-1.85"]
    assert row_cells(text, "Core power without the test buffer")[1:7] == ["-4.92", "-4.92", "-4.92", "mW",
                                                                          "typ, code 8", "extracted layout"]
    assert row_cells(text, "IIP3 at 1.6 GHz, trimmed code")[1:3] == ["not in this run", ""]
    assert row_cells(text, "Model against transistors, S21 at 1.6 GHz")[1] == "not in this run"


def test_power_down_table(run, tmp_path, wake):
    text = build(run, tmp_path)[-1].read_text()
    section = text.split("Power-down\n~~~~~~~~~~\n", 1)[1].split("Other rows\n", 1)[0]
    assert ".. figure:: datasheet_wake.png" in section
    assert "spec/wake/CORNER_code_8/post.log of the run above, on the extracted layout" in section
    assert row_cells(section, "Corner") == ["Off current (uA)", "vdd and vddb (uA)", "pd pin (uA)", "Trim pins (uA)",
                                            "Wake-up (ns)", "Turn-off (ns)", "Spur (dBc)", "Line with settling (dBc)",
                                            "Settled gain (dB)"]
    for corner, (wake_tau, off_current) in WAKE.items():
        cells = row_cells(section, corner)
        figures = wake[corner]["figures"]
        # the synthetic trim pins draw 0.1 uA, which the off current counts with the supplies
        assert cells[:4] == [f"{off_current * 1e6 + 0.1:.2f}", f"{off_current * 1e6:.2f}", "0.000", "0.100"]
        # within 0.5 dB once 1 - exp(-t / tau) reaches 10^(-0.5/20)
        assert float(cells[4]) == pytest.approx(-wake_tau * 1e9 * math.log(1 - 10 ** (-0.5 / 20)), abs=4)
        assert cells[4:] == [f"{figures['wake_ns']:.0f}", f"{figures['turnoff_ns']:.0f}",
                             f"{figures['spur_dbc']:.1f}", f"{figures['spur_plain_dbc']:.1f}", "14.00"]

    # The rows come from values.csv, which must agree with each post.log
    cells = row_cells(section, "Off current from vdd, vddb and the pins, pd high")[1:7]
    assert [float(cell) for cell in cells[:3]] == pytest.approx([2.1, 1.1, 4.1], abs=0.01)
    assert cells[3:] == ["uA", "4 corners, code 8", "extracted layout"]
    assert row_cells(section, "Wake-up, aim (stretch)")[0] == "at most 500 (stretch)"


def test_wake_records_of_case(run, wake):
    specs, _ = datasheet.read_config(datasheet.ROOT / datasheet.CONFIG)
    by_name = {spec["name"]: spec for spec in specs}
    specs = [by_name[name] for name in datasheet.WAKE_ROWS]
    records = datasheet.read_wake(datasheet.read_run(run), CORNERS, WAKE_CODE, specs)
    assert list(records) == CORNERS
    record = records["slow_cold"]
    assert record.figures == wake["slow_cold"]["figures"]
    # Gain against time after pd falls, less the settled gain: far down at first, inside the band at the end
    assert record.since_fall[0] == pytest.approx(4 / 1.6e9)
    assert record.gain_change[0] < -20
    assert abs(record.gain_change[-1]) < 0.5
    inside = record.since_fall[abs(record.gain_change) <= 0.5]
    assert inside[0] * 1e9 == pytest.approx(record.figures["wake_ns"], abs=1)


def test_model_rows_are_used_when_present(tmp_path, wake):
    run = make_run(tmp_path / "run", wake, model=True)
    text = build(run, tmp_path, skip={"wake"})[-1].read_text()
    assert "not in this run" not in text
    assert row_cells(text, "IIP3 at 1.6 GHz, trimmed code")[1:4] == ["-5", "-5", "-2"]
    assert row_cells(text, "IIP3 at 1.6 GHz, trimmed code")[-1] == "model"


def test_schematic_run_says_schematic(tmp_path, wake):
    run = make_run(tmp_path / "run", wake, netlist="schematic")
    text = build(run, tmp_path, skip={"wake"})[-1].read_text()
    assert row_cells(text, "S21 at 1.6 GHz after trim")[-1] == "schematic"


def test_report_json_names_signoff_run(run, tmp_path):
    (run / "report.json").write_text(json.dumps({"version": "1.6c", "name": "lna", "verdict": "OPEN"}))
    text = build(run, tmp_path, skip={"wake"})[-1].read_text()
    assert "``signoff run signoff/lna.toml`` (report.json: signoff 1.6c, verdict OPEN)" in text
    assert "and of report.json" in text
    assert re.search(r"\d{4}-\d\d-\d\d \d\d:\d\d to \d\d:\d\d UTC", text)


def test_sim_folder_with_float_codes(run, tmp_path):
    for corner, code in TRIMMED.items():
        folder = run / "spec/sparam" / f"{corner}_code_{code}"
        folder.rename(folder.with_name(f"{corner}_code_{code}.0"))
        folder = run / "spec/wake" / f"{corner}_code_{WAKE_CODE}"
        folder.rename(folder.with_name(f"{corner}_code_{WAKE_CODE}.0"))
    assert build(run, tmp_path)


# MISSING OR GARBLED RECORDS
def assert_fails_and_writes_nothing(run, tmp_path, match, **options):
    with pytest.raises(datasheet.RecordError, match=match):
        build(run, tmp_path, **options)
    assert not (tmp_path / "doc").exists() or not any((tmp_path / "doc").iterdir())


def test_missing_touchstone_at_trimmed_code(run, tmp_path):
    # Another code of the same corner must not stand in for the trimmed one
    shutil.move(run / "spec/sparam/slow_hot_code_12", run / "spec/sparam/slow_hot_code_11")
    assert_fails_and_writes_nothing(run, tmp_path, "slow_hot, code 12")


def test_touchstone_from_another_run(run, tmp_path):
    (run / "spec/sparam/typ_code_10/run.log").write_text("s21_db = 12.0\n")
    assert_fails_and_writes_nothing(run, tmp_path, "13.5000 dB in sparam.s2p and 12.0000 dB in run.log")


def test_garbled_touchstone(run, tmp_path):
    (run / "spec/sparam/typ_code_10/sparam.s2p").write_text("# Hz S RI R 50\n1e8 0.2 0.0 nan\n")
    assert_fails_and_writes_nothing(run, tmp_path, "not 9 finite")


def test_missing_band_record(run, tmp_path):
    (run / "spec/trim/fast_cold/band_record.csv").unlink()
    assert_fails_and_writes_nothing(run, tmp_path, "fast_cold/band_record.csv is missing")


def test_band_record_without_read_frequency(run, tmp_path):
    path = run / "spec/trim/typ/band_record.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if ",1600000000," not in line))
    assert_fails_and_writes_nothing(run, tmp_path, "no 1.6 GHz row")


def test_missing_linearity(run, tmp_path):
    assert_fails_and_writes_nothing(run, tmp_path, "two_tone.csv is missing", linearity_dir=tmp_path / "none")


def test_skipped_figure_is_written_down(run, tmp_path):
    stale = tmp_path / "doc/datasheet_linearity.png"
    stale.parent.mkdir()
    stale.write_bytes(b"old")
    written = build(run, tmp_path, linearity_dir=tmp_path / "none", skip={"linearity"})
    assert not stale.exists()
    assert stale not in written
    text = written[-1].read_text()
    assert "The figure was not drawn in this build: it was left out with --skip" in text
    assert ".. figure:: datasheet_linearity.png" not in text


def test_missing_wake_wave(run, tmp_path):
    (run / "spec/wake/slow_hot_code_8/wake_wave.txt").unlink()
    assert_fails_and_writes_nothing(run, tmp_path, "slow_hot_code_8/wake_wave.txt is missing")


def test_missing_wake_post_log(run, tmp_path):
    (run / "spec/wake/typ_code_8/post.log").unlink()
    assert_fails_and_writes_nothing(run, tmp_path, "typ_code_8/post.log is missing")


def test_missing_wake_run(run, tmp_path):
    shutil.rmtree(run / "spec/wake/fast_cold_code_8")
    assert_fails_and_writes_nothing(run, tmp_path, "spec/wake holds no run at fast_cold, code 8")


def test_wake_values_from_another_run(run, tmp_path):
    path = run / "spec/values.csv"
    lines = [re.sub(r'^(off_current,"typ code=8"),[^,]+', r"\1,7.5", line) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    assert_fails_and_writes_nothing(run, tmp_path, "off_current reads 7.5 at typ in values.csv and 2.* in "
                                                   ".*typ_code_8/post.log, so they are not one run")


def test_wake_wave_from_another_run(run, tmp_path):
    post = run / "spec/wake/slow_hot_code_8/post.log"
    post.write_text(post.read_text().replace("gain_db = 14.0000", "gain_db = 13.9000"))
    assert_fails_and_writes_nothing(
        run, tmp_path, "settled gain of 14.0000 dB and .* 13.9000 dB, so they are not one run")


def test_garbled_wake_wave(run, tmp_path):
    path = run / "spec/wake/typ_code_8/wake_wave.txt"
    path.write_text(path.read_text().replace("v(pd)", "v(pd_n)", 1))
    assert_fails_and_writes_nothing(run, tmp_path, "wake_wave.txt does not start with the columns")


def test_run_without_wake_bench(run, tmp_path):
    shutil.rmtree(run / "spec/wake")
    path = run / "spec/values.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if line.split(",")[0] not in datasheet.WAKE_ROWS))
    assert_fails_and_writes_nothing(run, tmp_path, "0 values of row off_current, not 4")

    written = build(run, tmp_path, skip={"wake"})
    assert tmp_path / "doc/datasheet_wake.png" not in written
    text = written[-1].read_text()
    assert "The figure and the corner table were not made in this build: it was left out with --skip" in text
    assert row_cells(text, "Turn-off to 1 % of the on current") == [
        "at most 200", "not in this run", "", "", "ns", "", ""]
    assert row_cells(text, "S21 at 1.6 GHz after trim")[1] == "13.5"


def test_missing_corner_in_values(run, tmp_path):
    path = run / "spec/values.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith('noise_figure,"slow_cold')))
    assert_fails_and_writes_nothing(run, tmp_path, "3 values of row noise_figure, not 4")


def test_garbled_values(run, tmp_path):
    path = run / "spec/values.csv"
    path.write_text(path.read_text().replace('s21,"typ",13.5', 's21,"typ",garbled'))
    assert_fails_and_writes_nothing(run, tmp_path, "s21 at typ is not a number: 'garbled'")


def test_values_from_another_run(run, tmp_path):
    path = run / "spec/values.csv"
    path.write_text(path.read_text().replace('s21,"slow_hot",12.6', 's21,"slow_hot",12.9'))
    assert_fails_and_writes_nothing(run, tmp_path, "not one run")


def test_missing_sample(run, tmp_path):
    shutil.rmtree(run / "spec/trim/slow_cold_sample_7")
    assert_fails_and_writes_nothing(run, tmp_path, "19 mismatch samples of slow_cold, not 20")


def test_trim_log_without_code(run, tmp_path):
    path = run / "spec/trim/typ_sample_3/command.log"
    path.write_text(path.read_text().replace("code = 10\n", ""))
    assert_fails_and_writes_nothing(run, tmp_path, "typ_sample_3/command.log: ngspice printed no value for code")


def test_missing_run_folder(tmp_path, capsys):
    readme = shutil.copy(CASES / "readme.md", tmp_path / "README.md")
    assert datasheet.main(["--run", str(tmp_path / "none"), "--doc", str(tmp_path / "doc"), "--readme", str(readme)]) == 1
    assert "run folder" in capsys.readouterr().err


# RELEASE RECORD AND README
@pytest.fixture
def release(tmp_path, wake):
    run = make_release_run(tmp_path / "run", wake)
    readme = shutil.copy(CASES / "readme.md", tmp_path / "README.md")
    return run, readme


def table_cells(readme, label):
    line = next(line for line in readme.read_text().splitlines() if line.startswith(f"| {label} |"))
    return [cell.strip() for cell in line.strip("|").split("|")][1:]


def test_readme_table_and_record_from_run(release, tmp_path):
    run, readme = release
    written = build(run, tmp_path, readme=readme)
    record = tmp_path / "doc" / datasheet.RECORD_FILE
    assert written[-2:] == [record, readme]
    assert_record_is_generated(record)
    assert_table_matches(readme, record)
    assert_sentence_names_run(readme, record)

    # The text around the markers stays as it was
    before, after = (CASES / "readme.md").read_text().split(datasheet.TABLE_START)
    text = readme.read_text()
    assert text.startswith(before + datasheet.TABLE_START)
    assert text.endswith(datasheet.TABLE_END + after.split(datasheet.TABLE_END)[1])
    assert "-10.5 dB" not in text

    assert "over one `signoff run signoff/lna.toml --release` on the extracted layout" in text
    assert "whose verdict was SIGNOFF PASS." in text
    assert table_cells(readme, "S21 at 1.6 GHz after trim, nominal part") == [
        "11.5 to 15.5 dB", "12.6 dB low, 14.4 dB high", "slow_hot at code 12 (low), fast_cold at code 7 (high)"]
    # 12.35 in the record rounds down, as Python prints it
    assert table_cells(readme, "S21 at 1.6 GHz after trim, 20 mismatch samples a corner") == [
        "11.5 to 15.5 dB", "12.3 dB low, 14.6 dB high",
        "slow_hot sample 1 at code 12 (low), fast_cold sample 20 at code 7 (high)"]
    assert table_cells(readme, "Noise figure, 0.8 to 2.4 GHz, trimmed code, nominal part")[1:] == [
        "3.90 dB", "slow_hot at code 12"]
    assert table_cells(readme, "Trim yield, 20 mismatch samples a corner") == [
        "at least 0.95", "0.95", "slow_hot, mean of 20 samples"]
    assert table_cells(readme, "Drift of a frozen code from 27 C, 1.20 V (own row)")[0] == "within 2 dB"
    assert table_cells(readme, "Rollett K with margin, 0.1 to 10 GHz, every code (own row)")[:2] == [
        "at least 1.2 (stretch)", "-5.000"]
    assert table_cells(readme, "Tone gain from power-up, typ, code 8")[1:] == ["-4.9 dB", "typ at code 8"]
    assert table_cells(readme, "IIP3 from the model, trimmed code")[1:] == ["-5.00 dBm", "typ at code 10"]
    assert table_cells(readme, "Model against transistors, S21 at 1.6 GHz, every code")[1:] == [
        "-2.000 dB", "fast_cold"]
    assert table_cells(readme, "Off current, pd high, code 8 (own row)") == [
        "at most 10 uA", "4.10 uA", "slow_hot at code 8"]
    assert table_cells(readme, "Wake-up, aim (own row)")[0] == "at most 500 ns (stretch)"
    assert table_cells(readme, "Rail excursion through turn-off and wake-up (own row)")[1:] == [
        "0.000 V", "every corner at code 8"]

    rows = [line.split(",")[0] for line in record.read_text().splitlines() if not line.startswith("#")][1:]
    specs, _ = datasheet.read_config(datasheet.ROOT / datasheet.CONFIG)
    assert set(rows) == {spec["name"] for spec in specs}
    assert rows.count("s21") == rows.count("noise_figure") == 2


def test_readme_rewrite_is_repeatable(release, tmp_path):
    run, readme = release
    build(run, tmp_path, readme=readme, skip={"wake"})
    first = readme.read_text()
    build(run, tmp_path, readme=readme, skip={"wake"})
    assert readme.read_text() == first


def test_tied_yield_names_every_corner(release, tmp_path):
    run, readme = release
    path = run / "spec/values.csv"
    path.write_text(path.read_text().replace('"slow_hot, mean of 20 samples",0.95', '"slow_hot, mean of 20 samples",1'))
    build(run, tmp_path, readme=readme, skip={"wake"})
    assert table_cells(readme, "Trim yield, 20 mismatch samples a corner")[1:] == [
        "1.00", "every corner, mean of 20 samples"]


def test_main_writes_readme_and_record(release, tmp_path, capsys):
    run, readme = release
    arguments = ["--run", str(run), "--linearity", str(CASES), "--doc", str(tmp_path / "doc"), "--readme", str(readme)]
    assert datasheet.main(arguments + ["--skip", "linearity", "--skip", "wake"]) == 0
    out = capsys.readouterr().out
    assert f"wrote {tmp_path / 'doc' / datasheet.RECORD_FILE}" in out
    assert f"wrote {readme}" in out


def assert_release_fails(run, readme, tmp_path, match):
    original = readme.read_text()
    with pytest.raises(datasheet.RecordError, match=match):
        build(run, tmp_path, readme=readme)
    assert readme.read_text() == original
    assert not (tmp_path / "doc").exists() or not any((tmp_path / "doc").iterdir())


def test_readme_without_markers(release, tmp_path):
    run, readme = release
    readme.write_text(readme.read_text().replace(datasheet.TABLE_END + "\n", ""))
    assert_release_fails(run, readme, tmp_path, "must hold the line .* around the results table")


def test_missing_readme(release, tmp_path):
    run, readme = release
    readme.unlink()
    with pytest.raises(datasheet.RecordError, match="README.md is missing"):
        build(run, tmp_path, readme=readme)


def test_readme_row_missing_from_run(release, tmp_path):
    run, readme = release
    path = run / "spec/values.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("trim_reach_low,")))
    assert_release_fails(run, readme, tmp_path, "no value of row trim_reach_low")


def test_readme_needs_model_rows(tmp_path, wake):
    run = make_run(tmp_path / "run", wake)
    (run / "report.json").write_text(json.dumps({"version": "1.6c", "name": "lna", "verdict": "PASS"}))
    readme = shutil.copy(CASES / "readme.md", tmp_path / "README.md")
    assert_release_fails(run, readme, tmp_path, "no value of row iip3")


def test_readme_needs_model_code(release, tmp_path):
    run, readme = release
    (run / "spec/model/slow_cold/command.log").unlink()
    assert_release_fails(run, readme, tmp_path, "model's trimmed code at slow_cold is unknown")


def test_readme_needs_signoff_run(release, tmp_path):
    run, readme = release
    (run / "report.json").unlink()
    assert_release_fails(run, readme, tmp_path, "holds no report.json with a verdict")


def test_signoff_row_without_readme_line(release, tmp_path):
    run, readme = release
    config = tmp_path / "lna.toml"
    config.write_text((datasheet.ROOT / datasheet.CONFIG).read_text() + textwrap.dedent("""
        [[spec]]
        name = "core_power_high"
        figure = "power.core_mw"
        max = 25
        unit = "mW"
        at = {code = 15}
        corners = ["typ"]
        """))
    with pytest.raises(datasheet.RecordError, match="no line for row core_power_high"):
        build(run, tmp_path, readme=readme, config=config)


def test_hand_edit_of_readme_is_caught(release, tmp_path):
    run, readme = release
    build(run, tmp_path, readme=readme, skip={"wake"})
    record = tmp_path / "doc" / datasheet.RECORD_FILE
    text = readme.read_text()
    readme.write_text(text.replace("| 12.6 dB low, 14.4 dB high |", "| 12.7 dB low, 14.4 dB high |"))
    with pytest.raises(AssertionError):
        assert_table_matches(readme, record)
    readme.write_text(text.replace("SIGNOFF PASS", "SIGNOFF OPEN"))
    with pytest.raises(AssertionError):
        assert_sentence_names_run(readme, record)
    readme.write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("| Tone gain at code 0")))
    with pytest.raises(AssertionError):
        assert_table_matches(readme, record)


# PARTS
@pytest.mark.parametrize("where, expected", [
    ("typ code=8", ("typ", 8)),
    ("slow_hot code=15.0", ("slow_hot", 15)),
    ("slow_cold code=0.0 lvss=0.25n", ("slow_cold", 0)),
    ("fast_cold, mean of 20 samples", ("fast_cold", None)),
    ("typ", ("typ", None)),
])
def test_where_column(where, expected):
    assert datasheet.parse_where(where) == expected


def test_where_without_corner():
    with pytest.raises(datasheet.RecordError):
        datasheet.parse_where(" code=3")


def test_intercept_lines_meet_at_iip3():
    fundamental, im3 = datasheet.intercept_lines(-10.0, 13.0, -10.0)
    assert fundamental == im3 == pytest.approx(3.0)
    # 10 dB less input: fundamental 10 dB down, IM3 30 dB down
    lower = datasheet.intercept_lines(-20.0, 13.0, -10.0)
    assert lower == pytest.approx((-7.0, -27.0))


def test_linearity_records_of_case():
    linearity = datasheet.read_linearity(CASES, CORNERS)
    tones, (code, iip3) = linearity["slow_hot"]
    assert tones["code"] == 12 and code == 12
    assert iip3 == pytest.approx(-10.4)
    assert tones["levels"][-30.0] == pytest.approx((-17.4, -57.0))


def linearity_case(tmp_path, two_tone=None, model=None):
    for name, text in (("two_tone.csv", two_tone), ("model.csv", model)):
        (tmp_path / name).write_text(text if text is not None else (CASES / name).read_text())
    return tmp_path


@pytest.mark.parametrize("edit, match", [
    (lambda tones, model: (tones, model.replace("fast_cold,7,-8.100\n", "")), "model.csv holds no fast_cold"),
    (lambda tones, model: (tones.replace("pin_dbm", "pin"), model), "two_tone.csv starts with"),
    (lambda tones, model: (tones + "typ,10,-40.00,-26.5,-89.5\n", model), "at -40 dBm twice"),
    (lambda tones, model: (tones.replace("typ,10,-25.00", "typ,9,-25.00"), model), "codes 10 and 9"),
    (lambda tones, model: ("".join(line + "\n" for line in tones.splitlines() if not line.startswith("typ,10,-4")
                                   and not line.startswith("typ,10,-3")), model), "one input level at typ"),
    (lambda tones, model: (tones, model + "typ,10,-8.0\n"), "typ twice"),
    (lambda tones, model: (tones, model.replace("-9.800", "inf")), "not finite"),
])
def test_garbled_linearity(tmp_path, edit, match):
    tones, model = edit((CASES / "two_tone.csv").read_text(), (CASES / "model.csv").read_text())
    with pytest.raises(datasheet.RecordError, match=match):
        datasheet.read_linearity(linearity_case(tmp_path, tones, model), CORNERS)

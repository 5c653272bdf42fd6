import contextlib
import io
import json
import math
import re
import shutil
import textwrap
from pathlib import Path

import pytest

from omega_lna import datasheet, touchstone
from test_mode_post import mode_post, write_run as write_mode_run
from test_off_post import off_post, write_run as write_off_run
from test_readme_results import assert_record_is_generated, assert_sentence_names_run, assert_table_matches
from test_wake_post import wake_post, write_run as write_wake_run

CASES = Path(__file__).parent / "cases" / "datasheet"
CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
TRIMMED = {"typ": 10, "slow_hot": 12, "slow_cold": 11, "fast_cold": 7}
SAMPLES = 20
SPECS = {spec["name"]: spec for spec in datasheet.read_config(datasheet.ROOT / datasheet.CONFIG)[0]}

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

# REDUCED GAIN
# Figures over the codes as the value at code 0 and the change a code, so that the worst lies at
# code 0 at some corners and at code 15 at others
SWEPT = {
    "step": {"typ": (11.60, 0.01), "slow_hot": (11.50, -0.01), "slow_cold": (11.70, 0.02), "fast_cold": (11.66, -0.02)},
    "step_ceiling": {"typ": (12.40, -0.01), "slow_hot": (12.30, 0.02), "slow_cold": (12.50, -0.02),
                     "fast_cold": (12.20, 0.01)},
    "s11_low_gain": {"typ": (-9.0, 0.02), "slow_hot": (-8.8, -0.01), "slow_cold": (-9.5, 0.01),
                     "fast_cold": (-9.2, -0.02)},
}
STEP_AT_READ = {"typ": 11.95, "slow_hot": 11.62, "slow_cold": 12.21, "fast_cold": 11.70}  # at code 8 and 1.6 GHz
REDUCED_NF = {"typ": 9.8, "slow_hot": 11.2, "slow_cold": 9.1, "fast_cold": 10.4}
MODEL = {  # the model bench's figures in reduced gain, and desense_db in full gain
    "typ": {"iip3_low_gain_dbm": -2.1, "iip3_rise_db": 6.9, "s21_error_low_gain_db": 0.42, "desense_db": 0.30,
            "desense_low_gain_db": 0.12},
    "slow_hot": {"iip3_low_gain_dbm": -3.2, "iip3_rise_db": 7.2, "s21_error_low_gain_db": 0.61, "desense_db": 0.45,
                 "desense_low_gain_db": 0.21},
    "slow_cold": {"iip3_low_gain_dbm": -1.5, "iip3_rise_db": 6.4, "s21_error_low_gain_db": 0.55, "desense_db": 0.25,
                  "desense_low_gain_db": 0.08},
    "fast_cold": {"iip3_low_gain_dbm": -2.8, "iip3_rise_db": 6.6, "s21_error_low_gain_db": 0.38, "desense_db": 0.52,
                  "desense_low_gain_db": 0.17},
}
# Synthetic mode runs a corner: time constants after low_gain rises and after it falls
MODE = {"typ": (40e-9, 20e-9), "slow_hot": (60e-9, 120e-9), "slow_cold": (30e-9, 25e-9), "fast_cold": (50e-9, 30e-9)}
MODE_CODE = 8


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


def reduced_trim_log(corner, code):
    # The trim bench with low_gain high prints four figures
    return (f"code = {code}\ns21_db = {NOMINAL[corner]['s21_db'] - 12:.4f}\n"
            f"nf_max_db = {REDUCED_NF[corner]:.4f}\ns21_ripple_db = 1.2000\n")


def touchstone_text(s21_db, tilt_db=0.0):
    # tilt_db is the change of S21 from 1.6 GHz to 2 GHz, and the same the other way to 1 GHz
    lines = ["!2-port S-parameter file", "# Hz S RI R 50"]
    for hz, tilt in ((1e8, -1.0), (1e9, -1.0), (1.6e9, 0.0), (2e9, 1.0), (1e10, 1.0)):
        s21 = 10 ** ((s21_db + tilt * tilt_db) / 20)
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


def row_value(name, corner, code, logs):
    spec = SPECS[name]
    bench, figure = spec["figure"].split(".")
    if name == "trim_yield":
        return YIELD[corner]
    if name in SWEPT:
        start, change = SWEPT[name][corner]
        return start + change * code
    if bench == "trim":
        return REDUCED_NF[corner] if datasheet.low_gain(spec) else NOMINAL[corner][figure]
    if bench in ("wake", "off", "mode"):
        return logs[bench][corner]["figures"][figure]
    if bench == "model" and figure in MODEL[corner]:
        return MODEL[corner][figure]
    return -5.0 + CORNERS.index(corner) + 0.01 * (code or 0)


def value_rows(logs, model=False):
    rows = []
    for name, spec in SPECS.items():
        if spec["figure"].startswith("model.") and not model:
            continue
        codes = spec.get("at", {}).get("code")
        codes = codes if isinstance(codes, list) else [codes]
        setting = " low_gain=1" if datasheet.low_gain(spec) else ""
        for corner in spec.get("corners", CORNERS):
            for code in codes:
                where = (corner if code is None else f"{corner} code={code}") + setting
                if name == "trim_yield":
                    where = f"{corner}, mean of {SAMPLES} samples"
                rows.append((name, where, row_value(name, corner, code, logs), spec.get("unit", "")))
    return rows


def sparam_log(corner):
    # As ngspice's meas prints it, with the point where a lowest or highest lies
    code = datasheet.STEP_CODE
    figures = {"s11_max_db": row_value("s11_low_gain", corner, code, {}),
               "s21_db": NOMINAL[corner]["s21_db"] - STEP_AT_READ[corner],
               "k_min": row_value("stability_low_gain", corner, code, {}),
               "mu_min": row_value("stability_mu_low_gain", corner, code, {}),
               "step_min_db": row_value("step", corner, code, {}),
               "step_max_db": row_value("step_ceiling", corner, code, {}), "step_db": STEP_AT_READ[corner]}
    lines = ["Note: No compatibility mode selected!", "No. of Data Rows : 201"]
    for name, value in figures.items():
        at = "" if name in ("s21_db", "step_db") else " at=  1.071519e+09"
        lines.append(f"{name:<20}=  {value:e}{at}")
    return "\n".join(lines + ["ngspice-45 done"]) + "\n"


def make_run(folder, logs, model=False, netlist="configured"):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f'{name},"{where}",{value:.6g},{unit},{netlist}' for name, where, value, unit in value_rows(logs, model)]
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

        reduced = spec / "sparam" / f"{corner}_code_{datasheet.STEP_CODE}_low_gain_1"
        reduced.mkdir(parents=True)
        (reduced / "sparam_full.s2p").write_text(touchstone_text(NOMINAL[corner]["s21_db"], 0.3))
        (reduced / "sparam.s2p").write_text(touchstone_text(NOMINAL[corner]["s21_db"] - STEP_AT_READ[corner], 0.6))
        (reduced / "run.log").write_text(sparam_log(corner))
        (reduced / "run.log.cmd").write_text("ngspice -b run.sp\n")

        nominal = spec / "trim" / corner
        nominal.mkdir(parents=True)
        (nominal / "command.log").write_text(trim_log(code, NOMINAL[corner]))
        (nominal / "command.log.cmd").write_text("python3 benches/trim.py\n")
        (nominal / "band_record.csv").write_text(band_text(corner))
        for index in range(SAMPLES):
            sample = spec / "trim" / f"{corner}_sample_{index + 1}"
            sample.mkdir()
            (sample / "command.log").write_text(trim_log(code, sample_figures(corner, index)))
        low = spec / "trim" / f"{corner}_low_gain_1"
        low.mkdir()
        (low / "command.log").write_text(reduced_trim_log(corner, code))
        (low / "command.log.cmd").write_text("python3 benches/trim.py\n")

        if model:
            bench = spec / "model" / corner
            bench.mkdir(parents=True)
            figures = "".join(f"{name} = {value:.4f}\n" for name, value in MODEL[corner].items())
            (bench / "command.log").write_text(f"code = {code}\niip3_dbm = -5.0000\n" + figures)
            (bench / "command.log.cmd").write_text("python3 benches/model.py\n")

        for name in ("wake", "off", "mode"):
            records = spec / name / f"{corner}_code_{WAKE_CODE}"
            records.mkdir(parents=True)
            (records / "run.log").write_text("Note: No compatibility mode selected!\n")
            (records / "run.log.cmd").write_text(f"ngspice -b {name}.sp\n")
            (records / "post.log").write_text(logs[name][corner]["post"])
        shutil.copy(logs["wake"][corner]["wave"], spec / "wake" / f"{corner}_code_{WAKE_CODE}" / "wake_wave.txt")
    return folder


def make_release_run(folder, logs):
    make_run(folder, logs, model=True)
    report = {"version": "1.6c", "name": "lna", "verdict": "PASS", "release": True}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def post_figures(module, folder):
    # The real post script on a synthetic run, as signoff would call it
    printed = io.StringIO()
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(printed):
        patch.setenv("SIGNOFF_DIR", str(folder))
        module.main()
    figures = {}
    for line in printed.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return {"post": printed.getvalue(), "figures": figures}


@pytest.fixture(scope="session")
def wake(tmp_path_factory):
    # One run of each post script a corner, shared by every fake run folder
    cases = {}
    for corner, (wake_tau, off_current) in WAKE.items():
        folder = tmp_path_factory.mktemp(f"wake_{corner}")
        write_wake_run(folder, wake_tau=wake_tau, off_current=off_current)
        cases[corner] = post_figures(wake_post, folder) | {"wave": folder / "wake_wave.txt"}
    return cases


@pytest.fixture(scope="session")
def logs(tmp_path_factory, wake):
    off, mode = {}, {}
    for corner in CORNERS:
        folder = tmp_path_factory.mktemp(f"off_{corner}")
        write_off_run(folder, off_current=WAKE[corner][1])
        off[corner] = post_figures(off_post, folder)
        folder = tmp_path_factory.mktemp(f"mode_{corner}")
        down_tau, up_tau = MODE[corner]
        write_mode_run(folder, down_tau=down_tau, up_tau=up_tau)
        mode[corner] = post_figures(mode_post, folder)
    return {"wake": wake, "off": off, "mode": mode}


@pytest.fixture
def run(tmp_path, logs):
    return make_run(tmp_path / "run", logs)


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
    assert names == ["datasheet_linearity.png", "datasheet_noise_figure.png", "datasheet_reduced_gain.png",
                     "datasheet_results.rst", "datasheet_sparameters.png", "datasheet_trim.png", "datasheet_wake.png"]
    for path in written:
        if path.suffix == ".png":
            assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
            assert 10_000 < path.stat().st_size < datasheet.MAX_PNG_BYTES

    text = (tmp_path / "doc/datasheet_results.rst").read_text()
    assert text.startswith(".. Generated by ``python -m omega_lna.datasheet``")
    assert "``signoff sim signoff/lna.toml mode off sparam trim wake`` (no report.json in the folder)" in text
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


def test_power_down_table(run, tmp_path, logs):
    text = build(run, tmp_path)[-1].read_text()
    section = text.split("Power-down\n~~~~~~~~~~\n", 1)[1].split("Other rows\n", 1)[0]
    assert ".. figure:: datasheet_wake.png" in section
    assert "benches/off_post.py printed into spec/off/CORNER_code_8/post.log" in section
    assert "benches/wake_post.py into spec/wake/CORNER_code_8/post.log of the run above" in section
    assert "on the extracted layout" in section
    assert "off current 70 to 120 ns after pd rose" in section
    assert "the run's last 32 periods, which start at least 1000 ns after pd falls" in section
    assert row_cells(section, "Corner") == ["Off current (uA)", "vdd and vddb (uA)", "pd pin (uA)", "Trim pins (uA)",
                                            "Wake-up (ns)", "Turn-off (ns)", "Spur (dBc)",
                                            "Spur, settling fitted out (dBc)", "Settled gain (dB)"]
    for corner, (wake_tau, off_current) in WAKE.items():
        cells = row_cells(section, corner)
        figures = logs["wake"][corner]["figures"]
        # the synthetic pd pin draws 0.4 uA and the trim pins 0.15 uA, which the off current counts with the supplies
        assert cells[:4] == [f"{off_current * 1e6 + 0.55:.2f}", f"{off_current * 1e6:.2f}", "0.400", "0.150"]
        # within 0.5 dB once 1 - exp(-t / tau) reaches 10^(-0.5/20)
        assert float(cells[4]) == pytest.approx(-wake_tau * 1e9 * math.log(1 - 10 ** (-0.5 / 20)), abs=4)
        assert cells[4:] == [f"{figures['wake_ns']:.0f}", f"{figures['turnoff_ns']:.0f}",
                             f"{figures['spur_dbc']:.1f}", f"{figures['spur_fitted_dbc']:.1f}", "14.00"]

    # The rows come from values.csv, which must agree with each post.log
    cells = row_cells(section, "Off current from vdd, vddb and the pins, pd high")[1:7]
    assert [float(cell) for cell in cells[:3]] == pytest.approx([2.55, 1.55, 4.55], abs=0.01)
    assert cells[3:] == ["uA", "4 corners, code 8", "extracted layout"]
    assert row_cells(section, "Wake-up, aim (stretch)")[0] == "at most 500 (stretch)"


def test_wake_records_of_case(run, logs):
    records = datasheet.read_wake(datasheet.read_run(run), CORNERS, WAKE_CODE,
                                  [SPECS[name] for name in datasheet.WAKE_ROWS])
    assert list(records) == CORNERS
    record = records["slow_cold"]
    printed = logs["wake"]["slow_cold"]["figures"]
    assert record.figures == {name: printed[name] for name in datasheet.WAKE_FIGURES}
    assert record.off == {name: logs["off"]["slow_cold"]["figures"][name] for name in datasheet.OFF_FIGURES}
    # Gain against time after pd falls, less the settled gain: far down at first, inside the band at the end
    assert record.since_fall[0] == pytest.approx(4 / 1.6e9)
    assert record.gain_change[0] < -20
    assert abs(record.gain_change[-1]) < 0.5
    inside = record.since_fall[abs(record.gain_change) <= 0.5]
    assert inside[0] * 1e9 == pytest.approx(record.figures["wake_ns"], abs=1)


def reduced_section(text):
    return text.split("Reduced gain\n~~~~~~~~~~~~\n", 1)[1].split("Power-down\n", 1)[0]


def test_reduced_gain_section(tmp_path, logs):
    run = make_run(tmp_path / "run", logs, model=True)
    written = build(run, tmp_path)
    assert tmp_path / "doc/datasheet_reduced_gain.png" in written
    section = reduced_section(written[-1].read_text())
    assert ".. figure:: datasheet_reduced_gain.png" in section
    assert "S21 at code 8 in full gain (solid, sparam_full.s2p) and in reduced gain (dashed, sparam.s2p)" in section
    assert "spec/sparam/CORNER_code_8_low_gain_1" in section
    assert "spec/mode/CORNER_code_8/post.log" in section
    assert row_cells(section, "Corner") == [
        "Trimmed code", "Step, lowest (dB)", "Step, highest (dB)", "S11, highest (dB)", "Noise figure (dB)",
        "IIP3 (dBm)", "Desensitisation (dB)", "Desensitisation, full gain (dB)", "Settling (ns)"]

    # Each corner's worst over the codes lies at code 0 at some corners and at code 15 at others
    expected = {"typ": ["11.60 (code 0)", "12.40 (code 0)", "-8.7 (code 15)"],
                "slow_hot": ["11.35 (code 15)", "12.60 (code 15)", "-8.8 (code 0)"],
                "slow_cold": ["11.70 (code 0)", "12.50 (code 0)", "-9.3 (code 15)"],
                "fast_cold": ["11.36 (code 15)", "12.35 (code 15)", "-9.2 (code 0)"]}
    for corner in CORNERS:
        cells = row_cells(section, corner)
        mode = logs["mode"][corner]["figures"]
        assert cells[:4] == [str(TRIMMED[corner])] + expected[corner]
        assert cells[4:] == [f"{REDUCED_NF[corner]:.2f}", f"{MODEL[corner]['iip3_low_gain_dbm']:.2f}",
                             f"{MODEL[corner]['desense_low_gain_db']:.2f}", f"{MODEL[corner]['desense_db']:.2f}",
                             f"{mode['settle_ns']:.0f}"]
    # The slower change sets the settling: back to full gain at slow_hot, down to reduced gain at typ
    assert logs["mode"]["slow_hot"]["figures"]["settle_ns"] == logs["mode"]["slow_hot"]["figures"]["settle_up_ns"]
    assert logs["mode"]["typ"]["figures"]["settle_ns"] == logs["mode"]["typ"]["figures"]["settle_down_ns"]

    # The rows beneath span the corners and codes
    assert row_cells(section, "Step to reduced gain, 0.8 to 2.4 GHz, lowest, every code") == [
        "at least 11", "11.7", "11.35", "12", "dB", "4 corners, 16 codes each", "extracted layout"]
    assert row_cells(section, "Noise figure in reduced gain, 0.8 to 2.4 GHz, highest, trimmed code")[1:7] == [
        "9.8", "9.1", "11.2", "dB", "4 corners, code trimmed in full gain", "extracted layout"]
    settles = [logs["mode"][corner]["figures"]["settle_ns"] for corner in CORNERS]
    cells = row_cells(section, "Settling after a low_gain edge, slower of the two")
    assert [float(cell) for cell in cells[2:4]] == pytest.approx([min(settles), max(settles)], abs=0.1)
    assert cells[5] == "4 corners, code 8"
    assert row_cells(section, "Settling after a low_gain edge, aim (stretch)")[0] == "at most 200 (stretch)"
    assert row_cells(section, "Desensitisation by the 0.9 GHz blocker in reduced gain")[1:4] == ["0.12", "0.08", "0.21"]


def test_model_trimmed_another_code(tmp_path, logs):
    run = make_run(tmp_path / "run", logs, model=True)
    path = run / "spec/model/slow_cold/command.log"
    path.write_text(path.read_text().replace("code = 11\n", "code = 10\n"))
    cells = row_cells(reduced_section(build(run, tmp_path, skip={"wake"})[-1].read_text()), "slow_cold")
    assert cells[0] == "11"
    assert cells[5:8] == ["-1.50 (code 10)", "0.08 (code 10)", "0.25 (code 10)"]


def test_reduced_gain_without_model(run, tmp_path):
    section = reduced_section(build(run, tmp_path, skip={"wake"})[-1].read_text())
    assert "The model bench is not in this run." in section
    assert row_cells(section, "typ")[5:8] == ["not in this run", "", ""]
    assert row_cells(section, "IIP3 in reduced gain at 1.6 GHz, trimmed code")[1] == "not in this run"


def test_reduced_gain_records_of_case(run):
    records = datasheet.read_run(run)
    datasheet.read_trim_runs(records, CORNERS, SAMPLES)
    record = datasheet.read_reduced(records, CORNERS, SPECS)["fast_cold"]
    assert record.full.s21_db_at(1.6e9) == pytest.approx(14.4, abs=1e-5)
    assert record.reduced.s21_db_at(1.6e9) == pytest.approx(14.4 - 11.70, abs=1e-5)
    # the full sweep tilts 0.3 dB and the reduced one 0.6 dB from 1.6 to 2 GHz
    assert record.full.s21_db_at(2e9) - record.reduced.s21_db_at(2e9) == pytest.approx(11.70 - 0.3, abs=1e-5)
    assert record.sparam["step_min_db"] == pytest.approx(11.66 - 0.02 * 8)
    assert record.mode_code == MODE_CODE and record.model is None


def test_model_rows_are_used_when_present(tmp_path, logs):
    run = make_run(tmp_path / "run", logs, model=True)
    text = build(run, tmp_path, skip={"wake"})[-1].read_text()
    assert "not in this run" not in text
    assert row_cells(text, "IIP3 at 1.6 GHz, trimmed code")[1:4] == ["-5", "-5", "-2"]
    assert row_cells(text, "IIP3 at 1.6 GHz, trimmed code")[-1] == "model"


def test_schematic_run_says_schematic(tmp_path, logs):
    run = make_run(tmp_path / "run", logs, netlist="schematic")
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


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def drop_lines(path, start):
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith(start)))


def edit_file(name, old, new):
    return lambda run: rewrite(run / name, old, new)


def drop_file(name):
    return lambda run: (run / name).unlink()


def drop_folder(name):
    return lambda run: shutil.rmtree(run / name)


REDUCED_RUN = "spec/sparam/typ_code_8_low_gain_1"
GARBLED_TOUCHSTONE = "# Hz S RI R 50\n1e8 0.2 0.0 nan\n"
REDUCED_EDITS = {
    "sparam run missing": (drop_folder("spec/sparam/slow_cold_code_8_low_gain_1"),
                           "spec/sparam holds no run at slow_cold, code 8, low_gain high"),
    "sparam run at another code": (lambda run: (run / REDUCED_RUN).rename(run / "spec/sparam/typ_code_9_low_gain_1"),
                                   "spec/sparam holds no run at typ, code 8, low_gain high"),
    "two sparam runs": (lambda run: shutil.copytree(run / REDUCED_RUN, run / "spec/sparam/typ_code_8.0_low_gain_1.0"),
                        "two sparam runs at typ, code 8, low_gain high"),
    "full gain missing": (drop_file(f"{REDUCED_RUN}/sparam_full.s2p"), "sparam_full.s2p is missing"),
    "full gain garbled": (lambda run: (run / REDUCED_RUN / "sparam_full.s2p").write_text(GARBLED_TOUCHSTONE),
                          "not 9 finite"),
    "full gain of another run": (lambda run: (run / REDUCED_RUN / "sparam_full.s2p").write_text(touchstone_text(13.0)),
                                 "the step at 1.6 GHz reads 11.4500 dB .* and 11.9500 dB in run.log"),
    "full gain on another sweep": (edit_file(f"{REDUCED_RUN}/sparam_full.s2p", "1.000000e+09", "1.100000e+09"),
                                   "lie at different frequencies"),
    "reduced gain of another run": (lambda run: (run / REDUCED_RUN / "sparam.s2p").write_text(touchstone_text(2.0)),
                                    "2.0000 dB in sparam.s2p and 1.5500 dB in run.log"),
    "step not measured": (lambda run: drop_lines(run / REDUCED_RUN / "run.log", "step_db"), "gives step_db 0 times"),
    "step of another run": (edit_file("spec/values.csv", 'step,"typ code=8 low_gain=1",11.68',
                                      'step,"typ code=8 low_gain=1",11.5'),
                            "row step reads 11.5 at typ in values.csv and 11.68 in .*run.log, so they are not one run"),
    "step missing at one code": (lambda run: drop_lines(run / "spec/values.csv", 'step,"fast_cold code=3'),
                                 "63 values of row step, not 64"),
    "trim run missing": (drop_folder("spec/trim/fast_cold_low_gain_1"),
                         "spec/trim holds no run at fast_cold, low_gain high"),
    "trim run of another part": (edit_file("spec/trim/fast_cold_low_gain_1/command.log", "code = 7", "code = 9"),
                                 "trimmed code 9 and .* code 7, so they are not one part"),
    "trim run garbled": (edit_file("spec/trim/typ_low_gain_1/command.log", "nf_max_db = 9.8000", "nf_max_db = nan"),
                         "value of nf_max_db is not finite"),
    "noise figure of another run": (edit_file("spec/values.csv", 'noise_figure_low_gain,"slow_hot low_gain=1",11.2',
                                              'noise_figure_low_gain,"slow_hot low_gain=1",10.2'),
                                    "noise_figure_low_gain reads 10.2 at slow_hot .* so they are not one run"),
    "mode run missing": (drop_folder("spec/mode/typ_code_8"), "spec/mode holds no run at typ, code 8"),
    "mode post log missing": (drop_file("spec/mode/slow_hot_code_8/post.log"),
                              "mode/slow_hot_code_8/post.log is missing"),
    "mode post log without settling": (lambda run: drop_lines(run / "spec/mode/typ_code_8/post.log", "settle_ns"),
                                       "no value for settle_ns"),
    "mode values of another run": (edit_file("spec/values.csv", 'mode_step,"slow_cold code=8",',
                                             'mode_step,"slow_cold code=8",1'),
                                   "row mode_step reads 1[0-9.]* at slow_cold in values.csv"),
}


@pytest.mark.parametrize("edit, match", REDUCED_EDITS.values(), ids=REDUCED_EDITS.keys())
def test_missing_or_garbled_reduced_gain_records(run, tmp_path, edit, match):
    edit(run)
    assert_fails_and_writes_nothing(run, tmp_path, match, skip={"wake"})


POWER_DOWN_EDITS = {
    "off run missing": (drop_folder("spec/off/slow_cold_code_8"), "spec/off holds no run at slow_cold, code 8"),
    "off post log missing": (drop_file("spec/off/typ_code_8/post.log"), "off/typ_code_8/post.log is missing"),
    "off post log garbled": (edit_file("spec/off/fast_cold_code_8/post.log", "pd_pin_ua = 0.4000", "pd_pin_ua = n/a"),
                             "value of pd_pin_ua is not a number"),
    "wake post log without the fitted spur": (lambda run: drop_lines(run / "spec/wake/typ_code_8/post.log", "spur_fit"),
                                              "no value for spur_fitted_dbc"),
}


@pytest.mark.parametrize("edit, match", POWER_DOWN_EDITS.values(), ids=POWER_DOWN_EDITS.keys())
def test_missing_or_garbled_power_down_records(run, tmp_path, edit, match):
    edit(run)
    assert_fails_and_writes_nothing(run, tmp_path, match)


@pytest.mark.parametrize("edit, match", [
    (drop_file("spec/model/slow_hot/command.log"), "model/slow_hot/command.log is missing"),
    (lambda run: drop_lines(run / "spec/model/typ/command.log", "desense_db"), "no value for desense_db"),
    (edit_file("spec/values.csv", 'desense_low_gain,"fast_cold",0.17', 'desense_low_gain,"fast_cold",0.7'),
     "row desense_low_gain reads 0.7 at fast_cold in values.csv and 0.17 in"),
])
def test_missing_or_garbled_model_records(tmp_path, logs, edit, match):
    run = make_run(tmp_path / "run", logs, model=True)
    edit(run)
    assert_fails_and_writes_nothing(run, tmp_path, match, skip={"wake"})


def test_run_without_mode_bench(run, tmp_path):
    stale = tmp_path / "doc/datasheet_reduced_gain.png"
    stale.parent.mkdir()
    stale.write_bytes(b"old")
    shutil.rmtree(run / "spec/mode")
    path = run / "spec/values.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("mode_")))
    with pytest.raises(datasheet.RecordError, match="0 values of row mode_settle, not 4"):
        build(run, tmp_path, skip={"wake"})
    assert stale.read_bytes() == b"old"

    written = build(run, tmp_path, skip={"wake", "reduced_gain"})
    assert not stale.exists() and stale not in written
    section = reduced_section(written[-1].read_text())
    assert "The figure and the corner table were not made in this build: it was left out with --skip" in section
    assert "Corner" not in section
    assert row_cells(section, "Settling after a low_gain edge, slower of the two")[1] == "not in this run"
    assert row_cells(section, "Step to reduced gain, 0.8 to 2.4 GHz, lowest, every code")[1] == "11.7"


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
def release(tmp_path, logs):
    run = make_release_run(tmp_path / "run", logs)
    readme = shutil.copy(CASES / "readme.md", tmp_path / "README.md")
    return run, readme


def table_cells(readme, label):
    line = next(line for line in readme.read_text().splitlines() if line.startswith(f"| {label} |"))
    return [cell.strip() for cell in line.strip("|").split("|")][1:]


def test_readme_table_and_record_from_run(release, tmp_path, logs):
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
        "at most 10 uA", "4.55 uA", "slow_hot at code 8"]
    assert table_cells(readme, "Wake-up, aim (own row)")[0] == "at most 500 ns (stretch)"
    assert table_cells(readme, "Rail excursion through turn-off and wake-up (own row)")[1:] == [
        "0.000 V", "every corner at code 8"]

    # Reduced gain: the lowest step lies at code 15 and the highest S11 at code 15 of another corner
    assert table_cells(readme, "Step to reduced gain, 0.8 to 2.4 GHz, lowest, every code (own row)") == [
        "at least 11 dB", "11.35 dB", "slow_hot at code 15"]
    assert table_cells(readme, "Step to reduced gain, 0.8 to 2.4 GHz, highest, every code (own row)") == [
        "at most 13 dB", "12.60 dB", "slow_hot at code 15"]
    assert table_cells(readme, "S11 in reduced gain, 0.8 to 2.4 GHz, every code (own row)") == [
        "at most -8 dB", "-8.7 dB", "typ at code 15"]
    assert table_cells(readme, "Noise figure in reduced gain, 0.8 to 2.4 GHz, trimmed code (own row)") == [
        "at most 13 dB", "11.20 dB", "slow_hot at code 12"]
    assert table_cells(readme, "IIP3 from the model in reduced gain, trimmed code (own row)") == [
        "at least -4 dBm", "-3.20 dBm", "slow_hot at code 12"]
    assert table_cells(readme, "IIP3 rise from full to reduced gain, trimmed code (own row)") == [
        "at least 6 dB", "6.40 dB", "slow_cold at code 11"]
    assert table_cells(readme, "Model against transistors in reduced gain, S21 at 1.6 GHz, every code (own row)") == [
        "at most 1 dB", "0.610 dB", "slow_hot"]
    assert table_cells(readme, "Desensitisation by the 0.9 GHz blocker in reduced gain, trimmed code (own row)") == [
        "at most 1 dB", "0.21 dB", "slow_hot at code 12"]
    settle = max(logs["mode"][corner]["figures"]["settle_ns"] for corner in CORNERS)
    assert table_cells(readme, "Settling after a low_gain edge, code 8 (own row)") == [
        "at most 500 ns", f"{settle:.0f} ns", "slow_hot at code 8"]
    assert table_cells(readme, "Settling after a low_gain edge, aim (own row)")[0] == "at most 200 ns (stretch)"
    assert table_cells(readme, "Tone gain step to reduced gain, code 8 (own row)")[0] == "11 to 13 dB"
    assert table_cells(readme, "Rail excursion through both low_gain edges (own row)")[1:] == [
        "0.000 V", "every corner at code 8"]

    rows = [line.split(",")[0] for line in record.read_text().splitlines() if not line.startswith("#")][1:]
    specs, _ = datasheet.read_config(datasheet.ROOT / datasheet.CONFIG)
    assert set(rows) == {spec["name"] for spec in specs}
    assert rows.count("s21") == rows.count("noise_figure") == 2


@pytest.mark.parametrize("lowered, where", [
    ({"typ code=0": "11.2"}, "typ at code 0"),
    ({"fast_cold code=15": "11.2"}, "fast_cold at code 15"),
    ({"typ code=0": "11.2", "fast_cold code=15": "11.2"}, "typ at code 0 and fast_cold at code 15"),
])
def test_lowest_step_in_either_order(release, tmp_path, lowered, where):
    # The first and the last step in values.csv, each taken lower than slow_hot's 11.35 at code 15
    run, readme = release
    path = run / "spec/values.csv"
    text = path.read_text()
    for place, value in lowered.items():
        text = re.sub(rf'(?m)^(step,"{place} low_gain=1"),[^,]+', rf"\g<1>,{value}", text)
    path.write_text(text)
    build(run, tmp_path, readme=readme, skip={"wake"})
    assert table_cells(readme, "Step to reduced gain, 0.8 to 2.4 GHz, lowest, every code (own row)")[1:] == [
        "11.20 dB", where]
    section = reduced_section((tmp_path / "doc/datasheet_results.rst").read_text())
    for place in lowered:
        corner, code = place.split(" code=")
        assert row_cells(section, corner)[1] == f"11.20 (code {code})"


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


def test_readme_needs_model_rows(tmp_path, logs):
    run = make_run(tmp_path / "run", logs)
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


def test_bench_output_of_case():
    # Logs and Touchstone files as the benches wrote them at typ, one `signoff sim` a bench on the extracted core
    # (the mode bench on the schematic)
    output = datasheet.Run(CASES / "bench_output", "", None, None, "", {})
    runs = {bench: datasheet.bench_runs(output, bench, CORNERS) for bench in ("sparam", "trim", "off", "mode", "wake")}
    assert list(runs["sparam"]) == [("typ", 8, 1)] and list(runs["trim"]) == [("typ", None, 1)]

    folder = datasheet.bench_run(runs["sparam"], output, "sparam", "typ", 8, 1)
    sparam = datasheet.measured_figures(folder / "run.log", datasheet.SPARAM_REDUCED_FIGURES)
    full, reduced = touchstone.read(folder / "sparam_full.s2p"), touchstone.check_run(folder)
    assert full.s21_db_at(1.6e9) - reduced.s21_db_at(1.6e9) == pytest.approx(sparam["step_db"], abs=1e-3)
    assert sparam["step_min_db"] < sparam["step_db"] < sparam["step_max_db"]

    trim = datasheet.trim_figures(runs["trim"][("typ", None, 1)], datasheet.REDUCED_TRIM_FIGURES)
    # the trim bench and the sparam bench read the same part at code 8
    assert trim["code"] == 8 and trim["s21_db"] == pytest.approx(reduced.s21_db_at(1.6e9), abs=1e-3)
    model = datasheet.printed_figures(output.folder / "spec/model/typ/command.log", datasheet.MODEL_REDUCED_FIGURES)
    assert model["desense_low_gain_db"] < model["desense_db"]
    for bench, names in (("off", datasheet.OFF_FIGURES), ("mode", datasheet.MODE_FIGURES),
                         ("wake", datasheet.WAKE_FIGURES)):
        datasheet.printed_figures(datasheet.bench_run(runs[bench], output, bench, "typ", 8) / "post.log", names)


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

import csv
import importlib.util
from pathlib import Path

import pytest

from omega_lna.spice import SpiceError, run_deck

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("trim_bench_record", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_bench)

POINTS = trim_bench.BAND_POINTS
FREQUENCIES = [0.8e9 + index * 0.05e9 for index in range(POINTS)]


def band_lines(name, values):
    return [f" frequency       {name}       "] + [f" {hz:.8e} {value:.8e} " for hz, value in zip(FREQUENCIES, values)]


def write_bands(folder, gain_of, noise_of):
    # Gain and noise differ by code and by frequency, so a swapped column or code shows
    values = {}
    for code in trim_bench.CODES:
        gains = [gain_of(code, index) for index in range(POINTS)]
        noises = [noise_of(code, index) for index in range(POINTS)]
        (folder / trim_bench.band_file("s21", code)).write_text("\n".join(band_lines("s21_band", gains)) + "\n")
        (folder / trim_bench.band_file("nf", code)).write_text("\n".join(band_lines("nf_band", noises)) + "\n")
        values[f"s21_{code}"] = round(gains[trim_bench.READ_INDEX], 5)
        values[f"nf_max_{code}"] = round(max(noises), 5)
    return values


def gain(code, index):
    return 5.0 + 0.6 * code - 0.01 * (index - 16) ** 2


def noise(code, index):
    return 3.0 + 0.02 * index + 0.1 * (15 - code) / 15


def test_band_record_holds_every_code_and_frequency(tmp_path):
    values = write_bands(tmp_path, gain, noise)
    trim_bench.write_band_record(tmp_path, values)

    with open(tmp_path / trim_bench.BAND_RECORD, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0]) == ["code", "frequency_hz", "s21_db", "nf_db"]
    assert len(rows) == 16 * POINTS
    at_read = [row for row in rows if row["frequency_hz"] == "1600000000"]
    assert [int(row["code"]) for row in at_read] == list(range(16))
    assert float(at_read[10]["s21_db"]) == pytest.approx(11.0, abs=1e-6)
    last = rows[-1]
    assert (last["code"], last["frequency_hz"]) == ("15", "2400000000")
    assert float(last["nf_db"]) == pytest.approx(3.64, abs=1e-6)
    assert not list(tmp_path.glob("*_band_*.txt"))


@pytest.mark.parametrize("change, match", [
    (lambda values: values.update(s21_7=values["s21_7"] + 0.01), "S21 at 1.6 GHz of code 7"),
    (lambda values: values.update(nf_max_0=values["nf_max_0"] - 0.01), "highest noise figure of code 0"),
])
def test_band_files_against_printed_figures(tmp_path, change, match):
    values = write_bands(tmp_path, gain, noise)
    change(values)
    with pytest.raises(SpiceError, match=match):
        trim_bench.write_band_record(tmp_path, values)
    assert not (tmp_path / trim_bench.BAND_RECORD).exists()


def test_missing_band_file(tmp_path):
    values = write_bands(tmp_path, gain, noise)
    (tmp_path / trim_bench.band_file("nf", 9)).unlink()
    with pytest.raises(SpiceError, match="wrote no nf_band_9.txt"):
        trim_bench.write_band_record(tmp_path, values)


@pytest.mark.parametrize("edit, match", [
    (lambda lines: lines[:-1], "holds 32 rows"),
    (lambda lines: [" index  nf_band"] + lines[1:], "not frequency"),
    (lambda lines: lines[:5] + [" 1.0e9 3.0 4.0"] + lines[6:], "of two columns"),
])
def test_garbled_band_file(tmp_path, edit, match):
    values = write_bands(tmp_path, gain, noise)
    path = tmp_path / trim_bench.band_file("nf", 4)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(SpiceError, match=match):
        trim_bench.write_band_record(tmp_path, values)


def test_pad_noise_figure_band_file(tmp_path):
    # A matched 6 dB pad at 290 K reads 6 dB at every point of the band file that ngspice writes
    k = 10 ** (6 / 20)
    series, shunt = 50 * (k - 1) / (k + 1), 2 * 50 * k / (k * k - 1)
    dtemp = trim_bench.SOURCE_TEMP - 27
    lines = ["* matched pad", ".temp 27"] + trim_bench.port_lines(27)
    lines += [f"Rpad1 rfin mid {series:.9g} dtemp={dtemp:.6g}", f"Rpad2 mid load {series:.9g} dtemp={dtemp:.6g}",
              f"Rpad3 mid 0 {shunt:.9g} dtemp={dtemp:.6g}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += trim_bench.noise_figure_lines("nf_pad", "nf_band_0.txt") + [".endc", ".end"]
    values = run_deck("\n".join(lines) + "\n", tmp_path, ["nf_pad"], deck_name="pad.sp")

    band = trim_bench.read_band(tmp_path / "nf_band_0.txt")
    assert [hz for hz, _ in band] == pytest.approx(FREQUENCIES)
    assert [value for _, value in band] == pytest.approx([6.0] * POINTS, abs=0.1)
    assert max(value for _, value in band) == pytest.approx(values["nf_pad"], abs=1e-5)

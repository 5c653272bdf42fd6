import cmath
import math
from pathlib import Path

import pytest

from omega_lna import touchstone
from omega_lna.spice import run_deck

ROOT = Path(__file__).resolve().parent.parent


def bench_record_lines():
    # The Touchstone lines of the sparam bench itself, from its label to the next blank line
    lines = (ROOT / "benches/sparam.sp").read_text().splitlines()
    start = lines.index("* TOUCHSTONE RECORD")
    end = lines.index("", start)
    return lines[start:end]


# NGSPICE'S WRITER
def test_bench_writes_known_two_port(tmp_path):
    # 50 ohm in series, then 100 ohm to ground at port 2: S11 = 0.25, S21 = S12 = 0.5, S22 = 0
    deck = ["* resistive two-port",
            "Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50",
            "Vport2 p2 0 dc 0 ac 0 portnum 2 z0 50",
            "Rseries p1 p2 50",
            "Rshunt p2 0 100",
            ".control", "sp dec 5 0.1G 10G"] + bench_record_lines() + [".endc", ".end"]
    run_deck("\n".join(deck) + "\n", tmp_path, [], deck_name="pad.sp")

    two_port = touchstone.read(tmp_path / "sparam.s2p")
    assert two_port.z0 == 50
    assert len(two_port.frequency_hz) == 11
    assert two_port.frequency_hz[0] == pytest.approx(1e8)
    assert two_port.frequency_hz[-1] == pytest.approx(1e10)
    for s11, s21, s12, s22 in zip(two_port.s11, two_port.s21, two_port.s12, two_port.s22):
        assert s11 == pytest.approx(0.25, abs=1e-6)
        assert s21 == pytest.approx(0.5, abs=1e-6)
        assert s12 == pytest.approx(0.5, abs=1e-6)
        assert s22 == pytest.approx(0.0, abs=1e-6)
    assert two_port.s21_db_at(1.6e9) == pytest.approx(20 * math.log10(0.5), abs=1e-5)


# READER
def data_line(form, frequency, values):
    words = [f"{frequency:g}"]
    for value in values:
        if form == "RI":
            words += [f"{value.real:.9g}", f"{value.imag:.9g}"]
        elif form == "MA":
            words += [f"{abs(value):.9g}", f"{math.degrees(cmath.phase(value)):.9g}"]
        else:
            words += [f"{20 * math.log10(abs(value)):.9g}", f"{math.degrees(cmath.phase(value)):.9g}"]
    return " ".join(words)


@pytest.mark.parametrize("form", ["RI", "MA", "DB"])
def test_formats_agree(form):
    values = [0.1 - 0.2j, 3.0 + 4.0j, 0.01j, -0.3 + 0.1j]
    text = f"! made here\n# GHz S {form} R 75\n{data_line(form, 1.0, values)}\n{data_line(form, 2.0, values)}\n"
    two_port = touchstone.parse(text)
    assert two_port.frequency_hz == [1e9, 2e9]
    assert two_port.z0 == 75
    assert two_port.s11[0] == pytest.approx(values[0])
    assert two_port.s21[0] == pytest.approx(values[1])
    assert two_port.s12[0] == pytest.approx(values[2])
    assert two_port.s22[1] == pytest.approx(values[3])


def test_interpolation_is_linear_in_db():
    gains = [10 ** (0 / 20), 10 ** (-6 / 20)]
    text = "# Hz S MA R 50\n" + "\n".join(f"{hz:g} 0 0 {gain} 0 0 0 0 0" for hz, gain in zip((1e9, 2e9), gains))
    two_port = touchstone.parse(text)
    assert two_port.s21_db_at(1.25e9) == pytest.approx(-1.5)
    assert two_port.s21_db_at(2e9) == pytest.approx(-6.0)
    with pytest.raises(touchstone.TouchstoneError, match="outside the sweep"):
        two_port.s21_db_at(2.5e9)


GOOD_LINES = "1e9 0.1 0 0.5 0 0 0 0.2 0\n2e9 0.1 0 0.5 0 0 0 0.2 0\n"


@pytest.mark.parametrize("text, match", [
    (GOOD_LINES, "before the option line"),
    ("# Hz Y RI R 50\n" + GOOD_LINES, "not S-parameters"),
    ("# Hz S RI R 50\n# Hz S RI R 50\n" + GOOD_LINES, "second option line"),
    ("# Hz S RI R 50\n1e9 0.1 0 0.5 0 0 0 0.2\n", "8 values"),
    ("# Hz S RI R 50\n1e9 0.1 0 0.5 0 0 0 0.2 nan\n2e9 0.1 0 0.5 0 0 0 0.2 0\n", "not 9 finite"),
    ("# Hz S RI R 50\n1e9 0.1 0 0.5 0 0 0 0.2 x\n", "not numbers"),
    ("# Hz S RI R 50\n2e9 0.1 0 0.5 0 0 0 0.2 0\n1e9 0.1 0 0.5 0 0 0 0.2 0\n", "do not rise"),
    ("# Hz S RI R 50\n1e9 0.1 0 0.5 0 0 0 0.2 0\n", "1 frequency points"),
    ("! nothing\n", "no option line"),
])
def test_garbled_file_raises(text, match):
    with pytest.raises(touchstone.TouchstoneError, match=match):
        touchstone.parse(text)


def test_missing_file_raises(tmp_path):
    with pytest.raises(touchstone.TouchstoneError, match="missing"):
        touchstone.read(tmp_path / "none.s2p")


# COLLECTION
def sparam_run(folder, name, s21_db, logged_db=None):
    run = folder / "spec/sparam" / name
    run.mkdir(parents=True)
    gain = 10 ** (s21_db / 20)
    (run / "sparam.s2p").write_text(f"# Hz S RI R 50\n1e9 0.1 0 {gain} 0 0 0 0 0\n2e9 0.1 0 {gain} 0 0 0 0 0\n")
    logged = s21_db if logged_db is None else logged_db
    (run / "run.log").write_text(f"s21_db              =  {logged:e}\n")


def test_collect_names_files_by_corner_and_code(tmp_path):
    runs = tmp_path / "runs"
    for corner, base in (("typ", 13.0), ("slow_hot", 12.0)):
        for code in (3, 12):
            sparam_run(runs, f"{corner}_code_{code}.0", base + code / 100)
    output = tmp_path / "out"
    output.mkdir()
    (output / "old_code_1.s2p").write_text("stale")

    written = touchstone.collect(runs, output, ["typ", "slow_hot"], codes=(3, 12))
    assert sorted(path.name for path in output.iterdir()) == [
        "slow_hot_code_12.s2p", "slow_hot_code_3.s2p", "typ_code_12.s2p", "typ_code_3.s2p"]
    assert len(written) == 4
    assert touchstone.read(output / "slow_hot_code_12.s2p").s21_db_at(1.6e9) == pytest.approx(12.12)


def test_collect_missing_run_raises(tmp_path):
    sparam_run(tmp_path, "typ_code_3", 13.0)
    with pytest.raises(touchstone.TouchstoneError, match="typ code 12"):
        touchstone.collect(tmp_path, tmp_path / "out", ["typ"], codes=(3, 12))
    assert not (tmp_path / "out").exists()


def test_collect_twice_the_same_run_raises(tmp_path):
    sparam_run(tmp_path, "typ_code_3", 13.0)
    sparam_run(tmp_path, "typ_code_3.0", 13.0)
    with pytest.raises(touchstone.TouchstoneError, match="two sparam runs"):
        touchstone.collect(tmp_path, tmp_path / "out", ["typ"], codes=(3,))


def test_collect_file_against_its_log(tmp_path):
    sparam_run(tmp_path, "typ_code_3", 13.0, logged_db=13.5)
    with pytest.raises(touchstone.TouchstoneError, match="13.0000 dB in sparam.s2p and 13.5000 dB in run.log"):
        touchstone.collect(tmp_path, tmp_path / "out", ["typ"], codes=(3,))


def test_main_fails_on_empty_folder(tmp_path, capsys):
    assert touchstone.main([str(tmp_path), str(tmp_path / "out")]) == 1
    assert "no sparam run" in capsys.readouterr().err

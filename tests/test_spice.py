import math
import shutil
from pathlib import Path

import pytest

from omega_lna import spice
from omega_lna.spice import SpiceError

CASES = Path(__file__).parent / "cases" / "trim"
NAMES = ["trim_s21_3", "s21_3", "ripple_3", "nf_max_3"]


def case(name):
    return (CASES / name).read_text()


def fake_ngspice(folder, body):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return folder


# LOG PARSING
def test_good_log_values():
    text = case("good.log")
    spice.check_log(text)
    values = spice.parse_values(text, NAMES)
    assert values == {"trim_s21_3": 10.70012, "s21_3": 10.69874,
                      "ripple_3": 3.596321, "nf_max_3": 9.332146}


def test_analysis_banner_is_not_a_value():
    with pytest.raises(SpiceError, match="no value for temp"):
        spice.parse_values(case("good.log"), ["temp"])


@pytest.mark.parametrize("name, message", [
    ("missing.log", "no value for ripple_3"),
    ("nan.log", "not finite"),
    ("complex.log", "not a number"),
    ("garbled.log", "not a number"),
])
def test_bad_value_raises(name, message):
    text = case(name)
    spice.check_log(text)
    with pytest.raises(SpiceError, match=message):
        spice.parse_values(text, NAMES)


@pytest.mark.parametrize("name", ["error.log", "aborted.log"])
def test_failure_line_raises(name):
    text = case(name)
    assert spice.parse_values(text, NAMES)["nf_max_3"] == 9.332146
    with pytest.raises(SpiceError, match="reported a failure"):
        spice.check_log(text)


def test_value_printed_twice_raises():
    with pytest.raises(SpiceError, match="2 times"):
        spice.parse_values("s21_3 = 1.0\ns21_3 = 2.0\n", ["s21_3"])


# RUNNER
def test_missing_simulator_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on the PATH"):
        spice.run_deck("* deck\n.end\n", tmp_path / "run", ["x"])


def test_nonzero_exit_raises(tmp_path, monkeypatch):
    bin_dir = fake_ngspice(tmp_path / "bin", "echo 'x = 1.0'\nexit 3")
    monkeypatch.setenv("PATH", str(bin_dir))
    with pytest.raises(SpiceError, match="exited with code 3"):
        spice.run_deck("* deck\n.end\n", tmp_path / "run", ["x"])


def test_error_on_stderr_raises(tmp_path, monkeypatch):
    bin_dir = fake_ngspice(tmp_path / "bin", "echo 'x = 1.0'\necho 'Error: no such vector' >&2")
    monkeypatch.setenv("PATH", str(bin_dir))
    with pytest.raises(SpiceError, match="no such vector"):
        spice.run_deck("* deck\n.end\n", tmp_path / "run", ["x"])


def test_values_are_read_from_stdout_alone(tmp_path, monkeypatch):
    script = "echo 'x = 1.0'\necho 'Note: dc value used for op' >&2\necho 'y = 2.0' >&2"
    bin_dir = fake_ngspice(tmp_path / "bin", script)
    monkeypatch.setenv("PATH", str(bin_dir))
    assert spice.run_deck("* deck\n.end\n", tmp_path / "run", ["x"]) == {"x": 1.0}
    with pytest.raises(SpiceError, match="no value for y"):
        spice.run_deck("* deck\n.end\n", tmp_path / "run", ["y"])


def test_time_out_raises(tmp_path, monkeypatch):
    bin_dir = fake_ngspice(tmp_path / "bin", "exec /bin/sleep 30")
    monkeypatch.setenv("PATH", str(bin_dir))
    monkeypatch.setattr(spice, "POLL_SECONDS", 0.05)
    with pytest.raises(SpiceError, match="did not finish within 4 polls"):
        spice.run_deck("* deck\n.end\n", tmp_path / "run", ["x"], polls=4)


def test_deck_and_spiceinit_written(tmp_path, monkeypatch):
    bin_dir = fake_ngspice(tmp_path / "bin", "/bin/cat \"$2\"\necho 'x = 2.5e-3'")
    monkeypatch.setenv("PATH", str(bin_dir))
    values = spice.run_deck("* deck\n.end\n", tmp_path / "run", ["x"], osdi_dir="/kit/osdi")
    assert values == {"x": 2.5e-3}
    init = (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert init[0] == "set num_threads=1"
    assert "osdi /kit/osdi/psp103.osdi" in init
    assert "osdi /kit/osdi/r3_cmc.osdi" in init
    assert (tmp_path / "run" / "deck.sp").read_text() == "* deck\n.end\n"


# NOISE SOURCE TEMPERATURE
def test_source_resistor_noise_at_290_kelvin(tmp_path):
    # The trim bench holds its source at 290 K with dtemp against the corner temperature
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    deck = "\n".join([
        "* source noise at 290 K",
        "V1 emf 0 dc 0 ac 1",
        "Rsource emf out 50 dtemp=-68.15",
        "Rload out 0 50 noisy=0",
        ".temp 85",
        ".control",
        "noise v(out) v1 lin 1 1e9 1e9",
        "let source_noise = onoise_spectrum",
        "print source_noise",
        ".endc",
        ".end", ""])
    value = spice.run_deck(deck, tmp_path, ["source_noise"])["source_noise"]
    expected = math.sqrt(4 * 1.380649e-23 * 290 * 50) / 2
    assert value == pytest.approx(expected, rel=1e-4)

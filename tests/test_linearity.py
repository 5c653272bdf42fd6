import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from omega_lna import linearity, spectrum

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "linearity"
LOW = linearity.TONE_LOW_HZ
HIGH = linearity.TONE_HIGH_HZ
WINDOW = linearity.WINDOW_S

# Cubic with a1 = 5 and a3 = -4/3 * a1 / 0.1 V^2, so the input intercept is 0.1 V peak, -10 dBm in 50 ohm
GAIN = 5.0
INTERCEPT_VOLTS = 0.1
CUBIC = -4.0 / 3.0 * GAIN / INTERCEPT_VOLTS ** 2
INTERCEPT_DBM = 10 * math.log10(INTERCEPT_VOLTS ** 2 / 100 / 1e-3)


def uneven_time(start=695e-9, stop=900e-9, step=30e-12):
    """Steps of about `step`, each up to 30% longer or shorter, as ngspice takes them."""
    count = int((stop - start) / step) + 20
    steps = step * np.random.default_rng(2).uniform(0.7, 1.3, count)
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def emf_for(time, pin_dbm, low=LOW, high=HIGH, balance=1.0):
    amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    return amplitude * (np.sin(2 * np.pi * low * time) + balance * np.sin(2 * np.pi * high * time))


def cubic_output(emf, square=0.0):
    # The matched input sees half the EMF
    drive = emf / 2
    return GAIN * drive + square * drive ** 2 + CUBIC * drive ** 3


def expected_level(pin_dbm):
    """Exact lines of the cubic for two tones of peak a: a1 a + 9/4 a3 a^3 and 3/4 a3 a^3."""
    drive = math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    fundamental = GAIN * drive + 9 / 4 * CUBIC * drive ** 3
    im3 = 3 / 4 * CUBIC * drive ** 3
    return linearity.power_dbm(fundamental), linearity.power_dbm(im3)


# POWER
def test_power_levels():
    assert linearity.power_dbm(1.0) == pytest.approx(10.0)  # 1 V peak in 50 ohm is 10 mW
    assert linearity.available_dbm(2.0) == pytest.approx(10.0)  # 2 V EMF behind 50 ohm, 10 mW available
    assert linearity.power_dbm(0.1j) == pytest.approx(-10.0)
    with pytest.raises(linearity.LinearityError):
        linearity.power_dbm(0.0)
    with pytest.raises(linearity.LinearityError):
        linearity.available_dbm(float("nan"))


def test_intercept_and_slope_arithmetic():
    first = linearity.Level(-35.0, -21.0, -71.0)
    second = linearity.Level(-30.0, -16.0, -56.0)
    assert first.iip3_dbm == pytest.approx(-10.0)
    assert second.iip3_dbm == pytest.approx(-10.0)
    assert linearity.im3_slope(first, second) == pytest.approx(3.0)
    assert linearity.im3_slope(second, first) == pytest.approx(3.0)
    assert linearity.transistor_iip3([first, linearity.Level(-30.0, -16.0, -58.0)]) == pytest.approx(-9.5)
    with pytest.raises(linearity.LinearityError):
        linearity.im3_slope(first, first)
    with pytest.raises(linearity.LinearityError):
        linearity.transistor_iip3([first])


@pytest.mark.parametrize("slope, inside", [(3.0, True), (2.5, True), (3.5, True), (2.4, False), (3.6, False),
                                           (1.0, False), (-3.0, False)])
def test_slope_range(slope, inside):
    assert linearity.slope_in_range(slope) is inside


# SYNTHETIC CUBIC
@pytest.mark.parametrize("pin_dbm", [-35.0, -30.0])
def test_cubic_gives_its_known_intercept(pin_dbm):
    time = uneven_time()
    emf = emf_for(time, pin_dbm)
    measured = linearity.measure_level(time, cubic_output(emf, square=20.0) + 0.3, emf)
    level, tones = measured.level, measured.tones
    fundamental, im3 = expected_level(pin_dbm)
    assert level.pin_dbm == pytest.approx(pin_dbm, abs=0.005)
    assert level.fundamental_dbm == pytest.approx(fundamental, abs=0.01)
    assert level.im3_dbm == pytest.approx(im3, abs=0.01)
    assert linearity.power_dbm(tones.im3_low) == pytest.approx(linearity.power_dbm(tones.im3_high), abs=0.01)
    assert level.iip3_dbm == pytest.approx(pin_dbm + (fundamental - im3) / 2, abs=0.01)
    # The fundamental's own compression, 9/4 a3 a^3, pulls the figure 0.04 and 0.13 dB below the intercept
    assert level.iip3_dbm == pytest.approx(INTERCEPT_DBM, abs=0.15)


def test_cubic_slope_is_three():
    time = uneven_time()
    levels = []
    for pin_dbm in (-35.0, -30.0):
        emf = emf_for(time, pin_dbm)
        levels.append(linearity.measure_level(time, cubic_output(emf), emf).level)
    assert linearity.im3_slope(*levels) == pytest.approx(3.0, abs=0.01)
    assert linearity.transistor_iip3(levels) == pytest.approx(INTERCEPT_DBM, abs=0.1)


@pytest.mark.parametrize("low_dbm, high_dbm", [(-60.0, -66.0), (-66.0, -60.0)])
def test_im3_is_the_mean_of_unequal_products(low_dbm, high_dbm):
    time = uneven_time()
    emf = emf_for(time, -30.0)

    def peak(dbm):
        return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))
    output = (peak(-16) * np.cos(2 * np.pi * LOW * time) + peak(-17) * np.cos(2 * np.pi * HIGH * time + 1)
              + peak(low_dbm) * np.cos(2 * np.pi * (2 * LOW - HIGH) * time + 2)
              + peak(high_dbm) * np.cos(2 * np.pi * (2 * HIGH - LOW) * time + 3))
    level = linearity.measure_level(time, output, emf).level
    assert level.fundamental_dbm == pytest.approx(-16.5, abs=0.01)
    assert level.im3_dbm == pytest.approx(-63.0, abs=0.01)
    assert level.iip3_dbm == pytest.approx(-30 + (-16.5 + 63.0) / 2, abs=0.01)


def test_earlier_window_by_start():
    time = uneven_time(start=495e-9)
    emf = emf_for(time, -30.0)
    output = np.where(time < 700e-9, 0.5, 1.0) * cubic_output(emf)
    last = linearity.measure_level(time, output, emf).level
    early = linearity.measure_level(time, output, emf, start=495e-9).level
    assert last.fundamental_dbm - early.fundamental_dbm == pytest.approx(20 * math.log10(2), abs=0.1)


# SETTLING
@pytest.mark.parametrize("drift_hz", [1.58e9, 1.59e9, 1.6e9, 1.61e9, 1.62e9])
def test_settled_margin_reads_each_halfway_line(drift_hz):
    time = uneven_time()
    emf = emf_for(time, -35.0)
    output = cubic_output(emf) + 2e-6 * np.cos(2 * np.pi * drift_hz * time)
    measured = linearity.measure_level(time, output, emf)
    weaker = min(linearity.power_dbm(measured.tones.im3_low), linearity.power_dbm(measured.tones.im3_high))
    assert measured.tones.drift == pytest.approx(2e-6, rel=0.05)
    assert measured.settled_db == pytest.approx(weaker - linearity.power_dbm(2e-6), abs=0.5)


def test_drifting_gain_is_caught():
    # A gain that rises 1 % across the window, as a bias still settling makes it
    time = uneven_time()
    emf = emf_for(time, -35.0)
    ramp = 1 + 0.01 * (time - time[0]) / (time[-1] - time[0])
    measured = linearity.measure_level(time, cubic_output(emf) * ramp, emf)
    assert measured.settled_db < linearity.SETTLED_DB


def test_post_refuses_a_drifting_output(tmp_path):
    time = uneven_time()
    emf = emf_for(time, -35.0)
    output = cubic_output(emf) * (1 + 0.01 * (time - time[0]) / (time[-1] - time[0]))
    table = "\n".join(f"{t:.12e} {v:.12e} {e:.12e}" for t, v, e in zip(time, output, emf))
    (tmp_path / linearity.WAVE_FILE).write_text(" time v(load) v(emf)\n" + table + "\n")
    done = run_post(tmp_path, pin_dbm=-35)
    assert done.returncode != 0
    assert "not settled" in done.stderr
    assert " = " not in done.stdout


# SOURCE CHECKS
@pytest.mark.parametrize("fault", ["frequency", "balance", "missing tone"])
def test_wrong_emf_raises(fault):
    time = uneven_time()
    if fault == "frequency":
        emf = emf_for(time, -30.0, low=1.59e9, high=1.61e9)
    elif fault == "balance":
        emf = emf_for(time, -30.0, balance=0.9)
    else:
        emf = emf_for(time, -30.0, balance=0.0)
    with pytest.raises(linearity.LinearityError, match="EMF"):
        linearity.measure_level(time, cubic_output(emf), emf)


# SPECTRUM OF A WINDOW
def test_window_lines_fall_on_exact_bins():
    time = uneven_time()
    wave = 0.2 + np.cos(2 * np.pi * 1.6e9 * time) + 1e-4 * np.cos(2 * np.pi * 1.605e9 * time + 0.5)
    window = spectrum.measure_window(time, wave, WINDOW, 1.7e9)
    assert window.resolution == pytest.approx(5e6)
    assert window.line(0.0).real == pytest.approx(0.2, abs=1e-6)
    assert abs(window.line(1.6e9)) == pytest.approx(1.0, rel=5e-4)
    # Phases are referred to the window's start, 700 ns, where 1.605 GHz has run 1123.5 cycles
    assert window.line(1.605e9) == pytest.approx(-1e-4 * np.exp(0.5j), abs=5e-6)
    assert abs(window.line(1.61e9)) < 5e-6


def test_window_refuses_a_frequency_between_bins():
    time = uneven_time()
    window = spectrum.measure_window(time, np.cos(2 * np.pi * 1.6e9 * time), WINDOW, 1.7e9)
    with pytest.raises(spectrum.SpectrumError, match="whole number"):
        window.line(1.6025e9)
    with pytest.raises(spectrum.SpectrumError, match="outside"):
        window.line(1e12)


def test_window_needs_samples_and_fine_steps():
    time = uneven_time()
    wave = np.cos(2 * np.pi * 1.6e9 * time)
    with pytest.raises(spectrum.SpectrumError, match="window"):
        spectrum.measure_window(time, wave, 300e-9, 1.7e9)
    with pytest.raises(spectrum.SpectrumError, match="step"):
        spectrum.measure_window(time, wave, WINDOW, 5e9)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.measure_window(time, wave, -1.0, 1.7e9)
    with pytest.raises(spectrum.SpectrumError, match="nan"):
        spectrum.measure_window(time, np.where(time > 800e-9, np.nan, wave), WINDOW, 1.7e9)


@pytest.mark.parametrize("low, high", [(1.605e9, 1.595e9), (1.6e9, 1.6e9), (1e9, 3e9), (0.0, 1e9)])
def test_two_tone_refuses_bad_tones(low, high):
    time = uneven_time()
    with pytest.raises(spectrum.SpectrumError, match="tones"):
        spectrum.measure_two_tone(time, np.cos(2 * np.pi * 1.6e9 * time), low, high, WINDOW)


# POST SCRIPT
def run_post(folder, pin_dbm=None):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    environment.pop("SIGNOFF_PIN_DBM", None)
    if pin_dbm is not None:
        environment["SIGNOFF_PIN_DBM"] = str(pin_dbm)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "two_tone_post.py")], capture_output=True,
                          text=True, env=environment)


def write_waveforms(folder, pin_dbm=-35.0):
    time = uneven_time()
    emf = emf_for(time, pin_dbm)
    output = cubic_output(emf)
    table = "\n".join(f"{t:.12e} {v:.12e} {e:.12e}" for t, v, e in zip(time, output, emf))
    (folder / linearity.WAVE_FILE).write_text(" time v(load) v(emf)\n" + table + "\n")


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_post_prints_the_figures(tmp_path):
    write_waveforms(tmp_path)
    done = run_post(tmp_path, pin_dbm=-35)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    fundamental, im3 = expected_level(-35.0)
    assert set(printed) == {"pin_dbm", "fundamental_low_dbm", "fundamental_high_dbm", "im3_low_dbm",
                            "im3_high_dbm", "drift_dbm", "fundamental_dbm", "im3_dbm", "settled_db", "iip3_dbm"}
    assert printed["settled_db"] > 40
    assert printed["pin_dbm"] == pytest.approx(-35.0, abs=0.005)
    assert printed["fundamental_dbm"] == pytest.approx(fundamental, abs=0.01)
    assert printed["im3_dbm"] == pytest.approx(im3, abs=0.01)
    assert printed["iip3_dbm"] == pytest.approx(INTERCEPT_DBM, abs=0.1)


def test_post_fails_on_another_level(tmp_path):
    write_waveforms(tmp_path, pin_dbm=-30.0)
    done = run_post(tmp_path, pin_dbm=-35)
    assert done.returncode != 0
    assert " = " not in done.stdout


@pytest.mark.parametrize("text", [None, "", " time v(load) v(emf)\n", " time v(load) v(emf)\n1e-9 0.1 x\n",
                                  " time v(emf) v(load)\n1e-9 0.1 0.2\n", " time v(load) v(emf)\n1e-9 0.1\n",
                                  " time v(load) v(emf)\n1e-9 0.1 0.2\n2e-9 nan 0.2\n"])
def test_post_fails_on_missing_or_garbled_waveform(tmp_path, text):
    if text is not None:
        (tmp_path / linearity.WAVE_FILE).write_text(text)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_post_fails_on_a_cut_waveform(tmp_path):
    write_waveforms(tmp_path)
    path = tmp_path / linearity.WAVE_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "window" in done.stderr


# RUN FOLDERS
def run_folder(tmp_path, bench, corner, log_name, case):
    folder = tmp_path / "out"
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / log_name).write_text((CASES / case).read_text())
    return folder


def test_read_trim_code(tmp_path):
    folder = run_folder(tmp_path, "trim", "typ", "command.log", "trim_good.log")
    assert linearity.read_trim(folder, 1) == {"code": 10}


@pytest.mark.parametrize("case", ["trim_missing.log", "trim_fraction.log", "trim_twice.log"])
def test_read_trim_refuses_bad_logs(tmp_path, case):
    folder = run_folder(tmp_path, "trim", "typ", "command.log", case)
    with pytest.raises(ValueError):
        linearity.read_trim(folder, 0)


def test_read_trim_refuses_an_empty_folder(tmp_path):
    with pytest.raises(linearity.LinearityError, match="found 0"):
        linearity.read_trim(tmp_path, 0)


def test_read_two_tone(tmp_path):
    folder = run_folder(tmp_path, "two_tone", "typ_code_10.0_pin_dbm_-35.0", "post.log", "post_good.log")
    values = linearity.read_two_tone(folder, 0)
    assert values == {"pin_dbm": -35.0, "fundamental_dbm": -21.5, "im3_dbm": -70.25, "iip3_dbm": -10.625,
                      "settled_db": 31.5}
    with pytest.raises(linearity.LinearityError, match="exited"):
        linearity.read_two_tone(folder, 1)


@pytest.mark.parametrize("case", ["post_garbled.log", "post_nan.log", "post_failed.log"])
def test_read_two_tone_refuses_bad_logs(tmp_path, case):
    folder = run_folder(tmp_path, "two_tone", "typ_code_10.0_pin_dbm_-35.0", "post.log", case)
    with pytest.raises(ValueError):
        linearity.read_two_tone(folder, 0)


def test_read_model(tmp_path):
    folder = run_folder(tmp_path, "model", "typ", "command.log", "model_good.log")
    assert linearity.read_model(folder, 0) == {"iip3_dbm": -8.75, "code": 9}
    folder = run_folder(tmp_path / "missing", "model", "typ", "command.log", "trim_good.log")
    with pytest.raises(ValueError, match="iip3_dbm"):
        linearity.read_model(folder, 0)


def test_missing_model_bench_stops(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "lna.toml").write_text('[[bench]]\nname = "trim"\ncommand = "python3 benches/trim.py"\n')
    with pytest.raises(linearity.LinearityError, match="transistor-only"):
        linearity.require_model_bench(tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "model.py").write_text("")
    with pytest.raises(linearity.LinearityError, match="model bench"):
        linearity.require_model_bench(tmp_path)
    (tmp_path / "signoff" / "lna.toml").write_text('[[bench]]\nname = "model"\ncommand = "python3 benches/model.py"\n')
    linearity.require_model_bench(tmp_path)


# RECORDS
def result(corner, code, im3_first, im3_second, model=None):
    levels = {-35.0: linearity.Level(-35.0, -21.0, im3_first), -30.0: linearity.Level(-30.0, -16.0, im3_second)}
    return linearity.CornerResult(corner, code, levels, settled_db={-35.0: 30.0, -30.0: 40.0},
                                  model_code=None if model is None else code, model_iip3_dbm=model)


def passed_run(name):
    return linearity.Run(name, ["signoff"], "2026-12-24T06:00:00+00:00", 90.0, 0, {})


def test_doc_names_corners_apart_and_slopes_outside(tmp_path):
    results = [result("typ", 10, -71.0, -56.0, model=-9.0),  # -10 dBm, slope 3
               result("slow_hot", 12, -67.0, -52.0, model=-9.0),  # -12 dBm, 3 dB below the model
               result("fast_cold", 6, -71.0, -61.0, model=-10.0)]  # slope 2, -9 dBm
    runs = {"typ": {"trim": passed_run("trim_typ")},
            "slow_hot": {"trim": passed_run("trim_slow_hot")},
            "fast_cold": {"trim": linearity.Run("trim_fast_cold", ["signoff"], "2026-12-24T06:00:00+00:00", 5.0, 2,
                                                {}, "expected one trim log, found 0")}}
    moment = linearity.utc_now()
    path = tmp_path / "linearity.rst"
    linearity.write_doc(path, results, runs, moment, moment, "make linearity", False, None)
    text = path.read_text()
    assert "generated by omega_lna/linearity.py" in text
    assert "``make linearity``" in text
    assert "differ by more than 2 dB at slow_hot." in text
    assert "dB/dB at fast_cold" in text
    assert "2.00 (outside)" in text
    assert "trim_fast_cold: expected one trim log, found 0" in text
    assert "The step check was not part of this run." in text

    assert results[0].iip3_dbm == pytest.approx(-10.0)
    assert results[1].difference_db == pytest.approx(-3.0)
    assert results[2].slope == pytest.approx(2.0)


def test_doc_marks_transistor_only(tmp_path):
    path = tmp_path / "linearity.rst"
    moment = linearity.utc_now()
    linearity.write_doc(path, [result("typ", 10, -71.0, -56.0)], {"typ": {"trim": passed_run("trim_typ")}},
                        moment, moment, "python -m omega_lna.linearity --transistor-only", True, None)
    text = path.read_text()
    assert "Transistor figures only" in text
    assert "not run" in text
    assert "differ by more than" not in text


def test_csv_records(tmp_path):
    results = [result("typ", 10, -71.0, -56.0, model=-9.0), linearity.CornerResult("slow_hot", 12)]
    linearity.write_two_tone_csv(results, tmp_path / "two_tone.csv")
    linearity.write_model_csv(results, tmp_path / "model.csv")
    assert (tmp_path / "two_tone.csv").read_text().splitlines() == [
        "corner,code,pin_dbm,fundamental_dbm,im3_dbm", "typ,10,-35.00,-21.000,-71.000", "typ,10,-30.00,-16.000,-56.000"]
    assert (tmp_path / "model.csv").read_text().splitlines() == ["corner,code,iip3_dbm", "typ,10,-9.000"]


# RUNNER
def test_runner_records_and_reuses(tmp_path, monkeypatch):
    monkeypatch.setattr(linearity, "OUTPUT", tmp_path / "build" / "linearity")
    monkeypatch.setattr(linearity, "ROOT", tmp_path)
    calls = []

    def fake_run(command, **options):
        calls.append(command)
        return subprocess.CompletedProcess(command, 1, "printed\n", "")
    monkeypatch.setattr(linearity.subprocess, "run", fake_run)

    def read_code(folder, returncode):
        return {"code": 7}

    def read_nothing(folder, returncode):
        raise linearity.LinearityError(f"signoff sim exited with {returncode}")

    first = linearity.Runner(reuse=True).run("trim_typ", ["signoff/lna.toml", "trim"], read_code)
    assert first.passed and first.values == {"code": 7} and not first.reused
    assert calls[0][:4] == ["signoff", "sim", "signoff/lna.toml", "trim"]
    assert calls[0][-4:] == ["--out", "build/linearity/trim_typ", "-j", "1"]
    assert (tmp_path / "build" / "linearity" / "logs" / "trim_typ.log").read_text() == "printed\n"

    again = linearity.Runner(reuse=True).run("trim_typ", ["signoff/lna.toml", "trim"], read_nothing)
    assert again.reused and again.values == {"code": 7} and len(calls) == 1
    fresh = linearity.Runner(reuse=False).run("trim_typ", ["signoff/lna.toml", "trim"], read_nothing)
    assert not fresh.passed and "exited with 1" in fresh.error and len(calls) == 2

    # A failed record is run again, never reused
    retried = linearity.Runner(reuse=True).run("trim_typ", ["signoff/lna.toml", "trim"], read_code)
    assert retried.passed and not retried.reused and len(calls) == 3

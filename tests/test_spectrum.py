import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from omega_lna import spectrum

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 1.6e9
PERIOD = 1 / FREQUENCY
CYCLES = 32
EMF = 20e-3


def uneven_time(stop=40 * PERIOD):
    """Steps of about 1/40 of a period, each up to 30% longer or shorter, as ngspice takes them."""
    steps = PERIOD / 40 * np.random.default_rng(1).uniform(0.7, 1.3, int(stop / (PERIOD / 40)) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def lines(time, parts):
    """Sum of cosines, each (frequency, peak amplitude, phase)."""
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + phase) for frequency, amplitude, phase in parts)


def dbc(level):
    return 10 ** (level / 20)


# GAIN
@pytest.mark.parametrize("gain", [14.0, 0.0, -3.0])
def test_gain_from_emf(gain):
    time = uneven_time()
    emf = EMF * np.sin(2 * np.pi * FREQUENCY * time)
    output = 0.3 + EMF / 2 * dbc(gain) * np.sin(2 * np.pi * FREQUENCY * time + 0.7)
    output_lines = spectrum.measure(time, output, FREQUENCY, CYCLES)
    emf_lines = spectrum.measure(time, emf, FREQUENCY, CYCLES)
    assert spectrum.gain_db(output_lines, emf_lines) == pytest.approx(gain, abs=0.02)
    assert abs(output_lines.tone) == pytest.approx(EMF / 2 * dbc(gain), rel=1e-3)
    assert output_lines.lines[0].real == pytest.approx(0.3, abs=1e-6)


def test_complex_amplitude_of_a_cosine():
    time = uneven_time()
    result = spectrum.measure(time, lines(time, [(FREQUENCY, 0.05, 0.4)]), FREQUENCY, CYCLES)
    assert result.tone == pytest.approx(0.05 * np.exp(0.4j), abs=5e-5)


# SPURS AND HARMONICS
def test_spur_beside_stronger_harmonics():
    time = uneven_time()
    spur = FREQUENCY * 45 / CYCLES
    wave = lines(time, [(FREQUENCY, 0.1, 0), (2 * FREQUENCY, 0.1 * dbc(-30), 1), (3 * FREQUENCY, 0.1 * dbc(-40), 2),
                        (spur, 0.1 * dbc(-55), 0.3)])
    result = spectrum.measure(time, wave, FREQUENCY, CYCLES)
    assert spectrum.spur_dbc(result) == pytest.approx(-55, abs=0.2)
    assert result.spur_frequency == pytest.approx(spur)
    assert abs(result.harmonics[2]) / abs(result.tone) == pytest.approx(dbc(-30), rel=0.01)
    assert abs(result.harmonics[3]) / abs(result.tone) == pytest.approx(dbc(-40), rel=0.01)


@pytest.mark.parametrize("low_level, high_level", [(-40, -50), (-50, -40)])
def test_worst_of_two_spurs(low_level, high_level):
    time = uneven_time()
    low, high = FREQUENCY * 5 / CYCLES, FREQUENCY * 70 / CYCLES
    wave = lines(time, [(FREQUENCY, 0.1, 0), (low, 0.1 * dbc(low_level), 0), (high, 0.1 * dbc(high_level), 0)])
    result = spectrum.measure(time, wave, FREQUENCY, CYCLES)
    assert spectrum.spur_dbc(result) == pytest.approx(max(low_level, high_level), abs=0.2)
    assert result.spur_frequency == pytest.approx(low if low_level > high_level else high)


def test_window_ends_at_the_last_sample_unless_given_a_start():
    time = uneven_time(stop=60 * PERIOD)
    wave = np.where(time < 20 * PERIOD, 0.0, 0.1) * np.sin(2 * np.pi * FREQUENCY * time)
    last = spectrum.measure(time, wave, FREQUENCY, CYCLES)
    early = spectrum.measure(time, wave, FREQUENCY, CYCLES, start=0.0)
    assert abs(last.tone) == pytest.approx(0.1, rel=1e-3)
    assert abs(early.tone) == pytest.approx(0.1 * 12 / 32, rel=1e-2)


# BAD INPUT
def good():
    time = uneven_time()
    return time, 0.1 * np.sin(2 * np.pi * FREQUENCY * time)


def test_empty_input_raises():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.measure([], [], FREQUENCY, CYCLES)


def test_nan_raises():
    time, wave = good()
    wave[100] = np.nan
    with pytest.raises(spectrum.SpectrumError, match="nan"):
        spectrum.measure(time, wave, FREQUENCY, CYCLES)


def test_record_shorter_than_window_raises():
    time, wave = good()
    with pytest.raises(spectrum.SpectrumError, match="cycles"):
        spectrum.measure(time, wave, FREQUENCY, 41)
    with pytest.raises(spectrum.SpectrumError, match="cycles"):
        spectrum.measure(time, wave, FREQUENCY, CYCLES, start=10 * PERIOD)


@pytest.mark.parametrize("fault", ["swapped", "repeated"])
def test_time_that_does_not_rise_raises(fault):
    time, wave = good()
    if fault == "swapped":
        time[[200, 201]] = time[[201, 200]]
    else:
        time[200] = time[201]
    with pytest.raises(spectrum.SpectrumError, match="rise"):
        spectrum.measure(time, wave, FREQUENCY, CYCLES)


def test_coarse_steps_raise():
    time = np.linspace(0, 40 * PERIOD, 40 * 8 + 1)
    with pytest.raises(spectrum.SpectrumError, match="step"):
        spectrum.measure(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, CYCLES)


def test_mismatched_lengths_and_no_tone_raise():
    time, wave = good()
    with pytest.raises(spectrum.SpectrumError):
        spectrum.measure(time, wave[:-1], FREQUENCY, CYCLES)
    silent = spectrum.measure(time, 0 * wave, FREQUENCY, CYCLES)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.gain_db(spectrum.measure(time, wave, FREQUENCY, CYCLES), silent)


# POST SCRIPT
def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "tone_post.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def write_waveforms(folder, emf_frequency=FREQUENCY):
    time = uneven_time(stop=CYCLES * PERIOD + 5e-9)
    emf = EMF * np.sin(2 * np.pi * emf_frequency * time)
    spur = 1e-4 * np.cos(2 * np.pi * FREQUENCY * 40 / CYCLES * time)
    output = 0.3 + EMF / 2 * dbc(14) * np.sin(2 * np.pi * emf_frequency * time) + spur
    table = "\n".join(f"{t:.10e} {v:.10e} {e:.10e}" for t, v, e in zip(time, output, emf))
    (folder / "tone_wave.txt").write_text(" time              v(rfout)          v(emf)\n" + table + "\n")


def test_post_prints_gain_and_spur(tmp_path):
    write_waveforms(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert set(figures) == {"gain_db", "spur_dbc"}
    assert float(figures["gain_db"]) == pytest.approx(14, abs=0.02)
    assert float(figures["spur_dbc"]) == pytest.approx(20 * np.log10(1e-4 / (EMF / 2 * dbc(14))), abs=0.2)


def test_post_fails_on_a_tone_of_another_frequency(tmp_path):
    write_waveforms(tmp_path, emf_frequency=2e9)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "EMF" in done.stderr


@pytest.mark.parametrize("text", [None, "", " time v(rfout) v(emf)\n", " time v(rfout) v(emf)\n1e-9 0.1 x\n",
                                  " time v(emf) v(rfout)\n1e-9 0.1 0.2\n"])
def test_post_fails_on_missing_or_garbled_file(tmp_path, text):
    if text is not None:
        (tmp_path / "tone_wave.txt").write_text(text)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


# SPUR AFTER A WAKE-UP

def settling_tone(time):
    """A tone whose amplitude rises 4 % and whose DC level drifts 4 mV across the window."""
    ramp = time / time[-1]
    return (0.05 * (0.98 + 0.04 * ramp) * np.cos(2 * np.pi * FREQUENCY * time + 0.3)) + 0.3 + 0.004 * ramp


def test_settling_of_the_tone_is_no_spur():
    time = uneven_time()
    plain = spectrum.spur_dbc(spectrum.measure(time, settling_tone(time), FREQUENCY, CYCLES))
    settled, _ = spectrum.settled_spur_dbc(time, settling_tone(time), FREQUENCY, CYCLES)
    assert plain > -45
    assert settled < -80


def test_a_spur_beside_a_settling_tone_keeps_its_level():
    time = uneven_time()
    values = settling_tone(time) + lines(time, [(1.25e9, 0.05 * 10 ** (-55 / 20), 0.0)])
    level, frequency = spectrum.settled_spur_dbc(time, values, FREQUENCY, CYCLES)
    assert level == pytest.approx(-55, abs=0.5)
    assert frequency == pytest.approx(1.25e9)


def test_settled_spur_checks_the_step():
    time = np.linspace(0, 40 * PERIOD, 200)
    with pytest.raises(spectrum.SpectrumError, match="time step"):
        spectrum.settled_spur_dbc(time, settling_tone(time), FREQUENCY, CYCLES)
    spectrum.settled_spur_dbc(time, settling_tone(time), FREQUENCY, CYCLES, largest_step=0.35)


def test_sliding_tone_matches_each_window():
    time = uneven_time(stop=12 * PERIOD)
    values = settling_tone(time)
    tones = spectrum.sliding_tone(time, values, FREQUENCY, 4, PERIOD, 7)
    for index, tone in enumerate(tones):
        window = spectrum.measure(time, values, FREQUENCY, 4, PERIOD * (1 + index))
        assert abs(tone) == pytest.approx(abs(window.tone), rel=1e-9)

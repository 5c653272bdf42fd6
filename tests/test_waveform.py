import math

import numpy as np
import pytest

from omega_lna import waveform

FREQUENCY = 1.6e9


def test_crossing_interpolates_in_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    values = np.array([0.0, 0.2, 1.0, 0.6, 0.0])
    assert waveform.crossing(time, values, 0.5, True, 0.0) == pytest.approx(1.375e-9)
    assert waveform.crossing(time, values, 0.5, False, 0.0) == pytest.approx(3e-9 + 1e-9 / 6)


def test_crossing_after_a_time_and_missing():
    time = np.arange(6) * 1e-9
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 0.0])
    assert waveform.crossing(time, values, 0.5, True, 1.0e-9) == pytest.approx(2.5e-9)
    with pytest.raises(ValueError, match="pd does not rise"):
        waveform.crossing(time, values, 0.5, True, 3.5e-9, "pd")


def test_average_of_a_ramp_and_a_window_beyond_the_samples():
    time = np.linspace(0.0, 10e-9, 11)
    values = 2.0 * time / 10e-9
    assert waveform.average(time, values, 0.0, 5e-9) == pytest.approx(0.5)
    assert waveform.average(time, values, 5e-9, 10e-9) == pytest.approx(1.5)
    with pytest.raises(ValueError, match="beyond the samples"):
        waveform.average(time, values, 5e-9, 11e-9)


def tone_run(gain_db, step=20e-12, stop=100e-9):
    time = np.arange(0.0, stop + step / 2, step)
    emf = 0.01 * np.sin(2 * math.pi * FREQUENCY * time)
    rfout = 0.3 + 0.5 * 10 ** (gain_db / 20) * emf
    return {"time": time, "v(emf)": emf, "v(rfout)": rfout}


def test_tone_gain_and_envelope_read_a_known_gain():
    wave = tone_run(12.0)
    gain, _ = waveform.tone_gain(wave, FREQUENCY, 32, 50e-9, 0.15)
    assert gain == pytest.approx(12.0, abs=0.01)
    starts, gains = waveform.envelope(wave, FREQUENCY, 4, 10e-9, 50e-9, 0.15)
    assert len(starts) == int(40e-9 * FREQUENCY) - 4 + 1
    assert starts[1] - starts[0] == pytest.approx(1 / FREQUENCY)
    assert np.allclose(gains, 12.0, atol=0.01)


def test_excursion_above_and_below_the_rails():
    time = np.arange(5) * 1e-9
    wave = {"time": time, "v(vdd)": np.full(5, 1.2), "v(vddb)": np.full(5, 1.1),
            "v(vss)": np.zeros(5), "v(vssb)": np.full(5, 0.01),
            "v(a)": np.array([0.5, 1.5, 0.5, 0.5, 0.5]), "v(b)": np.array([0.5, 0.5, 0.5, -0.1, 0.5])}
    assert waveform.excursion(wave, ["v(a)"], 0.0) == pytest.approx(0.3)
    assert waveform.excursion(wave, ["v(b)"], 0.0) == pytest.approx(0.1)
    assert waveform.excursion(wave, ["v(a)", "v(b)"], 2e-9) == pytest.approx(0.1)
    assert waveform.excursion(wave, ["v(a)"], 2e-9) == 0.0

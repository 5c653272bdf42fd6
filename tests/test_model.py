import math

import numpy as np
import pytest

from omega_lna import model
from omega_lna.model import Block, ModelError

SOURCE_DENSITY = 4 * model.BOLTZMANN * 290 * 50


def two_tone_iip3(function, amplitude):
    # Tones on bins 19 and 21 of 256 samples put IM3 on bins 17 and 23, with no leakage
    n = np.arange(256)
    x = amplitude * (np.cos(2 * np.pi * 19 * n / 256) + np.cos(2 * np.pi * 21 * n / 256))
    spectrum = np.abs(np.fft.rfft(function(x))) * 2 / 256
    fundamental, im3 = spectrum[19], spectrum[17]
    return amplitude * math.sqrt(fundamental / im3)


# ONE BLOCK

def test_one_block_intercept():
    block = Block("stage", 4.0, 0.0, -3.0)
    assert model.iip3_amplitude(block) == pytest.approx(math.sqrt(4 / 3 * 4 / 3))


def test_one_block_intercept_matches_two_tones():
    block = Block("stage", 4.0, 0.7, -3.0)
    amplitude = model.iip3_amplitude(block)
    measured = two_tone_iip3(lambda x: 4.0 * x + 0.7 * x ** 2 - 3.0 * x ** 3, 1e-3)
    assert measured == pytest.approx(amplitude, rel=1e-4)


def test_linear_block_has_no_intercept():
    assert model.iip3_amplitude(Block("ladder", 2.0, 0.0, 0.0)) == math.inf


def test_block_without_gain_fails():
    with pytest.raises(ModelError):
        model.iip3_amplitude(Block("dead", 0.0, 1.0, 1.0))


def test_available_power_of_emf():
    # 20 mV peak behind 50 ohm is 1 uW available, -30 dBm
    assert model.available_power_dbm(20e-3) == pytest.approx(-30.0)


# TWO BLOCKS

def test_composition_in_both_orders():
    first = Block("first", 2.0, 0.5, -0.25)
    second = Block("second", -3.0, 0.2, 0.1)

    forward = model.compose(first, second)
    assert forward.a1 == pytest.approx(-6.0)
    assert forward.a2 == pytest.approx(-3.0 * 0.5 + 0.2 * 4.0)
    assert forward.a3 == pytest.approx(-3.0 * -0.25 + 2 * 2.0 * 0.5 * 0.2 + 0.1 * 8.0)

    backward = model.compose(second, first)
    assert backward.a1 == pytest.approx(-6.0)
    assert backward.a2 == pytest.approx(2.0 * 0.2 + 0.5 * 9.0)
    assert backward.a3 == pytest.approx(2.0 * 0.1 + 2 * -3.0 * 0.2 * 0.5 + -0.25 * -27.0)
    assert forward.a3 != pytest.approx(backward.a3)


def test_second_order_interaction_alone():
    first = Block("first", 3.0, 0.4, 0.0)
    second = Block("second", 5.0, -0.6, 0.0)
    assert model.cascade([first, second]).a3 == pytest.approx(2 * 3.0 * 0.4 * -0.6)


def test_cascade_intercept_matches_two_tones():
    first = Block("first", 3.0, 0.4, -0.2)
    second = Block("second", 5.0, -0.6, -0.3)

    def composed(x):
        y = 3.0 * x + 0.4 * x ** 2 - 0.2 * x ** 3
        return 5.0 * y - 0.6 * y ** 2 - 0.3 * y ** 3

    expected = model.iip3_amplitude(model.cascade([first, second]))
    assert two_tone_iip3(composed, 1e-4) == pytest.approx(expected, rel=1e-3)


def test_iip3_of_three_blocks_in_dbm():
    ladder = Block("ladder", 2.0, 0.0, 0.0)
    stage = Block("stage", 10.0, 0.0, -40.0)
    # The stage alone has sqrt(1/3) V; the ladder's gain of 2 halves it at the EMF
    emf = math.sqrt(4 / 3 * 10 / 40) / 2
    assert model.iip3_dbm([ladder, stage]) == pytest.approx(model.available_power_dbm(emf))


def test_empty_cascade_fails():
    with pytest.raises(ModelError):
        model.cascade([])


# FITS

def test_fit_recovers_a_known_polynomial():
    x = np.linspace(0.45, 0.55, 41)
    u = x - 0.5
    y = 0.3 - 7.0 * u + 12.0 * u ** 2 + 90.0 * u ** 3 - 400.0 * u ** 4
    assert model.fit_polynomial(x, y, 0.5) == pytest.approx((-7.0, 12.0, 90.0), rel=1e-6)


@pytest.mark.parametrize("x, y", [([0.1, 0.2], [1.0, 2.0]),
                                  ([0.5] * 10, list(range(10))),
                                  ([0.1 * k for k in range(10)], [float("nan")] * 10)])
def test_fit_refuses_bad_sweeps(x, y):
    with pytest.raises(ModelError):
        model.fit_polynomial(x, y, 0.3)


def test_scaling_to_the_frequency():
    # A stage with half its DC gain at the frequency, driven through a ratio of 3
    block = model.block_at_frequency("stage", (-8.0, 2.0, 5.0), gain_magnitude=12.0,
                                     drive_ratio=3.0)
    assert block.a1 == pytest.approx(-12.0)
    assert block.a2 == pytest.approx(2.0 * 0.5 * 9.0)
    assert block.a3 == pytest.approx(5.0 * 0.5 * 27.0)


# LINEAR GAIN AND NOISE

def test_s21_is_twice_the_emf_gain():
    assert model.s21_db([0.5, 2.0 + 0j, -1.0]) == pytest.approx(20 * math.log10(2.0))


def test_noise_figure_of_a_noiseless_cascade():
    assert model.noise_figure_db([SOURCE_DENSITY, 0.0], [3.0, 7.0]) == pytest.approx(0.0)


def test_noise_figure_cascade_of_known_blocks():
    # First block doubles the source's noise; the second adds 8 source densities at its input
    densities = [2 * SOURCE_DENSITY, 8 * SOURCE_DENSITY]
    assert model.noise_figure_db(densities, [2.0, 5.0]) == pytest.approx(10 * math.log10(4.0))
    # A swapped order reads 8 + 2/25, and a power gain taken as a voltage gain 2 + 8/16
    assert model.noise_figure_db(densities[::-1], [5.0, 2.0]) == pytest.approx(10 * math.log10(8.08))
    assert model.noise_figure_db(densities, [4.0, 5.0]) == pytest.approx(10 * math.log10(2.5))


def test_noise_figure_refuses_bad_input():
    with pytest.raises(ModelError):
        model.noise_figure_db([SOURCE_DENSITY], [1.0, 2.0])
    with pytest.raises(ModelError):
        model.noise_figure_db([-1.0, 0.0], [1.0, 2.0])

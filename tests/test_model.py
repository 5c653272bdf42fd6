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


# STAGE 2 PER CODE

def test_degeneration_matches_the_textbook_output_resistance():
    point = model.Stage2Point(gm=40e-3, gmb=5e-3, gds=1e-3, source_ohm=3.0)
    transconductance, output = model.degenerated(point)
    assert transconductance == pytest.approx(40e-3 / (1 + 46e-3 * 3))
    # ro (1 + (gm + gmb) Rs) + Rs
    assert 1 / output == pytest.approx(1000 * (1 + 45e-3 * 3) + 3)


def test_load_of_known_impedance_gives_known_gain():
    omega = 2 * math.pi * 1.6e9
    point = model.Stage2Point(gm=30e-3, gmb=0.0, gds=0.0, source_ohm=0.0)
    load = 1 / 65 + 1j * omega * 0.4e-12
    gain = model.stage2_gain(0.9, point, load)
    assert gain == pytest.approx(0.9 * model.drain_gain(point, load))
    assert abs(gain) == pytest.approx(0.9 * 30e-3 * 65 / math.hypot(1, omega * 65 * 0.4e-12))
    # Inverting, with the load's pole lagging the output by its angle
    assert np.angle(-gain) == pytest.approx(-math.atan(omega * 65 * 0.4e-12))


def test_load_without_the_device():
    point = model.Stage2Point(gm=30e-3, gmb=4e-3, gds=1.2e-3, source_ohm=3.3)
    load = 1 / 62.0 + 3.9e-3j
    node = load + model.degenerated(point)[1]
    assert model.load_admittance(node, point) == pytest.approx(load)


OMEGA = 2 * math.pi * 1.6e9


def blocks_around(coupling=0.85, out1_admittance=1 / 40, coupling_farad=2.4e-12):
    # A front end of 3 V per V of EMF at the reference, a 65 ohm load and a buffer of 0.6
    return model.ReferenceBlocks(norton=3.0 * out1_admittance, out1_admittance=out1_admittance,
                                 coupling=coupling, coupling_farad=coupling_farad,
                                 out2_admittance=1 / 65, buffer=0.6, omega=OMEGA)


def test_square_law_stage_gives_known_gain_per_code():
    # gm = sqrt(2 K I) with I = 0.5 mA + code x 0.4 mA into 65 ohm, no degeneration or capacitance
    k_prime = 0.2
    points = {code: model.Stage2Point(gm=math.sqrt(2 * k_prime * (0.5e-3 + code * 0.4e-3)),
                                      gmb=0.0, gds=0.0, source_ohm=0.0) for code in range(16)}
    s21 = model.s21_per_code(blocks_around(), points, reference=8)
    for code, point in points.items():
        expected = 20 * math.log10(2 * 3.0 * 0.85 * point.gm * 65 * 0.6)
        assert s21[code] == pytest.approx(expected)
    # gm follows the square root of the current, so S21 moves by 10 log10 of the current ratio
    assert s21[15] - s21[0] == pytest.approx(10 * math.log10((0.5e-3 + 15 * 0.4e-3) / 0.5e-3))


def test_degenerated_stage_per_code():
    points = {0: model.Stage2Point(gm=10e-3, gmb=1e-3, gds=0.3e-3, source_ohm=3.0),
              15: model.Stage2Point(gm=40e-3, gmb=5e-3, gds=1.5e-3, source_ohm=3.0)}
    s21 = model.s21_per_code(blocks_around(coupling=1.0), points, reference=15)
    load = 1 / 65 - 1.5e-3 / (1 + 46.5e-3 * 3.0)
    for code, point in points.items():
        transconductance = point.gm / (1 + (point.gm + point.gmb + point.gds) * 3.0)
        output = point.gds / (1 + (point.gm + point.gmb + point.gds) * 3.0)
        assert s21[code] == pytest.approx(20 * math.log10(2 * 3.0 * transconductance / (load + output) * 0.6))


def test_input_capacitance_with_miller_and_bootstrap():
    # Drain gain -2 takes the gate-drain part three times; a source at 0.1 of the gate takes 0.9 of cgs
    point = model.Stage2Point(gm=20e-3, gmb=0.0, gds=0.0, source_ohm=0.1 / 20e-3 / 0.9,
                              gate_total=150e-15, gate_drain=50e-15, gate_source=100e-15)
    transconductance = model.degenerated(point)[0]
    load = transconductance / 2
    assert model.drain_gain(point, load) == pytest.approx(-2.0)
    assert point.source_ohm * transconductance == pytest.approx(0.1)
    assert model.input_capacitance(point, load) == pytest.approx(150e-15 + 2 * 50e-15 - 0.1 * 100e-15)


def test_gate_divider_follows_the_input_capacitance():
    # 40 fF more at g3 than at the reference: 1/k = 1/0.85 + 40 fF / 2.4 pF
    reference = model.Stage2Point(gm=30e-3, gmb=0.0, gds=0.0, source_ohm=0.0, gate_total=100e-15)
    larger = model.Stage2Point(gm=30e-3, gmb=0.0, gds=0.0, source_ohm=0.0, gate_total=140e-15)
    around = blocks_around()
    s21 = model.s21_per_code(around, {0: reference, 1: larger}, reference=0)
    coupling = 1 / (1 / 0.85 + 40e-15 / 2.4e-12)
    out1 = 1 / 40 + 1j * OMEGA * 2.4e-12 * (0.85 - coupling)
    front_end = 3.0 / 40 / out1
    assert s21[0] == pytest.approx(20 * math.log10(2 * 3.0 * 0.85 * 30e-3 * 65 * 0.6))
    assert s21[1] == pytest.approx(20 * math.log10(2 * abs(front_end) * coupling * 30e-3 * 65 * 0.6))
    assert s21[1] < s21[0]


def test_divider_without_a_capacitor_is_refused():
    point = model.Stage2Point(gm=30e-3, gmb=0.0, gds=0.0, source_ohm=0.0)
    with pytest.raises(ModelError):
        model.s21_per_code(blocks_around(coupling_farad=0.0), {0: point}, reference=0)


@pytest.mark.parametrize("gm, gds, source_ohm", [(0.0, 1e-3, 3.0), (-1e-3, 1e-3, 3.0),
                                                  (30e-3, -1e-3, 3.0), (30e-3, 1e-3, -3.0)])
def test_unbiased_stage_is_refused(gm, gds, source_ohm):
    with pytest.raises(ModelError):
        model.degenerated(model.Stage2Point(gm=gm, gmb=0.0, gds=gds, source_ohm=source_ohm))


# BLOCKER

def wanted_gain_under_blocker(function, wanted, blocker):
    # Wanted on bin 32 and blocker on bin 18 of 256: no third-order product lands on bin 32
    n = np.arange(256)
    x = wanted * np.cos(2 * np.pi * 32 * n / 256) + blocker * np.cos(2 * np.pi * 18 * n / 256)
    return abs(np.fft.rfft(function(x))[32]) * 2 / 256 / wanted


def test_emf_of_available_power():
    # -20 dBm available from 50 ohm is 10 uW, an EMF of sqrt(8 * 50 * 10 uW) = 63.2 mV
    assert model.emf_amplitude(-20.0) == pytest.approx(0.0632456, rel=1e-5)
    assert model.available_power_dbm(model.emf_amplitude(-7.3)) == pytest.approx(-7.3)
    with pytest.raises(ModelError):
        model.emf_amplitude(float("nan"))


def test_desensitisation_of_a_pure_cubic():
    # 1 + (3/2)(-2/4)(0.1)^2 = 0.9925
    block = Block("stage", 4.0, 0.0, -2.0)
    assert model.desensitisation_db([block], 0.1) == pytest.approx(-20 * math.log10(0.9925))
    assert model.desensitisation_db([block], 0.1) == pytest.approx(0.06543, rel=1e-3)
    measured = wanted_gain_under_blocker(lambda x: 4.0 * x - 2.0 * x ** 3, 1e-6, 0.1)
    assert -20 * math.log10(measured / 4.0) == pytest.approx(model.desensitisation_db([block], 0.1), rel=1e-4)


def test_expanding_cubic_reads_negative():
    block = Block("stage", -4.0, 0.0, 2.0)
    assert model.desensitisation_db([block], 0.1) == pytest.approx(0.06543, rel=1e-3)
    assert model.desensitisation_db([Block("stage", 4.0, 0.0, 2.0)], 0.1) == pytest.approx(
        -20 * math.log10(1.0075))


def test_desensitisation_of_a_cascade_matches_two_tones():
    # The second-order terms of both blocks mix again in the second, as in the intercept
    first = Block("first", 3.0, 0.4, -0.2)
    second = Block("second", 5.0, -0.6, -0.3)

    def composed(x):
        y = 3.0 * x + 0.4 * x ** 2 - 0.2 * x ** 3
        return 5.0 * y - 0.6 * y ** 2 - 0.3 * y ** 3

    expected = model.desensitisation_db([first, second], 0.01)
    measured = -20 * math.log10(wanted_gain_under_blocker(composed, 1e-7, 0.01) / 15.0)
    assert measured == pytest.approx(expected, rel=2e-2)
    without_interaction = -20 * math.log10(1 + 1.5 * (5.0 * -0.2 + -0.3 * 27.0) / 15.0 * 1e-4)
    assert expected != pytest.approx(without_interaction, rel=0.1)


def test_blocker_beyond_the_cubic_is_refused():
    # 1 + (3/2)(-1)(1)^2 is below zero
    with pytest.raises(ModelError):
        model.desensitisation_db([Block("stage", 1.0, 0.0, -1.0)], 1.0)


@pytest.mark.parametrize("blocks, amplitude", [([], 0.1),
                                                ([Block("stage", 4.0, 0.0, -2.0)], float("nan")),
                                                ([Block("stage", 4.0, 0.0, -2.0)], -0.1),
                                                ([Block("stage", 4.0, 0.0, float("nan"))], 0.1),
                                                ([Block("first", 2.0, float("nan"), -1.0),
                                                  Block("second", 3.0, 0.0, 0.0)], 0.1),
                                                ([Block("dead", 0.0, 1.0, -2.0)], 0.1)])
def test_desensitisation_refuses_bad_input(blocks, amplitude):
    with pytest.raises(ModelError):
        model.desensitisation_db(blocks, amplitude)


# STAGE INTERCEPTS

def test_stage_intercepts_referred_to_the_emf():
    first = Block("first", 2.0, 0.5, -0.25)
    second = Block("second", -3.0, 0.2, 0.1)
    # sqrt(4/3 * 2/0.25) at the EMF, and sqrt(4/3 * 3/0.1) at the second's input over the gain of 2
    own = model.stage_intercepts([first, second])
    assert own == pytest.approx([math.sqrt(32 / 3), math.sqrt(40) / 2])
    swapped = model.stage_intercepts([second, first])
    assert swapped == pytest.approx([math.sqrt(40), math.sqrt(32 / 3) / 3])


def test_cascade_lies_below_its_stages_with_interaction():
    first = Block("first", 3.0, 0.4, -0.2)
    second = Block("second", 5.0, -0.6, -0.3)
    cascade = model.iip3_amplitude(model.cascade([first, second]))
    assert cascade < min(model.stage_intercepts([first, second]))


def test_linear_stage_has_no_intercept():
    own = model.stage_intercepts([Block("ladder", 2.0, 0.0, 0.0), Block("stage", 10.0, 0.0, -40.0)])
    assert own[0] == math.inf
    assert own[1] == pytest.approx(math.sqrt(1 / 3) / 2)


@pytest.mark.parametrize("blocks", [[], [Block("dead", 0.0, 0.0, -1.0)],
                                    [Block("garbled", 2.0, 0.0, float("inf"))]])
def test_stage_intercepts_refuse_bad_input(blocks):
    with pytest.raises(ModelError):
        model.stage_intercepts(blocks)

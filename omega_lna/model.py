import math
from dataclasses import dataclass
from functools import reduce

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHM = 50.0


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Block:
    """A memoryless block y = a1 x + a2 x^2 + a3 x^3 at 1.6 GHz."""
    name: str
    a1: float
    a2: float
    a3: float


# POLYNOMIALS

def compose(first, second):
    """second(first(x)) to third order."""
    a1, a2, a3 = first.a1, first.a2, first.a3
    b1, b2, b3 = second.a1, second.a2, second.a3
    c1 = b1 * a1
    c2 = b1 * a2 + b2 * a1 ** 2
    c3 = b1 * a3 + 2 * a1 * a2 * b2 + b3 * a1 ** 3
    return Block(f"{first.name}+{second.name}", c1, c2, c3)


def cascade(blocks):
    if not blocks:
        raise ModelError("a cascade needs at least one block")
    return reduce(compose, blocks)


def check_finite(block):
    if not all(math.isfinite(value) for value in (block.a1, block.a2, block.a3)):
        raise ModelError(f"{block.name} holds a coefficient that is not a number")


def iip3_amplitude(block):
    """Input amplitude where the extrapolated third-order product meets the fundamental."""
    check_finite(block)
    if block.a1 == 0:
        raise ModelError(f"{block.name} has no linear gain")
    if block.a3 == 0:
        return math.inf
    return math.sqrt(4 / 3 * abs(block.a1 / block.a3))


def available_power_dbm(emf_amplitude, source_ohm=SOURCE_OHM):
    """Available power of an EMF of this peak amplitude behind the source resistance."""
    return 10 * math.log10(emf_amplitude ** 2 / (8 * source_ohm) / 1e-3)


def emf_amplitude(power_dbm, source_ohm=SOURCE_OHM):
    """Peak EMF behind the source resistance that makes this available power."""
    if not math.isfinite(power_dbm):
        raise ModelError(f"available power {power_dbm} dBm is not a number")
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (power_dbm / 10))


def iip3_dbm(blocks):
    return available_power_dbm(iip3_amplitude(cascade(blocks)))


def stage_intercepts(blocks):
    """Each block's own intercept as an EMF amplitude, from its a1 and a3 alone.

    The block's intercept at its own input is divided by the linear gain of the blocks ahead
    of it. The interaction terms of the cascade belong to no single block and are left out,
    so the cascade's intercept can lie below every one of these."""
    if not blocks:
        raise ModelError("no blocks to refer")
    amplitudes = []
    gain_ahead = 1.0
    for block in blocks:
        amplitudes.append(iip3_amplitude(block) / abs(gain_ahead))
        gain_ahead *= block.a1
    return amplitudes


# DESENSITISATION

def desensitisation_db(blocks, blocker_amplitude):
    """Fall of a small wanted tone's gain in dB under a blocker of this EMF amplitude.

    For x = A_w cos(w_w t) + A_b cos(w_b t) into the cascade y = c1 x + c2 x^2 + c3 x^3, the
    wanted tone leaves as c1 A_w (1 + (3/2)(c3/c1) A_b^2) while A_w is small, so

        desense = -20 log10(1 + (3/2) (c3/c1) A_b^2)

    A positive figure is a loss of gain (c3/c1 negative), a negative one a rise. The blocks
    should carry the blocker's own gains, each scaled to the blocker's frequency, so that a
    block's own cubic term acts on the blocker as it reaches that block. A blocker beyond the
    cubic's reach (a bracket at or below zero) is refused rather than clipped."""
    if not math.isfinite(blocker_amplitude) or blocker_amplitude < 0:
        raise ModelError(f"blocker amplitude {blocker_amplitude} V is not an amplitude")
    for block in blocks:
        check_finite(block)
    total = cascade(blocks)
    if total.a1 == 0:
        raise ModelError(f"{total.name} has no linear gain")
    factor = 1 + 1.5 * total.a3 / total.a1 * blocker_amplitude ** 2
    if not factor > 0:
        raise ModelError(f"a blocker of {blocker_amplitude:g} V lies beyond the third-order model "
                         f"of {total.name} (gain factor {factor:g})")
    return -20 * math.log10(factor)


# FITS AND SCALING

def fit_polynomial(x, y, centre, degree=5):
    """a1, a2, a3 of y about x = centre, from a least-squares fit of a DC transfer sweep."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < degree + 3:
        raise ModelError(f"a fit of degree {degree} needs more than {x.size} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError("the transfer sweep holds nan or inf")
    if np.ptp(x) == 0:
        raise ModelError("the transfer sweep does not move its input")
    coefficients = np.polynomial.polynomial.polyfit(x - centre, y, degree)
    return tuple(float(value) for value in coefficients[1:4])


def block_at_frequency(name, dc_coefficients, gain_magnitude, drive_ratio=1.0):
    """The DC polynomial scaled to the small-signal gain at the frequency.

    The load's impedance at the frequency scales every order alike, since the third-order
    products fall beside the tones. drive_ratio is the magnitude of the transistor's control
    voltage per volt of the block's input, so that x = drive_ratio * input."""
    k1, k2, k3 = dc_coefficients
    if k1 == 0:
        raise ModelError(f"{name} has no DC gain")
    load_scale = gain_magnitude / (abs(k1) * drive_ratio)
    return Block(name, k1 * load_scale * drive_ratio,
                 k2 * load_scale * drive_ratio ** 2,
                 k3 * load_scale * drive_ratio ** 3)


# LINEAR GAIN

def s21_db(gains):
    """S21 of a cascade of voltage gains referred to the source EMF.

    The incident wave is half the EMF, so S21 is twice the EMF-referred gain."""
    return 20 * math.log10(2 * abs(np.prod(np.asarray(gains, dtype=complex))))


# STAGE 2 PER CODE
# M3 drives out2 over its source resistor Rs3. With v(s3) = Rs3 i_d and the body on vss,
#   i_d = (gm v(g3) + gds v(out2)) / (1 + (gm + gmb + gds) Rs3)
# so the stage is a transconductance gm_eff into the load in parallel with g_out.

@dataclass(frozen=True)
class Stage2Point:
    """M3 at one code's operating point, summed over its fingers.

    gate_total is the gate's capacitance with the other terminals held (cgg and both
    overlaps); gate_drain and gate_source are the parts that the drain and source take
    back as they move (cgd and cgs, each with its overlap)."""
    gm: float
    gmb: float
    gds: float
    source_ohm: float
    gate_total: float = 0.0
    gate_drain: float = 0.0
    gate_source: float = 0.0


@dataclass(frozen=True)
class ReferenceBlocks:
    """The blocks around M3, measured at one code (the reference) at 1.6 GHz.

    norton is stage 1's current into out1 held at AC ground per volt of EMF, out1_admittance
    out1's admittance, coupling v(g3) / v(out1), coupling_farad the coupling capacitor Cc,
    out2_admittance out2's admittance and buffer the load's voltage per volt at out2."""
    norton: complex
    out1_admittance: complex
    coupling: complex
    coupling_farad: float
    out2_admittance: complex
    buffer: complex
    omega: float


def degenerated(point):
    """M3's transconductance and output conductance over its source resistor."""
    if point.gm <= 0 or point.gds < 0 or point.source_ohm < 0:
        raise ModelError(f"M3 at gm {point.gm:g} S, gds {point.gds:g} S and Rs3 {point.source_ohm:g} ohm "
                         "is not a biased device")
    loop = 1 + (point.gm + point.gmb + point.gds) * point.source_ohm
    return point.gm / loop, point.gds / loop


def load_admittance(node_admittance, point):
    """The load at out2 alone (R2, the buffer's input and the wiring).

    node_admittance is out2's admittance measured with M3 biased at point, so M3's output
    conductance comes off. M3's drain capacitances stay in the load at their values there."""
    return complex(node_admittance) - degenerated(point)[1]


def drain_gain(point, load):
    """v(out2) / v(g3): gm_eff into the load beside g_out."""
    transconductance, output = degenerated(point)
    node = complex(load) + output
    if node == 0:
        raise ModelError("out2 has no admittance")
    return -transconductance / node


def stage2_gain(coupling, point, load):
    """v(out2) / v(out1): the gate divider, then M3 into its load."""
    return complex(coupling) * drain_gain(point, load)


def input_capacitance(point, load):
    """M3's capacitance at g3, with the drain and the source moving as the stage sets them."""
    transconductance, output = degenerated(point)
    drain = drain_gain(point, load)
    source = point.source_ohm * (transconductance + output * drain)
    return point.gate_total - point.gate_drain * drain - point.gate_source * source


def s21_per_code(blocks, points, reference):
    """The model's S21 in dB at each code, from M3's operating point at that code.

    The gate divider and out1's admittance follow M3's input capacitance from the
    reference code: 1/k = 1/k_ref + (C_in - C_in,ref) / Cc, and stage 2's input admittance
    at out1, jw Cc (1 - k), moves out1's admittance with it."""
    if blocks.coupling == 0 or blocks.coupling_farad <= 0:
        raise ModelError("stage 2's gate divider needs a coupling capacitor and a nonzero ratio")
    load = load_admittance(blocks.out2_admittance, points[reference])
    reference_capacitance = input_capacitance(points[reference], load)
    gains = {}
    for code, point in points.items():
        shift = input_capacitance(point, load) - reference_capacitance
        coupling = 1 / (1 / complex(blocks.coupling) + shift / blocks.coupling_farad)
        out1 = complex(blocks.out1_admittance) + 1j * blocks.omega * blocks.coupling_farad * (blocks.coupling - coupling)
        front_end = complex(blocks.norton) / out1
        gains[code] = s21_db([front_end, stage2_gain(coupling, point, load), blocks.buffer])
    return gains


# NOISE

def noise_figure_db(input_noise, gains):
    """Noise figure from each block's noise voltage referred to its own input (V^2/Hz).

    input_noise[0] is the first block's, referred to the EMF, and holds the source's own noise.
    gains[k] is block k's voltage gain. Each later block's noise is referred to the EMF
    through the gains ahead of it."""
    if len(input_noise) != len(gains) or not input_noise:
        raise ModelError("one noise density and one gain a block")
    total = 0.0
    gain_ahead = 1.0
    for density, gain in zip(input_noise, gains):
        if density < 0 or not math.isfinite(density):
            raise ModelError(f"noise density {density} is not a power density")
        total += density / gain_ahead
        gain_ahead *= abs(gain) ** 2
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM
    return 10 * math.log10(total / source)


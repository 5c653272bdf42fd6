import dataclasses
import math

import numpy as np

POINTS_PER_CYCLE = 64
LARGEST_STEP = 0.1  # of a period, where cubic interpolation is good to about 0.03 dB


class SpectrumError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Spectrum:
    frequency: float
    cycles: int
    lines: np.ndarray  # complex peak amplitude at k * frequency / cycles, and the mean at k = 0

    @property
    def resolution(self):
        return self.frequency / self.cycles

    @property
    def tone(self):
        return self.lines[self.cycles]

    @property
    def harmonics(self):
        return {order: self.lines[order * self.cycles] for order in range(2, (len(self.lines) - 1) // self.cycles + 1)}

    @property
    def spur_bin(self):
        magnitude = np.abs(self.lines)
        magnitude[:: self.cycles] = -1.0
        return int(np.argmax(magnitude))

    @property
    def spur(self):
        return self.lines[self.spur_bin]

    @property
    def spur_frequency(self):
        return self.spur_bin * self.resolution


def measure(time, values, frequency, cycles, start=None):
    """The spectrum of exactly `cycles` periods of `frequency`, from `start` or else ending at the last sample.

    ngspice writes the samples at its own time steps, so they are moved to a uniform grid first.
    """
    time, values = _checked(time, values, frequency, cycles)
    period = 1.0 / frequency
    if start is None:
        start = time[-1] - cycles * period
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise SpectrumError(f"{cycles} cycles from {start:.6g} s need samples up to {stop:.6g} s, "
                            f"and there are samples from {time[0]:.6g} s to {time[-1]:.6g} s")

    first = np.searchsorted(time, start, side="right") - 1
    last = np.searchsorted(time, stop, side="left")
    steps = np.diff(time[first: last + 1])
    if steps.max() > LARGEST_STEP * period:
        raise SpectrumError(f"a time step of {steps.max():.3g} s in the window is longer than "
                            f"{LARGEST_STEP:g} of a period ({period:.3g} s)")

    count = cycles * POINTS_PER_CYCLE
    grid = start + np.arange(count) * (period / POINTS_PER_CYCLE)
    uniform = _cubic(time, values, grid)
    lines = np.fft.rfft(uniform)[: count // 2] / count
    lines[1:] *= 2.0
    return Spectrum(float(frequency), int(cycles), lines)


def gain_db(output, emf):
    """Transducer gain from the source EMF, 2 |V(out)| / |Vs| at the tone."""
    if (output.frequency, output.cycles) != (emf.frequency, emf.cycles):
        raise SpectrumError("the output and the EMF were not measured over the same window")
    if emf.tone == 0 or output.tone == 0:
        raise SpectrumError("there is no tone in the " + ("EMF" if emf.tone == 0 else "output"))
    return 20.0 * math.log10(2.0 * abs(output.tone) / abs(emf.tone))


def spur_dbc(spectrum):
    """The strongest line that is neither the tone nor one of its harmonics, against the tone."""
    if spectrum.tone == 0:
        raise SpectrumError("there is no tone to refer the spur to")
    if spectrum.spur == 0:
        return -math.inf
    return 20.0 * math.log10(abs(spectrum.spur) / abs(spectrum.tone))


def _checked(time, values, frequency, cycles):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise SpectrumError(f"time and values must be two lists of one length, not {time.shape} and {values.shape}")
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 2):
        raise SpectrumError(f"cycles must be a whole number of at least 2, not {cycles!r}")
    if not (math.isfinite(frequency) and frequency > 0):
        raise SpectrumError(f"the tone frequency must be positive, not {frequency!r}")
    if len(time) < 4:
        raise SpectrumError(f"{len(time)} samples are too few to interpolate")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SpectrumError("the samples hold nan or inf")
    if np.any(np.diff(time) <= 0):
        raise SpectrumError("the time axis does not rise at every sample")
    return time, values


def _cubic(time, values, grid):
    """Lagrange interpolation through the four samples around each point of the grid."""
    first = np.clip(np.searchsorted(time, grid, side="right") - 2, 0, len(time) - 4)
    nodes = first[:, None] + np.arange(4)
    known_time, known_value = time[nodes], values[nodes]
    result = np.zeros(len(grid))
    for j in range(4):
        weight = np.ones(len(grid))
        for m in range(4):
            if m != j:
                weight *= (grid - known_time[:, m]) / (known_time[:, j] - known_time[:, m])
        result += weight * known_value[:, j]
    return result

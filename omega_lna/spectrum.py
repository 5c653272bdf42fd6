import dataclasses
import math

import numpy as np

POINTS_PER_CYCLE = 64
LARGEST_STEP = 0.1  # of a period, where cubic interpolation is good to about 0.03 dB
BIN_TOLERANCE = 1e-6  # of a bin, for a tone that must fall on one


class SpectrumError(ValueError):
    pass


def read_columns(path, columns):
    """The columns of an ngspice wrdata file with wr_singlescale and wr_vecnames, by name."""
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != columns:
        raise SpectrumError(f"{path} does not start with the columns {' '.join(columns)}")
    table = np.loadtxt(lines[1:], ndmin=2)
    if table.shape[1] != len(columns):
        raise SpectrumError(f"{path} has {table.shape[1]} columns, not {len(columns)}")
    return dict(zip(columns, table.T))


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


def measure(time, values, frequency, cycles, start=None, largest_step=LARGEST_STEP):
    """The spectrum of exactly `cycles` periods of `frequency`, from `start` or else ending at the last sample.

    ngspice writes the samples at its own time steps, so they are moved to a uniform grid first.
    largest_step is the longest time step allowed in the window, as a fraction of a period.
    """
    grid, uniform = _periods(time, values, frequency, cycles, start, largest_step)
    count = len(grid)
    lines = np.fft.rfft(uniform)[: count // 2] / count
    lines[1:] *= 2.0
    return Spectrum(float(frequency), int(cycles), lines)


def sliding_tone(time, values, frequency, cycles, start, count, largest_step=LARGEST_STEP):
    """The tone's complex peak amplitude in `count` windows of `cycles` periods, each a period
    later than the one before, the first from `start`. Magnitudes equal measure()'s tone line."""
    if not (isinstance(count, (int, np.integer)) and count >= 1):
        raise SpectrumError(f"count must be a whole number of at least 1, not {count!r}")
    grid, uniform = _periods(time, values, frequency, cycles + count - 1, start, largest_step)
    turns = np.exp(-2j * math.pi * frequency * (grid - grid[0]))
    sums = np.concatenate([[0.0], np.cumsum(uniform * turns)])
    first = np.arange(count) * POINTS_PER_CYCLE
    width = cycles * POINTS_PER_CYCLE
    return (sums[first + width] - sums[first]) * 2.0 / width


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


def settled_spur_dbc(time, values, frequency, cycles, start=None, largest_step=LARGEST_STEP):
    """The strongest line beside the tone and its harmonics once the slow settling is taken out.

    Right after a wake-up the tone's amplitude and the DC level still move across the window,
    which spreads their own power into the lines beside them. A least-squares fit of the DC and
    the tone, each with a linear change over the window, is taken out before the spectrum, so a
    line that remains belongs to another frequency. Returns (dBc, frequency of the line).
    """
    grid, uniform = _periods(time, values, frequency, cycles, start, largest_step)
    count = len(grid)
    phase = 2 * math.pi * frequency * (grid - grid[0])
    ramp = np.arange(count) / count - 0.5
    basis = np.column_stack([np.ones(count), ramp, np.sin(phase), np.cos(phase),
                             ramp * np.sin(phase), ramp * np.cos(phase)])
    fit, *_ = np.linalg.lstsq(basis, uniform, rcond=None)
    tone = math.hypot(fit[2], fit[3])
    if tone == 0:
        raise SpectrumError("there is no tone to refer the spur to")

    lines = np.abs(np.fft.rfft(uniform - basis @ fit)[: count // 2]) * 2.0 / count
    lines[:: cycles] = 0.0
    index = int(np.argmax(lines))
    if lines[index] == 0:
        return -math.inf, index * frequency / cycles
    return 20.0 * math.log10(lines[index] / tone), index * frequency / cycles


@dataclasses.dataclass(frozen=True)
class Window:
    duration: float
    lines: np.ndarray  # complex peak amplitude at k / duration, and the mean at k = 0

    @property
    def resolution(self):
        return 1.0 / self.duration

    def line(self, frequency):
        position = frequency * self.duration
        index = round(position)
        if abs(position - index) > BIN_TOLERANCE:
            raise SpectrumError(f"{frequency:.6g} Hz is not a whole number of cycles in {self.duration:.6g} s")
        if not 0 <= index < len(self.lines):
            raise SpectrumError(f"{frequency:.6g} Hz lies outside the spectrum of the window")
        return self.lines[index]


@dataclasses.dataclass(frozen=True)
class TwoTone:
    low: complex  # fundamental at f1
    high: complex  # fundamental at f2
    im3_low: complex  # 2 f1 - f2
    im3_high: complex  # 2 f2 - f1
    drift: float  # largest line halfway between two of the lines above, or beside the IM3 products


def measure_window(time, values, duration, highest, start=None):
    """The spectrum of one window of `duration`, from `start` or else ending at the last sample.

    Lines fall on whole multiples of 1 / duration, so tones with whole cycles in the window
    meet no leakage. `highest` is the top frequency of interest and sets the grid and the longest
    time step allowed.
    """
    time, values = _checked_samples(time, values)
    if not (math.isfinite(duration) and duration > 0):
        raise SpectrumError(f"the window must be a positive duration, not {duration!r}")
    if not (math.isfinite(highest) and highest > 0):
        raise SpectrumError(f"the highest frequency must be positive, not {highest!r}")
    if start is None:
        start = time[-1] - duration
    stop = start + duration
    _check_window(time, start, stop, f"a window of {duration:.6g} s", LARGEST_STEP / highest,
                  f"{LARGEST_STEP:g} of a period at {highest:.6g} Hz")

    count = 2 * math.ceil(duration * highest * POINTS_PER_CYCLE / 2)
    grid = start + np.arange(count) * (duration / count)
    uniform = _cubic(time, values, grid)
    lines = np.fft.rfft(uniform)[: count // 2] / count
    lines[1:] *= 2.0
    return Window(float(duration), lines)


def measure_two_tone(time, values, low, high, duration, start=None):
    """Both fundamentals and both third-order products of tones at `low` and `high`.

    In steady state every line near the tones lies at low + k (high - low). The lines halfway
    between, which the window must resolve, hold only what has not settled.
    """
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high < 2 * low):
        raise SpectrumError(f"the tones must satisfy 0 < low < high < 2 low, not {low!r} and {high!r}")
    spacing = high - low
    window = measure_window(time, values, duration, 2 * high - low + spacing / 2, start)
    drift = max(abs(window.line(low + (k + 0.5) * spacing)) for k in range(-2, 3))
    return TwoTone(low=window.line(low), high=window.line(high),
                   im3_low=window.line(2 * low - high), im3_high=window.line(2 * high - low), drift=float(drift))


def _periods(time, values, frequency, cycles, start, largest_step):
    """Exactly `cycles` periods, from `start` or else ending at the last sample, on a uniform grid."""
    time, values = _checked(time, values, frequency, cycles)
    period = 1.0 / frequency
    if start is None:
        start = time[-1] - cycles * period
    _check_window(time, start, start + cycles * period, f"{cycles} cycles", largest_step * period,
                  f"{largest_step:g} of a period ({period:.3g} s)")
    grid = start + np.arange(cycles * POINTS_PER_CYCLE) * (period / POINTS_PER_CYCLE)
    return grid, _cubic(time, values, grid)


def _check_window(time, start, stop, span, longest_step, longest_text):
    if start < time[0] or stop > time[-1]:
        raise SpectrumError(f"{span} from {start:.6g} s to {stop:.6g} s lie beyond the samples, "
                            f"which run from {time[0]:.6g} s to {time[-1]:.6g} s")
    first = np.searchsorted(time, start, side="right") - 1
    last = np.searchsorted(time, stop, side="left")
    steps = np.diff(time[first: last + 1])
    if steps.max() > longest_step:
        raise SpectrumError(f"a time step of {steps.max():.3g} s in the window is longer than {longest_text}")


def _checked(time, values, frequency, cycles):
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 2):
        raise SpectrumError(f"cycles must be a whole number of at least 2, not {cycles!r}")
    if not (math.isfinite(frequency) and frequency > 0):
        raise SpectrumError(f"the tone frequency must be positive, not {frequency!r}")
    return _checked_samples(time, values)


def _checked_samples(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise SpectrumError(f"time and values must be two lists of one length, not {time.shape} and {values.shape}")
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

import numpy as np

from omega_lna import spectrum


def crossing(time, values, level, rising, after, name="the signal"):
    """First time after `after` where values cross level in the given direction, interpolated."""
    above = values > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    for index in edges:
        if time[index + 1] <= after or above[index + 1] != rising:
            continue
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        return time[index] + fraction * (time[index + 1] - time[index])
    raise ValueError(f"{name} does not {'rise' if rising else 'fall'} through {level:.3g} V "
                     f"after {after * 1e9:.1f} ns")


def average(time, values, start, stop):
    """Mean of the samples from start to stop, on a fine uniform grid."""
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns lies beyond the samples, "
                         f"which run from {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, values)))


def tone_gain(wave, frequency, cycles, start, largest_step):
    """Gain from the source EMF to rfout at the tone over whole periods, and rfout's spectrum."""
    output = spectrum.measure(wave["time"], wave["v(rfout)"], frequency, cycles, start, largest_step)
    emf = spectrum.measure(wave["time"], wave["v(emf)"], frequency, cycles, start, largest_step)
    return spectrum.gain_db(output, emf), output


def envelope(wave, frequency, cycles, start, stop, largest_step):
    """Gain in windows of `cycles` periods, one period apart, from start until stop."""
    period = 1.0 / frequency
    count = int((stop - start) / period) - cycles + 1
    tones = [spectrum.sliding_tone(wave["time"], wave[name], frequency, cycles, start, count, largest_step)
             for name in ("v(rfout)", "v(emf)")]
    return start + period * np.arange(count), 20.0 * np.log10(2.0 * np.abs(tones[0]) / np.abs(tones[1]))


def excursion(wave, signals, start):
    """The furthest any of the signals strays above vdd or vddb or below vss or vssb from start
    on, at least 0."""
    after = wave["time"] >= start
    top = np.maximum(wave["v(vdd)"], wave["v(vddb)"])[after]
    bottom = np.minimum(wave["v(vss)"], wave["v(vssb)"])[after]
    stray = [max(float(np.max(wave[name][after] - top)), float(np.max(bottom - wave[name][after])))
             for name in signals]
    return max(max(stray), 0.0)

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from omega_lna import spectrum  # noqa: E402

FREQUENCY = 1.6e9
PERIOD = 1.0 / FREQUENCY
SETTLED_CYCLES = 32
ENVELOPE_CYCLES = 4
SETTLE_BAND_DB = 0.5
SETTLED_DRIFT_DB = 0.05  # between a setting's last two windows
TAIL = 20e-9  # margin after a settle time, so that it is not the end of its window
LARGEST_STEP = 0.15  # of a period, as in the wake bench with the same trtol

SIGNALS = ["v(xlna.g1)", "v(xlna.xcore.mid)", "v(xlna.xcore.out1)", "v(xlna.xcore.out2)",
           "v(xlna.xcore.vcas)", "v(rfout)"]
COLUMNS = (["time", "v(rfout)", "v(emf)", "v(low_gain)", "v(xlna.xcore.vcas)", "v(xlna.g1)", "v(xlna.xcore.mid)",
            "v(xlna.xcore.out1)", "v(xlna.xcore.out2)", "v(vdd)", "v(vddb)", "v(vss)", "v(vssb)"])


def read_waveforms(path):
    return spectrum.read_columns(path, COLUMNS)


def crossing(time, values, level, rising, after):
    """First time after `after` where values cross level in the given direction."""
    above = values > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    for index in edges:
        if time[index + 1] <= after or above[index + 1] != rising:
            continue
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        return time[index] + fraction * (time[index + 1] - time[index])
    raise ValueError(f"low_gain does not {'rise' if rising else 'fall'} through {level:.3g} V "
                     f"after {after * 1e9:.1f} ns")


def gain(wave, start, cycles=SETTLED_CYCLES):
    output = spectrum.measure(wave["time"], wave["v(rfout)"], FREQUENCY, cycles, start, LARGEST_STEP)
    emf = spectrum.measure(wave["time"], wave["v(emf)"], FREQUENCY, cycles, start, LARGEST_STEP)
    return spectrum.gain_db(output, emf)


def settled(wave, stop, what):
    """The gain over the last periods before stop, refused while it still moves."""
    last = gain(wave, stop - SETTLED_CYCLES * PERIOD)
    earlier = gain(wave, stop - 2 * SETTLED_CYCLES * PERIOD)
    if abs(last - earlier) > SETTLED_DRIFT_DB:
        raise ValueError(f"the gain {what} still moved {last - earlier:+.3f} dB between its last two "
                         "windows, so it is no settled reference")
    return last


def envelope(wave, start, stop):
    """Gain in windows of a few periods, one period apart, from start until stop."""
    count = int((stop - start) / PERIOD) - ENVELOPE_CYCLES + 1
    tones = [spectrum.sliding_tone(wave["time"], wave[name], FREQUENCY, ENVELOPE_CYCLES, start, count, LARGEST_STEP)
             for name in ("v(rfout)", "v(emf)")]
    return start + PERIOD * np.arange(count), 20.0 * np.log10(2.0 * np.abs(tones[0]) / np.abs(tones[1]))


def settle_time(wave, edge, stop, final_db):
    """From the edge to the end of the last envelope window more than the band from final_db."""
    starts, gains = envelope(wave, edge, stop)
    outside = np.flatnonzero(np.abs(gains - final_db) > SETTLE_BAND_DB)
    settle = starts[outside[-1]] + ENVELOPE_CYCLES * PERIOD - edge if len(outside) else 0.0
    if edge + settle + TAIL > stop - SETTLED_CYCLES * PERIOD:
        raise ValueError(f"the gain is still more than {SETTLE_BAND_DB:g} dB from its final value "
                         f"{(stop - edge - settle) * 1e9:.0f} ns before the setting ends")
    return settle


def average(time, values, start, stop):
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, values)))


def dip(wave, edge, stop):
    """How far vcas falls below its level before the edge, at least 0."""
    time, vcas = wave["time"], wave["v(xlna.xcore.vcas)"]
    before = average(time, vcas, edge - SETTLED_CYCLES * PERIOD, edge)
    after = (time >= edge) & (time <= stop)
    return max(before - float(np.min(vcas[after])), 0.0)


def excursion(wave, start):
    """The furthest any signal node strays above vdd or below vss from start on, at least 0."""
    after = wave["time"] >= start
    top = np.maximum(wave["v(vdd)"], wave["v(vddb)"])[after]
    bottom = np.minimum(wave["v(vss)"], wave["v(vssb)"])[after]
    stray = [max(float(np.max(wave[name][after] - top)), float(np.max(bottom - wave[name][after])))
             for name in SIGNALS]
    return max(max(stray), 0.0)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise ValueError("SIGNOFF_DIR is not set")
    wave = read_waveforms(Path(os.environ["SIGNOFF_DIR"]) / "mode_wave.txt")
    time = wave["time"]
    level = 0.5 * float(np.max(wave["v(low_gain)"]))
    if wave["v(low_gain)"][0] > level:
        raise ValueError("low_gain is high at the start of the run, not in full gain")
    rise = crossing(time, wave["v(low_gain)"], level, True, time[0])
    fall = crossing(time, wave["v(low_gain)"], level, False, rise)
    end = time[-1]

    full_db = settled(wave, rise, "before low_gain rose")
    reduced_db = settled(wave, fall, "before low_gain fell")
    back_db = settled(wave, end, "at the end of the run")
    down = settle_time(wave, rise, fall, reduced_db)
    up = settle_time(wave, fall, end, back_db)
    dips = (dip(wave, rise, fall), dip(wave, fall, end))

    figures = {"gain_full_db": f"{full_db:.4f}", "gain_reduced_db": f"{reduced_db:.4f}",
               "step_db": f"{full_db - reduced_db:.4f}", "return_db": f"{back_db - full_db:.4f}",
               "settle_down_ns": f"{down * 1e9:.1f}", "settle_up_ns": f"{up * 1e9:.1f}",
               "settle_ns": f"{max(down, up) * 1e9:.1f}",
               "vcas_dip_down_mv": f"{dips[0] * 1e3:.1f}", "vcas_dip_up_mv": f"{dips[1] * 1e3:.1f}",
               "rail_excursion_v": f"{excursion(wave, rise):.4f}"}
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"mode_post: {error}")

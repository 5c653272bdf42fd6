import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from omega_lna import spectrum, waveform  # noqa: E402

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


def gain(wave, start, cycles=SETTLED_CYCLES):
    return waveform.tone_gain(wave, FREQUENCY, cycles, start, LARGEST_STEP)[0]


def settled(wave, stop, what):
    """The gain over the last periods before stop, refused while it still moves."""
    last = gain(wave, stop - SETTLED_CYCLES * PERIOD)
    earlier = gain(wave, stop - 2 * SETTLED_CYCLES * PERIOD)
    if abs(last - earlier) > SETTLED_DRIFT_DB:
        raise ValueError(f"the gain {what} still moved {last - earlier:+.3f} dB between its last two "
                         "windows, so it is no settled reference")
    return last


def settle_time(wave, edge, stop, final_db):
    """From the edge to the end of the last envelope window more than the band from final_db."""
    starts, gains = waveform.envelope(wave, FREQUENCY, ENVELOPE_CYCLES, edge, stop, LARGEST_STEP)
    outside = np.flatnonzero(np.abs(gains - final_db) > SETTLE_BAND_DB)
    settle = starts[outside[-1]] + ENVELOPE_CYCLES * PERIOD - edge if len(outside) else 0.0
    if edge + settle + TAIL > stop - SETTLED_CYCLES * PERIOD:
        raise ValueError(f"the gain is still more than {SETTLE_BAND_DB:g} dB from its final value "
                         f"{(stop - edge - settle) * 1e9:.0f} ns before the setting ends")
    return settle


def dip(wave, edge, stop):
    """How far vcas falls below its level before the edge, at least 0."""
    time, vcas = wave["time"], wave["v(xlna.xcore.vcas)"]
    before = waveform.average(time, vcas, edge - SETTLED_CYCLES * PERIOD, edge)
    after = (time >= edge) & (time <= stop)
    return max(before - float(np.min(vcas[after])), 0.0)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise ValueError("SIGNOFF_DIR is not set")
    wave = read_waveforms(Path(os.environ["SIGNOFF_DIR"]) / "mode_wave.txt")
    time = wave["time"]
    level = 0.5 * float(np.max(wave["v(low_gain)"]))
    if wave["v(low_gain)"][0] > level:
        raise ValueError("low_gain is high at the start of the run, not in full gain")
    rise = waveform.crossing(time, wave["v(low_gain)"], level, True, time[0], "low_gain")
    fall = waveform.crossing(time, wave["v(low_gain)"], level, False, rise, "low_gain")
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
               "rail_excursion_v": f"{waveform.excursion(wave, SIGNALS, rise):.4f}"}
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"mode_post: {error}")

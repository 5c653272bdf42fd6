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
WAKE_BAND_DB = 0.5
OFF_FRACTION = 0.01
TAIL = 20e-9  # margin after a time figure, so that it is not the end of its window
SPUR_DELAY = 1e-6  # the spur window starts at least this long after pd falls
COLD_LEAD = 50e-9  # a cold run's excursion is watched from this long before pd falls
SETTLED_DRIFT_DB = 0.05  # between the settled window and the one before it; the runs read at most 0.009

# The deck's trtol of 25 lets a step reach about 0.13 of a period where the tone bench keeps
# 0.1. At typ and slow_cold (schematic) the wake-up time came out the same as with ngspice's
# own trtol, the gains within 0.014 dB and the spur floor within 3.5 dB of it.
LARGEST_STEP = 0.15

SIGNALS = ["v(xlna.g1)", "v(xlna.xcore.out1)", "v(xlna.xcore.out2)", "v(rfout)"]
COLUMNS = ["time", "v(rfout)", "v(emf)", "v(pd)", "supply"] + SIGNALS[:3] + ["v(vdd)", "v(vddb)", "v(vss)", "v(vssb)"]


def read_waveforms(path):
    return spectrum.read_columns(path, COLUMNS)


def gain(wave, cycles, start):
    return waveform.tone_gain(wave, FREQUENCY, cycles, start, LARGEST_STEP)


def edges(wave):
    """pd's rise and the fall after it, at half its high level."""
    level = 0.5 * float(np.max(wave["v(pd)"]))
    rise = waveform.crossing(wave["time"], wave["v(pd)"], level, True, wave["time"][0], "pd")
    return rise, waveform.crossing(wave["time"], wave["v(pd)"], level, False, rise, "pd")


def envelope(wave, start):
    """Gain in windows of a few periods, one period apart, from start to the end of the run."""
    return waveform.envelope(wave, FREQUENCY, ENVELOPE_CYCLES, start, wave["time"][-1], LARGEST_STEP)


def wake_time(wave, fall, settled_db):
    """From pd's fall to the end of the last envelope window more than the band from settled_db."""
    last = wave["time"][-1] - SETTLED_CYCLES * PERIOD
    starts, gains = envelope(wave, fall)
    outside = np.flatnonzero(np.abs(gains - settled_db) > WAKE_BAND_DB)
    wake = starts[outside[-1]] + ENVELOPE_CYCLES * PERIOD - fall if len(outside) else 0.0
    if fall + wake + TAIL > last:
        raise ValueError(f"the gain is still more than {WAKE_BAND_DB:g} dB from its settled value "
                         f"{(wave['time'][-1] - fall - wake) * 1e9:.0f} ns before the run ends")
    return wake


def spur_figures(wave, fall):
    """The strongest line beside the tone and its harmonics over the last periods of the run, in
    dBc: the plain spectrum, then with the DC's and the tone's linear settling fitted out, and the
    frequency of each."""
    time = wave["time"]
    start = time[-1] - SETTLED_CYCLES * PERIOD
    if start - fall < SPUR_DELAY:
        raise ValueError(f"the spur window starts {(start - fall) * 1e9:.0f} ns after pd falls, "
                         f"less than {SPUR_DELAY * 1e9:.0f} ns")
    plain = spectrum.measure(time, wave["v(rfout)"], FREQUENCY, SETTLED_CYCLES, start, LARGEST_STEP)
    fitted, fitted_hz = spectrum.settled_spur_dbc(time, wave["v(rfout)"], FREQUENCY, SETTLED_CYCLES, start,
                                                  LARGEST_STEP)
    return spectrum.spur_dbc(plain), plain.spur_frequency, fitted, fitted_hz


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise ValueError("SIGNOFF_DIR is not set")
    wave = read_waveforms(Path(os.environ["SIGNOFF_DIR"]) / "wake_wave.txt")
    time = wave["time"]
    last = time[-1] - SETTLED_CYCLES * PERIOD
    level = 0.5 * float(np.max(wave["v(pd)"]))

    # A run that starts with pd high wakes once from power-up and settles by its end
    if wave["v(pd)"][0] > level:
        fall = waveform.crossing(time, wave["v(pd)"], level, False, time[0], "pd")
        settled_db, _ = gain(wave, SETTLED_CYCLES, last)
        figures = {}
        excursion_start = fall - COLD_LEAD
    else:
        rise, fall = edges(wave)

        # SETTLED GAIN, the periods before pd rises, and the ones before them
        settled_start = rise - SETTLED_CYCLES * PERIOD
        settled_db, _ = gain(wave, SETTLED_CYCLES, settled_start)
        earlier_db, _ = gain(wave, SETTLED_CYCLES, settled_start - SETTLED_CYCLES * PERIOD)
        if abs(settled_db - earlier_db) > SETTLED_DRIFT_DB:
            raise ValueError(f"the gain before pd rose still moved {settled_db - earlier_db:+.3f} dB "
                             "between its last two windows, so it is no settled reference")
        on_ma = 1e3 * waveform.average(time, wave["supply"], settled_start, rise)

        # TURN-OFF: the end of the last period whose mean supply current is above 1 % of the on current
        count = int((fall - rise) / PERIOD)
        means = np.array([waveform.average(time, wave["supply"], rise + k * PERIOD, rise + (k + 1) * PERIOD)
                          for k in range(count)])
        high = np.flatnonzero(means > OFF_FRACTION * on_ma * 1e-3)
        turnoff = (high[-1] + 1) * PERIOD if len(high) else 0.0
        if rise + turnoff + TAIL > fall:
            raise ValueError(f"the supply current is still above {OFF_FRACTION:.0%} of its on value "
                             f"{TAIL * 1e9:.0f} ns before pd falls")
        figures = {"on_ma": f"{on_ma:.3f}", "settle_drift_db": f"{settled_db - earlier_db:.4f}",
                   "woken_gain_db": f"{gain(wave, SETTLED_CYCLES, last)[0]:.4f}",
                   "turnoff_ns": f"{turnoff * 1e9:.1f}"}
        excursion_start = rise

    # WAKE-UP AND WHAT FOLLOWS
    wake = wake_time(wave, fall, settled_db)
    spur, spur_hz, fitted, fitted_hz = spur_figures(wave, fall)
    figures.update({"gain_db": f"{settled_db:.4f}", "wake_ns": f"{wake * 1e9:.1f}", "spur_dbc": f"{spur:.2f}",
                    "spur_fitted_dbc": f"{fitted:.2f}",
                    "rail_excursion_v": f"{waveform.excursion(wave, SIGNALS, excursion_start):.4f}"})
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"strongest spur at the end of the run at {spur_hz / 1e9:.3f} GHz, "
          f"with the linear settling taken out at {fitted_hz / 1e9:.3f} GHz")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"wake_post: {error}")

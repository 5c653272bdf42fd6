import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from omega_lna import spectrum, waveform  # noqa: E402

DELAY = 70e-9  # from pd's rise to the start of the off window
WINDOW = 50e-9
ON_WINDOW = 100e-9  # before pd rises
LEAST_ON = 1e-3  # A; a part below it was never on, and its off state proves nothing

PINS = ["i(vpd)"] + [f"i(vtrim{bit})" for bit in range(4)]
COLUMNS = ["time", "v(pd)", "supply"] + PINS + ["@iref[current]"]


def read_waveforms(path):
    return spectrum.read_columns(path, COLUMNS)


def rise(time, pd, level):
    """pd's first rise through level."""
    above = pd > level
    edges = np.flatnonzero(~above[:-1] & above[1:])
    if not len(edges):
        raise ValueError(f"pd does not rise through {level:.3g} V")
    index = edges[0]
    return time[index] + (level - pd[index]) / (pd[index + 1] - pd[index]) * (time[index + 1] - time[index])


def off_window(wave):
    """The window in which the off current is read, and the on current before pd rose in A (None
    for a run that starts with pd high, which is read over its last 50 ns)."""
    time, pd = wave["time"], wave["v(pd)"]
    level = 0.5 * float(np.max(pd))
    if pd[0] > level:
        start, stop, on = time[-1] - WINDOW, time[-1], None
    else:
        edge = rise(time, pd, level)
        start, stop = edge + DELAY, edge + DELAY + WINDOW
        on = waveform.average(time, wave["supply"], edge - ON_WINDOW, edge)
        if on < LEAST_ON:
            raise ValueError(f"the supply current before pd rose was {on * 1e3:.3f} mA, so the part was never on")

    inside = (time >= start) & (time <= stop)
    if np.any(pd[inside] < level):
        raise ValueError(f"pd is not high throughout {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return start, stop, on


def off_figures(wave):
    """Mean currents over the off window in uA: vdd and vddb with the pins, then the supplies, the
    pd pin, the trim pins and the reference apart. The reference is the system's, so only the
    pins join the supplies. A pin counts its mean's magnitude, in which ripple cancels."""
    start, stop, on = off_window(wave)

    def mean_ua(name):
        return 1e6 * waveform.average(wave["time"], wave[name], start, stop)

    supplies = mean_ua("supply")
    pd_pin = abs(mean_ua("i(vpd)"))
    trim_pins = sum(abs(mean_ua(name)) for name in PINS[1:])
    figures = {} if on is None else {"on_ma": f"{on * 1e3:.3f}"}
    figures.update({"off_ua": f"{supplies + pd_pin + trim_pins:.4f}", "supplies_off_ua": f"{supplies:.4f}",
                    "pd_pin_ua": f"{pd_pin:.4f}", "trim_pins_ua": f"{trim_pins:.4f}",
                    "iref_ua": f"{mean_ua('@iref[current]'):.3f}"})
    return figures, (start, stop)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise ValueError("SIGNOFF_DIR is not set")
    wave = read_waveforms(Path(os.environ["SIGNOFF_DIR"]) / "off_wave.txt")
    figures, (start, stop) = off_figures(wave)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"off current read from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"off_post: {error}")

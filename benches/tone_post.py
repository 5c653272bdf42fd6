import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from omega_lna import spectrum  # noqa: E402

FREQUENCY = 1.6e9
CYCLES = 32
COLUMNS = ["time", "v(rfout)", "v(emf)"]
EMF_PURITY = 1e-3  # more than this beside the tone in the EMF means the frequency or the window is not the deck's


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise ValueError("SIGNOFF_DIR is not set")
    waves = spectrum.read_columns(Path(os.environ["SIGNOFF_DIR"]) / "tone_wave.txt", COLUMNS)
    time, output, emf = (waves[name] for name in COLUMNS)

    output_lines = spectrum.measure(time, output, FREQUENCY, CYCLES)
    emf_lines = spectrum.measure(time, emf, FREQUENCY, CYCLES)
    impurity = max(abs(emf_lines.spur), *(abs(line) for line in emf_lines.harmonics.values()))
    if impurity > EMF_PURITY * abs(emf_lines.tone):
        raise ValueError(f"the source EMF is not a clean {FREQUENCY / 1e9:g} GHz tone over the last {CYCLES} periods")

    print(f"gain_db = {spectrum.gain_db(output_lines, emf_lines):.4f}")
    print(f"spur_dbc = {spectrum.spur_dbc(output_lines):.2f}")
    print(f"strongest spur at {output_lines.spur_frequency / 1e9:.3f} GHz, "
          f"second harmonic {20 * np.log10(abs(output_lines.harmonics[2]) / abs(output_lines.tone)):.1f} dBc")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"tone_post: {error}")

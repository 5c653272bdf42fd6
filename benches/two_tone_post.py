import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from omega_lna import linearity  # noqa: E402

LEVEL_TOLERANCE_DB = 0.01


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise ValueError("SIGNOFF_DIR is not set")
    time, output, emf = linearity.read_waveforms(Path(os.environ["SIGNOFF_DIR"]) / linearity.WAVE_FILE)
    measured = linearity.measure_level(time, output, emf)
    level, tones = measured.level, measured.tones

    asked = os.environ.get("SIGNOFF_PIN_DBM")
    if asked is not None and abs(level.pin_dbm - float(asked)) > LEVEL_TOLERANCE_DB:
        raise ValueError(f"the EMF carries {level.pin_dbm:.3f} dBm a tone, not the {asked} dBm asked for")
    if measured.settled_db < linearity.SETTLED_DB:
        raise ValueError(f"the output has not settled: IM3 stands only {measured.settled_db:.1f} dB above the "
                         f"largest drift line ({linearity.power_dbm(tones.drift):.1f} dBm), and at least "
                         f"{linearity.SETTLED_DB:g} dB is needed; IM3 read {level.im3_dbm:.2f} dBm")

    print(f"pin_dbm = {level.pin_dbm:.4f}")
    print(f"fundamental_low_dbm = {linearity.power_dbm(tones.low):.4f}")
    print(f"fundamental_high_dbm = {linearity.power_dbm(tones.high):.4f}")
    print(f"im3_low_dbm = {linearity.power_dbm(tones.im3_low):.4f}")
    print(f"im3_high_dbm = {linearity.power_dbm(tones.im3_high):.4f}")
    print(f"drift_dbm = {linearity.power_dbm(tones.drift):.4f}")
    print(f"fundamental_dbm = {level.fundamental_dbm:.4f}")
    print(f"im3_dbm = {level.im3_dbm:.4f}")
    print(f"settled_db = {measured.settled_db:.2f}")
    print(f"iip3_dbm = {level.iip3_dbm:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"two_tone_post: {error}")

import math
from dataclasses import dataclass

WINDOW_LOW_DB = 11.5
WINDOW_HIGH_DB = 15.5
TARGET_DB = 13.5
# A code frozen at 27 C and 1.20 V drifts up to -1.14 dB at slow_hot and +0.92 dB at
# fast_cold on the extracted core, so production accepts only what stays inside the
# window after 1.2 dB of drift either way.
WORST_DRIFT_DB = 1.2
GUARD_DB = (WINDOW_HIGH_DB - WINDOW_LOW_DB) / 2 - WORST_DRIFT_DB
READ_CODES = (3, 12)

BASE_TO_LSB = 1.25  # DAC base current over its LSB current
CODE_MIN = 0
CODE_MAX = 15
MAX_STEPS = 2


@dataclass(frozen=True)
class TrimResult:
    code: int
    gain_db: float
    in_window: bool
    untrimmable_reason: str | None
    reads: tuple

    @property
    def trimmable(self):
        return self.untrimmable_reason is None


def code_axis(code):
    return math.log10(BASE_TO_LSB + code)


def in_window(gain_db):
    return WINDOW_LOW_DB <= gain_db <= WINDOW_HIGH_DB


def in_guard_band(gain_db):
    # The tolerance keeps a read of exactly 12.7 or 14.3 dB inside despite rounding
    return abs(gain_db - TARGET_DB) <= GUARD_DB + 1e-9


def fit_line(first, second):
    (code_a, gain_a), (code_b, gain_b) = first, second
    slope = (gain_b - gain_a) / (code_axis(code_b) - code_axis(code_a))
    return slope, gain_a - slope * code_axis(code_a)


def pick_code(slope, intercept):
    codes = range(CODE_MIN, CODE_MAX + 1)
    return min(codes, key=lambda code: abs(intercept + slope * code_axis(code) - TARGET_DB))


def step_direction(gain_db, slope):
    # Follow the fitted slope, so a part whose gain falls with code still steps toward the target
    rising = slope >= 0
    return 1 if (gain_db < TARGET_DB) == rising else -1


def trim(read_s21_db):
    reads = []

    def read(code):
        gain = float(read_s21_db(code))
        if not math.isfinite(gain):
            raise ValueError(f"S21 read at code {code} is not a number: {gain}")
        reads.append((code, gain))
        return gain

    # FIT
    low_code, high_code = READ_CODES
    slope, intercept = fit_line((low_code, read(low_code)), (high_code, read(high_code)))
    code = pick_code(slope, intercept)

    # VERIFY AND STEP
    # Steps go on only while they bring the gain nearer the target; the nearest code read is kept.
    gain = read(code)
    reason = None
    steps = 0
    while not in_guard_band(gain):
        if steps == MAX_STEPS:
            reason = f"outside the guard band after {MAX_STEPS} steps"
            break
        next_code = code + step_direction(gain, slope)
        if not CODE_MIN <= next_code <= CODE_MAX:
            reason = f"a step from code {code} would leave codes {CODE_MIN} to {CODE_MAX}"
            break
        next_gain = read(next_code)
        steps += 1
        if abs(next_gain - TARGET_DB) >= abs(gain - TARGET_DB):
            reason = f"a step to code {next_code} did not bring the gain nearer {TARGET_DB} dB"
            break
        code, gain = next_code, next_gain

    return TrimResult(code=code, gain_db=gain, in_window=in_window(gain),
                      untrimmable_reason=reason, reads=tuple(reads))

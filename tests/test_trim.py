import math

import pytest

from omega_lna import trim


def log_line(gain_at_code, code_at, slope):
    def gain(code):
        return gain_at_code + slope * math.log10((1.25 + code) / (1.25 + code_at))
    return gain


def table_part(table):
    def read(code):
        assert 0 <= code <= 15, f"read outside the code range: {code}"
        return table[code]
    return read


# GAIN LAW
def test_exact_line_picks_its_code():
    # A slope of 2x or 0.5x would pick 4 or 11, a swapped sign 1, a fit linear in code 7
    part = log_line(13.5, 6, 8.0)
    result = trim.trim(part)
    assert result.code == 6
    assert result.gain_db == pytest.approx(13.5, abs=1e-12)
    assert result.in_window and result.trimmable
    assert [code for code, _ in result.reads] == [3, 12, 6]
    assert result.reads[0][1] == pytest.approx(11.6444, abs=1e-4)
    assert result.reads[1][1] == pytest.approx(15.5950, abs=1e-4)


def test_low_end_uses_dac_offset():
    # Code 0 is 12.50 dB and code 1 is 15.05 dB. A fit against log10(1 + code) or log10(code) picks 1.
    part = log_line(12.5, 0, 10.0)
    result = trim.trim(part)
    assert result.code == 0
    assert result.gain_db == pytest.approx(12.5)
    assert result.in_window


def test_fit_passes_through_both_reads():
    slope, intercept = trim.fit_line((3, 11.0), (12, 15.0))
    assert intercept + slope * math.log10(4.25) == pytest.approx(11.0)
    assert intercept + slope * math.log10(13.25) == pytest.approx(15.0)
    assert slope == pytest.approx(4.0 / math.log10(13.25 / 4.25))


# READ ORDER
def test_rising_reads():
    result = trim.trim(log_line(13.5, 9, 6.0))
    assert result.reads[0][1] < result.reads[1][1]
    assert result.code == 9
    assert result.in_window


def test_falling_reads():
    result = trim.trim(log_line(13.5, 4, -8.0))
    assert result.reads[0][1] > result.reads[1][1]
    assert result.code == 4
    assert result.in_window


def test_falling_part_steps_toward_target():
    # Fit picks 4. The part reads low there, and a falling part gains by stepping down.
    table = {code: log_line(13.5, 4, -8.0)(code) for code in range(16)}
    table[4] = 11.0
    result = trim.trim(table_part(table))
    assert [code for code, _ in result.reads] == [3, 12, 4, 3]
    assert result.code == 3
    assert result.in_window


# UNTRIMMABLE PARTS
def test_too_low_at_code_15():
    result = trim.trim(log_line(10.5, 15, 6.0))
    assert [code for code, _ in result.reads] == [3, 12, 15]
    assert result.code == 15
    assert result.gain_db == pytest.approx(10.5)
    assert not result.in_window
    assert not result.trimmable
    assert "leave codes 0 to 15" in result.untrimmable_reason


def test_too_high_at_code_0():
    result = trim.trim(log_line(16.5, 0, 6.0))
    assert [code for code, _ in result.reads] == [3, 12, 0]
    assert result.code == 0
    assert not result.in_window
    assert not result.trimmable


# RECOVERY STEPS
def fitted_part(picked, overrides):
    table = {code: log_line(13.5, picked, 8.0)(code) for code in range(16)}
    table.update(overrides)
    return table_part(table)


def test_part_verified_at_11_9_db_steps_up():
    # 11.9 dB is inside the window but would read about 10.7 dB at slow_hot
    result = trim.trim(fitted_part(6, {6: 11.9, 7: 12.8}))
    assert [code for code, _ in result.reads] == [3, 12, 6, 7]
    assert result.code == 7
    assert result.gain_db == 12.8
    assert result.in_window and result.trimmable


def test_part_verified_at_15_1_db_steps_down():
    # 15.1 dB is inside the window but would read about 16.3 dB at fast_cold
    result = trim.trim(fitted_part(6, {6: 15.1, 5: 14.2}))
    assert [code for code, _ in result.reads] == [3, 12, 6, 5]
    assert result.code == 5
    assert result.gain_db == 14.2
    assert result.trimmable


def test_two_steps_up():
    result = trim.trim(fitted_part(6, {6: 10.6, 7: 11.6, 8: 12.8}))
    assert [code for code, _ in result.reads] == [3, 12, 6, 7, 8]
    assert result.code == 8
    assert result.gain_db == 12.8
    assert result.trimmable


def test_guard_band_is_target_within_half_window_less_drift():
    assert trim.GUARD_DB == pytest.approx(0.8)
    assert trim.in_guard_band(12.7) and trim.in_guard_band(14.3)
    assert not trim.in_guard_band(12.69) and not trim.in_guard_band(14.31)


def test_part_that_cannot_reach_guard_band_is_reported():
    # One code jumps across the guard band, so the step brings the gain no nearer
    result = trim.trim(fitted_part(6, {6: 12.0, 7: 15.2}))
    assert [code for code, _ in result.reads] == [3, 12, 6, 7]
    assert result.code == 6
    assert result.gain_db == 12.0
    assert not result.trimmable
    assert "did not bring the gain nearer" in result.untrimmable_reason


def test_window_edges_are_inside():
    assert trim.in_window(11.5) and trim.in_window(15.5)
    assert not trim.in_window(11.499) and not trim.in_window(15.501)


def test_outside_after_two_steps():
    result = trim.trim(fitted_part(6, {6: 10.6, 7: 11.0, 8: 12.2}))
    assert [code for code, _ in result.reads] == [3, 12, 6, 7, 8]
    assert result.code == 8
    assert result.in_window and not result.trimmable
    assert "outside the guard band after 2 steps" in result.untrimmable_reason


def test_step_off_the_top_after_one_step():
    result = trim.trim(fitted_part(14, {14: 11.0, 15: 11.3}))
    assert [code for code, _ in result.reads] == [3, 12, 14, 15]
    assert result.code == 15
    assert "leave codes 0 to 15" in result.untrimmable_reason


# BAD READS
@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_non_number_read_raises(bad):
    with pytest.raises(ValueError, match="not a number"):
        trim.trim(lambda code: bad if code == 12 else 12.0)

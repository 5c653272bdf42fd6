import math

import numpy as np
import pytest

import post_runs

wake_post = post_runs.load_post("wake_post")

FREQUENCY = 1.6e9
TONE_START, RISE, FALL, STOP = 1120e-9, 1180e-9, 1300e-9, 2420e-9
GAIN_DB = 14.0
ON_CURRENT, OFF_CURRENT = 27e-3, 2e-6
SPUR_WINDOW = 32 / FREQUENCY  # the last periods of the run


def write_run(folder, wake_tau=100e-9, off_tau=5e-9, off_current=OFF_CURRENT, cold=False, stop=STOP,
              ramp=0.0, spur=None):
    """A run as the deck writes it: the gain recovers as 1 - exp(-t / wake_tau) after pd falls.

    A cold run has pd high from its start until FALL, as after a long off state. ramp is a
    linear rise of the output's tone over the spur window, as a fraction of it, and spur a
    (frequency, dBc) line added over that window.
    """
    steps = np.random.default_rng(2).uniform(20e-12, 50e-12, 80000)
    time = 1000e-9 + np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < stop], stop)
    emf = np.where(time > TONE_START, 0.02 * np.sin(2 * math.pi * FREQUENCY * (time - TONE_START)), 0.0)
    rise = time[0] - 1e-9 if cold else RISE
    pd = np.clip((time - rise) / 1e-9 + 0.5, 0, 1) * np.clip((FALL - time) / 1e-9 + 0.5, 0, 1) * 1.2

    after = np.clip(time - FALL, 0, None)
    scale = np.where(time < rise, 1.0, np.where(time < FALL, 1e-3, np.maximum(1 - np.exp(-after / wake_tau), 1e-3)))
    window = np.clip((time - (stop - SPUR_WINDOW)) / SPUR_WINDOW, 0, None)
    scale = scale * (1 + ramp * window)
    rfout = 0.3 + 0.5 * 10 ** (GAIN_DB / 20) * scale * emf
    if spur is not None:
        frequency, level = spur
        rfout += np.where(window > 0, 0.5 * 10 ** ((GAIN_DB + level) / 20) * 0.02, 0.0) * np.cos(
            2 * math.pi * frequency * time)
    since_rise = np.clip(time - rise, 0, None)
    supply = np.where(time < rise, ON_CURRENT,
                      np.where(time < FALL, off_current + ON_CURRENT * np.exp(-since_rise / off_tau), ON_CURRENT))
    columns = {"time": time, "v(rfout)": rfout, "v(emf)": emf, "v(pd)": pd, "supply": supply,
               "v(xlna.g1)": np.full_like(time, 0.5),
               "v(xlna.xcore.out1)": np.full_like(time, 0.9), "v(xlna.xcore.out2)": np.full_like(time, 0.9),
               "v(vdd)": np.full_like(time, 1.2), "v(vddb)": np.full_like(time, 1.2),
               "v(vss)": np.zeros_like(time), "v(vssb)": np.zeros_like(time)}
    post_runs.write_wave(folder / "wake_wave.txt", wake_post.COLUMNS, columns)


def figures(folder, monkeypatch, capsys):
    return post_runs.printed_figures(wake_post, folder, monkeypatch, capsys)


def test_known_wake_up_and_turn_off(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    values = figures(tmp_path, monkeypatch, capsys)
    # within 0.5 dB once 1 - exp(-t / tau) reaches 10^(-0.5/20), and the envelope window is 2.5 ns long
    expected_wake = -100e-9 * math.log(1 - 10 ** (-0.5 / 20))
    assert values["wake_ns"] == pytest.approx(expected_wake * 1e9, abs=4)
    assert values["turnoff_ns"] == pytest.approx(5 * math.log(100), abs=1)
    assert values["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert values["on_ma"] == pytest.approx(27.0, abs=0.01)
    assert values["spur_dbc"] < -60 and values["spur_fitted_dbc"] < -60
    assert "off_ua" not in values


def test_wake_up_near_the_limit_is_seen(tmp_path, monkeypatch, capsys):
    # 1 - exp(-t / 160 ns) reaches the band after 887 ns, which the run of 600 ns could not show
    write_run(tmp_path, wake_tau=160e-9)
    values = figures(tmp_path, monkeypatch, capsys)
    assert values["wake_ns"] == pytest.approx(-160 * math.log(1 - 10 ** (-0.5 / 20)), abs=4)


def test_settling_over_the_spur_window_counts_as_a_spur(tmp_path, monkeypatch, capsys):
    # A tone that rises linearly by a fraction d over the window puts d / (2 pi) into each bin beside it
    write_run(tmp_path, ramp=0.035)
    values = figures(tmp_path, monkeypatch, capsys)
    assert values["spur_dbc"] == pytest.approx(20 * math.log10(0.035 / (2 * math.pi)), abs=0.5)
    assert values["spur_fitted_dbc"] < -65


def test_known_spur_after_wake_up(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, spur=(1.25e9, -55.0))
    values = figures(tmp_path, monkeypatch, capsys)
    assert values["spur_dbc"] == pytest.approx(-55.0, abs=0.3)
    assert values["spur_fitted_dbc"] == pytest.approx(-55.0, abs=0.3)


def test_run_too_short_for_the_spur_window_fails(tmp_path, monkeypatch):
    write_run(tmp_path, stop=FALL + 900e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="less than 1000 ns"):
        wake_post.main()


def test_current_that_never_turns_off_fails(tmp_path, monkeypatch):
    write_run(tmp_path, off_tau=40e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="still above 1%"):
        wake_post.main()


def test_gain_that_has_not_woken_by_the_end_fails(tmp_path, monkeypatch):
    # 1154 ns to the band, past the last window that leaves a margin before the run ends
    write_run(tmp_path, wake_tau=400e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="still more than 0.5 dB"):
        wake_post.main()


def test_cold_run_wakes_against_its_own_end(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, wake_tau=60e-9, cold=True)
    values = figures(tmp_path, monkeypatch, capsys)
    assert values["wake_ns"] == pytest.approx(-60 * math.log(1 - 10 ** (-0.5 / 20)), abs=4)
    assert values["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert "turnoff_ns" not in values and "off_ua" not in values


def test_reference_still_moving_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    path = tmp_path / "wake_wave.txt"
    lines = path.read_text().splitlines()
    columns = lines[0].split()
    time, rfout = columns.index("time"), columns.index("v(rfout)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        t = float(row[time])
        if 1140e-9 <= t < 1160e-9:
            row[rfout] = f"{0.3 + (float(row[rfout]) - 0.3) * 1.02:.12e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="no settled reference"):
        wake_post.main()


def test_missing_or_garbled_waveforms_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        wake_post.main()
    write_run(tmp_path)
    path = tmp_path / "wake_wave.txt"
    path.write_text(path.read_text().replace("v(rfout)", "v(out)", 1))
    with pytest.raises(ValueError, match="does not start with the columns"):
        wake_post.main()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(ValueError, match="SIGNOFF_DIR"):
        wake_post.main()

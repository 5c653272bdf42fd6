import math

import numpy as np
import pytest

import post_runs

mode_post = post_runs.load_post("mode_post")

FREQUENCY = 1.6e9
TONE_START, RISE, FALL, STOP = 1100e-9, 1200e-9, 1750e-9, 2300e-9
FULL_DB, STEP_DB = 14.0, 12.0


def write_run(folder, down_tau=40e-9, up_tau=20e-9, dip=0.15, stray=0.0, start_high=False):
    """A run as the deck writes it: the gain moves to its new value as exp(-t / tau) after each edge."""
    steps = np.random.default_rng(3).uniform(20e-12, 50e-12, 60000)
    time = 1000e-9 + np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < STOP], STOP)
    emf = np.where(time > TONE_START, 0.006325 * np.sin(2 * math.pi * FREQUENCY * (time - TONE_START)), 0.0)
    low_gain = 1.2 * np.clip((time - RISE) / 1e-9 + 0.5, 0, 1) * np.clip((FALL - time) / 1e-9 + 0.5, 0, 1)
    if start_high:
        low_gain = np.where(time < RISE, 1.2, low_gain)

    full, reduced = 10 ** (FULL_DB / 20), 10 ** ((FULL_DB - STEP_DB) / 20)
    after_rise, after_fall = np.clip(time - RISE, 0, None), np.clip(time - FALL, 0, None)
    scale = np.where(time < RISE, full,
                     np.where(time < FALL, reduced + (full - reduced) * np.exp(-after_rise / down_tau),
                              full + (reduced - full) * np.exp(-after_fall / up_tau)))
    rfout = 0.3 + 0.5 * scale * emf
    vcas = 0.9 - dip * (np.exp(-after_rise / 30e-9) * (time >= RISE) * (time < FALL)
                        + np.exp(-after_fall / 30e-9) * (time >= FALL))
    flat = np.full_like(time, 0.6)
    columns = {"time": time, "v(rfout)": rfout, "v(emf)": emf, "v(low_gain)": low_gain,
               "v(xlna.xcore.vcas)": vcas, "v(xlna.g1)": flat, "v(xlna.xcore.mid)": flat,
               "v(xlna.xcore.out1)": flat + stray * (np.abs(time - 1800e-9) < 1e-9),
               "v(xlna.xcore.out2)": flat, "v(vdd)": np.full_like(time, 1.2),
               "v(vddb)": np.full_like(time, 1.2), "v(vss)": np.zeros_like(time), "v(vssb)": np.zeros_like(time)}
    post_runs.write_wave(folder / "mode_wave.txt", mode_post.COLUMNS, columns)


def figures(folder, monkeypatch, capsys):
    return post_runs.printed_figures(mode_post, folder, monkeypatch, capsys)


def expected_settle(tau, step_db):
    # the amplitude's distance from its final value falls below 0.5 dB of it
    full, reduced = 10 ** (FULL_DB / 20), 10 ** ((FULL_DB - step_db) / 20)
    return tau, full, reduced


def test_known_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    values = figures(tmp_path, monkeypatch, capsys)
    assert values["gain_full_db"] == pytest.approx(FULL_DB, abs=0.02)
    assert values["gain_reduced_db"] == pytest.approx(FULL_DB - STEP_DB, abs=0.02)
    assert values["step_db"] == pytest.approx(STEP_DB, abs=0.03)
    assert values["return_db"] == pytest.approx(0.0, abs=0.02)

    # Down: full*e + reduced*(1 - e) within 0.5 dB of reduced once e < (10**0.025 - 1) * reduced / (full - reduced)
    full, reduced = 10 ** (FULL_DB / 20), 10 ** ((FULL_DB - STEP_DB) / 20)
    down = 40e-9 * math.log((full - reduced) / ((10 ** (0.5 / 20) - 1) * reduced))
    up = 20e-9 * math.log((full - reduced) / ((1 - 10 ** (-0.5 / 20)) * full))
    # an envelope window of four periods reads the gain at its middle, two periods before its end
    assert values["settle_down_ns"] == pytest.approx((down + 2 / FREQUENCY) * 1e9, abs=1.0)
    assert values["settle_up_ns"] == pytest.approx((up + 2 / FREQUENCY) * 1e9, abs=1.0)
    assert values["settle_ns"] == values["settle_down_ns"]
    assert values["vcas_dip_down_mv"] == pytest.approx(150.0, abs=1.0)
    assert values["vcas_dip_up_mv"] == pytest.approx(150.0, abs=1.0)
    assert values["rail_excursion_v"] == 0.0


def test_slower_rise_is_the_worst(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, down_tau=10e-9, up_tau=40e-9)
    values = figures(tmp_path, monkeypatch, capsys)
    assert values["settle_up_ns"] > values["settle_down_ns"]
    assert values["settle_ns"] == values["settle_up_ns"]


def test_rail_excursion(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, stray=0.9)
    values = figures(tmp_path, monkeypatch, capsys)
    assert values["rail_excursion_v"] == pytest.approx(0.3, abs=0.01)


def test_gain_still_settling_fails(tmp_path, monkeypatch):
    write_run(tmp_path, down_tau=400e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        mode_post.main()


def test_run_starting_in_reduced_gain_fails(tmp_path, monkeypatch):
    write_run(tmp_path, start_high=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="full gain"):
        mode_post.main()


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        mode_post.main()
    (tmp_path / "mode_wave.txt").write_text("time v(rfout)\n0 1\n")
    with pytest.raises(ValueError):
        mode_post.main()

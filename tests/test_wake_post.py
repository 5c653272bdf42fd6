import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("wake_post", ROOT / "benches" / "wake_post.py")
wake_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wake_post)

FREQUENCY = 1.6e9
TONE_START, RISE, FALL, STOP = 1120e-9, 1180e-9, 1300e-9, 1900e-9
GAIN_DB = 14.0
ON_CURRENT, OFF_CURRENT = 27e-3, 2e-6


def write_run(folder, wake_tau=100e-9, off_tau=5e-9, off_current=OFF_CURRENT, cold=False):
    """A run as the deck writes it: the gain recovers as 1 - exp(-t / wake_tau) after pd falls.

    A cold run has pd high from its start until FALL, as after a long off state.
    """
    steps = np.random.default_rng(2).uniform(20e-12, 50e-12, 40000)
    time = 1000e-9 + np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < STOP], STOP)
    emf = np.where(time > TONE_START, 0.02 * np.sin(2 * math.pi * FREQUENCY * (time - TONE_START)), 0.0)
    rise = time[0] - 1e-9 if cold else RISE
    pd = np.clip((time - rise) / 1e-9 + 0.5, 0, 1) * np.clip((FALL - time) / 1e-9 + 0.5, 0, 1) * 1.2

    after = np.clip(time - FALL, 0, None)
    scale = np.where(time < rise, 1.0, np.where(time < FALL, 1e-3, np.maximum(1 - np.exp(-after / wake_tau), 1e-3)))
    rfout = 0.3 + 0.5 * 10 ** (GAIN_DB / 20) * scale * emf
    since_rise = np.clip(time - rise, 0, None)
    # the tone's ripple through a keeper, which a pin's DC current must not count
    ripple = 5e-7 * np.sin(2 * math.pi * FREQUENCY * time)
    supply = np.where(time < rise, ON_CURRENT,
                      np.where(time < FALL, off_current + ON_CURRENT * np.exp(-since_rise / off_tau), ON_CURRENT))
    columns = {"time": time, "v(rfout)": rfout, "v(emf)": emf, "v(pd)": pd, "supply": supply,
               "i(vpd)": np.zeros_like(time), "i(vtrim0)": np.full_like(time, -1e-7),
               "i(vtrim1)": ripple, "i(vtrim2)": np.zeros_like(time), "i(vtrim3)": np.zeros_like(time),
               "@iref[current]": np.full_like(time, 1e-4), "v(xlna.g1)": np.full_like(time, 0.5),
               "v(xlna.xcore.out1)": np.full_like(time, 0.9), "v(xlna.xcore.out2)": np.full_like(time, 0.9),
               "v(vdd)": np.full_like(time, 1.2), "v(vddb)": np.full_like(time, 1.2),
               "v(vss)": np.zeros_like(time), "v(vssb)": np.zeros_like(time)}
    table = np.column_stack([columns[name] for name in wake_post.COLUMNS])
    lines = [" ".join(wake_post.COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    (folder / "wake_wave.txt").write_text("\n".join(lines) + "\n")


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    wake_post.main()
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_known_wake_up_and_turn_off(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    values = figures(tmp_path, monkeypatch, capsys)
    # within 0.5 dB once 1 - exp(-t / tau) reaches 10^(-0.5/20), and the envelope window is 2.5 ns long
    expected_wake = -100e-9 * math.log(1 - 10 ** (-0.5 / 20))
    assert values["wake_ns"] == pytest.approx(expected_wake * 1e9, abs=4)
    assert values["turnoff_ns"] == pytest.approx(5 * math.log(100), abs=1)
    assert values["supplies_off_ua"] == pytest.approx(2.0, abs=0.01)
    assert values["off_ua"] == pytest.approx(2.1, abs=0.01)
    assert values["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert values["on_ma"] == pytest.approx(27.0, abs=0.01)
    assert values["spur_dbc"] < -60


def test_current_that_never_turns_off_fails(tmp_path, monkeypatch):
    write_run(tmp_path, off_tau=40e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="still above 1%"):
        wake_post.main()


def test_off_current_counts_the_pins(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, off_current=100e-6)
    values = figures(tmp_path, monkeypatch, capsys)
    assert values["off_ua"] == pytest.approx(100.1, abs=0.01)
    assert values["pd_pin_ua"] == 0
    # 0.1 uA of DC on trim0; trim1's 0.5 uA of ripple would add 0.32 uA as a mean magnitude
    assert values["trim_pins_ua"] == pytest.approx(0.1, abs=1e-3)


def test_gain_that_has_not_woken_by_the_end_fails(tmp_path, monkeypatch):
    write_run(tmp_path, wake_tau=250e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="still more than 0.5 dB"):
        wake_post.main()


def test_cold_run_wakes_against_its_own_end(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, wake_tau=60e-9, cold=True)
    values = figures(tmp_path, monkeypatch, capsys)
    assert values["wake_ns"] == pytest.approx(-60 * math.log(1 - 10 ** (-0.5 / 20)), abs=4)
    assert values["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert values["supplies_off_ua"] == pytest.approx(2.0, abs=0.01)
    assert "turnoff_ns" not in values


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

import math

import numpy as np
import pytest

import post_runs

off_post = post_runs.load_post("off_post")

START, RISE, STOP = 880e-9, 1000e-9, 1130e-9
ON_CURRENT, OFF_CURRENT = 27e-3, 2e-6


def write_run(folder, on_current=ON_CURRENT, off_current=OFF_CURRENT, cold=False, stop=STOP, step_at=None,
              pd_fall=None):
    """A run as the deck writes it: the supply current falls from on_current to off_current with a
    5 ns time constant once pd rises. step_at adds 10 uA from that time on, pd_fall takes pd low
    again."""
    time = np.linspace(START, stop, 1000)
    rise = START - 1e-9 if cold else RISE
    pd = np.clip((time - rise) / 1e-9 + 0.5, 0, 1) * 1.2
    if pd_fall is not None:
        pd = pd * np.clip((pd_fall - time) / 1e-9 + 0.5, 0, 1)
    since_rise = np.clip(time - rise, 0, None)
    supply = np.where(time < rise, on_current, off_current + on_current * np.exp(-since_rise / 5e-9))
    if step_at is not None:
        supply = supply + np.where(time >= step_at, 10e-6, 0.0)

    # pd's own driver feeds 0.4 uA, trim3's 0.1 uA with a ripple of 0.5 uA, and trim0 sinks 0.05 uA
    ripple = 5e-7 * np.sin(2 * math.pi * 1.6e9 * time)
    columns = {"time": time, "v(pd)": pd, "supply": supply, "i(vpd)": np.full_like(time, -4e-7),
               "i(vtrim0)": np.full_like(time, 5e-8), "i(vtrim1)": np.zeros_like(time),
               "i(vtrim2)": np.zeros_like(time), "i(vtrim3)": -1e-7 + ripple,
               "@iref[current]": np.full_like(time, 1e-4)}
    post_runs.write_wave(folder / "off_wave.txt", off_post.COLUMNS, columns)


def figures(folder, monkeypatch, capsys):
    return post_runs.printed_figures(off_post, folder, monkeypatch, capsys)


def failure(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(ValueError) as error:
        off_post.main()
    return str(error.value)


def test_known_off_current(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    values = figures(tmp_path, monkeypatch, capsys)
    # 2 uA and what is left of the 5 ns fall over the window
    tail = 1e6 * ON_CURRENT * 5 / 50 * (math.exp(-70 / 5) - math.exp(-120 / 5))
    assert values["supplies_off_ua"] == pytest.approx(2.0 + tail, abs=1e-4)
    assert values["pd_pin_ua"] == pytest.approx(0.4, abs=1e-3)
    # magnitudes of the means: 0.05 + 0.1, where mean magnitudes would add about 0.3 uA of ripple
    assert values["trim_pins_ua"] == pytest.approx(0.15, abs=1e-3)
    assert values["off_ua"] == pytest.approx(2.55 + tail, abs=1e-3)
    assert values["iref_ua"] == pytest.approx(100.0, abs=1e-3)
    assert values["on_ma"] == pytest.approx(27.0, abs=0.01)


def test_window_runs_from_70_to_120_ns_after_pd_rose(tmp_path, monkeypatch, capsys):
    # 10 uA from 95 ns on covers half the window, and the same step at 60 ns all of it
    write_run(tmp_path, step_at=RISE + 95e-9)
    assert figures(tmp_path, monkeypatch, capsys)["supplies_off_ua"] == pytest.approx(7.0, abs=0.05)
    write_run(tmp_path, step_at=RISE + 60e-9)
    assert figures(tmp_path, monkeypatch, capsys)["supplies_off_ua"] == pytest.approx(12.0, abs=0.05)


def test_cold_run_is_read_at_its_end(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, cold=True, step_at=STOP - 25e-9)
    values = figures(tmp_path, monkeypatch, capsys)
    assert values["supplies_off_ua"] == pytest.approx(7.0, abs=0.05)
    assert "on_ma" not in values


def test_part_that_was_never_on_fails(tmp_path, monkeypatch):
    write_run(tmp_path, on_current=0.5e-3)
    assert "was never on" in failure(tmp_path, monkeypatch)


def test_pd_that_falls_in_the_window_fails(tmp_path, monkeypatch):
    write_run(tmp_path, pd_fall=RISE + 100e-9)
    assert "not high throughout" in failure(tmp_path, monkeypatch)


def test_run_that_ends_before_the_window_fails(tmp_path, monkeypatch):
    write_run(tmp_path, stop=RISE + 100e-9)
    assert "beyond the samples" in failure(tmp_path, monkeypatch)


def test_missing_or_garbled_waveforms_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        off_post.main()
    write_run(tmp_path)
    path = tmp_path / "off_wave.txt"
    path.write_text(path.read_text().replace("supply", "vdd", 1))
    assert "does not start with the columns" in failure(tmp_path, monkeypatch)
    lines = path.read_text().replace("vdd", "supply", 1).splitlines()
    path.write_text("\n".join(lines[:500] + [lines[500].rsplit(" ", 1)[0]] + lines[501:]) + "\n")
    with pytest.raises(ValueError):
        off_post.main()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(ValueError, match="SIGNOFF_DIR"):
        off_post.main()

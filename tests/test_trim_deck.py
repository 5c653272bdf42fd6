import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("trim_bench_deck", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_bench)

CORNER = {"SIGNOFF_TEMP": "-40", "SIGNOFF_VDD": "1.08", "SIGNOFF_VDDB": "1.32"}
READ = "sp lin 1 1.6e+09 1.6e+09"
BAND = "sp lin 33 8e+08 2.4e+09"


def analyses_with_conditions(lines):
    # (analysis, code, supply, buffer supply, temperature) as each analysis finds them
    state, pins, found = {}, {}, []
    for line in lines:
        if line.startswith("alter vtrim"):
            pins[int(line[len("alter vtrim")])] = float(line.split("=")[1])
        elif line.startswith(("alter vvdd ", "alter vvddb ", "option temp=")):
            state[line.split("=")[0]] = float(line.split("=")[1])
        elif line.startswith(("sp ", "noise ")):
            code = sum(1 << bit for bit, level in pins.items() if level > 0)
            assert all(level in (0, state["alter vvdd dc"]) for level in pins.values())
            found.append((line.split()[0] + (" read" if line == READ else ""), code,
                          state["alter vvdd dc"], state["alter vvddb dc"], state["option temp"]))
    return found


def test_trim_pins_follow_the_supply():
    assert trim_bench.code_lines(5, 1.08) == ["alter vtrim0 dc=1.08", "alter vtrim1 dc=0",
                                              "alter vtrim2 dc=1.08", "alter vtrim3 dc=0"]


def full_session():
    codes = list(trim_bench.CODES)
    return trim_bench.control_lines(trim_bench.production_lines(codes), trim_bench.corner_lines(CORNER, codes))


def test_session_is_never_reloaded():
    lines = full_session()
    assert "reset" not in lines
    assert not any(line.startswith("alterparam") for line in lines)


def test_every_analysis_runs_at_its_code_and_conditions():
    lines = full_session()
    assert lines.count(READ) == 16 and lines.count(BAND) == 16
    codes = list(trim_bench.CODES)
    expected = [("sp read", code, 1.2, 1.2, 27.0) for code in codes]
    expected += [("sp", code, 1.08, 1.32, -40.0) for code in codes]
    expected += [("noise", code, 1.08, 1.32, -40.0) for code in codes]
    assert analyses_with_conditions(lines) == expected


def test_sample_session_reads_its_code_again_then_at_the_corner():
    lines = trim_bench.control_lines(trim_bench.production_lines([11]), trim_bench.corner_lines(CORNER, [11]))
    assert analyses_with_conditions(lines) == [("sp read", 11, 1.2, 1.2, 27.0), ("sp", 11, 1.08, 1.32, -40.0),
                                               ("noise", 11, 1.08, 1.32, -40.0)]
    assert "print read_hz" in lines
    assert trim_bench.value_names([11], [11]) == ["read_hz", "trim_s21_11", "s21_11", "ripple_11", "nf_max_11"]


def setting_at_each_analysis(lines):
    setting, found = None, []
    for line in lines:
        if line.startswith("alter vlow_gain dc="):
            setting = float(line.split("=")[1])
        elif line.startswith(("sp ", "noise ")):
            found.append((line == READ, setting))
    return found


def test_production_reads_in_full_gain_and_the_corner_in_the_setting():
    lines = trim_bench.production_lines([8]) + trim_bench.corner_lines(CORNER, [8], reduced=1)
    found = setting_at_each_analysis(lines)
    assert found[0] == (True, 0.0)
    assert found[1:] and all(not read and setting == 1.08 for read, setting in found[1:])
    lines = trim_bench.production_lines([8]) + trim_bench.corner_lines(CORNER, [8])
    assert all(setting == 0.0 for _, setting in setting_at_each_analysis(lines))


def test_low_gain_setting_from_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_LOW_GAIN", raising=False)
    assert trim_bench.low_gain() == 0
    monkeypatch.setenv("SIGNOFF_LOW_GAIN", "1.0")
    assert trim_bench.low_gain() == 1
    monkeypatch.setenv("SIGNOFF_LOW_GAIN", "0.5")
    with pytest.raises(trim_bench.SpiceError):
        trim_bench.low_gain()

import shutil

import pytest

from omega_lna import power_down

FIGURES = {"off_ua": 0.8, "supplies_off_ua": 0.65, "pd_pin_ua": 0.015, "trim_pins_ua": 0.125, "gain_db": 12.8,
           "wake_ns": 240.0, "turnoff_ns": 12.0, "spur_dbc": -47.5, "spur_fitted_dbc": -58.7}
OFF_FIGURES = ("off_ua", "supplies_off_ua", "pd_pin_ua", "trim_pins_ua")


def make_case(folder, runs):
    # each bench's post prints its own figures
    for name, figures in runs.items():
        for bench in ("off", "wake"):
            run = folder / "spec" / bench / name
            run.mkdir(parents=True)
            own = {key: value for key, value in figures.items() if (key in OFF_FIGURES) == (bench == "off")}
            (run / "run.log.cmd").write_text("ngspice -b run.sp\n")
            (run / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in own.items()) + "read\n")


def make_runs(folder):
    make_case(folder / "codes", {f"{corner}_code_{code}.0_cold_0.0": {**FIGURES, "wake_ns": 200.0 + code}
                                 for corner in ("typ", "slow_cold") for code in (2, 6, 15)})
    make_case(folder / "fast_hot_high", {"fast_hot_high_code_8.0_cold_0.0": {**FIGURES, "off_ua": 3.5}})
    cold = {key: value for key, value in FIGURES.items() if key != "turnoff_ns"}
    make_case(folder / "cold", {"slow_cold_code_8.0_cold_1.0": {**cold, "wake_ns": 480.0}})


def test_document_holds_every_run_and_the_worst(tmp_path):
    make_runs(tmp_path)
    text = power_down.document(tmp_path)
    words = " ".join(text.split())
    assert "at most 3.50 uA" in words and "at most 480 ns" in words and "at most 12 ns" in words
    assert "The wake-up met the aim of 500 ns in every case." in words
    assert "the spur after wake-up at most -47.5 dBc" in words
    assert "fitted out, the strongest line read -58.7 dBc at most" in words
    assert text.count("   * - typ") == 3 and text.count("   * - slow_cold") == 4
    # the long case has no turn-off, the pins' column adds pd and the trim pins
    cold = text.split("After 5 us off from power-up")[1]
    assert "     - -" in cold and "     - 0.140" in cold


def test_a_failed_run_is_no_record(tmp_path):
    make_runs(tmp_path)
    (tmp_path / "cold/spec/wake/slow_cold_code_8.0_cold_1.0/post.log").write_text("wake_post: still more than 0.5 dB\n")
    with pytest.raises(power_down.RecordError, match="the run failed"):
        power_down.document(tmp_path)


def test_a_missing_case_is_no_record(tmp_path):
    make_runs(tmp_path)
    (tmp_path / "fast_hot_high/spec/wake/fast_hot_high_code_8.0_cold_0.0/post.log").unlink()
    with pytest.raises(power_down.RecordError, match="post.log is missing"):
        power_down.document(tmp_path)


def test_a_wake_run_without_its_off_run_is_no_record(tmp_path):
    make_runs(tmp_path)
    shutil.rmtree(tmp_path / "codes/spec/off/typ_code_6.0_cold_0.0")
    with pytest.raises(power_down.RecordError, match="holds no off run at typ, code 6"):
        power_down.document(tmp_path)
    make_runs(tmp_path / "again")
    shutil.rmtree(tmp_path / "again/cold/spec/off")
    with pytest.raises(power_down.RecordError, match="spec/off is missing"):
        power_down.document(tmp_path / "again")


def test_a_wake_past_the_aim_is_named(tmp_path):
    make_runs(tmp_path)
    post = tmp_path / "codes/spec/wake/slow_cold_code_2.0_cold_0.0/post.log"
    post.write_text(post.read_text().replace("wake_ns = 202.0", "wake_ns = 539.0"))
    words = " ".join(power_down.document(tmp_path).split())
    assert "The aim of 500 ns for the wake-up is missed at slow_cold at code 2 (539 ns)." in words

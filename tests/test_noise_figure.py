import importlib.util
import math
from pathlib import Path

import pytest

from omega_lna.spice import run_deck

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_bench)


def pad_lines(loss_db, circuit_temp):
    # Matched T pad between the bench's ports, its resistors held at 290 K like the source
    k = 10 ** (loss_db / 20)
    series = 50 * (k - 1) / (k + 1)
    shunt = 2 * 50 * k / (k * k - 1)
    dtemp = trim_bench.SOURCE_TEMP - circuit_temp
    return [f"Rpad1 rfin mid {series:.9g} dtemp={dtemp:.6g}",
            f"Rpad2 mid load {series:.9g} dtemp={dtemp:.6g}",
            f"Rpad3 mid 0 {shunt:.9g} dtemp={dtemp:.6g}"]


def pad_noise_figure(loss_db, circuit_temp, folder):
    lines = ["* noise figure of a matched pad", f".temp {circuit_temp}"]
    lines += trim_bench.port_lines(circuit_temp) + pad_lines(loss_db, circuit_temp)
    lines += [".control"] + trim_bench.noise_figure_lines("nf_pad") + [".endc", ".end"]
    values = run_deck("\n".join(lines) + "\n", folder, ["nf_pad"], deck_name="pad.sp")
    return values["nf_pad"]


@pytest.mark.parametrize("circuit_temp", [85, -40])
@pytest.mark.parametrize("loss_db", [6.0, 3.0])
def test_matched_pad_reads_its_loss(loss_db, circuit_temp, tmp_path):
    assert pad_noise_figure(loss_db, circuit_temp, tmp_path) == pytest.approx(loss_db, abs=0.1)


def test_pad_at_circuit_temperature_reads_high(tmp_path):
    # With the pad at 85 C instead of 290 K, F = 1 + (L - 1) * 358.15 / 290 for L = 4
    loss = 10 ** 0.6
    expected = 10 * math.log10(1 + (loss - 1) * 358.15 / 290)
    lines = ["* pad at circuit temperature", ".temp 85"]
    lines += trim_bench.port_lines(85) + [line.split(" dtemp")[0] for line in pad_lines(6.0, 85)]
    lines += [".control"] + trim_bench.noise_figure_lines("nf_pad") + [".endc", ".end"]
    values = run_deck("\n".join(lines) + "\n", tmp_path, ["nf_pad"], deck_name="pad.sp")
    assert values["nf_pad"] == pytest.approx(expected, abs=0.1)

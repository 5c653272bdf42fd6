import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)


def test_table_is_read():
    table = model_bench.read_table(CASES / "noise_good.txt", ["density"], rows=2)
    assert table.shape == (2, 2)
    assert table[1, 1] == pytest.approx(1.22707037e-18)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_ragged.txt", "noise_nan.txt",
                                  "wrong_columns.txt", "absent.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(CASES / name, ["density"], rows=2)


def test_short_table_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(CASES / "noise_good.txt", ["density"], rows=33)


def test_gate_names_follow_the_netlist():
    extracted = model_bench.net_names("X3 out2 xstage2_g3 s3 vss sg13_lv_nmos\nX9 vddb xbuffer_g4 rfout vss")
    assert extracted["g3"] == "xlna.xcore.xstage2_g3"
    assert extracted["g4"] == "xlna.xcore.xbuffer_g4"
    schematic = model_bench.net_names(".subckt lna_stage2 out1 out2 vb2 vdd vss\nXM3 out2 g3 s3 vss")
    assert schematic["g3"] == "xlna.xcore.xstage2.g3"


def test_bench_without_its_environment_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT,
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing environment" in run.stderr
    assert "=" not in run.stdout

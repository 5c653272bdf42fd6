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


def test_stage2_devices_of_the_extracted_core():
    netlist = "\n".join([
        ".subckt lna_core g1 s1 pk rfout iref trim0 trim1 trim2 trim3 vdd vddb vss vssb",
        "X45 out2 xstage2_g3 xstage2_s3 vss sg13_lv_nmos w=3u l=0.2u",
        "X49 xstage2_s3 xstage2_g3 out2 vss sg13_lv_nmos w=3u l=0.2u",
        "X50 xstage2_g3 vb2 vss vss sg13_lv_nmos w=3u l=0.2u",
        "X51 out2 xstage2_g3 xstage2_s3 vss sg13_lv_pmos w=3u l=0.2u",
        "X0 out1 xstage2_g3 cap_cmim l=40u w=40u",
        ".ends lna_core"])
    assert model_bench.stage2_devices(netlist) == (["xlna.xcore.x45", "xlna.xcore.x49"], ["xlna.xcore.x0"])


def test_stage2_devices_of_the_schematic():
    netlist = "\n".join([
        ".subckt lna_stage2 out1 out2 vb2 vdd vss",
        "XCc out1 g3 cap_cmim w=40u l=40u   ; 2.4 pF",
        "XM3 out2 g3 s3 vss sg13_lv_nmos w=144u l=0.2u ng=48   ; gm/ID 9",
        ".ends lna_stage2",
        ".subckt lna_bias iref vb2 vss",
        "XM3r vb2 vb2 vss vss sg13_lv_nmos w=5.5u l=0.2u ng=1",
        ".ends lna_bias"])
    assert model_bench.stage2_devices(netlist) == (["xlna.xcore.xstage2.xm3"], ["xlna.xcore.xstage2.xcc"])


def test_netlist_without_m3_fails():
    with pytest.raises(model_bench.BenchError, match="M3"):
        model_bench.stage2_devices(".subckt lna_core a b\nX1 a b c vss sg13_lv_nmos\n.ends lna_core")


def test_netlist_without_cc_fails():
    netlist = ".subckt lna_stage2 out1 out2 vb2 vdd vss\nXM3 out2 g3 s3 vss sg13_lv_nmos\n.ends lna_stage2"
    with pytest.raises(model_bench.BenchError, match="Cc"):
        model_bench.stage2_devices(netlist)


def test_bench_without_its_environment_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT,
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing environment" in run.stderr
    assert "=" not in run.stdout

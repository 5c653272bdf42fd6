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


# GAIN SETTINGS

ENVIRONMENT = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": ".",
               "SIGNOFF_TEMP": "-40", "SIGNOFF_VDD": "1.08", "SIGNOFF_VDDB": "1.08"}
NETS = model_bench.net_names("")
LEVELS = {0: {"g1": 0.55, "g3": 0.6, "g4": 0.7, "rfout": 0.4},
          1: {"g1": 0.56, "g3": 0.61, "g4": 0.71, "rfout": 0.41}}


def settings_of_writes(deck, setting_line):
    """The setting in force at each wrdata and print of a deck, from its setting lines."""
    setting, writes, prints = None, {}, {}
    for line in deck.splitlines():
        held = setting_line(line)
        if held is not None:
            setting = held
        elif line.startswith("wrdata "):
            writes[line.split()[1]] = setting
        elif line.startswith("print "):
            for name in line.split()[1:]:
                prints[name] = setting
    return writes, prints


def test_blocker_lies_on_a_band_point():
    start, step = model_bench.trim_bench.BAND_START_HZ, model_bench.BAND_STEP_HZ
    assert start + model_bench.BLOCKER_INDEX * step == pytest.approx(0.9e9)
    assert start + model_bench.READ_INDEX * step == pytest.approx(1.6e9)


def test_blocks_deck_measures_stage_1_in_each_setting():
    deck = model_bench.blocks_deck(ENVIRONMENT, NETS, LEVELS, 6)

    def setting_line(line):
        return int(line.split("=")[1]) if line.startswith("alterparam low_gain=") else None

    writes, prints = settings_of_writes(deck, setting_line)
    assert writes == {"ac_input.txt": 0, "noise_input.txt": 0, "ac_out1.txt": 0, "noise_out1.txt": 0,
                      "ac_out2.txt": 0, "noise_out2.txt": 0, "dc_g1.txt": 0, "dc_g3.txt": 0, "dc_g4.txt": 0,
                      "ac_input_low_gain.txt": 1, "noise_input_low_gain.txt": 1,
                      "ac_out1_low_gain.txt": 1, "dc_g1_low_gain.txt": 1}
    for name in model_bench.blocks_deck_names():
        assert prints[name] == (1 if "low_" in name else 0), name
    # Each sweep is centred on its own setting's operating point
    assert "dc vforce_g1 0.51 " in deck and "dc vforce_g1 0.52 " in deck
    assert deck.count("reset") == 2 + len(model_bench.SWEPT)


def test_macro_deck_trims_in_full_gain_and_reads_both_settings():
    devices, capacitors = ["xlna.xcore.xstage2.xm3"], ["xlna.xcore.xstage2.xcc"]
    deck = model_bench.macro_deck(ENVIRONMENT, NETS, devices, capacitors)

    def setting_line(line):
        return float(line.split("=")[1]) if line.startswith("alter vlow_gain dc=") else None

    _, prints = settings_of_writes(deck, setting_line)
    for name in model_bench.macro_names():
        if name.startswith("trim_s21_"):
            assert prints[name] == 0, name
        else:
            assert prints[name] == (1.08 if name.startswith("low_") else 0), name


def test_stage2_point_of_each_setting():
    values = {}
    for prefix, current in (("", 2e-3), ("low_", 2.1e-3)):
        values.update({f"{prefix}m3_{quantity}_3": 1e-15 for quantity in model_bench.STAGE2_QUANTITIES})
        values.update({f"{prefix}m3_gm_3": 0.03, f"{prefix}m3_ids_3": current, f"{prefix}rs3_drop_3": 6.6e-3})
    assert model_bench.stage2_point(values, 3, 0).source_ohm == pytest.approx(3.3)
    assert model_bench.stage2_point(values, 3, 1).source_ohm == pytest.approx(6.6e-3 / 2.1e-3)
    values["low_m3_ids_3"] = 0.0
    with pytest.raises(model_bench.BenchError, match="reduced gain"):
        model_bench.stage2_point(values, 3, 1)

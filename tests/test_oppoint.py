from pathlib import Path

import pytest

from omega_lna import oppoint

CASES = Path(__file__).parent / "cases" / "oppoint"

EXPECTED = [
    ("xlna.xcore.xstage1.xm1", "sg13_lv_nmos"),
    ("xlna.xcore.xstage1.xm2", "sg13_lv_nmos"),
    ("xlna.xcore.xbias.xmref", "sg13_lv_nmos"),
    ("xlna.xcore.xbias.xmp", "sg13_lv_pmos"),
]


def instances(subcircuits, cell):
    return {instance.name: instance for instance in subcircuits[cell].instances}


# HIERARCHY PARSER
def test_device_paths_through_three_levels():
    files, subcircuits = oppoint.read_circuits(CASES)
    assert [path.name for path in files] == ["lna.sp", "lna_bias.sp", "lna_core.sp", "lna_stage1.sp"]
    assert oppoint.device_paths(subcircuits) == EXPECTED


def test_continuation_lines_and_comments():
    _, subcircuits = oppoint.read_circuits(CASES)
    stage = instances(subcircuits, "lna_stage1")
    assert list(stage) == ["xrfeed", "xm1", "xm2", "xr1"]
    assert stage["xm1"].nodes == ["d1", "g1", "vss", "vss"]
    assert stage["xm1"].parameters == {"w": "8u", "l": "0.13u", "ng": "2"}
    assert stage["xm2"].parameters == {"w": "8u", "l": "0.13u", "ng": "2"}
    assert stage["xrfeed"].cell == "rppd"

    bias = instances(subcircuits, "lna_bias")
    assert bias["xmp"].cell == "sg13_lv_pmos"
    assert bias["xmp"].parameters == {"w": "{ 2 * 1u }", "l": "0.5u", "ng": "1"}


def test_ports_stop_at_parameters():
    subcircuits = oppoint.parse_netlist(".subckt cell a b params: w=1u\nXM1 a b b b sg13_lv_nmos w={w}\n.ends\n")
    assert subcircuits["cell"].ports == ["a", "b"]


@pytest.mark.parametrize("text", [
    ".subckt lna a\nXself a lna\n.ends\n",
    ".subckt other a\nXM1 a a a a sg13_lv_nmos\n.ends\n",
    ".subckt lna a\nXM1 a a a a sg13_lv_nmos\n",
    "+ w=1u\n.subckt lna a\n.ends\n",
    ".subckt lna a\n.ends\n.subckt lna a\n.ends\n",
    ".subckt lna a\nXM1 a a a a sg13_lv_nmos w=1u stray\n.ends\n",
])
def test_garbled_netlist_raises(text):
    with pytest.raises(ValueError):
        oppoint.device_paths(oppoint.parse_netlist(text))


# VALUES
def test_values_read_from_ngspice_print():
    names = ["@n.xlna.xm1.nsg13_lv_nmos[ids]", "@n.xlna.xm1.nsg13_lv_nmos[gm]"]
    output = "@n.xlna.xm1.nsg13_lv_nmos[ids] = 1.250000e-03\n@n.xlna.xm1.nsg13_lv_nmos[gm] = 1.875000e-02\n"
    assert oppoint.read_values(output, names) == {names[0]: 1.25e-3, names[1]: 1.875e-2}


@pytest.mark.parametrize("output", [
    "@n.xlna.xm1.nsg13_lv_nmos[ids] = 1.250000e-03\n",
    "@n.xlna.xm1.nsg13_lv_nmos[ids] = 1.250000e-03\n@n.xlna.xm1.nsg13_lv_nmos[gm] = garbled\n",
    "",
])
def test_missing_value_raises(output):
    names = ["@n.xlna.xm1.nsg13_lv_nmos[ids]", "@n.xlna.xm1.nsg13_lv_nmos[gm]"]
    with pytest.raises(oppoint.MissingValue, match="operating-point values missing"):
        oppoint.read_values(output, names)


# SIMULATION
def test_operating_point_of_case():
    files, subcircuits = oppoint.read_circuits(CASES)
    rows, corner = oppoint.simulate(files, oppoint.device_paths(subcircuits), 8, "typ")
    assert corner["process"] == "tt"
    point = {row["path"]: row for row in rows}
    assert list(point) == [path for path, _ in EXPECTED]

    # the reference diode sinks iref less what the fixture's 1 Mohm shunt takes
    reference = point["xlna.xcore.xbias.xmref"]
    assert reference["ids"] == pytest.approx(100e-6 - reference["vgs"] / 1e6, rel=2e-3)
    assert reference["vds"] == pytest.approx(reference["vgs"], abs=1e-6)
    assert reference["w"] == pytest.approx(4e-6)
    assert reference["nf"] == 2

    # input device and cascode are in series
    input_device = point["xlna.xcore.xstage1.xm1"]
    cascode = point["xlna.xcore.xstage1.xm2"]
    assert input_device["ids"] == pytest.approx(cascode["ids"], rel=1e-4)
    assert input_device["gm_id"] == pytest.approx(input_device["gm"] / input_device["ids"])
    assert input_device["margin"] == pytest.approx(input_device["vds"] - input_device["vdss"])

    load = point["xlna.xcore.xbias.xmp"]
    assert load["ids"] > 0 and load["vgs"] > 0.3 and load["vds"] == pytest.approx(load["vgs"], abs=1e-6)
    assert load["l"] == pytest.approx(0.5e-6)


def test_absent_device_fails_loudly():
    files, subcircuits = oppoint.read_circuits(CASES)
    devices = oppoint.device_paths(subcircuits) + [("xlna.xcore.xstage1.xm9", "sg13_lv_nmos")]
    with pytest.raises(oppoint.MissingValue, match="xm9"):
        oppoint.simulate(files, devices, 8, "typ")


def test_report_flags_low_margin(capsys):
    assert oppoint.main(["--circuits", str(CASES)]) == 0
    text = capsys.readouterr().out
    for path, _ in EXPECTED:
        assert path in text
    assert "4 devices, 0 conducting with Vds - Vdsat below 50 mV, 0 off" in text

    devices = [("a", "sg13_lv_nmos"), ("b", "sg13_lv_nmos"), ("c", "sg13_lv_nmos")]
    values = {}
    for (path, cell), (ids, vds) in zip(devices, [(1e-4, 0.249), (1e-4, 0.251), (1e-12, 0.0)]):
        point = {"w": 1e-6, "l": 1.3e-7, "nf": 1, "mult": 1, "ids": ids, "gm": ids * 10, "vgs": 0.6,
                 "vds": vds, "vdss": 0.2}
        values.update({oppoint.vector(path, cell, name): value for name, value in point.items()})
    lines = oppoint.format_table(oppoint.operating_points(devices, values)).splitlines()
    assert lines[1].endswith("LOW")
    assert lines[2].endswith("0.051")
    assert lines[3].endswith("off")

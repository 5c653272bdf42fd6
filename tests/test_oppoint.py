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


LISTING = """\
   293 : n.xlna.xcore.xstage1.xm1.nsg13_lv_nmos xlna.xcore.xstage1.d1 xlna.xcore.g1 vss vss xlna.xcore.xstage1.xm1:sg13g2_lv_nmos_psp w=8e-06
  1204 : n.xlna.xcore.xstage1.xrfeed.nr1 xlna.xcore.vb1 vss xlna.xcore.g1 xlna.xcore.xstage1.xrfeed.dt xlna.xcore.xstage1.xrfeed:res_rppd
   260 : .model xlna.xcore.xstage1.xm1:sg13g2_lv_nmos_psp psp103va type=+1 level=103.60
   418 : N.XLNA.XCORE.XBIAS.XMP.NSG13_LV_PMOS xlna.xcore.xbias.pd xlna.xcore.xbias.pd vdd vdd xlna.xcore.xbias.xmp:sg13g2_lv_pmos_psp
   512 : n.xlna.xcore.xbias.xmh.nsg13_hv_nmos a b vss vss xlna.xcore.xbias.xmh:sg13g2_hv_nmos_psp
   293 : n.xdummy.xm1.nsg13_lv_nmos a b vss vss xdummy.xm1:sg13g2_lv_nmos_psp
  1761 : d.xesd_in_p.diodevdd_2kv rfin vdd diodevdd_mod area=35
* n.xlna.xcore.xm9.nsg13_lv_nmos a b c d sg13g2_lv_nmos_psp
"""


# DEVICE LISTING
def test_listing_keeps_mosfets_below_the_top_instance():
    assert oppoint.parse_listing(LISTING) == [
        ("xlna.xcore.xstage1.xm1", "sg13_lv_nmos"),
        ("xlna.xcore.xbias.xmp", "sg13_lv_pmos"),
        ("xlna.xcore.xbias.xmh", "sg13_hv_nmos"),
    ]


def test_listing_twice_raises():
    line = LISTING.splitlines()[0]
    with pytest.raises(ValueError, match="twice"):
        oppoint.parse_listing(line + "\n" + line + "\n")


def test_listing_without_devices_is_empty():
    assert oppoint.parse_listing("") == []
    assert oppoint.parse_listing("Error: incomplete or empty netlist\n") == []


def test_ngspice_lists_devices_through_three_levels():
    # The case holds continuation lines, comments and a commented-out XM3
    files = oppoint.circuit_files(CASES)
    assert [path.name for path in files] == ["lna.sp", "lna_bias.sp", "lna_core.sp", "lna_stage1.sp"]
    assert oppoint.list_devices(files, 8, "typ") == EXPECTED


def test_circuit_without_mosfet_fails():
    files = oppoint.circuit_files(CASES.parent / "oppoint_passive")
    with pytest.raises(ValueError, match="listed no MOSFET"):
        oppoint.list_devices(files, 8, "typ")


def test_folder_without_circuits_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        oppoint.circuit_files(tmp_path)
    assert oppoint.main(["--circuits", str(tmp_path)]) == 1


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
    files = oppoint.circuit_files(CASES)
    rows, corner = oppoint.simulate(files, EXPECTED, 8, "typ")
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
    files = oppoint.circuit_files(CASES)
    devices = EXPECTED + [("xlna.xcore.xstage1.xm9", "sg13_lv_nmos")]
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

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


# MIRRORS
MIRROR_CASE = CASES.parent / "oppoint_mirror"
CASE_MIRRORS = (
    oppoint.Mirror("M1", "xstage1.xm1", "xbias.xm1r", 4.0),
    oppoint.Mirror("M3", "xstage2.xm3", "xbias.xm3r", 2.0),
)


def currents(m1r, m1, m3r, m3):
    return {"xlna.xcore.xbias.xm1r": m1r, "xlna.xcore.xstage1.xm1": m1,
            "xlna.xcore.xbias.xm3r": m3r, "xlna.xcore.xstage2.xm3": m3}


def test_locked_corners_come_from_the_limits():
    assert oppoint.locked_corners() == ["typ", "slow_hot", "slow_cold", "fast_cold"]


def test_limits_without_typ_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "slow_hot"\nprocess = "ss"\nvdd = 1.08\ntemp = 85\n')
    with pytest.raises(ValueError, match="no corner typ"):
        oppoint.locked_corners(limits)


def test_mirror_devices_list_replica_then_copy():
    assert oppoint.mirror_devices(CASE_MIRRORS) == [
        ("xlna.xcore.xbias.xm1r", "sg13_lv_nmos"),
        ("xlna.xcore.xstage1.xm1", "sg13_lv_nmos"),
        ("xlna.xcore.xbias.xm3r", "sg13_lv_nmos"),
        ("xlna.xcore.xstage2.xm3", "sg13_lv_nmos"),
    ]


def test_mirror_rows_split_tracking_from_reference_drift():
    # slow_cold: the reference falls 20 %, M1 follows it 2 % high and M3 5 % low
    values = {
        "typ": currents(100e-6, 400e-6, 50e-6, 100e-6),
        "slow_cold": currents(80e-6, 326.4e-6, 40e-6, 76e-6),
    }
    rows = {(row["corner"], row["mirror"]): row for row in oppoint.mirror_rows(values, CASE_MIRRORS)}
    assert list(rows) == [("typ", "M1"), ("typ", "M3"), ("slow_cold", "M1"), ("slow_cold", "M3")]

    typical = rows["typ", "M1"]
    assert typical["target"] == pytest.approx(400e-6)
    assert typical["tracking"] == pytest.approx(0, abs=1e-12)
    assert typical["drift"] == typical["reference_drift"] == 0

    cold = rows["slow_cold", "M1"]
    assert cold["target"] == pytest.approx(320e-6)
    assert cold["tracking"] == pytest.approx(0.02)
    assert cold["drift"] == pytest.approx(-0.184)
    assert cold["reference_drift"] == pytest.approx(-0.2)

    cold = rows["slow_cold", "M3"]
    assert cold["target"] == pytest.approx(80e-6)
    assert cold["tracking"] == pytest.approx(-0.05)
    assert cold["drift"] == pytest.approx(-0.24)


def test_mirror_rows_need_typ():
    with pytest.raises(ValueError, match="typ"):
        oppoint.mirror_rows({"slow_cold": currents(1e-4, 4e-4, 5e-5, 1e-4)}, CASE_MIRRORS)


def test_mirror_table():
    values = {"typ": currents(113.8e-6, 10.4e-3, 130.1e-6, 3.208e-3)}
    lines = oppoint.format_mirrors(oppoint.mirror_rows(values, oppoint.MIRRORS)).splitlines()
    assert lines[0].split()[:2] == ["corner", "mirror"]
    assert lines[1].split() == ["typ", "M1", "113.8", "10.400", "91.4", "10.401", "-0.0", "+0.0", "+0.0"]
    assert lines[2].split() == ["typ", "M3", "130.1", "3.208", "24.7", "3.213", "-0.2", "+0.0", "+0.0"]


def test_mirror_currents_of_case_split_by_fingers():
    # four diodes on iref, so the currents stand 1:4:1:2 at every corner and sum to iref
    # less what the fixture's 1 Mohm shunt takes
    corners = oppoint.locked_corners()
    values = oppoint.mirror_currents(oppoint.circuit_files(MIRROR_CASE), corners, 8, CASE_MIRRORS)
    assert list(values) == corners
    for row in oppoint.mirror_rows(values, CASE_MIRRORS):
        assert row["tracking"] == pytest.approx(0, abs=1e-3)
        assert row["reference_drift"] == pytest.approx(0, abs=2e-3)
    for point in values.values():
        total = sum(point.values())
        assert 99.0e-6 < total < 100e-6
        assert point["xlna.xcore.xbias.xm1r"] == pytest.approx(total / 8, rel=1e-3)


def test_mirror_mode_reports_every_corner(capsys):
    assert oppoint.main(["--circuits", str(MIRROR_CASE), "--mirrors"]) == 0
    text = capsys.readouterr().out
    rows = [line.split()[:2] for line in text.splitlines() if line.split()[:1] and line.split()[0] in
            ("typ", "slow_hot", "slow_cold", "fast_cold")]
    assert rows == [[corner, name] for corner in ("typ", "slow_hot", "slow_cold", "fast_cold")
                    for name in ("M1", "M3")]


def test_mirror_mode_without_circuits_fails(tmp_path):
    assert oppoint.main(["--circuits", str(tmp_path), "--mirrors"]) == 1

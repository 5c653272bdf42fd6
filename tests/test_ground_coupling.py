from pathlib import Path

import pytest

from omega_lna import ground_coupling

CELLS = (Path(__file__).parent / "cases" / "ground_coupling" / "cells.spice").read_text()
DECK = (".param lvss=0.3n lvssi=0.3n lvssb=0.5n\nLbond_vssb vssb vssb_wire {lvssb}\n"
        ".control\nquit\n.endc\n")


def changed_lines(before, after):
    return [line for line in after.splitlines() if line not in before.splitlines()]


def test_damper_length_changes_only_the_damper():
    _, cells = ground_coupling.damper_length("3.6u")(DECK, CELLS)
    assert changed_lines(CELLS, cells) == ["X461 vssb vss vss rppd l=3.6u w=10u b=0"]


def test_ground_capacitance_is_scaled():
    _, cells = ground_coupling.ground_capacitance_scaled(0.5)(DECK, CELLS)
    assert changed_lines(CELLS, cells) == ["Cw277 vss vssb 3.40645e-13"]


def test_ground_capacitance_moves_to_vddb():
    _, cells = ground_coupling.ground_capacitance_to_vddb(DECK, CELLS)
    assert changed_lines(CELLS, cells) == ["Cmoved vss vddb 6.8129e-13"]


def test_vddb_bank_moves_to_vss_and_the_buffer_capacitor_stays():
    _, cells = ground_coupling.vddb_bank_on_vss(DECK, CELLS)
    moved = changed_lines(CELLS, cells)
    assert len(moved) == 14 and all(" vss cap_cmim l=75u w=75u" in line for line in moved)
    assert "X797 xbuffer_g5 vssb cap_cmim l=36u w=36u" in cells


def test_shunt_goes_inside_the_core():
    _, cells = ground_coupling.out2_shunt("1p")(DECK, CELLS)
    assert cells.splitlines()[-2:] == ["Cshunt out2 vss 1p", ".ends lna_core"]


def test_vssb_wire_is_changed_on_the_param_line():
    deck, cells = ground_coupling.vssb_wire("1n")(DECK, CELLS)
    assert changed_lines(DECK, deck) == [".param lvss=0.3n lvssi=0.3n lvssb=1n"] and cells == CELLS


@pytest.mark.parametrize("edit", [ground_coupling.damper_removed, ground_coupling.vddb_bank_on_vss,
                                  ground_coupling.ground_capacitance_scaled(0.0)])
def test_a_netlist_without_the_element_fails(edit):
    bare = "\n".join(line for line in CELLS.splitlines() if "vssb" not in line) + "\n"
    with pytest.raises(ground_coupling.CouplingError, match="lines match"):
        edit(DECK, bare)


def test_a_deck_without_the_wire_fails():
    with pytest.raises(ground_coupling.CouplingError, match="Lbond_vssb"):
        ground_coupling.vssb_wire("1n")("* no wires\n", CELLS)


def test_a_second_lvssb_line_fails():
    with pytest.raises(ground_coupling.CouplingError, match="2 lines match"):
        ground_coupling.vssb_wire("1n")(DECK + ".param lvssb=0.4n\n", CELLS)

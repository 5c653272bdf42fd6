import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import _boxes, mos, ptap, rect, snap, via_stack  # noqa: E402
from lna_bias import (  # noqa: E402
    PAD, TRIM_PITCH, X_INV, X_PD_N, X_VDD, X_VSS, cell_supplies, hline, inverter, keeper_cell, via, vline,
)

# DEVICE SIZES
M2A_FINGERS = 21  # of M2's 100; M2b and Md take the rest, each in two halves
HALVES = ((100 - M2A_FINGERS) // 2, 100 - M2A_FINGERS - (100 - M2A_FINGERS) // 2)


def cascode(fingers):
    """A share of M2, in its fingers of 7.5 um."""
    return ("nmos", {"w": f"{7.5 * fingers:g}u", "l": "0.13u", "ng": str(fingers)})


DEVICES = {
    "s1_m1": ("nmos", {"w": "1500u", "l": "0.13u", "ng": "200"}),
    "s1_m1r": ("nmos", {"w": "15u", "l": "0.13u", "ng": "2"}),
    "s1_m1rc": ("nmos", {"w": "7.5u", "l": "0.13u", "ng": "1"}),
    "s1_m2a": cascode(M2A_FINGERS),
    "s1_m2b1": cascode(HALVES[0]),
    "s1_m2b2": cascode(HALVES[1]),
    "s1_md1": cascode(HALVES[0]),
    "s1_md2": cascode(HALVES[1]),
    "s1_byp": ("nmos", {"w": "20u", "l": "0.13u", "ng": "4"}),
    "s1_cp": ("cmim", {"w": "11u", "l": "11u"}),
    "s1_ca": ("cmim", {"w": "14u", "l": "14u"}),
    "s1_ra": ("rppd", {"w": "0.5u", "l": "40u"}),
    "s1_cb": ("cmim", {"w": "35u", "l": "35u"}),  # Cb1 and Cb2
    "s1_cd": ("cmim", {"w": "35u", "l": "35u"}),  # Cd1 and Cd2
    "s1_cx": ("cmim", {"w": "5u", "l": "5u"}),
    "s1_cvcas": ("cmim", {"w": "40u", "l": "40u"}),
    "s1_rd": ("rppd", {"w": "13u", "l": "2.2u"}),
    "s1_keeper": ("nmos", {"w": "0.3u", "l": "5u", "ng": "1"}),
    "s1_inv_p": ("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),  # XMlgi1p and XMlgi2p
    "s1_inv_n": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "s1_switch_p": ("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),  # XMsbp and XMsdp
    "s1_switch_n": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "s1_off": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),  # XMoffb and XMoffd
    "s1_ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    "s1_r1": ("rppd", {"w": "20u", "l": "2.2u"}),
    "s1_rg": ("rppd", {"w": "0.5u", "l": "10u"}),
    "s2_m3": ("nmos", {"w": "144u", "l": "0.2u", "ng": "48"}),
    "s2_m3r": ("nmos", {"w": "5.5u", "l": "0.2u", "ng": "1"}),
    "s2_cc": ("cmim", {"w": "40u", "l": "40u"}),
    "s2_rg": ("rppd", {"w": "0.5u", "l": "20u"}),
    "s2_r2": ("rppd", {"w": "10u", "l": "2.2u"}),
    "s2_rs3": ("rppd", {"w": "60u", "l": "0.5u"}),
    "s2_off3": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "bf_m4": ("nmos", {"w": "704u", "l": "0.13u", "ng": "88"}),
    "bf_m4r": ("nmos", {"w": "6u", "l": "0.13u", "ng": "1"}),
    "bf_m5": ("nmos", {"w": "480u", "l": "0.13u", "ng": "48"}),
    "bf_m5r": ("nmos", {"w": "4.4u", "l": "0.13u", "ng": "1"}),
    "bf_rf5": ("rppd", {"w": "0.5u", "l": "20u"}),
    "bf_cg5": ("cmim", {"w": "36u", "l": "36u"}),
    "bf_cc": ("cmim", {"w": "50u", "l": "50u"}),
    "bf_rg": ("rppd", {"w": "0.5u", "l": "20u"}),
    "bf_rbb": ("rppd", {"w": "0.5u", "l": "5.4u"}),
    "bf_off4": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
}


# PLACEMENT

def shifted(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def turned(box):
    """A box turned a quarter clockwise about the origin."""
    return (box[1], -box[2], box[3], -box[0])


def place(cell, child, x, y, clockwise=False):
    """Reference child at (x, y), snapped to the grid, optionally turned a quarter clockwise."""
    x, y = snap(x), snap(y)
    cell.add(gdstk.Reference(child, (x, y), rotation=-math.pi / 2 if clockwise else 0))
    return x, y


def place_mos(cell, device, name, x, y, **options):
    wrapped, pins = mos(device, name, **options)
    x, y = place(cell, wrapped, x, y)
    return {key: [shifted(box, x, y) for _, box in entries] for key, entries in pins.items()}


def outline(device, layer):
    """Bounding box of a layer in a device cell."""
    boxes = _boxes(device, layer)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def pads(device, x, y, clockwise=False):
    """Metal1 end pads of an rppd placed at (x, y); bottom first, or west first when turned."""
    ends = sorted(_boxes(device, "Metal1"), key=lambda b: b[1])
    return [shifted(turned(box) if clockwise else box, x, y) for box in ends]


def cap(cell, device, x, y):
    """Place a cmim with its Metal5 plate's lower-left corner at (x, y); return (bottom, top) plates."""
    plate = outline(device, "Metal5")
    x, y = place(cell, device, x - plate[0], y - plate[1])
    return shifted(plate, x, y), shifted(outline(device, "TopMetal1"), x, y)


# MODE LOGIC
# Rows at the trim cells' pitch, drawn with the bias block's drawing functions: the low_gain pin with its
# keeper and first inverter, the second inverter, then a row for each switched gate.
X_LG_N = X_PD_N  # lg_n riser on Metal3, where the bias block runs pd_n
X_LG_B = 5.5  # lg_b riser on Metal3
X_CLAMP = 2.0
X_VCAS = 17.0  # vcas riser on Metal4, east of the vss column


def switch_row(cell, dev, clamp, y0):
    """Level switch at X_INV between a vcas rail and vss, with an off clamp on its output.

    The PMOS source sits on the rail, so the well keeps a vdd tie of its own. Returns the input's
    y, the output line's y and the clamp's gate bar.
    """
    ptap(cell, (0.6, y0, 11.0, y0 + 0.5))
    rect(cell, "NWell", (X_INV - 0.31, y0 + 2.25, 12.6, y0 + 4.95))
    cell.add(gdstk.Reference(dev["ntap"], (X_INV + 1.3, y0 + 2.6)))
    via(cell, "Metal1", "Metal2", X_INV + 1.8, y0 + 3.1)
    hline(cell, "Metal2", y0 + 3.1, X_INV + 1.8, sum(X_VDD) / 2)
    via(cell, "Metal2", "Metal3", sum(X_VDD) / 2, y0 + 3.1)

    # vcas rail, out east to its riser
    rect(cell, "Metal1", (X_INV - 1.1, y0 + 4.85, X_INV + 0.9, y0 + 5.11))
    y_in = inverter(cell, dev, X_INV, y0, "switch_n", "switch_p")
    via(cell, "Metal1", "Metal2", X_INV - 0.9, y0 + 4.98)
    hline(cell, "Metal2", y0 + 4.98, X_INV - 0.9, X_VCAS)
    via(cell, "Metal2", "Metal4", X_VCAS, y0 + 4.98)

    # output over the clamp's drain to the west edge
    wrapper, pins, _ = clamp
    cell.add(gdstk.Reference(wrapper, (X_CLAMP, y0 + 0.9)))
    source, drain, bar = (shifted(pins[t][0][1], X_CLAMP, y0 + 0.9) for t in ("s", "d", "g"))
    rect(cell, "Metal1", (source[0], y0 + 0.3, source[2], source[1]))
    y_out = y0 + 1.4
    via(cell, "Metal1", "Metal2", X_INV + 0.66, y_out)
    via(cell, "Metal1", "Metal2", (drain[0] + drain[2]) / 2, y_out)
    hline(cell, "Metal2", y_out, -1.0, X_INV + 0.66)
    return y_in, y_out, bar


def mode_logic(dev):
    """low_gain's keeper and inverters, then the level switches and off clamps of gb and gd.

    Returns the cell and where its nets leave it: the y of low_gain, gb, gd and pd_b, the point
    of vss's via and the box of vdd's column.
    """
    cell = gdstk.Cell("lna_mode")
    logic = {"inv_p": dev["s1_inv_p"], "inv_n": dev["s1_inv_n"], "switch_p": dev["s1_switch_p"],
             "switch_n": dev["s1_switch_n"], "ntap": dev["s1_ntap"]}
    keeper = (*mos(dev["s1_keeper"], "s1_keeper_mos", gate="top", straps=False), None)
    clamp = (*mos(dev["s1_off"], "s1_off_mos", gate="top", straps=False), None)
    pins = {}

    # low_gain to lg_n
    pins["low_gain"], y_lg_n = keeper_cell(cell, logic, keeper, 0.0)

    # lg_n to lg_b
    y0 = TRIM_PITCH
    cell_supplies(cell, logic, y0, X_INV)
    y_in = inverter(cell, logic, X_INV, y0)
    via(cell, "Metal2", "Metal3", X_LG_N, y_in)
    hline(cell, "Metal2", y_in, X_LG_N, X_INV - 0.3)
    via(cell, "Metal1", "Metal2", X_INV - 0.3, y_in)
    y_lg_b = y0 + 3.2
    via(cell, "Metal1", "Metal2", X_INV + 0.66, y_lg_b)
    hline(cell, "Metal2", y_lg_b, X_LG_B, X_INV + 0.66)
    via(cell, "Metal2", "Metal3", X_LG_B, y_lg_b)

    # gb switch from lg_b
    y_in, pins["gb"], gb_clamp = switch_row(cell, logic, clamp, 2 * TRIM_PITCH)
    vline(cell, "Metal3", X_LG_B, y_lg_b, y_in)
    via(cell, "Metal2", "Metal3", X_LG_B, y_in)
    hline(cell, "Metal2", y_in, X_LG_B, X_INV - 0.3)
    via(cell, "Metal1", "Metal2", X_INV - 0.3, y_in)

    # gd switch from lg_n
    y_in, pins["gd"], gd_clamp = switch_row(cell, logic, clamp, 3 * TRIM_PITCH)
    vline(cell, "Metal3", X_LG_N, y_lg_n, y_in)
    via(cell, "Metal2", "Metal3", X_LG_N, y_in)
    hline(cell, "Metal2", y_in, X_LG_N, X_INV - 0.3)
    via(cell, "Metal1", "Metal2", X_INV - 0.3, y_in)

    # pd_b to both clamps, out over the top
    x_pd_b = (gb_clamp[0] + gb_clamp[2]) / 2
    pins["pd_b"] = 3 * TRIM_PITCH + 6.0
    for bar in (gb_clamp, gd_clamp):
        via(cell, "Metal1", "Metal3", x_pd_b, bar[3] + PAD / 2)
    vline(cell, "Metal3", x_pd_b, gb_clamp[3] + PAD / 2, pins["pd_b"])
    via(cell, "Metal2", "Metal3", x_pd_b, pins["pd_b"])
    hline(cell, "Metal2", pins["pd_b"], x_pd_b, X_VCAS + 1.0)

    # ties joined along the west edge; vss leaves from the first row, vdd from the top
    rect(cell, "Metal1", (0.62, 0.02, 0.85, 3 * TRIM_PITCH + 0.48))
    via(cell, "Metal3", "Metal4", sum(X_VSS) / 2, 0.25)
    pins["vss"] = (sum(X_VSS) / 2, 0.25)
    pins["vdd"] = rect(cell, "Metal3", (X_VDD[0], 4.5, X_VDD[1], pins["pd_b"] + 1.0))
    return cell, pins


# STAGE 1

# Source and drain straps of M1 and M2 sit at opposite ends of the fingers, clear of each other
# and of the gate straps, since the gate-drain coupling of M1 costs gain through the Miller effect.
# 1 um holds two Via1 cuts a finger; heights of 0.6 to 1 um and insets of 0.5 to 1.5 um gave S21
# within 0.03 dB of each other on the extracted core.
STRAPS = {"strap_height": 1.0, "strap_inset": 1.5}

# cascode row from west to east, symmetric about M2a, and the gaps between its devices
CASCODE_ROW = ("s1_md1", "s1_m2b1", "s1_m2a", "s1_m2b2", "s1_md2")
CASCODE_GAPS = (1.5, 3.0, 3.0, 1.5)  # out1 rises beside M2a
DMD_RISER = 3.0  # dmd rises over the outer end of each Md, where its gate strap stays on Metal2

# gate capacitors: the row's west edge and its lift above the cascode's gate straps, then the
# heights above the row's bottom edge of the TopMetal2 buses that join the halves, of Ra and of vdd
CAPS_WEST = 1.0
CAPS_LIFT = 1.0  # keeps the gate straps' TopMetal1 1.64 um from a neighbour's top plate
BUS_WIDTH = 2.5
BUS_GB = 10.4
BUS_GD = 16.9
RA_LIFT = 28.5  # in the gap above Ca
VDD_LIFT = 23.5  # over the mode logic


def stage1(dev):
    """Input device M1 with its replica and gate feed, the steered cascode with its gate
    capacitors, loads R1 and Rd, Cp, Cx and the mode logic."""
    cell = gdstk.Cell("lna_stage1")
    pins = {}

    # The gate capacitors' row is centred on M1 and sets how far east M1 sits.
    m1_width = outline(dev["s1_m1"], "Activ")[2]
    plate = {name: outline(dev[name], "Metal5") for name in ("s1_ca", "s1_cb", "s1_cd", "s1_cp", "s1_cx")}
    width = {name: box[2] - box[0] for name, box in plate.items()}
    half_row = width["s1_ca"] / 2 + width["s1_cb"] + width["s1_cd"]
    x1, y1 = snap(CAPS_WEST + half_row - m1_width / 2), 5.7

    # input device, gate contacted at both ends
    m1 = place_mos(cell, dev["s1_m1"], "s1_m1_wired", x1, y1, gate="both", gate_width=2.0, **STRAPS)
    source, drain = m1["s"][0], m1["d"][0]
    gate_top, gate_bottom = m1["g"]

    # The cascode row is centred on M1's drain strap. Where the row is the wider, g1's east
    # riser and everything beyond it move out with it.
    widths = [outline(dev[name], "Activ")[2] for name in CASCODE_ROW]
    centre = (drain[0] + drain[2]) / 2
    row_west = centre - widths[2] / 2 - sum(widths[:2]) - sum(CASCODE_GAPS[:2])
    row_east = row_west + sum(widths) + sum(CASCODE_GAPS)
    west, east = x1 - 5.0, max(drain[2], row_east) + 1.0
    rect(cell, "Metal2", (west, gate_top[1], east + 2.0, gate_top[3]))
    rect(cell, "Metal2", (west, gate_bottom[1], east + 2.0, gate_bottom[3]))
    rect(cell, "Metal2", (west, gate_bottom[1], west + 4.0, gate_top[3]))
    rect(cell, "Metal2", (east, gate_bottom[1], east + 2.0, gate_top[3]))

    # g1 up to TopMetal1 and out to the west edge
    via_stack(cell, "Metal2", "TopMetal1", (west, y1 - 1.5, west + 4.0, gate_top[3]))
    pins["g1"] = ("TopMetal1", rect(cell, "TopMetal1", (0, y1, west + 4.0, y1 + 8.0)))

    # s1 on Metal3 over the source band, down to a Metal5 strip that carries Cp's bottom plate
    via_stack(cell, "Metal2", "Metal3", source)
    rect(cell, "Metal3", (source[0], y1 - 4.0, source[2], source[3]))
    via_stack(cell, "Metal3", "Metal5", (source[0], y1 - 4.0, source[2], y1 - 2.2))
    pins["s1"] = ("Metal5", rect(cell, "Metal5", (0, y1 - 4.0, source[2], y1 - 2.2)))

    # Cp west of M1 under the g1 strip, Cx beside it on a tab of the strip
    cp_bottom = cap(cell, dev["s1_cp"], west - 1.0 - width["s1_cp"], y1 - 2.2)[0]
    cx_bottom, cx_top = cap(cell, dev["s1_cx"], cp_bottom[0] - 1.2 - width["s1_cx"], y1 + 8.6)
    rect(cell, "TopMetal1", (cx_top[0], y1 + 7.5, cx_top[2], cx_top[1] + 0.5))

    # steered cascode on M1's mid strap
    y2 = y1 + 11.0
    x = row_west
    row = {}
    for name, device_width, gap in zip(CASCODE_ROW, widths, CASCODE_GAPS + (0.0,)):
        row[name] = place_mos(cell, dev[name], f"{name}_wired", x, y2, gate="top", gate_width=2.0, **STRAPS)
        x += device_width + gap
    gates = {name: pins_["g"][0] for name, pins_ in row.items()}
    drains = {name: pins_["d"][0] for name, pins_ in row.items()}

    # mid on Metal4, kept within M1's width and so clear of g1's west column
    via_stack(cell, "Metal2", "Metal4", drain)
    for pins_ in row.values():
        band = pins_["s"][0]
        via_stack(cell, "Metal2", "Metal4", (max(band[0], drain[0]), band[1], min(band[2], drain[2]), band[3]))
    rect(cell, "Metal4", (drain[0], drain[1], drain[2], band[3]))

    # gate capacitors above the row, bottom plates touching, each gate straight up into its own
    y_caps = gates["s1_m2a"][3] + CAPS_LIFT
    ca = cap(cell, dev["s1_ca"], centre - width["s1_ca"] / 2, y_caps)
    cb1 = cap(cell, dev["s1_cb"], ca[0][0] - width["s1_cb"], y_caps)
    cd1 = cap(cell, dev["s1_cd"], cb1[0][0] - width["s1_cd"], y_caps)
    cb2 = cap(cell, dev["s1_cb"], ca[0][2], y_caps)
    cd2 = cap(cell, dev["s1_cd"], cb2[0][2], y_caps)
    for name, top in (("s1_m2b1", cb1[1]), ("s1_m2a", ca[1]), ("s1_m2b2", cb2[1])):
        gate = gates[name]
        via_stack(cell, "Metal2", "TopMetal1", gate)
        rect(cell, "TopMetal1", (max(gate[0], top[0]), gate[1], min(gate[2], top[2]), top[1] + 1.0))

    # Md's halves reach past the neighbouring M2b capacitor into their own
    for name, top, inner, side in (("s1_md1", cd1[1], cb1[1][0] - 2.0, -1), ("s1_md2", cd2[1], cb2[1][2] + 2.0, 1)):
        gate = gates[name]
        lifted = (gate[0] + DMD_RISER, gate[1], gate[2], gate[3]) if side < 0 else \
            (gate[0], gate[1], gate[2] - DMD_RISER, gate[3])
        via_stack(cell, "Metal2", "TopMetal1", lifted)
        outer = inner + side * 8.0
        near = lifted[0] + 1.0 if side < 0 else lifted[2] - 1.0
        rect(cell, "TopMetal1", (min(outer, near), gate[1], max(outer, near), gate[3]))
        rect(cell, "TopMetal1", (min(outer, inner), gate[1], max(outer, inner), top[1] + 1.0))

    # vcas reservoir beside Cd2
    cvcas = cap(cell, dev["s1_cvcas"], cd2[0][2], y_caps)

    # out1 up beside M2a, west under the capacitors to R1 and north to stage 2
    middle = [drains[name] for name in CASCODE_ROW[1:4]]
    for band in middle:
        via_stack(cell, "Metal2", "Metal3", band)
    rect(cell, "Metal3", (middle[0][0], y2 + 5.0, middle[-1][2], y2 + 6.0))
    lane = (y_caps, y_caps + 4.0)
    x_out, top = centre - 23.0, cb1[0][3]
    r1 = dev["s1_r1"]
    r1_x, r1_y = x_out - 1.0 - outline(r1, "Metal1")[2], lane[1] + 4.25
    r1_bottom, r1_top = pads(r1, r1_x, r1_y)
    place(cell, r1, r1_x, r1_y)
    via_stack(cell, "Metal1", "Metal3", r1_bottom)
    risers = [(gates["s1_m2b1"][2] + 0.3, y2 + 5.0, gates["s1_m2b1"][2] + 2.3, r1_bottom[3] + 0.9),
              (gates["s1_m2b2"][0] - 2.3, y2 + 5.0, gates["s1_m2b2"][0] - 0.3, r1_bottom[3] + 0.9)]
    for riser in risers:
        rect(cell, "Metal3", riser)
    rect(cell, "Metal3", (r1_bottom[0], r1_bottom[1], risers[1][2], r1_bottom[1] + 1.2))
    rect(cell, "Metal3", (x_out, r1_bottom[1], x_out + 8.0, top))
    pins["out1"] = ("Metal3", (x_out, top - 1.0, x_out + 8.0, top))
    via_stack(cell, "Metal1", "Metal4", r1_top)
    pins["pk"] = ("Metal4", rect(cell, "Metal4", (0, r1_top[1], r1_top[2], r1_top[1] + 2.0)))

    # dmd over Md's outer ends to a lane under the capacitors, west to Cx and east to Rd
    west_band, east_band = drains["s1_md1"], drains["s1_md2"]
    west_riser = (gates["s1_md1"][0] - 0.25, y2 + 5.0, gates["s1_md1"][0] + DMD_RISER - 0.3, lane[1])
    east_riser = (gates["s1_md2"][2] - DMD_RISER + 0.3, y2 + 5.0, gates["s1_md2"][2] + 0.25, lane[1])
    for band, riser in ((west_band, west_riser), (east_band, east_riser)):
        via_stack(cell, "Metal2", "Metal3", band)
        rect(cell, "Metal3", riser)
        via_stack(cell, "Metal2", "Metal3", (riser[0], lane[0], riser[2], lane[1]))
    cx_tap = (cx_bottom[0] + 1.0, cx_bottom[3] - 1.0, cx_bottom[2] - 1.0, cx_bottom[3] + 1.0)
    via_stack(cell, "Metal3", "Metal5", cx_tap)
    rect(cell, "Metal3", (cx_tap[0], cx_tap[1], cx_tap[2], y2 + 6.0))
    rect(cell, "Metal3", (cx_tap[0], y2 + 5.0, west_band[2], y2 + 6.0))
    rd = dev["s1_rd"]
    rd_x, rd_y = gates["s1_md2"][2] + 1.0, lane[1] - 0.05
    rd_bottom, rd_top = pads(rd, rd_x, rd_y)
    place(cell, rd, rd_x, rd_y)
    via_stack(cell, "Metal1", "Metal2", rd_bottom)
    pins["dmd"] = ("Metal2", rect(cell, "Metal2", (west_riser[0], lane[0], rd_bottom[2], lane[1])))

    # Ra across the gap above Ca, its ga end up to Ca's top plate
    ra = dev["s1_ra"]
    ra_x, ra_y = ca[0][0] + 3.5, y_caps + RA_LIFT
    ra_ga, ra_vcas = pads(ra, ra_x, ra_y, clockwise=True)
    place(cell, ra, ra_x, ra_y, clockwise=True)
    landing = rect(cell, "Metal1", (ra_ga[0] - 2.0, ra_ga[1] - 0.6, ra_ga[2], ra_ga[3] + 0.6))
    via_stack(cell, "Metal1", "TopMetal1", (landing[0], landing[1], landing[2] - 0.3, landing[3]))
    rect(cell, "TopMetal1", (landing[0], ca[1][3] - 1.0, landing[2] - 0.3, landing[3]))

    # vdd up from Rd under Cd2
    y_vdd = y_caps + VDD_LIFT
    via_stack(cell, "Metal1", "Metal3", rd_top)
    rect(cell, "Metal3", (rd_top[0], rd_top[1], rd_top[2], y_vdd + 2.0))
    via_stack(cell, "Metal3", "Metal4", (rd_top[0], y_vdd, rd_top[2], y_vdd + 2.0))

    # mode logic east of the reservoir, its gb and gd rows level with their buses
    logic, logic_pins = mode_logic(dev)
    x_logic = cvcas[0][2] + 3.9
    y_logic = y_caps + BUS_GB - logic_pins["gb"]
    place(cell, logic, x_logic, y_logic)
    edge = x_logic + X_VCAS + 1.6
    for net, y_bus, tops in (("gb", BUS_GB, (cb1[1], cb2[1])), ("gd", BUS_GD, (cd1[1], cd2[1]))):
        y_low, y_high = y_caps + y_bus - BUS_WIDTH / 2, y_caps + y_bus + BUS_WIDTH / 2
        for top_plate in tops:
            via_stack(cell, "TopMetal1", "TopMetal2", (top_plate[0] + 2.0, y_low, top_plate[2] - 2.0, y_high))
        stack = (x_logic - 3.2, y_low, x_logic - 1.0, y_high)
        via_stack(cell, "Metal2", "TopMetal2", stack)
        pins[net] = ("TopMetal2", rect(cell, "TopMetal2", (tops[0][0] + 2.0, y_low, stack[2], y_high)))
    x_vcas = x_logic + X_VCAS
    pins["pd_b"] = ("Metal2", rect(cell, "Metal2", (x_vcas, y_logic + logic_pins["pd_b"] - PAD / 2,
                                                   edge, y_logic + logic_pins["pd_b"] + PAD / 2)))
    vdd_column = shifted(logic_pins["vdd"], x_logic, y_logic)
    rect(cell, "Metal3", (vdd_column[0], vdd_column[1], vdd_column[2], y_vdd + 2.0))
    via_stack(cell, "Metal3", "Metal4", (vdd_column[0], y_vdd, vdd_column[2], y_vdd + 2.0))
    rect(cell, "Metal4", (rd_top[0], y_vdd, vdd_column[2], y_vdd + 2.0))
    pins["vdd"] = ("Metal3", rect(cell, "Metal3", (vdd_column[0], y_vdd, edge, y_vdd + 2.0)))

    # vcas from Ra's far end, up to the reservoir over the logic
    y_ra = (ra_vcas[1] + ra_vcas[3]) / 2
    via(cell, "Metal1", "Metal2", (ra_vcas[0] + ra_vcas[2]) / 2, y_ra)
    hline(cell, "Metal2", y_ra, (ra_vcas[0] + ra_vcas[2]) / 2, x_vcas)
    via(cell, "Metal2", "Metal4", x_vcas, y_ra)
    vcas_top = (x_vcas - 1.1, y_ra + 2.0, x_vcas + 1.1, y_ra + 4.2)
    via_stack(cell, "Metal4", "TopMetal1", vcas_top)
    rect(cell, "TopMetal1", (cvcas[1][2] - 2.0, vcas_top[1], vcas_top[2], vcas_top[3]))

    # low_gain along the south edge and up west of the logic
    y_low_gain = 0.3
    x_riser = x_logic - 1.5
    pin_y = y_logic + logic_pins["low_gain"]
    rect(cell, "Metal2", (0, y_low_gain, x_riser + 0.25, y_low_gain + 0.5))
    via_stack(cell, "Metal2", "Metal4", (x_riser - 0.25, y_low_gain + 0.4, x_riser + 0.25, y_low_gain + 0.9))
    rect(cell, "Metal4", (x_riser - 0.25, y_low_gain + 0.4, x_riser + 0.25, pin_y + 0.25))
    via_stack(cell, "Metal2", "Metal4", (x_riser - 0.25, pin_y - 0.25, x_riser + 0.25, pin_y + 0.25))
    rect(cell, "Metal2", (x_riser - 0.25, pin_y - PAD / 2, x_logic + 0.5, pin_y + PAD / 2))
    pins["low_gain"] = ("Metal2", (0, y_low_gain, 1.0, y_low_gain + 0.5))

    # substrate ties above and below M1, joined at the west
    ptap(cell, (west + 0.5, y1 - 3.2, east + 12.7, y1 - 2.6))
    ptap(cell, (west + 0.5, y1 + 9.0, east + 2.5, y1 + 9.6))
    rect(cell, "Metal1", (west + 0.5, y1 - 3.2, west + 1.5, y1 + 9.6))

    # gate feed Rg from vb1 and the replica M1r east of M1, same orientation
    rg = dev["s1_rg"]
    rg_x = east + 3.7
    rg_bottom, rg_top = pads(rg, rg_x, y1 - 1.6)
    place(cell, rg, rg_x, y1 - 1.6)
    via_stack(cell, "Metal1", "Metal2", rg_bottom)
    rect(cell, "Metal2", (east, rg_bottom[1], rg_bottom[2], rg_bottom[3]))
    m1r = place_mos(cell, dev["s1_m1r"], "s1_m1r_wired", rg_x + 3.0, y1, gate="top", gate_width=1.2)
    replica_gate = m1r["g"][0]
    via_stack(cell, "Metal1", "Metal2", rg_top)
    rect(cell, "Metal2", (rg_top[0], rg_top[1], replica_gate[0] + 0.3, rg_top[3]))
    vb1 = (replica_gate[0], rg_top[1], replica_gate[2], rg_top[1] + 0.5)
    via_stack(cell, "Metal2", "Metal3", vb1)
    pins["vb1"] = ("Metal3", rect(cell, "Metal3", (vb1[0], vb1[1], edge, vb1[3])))

    # bypass Mbyp above Rg's vb1 end: the inner stripes (drain) on g1, which rises from the
    # corner of M1's gate straps, and the outer ones (source) down onto Rg's vb1 pad
    byp = place_mos(cell, dev["s1_byp"], "s1_byp_wired", east + 2.0, y1 + 10.3, gate="top")
    byp_source, byp_drain, byp_gate = byp["s"][0], byp["d"][0], byp["g"][0]
    rect(cell, "Metal2", (east, gate_top[3] - 0.1, east + 1.5, byp_drain[3]))
    rect(cell, "Metal2", (east + 1.5, byp_drain[1], byp_drain[0] + 0.1, byp_drain[3]))
    rect(cell, "Metal2", (rg_top[0], rg_top[1], rg_top[2], byp_source[1] + 0.1))
    wake = (byp_gate[0], byp_gate[3] - 0.5, byp_gate[0] + 0.5, byp_gate[3])
    via_stack(cell, "Metal2", "Metal3", wake)
    pins["wake"] = ("Metal3", rect(cell, "Metal3", (wake[0], wake[1], edge, wake[3])))

    # vss: M1r source, the ties, the gate capacitors' bottom plates and the mode logic
    vss_x = m1r["s"][0][2] + 1.0
    rect(cell, "Metal2", (m1r["s"][0][2] - 0.1, m1r["s"][0][1], vss_x, m1r["s"][0][3]))
    via_stack(cell, "Metal1", "Metal5", (vss_x, y1 - 3.2, vss_x + 2.0, y1 + 3.6))
    rect(cell, "Metal5", (vss_x, y1 - 3.2, vss_x + 2.0, y_caps + 2.0))
    pins["vss"] = ("Metal2", rect(cell, "Metal2", (vss_x, y1 - 3.2, edge, y1 - 1.0)))
    x_vss, y_vss = x_logic + logic_pins["vss"][0], y_logic + logic_pins["vss"][1]
    rect(cell, "Metal4", (x_vss - PAD / 2, y1 - 2.1 - PAD / 2, x_vss + PAD / 2, y_vss + PAD / 2))
    via(cell, "Metal2", "Metal4", x_vss, y1 - 2.1)

    # cascode copy M1rc east of the vss stack: the lower band is its drain on vb1, the upper
    # one its source, joined over the stack to M1r's drain
    m1rc = place_mos(cell, dev["s1_m1rc"], "s1_m1rc_wired", vss_x + 3.0, y1, gate="top", gate_width=1.2)
    rect(cell, "Metal2", (m1r["d"][0][2] - 0.1, m1r["d"][0][1], m1rc["d"][0][0] + 0.1, m1r["d"][0][3]))
    cascode_drain = m1rc["s"][0]
    via_stack(cell, "Metal2", "Metal3", cascode_drain)
    rect(cell, "Metal3", (cascode_drain[0], cascode_drain[1], cascode_drain[2], vb1[3]))

    # vcas: M1rc's gate east to the riser that joins the logic's rails, Ra and the reservoir
    cascode_gate = m1rc["g"][0]
    vcas_pin = (x_vcas - 0.4, y1 + 10.3, edge, y1 + 11.3)
    rect(cell, "Metal2", (cascode_gate[0], cascode_gate[1], x_vcas + 0.4, cascode_gate[3]))
    rect(cell, "Metal2", (x_vcas - 0.4, cascode_gate[1], x_vcas + 0.4, vcas_pin[3]))
    via_stack(cell, "Metal2", "Metal4", (vcas_pin[0], vcas_pin[1], vcas_pin[0] + 0.8, vcas_pin[3]))
    rect(cell, "Metal4", (x_vcas - 0.4, vcas_pin[1], x_vcas + 0.4, vcas_top[3]))
    pins["vcas"] = ("Metal3", rect(cell, "Metal3", vcas_pin))
    return cell, pins


# STAGE 2

def stage2(dev):
    """Gain stage M3 with its replica M3r, coupling cap, gate feed, load and source resistor."""
    cell = gdstk.Cell("lna_stage2")
    pins = {}
    xm, ym = 76.0, 14.0

    # coupling cap, out1 on Metal3 from below
    # The bottom plate goes on out1 and the top plate on g3, because the bottom plate's
    # capacitance to the substrate would divide the signal at the high-impedance gate.
    cc_bottom, cc_top = cap(cell, dev["s2_cc"], 26.0, 6.0)
    via_stack(cell, "Metal3", "Metal5", (63.5, 0, 71.5, 5.0))
    rect(cell, "Metal5", (63.5, 0, 71.5, cc_bottom[1] + 2.0))
    pins["out1"] = ("Metal3", (63.5, 0, 71.5, 1.0))

    # gain device, gate bars joined at the west and fed from Cc's top plate
    m3 = place_mos(cell, dev["s2_m3"], "s2_m3_wired", xm, ym, gate="both", gate_width=1.0)
    gate_top, gate_bottom = m3["g"]
    source, drain = m3["s"][0], m3["d"][0]
    ring = (xm - 3.0, gate_bottom[1], xm - 1.0, gate_top[3])
    rect(cell, "Metal2", (ring[0], gate_top[1], gate_top[2], gate_top[3]))
    rect(cell, "Metal2", (ring[0], gate_bottom[1], gate_bottom[2], gate_bottom[3]))
    via_stack(cell, "Metal2", "TopMetal1", ring)
    pins["g3"] = ("TopMetal1", rect(cell, "TopMetal1", (cc_top[2] - 4.0, ring[1], ring[2], ring[3])))

    # source through Rs3, which lies under M3 and lands on the tie row below it
    rs3 = dev["s2_rs3"]
    rs3_width = outline(rs3, "Metal1")[2]
    rs3_x, rs3_y = source[2] - rs3_width, ym - 3.0
    rs3_bottom, rs3_top = pads(rs3, rs3_x, rs3_y)
    place(cell, rs3, rs3_x, rs3_y)
    ties = (rs3_x, ym - 5.0, xm + 40.0, ym - 4.4)
    ptap(cell, ties)
    via_stack(cell, "Metal1", "Metal3", (source[2] + 2.0, ties[1], ties[2], ties[3]))
    rect(cell, "Metal1", (rs3_bottom[0], ties[1], rs3_bottom[2], rs3_bottom[3]))
    via_stack(cell, "Metal1", "Metal3", rs3_top)
    via_stack(cell, "Metal2", "Metal3", source)
    rect(cell, "Metal3", (source[0], rs3_top[1], source[2], source[3]))

    # load R2 above, out2 leaves on Metal3 at the top
    r2 = dev["s2_r2"]
    r2_bottom, r2_top = pads(r2, xm + 2.0, ym + 6.0)
    place(cell, r2, xm + 2.0, ym + 6.0)
    via_stack(cell, "Metal2", "Metal3", drain)
    via_stack(cell, "Metal1", "Metal3", r2_bottom)
    rect(cell, "Metal3", (drain[0], drain[1], xm + 22.0, r2_bottom[3]))
    top = cc_bottom[3] + 1.0
    pins["out2"] = ("Metal3", rect(cell, "Metal3", (xm + 14.0, drain[1], xm + 22.0, top)))
    via_stack(cell, "Metal1", "Metal4", r2_top)
    edge = xm + 40.0

    # replica beside M3, then the gate feed Rg from vb2
    m3r = place_mos(cell, dev["s2_m3r"], "s2_m3r_wired", source[2] + 2.5, ym, gate="top", gate_width=1.0)
    replica_gate = m3r["g"][0]
    rect(cell, "Metal2", (replica_gate[0], m3r["d"][0][3] - 0.1, replica_gate[2], replica_gate[1] + 0.1))
    via_stack(cell, "Metal2", "Metal3", m3r["s"][0])
    rect(cell, "Metal3", (m3r["s"][0][0], ties[1], m3r["s"][0][2], m3r["s"][0][3]))
    rg = dev["s2_rg"]
    rg_x = m3r["s"][0][2] + 2.0
    rg_bottom, rg_top = pads(rg, rg_x, ym - 0.9)
    place(cell, rg, rg_x, ym - 0.9)
    rect(cell, "Metal2", (gate_bottom[2] - 0.5, gate_bottom[1], rg_bottom[2], gate_bottom[3]))
    via_stack(cell, "Metal1", "Metal2", rg_bottom)
    via_stack(cell, "Metal1", "Metal2", rg_top)
    rect(cell, "Metal2", (replica_gate[0], replica_gate[1], replica_gate[0] + 0.5, rg_top[3]))
    rect(cell, "Metal2", (replica_gate[0], rg_top[1], rg_top[2], rg_top[3]))
    pins["vb2"] = ("Metal2", rect(cell, "Metal2", (rg_top[0], rg_top[1], edge, rg_top[1] + 0.5)))
    pins["vdd"] = ("Metal4", rect(cell, "Metal4", (r2_top[0], r2_top[1], edge, r2_top[1] + 2.0)))
    pins["vss"] = ("Metal3", (edge - 1.0, ties[1], edge, ties[3]))

    # off clamp on g3 east of Rg: drain down to g3's lower bar, source down to the tie row,
    # gate east to the edge
    x_clamp, y_clamp = rg_bottom[2] + 1.5, gate_bottom[3] + 1.2
    clamp = place_mos(cell, dev["s2_off3"], "s2_off3_wired", x_clamp, y_clamp, gate="top", straps=False)
    source, drain, bar = clamp["s"][0], clamp["d"][0], clamp["g"][0]
    rect(cell, "Metal2", (rg_bottom[0], gate_bottom[1], drain[2] + 0.1, gate_bottom[3]))
    rect(cell, "Metal1", (drain[0], gate_bottom[1], drain[2], drain[3]))
    via_stack(cell, "Metal1", "Metal2", (drain[0] - 0.1, gate_bottom[1], drain[2] + 0.1, gate_bottom[3]))
    rect(cell, "Metal1", (source[0], ties[1], source[2], source[3]))
    landing = (bar[2] - 0.6, bar[1], bar[2], bar[1] + 0.6)
    via_stack(cell, "Metal1", "Metal3", landing)
    y_gate = (landing[1] + landing[3]) / 2
    pins["pd_b"] = ("Metal3", rect(cell, "Metal3", (landing[0], y_gate - 0.25, edge, y_gate + 0.25)))
    return cell, pins


# TEST BUFFER

def buffer(dev):
    """Source follower M4 over its sink M5, Cg5 west of them, replicas M4r (with Rbb) and M5r to the east."""
    cell = gdstk.Cell("lna_buffer")
    pins = {}
    xa, ya = 52.0, 8.0

    m5_size = outline(dev["bf_m5"], "Activ")
    m4_size = outline(dev["bf_m4"], "Activ")

    # coupling cap east of the replicas, bottom plate on out2 (on Metal3 from below), top plate on g4
    cc_bottom, cc_top = cap(cell, dev["bf_cc"], xa + m4_size[2] + 10.0, 6.0)
    via_stack(cell, "Metal3", "Metal5", (90.0, 0, 98.0, 4.0))
    rect(cell, "Metal5", (90.0, 0, cc_bottom[0] + 2.0, cc_bottom[1] + 2.0))
    pins["out2"] = ("Metal3", (90.0, 0, 98.0, 1.0))
    top, edge = cc_bottom[3] + 1.0, cc_bottom[2] + 1.0

    # sink below the follower, rfout between them
    m5 = place_mos(cell, dev["bf_m5"], "bf_m5_wired", xa, ya, gate="bottom", gate_width=2.0)
    y4 = ya + m5_size[3] + 1.5
    m4 = place_mos(cell, dev["bf_m4"], "bf_m4_wired", xa, y4, gate="top", gate_width=2.0)
    via_stack(cell, "Metal2", "Metal4", m5["d"][0])
    via_stack(cell, "Metal2", "Metal4", m4["s"][0])
    rf = rect(cell, "Metal4", (xa, m5["d"][0][1], xa + m5_size[2], m4["s"][0][3]))
    pins["rfout"] = ("Metal4", rect(cell, "Metal4", (0, rf[1] + 1.0, xa + 1.0, rf[3] - 1.0)))

    # Cg5 holds g5 to M5's source: bottom plate on vssb, top plate down to M5's gate bar
    cg5 = dev["bf_cg5"]
    cg5_size = outline(cg5, "Metal5")
    cg5_bottom, cg5_top = cap(cell, cg5, xa - 2.8 - (cg5_size[2] - cg5_size[0]), ya - 6.0)
    g5 = m5["g"][0]
    g5_stack = (xa - 2.2, g5[1], xa - 0.4, g5[3])
    rect(cell, "Metal2", (g5_stack[0], g5[1], g5[0] + 0.5, g5[3]))
    via_stack(cell, "Metal2", "TopMetal1", g5_stack)
    rect(cell, "TopMetal1", (cg5_top[2] - 4.0, g5[1], g5_stack[2], g5[3]))

    # vssb from M5's source to Cg5 and up the west side, vddb from M4's drain to the top edge
    vssb = m5["s"][0]
    via_stack(cell, "Metal2", "Metal3", vssb)
    rect(cell, "Metal3", (2.0, vssb[1], vssb[2], vssb[3]))
    via_stack(cell, "Metal3", "Metal5", (cg5_bottom[0] + 2.0, vssb[1] + 0.2, cg5_bottom[2] - 2.0, vssb[3] - 0.2))
    pins["vssb"] = ("Metal3", rect(cell, "Metal3", (2.0, vssb[1], 8.0, top)))
    via_stack(cell, "Metal2", "Metal3", m4["d"][0])
    pins["vddb"] = ("Metal3", rect(cell, "Metal3", (xa + 6.0, m4["d"][0][1], xa + 14.0, top)))

    # substrate ties below M5 and above M4, joined at the west
    ties = (xa - 4.0, ya - 5.4, edge, ya - 4.8)
    ptap(cell, ties)
    ptap(cell, (xa - 4.0, y4 + 10.9, xa + m4_size[2], y4 + 11.5))
    rect(cell, "Metal1", (xa - 4.0, ties[1], xa - 3.0, y4 + 11.5))
    via_stack(cell, "Metal1", "Metal3", (edge - 3.0, ties[1], edge, ties[3]))
    pins["vss"] = ("Metal3", (edge - 1.0, ties[1], edge, ties[3]))

    # M5r beside M5: the lower band is its drain on vbs, the upper one its source
    m5r = place_mos(cell, dev["bf_m5r"], "bf_m5r_wired", xa + m5_size[2] + 1.5, ya, gate="bottom", gate_width=1.0)
    bar = m5r["g"][0]
    rect(cell, "Metal2", (bar[0], bar[3] - 0.1, bar[2], m5r["s"][0][1] + 0.1))
    column = (m5r["d"][0][2] + 2.0, m5r["d"][0][1], m5r["d"][0][2] + 4.0, m5r["d"][0][3])
    rect(cell, "Metal2", (m5r["d"][0][2] - 0.1, m5r["d"][0][1], column[2], m5r["d"][0][3]))
    via_stack(cell, "Metal1", "Metal2", column)
    rect(cell, "Metal1", (column[0], ties[1], column[2], column[3]))

    # filter Rf5 from vbs into g5, turned to run under M5's gate bar
    rf5 = dev["bf_rf5"]
    rf5_x, rf5_y = xa + 6.43, ya - 2.9
    rf5_west, rf5_east = pads(rf5, rf5_x, rf5_y, clockwise=True)
    place(cell, rf5, rf5_x, rf5_y, clockwise=True)
    for pad, reach in ((rf5_west, g5[1] + 0.1), (rf5_east, bar[1] + 0.1)):
        via_stack(cell, "Metal1", "Metal2", pad)
        rect(cell, "Metal2", (pad[0] - 0.08, pad[1], pad[2] + 0.08, reach))
    vbs = (rf5_east[0] - 0.08, ya - 2.85, rf5_east[2] + 0.08, ya - 2.15)
    via_stack(cell, "Metal2", "Metal3", vbs)
    pins["vbs"] = ("Metal3", rect(cell, "Metal3", (vbs[0], ya - 2.75, edge, ya - 2.25)))

    # M4r beside M4 with Rbb to vss
    m4r = place_mos(cell, dev["bf_m4r"], "bf_m4r_wired", xa + m4_size[2] + 1.5, y4, gate="top", gate_width=1.0)
    replica_gate = m4r["g"][0]
    rect(cell, "Metal2", (replica_gate[0], m4r["d"][0][3] - 0.1, replica_gate[2], replica_gate[1] + 0.1))
    rbb = dev["bf_rbb"]
    rbb_x = m4r["s"][0][2] + 1.5
    nbb = m4r["s"][0]
    rbb_y = (nbb[1] + nbb[3]) / 2 - 0.15 - pads(rbb, 0, 0)[1][1]
    rbb_bottom, rbb_top = pads(rbb, rbb_x, rbb_y)
    place(cell, rbb, rbb_x, rbb_y)
    via_stack(cell, "Metal1", "Metal2", rbb_top)
    rect(cell, "Metal2", (nbb[2] - 0.1, rbb_top[1], rbb_top[2], rbb_top[3]))
    rect(cell, "Metal1", (rbb_bottom[0], ties[1], rbb_bottom[2], rbb_bottom[3]))

    # gate feed Rg from vbb into g4, and g4 from Cc's top plate
    g4 = m4["g"][0]
    rg = dev["bf_rg"]
    rg_x = rbb_x + 2.0
    rg_y = (g4[1] + g4[3]) / 2 - 0.15 - pads(rg, 0, 0)[1][1]
    rg_bottom, rg_top = pads(rg, rg_x, rg_y)
    place(cell, rg, rg_x, rg_y)
    via_stack(cell, "Metal1", "Metal2", rg_top)
    rect(cell, "Metal2", (g4[2] - 0.5, g4[1], rg_top[2], g4[3]))
    feed = (xa + m4_size[2] + 1.0, g4[1], xa + m4_size[2] + 5.0, g4[3])
    via_stack(cell, "Metal2", "TopMetal1", feed)
    pins["g4"] = ("TopMetal1", rect(cell, "TopMetal1", (feed[0], feed[1], cc_top[0] + 4.0, feed[3])))
    via_stack(cell, "Metal2", "Metal3", replica_gate)
    via_stack(cell, "Metal1", "Metal3", (rg_bottom[0], rg_bottom[1] - 0.2, rg_bottom[2], rg_bottom[3]))
    rect(cell, "Metal3", (replica_gate[0], rg_bottom[1], replica_gate[0] + 0.5, replica_gate[3]))
    pins["vbb"] = ("Metal3", rect(cell, "Metal3", (replica_gate[0], rg_bottom[1], edge, rg_bottom[1] + 0.5)))

    # off clamp on g4 between Rg and Cc: drain up to g4's bar, source west of the gate bar and
    # down to the tie row, gate east to the edge under Cc
    x_clamp, y_clamp = rg_x + 2.2, g4[1] - 5.0
    clamp = place_mos(cell, dev["bf_off4"], "bf_off4_wired", x_clamp, y_clamp, gate="bottom", straps=False)
    source, drain, bar = clamp["s"][0], clamp["d"][0], clamp["g"][0]
    rect(cell, "Metal2", (rg_top[0], g4[1], drain[2] + 0.3, g4[3]))
    rect(cell, "Metal1", (drain[0], drain[1], drain[2], g4[1] + 0.6))
    via_stack(cell, "Metal1", "Metal2", (drain[0] - 0.1, g4[1] + 0.1, drain[2] + 0.1, g4[1] + 0.6))
    rect(cell, "Metal1", (source[0] - 0.6, source[1], source[2], source[1] + 0.16))
    rect(cell, "Metal1", (source[0] - 0.6, ties[1], source[0] - 0.4, source[1] + 0.16))
    landing = (bar[0], bar[3] - 0.6, bar[0] + 0.6, bar[3])
    via_stack(cell, "Metal1", "Metal3", landing)
    y_gate = (landing[1] + landing[3]) / 2
    pins["pd_b"] = ("Metal3", rect(cell, "Metal3", (bar[0], y_gate - 0.25, edge, y_gate + 0.25)))
    return cell, pins

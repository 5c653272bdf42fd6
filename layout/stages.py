import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import _boxes, mos, ptap, rect, snap, via_stack  # noqa: E402

# DEVICE SIZES
DEVICES = {
    "s1_m1": ("nmos", {"w": "1500u", "l": "0.13u", "ng": "200"}),
    "s1_m1r": ("nmos", {"w": "15u", "l": "0.13u", "ng": "2"}),
    "s1_m1rc": ("nmos", {"w": "7.5u", "l": "0.13u", "ng": "1"}),
    "s1_m2": ("nmos", {"w": "750u", "l": "0.13u", "ng": "100"}),
    "s1_byp": ("nmos", {"w": "20u", "l": "0.13u", "ng": "4"}),
    "s1_cp": ("cmim", {"w": "11u", "l": "11u"}),
    "s1_ccas": ("cmim", {"w": "40u", "l": "40u"}),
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


# STAGE 1

# Source and drain straps of M1 and M2 sit at opposite ends of the fingers, clear of each other
# and of the gate straps, since the gate-drain coupling of M1 costs gain through the Miller effect.
# 1 um holds two Via1 cuts a finger; heights of 0.6 to 1 um and insets of 0.5 to 1.5 um gave S21
# within 0.03 dB of each other on the extracted core.
STRAPS = {"strap_height": 1.0, "strap_inset": 1.5}


def stage1(dev):
    """Input device M1 with its replica, cascode M2, Cp, Ccas, R1 and the gate feed."""
    cell = gdstk.Cell("lna_stage1")
    pins = {}
    x1, y1 = 8.0, 32.0

    # input device, gate contacted at both ends
    m1 = place_mos(cell, dev["s1_m1"], "s1_m1_wired", x1, y1, gate="both", gate_width=2.0, **STRAPS)
    source, drain = m1["s"][0], m1["d"][0]
    gate_top, gate_bottom = m1["g"]
    west, east = x1 - 5.0, drain[2] + 1.0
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

    # Cp under M1, top plate on g1
    cp_size = outline(dev["s1_cp"], "Metal5")
    cp_top = cap(cell, dev["s1_cp"], west + 1.4, y1 - 2.2 - (cp_size[3] - cp_size[1]))[1]
    rect(cell, "TopMetal1", (west, cp_top[3] - 4.0, west + 4.0, y1 - 1.5))

    # cascode, mid node on Metal4
    m2_width = outline(dev["s1_m2"], "Activ")[2]
    x2, y2 = snap(x1 + (source[2] - source[0] - m2_width) / 2), y1 + 11.0
    m2 = place_mos(cell, dev["s1_m2"], "s1_m2_wired", x2, y2, gate="top", gate_width=2.0, **STRAPS)
    via_stack(cell, "Metal2", "Metal4", drain)
    via_stack(cell, "Metal2", "Metal4", m2["s"][0])
    rect(cell, "Metal4", (m2["s"][0][0], drain[1], m2["s"][0][2], m2["s"][0][3]))

    # substrate ties above and below M1, joined at the west
    ptap(cell, (west + 0.5, y1 - 3.2, x1 + 116.0, y1 - 2.6))
    ptap(cell, (west + 0.5, y1 + 9.0, east + 2.5, y1 + 9.6))
    rect(cell, "Metal1", (west + 0.5, y1 - 3.2, west + 1.5, y1 + 9.6))

    # R1 from out1 to pk above the cascode
    r1 = dev["s1_r1"]
    r1_bottom, r1_top = pads(r1, x2 + 8.0, y2 + 12.4)
    place(cell, r1, x2 + 8.0, y2 + 12.4)
    via_stack(cell, "Metal2", "Metal3", m2["d"][0])
    via_stack(cell, "Metal1", "Metal3", r1_bottom)
    top = y2 + 19.0
    rect(cell, "Metal3", (r1_bottom[0], m2["d"][0][1], x2 + 38.0, r1_bottom[3]))
    pins["out1"] = ("Metal3", rect(cell, "Metal3", (x2 + 30.0, m2["d"][0][1], x2 + 38.0, top)))
    via_stack(cell, "Metal1", "Metal4", r1_top)
    pins["pk"] = ("Metal4", rect(cell, "Metal4", (0, r1_top[1], r1_top[2], r1_top[1] + 2.0)))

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
    edge = x1 + 124.0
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

    # vss: M1r source, the ties and Ccas's bottom plate
    vss_x = m1r["s"][0][2] + 1.0
    rect(cell, "Metal2", (m1r["s"][0][2] - 0.1, m1r["s"][0][1], vss_x, m1r["s"][0][3]))
    via_stack(cell, "Metal1", "Metal5", (vss_x, y1 - 3.2, vss_x + 2.0, y1 + 3.6))
    pins["vss"] = ("Metal2", rect(cell, "Metal2", (vss_x, y1 - 3.2, edge, y1 - 1.0)))

    # cascode copy M1rc east of the vss stack: the lower band is its drain on vb1, the upper
    # one its source, joined over the stack to M1r's drain
    m1rc = place_mos(cell, dev["s1_m1rc"], "s1_m1rc_wired", vss_x + 3.0, y1, gate="top", gate_width=1.2)
    rect(cell, "Metal2", (m1r["d"][0][2] - 0.1, m1r["d"][0][1], m1rc["d"][0][0] + 0.1, m1r["d"][0][3]))
    cascode_drain = m1rc["s"][0]
    via_stack(cell, "Metal2", "Metal3", cascode_drain)
    rect(cell, "Metal3", (cascode_drain[0], cascode_drain[1], cascode_drain[2], vb1[3]))

    # Ccas east of the cascode
    ccas_bottom, ccas_top = cap(cell, dev["s1_ccas"], x2 + m2_width + 3.5, y1 - 1.5)
    rect(cell, "Metal5", (vss_x, y1 - 3.2, vss_x + 2.0, ccas_bottom[1] + 2.0))
    vcas = (x2 + 44.0, m2["g"][0][1], x2 + 49.0, m2["g"][0][3])
    via_stack(cell, "Metal2", "TopMetal1", vcas)
    rect(cell, "TopMetal1", (vcas[0], vcas[1], ccas_top[0] + 4.0, vcas[3]))
    vcas_pin = (ccas_top[2] - 4.0, ccas_top[1] + 10.0, edge, ccas_top[1] + 14.0)
    pins["vcas"] = ("TopMetal1", rect(cell, "TopMetal1", vcas_pin))

    # M1rc's gate runs east on Metal2 and rises to vcas beyond Ccas's bottom plate, which is vss
    cascode_gate = m1rc["g"][0]
    riser = (ccas_bottom[2] + 0.7, vcas_pin[1], edge, vcas_pin[3])
    rect(cell, "Metal2", (cascode_gate[0], cascode_gate[1], edge, cascode_gate[3]))
    rect(cell, "Metal2", (riser[0], cascode_gate[1], edge, riser[3]))
    via_stack(cell, "Metal2", "TopMetal1", riser)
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

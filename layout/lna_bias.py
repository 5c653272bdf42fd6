import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import ROOT, label, make_devices, mos, ptap, rect, via_stack  # noqa: E402

# DEVICE SIZES
SIZES = {
    "mref": ("nmos", {"w": "10u", "l": "1u", "ng": "1"}),
    "mnp": ("nmos", {"w": "4.5u", "l": "1u", "ng": "1"}),
    "mnw": ("nmos", {"w": "80u", "l": "1u", "ng": "8"}),
    "rw": ("rppd", {"w": "1u", "l": "10u"}),
    "unit": ("pmos", {"w": "40u", "l": "1u", "ng": "4"}),  # Mp1-Mp8 and Mu1-Mu15
    "base": ("pmos", {"w": "50u", "l": "1u", "ng": "5"}),
    "dummy": ("pmos", {"w": "20u", "l": "1u", "ng": "2"}),
    "mpb1": ("pmos", {"w": "320u", "l": "1u", "ng": "32"}),
    "mpcas": ("pmos", {"w": "320u", "l": "1u", "ng": "32"}),
    "mpbs": ("pmos", {"w": "320u", "l": "1u", "ng": "32"}),
    "mpbb": ("pmos", {"w": "320u", "l": "1u", "ng": "32"}),
    "switch": ("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),  # Ms1-Ms15 and Msbase
    "m2r": ("nmos", {"w": "7.5u", "l": "0.13u", "ng": "2"}),
    "rcas": ("rppd", {"w": "1u", "l": "11u"}),
    "inv_p": ("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),  # trim and pd inverters
    "inv_n": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "keeper": ("nmos", {"w": "0.3u", "l": "5u", "ng": "1"}),  # XMkp0-XMkp3 and XMkpd
    "offp": ("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "offr": ("nmos", {"w": "8u", "l": "0.13u", "ng": "1"}),
    "off": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),  # XMoff1, XMoffc, XMoff2, XMoffb and XMoffs
    "delay_p": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "delay_n": ("nmos", {"w": "0.3u", "l": "10u", "ng": "1"}),
    "delay_cap": ("nmos", {"w": "15u", "l": "10u", "ng": "1"}),
    "wake_p": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "wake_n": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "cvb1": ("cmim", {"w": "40u", "l": "40u"}),
    "cvb2": ("cmim", {"w": "30u", "l": "30u"}),
    "cvbs": ("cmim", {"w": "30u", "l": "30u"}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
}

# COMMON-CENTROID ORDER
# Row B is row A turned by 180 degrees, so every group shares the array's centre.
# "m" is a master unit, a number is the DAC unit Mu<n>, "base" the base leg.
ROW_A = ["m", 8, 4, "m", 9, 1, 2, 10, "m", 5, 11, "m"]
ROW_B = ["m", 12, 6, "m", 13, 3, "base", 14, "m", 7, 15, "m"]
BIT = {1: 0, 2: 1, 3: 1, **{n: 2 for n in range(4, 8)}, **{n: 3 for n in range(8, 16)}}

# FLOORPLAN (um)
GAP = 1.08  # Activ gap between neighbours in a PMOS row
PAD = 0.38  # via landing, also the width of narrow lines
LINE_PITCH = 0.63
ROW_PITCH = 17.9  # a PMOS row and the switch channel below it
X_VDD = (12.6, 13.6)
X_VSS = (14.1, 14.7)
X_TRIM = [15.4, 16.0, 16.6, 17.2]
X_VBP = 17.9
X_ARRAY = 19.4
Y_RAIL = 1.4
Y_TRIM = 2.4
TRIM_PITCH = 6.5
Y_REF = 17.0
Y_P2 = 31.5

# power-down rows above the trim cells, west of the left columns
Y_PD = Y_TRIM + 4 * TRIM_PITCH
X_INV = 10.0  # inverter column, as in the trim cells
X_OFFP = 7.0  # Moffp and the first wake inverter
X_PD_N = 8.9  # pd_n riser on Metal3
X_WAKE_X = 5.5  # wake_x riser on Metal3
X_PD_B = 12.0  # Metal4 drops of pd_b and wake
X_WAKE = 11.3
Y_WAKE = 14.0  # Metal4 runs under the reference
Y_PD_B = 16.5

# channel lines below a row, top first, and the offsets of a unit's column
CHANNEL_A = ["vb2", "trim0_n", "trim1_n", "trim2_n", "trim3_n"]
CHANNEL_B = ["vb2", "vss", "trim1_n", "trim2_n", "trim3_n"]
X_DRAIN, X_SWITCH, X_OUT, X_GATE = 1.0, 2.4, 4.0, 4.8
Y_SWITCH = -3.0
Y_BUS = -4.16


# SHAPES
def box(x, y, w, h):
    return (x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def shifted(b, x, y):
    return (b[0] + x, b[1] + y, b[2] + x, b[3] + y)


def via(cell, bottom, top, x, y, w=PAD, h=PAD):
    via_stack(cell, bottom, top, box(x, y, w, h))


def vline(cell, layer, x, y0, y1, w=PAD):
    rect(cell, layer, (x - w / 2, min(y0, y1) - w / 2, x + w / 2, max(y0, y1) + w / 2))


def hline(cell, layer, y, x0, x1, w=PAD):
    rect(cell, layer, (min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2))


def activ(device):
    boxes = [p.bounding_box() for p in device.polygons if (p.layer, p.datatype) == (1, 0)]
    (x0, y0), (x1, y1) = max(boxes, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    return x0, y0, x1, y1


def ntap_strip(top, tap, x0, y0):
    # the kit's ntap1 is drawn upright; turned on its side it becomes a channel strip
    top.add(gdstk.Reference(tap, (x0, y0 + 1.0), rotation=-math.pi / 2))


def mim(device):
    """Width and height of a cmim's MIM plate."""
    (x0, y0), (x1, y1) = next(p for p in device.polygons if (p.layer, p.datatype) == (36, 0)).bounding_box()
    return x1 - x0, y1 - y0


def gate_span(device):
    """x range of the first gate finger."""
    boxes = [p.bounding_box() for p in device.polygons if (p.layer, p.datatype) == (5, 0)]
    (x0, _), (x1, _) = min(boxes, key=lambda b: b[0][0])
    return x0, x1


# PMOS ARRAY
def place_row(top, x, y, items):
    """Place items left to right from x, GAP apart; return pins by name and the right end.

    An item is (name, (wrapper, pins, width)) with an optional y offset, or (name, width) for a space.
    """
    placed = {}
    for name, part, *offset in items:
        if not isinstance(part, tuple):
            x += part
            continue
        wrapper, pins, width = part
        dy = offset[0] if offset else 0.0
        top.add(gdstk.Reference(wrapper, (x, y + dy)))
        placed[name] = {key: [shifted(b, x, y + dy) for _, b in value] for key, value in pins.items()}
        x += width + GAP
    return placed, x - GAP


def tie_row(top, y, placed, right):
    """Sources to vdd, gates to vbp, dummies shorted to vdd, master units as diodes."""
    devices = [pins for name, pins in placed.items() if not name.startswith("dummy")]
    source = devices[0]["s"][0]
    rect(top, "Metal2", (X_VDD[0], source[1], right, source[3]))
    via_stack(top, "Metal2", "Metal3", (X_VDD[0], source[1], X_VDD[1], source[3]))
    gates = [pins["g"][0] for pins in devices]
    rect(top, "Metal2", (X_VBP - PAD / 2, gates[0][1], gates[-1][2], gates[0][3]))
    via(top, "Metal2", "Metal3", X_VBP, (gates[0][1] + gates[0][3]) / 2)
    for name, pins in placed.items():
        gate, drain = pins["g"][0], pins["d"][0]
        if name.startswith("dummy"):
            rect(top, "Metal2", (drain[0], gate[1], drain[2], drain[3]))
        if name.startswith("master"):
            rect(top, "Metal2", (gate[0], drain[3] - 0.1, gate[2], gate[1] + 0.1))


def channel_ntap(top, tap, placed, y_row, depth):
    """Well tie strip below a row, strapped on Metal1 to the left dummy's gate bar (vdd)."""
    ntap_strip(top, tap, X_ARRAY, y_row - depth)
    dummy = placed["dummy_left"]["g"][0]
    rect(top, "Metal1", (dummy[0] + 0.6, y_row - depth + 0.1, dummy[0] + 1.6, y_row - 0.3))


def dac_column(top, switch, unit, y, gate_net, lines):
    """A unit's drain goes down its own Metal3 line to its switch; the switch feeds vb2."""
    wrapper, pins, _ = switch
    x, unit_drain = unit["s"][0][0], unit["d"][0]
    sx, sy = x + X_SWITCH, y + Y_SWITCH
    top.add(gdstk.Reference(wrapper, (sx, sy)))
    drain, source, gate = (shifted(pins[k][0][1], sx, sy) for k in ("d", "s", "g"))

    y_unit = (unit_drain[1] + unit_drain[3]) / 2
    via(top, "Metal2", "Metal3", x + X_DRAIN, y_unit)
    vline(top, "Metal3", x + X_DRAIN, y_unit, (drain[1] + drain[3]) / 2)
    rect(top, "Metal2", (x + X_DRAIN - PAD / 2, drain[1], drain[2], drain[3]))
    via(top, "Metal2", "Metal3", x + X_DRAIN, (drain[1] + drain[3]) / 2)

    for column, band, net in ((X_OUT, source, "vb2"), (X_GATE, gate, gate_net)):
        middle = (band[1] + band[3]) / 2
        rect(top, "Metal2", (band[0], band[1], x + column + PAD / 2, band[3]))
        via(top, "Metal2", "Metal3", x + column, middle)
        vline(top, "Metal3", x + column, middle, lines[net])
        via(top, "Metal2", "Metal3", x + column, lines[net])


# INPUT CELLS
def gate_contact(top, device, x, y):
    """Poly pad with one contact west of the finger at x, Metal1 out to x - 0.5."""
    _, g1 = gate_span(device)
    rect(top, "GatPoly", (x - 0.15, y - 0.15, x + g1, y + 0.15))
    rect(top, "Cont", (x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    rect(top, "Metal1", (x - 0.5, y - 0.13, x + 0.13, y + 0.13))


def upper(top, device, x, y0):
    """A pmos in a cell's well row, gate contacted below it; returns the contact's y."""
    y_in = y0 + 2.25
    top.add(gdstk.Reference(device, (x, y0 + 2.6)))
    g0, g1 = gate_span(device)
    rect(top, "GatPoly", (x + g0, y_in, x + g1, y0 + 2.5))
    gate_contact(top, device, x, y_in)
    rect(top, "Metal1", (x + 0.07, y0 + 2.6 + activ(device)[3], x + 0.23, y0 + 5.11))
    return y_in


def inverter(top, dev, x, y0, n="inv_n", p="inv_p"):
    """nmos on the tie row at y0, pmos above it in the well, gates joined in poly; returns the input y."""
    y_in = upper(top, dev[p], x, y0)
    n_top = y0 + 0.9 + activ(dev[n])[3]
    top.add(gdstk.Reference(dev[n], (x, y0 + 0.9)))
    g0, g1 = gate_span(dev[n])
    rect(top, "GatPoly", (x + g0, n_top + 0.1, x + g1, y_in))
    rect(top, "Metal1", (x + 0.07, y0 + 0.3, x + 0.23, y0 + 0.9))
    rect(top, "Metal1", (x + 0.58, n_top, x + 0.74, y0 + 2.6))
    return y_in


def cell_supplies(top, dev, y0, x_well, straps=()):
    """Tie row along a cell's bottom, well and vdd rail along its top, both out to the left columns.

    A rail that lands on one of the PMOS rows' vdd straps (y ranges in straps) is joined there.
    """
    ptap(top, (0.6, y0, 11.0, y0 + 0.5))

    # The ntap sits beside the pmos, which keeps the well under 3 um tall. A well over 3 um
    # both ways gets a generated nBuLay, and that leaves a notch against the ntap's own (NBL.a).
    rect(top, "NWell", (x_well - 0.31, y0 + 2.25, 12.6, y0 + 4.95))
    top.add(gdstk.Reference(dev["ntap"], (X_INV + 1.3, y0 + 2.6)))
    rect(top, "Metal1", (x_well + 0.07, y0 + 4.85, X_INV + 2.2, y0 + 5.11))
    rect(top, "Metal1", (X_INV + 1.38, y0 + 3.5, X_INV + 2.2, y0 + 5.11))
    y_vdd = y0 + 4.7
    via(top, "Metal1", "Metal2", X_INV + 1.8, y_vdd)
    hline(top, "Metal2", y_vdd, X_INV + 1.8, sum(X_VDD) / 2)
    if not any(low - PAD < y_vdd < high + PAD for low, high in straps):
        via(top, "Metal2", "Metal3", sum(X_VDD) / 2, y_vdd)


def keeper_cell(top, dev, keeper, y0, straps=()):
    """Input pin with its keeper and inverter; the keeper's gate takes the inverter's output.

    Returns the pin's y and the y of the Metal3 line from the output to the keeper's gate.
    """
    wrapper, pins, _ = keeper
    top.add(gdstk.Reference(wrapper, (1.0, y0 + 0.9)))
    source, drain = (shifted(pins[t][0][1], 1.0, y0 + 0.9) for t in ("s", "d"))
    bar = shifted(pins["g"][0][1], 1.0, y0 + 0.9)
    cell_supplies(top, dev, y0, X_INV, straps)
    rect(top, "Metal1", (source[0], y0 + 0.3, source[2], source[3]))
    y_in = inverter(top, dev, X_INV, y0)

    # pin to the keeper's drain and the inverter's gate
    via(top, "Metal1", "Metal2", drain[0] + 0.2, y0 + 0.95)
    vline(top, "Metal2", drain[0] + 0.2, y0 + 0.95, y_in)
    hline(top, "Metal2", y_in, PAD / 2, X_INV - 0.3)
    via(top, "Metal1", "Metal2", X_INV - 0.3, y_in)

    # output back to the keeper's gate
    x_bar, y_bar, x_out = (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2, X_INV + 0.66
    via(top, "Metal1", "Metal3", x_bar, y_bar)
    hline(top, "Metal3", y_bar, x_bar, x_out)
    vline(top, "Metal3", x_out, y_bar, y_in)
    via(top, "Metal1", "Metal3", x_out, y_in)

    # vss to the left column
    via(top, "Metal1", "Metal2", X_INV + 0.7, y0 + 0.25)
    hline(top, "Metal2", y0 + 0.25, X_INV + 0.7, sum(X_VSS) / 2)
    via(top, "Metal2", "Metal3", sum(X_VSS) / 2, y0 + 0.25)
    return y_in, y_bar


def trim_cell(top, dev, keeper, k, y0):
    y_in, _ = keeper_cell(top, dev, keeper, y0)
    hline(top, "Metal2", y_in, X_INV + 0.66, X_TRIM[k])
    via(top, "Metal2", "Metal3", X_TRIM[k], y_in)
    return y_in


# POWER-DOWN LOGIC
def power_down(top, dev, keeper, delay_n, delay_cap, straps):
    """pd input, pd_n and pd_b, the vbp pull-up and the wake delay in rows above the trim cells.

    pd_b and wake leave on Metal4 down the east side of the rows. Returns the pin's y.
    """
    y0 = Y_PD
    y_pin, y_pd_n = keeper_cell(top, dev, keeper, y0, straps)

    # pd_b and the vbp pull-up Moffp
    y1 = y0 + TRIM_PITCH
    cell_supplies(top, dev, y1, X_OFFP, straps)
    y_in = inverter(top, dev, X_INV, y1)
    upper(top, dev["offp"], X_OFFP, y1)
    via(top, "Metal1", "Metal2", X_OFFP - 0.3, y_in)
    hline(top, "Metal2", y_in, X_OFFP - 0.3, X_INV - 0.3)
    via(top, "Metal1", "Metal2", X_INV - 0.3, y_in)
    via(top, "Metal2", "Metal3", X_PD_N, y_in)
    y_vbp = y1 + 3.5
    via(top, "Metal1", "Metal2", X_OFFP + 0.66, y_vbp)
    hline(top, "Metal2", y_vbp, X_OFFP + 0.66, X_VBP)
    via(top, "Metal2", "Metal3", X_VBP, y_vbp)
    y_pd_b = y_in
    via(top, "Metal1", "Metal2", X_INV + 0.66, y_in)
    hline(top, "Metal2", y_in, X_INV + 0.66, X_PD_B)
    via(top, "Metal2", "Metal4", X_PD_B, y_in)

    # weak pull-down Mdn against Mdp: wake_x
    y2 = y1 + TRIM_PITCH
    cell_supplies(top, dev, y2, X_INV, straps)
    wrapper, pins, _ = delay_n
    top.add(gdstk.Reference(wrapper, (1.0, y2 + 0.9)))
    source, drain, bar = (shifted(pins[t][0][1], 1.0, y2 + 0.9) for t in ("s", "d", "g"))
    rect(top, "Metal1", (source[0], y2 + 0.3, source[2], source[3]))
    y_bar = (bar[1] + bar[3]) / 2
    via(top, "Metal1", "Metal3", X_PD_N, y_bar)
    vline(top, "Metal3", X_PD_N, y_pd_n, y_bar)
    y_in = upper(top, dev["delay_p"], X_INV, y2)
    rect(top, "Metal1", (X_INV - 0.5, bar[1], X_INV + 0.13, y_in))
    y_x = y2 + 3.1
    via(top, "Metal1", "Metal2", drain[0] + 0.2, y2 + 0.95)
    vline(top, "Metal2", drain[0] + 0.2, y2 + 0.95, y_x)
    hline(top, "Metal2", y_x, X_WAKE_X, drain[0] + 0.2)
    via(top, "Metal1", "Metal2", X_INV + 0.66, y_x)
    via(top, "Metal2", "Metal3", X_WAKE_X, y_x)

    # wake_x through two inverters to wake
    y3 = y2 + TRIM_PITCH
    cell_supplies(top, dev, y3, X_OFFP, straps)
    y_in = inverter(top, dev, X_OFFP, y3, "wake_n", "wake_p")
    inverter(top, dev, X_INV, y3, "wake_n", "wake_p")
    via(top, "Metal2", "Metal3", X_WAKE_X, y_in)
    hline(top, "Metal2", y_in, X_WAKE_X, X_OFFP - 0.3)
    via(top, "Metal1", "Metal2", X_OFFP - 0.3, y_in)
    via(top, "Metal1", "Metal2", X_OFFP + 0.66, y_in)
    hline(top, "Metal2", y_in, X_OFFP + 0.66, X_INV - 0.3)
    via(top, "Metal1", "Metal2", X_INV - 0.3, y_in)
    y_wake = y_in
    via(top, "Metal1", "Metal2", X_INV + 0.66, y_in)
    hline(top, "Metal2", y_in, X_INV + 0.66, X_WAKE)
    via(top, "Metal2", "Metal4", X_WAKE, y_in)

    # gate capacitor Mdc on wake_x, drain and source on vss
    y4 = y3 + TRIM_PITCH
    wrapper, pins, _ = delay_cap
    top.add(gdstk.Reference(wrapper, (1.0, y4 + 0.5)))
    source, drain, bar = (shifted(pins[t][0][1], 1.0, y4 + 0.5) for t in ("s", "d", "g"))
    tie = (0.6, source[3] + 0.6, 11.8, source[3] + 1.1)
    ptap(top, tie)
    rect(top, "Metal1", (0.62, source[1], source[2], tie[1] + 0.1))
    rect(top, "Metal1", (drain[0], drain[3] - 0.1, drain[2], tie[1] + 0.1))
    via(top, "Metal1", "Metal3", X_WAKE_X, (bar[1] + bar[3]) / 2)
    vline(top, "Metal3", X_WAKE_X, y_x, (bar[1] + bar[3]) / 2)

    # vss strip along the west edge
    # Only the pd row reaches the vss column on Metal2. The rows above it would cross the vdd
    # straps of the PMOS array, so their ties join this strip instead.
    rect(top, "Metal1", (0.62, y0 + 0.02, 0.85, tie[3] - 0.02))

    # pd_b and wake drops
    vline(top, "Metal4", X_PD_B, Y_PD_B, y_pd_b)
    vline(top, "Metal4", X_WAKE, Y_WAKE, y_wake)
    return y_pin


# NMOS LEG WITH ITS RESISTOR
def terminals(resistor):
    """Metal1 heads of a resistor PCell, bottom one first."""
    boxes = sorted((p.bounding_box() for p in resistor.polygons if (p.layer, p.datatype) == (8, 0)),
                   key=lambda b: b[0][1])
    return [(b[0][0], b[0][1], b[1][0], b[1][1]) for b in (boxes[0], boxes[-1])]


def resistor_leg(top, resistor, x, y, source_band):
    """Resistor from a source band (bottom head) to a vss tie on its right (top head)."""
    top.add(gdstk.Reference(resistor, (x, y)))
    low, high = terminals(resistor)
    via_stack(top, "Metal1", "Metal2", shifted((low[0] + 0.08, low[1], low[2] - 0.08, low[3]), x, y))
    rect(top, "Metal2", (source_band[2] - 0.5, y + low[1], x + low[2] - 0.08, source_band[1] + 0.5))
    tie = (x + high[2] + 1.3, 1.6, x + high[2] + 2.3, y + high[3])
    ptap(top, tie)
    rect(top, "Metal1", (x + high[0], y + high[1], tie[0] + 0.5, y + high[3]))
    return tie


def rail_link(top, tie):
    rect(top, "Metal1", (tie[0] + 0.02, 1.0, tie[2] - 0.02, tie[1] + 0.2))


# BLOCK
def draw_bias():
    dev = make_devices({f"bias_{name}": spec for name, spec in SIZES.items()}, "bias")
    dev = {name[5:]: cell for name, cell in dev.items()}

    def wrap(name, gate="top", straps=True):
        cell, pins = mos(dev[name], f"bias_{name}_mos", gate=gate, straps=straps)
        x0, _, x1, _ = activ(dev[name])
        return cell, pins, x1 - x0

    unit, base, dummy = wrap("unit"), wrap("base"), wrap("dummy", gate="bottom")
    switch = wrap("switch", gate="bottom")
    top = gdstk.Cell("lna_bias")

    # rows, bottom to top
    y_b = Y_P2 + ROW_PITCH
    y_a = y_b + ROW_PITCH
    y_p1 = y_a + 12.8
    rows = {}
    rows["p2"] = place_row(top, X_ARRAY, Y_P2, [("dummy_left", dummy), ("mpbb", wrap("mpbb")), ("mpbs", wrap("mpbs")),
                                      ("dummy_right", dummy)])
    for key, y, order in (("b", y_b, ROW_B), ("a", y_a, ROW_A)):
        items = [("dummy_left", dummy)]
        for index, slot in enumerate(order):
            if key == "a" and index == 6:  # the base leg's extra finger, so both rows keep their columns
                items.append(("space", base[2] - unit[2]))
            if slot == "m":
                items.append((f"master{index}", unit))
            else:
                items.append((f"u{slot}" if slot != "base" else "base", base if slot == "base" else unit))
        items.append(("dummy_right", dummy))
        rows[key] = place_row(top, X_ARRAY, y, items)
    rows["p1"] = place_row(top, X_ARRAY, y_p1, [("dummy_left", dummy), ("mpcas", wrap("mpcas")), ("mpb1", wrap("mpb1")),
                                      ("dummy_right", dummy)])
    right = max(end for _, end in rows.values())
    for key, y in (("p2", Y_P2), ("b", y_b), ("a", y_a), ("p1", y_p1)):
        tie_row(top, y, rows[key][0], rows[key][1])

    # well: one NWell over the array, tie strips in the three channels
    y_top = y_p1 + 11.3
    rect(top, "NWell", (X_ARRAY - 1.0, Y_P2 - 1.2, right + 0.6, y_p1 + 11.0))
    tap = make_devices({"bias_ntap_strip": ("ntap1", {"w": "1u", "l": f"{right - X_ARRAY:.2f}u"})}, "bias_taps")
    tap = tap["bias_ntap_strip"]
    for key, y, depth in (("b", y_b, 6.0), ("a", y_a, 6.0), ("p1", y_p1, 2.0)):
        channel_ntap(top, tap, rows[key][0], y, depth)

    # DAC switches and channel buses
    x_vb2 = right + 1.0
    x_line = {"vss": sum(X_VSS) / 2, **{f"trim{k}_n": X_TRIM[k] for k in range(4)}}
    for key, y, nets in (("a", y_a, CHANNEL_A), ("b", y_b, CHANNEL_B)):
        lines = {net: y + Y_BUS - LINE_PITCH * index for index, net in enumerate(nets)}
        for net, y_line in lines.items():
            if net == "vb2":
                hline(top, "Metal2", y_line, X_ARRAY, x_vb2)
                via(top, "Metal2", "Metal3", x_vb2, y_line)
            else:
                hline(top, "Metal2", y_line, x_line[net], right)
                via(top, "Metal2", "Metal3", x_line[net], y_line)
        for name, pins in rows[key][0].items():
            if name == "base":
                dac_column(top, switch, pins, y, "vss", lines)
            elif name.startswith("u"):
                dac_column(top, switch, pins, y, f"trim{BIT[int(name[1:])]}_n", lines)
    vline(top, "Metal3", x_vb2, y_a + Y_BUS, y_b + Y_BUS)

    # trim and power-down logic in the lower left
    keeper = wrap("keeper", straps=False)
    y_in = [trim_cell(top, dev, keeper, k, Y_TRIM + TRIM_PITCH * k) for k in range(4)]
    vdd_straps = [placed["dummy_left"]["s"][0][1::2] for placed, _ in rows.values()]
    delay_n, delay_cap = wrap("delay_n", straps=False), wrap("delay_cap", gate="bottom", straps=False)
    y_pd = power_down(top, dev, keeper, delay_n, delay_cap, vdd_straps)
    for k in range(4):
        y_end = y_a + Y_BUS - LINE_PITCH * CHANNEL_A.index(f"trim{k}_n")
        vline(top, "Metal3", X_TRIM[k], y_in[k], y_end)
    vline(top, "Metal3", sum(X_VSS) / 2, Y_RAIL / 2, y_b + Y_BUS - LINE_PITCH)
    rect(top, "Metal3", (X_VDD[0], Y_TRIM + 1.2, X_VDD[1], y_top))

    # reference: Mref diode, Mnp and the Widlar leg Mnw with Rw
    mref, mnp, mnw = wrap("mref"), wrap("mnp"), wrap("mnw")
    x = X_ARRAY + 2.0
    left_tie = (x - 1.6, 1.6, x - 0.6, Y_REF + 10.0)
    ptap(top, left_tie)
    rail_link(top, left_tie)
    height = activ(dev["mref"])[3]
    ref, x_next = place_row(top, x, Y_REF, [("mref", mref, 0.0), ("mnp", mnp, height - activ(dev["mnp"])[3]),
                                               ("mnw", mnw, 0.0)])
    gate = iref_bar = ref["mref"]["g"][0]
    rect(top, "Metal2", (0.0, gate[1], ref["mnw"]["g"][0][2], gate[3]))
    rect(top, "Metal2", (gate[0], ref["mref"]["d"][0][3] - 0.1, gate[2], gate[1] + 0.1))
    source_ref, source_np = ref["mref"]["s"][0], ref["mnp"]["s"][0]
    via_stack(top, "Metal1", "Metal2", (left_tie[0] + 0.02, source_ref[1], left_tie[2] - 0.02, source_ref[3]))
    rect(top, "Metal2", (left_tie[0] + 0.02, source_ref[1], source_ref[0] + 0.5, source_ref[3]))
    rect(top, "Metal2", (source_ref[2] - 0.5, source_ref[1], source_np[0] - 0.3, source_ref[3]))
    rect(top, "Metal2", (source_ref[2] + 0.3, source_ref[1], source_np[0] - 0.3, source_np[3]))
    rect(top, "Metal2", (source_ref[2] + 0.3, source_np[1], source_np[0] + 0.5, source_np[3]))
    drain_np, drain_nw = ref["mnp"]["d"][0], ref["mnw"]["d"][0]
    rect(top, "Metal2", (drain_np[2] - 0.5, drain_np[1], drain_nw[0] + 0.5, drain_np[3]))
    right_tie = resistor_leg(top, dev["rw"], x_next + 0.8, Y_REF, ref["mnw"]["s"][0])
    rail_link(top, right_tie)

    # vbp down the left column, over to the reference drains
    y_jog = Y_REF + 11.5
    x_drop, y_drop = (drain_nw[0] + drain_nw[2]) / 2, (drain_nw[1] + drain_nw[3]) / 2
    gate_p1 = rows["p1"][0]["mpcas"]["g"][0]
    vline(top, "Metal3", X_VBP, y_jog, (gate_p1[1] + gate_p1[3]) / 2)
    via(top, "Metal3", "Metal4", X_VBP, y_jog)
    hline(top, "Metal4", y_jog, X_VBP, x_drop)
    via(top, "Metal3", "Metal4", x_drop, y_jog)
    vline(top, "Metal3", x_drop, y_jog, y_drop)
    via(top, "Metal2", "Metal3", x_drop, y_drop)

    # iref shunt Moffr under Mref, drain up to the gate line between Mref and Mnp, gate on pd_b
    wrapper, pins, _ = wrap("offr", straps=False)
    x_riser = (source_ref[2] + source_np[0]) / 2
    x_shunt, y_shunt = x_riser - 0.66, 5.0
    top.add(gdstk.Reference(wrapper, (x_shunt, y_shunt)))
    source, drain, bar = (shifted(pins[t][0][1], x_shunt, y_shunt) for t in ("s", "d", "g"))
    rect(top, "Metal1", (left_tie[0] + 0.02, source[1], source[2], source[1] + 1.0))
    y_middle = (drain[1] + drain[3]) / 2
    via(top, "Metal1", "Metal3", x_riser, y_middle)
    vline(top, "Metal3", x_riser, y_middle, (iref_bar[1] + iref_bar[3]) / 2)
    via(top, "Metal2", "Metal3", x_riser, (iref_bar[1] + iref_bar[3]) / 2)
    x_tap = bar[0] - 0.8
    rect(top, "Metal1", (x_tap - PAD / 2, bar[1], bar[2], bar[3]))
    via(top, "Metal1", "Metal3", x_tap, (bar[1] + bar[3]) / 2)
    vline(top, "Metal3", x_tap, (bar[1] + bar[3]) / 2, Y_PD_B)
    via(top, "Metal3", "Metal4", x_tap, Y_PD_B)

    # cascode replica M2r with Rcas
    m2r = wrap("m2r")
    x_m2r = right_tie[2] + 3.0
    casc, x_next = place_row(top, x_m2r, Y_REF, [("m2r", m2r, 0.0)])
    left_tie2 = (x_m2r - 1.6, 1.6, x_m2r - 0.6, Y_REF + 5.0)
    ptap(top, left_tie2)
    rail_link(top, left_tie2)
    gate, drain = casc["m2r"]["g"][0], casc["m2r"]["d"][0]
    rect(top, "Metal2", (gate[0], drain[3] - 0.1, gate[2], gate[1] + 0.1))
    cas_tie = resistor_leg(top, dev["rcas"], x_next + 0.8, Y_REF, casc["m2r"]["s"][0])
    rail_link(top, cas_tie)

    # bottom vss rail
    x_caps = right + 6.0
    x_edge = x_caps + max(mim(dev["cvb1"])[0], mim(dev["cvb2"])[0]) + 2.0
    ptap(top, (0.6, 0.2, x_caps + 8.0, 1.2))
    via_stack(top, "Metal1", "Metal2", (0.62, 0.22, x_caps + 7.98, 1.18))
    rect(top, "Metal2", (0.6, 0.0, x_caps + 8.0, Y_RAIL))
    via_stack(top, "Metal2", "Metal3", (X_VSS[0], 0.22, X_VSS[1], 1.18))

    # outputs of the large legs, on Metal4 to the right edge
    def leg_output(row, name, y_row, level, top_metal="Metal4"):
        d = rows[row][0][name]["d"][0]
        y_line = y_row + level
        via_stack(top, "Metal2", top_metal, (d[2] - 5.0, y_line - 1.0, d[2] - 1.0, y_line + 1.0))
        hline(top, "Metal4", y_line, d[2] - 3.0, x_edge - 0.5, w=1.0)
        return d[2], y_line

    outputs = {}
    outputs["vcas"] = leg_output("p1", "mpcas", y_p1, 8.6)
    outputs["vb1"] = leg_output("p1", "mpb1", y_p1, 6.2)
    outputs["vbb"] = leg_output("p2", "mpbb", Y_P2, 6.2)
    outputs["vbs"] = leg_output("p2", "mpbs", Y_P2, 8.6, "TopMetal1")
    y_vb2 = y_b + Y_BUS
    via(top, "Metal3", "Metal4", x_vb2, y_vb2)
    hline(top, "Metal4", y_vb2, x_vb2, x_edge - 0.5, w=1.0)
    outputs["vb2"] = (x_vb2, y_vb2)

    # vcas down to the replica
    x_vcas = right + 2.0
    y_cas = (gate[1] + gate[3]) / 2
    via(top, "Metal3", "Metal4", x_vcas, outputs["vcas"][1])
    vline(top, "Metal3", x_vcas, outputs["vcas"][1], y_cas)
    via(top, "Metal3", "Metal4", x_vcas, y_cas)
    hline(top, "Metal4", y_cas, (gate[0] + gate[2]) / 2, x_vcas)
    via(top, "Metal2", "Metal4", (gate[0] + gate[2]) / 2, y_cas)

    # power-down pull-downs in a row on the vss rail east of Cvbs
    # Each drain rises on Metal3 and steps east to its line's column, each line lower than the
    # one before, so that no step crosses a column. vb2 and vcas extend their columns down.
    columns = {"vb2": x_vb2, "vcas": x_vcas, "vb1": right + 3.0, "vbb": right + 4.0, "vbs": right + 5.0}
    wrapper, pins, _ = wrap("off", straps=False)
    x_pd_b = outputs["vbs"][0] + 0.9
    x_gates = []
    for index, (net, x_column) in enumerate(columns.items()):
        x, y = x_pd_b + 0.6 + 1.6 * index, 2.2
        top.add(gdstk.Reference(wrapper, (x, y)))
        source, drain, bar = (shifted(pins[t][0][1], x, y) for t in ("s", "d", "g"))
        rect(top, "Metal1", (source[0], 1.0, source[2], source[1]))
        x_gates.append((bar[0] + bar[2]) / 2)
        via(top, "Metal1", "Metal2", x_gates[-1], bar[3] + PAD / 2)
        x_drain, y_step = (drain[0] + drain[2]) / 2, 11.0 - 1.2 * index
        via(top, "Metal1", "Metal3", x_drain, (drain[1] + drain[3]) / 2)
        vline(top, "Metal3", x_drain, (drain[1] + drain[3]) / 2, y_step)
        hline(top, "Metal3", y_step, x_drain, x_column)
        y_line = y_cas if net == "vcas" else outputs[net][1]
        vline(top, "Metal3", x_column, y_step, y_line)
        if net not in ("vb2", "vcas"):
            via(top, "Metal3", "Metal4", x_column, y_line)
    y_gates = bar[3] + PAD / 2
    hline(top, "Metal2", y_gates, x_pd_b, x_gates[-1])
    vline(top, "Metal2", x_pd_b, y_gates, Y_PD_B)
    via(top, "Metal2", "Metal4", x_pd_b, Y_PD_B)
    hline(top, "Metal4", Y_PD_B, X_PD_B, x_edge - 0.5)
    hline(top, "Metal4", Y_WAKE, X_WAKE, x_edge - 0.5)

    # filter caps: Cvb1 and Cvb2 in a column on the right, Cvbs under Mpbs
    # The MIMs sit 1.2 um apart, so their Metal5 bottom plates (vss) touch and merge.
    y_cvb1 = y_p1 + 10.7 - mim(dev["cvb1"])[1]
    y_cvb2 = y_cvb1 - 1.2 - mim(dev["cvb2"])[1]
    top.add(gdstk.Reference(dev["cvb1"], (x_caps, y_cvb1)))
    top.add(gdstk.Reference(dev["cvb2"], (x_caps, y_cvb2)))
    for net in ("vb1", "vb2"):
        y = outputs[net][1]
        via_stack(top, "Metal4", "TopMetal1", (x_caps - 3.4, y - 1.0, x_caps - 1.4, y + 1.0))
        rect(top, "TopMetal1", (x_caps - 3.4, y - 1.0, x_caps + 2.0, y + 1.0))
    rect(top, "Metal5", (x_caps + 2.0, 0.22, x_caps + 7.0, y_cvb2))
    via_stack(top, "Metal2", "Metal5", (x_caps + 2.0, 0.22, x_caps + 7.0, 1.18))

    x_stack, y_stack = outputs["vbs"]
    width, height = mim(dev["cvbs"])
    y_cvbs = 2.0
    top.add(gdstk.Reference(dev["cvbs"], (x_stack - width, y_cvbs)))
    rect(top, "TopMetal1", (x_stack - 5.0, y_cvbs + height - 2.0, x_stack - 1.0, y_stack + 1.0))
    rect(top, "Metal5", (x_stack - width + 2.0, 0.22, x_stack - 2.0, 2.0))
    via_stack(top, "Metal2", "Metal5", (x_stack - width + 2.0, 0.22, x_stack - 2.0, 1.18))

    # pins
    pins = {}

    def pin(name, layer, b):
        pins[name] = (layer, rect(top, layer, b))
        label(top, layer, name, (b[0] + b[2]) / 2, (b[1] + b[3]) / 2)

    for net in ("vb1", "vcas", "vb2", "vbb", "vbs"):
        y = outputs[net][1]
        via(top, "Metal3", "Metal4", x_edge - 0.5, y, 0.8, 0.8)
        pin(net, "Metal3", (x_edge - 1.0, y - 0.5, x_edge, y + 0.5))
    for net, y in (("wake", Y_WAKE), ("pd_b", Y_PD_B)):
        via(top, "Metal3", "Metal4", x_edge - 0.5, y, 0.8, 0.8)
        pin(net, "Metal3", (x_edge - 1.0, y - 0.5, x_edge, y + 0.5))
    for k in range(4):
        pin(f"trim{k}", "Metal2", (0.0, y_in[k] - PAD / 2, 0.6, y_in[k] + PAD / 2))
    pin("pd", "Metal2", (0.0, y_pd - PAD / 2, 0.6, y_pd + PAD / 2))
    pin("iref", "Metal2", (0.0, iref_bar[1], 0.6, iref_bar[3]))
    pin("vdd", "Metal3", (X_VDD[0], y_top - 1.0, X_VDD[1], y_top))
    pin("vss", "Metal2", (0.6, 0.0, 2.6, Y_RAIL))
    return top, pins


if __name__ == "__main__":
    cell, pins = draw_bias()
    library = gdstk.Library()
    library.add(cell, *cell.dependencies(True))
    out = ROOT / "build" / "gds" / "lna_bias_block.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    for name, (layer, b) in pins.items():
        print(f"  {name:6s} {layer} {b}")

import json
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import gdstk

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KLAYOUT_TECH = KIT / "libs.tech" / "klayout"
ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005


# LAYERS

def _read_layers():
    text = (KLAYOUT_TECH / "tech" / "sg13g2.lyp").read_text()
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if not (name and source):
            continue
        layer, purpose = (name.group(1).split(".") + ["drawing"])[:2]
        key = layer if purpose == "drawing" else f"{layer}.{purpose}"
        table[key] = (int(source.group(1)), int(source.group(2)))
    return table


LAYERS = _read_layers()  # "Metal2" -> (10, 0), "Metal2.text" -> (10, 25)
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut above each metal: name, size, space, space in arrays over 3 x 3, enclosure below, enclosure above
CUTS = {
    "Metal1": ("Via1", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42, 0.1, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 1.06, 0.5, 0.5),
}
CONT = 0.16
CONT_SPACE = 0.18
CONT_POLY_ENCLOSURE = 0.07
CONT_METAL_ENCLOSURE = 0.05
GATE_TO_ACTIV = 0.14  # Cont on GatPoly to Activ


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# KIT DEVICES

KLAYOUT_SCRIPT = """
import json
import pya

specs = json.load(open({specs!r}))
layout = pya.Layout()
layout.technology_name = "sg13g2"
options = pya.SaveLayoutOptions()
options.clear_cells()
for name, (pcell, params) in specs.items():
    proxy = layout.create_cell(pcell, "SG13_dev", params)
    if proxy is None:
        raise SystemExit("no PCell " + pcell)
    cell = layout.create_cell(name)
    cell.copy_tree(proxy)
    options.add_cell(cell.cell_index())
layout.write({gds!r}, options)
"""


def make_devices(specs, gds_name):
    """Build {cell_name: (pcell, {param: "string"})} in one KLayout run, return gdstk cells by name."""
    folder = ROOT / "build" / "gds" / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{gds_name}.gds"
    spec_file = folder / f"{gds_name}.json"
    script = folder / f"{gds_name}_klayout.py"
    spec_file.write_text(json.dumps(specs, indent=1))
    script.write_text(KLAYOUT_SCRIPT.format(specs=str(spec_file), gds=str(gds)))
    gds.unlink(missing_ok=True)

    # The kit's PCell library writes and removes its preprocessed modules under the temp
    # folder by fixed names, so KLayout runs side by side (the planted faults' builds) remove
    # each other's files. Each run gets a temp folder of its own, and any error it prints stops
    # the build, since KLayout still exits 0 and an old device file would go unnoticed.
    with tempfile.TemporaryDirectory(prefix="klayout_") as scratch:
        env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_TECH), TMPDIR=scratch)
        run = subprocess.run(["klayout", "-zz", "-r", str(script)], env=env, capture_output=True, text=True)
    output = run.stdout + run.stderr
    if run.returncode != 0 or "ERROR" in output or not gds.is_file():
        raise RuntimeError(f"KLayout did not draw the devices of {gds_name}:\n{output}")
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    return {name: cells[name] for name in specs}


# SHAPES

def rect(cell, layer, box):
    x0, y0, x1, y1 = (snap(v) for v in box)
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def label(cell, metal, text, x, y):
    number, datatype = LAYERS[f"{metal}.text"]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def cut_array(cell, layer, box, size, space, enclosure, array_space=None):
    """Fill box with square cuts; array_space applies once both counts pass 3.

    enclosure is one value or (x, y).
    """
    x0, y0, x1, y1 = box
    ex, ey = enclosure if isinstance(enclosure, tuple) else (enclosure, enclosure)
    counts = []
    for gap in (space, array_space or space):
        nx = int(math.floor((x1 - x0 - 2 * ex + gap) / (size + gap) + 1e-6))
        ny = int(math.floor((y1 - y0 - 2 * ey + gap) / (size + gap) + 1e-6))
        counts.append((nx, ny, gap))
        if nx <= 3 or ny <= 3:
            break
    nx, ny, gap = counts[-1]
    if nx < 1 or ny < 1:
        raise ValueError(f"{layer} does not fit in {box}")
    # The array's corner goes on the grid once, so every cut keeps the pitch. Rounding each cut
    # instead leaves gaps 5 nm short of the space rule where the corner falls between grid points.
    pitch = size + gap
    left = snap(x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2)
    bottom = snap(y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x = snap(left + i * pitch)
            y = snap(bottom + j * pitch)
            rect(cell, layer, (x, y, x + size, y + size))


def via_stack(cell, bottom, top, box):
    """Metal on every level from bottom to top over box, with the cuts between them."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        rect(cell, METALS[level], box)
    for level in range(low, high):
        name, size, space, array_space, below, above = CUTS[METALS[level]]
        cut_array(cell, name, box, size, space, max(below, above), array_space)


# TRANSISTORS

def _boxes(cell, layer):
    number, datatype = LAYERS[layer]
    found = set()
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(found)


def mos(device, name, gate="both", straps=True, gate_width=0.5, split=0.5, strap_height=None, strap_inset=0.1):
    """Wrap a PCell nmos/pmos with gate bars and optional Metal2 source/drain straps.

    Stripes are counted from the left: even ones are "s", odd ones "d". The gate
    bar at each chosen end ("top", "bottom" or "both") carries Metal1 and a Metal2
    strap gate_width tall that points away from the device. The straps are two
    Metal2 bands across the device, "s" below and "d" above, meeting at split
    (a fraction of the finger length). With strap_height given, each strap is that tall
    instead and sits strap_inset from its own end of the fingers, which keeps the two
    terminals and the gate straps apart. Pins are {"g": [...], "s": [...], "d": [...]}
    with (layer, box) entries.
    """
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))
    activ = max(_boxes(device, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    gates = [b for b in _boxes(device, "GatPoly") if b[1] < activ[1] and b[3] > activ[3]]
    stripes = [b for b in _boxes(device, "Metal1") if b[1] <= activ[1] + 0.01 and b[3] >= activ[3] - 0.01]
    pins = {"g": [], "s": [], "d": []}

    ends = {"top": [1], "bottom": [-1], "both": [1, -1]}[gate]
    bar_height = CONT + 2 * CONT_POLY_ENCLOSURE
    x_left = min(gates[0][0], (gates[0][0] + gates[0][2]) / 2 - bar_height / 2)
    x_right = max(gates[-1][2], (gates[-1][0] + gates[-1][2]) / 2 + bar_height / 2)
    for side in ends:
        edge = gates[0][3] if side > 0 else gates[0][1]
        poly = sorted((edge, edge + side * bar_height))
        rect(cell, "GatPoly", (x_left, poly[0], x_right, poly[1]))
        count = max(1, int((x_right - x_left - 2 * CONT_POLY_ENCLOSURE + CONT_SPACE) / (CONT + CONT_SPACE + 0.02)))
        pitch = (x_right - x_left - 2 * CONT_POLY_ENCLOSURE - CONT) / max(count - 1, 1)
        cy = poly[0] + CONT_POLY_ENCLOSURE
        for i in range(count):
            cx = snap(x_left + CONT_POLY_ENCLOSURE + i * pitch)
            rect(cell, "Cont", (cx, cy, cx + CONT, cy + CONT))
        metal = (x_left + CONT_POLY_ENCLOSURE - CONT_METAL_ENCLOSURE, cy - CONT_METAL_ENCLOSURE,
                 x_right - CONT_POLY_ENCLOSURE + CONT_METAL_ENCLOSURE, cy + CONT + CONT_METAL_ENCLOSURE)
        metal = (min(metal[0], metal[2] - 0.35), metal[1], max(metal[2], metal[0] + 0.35), metal[3])
        rect(cell, "Metal1", metal)
        if straps:
            cut_array(cell, "Via1", metal, 0.19, 0.22, (0.05, 0.035))
            extra = gate_width - (metal[3] - metal[1])
            outer = metal[3] + extra if side > 0 else metal[1] - extra
            reach = max(0.0, 0.16 / max(gate_width, 0.2) - (metal[2] - metal[0])) / 2  # Metal2 area of 0.144 um2
            band = (metal[0] - reach, min(metal[1], outer), metal[2] + reach, max(metal[3], outer))
            pins["g"].append(("Metal2", rect(cell, "Metal2", band)))
        else:
            pins["g"].append(("Metal1", metal))

    if not straps:
        for index, stripe in enumerate(stripes):
            pins["d" if index % 2 else "s"].append(("Metal1", stripe))
        return cell, pins

    if strap_height is None:
        gap = 0.3
        middle = activ[1] + split * (activ[3] - activ[1])
        bands = {"s": (activ[1] + 0.1, middle - gap / 2), "d": (middle + gap / 2, activ[3] - 0.1)}
    else:
        low, high = activ[1] + strap_inset, activ[3] - strap_inset
        bands = {"s": (low, low + strap_height), "d": (high - strap_height, high)}
    centres = [(stripe[0] + stripe[2]) / 2 for stripe in stripes]
    for terminal, (y0, y1) in bands.items():
        pins[terminal].append(("Metal2", rect(cell, "Metal2", (centres[0] - 0.15, y0, centres[-1] + 0.15, y1))))
    for index, centre in enumerate(centres):
        y0, y1 = bands["d" if index % 2 else "s"]
        column = rect(cell, "Metal1", (centre - 0.105, y0, centre + 0.105, y1))
        cut_array(cell, "Via1", column, 0.19, 0.22, (0.01, 0.05))
    return cell, pins


def ptap(cell, box):
    """Substrate tie drawn directly: Activ, pSD, a contact array and Metal1 over box."""
    x0, y0, x1, y1 = box
    rect(cell, "Activ", box)
    rect(cell, "pSD", (x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03))
    rect(cell, "Metal1", (x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02))
    cut_array(cell, "Cont", box, CONT, CONT_SPACE, 0.08, 0.2)

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LAYER_PROPERTIES = PDK / "libs.tech/klayout/tech/sg13g2.lyp"
DEFAULT_GDS = ROOT / "build/gds/lna_core.gds"

# LATCH-UP
TIE_REACH_UM = 20.0  # LU.b

# WIDE-LINE SPACING
# label, layer, min space, width above, run above (um)
WIDE_RULES = (
    ("M1.wide", "Metal1.drawing", 0.22, 0.3, 1.0),  # M1.e
    ("M1.wide10", "Metal1.drawing", 0.6, 10.0, 10.0),  # M1.f
    ("M2.wide", "Metal2.drawing", 0.24, 0.39, 1.0),  # M2.e
    ("M2.wide10", "Metal2.drawing", 0.6, 10.0, 10.0),  # M2.f
    ("M3.wide", "Metal3.drawing", 0.24, 0.39, 1.0),  # M3.e
    ("M3.wide10", "Metal3.drawing", 0.6, 10.0, 10.0),  # M3.f
    ("M4.wide", "Metal4.drawing", 0.24, 0.39, 1.0),  # M4.e
    ("M4.wide10", "Metal4.drawing", 0.6, 10.0, 10.0),  # M4.f
    ("M5.wide", "Metal5.drawing", 0.24, 0.39, 1.0),  # M5.e
    ("M5.wide10", "Metal5.drawing", 0.6, 10.0, 10.0),  # M5.f
    ("TM2.wide", "TopMetal2.drawing", 5.0, 5.0, 50.0),  # TM2.bR
)
WINDOW = 2  # spacings are reported out to this multiple of the rule

# The kit deck leaves inductors out of the wide TopMetal2 (TM2.bR in 5_25_topmetal2.drc)
WIDE_EXCLUDED = {"TopMetal2.drawing": "IND.drawing"}

LAYERS = (
    "Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "IND.drawing",
    *sorted({rule[1] for rule in WIDE_RULES}),
)


class CheckError(Exception):
    pass


@dataclass
class Result:
    label: str
    worst_um: float | None = None
    violations: int = 0
    note: str = ""
    error: bool = False

    @property
    def line(self):
        if self.worst_um is None:
            return f"{self.label} {self.note}"
        return f"{self.label} worst {self.worst_um:.3f} um violations {self.violations}"


# LAYOUT
def kit_layers(path=LAYER_PROPERTIES):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the kit layer properties {path}: {error}")

    layers = {}
    for node in tree.getroot().iter("properties"):
        name = node.findtext("name")
        source = node.findtext("source")
        if not (name and source):
            continue
        try:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
        except ValueError:
            continue  # wildcard sources such as */*

    missing = [name for name in LAYERS if name not in layers]
    if missing:
        raise CheckError(f"{path} lacks {', '.join(missing)}")
    return layers


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file at {path}")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path} has no cell {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise CheckError(f"{path} needs exactly one top cell or --cell (top cells: {names})")
    return layout, tops[0]


def flat_region(layout, cell, layers, name):
    index = layout.find_layer(*layers[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


# LATCH-UP
def latchup_areas(shapes):
    # N+ and substrate tie follow the kit deck derivations (nactiv, pwell, ptap and nact_fet in
    # ihp-sg13g2.drc) with PWell = NOT (NWell OR PWell:block) from the layer table of the rule manual.
    # The deck also cuts a 1 nm ring at DigiSub edges out of PWell, which is left out here.
    outside_pwell = shapes["NWell.drawing"] + shapes["PWell.block"]
    activ = shapes["Activ.drawing"]
    n_plus = (activ - (shapes["pSD.drawing"] + shapes["nSD.block"])) - outside_pwell
    ties = (activ & shapes["pSD.drawing"]) - outside_pwell
    return n_plus.merged(), ties.merged()


def corner_arcs(ties, radius, step):
    arcs = []
    for polygon in ties.each():
        for contour in range(polygon.holes() + 1):
            edges = list(polygon.each_edge(contour))
            for before, after in zip(edges[-1:] + edges[:-1], edges):
                if before.d().vprod(after.d()) >= 0:
                    continue  # concave or straight, covered by the edge strips

                start = math.atan2(before.dx(), -before.dy())
                sweep = (start - math.atan2(after.dx(), -after.dy())) % (2 * math.pi)
                count = math.ceil(sweep / step)
                corner = after.p1
                points = [corner]
                for index in range(count + 1):
                    angle = start - sweep * index / count
                    points.append(corner + kdb.Vector(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
                arcs.append(kdb.Polygon(points))
    return arcs


def reach(ties, radius, step):
    # Minkowski sum of the ties and a disk, built from edge strips and corner arcs because
    # Region.minkowski_sum is two orders of magnitude slower on a few hundred ties
    region = ties.dup()
    region += ties.edges().extended(0, 0, radius, 0, False)
    region.insert(corner_arcs(ties, radius, step))
    return region


def out_of_reach(areas, ties, radius):
    # Every pass removes only area inside the true reach, which keeps rounding on the safe side.
    # The square and octagon passes are cheap and clear most of the N+, and the fine arcs
    # (sagitta within 1 dbu) run on what is left.
    square = ties.rectilinear().sized(math.floor(radius / math.sqrt(2)))
    areas = areas - square
    fine_step = 2 * math.acos(1 - 1 / radius) if radius > 1 else math.pi
    for step in (math.pi / 4, fine_step):
        if areas.is_empty():
            break
        nearby = ties.interacting(areas.extents(radius))
        if nearby.is_empty():
            break
        areas = areas - reach(nearby, radius, step)
    return areas


def farthest_from_ties(n_plus, ties, start):
    # Each step carries on with only the N+ still out of reach, which keeps later steps small
    low, high, rest = 0, start, n_plus
    while True:
        farther = out_of_reach(rest, ties, high)
        if farther.is_empty():
            break
        low, high, rest = high, 2 * high, farther

    while high - low > 1:
        middle = (low + high) // 2
        farther = out_of_reach(rest, ties, middle)
        if farther.is_empty():
            high = middle
        else:
            low, rest = middle, farther
    return high


def check_latchup(shapes, dbu):
    # The kit deck flags an N+ area only when no part of it is within reach. The manual asks for
    # every portion, hence the farthest point is measured here.
    label = "LU.b"
    if shapes["Activ.drawing"].is_empty():
        return Result(label, note="cannot run: no Activ drawn", error=True)

    n_plus, ties = latchup_areas(shapes)
    if n_plus.is_empty():
        return Result(label, note="no N+ outside NWell")
    if ties.is_empty():
        return Result(label, note="cannot run: N+ outside NWell but no substrate tie", error=True)

    limit = round(TIE_REACH_UM / dbu)
    far = out_of_reach(n_plus, ties, limit)
    violations = n_plus.overlapping(far).count()
    worst = farthest_from_ties(n_plus, ties, limit)
    return Result(label, worst * dbu, violations)


# WIDE-LINE SPACING
def check_wide_spacing(rule, shapes, dbu):
    label, layer, space_um, width_um, run_um = rule
    metal = shapes[layer]
    if metal.is_empty():
        return Result(label, note="nothing drawn")

    source = metal
    if layer in WIDE_EXCLUDED:
        source = metal - shapes[WIDE_EXCLUDED[layer]]
    half_width = round(width_um / 2 / dbu)
    wide = source.sized(-half_width).sized(half_width)
    if wide.is_empty():
        return Result(label, note=f"no line wider than {width_um:g} um")

    # Shielding stays off because the wide part shares its edges with the metal, and a shielded
    # check then loses every pair where the neighbour is wide as well.
    space = round(space_um / dbu)
    window = WINDOW * space
    pairs = metal.separation_check(
        wide, window, False, kdb.Metrics.Projection, None, round(run_um / dbu) + 1, None, False
    )
    if pairs.is_empty():
        return Result(label, note=f"worst >{window * dbu:.3f} um violations 0")

    worst = min(pair.distance() for pair in pairs.each())
    markers = pairs.with_distance(0, space, False).polygons(1).merged()
    return Result(label, worst * dbu, markers.count())


# CHECKS
def check_cell(layout, cell, layers):
    shapes = {name: flat_region(layout, cell, layers, name) for name in LAYERS}
    dbu = layout.dbu
    results = [check_latchup(shapes, dbu)]
    results += [check_wide_spacing(rule, shapes, dbu) for rule in WIDE_RULES]
    return results


def check_file(path, cell_name=None):
    layers = kit_layers()
    layout, cell = load(path, cell_name)
    return check_cell(layout, cell, layers)


def exit_code(results):
    if any(result.error for result in results):
        return 2
    if any(result.violations for result in results):
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check LU.b tie reach and wide-line spacing on the flattened top cell of a GDS file.",
        epilog="Each rule prints 'RULE worst X um violations N' or a plain note. "
        "Exit status is 0 when clean, 1 on violations and 2 when a check cannot run.",
    )
    parser.add_argument("gds", nargs="?", type=Path, default=DEFAULT_GDS, help="default build/gds/lna_core.gds")
    parser.add_argument("--cell", help="cell to check instead of the single top cell")
    args = parser.parse_args(argv)

    try:
        results = check_file(args.gds, args.cell)
    except CheckError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2

    for result in results:
        print(result.line)
    return exit_code(results)


if __name__ == "__main__":
    sys.exit(main())

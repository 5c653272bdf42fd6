import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stages  # noqa: E402
from devices import METALS, ROOT, label, make_devices, rect, via_stack  # noqa: E402
from lna_bias import draw_bias  # noqa: E402
from stages import cap, outline, pads, place, shifted  # noqa: E402

# DEVICE SIZES
DEVICES = {
    "core_decap": ("cmim", {"w": "75u", "l": "75u"}),
    "core_damper": ("rppd", {"w": "60u", "l": "0.5u"}),
    "ground_damper": ("rppd", {"w": "10u", "l": "1.8u"}),
}
BANK_COLUMNS = 7  # two rows of seven, the upper row behind the damper

# FLOORPLAN
# The bias block sits in the south-west corner with the stages stacked above it, RF side west.
STAGE_OFFSETS = {"stage1": 0.0, "stage2": 64.5, "buffer": 112.5}  # above the bias block
STAGE_GAP = 3.0
# east of the stage column: two TopMetal2 spines, then Metal4 tracks down to the bias block's east edge
VSS_SPINE = (2.0, 6.0)
VDD_SPINE = (11.0, 15.0)
TRACK_ORDER = ("vb1", "vcas", "vb2", "vbb", "vbs", "wake", "pd_b")
TRACK_START = 20.0
TRACK_PITCH = 3.5
TRACK_WIDTH = 2.0
SOUTH_RAIL = (-4.0, -2.0)  # bias vss over to the spine
BANK_GAP = 35.0  # buffer top to the vddb bank


def ordered(*metals):
    return sorted(metals, key=METALS.index)


def decap_bank(cell, decap, damper, y0):
    """Two rows of decaps on one Metal5 bottom plate, the upper row's top plates behind the damper."""
    plate = outline(decap, "Metal5")
    pitch = plate[2] - plate[0]
    gap = 12.0
    for row in range(2):
        y = y0 + row * (pitch + gap)
        tops = [cap(cell, decap, column * pitch, y)[1] for column in range(BANK_COLUMNS)]
        rect(cell, "TopMetal1", (tops[0][0], tops[0][1] + 20.0, tops[-1][2], tops[0][1] + 40.0))
    width = BANK_COLUMNS * pitch
    rect(cell, "Metal5", (width - 15.0, y0 + pitch - 1.0, width, y0 + pitch + gap + 1.0))

    # damper in the gap between the rows, its pads lifted to TopMetal1 clear of the Metal5 plates
    damper_y = y0 + pitch + 5.5
    bottom, top = pads(damper, 10.0, damper_y)
    place(cell, damper, 10.0, damper_y)
    lower = rect(cell, "Metal1", (bottom[0], damper_y - 4.5, bottom[2], bottom[3]))
    upper = rect(cell, "Metal1", (top[0], top[1], top[2], damper_y + 5.5))
    via_stack(cell, "Metal1", "TopMetal1", (lower[0], lower[1], lower[2], damper_y - 2.3))
    via_stack(cell, "Metal1", "TopMetal1", (upper[0], damper_y + 3.3, upper[2], upper[3]))
    rect(cell, "TopMetal1", (lower[0], y0 + pitch - 10.0, lower[2], damper_y - 2.3))
    rect(cell, "TopMetal1", (upper[0], damper_y + 3.3, upper[2], y0 + pitch + gap + 10.0))
    return y0 + 2 * pitch + gap


def core(dev):
    cell = gdstk.Cell("lna_core")

    # BIAS BLOCK
    bias, bias_pins = draw_bias()
    place(cell, bias, 0, 0)
    bias_box = bias.bounding_box()
    bias_top = bias_box[1][1]

    # STAGES
    pins = {}
    east = 0.0
    for name, offset in STAGE_OFFSETS.items():
        block, block_pins = getattr(stages, name)(dev)
        x, y = place(cell, block, 0, round(bias_top) + STAGE_GAP + offset)
        pins[name] = {net: (layer, shifted(box, x, y)) for net, (layer, box) in block_pins.items()}
        east = max(east, block.bounding_box()[1][0])
    vss_spine = (east + VSS_SPINE[0], east + VSS_SPINE[1])
    vdd_spine = (east + VDD_SPINE[0], east + VDD_SPINE[1])
    first_track = max(east + TRACK_START, bias_box[1][0] + 2.3)
    tracks = {net: first_track + index * TRACK_PITCH for index, net in enumerate(TRACK_ORDER)}
    stage1, stage2, buffer = pins["stage1"], pins["stage2"], pins["buffer"]
    ports = {net: stage1[net] for net in ("g1", "s1", "pk", "low_gain")}
    ports["rfout"] = buffer["rfout"]

    # RF CHAIN
    out1, into = stage1["out1"][1], stage2["out1"][1]
    rect(cell, "Metal3", (out1[0], out1[3] - 1.0, out1[2], into[3]))
    rect(cell, "Metal3", (min(out1[0], into[0]), into[1], max(out1[2], into[2]), into[3]))
    rect(cell, "Metal3", (stage2["out2"][1][0], stage2["out2"][1][3] - 1.0, stage2["out2"][1][2], buffer["out2"][1][3]))

    # DECOUPLING BANKS
    vddb, vssb = buffer["vddb"][1], buffer["vssb"][1]
    vddb_bank_y = vddb[3] + BANK_GAP
    vdd_bank_y = decap_bank(cell, dev["core_decap"], dev["core_damper"], vddb_bank_y) + 8.6
    decap_bank(cell, dev["core_decap"], dev["core_damper"], vdd_bank_y)

    # vddb and vssb from the buffer up to their bank
    rect(cell, "Metal3", (vddb[0], vddb[3] - 1.0, vddb[2], vddb[3] + 20.0))
    via_stack(cell, "Metal3", "TopMetal1", (vddb[0], vddb[3] + 10.0, vddb[2], vddb[3] + 20.0))
    rect(cell, "TopMetal1", (vddb[0], vddb[3] + 10.0, vddb[2], vddb_bank_y + 10.0))
    ports["vddb"] = ("TopMetal1", rect(cell, "TopMetal1", (0, vddb[3] + 12.0, vddb[2], vddb[3] + 18.0)))
    rect(cell, "Metal3", (vssb[0], vssb[3] - 1.0, vssb[2], vssb[3] + 30.0))
    via_stack(cell, "Metal3", "Metal5", (vssb[0], vssb[3] + 22.0, vssb[2], vssb[3] + 30.0))
    rect(cell, "Metal5", (vssb[0], vssb[3] + 22.0, vssb[2], vddb_bank_y + 0.5))
    ports["vssb"] = ("Metal5", rect(cell, "Metal5", (0, vssb[3] + 24.0, vssb[2], vssb[3] + 30.0)))

    # GROUND DAMPER
    # Between the buffer and its bank: vssb on Metal5 at the top pad, vss on TopMetal2 at the bottom.
    damper = dev["ground_damper"]
    damper_x, damper_y = 20.0, vddb[3] + 25.0
    bottom, top = pads(damper, damper_x, damper_y)
    place(cell, damper, damper_x, damper_y)
    lower = rect(cell, "Metal1", (bottom[0], damper_y - 4.5, bottom[2], bottom[3]))
    upper = rect(cell, "Metal1", (top[0], top[1], top[2], damper_y + 5.5))
    via_stack(cell, "Metal1", "TopMetal2", (lower[0], lower[1], lower[2], damper_y - 2.3))
    via_stack(cell, "Metal1", "Metal5", (upper[0], damper_y + 3.3, upper[2], upper[3]))
    rect(cell, "Metal5", (vssb[0], damper_y + 3.3, upper[2], upper[3]))
    ground_strap = (lower[0], lower[1], None, damper_y - 2.3)

    # SUPPLY SPINES
    spine_top = vdd_bank_y - 2.5
    rect(cell, "TopMetal2", (vss_spine[0], SOUTH_RAIL[0], vss_spine[1], spine_top))
    via_stack(cell, "Metal5", "TopMetal2", (vss_spine[0], vdd_bank_y - 7.0, vss_spine[1], spine_top))
    rect(cell, "Metal5", (vss_spine[0], vdd_bank_y - 7.0, vss_spine[1], vdd_bank_y + 0.6))
    rect(cell, "TopMetal2", (ground_strap[0], ground_strap[1], vss_spine[1], ground_strap[3]))
    vdd_tap = vdd_bank_y + 10.0
    rect(cell, "TopMetal2", (vdd_spine[0], bias_top + 1.0, vdd_spine[1], vdd_tap + 10.0))
    via_stack(cell, "TopMetal1", "TopMetal2", (vdd_spine[0], vdd_tap, vdd_spine[1], vdd_tap + 10.0))
    ports["vdd"] = ("TopMetal1", rect(cell, "TopMetal1", (0, vdd_bank_y + 10.0, 10.0, vdd_bank_y + 20.0)))

    # stage supplies onto the spines
    layer, box = stage1["vss"]
    rect(cell, layer, (box[0], box[1], vss_spine[1], box[3]))
    via_stack(cell, layer, "TopMetal2", (vss_spine[0], box[1], vss_spine[1], box[3]))
    for stage in (stage2, buffer):
        layer, box = stage["vss"]
        rect(cell, layer, (box[0], box[1], vss_spine[1], box[3]))
        via_stack(cell, layer, "TopMetal2", (vss_spine[0], box[3] - 3.4, vss_spine[1], box[3]))
    for stage in (stage1, stage2):
        layer, box = stage["vdd"]
        rect(cell, layer, (box[0], box[1], vdd_spine[1], box[3]))
        via_stack(cell, layer, "TopMetal2", (vdd_spine[0], box[1], vdd_spine[1], box[3]))

    # bias supplies: vdd over the block's top to its spine, vss under the block to the other
    layer, box = bias_pins["vdd"]
    rect(cell, layer, (box[0], box[1], box[2], bias_top + 3.0))
    rect(cell, layer, (box[0], bias_top + 1.0, vdd_spine[1], bias_top + 3.0))
    via_stack(cell, layer, "TopMetal2", (vdd_spine[0], bias_top + 1.0, vdd_spine[1], bias_top + 3.0))
    layer, box = bias_pins["vss"]
    rect(cell, layer, (box[0], SOUTH_RAIL[0], box[2], box[3]))
    rect(cell, layer, (box[0], SOUTH_RAIL[0], vss_spine[1], SOUTH_RAIL[1]))
    via_stack(cell, layer, "TopMetal2", (vss_spine[0], SOUTH_RAIL[0], vss_spine[1], SOUTH_RAIL[1]))
    ports["vss"] = (layer, (box[0], SOUTH_RAIL[0], box[2], SOUTH_RAIL[0] + 1.0))
    ports.update({net: bias_pins[net] for net in ("iref", "pd", "trim0", "trim1", "trim2", "trim3")})

    # BIAS NETS: stage pin east to its track, down the track, west to the bias block's east edge
    sources = {"vb1": stage1, "vcas": stage1, "vb2": stage2, "vbb": buffer, "vbs": buffer, "wake": stage1,
               "pd_b": buffer}
    def onto_track(pin, track):
        layer, box = pin
        middle = (box[1] + box[3]) / 2
        height = max(box[3] - box[1], 1.0)
        landing = (track, middle - height / 2, track + TRACK_WIDTH, middle + height / 2)
        rect(cell, layer, (box[0], box[1], track + TRACK_WIDTH, box[3]))
        via_stack(cell, *ordered(layer, "Metal4"), landing)
        return landing

    for net, stage in sources.items():
        track = tracks[net]
        landing = onto_track(stage[net], track)
        bias_layer, end = bias_pins[net]
        rect(cell, bias_layer, (end[0], end[1], track + TRACK_WIDTH, end[3]))
        via_stack(cell, *ordered(bias_layer, "Metal4"), (track, end[1], track + TRACK_WIDTH, end[3]))
        rect(cell, "Metal4", (track, end[1], track + TRACK_WIDTH, landing[3]))

    # pd_b's track passes stages 1 and 2 on its way to the buffer and feeds their clamps too
    onto_track(stage1["pd_b"], tracks["pd_b"])
    onto_track(stage2["pd_b"], tracks["pd_b"])

    # PORTS
    for net, (layer, box) in ports.items():
        label(cell, layer, net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    # PROBES
    # The model and mode benches probe these inner nets. Labelled in the top cell, they keep the
    # schematic's flat names in a planted fault's extraction too.
    probes = {"out1": stage2["out1"], "out2": buffer["out2"],
              "xstage2_g3": stage2["g3"], "xbuffer_g4": buffer["g4"],
              "xstage1_gb": stage1["gb"], "xstage1_gd": stage1["gd"], "xstage1_dmd": stage1["dmd"]}
    for net, (layer, box) in probes.items():
        rect(cell, layer, box)
        label(cell, layer, net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return cell


def main():
    devices = make_devices({**stages.DEVICES, **DEVICES}, "core")
    top = core(devices)
    library = gdstk.Library("lna_core")
    library.add(top, *top.dependencies(True))
    out = ROOT / "build" / "gds" / "lna_core.gds"
    library.write_gds(str(out))
    print(out)


if __name__ == "__main__":
    main()

import argparse
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from omega_lna.gmid import MODELS, ROOT, run_ngspice

FIXTURE = ROOT / "benches/fixture.inc"
LIMITS = ROOT / "signoff/lna.limits.toml"
TOP = "lna"
TOP_INSTANCE = "xlna"
MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
QUANTITIES = ("w", "l", "nf", "mult", "ids", "gm", "vgs", "vds", "vdss")
MARGIN_V = 0.05
OFF_A = 1e-9  # below this a device is listed as off, not judged on headroom
TYPICAL = "typ"


@dataclass(frozen=True)
class Mirror:
    name: str
    device: str  # instance path below the core
    replica: str
    ratio: float  # device current over replica current at typ, code 8
    cell: str = "sg13_lv_nmos"


# The ratios are the netlist's: M1r sits under its cascode copy M1rc, and M3r carries no
# copy of Rs3, so neither is the width ratio.
MIRRORS = (
    Mirror("M1", "xstage1.xm1", "xbias.xm1r", 91.4),
    Mirror("M3", "xstage2.xm3", "xbias.xm3r", 24.7),
)


class MissingValue(RuntimeError):
    pass


def circuit_files(folder):
    files = sorted(Path(folder).glob("*.sp"))
    if not files:
        raise FileNotFoundError(f"no *.sp files in {folder}")
    return files


# DEVICE LISTING
# ngspice expands every subcircuit before it lists the deck, so each MOSFET shows up as
# n.<instance path>.n<cell>, in the order of the netlist.
LISTED_DEVICE = re.compile(r"^\s*\d+\s*:\s*n\.(\S+)\.n(\S+)\s")


def parse_listing(output, prefix=TOP_INSTANCE):
    devices = []
    for line in output.splitlines():
        match = LISTED_DEVICE.match(line.lower())
        if match and match.group(2) in MOSFETS and match.group(1).startswith(prefix + "."):
            devices.append((match.group(1), match.group(2)))
    if len(set(devices)) != len(devices):
        raise ValueError("ngspice listed a device twice")
    return devices


# SIMULATION
def vector(path, cell, quantity):
    return f"@n.{path}.n{cell}[{quantity}]"


def corner_header(name, limits=LIMITS):
    corners = {corner["name"]: corner for corner in tomllib.loads(Path(limits).read_text())["corner"]}
    if name not in corners:
        raise ValueError(f"corner {name} not in {limits}, known: {', '.join(corners)}")

    corner = corners[name]
    process = corner["process"]
    lines = [
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {MODELS / 'cornerMOShv.lib'} mos_{process}",
        f".lib {MODELS / 'cornerRES.lib'} res_{corner.get('res', 'typ')}",
        f".lib {MODELS / 'cornerCAP.lib'} cap_{corner.get('cap', 'typ')}",
        f".lib {MODELS / 'cornerHBT.lib'} hbt_{corner.get('hbt', 'typ')}",
        f".lib {MODELS / 'cornerDIO.lib'} dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines), corner


def circuit_lines(header, files, code, title):
    lines = [title, header, f".param code={code}", ".param low_gain=0"]
    lines += [f".include {Path(path).resolve()}" for path in files]
    return lines + [f".include {FIXTURE}", "Rsource rfin 0 50", "Rload load 0 50"]


def listing_deck(header, files, code, title):
    # Batch ngspice fails a deck that runs no analysis, so the listing follows an operating point
    lines = circuit_lines(header, files, code, title)
    return "\n".join(lines + [".control", "op", "listing expand", ".endc", ".end"]) + "\n"


def oppoint_deck(header, files, devices, code, title):
    lines = circuit_lines(header, files, code, title) + [".control", "op"]
    lines += [f"print {vector(path, cell, quantity)}" for path, cell in devices for quantity in QUANTITIES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_values(output, names):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^(@\S+)\s*=\s*(\S+)\s*$", line.strip())
        if match:
            found[match.group(1).lower()] = match.group(2)

    values, missing = {}, []
    for name in names:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            missing.append(name)
    if missing:
        shown = "\n  ".join(missing[:20])
        raise MissingValue(f"{len(missing)} operating-point values missing, first:\n  {shown}")
    return values


def operating_points(devices, values):
    rows = []
    for path, cell in devices:
        point = {quantity: values[vector(path, cell, quantity)] for quantity in QUANTITIES}
        point["path"] = path
        point["cell"] = cell
        point["off"] = abs(point["ids"]) < OFF_A
        point["gm_id"] = float("nan") if point["off"] else point["gm"] / point["ids"]
        point["margin"] = point["vds"] - point["vdss"]
        point["low"] = not point["off"] and point["margin"] < MARGIN_V
        rows.append(point)
    return rows


# MIRRORS
def locked_corners(limits=LIMITS):
    names = [corner["name"] for corner in tomllib.loads(Path(limits).read_text())["corner"]]
    if TYPICAL not in names:
        raise ValueError(f"no corner {TYPICAL} in {limits}")
    return names


def mirror_devices(mirrors):
    devices = []
    for mirror in mirrors:
        for path in (mirror.replica, mirror.device):
            devices.append((f"{TOP_INSTANCE}.xcore.{path}", mirror.cell))
    return devices


def mirror_rows(currents, mirrors):
    """One row a corner and mirror from {corner: {path: drain current}}; typ is the reference."""
    if TYPICAL not in currents:
        raise ValueError(f"mirror drift needs the {TYPICAL} corner")
    typical = currents[TYPICAL]
    rows = []
    for corner, values in currents.items():
        for mirror in mirrors:
            replica = values[f"{TOP_INSTANCE}.xcore.{mirror.replica}"]
            device = values[f"{TOP_INSTANCE}.xcore.{mirror.device}"]
            target = mirror.ratio * replica
            rows.append({
                "corner": corner,
                "mirror": mirror.name,
                "ratio": mirror.ratio,
                "replica": replica,
                "device": device,
                "target": target,
                "tracking": device / target - 1,
                "drift": device / typical[f"{TOP_INSTANCE}.xcore.{mirror.device}"] - 1,
                "reference_drift": replica / typical[f"{TOP_INSTANCE}.xcore.{mirror.replica}"] - 1,
            })
    return rows


def mirror_currents(files, corners, code, mirrors=MIRRORS):
    devices = mirror_devices(mirrors)
    currents = {}
    for corner in corners:
        rows, _ = simulate(files, devices, code, corner)
        currents[corner] = {row["path"]: row["ids"] for row in rows}
    return currents


# REPORT
def format_mirrors(rows):
    header = ["corner", "mirror", "replica/uA", "device/mA", "ratio", "target/mA", "tracking/%",
              "device drift/%", "replica drift/%"]
    lines = [header]
    for row in rows:
        lines.append([
            row["corner"],
            row["mirror"],
            f"{row['replica'] * 1e6:.1f}",
            f"{row['device'] * 1e3:.3f}",
            f"{row['ratio']:.1f}",
            f"{row['target'] * 1e3:.3f}",
            f"{row['tracking'] * 100:+.1f}",
            f"{row['drift'] * 100:+.1f}",
            f"{row['reference_drift'] * 100:+.1f}",
        ])
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    text = []
    for line in lines:
        cells = [line[0].ljust(widths[0]), line[1].ljust(widths[1])]
        cells += [cell.rjust(width) for cell, width in zip(line[2:], widths[2:])]
        text.append("  ".join(cells).rstrip())
    return "\n".join(text)


def format_table(rows):
    header = ["device", "type", "W/um", "L/um", "ng", "m", "ID/mA", "gm/mS", "gm/ID",
              "Vgs/V", "Vds/V", "Vdsat/V", "Vds-Vdsat/V", ""]
    lines = [header]
    for row in rows:
        lines.append([
            row["path"],
            row["cell"].split("_")[-1],
            f"{row['w'] * 1e6:.2f}",
            f"{row['l'] * 1e6:.3f}",
            f"{row['nf']:.0f}",
            f"{row['mult']:.0f}",
            f"{row['ids'] * 1e3:.4f}",
            f"{row['gm'] * 1e3:.3f}",
            "-" if row["off"] else f"{row['gm_id']:.2f}",
            f"{row['vgs']:.3f}",
            f"{row['vds']:.3f}",
            f"{row['vdss']:.3f}",
            f"{row['margin']:.3f}",
            "off" if row["off"] else "LOW" if row["low"] else "",
        ])

    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    text = []
    for line in lines:
        cells = [line[0].ljust(widths[0]), line[1].ljust(widths[1])]
        cells += [cell.rjust(width) for cell, width in zip(line[2:-1], widths[2:-1])]
        cells.append(line[-1])
        text.append("  ".join(cells).rstrip())
    return "\n".join(text)


def list_devices(files, code, corner_name):
    header, _ = corner_header(corner_name)
    title = f"device listing of {TOP}, corner {corner_name}, code {code}"
    with tempfile.TemporaryDirectory(prefix="listing_") as folder:
        stdout, stderr = run_ngspice(folder, "listing.sp", listing_deck(header, files, code, title))

    devices = parse_listing(stdout)
    if not devices:
        raise ValueError(f"ngspice listed no MOSFET below {TOP_INSTANCE}\nngspice said:\n{stderr[-3000:]}")
    return devices


def simulate(files, devices, code, corner_name):
    header, corner = corner_header(corner_name)
    title = f"operating point of {TOP}, corner {corner_name}, code {code}"
    deck = oppoint_deck(header, files, devices, code, title)
    with tempfile.TemporaryDirectory(prefix="oppoint_") as folder:
        stdout, stderr = run_ngspice(folder, "oppoint.sp", deck)

    names = [vector(path, cell, quantity) for path, cell in devices for quantity in QUANTITIES]
    try:
        values = read_values(stdout, names)
    except MissingValue as error:
        raise MissingValue(f"{error}\nngspice said:\n{stderr[-3000:]}") from None
    return operating_points(devices, values), corner


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m omega_lna.oppoint")
    parser.add_argument("--circuits", type=Path, default=ROOT / "circuits")
    parser.add_argument("--code", type=int, default=8, choices=range(16), metavar="0..15")
    parser.add_argument("--corner", default=TYPICAL)
    parser.add_argument("--mirrors", action="store_true",
                        help="M1's and M3's currents against their replicas at every locked corner")
    args = parser.parse_args(argv)

    if args.mirrors:
        try:
            corners = locked_corners()
            rows = mirror_rows(mirror_currents(circuit_files(args.circuits), corners, args.code), MIRRORS)
        except (OSError, ValueError, RuntimeError) as error:
            print(f"oppoint: {error}", file=sys.stderr)
            return 1
        print(f"mirrors of {TOP} at code {args.code}, corners {', '.join(corners)}")
        print()
        print(format_mirrors(rows))
        print()
        print(f"target is the ratio times the replica's current, drift is against {TYPICAL}")
        return 0

    try:
        files = circuit_files(args.circuits)
        devices = list_devices(files, args.code, args.corner)
        rows, corner = simulate(files, devices, args.code, args.corner)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"oppoint: {error}", file=sys.stderr)
        return 1

    print(f"operating point of {TOP}, corner {args.corner} ({corner['process']}, vdd {corner['vdd']} V, "
          f"{corner['temp']} C), code {args.code}")
    print()
    print(format_table(rows))
    low = sum(row["low"] for row in rows)
    off = sum(row["off"] for row in rows)
    print()
    print(f"{len(rows)} devices, {low} conducting with Vds - Vdsat below {MARGIN_V * 1e3:.0f} mV, {off} off")
    return 0


if __name__ == "__main__":
    sys.exit(main())

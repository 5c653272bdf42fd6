import argparse
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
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


class MissingValue(RuntimeError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    parameters: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


# NETLIST PARSER
def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = line.split(";", 1)[0]
    line = line.split("//", 1)[0]
    return re.split(r"(?:^|(?<=\s))\$", line, maxsplit=1)[0].rstrip()


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = strip_comment(raw)
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def tokens(line):
    line = re.sub(r"\s*=\s*", "=", line.lower())
    words, current, depth, quoted = [], "", 0, False
    for character in line:
        if character == "'":
            quoted = not quoted
        elif not quoted and character in "{(":
            depth += 1
        elif not quoted and character in "})":
            depth -= 1
        if character.isspace() and depth == 0 and not quoted:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if current:
        words.append(current)
    return words


def parse_instance(words):
    keyed = [index for index, word in enumerate(words) if "=" in word]
    end = keyed[0] if keyed else len(words)
    if end < 3:
        raise ValueError(f"instance {words[0]} has no nodes or no cell")
    stray = [word for word in words[end:] if "=" not in word]
    if stray:
        raise ValueError(f"instance {words[0]} has {stray[0]} among its parameters")
    parameters = dict(word.split("=", 1) for word in words[end:])
    return Instance(words[0], words[1:end - 1], words[end - 1], parameters)


def parse_netlist(text):
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = tokens(line)
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {words[1]} inside {current.name}")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = Subcircuit(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            if current.name in subcircuits:
                raise ValueError(f"subcircuit {current.name} is defined twice")
            subcircuits[current.name] = current
            current = None
        elif current is not None and keyword.startswith("x"):
            current.instances.append(parse_instance(words))
    if current is not None:
        raise ValueError(f"subcircuit {current.name} has no .ends")
    return subcircuits


def read_circuits(folder):
    files = sorted(Path(folder).glob("*.sp"))
    if not files:
        raise FileNotFoundError(f"no *.sp files in {folder}")

    subcircuits = {}
    for path in files:
        for name, subcircuit in parse_netlist(path.read_text()).items():
            if name in subcircuits:
                raise ValueError(f"subcircuit {name} is defined twice, again in {path}")
            subcircuits[name] = subcircuit
    return files, subcircuits


def device_paths(subcircuits, top=TOP, prefix=TOP_INSTANCE):
    if top not in subcircuits:
        raise ValueError(f"top subcircuit {top} not found")

    devices = []

    def walk(cell, path, stack):
        if cell in stack:
            raise ValueError(f"subcircuit {cell} instantiates itself through {' > '.join(stack)}")
        for instance in subcircuits[cell].instances:
            child = f"{path}.{instance.name}"
            if instance.cell in MOSFETS:
                devices.append((child, instance.cell))
            elif instance.cell in subcircuits:
                walk(instance.cell, child, stack + [cell])

    walk(top, prefix, [])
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


def oppoint_deck(header, files, devices, code, title):
    lines = [title, header, f".param code={code}"]
    lines += [f".include {Path(path).resolve()}" for path in files]
    lines += [
        f".include {FIXTURE}",
        "Rsource rfin 0 50",
        "Rload load 0 50",
        ".control",
        "op",
    ]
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


# REPORT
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
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args(argv)

    try:
        files, subcircuits = read_circuits(args.circuits)
        devices = device_paths(subcircuits)
        if not devices:
            raise ValueError(f"no MOSFET found below {TOP}")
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

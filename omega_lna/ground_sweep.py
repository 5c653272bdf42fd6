import argparse
import datetime
import hashlib
import math
import re
import subprocess
import sys
import textwrap
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = ROOT / "benches" / "supply.inc"
WORK = ROOT / "build" / "ground_sweep"
DOCUMENT = ROOT / "doc" / "ground_sweep.rst"
# slow_hot is where S11 is highest; the other three hold the thinnest K and mu.
CORNERS = (
    ("signoff/lna.toml", "slow_hot"),
    ("signoff/lna.toml", "fast_cold"),
    ("signoff/lna.toml", "slow_cold"),
    ("verify/lna_crossings.toml", "fast_cold_res_bcs_cap_wcs"),
)
CROSSING = "ff, -40 C, 1.32 V, rppd bcs, cap_cmim wcs"
CODES = (0, 15)
WIRES = ("lvss", "lvssi", "lvssb", "lvdd", "lvddb")
SPREAD = 0.2
S11_LIMIT_DB = -8  # s11 row of signoff/lna.limits.toml
FIGURES = ("k_min", "mu_min", "s11_max_db")
INPUTS = ("circuits/*.sp", "benches/*.sp", "benches/*.inc", "signoff/*.toml", "verify/lna_crossings.toml",
          "build/gds/lna_core.gds")

PARAM_LINE = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*([^\s,]+)")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
RESULT_LINE = re.compile(r"^sparam (\S+) code=(\d+)(?:\.0+)? ?((?:\w+=\S+ ?)*): (.*)$")


class SweepError(RuntimeError):
    pass


# FIXTURE
def spice_value(name, token):
    match = NUMBER.match(token)
    if not match:
        raise SweepError(f"{name}={token} is not a plain number")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def fixture_values(text, names=WIRES):
    found = {}
    for line in text.splitlines():
        match = PARAM_LINE.match(line.split(";")[0])
        if match:
            for name, token in ASSIGNMENT.findall(match.group(1)):
                found.setdefault(name.lower(), []).append(token)

    values = {}
    for name in names:
        tokens = found.get(name, [])
        if not tokens:
            raise SweepError(f"no .param line sets {name}")
        if len(tokens) > 1:
            raise SweepError(f"{name} is set {len(tokens)} times")
        values[name] = spice_value(name, tokens[0])
    return values


def sweep_points(nominal):
    points = [(None, None)]
    for wire in WIRES:
        for factor in (1 - SPREAD, 1 + SPREAD):
            points.append((wire, f"{nominal[wire] * factor * 1e9:.4g}n"))
    return points


def setting_label(wire, text):
    return f"{wire} {text[:-1]} nH" if wire else "fixture values"


# RUNS
def parse_results(stdout, corner, setting):
    rows = {}
    for line in stdout.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match or match.group(1) != corner or match.group(3).strip() != setting:
            continue
        figures = dict(ASSIGNMENT.findall(match.group(4)))
        row = {}
        for name in FIGURES:
            try:
                row[name] = float(figures[name])
            except (KeyError, ValueError):
                raise SweepError(f"no number for {name} in '{line.strip()}'") from None
            if not math.isfinite(row[name]):
                raise SweepError(f"{name} is not finite in '{line.strip()}'")
        rows[int(match.group(2))] = row

    missing = [str(code) for code in CODES if code not in rows]
    if missing:
        raise SweepError(f"no result line for code {', '.join(missing)}")
    return rows


def run_point(config, corner, wire, text, folder):
    command = ["signoff", "sim", config, "sparam", "--corner", corner,
               "--at", "code=" + ",".join(str(code) for code in CODES), "-j", "2", "--out", str(folder)]
    if wire:
        command += ["--at", f"{wire}={text}"]

    # signoff sim exits non-zero when a row is missed, which a long wire may well show, so
    # only a missing or unreadable result line counts as a failed run.
    output = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    try:
        return parse_results(output.stdout, corner, f"{wire}={text}" if wire else "")
    except SweepError as error:
        raise SweepError(f"{corner}, {setting_label(wire, text)}: {error}\n"
                         f"{output.stdout}{output.stderr}") from None


# TREE
def fingerprint():
    digest = hashlib.sha256()
    for pattern in INPUTS:
        for path in sorted(ROOT.glob(pattern)):
            digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def commit():
    head = subprocess.run(["git", "--no-optional-locks", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--",
                              "circuits", "benches", "layout"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return (head or "unknown") + (" with uncommitted circuit, bench or layout changes" if changed else "")


# DOCUMENT


def where(row):
    return f"{row['corner']}, code {row['code']}, {row['setting']}"


def summary(rows):
    lowest_k = min(rows, key=lambda row: row["k_min"])
    lowest_mu = min(rows, key=lambda row: row["mu_min"])
    highest_s11 = max(rows, key=lambda row: row["s11_max_db"])
    text = (f"The lowest K over the sweep is {lowest_k['k_min']:.3f} ({where(lowest_k)}), the lowest mu is "
            f"{lowest_mu['mu_min']:.3f} ({where(lowest_mu)}) and the highest S11 is "
            f"{highest_s11['s11_max_db']:.2f} dB ({where(highest_s11)}).")

    unstable = [row for row in rows if row["k_min"] <= 1 or row["mu_min"] <= 1]
    mismatched = [row for row in rows if row["s11_max_db"] > S11_LIMIT_DB]
    if not unstable and not mismatched:
        return text + f" Every point keeps K and mu above 1 and S11 below {S11_LIMIT_DB} dB."
    if unstable:
        text += (f" K or mu is at or below 1 at {len(unstable)} of {len(rows)} points: "
                 + "; ".join(where(row) for row in unstable) + ".")
    if mismatched:
        text += (f" S11 is above {S11_LIMIT_DB} dB at {len(mismatched)} of {len(rows)} points: "
                 + "; ".join(where(row) for row in mismatched) + ".")
    return text


def write_document(rows, nominal, revision, path):
    today = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    fixture = ", ".join(f"{wire} {nominal[wire] * 1e9:.4g} nH" for wire in WIRES)
    lines = ["Bond wire sweep", "===============", "",
             ".. Generated by omega_lna/ground_sweep.py (make ground-sweep). Do not edit by hand.", "",
             f"Written on {today} (UTC) at commit {revision} from the sparam bench through signoff on",
             "the extracted lna_core. Each bond wire of the fixture in benches/supply.inc is set",
             f"{SPREAD:.0%} below and above its fixture value, one at a time, while the other wires keep",
             f"theirs. The fixture values are {fixture}.", "",
             "The corners are slow_hot (highest S11), fast_cold and slow_cold from signoff/lna.toml and the crossing",
             f"fast_cold_res_bcs_cap_wcs ({CROSSING}) from verify/lna_crossings.toml,",
             f"at codes {' and '.join(str(code) for code in CODES)}. K and mu are the lowest from 0.1 to 10 GHz,",
             "and S11 is the highest from 0.8 to 2.4 GHz.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Code", "     - Bond wires", "     - K min", "     - mu min",
             "     - S11 max (dB)"]
    for row in rows:
        lines += [f"   * - {row['corner']}", f"     - {row['code']}", f"     - {row['setting']}",
                  f"     - {row['k_min']:.3f}", f"     - {row['mu_min']:.3f}", f"     - {row['s11_max_db']:.2f}"]
    lines += ["", textwrap.fill(summary(rows), 100)]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="K, mu and S11 with each bond wire of the fixture 20% either side")
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    args = parser.parse_args(argv)

    try:
        nominal = fixture_values(SUPPLY.read_text())
    except SweepError as error:
        raise SweepError(f"{SUPPLY.relative_to(ROOT)}: {error}") from None
    points = sweep_points(nominal)

    # The tree is shared with other work, and an edit to a circuit or bench mid-sweep would
    # mix two designs in one table, so the inputs are compared before and after.
    before, revision = fingerprint(), commit()
    start = time.monotonic()
    results = {}
    for config, corner in CORNERS:
        for wire, text in points:
            folder = args.work / corner / (f"{wire}_{text}" if wire else "nominal")
            rows = run_point(config, corner, wire, text, folder)
            label = setting_label(wire, text)
            print(f"{corner}, {label}: " + ", ".join(
                f"code {code} K {row['k_min']:.3f} mu {row['mu_min']:.3f} S11 {row['s11_max_db']:.2f} dB"
                for code, row in rows.items()), flush=True)
            for code, row in rows.items():
                results[(corner, code, label)] = dict(row, corner=corner, code=code, setting=label)

    if fingerprint() != before:
        raise SweepError("circuits, benches, configurations or the layout changed during the sweep, "
                         "so it must be run again")

    order = {label: index for index, label in enumerate(setting_label(wire, text) for wire, text in points)}
    corners = [corner for _, corner in CORNERS]
    rows = sorted(results.values(), key=lambda row: (corners.index(row["corner"]), row["code"], order[row["setting"]]))
    write_document(rows, nominal, revision, args.document)
    print(summary(rows))
    print(f"{len(points) * len(CORNERS)} runs in {(time.monotonic() - start) / 60:.1f} minutes, "
          f"wrote {args.document}")


if __name__ == "__main__":
    try:
        main()
    except (SweepError, OSError) as error:
        sys.exit(f"ground sweep failed: {error}")

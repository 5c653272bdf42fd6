import argparse
import dataclasses
import datetime
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from omega_lna import spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "verify/lna_crossings.toml"
CORNER = "fast_cold_res_bcs_cap_wcs"
CODE = 15
WORK = ROOT / "build" / "ground_coupling"
DOCUMENT = ROOT / "doc" / "ground_coupling.rst"
SPLIT_HZ = 3.5e9  # the in-band dip lies below, the ground resonance above

DAMPER = re.compile(r"^X\S+ (?:vssb vss|vss vssb) vss rppd l=(\S+) w=(\S+) b=0$")
GROUND_CAPACITANCE = re.compile(r"^C\S+ (?:vss vssb|vssb vss) (\S+)$")
VDDB_BANK = re.compile(r"^(X\S+ (?:vddb|vddb_damp)) vssb (cap_cmim l=75u w=75u)$")
VSSB_WIRE = "Lbond_vssb vssb vssb_wire {lvssb}"
VSSB_PARAM = re.compile(r"^(\.param .*\blvssb=)(\S+)(.*)$")


class CouplingError(RuntimeError):
    pass


@dataclasses.dataclass
class Result:
    s21_db: float
    k_low: float
    k_low_hz: float
    k_high: float
    k_high_hz: float
    mu: float
    mu_hz: float


# EDITS
# Each takes the deck and the extracted cells and returns both changed. A pattern that does
# not match the number of lines expected means the layout has changed, so the case fails.
def replace_lines(text, pattern, change, count=1):
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if pattern.match(line)]
    if len(hits) != count:
        raise CouplingError(f"{len(hits)} lines match {pattern.pattern}, not {count}")
    for index in hits:
        lines[index] = change(pattern.match(lines[index]))
    return "\n".join(lines) + "\n"


def as_extracted(deck, cells):
    return deck, cells


def ground_capacitance_scaled(factor):
    def edit(deck, cells):
        def change(match):
            value = spice.parse_number("vss-vssb capacitance", match.group(1))
            return match.group(0).replace(match.group(1), f"{value * factor:.6g}")
        return deck, replace_lines(cells, GROUND_CAPACITANCE, change)
    return edit


def ground_capacitance_to_vddb(deck, cells):
    def change(match):
        return f"Cmoved vss vddb {match.group(1)}"
    return deck, replace_lines(cells, GROUND_CAPACITANCE, change)


def damper_length(length):
    def edit(deck, cells):
        def change(match):
            return match.group(0).replace(f"l={match.group(1)}", f"l={length}")
        return deck, replace_lines(cells, DAMPER, change)
    return edit


def damper_removed(deck, cells):
    return deck, replace_lines(cells, DAMPER, lambda match: "* ground damper removed")


def out2_shunt(capacitance):
    def edit(deck, cells):
        return deck, cells.replace("\n.ends lna_core", f"\nCshunt out2 vss {capacitance}\n.ends lna_core", 1)
    return edit


def vddb_bank_on_vss(deck, cells):
    return deck, replace_lines(cells, VDDB_BANK, lambda match: f"{match.group(1)} vss {match.group(2)}", count=14)


def vssb_wire(inductance):
    # The fixture is inline in run.sp, so the wire is changed on its .param line. A run with
    # --at lvssb gets a later .param line after .endc that would win, so two lines fail the case.
    def edit(deck, cells):
        if deck.count(VSSB_WIRE) != 1:
            raise CouplingError(f"the deck does not hold '{VSSB_WIRE}' once")
        return replace_lines(deck, VSSB_PARAM, lambda match: f"{match.group(1)}{inductance}{match.group(3)}"), cells
    return edit


CASES = (
    ("as extracted", as_extracted),
    ("vss-vssb capacitance removed", ground_capacitance_scaled(0.0)),
    ("vss-vssb capacitance halved", ground_capacitance_scaled(0.5)),
    ("vss-vssb capacitance moved to vddb (plates swapped)", ground_capacitance_to_vddb),
    ("ground damper 0.9 um long (about 25 ohm)", damper_length("0.9u")),
    ("ground damper 3.6 um long (about 100 ohm)", damper_length("3.6u")),
    ("ground damper removed", damper_removed),
    ("300 fF from out2 to vss", out2_shunt("300f")),
    ("1 pF from out2 to vss", out2_shunt("1p")),
    ("vddb bank returned to vss", vddb_bank_on_vss),
    ("vssb wire 1 nH (one bond wire)", vssb_wire("1n")),
)


# RUNS
def base_run(work):
    out = work / "base"
    command = ["signoff", "sim", CONFIG, "sparam", "--corner", CORNER, "--at", f"code={CODE}",
               "-j", "1", "--out", str(out)]
    # signoff sim exits non-zero when K is below 1, which this case is known to show, so
    # only a missing deck counts as a failure.
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folders = sorted((out / "spec" / "sparam").glob(f"{CORNER}_code_{CODE}*"))
    if len(folders) != 1 or not (folders[0] / "run.sp").exists():
        raise CouplingError(f"signoff sim left no sparam deck for {CORNER}, code {CODE}:\n"
                            f"{result.stdout}{result.stderr}")
    return (folders[0] / "run.sp").read_text(), (folders[0] / "cells.spice").read_text()


def run_case(name, edit, deck, cells, folder):
    deck, cells = edit(deck, cells)
    if "\nquit\n" not in deck:
        raise CouplingError("the sparam deck has no quit line to write the curves ahead of")
    deck = deck.replace("\nquit\n", "\nwrdata stability.txt k mu\nquit\n", 1)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    values = spice.run_deck(deck, folder, ("s21_db",), deck_name="run.sp")
    table = np.loadtxt(folder / "stability.txt", ndmin=2)
    if table.shape[1] != 4 or len(table) < 100:
        raise CouplingError(f"{name}: stability.txt holds {table.shape} values, not 4 columns over the sweep")
    frequency, k, mu = table[:, 0], table[:, 1], table[:, 3]
    low, high = frequency < SPLIT_HZ, frequency >= SPLIT_HZ
    k_low, k_high, worst_mu = np.argmin(k[low]), np.argmin(k[high]), np.argmin(mu)
    return Result(values["s21_db"], k[low][k_low], frequency[low][k_low], k[high][k_high],
                  frequency[high][k_high], mu[worst_mu], frequency[worst_mu])


# DOCUMENT
def commit():
    head = subprocess.run(["git", "--no-optional-locks", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--", "circuits", "layout"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return (head or "unknown") + (" with uncommitted circuit or layout changes" if changed else "")


def write_document(results, path):
    today = datetime.date.today().isoformat()
    lines = ["Ground coupling at the worst crossing", "=====================================", "",
             ".. Generated by omega_lna/ground_coupling.py (make ground-coupling). Do not edit by hand.", "",
             f"Written on {today} at commit {commit()} from the sparam bench at the crossing",
             f"``{CORNER}`` (ff, -40 C, 1.32 V, rppd bcs, cap_cmim wcs), code {CODE}, on the",
             "extracted lna_core. Each case changes one thing in that deck or its extracted netlist.",
             "They are what-if cases for finding the feedback path, not design changes.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Case", "     - S21 at 1.6 GHz (dB)", "     - K min below 3.5 GHz",
             "     - K min above 3.5 GHz", "     - mu min"]
    for name, result in results:
        lines += [f"   * - {name}", f"     - {result.s21_db:.2f}",
                  f"     - {result.k_low:.3f} at {result.k_low_hz / 1e9:.2f} GHz",
                  f"     - {result.k_high:.3f} at {result.k_high_hz / 1e9:.2f} GHz",
                  f"     - {result.mu:.3f} at {result.mu_hz / 1e9:.2f} GHz"]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="what-if cases of the ground coupling at the worst crossing")
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    args = parser.parse_args(argv)

    deck, cells = base_run(args.work)
    results = []
    for index, (name, edit) in enumerate(CASES):
        result = run_case(name, edit, deck, cells, args.work / f"case_{index}")
        print(f"{name}: S21 {result.s21_db:.2f} dB, K {result.k_low:.3f} and {result.k_high:.3f}, mu {result.mu:.3f}")
        results.append((name, result))
    write_document(results, args.document)
    print(f"wrote {args.document.relative_to(ROOT) if args.document.is_relative_to(ROOT) else args.document}")


if __name__ == "__main__":
    try:
        main()
    except (CouplingError, spice.SpiceError, OSError, ValueError) as error:
        sys.exit(f"ground coupling: {error}")

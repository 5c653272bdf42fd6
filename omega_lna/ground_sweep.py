import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lna.toml"
CORNERS = ("fast_cold", "slow_cold")
CODES = (0, 15)
INDUCTANCES_NH = (0.25, 0.28, 0.30, 0.31, 0.32, 0.33, 0.34, 0.35, 0.40, 0.50)
RESULT_LINE = re.compile(r"^sparam (\S+) code=(\d+)\.0 lvss=([\d.]+)n: (.*)$")
FIGURE = re.compile(r"(\w+)=(-?[\d.eE+-]+)")


def sweep(corner):
    command = ["signoff", "sim", CONFIG, "sparam", "--corner", corner,
               "--at", "code=" + ",".join(str(code) for code in CODES),
               "--at", "lvss=" + ",".join(f"{value:g}n" for value in INDUCTANCES_NH)]
    # signoff sim exits non-zero when a row is missed, which the larger inductances are
    # meant to show, so only a missing result counts as a failed run.
    output = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    rows = {}
    for line in output.stdout.splitlines():
        match = RESULT_LINE.match(line.strip())
        if match:
            figures = dict(FIGURE.findall(match.group(4)))
            key = (int(match.group(2)), float(match.group(3)))
            rows[key] = (float(figures["k_min"]), float(figures["mu_min"]))
    expected = {(code, value) for code in CODES for value in INDUCTANCES_NH}
    if set(rows) != expected:
        raise RuntimeError(f"signoff sim printed {len(rows)} of {len(expected)} results at {corner}:\n"
                           f"{output.stdout}{output.stderr}")
    return rows


def largest_stable(results):
    stable = None
    for value in INDUCTANCES_NH:
        if all(k > 1 and mu > 1 for rows in results.values()
               for (code, inductance), (k, mu) in rows.items() if inductance == value):
            stable = value
        else:
            break
    return stable


def write_record(results, stable, path):
    today = datetime.date.today().isoformat()
    lines = ["Ground sweep", "============", "",
             f"Written by ``make ground-sweep`` (omega_lna/ground_sweep.py) on {today}, from the sparam",
             "bench through signoff on the extracted lna_core, at each corner's nominal mismatch. The",
             "other ground pin (vssb) keeps its 1 nH and 0.2 ohm.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - code", "     - vss wire (nH)", "     - K min", "     - mu min"]
    for corner, rows in results.items():
        for (code, value), (k, mu) in sorted(rows.items()):
            lines += [f"   * - {corner}", f"     - {code}", f"     - {value:.2f}",
                      f"     - {k:.3f}", f"     - {mu:.3f}"]
    lines.append("")
    if stable is None:
        lines.append("K or mu is at or below 1 already at the smallest inductance swept.")
    else:
        lines.append(f"The largest shared vss inductance swept that keeps K and mu above 1 at every "
                     f"row is {stable:.2f} nH.")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="largest shared vss inductance that keeps K and mu above 1")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "ground_sweep.rst")
    args = parser.parse_args()
    results = {corner: sweep(corner) for corner in CORNERS}
    stable = largest_stable(results)
    write_record(results, stable, args.record)
    print(f"largest stable vss inductance: {stable} nH" if stable else "unstable at the smallest inductance")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"ground sweep failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Writes doc/power_down.rst from the runs of make power-down."""

import argparse
import re
import textwrap
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "power_down"
DOCUMENT = ROOT / "doc" / "power_down.rst"
CASES = (("codes", "Codes 2, 6 and 15 at the locked corners"),
         ("fast_hot_high", "Fast devices, 85 C, 1.32 V, code 8"),
         ("cold", "After 5 us off from power-up, slow_cold, code 8"))
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_code_(?P<code>\d+)(?:\.0)?(?:_cold_(?P<cold>[01])(?:\.0)?)?$")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
BENCHES = (("off", "off_ua"), ("wake", "wake_ns"))  # each with a figure that every run prints
COLUMNS = (("Off current (uA)", "off_ua", 2), ("vdd and vddb (uA)", "supplies_off_ua", 2),
           ("Pins (uA)", None, 3), ("Wake-up (ns)", "wake_ns", 0), ("Turn-off (ns)", "turnoff_ns", 0),
           ("Spur (dBc)", "spur_dbc", 1), ("Settling fitted out (dBc)", "spur_fitted_dbc", 1),
           ("Settled gain (dB)", "gain_db", 2))
CORNER_ORDER = ("typ", "slow_hot", "slow_cold", "fast_cold", "fast_hot_high")
AIM_NS = 500

INTRODUCTION = """\
Power-down cases outside CI
===========================

.. This file is written by omega_lna/power_down.py from the runs of make power-down.

With pd high the macro is off: vbp is lifted to vdd, so every mirrored current stops, and
vb1, vcas, vb2, vbb, vbs and the gates g3 and g4 are pulled to vss, while the iref line is
shunted to vss so that the reference source has a path. The keepers on pd and on the trim
pins are gated by each pin's inverse and draw nothing from a driver that holds a pin high.
When pd falls, the bypass across M1's 5.2 kohm gate feed stays closed for about 240 ns, so
g1 and the 17 pF DC block follow vb1 while it slews, and the gain then settles through the
feed.

CI runs benches/off.sp and benches/wake.sp at code 8 at the four locked corners (rows
off_current, wake_up, wake_up_aim, turn_off, wake_spur and rail_excursion of
signoff/lna.toml). The cases below repeat both benches where CI does not: at the codes that
the trim picks, at fast devices with 85 C and 1.32 V, where leakage is highest, and once
after a long off state from power-up, with rfout and the output bias tee's capacitor
starting at 0 V. `make -j3 power-down` runs them on the extracted core through
verify/lna_power_down.toml, and this file is written from its runs by
`python -m omega_lna.power_down`.

The off current counts vdd, vddb, pd and the trim pins together and leaves out the
reference current. The off bench reads it without a tone, 70 to 120 ns after pd rose 1 us
after power-up, or in the long case over the 50 ns before 5 us with pd high from power-up.
The wake-up runs from pd's fall until the gain of the -30 dBm 1.6 GHz tone stays within
0.5 dB of its settled value, which is the gain before pd rose, or in the long case the gain
over the last 20 ns of its 1.5 us run. The long case has no turn-off. The spur is the
strongest line of the plain spectrum over the last 20 ns of each run, more than 1.1 us
after pd falls, so a gain still settling counts. The column beside it takes the DC's and
the tone's linear settling over that window out first and gates nothing.
"""


class RecordError(RuntimeError):
    pass


def utc(timestamp):
    return datetime.fromtimestamp(timestamp, tz=timezone.utc)


def read_bench(folder, bench, needed):
    """{(corner, code): figures} from each run's post.log of one bench, and the runs' file times."""
    runs_folder = folder / "spec" / bench
    if not runs_folder.is_dir():
        raise RecordError(f"{runs_folder} is missing")
    runs, times = {}, []
    for run in sorted(runs_folder.iterdir()):
        match = FOLDER.match(run.name)
        if not match:
            raise RecordError(f"{run} is not a run folder of the {bench} bench")
        post = run / "post.log"
        if not post.is_file():
            raise RecordError(f"{post} is missing")
        figures = {}
        for line in post.read_text().splitlines():
            found = FIGURE.match(line)
            if found:
                figures[found.group(1)] = float(found.group(2))
        if needed not in figures:
            raise RecordError(f"{post} holds no {needed}: the run failed")
        runs[(match["corner"], int(match["code"]))] = figures
        times += [(run / "run.log.cmd").stat().st_mtime, post.stat().st_mtime]
    if not runs:
        raise RecordError(f"{runs_folder} holds no run")
    return runs, times


def read_case(folder):
    """{(corner, code): figures} of both benches, and the span of the runs' file times."""
    runs, times = {}, []
    for bench, needed in BENCHES:
        bench_runs, bench_times = read_bench(folder, bench, needed)
        for where, figures in bench_runs.items():
            runs.setdefault(where, {}).update(figures)
        times += bench_times
    for (corner, code), figures in runs.items():
        missing = [bench for bench, needed in BENCHES if needed not in figures]
        if missing:
            raise RecordError(f"{folder} holds no {' or '.join(missing)} run at {corner}, code {code}")
    return runs, (utc(min(times)), utc(max(times)))


def cell(figures, key, decimals):
    if key is None:
        return f"{figures['pd_pin_ua'] + figures['trim_pins_ua']:.{decimals}f}"
    if key not in figures:
        return "-"
    return f"{figures[key]:.{decimals}f}"


def table(runs):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Code"] + [f"     - {title}" for title, _, _ in COLUMNS]
    order = sorted(runs, key=lambda where: (CORNER_ORDER.index(where[0]), where[1]))
    for corner, code in order:
        figures = runs[(corner, code)]
        lines += [f"   * - {corner}", f"     - {code}"]
        lines += [f"     - {cell(figures, key, decimals)}" for _, key, decimals in COLUMNS]
    return lines


def worst(cases):
    every = [figures for runs, _ in cases.values() for figures in runs.values()]
    return (max(figures["off_ua"] for figures in every), max(figures["wake_ns"] for figures in every),
            max(figures.get("turnoff_ns", 0.0) for figures in every), max(figures["spur_dbc"] for figures in every),
            max(figures["spur_fitted_dbc"] for figures in every))


def slow_wakes(cases):
    """Runs that miss the aim, as text."""
    found = [f"{corner} at code {code} ({figures['wake_ns']:.0f} ns, {title.lower()})" if name != "codes"
             else f"{corner} at code {code} ({figures['wake_ns']:.0f} ns)"
             for name, title in CASES for (corner, code), figures in sorted(cases[name][0].items())
             if figures["wake_ns"] > AIM_NS]
    return found


def paragraph(text):
    return textwrap.wrap(text, 90)


def document(folder):
    cases = {name: read_case(folder / name) for name, _ in CASES}
    off, wake, turnoff, spur, fitted = worst(cases)
    slow = slow_wakes(cases)
    summary = (f"Over every case below the off current was at most {off:.2f} uA against 10 uA, the wake-up "
               f"at most {wake:.0f} ns against 1 us, the turn-off at most {turnoff:.0f} ns against 200 ns, and "
               f"the spur after wake-up at most {spur:.1f} dBc against -50 dBc. With the linear settling "
               f"fitted out, the strongest line read {fitted:.1f} dBc at most. ")
    summary += (f"The aim of {AIM_NS} ns for the wake-up is missed at " + ", ".join(slow) + "." if slow
                else f"The wake-up met the aim of {AIM_NS} ns in every case.")
    lines = INTRODUCTION.splitlines() + ["", "Results", "-------", ""] + paragraph(summary)
    for name, title in CASES:
        runs, (first, last) = cases[name]
        where = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
        lines += ["", title, "~" * len(title), ""]
        lines += paragraph(f"`signoff sim verify/lna_power_down.toml wake off` into {where}/{name}, run from "
                           f"{first:%Y-%m-%d %H:%M} to {last:%H:%M} UTC (file times of its runs), on the "
                           f"extracted core.")
        lines += [""] + table(runs)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder that holds codes, fast_hot_high and cold")
    parser.add_argument("--out", type=Path, default=DOCUMENT)
    args = parser.parse_args()
    text = document(args.runs.resolve())
    args.out.write_text(text)
    print(f"{args.out}: {len(text.splitlines())} lines")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError, ValueError) as error:
        raise SystemExit(f"power_down: {error}")

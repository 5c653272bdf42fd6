import argparse
import csv
import dataclasses
import datetime
import json
import math
import os
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

import numpy as np

from omega_lna import spectrum
from omega_lna.spice import SpiceError, parse_values

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "linearity"
DOC = ROOT / "doc" / "linearity.rst"
SIGNOFF_CONFIG = "signoff/lna.toml"
LINEARITY_CONFIG = "verify/lna_linearity.toml"
MODEL_SCRIPT = "benches/model.py"

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
LEVELS_DBM = (-35.0, -30.0)
TONE_LOW_HZ = 1.595e9
TONE_HIGH_HZ = 1.605e9
WINDOW_S = 200e-9
LOAD_OHM = 50.0

SLOPE_RANGE = (2.5, 3.5)
AGREEMENT_DB = 2.0
PARALLEL_RUNS = 2  # ngspice runs at once, one thread each

SETTLED_DB = 20.0  # least margin of the weaker IM3 product over the largest drift line
STEP_CHECK_LEVEL_DBM = -35.0
STEP_CHECK_AT = {"tran_step": 20e-12}

WAVE_FILE = "two_tone_wave.txt"
WAVE_COLUMNS = ["time", "v(load)", "v(emf)"]
EMF_PURITY = 1e-3  # anything else in the EMF above this share of a tone means the deck's tones or window differ
EMF_BALANCE_DB = 0.01
TWO_TONE_FIGURES = ("pin_dbm", "fundamental_dbm", "im3_dbm", "iip3_dbm", "settled_db")


class LinearityError(ValueError):
    pass


# POWER AND INTERCEPT
def _dbm(watts):
    if not (math.isfinite(watts) and watts > 0):
        raise LinearityError(f"a power of {watts!r} W has no level in dBm")
    return 10.0 * math.log10(watts / 1e-3)


def available_dbm(emf_amplitude, resistance=LOAD_OHM):
    """Available power of a sine of peak `emf_amplitude` behind `resistance`."""
    return _dbm(abs(emf_amplitude) ** 2 / (8.0 * resistance))


def power_dbm(amplitude, resistance=LOAD_OHM):
    """Power of a sine of peak `amplitude` across `resistance`."""
    return _dbm(abs(amplitude) ** 2 / (2.0 * resistance))


@dataclasses.dataclass(frozen=True)
class Level:
    pin_dbm: float  # available, per tone
    fundamental_dbm: float  # mean of the two tones into the load
    im3_dbm: float  # mean of 2f1-f2 and 2f2-f1 into the load

    @classmethod
    def from_tones(cls, pin_dbm, tones, resistance=LOAD_OHM):
        fundamental = np.mean([power_dbm(tones.low, resistance), power_dbm(tones.high, resistance)])
        im3 = np.mean([power_dbm(tones.im3_low, resistance), power_dbm(tones.im3_high, resistance)])
        return cls(float(pin_dbm), float(fundamental), float(im3))

    @property
    def iip3_dbm(self):
        return self.pin_dbm + (self.fundamental_dbm - self.im3_dbm) / 2.0


def im3_slope(first, second):
    """Rise of IM3 in dB per dB of input between two levels."""
    if first.pin_dbm == second.pin_dbm:
        raise LinearityError("a slope needs two different input levels")
    return (second.im3_dbm - first.im3_dbm) / (second.pin_dbm - first.pin_dbm)


def slope_in_range(slope):
    return SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]


def transistor_iip3(levels):
    """Mean of the levels' intercepts, the fit of slopes 1 and 3 through both points."""
    if len(levels) < 2:
        raise LinearityError("an intercept needs at least two input levels")
    return float(np.mean([level.iip3_dbm for level in levels]))


# WAVEFORMS
def read_waveforms(path):
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != WAVE_COLUMNS:
        raise LinearityError(f"{path} does not start with the columns {' '.join(WAVE_COLUMNS)}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise LinearityError(f"{path} holds a line that is not numbers: {error}") from None
    if table.shape[1] != len(WAVE_COLUMNS):
        raise LinearityError(f"{path} has {table.shape[1]} columns, not {len(WAVE_COLUMNS)}")
    return table.T


def emf_amplitude(time, emf, start=None):
    """Peak EMF of one tone, after checking that the EMF holds the two equal tones and nothing else."""
    window = spectrum.measure_window(time, emf, WINDOW_S, 2 * TONE_HIGH_HZ - TONE_LOW_HZ, start)
    tones = np.abs([window.line(TONE_LOW_HZ), window.line(TONE_HIGH_HZ)])
    rest = np.abs(window.lines)
    rest[[round(TONE_LOW_HZ * WINDOW_S), round(TONE_HIGH_HZ * WINDOW_S)]] = 0.0
    if tones.min() == 0 or rest.max() > EMF_PURITY * tones.min():
        raise LinearityError(f"the source EMF is not two clean tones at {TONE_LOW_HZ / 1e9:g} and "
                             f"{TONE_HIGH_HZ / 1e9:g} GHz over the {WINDOW_S * 1e9:g} ns window")
    if abs(20 * math.log10(tones[1] / tones[0])) > EMF_BALANCE_DB:
        raise LinearityError("the two tones of the source EMF are not equal")
    return float(tones.mean())


@dataclasses.dataclass(frozen=True)
class Measurement:
    level: Level
    tones: spectrum.TwoTone

    @property
    def settled_db(self):
        """Weaker IM3 product over the largest line that only a drift can make."""
        weaker = min(abs(self.tones.im3_low), abs(self.tones.im3_high))
        if self.tones.drift == 0:
            return math.inf
        return power_dbm(weaker) - power_dbm(self.tones.drift)


def measure_level(time, output, emf, start=None):
    """The level's figures and the lines of the output over one window, the last by default."""
    pin_dbm = available_dbm(emf_amplitude(time, emf, start))
    tones = spectrum.measure_two_tone(time, output, TONE_LOW_HZ, TONE_HIGH_HZ, WINDOW_S, start)
    return Measurement(Level.from_tones(pin_dbm, tones), tones)


# RUNS
@dataclasses.dataclass
class Run:
    name: str
    command: list
    started: str
    seconds: float
    returncode: int
    values: dict
    error: str | None = None
    reused: bool = False

    @property
    def passed(self):
        return self.error is None


def utc_now():
    return datetime.datetime.now(datetime.timezone.utc)


def stamp(moment):
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def only(paths, what):
    paths = sorted(paths)
    if len(paths) != 1:
        raise LinearityError(f"expected one {what}, found {len(paths)}")
    return paths[0]


def read_figures(path, names):
    try:
        return parse_values(path.read_text(), names)
    except SpiceError as error:
        raise LinearityError(f"{path}: {error}") from None


def read_trim(folder, returncode):
    # signoff sim exits non-zero when a row misses, but the code printed is still the one picked
    log = only(folder.glob("spec/trim/*/command.log"), "trim log")
    code = read_figures(log, ["code"])["code"]
    if code != int(code):
        raise LinearityError(f"the trim bench printed code = {code}, not a whole code")
    return {"code": int(code)}


def read_two_tone(folder, returncode):
    if returncode != 0:
        raise LinearityError(f"signoff sim exited with {returncode}")
    log = only(folder.glob("spec/two_tone/*/post.log"), "two-tone post log")
    return read_figures(log, TWO_TONE_FIGURES)


def read_model(folder, returncode):
    log = only(folder.glob("spec/model/*/command.log"), "model log")
    values = read_figures(log, ["iip3_dbm", "code"])
    if values["code"] != int(values["code"]):
        raise LinearityError(f"the model bench printed code = {values['code']}, not a whole code")
    return {"iip3_dbm": values["iip3_dbm"], "code": int(values["code"])}


def require_model_bench(root=ROOT):
    config = tomllib.loads((root / SIGNOFF_CONFIG).read_text())
    benches = {bench.get("name") for bench in config.get("bench", [])}
    if "model" not in benches or not (root / MODEL_SCRIPT).exists():
        raise LinearityError(f"the model bench is missing ({MODEL_SCRIPT} and a bench named model in "
                             f"{SIGNOFF_CONFIG}), so the model's IIP3 cannot be read; "
                             "--transistor-only writes the transistor figures alone")


class Runner:
    def __init__(self, reuse, parallel=PARALLEL_RUNS):
        self.reuse = reuse
        self.slots = threading.Semaphore(parallel)
        (OUTPUT / "runs").mkdir(parents=True, exist_ok=True)
        (OUTPUT / "logs").mkdir(parents=True, exist_ok=True)

    def run(self, name, arguments, read):
        record = OUTPUT / "runs" / f"{name}.json"
        if self.reuse and record.exists():
            earlier = Run(**json.loads(record.read_text()) | {"reused": True})
            if earlier.passed:
                print(f"{name}: reused the run of {earlier.started}", flush=True)
                return earlier

        folder = OUTPUT / name
        command = ["signoff", "sim", *arguments, "--out", str(folder.relative_to(ROOT)), "-j", "1"]
        environment = os.environ | {"PATH": f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}"}
        with self.slots:
            started = utc_now()
            clock = time.monotonic()
            print(f"{name}: started {stamp(started)}", flush=True)
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
            seconds = time.monotonic() - clock
        (OUTPUT / "logs" / f"{name}.log").write_text(done.stdout + done.stderr)

        try:
            values, error = read(folder, done.returncode), None
        except (OSError, ValueError) as failure:
            values, error = {}, f"{failure} (see build/linearity/logs/{name}.log)"
        result = Run(name, command, started.isoformat(timespec="seconds"), round(seconds, 1),
                     done.returncode, values, error)
        record.write_text(json.dumps(dataclasses.asdict(result), indent=1) + "\n")
        print(f"{name}: {'done' if result.passed else 'FAILED'} after {seconds / 60:.1f} min"
              + (f": {error}" if error else ""), flush=True)
        return result


def level_name(level_dbm):
    return f"m{-level_dbm:g}" if level_dbm < 0 else f"{level_dbm:g}"


def corner_runs(runner, corner, transistor_only, step_check):
    """The corner's runs in order: model, trim, each level, and the step check where asked."""
    runs = {}
    if not transistor_only:
        runs["model"] = runner.run(f"model_{corner}", [SIGNOFF_CONFIG, "model", "--corner", corner,
                                                       "--samples", "0"], read_model)
    runs["trim"] = runner.run(f"trim_{corner}", [SIGNOFF_CONFIG, "trim", "--corner", corner, "--samples", "0"],
                              read_trim)
    if not runs["trim"].passed:
        return runs

    code = runs["trim"].values["code"]
    for level in LEVELS_DBM:
        runs[level] = runner.run(f"two_tone_{corner}_{level_name(level)}",
                                 [LINEARITY_CONFIG, "two_tone", "--corner", corner,
                                  "--at", f"code={code}", "--at", f"pin_dbm={level:g}"], read_two_tone)
    if step_check:
        at = [f"{name}={value:g}" for name, value in STEP_CHECK_AT.items()]
        runs["step"] = runner.run(f"step_check_{corner}",
                                  [LINEARITY_CONFIG, "two_tone", "--corner", corner, "--at", f"code={code}",
                                   "--at", f"pin_dbm={STEP_CHECK_LEVEL_DBM:g}",
                                   *[part for item in at for part in ("--at", item)]], read_two_tone)
    return runs


# RESULTS
@dataclasses.dataclass
class CornerResult:
    corner: str
    code: int | None = None
    levels: dict = dataclasses.field(default_factory=dict)
    settled_db: dict = dataclasses.field(default_factory=dict)
    model_code: int | None = None
    model_iip3_dbm: float | None = None

    @property
    def complete(self):
        return self.code is not None and all(level in self.levels for level in LEVELS_DBM)

    @property
    def slope(self):
        return im3_slope(self.levels[LEVELS_DBM[0]], self.levels[LEVELS_DBM[1]]) if self.complete else None

    @property
    def iip3_dbm(self):
        return transistor_iip3([self.levels[level] for level in LEVELS_DBM]) if self.complete else None

    @property
    def difference_db(self):
        if self.iip3_dbm is None or self.model_iip3_dbm is None:
            return None
        return self.iip3_dbm - self.model_iip3_dbm


def collect(corner, runs):
    result = CornerResult(corner)
    if runs["trim"].passed:
        result.code = runs["trim"].values["code"]
    for level in LEVELS_DBM:
        if level in runs and runs[level].passed:
            values = runs[level].values
            result.levels[level] = Level(values["pin_dbm"], values["fundamental_dbm"], values["im3_dbm"])
            result.settled_db[level] = values["settled_db"]
    if "model" in runs and runs["model"].passed:
        result.model_code = runs["model"].values["code"]
        result.model_iip3_dbm = runs["model"].values["iip3_dbm"]
    return result


def step_check(runs):
    """The figures at the deck's step and at the check's step, both at STEP_CHECK_LEVEL_DBM."""
    normal, fine = runs.get(STEP_CHECK_LEVEL_DBM), runs.get("step")
    if not (normal and normal.passed and fine and fine.passed):
        return None
    return [("40 ps", normal.values), (f"{STEP_CHECK_AT['tran_step'] * 1e12:g} ps", fine.values)]


# RECORDS
def write_two_tone_csv(results, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "pin_dbm", "fundamental_dbm", "im3_dbm"])
        for result in results:
            for level in LEVELS_DBM:
                if level in result.levels:
                    figures = result.levels[level]
                    writer.writerow([result.corner, result.code, f"{figures.pin_dbm:.2f}",
                                     f"{figures.fundamental_dbm:.3f}", f"{figures.im3_dbm:.3f}"])


def write_model_csv(results, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "iip3_dbm"])
        for result in results:
            if result.model_iip3_dbm is not None:
                writer.writerow([result.corner, result.model_code, f"{result.model_iip3_dbm:.3f}"])


def every_run(runs):
    return [run for corner in runs.values() for run in corner.values()]


def number(value, digits=2):
    return "n/a" if value is None else f"{value:.{digits}f}"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def write_doc(path, results, runs, started, finished, command, transistor_only, check):
    lines = ["Two-tone linearity", "==================", "",
             "The specification's IIP3 row is judged from the model. Beside it we record the intercept of",
             "the transistors themselves. The whole macro (extracted lna_core, ladder, coils, pads and",
             "bond wires of benches/fixture.inc) is started from zero supplies and driven by two equal",
             f"tones at {TONE_LOW_HZ / 1e9:g} and {TONE_HIGH_HZ / 1e9:g} GHz from a 50 ohm source, at the "
             "code that the trim bench picks",
             "on each corner's nominal part. The output is read across the fixture's 50 ohm load over the",
             f"last {WINDOW_S * 1e9:g} ns of benches/two_tone.sp, a window that holds whole cycles of both "
             "tones and of both",
             "third-order products, so each line is read at its exact bin.", "",
             f"This file is generated by omega_lna/linearity.py, here by ``{command}``, which started "
             f"{stamp(started)}",
             f"and ended {stamp(finished)}. Its records are build/linearity/two_tone.csv"
             + ("." if transistor_only else " and build/linearity/model.csv."), ""]
    if any(run.reused for run in every_run(runs)):
        lines += ["Runs marked reused in the table of runs were made by an earlier invocation and read",
                  "back from build/linearity/runs.", ""]
    if transistor_only:
        lines += ["**Transistor figures only.** This run was made with ``--transistor-only``, so the model's",
                  "IIP3 was not read and the model columns are empty.", ""]

    lines += ["Method", "------", "",
              "- Pin is the available power of one tone from the 50 ohm source, set from the EMF",
              "  amplitude sqrt(8 * 50 ohm * Pin) and read back from the EMF's spectrum.",
              "- The fundamental is the mean in dB of the two tones' output powers, and IM3 the mean in dB",
              "  of the 2f1-f2 and 2f2-f1 products, each into 50 ohm.",
              "- Each level gives IIP3 = Pin + (Pfund - Pim3) / 2. The transistors' IIP3 is the mean of",
              "  the two levels' figures.",
              f"- The IM3 slope between the levels must lie from {SLOPE_RANGE[0]:g} to {SLOPE_RANGE[1]:g} dB/dB "
              "for the intercept to hold.",
              "- In steady state every output line near the tones lies a whole multiple of the 10 MHz",
              "  spacing from f1. The lines halfway between hold only what is still settling, and the",
              f"  weaker IM3 product must stand at least {SETTLED_DB:g} dB above the largest of them, or the "
              "level fails.", ""]

    lines += ["Levels", "------", ""]
    rows = []
    for result in results:
        for level in LEVELS_DBM:
            figures = result.levels.get(level)
            if figures is None:
                rows.append([result.corner, number(result.code, 0) if result.code is not None else "n/a",
                             f"{level:.2f}", "failed", "failed", "failed", "failed"])
            else:
                rows.append([result.corner, str(result.code), f"{figures.pin_dbm:.2f}",
                             f"{figures.fundamental_dbm:.2f}", f"{figures.im3_dbm:.2f}",
                             f"{result.settled_db[level]:.1f}", f"{figures.iip3_dbm:.2f}"])
    lines += table(["corner", "code", "Pin (dBm)", "fundamental (dBm)", "IM3 (dBm)", "IM3 over drift (dB)",
                    "IIP3 (dBm)"], rows)

    lines += ["Intercepts", "----------", ""]
    rows = []
    for result in results:
        slope = result.slope
        slope_text = "n/a" if slope is None else f"{slope:.2f}" + ("" if slope_in_range(slope) else " (outside)")
        model_code = "not run" if transistor_only else number(result.model_code, 0) if result.model_code is not None else "failed"
        model_iip3 = "not run" if transistor_only else number(result.model_iip3_dbm)
        rows.append([result.corner, number(result.code, 0) if result.code is not None else "failed", slope_text,
                     number(result.iip3_dbm), model_code, model_iip3, number(result.difference_db)])
    lines += table(["corner", "code", "IM3 slope (dB/dB)", "transistors (dBm)", "model code", "model (dBm)",
                    "transistors less model (dB)"], rows)

    outside = [result.corner for result in results if result.slope is not None and not slope_in_range(result.slope)]
    if outside:
        lines += [f"The IM3 slope lies outside {SLOPE_RANGE[0]:g} to {SLOPE_RANGE[1]:g} dB/dB at "
                  f"{', '.join(outside)}, so the intercept there is not a third-order one.", ""]
    if transistor_only:
        lines += ["The model was not run, so no corner has been compared with it.", ""]
    else:
        apart = [result.corner for result in results
                 if result.difference_db is not None and abs(result.difference_db) > AGREEMENT_DB]
        unjudged = [result.corner for result in results if result.difference_db is None]
        if apart:
            lines += [f"The transistors and the model differ by more than {AGREEMENT_DB:g} dB at "
                      f"{', '.join(apart)}.", ""]
        else:
            lines += [f"No corner that has both figures differs by more than {AGREEMENT_DB:g} dB.", ""]
        if unjudged:
            lines += [f"No comparison could be made at {', '.join(unjudged)}, where a run failed.", ""]
        mismatched = [result.corner for result in results if result.code is not None
                      and result.model_code is not None and result.code != result.model_code]
        if mismatched:
            lines += [f"The model's code differs from the trim bench's at {', '.join(mismatched)}.", ""]

    lines += ["Time step", "---------", ""]
    if check is None:
        lines += ["The step check was not part of this run.", ""]
    else:
        corner, rows = check
        lines += [f"At {corner}, {STEP_CHECK_LEVEL_DBM:g} dBm, the deck's step was checked against half of it "
                  "over the same window.", ""]
        lines += table(["largest step", "fundamental (dBm)", "IM3 (dBm)", "IM3 over drift (dB)", "IIP3 (dBm)"],
                       [[step, f"{values['fundamental_dbm']:.3f}", f"{values['im3_dbm']:.3f}",
                         f"{values['settled_db']:.1f}", f"{values['iip3_dbm']:.3f}"] for step, values in rows])
        shift = rows[1][1]["iip3_dbm"] - rows[0][1]["iip3_dbm"]
        lines += [f"Halving the step moves IIP3 by {shift:+.3f} dB.", ""]

    lines += ["Runs", "----", "",
              f"Every run is one ``signoff sim`` on one core, {PARALLEL_RUNS} at a time, with its output "
              "under build/linearity/NAME.", ""]
    rows = [[run.name, stamp(datetime.datetime.fromisoformat(run.started)), f"{run.seconds / 60:.1f}",
             ("passed" if run.passed else "failed") + (", reused" if run.reused else "")] for run in every_run(runs)]
    lines += table(["run", "started", "minutes", "result"], rows)

    failures = [(run.name, run.error) for run in every_run(runs) if not run.passed]
    skipped = [result.corner for result in results if result.code is None]
    lines += ["Failures", "--------", ""]
    if not failures:
        lines += ["Every run finished and was read.", ""]
    for name, error in failures:
        lines += [f"- {name}: {error}"]
    for corner in skipped:
        lines += [f"- {corner}: no two-tone run was made, because the trim run gave no code."]
    if failures or skipped:
        lines.append("")
    path.write_text("\n".join(lines).rstrip("\n") + "\n")


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="two-tone IIP3 of the macro on transistors beside the model's")
    parser.add_argument("--transistor-only", action="store_true",
                        help="leave the model out and write the transistor columns alone")
    parser.add_argument("--step-check", action="store_true",
                        help=f"also run the first corner at half the step, at {STEP_CHECK_LEVEL_DBM:g} dBm")
    parser.add_argument("--reuse", action="store_true", help="keep runs that passed before instead of running them again")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--command", help="the command named in the doc, when it is not this one")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    if not set(corners) <= set(CORNERS):
        raise LinearityError(f"unknown corner in {args.corners}; the corners are {', '.join(CORNERS)}")
    if not args.transistor_only:
        require_model_bench()

    started = utc_now()
    runner = Runner(args.reuse)
    runs = {}
    threads = []
    for corner in corners:
        def work(corner=corner):
            runs[corner] = corner_runs(runner, corner, args.transistor_only, args.step_check and corner == corners[0])
        threads.append(threading.Thread(target=work))
        threads[-1].start()
    for thread in threads:
        thread.join()
    runs = {corner: runs[corner] for corner in corners}
    finished = utc_now()

    results = [collect(corner, runs[corner]) for corner in corners]
    check = step_check(runs[corners[0]]) if args.step_check else None
    if args.step_check and check is None:
        print("step check: no figures, a run failed", file=sys.stderr)

    OUTPUT.mkdir(parents=True, exist_ok=True)
    write_two_tone_csv(results, OUTPUT / "two_tone.csv")
    if not args.transistor_only:
        write_model_csv(results, OUTPUT / "model.csv")
    arguments = argv if argv is not None else sys.argv[1:]
    command = (args.command or "").strip() or " ".join(["python -m omega_lna.linearity", *arguments])
    write_doc(DOC, results, runs, started, finished, command, args.transistor_only,
              (corners[0], check) if check else None)

    status = 0
    for result in results:
        slope = result.slope
        print(f"{result.corner}: code {result.code}, slope {number(slope)} dB/dB, "
              f"transistors {number(result.iip3_dbm)} dBm"
              + ("" if args.transistor_only else f", model {number(result.model_iip3_dbm)} dBm"))
        if not result.complete or (slope is not None and not slope_in_range(slope)):
            status = 1
    failed = [run.name for run in every_run(runs) if not run.passed]
    if failed:
        print(f"failed runs: {', '.join(failed)}", file=sys.stderr)
        status = 1
    if args.step_check and check is None:
        status = 1
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        sys.exit(f"linearity: {error}")

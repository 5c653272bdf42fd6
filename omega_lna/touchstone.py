import argparse
import cmath
import math
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/lna.limits.toml"
CODES = range(16)

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
RUN_FOLDER = re.compile(r"^(?P<corner>.+)_code_(?P<code>\d+)(?:\.0+)?$")
LOGGED_S21 = re.compile(r"^\s*s21_db\s*=\s*(\S+)", re.MULTILINE)
AGREEMENT_DB = 0.001  # both round to seven digits


class TouchstoneError(ValueError):
    pass


@dataclass
class TwoPort:
    frequency_hz: list
    s11: list
    s21: list
    s12: list
    s22: list
    z0: float

    def s21_db_at(self, frequency_hz):
        # Linear in dB between sweep points, as ngspice's meas find does
        return interpolate(self.frequency_hz, [db(value) for value in self.s21], frequency_hz)


def db(value):
    return 20 * math.log10(abs(value)) if value else -math.inf


def interpolate(axis, values, point):
    if not axis[0] <= point <= axis[-1]:
        raise TouchstoneError(f"{point:g} Hz lies outside the sweep, {axis[0]:g} to {axis[-1]:g} Hz")
    for index in range(1, len(axis)):
        if point <= axis[index]:
            share = (point - axis[index - 1]) / (axis[index] - axis[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


# READER
def complex_value(form, first, second):
    if form == "ri":
        return complex(first, second)
    if form == "ma":
        return cmath.rect(first, math.radians(second))
    return cmath.rect(10 ** (first / 20), math.radians(second))


def read_options(line):
    words = line[1:].lower().split()
    unit, form, z0 = "ghz", "ma", 50.0
    index = 0
    while index < len(words):
        word = words[index]
        if word in UNITS:
            unit = word
        elif word in ("ri", "ma", "db"):
            form = word
        elif word == "r" and index + 1 < len(words):
            z0 = float(words[index + 1])
            index += 1
        elif word != "s":
            raise TouchstoneError(f"option line {line.strip()!r} holds {word!r}, not S-parameters")
        index += 1
    return UNITS[unit], form, z0


def parse(text, name="Touchstone file"):
    options = None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if options is not None:
                raise TouchstoneError(f"{name}: a second option line at line {number}")
            options = read_options(line)
            continue
        if options is None:
            raise TouchstoneError(f"{name}: data at line {number} comes before the option line")
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise TouchstoneError(f"{name}: line {number} is not numbers: {line!r}") from None
        if len(values) != 9 or not all(math.isfinite(value) for value in values):
            raise TouchstoneError(f"{name}: line {number} holds {len(values)} values, not 9 finite ones")
        rows.append(values)

    if options is None:
        raise TouchstoneError(f"{name}: no option line")
    if len(rows) < 2:
        raise TouchstoneError(f"{name}: {len(rows)} frequency points")
    scale, form, z0 = options
    frequencies = [row[0] * scale for row in rows]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise TouchstoneError(f"{name}: frequencies do not rise")
    pairs = [[complex_value(form, row[column], row[column + 1]) for row in rows] for column in (1, 3, 5, 7)]
    return TwoPort(frequencies, *pairs, z0=z0)


def read(path):
    path = Path(path)
    if not path.exists():
        raise TouchstoneError(f"{path} is missing")
    return parse(path.read_text(), str(path))


# COLLECTION
def corner_names(limits=LIMITS):
    return [corner["name"] for corner in tomllib.loads(Path(limits).read_text())["corner"]]


def logged_s21_db(folder):
    log = folder / "run.log"
    found = LOGGED_S21.findall(log.read_text()) if log.exists() else []
    if len(found) != 1:
        raise TouchstoneError(f"{log} gives s21_db {len(found)} times")
    return float(found[0])


def sparam_runs(run_dir):
    runs = {}
    for folder in sorted(Path(run_dir).glob("spec/sparam/*")):
        match = RUN_FOLDER.match(folder.name)
        if folder.is_dir() and match:
            key = (match.group("corner"), int(match.group("code")))
            if key in runs:
                raise TouchstoneError(f"two sparam runs at {key[0]}, code {key[1]}: {runs[key]} and {folder}")
            runs[key] = folder
    return runs


def check_run(folder):
    two_port = read(folder / "sparam.s2p")
    # A file that disagrees with the bench's own S21 comes from another run
    logged = logged_s21_db(folder)
    recorded = two_port.s21_db_at(1.6e9)
    if abs(recorded - logged) > AGREEMENT_DB:
        raise TouchstoneError(f"{folder}: S21 at 1.6 GHz reads {recorded:.4f} dB in sparam.s2p "
                              f"and {logged:.4f} dB in run.log")
    return two_port


def collect(run_dir, output, corners, codes=CODES):
    runs = sparam_runs(run_dir)
    wanted = [(corner, code) for corner in corners for code in codes]
    missing = [f"{corner} code {code}" for corner, code in wanted if (corner, code) not in runs]
    if missing:
        raise TouchstoneError(f"no sparam run in {run_dir} for " + ", ".join(missing))
    for corner, code in wanted:
        check_run(runs[(corner, code)])

    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    for stale in output.glob("*.s2p"):
        stale.unlink()
    written = []
    for corner, code in wanted:
        target = output / f"{corner}_code_{code}.s2p"
        shutil.copyfile(runs[(corner, code)] / "sparam.s2p", target)
        written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m omega_lna.touchstone")
    parser.add_argument("run_dir", type=Path, help="signoff output folder of the sparam runs")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        written = collect(args.run_dir, args.output, corner_names())
    except (OSError, ValueError) as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1
    print(f"{len(written)} Touchstone files in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

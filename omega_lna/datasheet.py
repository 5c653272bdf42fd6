import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from omega_lna import touchstone
from omega_lna.spice import SpiceError, parse_number, parse_values

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lna.toml"
MAX_PNG_BYTES = 200_000

BAND_HZ = (0.8e9, 2.4e9)
READ_HZ = 1.6e9
CODES = range(16)
TRIM_FIGURES = ("code", "s21_db", "in_window", "nf_max_db", "s21_ripple_db", "s21_trim_db", "s21_drift_db")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TWO_TONE_HEADER = ["corner", "code", "pin_dbm", "fundamental_dbm", "im3_dbm"]
MODEL_HEADER = ["corner", "code", "iip3_dbm"]
NOT_IN_RUN = "not in this run"

COLOURS = {"typ": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple", "fast_cold": "tab:green"}


class RecordError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    title: str
    file: str
    rows: tuple


FIGURES = (
    Figure("sparameters", "S-parameters", "datasheet_sparameters.png", ("s11", "stability", "stability_mu")),
    Figure("noise_figure", "Noise figure", "datasheet_noise_figure.png", ("noise_figure", "noise_figure_typical")),
    Figure("trim", "Gain and trim", "datasheet_trim.png",
           ("s21", "trim_yield", "flatness", "trim_drift", "model_agreement")),
    Figure("linearity", "Linearity", "datasheet_linearity.png", ("iip3",)),
)
OTHER_ROWS = ("power", "m5_vds")
MODEL_ROWS = ("iip3", "model_agreement")

LABELS = {
    "s11": "S11, 0.8 to 2.4 GHz, highest, every code",
    "stability": "Rollett K, 0.1 to 10 GHz, lowest, every code",
    "stability_mu": "mu, 0.1 to 10 GHz, lowest, every code",
    "noise_figure": "Noise figure, 0.8 to 2.4 GHz, highest, trimmed code",
    "noise_figure_typical": "Noise figure at typ (stretch)",
    "s21": "S21 at 1.6 GHz after trim",
    "trim_yield": "Trim yield, 20 mismatch samples",
    "flatness": "S21 flatness, 0.8 to 2.4 GHz, trimmed code (stretch)",
    "trim_drift": "Drift of the frozen code from 27 C and 1.20 V",
    "model_agreement": "Model against transistors, S21 at 1.6 GHz",
    "iip3": "IIP3 at 1.6 GHz, trimmed code",
    "power": "Core power without the test buffer",
    "m5_vds": "Lowest Vds of M5 with the tone on",
}


# RUN FOLDER
@dataclass
class Value:
    corner: str
    code: int | None
    value: float
    unit: str
    netlist: str


@dataclass
class Run:
    folder: Path
    command: str
    started: datetime
    finished: datetime
    time_source: str
    values: dict
    trimmed: dict = field(default_factory=dict)
    nominal: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)

    def span(self):
        end = "%H:%M" if self.finished.date() == self.started.date() else "%Y-%m-%d %H:%M"
        return f"{self.started:%Y-%m-%d %H:%M} to {self.finished.strftime(end)} UTC"

    def describe(self):
        return f"{self.command} in {self.folder}, {self.span()}"


def utc(timestamp):
    return datetime.fromtimestamp(timestamp, tz=timezone.utc)


def parse_where(where):
    match = re.match(r"^([A-Za-z][\w]*)", where)
    if not match:
        raise RecordError(f"values.csv names no corner in {where!r}")
    code = re.search(r"\bcode=(\d+)(?:\.0+)?(?=\s|,|$)", where)
    return match.group(1), int(code.group(1)) if code else None


def read_values(path):
    if not path.exists():
        raise RecordError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise RecordError(f"{path} starts with {header}, not {VALUES_HEADER}")
        values = {}
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(VALUES_HEADER):
                raise RecordError(f"{path} line {number} holds {len(fields)} fields")
            row, where, text, unit, netlist = fields
            try:
                value = parse_number(f"{row} at {where}", text)
            except SpiceError as error:
                raise RecordError(f"{path} line {number}: {error}") from None
            corner, code = parse_where(where)
            values.setdefault(row, []).append(Value(corner, code, value, unit, netlist))
    return values


def run_command(folder):
    # signoff keeps no command line; report.json is written by signoff run alone
    report = folder / "report.json"
    if report.exists():
        try:
            fields = json.loads(report.read_text())
        except json.JSONDecodeError as error:
            raise RecordError(f"{report} is not JSON: {error}") from None
        name = fields.get("name")
        if not name:
            raise RecordError(f"{report} names no configuration")
        command = (f"``signoff run signoff/{name}.toml`` (report.json: signoff "
                   f"{fields.get('version', '?')}, verdict {fields.get('verdict', '?')})")
        return command, report
    benches = sorted(path.name for path in (folder / "spec").iterdir() if path.is_dir())
    return f"``signoff sim {CONFIG} {' '.join(benches)}`` (no report.json in the folder)", folder / "spec/values.csv"


def read_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"run folder {folder} is missing")
    values = read_values(folder / "spec/values.csv")
    command, last = run_command(folder)
    commands = list((folder / "spec").glob("*/*/*.cmd"))
    if not commands:
        raise RecordError(f"{folder}/spec holds no bench command files")
    started = utc(min(path.stat().st_mtime for path in commands))
    finished = utc(last.stat().st_mtime)
    time_source = (f"file times of the first bench command file and of "
                   f"{last.relative_to(folder)}")
    return Run(folder, command, started, finished, time_source, values)


def trim_figures(folder):
    log = folder / "command.log"
    if not log.exists():
        raise RecordError(f"{log} is missing")
    try:
        return parse_values(log.read_text(), TRIM_FIGURES)
    except SpiceError as error:
        raise RecordError(f"{log}: {error}") from None


def read_trim_runs(run, corners, samples):
    trim_dir = run.folder / "spec/trim"
    for corner in corners:
        figures = trim_figures(trim_dir / corner)
        code = figures["code"]
        if code != int(code) or int(code) not in CODES:
            raise RecordError(f"{trim_dir / corner}: trimmed code {code:g} is not a code")
        run.nominal[corner] = figures
        run.trimmed[corner] = int(code)
        found = sorted(trim_dir.glob(f"{corner}_sample_*"))
        if len(found) != samples:
            raise RecordError(f"{trim_dir} holds {len(found)} mismatch samples of {corner}, not {samples}")
        run.samples[corner] = [trim_figures(folder) for folder in found]


def read_band_record(folder, code):
    path = folder / "band_record.csv"
    if not path.exists():
        raise RecordError(f"{path} is missing")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["code", "frequency_hz", "s21_db", "nf_db"]:
            raise RecordError(f"{path} starts with {reader.fieldnames}")
        for record in reader:
            try:
                rows.append((int(record["code"]), float(record["frequency_hz"]),
                             float(record["s21_db"]), float(record["nf_db"])))
            except (TypeError, ValueError):
                raise RecordError(f"{path} holds a garbled row: {record}") from None
    chosen = [row for row in rows if row[0] == code] if code is not None else rows
    if not chosen:
        raise RecordError(f"{path} holds no row for code {code}")
    return chosen


# LINEARITY RECORDS
def read_csv(path, header):
    if not path.exists():
        raise RecordError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        first = next(reader, None)
        if first != header:
            raise RecordError(f"{path} starts with {first}, not {header}")
        rows = []
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(header):
                raise RecordError(f"{path} line {number} holds {len(fields)} fields, not {len(header)}")
            try:
                numbers = [float(text) for text in fields[1:]]
            except ValueError:
                raise RecordError(f"{path} line {number} is not numbers: {fields}") from None
            if not all(math.isfinite(number) for number in numbers):
                raise RecordError(f"{path} line {number} is not finite: {fields}")
            rows.append((fields[0], *numbers))
    if not rows:
        raise RecordError(f"{path} holds no rows")
    return rows


def read_linearity(folder, corners):
    folder = Path(folder)
    tones = {}
    for corner, code, pin, fundamental, im3 in read_csv(folder / "two_tone.csv", TWO_TONE_HEADER):
        entry = tones.setdefault(corner, {"code": code, "levels": {}})
        if entry["code"] != code:
            raise RecordError(f"two_tone.csv gives {corner} at codes {entry['code']:g} and {code:g}")
        if pin in entry["levels"]:
            raise RecordError(f"two_tone.csv gives {corner} at {pin:g} dBm twice")
        entry["levels"][pin] = (fundamental, im3)

    models = {}
    for corner, code, iip3 in read_csv(folder / "model.csv", MODEL_HEADER):
        if corner in models:
            raise RecordError(f"model.csv gives {corner} twice")
        models[corner] = (code, iip3)

    for corner in corners:
        if corner not in tones:
            raise RecordError(f"two_tone.csv holds no {corner} row")
        if len(tones[corner]["levels"]) < 2:
            raise RecordError(f"two_tone.csv holds one input level at {corner}, so no slope")
        if corner not in models:
            raise RecordError(f"model.csv holds no {corner} row")
    return {corner: (tones[corner], models[corner]) for corner in corners}


def intercept_lines(pin_dbm, gain_db, iip3_dbm):
    # Slope 1 and slope 3 through the intercept, with the small-signal gain
    return pin_dbm + gain_db, 3 * pin_dbm - 2 * iip3_dbm + gain_db


# RESULTS TABLE
@dataclass
class RowResult:
    name: str
    label: str
    limit: str
    unit: str
    typical: float | None = None
    minimum: float | None = None
    maximum: float | None = None
    span: str = ""
    source: str = ""
    absent: bool = False


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "none"
    return text + (" (stretch)" if spec.get("stretch") else "")


def netlist_source(run, netlist):
    if netlist == "schematic":
        return "schematic"
    if netlist != "configured":
        raise RecordError(f"values.csv names an unknown netlist kind {netlist!r}")
    netlists = sorted((run.folder / "netlists").glob("*.spice"))
    if not netlists:
        raise RecordError(f"{run.folder}/netlists holds no netlist, so the source is unknown")
    extracted = ["extracted" in path.read_text().split("\n", 1)[0].lower() for path in netlists]
    return "extracted layout" if all(extracted) else "schematic"


def expected_count(spec, corners):
    count = len(spec.get("corners", corners))
    for values in spec.get("at", {}).values():
        count *= len(values) if isinstance(values, list) else 1
    return count


def row_result(run, spec, corners):
    name = spec["name"]
    bench, figure = spec["figure"].split(".", 1)
    result = RowResult(name, LABELS.get(name, spec.get("about", name)), limit_text(spec), spec.get("unit", ""))
    entries = run.values.get(name, [])
    if not entries and name in MODEL_ROWS:
        result.absent = True
        result.source = "model"
        return result

    row_corners = spec.get("corners", corners)
    wanted = expected_count(spec, corners)
    if len(entries) != wanted:
        raise RecordError(f"values.csv holds {len(entries)} values of row {name}, not {wanted}")
    if {entry.corner for entry in entries} != set(row_corners):
        raise RecordError(f"values.csv gives row {name} at {sorted({e.corner for e in entries})}, "
                          f"not {sorted(row_corners)}")

    at_codes = spec.get("at", {}).get("code")
    typical = [entry for entry in entries if entry.corner == "typ"]
    if isinstance(at_codes, list):
        typical = [entry for entry in typical if entry.code == run.trimmed["typ"]]
    if len(typical) != 1:
        raise RecordError(f"values.csv gives row {name} at typ {len(typical)} times where one is wanted")

    numbers = [entry.value for entry in entries]
    span = f"{len(row_corners)} corners" if len(row_corners) > 1 else row_corners[0]
    if isinstance(at_codes, list):
        span += f", {len(at_codes)} codes each"
    elif at_codes is not None:
        span += f", code {at_codes}"

    if bench == "trim" and "samples" not in spec:
        # Nominal parts come from values.csv, and each must match its own run's log
        for entry in entries:
            logged = run.nominal[entry.corner][figure]
            if abs(logged - entry.value) > 1e-3 * max(1.0, abs(logged)):
                raise RecordError(f"row {name} reads {entry.value:g} at {entry.corner} in values.csv "
                                  f"and {logged:g} in its trim run, so they are not one run")
            numbers += [sample[figure] for sample in run.samples[entry.corner]]
        counts = {len(run.samples[corner]) for corner in row_corners}
        span += f", nominal and {counts.pop()} samples each" if len(counts) == 1 else ", with samples"
    elif "samples" in spec:
        span += f", {spec['samples']} samples each"

    result.typical, result.minimum, result.maximum = typical[0].value, min(numbers), max(numbers)
    result.span = span
    result.unit = entries[0].unit or result.unit
    result.source = "model" if bench == "model" else netlist_source(run, entries[0].netlist)
    return result


def results(run, by_name, corners, config_name):
    names = [name for figure in FIGURES for name in figure.rows] + list(OTHER_ROWS)
    missing = [name for name in names if name not in by_name]
    if missing:
        raise RecordError(f"{config_name} holds no row named {', '.join(missing)}")
    read_trim_runs(run, corners, by_name["trim_yield"]["samples"])
    return {name: row_result(run, by_name[name], corners) for name in names}


def number(value):
    return "" if value is None else f"{value:.4g}"


def table_lines(rows):
    header = ["Row", "Limit", "Typical", "Minimum", "Maximum", "Unit", "Over", "Source"]
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 14 9 9 9 6 23 12", ""]
    body = []
    for row in rows:
        if row.absent:
            body.append([row.label, row.limit, NOT_IN_RUN, "", "", row.unit, "", row.source])
        else:
            body.append([row.label, row.limit, number(row.typical), number(row.minimum),
                         number(row.maximum), row.unit, row.span, row.source])
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines + [""]


# PLOTS
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(plt, figure, path, source):
    figure.text(0.01, 0.005, f"omega_lna.datasheet from {source}", fontsize=6, color="0.4")
    figure.savefig(path, dpi=100, metadata={"Software": "omega_lna.datasheet"})
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise RecordError(f"{path} is {size} bytes, above {MAX_PNG_BYTES}")


def sparameter_data(run, corners):
    runs = touchstone.sparam_runs(run.folder)
    data = {}
    for corner in corners:
        code = run.trimmed[corner]
        if (corner, code) not in runs:
            raise RecordError(f"{run.folder}/spec/sparam holds no run at {corner}, code {code}")
        try:
            data[corner] = touchstone.check_run(runs[(corner, code)])
        except touchstone.TouchstoneError as error:
            raise RecordError(str(error)) from None
    return data


def plot_sparameters(run, data, limits, source, path):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 6.5), sharex=True)
    for corner, two_port in data.items():
        label = f"{corner}, code {run.trimmed[corner]}"
        gigahertz = [hz / 1e9 for hz in two_port.frequency_hz]
        upper.plot(gigahertz, [touchstone.db(value) for value in two_port.s11], color=COLOURS.get(corner),
                   label=label)
        lower.plot(gigahertz, [touchstone.db(value) for value in two_port.s21], color=COLOURS.get(corner),
                   label=label)
    for axes in (upper, lower):
        axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9", zorder=0)
        axes.grid(True, which="both", color="0.85", linewidth=0.5)
        axes.set_xscale("log")
    upper.hlines(limits["s11"]["max"], BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, colors="black",
                 linestyles="dashed", label=f"limit, {limits['s11']['max']:g} dB")
    upper.set_ylabel("S11 (dB)")
    lower.set_ylabel("S21 (dB)")
    lower.set_xlabel("frequency (GHz)")
    lower.set_xlim(0.1, 10)
    upper.legend(fontsize=8, loc="lower left")
    upper.set_title(f"S11 and S21 at the trimmed code, {source}, band shaded")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    finish(plt, figure, path, f"{run.folder}, {run.span()}")


def plot_noise_figure(run, corners, limits, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(8, 4.5))
    for corner in corners:
        rows = read_band_record(run.folder / "spec/trim" / corner, run.trimmed[corner])
        axes.plot([row[1] / 1e9 for row in rows], [row[3] for row in rows], marker=".",
                  color=COLOURS.get(corner), label=f"{corner}, code {run.trimmed[corner]}")
    limit, stretch = limits["noise_figure"]["max"], limits["noise_figure_typical"]["max"]
    axes.axhline(limit, color="black", linestyle="dashed", label=f"limit, {limit:g} dB")
    axes.axhline(stretch, color="0.5", linestyle="dotted", label=f"stretch at typ, {stretch:g} dB")
    axes.set_xlim(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9)
    axes.set_ylim(0, limit + 1)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_title("Noise figure from .noise at the trimmed code, 290 K source")
    axes.grid(True, color="0.85", linewidth=0.5)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(plt, figure, path, f"{run.folder}, {run.span()}")


def gain_at_read(run, corner):
    rows = read_band_record(run.folder / "spec/trim" / corner, None)
    gains = {code: gain for code, hz, gain, _ in rows if abs(hz - READ_HZ) < 1.0}
    missing = [code for code in CODES if code not in gains]
    if missing:
        raise RecordError(f"{run.folder}/spec/trim/{corner}/band_record.csv has no 1.6 GHz row "
                          f"at codes {missing}")
    return gains


def plot_trim(run, corners, limits, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(8, 4.5))
    low, high = limits["s21"]["min"], limits["s21"]["max"]
    axes.axhspan(low, high, color="0.9", zorder=0, label=f"window, {low:g} to {high:g} dB")
    for corner in corners:
        gains = gain_at_read(run, corner)
        code = run.trimmed[corner]
        axes.plot(list(CODES), [gains[value] for value in CODES], marker="o", markersize=3,
                  color=COLOURS.get(corner), label=corner)
        axes.plot([code], [gains[code]], marker="o", markersize=9, markerfacecolor="none",
                  color=COLOURS.get(corner))
    axes.set_xticks(list(CODES))
    axes.set_xlabel("trim code")
    axes.set_ylabel("S21 at 1.6 GHz (dB)")
    axes.set_title("S21 against code at each corner, nominal part, trimmed code circled")
    axes.grid(True, color="0.85", linewidth=0.5)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(plt, figure, path, f"{run.folder}, {run.span()}")


def plot_linearity(linearity, limits, source, path):
    plt = pyplot()
    from matplotlib.lines import Line2D
    figure, axes = plt.subplots(figsize=(8, 5.5))
    handles = []
    for corner, (tones, (model_code, iip3)) in linearity.items():
        colour = COLOURS.get(corner)
        levels = sorted(tones["levels"].items())
        pins = [pin for pin, _ in levels]
        axes.plot(pins, [out[0] for _, out in levels], marker="o", markersize=3, color=colour)
        axes.plot(pins, [out[1] for _, out in levels], marker="s", markersize=3, color=colour, linestyle="dashed")
        gain = levels[0][1][0] - levels[0][0]
        sweep = [pins[0], iip3]
        fundamental, im3 = zip(*(intercept_lines(pin, gain, iip3) for pin in sweep))
        axes.plot(sweep, fundamental, color=colour, linewidth=0.7, linestyle="dotted")
        axes.plot(sweep, im3, color=colour, linewidth=0.7, linestyle="dotted")
        axes.plot([iip3], [iip3 + gain], marker="x", markersize=8, color=colour)
        handles.append(Line2D([], [], color=colour, label=f"{corner}, code {tones['code']:g}, "
                                                          f"model IIP3 {iip3:.1f} dBm at code {model_code:g}"))
    limit = limits["iip3"]["min"]
    axes.axvline(limit, color="black", linestyle="dashed", linewidth=0.8)
    handles += [Line2D([], [], color="black", marker="o", markersize=3, label="fundamental"),
                Line2D([], [], color="black", marker="s", markersize=3, linestyle="dashed", label="IM3"),
                Line2D([], [], color="black", marker="x", linestyle="dotted", linewidth=0.7,
                       label="model intercept, slopes 1 and 3"),
                Line2D([], [], color="black", linestyle="dashed", linewidth=0.8, label=f"IIP3 limit, {limit:g} dBm")]
    axes.set_xlabel("input power per tone (dBm)")
    axes.set_ylabel("output power per tone into 50 ohm (dBm)")
    axes.set_title("Two-tone fundamental and IM3 at 1.6 GHz, with the model's intercept")
    axes.grid(True, color="0.85", linewidth=0.5)
    axes.legend(handles=handles, fontsize=7, loc="lower right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(plt, figure, path, source)


# DOCUMENT
def caption(figure, run, corners, linearity_source):
    codes = ", ".join(f"{corner} {run.trimmed[corner]}" for corner in corners)
    texts = {
        "sparameters": f"S11 and S21 from the sparam bench's Touchstone files at the trimmed code of each "
                       f"corner ({codes}).",
        "noise_figure": f"Noise figure from the trim bench's band record at the trimmed code ({codes}).",
        "trim": "S21 at 1.6 GHz against code from the trim bench's band record at each corner's supply "
                "and temperature. The circled point is the code that the production trim picked.",
        "linearity": f"Two-tone fundamental and IM3 with the model's intercept, from {linearity_source}. "
                     f"The dotted lines of slope 1 and 3 run through the intercept.",
    }
    return texts[figure.name]


def document(run, rows, corners, drawn, skipped, linearity_source):
    lines = [f".. Generated by ``python -m omega_lna.datasheet`` (make datasheet) from {run.folder}.",
             "   Edit omega_lna/datasheet.py rather than this file.", ""]
    lines += [f"The tables and the figures other than linearity come from one run: {run.describe()}. "
              f"The times are the {run.time_source}. Typical is the typ corner at its trimmed code, and "
              f"minimum and maximum span the corners, codes and mismatch samples given under Over.", ""]
    for figure in FIGURES:
        lines += [figure.title, "~" * len(figure.title), ""]
        if figure.name in drawn:
            lines += [f".. figure:: {figure.file}", "   :width: 100%", "",
                      f"   {caption(figure, run, corners, linearity_source)}", ""]
        else:
            lines += [f"The figure was not drawn in this build: {skipped[figure.name]}.", ""]
        lines += table_lines([rows[name] for name in figure.rows])
    lines += ["Other rows", "~~~~~~~~~~", ""] + table_lines([rows[name] for name in OTHER_ROWS])
    return "\n".join(lines)


def read_config(path):
    # The configuration's own rows and those of the files it includes, which add up
    path = Path(path)
    config = tomllib.loads(path.read_text())
    specs, corners = list(config.get("spec", [])), list(config.get("corner", []))
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_specs, more_corners = read_config(ROOT / name)
        specs += more_specs
        corners += more_corners
    return specs, corners


def build(run_dir, linearity_dir, doc_dir, skip=(), config=ROOT / CONFIG):
    specs, corner_tables = read_config(config)
    corners = [corner["name"] for corner in corner_tables]
    by_name = {spec["name"]: spec for spec in specs}
    if len(by_name) != len(specs) or len(set(corners)) != len(corners):
        raise RecordError(f"{config} and its includes give a row or a corner twice")

    # Every record is read before anything is written, so a failed build leaves the old files
    run = read_run(run_dir)
    rows = results(run, by_name, corners, Path(config).name)
    sparameters = sparameter_data(run, corners) if "sparameters" not in skip else None
    for corner in corners:
        if "noise_figure" not in skip:
            read_band_record(run.folder / "spec/trim" / corner, run.trimmed[corner])
        if "trim" not in skip:
            gain_at_read(run, corner)
    linearity, linearity_source = None, ""
    if "linearity" not in skip:
        linearity = read_linearity(linearity_dir, corners)
        written = utc((Path(linearity_dir) / "two_tone.csv").stat().st_mtime)
        linearity_source = (f"{linearity_dir}/two_tone.csv and model.csv, written "
                            f"{written:%Y-%m-%d %H:%M} UTC (file time of two_tone.csv)")

    doc_dir = Path(doc_dir)
    doc_dir.mkdir(parents=True, exist_ok=True)
    drawers = {
        "sparameters": lambda path: plot_sparameters(run, sparameters, by_name, rows["s11"].source, path),
        "noise_figure": lambda path: plot_noise_figure(run, corners, by_name, path),
        "trim": lambda path: plot_trim(run, corners, by_name, path),
        "linearity": lambda path: plot_linearity(linearity, by_name, linearity_source, path),
    }
    drawn, skipped = [], {}
    for figure in FIGURES:
        path = doc_dir / figure.file
        if figure.name in skip:
            skipped[figure.name] = "it was left out with --skip on the command line"
            path.unlink(missing_ok=True)
            continue
        drawers[figure.name](path)
        drawn.append(figure.name)

    target = doc_dir / "datasheet_results.rst"
    target.write_text(document(run, rows, corners, drawn, skipped, linearity_source) + "\n")
    return [doc_dir / figure.file for figure in FIGURES if figure.name in drawn] + [target]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m omega_lna.datasheet")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/lna"),
                        help="output folder of one signoff run of signoff/lna.toml")
    parser.add_argument("--linearity", type=Path, default=Path("build/linearity"))
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    parser.add_argument("--skip", action="append", default=[], metavar="FIGURE",
                        choices=[figure.name for figure in FIGURES],
                        help="leave a figure out; the results file says so")
    args = parser.parse_args(argv)
    try:
        written = build(args.run, args.linearity, args.doc, skip=set(args.skip))
    except (RecordError, OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

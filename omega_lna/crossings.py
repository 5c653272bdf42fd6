import argparse
import csv
import dataclasses
import fcntl
import datetime
import hashlib
import json
import math
import os
import re
import shlex
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS_CONFIG = "verify/lna_crossings.toml"
MISMATCH_CONFIG = "verify/lna_mismatch.toml"
GDS = "build/gds/lna_core.gds"
WORK = "build/crossings"
DOCUMENT = "doc/crossings.rst"
CORES = 4
LIVE_MINUTES = 15  # a tone run takes about 1.4 minutes alone and 3 with the other runs of CI

# In the order of their runs. The two passive crossings go ahead of the typical devices at 85 C,
# since the sparam bench once found K below 1 at fast_cold_res_bcs_cap_wcs.
CROSSINGS = (
    ("fast_hot_low", "ff, 85 C, 1.08 V"),
    ("typ_cold_low", "tt, -40 C, 1.08 V"),
    ("typ_cold_high", "tt, -40 C, 1.32 V"),
    ("fast_cold_res_bcs_cap_wcs", "ff, -40 C, 1.32 V, rppd bcs, cap_cmim wcs"),
    ("slow_hot_res_bcs_cap_bcs", "ss, 85 C, 1.08 V, rppd bcs, cap_cmim bcs"),
    ("typ_hot_low", "tt, 85 C, 1.08 V"),
    ("typ_hot_high", "tt, 85 C, 1.32 V"),
)
# The tone runs only where its rows were thinnest in the earlier full set: M5's headroom at
# typ_cold_low, the gain at code 15 at slow_hot_res_bcs_cap_bcs, and the gain at code 0 at
# fast_cold_res_bcs_cap_wcs.
TONE_CROSSINGS = ("typ_cold_low", "fast_cold_res_bcs_cap_wcs", "slow_hot_res_bcs_cap_bcs")
MISMATCH_CORNERS = (
    ("slow_hot", "ss, 85 C, 1.08 V, rppd bcs, cap_cmim wcs"),
    ("slow_cold", "ss, -40 C, 1.08 V, rppd wcs, cap_cmim wcs"),
    ("fast_cold", "ff, -40 C, 1.32 V, rppd wcs, cap_cmim bcs"),
)
ALL_CODES = "code=" + ",".join(str(code) for code in range(16))
SAMPLES = 20
ROW_ORDER = ("s11", "stability", "stability_mu", "s21", "noise_figure", "trim_drift", "trim_yield",
             "flatness", "trim_reach_high", "trim_reach_low", "m5_vds")

# Minutes of one run on one core, for the start deadline only
RUN_MINUTES = {"sparam": 0.07, "tone": 1.5, "trim": 1.0}

WHERE_SAMPLE = re.compile(r"\bsample (\d+)\b")
WHERE_CODE = re.compile(r"\bcode=(\d+)(?:\.0+)?\b")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class RecordError(Exception):
    pass


# JOBS
@dataclasses.dataclass
class Job:
    name: str
    table: str
    config: str
    benches: tuple
    corners: tuple
    at: str = ""
    runs: tuple = ()  # (bench, count), long runs first

    def out(self, work):
        return Path(work) / "runs" / self.name

    def log(self, work):
        return Path(work) / "logs" / f"{self.name}.log"

    # The samples come from the rows. --samples would also give every named bench without a
    # sampled row (tone at a crossing) that many mismatch runs of its own.
    def command(self, cores=CORES):
        words = ["signoff", "sim", self.config, *self.benches, "--corner", ",".join(self.corners)]
        if self.at:
            words += ["--at", self.at]
        return words + ["-j", str(cores), "--out", f"{WORK}/runs/{self.name}"]

    def minutes_to_last_start(self, cores=CORES):
        # Long runs are queued first, so the last run to start is a short one.
        total = sum(RUN_MINUTES[bench] * count for bench, count in self.runs)
        last = RUN_MINUTES[self.runs[-1][0]]
        return max(0.0, (total - last) / cores)


def crossing_jobs():
    names = tuple(name for name, _ in CROSSINGS)
    jobs = [Job("crossings_sparam", "crossings", CROSSINGS_CONFIG, ("sparam",), names,
                at=ALL_CODES, runs=(("sparam", 16 * len(names)),))]
    for name in names:
        if name in TONE_CROSSINGS:
            jobs.append(Job(f"crossings_{name}", "crossings", CROSSINGS_CONFIG, ("tone", "trim"), (name,),
                            runs=(("tone", 2), ("trim", 1))))
        else:
            jobs.append(Job(f"crossings_{name}", "crossings", CROSSINGS_CONFIG, ("trim",), (name,),
                            runs=(("trim", 1),)))
    return jobs


def mismatch_jobs():
    jobs = [Job(f"mismatch_sparam_{name}", "mismatch", MISMATCH_CONFIG, ("sparam",), (name,),
                runs=(("sparam", 16 * SAMPLES),))
            for name, _ in MISMATCH_CORNERS]
    # slow_cold and fast_cold carry M5's thinnest headroom, so their tone runs go first.
    jobs += [Job(f"mismatch_tone_{name}", "mismatch", MISMATCH_CONFIG, ("tone",), (name,),
                 runs=(("tone", SAMPLES),))
             for name in ("slow_cold", "fast_cold", "slow_hot")]
    return jobs


def all_jobs():
    return crossing_jobs() + mismatch_jobs()


# RECORD OF RUNS
def now():
    return datetime.datetime.now(datetime.timezone.utc).replace(microsecond=0)


def stamp(moment):
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def parse_stamp(text):
    return datetime.datetime.strptime(text, "%Y-%m-%d %H:%M UTC").replace(tzinfo=datetime.timezone.utc)


def file_digest(path):
    path = ROOT / path
    if not path.exists():
        return "missing"
    return hashlib.sha256(path.read_bytes()).hexdigest()[:12]


def source_state():
    head = subprocess.run(["git", "--no-optional-locks", "rev-parse", "--short", "HEAD"],
                          cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--",
                              "benches", "circuits", "layout"],
                             cwd=ROOT, capture_output=True, text=True).stdout.split("\n")
    return head or "unknown", sorted(line[3:] for line in changed if line.strip())


def load_record(work):
    path = Path(work) / "record.json"
    if not path.exists():
        return {}
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not readable JSON: {error}") from error
    if not isinstance(record, dict):
        raise RecordError(f"{path} does not hold one entry for each job")
    return record


# make crossings and make mismatch may run side by side, so each writes back only its own job's
# entry into the record as it stands on disk, and replaces the file in one step.
def save_entry(record, name, work):
    path = Path(work) / "record.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_name("record.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        merged = load_record(work)
        merged[name] = record[name]
        partial = path.with_name(f"record.{os.getpid()}.json")
        partial.write_text(json.dumps(merged, indent=1) + "\n")
        partial.replace(path)


def minutes_to_last_start(job, record, cores=CORES):
    """The larger of the nominal estimate and the last like job's time less its last run."""
    estimate = job.minutes_to_last_start(cores)
    like = [entry for other in all_jobs() if other.runs == job.runs and other.name != job.name
            for entry in [record.get(other.name, {})] if entry.get("status") == "finished"]
    if like:
        latest = max(like, key=lambda entry: entry["finished"])
        taken = (parse_stamp(latest["finished"]) - parse_stamp(latest["started"])).total_seconds() / 60
        estimate = max(estimate, taken - RUN_MINUTES[job.runs[-1][0]])
    return estimate


def finished(job, entry, work):
    code = entry.get("returncode", -1)
    return (entry.get("status") == "finished" and (code is None or code >= 0)
            and (job.out(work) / "spec" / "values.csv").exists())


def adopt(job, entry, work):
    """Mark a job finished whose runner stopped while signoff sim ran on to its end."""
    log, values = job.log(work), job.out(work) / "spec" / "values.csv"
    if entry.get("status") != "running" or not (log.exists() and values.exists()):
        return False
    ending = [line for line in log.read_text(errors="replace").splitlines() if line.strip()]
    if not ending or not ending[-1].startswith("Not a sign-off."):
        return False
    moment = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc)
    entry |= {"status": "finished", "finished": stamp(moment), "returncode": None}
    return True


def still_running(job, entry, work):
    """A job left running by a stopped runner whose signoff sim still writes its run folders."""
    if entry.get("status") != "running":
        return False
    # signoff sim prints to the log only at its end, so its run folders show that it lives.
    paths = [job.log(work), *job.out(work).rglob("*")]
    times = [path.stat().st_mtime for path in paths if path.exists()]
    return bool(times) and now().timestamp() - max(times) < LIVE_MINUTES * 60


def run_job(job, record, stop_at, work, cores=CORES):
    # Another runner may have started this job since the record was read.
    on_disk = load_record(work).get(job.name)
    if on_disk:
        record[job.name] = on_disk
    if adopt(job, record.get(job.name, {}), work):
        save_entry(record, job.name, work)
    if finished(job, record.get(job.name, {}), work):
        print(f"{job.name}: finished {record[job.name]['finished']}, not run again", flush=True)
        return record[job.name]
    if still_running(job, record.get(job.name, {}), work):
        print(f"{job.name}: its run folders were written in the last {LIVE_MINUTES} minutes, not started again", flush=True)
        return record[job.name]
    record.pop(job.name, None)
    entry = {"table": job.table, "command": shlex.join(job.command(cores))}
    last_start = now() + datetime.timedelta(minutes=minutes_to_last_start(job, record, cores))
    if stop_at and last_start > stop_at:
        entry |= {"status": "not run",
                  "reason": f"its last run would have started at about {stamp(last_start)}, after "
                            f"the {stamp(stop_at)} limit on new runs"}
        record[job.name] = entry
        save_entry(record, job.name, work)
        print(f"{job.name}: not run, {entry['reason']}", flush=True)
        return entry

    head, changed = source_state()
    entry |= {"status": "running", "started": stamp(now()), "commit": head, "changed": changed,
              "gds": file_digest(GDS)}
    record[job.name] = entry
    save_entry(record, job.name, work)
    print(f"{job.name}: started {entry['started']}: {entry['command']}", flush=True)

    log = job.log(work)
    log.parent.mkdir(parents=True, exist_ok=True)
    # The benches call python3, which must be the venv's to find numpy.
    environment = dict(os.environ, PATH=f"{Path(sys.prefix) / 'bin'}{os.pathsep}{os.environ['PATH']}")
    with open(log, "w") as stream:
        result = subprocess.run(job.command(cores), cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment)
    entry |= {"status": "finished", "finished": stamp(now()), "returncode": result.returncode}
    save_entry(record, job.name, work)
    print(f"{job.name}: finished {entry['finished']}, exit {result.returncode}", flush=True)
    return entry


# READING ONE JOB
@dataclasses.dataclass
class Row:
    name: str
    about: str
    unit: str = ""
    min: float = None
    max: float = None
    samples: int = 0
    statistic: str = "worst"
    stretch: bool = False
    bench: str = ""

    @property
    def limit(self):
        parts = []
        if self.min is not None:
            parts.append(f"at least {self.min:g}")
        if self.max is not None:
            parts.append(f"at most {self.max:g}")
        return ", ".join(parts) + (f" {self.unit}" if self.unit else "")

    def margin(self, value):
        margins = []
        if self.min is not None:
            margins.append(value - self.min)
        if self.max is not None:
            margins.append(self.max - value)
        return min(margins)


def config_rows(config):
    with open(ROOT / config, "rb") as stream:
        entries = tomllib.load(stream).get("spec", [])
    return [Row(entry["name"], entry.get("about", entry["name"]), entry.get("unit", ""),
                entry.get("min"), entry.get("max"), entry.get("samples", 0),
                entry.get("statistic", "worst"), entry.get("stretch", False),
                entry["figure"].split(".")[0])
            for entry in entries]


def read_values(path):
    """{row: [(value, where)]} from a values.csv that signoff sim wrote."""
    if not path.exists():
        raise RecordError(f"{shown(path)} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise RecordError(f"{shown(path)} does not begin with the header row,where,value,unit,netlist")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise RecordError(f"{shown(path)} line {number} has {len(line)} fields, not 5")
        try:
            value = float(line[2])
        except ValueError:
            raise RecordError(f"{shown(path)} line {number} holds no number: {line[2]!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{shown(path)} line {number} is not finite: {line[2]!r}")
        values.setdefault(line[0], []).append((value, line[1]))
    return values


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_row_lines(log):
    """{row: (status, text)} from the row lines at the end of a signoff sim log."""
    found = {}
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            if match := ROW_LINE.match(line.strip()):
                found[match.group(1)] = (match.group(2), match.group(3))
    return found


def read_figures(path):
    figures = {}
    if path.exists():
        for line in path.read_text(errors="replace").splitlines():
            if match := FIGURE_LINE.match(line):
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return figures


def corner_of(where, corners):
    head = where.split(",")[0].split(" ")[0]
    return head if head in corners else None


def describe_where(where):
    words = []
    if match := WHERE_CODE.search(where):
        words.append(f"code {match.group(1)}")
    if match := WHERE_SAMPLE.search(where):
        words.append(f"sample {match.group(1)}")
    return ", ".join(words)


@dataclasses.dataclass
class Line:
    case: str
    row: Row
    worst: float = None
    where: str = ""
    status: str = ""
    sample: str = ""
    note: str = ""


def lines_of_job(job, work, rows):
    """One Line for each case and row that the job covers."""
    rows = [row for row in rows if row.bench in job.benches]
    out = job.out(work)
    printed = read_row_lines(job.log(work))
    try:
        values, trouble = read_values(out / "spec" / "values.csv"), ""
    except RecordError as error:
        values, trouble = {}, str(error)

    lines = []
    for corner in job.corners:
        for row in rows:
            line = Line(corner, row)
            found = [(value, where) for value, where in values.get(row.name, [])
                     if corner_of(where, job.corners) == corner]
            if trouble:
                line.status, line.note = "fail", f"no figures, {trouble}"
            elif not found:
                _, text = printed.get(row.name, ("", "the row has no line in values.csv"))
                line.status, line.note = "fail", f"no value, {text}"
            else:
                line.worst, where = min(found, key=lambda item: row.margin(item[0]))
                line.where = describe_where(where)
                line.status = "pass" if row.margin(line.worst) >= 0 else "fail"
                if row.samples:
                    line.sample = line.where
            if row.stretch:
                line.status += " (stretch)"
            lines.append(line)
    return lines


def section(jobs, record, work):
    """Lines of one table, in case and row order, and the jobs that are missing."""
    lines, problems = [], []
    for job in jobs:
        entry = record.get(job.name)
        if not entry or entry.get("status") == "not run":
            reason = entry.get("reason", "no reason recorded") if entry else "no record of a run"
            problems.append(f"{job.name} ({', '.join(job.corners)}, {' and '.join(job.benches)}) "
                            f"was not run: {reason}.")
            lines += [Line(corner, row, status="not run", note=reason)
                      for corner in job.corners for row in config_rows(job.config) if row.bench in job.benches]
            continue
        if entry.get("status") != "finished":
            problems.append(f"{job.name} ({', '.join(job.corners)}) did not finish, so its figures are missing.")
        lines += lines_of_job(job, work, config_rows(job.config))
    cases = [case for job in jobs for case in job.corners]
    lines.sort(key=lambda line: (cases.index(line.case), ROW_ORDER.index(line.row.name)
                                 if line.row.name in ROW_ORDER else len(ROW_ORDER)))
    return lines, problems


# DOCUMENT
def table(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)

    def render(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, render(header), rule, *map(render, body), rule]


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), 96) + [""]


def figure_text(line):
    if line.worst is None:
        return "-" if line.status == "not run" else "none"
    return f"{line.worst:.4g}"


def case_table(lines):
    header = ("Case", "Row", "Worst", "Where", "Limit", "Result", "Worst sample")
    body = [(line.case, line.row.name, figure_text(line), line.where or "-", line.row.limit,
             line.status, line.sample or "-") for line in lines]
    return table(header, body)


def minutes_between(entry):
    try:
        return f"{(parse_stamp(entry['finished']) - parse_stamp(entry['started'])).seconds // 60}"
    except (KeyError, ValueError):
        return "-"


def run_table(jobs, record):
    body = []
    for job in jobs:
        entry = record.get(job.name)
        if not entry:
            body.append((job.name, "-", "-", "-", "not run, no record of a run"))
        elif entry.get("status") == "not run":
            body.append((job.name, "-", "-", "-", "not run"))
        elif entry.get("status") != "finished":
            body.append((job.name, entry.get("started", "-"), "-", "-", "did not finish"))
        else:
            code = entry["returncode"]
            body.append((job.name, entry["started"], entry["finished"], minutes_between(entry),
                         "exit not recorded" if code is None else f"exit {code}"))
    return table(("Job", "Started", "Finished", "Minutes", "Outcome"), body)


def describe_failure(line):
    if line.worst is None:
        return line.note
    where = f" at {line.where}" if line.where else ""
    text = f"{figure_text(line)} {line.row.unit}".rstrip() + f"{where} against {line.row.limit}"
    if line.sample and line.row.statistic != "worst":
        text += f" (worst sample {line.sample})"
    return text


def document(record, work):
    crossings, crossing_problems = section(crossing_jobs(), record, work)
    mismatch, mismatch_problems = section(mismatch_jobs(), record, work)
    jobs = all_jobs()
    entries = [record[job.name] for job in jobs if "started" in record.get(job.name, {})]
    commits = sorted({entry.get("commit", "unknown") for entry in entries})
    digests = sorted({entry.get("gds", "unknown") for entry in entries})
    changed = sorted({name for entry in entries for name in entry.get("changed", [])})

    text = ["Corner crossings and mismatch", "=============================", "",
            ".. Generated by omega_lna/crossings.py (make crossings, make mismatch) from the runs",
            "   recorded in build/crossings. Do not edit by hand.", ""]
    text += paragraph(
        "The four locked corners bound the gain trim, but the specification's ranges of supply, "
        "temperature, process and passives allow combinations that they do not hold. The crossings "
        f"below were run once on the extracted core, with the locked rows and limits of the sparam, "
        f"tone and trim benches repeated in ``{CROSSINGS_CONFIG}``. The model bench's rows (iip3 and "
        f"model_agreement) were not run at the crossings, and the rows held at typ only (power, "
        f"function_typical, noise_figure_typical) do not apply. Mismatch was run with {SAMPLES} "
        f"fixed-seed samples at three locked corners from ``{MISMATCH_CONFIG}``. Neither "
        f"configuration is run by CI.")
    text += paragraph(
        "Every ngspice run used one thread. Each job ran as many runs at a time as the -j of its "
        "command below, and some jobs ran side by side. A row passes when its worst figure at the "
        "case lies within the limit. A row that printed no figure, or whose run did not finish, fails.")

    text += ["Crossings", "---------", ""]
    text += paragraph(
        "Every crossing has vddb equal to vdd and typical passives unless named. At each one the "
        "sparam bench ran at every code (0 to 15) and the trim bench on the nominal part. The tone "
        f"transient ran at codes 0 and 15 at {', '.join(TONE_CROSSINGS)} only, where its rows were "
        "thinnest in the earlier full set of crossings: M5's headroom (m5_vds) at typ_cold_low, the "
        "gain at code 15 (trim_reach_high) at slow_hot_res_bcs_cap_bcs, and the gain at code 0 "
        "(trim_reach_low) at fast_cold_res_bcs_cap_wcs. trim_yield needs mismatch samples and is "
        "judged at the locked corners only.")
    text += table(("Case", "Devices, temperature, supply, passives"), CROSSINGS) + [""]
    text += paragraph("The worst figure of each row is given with the code where it fell.")
    text += (case_table(crossings) if crossings else ["No crossing has results."]) + [""]

    text += ["Mismatch", "--------", ""]
    corners = ", ".join(name for name, _ in MISMATCH_CORNERS)
    text += paragraph(
        f"The sparam bench ran at every code (0 to 15) and the tone transient at code 15, each "
        f"with {SAMPLES} samples (seeds 1 to {SAMPLES}) at {corners}. Every sample must hold, so "
        "the worst sample is the figure of the row.")
    text += paragraph(
        "The tone at code 0 was left out. Its row (trim_reach_low, at most 15.5 dB) keeps about "
        "9 dB of margin at every corner, while code 15 carries the thin rows: trim_reach_high (at "
        "least 11.5 dB) and the headroom of M5, m5_vds (at least 0.2 V).")
    text += table(("Case", "Devices, temperature, supply, passives"), MISMATCH_CORNERS) + [""]
    text += (case_table(mismatch) if mismatch else ["No mismatch case has results."]) + [""]

    everything = crossings + mismatch
    measured = [line for line in everything if line.worst is not None]
    failures = [line for line in measured if line.status == "fail"]
    stretch = [line for line in measured if line.status == "fail (stretch)"]
    text += ["Failures", "--------", ""]
    if failures:
        text += ["These binding rows failed on their figures:", ""]
        text += [f"- {line.case}, {line.row.name}: {describe_failure(line)}." for line in failures] + [""]
    else:
        text += paragraph("No binding row failed on its figures in the cases that ran.")
    if stretch:
        text += ["These stretch rows were missed:", ""]
        text += [f"- {line.case}, {line.row.name}: {describe_failure(line)}." for line in stretch] + [""]
    unmeasured = {}
    for line in everything:
        if line.worst is None and line.status.startswith("fail"):
            unmeasured.setdefault((line.case, line.note), []).append(line.row.name)
    if unmeasured:
        text += ["These rows have no figure, so they fail:", ""]
        text += [f"- {case}, {', '.join(names)}: {note}." for (case, note), names in unmeasured.items()] + [""]
    if crossing_problems or mismatch_problems:
        text += ["These jobs have no figures:", ""]
        text += [f"- {problem}" for problem in crossing_problems + mismatch_problems] + [""]

    text += ["Runs", "----", ""]
    text += paragraph(
        "Each job is one ``signoff sim`` command, started by ``make crossings`` or ``make "
        "mismatch`` through omega_lna/crossings.py from the project root, with the project's venv "
        "first on PATH. A job whose last run would have started after the time given in STOP_AT "
        "was not started. Times are UTC.")
    text += run_table(jobs, record) + [""]
    for job in jobs:
        if "started" in record.get(job.name, {}):
            text += [f"``{job.name}``::", "", f"    {record[job.name]['command']}", ""]
    notes = Path(work) / "notes.txt"
    if notes.exists():
        events = [line.strip() for line in notes.read_text().splitlines() if line.strip()]
        if events:
            text += ["Events during the runs:", ""] + [f"- {event}" for event in events] + [""]
    reasons = [f"- {job.name}: {record[job.name]['reason']}." for job in jobs
               if record.get(job.name, {}).get("status") == "not run"]
    if reasons:
        text += ["Jobs that were not started:", ""] + reasons + [""]
    netlists = {job.name: netlist_digest(job, work) for job in jobs if "started" in record.get(job.name, {})}
    if entries:
        text += paragraph(
            f"The runs were made at commit {', '.join(commits)} on the core extracted from "
            f"``{GDS}`` (SHA-256 prefix {', '.join(digests)} when the jobs started).")
    if changed:
        text += paragraph(f"The working tree then held uncommitted changes to {', '.join(changed)}.")
    kinds = set(netlists.values())
    if len(kinds) == 1 and "missing" not in kinds:
        text += paragraph(f"Every job simulated the same extracted netlist (SHA-256 prefix {kinds.pop()})"
                          + (", although the GDS file was rebuilt between jobs." if len(digests) > 1 else "."))
    elif netlists:
        text += paragraph("The extracted netlists differ between jobs, so the jobs did not all simulate the "
                          "same core: " + ", ".join(f"{name} {digest}" for name, digest in netlists.items()) + ".")
    return "\n".join(text).rstrip() + "\n"


def netlist_digest(job, work):
    path = job.out(work) / "netlists" / "lna_core.spice"
    return hashlib.sha256(path.read_bytes()).hexdigest()[:12] if path.exists() else "missing"


def write_document(work, path):
    record = load_record(work)
    Path(path).write_text(document(record, work))
    return record


# COMMAND LINE
def parse_stop(text):
    if not text:
        return None
    moment = datetime.datetime.fromisoformat(text)
    if moment.tzinfo is None:
        moment = moment.replace(tzinfo=datetime.timezone.utc)
    return moment


def main(argv=None):
    parser = argparse.ArgumentParser(description="corner crossings and mismatch on the extracted core")
    parser.add_argument("action", choices=("crossings", "mismatch", "report"))
    parser.add_argument("--stop-at", default="",
                        help="start no job whose last run would start after this time (ISO, UTC)")
    parser.add_argument("--only", action="append", default=[], metavar="JOB",
                        help="run only this job of the action, the others left as they stand")
    parser.add_argument("--cores", type=int, default=CORES, help="ngspice runs at a time")
    parser.add_argument("--work", default=str(ROOT / WORK), help="folder of the record, runs and logs")
    parser.add_argument("--document", default=str(ROOT / DOCUMENT))
    args = parser.parse_args(argv)
    stop_at = parse_stop(args.stop_at)

    if args.action != "report":
        if not (ROOT / GDS).exists():
            print(f"{GDS} is missing: run make layout first", file=sys.stderr)
            return 2
        record = load_record(args.work)
        jobs = crossing_jobs() if args.action == "crossings" else mismatch_jobs()
        unknown = set(args.only) - {job.name for job in jobs}
        if unknown:
            print(f"no {args.action} job is named {', '.join(sorted(unknown))}", file=sys.stderr)
            return 2
        for job in jobs:
            if adopt(job, record.get(job.name, {}), args.work):
                save_entry(record, job.name, args.work)
        for job in jobs:
            if not args.only or job.name in args.only:
                run_job(job, record, stop_at, args.work, args.cores)

    record = write_document(args.work, args.document)
    print(f"wrote {shown(args.document)}")
    chosen = {"crossings": crossing_jobs(), "mismatch": mismatch_jobs(), "report": all_jobs()}[args.action]
    lines, problems = section(chosen, record, args.work)
    failed = [line for line in lines if line.status == "fail"]
    for line in failed:
        print(f"fail: {line.case}, {line.row.name}: {describe_failure(line)}")
    for problem in problems:
        print(f"missing: {problem}")
    return 1 if failed or problems or not lines else 0


if __name__ == "__main__":
    sys.exit(main())

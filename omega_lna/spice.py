import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

POLL_SECONDS = 0.25
DEFAULT_POLLS = 4800

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.\[\]()@:#-]*)\s*=\s*(\S+)\s*$")
FATAL_LINE = re.compile(r"\berror\b|aborted|timestep too small", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def osdi_folder():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"


def spiceinit_text(osdi_dir=None):
    osdi_dir = Path(osdi_dir) if osdi_dir else osdi_folder()
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi_dir / name}" for name in OSDI_MODELS]
    return "\n".join(lines) + "\n"


def check_log(text):
    for line in text.splitlines():
        if FATAL_LINE.search(line):
            raise SpiceError(f"ngspice reported a failure: {line.strip()}")


def parse_number(name, token):
    try:
        value = float(token)
    except ValueError:
        raise SpiceError(f"value of {name} is not a number: {token!r}") from None
    if not math.isfinite(value):
        raise SpiceError(f"value of {name} is not finite: {token!r}")
    return value


def parse_values(text, names):
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, token = match.group(1).lower(), match.group(2)
        found.setdefault(name, []).append(token)

    values = {}
    for name in names:
        tokens = found.get(name.lower())
        if not tokens:
            raise SpiceError(f"ngspice printed no value for {name}")
        if len(tokens) > 1:
            raise SpiceError(f"ngspice printed {name} {len(tokens)} times")
        values[name] = parse_number(name, tokens[0])
    return values


def run_deck(deck_text, folder, names, deck_name="deck.sp", log_name=None,
             polls=DEFAULT_POLLS, osdi_dir=None):
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on the PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / deck_name
    log_path = folder / (log_name or Path(deck_name).with_suffix(".log").name)
    (folder / ".spiceinit").write_text(spiceinit_text(osdi_dir))
    deck_path.write_text(deck_text)

    # The streams go to two files. ngspice buffers its output but writes its notes on stderr
    # at once, so in one file a note could split a printed value. Errors in a control block
    # come on stderr with exit code 0, so both files are searched for them.
    error_path = log_path.with_suffix(".stderr")
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        process = subprocess.Popen([executable, "-b", deck_path.name], cwd=folder,
                                   stdin=subprocess.DEVNULL, stdout=log, stderr=errors)
        for _ in range(polls):
            if process.poll() is not None:
                break
            time.sleep(POLL_SECONDS)
        else:
            process.kill()
            process.wait()
            raise SpiceError(f"ngspice did not finish within {polls} polls of "
                             f"{POLL_SECONDS} s, killed ({deck_path})")

    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise SpiceError(f"ngspice exited with code {process.returncode} ({log_path})")
    check_log(text)
    check_log(error_path.read_text(errors="replace"))
    return parse_values(text, names)

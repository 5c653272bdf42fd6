import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/check_rules.py"

spec = importlib.util.spec_from_file_location("check_rules", SCRIPT)
check_rules = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = check_rules
spec.loader.exec_module(check_rules)

# KIT LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

LINE = re.compile(r"^(\S+) worst (\S+) um violations (\d+)$", re.MULTILINE)


def tie(x, y, height=10.0):
    return [(ACTIV, (x, y), (x + 1, y + height)), (PSD, (x - 0.2, y - 0.2), (x + 1.2, y + height + 0.2))]


# A passing tie and N+ pair, so that LU.b is clean in the metal layouts
DEVICE = tie(-40, 0) + [(ACTIV, (-37, 2), (-35, 8))]


def write_gds(path, rectangles):
    library = gdstk.Library()
    cell = library.new_cell("lna_core")
    for (layer, datatype), corner, opposite in rectangles:
        cell.add(gdstk.rectangle(corner, opposite, layer=layer, datatype=datatype))
    library.write_gds(path)
    return path


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=60
    )


def measured(output):
    return {label: (float(worst), int(count)) for label, worst, count in LINE.findall(output)}


def result(path, label):
    return next(item for item in check_rules.check_file(path) if item.label == label)


def n_plus_beside_tie(reach):
    # N+ beside a tie whose right edge is at x = 1. The near edge is 2.5 um closer than the far
    # one, so a check on the nearest edge alone would pass the failing case.
    far = 1 + reach
    return tie(0, 0) + [(ACTIV, (far - 2.5, 2), (far, 8))]


def wide_pair(layer, width, length, space, neighbour_width, run):
    return [(layer, (0, 0), (length, width)), (layer, (1, width + space), (1 + run, width + space + neighbour_width))]


# LATCH-UP
@pytest.mark.parametrize("reach, code", [(19.5, 0), (20.5, 1)])
def test_tie_reach_command_line(tmp_path, reach, code):
    gds = write_gds(tmp_path / "core.gds", n_plus_beside_tie(reach))
    completed = run_cli(gds)
    assert completed.returncode == code, completed.stdout + completed.stderr
    worst, violations = measured(completed.stdout)["LU.b"]
    assert worst == pytest.approx(reach, abs=0.05)
    assert violations == code


def test_worst_spot_lies_between_ties(tmp_path):
    # Every vertex of the N+ sits within 1 um of a tie and the worst spot is mid-span
    rectangles = tie(0, 0) + tie(39, 0) + [(ACTIV, (1.5, 2), (38.5, 8))]
    item = result(write_gds(tmp_path / "core.gds", rectangles), "LU.b")
    assert item.worst_um == pytest.approx(19.0, abs=0.01)
    assert item.violations == 0


def test_worst_spot_off_axis(tmp_path):
    # The far corner of the N+ is 12 um across and 9 um up from the tie corner
    rectangles = [(ACTIV, (0, 0), (1, 1)), (PSD, (-0.2, -0.2), (1.2, 1.2)), (ACTIV, (9, 6), (13, 10))]
    item = result(write_gds(tmp_path / "core.gds", rectangles), "LU.b")
    assert item.worst_um == pytest.approx(15.0, abs=0.01)


def test_no_tie_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "core.gds", [(ACTIV, (0, 0), (2, 1))])
    assert check_rules.main([str(gds)]) == 2
    assert "LU.b cannot run" in capsys.readouterr().out


# WIDE-LINE SPACING
WIDE_CASES = [
    # label, layer, wide line width and length, neighbour width and run, passing and failing space
    ("M1.wide", METAL1, 0.5, 10, 0.2, 2, 0.22, 0.21),
    ("M2.wide", METAL2, 0.5, 10, 0.2, 2, 0.25, 0.23),
    ("M3.wide10", METAL3, 12, 30, 1, 15, 0.6, 0.55),
    ("TM2.wide", TOPMETAL2, 6, 70, 2, 55, 5.0, 4.5),
]


@pytest.mark.parametrize("label, layer, width, length, neighbour, run, passing, failing", WIDE_CASES)
def test_wide_spacing(tmp_path, label, layer, width, length, neighbour, run, passing, failing):
    for space, violations in [(passing, 0), (failing, 1)]:
        gds = write_gds(tmp_path / f"{space}.gds", DEVICE + wide_pair(layer, width, length, space, neighbour, run))
        item = result(gds, label)
        assert item.worst_um == pytest.approx(space, abs=1e-6)
        assert item.violations == violations


def test_short_run_passes(tmp_path):
    gds = write_gds(tmp_path / "core.gds", DEVICE + wide_pair(METAL2, 0.5, 10, 0.23, 0.2, 0.9))
    assert result(gds, "M2.wide").violations == 0


def test_two_wide_lines_fail(tmp_path):
    rectangles = DEVICE + [(METAL2, (0, 0), (10, 0.5)), (METAL2, (0, 0.73), (10, 1.23))]
    item = result(write_gds(tmp_path / "core.gds", rectangles), "M2.wide")
    assert item.worst_um == pytest.approx(0.23)
    assert item.violations == 1


def test_wide_spacing_command_line(tmp_path):
    gds = write_gds(tmp_path / "core.gds", DEVICE + wide_pair(METAL2, 0.5, 10, 0.23, 0.2, 2))
    completed = run_cli(gds)
    assert completed.returncode == 1
    assert "M2.wide worst 0.230 um violations 1" in completed.stdout.splitlines()
    assert "TM2.wide nothing drawn" in completed.stdout.splitlines()


# WORST OF SEVERAL
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_does_not_depend_on_order(tmp_path, reverse):
    areas = [(ACTIV, (2, 2), (13, 8)), (ACTIV, (2, 12), (16, 18))]
    lines = wide_pair(METAL2, 0.5, 10, 0.23, 0.2, 2) + [
        (METAL2, (0, 5), (10, 5.5)),
        (METAL2, (1, 5.71), (3, 5.91)),
    ]
    rectangles = tie(0, 0, 20) + areas + lines
    if reverse:
        rectangles = rectangles[::-1]
    gds = write_gds(tmp_path / "core.gds", rectangles)

    latchup = result(gds, "LU.b")
    assert latchup.worst_um == pytest.approx(15.0, abs=0.01)
    spacing = result(gds, "M2.wide")
    assert spacing.worst_um == pytest.approx(0.21)
    assert spacing.violations == 2


# UNUSABLE INPUT
def test_missing_file_fails(tmp_path):
    completed = run_cli(tmp_path / "absent.gds")
    assert completed.returncode == 2
    assert "no GDS file" in completed.stderr


def test_missing_cell_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "core.gds", DEVICE)
    assert check_rules.main([str(gds), "--cell", "lna_top"]) == 2
    assert "no cell lna_top" in capsys.readouterr().err


def test_garbage_file_fails(tmp_path):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    completed = run_cli(gds)
    assert completed.returncode == 2
    assert "cannot read" in completed.stderr

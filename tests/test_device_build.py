import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import devices  # noqa: E402


@pytest.fixture
def build_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(devices, "ROOT", tmp_path)
    return tmp_path / "build" / "gds" / "devices"


def fake_klayout(output, returncode=0):
    def run(command, env, capture_output, text):
        assert env["TMPDIR"] != "/tmp"
        return subprocess.CompletedProcess(command, returncode, stdout=output, stderr="")
    return run


def test_error_printed_by_klayout_stops_the_build(build_folder, monkeypatch):
    message = "ERROR: sg13g2_pycell_lib/__init__.py:244: FileNotFoundError: rfpmosHV_code_pre.py"
    monkeypatch.setattr(devices.subprocess, "run", fake_klayout(message))
    with pytest.raises(RuntimeError, match="FileNotFoundError"):
        devices.make_devices({"m1": ("nmos", {"w": "1u"})}, "stage")


def test_old_device_file_is_not_read(build_folder, monkeypatch):
    build_folder.mkdir(parents=True)
    (build_folder / "stage.gds").write_text("an old build")
    monkeypatch.setattr(devices.subprocess, "run", fake_klayout(""))
    with pytest.raises(RuntimeError, match="did not draw"):
        devices.make_devices({"m1": ("nmos", {"w": "1u"})}, "stage")
    assert not (build_folder / "stage.gds").exists()

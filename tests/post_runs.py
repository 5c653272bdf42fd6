import importlib.util
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def load_post(name):
    """A bench post script from benches/, loaded as a module."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_wave(path, order, columns):
    """A waveform file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    table = np.column_stack([columns[name] for name in order])
    lines = [" ".join(order)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def printed_figures(post, folder, monkeypatch, capsys):
    """Run a post on a folder and read back the figures it printed as name = number."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post.main()
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values

#!/usr/bin/env python3
import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from omega_lna import model, trim  # noqa: E402
from omega_lna.spice import SpiceError, run_deck  # noqa: E402

SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_bench)

CODES = range(trim.CODE_MIN, trim.CODE_MAX + 1)
BAND = (f"lin {trim_bench.BAND_POINTS} {trim_bench.BAND_START_HZ:g} "
        f"{trim_bench.BAND_STOP_HZ:g}")
READ_INDEX = trim_bench.READ_INDEX

# NETS
# Stage 2 and the buffer take their inputs through coupling capacitors, so their transfer
# sweeps hold the gates behind them (g3, g4). The extracted core names a child's net
# xstage2_g3 where the schematic has xstage2.g3.
NETS = {"g1": "xlna.g1", "s1": "xlna.s1", "out1": "xlna.xcore.out1", "out2": "xlna.xcore.out2",
        "rfout": "rfout", "load": "load"}
GATES = {"g3": ("xstage2", "g3"), "g4": ("xbuffer", "g4")}

# TRANSFER SWEEPS
# g2 and g3 come from DC transfer sweeps rather than small-tone transients. A sweep takes
# seconds where a transient of the extracted core takes minutes, and it gives the
# derivatives at the operating point without the harmonic loads that a memoryless model
# leaves out anyway. Half-widths keep each block well inside its own compression. Halving
# a sweep or fitting to seventh order instead of fifth moved the third-order coefficient by
# up to 5 % (0.2 dB of IIP3) and the first two by under 0.5 % (typ, extracted).
SWEEPS = {
    "g1": (0.04, 81),
    "g3": (0.10, 101),
    "g4": (0.15, 101),
}
SWEPT_OUTPUT = {"g1": "out1", "g3": "out2", "g4": "rfout"}
DRIVEN_BLOCKS = {"out1": ("out2", "g3"), "out2": ("load", "g4")}
OP_TOLERANCE_V = 2e-3


class BenchError(RuntimeError):
    pass


def net_names(netlist_text):
    text = netlist_text.lower()
    nets = dict(NETS)
    for gate, (child, net) in GATES.items():
        flat = f"{child}_{net}"
        nets[gate] = f"xlna.xcore.{flat}" if flat in text else f"xlna.xcore.{child}.{net}"
    return nets


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP",
             "SIGNOFF_VDD", "SIGNOFF_VDDB")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def netlist_lines(env, title):
    lines = [f"* model bench, {title}",
             f".include {Path(env['SIGNOFF_HEADER']).resolve()}",
             f".include {Path(env['SIGNOFF_NETLIST']).resolve()}"]
    lines += [f".include {ROOT / 'circuits' / name}" for name in trim_bench.UPPER_LEVELS]
    lines += [f".include {ROOT / 'benches' / 'fixture.inc'}", ".param code=0", ""]
    return lines + trim_bench.port_lines(float(env["SIGNOFF_TEMP"]))


def corner_lines(env, code):
    return [f"alterparam vdd={env['SIGNOFF_VDD']}", f"alterparam vddb={env['SIGNOFF_VDDB']}",
            f"alterparam code={code}", "reset", f"option temp={float(env['SIGNOFF_TEMP']):g}"]


def emf_source_lines():
    # As in the trim bench's noise run: Vport1 becomes a bare EMF behind Rsource at 290 K
    return ["alter vport1 z0=1m", "alter rsource resistance=50"]


def write_lines(name, vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {' '.join(vectors)}"]


# WHOLE MACRO AND BLOCKS
# Stage 2 and the buffer are each driven alone through 1 uF from an ideal source on their
# input net, loaded by the next stage as in the macro. The capacitor leaves the operating
# point alone and is 0.1 mohm in the band; switched off it is 1 aF.

def ac_driving_lines(nets):
    lines = []
    for net in DRIVEN_BLOCKS:
        lines += [f"Vdrive_{net} drive_{net} 0 dc 0 ac 0", f"Cdrive_{net} drive_{net} {nets[net]} 1e-18"]
    return lines


def drive_lines(net, on):
    return [f"alter cdrive_{net} = {'1e-6' if on else '1e-18'}", f"alter vdrive_{net} acmag = {int(on)}"]


def complex_lines(names):
    lines = []
    for name, expression in names:
        lines += [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})"]
    return lines


def macro_deck(env, nets):
    lines = netlist_lines(env, "whole macro and blocks") + ac_driving_lines(nets) + [".control"]

    # PRODUCTION READS
    lines += [f"alterparam vdd={trim_bench.TRIM_SUPPLY}", f"alterparam vddb={trim_bench.TRIM_SUPPLY}"]
    for code in CODES:
        lines += [f"alterparam code={code}", "reset", f"option temp={trim_bench.TRIM_TEMP}",
                  "destroy all", f"sp lin 1 {trim_bench.READ_HZ:g} {trim_bench.READ_HZ:g}",
                  f"let trim_s21_{code} = db(s_2_1)", f"print trim_s21_{code}"]

    for code in CODES:
        # OPERATING POINT AND S21
        lines += corner_lines(env, code) + ["destroy all", "op"]
        for net in OPERATING_NETS:
            lines += [f"let op_{net}_{code} = v({nets[net]})", f"print op_{net}_{code}"]
        lines += [f"sp lin 1 {trim_bench.READ_HZ:g} {trim_bench.READ_HZ:g}",
                  f"let s21_{code} = db(s_2_1)", f"print s21_{code}"]

        # LADDER WITH STAGE 1, FROM THE EMF
        lines += emf_source_lines() + ["destroy all", f"ac {BAND}"]
        lines += complex_lines([("out", f"v({nets['out1']})"),
                                ("drive", f"v({nets['g1']}) - v({nets['s1']})")])
        lines += write_lines(f"ac_input_{code}", ["out_re", "out_im", "drive_re", "drive_im"])
        lines += [f"noise v({nets['out1']}) vport1 {BAND}", "setplot noise1",
                  "let density = inoise_spectrum^2"]
        lines += write_lines(f"noise_input_{code}", ["density"])

        # STAGE 2 AND THE BUFFER, EACH DRIVEN ALONE
        lines.append("alter vport1 acmag = 0")
        for net, (output, gate) in DRIVEN_BLOCKS.items():
            lines += drive_lines(net, True) + ["destroy all", f"ac {BAND}"]
            lines += complex_lines([("out", f"v({nets[output]})"), ("drive", f"v({nets[gate]})")])
            lines += write_lines(f"ac_{net}_{code}", ["out_re", "out_im", "drive_re", "drive_im"])
            lines += [f"noise v({nets[output]}) vdrive_{net} {BAND}", "setplot noise1",
                      "let density = inoise_spectrum^2"]
            lines += write_lines(f"noise_{net}_{code}", ["density"]) + drive_lines(net, False)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


OPERATING_NETS = ("g1", "g3", "g4", "rfout")


def macro_names():
    names = []
    for code in CODES:
        names += [f"trim_s21_{code}", f"s21_{code}"]
        names += [f"op_{net}_{code}" for net in OPERATING_NETS]
    return names


# TRANSFER SWEEPS

def dc_forcing_lines(nets):
    # A sweep holds its gate with an ideal source through 1 mohm; the other sources hang
    # off their nets through 1 Tohm. The buffer's sweep sees its 50 ohm load through the
    # last branch, held at the operating point, since the bias tee opens the load at DC.
    lines = []
    for net in SWEEPS:
        lines += [f".param force_{net}=0 level_{net}=0",
                  f"Vforce_{net} force_{net} 0 dc {{level_{net}}}",
                  f"Rforce_{net} force_{net} {nets[net]} {{1e-3 + (1 - force_{net})*1e12}}"]
    lines += [".param load_dc=0 level_rfout=0",
              "Vterm_dc term_dc 0 dc {level_rfout}",
              f"Rterm_dc term_dc {nets['rfout']} {{50 + (1 - load_dc)*1e12}}"]
    return lines


def force_setup(net, levels):
    flags = [f"alterparam force_{name}={int(name == net)}" for name in SWEEPS]
    flags += [f"alterparam level_{name}={levels[name]:.9g}" for name in OPERATING_NETS]
    flags.append(f"alterparam load_dc={int(SWEPT_OUTPUT[net] == 'rfout')}")
    return flags


def sweep_deck(env, nets, levels, code):
    lines = netlist_lines(env, "transfer sweeps") + dc_forcing_lines(nets) + [".control"]
    for net, (half_width, points) in SWEEPS.items():
        centre = levels[net]
        step = 2 * half_width / (points - 1)
        drive = f"v({nets['g1']}) - v({nets['s1']})" if net == "g1" else f"v({nets[net]})"
        lines += force_setup(net, levels) + corner_lines(env, code)
        lines += ["destroy all", "op", f"let check_{net} = v({nets['rfout']})", f"print check_{net}",
                  f"dc vforce_{net} {centre - half_width:.9g} {centre + half_width + step / 2:.9g} {step:.9g}",
                  f"let sweep_in = {drive}", f"let sweep_out = v({nets[SWEPT_OUTPUT[net]]})"]
        lines += write_lines(f"dc_{net}", ["sweep_in", "sweep_out"])
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def sweep_names():
    return [f"check_{net}" for net in SWEEPS]


# RECORDS

def read_table(path, columns, rows=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[1:] != columns:
        raise BenchError(f"{path.name} does not hold the columns {' '.join(columns)}")
    try:
        table = np.array([[float(token) for token in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path.name} holds a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(columns) + 1:
        raise BenchError(f"{path.name} has ragged or missing rows")
    if rows is not None and table.shape[0] != rows:
        raise BenchError(f"{path.name} has {table.shape[0]} rows, not {rows}")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name} holds nan or inf")
    return table


# MODEL

def blocks_at(folder, code):
    points = trim_bench.BAND_POINTS
    columns = ["out_re", "out_im", "drive_re", "drive_im"]
    tables = [read_table(folder / f"ac_{name}_{code}.txt", columns, points)
              for name in ("input", "out1", "out2")]
    frequency = tables[0][:, 0]
    gains = [table[:, 1] + 1j * table[:, 2] for table in tables]
    # The first block's drive is M1's gate-source voltage per volt of EMF; the later
    # blocks' is the gate behind the coupling capacitor per volt on the input net.
    drives = [table[:, 3] + 1j * table[:, 4] for table in tables]
    densities = [read_table(folder / f"noise_{name}_{code}.txt", ["density"], points)[:, 1]
                 for name in ("input", "out1", "out2")]
    return frequency, gains, drives, densities


def polynomial_blocks(folder, gains, drives):
    blocks = []
    for name, net, gain, drive in zip(("input", "stage2", "buffer"), SWEEPS, gains, drives):
        _, points = SWEEPS[net]
        table = read_table(folder / f"dc_{net}.txt", ["sweep_in", "sweep_out"], points)
        # The sweep is symmetric about the operating point, so its middle row is that point
        fit = model.fit_polynomial(table[:, 1], table[:, 2], table[points // 2, 1])
        blocks.append(model.block_at_frequency(name, fit, abs(gain[READ_INDEX]),
                                               abs(drive[READ_INDEX])))
    return blocks


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    nets = net_names(Path(env["SIGNOFF_NETLIST"]).read_text())

    # WHOLE MACRO AND BLOCKS
    values = run_deck(macro_deck(env, nets), folder, macro_names(), deck_name="model_macro.sp")
    # An untrimmable part is modelled at the code where production leaves it, as in the trim bench
    result = trim.trim(lambda code: values[f"trim_s21_{code}"])
    code = result.code
    levels = {net: values[f"op_{net}_{code}"] for net in OPERATING_NETS}

    # TRANSFER SWEEPS
    # A source held at the macro's operating point must leave rfout where it was; this
    # also shows that the second session drew the same mismatch sample.
    checks = run_deck(sweep_deck(env, nets, levels, code), folder, sweep_names(),
                      deck_name="model_sweeps.sp")
    for net in SWEEPS:
        shift = checks[f"check_{net}"] - levels["rfout"]
        if abs(shift) > OP_TOLERANCE_V:
            raise BenchError(f"holding {net} at its operating point moved rfout by {shift * 1e3:.1f} mV")

    # GAIN PER CODE
    model_s21 = {}
    for index in CODES:
        _, gains, _, _ = blocks_at(folder, index)
        model_s21[index] = model.s21_db([gain[READ_INDEX] for gain in gains])
    error = max(abs(model_s21[index] - values[f"s21_{index}"]) for index in CODES)

    # TRIMMED CODE
    frequency, gains, drives, densities = blocks_at(folder, code)
    if abs(frequency[READ_INDEX] - trim_bench.READ_HZ) > 1.0:
        raise BenchError(f"band point {READ_INDEX} lies at {frequency[READ_INDEX]:g} Hz, not 1.6 GHz")
    blocks = polynomial_blocks(folder, gains, drives)
    noise_figures = [model.noise_figure_db([density[index] for density in densities],
                                           [gain[index] for gain in gains])
                     for index in range(len(frequency))]
    write_record(folder, result, blocks, model_s21, values, noise_figures, frequency)

    print(f"code = {code}")
    print(f"iip3_dbm = {model.iip3_dbm(blocks):.4f}")
    print(f"s21_model_db = {model_s21[code]:.4f}")
    print(f"s21_transistor_db = {values[f's21_{code}']:.4f}")
    print(f"s21_error_db = {error:.4f}")
    print(f"nf_db = {max(noise_figures):.4f}")


def write_record(folder, result, blocks, model_s21, values, noise_figures, frequency):
    cascade = model.cascade(blocks)
    lines = [f"trimmed code {result.code}"]
    if not result.trimmable:
        lines.append(f"untrimmable: {result.untrimmable_reason}")
    lines.append("blocks at 1.6 GHz (a1, a2 per V, a3 per V^2)")
    lines += [f"  {block.name:8s} {block.a1:12.5g} {block.a2:12.5g} {block.a3:12.5g}"
              f"  iip3 {model.available_power_dbm(model.iip3_amplitude(block)):8.2f} dBm at its input"
              if block.a3 else f"  {block.name:8s} {block.a1:12.5g} linear" for block in blocks]
    lines.append(f"  cascade  {cascade.a1:12.5g} {cascade.a2:12.5g} {cascade.a3:12.5g}")
    lines.append("S21 at 1.6 GHz (code, model dB, transistors dB)")
    lines += [f"  {index:2d}  {model_s21[index]:8.3f}  {values[f's21_{index}']:8.3f}" for index in CODES]
    lines.append("model noise figure at the trimmed code (GHz, dB)")
    lines += [f"  {hertz / 1e9:6.3f}  {figure:6.3f}" for hertz, figure in zip(frequency, noise_figures)]
    (folder / "model_record.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, model.ModelError, ValueError, OSError) as error:
        # signoff reads any line with an equals sign as a figure
        print("model bench failed: " + str(error).replace("=", ":"), file=sys.stderr)
        sys.exit(1)

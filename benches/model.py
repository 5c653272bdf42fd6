#!/usr/bin/env python3
import importlib.util
import os
import sys
from dataclasses import dataclass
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

# GAIN SETTINGS
# Stage 1 is measured in both settings; stage 2 and the buffer only in full gain, since
# low_gain reaches neither. Vectors of the reduced gain carry a prefix, its files a suffix.
SETTINGS = (0, 1)
PREFIX = {0: "", 1: "low_"}
SUFFIX = {0: "", 1: "_low_gain"}

# BLOCKER
# The blocker's frequency is a point of the band sweeps, so every block has its own gain
# and drive there.
BLOCKER_HZ = 0.9e9
BLOCKER_DBM = -20.0
BAND_STEP_HZ = (trim_bench.BAND_STOP_HZ - trim_bench.BAND_START_HZ) / (trim_bench.BAND_POINTS - 1)
BLOCKER_INDEX = round((BLOCKER_HZ - trim_bench.BAND_START_HZ) / BAND_STEP_HZ)

# NETS
# Stage 2 and the buffer take their inputs through coupling capacitors, so their transfer
# sweeps hold the gates behind them (g3, g4). The extracted core names a child's net
# xstage2_g3 where the schematic has xstage2.g3.
NETS = {"g1": "xlna.g1", "s1": "xlna.s1", "out1": "xlna.xcore.out1", "out2": "xlna.xcore.out2",
        "rfout": "rfout", "load": "load", "vss": "vss"}
GATES = {"g3": ("xstage2", "g3"), "g4": ("xbuffer", "g4"), "s3": ("xstage2", "s3")}
STAGE2_QUANTITIES = ("gm", "gmb", "gds", "ids", "cgg", "cgd", "cgs", "cgsol", "cgdol")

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
NORTON_TOLERANCE = 1e-4  # relative; the identity held to 2.3e-6 at the four corners


class BenchError(RuntimeError):
    pass


def net_names(netlist_text):
    text = netlist_text.lower()
    nets = dict(NETS)
    for gate, (child, net) in GATES.items():
        flat = f"{child}_{net}"
        nets[gate] = f"xlna.xcore.{flat}" if flat in text else f"xlna.xcore.{child}.{net}"
    return nets


def stage2_devices(netlist_text):
    """ngspice paths of M3's devices and of the coupling capacitor Cc from out1 to g3.

    The extracted core is flat and draws M3 finger by finger (gate xstage2_g3), while the
    schematic holds one XM3 and one XCc inside lna_stage2."""
    scopes = {"lna_core": ("xstage2_g3", "xlna.xcore."), "lna_stage2": ("g3", "xlna.xcore.xstage2.")}
    devices, capacitors = [], []
    scope = None
    for line in netlist_text.lower().splitlines():
        fields = line.split(";")[0].split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            scope = scopes.get(fields[1]) if len(fields) > 1 else None
        elif fields[0] == ".ends":
            scope = None
        elif scope and fields[0].startswith("x"):
            gate, prefix = scope
            if len(fields) > 5 and fields[5] == "sg13_lv_nmos" and fields[2] == gate:
                devices.append(prefix + fields[0])
            elif len(fields) > 3 and fields[3] == "cap_cmim" and sorted(fields[1:3]) == sorted(["out1", gate]):
                capacitors.append(prefix + fields[0])
    if not devices:
        raise BenchError("the netlist holds no sg13_lv_nmos with its gate on g3 (M3)")
    if not capacitors:
        raise BenchError("the netlist holds no cap_cmim from out1 to g3 (Cc)")
    return devices, capacitors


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
    lines += [f".include {ROOT / 'benches' / 'fixture.inc'}", ".param code=0", ".param low_gain=0", ""]
    return lines + trim_bench.port_lines(float(env["SIGNOFF_TEMP"]))


def corner_lines(env, code, setting):
    return [f"alterparam vdd={env['SIGNOFF_VDD']}", f"alterparam vddb={env['SIGNOFF_VDDB']}",
            f"alterparam code={code}", f"alterparam low_gain={setting}", "reset",
            f"option temp={float(env['SIGNOFF_TEMP']):g}"]


def emf_source_lines():
    # As in the trim bench's noise run: Vport1 becomes a bare EMF behind Rsource at 290 K
    return ["alter vport1 z0=1m", "alter rsource resistance=50"]


def write_lines(name, vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {' '.join(vectors)}"]


def sum_lines(name, terms, chunk=8):
    lines = []
    for start in range(0, len(terms), chunk):
        head = [name] if start else []
        lines.append(f"let {name} = {' + '.join(head + terms[start:start + chunk])}")
    return lines


def complex_lines(names):
    lines = []
    for name, expression in names:
        lines += [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})"]
    return lines


def complex_names(name):
    return [f"{name}_re", f"{name}_im"]


# MACRO AT EVERY CODE
# One session without resets: codes, supplies, temperature and the setting move by alter,
# and each code gives M3's operating point and the transistors' S21 at 1.6 GHz in each
# setting. Production reads stay in full gain.

def macro_deck(env, nets, devices, capacitors):
    lines = netlist_lines(env, "operating points and S21 at every code") + [".control"]

    # PRODUCTION READS
    supply = trim_bench.TRIM_SUPPLY
    lines += trim_bench.condition_lines(supply, supply, trim_bench.TRIM_TEMP) + trim_bench.setting_lines(supply, 0)
    for code in CODES:
        lines += trim_bench.code_lines(code, supply)
        lines += ["destroy all", f"sp lin 1 {trim_bench.READ_HZ:g} {trim_bench.READ_HZ:g}",
                  f"let trim_s21_{code} = db(s_2_1)", f"print trim_s21_{code}"]

    # CORNER CONDITIONS
    corner_supply = float(env["SIGNOFF_VDD"])
    lines += trim_bench.condition_lines(corner_supply, float(env["SIGNOFF_VDDB"]), float(env["SIGNOFF_TEMP"]))
    for setting in SETTINGS:
        prefix = PREFIX[setting]
        lines += trim_bench.setting_lines(corner_supply, setting)
        for code in CODES:
            lines += trim_bench.code_lines(code, corner_supply) + ["destroy all", "op"]
            if setting == 0 and code == CODES[0]:
                lines += sum_lines("coupling_farad", [f"@c.{capacitor}.c1[capacitance]" for capacitor in capacitors])
                lines.append("print coupling_farad")
            for net in OPERATING_NETS:
                lines += [f"let {prefix}op_{net}_{code} = v({nets[net]})", f"print {prefix}op_{net}_{code}"]
            for quantity in STAGE2_QUANTITIES:
                terms = [f"@n.{device}.nsg13_lv_nmos[{quantity}]" for device in devices]
                lines += sum_lines(f"{prefix}m3_{quantity}_{code}", terms) + [f"print {prefix}m3_{quantity}_{code}"]
            lines += [f"let {prefix}rs3_drop_{code} = v({nets['s3']}) - v({nets['vss']})",
                      f"print {prefix}rs3_drop_{code}"]
            lines += [f"sp lin 1 {trim_bench.READ_HZ:g} {trim_bench.READ_HZ:g}",
                      f"let {prefix}s21_{code} = db(s_2_1)", f"print {prefix}s21_{code}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


OPERATING_NETS = ("g1", "g3", "g4", "rfout")


def macro_names():
    names = ["coupling_farad"] + [f"trim_s21_{code}" for code in CODES]
    for prefix in PREFIX.values():
        for code in CODES:
            names += [f"{prefix}s21_{code}", f"{prefix}rs3_drop_{code}"]
            names += [f"{prefix}op_{net}_{code}" for net in OPERATING_NETS]
            names += [f"{prefix}m3_{quantity}_{code}" for quantity in STAGE2_QUANTITIES]
    return names


# BLOCKS AT THE TRIMMED CODE
# Stage 2 and the buffer are each driven alone through 1 uF from an ideal source on their
# input net, loaded by the next stage as in the macro. The capacitor leaves the operating
# point alone and is 0.1 mohm in the band; switched off it is 1 aF. With the EMF on and
# the source at 0 V, the same capacitor shorts out1 for stage 1's Norton current.

def ac_driving_lines(nets):
    lines = []
    for net in DRIVEN_BLOCKS:
        lines += [f"Vdrive_{net} drive_{net} 0 dc 0 ac 0", f"Cdrive_{net} drive_{net} {nets[net]} 1e-18"]
    return lines


def drive_lines(net, on, acmag=None):
    acmag = int(on) if acmag is None else acmag
    return [f"alter cdrive_{net} = {'1e-6' if on else '1e-18'}", f"alter vdrive_{net} acmag = {acmag}"]


def read_point_lines(names):
    # The block figures at 1.6 GHz, printed from the band sweep's read point
    index = trim_bench.READ_INDEX
    lines = []
    for name, expression in names:
        lines += [f"let {name}_band = {expression}",
                  f"let {name}_re = real({name}_band[{index}])", f"let {name}_im = imag({name}_band[{index}])",
                  f"print {name}_re {name}_im"]
    return lines


# Stage 1's figures are read in both settings, out2's only in full gain
STAGE1_FIGURES = ("norton", "out1_admittance", "coupling", "front_end")
LATER_FIGURES = ("out2_admittance", "buffer_gain")


def block_lines(nets, setting):
    band = f"ac {BAND}"
    out1, out2 = nets["out1"], nets["out2"]
    prefix, suffix = PREFIX[setting], SUFFIX[setting]
    lines = []

    # FRONT END: LADDER AND STAGE 1 FROM THE EMF
    lines += emf_source_lines() + ["destroy all", band]
    lines += complex_lines([("out", f"v({out1})"), ("drive", f"v({nets['g1']}) - v({nets['s1']})")])
    lines += write_lines(f"ac_input{suffix}", ["out_re", "out_im", "drive_re", "drive_im"])
    lines += read_point_lines([(f"{prefix}front_end", f"v({out1})")])
    lines += [f"noise v({out1}) vport1 {BAND}", "setplot noise1", "let density = inoise_spectrum^2"]
    lines += write_lines(f"noise_input{suffix}", ["density"])

    # Norton current into out1 held at AC ground
    lines += drive_lines("out1", True, acmag=0) + ["destroy all", band]
    lines += read_point_lines([(f"{prefix}norton", "i(vdrive_out1)")])
    lines += ["alter vport1 acmag = 0"]

    # STAGE 2 AND THE BUFFER, EACH DRIVEN ALONE
    # out1's admittance and the gate divider come with stage 2's drive, out2's admittance
    # with the buffer's, each as current out of the drive per volt on the net. In reduced
    # gain only out1's drive is run again, for out1's admittance, and stage 2's gain from it
    # goes to the record beside full gain's.
    figures = {"out1": [(f"{prefix}out1_admittance", f"-i(vdrive_out1) / v({out1})"),
                        (f"{prefix}coupling", f"v({nets['g3']}) / v({out1})")],
               "out2": [("out2_admittance", f"-i(vdrive_out2) / v({out2})"),
                        ("buffer_gain", f"v({nets['load']}) / v({out2})")]}
    for net, (output, gate) in DRIVEN_BLOCKS.items():
        if setting and net != "out1":
            continue
        lines += drive_lines(net, True) + ["destroy all", band]
        lines += complex_lines([("out", f"v({nets[output]})"), ("drive", f"v({nets[gate]})")])
        lines += write_lines(f"ac_{net}{suffix}", ["out_re", "out_im", "drive_re", "drive_im"])
        lines += read_point_lines(figures[net])
        if not setting:
            lines += [f"noise v({nets[output]}) vdrive_{net} {BAND}", "setplot noise1",
                      "let density = inoise_spectrum^2"]
            lines += write_lines(f"noise_{net}", ["density"])
        lines += drive_lines(net, False)
    return lines


def block_names(setting):
    figures = STAGE1_FIGURES + (() if setting else LATER_FIGURES)
    return [name for figure in figures for name in complex_names(PREFIX[setting] + figure)]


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


def blocks_deck(env, nets, levels, code):
    lines = netlist_lines(env, "blocks and transfer sweeps at the trimmed code")
    lines += ac_driving_lines(nets) + dc_forcing_lines(nets) + [".control"]

    # BLOCKS
    for setting in SETTINGS:
        check = f"check_{PREFIX[setting]}blocks"
        lines += corner_lines(env, code, setting)
        lines += ["destroy all", "op", f"let {check} = v({nets['rfout']})", f"print {check}"]
        lines += block_lines(nets, setting)

    # TRANSFER SWEEPS
    for setting, net in SWEPT:
        centre = levels[setting][net]
        half_width, points = SWEEPS[net]
        step = 2 * half_width / (points - 1)
        drive = f"v({nets['g1']}) - v({nets['s1']})" if net == "g1" else f"v({nets[net]})"
        check = f"check_{PREFIX[setting]}{net}"
        lines += force_setup(net, levels[setting]) + corner_lines(env, code, setting)
        lines += ["destroy all", "op", f"let {check} = v({nets['rfout']})", f"print {check}",
                  f"dc vforce_{net} {centre - half_width:.9g} {centre + half_width + step / 2:.9g} {step:.9g}",
                  f"let sweep_in = {drive}", f"let sweep_out = v({nets[SWEPT_OUTPUT[net]]})"]
        lines += write_lines(f"dc_{net}{SUFFIX[setting]}", ["sweep_in", "sweep_out"])
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# Only stage 1's sweep is repeated in reduced gain
SWEPT = [(0, net) for net in SWEEPS] + [(1, "g1")]
CHECKS = [(setting, "blocks") for setting in SETTINGS] + SWEPT


def blocks_deck_names():
    names = [f"check_{PREFIX[setting]}{name}" for setting, name in CHECKS]
    return names + [name for setting in SETTINGS for name in block_names(setting)]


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

BLOCK_NAMES = ("input", "stage2", "buffer")
SETTING_NAMES = {0: "full gain", 1: "reduced gain (low_gain high)"}


@dataclass(frozen=True)
class SettingModel:
    """The model in one setting at the trimmed code, beside the transistors' S21 per code."""
    around: model.ReferenceBlocks
    points: dict
    model_s21: dict
    transistor_s21: dict
    blocks: list  # at 1.6 GHz
    blocker_blocks: list  # the same polynomials at the blocker's frequency
    gains: list
    noise_figures: list

    @property
    def error_db(self):
        return max(abs(self.model_s21[code] - self.transistor_s21[code]) for code in CODES)

    @property
    def iip3_dbm(self):
        return model.iip3_dbm(self.blocks)

    def desense_db(self, blocks=None):
        return model.desensitisation_db(blocks or self.blocker_blocks, model.emf_amplitude(BLOCKER_DBM))


def band_tables(folder, setting):
    points = trim_bench.BAND_POINTS
    columns = ["out_re", "out_im", "drive_re", "drive_im"]
    names = (f"input{SUFFIX[setting]}", "out1", "out2")
    tables = [read_table(folder / f"ac_{name}.txt", columns, points) for name in names]
    frequency = tables[0][:, 0]
    for name, table in zip(names[1:], tables[1:]):
        if not np.array_equal(table[:, 0], frequency):
            raise BenchError(f"ac_{name}.txt lies at other frequencies than ac_{names[0]}.txt")
    gains = [table[:, 1] + 1j * table[:, 2] for table in tables]
    # The first block's drive is M1's gate-source voltage per volt of EMF; the later
    # blocks' is the gate behind the coupling capacitor per volt on the input net.
    drives = [table[:, 3] + 1j * table[:, 4] for table in tables]
    densities = [read_table(folder / f"noise_{name}.txt", ["density"], points)[:, 1] for name in names]
    return frequency, gains, drives, densities


def sweep_fit(folder, net, setting):
    _, points = SWEEPS[net]
    table = read_table(folder / f"dc_{net}{SUFFIX[setting]}.txt", ["sweep_in", "sweep_out"], points)
    # The sweep is symmetric about the operating point, so its middle row is that point
    return model.fit_polynomial(table[:, 1], table[:, 2], table[points // 2, 1])


def polynomial_blocks(fits, gains, drives, index):
    return [model.block_at_frequency(name, fit, abs(gain[index]), abs(drive[index]))
            for name, fit, gain, drive in zip(BLOCK_NAMES, fits, gains, drives)]


def stage2_point(values, code, setting=0):
    prefix = PREFIX[setting]
    current = values[f"{prefix}m3_ids_{code}"]
    if current <= 0:
        raise BenchError(f"M3 carries {current:g} A at code {code} in {SETTING_NAMES[setting]}")
    m3 = {quantity: values[f"{prefix}m3_{quantity}_{code}"] for quantity in STAGE2_QUANTITIES}
    return model.Stage2Point(gm=m3["gm"], gmb=m3["gmb"], gds=m3["gds"],
                             source_ohm=values[f"{prefix}rs3_drop_{code}"] / current,
                             gate_total=m3["cgg"] + m3["cgsol"] + m3["cgdol"],
                             gate_drain=m3["cgd"] + m3["cgdol"], gate_source=m3["cgs"] + m3["cgsol"])


def figure(values, name):
    return complex(values[f"{name}_re"], values[f"{name}_im"])


def reference_blocks(values, blocks_values, setting):
    """Stage 1's Norton current and out1's admittance in this setting, the rest from full gain."""
    prefix = PREFIX[setting]
    around = model.ReferenceBlocks(
        norton=figure(blocks_values, f"{prefix}norton"),
        out1_admittance=figure(blocks_values, f"{prefix}out1_admittance"),
        coupling=figure(blocks_values, f"{prefix}coupling"), coupling_farad=values["coupling_farad"],
        out2_admittance=figure(blocks_values, "out2_admittance"), buffer=figure(blocks_values, "buffer_gain"),
        omega=2 * np.pi * trim_bench.READ_HZ)

    # Stage 1's Norton current over out1's admittance must give the voltage that the same
    # session measured at out1, or one of the two drives was not switched as the deck says
    measured = figure(blocks_values, f"{prefix}front_end")
    mismatch = abs(around.norton / around.out1_admittance / measured - 1)
    if mismatch > NORTON_TOLERANCE:
        raise BenchError(f"stage 1's Norton current over out1's admittance is {mismatch:.2e} away "
                         f"from out1's own voltage in {SETTING_NAMES[setting]}")
    return around


def setting_model(folder, values, blocks_values, code, setting, later_fits):
    # GAIN PER CODE
    # The front end, stage 2's gate divider, the load at out2 and the buffer come from the
    # block runs at the trimmed code; M3 from each code's own operating point.
    around = reference_blocks(values, blocks_values, setting)
    points = {index: stage2_point(values, index, setting) for index in CODES}
    model_s21 = model.s21_per_code(around, points, code)
    transistor_s21 = {index: values[f"{PREFIX[setting]}s21_{index}"] for index in CODES}

    # TRIMMED CODE
    frequency, gains, drives, densities = band_tables(folder, setting)
    for index, hertz in ((READ_INDEX, trim_bench.READ_HZ), (BLOCKER_INDEX, BLOCKER_HZ)):
        if abs(frequency[index] - hertz) > 1.0:
            raise BenchError(f"band point {index} lies at {frequency[index]:g} Hz, not {hertz:g} Hz")
    fits = [sweep_fit(folder, "g1", setting)] + later_fits
    noise_figures = [model.noise_figure_db([density[index] for density in densities],
                                           [gain[index] for gain in gains])
                     for index in range(len(frequency))]
    return SettingModel(around=around, points=points, model_s21=model_s21, transistor_s21=transistor_s21,
                        blocks=polynomial_blocks(fits, gains, drives, READ_INDEX),
                        blocker_blocks=polynomial_blocks(fits, gains, drives, BLOCKER_INDEX),
                        gains=gains, noise_figures=noise_figures), frequency


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    nets = net_names(netlist)

    # OPERATING POINTS AND S21 AT EVERY CODE
    values = run_deck(macro_deck(env, nets, *stage2_devices(netlist)), folder, macro_names(),
                      deck_name="model_macro.sp")
    # An untrimmable part is modelled at the code where production leaves it, as in the trim bench
    result = trim.trim(lambda code: values[f"trim_s21_{code}"])
    code = result.code
    levels = {setting: {net: values[f"{PREFIX[setting]}op_{net}_{code}"] for net in OPERATING_NETS}
              for setting in SETTINGS}

    # BLOCKS AND TRANSFER SWEEPS
    # Every operating point of the second session must leave rfout where the first left it
    # at this code and setting; this also shows that the second session drew the same
    # mismatch sample.
    blocks_values = run_deck(blocks_deck(env, nets, levels, code), folder, blocks_deck_names(),
                             deck_name="model_blocks.sp")
    for setting, name in CHECKS:
        shift = blocks_values[f"check_{PREFIX[setting]}{name}"] - levels[setting]["rfout"]
        if abs(shift) > OP_TOLERANCE_V:
            raise BenchError(f"the {name} run in {SETTING_NAMES[setting]} moved rfout from the first "
                             f"session's by {shift * 1e3:.1f} mV")

    # MODEL IN EACH SETTING
    later_fits = [sweep_fit(folder, net, 0) for net in ("g3", "g4")]
    full, frequency = setting_model(folder, values, blocks_values, code, 0, later_fits)
    reduced, _ = setting_model(folder, values, blocks_values, code, 1, later_fits)
    write_record(folder, result, {0: full, 1: reduced}, values, frequency)

    print(f"code = {code}")
    print(f"iip3_dbm = {full.iip3_dbm:.4f}")
    print(f"s21_model_db = {full.model_s21[code]:.4f}")
    print(f"s21_transistor_db = {full.transistor_s21[code]:.4f}")
    print(f"s21_error_db = {full.error_db:.4f}")
    print(f"nf_db = {max(full.noise_figures):.4f}")
    print(f"iip3_low_gain_dbm = {reduced.iip3_dbm:.4f}")
    print(f"iip3_rise_db = {reduced.iip3_dbm - full.iip3_dbm:.4f}")
    print(f"s21_error_low_gain_db = {reduced.error_db:.4f}")
    print(f"desense_db = {full.desense_db():.4f}")
    print(f"desense_low_gain_db = {reduced.desense_db():.4f}")


def block_lines_of_record(blocks):
    lines = [f"  {block.name:8s} {block.a1:12.5g} {block.a2:12.5g} {block.a3:12.5g}"
             f"  iip3 {model.available_power_dbm(model.iip3_amplitude(block)):8.2f} dBm at its input"
             if block.a3 else f"  {block.name:8s} {block.a1:12.5g} linear" for block in blocks]
    cascade = model.cascade(blocks)
    return lines + [f"  cascade  {cascade.a1:12.5g} {cascade.a2:12.5g} {cascade.a3:12.5g}"]


def write_record(folder, result, settings, values, frequency):
    code = result.code
    full = settings[0]
    around = full.around
    load = model.load_admittance(around.out2_admittance, full.points[code])
    stage2 = model.stage2_gain(around.coupling, full.points[code], load)
    lines = [f"trimmed code {code}"]
    if not result.trimmable:
        lines.append(f"untrimmable: {result.untrimmable_reason}")

    # FULL GAIN
    lines.append("blocks at 1.6 GHz in full gain (a1, a2 per V, a3 per V^2)")
    lines += block_lines_of_record(full.blocks)
    lines.append("linear blocks at 1.6 GHz at the trimmed code in full gain")
    lines.append(f"  front end, v(out1) per V of EMF: {abs(around.norton / around.out1_admittance):.4f}")
    lines.append(f"  stage 2, v(out2) per V at out1, model / transistors: {abs(stage2):.4f} / "
                 f"{abs(full.gains[1][READ_INDEX]):.4f} "
                 f"({20 * np.log10(abs(stage2 / full.gains[1][READ_INDEX])):+.3f} dB)")
    lines.append(f"  Gm1 {abs(around.norton) * 1e3:.2f} mS per V of EMF, out1's admittance "
                 f"{around.out1_admittance.real * 1e3:.2f} {around.out1_admittance.imag * 1e3:+.2f}j mS")
    lines.append(f"  gate divider v(g3)/v(out1) {abs(around.coupling):.4f} with Cc "
                 f"{around.coupling_farad * 1e12:.3f} pF, buffer v(load)/v(out2) {abs(around.buffer):.4f}")
    lines.append(f"  load at out2 without M3: {1 / load.real:.2f} ohm in parallel with "
                 f"{load.imag / around.omega * 1e15:.1f} fF")

    # REDUCED GAIN
    reduced = settings[1]
    stage2_reduced = read_table(folder / f"ac_out1{SUFFIX[1]}.txt", ["out_re", "out_im", "drive_re", "drive_im"],
                                trim_bench.BAND_POINTS)[READ_INDEX]
    stage2_reduced = complex(stage2_reduced[1], stage2_reduced[2])
    lines.append("blocks at 1.6 GHz in reduced gain (stage 2 and the buffer measured in full gain)")
    lines += block_lines_of_record(reduced.blocks)
    lines.append("linear blocks at 1.6 GHz at the trimmed code in reduced gain")
    lines.append(f"  front end, v(out1) per V of EMF: "
                 f"{abs(reduced.around.norton / reduced.around.out1_admittance):.4f}")
    lines.append(f"  Gm1 {abs(reduced.around.norton) * 1e3:.2f} mS per V of EMF, out1's admittance "
                 f"{reduced.around.out1_admittance.real * 1e3:.2f} "
                 f"{reduced.around.out1_admittance.imag * 1e3:+.2f}j mS, "
                 f"gate divider {abs(reduced.around.coupling):.4f}")
    lines.append(f"  stage 2, v(out2) per V at out1, transistors in reduced / full gain: "
                 f"{abs(stage2_reduced):.4f} / {abs(full.gains[1][READ_INDEX]):.4f}")

    # INTERCEPTS AND BLOCKER
    lines.append("stage intercepts referred to the source EMF at 1.6 GHz, own cubic term only "
                 "(dBm available; full gain, reduced gain)")
    referred = {setting: model.stage_intercepts(settings[setting].blocks) for setting in SETTINGS}
    for index, name in enumerate(("stage 1 with the ladder", "stage 2", "buffer")):
        lines.append(f"  {name:24s} " + "  ".join(f"{model.available_power_dbm(referred[setting][index]):8.2f}"
                                                 for setting in SETTINGS))
    lines.append(f"  {'cascade':24s} " + "  ".join(f"{settings[setting].iip3_dbm:8.2f}" for setting in SETTINGS))
    lines.append(f"desensitisation of a small 1.6 GHz tone by a {BLOCKER_DBM:g} dBm blocker at "
                 f"{BLOCKER_HZ / 1e9:g} GHz, dB (full gain, reduced gain)")
    lines.append("  blocks at the blocker's frequency   " +
                 "  ".join(f"{settings[setting].desense_db():7.3f}" for setting in SETTINGS))
    lines.append("  1.6 GHz blocks standing in          " +
                 "  ".join(f"{settings[setting].desense_db(settings[setting].blocks):7.3f}" for setting in SETTINGS))
    lines.append(f"blocks at {BLOCKER_HZ / 1e9:g} GHz (full gain, then reduced gain)")
    for setting in SETTINGS:
        lines += block_lines_of_record(settings[setting].blocker_blocks)

    # PER CODE
    for setting in SETTINGS:
        state = settings[setting]
        load = model.load_admittance(state.around.out2_admittance, state.points[code])
        lines.append(f"S21 at 1.6 GHz in {SETTING_NAMES[setting]} (code, M3 gm mS, gmb mS, gds mS, Rs3 ohm, "
                     "Id mA, Cin fF, model dB, transistors dB, model less transistors dB)")
        for index in CODES:
            point = state.points[index]
            current = values[f"{PREFIX[setting]}m3_ids_{index}"]
            lines.append(f"  {index:2d}  {point.gm * 1e3:7.3f}  {point.gmb * 1e3:6.3f}  {point.gds * 1e3:6.3f}"
                         f"  {point.source_ohm:6.3f}  {current * 1e3:6.3f}"
                         f"  {abs(model.input_capacitance(point, load)) * 1e15:6.1f}"
                         f"  {state.model_s21[index]:8.3f}  {state.transistor_s21[index]:8.3f}"
                         f"  {state.model_s21[index] - state.transistor_s21[index]:+7.3f}")

    lines.append("model noise figure at the trimmed code (GHz, dB in full gain, dB in reduced gain)")
    lines += [f"  {hertz / 1e9:6.3f}  {first:6.3f}  {second:6.3f}" for hertz, first, second
              in zip(frequency, full.noise_figures, reduced.noise_figures)]
    (folder / "model_record.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, model.ModelError, ValueError, OSError) as error:
        # signoff reads any line with an equals sign as a figure
        print("model bench failed: " + str(error).replace("=", ":"), file=sys.stderr)
        sys.exit(1)

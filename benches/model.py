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
# One session without resets: codes, supplies and temperature move by alter, and each
# code gives M3's operating point and the transistors' S21 at 1.6 GHz.

def macro_deck(env, nets, devices, capacitors):
    lines = netlist_lines(env, "operating points and S21 at every code") + [".control"]

    # PRODUCTION READS
    supply = trim_bench.TRIM_SUPPLY
    lines += trim_bench.condition_lines(supply, supply, trim_bench.TRIM_TEMP)
    for code in CODES:
        lines += trim_bench.code_lines(code, supply)
        lines += ["destroy all", f"sp lin 1 {trim_bench.READ_HZ:g} {trim_bench.READ_HZ:g}",
                  f"let trim_s21_{code} = db(s_2_1)", f"print trim_s21_{code}"]

    # CORNER CONDITIONS
    corner_supply = float(env["SIGNOFF_VDD"])
    lines += trim_bench.condition_lines(corner_supply, float(env["SIGNOFF_VDDB"]), float(env["SIGNOFF_TEMP"]))
    for code in CODES:
        lines += trim_bench.code_lines(code, corner_supply) + ["destroy all", "op"]
        if code == CODES[0]:
            lines += sum_lines("coupling_farad", [f"@c.{capacitor}.c1[capacitance]" for capacitor in capacitors])
            lines.append("print coupling_farad")
        for net in OPERATING_NETS:
            lines += [f"let op_{net}_{code} = v({nets[net]})", f"print op_{net}_{code}"]
        for quantity in STAGE2_QUANTITIES:
            terms = [f"@n.{device}.nsg13_lv_nmos[{quantity}]" for device in devices]
            lines += sum_lines(f"m3_{quantity}_{code}", terms) + [f"print m3_{quantity}_{code}"]
        lines += [f"let rs3_drop_{code} = v({nets['s3']}) - v({nets['vss']})", f"print rs3_drop_{code}"]
        lines += [f"sp lin 1 {trim_bench.READ_HZ:g} {trim_bench.READ_HZ:g}",
                  f"let s21_{code} = db(s_2_1)", f"print s21_{code}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


OPERATING_NETS = ("g1", "g3", "g4", "rfout")


def macro_names():
    names = ["coupling_farad"]
    for code in CODES:
        names += [f"trim_s21_{code}", f"s21_{code}", f"rs3_drop_{code}"]
        names += [f"op_{net}_{code}" for net in OPERATING_NETS]
        names += [f"m3_{quantity}_{code}" for quantity in STAGE2_QUANTITIES]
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


BLOCK_FIGURES = ("norton", "out1_admittance", "coupling", "out2_admittance", "buffer_gain", "front_end")


def block_lines(nets):
    band = f"ac {BAND}"
    out1, out2 = nets["out1"], nets["out2"]
    lines = []

    # FRONT END: LADDER AND STAGE 1 FROM THE EMF
    lines += emf_source_lines() + ["destroy all", band]
    lines += complex_lines([("out", f"v({out1})"), ("drive", f"v({nets['g1']}) - v({nets['s1']})")])
    lines += write_lines("ac_input", ["out_re", "out_im", "drive_re", "drive_im"])
    lines += read_point_lines([("front_end", f"v({out1})")])
    lines += [f"noise v({out1}) vport1 {BAND}", "setplot noise1", "let density = inoise_spectrum^2"]
    lines += write_lines("noise_input", ["density"])

    # Norton current into out1 held at AC ground
    lines += drive_lines("out1", True, acmag=0) + ["destroy all", band]
    lines += read_point_lines([("norton", "i(vdrive_out1)")])
    lines += ["alter vport1 acmag = 0"]

    # STAGE 2 AND THE BUFFER, EACH DRIVEN ALONE
    # out1's admittance and the gate divider come with stage 2's drive, out2's admittance
    # with the buffer's, each as current out of the drive per volt on the net.
    figures = {"out1": [("out1_admittance", f"-i(vdrive_out1) / v({out1})"),
                        ("coupling", f"v({nets['g3']}) / v({out1})")],
               "out2": [("out2_admittance", f"-i(vdrive_out2) / v({out2})"),
                        ("buffer_gain", f"v({nets['load']}) / v({out2})")]}
    for net, (output, gate) in DRIVEN_BLOCKS.items():
        lines += drive_lines(net, True) + ["destroy all", band]
        lines += complex_lines([("out", f"v({nets[output]})"), ("drive", f"v({nets[gate]})")])
        lines += write_lines(f"ac_{net}", ["out_re", "out_im", "drive_re", "drive_im"])
        lines += read_point_lines(figures[net])
        lines += [f"noise v({nets[output]}) vdrive_{net} {BAND}", "setplot noise1",
                  "let density = inoise_spectrum^2"]
        lines += write_lines(f"noise_{net}", ["density"]) + drive_lines(net, False)
    return lines


def block_names():
    return [name for figure in BLOCK_FIGURES for name in complex_names(figure)]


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
    lines += corner_lines(env, code) + ["destroy all", "op", f"let check_blocks = v({nets['rfout']})",
                                        "print check_blocks"]
    lines += block_lines(nets)

    # TRANSFER SWEEPS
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


CHECKS = ("blocks",) + tuple(SWEEPS)


def blocks_deck_names():
    return [f"check_{name}" for name in CHECKS] + block_names()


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

def blocks_at_trimmed_code(folder):
    points = trim_bench.BAND_POINTS
    columns = ["out_re", "out_im", "drive_re", "drive_im"]
    tables = [read_table(folder / f"ac_{name}.txt", columns, points) for name in ("input", "out1", "out2")]
    frequency = tables[0][:, 0]
    gains = [table[:, 1] + 1j * table[:, 2] for table in tables]
    # The first block's drive is M1's gate-source voltage per volt of EMF; the later
    # blocks' is the gate behind the coupling capacitor per volt on the input net.
    drives = [table[:, 3] + 1j * table[:, 4] for table in tables]
    densities = [read_table(folder / f"noise_{name}.txt", ["density"], points)[:, 1]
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


def stage2_point(values, code):
    current = values[f"m3_ids_{code}"]
    if current <= 0:
        raise BenchError(f"M3 carries {current:g} A at code {code}")
    m3 = {quantity: values[f"m3_{quantity}_{code}"] for quantity in STAGE2_QUANTITIES}
    return model.Stage2Point(gm=m3["gm"], gmb=m3["gmb"], gds=m3["gds"],
                             source_ohm=values[f"rs3_drop_{code}"] / current,
                             gate_total=m3["cgg"] + m3["cgsol"] + m3["cgdol"],
                             gate_drain=m3["cgd"] + m3["cgdol"], gate_source=m3["cgs"] + m3["cgsol"])


def figure(values, name):
    return complex(values[f"{name}_re"], values[f"{name}_im"])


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
    levels = {net: values[f"op_{net}_{code}"] for net in OPERATING_NETS}

    # BLOCKS AND TRANSFER SWEEPS
    # Every operating point of the second session must leave rfout where the first left it
    # at this code; this also shows that the second session drew the same mismatch sample.
    blocks_values = run_deck(blocks_deck(env, nets, levels, code), folder, blocks_deck_names(),
                             deck_name="model_blocks.sp")
    for name in CHECKS:
        shift = blocks_values[f"check_{name}"] - levels["rfout"]
        if abs(shift) > OP_TOLERANCE_V:
            raise BenchError(f"the {name} run moved rfout from the first session's by {shift * 1e3:.1f} mV")

    # GAIN PER CODE
    # The front end, stage 2's gate divider, the load at out2 and the buffer come from the
    # block runs at the trimmed code; M3 from each code's own operating point.
    blocks_around = model.ReferenceBlocks(
        norton=figure(blocks_values, "norton"), out1_admittance=figure(blocks_values, "out1_admittance"),
        coupling=figure(blocks_values, "coupling"), coupling_farad=values["coupling_farad"],
        out2_admittance=figure(blocks_values, "out2_admittance"), buffer=figure(blocks_values, "buffer_gain"),
        omega=2 * np.pi * trim_bench.READ_HZ)
    # Stage 1's Norton current over out1's admittance must give the voltage that the same
    # session measured at out1, or one of the two drives was not switched as the deck says
    measured = figure(blocks_values, "front_end")
    mismatch = abs(blocks_around.norton / blocks_around.out1_admittance / measured - 1)
    if mismatch > NORTON_TOLERANCE:
        raise BenchError(f"stage 1's Norton current over out1's admittance is {mismatch:.2e} away "
                         "from out1's own voltage")
    points = {index: stage2_point(values, index) for index in CODES}
    model_s21 = model.s21_per_code(blocks_around, points, code)
    error = max(abs(model_s21[index] - values[f"s21_{index}"]) for index in CODES)

    # TRIMMED CODE
    frequency, gains, drives, densities = blocks_at_trimmed_code(folder)
    if abs(frequency[READ_INDEX] - trim_bench.READ_HZ) > 1.0:
        raise BenchError(f"band point {READ_INDEX} lies at {frequency[READ_INDEX]:g} Hz, not 1.6 GHz")
    blocks = polynomial_blocks(folder, gains, drives)
    noise_figures = [model.noise_figure_db([density[index] for density in densities],
                                           [gain[index] for gain in gains])
                     for index in range(len(frequency))]
    write_record(folder, result, blocks, model_s21, values, noise_figures, frequency,
                 points, blocks_around, gains)

    print(f"code = {code}")
    print(f"iip3_dbm = {model.iip3_dbm(blocks):.4f}")
    print(f"s21_model_db = {model_s21[code]:.4f}")
    print(f"s21_transistor_db = {values[f's21_{code}']:.4f}")
    print(f"s21_error_db = {error:.4f}")
    print(f"nf_db = {max(noise_figures):.4f}")


def write_record(folder, result, blocks, model_s21, values, noise_figures, frequency,
                 points, around, gains):
    cascade = model.cascade(blocks)
    load = model.load_admittance(around.out2_admittance, points[result.code])
    stage2 = model.stage2_gain(around.coupling, points[result.code], load)
    lines = [f"trimmed code {result.code}"]
    if not result.trimmable:
        lines.append(f"untrimmable: {result.untrimmable_reason}")
    lines.append("blocks at 1.6 GHz (a1, a2 per V, a3 per V^2)")
    lines += [f"  {block.name:8s} {block.a1:12.5g} {block.a2:12.5g} {block.a3:12.5g}"
              f"  iip3 {model.available_power_dbm(model.iip3_amplitude(block)):8.2f} dBm at its input"
              if block.a3 else f"  {block.name:8s} {block.a1:12.5g} linear" for block in blocks]
    lines.append(f"  cascade  {cascade.a1:12.5g} {cascade.a2:12.5g} {cascade.a3:12.5g}")
    lines.append("linear blocks at 1.6 GHz at the trimmed code")
    lines.append(f"  front end, v(out1) per V of EMF: {abs(around.norton / around.out1_admittance):.4f}")
    lines.append(f"  stage 2, v(out2) per V at out1, model / transistors: {abs(stage2):.4f} / "
                 f"{abs(gains[1][READ_INDEX]):.4f} ({20 * np.log10(abs(stage2 / gains[1][READ_INDEX])):+.3f} dB)")
    lines.append(f"  Gm1 {abs(around.norton) * 1e3:.2f} mS per V of EMF, out1's admittance "
                 f"{around.out1_admittance.real * 1e3:.2f} {around.out1_admittance.imag * 1e3:+.2f}j mS")
    lines.append(f"  gate divider v(g3)/v(out1) {abs(around.coupling):.4f} with Cc {around.coupling_farad * 1e12:.3f} pF, "
                 f"buffer v(load)/v(out2) {abs(around.buffer):.4f}")
    lines.append(f"  load at out2 without M3: {1 / load.real:.2f} ohm in parallel with "
                 f"{load.imag / around.omega * 1e15:.1f} fF")
    lines.append("S21 at 1.6 GHz (code, M3 gm mS, gmb mS, gds mS, Rs3 ohm, Id mA, Cin fF, "
                 "model dB, transistors dB, model less transistors dB)")
    for index in CODES:
        point = points[index]
        lines.append(f"  {index:2d}  {point.gm * 1e3:7.3f}  {point.gmb * 1e3:6.3f}  {point.gds * 1e3:6.3f}"
                     f"  {point.source_ohm:6.3f}  {values[f'm3_ids_{index}'] * 1e3:6.3f}"
                     f"  {abs(model.input_capacitance(point, load)) * 1e15:6.1f}"
                     f"  {model_s21[index]:8.3f}  {values[f's21_{index}']:8.3f}"
                     f"  {model_s21[index] - values[f's21_{index}']:+7.3f}")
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

#!/usr/bin/env python3

import argparse
import csv
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from omega_lna import trim  # noqa: E402
from omega_lna.spice import SpiceError, run_deck  # noqa: E402

UPPER_LEVELS = ("coil.sp", "lna_match.sp", "lna.sp")
CODES = range(trim.CODE_MIN, trim.CODE_MAX + 1)

TRIM_TEMP = 27.0
TRIM_SUPPLY = 1.20
SOURCE_TEMP = 16.85  # 290 K noise reference

READ_HZ = 1.6e9
BAND_START_HZ = 0.8e9
BAND_STOP_HZ = 2.4e9
BAND_POINTS = 33
READ_INDEX = 16  # 1.6 GHz in the band sweep

BOLTZMANN = 1.380649e-23

BAND_RECORD = "band_record.csv"
RECORD_TOLERANCE_DB = 1e-4  # printed figures carry seven digits


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDB")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError("missing environment: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def low_gain():
    setting = os.environ.get("SIGNOFF_LOW_GAIN", "0")
    if setting not in ("0", "1", "0.0", "1.0"):
        raise SpiceError(f"low_gain is {setting!r}, not 0 or 1")
    return int(float(setting))


def netlist_lines(env, circuits):
    lines = ["* trim bench", f".include {Path(env['SIGNOFF_HEADER']).resolve()}",
             f".include {Path(env['SIGNOFF_NETLIST']).resolve()}"]
    lines += [f".include {(circuits / name).resolve()}" for name in UPPER_LEVELS]
    lines += [f".include {ROOT / 'benches' / 'fixture.inc'}", ".param code=0",
              f".param low_gain={low_gain()}", ""]
    return lines + port_lines(float(env["SIGNOFF_TEMP"]))


def port_lines(circuit_temp):
    # Rsource is a 1 mohm stub during sp and becomes the 50 ohm source during noise, while
    # Vport1 drops its own z0. Port impedances are noiseless in ngspice, so Vport2 is a noiseless load.
    # The resistor's temp= instance parameter sets a wrong noise temperature in ngspice 45
    # (temp=16.85 gives 317 K at any circuit temperature), so dtemp against the corner is used.
    source_dtemp = SOURCE_TEMP - circuit_temp
    return ["Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50",
            f"Rsource port1 rfin 1m dtemp={source_dtemp:.6g}",
            "Vport2 load 0 dc 0 ac 0 portnum 2 z0 50", ""]


def noise_figure_lines(name, record=None):
    # inoise is referred to Vport1, so the 290 K source's own share sets the floor
    noise_floor = 4 * BOLTZMANN * 290 * 50
    lines = ["alter vport1 z0=1m", "alter rsource resistance=50", "destroy all",
             f"noise v(load) vport1 lin {BAND_POINTS} {BAND_START_HZ:g} {BAND_STOP_HZ:g}",
             "setplot noise1",
             f"let nf_band = 10*log10(inoise_spectrum^2/{noise_floor:.6e})",
             f"let {name} = vecmax(nf_band)", f"print {name}"]
    if record:
        lines.append(f"wrdata {record} nf_band")
    return lines


def band_file(quantity, code):
    return f"{quantity}_band_{code}.txt"


def condition_lines(supply, buffer_supply, temp):
    return [f"alter vvdd dc={supply:g}", f"alter vvddb dc={buffer_supply:g}", f"option temp={temp:g}"]


def code_lines(code, supply):
    # A trim pin's high level follows the supply, as {vdd*bitK} in supply.inc
    return [f"alter vtrim{bit} dc={supply * ((code >> bit) & 1):g}" for bit in range(4)]


def setting_lines(supply, reduced):
    return [f"alter vlow_gain dc={supply * reduced:g}"]


def production_lines(codes):
    # Production trims in full gain, and the code then holds in either setting
    lines = condition_lines(TRIM_SUPPLY, TRIM_SUPPLY, TRIM_TEMP) + setting_lines(TRIM_SUPPLY, 0)
    for code in codes:
        lines += code_lines(code, TRIM_SUPPLY)
        lines += ["destroy all", f"sp lin 1 {READ_HZ:g} {READ_HZ:g}",
                  f"let trim_s21_{code} = db(s_2_1)", f"print trim_s21_{code}"]
    return lines


def corner_lines(env, codes, reduced=0):
    # The noise sweeps leave the ports altered, so every S-parameter sweep runs before them
    corner_supply = float(env["SIGNOFF_VDD"])
    lines = condition_lines(corner_supply, float(env["SIGNOFF_VDDB"]), float(env["SIGNOFF_TEMP"]))
    lines += setting_lines(corner_supply, reduced)
    for code in codes:
        lines += code_lines(code, corner_supply)
        lines += ["destroy all",
                  f"sp lin {BAND_POINTS} {BAND_START_HZ:g} {BAND_STOP_HZ:g}",
                  "let s21_band = db(s_2_1)",
                  f"let s21_{code} = s21_band[{READ_INDEX}]",
                  f"let ripple_{code} = vecmax(s21_band) - vecmin(s21_band)",
                  f"print s21_{code} ripple_{code}",
                  f"wrdata {band_file('s21', code)} s21_band"]
        if code == codes[0]:
            lines += [f"let read_hz = real(frequency[{READ_INDEX}])", "print read_hz"]
    for code in codes:
        lines += code_lines(code, corner_supply)
        lines += noise_figure_lines(f"nf_max_{code}", band_file("nf", code))
    return lines


def control_lines(*parts):
    # The netlist is loaded once, and code, supplies and temperature change by alter and option
    # temp, because a reset re-parses the extracted core (about 1.3 s each). The session keeps
    # its mismatch sample throughout. In all 84 runs of a sign-off, every value in the log came
    # back within 1e-5 dB of alterparam with a reset before each sweep.
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for part in parts:
        lines += part
    return lines + [".endc", ".end"]


def value_names(production_codes=CODES, corner_codes=CODES):
    names = ["read_hz"] + [f"trim_s21_{code}" for code in production_codes]
    for code in corner_codes:
        names += [f"s21_{code}", f"ripple_{code}", f"nf_max_{code}"]
    return names


def write_record(folder, result, values):
    lines = ["production reads (code, S21 dB at 27 C and 1.20 V)"]
    lines += [f"  {code:2d}  {gain:8.3f}" for code, gain in result.reads]
    if result.untrimmable_reason:
        lines.append(f"untrimmable: {result.untrimmable_reason}")
    lines.append("table at the corner (code, S21 dB, ripple dB, NF max dB)")
    lines += [f"  {code:2d}  {values[f's21_{code}']:8.3f}  {values[f'ripple_{code}']:6.3f}"
              f"  {values[f'nf_max_{code}']:6.3f}" for code in CODES if f"s21_{code}" in values]
    (folder / "trim_record.txt").write_text("\n".join(lines) + "\n")


def read_band(path):
    if not path.exists():
        raise SpiceError(f"ngspice wrote no {path.name}")
    rows = path.read_text().splitlines()
    header, data = rows[0].split(), [row.split() for row in rows[1:] if row.strip()]
    if len(header) != 2 or header[0] != "frequency":
        raise SpiceError(f"{path.name} starts with {rows[0]!r}, not frequency and one vector")
    if len(data) != BAND_POINTS or any(len(row) != 2 for row in data):
        raise SpiceError(f"{path.name} holds {len(data)} rows, not {BAND_POINTS} of two columns")
    return [(float(frequency), float(value)) for frequency, value in data]


def write_band_record(folder, values, codes=CODES):
    # The band files must agree with the printed figures, or the record is not this run's
    rows = []
    for code in codes:
        s21 = read_band(folder / band_file("s21", code))
        nf = read_band(folder / band_file("nf", code))
        if [hz for hz, _ in s21] != [hz for hz, _ in nf]:
            raise SpiceError(f"S21 and noise figure of code {code} lie at different frequencies")
        checks = ((s21[READ_INDEX][1], values[f"s21_{code}"], "S21 at 1.6 GHz"),
                  (max(value for _, value in nf), values[f"nf_max_{code}"], "highest noise figure"))
        for recorded, printed, what in checks:
            if abs(recorded - printed) > RECORD_TOLERANCE_DB * max(1.0, abs(printed)):
                raise SpiceError(f"{what} of code {code} reads {recorded:g} dB in the band file "
                                 f"and {printed:g} dB in the log")
        rows += [(code, hz, gain, noise) for (hz, gain), (_, noise) in zip(s21, nf)]

    with open(folder / BAND_RECORD, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "frequency_hz", "s21_db", "nf_db"])
        writer.writerows([code, f"{hz:.10g}", f"{gain:.6f}", f"{noise:.6f}"]
                         for code, hz, gain, noise in rows)
    for code in codes:
        for quantity in ("s21", "nf"):
            (folder / band_file(quantity, code)).unlink()


def sample_run(env, folder, netlist, reduced=0):
    """A mismatch sample, or a run in reduced gain, needs the corner's figures at its trimmed code only.

    The production reads pick the code in one session, and a second session reads the part at
    that code, first at 27 C and 1.20 V again and then at the corner. Both load the same header
    and seed, so they hold the same sample, which the repeated read must show.
    """
    deck = "\n".join(netlist + control_lines(production_lines(CODES))) + "\n"
    reads = run_deck(deck, folder, [f"trim_s21_{code}" for code in CODES], deck_name="trim_reads.sp")
    result = trim.trim(lambda code: reads[f"trim_s21_{code}"])
    code = result.code

    deck = "\n".join(netlist + control_lines(production_lines([code]), corner_lines(env, [code], reduced))) + "\n"
    values = run_deck(deck, folder, value_names([code], [code]), deck_name="trim.sp")
    again, first = values[f"trim_s21_{code}"], reads[f"trim_s21_{code}"]
    if abs(again - first) > RECORD_TOLERANCE_DB * max(1.0, abs(first)):
        raise SpiceError(f"code {code} read {first:g} dB in the first session and {again:g} dB in the "
                         "second, so the two sessions do not hold the same sample")
    return {**reads, **values}, result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--circuits", type=Path, default=ROOT / "circuits", metavar="DIR",
                        help="take coil.sp, lna_match.sp and lna.sp from DIR "
                             "instead of the project's circuits/, to try the bench on a stand-in")
    circuits = parser.parse_args().circuits

    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    netlist = netlist_lines(env, circuits)
    reduced = low_gain()
    if os.environ.get("SIGNOFF_SEED") or reduced:
        # In reduced gain only the trimmed code's figures are needed
        values, result = sample_run(env, folder, netlist, reduced)
        corner_codes = [result.code]
    else:
        deck = "\n".join(netlist + control_lines(production_lines(CODES), corner_lines(env, list(CODES)))) + "\n"
        values = run_deck(deck, folder, value_names(), deck_name="trim.sp")
        result = trim.trim(lambda code: values[f"trim_s21_{code}"])
        corner_codes = list(CODES)
    if abs(values["read_hz"] - READ_HZ) > 1.0:
        raise SpiceError(f"band point {READ_INDEX} lies at {values['read_hz']:g} Hz, not 1.6 GHz")

    # TRIM
    code = result.code
    s21_db = values[f"s21_{code}"]
    # A part counts as in the window only when it trimmed and its gain stays there at the corner
    in_window = result.trimmable and trim.in_window(s21_db)
    write_record(folder, result, values)
    write_band_record(folder, values, corner_codes)

    print(f"code = {code}")
    print(f"s21_db = {s21_db:.4f}")
    print(f"nf_max_db = {values[f'nf_max_{code}']:.4f}")
    print(f"s21_ripple_db = {values[f'ripple_{code}']:.4f}")
    if reduced:
        return
    print(f"in_window = {int(in_window)}")
    print(f"s21_trim_db = {result.gain_db:.4f}")
    print(f"s21_drift_db = {s21_db - values[f'trim_s21_{code}']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, OSError) as error:
        # signoff reads any line with an equals sign as a figure
        print("trim bench failed: " + str(error).replace("=", ":"), file=sys.stderr)
        sys.exit(1)

# ----------------------------------------------------------------------------
# modelsweep.py
# Long sweeps on the Verilog-A model, outside sign-off
# ----------------------------------------------------------------------------

import csv
import re
import sys
import tomllib
from pathlib import Path

from . import filterbench, measure, modelbench
from .measure import MeasureError

ROOT = modelbench.ROOT

# two tones centred on 1 MHz; every tone and product is a multiple of 25 kHz,
# so a 40 us record holds whole periods of each
CENTRE_HZ = 1e6
AMPLITUDES_MVPP = (6.25, 12.5, 25, 50, 100)
SPACINGS_KHZ = (50, 100, 200, 400)
NOMINAL_MVPP = 25
NOMINAL_KHZ = 100
SETTLE = 40e-6
RECORD = 40e-6

BAND_FIGURES = ("f0_mhz", "ripple_db", "reject_500k_db", "reject_2m_db", "gain_db")


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def band(found, folder, name):
    figures = measure.passband(*modelbench.model_response(found, folder, name))
    return {"f0_mhz": figures.f0 / 1e6, "gain_db": figures.gain_db, "ripple_db": figures.ripple_db,
            "reject_500k_db": figures.reject_500k_db, "reject_2m_db": figures.reject_2m_db}


def two_tone(found, folder, amplitude_mvpp, spacing_khz):
    """IM3 of the model in dBc, worse product, for two equal tones at the source EMF."""
    peak = amplitude_mvpp / 2 * 1e-3
    low = CENTRE_HZ - spacing_khz * 500
    high = CENTRE_HZ + spacing_khz * 500
    source = "\n".join([f"vtone1   emf1 vcm dc 0 sin(0 {peak:g} {low:g})",
                        f"vtone2   emf emf1 sin(0 {peak:g} {high:g})"])
    stop = SETTLE + RECORD
    name = f"im3_{amplitude_mvpp:g}mvpp_{spacing_khz:g}khz".replace(".", "p")
    data = modelbench.run_model(found, folder, name, f"tran 4n {stop:g} {SETTLE - 1e-6:g} 4n", "v(out)", 2,
                                source=source)
    return measure.im3_dbc(data[:, 0], data[:, 1], low, high, SETTLE, stop)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def codes_bench(header, netlist, vdd, temp, folder):
    """Every trim code at the corner, which must be 27 C and 1.8 V."""
    lines = []
    with modelbench.Blocks(header, netlist, 0, vdd, folder) as blocks:
        for code in range(16):
            figures = band(blocks.measure(vdd, temp, code=code), folder, f"model_code{code}")
            lines += [f"code{code}_{key} = {value:.5g}" for key, value in figures.items()]
    return lines


def point_name(temp, vdd):
    """m40c_1v62 for -40 C and 1.62 V."""
    return f"{'m' if temp < 0 else ''}{abs(temp):g}c_{vdd:.2f}".replace(".", "v")


def drift_lines(f0):
    """The drift bench's figures, from f0 in MHz by (temperature, supply)."""
    supply = {volts: f0[(filterbench.TRIM_TEMP, volts)] for volts in filterbench.DRIFT_SUPPLY}
    temps = {temp: f0[(temp, filterbench.TRIM_VOLTS)] for temp in filterbench.DRIFT_TEMPS}
    lines = [f"f0_{volts:.2f}_mhz".replace(".", "v") + f" = {value:.6g}" for volts, value in supply.items()]
    lines += [f"f0_{temp:+.0f}c_mhz".replace("+", "").replace("-", "m") + f" = {value:.6g}"
              for temp, value in temps.items()]
    return lines + [f"drift_supply_pct = {measure.spread_pct(supply, filterbench.TRIM_VOLTS):.4g}",
                    f"drift_temp_pct = {measure.spread_pct(temps, filterbench.TRIM_TEMP):.4g}"]


# The block deck is parsed once, so the nine points cost little more than
# their small-signal runs.
def pvt_bench(filter_, header, netlist, vdd):
    """The code searched on the transistors at 27 C and 1.8 V, the model over temperature and supply."""
    code, _ = filter_.search()
    lines = [f"trim_code = {code}"]
    f0 = {}
    with modelbench.Blocks(header, netlist, code, filterbench.TRIM_VOLTS, filter_.folder) as blocks:
        for temp in filterbench.DRIFT_TEMPS:
            for volts in filterbench.DRIFT_SUPPLY:
                name = point_name(temp, volts)
                figures = band(blocks.measure(volts, temp), filter_.folder, f"model_{name}")
                f0[(temp, volts)] = figures["f0_mhz"]
                lines += [f"{name}_{key} = {value:.5g}" for key, value in figures.items()]
    return lines + drift_lines(f0)


def im3_bench(filter_, header, netlist, vdd):
    """IM3 of the model against tone amplitude and spacing, with the third-order terms measured."""
    code, _ = filter_.search()
    found = modelbench.measure_blocks(header, netlist, code, vdd, filter_.temp, filter_.folder, third_order=True)
    (filter_.folder / "model_params.txt").write_text(
        "\n".join(f"{key} = {value:.9g}" for key, value in found.items()) + "\n")
    lines = [f"trim_code = {code}"]
    for amplitude in AMPLITUDES_MVPP:
        value = two_tone(found, filter_.folder, amplitude, NOMINAL_KHZ)
        lines.append(f"im3_{str(amplitude).replace('.', 'p')}mvpp_dbc = {value:.4g}")
    for spacing in SPACINGS_KHZ:
        lines.append(f"im3_{spacing}khz_dbc = {two_tone(found, filter_.folder, NOMINAL_MVPP, spacing):.4g}")
    return lines


def main(argv):
    modes = {"pvt": pvt_bench, "im3": im3_bench}
    if len(argv) != 2 or argv[1] not in [*modes, "codes"]:
        print(f"usage: python3 -m tonepass.modelsweep codes|{'|'.join(modes)}", file=sys.stderr)
        return 2
    if argv[1] in modes:
        return filterbench.run_under_signoff(f"model_{argv[1]}", modes[argv[1]])

    # the code sweep searches nothing, so it needs no filter deck
    try:
        folder, header, netlist, vdd, temp = filterbench.signoff_environment()
    except (KeyError, ValueError) as error:
        print(f"error: the sweep runs under signoff, which sets {error}", file=sys.stderr)
        return 2
    try:
        if abs(temp - filterbench.TRIM_TEMP) > 0.01 or abs(vdd - filterbench.TRIM_VOLTS) > 1e-6:
            raise MeasureError(f"the code sweep runs at 27 C and 1.8 V, not {temp:g} C and {vdd:g} V")
        lines = codes_bench(header, netlist, vdd, temp, folder)
    except MeasureError as error:
        print(f"error: model codes sweep: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


# ----------------------------------------------------------------------------
# Sweep configuration
# ----------------------------------------------------------------------------

PROCESSES = {"tt": None, "ss": "high", "ff": "low"}
TEMPS = (-40, 27, 105)
SUPPLIES = (1.62, 1.8, 1.98)
IM3_CORNERS = ("tt_27_180", "ss_m40_162", "ff_105_198")


def corner_name(process, temp, vdd):
    return f"{process}_{'m' if temp < 0 else ''}{abs(temp)}_{round(vdd * 100)}"


def model_cells():
    """The cells of the sign-off's model bench, so the sweeps simulate the same netlists."""
    with open(ROOT / "signoff/parts/filter.toml", "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    for bench in benches:
        if bench.get("name") == "model":
            return bench["cell"]
    raise MeasureError("signoff/parts/filter.toml holds no model bench")


def configuration():
    """The sweeps' signoff configuration: the cells, three benches and every corner."""
    lines = ["# Written by python3 -m tonepass.modelsweep config; model sweeps outside sign-off",
             'kind = "models"', 'kit  = "sky130"',
             'include = ["signoff/parts/ota.toml", "signoff/parts/bias.toml"]', "",
             "[models]", 'no_liberty = "an analog filter with no logic cell"', ""]
    cells = "[" + ", ".join(f'"{cell}"' for cell in model_cells()) + "]"
    for mode in ("codes", "pvt", "im3"):
        lines += ["[[bench]]", f'name    = "model_{mode}"', f'command = "python3 -m tonepass.modelsweep {mode}"',
                  f"cell    = {cells}", "minutes = 60", ""]
    for process, passives in PROCESSES.items():
        for temp in TEMPS:
            for vdd in SUPPLIES:
                lines += ["[[corner]]", f'name    = "{corner_name(process, temp, vdd)}"', f'process = "{process}"',
                          f"vdd     = {vdd}", f"temp    = {temp}"]
                if passives:
                    lines += [f'res     = "{passives}"', f'cap     = "{passives}"']
                lines.append("")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Tables from the sweep runs
# ----------------------------------------------------------------------------

def printed(log):
    """The 'name = number' lines of one run's command.log."""
    values = {}
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match[1]] = float(match[2])
    return values


def corner_fields(name):
    match = re.fullmatch(r"(tt|ss|ff)_(m?\d+)_(\d)(\d\d)", name)
    if not match:
        raise MeasureError(f"run folder {name} is not named PROCESS_TEMP_VDD")
    temp = -float(match[2][1:]) if match[2].startswith("m") else float(match[2])
    return match[1], temp, float(f"{match[3]}.{match[4]}")


TABLES = {"model_codes": ["process", "code", *BAND_FIGURES],
          "model_pvt": ["process", "temp", "vdd", "code", *BAND_FIGURES],
          "model_im3": ["process", "temp", "vdd", "code", "amplitude_mvpp", "spacing_khz", "im3_dbc"]}


def tables(runs, out, benches=tuple(TABLES)):
    """codes.csv, pvt.csv and im3.csv from the sweep runs' folders."""
    runs, out = Path(runs), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for bench in benches:
        if bench not in TABLES:
            raise MeasureError(f"no table is written for {bench}")
        header = TABLES[bench]
        folders = sorted((runs / bench).glob("*/command.log"))
        if not folders:
            raise MeasureError(f"no runs of {bench} under {runs}")
        rows = []
        for log in folders:
            process, temp, vdd = corner_fields(log.parent.name)
            values = printed(log)
            if bench == "model_codes":
                for code in range(16):
                    rows.append([process, code, *[values[f"code{code}_{key}"] for key in BAND_FIGURES]])
            elif bench == "model_pvt":
                for temp in filterbench.DRIFT_TEMPS:
                    for vdd in filterbench.DRIFT_SUPPLY:
                        name = point_name(temp, vdd)
                        rows.append([process, temp, vdd, int(values["trim_code"]),
                                     *[values[f"{name}_{key}"] for key in BAND_FIGURES]])
            else:
                for amplitude in AMPLITUDES_MVPP:
                    rows.append([process, temp, vdd, int(values["trim_code"]), amplitude, NOMINAL_KHZ,
                                 values[f"im3_{str(amplitude).replace('.', 'p')}mvpp_dbc"]])
                for spacing in SPACINGS_KHZ:
                    rows.append([process, temp, vdd, int(values["trim_code"]), NOMINAL_MVPP, spacing,
                                 values[f"im3_{spacing}khz_dbc"]])
        path = out / f"{bench.split('_')[1]}.csv"
        write_csv(path, header, rows)
        written.append(path)
    return written


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


# ----------------------------------------------------------------------------
# Fixed-code drift beside the transistors
# ----------------------------------------------------------------------------

# the drift bench runs at the locked corners, the model sweep at each process
# with its passives, both searching the code at 27 C and 1.8 V
DRIFT_CORNERS = {"tt": "tt", "ss": "slow", "ff": "fast"}
DRIFT_FIGURES = ("trim_code", "f0_1v62_mhz", "f0_1v80_mhz", "f0_1v98_mhz", "f0_m40c_mhz", "f0_27c_mhz",
                 "f0_105c_mhz", "drift_supply_pct", "drift_temp_pct")


def side_by_side(model_runs, drift_runs):
    """Rows of figure, then model and transistors at tt, ss and ff, from the two sweeps' run folders."""
    columns = []
    for process, corner in DRIFT_CORNERS.items():
        logs = [Path(model_runs) / corner_name(process, 27, 1.8) / "command.log",
                Path(drift_runs) / corner / "command.log"]
        missing = [str(log) for log in logs if not log.is_file()]
        if missing:
            raise MeasureError(f"no run at {', '.join(missing)}")
        model, transistors = (printed(log) for log in logs)
        for values, log in zip((model, transistors), logs):
            absent = [key for key in DRIFT_FIGURES if key not in values]
            if absent:
                raise MeasureError(f"{log} prints no {', '.join(absent)}")
        columns += [model, transistors]
    return [[key, *[values[key] for values in columns]] for key in DRIFT_FIGURES]


def drift_table(model_runs, drift_runs, path):
    header = ["figure", *[f"{process}_{source}" for process in DRIFT_CORNERS for source in ("model", "transistors")]]
    rows = side_by_side(model_runs, drift_runs)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    write_csv(path, header, rows)
    return rows


if __name__ == "__main__":
    if sys.argv[1:] == ["config"]:
        print(configuration())
        sys.exit(0)
    try:
        if len(sys.argv) >= 4 and sys.argv[1] == "tables":
            for path in tables(sys.argv[2], sys.argv[3], sys.argv[4:] or tuple(TABLES)):
                print(path)
            sys.exit(0)
        if len(sys.argv) == 5 and sys.argv[1] == "drift":
            for row in drift_table(*sys.argv[2:]):
                print(",".join(f"{value:g}" if isinstance(value, float) else str(value) for value in row))
            sys.exit(0)
    except (MeasureError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(main(sys.argv))

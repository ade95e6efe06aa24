# ----------------------------------------------------------------------------
# datasheet.py
# Datasheet plots from the sign-off and long runs
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import FixedLocator, NullFormatter, NullLocator

from . import measure
from .filterbench import TARGET_HZ
from .measure import MeasureError

SIGNOFF       = Path("build/signoff/tonepass/spec")
SPAN          = Path("build/runs/trim_span/spec/span")
MODEL         = Path("build/model/sweeps/codes.csv")
LIMITS        = Path("signoff/tonepass.limits.toml")
IMAGES        = Path("doc/images")
LAYOUT        = IMAGES / "ind_float_layout.png"

CORNERS       = ("tt", "slow", "fast")
PROCESSES     = {"tt": "tt", "ss": "slow", "ff": "fast"}
MODEL_COLUMNS = ("process", "code", "f0_mhz", "ripple_db", "reject_500k_db", "reject_2m_db", "gain_db")
CODES         = range(16)

RESPONSE_HZ   = (0.2e6, 5e6)
PASSBAND_HZ   = (0.7e6, 1.4e6)
NOISE_HZ      = (0.5e6, 2e6)
SPECTRUM_HZ   = (0.5e6, 1.5e6)
TONES_HZ      = (0.95e6, 1.05e6)
RECORD_S      = 20e-6
STARTUP_S     = 45e-6
FLOOR_DBC     = -160.0

SIZE_INCHES   = (6.4, 4.0)
DPI           = 100
FONT          = 8
COLOURS       = {"tt": "C0", "slow": "C1", "fast": "C2"}

FIGURE_LINE   = re.compile(r"^code(\d+)_mhz = (\S+)$")
EXTRACTED     = re.compile(r"^\*\s*(\w+), extracted\b")
SAMPLE        = re.compile(r"^(?P<corner>[a-z]+)_sample_(?P<number>\d+)$")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def netlist_of(folders):
    """What a set of runs simulated, from the cells.spice that signoff wrote into each."""
    kinds = set()
    for folder in folders:
        path = Path(folder) / "cells.spice"
        try:
            lines = path.read_text(errors="replace").splitlines()
        except OSError as error:
            raise MeasureError(f"cannot read {path}, so the netlist simulated is unknown: {error}") from error
        if not lines:
            raise MeasureError(f"{path} is empty")
        extracted = sorted({match[1] for match in map(EXTRACTED.match, lines) if match})
        kinds.add(", ".join(extracted))
    if len(kinds) != 1:
        raise MeasureError("the runs of one plot simulated different netlists: "
                           + " against ".join(sorted(kind or "schematic" for kind in kinds)))
    extracted = kinds.pop()
    return f"transistors, {extracted} extracted" if extracted else "transistors, schematic"


def _rising(axis, path, name):
    if axis[0] <= 0 or np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{path}: {name} must be positive and rising")


def _covers(axis, span, path, name):
    slack = measure.EDGE_SLACK * (axis[-1] - axis[0])
    if axis[0] > span[0] + slack or axis[-1] < span[1] - slack:
        raise MeasureError(f"{path}: {name} runs {axis[0]:g} to {axis[-1]:g}, short of {span[0]:g} to {span[1]:g}")


def read_response(path):
    """Frequency and complex v(out) of an ac wrdata file."""
    data = measure.read_wrdata(path, 3)
    freq = data[:, 0]
    _rising(freq, path, "frequency")
    _covers(freq, RESPONSE_HZ, path, "frequency")
    return freq, data[:, 1] + 1j * data[:, 2]


def read_noise(path):
    """Frequency and output noise density in V/sqrt(Hz)."""
    data = measure.read_wrdata(path, 2)
    freq, density = data[:, 0], data[:, 1]
    _rising(freq, path, "frequency")
    _covers(freq, NOISE_HZ, path, "frequency")
    if np.any(density < 0):
        raise MeasureError(f"{path}: noise density is negative")
    return freq, density


def read_record(path):
    """Time and v(out) of the im3 bench, at least one coherent record long."""
    data = measure.read_wrdata(path, 2)
    time, out = data[:, 0], data[:, 1]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time must not fall")
    if time[-1] - time[0] < RECORD_S * (1 - measure.EDGE_SLACK):
        raise MeasureError(f"{path}: the record is {time[-1] - time[0]:g} s long, shorter than {RECORD_S:g} s")
    return time, out


def read_function(path):
    """Time and v(out), v(vcm), v(vdd), i(vsupply) of the function bench."""
    data = measure.read_wrdata(path, 8)
    time = data[:, 0]
    for column in (2, 4, 6):
        if not np.array_equal(data[:, column], time):
            raise MeasureError(f"{path}: time column {column + 1} differs from column 1")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time must not fall")
    if time[0] > 0 or time[-1] < STARTUP_S:
        raise MeasureError(f"{path}: the record runs {time[0]:g} to {time[-1]:g} s, short of 0 to {STARTUP_S:g} s")
    return time, {"out": data[:, 1], "vcm": data[:, 3], "vdd": data[:, 5], "supply": data[:, 7]}


def read_span(folder):
    """f0 in MHz by code from a span run's command.log."""
    path = Path(folder) / "command.log"
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    f0 = {}
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if line.startswith("error:"):
            raise MeasureError(f"{path} line {number}: the run stopped on {line!r}")
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        code = int(match[1])
        if not measure.NUMBER.fullmatch(match[2]) or float(match[2]) <= 0:
            raise MeasureError(f"{path} line {number}: {match[2]!r} is not a positive frequency")
        if code in f0:
            raise MeasureError(f"{path} line {number}: code {code} is given twice")
        f0[code] = float(match[2])

    missing = [code for code in CODES if code not in f0]
    if missing or len(f0) != len(CODES):
        raise MeasureError(f"{path} holds codes {sorted(f0)}, not exactly 0 to 15")
    return f0


def read_model(path):
    """{corner: {code: f0 in MHz}} of the model sweep, or None where the file is absent."""
    path = Path(path)
    if not path.exists():
        print(f"note: the model sweep {path} does not exist, so trim.png leaves the model out", file=sys.stderr)
        return None

    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    rows = list(csv.reader(text.splitlines()))
    if not rows:
        raise MeasureError(f"{path} is empty")
    if tuple(name.strip() for name in rows[0]) != MODEL_COLUMNS:
        raise MeasureError(f"{path}: the header is {rows[0]}, not {list(MODEL_COLUMNS)}")
    if len(rows) == 1:
        raise MeasureError(f"{path} holds no data")

    model = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(MODEL_COLUMNS):
            raise MeasureError(f"{path} line {number}: {len(row)} columns where {len(MODEL_COLUMNS)} are expected")
        process, code, f0 = (field.strip() for field in row[:3])
        if process not in PROCESSES:
            raise MeasureError(f"{path} line {number}: process {process!r} is none of {', '.join(PROCESSES)}")
        if not code.isdigit() or int(code) not in CODES:
            raise MeasureError(f"{path} line {number}: code {code!r} is not 0 to 15")
        if not measure.NUMBER.fullmatch(f0) or float(f0) <= 0:
            raise MeasureError(f"{path} line {number}: f0 {f0!r} is not a positive number")
        codes = model.setdefault(PROCESSES[process], {})
        if int(code) in codes:
            raise MeasureError(f"{path} line {number}: {process} code {code} is given twice")
        codes[int(code)] = float(f0)
    return model


def read_limits(path):
    """Lower and upper f0 limits in MHz, from the row f0 of the locked limits."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    row = next((row for row in rows if row.get("name") == "f0"), None)
    if row is None or "min" not in row or "max" not in row or row.get("unit") != "MHz":
        raise MeasureError(f"{path} holds no row f0 with min and max in MHz")
    return float(row["min"]), float(row["max"])


def check_picture(path):
    path = Path(path)
    try:
        with path.open("rb") as image:
            signature = image.read(len(PNG_SIGNATURE))
    except OSError as error:
        raise MeasureError(f"cannot read the layout picture {path} (make picture draws it): {error}") from error
    if signature != PNG_SIGNATURE:
        raise MeasureError(f"{path} is not a PNG image")


def samples(bench_folder, corner):
    """Mismatch sample folders of one corner, in sample order."""
    if not Path(bench_folder).is_dir():
        raise MeasureError(f"{bench_folder} is not a folder")
    found = []
    for folder in Path(bench_folder).iterdir():
        match = SAMPLE.match(folder.name)
        if folder.is_dir() and match and match["corner"] == corner:
            found.append((int(match["number"]), folder))
    if not found:
        raise MeasureError(f"{bench_folder} holds no mismatch sample of {corner}")
    return [folder for _, folder in sorted(found)]


# ----------------------------------------------------------------------------
# Derived curves
# ----------------------------------------------------------------------------

def level_db(response):
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasureError("the response is exactly zero at some frequency")
    return 20 * np.log10(magnitude)


def envelope(freq, responses, paths):
    """Lowest and highest level in dB over samples that share one frequency axis."""
    levels = []
    for (sample_freq, response), path in zip(responses, paths):
        if sample_freq.shape != freq.shape or not np.allclose(sample_freq, freq, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: the frequencies differ from those of the corner run")
        levels.append(level_db(response))
    levels = np.array(levels)
    return levels.min(axis=0), levels.max(axis=0)


def spectrum(time, out, span=SPECTRUM_HZ, record=RECORD_S):
    """Bins and their level in dBc against the larger tone, over the last record of v(out)."""
    stop = time[-1]
    start = stop - record
    step = 1 / record
    first = math.ceil(span[0] / step - 1e-6)
    last = math.floor(span[1] / step + 1e-6)
    bins = np.arange(first, last + 1) * step

    # The record holds whole periods of both tones and every product, so a
    # rectangular window leaks nothing onto the bins and matches im3_dbc.
    amplitudes = np.array([abs(measure.tone(time, out, frequency, start, stop)) for frequency in bins])
    tones = [abs(measure.tone(time, out, frequency, start, stop)) for frequency in TONES_HZ]
    reference = max(tones)
    if reference == 0:
        raise MeasureError("both tones are absent from the record")
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(amplitudes / reference)
    return bins, np.maximum(levels, FLOOR_DBC)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def _figure():
    # pyplot is never loaded, so no display backend is looked for
    figure = Figure(figsize=SIZE_INCHES, dpi=DPI)
    FigureCanvasAgg(figure)
    figure.set_layout_engine("constrained")
    return figure


def _caption(figure, text):
    figure.supxlabel(text, fontsize=FONT - 1)


def _axes_text(axes):
    axes.tick_params(labelsize=FONT)
    axes.xaxis.label.set_fontsize(FONT)
    axes.yaxis.label.set_fontsize(FONT)
    axes.title.set_fontsize(FONT + 1)
    axes.grid(True, linewidth=0.5, alpha=0.5)


def _mhz_ticks(axes, ticks):
    axes.xaxis.set_major_locator(FixedLocator(ticks))
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xticklabels([f"{tick / 1e6:g}" for tick in ticks])


def plot_response(corners, envelopes, sample_count, netlist):
    figure = _figure()
    wide, narrow = figure.subplots(1, 2, width_ratios=[3, 2])

    for axes, span in ((wide, RESPONSE_HZ), (narrow, PASSBAND_HZ)):
        for corner, (freq, response) in corners.items():
            if corner in envelopes:
                low, high = envelopes[corner]
                axes.fill_between(freq, low, high, color=COLOURS[corner], alpha=0.25, linewidth=0)
            axes.plot(freq, level_db(response), color=COLOURS[corner], linewidth=1, label=corner)
        axes.set_xlim(*span)
        axes.set_xlabel("Frequency (MHz)")
        _axes_text(axes)

    wide.set_xscale("log")
    _mhz_ticks(wide, [0.2e6, 0.5e6, 1e6, 2e6, 5e6])
    wide.set_ylabel("|OUT/EMF| (dB)")
    wide.set_title("Response")
    wide.legend(fontsize=FONT, loc="lower center")

    _mhz_ticks(narrow, [0.7e6, 0.8e6, 1e6, 1.2e6, 1.4e6])
    narrow.xaxis.set_minor_locator(NullLocator())
    # autoscaling would span the whole sweep, not the passband shown
    levels = []
    for corner, (freq, response) in corners.items():
        window = (freq >= PASSBAND_HZ[0]) & (freq <= PASSBAND_HZ[1])
        levels += [level_db(response)[window], *(level[window] for level in envelopes.get(corner, ()))]
    levels = np.concatenate(levels)
    narrow.set_ylim(levels.min() - 1, levels.max() + 1)
    narrow.set_title("Passband")

    shaded = " and ".join(corner for corner in CORNERS if corner in envelopes)
    _caption(figure, f"sign-off run, tt/slow/fast, {netlist}, each trimmed at 27 C. "
                     f"Shaded: {sample_count} mismatch samples at {shaded}.")
    return figure


def plot_noise(corners, netlist):
    figure = _figure()
    axes = figure.subplots()
    for corner, (freq, density) in corners.items():
        axes.plot(freq / 1e6, density * 1e9, color=COLOURS[corner], linewidth=1, label=corner)
    axes.set_xlim(NOISE_HZ[0] / 1e6, NOISE_HZ[1] / 1e6)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Output noise (nV/sqrt(Hz))")
    axes.set_title("Output noise density")
    axes.legend(fontsize=FONT)
    _axes_text(axes)
    _caption(figure, f"sign-off run, tt/slow/fast, {netlist}, ac bench noise analysis")
    return figure


def plot_spectrum(bins, levels, corner, netlist):
    figure = _figure()
    axes = figure.subplots()
    bottom = max(FLOOR_DBC, 10 * math.floor(levels.min() / 10) - 10)
    axes.vlines(bins / 1e6, bottom, levels, color="C0", linewidth=1)
    axes.plot(bins / 1e6, levels, "o", color="C0", markersize=3)

    products = (2 * TONES_HZ[0] - TONES_HZ[1], 2 * TONES_HZ[1] - TONES_HZ[0])
    for frequency in products:
        level = levels[np.argmin(np.abs(bins - frequency))]
        axes.annotate(f"{level:.1f} dBc", (frequency / 1e6, level), textcoords="offset points",
                      xytext=(0, 6), ha="center", fontsize=FONT)

    axes.set_xlim(SPECTRUM_HZ[0] / 1e6 - 0.025, SPECTRUM_HZ[1] / 1e6 + 0.025)
    axes.set_ylim(bottom, 10)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBc, larger tone)")
    axes.set_title(f"Two-tone output spectrum at {corner}, "
                   f"{TONES_HZ[0] / 1e6:g} and {TONES_HZ[1] / 1e6:g} MHz tones")
    _axes_text(axes)
    _caption(figure, f"sign-off run, {corner}, {netlist}, im3 bench. Last {RECORD_S * 1e6:g} us of v(out), "
                     f"rectangular window, {1 / RECORD_S / 1e3:g} kHz bins.")
    return figure


def plot_startup(time, signals, corner, netlist):
    figure = _figure()
    volts, current = figure.subplots(2, 1, sharex=True, height_ratios=[3, 2])
    shown = time <= STARTUP_S
    micro = time[shown] * 1e6

    for name, label in (("vdd", "VDD"), ("vcm", "VCM"), ("out", "OUT")):
        volts.plot(micro, signals[name][shown], linewidth=1, label=label)
    volts.set_ylabel("Volts")
    volts.set_title(f"Power-up at {corner}")
    volts.legend(fontsize=FONT, loc="center right")

    # i(vsupply) flows into the source's positive node, so the drawn current is its negative
    current.plot(micro, -signals["supply"][shown] * 1e3, color="C3", linewidth=1)
    current.set_ylabel("Supply (mA)")
    current.set_xlabel("Time (us)")
    current.set_xlim(0, STARTUP_S * 1e6)
    for axes in (volts, current):
        _axes_text(axes)
    _caption(figure, f"sign-off run, {corner}, {netlist}, function bench")
    return figure


def plot_trim(span, model, limits, netlist):
    figure = _figure()
    axes = figure.subplots()
    axes.axhspan(*limits, color="0.9", linewidth=0, label=f"limits {limits[0]:g} to {limits[1]:g} MHz")
    axes.axhline(TARGET_HZ / 1e6, color="0.3", linestyle="--", linewidth=1, label=f"target {TARGET_HZ / 1e6:g} MHz")

    for corner, f0 in span.items():
        codes = sorted(f0)
        axes.plot(codes, [f0[code] for code in codes], "o-", color=COLOURS[corner], linewidth=1,
                  markersize=3, label=corner)
    if model is not None:
        for corner, f0 in model.items():
            codes = sorted(f0)
            axes.plot(codes, [f0[code] for code in codes], "x", color=COLOURS[corner], markersize=5)

    axes.set_xlim(-0.5, 15.5)
    axes.set_xticks(list(CODES))
    axes.set_xlabel("Trim code")
    axes.set_ylabel("f0 (MHz)")
    axes.set_title("Trim span at 27 C and 1.8 V")
    axes.legend(fontsize=FONT, loc="upper left")
    _axes_text(axes)

    if model is None:
        model_note = "The Verilog-A model sweep is left out, as its codes.csv was not found."
    else:
        model_note = "Crosses: Verilog-A model sweep."
    _caption(figure, f"trim-span run, tt/slow/fast, {netlist}. Dots: transistors.\n{model_note}")
    return figure


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, format="png", metadata={"Software": None})
    return path


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def gather(options):
    """Every input the plots need, read and checked before anything is drawn."""
    ac = options.signoff / "ac"
    inputs = {}

    corners = {corner: read_response(ac / corner / "ac.txt") for corner in CORNERS}
    envelopes, folders, count = {}, [ac / corner for corner in CORNERS], set()
    for corner in ("slow", "fast"):
        found = samples(ac, corner)
        paths = [folder / "ac.txt" for folder in found]
        envelopes[corner] = envelope(corners[corner][0], [read_response(path) for path in paths], paths)
        folders += found
        count.add(len(found))
    if len(count) != 1:
        raise MeasureError(f"{ac} holds different numbers of mismatch samples at slow and fast")
    inputs["response"] = (corners, envelopes, count.pop(), netlist_of(folders))

    noise = {corner: read_noise(ac / corner / "noise.txt") for corner in CORNERS}
    inputs["noise"] = (noise, netlist_of(ac / corner for corner in CORNERS))

    im3 = options.signoff / "im3" / "slow"
    inputs["im3_spectrum"] = (*spectrum(*read_record(im3 / "im3.txt")), "slow", netlist_of([im3]))

    function = options.signoff / "function" / "tt"
    inputs["startup"] = (*read_function(function / "function.txt"), "tt", netlist_of([function]))

    span = {corner: read_span(options.span / corner) for corner in CORNERS}
    inputs["trim"] = (span, read_model(options.model), read_limits(options.limits),
                      netlist_of(options.span / corner for corner in CORNERS))

    check_picture(options.layout)
    return inputs


PLOTS = {"response": plot_response, "noise": plot_noise, "im3_spectrum": plot_spectrum,
         "startup": plot_startup, "trim": plot_trim}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tonepass.datasheet", description="Draw the datasheet plots.")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF, help="spec folder of the sign-off run")
    parser.add_argument("--span", type=Path, default=SPAN, help="span bench folder of the trim-span run")
    parser.add_argument("--model", type=Path, default=MODEL, help="model sweep codes.csv, left out when absent")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="locked limits holding the row f0")
    parser.add_argument("--layout", type=Path, default=LAYOUT, help="picture of the drawn core")
    parser.add_argument("--out", type=Path, default=IMAGES, help="folder for the PNG files")
    options = parser.parse_args(argv)

    try:
        inputs = gather(options)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, plot in PLOTS.items():
        path = save(plot(*inputs[name]), options.out / f"{name}.png")
        print(f"{path}: {path.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())

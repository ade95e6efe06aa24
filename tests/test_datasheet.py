# ----------------------------------------------------------------------------
# test_datasheet.py
# Readers and plots of the datasheet on synthetic runs
# ----------------------------------------------------------------------------

import struct

import numpy as np
import pytest
from scipy import signal

from tonepass import datasheet
from tonepass.measure import MeasureError

SWEEP     = np.geomspace(0.2e6, 5e6, 281)
NOISE     = np.linspace(0.5e6, 2e6, 301)
EXTRACTED = "* The cells of bench ac\n* ind_float, extracted by Magic\n.subckt ind_float p n\n.ends\n"
SCHEMATIC = "* The cells of bench ac\n* ind_float\n.subckt ind_float p n\n.ends\n"
LIMITS    = '[[spec]]\nname   = "f0"\nfigure = "ac.f0_mhz"\nmin    = 0.90\nmax    = 1.10\nunit   = "MHz"\n'
MODEL     = "process,code,f0_mhz,ripple_db,reject_500k_db,reject_2m_db,gain_db\n"

# two tones, the larger at 1.05 MHz, and their products in dBc of it
TONES     = {0.95e6: 0.1, 1.05e6: 0.2, 0.85e6: 0.2e-3, 1.15e6: 0.2e-4}
EXPECTED  = {0.95e6: -6.0206, 1.05e6: 0.0, 0.85e6: -60.0, 1.15e6: -80.0}


# ----------------------------------------------------------------------------
# Synthetic run folders
# ----------------------------------------------------------------------------

def biquad(gain=0.5, f0=1e6, q=3.0, freq=SWEEP):
    omega = 2 * np.pi * f0
    _, response = signal.freqs([gain * omega / q, 0], [1, omega / q, omega ** 2], 2 * np.pi * freq)
    return response


def write_columns(path, *columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack(columns)
    path.write_text("".join(" ".join(f"{value: .10e}" for value in row) + " \n" for row in rows))
    return path


def write_response(folder, response, cells=EXTRACTED):
    write_columns(folder / "ac.txt", SWEEP, response.real, response.imag)
    (folder / "cells.spice").write_text(cells)


def two_tone(stop=24e-6):
    # uneven steps, as ngspice writes them
    rng = np.random.default_rng(7)
    steps = 1e-9 * (1 + 0.3 * rng.random(int(stop / 1e-9)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    out = 0.4 + sum(amplitude * np.sin(2 * np.pi * frequency * time + 0.3)
                    for frequency, amplitude in TONES.items())
    return time, out


def build_runs(root, cells=EXTRACTED):
    spec = root / "signoff"
    for corner, gain in (("tt", 0.5), ("slow", 0.45), ("fast", 0.55)):
        write_response(spec / "ac" / corner, biquad(gain), cells)
        write_columns(spec / "ac" / corner / "noise.txt", NOISE, np.full(NOISE.size, 50e-9))
    for corner in ("slow", "fast"):
        for number, scale in enumerate((0.5, 1.0, 2.0), 1):
            write_response(spec / "ac" / f"{corner}_sample_{number}", biquad(0.5 * scale), cells)

    im3 = spec / "im3" / "slow"
    write_columns(im3 / "im3.txt", *two_tone())
    (im3 / "cells.spice").write_text(cells)

    function = spec / "function" / "tt"
    time = np.linspace(0, 60e-6, 601)
    vdd = np.minimum(time / 10e-6, 1) * 1.8
    write_columns(function / "function.txt", time, vdd * 0.22, time, vdd * 0.55, time, vdd, time, -vdd * 3e-4)
    (function / "cells.spice").write_text(cells)

    for corner, start in (("tt", 0.70), ("slow", 0.55), ("fast", 0.91)):
        folder = root / "span" / corner
        folder.mkdir(parents=True)
        lines = [f"code{code}_mhz = {start * 1.045 ** code:.6g}" for code in range(16)]
        (folder / "command.log").write_text("\n".join(lines + ["span_ratio = 1.9"]) + "\n")
        (folder / "cells.spice").write_text(cells)

    (root / "limits.toml").write_text(LIMITS)
    (root / "layout.png").write_bytes(datasheet.PNG_SIGNATURE + b"\0" * 16)
    return root


def arguments(root, *extra):
    return ["--signoff", str(root / "signoff"), "--span", str(root / "span"), "--model", str(root / "codes.csv"),
            "--limits", str(root / "limits.toml"), "--layout", str(root / "layout.png"),
            "--out", str(root / "images"), *extra]


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == datasheet.PNG_SIGNATURE
    return struct.unpack(">II", header[16:24])


# ----------------------------------------------------------------------------
# Readers and curves
# ----------------------------------------------------------------------------

def test_response_reads_known_biquad(tmp_path):
    write_response(tmp_path, biquad(0.5))
    freq, response = datasheet.read_response(tmp_path / "ac.txt")
    level = datasheet.level_db(response)
    peak = np.argmax(level)
    assert freq[peak] == pytest.approx(1e6, rel=0.02)
    assert level[peak] == pytest.approx(-6.0206, abs=0.01)
    assert np.allclose(level, 20 * np.log10(np.abs(biquad(0.5))), atol=1e-6)


def test_envelope_bounds_samples(tmp_path):
    paths = []
    for number, gain in enumerate((0.25, 0.5, 1.0)):
        write_response(tmp_path / str(number), biquad(gain))
        paths.append(tmp_path / str(number) / "ac.txt")
    low, high = datasheet.envelope(SWEEP, [datasheet.read_response(path) for path in paths], paths)
    nominal = datasheet.level_db(biquad(0.5))
    assert np.allclose(nominal - low, 6.0206, atol=1e-3)
    assert np.allclose(high - nominal, 6.0206, atol=1e-3)


def test_envelope_rejects_another_sweep(tmp_path):
    path = write_columns(tmp_path / "ac.txt", SWEEP * 1.01, np.ones(SWEEP.size), np.zeros(SWEEP.size))
    with pytest.raises(MeasureError, match="differ"):
        datasheet.envelope(SWEEP, [(SWEEP * 1.01, np.ones(SWEEP.size))], [path])


def test_spectrum_peaks_at_tones_and_products(tmp_path):
    path = write_columns(tmp_path / "im3.txt", *two_tone())
    bins, levels = datasheet.spectrum(*datasheet.read_record(path))
    assert bins[0] == pytest.approx(0.5e6) and bins[-1] == pytest.approx(1.5e6) and len(bins) == 21
    for frequency, expected in EXPECTED.items():
        assert levels[np.argmin(np.abs(bins - frequency))] == pytest.approx(expected, abs=0.2)
    strongest = bins[np.argsort(levels)[::-1][:4]]
    assert sorted(strongest) == pytest.approx(sorted(EXPECTED))
    assert np.all(levels[~np.isin(np.round(bins), list(EXPECTED))] < -100)


def test_record_shorter_than_window_fails(tmp_path):
    path = write_columns(tmp_path / "im3.txt", *two_tone(stop=15e-6))
    with pytest.raises(MeasureError, match="shorter"):
        datasheet.read_record(path)


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    (" 2.0e5  1.0e-3 \n 3.0e5  1.0e-3 \n", "2 columns where 3"),
    (" 2.0e5  1.0e-3  x.0 \n", "not a finite number"),
])
def test_garbled_response_fails(tmp_path, text, message):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message) as error:
        datasheet.read_response(path)
    assert str(path) in str(error.value)


def test_function_needs_eight_columns(tmp_path):
    path = write_columns(tmp_path / "function.txt", *[np.linspace(0, 50e-6, 11)] * 6)
    with pytest.raises(MeasureError, match="6 columns where 8"):
        datasheet.read_function(path)


def test_span_needs_every_code(tmp_path):
    (tmp_path / "command.log").write_text("".join(f"code{code}_mhz = 1.0\n" for code in range(15)))
    with pytest.raises(MeasureError, match="not exactly 0 to 15"):
        datasheet.read_span(tmp_path)


def test_span_stopped_run_fails(tmp_path):
    lines = [f"code{code}_mhz = 1.0" for code in range(16)] + ["error: span bench: no operating point"]
    (tmp_path / "command.log").write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="stopped"):
        datasheet.read_span(tmp_path)


def test_model_read_and_garbled(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text(MODEL + "tt,3,0.80,1.0,40,38,-6.3\nss,3,0.62,1.0,40,38,-6.3\n")
    assert datasheet.read_model(path) == {"tt": {3: 0.80}, "slow": {3: 0.62}}

    path.write_text(MODEL + "nokit,3,0.80,1.0,40,38,-6.3\n")
    with pytest.raises(MeasureError, match="process 'nokit'"):
        datasheet.read_model(path)

    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        datasheet.read_model(path)


def test_netlist_named_from_cells(tmp_path):
    for name, cells in (("drawn", EXTRACTED), ("schematic", SCHEMATIC)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "cells.spice").write_text(cells)
    assert datasheet.netlist_of([tmp_path / "drawn"]) == "transistors, ind_float extracted"
    assert datasheet.netlist_of([tmp_path / "schematic"]) == "transistors, schematic"
    with pytest.raises(MeasureError, match="different netlists"):
        datasheet.netlist_of([tmp_path / "drawn", tmp_path / "schematic"])
    with pytest.raises(MeasureError, match="cells.spice"):
        datasheet.netlist_of([tmp_path])


# ----------------------------------------------------------------------------
# Whole command
# ----------------------------------------------------------------------------

def test_plots_written_and_model_announced(tmp_path, capsys):
    root = build_runs(tmp_path)
    assert datasheet.main(arguments(root)) == 0
    assert "codes.csv" in capsys.readouterr().err

    for name in datasheet.PLOTS:
        path = root / "images" / f"{name}.png"
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 80 * 1024

    inputs = datasheet.gather(datasheet.argparse.Namespace(
        signoff=root / "signoff", span=root / "span", model=root / "codes.csv",
        limits=root / "limits.toml", layout=root / "layout.png"))
    captions = [text.get_text() for text in datasheet.plot_trim(*inputs["trim"]).texts]
    assert any("left out" in caption for caption in captions)
    captions = [text.get_text() for text in datasheet.plot_response(*inputs["response"]).texts]
    assert any("ind_float extracted" in caption and "3 mismatch samples" in caption for caption in captions)


def test_model_drawn_when_present(tmp_path, capsys):
    root = build_runs(tmp_path)
    (root / "codes.csv").write_text(MODEL + "".join(f"ff,{code},{0.9 + 0.05 * code},1,40,38,-6\n" for code in range(16)))
    assert datasheet.main(arguments(root)) == 0
    assert "left out" not in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_bad_input_stops_every_plot(tmp_path, capsys, damage):
    root = build_runs(tmp_path)
    path = root / "signoff" / "ac" / "slow_sample_2" / "ac.txt"
    if damage == "missing":
        path.unlink()
    else:
        path.write_text(" 2.0e5  1.0e-3 \n")
    assert datasheet.main(arguments(root)) == 1
    assert str(path) in capsys.readouterr().err
    assert not (root / "images").exists()


def test_missing_layout_picture_fails(tmp_path, capsys):
    root = build_runs(tmp_path)
    (root / "layout.png").unlink()
    assert datasheet.main(arguments(root)) == 1
    assert "layout.png" in capsys.readouterr().err

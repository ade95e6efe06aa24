# ----------------------------------------------------------------------------
# test_measure.py
# Known-answer and bad-input tests of the measurements
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy import signal

from tonepass.measure import (MeasureError, average, im3_dbc, integrated_noise, nearest_code, passband,
                              read_wrdata, ringdown_db, search_code, settle_time, spread_pct,
                              supply_rejection_db, tone, trim_residual_pct, trim_span, worst)

# ----------------------------------------------------------------------------
# Reference responses
# ----------------------------------------------------------------------------

SWEEP = np.geomspace(0.2e6, 5e6, 2001)


def biquad(f0, q, gain=1.0, freq=SWEEP):
    omega = 2 * np.pi * f0
    _, response = signal.freqs([gain * omega / q, 0], [1, omega / q, omega ** 2], 2 * np.pi * freq)
    return response


def biquad_edges(f0, q):
    half = 1 / (2 * q)
    return f0 * (math.sqrt(1 + half ** 2) - half), f0 * (math.sqrt(1 + half ** 2) + half)


def biquad_db(f0, q, frequency):
    ratio = frequency / f0 - f0 / frequency
    return -10 * math.log10(1 + (q * ratio) ** 2)


def chebyshev(f0=1e6, bandwidth=400e3, freq=SWEEP, ripple=1.0):
    """Third-order Chebyshev turned into a band-pass, peak 0.5 as in a doubly terminated ladder."""
    omega, width = 2 * np.pi * f0, 2 * np.pi * bandwidth
    low = (math.sqrt(width ** 2 + 4 * omega ** 2) - width) / 2
    numerator, denominator = signal.cheby1(3, ripple, [low, low + width], "bandpass", analog=True)
    return 0.5 * signal.freqs(numerator, denominator, 2 * np.pi * freq)[1]


def two_lobes(first, second, dip, lobes=(0.9e6, 1.1e6), freq=SWEEP):
    """Magnitude with lobes of the given dB levels and a cosine dip midway, parabolic skirts."""
    u = np.log(freq)
    u_first, u_second = np.log(lobes)
    middle = (u_first + u_second) / 2
    level = np.select(
        [u < u_first, u < middle, u < u_second],
        [first - 300 * (u - u_first) ** 2,
         dip + (first - dip) * (1 + np.cos(np.pi * (u - u_first) / (middle - u_first))) / 2,
         dip + (second - dip) * (1 - np.cos(np.pi * (u - middle) / (u_second - middle))) / 2],
        second - 300 * (u - u_second) ** 2)
    return 10 ** (level / 20)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

# as ngspice writes a complex vector and a real one with wr_vecnames set
WRDATA = """\
 frequency       v(out)          v(out)          frequency       v(in)           v(in)
 1.00000000e+03  9.99960523e-01 -6.28293727e-03  1.00000000e+03  1.00000000e+00  0.00000000e+00
 3.16227766e+03  9.99605372e-01 -1.98613356e-02  3.16227766e+03  1.00000000e+00  0.00000000e+00
 1.00000000e+04  9.96067682e-01 -6.25847783e-02  1.00000000e+04  1.00000000e+00  0.00000000e+00
"""


def test_wrdata_reads_rows(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(WRDATA)
    data = read_wrdata(path, 6)
    assert data.shape == (3, 6)
    assert data[1, 0] == pytest.approx(3162.27766)
    assert data[2, 2] == pytest.approx(-6.25847783e-2)


def test_wrdata_without_header(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" 0.0 1.5\n 1e-9 -2.5E-3\n")
    assert read_wrdata(path, 2).tolist() == [[0.0, 1.5], [1e-9, -2.5e-3]]


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("text", [
    "",
    "\n  \n",
    " frequency v(out)\n",
    " 1.0 2.0\n 2.0\n",
    " 1.0 2.0\n 2.0 3.0 4.0\n",
    " 1.0 2.0\n 1.2.3 4.0\n",
    " 1.0 nan\n 2.0 3.0\n",
    " nan nan\n 2.0 3.0\n",
    " 1.0 inf\n",
    " 1.0 1_000\n",
    " 1.0 2.0\n 2.0 -\n",
], ids=["empty", "blank", "header only", "short row", "long row", "two points", "nan", "nan row first",
        "inf", "underscore", "lone sign"])
def test_wrdata_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, 2)


# ----------------------------------------------------------------------------
# Passband
# ----------------------------------------------------------------------------

def test_passband_biquad():
    f0, q = 1.02e6, 2.5
    band = passband(SWEEP, biquad(f0, q, gain=0.5))
    low, high = biquad_edges(f0, q)
    assert band.f0 == pytest.approx(f0, rel=1e-3)
    assert band.low == pytest.approx(low, rel=1e-3)
    assert band.high == pytest.approx(high, rel=1e-3)
    assert band.peak_db == pytest.approx(-6.0206, abs=0.01)
    assert band.gain_db == pytest.approx(-6.0206, abs=0.01)
    assert band.reject_500k_db == pytest.approx(-biquad_db(f0, q, 0.5e6), abs=0.02)
    assert band.reject_2m_db == pytest.approx(-biquad_db(f0, q, 2e6), abs=0.02)


def test_passband_catches_halved_frequency_and_swapped_edges():
    f0, q = 1.0e6, 2.5
    low, high = biquad_edges(f0, q)
    assert passband(SWEEP, biquad(f0 / 2, q)).f0 != pytest.approx(f0, rel=1e-3)

    band = passband(SWEEP, biquad(f0, q))
    assert band.low < f0 < band.high
    assert band.low != pytest.approx(high, rel=1e-3)
    assert band.high != pytest.approx(low, rel=1e-3)


def test_passband_rejection_sign():
    band = passband(SWEEP, biquad(1e6, 2.5))
    assert band.reject_500k_db > 0 and band.reject_2m_db > 0


def test_passband_chebyshev():
    band = passband(SWEEP, chebyshev())
    assert band.f0 == pytest.approx(1e6, rel=1e-3)
    assert band.gain_db == pytest.approx(-6.0206, abs=0.01)
    assert band.reject_500k_db == pytest.approx(band.reject_2m_db, abs=0.05)
    assert band.high - band.low > 400e3


@pytest.mark.parametrize("ripple", [1.0, 2.0])
def test_passband_chebyshev_ripple(ripple):
    assert passband(SWEEP, chebyshev(ripple=ripple)).ripple_db == pytest.approx(ripple, abs=0.01)


@pytest.mark.parametrize("ripple", [1.0, 2.0])
@pytest.mark.parametrize("f0", [0.95e6, 1.013e6])
def test_passband_ripple_at_bench_resolution(ripple, f0):
    # 200 points a decade from 0.2 to 5 MHz, as the ac bench sweeps
    freq = np.geomspace(0.2e6, 5e6, 281)
    assert passband(freq, chebyshev(f0, ripple=ripple, freq=freq)).ripple_db == pytest.approx(ripple, abs=0.03)


def test_passband_single_peak_has_no_ripple():
    assert passband(SWEEP, biquad(1e6, 2.5)).ripple_db == 0.0


@pytest.mark.parametrize("first, second", [(0.0, -1.0), (-1.0, 0.0)], ids=["higher below", "higher above"])
def test_passband_ripple_of_unequal_lobes(first, second):
    # the higher lobe over the dip, not the lower lobe and not the -3 dB edge
    band = passband(SWEEP, two_lobes(first, second, dip=-2.5))
    assert band.ripple_db == pytest.approx(2.5, abs=0.01)
    assert band.low < 0.9e6 and band.high > 1.1e6


@pytest.mark.parametrize("first, second", [(0.0, -1.0), (-1.0, 0.0)], ids=["outer lobe above", "outer lobe below"])
def test_passband_lobe_outside_edges(first, second):
    # a 4.5 dB dip splits the band, so the edges close about the higher lobe alone
    with pytest.raises(MeasureError, match="lobe"):
        passband(SWEEP, two_lobes(first, second, dip=-4.5))


def test_passband_chebyshev_with_deep_ripple():
    with pytest.raises(MeasureError, match="lobe"):
        passband(SWEEP, chebyshev(ripple=4.0))


@pytest.mark.parametrize("first, second", [(0.0, -5.0), (-5.0, 0.0)], ids=["low lobe above", "low lobe below"])
def test_passband_lobe_more_than_3_db_down(first, second):
    # a lobe 5 dB down lies outside the band but does not reach it
    band = passband(SWEEP, two_lobes(first, second, dip=-10.0))
    assert band.ripple_db == 0.0
    centre = 0.9e6 if first == 0 else 1.1e6
    assert band.low < centre < band.high
    assert band.high / band.low < 1.2


# A response that is piecewise linear in dB against log frequency, sampled at
# its knots and between them, has exact edges, centre, gain and ripple.
KNOTS = (0.2e6, 0.5e6, 0.85e6, 0.92e6, 1.0e6, 1.08e6, 1.17e6, 2e6, 5e6)


def knotted(lobes, dips):
    first, middle, last = lobes
    levels = (-60.0, -30.0, first, dips[0], middle, dips[1], last, -30.0, -60.0)
    freq = np.union1d(np.geomspace(KNOTS[0], KNOTS[-1], 1501), KNOTS)
    return freq, 10 ** (np.interp(np.log(freq), np.log(KNOTS), levels) / 20), levels


def knotted_answers(levels):
    logk = np.log(KNOTS)
    peak = max(levels)
    threshold = peak - 3
    low = math.exp(np.interp(threshold, [levels[1], levels[2]], logk[1:3]))
    high = math.exp(np.interp(threshold, [levels[7], levels[6]], [logk[7], logk[6]]))
    f0 = math.sqrt(low * high)
    return f0, float(np.interp(math.log(f0), logk, levels)), peak - min(levels[3], levels[5])


@pytest.mark.parametrize("dips", [(-0.4, -1.2), (-1.2, -0.4)], ids=["deeper above", "deeper below"])
def test_passband_ripple_of_unequal_dips(dips):
    freq, response, levels = knotted((-0.2, 0.0, -0.3), dips)
    band = passband(freq, response)
    f0, gain_db, ripple_db = knotted_answers(levels)
    assert ripple_db == pytest.approx(1.2)
    assert band.ripple_db == pytest.approx(ripple_db, abs=1e-9)
    assert band.f0 == pytest.approx(f0, rel=1e-9)
    assert band.gain_db == pytest.approx(gain_db, abs=1e-9)


@pytest.mark.parametrize("lobes", [(0.0, -0.5, -1.0), (-1.0, -0.5, 0.0)], ids=["peak below", "peak above"])
def test_passband_gain_at_the_centre_not_the_peak(lobes):
    freq, response, levels = knotted(lobes, (-0.8, -1.1))
    band = passband(freq, response)
    f0, gain_db, ripple_db = knotted_answers(levels)
    assert band.peak_db == pytest.approx(0.0, abs=1e-9)
    assert gain_db < -0.5
    assert band.gain_db == pytest.approx(gain_db, abs=1e-9)
    assert band.f0 == pytest.approx(f0, rel=1e-9)
    assert band.ripple_db == pytest.approx(ripple_db, abs=1e-9)


def test_passband_ripple_garbled():
    response = chebyshev()
    response[SWEEP.searchsorted(1e6)] = np.nan
    with pytest.raises(MeasureError):
        passband(SWEEP, response)
    response[SWEEP.searchsorted(1e6)] = np.inf
    with pytest.raises(MeasureError):
        passband(SWEEP, response)
    with pytest.raises(MeasureError):
        passband(SWEEP, np.full(SWEEP.shape, 0.5))
    with pytest.raises(MeasureError):
        passband(SWEEP, ["0.5"] * 1999 + ["x", "y"])


def test_passband_accepts_magnitude():
    response = biquad(1e6, 2.5)
    assert passband(SWEEP, np.abs(response)) == passband(SWEEP, response)


@pytest.mark.parametrize("freq", [np.geomspace(0.9e6, 5e6, 501), np.geomspace(0.2e6, 1.1e6, 501)],
                         ids=["lower edge", "upper edge"])
def test_passband_edge_outside_sweep(freq):
    with pytest.raises(MeasureError):
        passband(freq, biquad(1e6, 2.5, freq=freq))


@pytest.mark.parametrize("freq", [np.geomspace(0.6e6, 5e6, 501), np.geomspace(0.2e6, 1.9e6, 501)],
                         ids=["0.5 MHz", "2 MHz"])
def test_passband_rejection_point_outside_sweep(freq):
    with pytest.raises(MeasureError):
        passband(freq, biquad(1e6, 10, freq=freq))


def test_passband_garbled():
    response = biquad(1e6, 2.5)
    broken = response.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        passband(SWEEP, broken)
    with pytest.raises(MeasureError):
        passband(SWEEP[::-1], response)
    with pytest.raises(MeasureError):
        passband(SWEEP[:-1], response)
    with pytest.raises(MeasureError):
        passband([], [])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noise_flat_density():
    freq = np.linspace(0.1e6, 3e6, 977)
    density = np.full(freq.shape, 20e-9)
    assert integrated_noise(freq, density) == pytest.approx(20e-9 * math.sqrt(1.5e6), rel=1e-9)


def test_noise_sloped_density():
    # density^2 rising linearly with f integrates to a known area even with the band ends between points
    freq = np.linspace(0.1e6, 3e6, 301)
    density = np.sqrt(1e-18 * freq / 1e6)
    expected = math.sqrt(1e-18 / 1e6 * (2e6 ** 2 - 0.5e6 ** 2) / 2)
    assert integrated_noise(freq, density) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("low, high", [(0.05e6, 2e6), (0.5e6, 4e6), (2e6, 0.5e6)])
def test_noise_band_outside(low, high):
    freq = np.linspace(0.1e6, 3e6, 301)
    with pytest.raises(MeasureError):
        integrated_noise(freq, np.ones(freq.shape), low, high)


def test_noise_bad_density():
    freq = np.linspace(0.1e6, 3e6, 301)
    density = np.ones(freq.shape)
    density[7] = -1
    with pytest.raises(MeasureError):
        integrated_noise(freq, density)
    density[7] = np.nan
    with pytest.raises(MeasureError):
        integrated_noise(freq, density)


# ----------------------------------------------------------------------------
# Tones and intermodulation
# ----------------------------------------------------------------------------

def uneven_time(stop, step, seed=1):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop + step]


def test_tone_known_sine():
    time = uneven_time(12e-6, 5e-9)
    record = 0.9 + 0.3 * np.cos(2 * np.pi * 1e6 * time + 0.7) + 0.05 * np.cos(2 * np.pi * 2e6 * time)
    amplitude = tone(time, record, 1e6, 2e-6, 12e-6)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(amplitude) == pytest.approx(0.7, abs=1e-3)
    assert abs(tone(time, record, 2e6, 2e-6, 12e-6)) == pytest.approx(0.05, rel=1e-2)


def test_tone_non_coherent_window():
    time = uneven_time(12e-6, 5e-9)
    record = np.cos(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasureError):
        tone(time, record, 1e6, 2e-6, 11.5e-6)


def test_tone_window_outside_record():
    time = uneven_time(12e-6, 5e-9)
    record = np.cos(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasureError):
        tone(time, record, 1e6, 5e-6, 15e-6)
    with pytest.raises(MeasureError):
        tone(time, record, 1e6, -1e-6, 9e-6)


def two_tone(a3, amplitude=0.1, seed=3):
    time = uneven_time(62e-6, 4e-9, seed)
    first = amplitude * np.cos(2 * np.pi * 0.95e6 * time + 0.3)
    second = amplitude * np.cos(2 * np.pi * 1.05e6 * time - 1.1)
    drive = first + second
    return time, 0.7 + drive + a3 * drive ** 3


def test_im3_cubic():
    # y = x + a3 x^3 gives products of 3/4 a3 A^3 on tones of A (1 + 9/4 a3 A^2)
    a3, amplitude = -4.0, 0.1
    time, record = two_tone(a3, amplitude)
    expected = 20 * math.log10(0.75 * abs(a3) * amplitude ** 2 / (1 + 2.25 * a3 * amplitude ** 2))
    assert im3_dbc(time, record, 0.95e6, 1.05e6, 40e-6, 60e-6) == pytest.approx(expected, abs=0.2)


def test_im3_scales_with_square_of_amplitude():
    small = im3_dbc(*two_tone(-1.0, 0.05), 0.95e6, 1.05e6, 40e-6, 60e-6)
    large = im3_dbc(*two_tone(-1.0, 0.1), 0.95e6, 1.05e6, 40e-6, 60e-6)
    assert large - small == pytest.approx(20 * math.log10(4), abs=0.2)


@pytest.mark.parametrize("extra, tone_index", [(0.85e6, 0), (1.15e6, 1)], ids=["lower", "upper"])
def test_im3_picks_worse_product(extra, tone_index):
    # a spur on one product only must set the figure, against that product's own tone
    a3, amplitude = -1.0, 0.1
    time, record = two_tone(a3, amplitude)
    record = record + 5e-3 * np.cos(2 * np.pi * extra * time)
    phases = (0.3, -1.1)
    product = 0.75 * a3 * amplitude ** 3 * np.exp(1j * (2 * phases[tone_index] - phases[1 - tone_index]))
    fundamental = amplitude * (1 + 2.25 * a3 * amplitude ** 2)
    expected = 20 * math.log10(abs(product + 5e-3) / fundamental)
    assert im3_dbc(time, record, 0.95e6, 1.05e6, 40e-6, 60e-6) == pytest.approx(expected, abs=0.2)


def test_im3_non_coherent_window():
    time, record = two_tone(-1.0)
    # 10 us is whole for 0.95 and 1.05 MHz but holds 8.5 periods of 0.85 MHz
    with pytest.raises(MeasureError):
        im3_dbc(time, record, 0.95e6, 1.05e6, 40e-6, 50e-6)
    with pytest.raises(MeasureError):
        im3_dbc(time, record, 0.95e6, 1.05e6, 40e-6, 59.9e-6)


def test_im3_window_outside_record():
    time, record = two_tone(-1.0)
    with pytest.raises(MeasureError):
        im3_dbc(time, record, 0.95e6, 1.05e6, 50e-6, 70e-6)


def test_im3_garbled_record():
    time, record = two_tone(-1.0)
    record[500] = np.nan
    with pytest.raises(MeasureError):
        im3_dbc(time, record, 0.95e6, 1.05e6, 40e-6, 60e-6)
    with pytest.raises(MeasureError):
        im3_dbc(time[::-1], record, 0.95e6, 1.05e6, 40e-6, 60e-6)


# ----------------------------------------------------------------------------
# Time-domain figures
# ----------------------------------------------------------------------------

def test_settle_exponential():
    tau = 2e-6
    time = uneven_time(60e-6, 10e-9)
    record = np.where(time < 5e-6, 0.0, 1.2 * (1 - np.exp(-(time - 5e-6) / tau)))
    assert settle_time(time, record, 5e-6, final=1.2) == pytest.approx(tau * math.log(100), rel=1e-3)
    assert settle_time(time, record, 0.0, final=1.2) == pytest.approx(5e-6 + tau * math.log(100), rel=1e-3)
    assert settle_time(time, record, 5e-6, tolerance=0.001) == pytest.approx(tau * math.log(1000), rel=1e-3)


def test_settle_falling_exponential():
    tau = 1e-6
    time = uneven_time(30e-6, 5e-9)
    record = 0.5 + 0.4 * np.exp(-time / tau)
    assert settle_time(time, record, 0.0) == pytest.approx(tau * math.log(0.4 / 0.005), rel=1e-3)


def test_settle_never():
    time = np.linspace(0, 10e-6, 1001)
    step = np.where(time < 10e-6, 0.0, 1.0)
    with pytest.raises(MeasureError):
        settle_time(time, step, 0.0)
    with pytest.raises(MeasureError):
        settle_time(time, 1 - np.exp(-time / 1e-6), 0.0, final=2.0)
    with pytest.raises(MeasureError):
        settle_time(time, np.exp(-time / 1e-6), 0.0, final=0.0)
    with pytest.raises(MeasureError):
        settle_time(time, np.exp(-time / 1e-6), 11e-6)


def test_ringdown_exponential():
    tau = 3e-6
    time = uneven_time(40e-6, 5e-9)
    envelope = np.where(time < 10e-6, 0.2, 0.2 * np.exp(-(time - 10e-6) / tau))
    record = 0.4 + envelope * np.cos(2 * np.pi * 1e6 * time)
    result = ringdown_db(time, record, 0.4, (0.0, 10e-6), (30e-6, 40e-6))
    assert result == pytest.approx(-20e-6 / tau * 20 / math.log(10), abs=0.1)


def test_ringdown_bad_windows():
    time = np.linspace(0, 40e-6, 4001)
    record = 0.4 + 0.1 * np.cos(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasureError):
        ringdown_db(time, record, 0.4, (0.0, 10e-6), (30e-6, 45e-6))
    with pytest.raises(MeasureError):
        ringdown_db(time, np.full(time.shape, 0.4), 0.4, (0.0, 10e-6), (30e-6, 40e-6))


def test_average_known_signal():
    time = uneven_time(10e-6, 5e-9)
    record = 1.1 + 0.5 * np.sin(2 * np.pi * 1e6 * time)
    assert average(time, record, 1e-6, 9e-6) == pytest.approx(1.1, abs=1e-4)
    ramp = 2 * time / 10e-6
    assert average(time, ramp, 2.5e-6, 7.5e-6) == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(MeasureError):
        average(time, record, 1e-6, 12e-6)


# ----------------------------------------------------------------------------
# Trim code search
# ----------------------------------------------------------------------------

F0_BY_CODE = {code: 0.73e6 * 1.04 ** code for code in range(16)}


def test_nearest_code():
    assert nearest_code(F0_BY_CODE, 1.008e6) == 8
    assert nearest_code(F0_BY_CODE, 0.5e6) == 0
    assert nearest_code(F0_BY_CODE, 5e6) == 15
    assert nearest_code({3: 1.0e6, 4: 1.1e6}, 1.05e6) == 3
    assert nearest_code({4: 1.1e6, 3: 1.0e6}, 1.05e6) == 3


def test_nearest_code_bad_input():
    with pytest.raises(MeasureError):
        nearest_code({}, 1e6)
    with pytest.raises(MeasureError):
        nearest_code({0: 1e6, 1: float("nan")}, 1e6)
    with pytest.raises(MeasureError):
        nearest_code(F0_BY_CODE, float("nan"))


def counted(table):
    calls = []

    def evaluate(code):
        calls.append(code)
        return table[code]
    return evaluate, calls


@pytest.mark.parametrize("target", [0.72e6, 0.73e6, 0.9e6, 0.99e6, 1.008e6, 1.02e6, 1.2e6, 1.3e6, 1.32e6])
def test_search_code_matches_nearest(target):
    evaluate, calls = counted(F0_BY_CODE)
    code, evaluated = search_code(evaluate, target)
    assert code == nearest_code(F0_BY_CODE, target)
    assert len(calls) == len(set(calls)) <= 6
    assert set(evaluated) == set(calls)
    for neighbour in (code - 1, code + 1):
        if 0 <= neighbour < 16:
            assert neighbour in evaluated


def test_search_code_both_sides_of_target():
    # the target sits just above code 8 and then just below code 9
    step = F0_BY_CODE[9] - F0_BY_CODE[8]
    above = search_code(counted(F0_BY_CODE)[0], F0_BY_CODE[8] + 0.2 * step)[0]
    below = search_code(counted(F0_BY_CODE)[0], F0_BY_CODE[9] - 0.2 * step)[0]
    assert (above, below) == (8, 9)


def test_search_code_every_answer():
    for answer in range(16):
        evaluate, calls = counted(F0_BY_CODE)
        assert search_code(evaluate, F0_BY_CODE[answer] * 1.001)[0] == answer
        assert len(calls) <= 6


def test_residual_known_values():
    assert trim_residual_pct(1.0e6, 0.982e6) == pytest.approx(100 * 0.018 / 0.982, rel=1e-9)
    assert trim_residual_pct(0.97e6, 0.982e6) == pytest.approx(-100 * 0.012 / 0.982, rel=1e-9)
    with pytest.raises(MeasureError):
        trim_residual_pct(float("nan"), 0.982e6)
    with pytest.raises(MeasureError):
        trim_residual_pct(1e6, 0.0)


@pytest.mark.parametrize("target", [0.9e6, 1.008e6, 1.2e6])
def test_search_code_residual(target):
    code, evaluated = search_code(counted(F0_BY_CODE)[0], target)
    residual = trim_residual_pct(evaluated[code], target)
    assert residual == pytest.approx(100 * (F0_BY_CODE[code] / target - 1), rel=1e-12)
    assert abs(residual) <= 2.0


# Steps of 2 % at the bottom and 6 % at the top, and the reverse, so that each
# end must be judged by its own step and not the other end's.
NARROW_LOW = {code: 0.8e6 * math.prod(1.02 + 0.04 * step / 14 for step in range(code)) for code in range(16)}
NARROW_HIGH = {code: 0.8e6 * math.prod(1.06 - 0.04 * step / 14 for step in range(code)) for code in range(16)}


@pytest.mark.parametrize("table, end, inside", [
    (NARROW_LOW, 15, 0.4), (NARROW_LOW, 0, 0.4), (NARROW_HIGH, 15, 0.4), (NARROW_HIGH, 0, 0.4)],
    ids=["narrow low, above", "narrow low, below", "narrow high, above", "narrow high, below"])
def test_search_code_end_within_half_step(table, end, inside):
    neighbour = 14 if end == 15 else 1
    step = abs(table[end] - table[neighbour])
    target = table[end] + math.copysign(inside * step, table[end] - table[neighbour])
    code, evaluated = search_code(counted(table)[0], target)
    assert code == end
    assert trim_residual_pct(evaluated[code], target) == pytest.approx(100 * (table[end] / target - 1))


@pytest.mark.parametrize("table, end", [(NARROW_LOW, 15), (NARROW_LOW, 0), (NARROW_HIGH, 15), (NARROW_HIGH, 0)],
                         ids=["narrow low, above", "narrow low, below", "narrow high, above", "narrow high, below"])
def test_search_code_saturated(table, end):
    neighbour = 14 if end == 15 else 1
    step = abs(table[end] - table[neighbour])
    target = table[end] + math.copysign(0.6 * step, table[end] - table[neighbour])
    evaluate, calls = counted(table)
    with pytest.raises(MeasureError, match=f"code {end} is saturated"):
        search_code(evaluate, target)
    assert end in calls and neighbour in calls


def test_search_code_saturation_uses_its_own_end_step():
    # 0.6 of the bottom step of NARROW_LOW is 0.2 of its top step, and the reverse
    low_step = NARROW_LOW[1] - NARROW_LOW[0]
    high_step = NARROW_LOW[15] - NARROW_LOW[14]
    assert high_step > 2.5 * low_step
    assert search_code(counted(NARROW_LOW)[0], NARROW_LOW[15] + 0.6 * low_step)[0] == 15
    with pytest.raises(MeasureError, match="saturated"):
        search_code(counted(NARROW_LOW)[0], NARROW_LOW[0] - 0.6 * low_step)


@pytest.mark.parametrize("target", [0.5e6, 1.0e6, 2.0e6], ids=["below", "inside", "above"])
def test_search_code_falling_f0(target):
    falling = {code: 1.3e6 / 1.04 ** code for code in range(16)}
    with pytest.raises(MeasureError, match="does not rise"):
        search_code(counted(falling)[0], target)


def test_search_code_one_code():
    with pytest.raises(MeasureError):
        search_code(counted(F0_BY_CODE)[0], 0.73e6, codes=[0])


def test_trim_span_geometric():
    figures = trim_span(F0_BY_CODE)
    assert figures["span_ratio"] == pytest.approx(1.04 ** 15, rel=1e-9)
    assert figures["step_max_pct"] == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("wide", [2, 12], ids=["early", "late"])
def test_trim_span_largest_step(wide):
    table = {code: 0.8e6 * 1.03 ** code * (1.05 if code > wide else 1.0) for code in range(16)}
    figures = trim_span(table)
    assert figures["step_max_pct"] == pytest.approx(100 * (1.03 * 1.05 - 1), rel=1e-9)
    assert figures["span_ratio"] == pytest.approx(1.03 ** 15 * 1.05, rel=1e-9)


def test_trim_span_bad_input():
    with pytest.raises(MeasureError, match="does not rise"):
        trim_span({code: 1.3e6 / 1.04 ** code for code in range(16)})
    with pytest.raises(MeasureError):
        trim_span({**F0_BY_CODE, 7: float("nan")})
    with pytest.raises(MeasureError):
        trim_span({code: f0 for code, f0 in F0_BY_CODE.items() if code != 7})
    with pytest.raises(MeasureError):
        trim_span({0: 1e6})
    with pytest.raises(MeasureError):
        trim_span({**F0_BY_CODE, 3: "garbled"})


def test_search_code_not_rising():
    falling = {code: 1.3e6 / 1.04 ** code for code in range(16)}
    with pytest.raises(MeasureError):
        search_code(counted(falling)[0], 1.0e6)
    with pytest.raises(MeasureError):
        search_code(lambda code: float("nan"), 1.0e6)
    with pytest.raises(MeasureError):
        search_code(counted(F0_BY_CODE)[0], 1.0e6, codes=[])


# ----------------------------------------------------------------------------
# Worst of several corners
# ----------------------------------------------------------------------------

def test_worst_against_minimum():
    assert worst([-5.5, -7.1], minimum=-7.5) == -7.1
    assert worst([-7.1, -5.5], minimum=-7.5) == -7.1


def test_worst_against_maximum():
    assert worst([-52.0, -44.0], maximum=-40) == -44.0
    assert worst([-44.0, -52.0], maximum=-40) == -44.0


def test_worst_against_both_limits():
    assert worst([-5.0, -6.8], minimum=-7.5, maximum=-4.5) == -5.0
    assert worst([-6.8, -5.0], minimum=-7.5, maximum=-4.5) == -5.0
    assert worst([-7.2, -4.9], minimum=-7.5, maximum=-4.5) == -7.2
    assert worst([-4.9, -7.2], minimum=-7.5, maximum=-4.5) == -7.2


def test_worst_bad_input():
    with pytest.raises(MeasureError):
        worst([], maximum=1)
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")], maximum=2)
    with pytest.raises(MeasureError):
        worst([1.0, 2.0])


# ----------------------------------------------------------------------------
# Supply rejection and drift
# ----------------------------------------------------------------------------

NOISE_BAND = np.linspace(0.5e6, 2e6, 151)


@pytest.mark.parametrize("peak_at", [0.5e6, 1.3e6, 2e6], ids=["band start", "inside", "band end"])
def test_supply_rejection_takes_the_worst_point(peak_at):
    supply = np.where(np.isclose(NOISE_BAND, peak_at), 0.1, 0.01) * np.exp(0.7j)
    assert supply_rejection_db(NOISE_BAND, supply, -6.0) == pytest.approx(-6.0 + 20.0, abs=1e-9)


def test_supply_rejection_of_a_slope():
    # the worst point of a rising slope is its end at 2 MHz, past the last sample
    freq = np.geomspace(0.4e6, 2.5e6, 41)
    assert supply_rejection_db(freq, freq / 1e7, 0.0) == pytest.approx(-20 * math.log10(0.2), abs=0.01)


@pytest.mark.parametrize("freq, supply, problem", [
    (NOISE_BAND[10:], np.ones(141), "outside the data"),
    (NOISE_BAND, np.zeros(151), "zero"),
    (NOISE_BAND, np.r_[np.ones(150), np.nan], "NaN"),
    (NOISE_BAND, np.ones(150), "against")],
    ids=["band short", "zero", "nan", "length"])
def test_supply_rejection_bad_input(freq, supply, problem):
    with pytest.raises(MeasureError, match=problem):
        supply_rejection_db(freq, supply, -6.0)


@pytest.mark.parametrize("points", [{-40: 1.05, 27: 1.0, 105: 0.97}, {-40: 0.97, 27: 1.0, 105: 1.05}],
                         ids=["falling", "rising"])
def test_spread_of_a_sweep(points):
    assert spread_pct(points, 27) == pytest.approx(8.0)


def test_spread_against_the_reference_point():
    # the spread is taken in % of the reference point's f0, not of the first or the mean
    assert spread_pct({1.62: 0.99, 1.8: 0.9, 1.98: 0.9}, 1.8) == pytest.approx(10.0)


@pytest.mark.parametrize("points, problem", [
    ({27: 1.0}, "at least two"),
    ({-40: 1.0, 105: 1.0}, "reference"),
    ({-40: "x", 27: 1.0}, "not a number"),
    ({-40: 0.0, 27: 1.0}, "positive")],
    ids=["one point", "no reference", "garbled", "zero"])
def test_spread_bad_input(points, problem):
    with pytest.raises(MeasureError, match=problem):
        spread_pct(points, 27)

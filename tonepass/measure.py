# ----------------------------------------------------------------------------
# measure.py
# Figures taken from ngspice results
# ----------------------------------------------------------------------------

import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NUMBER            = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_NUMBER        = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)

COHERENCE         = 1e-6   # relative error allowed on a whole number of periods
EDGE_SLACK        = 1e-9   # relative rounding allowed at the ends of a sweep or record
POINTS_PER_PERIOD = 64


class MeasureError(Exception):
    """A figure that cannot be measured from the data given."""


@dataclass(frozen=True)
class Passband:
    f0: float
    low: float
    high: float
    peak_db: float
    gain_db: float
    reject_500k_db: float
    reject_2m_db: float
    ripple_db: float


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _vector(values, name, kind=float):
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty vector")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a NaN or an infinity")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number") from error
    if not math.isfinite(number):
        raise MeasureError(f"{name} is {number}")
    return number


def _sweep(freq, response, kind=float):
    freq = _vector(freq, "frequency")
    response = _vector(response, "response", kind)
    if freq.size != response.size:
        raise MeasureError(f"{freq.size} frequencies against {response.size} values")
    if freq.size < 3:
        raise MeasureError("a sweep needs at least three points")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    return freq, response


def _record(time, signal):
    time = _vector(time, "time")
    signal = _vector(signal, "signal")
    if time.size != signal.size:
        raise MeasureError(f"{time.size} time points against {signal.size} values")
    if time.size < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError("time must rise over at least two points")
    return time, signal


def _inside(axis, low, high, name):
    """Check that [low, high] lies within the axis and clip rounding at its ends."""
    low = _scalar(low, f"{name} start")
    high = _scalar(high, f"{name} stop")
    if high <= low:
        raise MeasureError(f"{name} is empty: {low:g} to {high:g}")
    slack = EDGE_SLACK * (axis[-1] - axis[0])
    if low < axis[0] - slack or high > axis[-1] + slack:
        raise MeasureError(f"{name} {low:g} to {high:g} lies outside the data, {axis[0]:g} to {axis[-1]:g}")
    return max(low, axis[0]), min(high, axis[-1])


def _point(axis, value, name):
    slack = EDGE_SLACK * (axis[-1] - axis[0])
    if not axis[0] - slack <= value <= axis[-1] + slack:
        raise MeasureError(f"{name} lies outside the data, {axis[0]:g} to {axis[-1]:g}")
    return min(max(value, axis[0]), axis[-1])


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------

def _is_header(tokens):
    return all(token[0].isalpha() and not NOT_NUMBER.fullmatch(token) for token in tokens)


def read_wrdata(path, columns):
    """Rows of an ngspice wrdata file as a float array of shape (rows, columns)."""
    if isinstance(columns, bool) or not isinstance(columns, numbers.Integral) or columns < 1:
        raise MeasureError(f"column count {columns!r} is not a positive integer")

    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    # wr_vecnames puts one line of vector names on top
    if lines and _is_header(lines[0][1]):
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"{path} holds no data")

    rows = []
    for number, tokens in lines:
        if len(tokens) != columns:
            raise MeasureError(f"{path} line {number}: {len(tokens)} columns where {columns} are expected")
        for token in tokens:
            if not NUMBER.fullmatch(token):
                raise MeasureError(f"{path} line {number}: {token!r} is not a finite number")
        rows.append([float(token) for token in tokens])

    return np.array(rows, dtype=float)


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

def _crossing(logf, level, lower, upper, threshold):
    fraction = (threshold - level[lower]) / (level[upper] - level[lower])
    return float(np.exp(logf[lower] + fraction * (logf[upper] - logf[lower])))


def _dips(level):
    """Indices of the interior local minima of a sampled curve."""
    middle = level[1:-1]
    return np.nonzero((middle < level[:-2]) & (middle <= level[2:]))[0] + 1


def passband(freq, response):
    """Centre, -3 dB edges, gain, rejections and in-band ripple of a band-pass response."""
    freq, response = _sweep(freq, response, complex)
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasureError("response is zero at some frequency")
    level = 20 * np.log10(magnitude)
    logf = np.log(freq)

    peak = int(np.argmax(level))
    peak_db = float(level[peak])
    threshold = peak_db - 3.0

    below = np.nonzero(level[:peak] < threshold)[0]
    if below.size == 0:
        raise MeasureError("lower -3 dB edge lies below the sweep")
    first = below[-1] + 1
    low = _crossing(logf, level, first - 1, first, threshold)

    above = np.nonzero(level[peak + 1:] < threshold)[0]
    if above.size == 0:
        raise MeasureError("upper -3 dB edge lies above the sweep")
    upper = peak + 1 + above[0]
    high = _crossing(logf, level, upper - 1, upper, threshold)

    # A second lobe within 3 dB of the peak but past a dip below the threshold
    # means the edges were taken about one lobe, so no band can be named.
    outside = np.concatenate((np.arange(first), np.arange(upper, freq.size)))
    lobes = outside[level[outside] >= threshold]
    if lobes.size:
        lobe = lobes[np.argmax(level[lobes])]
        raise MeasureError(f"a lobe at {freq[lobe] / 1e6:.4g} MHz reaches {level[lobe] - peak_db:.2f} dB of the peak "
                           f"outside the -3 dB edges {low / 1e6:.4g} to {high / 1e6:.4g} MHz")

    # in-band ripple, the highest point over the deepest local dip between the edges
    dips = _dips(level)
    dips = dips[(dips >= first) & (dips < upper)]
    ripple_db = peak_db - float(level[dips].min()) if dips.size else 0.0

    def level_at(frequency):
        frequency = _point(freq, frequency, f"{frequency:g} Hz")
        return float(np.interp(np.log(frequency), logf, level))

    f0 = math.sqrt(low * high)
    gain_db = level_at(f0)
    return Passband(f0=f0, low=low, high=high, peak_db=peak_db, gain_db=gain_db,
                    reject_500k_db=gain_db - level_at(0.5e6),
                    reject_2m_db=gain_db - level_at(2e6), ripple_db=ripple_db)


def supply_rejection_db(freq, response, gain_db, low=0.5e6, high=2e6):
    """Midband signal gain over the worst supply gain to the output within [low, high], in dB."""
    freq, response = _sweep(freq, response, complex)
    gain_db = _scalar(gain_db, "signal gain")
    low, high = _inside(freq, low, high, "supply band")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasureError("the supply gain is zero at some frequency")
    logf, level = np.log(freq), 20 * np.log10(magnitude)
    inner = (freq > low) & (freq < high)
    ends = np.interp(np.log([low, high]), logf, level)
    return gain_db - float(max(ends.max(), level[inner].max(initial=-np.inf)))


def integrated_noise(freq, density, low=0.5e6, high=2e6):
    """Root of the integrated density squared over [low, high], in V rms."""
    freq, density = _sweep(freq, density)
    if np.any(density < 0):
        raise MeasureError("noise density is negative")
    low, high = _inside(freq, low, high, "noise band")

    inner = freq[(freq > low) & (freq < high)]
    grid = np.concatenate(([low], inner, [high]))
    power = np.interp(grid, freq, density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


# ----------------------------------------------------------------------------
# Tones in a transient record
# ----------------------------------------------------------------------------

def _amplitudes(time, signal, frequencies, start, stop, points):
    time, signal = _record(time, signal)
    start, stop = _inside(time, start, stop, "window")
    span = stop - start

    for frequency in frequencies:
        if not frequency > 0:
            raise MeasureError(f"frequency {frequency:g} is not positive")
        periods = span * frequency
        whole = round(periods)
        if whole < 1 or abs(periods - whole) > COHERENCE * whole:
            raise MeasureError(f"window of {span:g} s holds {periods:.6f} periods of {frequency:g} Hz")

    if points is None:
        count = np.count_nonzero((time >= start) & (time <= stop))
        points = max(math.ceil(POINTS_PER_PERIOD * span * max(frequencies)), count)
    elif not isinstance(points, numbers.Integral) or points <= 2 * span * max(frequencies):
        raise MeasureError(f"{points!r} points cannot resolve {max(frequencies):g} Hz")
    points = int(points)

    # ngspice steps are uneven, so the record is resampled onto an even grid
    grid = start + span * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    return [complex(2 / points * np.sum(samples * np.exp(-2j * np.pi * frequency * grid)))
            for frequency in frequencies]


def tone(time, signal, frequency, start, stop, points=None):
    """Peak complex amplitude of one tone over a coherent window, phase referred to t = 0."""
    frequency = _scalar(frequency, "frequency")
    return _amplitudes(time, signal, [frequency], start, stop, points)[0]


def im3_dbc(time, signal, f1, f2, start, stop, points=None):
    """Worse third-order product against its nearer tone, in dBc."""
    f1 = _scalar(f1, "f1")
    f2 = _scalar(f2, "f2")
    if f1 == f2:
        raise MeasureError("the two tones coincide")
    lower = 2 * f1 - f2
    upper = 2 * f2 - f1

    first, second, product_lower, product_upper = _amplitudes(
        time, signal, [f1, f2, lower, upper], start, stop, points)
    if first == 0 or second == 0:
        raise MeasureError("a tone is absent from the record")
    if product_lower == 0 or product_upper == 0:
        raise MeasureError("a product is exactly zero, so the record is not a two-tone response")

    return max(20 * math.log10(abs(product_lower) / abs(first)),
               20 * math.log10(abs(product_upper) / abs(second)))


# ----------------------------------------------------------------------------
# Time-domain figures
# ----------------------------------------------------------------------------

def settle_time(time, signal, start, tolerance=0.01, final=None):
    """Time from start after which the signal stays within tolerance of its final value."""
    time, signal = _record(time, signal)
    start, _ = _inside(time, start, time[-1], "settling record")
    tolerance = _scalar(tolerance, "tolerance")
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    final = signal[-1] if final is None else _scalar(final, "final value")
    if final == 0:
        raise MeasureError("final value is zero, so a relative band has no width")
    band = tolerance * abs(final)

    after = time > start
    times = np.concatenate(([start], time[after]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[after]))

    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= values.size - 2:
        raise MeasureError("signal does not settle within the record")

    edge = final + math.copysign(band, values[last] - final)
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def _largest(time, deviation, window, name):
    start, stop = _inside(time, window[0], window[1], name)
    inside = np.abs(deviation[(time > start) & (time < stop)])
    ends = np.abs(np.interp([start, stop], time, deviation))
    return float(max(inside.max(initial=0.0), ends.max()))


def ringdown_db(time, signal, reference, burst, tail):
    """Largest excursion in the tail window against the burst window, in dB."""
    time, signal = _record(time, signal)
    try:
        deviation = signal - np.broadcast_to(np.asarray(reference, dtype=float), signal.shape)
    except (TypeError, ValueError) as error:
        raise MeasureError("reference does not match the signal") from error
    if not np.all(np.isfinite(deviation)):
        raise MeasureError("reference holds a NaN or an infinity")

    burst_peak = _largest(time, deviation, burst, "burst window")
    tail_peak = _largest(time, deviation, tail, "tail window")
    if burst_peak == 0:
        raise MeasureError("burst has no amplitude")
    if tail_peak == 0:
        raise MeasureError("tail equals the reference exactly, which no simulation gives")
    return 20 * math.log10(tail_peak / burst_peak)


def average(time, signal, start, stop):
    """Time average of the signal over the window, by the trapezoid rule."""
    time, signal = _record(time, signal)
    start, stop = _inside(time, start, stop, "window")
    inner = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inner], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inner], [np.interp(stop, time, signal)]))
    return float(np.trapezoid(values, grid) / (stop - start))


# ----------------------------------------------------------------------------
# Trim code search
# ----------------------------------------------------------------------------

def nearest_code(f0_by_code, target):
    """Code whose f0 lies nearest the target, the lower code on a tie."""
    target = _scalar(target, "target")
    if not f0_by_code:
        raise MeasureError("no code was evaluated")
    distances = {code: abs(_scalar(f0, f"f0 of code {code}") - target) for code, f0 in f0_by_code.items()}
    return min(sorted(distances), key=lambda code: distances[code])


def search_code(evaluate, target, codes=range(16)):
    """Bisect for the code whose f0 lies nearest the target, with f0 rising with the code.

    An end code whose f0 misses the target by more than half its step to the
    neighbouring code is a saturated trim and raises.
    """
    target = _scalar(target, "target")
    codes = list(codes)
    if len(codes) < 2:
        raise MeasureError(f"codes {codes} hold no step to judge saturation by")
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise MeasureError("codes must rise")

    f0_by_code = {}

    def f0_of(index):
        code = codes[index]
        if code not in f0_by_code:
            f0_by_code[code] = _scalar(evaluate(code), f"f0 of code {code}")
        return f0_by_code[code]

    # below stays under the target and above at or over it; -1 and len are virtual ends
    below, above = -1, len(codes)
    while above - below > 1:
        middle = (below + above) // 2
        if f0_of(middle) < target:
            below = middle
        else:
            above = middle

    candidates = {codes[index]: f0_of(index) for index in (below, above) if 0 <= index < len(codes)}
    answer = codes.index(nearest_code(candidates, target))
    for index in (answer - 1, answer + 1):
        if 0 <= index < len(codes):
            f0_of(index)

    evaluated = [f0_by_code[code] for code in sorted(f0_by_code)]
    if any(later <= earlier for earlier, later in zip(evaluated, evaluated[1:])):
        raise MeasureError(f"f0 does not rise with the code: {dict(sorted(f0_by_code.items()))}")

    # an end code is saturated when the target lies past it by more than half its step
    if answer in (0, len(codes) - 1):
        end = f0_of(answer)
        step = abs(end - f0_of(1 if answer == 0 else answer - 1))
        if abs(target - end) > step / 2:
            raise MeasureError(f"code {codes[answer]} is saturated: f0 {end / 1e6:.6g} MHz against "
                               f"{target / 1e6:.6g} MHz, {trim_residual_pct(end, target):+.2f} %, "
                               f"with a step of {step / 1e6:.6g} MHz")
    return codes[answer], dict(sorted(f0_by_code.items()))


def neighbour_code(code, f0_of_code, target, codes=range(16)):
    """The code on the far side of the target from the chosen one, or None at an end."""
    step = 1 if _scalar(f0_of_code, "f0") < _scalar(target, "target") else -1
    neighbour = code + step
    return neighbour if neighbour in codes else None


def trim_residual_pct(f0, target):
    """Error of the trimmed f0 against the target, in %."""
    target = _scalar(target, "target")
    if target <= 0:
        raise MeasureError(f"target {target:g} Hz is not positive")
    return 100 * (_scalar(f0, "f0") / target - 1)


def spread_pct(f0_by_point, reference):
    """Highest less lowest f0 over a sweep, in % of f0 at the reference point."""
    if len(f0_by_point) < 2:
        raise MeasureError("a spread needs at least two points")
    if reference not in f0_by_point:
        raise MeasureError(f"the sweep holds no reference point {reference!r}")
    values = [_scalar(f0, f"f0 at {point!r}") for point, f0 in f0_by_point.items()]
    if min(values) <= 0:
        raise MeasureError("f0 must be positive")
    return 100 * (max(values) - min(values)) / values[list(f0_by_point).index(reference)]


def trim_span(f0_by_code):
    """Span ratio and largest step in % over a full table of codes."""
    if len(f0_by_code) < 2:
        raise MeasureError("a span needs at least two codes")
    codes = sorted(f0_by_code)
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError(f"codes {codes} are not a contiguous range")
    f0 = np.array([_scalar(f0_by_code[code], f"f0 of code {code}") for code in codes])
    if np.any(f0 <= 0):
        raise MeasureError("an f0 is not positive")
    steps = 100 * (f0[1:] / f0[:-1] - 1)
    if np.any(steps <= 0):
        raise MeasureError(f"f0 does not rise with the code: {dict(zip(codes, f0.tolist()))}")
    return {"span_ratio": float(f0[-1] / f0[0]), "step_max_pct": float(steps.max())}


# ----------------------------------------------------------------------------
# Corner summary
# ----------------------------------------------------------------------------

def worst(values, minimum=None, maximum=None):
    """Value with the least margin to the given limits."""
    if minimum is None and maximum is None:
        raise MeasureError("no limit to take a margin from")
    values = [_scalar(value, "value") for value in values]
    if not values:
        raise MeasureError("no value to pick from")

    def margin(value):
        margins = []
        if minimum is not None:
            margins.append(value - _scalar(minimum, "minimum"))
        if maximum is not None:
            margins.append(_scalar(maximum, "maximum") - value)
        return min(margins)

    return min(values, key=margin)

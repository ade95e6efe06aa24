# ----------------------------------------------------------------------------
# test_trimmed_benches.py
# Trimmed bench figures against analytic stand-ins
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy import constants, integrate, optimize

from tonepass import filterbench, measure
from tonepass.filterbench import STARTUP_SIGNALS, TARGET_HZ, Trimmed
from tonepass.measure import MeasureError
from tonepass.ngspice import Session

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests/cases"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined/sky130.lib.spice")

VDD     = 1.8
TEMP    = 27.0
CODES   = range(16)
SWEEP   = (0.2e6, 5e6)
NOISE   = (0.5e6, 2e6)

# Tones of the im3 and function benches, 25 mVpp each from the source EMF. The
# peak is kept apart from TONE_VOLTS, so a slip in that constant fails here too.
PEAK      = 12.5e-3
IM3_TONES = (0.95e6, 1.05e6)
TONE_HZ   = 1e6
JAM_HZ    = 2e6
BURST     = (40e-6, 80e-6)

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE    = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Stand-in element values
# ----------------------------------------------------------------------------

def spice_number(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def parameters(path):
    """The .param values of a stand-in; anything not of the form name = number fails."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        body = line[len(".param"):]
        pairs = re.findall(r"(\w+)\s*=\s*(\S+)", body)
        if not pairs or re.sub(r"\w+\s*=\s*\S+", "", body).strip():
            raise ValueError(f"{path}: cannot read {line!r}")
        found |= {name: spice_number(value) for name, value in pairs}
    if not found:
        raise ValueError(f"{path} holds no .param line")
    return found


def fixture_ohms(name):
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", filterbench.FIXTURE, re.MULTILINE)
    if not match:
        raise ValueError(f"the bench fixture holds no resistor {name}")
    return spice_number(match[1])


# ----------------------------------------------------------------------------
# Analytic model of a stand-in
# ----------------------------------------------------------------------------

class Standin:
    """Band-pass of two gm-C integrators, optionally followed by a cubic and a first-order tilt."""

    def __init__(self, name):
        self.path = CASES / name
        self.values = parameters(self.path)

    def __getitem__(self, name):
        return self.values[name]

    def omega0(self, code):
        return (self["gm0"] + self["gmstep"] * code) / self["cap"]

    def band(self, freq, code):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        w0 = self.omega0(code)
        return self["k"] * w0 * s / (s ** 2 + s * w0 / self["q"] + w0 ** 2)

    def tilt(self, freq):
        if "gtilt" not in self.values:
            return np.ones_like(np.asarray(freq, dtype=float))
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        pole = self["gtilt"] / self["ctilt"]
        low = pole / (s + pole)
        return self["lowpass"] * low + (1 - self["lowpass"]) * (1 - low)

    def response(self, freq, code):
        return self.band(freq, code) * self.values.get("c1", 1.0) * self.tilt(freq)

    def passband(self, code):
        """f0 as the geometric mean of the -3 dB edges, and the gain there."""
        def level(freq):
            return 20 * np.log10(abs(self.response(freq, code)))

        grid = np.geomspace(*SWEEP, 4001)
        start = grid[np.argmax(level(grid))]
        peak = optimize.minimize_scalar(lambda logf: -level(math.exp(logf)),
                                        bracket=(math.log(start) - 0.01, math.log(start), math.log(start) + 0.01))
        peak_hz = math.exp(peak.x)
        threshold = level(peak_hz) - 3.0
        low = optimize.brentq(lambda freq: level(freq) - threshold, SWEEP[0], peak_hz, xtol=1e-3)
        high = optimize.brentq(lambda freq: level(freq) - threshold, peak_hz, SWEEP[1], xtol=1e-3)
        f0 = math.sqrt(low * high)
        return f0, float(level(f0))

    def code(self):
        f0 = {code: self.passband(code)[0] for code in CODES}
        return min(CODES, key=lambda code: abs(f0[code] - TARGET_HZ))

    def noise_uvrms(self, code):
        """The source resistor's thermal noise at the output, referred to the input by the midband gain."""
        f0, gain_db = self.passband(code)
        density = 4 * constants.k * (TEMP + constants.zero_Celsius) * fixture_ohms("rsource")
        power, _ = integrate.quad(lambda freq: density * abs(self.response(freq, code)) ** 2, *NOISE,
                                  points=[f0], limit=200, epsabs=0, epsrel=1e-9)
        return math.sqrt(power) / 10 ** (gain_db / 20) * 1e6

    def im3(self, code, amplitude=PEAK, swapped=False):
        """Tone levels and both third-order products of the cubic, each against its nearer tone."""
        f1, f2 = IM3_TONES
        x1, x2 = (amplitude * abs(self.band(freq, code)) for freq in (f1, f2))
        c1, c3 = self["c1"], self["c3"]
        tone1 = abs(c1 * x1 + c3 * (0.75 * x1 ** 3 + 1.5 * x1 * x2 ** 2)) * abs(self.tilt(f1))
        tone2 = abs(c1 * x2 + c3 * (0.75 * x2 ** 3 + 1.5 * x2 * x1 ** 2)) * abs(self.tilt(f2))
        lower = 0.75 * abs(c3) * x1 ** 2 * x2 * abs(self.tilt(2 * f1 - f2))
        upper = 0.75 * abs(c3) * x1 * x2 ** 2 * abs(self.tilt(2 * f2 - f1))
        if swapped:
            tone1, tone2 = tone2, tone1
        return {"tone_low_db": 20 * math.log10(tone1 / amplitude), "tone_high_db": 20 * math.log10(tone2 / amplitude),
                "lower_dbc": 20 * math.log10(lower / tone1), "upper_dbc": 20 * math.log10(upper / tone2)}

    def state_space(self, code):
        w0 = self.omega0(code)
        return w0 * np.array([[-1 / self["q"], -1.0], [1.0, 0.0]]), w0 * np.array([self["k"], 0.0])

    def burst(self, code, time):
        """Exact band output for the function bench's two bursts, each stopped by its negative copy."""
        a, b = self.state_space(code)
        eigen, vectors = np.linalg.eig(a)
        inverse = np.linalg.inv(vectors)
        output = np.zeros_like(time)
        for freq in (TONE_HZ, JAM_HZ):
            omega = 2 * np.pi * freq
            phasor = np.linalg.solve(1j * omega * np.eye(2) - a, b * PEAK)
            for start, sign in ((BURST[0], 1.0), (BURST[1], -1.0)):
                after = time >= start
                delay = time[after] - start
                steady = np.imag(phasor[0] * np.exp(1j * omega * delay))
                free = (vectors @ (np.exp(np.outer(eigen, delay)) * (inverse @ np.imag(phasor))[:, None]))[0].real
                output[after] += sign * (steady - free)
        return output


def window(time, signal, start, stop):
    inside = (time >= start - 1e-15) & (time <= stop + 1e-15)
    return signal[inside]


def deviation_peak(values):
    return float(np.max(np.abs(values - values.mean())))


# ----------------------------------------------------------------------------
# Benches run as signoff runs them, on a stand-in
# ----------------------------------------------------------------------------

def kit_present():
    if not LIBRARY.exists() or shutil.which("ngspice") is None:
        pytest.fail("the kit's combined model library and ngspice are needed; the test cannot run without them")


def bench_deck(folder, bench, standin):
    header = folder / "header.spice"
    header.write_text(f".lib {LIBRARY} tt\n.option seed=1\n.temp {TEMP:g}\n.param vdd={VDD:g}\n")
    text = filterbench.deck(bench, header, standin, ROOT)
    top = f'.include "{ROOT}/spice/tonepass.spice"\n'
    if top not in text:
        pytest.fail("the bench deck no longer includes the filter's top level where the stand-in replaces it")
    deck = folder / f"{bench}.sp"
    # the stand-in holds the whole filter, so the real top level stays out
    deck.write_text(text.replace(top, ""))
    return deck


def figures(lines):
    found = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if not equals:
            raise ValueError(f"bench printed {line!r}")
        found[name] = float(value)
    return found


def run(folder, bench, name):
    kit_present()
    deck = bench_deck(folder, bench, CASES / name)
    with Session(deck, folder / f"{bench}.log") as session:
        filter_ = Trimmed(session, folder, VDD, TEMP, ramped=bench == "function")
        return figures(filterbench.trimmed_bench(filter_, bench))


@pytest.fixture(scope="module")
def ac(tmp_path_factory):
    return run(tmp_path_factory.mktemp("ac"), "ac", "trim_bandpass.spice")


@pytest.fixture(scope="module")
def noise_shares(tmp_path_factory):
    return run(tmp_path_factory.mktemp("noise_shares"), "noise_shares", "trim_bandpass.spice")


@pytest.fixture(scope="module")
def im3_lower(tmp_path_factory):
    return run(tmp_path_factory.mktemp("im3_lower"), "im3", "trim_cubic_lowpass.spice")


@pytest.fixture(scope="module")
def im3_upper(tmp_path_factory):
    return run(tmp_path_factory.mktemp("im3_upper"), "im3", "trim_cubic_highpass.spice")


@pytest.fixture(scope="module")
def function(tmp_path_factory):
    return run(tmp_path_factory.mktemp("function"), "function", "trim_resonator.spice")


# ----------------------------------------------------------------------------
# Garbled or missing results, without ngspice
# ----------------------------------------------------------------------------

class Results:
    """Writes the given text for each wrdata file named in a command batch, answers prints, keeps every command."""

    def __init__(self, folder, files, summary=None):
        self.folder = folder
        self.files = files
        self.summary = summary or {}
        self.sent = []

    def send(self, commands):
        self.sent += commands
        for command in commands:
            if command.startswith("wrdata "):
                name = command.split()[1]
                if name in self.files:
                    (self.folder / name).write_text(self.files[name])
        return []

    def values(self, commands):
        self.send(commands)
        return self.summary


def loaded(folder, files, summary=None):
    return Trimmed(Results(folder, files, summary), folder, VDD, TEMP)


def table(*columns):
    return "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in zip(*columns))


def good_ac():
    standin = Standin("trim_bandpass.spice")
    freq = np.geomspace(*SWEEP, 301)
    response = standin.response(freq, 9)
    return table(freq, response.real, response.imag)


def good_noise():
    freq = np.linspace(*NOISE, 31)
    return table(freq, np.full_like(freq, 1e-8))


NOISE_SUMMARY = {"onoise_total": 1.0, "onoise_total_r.rsource": 1.0, "onoise_total_r.rsource_thermal": 1.0}

# supply to OUT, 0.05 flat with a 0.2 peak at 1.25 MHz
SUPPLY_PEAK = 0.2


def good_supply():
    freq = np.geomspace(*NOISE, 61)
    magnitude = np.where(np.isclose(freq, 1.25e6, rtol=0.01), SUPPLY_PEAK, 0.05)
    return table(freq, magnitude * np.cos(0.3), magnitude * np.sin(0.3))


def ac_files(**changed):
    files = {"ac.txt": good_ac(), "noise.txt": good_noise(), "supply.txt": good_supply(),
             "input_low.txt": good_ac(), "input_high.txt": good_ac()}
    return {name: text for name, text in (files | changed).items() if text is not None}


@pytest.mark.parametrize("files, problem", [
    (ac_files(**{"ac.txt": None}), "cannot read"),
    (ac_files(**{"ac.txt": ""}), "holds no data"),
    (ac_files(**{"ac.txt": "frequency v(out)\n"}), "holds no data"),
    (ac_files(**{"ac.txt": "\n".join(good_ac().splitlines()[:-1] + ["2e6 0.5"])}), "2 columns"),
    (ac_files(**{"noise.txt": ""}), "holds no data"),
    (ac_files(**{"noise.txt": good_noise().replace("1.000000000e-08\n", "\n", 1)}), "1 columns"),
    (ac_files(**{"noise.txt": good_noise().replace("1.000000000e-08", "nan", 1)}), "not a finite"),
    (ac_files(**{"noise.txt": None}), "cannot read"),
    (ac_files(**{"supply.txt": None}), "cannot read"),
    (ac_files(**{"supply.txt": good_supply().replace("e-02", "e-0x", 1)}), "not a finite"),
    (ac_files(**{"supply.txt": table(np.geomspace(0.6e6, 2e6, 11), np.ones(11), np.zeros(11))}), "outside the data"),
    (ac_files(**{"input_high.txt": None}), "cannot read")],
    ids=["ac missing", "ac empty", "ac header only", "ac short row", "noise empty", "noise short row",
         "noise nan", "noise missing", "supply missing", "supply garbled", "supply band short", "input missing"])
def test_ac_rejects_bad_results(tmp_path, files, problem):
    with pytest.raises(MeasureError, match=problem):
        filterbench.run_ac(loaded(tmp_path, files, NOISE_SUMMARY), 9)


def two_tone_record(stop=60e-6):
    time = np.arange(36e-6, stop + 1e-12, 4e-9)
    signal = 0.9 + 0.05 * np.sin(2 * np.pi * 0.95e6 * time) + 0.03 * np.sin(2 * np.pi * 1.05e6 * time)
    signal += 3e-4 * np.sin(2 * np.pi * 0.85e6 * time) + 1e-4 * np.sin(2 * np.pi * 1.15e6 * time)
    return time, signal


@pytest.mark.parametrize("text, problem", [
    ("", "holds no data"),
    ("time v(out)\n", "holds no data"),
    (table(two_tone_record()[0]), "1 columns"),
    (table(*two_tone_record(50e-6)), "lies outside the data")],
    ids=["empty", "header only", "missing column", "record too short"])
def test_im3_rejects_bad_results(tmp_path, text, problem):
    with pytest.raises(MeasureError, match=problem):
        filterbench.run_im3(loaded(tmp_path, {"im3.txt": text}), 9)


def test_im3_rejects_a_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        filterbench.run_im3(loaded(tmp_path, {}), 9)


RECORD_OHMS = 15e3


def function_signals():
    time = np.linspace(0, 110e-6, 11001)
    vcm = np.minimum(time / filterbench.RAMP_SECONDS, 1.0) * VDD / 2
    burst = (time >= BURST[0]) & (time < BURST[1])
    after = np.maximum(time - BURST[1], 0.0)
    ring = 1e-4 * np.exp(-after / 5e-6) * np.sin(2 * np.pi * TONE_HZ * after)
    out = vcm + np.where(burst, 0.01 * np.sin(2 * np.pi * TONE_HZ * time) + 0.002 * np.sin(2 * np.pi * JAM_HZ * time), ring)
    return time, out, vcm, 2 * vcm, -2 * vcm / RECORD_OHMS


def function_record(columns=8):
    time, *vectors = function_signals()
    rows = [column for vector in vectors for column in (time, vector)]
    return table(*rows[:columns])


@pytest.mark.parametrize("text, problem", [
    ("", "holds no data"),
    (function_record(7), "7 columns"),
    (function_record().replace("e-", "e-x", 1), "not a finite")],
    ids=["empty", "missing column", "garbled number"])
def test_function_rejects_bad_results(tmp_path, text, problem):
    with pytest.raises(MeasureError, match=problem):
        filterbench.run_function(loaded(tmp_path, {"function.txt": text}), 9)


# ----------------------------------------------------------------------------
# Figures from written records, without ngspice
# ----------------------------------------------------------------------------

def test_ac_figures_from_records(tmp_path):
    found = filterbench.run_ac(loaded(tmp_path, ac_files(), NOISE_SUMMARY), 9)
    standin = Standin("trim_bandpass.spice")
    midband = standin["k"] * standin["q"]
    assert found["gain_db"] == pytest.approx(20 * math.log10(midband), abs=0.005)
    assert found["noise_uvrms"] == pytest.approx(1e-8 * math.sqrt(NOISE[1] - NOISE[0]) / midband * 1e6, rel=1e-3)
    assert found["psrr_db"] == pytest.approx(20 * math.log10(midband / SUPPLY_PEAK), abs=0.005)
    assert found["input_low_gain_db"] == pytest.approx(found["gain_db"], abs=1e-9)


def test_ac_input_range_only_on_the_nominal_run(tmp_path):
    filter_ = Trimmed(Results(tmp_path, ac_files(**{"input_low.txt": None, "input_high.txt": None}), NOISE_SUMMARY),
                      tmp_path, VDD, TEMP, sample="7")
    found = filterbench.run_ac(filter_, 9)
    assert "input_low_gain_db" not in found and "psrr_db" in found


def test_im3_figures_from_a_record(tmp_path):
    time, signal = two_tone_record()
    found = filterbench.run_im3(loaded(tmp_path, {"im3.txt": table(time, signal)}), 9)
    assert found["tone_low_db"] == pytest.approx(20 * math.log10(0.05 / PEAK), abs=0.01)
    assert found["tone_high_db"] == pytest.approx(20 * math.log10(0.03 / PEAK), abs=0.01)
    assert found["im3_dbc"] == pytest.approx(20 * math.log10(3e-4 / 0.05), abs=0.01)


def test_function_figures_from_a_record(tmp_path):
    found = filterbench.run_function(loaded(tmp_path, {"function.txt": function_record()}), 9)
    time, out, *_ = function_signals()
    burst = window(time, out, 60e-6, 80e-6)
    tail = window(time, out, 100e-6, 110e-6)
    assert found["tone_gain_db"] == pytest.approx(20 * math.log10(0.01 / PEAK), abs=0.02)
    assert found["jam_gain_db"] == pytest.approx(20 * math.log10(0.002 / PEAK), abs=0.02)
    assert found["ringdown_db"] == pytest.approx(20 * math.log10(deviation_peak(tail) / deviation_peak(burst)), abs=0.05)
    assert found["power_mw"] == pytest.approx(VDD ** 2 / RECORD_OHMS * 1e3, rel=1e-6)
    assert found["vcm_settle_us"] == pytest.approx(0.99 * filterbench.RAMP_SECONDS * 1e6, abs=0.01)
    assert found["out_dc_v"] == pytest.approx(VDD / 2, abs=1e-9)


# ----------------------------------------------------------------------------
# IM3 measure with unequal tones, without ngspice
# ----------------------------------------------------------------------------

# Each product is referred to its own nearer tone, so a product over a small
# tone reads worse than the same product over a large one.
@pytest.mark.parametrize("levels, worse", [
    ((0.08, 0.02, 8e-4, 1e-4), "lower"),
    ((0.02, 0.08, 1e-4, 8e-4), "upper"),
    ((0.08, 0.02, 4e-4, 2e-4), "upper"),
    ((0.02, 0.08, 2e-4, 4e-4), "lower")],
    ids=["lower worse, low tone large", "upper worse, high tone large",
         "upper worse, low tone large", "lower worse, high tone large"])
def test_im3_refers_each_product_to_its_nearer_tone(levels, worse):
    tone1, tone2, lower, upper = levels
    f1, f2 = IM3_TONES
    time = np.linspace(0, 20e-6, 10001)
    signal = sum(level * np.cos(2 * np.pi * freq * time + phase) for level, freq, phase in zip(
        levels, (f1, f2, 2 * f1 - f2, 2 * f2 - f1), (0.3, 1.1, -0.7, 2.0)))
    lower_dbc, upper_dbc = 20 * math.log10(lower / tone1), 20 * math.log10(upper / tone2)
    assert (lower_dbc > upper_dbc) == (worse == "lower")
    found = measure.im3_dbc(time, signal, f1, f2, 0, 20e-6)
    assert found == pytest.approx(max(lower_dbc, upper_dbc), abs=0.01)


# ----------------------------------------------------------------------------
# ac bench
# ----------------------------------------------------------------------------

def test_ac_picks_the_nearest_code(ac):
    assert ac["trim_code"] == Standin("trim_bandpass.spice").code()


def test_ac_centre_and_gain(ac):
    standin = Standin("trim_bandpass.spice")
    f0, gain_db = standin.passband(int(ac["trim_code"]))
    assert ac["f0_mhz"] == pytest.approx(f0 / 1e6, rel=2e-4)
    assert ac["gain_db"] == pytest.approx(gain_db, abs=0.01)


def test_ac_noise_referred_to_the_input(ac):
    expected = Standin("trim_bandpass.spice").noise_uvrms(int(ac["trim_code"]))
    assert ac["noise_uvrms"] == pytest.approx(expected, rel=2e-3)


def test_noise_shares_name_the_source(noise_shares):
    # only the bench's own source resistor makes noise
    assert noise_shares["noise_bench_uv"] == pytest.approx(noise_shares["noise_uvrms"], rel=1e-3)


# VCM is half the supply and the source holds its DC level quietly, so the
# supply reaches the band through -VCM at the input and OUT through VCM:
# out / vdd = (1 - band / k) / 2, with band / (in - vcm) the stand-in's band-pass.
def test_ac_supply_rejection(ac):
    standin = Standin("trim_bandpass.spice")
    code = int(ac["trim_code"])
    freq = np.geomspace(*NOISE, 2001)
    supply = np.abs(0.5 * (1 - standin.band(freq, code)))
    _, gain_db = standin.passband(code)
    assert ac["psrr_db"] == pytest.approx(gain_db - 20 * np.log10(supply.max()), abs=0.02)


def test_ac_input_range(ac):
    # the stand-in's band-pass blocks the source's DC level
    assert ac["input_low_gain_db"] == pytest.approx(ac["gain_db"], abs=1e-3)
    assert ac["input_high_gain_db"] == pytest.approx(ac["gain_db"], abs=1e-3)


# ----------------------------------------------------------------------------
# im3 bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, worse", [("trim_cubic_lowpass.spice", "lower_dbc"),
                                         ("trim_cubic_highpass.spice", "upper_dbc")])
def test_im3_stand_ins_separate_the_products(name, worse):
    standin = Standin(name)
    code = standin.code()
    levels = standin.im3(code)
    other = "upper_dbc" if worse == "lower_dbc" else "lower_dbc"
    assert levels[worse] > levels[other] + 1.0
    assert abs(levels["tone_low_db"] - levels["tone_high_db"]) > 1.0
    crossed = standin.im3(code, swapped=True)
    assert abs(max(crossed["lower_dbc"], crossed["upper_dbc"]) - levels[worse]) > 1.0


@pytest.mark.parametrize("bench, name", [("im3_lower", "trim_cubic_lowpass.spice"),
                                         ("im3_upper", "trim_cubic_highpass.spice")],
                         ids=["lower worse", "upper worse"])
def test_im3_tone_levels(request, bench, name):
    found = request.getfixturevalue(bench)
    standin = Standin(name)
    assert found["trim_code"] == standin.code()
    expected = standin.im3(int(found["trim_code"]))
    assert found["tone_low_db"] == pytest.approx(expected["tone_low_db"], abs=0.02)
    assert found["tone_high_db"] == pytest.approx(expected["tone_high_db"], abs=0.02)


@pytest.mark.parametrize("bench, name", [("im3_lower", "trim_cubic_lowpass.spice"),
                                         ("im3_upper", "trim_cubic_highpass.spice")],
                         ids=["lower worse", "upper worse"])
def test_im3_products(request, bench, name):
    found = request.getfixturevalue(bench)
    standin = Standin(name)
    for code, figure in ((found["trim_code"], "im3_dbc"), (found["neighbour_code"], "im3_neighbour_dbc")):
        expected = standin.im3(int(code))
        assert found[figure] == pytest.approx(max(expected["lower_dbc"], expected["upper_dbc"]), abs=0.02)


# ----------------------------------------------------------------------------
# blocker bench
# ----------------------------------------------------------------------------

BLOCKER_PEAK = 125e-3


@pytest.fixture(scope="module")
def blocker(tmp_path_factory):
    return run(tmp_path_factory.mktemp("blocker"), "blocker", "trim_cubic_lowpass.spice")


# The blocker's square through the cubic, 1.5 c3 x_t x_b^2, adds to the tone in
# phase, so with c3 > 0 the tone grows against its small-signal gain.
def test_blocker_moves_the_tone_through_the_cubic(blocker):
    standin = Standin("trim_cubic_lowpass.spice")
    code = int(blocker["trim_code"])
    tone = PEAK * abs(standin.band(TONE_HZ, code))
    jam = BLOCKER_PEAK * abs(standin.band(JAM_HZ, code))
    c1, c3 = standin["c1"], standin["c3"]
    expected = 20 * math.log10((c1 * tone + c3 * (0.75 * tone ** 3 + 1.5 * tone * jam ** 2)) / (c1 * tone))
    assert blocker["tone_ac_db"] == pytest.approx(20 * math.log10(abs(standin.response(TONE_HZ, code))), abs=0.01)
    assert blocker["blocker_shift_db"] == pytest.approx(expected, abs=0.02)
    assert expected > 0.2

    # the second run moves the blocker to 2.125 MHz, where the band is lower
    jam = BLOCKER_PEAK * abs(standin.band(2.125e6, code))
    beside = c1 * tone + c3 * (0.75 * tone ** 3 + 1.5 * tone * jam ** 2)
    expected = 20 * math.log10(beside * abs(standin.tilt(TONE_HZ)) / PEAK)
    assert blocker["tone_beside_product_db"] == pytest.approx(expected, abs=0.02)


def test_blocker_product_needs_an_even_term(blocker):
    # a pure cubic makes nothing at the blocker less the tone
    assert blocker["blocker_product_dbc"] < -80


# ----------------------------------------------------------------------------
# function bench
# ----------------------------------------------------------------------------

# The bench's trapezoidal steps of 10 ns warp the resonance by about 3e-4,
# which moves the gains by 0.02 to 0.03 dB and the ringdown by 0.05 dB from
# the exact answers. At 2 ns steps the tone gain agrees within 1e-5 dB.
def test_function_tone_and_jam_gain(function):
    standin = Standin("trim_resonator.spice")
    code = int(function["trim_code"])
    assert code == standin.code()
    assert function["tone_gain_db"] == pytest.approx(20 * math.log10(abs(standin.response(TONE_HZ, code))), abs=0.05)
    assert function["jam_gain_db"] == pytest.approx(20 * math.log10(abs(standin.response(JAM_HZ, code))), abs=0.05)


def test_function_ringdown(function):
    standin = Standin("trim_resonator.spice")
    time = np.arange(0, 110e-6 + 1e-12, 1e-9)
    band = standin.burst(int(function["trim_code"]), time)
    burst = window(time, band, 60e-6, 80e-6)
    tail = window(time, band, 100e-6, 110e-6)
    assert function["ringdown_db"] == pytest.approx(20 * math.log10(deviation_peak(tail) / deviation_peak(burst)), abs=0.1)
    assert function["dc_shift_mv"] == pytest.approx(tail.mean() * 1e3, abs=1e-3)


def test_function_supply_power(function):
    assert function["power_mw"] == pytest.approx(VDD ** 2 / Standin("trim_resonator.spice")["rsupply"] * 1e3, rel=1e-4)


def test_function_common_mode(function):
    # VCM is half the supply, so it follows the supply ramp into its 1 % band
    assert function["vcm_settle_us"] == pytest.approx(0.99 * filterbench.RAMP_SECONDS * 1e6, abs=0.01)
    assert function["out_dc_v"] == pytest.approx(VDD / 2, abs=1e-6)


# ----------------------------------------------------------------------------
# startup_input bench, from written records
# ----------------------------------------------------------------------------

STARTUP_VCM  = 0.8
STARTUP_STEP = 50e-9
STARTUP_STOP = filterbench.STARTUP_SECONDS
STARTUP_TIME = np.arange(0, STARTUP_STOP + STARTUP_STEP / 2, STARTUP_STEP)


def operating_point():
    """VCM and a distinct current for every bias output, as ngspice prints them."""
    found = {"v(vcm)": STARTUP_VCM}
    for index, vector in enumerate(STARTUP_SIGNALS.values()):
        if vector != "v(vcm)":
            found[vector.lower()] = (index + 1) * 1e-6
    return found


def entering(settle, sign=-1.0):
    """A level that comes into its 1 % band at the given time from one side and reaches it 4 us later."""
    deviation = 0.01 * np.clip((settle + 4e-6 - STARTUP_TIME) / 4e-6, 0, None)
    return 1 + sign * np.minimum(deviation, 0.5)


def sagging():
    """A VCM in its band from 14 us, 1.5 % low from 20 to 30 us, and back in its band at 31.33 us."""
    level = entering(14e-6)
    level[(STARTUP_TIME >= 20e-6) & (STARTUP_TIME < 30e-6)] = 0.985
    back = STARTUP_TIME >= 30e-6
    level[back] = np.minimum(1.0, 0.985 + 0.015 * (STARTUP_TIME[back] - 30e-6) / 4e-6)
    return level


def record(shapes):
    """A wrdata table of every start-up signal, each its operating point times its shape."""
    reference = operating_point()
    columns = []
    for name, vector in STARTUP_SIGNALS.items():
        shape = shapes.get(name, entering(10e-6))
        columns += [STARTUP_TIME, reference[vector.lower()] * shape]
    return "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in zip(*columns))


def run_startup(tmp_path, low, high, summary=None):
    files = {name: text for name, text in (("startup_low.txt", low), ("startup_high.txt", high)) if text is not None}
    session = Results(tmp_path, files, operating_point() if summary is None else summary)
    figures = filterbench.run_startup_input(Trimmed(session, tmp_path, 1.62, -40.0, ramped=True), 13)
    return figures, session.sent


@pytest.mark.parametrize("low, high, worst", [
    ({"vcm": entering(14e-6), "ib_l2x": entering(18e-6)}, {"vcm": entering(12e-6), "iref": entering(21e-6)}, 21.0),
    ({"vcm": entering(12e-6), "iref": entering(21e-6)}, {"vcm": entering(14e-6), "ib_l2x": entering(18e-6)}, 21.0)],
    ids=["high end later", "low end later"])
def test_settle_is_the_latest_signal_at_either_end(tmp_path, low, high, worst):
    figures, _ = run_startup(tmp_path, record(low), record(high))
    assert figures["settle_us"] == pytest.approx(worst, abs=1e-6)
    ends = {"low": low, "high": high}
    for end, shapes in ends.items():
        later = 18.0 if "ib_l2x" in shapes else 21.0
        assert figures[f"settle_{end}_us"] == pytest.approx(later, abs=1e-6)
        assert figures[f"settle_{end}_currents_us"] == pytest.approx(later, abs=1e-6)
        assert figures[f"settle_{end}_vcm_us"] == pytest.approx(14.0 if later == 18.0 else 12.0, abs=1e-6)


def test_a_level_from_above_counts_too(tmp_path):
    figures, _ = run_startup(tmp_path, record({"ib_buf": entering(16e-6, sign=1.0)}), record({}))
    assert figures["settle_low_us"] == pytest.approx(16.0, abs=1e-6)


# A VCM that enters its band and sags out of it again settles only when it is
# back inside for good, as the divider's charge once pulled it.
def test_a_sag_after_entry_counts_until_it_is_back(tmp_path):
    figures, _ = run_startup(tmp_path, record({"vcm": sagging()}), record({}))
    assert figures["settle_low_vcm_us"] == pytest.approx(30 + 4 / 3, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(30 + 4 / 3, abs=1e-6)


def test_source_sits_at_either_end_of_the_input_range(tmp_path):
    figures, sent = run_startup(tmp_path, record({}), record({}))
    assert figures["vcm_op_v"] == pytest.approx(STARTUP_VCM)
    assert figures["source_low_v"] == pytest.approx(STARTUP_VCM - 0.3)
    assert figures["source_high_v"] == pytest.approx(STARTUP_VCM + 0.3)
    levels = [command for command in sent if command.startswith("alter vemf dc") or command.startswith("tran ")]
    assert levels == ["alter vemf dc = 0.5", f"tran 50n {STARTUP_STOP:g} 0 50n",
                      "alter vemf dc = 1.1", f"tran 50n {STARTUP_STOP:g} 0 50n", "alter vemf dc = 0"]


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        run_startup(tmp_path, record({}), None)


def test_a_garbled_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a finite"):
        run_startup(tmp_path, record({}).replace("e-", "e-x", 7), record({}))


def test_a_short_record_fails(tmp_path):
    text = "".join(" ".join(line.split()[:-2]) + "\n" for line in record({}).splitlines())
    with pytest.raises(MeasureError, match="columns"):
        run_startup(tmp_path, text, record({}))


def test_a_missing_operating_point_fails(tmp_path):
    summary = operating_point()
    del summary[STARTUP_SIGNALS["ib_l1z"].lower()]
    with pytest.raises(MeasureError, match="ib_l1z"):
        run_startup(tmp_path, record({}), record({}), summary)


def test_a_zero_operating_point_fails(tmp_path):
    summary = operating_point() | {"v(vcm)": 0.0}
    with pytest.raises(MeasureError, match="vcm reads 0"):
        run_startup(tmp_path, record({}), record({}), summary)


def test_a_level_outside_its_band_at_the_end_fails(tmp_path):
    with pytest.raises(MeasureError, match="ib_gs: signal does not settle"):
        run_startup(tmp_path, record({"ib_gs": np.full_like(STARTUP_TIME, 1.02)}), record({}))


# ----------------------------------------------------------------------------
# restart bench, from written records
# ----------------------------------------------------------------------------

RESTART_VDD  = 1.62
RESTART_CODE = 13           # trim3, trim2 and trim0 set, trim1 clear
FALL_START   = 1e-6
FALL_END     = 2e-6


def second_ramp(off):
    return FALL_END + off


def restart_time(off):
    stop = second_ramp(off) + filterbench.RESTART_RECORD
    return np.arange(0, stop + STARTUP_STEP / 2, STARTUP_STEP)


def restart_shape(time, off, settle, sign=-1.0):
    """At its operating point until the fall, far off during the cut, in its 1 % band from settle after the ramp."""
    entry = second_ramp(off) + settle
    deviation = np.minimum(0.01 * np.clip((entry + 4e-6 - time) / 4e-6, 0, None), 0.5)
    return np.where(time <= FALL_START, 1.0, 1 + sign * deviation)


def supply_shape(time, off):
    """The interruption as a fraction of the full level, typed in from the bench's description."""
    return np.interp(time, [0, FALL_START, FALL_END, second_ramp(off), second_ramp(off) + 10e-6], [1, 1, 0, 0, 1])


def restart_record(off, settles=None, timer=0.0, bypass=(0.0, 0.0), shapes=None, supply=None):
    """A wrdata table of the restart bench: start-up signals, timer, bypass line and driven nodes."""
    time = restart_time(off)
    reference = operating_point()
    columns = []
    for name, vector in STARTUP_SIGNALS.items():
        shape = (shapes or {}).get(name)
        if shape is None:
            shape = restart_shape(time, off, (settles or {}).get(name, 8e-6))
        columns += [time, reference[vector.lower()] * shape]
    ramp = second_ramp(off)
    high = (time >= ramp + bypass[0]) & (time < ramp + bypass[0] + bypass[1])
    columns += [time, np.where(time >= FALL_END, timer, RESTART_VDD)]
    columns += [time, np.where(high, RESTART_VDD, 0.0)]
    wave = supply_shape(time, off) if supply is None else supply
    bits = {"v(vdd)": 1, "v(pin3)": 1, "v(pin2)": 1, "v(pin1)": 0, "v(pin0)": 1}
    for node, bit in bits.items():
        columns += [time, bit * RESTART_VDD * wave]
    return "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in zip(*columns))


def run_restart(tmp_path, records, summary=None):
    files = {f"restart_off{off:g}.txt": text for off, text in records.items() if text is not None}
    session = Results(tmp_path, files, operating_point() if summary is None else summary)
    figures = filterbench.run_restart(Trimmed(session, tmp_path, RESTART_VDD, -40.0), RESTART_CODE)
    return figures, session.sent


def restart_records(**changed):
    records = {off: restart_record(off * 1e-6) for off in (2, 5, 10, 20)}
    return records | {int(key[3:]): value for key, value in changed.items()}


def test_restart_counts_from_the_second_ramp(tmp_path):
    records = restart_records(
        off2=restart_record(2e-6, {"vcm": 12e-6, "iref": 10e-6}),
        off5=restart_record(5e-6, {"vcm": 14e-6}),
        off10=restart_record(10e-6, {"ib_l2x": 16e-6}),
        off20=restart_record(20e-6, {"vcm": 9e-6}))
    figures, _ = run_restart(tmp_path, records)
    assert figures["settle_off2_us"] == pytest.approx(12.0, abs=1e-6)
    assert figures["settle_off2_vcm_us"] == pytest.approx(12.0, abs=1e-6)
    assert figures["settle_off2_currents_us"] == pytest.approx(10.0, abs=1e-6)
    assert figures["settle_off5_us"] == pytest.approx(14.0, abs=1e-6)
    assert figures["settle_off10_us"] == pytest.approx(16.0, abs=1e-6)
    assert figures["settle_off10_currents_us"] == pytest.approx(16.0, abs=1e-6)
    assert figures["settle_off10_vcm_us"] == pytest.approx(8.0, abs=1e-6)
    assert figures["settle_off20_us"] == pytest.approx(9.0, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(16.0, abs=1e-6)


def test_restart_prints_the_timer_and_the_bypass(tmp_path):
    records = restart_records(off10=restart_record(10e-6, timer=0.46, bypass=(1e-6, 1.5e-6)))
    figures, _ = run_restart(tmp_path, records)
    assert figures["timer_off10_v"] == pytest.approx(0.46)
    assert figures["bypass_off10_us"] == pytest.approx(1.5, abs=0.06)
    assert figures["timer_off2_v"] == pytest.approx(0.0)
    assert figures["bypass_off2_us"] == 0


def test_restart_cuts_the_supply_and_the_set_trim_pins(tmp_path):
    figures, sent = run_restart(tmp_path, restart_records())
    assert figures["vcm_op_v"] == pytest.approx(STARTUP_VCM)
    supply = [command for command in sent if command.startswith("alter @vsupply")]
    assert supply == ["alter @vsupply[pwl] = [ 0 1.62 1e-06 1.62 2e-06 0 4e-06 0 1.4e-05 1.62 ]",
                      "alter @vsupply[pwl] = [ 0 1.62 1e-06 1.62 2e-06 0 7e-06 0 1.7e-05 1.62 ]",
                      "alter @vsupply[pwl] = [ 0 1.62 1e-06 1.62 2e-06 0 1.2e-05 0 2.2e-05 1.62 ]",
                      "alter @vsupply[pwl] = [ 0 1.62 1e-06 1.62 2e-06 0 2.2e-05 0 3.2e-05 1.62 ]"]
    cleared = [command for command in sent if command.startswith("alter @vtrim1")]
    assert cleared[0] == "alter @vtrim1[pwl] = [ 0 0 1e-06 0 2e-06 0 4e-06 0 1.4e-05 0 ]"
    runs = [command for command in sent if command.startswith("tran ")]
    assert runs == [f"tran 50n {second_ramp(off * 1e-6) + filterbench.RESTART_RECORD:g} 0 50n" for off in (2, 5, 10, 20)]
    levels = [command for command in sent if command.startswith("alter vemf dc")]
    assert levels == ["alter vemf dc = 0.8", "alter vemf dc = 0"]


def test_restart_a_source_that_ignored_its_wave_fails(tmp_path):
    time = restart_time(5e-6)
    records = restart_records(off5=restart_record(5e-6, supply=np.ones_like(time)))
    with pytest.raises(MeasureError, match=r"off5: v\(vdd\) does not follow"):
        run_restart(tmp_path, records)


def test_restart_a_run_off_its_operating_point_fails(tmp_path):
    time = restart_time(2e-6)
    shape = restart_shape(time, 2e-6, 8e-6)
    shape[time <= FALL_START] = 1.02
    records = restart_records(off2=restart_record(2e-6, shapes={"ib_gs": shape}))
    with pytest.raises(MeasureError, match="off2: ib_gs is not at its operating point before the fall"):
        run_restart(tmp_path, records)


def test_restart_a_level_outside_its_band_at_the_end_fails(tmp_path):
    time = restart_time(20e-6)
    shape = np.where(time <= FALL_START, 1.0, 0.95)
    records = restart_records(off20=restart_record(20e-6, shapes={"vcm": shape}))
    with pytest.raises(MeasureError, match="vcm: signal does not settle"):
        run_restart(tmp_path, records)


def test_restart_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        run_restart(tmp_path, restart_records(off10=None))

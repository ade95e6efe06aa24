# ----------------------------------------------------------------------------
# ladder.py
# Nodal sizing model of the tone filter
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

import numpy as np

from tonepass import measure

# ----------------------------------------------------------------------------
# Stage values
# ----------------------------------------------------------------------------

# Each transconductor drives gm (v(plus) - v(minus)) into its outputs, times
# the sign given. Node "in" is IN, held at VCM plus the source EMF, and IN
# draws no current, so the 10 kOhm source drops nothing. gmx of L2 is 33.3 uS
# to make L2 the prototype's 3.96 mH.
STAGES = (
    #  name       gm        plus   minus  outputs                     Vov
    ("Gin",     120e-6,   "in",  "vcm", (("n1", +1),),              0.3),
    ("Gs",      100e-6,   "vcm", "n1",  (("n1", +1),),              0.3),
    ("L1 gmz",  200e-6,   "n1",  "vcm", (("z1", +1),),              0.3),
    ("L1 gmx",  200e-6,   "vcm", "z1",  (("n1", +1),),              0.3),
    ("L2 gmz",  150e-6,   "n1",  "nm",  (("z2", +1),),              0.4),
    ("L2 gmx",  33.3e-6,  "vcm", "z2",  (("n1", +1), ("nm", -1)),   0.4),
    ("L3 gmz",  200e-6,   "n3",  "vcm", (("z3", +1),),              0.3),
    ("L3 gmx",  200e-6,   "vcm", "z3",  (("n3", +1),),              0.3),
    ("Gl",      100e-6,   "vcm", "n3",  (("n3", +1),),              0.3),
)

CAPACITORS = (
    #  name     node    node    value
    ("C1",     "n1",   "gnd",  80.4e-12),
    ("CL1",    "z1",   "gnd",  12.6e-12),
    ("CL2",    "z2",   "gnd",  19.8e-12),
    ("C2",     "nm",   "n3",   6.4e-12),
    ("C3",     "n3",   "gnd",  80.4e-12),
    ("CL3",    "z3",   "gnd",  12.6e-12),
    ("CVCM",   "vcm",  "gnd",  50e-12),
)

# nm parasitic, half across L2 and half to ground
PARASITICS = (
    ("CNM1",   "n1",   "nm",   0.15e-12),
    ("CNM2",   "nm",   "gnd",  0.15e-12),
)

ROUT          = 5e6       # every transconductor output, z nodes included
EXCESS        = 2.5       # output current noise 4kT EXCESS gm
R_SOURCE      = 10e3
R_VCM         = 25e3
BUFFER_GAIN   = 0.86
BUFFER_GM     = 500e-6
GIN_IDEAL     = 100e-6

# ----------------------------------------------------------------------------
# Analysis settings
# ----------------------------------------------------------------------------

NODES         = ("n1", "z1", "nm", "z2", "n3", "z3", "vcm")
INDEX         = {node: number for number, node in enumerate(NODES)}

BOLTZMANN     = 1.380649e-23
KELVIN        = 273.15

FREQUENCIES   = np.geomspace(0.2e6, 5e6, 4001)
F1, F2        = 0.95e6, 1.05e6
AMPLITUDE     = 12.5e-3   # per tone at the source, 25 mVpp
SCALES        = (0.9, 1.0, 1.1)


# ----------------------------------------------------------------------------
# Network description
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    name: str
    gm: float
    plus: str
    minus: str
    outputs: tuple
    vov: float
    rout: float = ROUT
    excess: float = EXCESS
    delay: float = 0.0        # excess phase as a pure delay, s
    pole: float = math.inf    # excess phase as one pole, Hz
    g3: float | None = None   # None takes the square-law figure from vov

    @property
    def cubic(self):
        """Third-order coefficient, i = gm v + g3 v^3."""
        if self.g3 is not None:
            return self.g3
        return -self.gm / (8 * self.vov ** 2)

    def transconductance(self, freq):
        freq = np.asarray(freq, dtype=float)
        shape = np.exp(-2j * np.pi * freq * self.delay)
        if math.isfinite(self.pole):
            shape = shape / (1 + 1j * freq / self.pole)
        return self.gm * shape


@dataclass(frozen=True)
class Capacitor:
    name: str
    plus: str
    minus: str
    value: float


@dataclass(frozen=True)
class Ladder:
    stages: tuple
    capacitors: tuple
    r_source: float = R_SOURCE
    r_vcm: float = R_VCM
    buffer_gain: float = BUFFER_GAIN
    buffer_gm: float = BUFFER_GM
    buffer_excess: float = EXCESS
    source_on_vcm: bool = True

    def stage(self, name):
        for stage in self.stages:
            if stage.name == name:
                return stage
        raise KeyError(name)


def design(scale=1.0, ideal=False, parasitic=True):
    """The filter with f0 moved by scale (every capacitor divided by it).

    The ideal ladder has Gin equal to Gs, lossless outputs, no nm parasitic
    and a buffer of gain 1, which is the doubly terminated prototype.
    """
    stages = []
    for name, gm, plus, minus, outputs, vov in STAGES:
        stage = Stage(name, gm, plus, minus, outputs, vov)
        if ideal:
            stage = replace(stage, rout=math.inf)
            if name == "Gin":
                stage = replace(stage, gm=GIN_IDEAL)
        stages.append(stage)

    capacitors = list(CAPACITORS)
    if parasitic and not ideal:
        capacitors += PARASITICS
    capacitors = [Capacitor(name, plus, minus, value / scale) for name, plus, minus, value in capacitors]

    return Ladder(tuple(stages), tuple(capacitors), buffer_gain=1.0 if ideal else BUFFER_GAIN)


def change(ladder, values=None, **fields):
    """A copy with stage gm or capacitor values set by name, and other fields set."""
    values = dict(values or {})
    stages = []
    for stage in ladder.stages:
        if stage.name in values:
            stage = replace(stage, gm=values.pop(stage.name))
        stages.append(stage)
    capacitors = []
    for capacitor in ladder.capacitors:
        if capacitor.name in values:
            capacitor = replace(capacitor, value=values.pop(capacitor.name))
        capacitors.append(capacitor)
    if values:
        raise KeyError(f"no stage or capacitor named {', '.join(values)}")
    return replace(ladder, stages=tuple(stages), capacitors=tuple(capacitors), **fields)


def change_stages(ladder, **fields):
    """A copy with the same stage fields (for example vov or g3) set on every stage."""
    return replace(ladder, stages=tuple(replace(stage, **fields) for stage in ladder.stages))


# ----------------------------------------------------------------------------
# Nodal analysis
# ----------------------------------------------------------------------------

def _pattern(stage):
    column = np.zeros(len(NODES))
    for node, sign in stage.outputs:
        column[INDEX[node]] += sign
    return column


def _conductances(ladder, freq):
    size = len(NODES)
    matrix = np.zeros((freq.size, size, size), dtype=complex)
    source = np.zeros((freq.size, size), dtype=complex)

    # transconductors
    for stage in ladder.stages:
        gm = stage.transconductance(freq)
        for node, sign in stage.outputs:
            row = INDEX[node]
            for terminal, polarity in ((stage.plus, +1), (stage.minus, -1)):
                if terminal == "in":
                    source[:, row] += sign * polarity * gm
                    if ladder.source_on_vcm:
                        matrix[:, row, INDEX["vcm"]] -= sign * polarity * gm
                elif terminal != "gnd":
                    matrix[:, row, INDEX[terminal]] -= sign * polarity * gm
            if math.isfinite(stage.rout):
                matrix[:, row, row] += 1 / stage.rout

    # VCM divider
    vcm = INDEX["vcm"]
    matrix[:, vcm, vcm] += 1 / ladder.r_vcm
    return matrix, source


def capacitance(ladder):
    matrix = np.zeros((len(NODES), len(NODES)))
    for capacitor in ladder.capacitors:
        ends = [INDEX[node] for node in (capacitor.plus, capacitor.minus) if node != "gnd"]
        for first in ends:
            for second in ends:
                matrix[first, second] += capacitor.value if first == second else -capacitor.value
    return matrix


def admittance(ladder, freq):
    """Nodal matrix Y (frequency, node, node) and source vector b for 1 V of EMF."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    matrix, source = _conductances(ladder, freq)
    return matrix + 2j * np.pi * freq[:, None, None] * capacitance(ladder), source


def matrices(ladder):
    """Conductance and capacitance matrices and the source vector, for a time-domain run."""
    matrix, source = _conductances(ladder, np.zeros(1))
    return matrix[0].real, capacitance(ladder), source[0].real


def voltages(ladder, freq, emf=1.0):
    """Node voltages (frequency, node) for the given source EMF."""
    matrix, source = admittance(ladder, freq)
    return np.linalg.solve(matrix, (emf * source)[..., None])[..., 0]


def response(ladder, freq):
    """OUT over the source EMF."""
    return ladder.buffer_gain * voltages(ladder, freq)[:, INDEX["n3"]]


def passband(ladder, freq=FREQUENCIES):
    return measure.passband(freq, response(ladder, freq))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise_densities(ladder, freq, celsius=27.0):
    """Output noise density squared (V^2/Hz) of every source, by name."""
    freq = np.asarray(freq, dtype=float)
    four_kt = 4 * BOLTZMANN * (celsius + KELVIN)
    matrix, source = admittance(ladder, freq)

    # unit currents: the source EMF path, each stage's outputs, then VCM
    injection = np.zeros((freq.size, len(NODES), len(ladder.stages) + 2), dtype=complex)
    injection[:, :, 0] = source
    for column, stage in enumerate(ladder.stages, 1):
        injection[:, :, column] = _pattern(stage)
    injection[:, INDEX["vcm"], -1] = 1
    transfer = ladder.buffer_gain * np.linalg.solve(matrix, injection)[:, INDEX["n3"], :]
    power = np.abs(transfer) ** 2

    densities = {"source": four_kt * ladder.r_source * power[:, 0]}
    for column, stage in enumerate(ladder.stages, 1):
        densities[stage.name] = four_kt * stage.excess * stage.gm * power[:, column]
    densities["VCM"] = four_kt / ladder.r_vcm * power[:, -1]
    buffer = four_kt * ladder.buffer_excess / ladder.buffer_gm * ladder.buffer_gain ** 2
    densities["buffer"] = np.full(freq.shape, buffer)
    return densities


def noise_table(ladder, celsius=27.0, freq=FREQUENCIES, low=0.5e6, high=2e6):
    """Each source's output noise over [low, high] divided by the midband gain, in V rms."""
    midband = 10 ** (passband(ladder, freq).gain_db / 20)
    densities = noise_densities(ladder, freq, celsius)
    table = {name: measure.integrated_noise(freq, np.sqrt(density), low, high) / midband
             for name, density in densities.items()}
    total = np.sqrt(sum(densities.values()))
    table["total"] = measure.integrated_noise(freq, total, low, high) / midband
    return table


# ----------------------------------------------------------------------------
# Two-tone swing and intermodulation
# ----------------------------------------------------------------------------

def _node(ladder, values, name, emf):
    if name == "in":
        return emf + (values[INDEX["vcm"]] if ladder.source_on_vcm else 0.0)
    if name == "gnd":
        return 0.0
    return values[INDEX[name]]


def _input(ladder, stage, values, emf):
    return _node(ladder, values, stage.plus, emf) - _node(ladder, values, stage.minus, emf)


def swings(ladder, amplitude=AMPLITUDE, f1=F1, f2=F2):
    """Peak amplitude of each tone (at f1, at f2) at every node and across L2, in V."""
    first, second = voltages(ladder, [f1, f2], amplitude)
    table = {name: (abs(first[INDEX[name]]), abs(second[INDEX[name]])) for name in NODES[:-1]}
    across = [tone[INDEX["n1"]] - tone[INDEX["nm"]] for tone in (first, second)]
    table["n1 - nm"] = (abs(across[0]), abs(across[1]))
    table["OUT"] = tuple(ladder.buffer_gain * value for value in table["n3"])
    return table


@dataclass(frozen=True)
class Intermodulation:
    stages: dict        # worse product of each stage alone, dBc
    compressive: float  # magnitudes added, dBc
    total: float        # phasors added, dBc


def products(ladder, amplitude=AMPLITUDE, f1=F1, f2=F2):
    """Each stage's product phasors at OUT over the tone at OUT, at 2f1 - f2 and 2f2 - f1."""
    first, second = voltages(ladder, [f1, f2], amplitude)
    out = ladder.buffer_gain * np.array([first[INDEX["n3"]], second[INDEX["n3"]]])

    lower, upper = 2 * f1 - f2, 2 * f2 - f1
    matrix, _ = admittance(ladder, [lower, upper])

    ratios = {}
    for stage in ladder.stages:
        x1 = _input(ladder, stage, first, amplitude)
        x2 = _input(ladder, stage, second, amplitude)
        currents = 0.75 * stage.cubic * np.array([x1 ** 2 * np.conj(x2), x2 ** 2 * np.conj(x1)])
        currents = currents * np.array([stage.transconductance(lower), stage.transconductance(upper)]) / stage.gm
        injection = currents[:, None] * _pattern(stage)[None, :]
        result = np.linalg.solve(matrix, injection[..., None])[..., 0]
        ratios[stage.name] = ladder.buffer_gain * result[:, INDEX["n3"]] / out
    return ratios


def intermodulation(ladder, amplitude=AMPLITUDE, f1=F1, f2=F2):
    ratios = products(ladder, amplitude, f1, f2)
    each = {name: 20 * math.log10(np.max(np.abs(ratio))) for name, ratio in ratios.items()}
    stacked = np.array(list(ratios.values()))
    compressive = 20 * math.log10(np.max(np.sum(np.abs(stacked), axis=0)))
    total = 20 * math.log10(np.max(np.abs(np.sum(stacked, axis=0))))
    return Intermodulation(each, compressive, total)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _rows(header, rows, width=10):
    lines = [f"{header[0]:<18}" + "".join(f"{title:>{width}}" for title in header[1:])]
    for name, *values in rows:
        lines.append(f"{name:<18}" + "".join(f"{value:>{width}.{digits}f}" for value, digits in values))
    return "\n".join(lines)


def report():
    sections = []

    cases = [("ideal", scale, design(scale, ideal=True)) for scale in SCALES]
    cases.append(("design, no nm", 1.0, design(1.0, parasitic=False)))
    cases += [("design", scale, design(scale)) for scale in SCALES]
    rows = []
    for name, scale, ladder in cases:
        band = passband(ladder)
        rows.append([f"{name}", (scale, 1), (band.f0 / 1e6, 3), (band.low / 1e6, 3), (band.high / 1e6, 3),
                     (band.peak_db, 2), (band.gain_db, 2), (band.reject_500k_db, 1), (band.reject_2m_db, 1)])
    sections.append("Passband, OUT over the source EMF (MHz, dB)\n" + _rows(
        ["case", "f0 x", "f0", "low", "high", "peak", "gain", "rej 0.5", "rej 2"], rows))

    ladder = design()
    cold, hot = noise_table(ladder, 27.0), noise_table(ladder, 105.0)
    rows = [[name, (cold[name] * 1e6, 1), (hot[name] * 1e6, 1)] for name in cold]
    sections.append("Noise over 0.5 to 2 MHz referred to the source (uVrms)\n" + _rows(
        ["source", "27 C", "105 C"], rows))

    tables = [swings(design(scale)) for scale in SCALES]
    rows = [[name] + [(max(table[name]) * 1e3, 1) for table in tables]
            + [(sum(table[name]) * 1e3, 1) for table in tables] for name in tables[0]]
    sections.append("Swing of two 12.5 mV tones at 0.95 and 1.05 MHz, larger tone and both tones (mV peak)\n"
                    + _rows(["node", "tone x0.9", "tone x1.0", "tone x1.1", "both x0.9", "both x1.0", "both x1.1"],
                            rows, 11))

    results = [intermodulation(design(scale)) for scale in SCALES]
    rows = [[name] + [(result.stages[name], 1) for result in results] for name in results[0].stages]
    rows.append(["compressive sum"] + [(result.compressive, 1) for result in results])
    rows.append(["complex sum"] + [(result.total, 1) for result in results])
    uniform = [intermodulation(change_stages(design(scale), vov=0.2)) for scale in SCALES]
    rows.append(["0.2 V, compressive"] + [(result.compressive, 1) for result in uniform])
    rows.append(["0.2 V, complex"] + [(result.total, 1) for result in uniform])
    sections.append("IM3 at OUT, worse product (dBc)\n" + _rows(
        ["stage", "f0 x0.9", "f0 x1.0", "f0 x1.1"], rows))

    return "\n\n".join(sections)


def main():
    print(report())


if __name__ == "__main__":
    main()

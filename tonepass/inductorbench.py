# ----------------------------------------------------------------------------
# inductorbench.py
# Block benches of the two drawn inductors
# ----------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import filterbench, inductorbias, measure
from .measure import MeasureError
from .ngspice import Session

FREQUENCY_HZ = 1e6
RESONANCE_SWEEP = "ac dec 100 0.3meg 3meg"

# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

# The cell is the only block in the bench. Its bias pins take the tree's
# currents and VCM takes vcm_ref's level, both from the table that the
# filter's own benches write for the corner, through ideal sources. VCM is
# then an AC ground, as the bench must see the inductor and not vcm_ref.
FIXTURE = """\
vsupply  vdd 0 dc {vdd:g}
iibz     vdd bz dc {ibz:.6g}u
iibx     vdd bx dc {ibx:.6g}u
vcm      cm 0 dc {vcm:.6g}
"""


@dataclass(frozen=True)
class Inductor:
    name: str
    outputs: tuple       # tree outputs of its ibz and ibx pins
    circuit: str         # the cell, its drive and its resonator
    offset: str          # the node whose DC level against VCM the bench prints
    vectors: tuple       # AC vectors that impedance() and detuning() take, in order
    excitations: tuple   # alter commands of each loss point after the first, which is the sweep's drive

    def deck(self, header, netlist, vdd, row):
        ibz, ibx = (row.currents[output] for output in self.outputs)
        return "\n".join([
            f"* {self.name} block bench at the corner's trim code",
            f'.include "{header}"',
            f'.include "{netlist}"',
            # KLU halves each operating point of the extracted cell, and no noise is run here
            ".option klu",
            FIXTURE.format(vdd=vdd, ibz=ibz, ibx=ibx, vcm=row.vcm),
            self.circuit,
            ".end", ""])


# L1 between p and VCM, with C1 of the ladder from p to ground. A current into
# p drives the tank, and C1's own current is sensed apart, so the inductor's
# admittance is the tank's less C1's.
#
# In the filter the terminations hold n1 at VCM through about 8 kOhm. The
# bench holds p through 10 kOhm in series with an ideal 1 H, which is open at
# 1 MHz, and senses its current and takes it out like C1's. A stiffer hold
# would set z by the OTAs' offsets instead of the cell's own loop.
GROUND = Inductor("ind_ground", ("l1z", "l1x"), """\
xdut     p bz bx cm vdd 0 ind_ground
idrive   cm p dc 0 ac 1
vhold    p hold 0
lhold    hold hold2 1
rhold    hold2 cm 10k
vtank    p tank 0
xc1a     tank 0 sky130_fd_pr__cap_mim_m3_1 w=97.7 l=97.7
xc1b     tank 0 sky130_fd_pr__cap_mim_m3_1 w=97.7 l=97.7
xc1c     tank 0 sky130_fd_pr__cap_mim_m3_1 w=97.7 l=97.7
xc1d     tank 0 sky130_fd_pr__cap_mim_m3_1 w=97.7 l=97.7
""", "p", ("v(p)", "i(vtank)", "i(vhold)"), ())

# L2 in series with C2 of the ladder, from p to VCM. A voltage holds p, which
# gives the pair the common mode that n1 gives it in the filter. The loss
# point drives p and then C2's far plate, which gives the cell's two-port.
FLOAT = Inductor("ind_float", ("l2z", "l2x"), """\
xdut     p n bz bx cm vdd 0 ind_float
vdrive   p cm dc 0 ac 1
vtank    n tank 0
xc2      tank plate sky130_fd_pr__cap_mim_m3_1 w=55.6 l=55.6
vplate   plate cm dc 0 ac 0
""", "n", ("v(p)", "v(n)", "i(vdrive)", "i(vtank)"),
    (("alter @vdrive[acmag] = 0", "alter @vplate[acmag] = 1"),))

INDUCTORS = {inductor.name: inductor for inductor in (GROUND, FLOAT)}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# The floating inductor's loss is its differential impedance with (p + n) / 2
# held by 1 mS on each port, as in the earlier block bench, whose figures the
# locked loss row was first met with.
SERVO_SIEMENS = 1e-3


def admittance(first, second):
    """The cell's two-port admittance at p and n from two drives, each v(p) v(n) i(vdrive) i(vtank)."""
    volts = np.array([[first[0], second[0]], [first[1], second[1]]], dtype=complex)
    # current into the cell at each port
    amps = -np.array([[first[2], second[2]], [first[3], second[3]]], dtype=complex)
    if abs(np.linalg.det(volts)) < 1e-12 * np.max(np.abs(volts)) ** 2:
        raise MeasureError("the two drives of the floating inductor are not independent")
    return amps @ np.linalg.inv(volts)


def impedance(name, points):
    """The inductor's impedance from its loss points, each a list of complex values in the order of vectors."""
    if name == "ind_ground":
        (tank, capacitor, hold), = points
        return tank / (1 - capacitor - hold)
    if name == "ind_float":
        first, second = points
        hold = SERVO_SIEMENS / 2 * np.ones((2, 2))
        p, n = np.linalg.solve(admittance(first, second) + hold, np.array([1, -1], dtype=complex))
        return p - n
    raise MeasureError(f"no inductor is named {name!r}")


def detuning(name, columns):
    """A part of the resonator's response that crosses zero at its resonance and is near linear
    there: the tank's susceptance for ind_ground, the branch's reactance for ind_float."""
    if name == "ind_ground":
        tank, _, _ = columns
        return (1 / tank).imag
    if name == "ind_float":
        p, _, _, branch = columns
        return (p / branch).imag
    raise MeasureError(f"no inductor is named {name!r}")


def resonance(freq, detuning_values):
    """Frequency of the one sign change of the detuning, interpolated in log f."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(detuning_values, dtype=float)
    if freq.ndim != 1 or freq.size < 3 or freq.size != values.size:
        raise MeasureError(f"{freq.size} frequencies against {values.size} values")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasureError("the sweep holds a NaN or an infinity")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    signs = np.sign(values)
    if np.any(signs == 0):
        zero = np.nonzero(signs == 0)[0]
        if zero.size == 1 and 0 < zero[0] < freq.size - 1 and signs[zero[0] - 1] != signs[zero[0] + 1]:
            return float(freq[zero[0]])
        raise MeasureError("the detuning touches zero without crossing it once")
    changes = np.nonzero(signs[1:] != signs[:-1])[0]
    if changes.size == 0:
        raise MeasureError(f"no resonance between {freq[0] / 1e6:.3g} and {freq[-1] / 1e6:.3g} MHz")
    if changes.size > 1:
        found = ", ".join(f"{freq[index] / 1e6:.4g}" for index in changes)
        raise MeasureError(f"{changes.size} resonances, near {found} MHz")
    index = changes[0]
    logf = np.log(freq[index:index + 2])
    fraction = values[index] / (values[index] - values[index + 1])
    return float(np.exp(logf[0] + fraction * (logf[1] - logf[0])))


def loss_and_inductance(z, frequency=FREQUENCY_HZ):
    """100/Q in % and L in mH of a series impedance at one frequency."""
    z = complex(z)
    if not (math.isfinite(z.real) and math.isfinite(z.imag)):
        raise MeasureError(f"the impedance is not finite: {z}")
    if z.imag <= 0:
        raise MeasureError(f"the impedance {z:.4g} Ohm is not inductive")
    return 100 * z.real / z.imag, z.imag / (2 * math.pi * frequency) * 1e3


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class Resonator:
    """The inductor in its ladder resonator, fed the tree's currents at the corner's code."""

    def __init__(self, session, folder, inductor):
        self.session, self.folder, self.inductor = session, Path(folder), inductor

    def sweep(self, name, analysis):
        path = self.folder / f"{name}.txt"
        self.session.send([analysis, f"wrdata {path.name} {' '.join(self.inductor.vectors)}"])
        count = len(self.inductor.vectors)
        data = measure.read_wrdata(path, 3 * count)
        columns = [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]
        return data[:, 0], columns

    def point(self, name):
        freq, columns = self.sweep(name, f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}")
        if freq.size != 1 or abs(freq[0] - FREQUENCY_HZ) > 1e-6 * FREQUENCY_HZ:
            raise MeasureError(f"the loss point lies at {freq} Hz")
        return [column[0] for column in columns]

    def measure(self, vdd):
        node = self.inductor.offset
        levels = self.session.values(["op", f"print v(vdd) v(cm) v({node}) i(vsupply)"])
        if any(name not in levels for name in ("v(vdd)", "v(cm)", f"v({node})", "i(vsupply)")):
            raise MeasureError("the operating point printed nothing")
        if abs(levels["v(vdd)"] - vdd) > 1e-3:
            raise MeasureError(f"the supply reads {levels['v(vdd)']:.6g} V where {vdd:g} V was meant")
        offset = levels[f"v({node})"] - levels["v(cm)"]
        if abs(offset) > 0.05:
            raise MeasureError(f"{node} sits {offset * 1e3:.1f} mV from VCM")

        freq, columns = self.sweep("resonance", RESONANCE_SWEEP)
        crossing = resonance(freq, detuning(self.inductor.name, columns))
        points = [self.point("loss")]
        for index, commands in enumerate(self.inductor.excitations, 1):
            self.session.send(list(commands))
            points.append(self.point(f"loss{index}"))
        loss, inductance = loss_and_inductance(impedance(self.inductor.name, points))
        # the supply also carries the bias sources, so this is the cell's whole current
        return {"loss_pct": loss, "l_mh": inductance, "resonance_mhz": crossing / 1e6,
                "offset_mv": offset * 1e3, "current_ua": -levels["i(vsupply)"] * 1e6}


def corner_lines(session, folder, inductor, row, vdd):
    figures = Resonator(session, folder, inductor).measure(vdd)
    ibz, ibx = (row.currents[output] for output in inductor.outputs)
    lines = [f"trim_code = {row.code}", f"ibz_ua = {ibz:.6g}", f"ibx_ua = {ibx:.6g}", f"vcm_v = {row.vcm:.6g}"]
    return lines + [f"{name} = {value:.6g}" for name, value in figures.items()]


def main(argv):
    if len(argv) != 2 or argv[1] not in INDUCTORS:
        print(f"usage: python3 -m tonepass.inductorbench {'|'.join(INDUCTORS)}", file=sys.stderr)
        return 2
    inductor = INDUCTORS[argv[1]]
    try:
        folder, header, netlist, vdd, temp = filterbench.signoff_environment()
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"error: {inductor.name} runs under signoff, which sets {error}", file=sys.stderr)
        return 2
    try:
        row = inductorbias.corner_row(corner, vdd, temp)
        path = folder / f"{inductor.name}.sp"
        path.write_text(inductor.deck(header, netlist, vdd, row))
        with Session(path, folder / f"{inductor.name}.log") as session:
            lines = corner_lines(session, folder, inductor, row, vdd)
    except MeasureError as error:
        print(f"error: {inductor.name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ----------------------------------------------------------------------------
# test_inductorbench.py
# Inductor bench figures and its bias table
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from tonepass import inductorbias
from tonepass.inductorbench import (FLOAT, GROUND, admittance, detuning, impedance, loss_and_inductance,
                                    resonance)
from tonepass.measure import MeasureError

FREQUENCY = 1e6
OMEGA     = 2 * math.pi * FREQUENCY

# L1 and L2 of the ladder, C1 and C2 as the benches draw them
L_GROUND  = 315e-6
L_FLOAT   = 3.96e-3
C_GROUND  = 4 * 97.7 ** 2 * 2e-15
C_FLOAT   = 55.6 ** 2 * 2e-15


def series(inductance, loss_pct, omega=OMEGA):
    """Impedance of an inductor whose series resistance gives loss_pct at omega."""
    return omega * inductance * (loss_pct / 100 + 1j)


# ----------------------------------------------------------------------------
# Stand-in bench points
# ----------------------------------------------------------------------------

HOLD_HENRY = 1.0
HOLD_OHMS = 10e3


def ground_columns(z_inductor, omega=OMEGA, capacitance=C_GROUND):
    """v(p), i(vtank) and i(vhold) with 1 A driven into p, C1, the DC hold and the inductor
    from p to ground."""
    hold = HOLD_OHMS + 1j * omega * HOLD_HENRY
    tank = 1 / (1 / z_inductor + 1j * omega * capacitance + 1 / hold)
    return [tank, 1j * omega * capacitance * tank, tank / hold]


def float_points(y, omega=OMEGA, capacitance=C_FLOAT):
    """v(p) v(n) i(vdrive) i(vtank) of the two drives: p at 1 V, then C2's far plate at 1 V."""
    sc = 1j * omega * capacitance
    points = []
    for p, plate in ((1, 0), (0, 1)):
        n = (sc * plate - y[1, 0] * p) / (y[1, 1] + sc)
        tank = sc * (n - plate)
        drive = -(y[0, 0] * p + y[0, 1] * n)
        points.append([p, n, drive, tank])
    return points


def floating_admittance(z, common=0.0):
    """A floating impedance between p and n, with an optional shunt to ground on each port."""
    return np.array([[1 / z + common, -1 / z], [-1 / z, 1 / z + common]], dtype=complex)


# ----------------------------------------------------------------------------
# Loss and inductance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("loss", [0.3, 0.0, -0.4])
def test_loss_of_a_series_inductor(loss):
    found, millihenry = loss_and_inductance(series(L_GROUND, loss))
    assert found == pytest.approx(loss, abs=1e-9)
    assert millihenry == pytest.approx(L_GROUND * 1e3, rel=1e-9)


def test_loss_at_another_frequency():
    found, millihenry = loss_and_inductance(series(L_FLOAT, 0.5, 2 * math.pi * 2e6), 2e6)
    assert found == pytest.approx(0.5)
    assert millihenry == pytest.approx(L_FLOAT * 1e3)


@pytest.mark.parametrize("z", [complex(10, -2000), complex(10, 0), complex(math.nan, 2000),
                               complex(0, math.inf)])
def test_loss_refuses_a_capacitive_or_broken_impedance(z):
    with pytest.raises(MeasureError):
        loss_and_inductance(z)


# ----------------------------------------------------------------------------
# Impedance from the bench points
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("loss", [0.25, -0.2])
def test_grounded_inductor_apart_from_c1(loss):
    z = series(L_GROUND, loss)
    found = impedance("ind_ground", [ground_columns(z)])
    assert found == pytest.approx(z, rel=1e-9)
    assert loss_and_inductance(found)[0] == pytest.approx(loss, abs=1e-6)


@pytest.mark.parametrize("common", [0.0, 2e-6])
def test_floating_inductor_between_its_ports(common):
    z = series(L_FLOAT, 0.4)
    y = floating_admittance(z, common)
    assert admittance(*float_points(y)) == pytest.approx(y, rel=1e-9)
    # the two port shunts load the difference in series, and the servo adds nothing to it
    expected = 1 / (1 / z + common / 2)
    assert impedance("ind_float", float_points(y)) == pytest.approx(expected, rel=1e-9)


def test_floating_drives_must_be_independent():
    y = floating_admittance(series(L_FLOAT, 0.4))
    first, _ = float_points(y)
    with pytest.raises(MeasureError):
        admittance(first, first)


def test_unknown_inductor():
    with pytest.raises(MeasureError):
        impedance("ind_other", [[1, 1]])
    with pytest.raises(MeasureError):
        detuning("ind_other", [np.ones(3), np.ones(3)])


# ----------------------------------------------------------------------------
# Resonance of the search
# ----------------------------------------------------------------------------

def test_ground_resonance_with_c1():
    freq = np.geomspace(0.3e6, 3e6, 201)
    omega = 2 * math.pi * freq
    columns = ground_columns(series(L_GROUND, 0.2, omega), omega)
    expected = 1 / (2 * math.pi * math.sqrt(L_GROUND * C_GROUND))
    assert resonance(freq, detuning("ind_ground", columns)) == pytest.approx(expected, rel=1e-3)


def test_float_resonance_with_c2():
    freq = np.geomspace(0.3e6, 3e6, 201)
    omega = 2 * math.pi * freq
    z = series(L_FLOAT, 0.3, omega)
    p = np.ones_like(freq, dtype=complex)
    branch = 1 / (z + 1 / (1j * omega * C_FLOAT))
    columns = [p, p - z * branch, -branch, branch]
    expected = 1 / (2 * math.pi * math.sqrt(L_FLOAT * C_FLOAT))
    assert resonance(freq, detuning("ind_float", columns)) == pytest.approx(expected, rel=1e-3)


def test_resonance_on_a_sample():
    freq = np.array([0.8e6, 0.9e6, 1.0e6, 1.1e6])
    assert resonance(freq, [-2.0, -1.0, 0.0, 1.0]) == 1.0e6
    assert resonance(freq[:3], [-1.0, 1.0, 3.0]) == pytest.approx(math.sqrt(0.8e6 * 0.9e6))


@pytest.mark.parametrize("freq, values", [
    ([1e6, 2e6, 3e6], [1.0, 2.0, 3.0]),
    ([1e6, 2e6, 3e6, 4e6], [1.0, -1.0, 1.0, 2.0]),
    ([1e6, 2e6, 3e6], [1.0, 0.0, 1.0]),
    ([1e6, 2e6, 3e6], [-1.0, math.nan, 1.0]),
    ([3e6, 2e6, 1e6], [-1.0, 0.5, 1.0]),
    ([1e6, 2e6], [-1.0, 1.0]),
    ([1e6, 2e6, 3e6], [-1.0, 1.0]),
])
def test_resonance_refuses(freq, values):
    with pytest.raises(MeasureError):
        resonance(freq, values)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

ROW = inductorbias.Corner("fast", "ff", 1.98, 105.0, 2,
                          {"l1z": 141.2, "l1x": 33.1, "l2z": 7.47, "l2x": 3.24, "l3z": 141.3, "l3x": 33.2},
                          0.7131)


def elements(inductor):
    return [line.split() for line in inductor.deck("header.spice", "netlist.spice", 1.98, ROW).splitlines()
            if line[:1].isalpha()]


@pytest.mark.parametrize("inductor", [GROUND, FLOAT])
def test_deck_holds_the_cell_and_ideal_sources(inductor):
    found = elements(inductor)
    cells = [[token for token in element if "=" not in token][-1] for element in found if element[0].startswith("x")]
    assert cells.count(inductor.name) == 1
    assert set(cells) <= {inductor.name, "sky130_fd_pr__cap_mim_m3_1"}


@pytest.mark.parametrize("inductor", [GROUND, FLOAT])
def test_deck_takes_the_rows_currents_and_vcm(inductor):
    found = elements(inductor)
    ibz, ibx = (ROW.currents[output] for output in inductor.outputs)
    assert ["iibz", "vdd", "bz", "dc", f"{ibz:g}u"] in found
    assert ["iibx", "vdd", "bx", "dc", f"{ibx:g}u"] in found
    assert ["vcm", "cm", "0", "dc", f"{ROW.vcm:g}"] in found
    assert ["vsupply", "vdd", "0", "dc", "1.98"] in found
    # the cell's cm is set by that source alone
    holding = [element for element in found if len(element) > 2 and element[1] == "cm" and element[0][0] in "ev"]
    assert holding == [["vcm", "cm", "0", "dc", f"{ROW.vcm:g}"]]


def test_inductors_take_their_own_outputs():
    assert GROUND.outputs == ("l1z", "l1x")
    assert FLOAT.outputs == ("l2z", "l2x")


# ----------------------------------------------------------------------------
# Bias table
# ----------------------------------------------------------------------------

HASHES = {"bias_core": "0123456789ab", "bias_trim": "ba9876543210", "vcm_ref": "00ff00ff00ff"}


def schematics(root, hashes=HASHES):
    """Bias schematics under root whose short hashes are returned."""
    (root / "xschem").mkdir()
    for name in inductorbias.SCHEMATICS:
        (root / "xschem" / f"{name}.sch").write_text(f"{name} {hashes is HASHES}\n")
    return inductorbias.fingerprint(root)


def test_table_reads_back(tmp_path):
    path = tmp_path / "inductor_bias.csv"
    path.write_text(inductorbias.table_text([ROW], HASHES, "build/run"))
    rows, hashes = inductorbias.read_table(path)
    assert hashes == HASHES
    assert rows["fast"].code == ROW.code
    assert rows["fast"].currents == pytest.approx(ROW.currents, rel=1e-4)
    assert rows["fast"].vcm == pytest.approx(ROW.vcm, abs=1e-5)
    assert "Generated by make inductor-bias" in path.read_text()


def test_corner_row_checks_the_run(tmp_path):
    hashes = schematics(tmp_path)
    path = tmp_path / "inductor_bias.csv"
    path.write_text(inductorbias.table_text([ROW], hashes, "build/run"))
    assert inductorbias.corner_row("fast", 1.98, 105, path, tmp_path).code == ROW.code
    with pytest.raises(MeasureError, match="no row"):
        inductorbias.corner_row("slow", 1.62, -40, path, tmp_path)
    with pytest.raises(MeasureError, match="the run at"):
        inductorbias.corner_row("fast", 1.8, 105, path, tmp_path)


def test_corner_row_refuses_a_stale_table(tmp_path):
    hashes = schematics(tmp_path)
    path = tmp_path / "inductor_bias.csv"
    path.write_text(inductorbias.table_text([ROW], hashes | {"bias_trim": "ffffffffffff"}, "build/run"))
    with pytest.raises(MeasureError, match="other bias schematics"):
        inductorbias.corner_row("fast", 1.98, 105, path, tmp_path)


def test_corner_of_a_run(tmp_path):
    folder = tmp_path / "spec" / "inductor_bias" / "fast"
    folder.mkdir(parents=True)
    lines = ["search_code2_mhz = 0.98", "trim_code = 2", "filter_vcm_v = 0.7131", "vcm_v = 0.7131"]
    lines += [f"{output}_ua = {value}" for output, value in ROW.currents.items()]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    digests = inductorbias.fingerprint()
    (folder / "schematics.txt").write_text("".join(f"{name} {digest}\n" for name, digest in digests.items()))
    found = inductorbias.corner_of(tmp_path, "fast", {"fast": ("ff", 1.98, 105.0)})
    assert found == ROW
    (folder / "schematics.txt").write_text("bias_core 000000000000\n")
    with pytest.raises(MeasureError, match="changed after"):
        inductorbias.corner_of(tmp_path, "fast", {"fast": ("ff", 1.98, 105.0)})
    (folder / "schematics.txt").write_text("".join(f"{name} {digest}\n" for name, digest in digests.items()))
    (folder / "command.log").write_text("trim_code = 2\n")
    with pytest.raises(MeasureError, match="prints no"):
        inductorbias.corner_of(tmp_path, "fast", {"fast": ("ff", 1.98, 105.0)})

# ----------------------------------------------------------------------------
# test_ladder.py
# Known-answer tests of the ladder sizing model
# ----------------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
import pytest
from scipy import integrate, signal

from tonepass import ladder as model

KELVIN_27 = 300.15
KELVIN_105 = 378.15
BOLTZMANN = 1.380649e-23

# ----------------------------------------------------------------------------
# Prototype
# ----------------------------------------------------------------------------

# third-order 1 dB Chebyshev, 10 kOhm, 400 kHz ripple bandwidth at 1 MHz
G1, G2 = 2.0236, 0.9941
OMEGA0 = 2 * np.pi * 1e6
WIDTH = 2 * np.pi * 400e3
IMPEDANCE = 10e3


def prototype():
    """The ideal ladder with the prototype's unrounded element values."""
    ladder = model.design(1.0, ideal=True)
    shunt_c = G1 / (IMPEDANCE * WIDTH)
    shunt_l = 1 / (OMEGA0 ** 2 * shunt_c)
    series_l = G2 * IMPEDANCE / WIDTH
    series_c = 1 / (OMEGA0 ** 2 * series_l)

    def inductor_c(name, inductance):
        return inductance * ladder.stage(f"{name} gmz").gm * ladder.stage(f"{name} gmx").gm

    return model.change(ladder, {
        "C1": shunt_c, "C3": shunt_c, "C2": series_c,
        "CL1": inductor_c("L1", shunt_l), "CL3": inductor_c("L3", shunt_l), "CL2": inductor_c("L2", series_l)})


def chebyshev(freq, scale=1.0):
    omega, width = OMEGA0 * scale, WIDTH * scale
    low = (math.sqrt(width ** 2 + 4 * omega ** 2) - width) / 2
    numerator, denominator = signal.cheby1(3, 1, [low, low + width], "bandpass", analog=True)
    return 0.5 * signal.freqs(numerator, denominator, 2 * np.pi * np.asarray(freq))[1]


# ----------------------------------------------------------------------------
# Passband
# ----------------------------------------------------------------------------

def test_ideal_ladder_figures():
    band = model.passband(model.design(1.0, ideal=True))
    assert band.f0 == pytest.approx(1.000e6, rel=5e-3)
    assert band.low == pytest.approx(0.805e6, rel=1e-2)
    assert band.high == pytest.approx(1.243e6, rel=1e-2)
    assert band.gain_db == pytest.approx(-6.02, abs=0.05)
    assert band.reject_500k_db == pytest.approx(40.1, abs=0.3)
    assert band.reject_2m_db == pytest.approx(40.1, abs=0.3)


@pytest.mark.xfail(strict=True, reason="the 36.8 dB of Tonepass architecture, section 2, differs from the 35.0 dB of the analytic Chebyshev "
                                       "band-pass moved 10% low, which test_low_f0_matches_chebyshev checks")
def test_ideal_ladder_low_f0_rejection_as_planned():
    band = model.passband(model.design(0.9, ideal=True))
    assert band.reject_500k_db == pytest.approx(36.8, abs=0.3)


def test_low_f0_matches_chebyshev():
    freq = model.FREQUENCIES
    reference = model.measure.passband(freq, chebyshev(freq, 0.9))
    band = model.passband(model.design(0.9, ideal=True))
    assert band.f0 == pytest.approx(0.9e6, rel=5e-3)
    assert band.reject_500k_db == pytest.approx(reference.reject_500k_db, abs=0.3)
    assert band.reject_2m_db == pytest.approx(reference.reject_2m_db, abs=0.3)


def test_prototype_matches_chebyshev():
    freq = np.geomspace(0.3e6, 3e6, 301)
    ladder_db = 20 * np.log10(np.abs(model.response(prototype(), freq)))
    reference_db = 20 * np.log10(np.abs(chebyshev(freq)))
    assert np.max(np.abs(ladder_db - reference_db)) < 0.02


def test_scale_moves_f0():
    nominal = model.passband(model.design(1.0))
    for scale in (0.9, 1.1):
        assert model.passband(model.design(scale)).f0 == pytest.approx(scale * nominal.f0, rel=2e-4)


def test_output_resistance_loss():
    # 5 MOhm on every output costs the ladder a few tenths of a dB at f0
    ideal = model.passband(model.design(1.0, ideal=True))
    lossy = model.passband(model.change(model.design(1.0, parasitic=False), {"Gin": 100e-6}, buffer_gain=1.0))
    assert 0.1 < ideal.gain_db - lossy.gain_db < 0.35
    assert lossy.f0 == pytest.approx(ideal.f0, rel=1e-3)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_source_noise_is_analytic():
    def power(frequency):
        return abs(chebyshev([frequency])[0]) ** 2

    area = integrate.quad(power, 0.5e6, 2e6, points=[0.8e6, 1e6, 1.25e6], limit=200)[0]
    expected = math.sqrt(4 * BOLTZMANN * KELVIN_27 * IMPEDANCE * area) / 0.5
    assert model.noise_table(prototype(), 27.0)["source"] == pytest.approx(expected, rel=5e-3)


def test_terminations_of_ideal_ladder_are_source_noise_times_root_excess():
    # with Gin = Gs each injects its current where the signal current enters n1
    table = model.noise_table(model.design(1.0, ideal=True), 27.0)
    assert table["Gin"] == pytest.approx(math.sqrt(2.5) * table["source"], rel=1e-9)
    assert table["Gs"] == pytest.approx(math.sqrt(2.5) * table["source"], rel=1e-9)


def test_buffer_noise_is_analytic():
    ladder = model.design()
    midband = 10 ** (model.passband(ladder).gain_db / 20)
    density = math.sqrt(4 * BOLTZMANN * KELVIN_27 * 2.5 / 500e-6)
    expected = density * math.sqrt(1.5e6) * 0.86 / midband
    assert model.noise_table(ladder, 27.0)["buffer"] == pytest.approx(expected, rel=1e-6)


def test_noise_total_and_temperature():
    ladder = model.design()
    cold = model.noise_table(ladder, 27.0)
    hot = model.noise_table(ladder, 105.0)
    parts = [value for name, value in cold.items() if name != "total"]
    assert len(parts) == 12
    assert cold["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts)), rel=1e-6)
    assert hot["total"] / cold["total"] == pytest.approx(math.sqrt(KELVIN_105 / KELVIN_27), rel=1e-9)


# ----------------------------------------------------------------------------
# Intermodulation carried to OUT
# ----------------------------------------------------------------------------

def test_input_stage_product_is_direct():
    # Gin sees the EMF itself and injects where its signal current goes, so the
    # product over the tone is 3/32 (A/Vov)^2 times H(2f1 - f2) / H(f1)
    ladder = model.design()
    ratio = model.products(ladder)["Gin"]
    response = model.response(ladder, [model.F1, model.F2, 2 * model.F1 - model.F2, 2 * model.F2 - model.F1])
    square = (model.AMPLITUDE / 0.3) ** 2
    assert ratio[0] == pytest.approx(-3 / 32 * square * response[2] / response[0], rel=1e-9)
    assert ratio[1] == pytest.approx(-3 / 32 * square * response[3] / response[1], rel=1e-9)


def test_product_follows_overdrive_and_amplitude():
    ladder = model.design()
    base = model.intermodulation(ladder).stages
    doubled = tuple(replace(stage, vov=2 * stage.vov) for stage in ladder.stages)
    wider = model.intermodulation(replace(ladder, stages=doubled)).stages
    louder = model.intermodulation(ladder, amplitude=2 * model.AMPLITUDE).stages
    for name in base:
        assert wider[name] - base[name] == pytest.approx(-20 * math.log10(4), abs=1e-6)
        assert louder[name] - base[name] == pytest.approx(20 * math.log10(4), abs=1e-6)


def test_sums_bound_each_other():
    result = model.intermodulation(model.design(0.9))
    assert result.compressive >= result.total - 1e-9
    assert result.compressive >= max(result.stages.values())
    assert result.compressive <= max(result.stages.values()) + 20 * math.log10(len(result.stages))


def transient(ladder, nonlinear, stop=60e-6):
    """Two tones through the ladder with the cubic terms of the named stages, solved in time."""
    conductance, capacitance, source = model.matrices(ladder)
    inverse = np.linalg.inv(capacitance)
    stages = [stage for stage in ladder.stages if stage.name in nonlinear]
    omega = 2 * np.pi * np.array([model.F1, model.F2])

    def node(name, values, emf):
        return emf if name == "in" else values[model.INDEX[name]]

    def slope(time, values):
        emf = model.AMPLITUDE * np.sum(np.cos(omega * time))
        current = source * emf - conductance @ values
        for stage in stages:
            drive = node(stage.plus, values, emf) - node(stage.minus, values, emf)
            for name, sign in stage.outputs:
                current[model.INDEX[name]] += sign * stage.cubic * drive ** 3
        return inverse @ current

    # start on the linear steady state to skip the slow settling
    start = np.sum(model.voltages(ladder, [model.F1, model.F2], model.AMPLITUDE), axis=0).real
    solution = integrate.solve_ivp(slope, (0, stop), start, method="DOP853", rtol=1e-10, atol=1e-13,
                                   max_step=8e-9)
    assert solution.success
    return solution.t, ladder.buffer_gain * solution.y[model.INDEX["n3"]]


@pytest.mark.parametrize("nonlinear", [("L2 gmx",), ("L3 gmx",), None], ids=["L2 gmx", "L3 gmx", "every stage"])
def test_products_match_time_domain(nonlinear):
    ladder = model.design(0.9)
    names = nonlinear or tuple(stage.name for stage in ladder.stages)
    ratios = model.products(ladder)
    expected = 20 * math.log10(np.max(np.abs(sum(ratios[name] for name in names))))

    time, out = transient(ladder, names)
    measured = model.measure.im3_dbc(time, out, model.F1, model.F2, 40e-6, 60e-6)
    assert measured == pytest.approx(expected, abs=0.2)
    if nonlinear is None:
        assert measured == pytest.approx(model.intermodulation(ladder).total, abs=0.2)

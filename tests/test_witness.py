# ----------------------------------------------------------------------------
# test_witness.py
# Witness checks and printed trim figures, without ngspice
# ----------------------------------------------------------------------------

import math

import pytest

from tonepass import filterbench
from tonepass.filterbench import WITNESS, Trimmed
from tonepass.measure import MeasureError

# ----------------------------------------------------------------------------
# Stand-in for the ngspice session
# ----------------------------------------------------------------------------


class Session:
    """Answers each witness print with the next of the given readings."""

    def __init__(self, *readings):
        self.readings = list(readings)
        self.sent = []

    def send(self, commands):
        self.sent.append(commands)
        return []

    def values(self, commands):
        temp, vth, supply = self.readings.pop(0)
        return {name.lower(): value for name, value in zip(WITNESS, (temp, vth, supply)) if value is not None}


def trimmed(*readings, vdd=1.62, temp=-40.0, ramped=False):
    return Trimmed(Session(*readings), ".", vdd, temp, ramped=ramped)


# ----------------------------------------------------------------------------
# Temperature and mismatch witnesses
# ----------------------------------------------------------------------------

def test_witness_passes_expected_readings():
    filter_ = trimmed((-40.0, 0.51, 1.62), (27.0, 0.48, 1.8))
    assert filter_.witness(-40.0) == 0.51
    filter_.set_code(5, 1.8, 27)
    assert filter_.witness(27.0) == 0.48


@pytest.mark.parametrize("reading", [
    (math.nan, 0.5, 1.62), (-40.0, math.nan, 1.62), (-40.0, 0.5, math.nan),
    (math.inf, 0.5, 1.62), (-40.0, -math.inf, 1.62), (-40.0, 0.5, math.inf)],
    ids=["nan temperature", "nan threshold", "nan supply", "inf temperature", "inf threshold", "inf supply"])
def test_witness_rejects_non_finite(reading):
    with pytest.raises(MeasureError, match="not finite"):
        trimmed(reading).witness(-40.0)


@pytest.mark.parametrize("reading", [(None, 0.5, 1.62), (-40.0, None, 1.62), (-40.0, 0.5, None)],
                         ids=["temperature", "threshold", "supply"])
def test_witness_missing_reading(reading):
    with pytest.raises(MeasureError, match="printed nothing"):
        trimmed(reading).witness(-40.0)


@pytest.mark.parametrize("seen", [-39.9, -40.1, 27.0])
def test_witness_wrong_temperature(seen):
    with pytest.raises(MeasureError, match="witness resistor"):
        trimmed((seen, 0.5, 1.62)).witness(-40.0)


def test_witness_new_mismatch_sample():
    filter_ = trimmed((-40.0, 0.5, 1.62), (-40.0, 0.5001, 1.62))
    filter_.witness(-40.0)
    with pytest.raises(MeasureError, match="new mismatch sample"):
        filter_.witness(-40.0)


# fast sample 12 of a 100-sample run read 0.394375616 and then 0.394375617 V
def test_witness_same_sample_solved_again():
    filter_ = trimmed((105.0, 0.394375616, 1.98), (105.0, 0.394375617, 1.98), vdd=1.98, temp=105.0)
    filter_.witness(105.0)
    assert filter_.witness(105.0) == 0.394375617


# ----------------------------------------------------------------------------
# Supply witness
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("supply", [1.8009, 1.7991])
def test_supply_within_1_mv(supply):
    filter_ = trimmed((27.0, 0.5, supply))
    filter_.set_code(3, 1.8, 27)
    filter_.witness(27.0)


@pytest.mark.parametrize("supply", [1.8011, 1.7989])
def test_supply_off_by_more_than_1_mv(supply):
    filter_ = trimmed((27.0, 0.5, supply))
    filter_.set_code(3, 1.8, 27)
    with pytest.raises(MeasureError, match="supply reads"):
        filter_.witness(27.0)


@pytest.mark.parametrize("ramped, last", [
    (False, ["alter vsupply dc = 1.62", "option temp = -40"]),
    (True, ["alterparam vsup = 1.62", "reset"])], ids=["altered", "parsed again"])
def test_supply_follows_each_change(ramped, last):
    # the deck starts at the corner's 1.62 V, the search sets 1.8 V, the measurement 1.62 V again
    filter_ = trimmed((-40.0, 0.5, 1.62), (27.0, 0.48, 1.8), (-40.0, 0.5, 1.62), (-40.0, 0.5, 1.8), ramped=ramped)
    filter_.witness(-40.0)
    filter_.set_code(3, 1.8, 27)
    filter_.witness(27.0)
    filter_.at_corner(3)
    with pytest.raises(MeasureError, match="1.8 V where 1.62 V"):
        filter_.at_corner(3)
    assert filter_.session.sent[-1][-2:] == last


def test_code_sets_each_trim_pin():
    filter_ = trimmed((27.0, 0.48, 1.8))
    filter_.set_code(0b1010, 1.8, 27)
    assert filter_.session.sent[-1] == ["alter vtrim0 dc = 0", "alter vtrim1 dc = 1.8", "alter vtrim2 dc = 0",
                                        "alter vtrim3 dc = 1.8", "alter vsupply dc = 1.8", "option temp = 27"]


def test_supply_left_at_corner_during_search():
    # an alterparam that did not take leaves the corner's supply in the search
    filter_ = trimmed((27.0, 0.48, 1.62))
    filter_.set_code(3, 1.8, 27)
    with pytest.raises(MeasureError, match="1.62 V where 1.8 V"):
        filter_.witness(27.0)


# ----------------------------------------------------------------------------
# Printed trim figures
# ----------------------------------------------------------------------------

class Searched:
    def __init__(self, code, seen):
        self.code, self.seen, self.corner_code = code, seen, None

    def search(self):
        return self.code, self.seen

    def at_corner(self, code):
        self.corner_code = code

    def span(self):
        return self.seen


def printed(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("f0, residual", [(1.018e6, 100 * 0.018), (0.988e6, -100 * 0.012)],
                         ids=["high", "low"])
def test_residual_printed(monkeypatch, f0, residual):
    monkeypatch.setattr(filterbench, "BENCHES", {"ac": lambda filter_, code: {"f0_mhz": 1.234}})
    filter_ = Searched(8, {7: 0.95e6, 8: f0, 9: 1.04e6})
    figures = printed(filterbench.trimmed_bench(filter_, "ac"))
    assert filter_.corner_code == 8
    assert figures["trim_code"] == 8
    assert figures["trim_residual_pct"] == pytest.approx(residual, rel=1e-3)
    assert figures["search_code8_mhz"] == pytest.approx(f0 / 1e6)
    assert figures["f0_mhz"] == 1.234


def test_span_printed():
    table = {code: 0.8e6 * 1.03 ** code * (1.05 if code > 9 else 1.0) for code in range(16)}
    figures = printed(filterbench.span_bench(Searched(None, table)))
    assert figures["span_ratio"] == pytest.approx(1.03 ** 15 * 1.05, rel=1e-4)
    assert figures["step_max_pct"] == pytest.approx(100 * (1.03 * 1.05 - 1), rel=1e-3)
    assert figures["code0_mhz"] == pytest.approx(0.8)
    assert figures["code15_mhz"] == pytest.approx(0.8 * 1.03 ** 15 * 1.05, rel=1e-5)


def test_span_falling_fails():
    table = {code: 1.3e6 / 1.04 ** code for code in range(16)}
    with pytest.raises(MeasureError):
        filterbench.span_bench(Searched(None, table))


@pytest.mark.parametrize("f0, neighbour", [(0.97e6, 9), (1.0e6, 7)], ids=["below target", "above target"])
def test_im3_taken_at_the_neighbour_too(monkeypatch, f0, neighbour):
    measured = []
    monkeypatch.setattr(filterbench, "run_im3", lambda filter_, code, **keywords: measured.append(code) or {"im3_dbc": -40.0 - code})
    monkeypatch.setattr(filterbench, "BENCHES", {"im3": filterbench.run_im3})
    filter_ = Searched(8, {7: 0.94e6, 8: f0, 9: 1.03e6})
    figures = printed(filterbench.trimmed_bench(filter_, "im3"))
    assert measured == [8, neighbour]
    assert filter_.corner_code == neighbour
    assert figures["im3_dbc"] == -48.0
    assert figures["im3_neighbour_dbc"] == -40.0 - neighbour
    assert figures["neighbour_code"] == neighbour


@pytest.mark.parametrize("code, f0, expected", [(15, 0.97e6, None), (0, 1.0e6, None), (15, 1.0e6, 14), (0, 0.9e6, 1)])
def test_neighbour_at_the_ends(code, f0, expected):
    assert filterbench.measure.neighbour_code(code, f0, filterbench.TARGET_HZ) == expected

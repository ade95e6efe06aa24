# ----------------------------------------------------------------------------
# test_trim_temperature.py
# Trim search runs at 27 C whatever the deck's temperature
# ----------------------------------------------------------------------------

import os
import shutil
from pathlib import Path

import pytest

from tonepass import filterbench
from tonepass.measure import MeasureError
from tonepass.ngspice import Session

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined/sky130.lib.spice")



def kit_present():
    if not LIBRARY.exists() or shutil.which("ngspice") is None:
        pytest.fail("the kit's combined model library and ngspice are needed; the test cannot run without them")


def loaded(folder, temp):
    header = folder / "header.spice"
    header.write_text(f".lib {LIBRARY} tt\n.option seed=1\n.temp {temp}\n.param vdd=1.8\n")
    deck = folder / "trim.sp"
    text = filterbench.deck("ac", header, ROOT / "tests/cases/trim_rc_bandpass.spice", ROOT)
    # the stand-in holds the whole filter, so the real top level stays out
    deck.write_text(text.replace(f'.include "{ROOT}/spice/tonepass.spice"\n', ""))
    return deck


def search(folder, temp, trimmed=filterbench.Trimmed):
    deck = loaded(folder, temp)
    with Session(deck, folder / "trim.log") as session:
        filter_ = trimmed(session, folder, 1.8, temp)
        return filter_.search()


def test_search_at_105_c_picks_the_27_c_code(tmp_path):
    kit_present()
    (tmp_path / "cold").mkdir()
    (tmp_path / "hot").mkdir()
    code_cold, seen_cold = search(tmp_path / "cold", 27)
    code_hot, seen_hot = search(tmp_path / "hot", 105)
    assert code_hot == code_cold
    assert 0 < code_cold < 15
    for code in seen_cold.keys() & seen_hot.keys():
        assert seen_hot[code] == pytest.approx(seen_cold[code], rel=1e-6)


class Forgetful(filterbench.Trimmed):
    """Sets the trim code and supply but leaves the deck's temperature in force."""

    def f0_at_trim(self, code):
        self.set_code(code, filterbench.TRIM_VOLTS)
        self.witness(filterbench.TRIM_TEMP)
        freq, response = self.response(f"search_code{code}")
        return filterbench.measure.passband(freq, response).f0


def test_witness_catches_a_search_at_the_deck_temperature(tmp_path):
    kit_present()
    with pytest.raises(MeasureError, match="witness resistor reads 105"):
        search(tmp_path, 105, Forgetful)

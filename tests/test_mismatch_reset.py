# ----------------------------------------------------------------------------
# test_mismatch_reset.py
# A reset keeps the run's mismatch sample
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from tonepass.ngspice import Session

LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined/sky130.lib.spice")
THRESHOLD = "@m.xwitness.msky130_fd_pr__nfet_01v8_lvt[vth]"


def thresholds(folder, seed):
    if not LIBRARY.exists():
        pytest.fail("the kit's combined model library is needed; the test cannot run without it")
    deck = folder / "witness.sp"
    deck.write_text("\n".join([
        "* mismatch witness", f".lib {LIBRARY} tt_mm", f".option seed={seed}", ".temp 27", ".param level=0.6",
        "xwitness d d 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w=1 nf=1", "iwitness 0 d 1u",
        "xother g g 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w=1 nf=1", "vgate g 0 {level}", ".end", ""]))
    found = []
    with Session(deck, folder / "witness.log") as session:
        for step in ([], ["reset"], ["alterparam level=0.7", "reset"], ["alterparam level=0.6", "reset", "option temp=105"]):
            values = session.values([*step, "op", f"print {THRESHOLD}"])
            found.append(values[THRESHOLD.lower()])
    return found


# The witness sits at a fixed bias, because a threshold also moves a little with the gate
# voltage, and an alterparam of its own gate would read as a new draw.
def test_reset_keeps_the_sample(tmp_path):
    found = thresholds(tmp_path, 1234)
    assert found[0] == found[1] == found[2]
    # the threshold moves with temperature, not with a new draw
    assert found[3] != found[0]


def test_seeds_draw_different_samples(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    assert thresholds(tmp_path / "a", 1)[0] != thresholds(tmp_path / "b", 2)[0]

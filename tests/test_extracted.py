# ----------------------------------------------------------------------------
# test_extracted.py
# Merging the parallel units of an extracted cell
# ----------------------------------------------------------------------------

import pytest

from tonepass import extracted
from tonepass.measure import MeasureError

CELL = """\
* cell, extracted by Magic
.subckt cell a b vdd vss
X0 a g s vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.2 ps=2 w=0.75 l=1
X1 s g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.2 ps=2 w=0.75 l=1
X2 a g s vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.2 ps=2 w=0.75 l=2
X3 b g s vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.2 ps=2 w=0.75 l=1
X4 a b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 a vss 1.5f
C1 s vss 0.2f
.ends
"""


def test_parallel_units_become_one_device():
    text, before, after = extracted.merge(CELL)
    assert (before, after) == (4, 3)
    lines = text.splitlines()
    merged = [line for line in lines if line.startswith("X0 ")][0]
    assert "mult=2 m=2" in merged
    # X1 runs the other way, so its source area counts as the drain's
    assert "ad=0.15" in merged and "as=0.15" in merged
    assert not any(line.startswith("X1 ") for line in lines)
    assert any(line.startswith("X2 ") and "mult=1" in line for line in lines)
    assert "X4 a b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in lines
    assert "C0 a vss 1.5f" in lines and "C1 s vss 0.2f" in lines and lines[-1] == ".ends"


def test_units_with_suffixed_sizes_merge():
    text, before, after = extracted.merge("X0 a g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=12 ad=3.0k as=1k\n"
                                          "X1 a g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=12 ad=1.0k as=1k\n")
    assert (before, after) == (2, 1)
    assert "ad=2000" in text


def test_a_multiplied_unit_stops_the_merge():
    with pytest.raises(MeasureError, match="multiplier"):
        extracted.merge("X0 a g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2\n")


def test_a_continuation_line_stops_the_merge():
    with pytest.raises(MeasureError, match="continuation"):
        extracted.merge("X0 a g s b sky130_fd_pr__nfet_01v8_lvt\n+ w=1 l=1\n")


def test_a_number_without_meaning_stops_the_merge():
    with pytest.raises(MeasureError, match="no SPICE number"):
        extracted.merge("X0 a g s b sky130_fd_pr__nfet_01v8_lvt w=1x l=1\n")

# ----------------------------------------------------------------------------
# test_results.py
# README results table from a sign-off run
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from tonepass import results
from tonepass.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/tonepass.limits.toml"


def test_worst_per_corner_in_both_orders(tmp_path):
    rows = results.limits(LIMITS)
    found = results.worst_by_corner(ROOT / "tests/cases/values.csv", rows)
    assert found["f0"] == {"tt": 1.004, "slow": 0.93}
    assert found["f0_mismatch"] == {"slow mismatch": 1.09}
    assert found["im3"] == {"fast": -41.0}

    reversed_csv = tmp_path / "reversed.csv"
    lines = (ROOT / "tests/cases/values.csv").read_text().splitlines()
    reversed_csv.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    assert results.worst_by_corner(reversed_csv, rows) == found


def test_table_lands_between_the_markers(tmp_path):
    begin, end = results.MARKERS[".md"]
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\n{begin}\nstale table\n{end}\n\nafter\n")
    assert results.main(["results", str(ROOT / "tests/cases/values.csv"), str(readme), str(LIMITS)]) == 0
    text = readme.read_text()
    assert "stale table" not in text and "after" in text
    assert "| f0 | 0.9 to 1.1 | 1.004 | 0.93 |" in text
    assert "ind_float and ind_ground extracted" in text
    assert "| settle | at most 20 |" in text
    settle = text.split("| settle |", 1)[1].split("\n", 1)[0]
    assert settle.rstrip().endswith("| us | schematic, bias blocks and their loads |")


def test_missing_or_foreign_values_fail(tmp_path):
    rows = results.limits(LIMITS)
    with pytest.raises(MeasureError):
        results.worst_by_corner(tmp_path / "absent.csv", rows)
    foreign = tmp_path / "foreign.csv"
    foreign.write_text("row,where,value,unit,netlist\nbandwidth,tt,1,MHz,schematic\n")
    with pytest.raises(MeasureError):
        results.worst_by_corner(foreign, rows)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\nf0,tt,one,MHz,schematic\n")
    with pytest.raises(MeasureError):
        results.worst_by_corner(garbled, rows)


def test_project_rows_join_the_locked_ones(tmp_path):
    rows = results.limits(LIMITS, ROOT / "signoff/tonepass.toml")
    assert "f0_mismatch" in rows and "ripple_mismatch" in rows
    with pytest.raises(MeasureError):
        results.limits(LIMITS, LIMITS)


def test_datasheet_table_names_each_row_source(tmp_path):
    begin, end = results.MARKERS[".rst"]
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"Title\n=====\n\n{begin}\n\nstale table\n\n{end}\n\nafter\n")
    assert results.main(["results", str(ROOT / "tests/cases/values.csv"), str(sheet), str(LIMITS)]) == 0
    text = sheet.read_text()
    assert "stale table" not in text and "after" in text
    block = text.split("   * - f0", 1)[1].split("   * - ", 1)[0]
    assert [cell.strip(" -") for cell in block.split("\n     -")[1:5]] == ["0.9 to 1.1", "1.004", "0.93", ""]
    assert "   * - model_f0\n" in text
    model = text.split("   * - model_f0\n", 1)[1].split("\n\n", 1)[0]
    assert model.rstrip().endswith("- model")
    assert block.rstrip().endswith("- schematic, inductors extracted")


def test_unknown_document_kind_fails(tmp_path):
    sheet = tmp_path / "datasheet.txt"
    sheet.write_text("no markers\n")
    assert results.main(["results", str(ROOT / "tests/cases/values.csv"), str(sheet), str(LIMITS)]) == 1

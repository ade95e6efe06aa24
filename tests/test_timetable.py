# ----------------------------------------------------------------------------
# test_timetable.py
# Bench time table from a run folder
# ----------------------------------------------------------------------------

import pytest

from tonepass import timetable
from tonepass.measure import MeasureError


def run_folder(root, path, *seconds):
    folder = root / path
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 -m tonepass.filterbench ac\n")
    for index, value in enumerate(seconds):
        (folder / f"run{index}.log").write_text(
            f"ngspice 12 -> rusage\nTotal elapsed time (seconds) = 1.5 \n"
            f"Total elapsed time (seconds) = {value} \n")
    return folder


def test_runs_grouped_by_bench(tmp_path):
    run_folder(tmp_path, "spec/ac/tt", 60)
    run_folder(tmp_path, "spec/ac/slow/sample1", 80)
    run_folder(tmp_path, "spec/blocker/tt", 200, 30)
    run_folder(tmp_path, "faults/gin/run/spec/model/tt", 140)
    spans = timetable.run_spans(tmp_path)
    assert sorted(spans) == sorted([("rows", "ac", "tt", 60.0), ("rows", "ac", "slow", 80.0),
                                    ("rows", "blocker", "tt", 230.0), ("fault gin", "model", "tt", 140.0)])
    text = timetable.table(spans)
    assert text.index("blocker") < text.index("model") < text.index("     - ac")
    assert "     - 510" in text


def test_a_run_without_its_time_fails(tmp_path):
    folder = run_folder(tmp_path, "spec/ac/tt", 60)
    (folder / "run0.log").write_text("ngspice 12 -> quit\n")
    with pytest.raises(MeasureError, match="no log holds"):
        timetable.run_spans(tmp_path)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no run folder"):
        timetable.run_spans(tmp_path)


def test_table_lands_between_the_markers(tmp_path):
    run_folder(tmp_path / "run", "spec/ac/tt", 60)
    page = tmp_path / "time.rst"
    page.write_text("Title\n\n.. time table begin\nold\n.. time table end\n\nAfter.\n")
    timetable.main(["timetable", str(tmp_path / "run"), str(page)])
    text = page.read_text()
    assert "\nold\n" not in text and "After." in text and "     - 60" in text

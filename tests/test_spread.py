# ----------------------------------------------------------------------------
# test_spread.py
# Tests of the mismatch spread summary
# ----------------------------------------------------------------------------

import pytest

from tonepass.measure import MeasureError
from tonepass.spread import collect, summary


def write_run(root, name, text):
    folder = root / name
    folder.mkdir()
    (folder / "run.log").write_text(text)


def test_spread_of_two_corners_with_a_failed_sample(tmp_path):
    write_run(tmp_path, "slow_sample_1", "Note: op\nf0_mhz = 0.98\nripple_db = 0.2\n")
    write_run(tmp_path, "slow_sample_2", "f0_mhz = 1.02\nripple_db = 0.4\n")
    write_run(tmp_path, "slow_sample_3", "error: ac bench: a lobe at 0.88 MHz reaches -0.50 dB of the peak\n")
    write_run(tmp_path, "fast_sample_1", "f0_mhz = 1.00\nripple_db = 0.1\n")
    text = summary(collect(tmp_path), ["f0_mhz", "ripple_db"])
    assert "| slow | f0_mhz | 2 | 0.98 | 1 | 0.0283 | 1.02 |" in text
    assert "| fast | ripple_db | 1 | 0.1 | 0.1 | 0 | 0.1 |" in text
    assert "Failed runs: 1" in text
    assert "slow sample 3: error: ac bench: a lobe" in text


def test_a_run_with_no_figure_or_no_log_is_a_failure(tmp_path):
    write_run(tmp_path, "tt_sample_1", "Note: nothing\n")
    (tmp_path / "tt_sample_2").mkdir()
    text = summary(collect(tmp_path), ["f0_mhz"])
    assert "Failed runs: 2" in text
    assert "printed no figure" in text and "holds neither" in text


def test_an_unparsed_figure_is_a_failure(tmp_path):
    write_run(tmp_path, "tt_sample_1", "f0_mhz = nan-ish\n")
    assert "unparsed figure" in summary(collect(tmp_path), ["f0_mhz"])


def test_a_folder_with_no_sample_is_an_error(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(MeasureError):
        collect(tmp_path)


def test_a_non_finite_figure_is_a_failure(tmp_path):
    write_run(tmp_path, "tt_sample_1", "f0_mhz = nan\n")
    assert "non-finite figure" in summary(collect(tmp_path), ["f0_mhz"])


def test_a_command_bench_prints_into_command_log(tmp_path):
    folder = tmp_path / "slow_sample_1"
    folder.mkdir()
    (folder / "command.log").write_text("trim_code = 12\nf0_mhz = 1.01\n")
    (folder / "run.log").write_text("")
    assert "| slow | f0_mhz | 1 | 1.01 |" in summary(collect(tmp_path), ["f0_mhz"])

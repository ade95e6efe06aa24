# ----------------------------------------------------------------------------
# test_slips.py
# Planted figure slips fail the trimmed bench tests
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests/faults"
TESTS  = ("tests/test_measure.py", "tests/test_trimmed_benches.py")

# each slip and the tests that may be the first to catch it
SLIPS = {
    "tone_amplitude_source.patch": {"test_im3_tone_levels", "test_im3_products", "test_function_tone_and_jam_gain",
                                    "test_function_ringdown"},
    "tone_amplitude_figure.patch": {"test_im3_figures_from_a_record", "test_function_figures_from_a_record",
                                    "test_im3_tone_levels", "test_function_tone_and_jam_gain"},
    "midband_gain.patch":          {"test_ac_figures_from_records", "test_ac_noise_referred_to_the_input"},
    "supply_power.patch":          {"test_function_figures_from_a_record", "test_function_supply_power"},
    "im3_reference.patch":         {"test_im3_refers_each_product_to_its_nearer_tone", "test_im3_figures_from_a_record",
                                    "test_im3_products"},
    "ripple_shallowest_dip.patch": {"test_passband_ripple_of_unequal_dips"},
    "gain_at_peak.patch":          {"test_passband_ripple_of_unequal_dips", "test_passband_gain_at_the_centre_not_the_peak"},
}


def copy_project(folder):
    for part in ("tonepass", "tests"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
    environment = os.environ | {"PYTHONPATH": str(folder), "PYTHONDONTWRITEBYTECODE": "1"}
    found = subprocess.run([sys.executable, "-c", "import tonepass; print(tonepass.__file__)"], cwd=folder,
                           env=environment, capture_output=True, text=True)
    if found.returncode != 0 or not Path(found.stdout.strip()).is_relative_to(folder):
        pytest.fail(f"the copy does not import its own package: {found.stdout.strip()} {found.stderr.strip()}")
    return environment


def apply(folder, patch):
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is needed to plant the slips; the test cannot run without it")
    # no fuzz, so a patch that has drifted from the code fails here and is not half applied
    result = subprocess.run(["patch", "-p1", "--batch", "--fuzz=0", "--no-backup-if-mismatch", "-i", str(patch)],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"{patch.name} does not apply: {result.stdout.strip()} {result.stderr.strip()}")


def run_tests(folder, environment, *options):
    return subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-rfE", "-p", "no:cacheprovider", f"--basetemp={folder / 'runs'}",
         *options, *TESTS], cwd=folder, env=environment, capture_output=True, text=True, timeout=900)


def outcomes(result, kind):
    files = "|".join(map(re.escape, TESTS))
    return re.findall(rf"^{kind} (?:{files})::(\w+)", result.stdout, re.MULTILINE)


# ----------------------------------------------------------------------------
# Patch files
# ----------------------------------------------------------------------------

# every planted bug in the benches' figure code is run here
def test_every_figure_slip_is_listed():
    target = re.compile(r"^\+\+\+ b/tonepass/(filterbench|measure)\.py", re.MULTILINE)
    planted = {patch.name for patch in FAULTS.glob("*.patch") if target.search(patch.read_text())}
    assert planted == set(SLIPS)


@pytest.mark.parametrize("name", sorted(SLIPS))
def test_slip_says_it_is_deliberate(name):
    assert (FAULTS / name).read_text().startswith("Deliberate test bug")


# ----------------------------------------------------------------------------
# Runs on copies of the project
# ----------------------------------------------------------------------------

def test_unpatched_copy_passes(tmp_path):
    environment = copy_project(tmp_path)
    result = run_tests(tmp_path, environment)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-2000:]
    assert outcomes(result, "FAILED") == outcomes(result, "ERROR") == []


# The run stops at its first failure to keep the time down, so the catching
# test named is the first of its set in the order of the file.
@pytest.mark.parametrize("name", sorted(SLIPS))
def test_slip_fails_a_test(tmp_path, name):
    environment = copy_project(tmp_path)
    apply(tmp_path, FAULTS / name)
    result = run_tests(tmp_path, environment, "-x")
    report = result.stdout[-3000:] + result.stderr[-2000:]
    assert result.returncode == 1, report
    failed = outcomes(result, "FAILED")
    assert failed and set(failed) <= SLIPS[name], report
    assert outcomes(result, "ERROR") == [], report

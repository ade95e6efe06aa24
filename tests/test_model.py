# ----------------------------------------------------------------------------
# test_model.py
# Verilog-A model against the sizing ladder, block fits
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tonepass import ladder, measure, modelbench, modelsweep
from tonepass.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def compiled(tmp_path):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed; the test cannot run without them")
    osdi = tmp_path / "tonepass.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model/tonepass.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return osdi


def ideal_parameters():
    """The doubly terminated prototype of the sizing ladder, with a unity buffer."""
    found = {key: 0.0 for key in modelbench.MODEL_KEYS}
    found |= {"gin": 100e-6, "gs": 100e-6, "gl": 100e-6,
              "c1": 80.4e-12, "c2": 6.4e-12, "c3": 80.4e-12,
              "gz1": 200e-6, "gx1": 200e-6, "cz1": 12.6e-12,
              "gz2": 150e-6, "gx2": 33.3e-6, "cz2": 19.8e-12,
              "gz3": 200e-6, "gx3": 200e-6, "cz3": 12.6e-12,
              "gb": 1.0, "gvcm": 1 / ladder.R_VCM, "cvcm": 50e-12}
    return found


def run_ideal(tmp_path, monkeypatch, found):
    monkeypatch.setattr(modelbench, "OSDI", compiled(tmp_path))
    monkeypatch.setattr(modelbench, "LOAD_FARADS", 0.0)
    return modelbench.model_response(found, tmp_path)


# ----------------------------------------------------------------------------
# Model equations
# ----------------------------------------------------------------------------

def test_model_is_the_prototype_ladder(tmp_path, monkeypatch):
    freq, response = run_ideal(tmp_path, monkeypatch, ideal_parameters())
    expected = ladder.response(ladder.design(ideal=True), freq)
    assert np.max(np.abs(20 * np.log10(np.abs(response / expected)))) < 0.05

    band = measure.passband(freq, response)
    assert band.f0 == pytest.approx(1.0e6, rel=0.005)
    assert band.gain_db == pytest.approx(-6.02, abs=0.05)
    assert band.ripple_db == pytest.approx(1.0, abs=0.1)


# L = cz / (gx gz), so every inductor and capacitor 10 % larger moves f0 by 1/1.1
def test_inductance_follows_its_capacitor(tmp_path, monkeypatch):
    found = ideal_parameters()
    found |= {key: found[key] * 1.1 for key in ("cz1", "cz2", "cz3", "c1", "c2", "c3")}
    freq, response = run_ideal(tmp_path, monkeypatch, found)
    assert measure.passband(freq, response).f0 == pytest.approx(1.0e6 / 1.1, rel=0.005)


def test_inductance_follows_both_transconductances(tmp_path, monkeypatch):
    found = ideal_parameters()
    found |= {"gx1": found["gx1"] * 2, "gz1": found["gz1"] / 2, "gx2": found["gx2"] / 2, "gz2": found["gz2"] * 2}
    freq, response = run_ideal(tmp_path, monkeypatch, found)
    assert measure.passband(freq, response).f0 == pytest.approx(1.0e6, rel=0.005)


def test_missing_parameter_fails():
    found = ideal_parameters()
    del found["gx2"]
    with pytest.raises(MeasureError, match="gx2"):
        modelbench.model_card(found)


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(modelbench, "OSDI", tmp_path / "absent.osdi")
    with pytest.raises(MeasureError, match="make model"):
        modelbench.model_response(ideal_parameters(), tmp_path)


# ----------------------------------------------------------------------------
# Block fits
# ----------------------------------------------------------------------------

OMEGA = 2 * np.pi * np.geomspace(0.5e6, 2e6, 7)


@pytest.mark.parametrize("gm, tau", [(150e-6, 2e-9), (-33e-6, -1e-9)])
def test_transconductance_and_delay(gm, tau):
    assert modelbench.transconductance(OMEGA, gm * (1 - 1j * OMEGA * tau)) == pytest.approx((gm, tau), rel=1e-6)


def test_capacitor_node():
    capacitance, series, conductance = 25e-12, 14.0, 1e-6
    admittance = conductance + 1 / (series + 1 / (1j * OMEGA * capacitance))
    found = modelbench.capacitor_node(OMEGA, admittance)
    assert found == pytest.approx((conductance, capacitance, series), rel=0.01)


def test_capacitor_node_rejects_an_inductive_node():
    with pytest.raises(MeasureError):
        modelbench.capacitor_node(OMEGA, 1 / (1j * OMEGA * 1e-3))


# ----------------------------------------------------------------------------
# Top level
# ----------------------------------------------------------------------------

def test_every_stage_of_the_top_level_has_its_place():
    roles = sorted(modelbench.role(stage) for stage in modelbench.stages()
                   if stage.cell in modelbench.STAGE_CELLS)
    assert roles == sorted(["in", "s", "l", "1", "2", "3", "b"])


def test_ports_of_the_floating_inductor():
    groups = modelbench.ports_of(modelbench.stages())
    assert [(port.node, port.kind) for port in groups["xl2"]] == [
        ("n1", "clamp"), ("nm", "clamp"), ("z", "clamp"), ("vcm", "reference")]
    assert [port.node for port in groups["caps"]] == ["n1", "nm", "n3"]


def test_unknown_cell_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt tonepass vdd vss in out vcm trim3 trim2 trim1 trim0\n"
                   "xgin in vcm n1 ib_gin vdd vss ota_nokit\n.ends tonepass\n")
    with pytest.raises(MeasureError, match="xgin"):
        modelbench.stages(top)


def test_stage_on_a_wrong_node_fails():
    stage = modelbench.Stage("xl1 n3 ib_l1z ib_l1x vcm vdd vss ind_float")
    with pytest.raises(MeasureError, match="no place"):
        modelbench.role(stage)


def test_top_level_without_subcircuit_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("* nothing here\n")
    with pytest.raises(MeasureError, match="no whole tonepass"):
        modelbench.top_lines(top)


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, fields", [("ss_m40_162", ("ss", -40.0, 1.62)), ("ff_105_198", ("ff", 105.0, 1.98)),
                                          ("tt_27_180", ("tt", 27.0, 1.8))])
def test_corner_names_both_ways(name, fields):
    assert modelsweep.corner_fields(name) == fields
    assert modelsweep.corner_name(fields[0], int(fields[1]), fields[2]) == name


def test_sweep_configuration_holds_every_corner():
    text = modelsweep.configuration()
    names = [line.split('"')[1] for line in text.splitlines() if line.startswith("name    = ") and "model_" not in line]
    assert len(names) == 27 and len(set(names)) == 27
    assert text.count('res     = "high"') == 9 and text.count('res     = "low"') == 9


def write_log(folder, lines):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_tables_from_runs(tmp_path):
    figures = [f"{key} = {value}" for key, value in zip(modelsweep.BAND_FIGURES, (0.99, 0.8, 41.0, 38.0, -6.3))]
    write_log(tmp_path / "model_pvt/ss_m40_162", ["trim_code = 13", *figures])
    write_log(tmp_path / "model_codes/ff_27_180",
              [f"code{code}_{line}" for code in range(16) for line in figures])
    written = modelsweep.tables(tmp_path, tmp_path / "out", ["model_codes", "model_pvt"])
    pvt = (tmp_path / "out/pvt.csv").read_text().splitlines()
    assert pvt[1] == "ss,-40.0,1.62,13,0.99,0.8,41.0,38.0,-6.3"
    assert len((tmp_path / "out/codes.csv").read_text().splitlines()) == 17
    assert [path.name for path in written] == ["codes.csv", "pvt.csv"]


def test_tables_fail_on_missing_runs_or_figures(tmp_path):
    with pytest.raises(MeasureError, match="no runs of model_im3"):
        modelsweep.tables(tmp_path, tmp_path / "out", ["model_im3"])
    write_log(tmp_path / "model_pvt/tt_27_180", ["trim_code = 8", "f0_mhz = 0.99"])
    with pytest.raises(KeyError):
        modelsweep.tables(tmp_path, tmp_path / "out", ["model_pvt"])
    write_log(tmp_path / "model_codes/tt_hot_180", ["code0_f0_mhz = 0.7"])
    with pytest.raises(MeasureError, match="PROCESS_TEMP_VDD"):
        modelsweep.tables(tmp_path, tmp_path / "out", ["model_codes"])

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


# Cin and Cdiv halve the source at Gin's gates, so Gin is doubled. Rin is
# left nearly open: through it the source would reach VCM, which the
# prototype holds at zero.
def ideal_parameters():
    """The doubly terminated prototype of the sizing ladder, with a unity buffer."""
    found = {key: 0.0 for key in modelbench.MODEL_KEYS}
    found |= {"cin": 2e-12, "cdiv": 2e-12, "rin": 1e13, "gin": 200e-6, "gs": 100e-6, "gl": 100e-6,
              "c1": 80.4e-12, "c2": 6.4e-12, "c3": 80.4e-12,
              "gz1": 200e-6, "gx1": 200e-6, "cz1": 12.6e-12,
              "gz2": 150e-6, "gx2": 33.3e-6, "cz2": 19.8e-12,
              "gz3": 200e-6, "gx3": 200e-6, "cz3": 12.6e-12,
              "gb": 1.0, "gvcm": 1 / ladder.R_VCM, "cvcm": 50e-12}
    return found


# The input capacitors load a 10 kOhm source by 0.3 dB at 1 MHz, so the
# prototype is driven from a stiff source.
def run_ideal(tmp_path, monkeypatch, found):
    monkeypatch.setattr(modelbench, "OSDI", compiled(tmp_path))
    monkeypatch.setattr(modelbench, "LOAD_FARADS", 0.0)
    monkeypatch.setattr(modelbench, "SOURCE_OHMS", 1.0)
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


# Gin's gate capacitance adds to Cdiv, so the source reaches Gin's gates by
# Cin / (Cin + Cdiv + Cg) and the gain falls by that ratio, whatever f0
def test_gate_capacitance_loads_the_divider(tmp_path, monkeypatch):
    nominal = measure.passband(*run_ideal(tmp_path, monkeypatch, ideal_parameters()))
    loaded = ideal_parameters() | {"cgin": 2e-12}
    band = measure.passband(*run_ideal(tmp_path, monkeypatch, loaded))
    assert band.gain_db - nominal.gain_db == pytest.approx(20 * np.log10(4 / 6), abs=0.05)
    assert band.f0 == pytest.approx(nominal.f0, rel=0.002)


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
    roles = {modelbench.role(stage): stage.group for stage in modelbench.stages()
             if stage.cell in modelbench.STAGE_CELLS}
    assert sorted(roles) == sorted(["in", "s", "l", "1", "2", "3", "b"])
    assert len(set(roles.values())) == len(roles)


def test_ports_of_the_floating_inductor():
    groups = modelbench.ports_of(modelbench.stages())
    assert [(port.node, port.kind) for port in groups["xl2"]] == [
        ("n1", "clamp"), ("nm", "clamp"), ("z", "clamp"), ("vcm", "reference")]


def write_top(tmp_path, body):
    top = tmp_path / "top.spice"
    top.write_text(".subckt tonepass vdd vss in out vcm trim3 trim2 trim1 trim0\n" + body + "\n.ends tonepass\n")
    return top


INPUT = """xcin    gin in  sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcdiv   gin vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xrin    gin vcm vss sky130_fd_pr__res_high_po w=0.35 l=2700
xgina   gin vcm n1 ib_gin vdd vss ota_diso
xginb   gin vcm n1 ib_gin vdd vss ota_diso
xgs     vcm n1 n1 ib_gs vdd vss ota_diso
cwn1    n1 vss 20f
xc1a    n1 vss sky130_fd_pr__cap_mim_m3_1 w=97.7 l=97.7
xc2     nm n3 sky130_fd_pr__cap_mim_m3_1 w=55.6 l=55.6
xc3a    n3 vss sky130_fd_pr__cap_mim_m3_1 w=97.7 l=97.7"""


# Parallel copies share their nets in the block deck, so the bench measures
# them together, on their own bias output, as one place of the model.
def test_parallel_copies_share_one_group(tmp_path):
    found = {stage.name: stage for stage in modelbench.stages(write_top(tmp_path, INPUT))}
    assert found["xginb"].group == found["xgina"].group == "xgina"
    assert found["xginb"].text() == "xginb xgina_gin xgina_vcm xgina_n1 ib_gin vdd 0 ota_diso"
    assert modelbench.role(found["xgina"]) == modelbench.role(found["xginb"]) == "in"
    groups = modelbench.ports_of(found.values())
    assert [(port.node, port.kind) for port in groups["xgina"]] == [
        ("gin", "clamp"), ("n1", "clamp"), ("vcm", "reference")]


def test_copies_on_other_bias_are_no_copies(tmp_path):
    found = {stage.name: stage for stage in modelbench.stages(
        write_top(tmp_path, INPUT.replace("xginb   gin vcm n1 ib_gin", "xginb   gin vcm n1 ib_gl")))}
    assert found["xginb"].group == "xginb"


def test_passives_form_one_group_a_net(tmp_path):
    found = {stage.name: stage for stage in modelbench.stages(write_top(tmp_path, INPUT))}
    assert {name: found[name].group for name in ("xcin", "xcdiv", "xrin", "cwn1", "xc1a", "xc2", "xc3a")} == {
        "xcin": "caps_gin", "xcdiv": "caps_gin", "xrin": "caps_gin", "cwn1": "caps_n1", "xc1a": "caps_n1",
        "xc2": "caps_nm", "xc3a": "caps_nm"}
    groups = modelbench.ports_of(found.values())
    assert [(port.node, port.kind) for port in groups["caps_gin"]] == [
        ("gin", "clamp"), ("in", "clamp"), ("vcm", "reference")]
    assert found["xrin"].text() == "xrin caps_gin_gin caps_gin_vcm 0 sky130_fd_pr__res_high_po w=0.35 l=2700"


def test_passive_joining_two_groups_merges_them(tmp_path):
    found = {stage.name: stage for stage in modelbench.stages(write_top(tmp_path, INPUT + "\ncbridge n1 nm 1f"))}
    assert found["xc1a"].group == found["xc3a"].group == found["cbridge"].group == "caps_n1"


def test_passive_on_vcm_alone_loads_the_reference(tmp_path):
    found = {stage.name: stage for stage in modelbench.stages(write_top(tmp_path, INPUT + "\ncdecouple vcm vss 1p"))}
    assert found["cdecouple"].text() == "cdecouple vcm_level 0 1p"
    assert "cdecouple" not in modelbench.ports_of(found.values())


def test_repeated_inductor_fails(tmp_path):
    with pytest.raises(MeasureError, match="xl1b repeats xl1a"):
        modelbench.stages(write_top(tmp_path, "xl1a n1 ib_l1z ib_l1x vcm vdd vss ind_ground\n"
                                              "xl1b n1 ib_l1z ib_l1x vcm vdd vss ind_ground"))


def test_top_includes_resolve_beside_the_top_level(tmp_path):
    top = write_top(tmp_path, INPUT)
    top.write_text("* top\n.include cells/ind_ground.spice\n.inc 'vdta.spice'\n" + top.read_text())
    assert modelbench.top_includes(top) == [(tmp_path / "cells/ind_ground.spice").resolve(),
                                            (tmp_path / "vdta.spice").resolve()]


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


def test_switch_on_the_bypass_line_is_left_out(tmp_path):
    body = INPUT + ("\nxvcm vcm ib_vcm vcm_bypass vcm_timer vdd vss vcm_ref"
                    "\nxrinsw gin vcm_bypass vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5")
    found = {stage.name for stage in modelbench.stages(write_top(tmp_path, body))}
    assert "xrinsw" not in found and {"xvcm", "xrin", "xgina"} <= found


def test_switch_on_another_gate_fails(tmp_path):
    body = INPUT + ("\nxvcm vcm ib_vcm vcm_bypass vcm_timer vdd vss vcm_ref"
                    "\nxrinsw gin trim0 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5")
    with pytest.raises(MeasureError, match="xrinsw"):
        modelbench.stages(write_top(tmp_path, body))


def test_top_level_without_subcircuit_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("* nothing here\n")
    with pytest.raises(MeasureError, match="no whole tonepass"):
        modelbench.top_lines(top)


# ----------------------------------------------------------------------------
# Passive fits
# ----------------------------------------------------------------------------

def passive_matrices(cin=2e-12, cdiv=1.6e-12, rin=2.5e6, c1=80e-12, c2=6.4e-12, c3=80e-12, stray=0.0):
    """The passive groups' admittances as the block bench reads them, Rin with stray to VCM."""
    jw = 1j * OMEGA
    gin = {("gin", "gin"): jw * (cin + cdiv + stray) + 1 / rin, ("in", "gin"): -jw * cin,
           ("vcm", "gin"): -(1 / rin + jw * stray), ("in", "in"): jw * cin, ("gin", "in"): -jw * cin,
           ("vcm", "in"): 0 * OMEGA}
    ladder = {("nm", "nm"): jw * c2, ("n3", "nm"): -jw * c2, ("nm", "n3"): -jw * c2, ("n3", "n3"): jw * (c2 + c3)}
    groups = {"caps_gin": [modelbench.Port("caps_gin", "gin", "caps_gin_gin"),
                           modelbench.Port("caps_gin", "in", "caps_gin_in"),
                           modelbench.Port("caps_gin", "vcm", "caps_gin_vcm", kind="reference")],
              "caps_n1": [modelbench.Port("caps_n1", "n1", "caps_n1_n1")],
              "caps_nm": [modelbench.Port("caps_nm", "nm", "caps_nm_nm"),
                          modelbench.Port("caps_nm", "n3", "caps_nm_n3")]}
    return groups, {"caps_gin": gin, "caps_n1": {("n1", "n1"): jw * c1}, "caps_nm": ladder}


def test_input_network_and_ladder_capacitors():
    found = modelbench.passives(OMEGA, *passive_matrices(stray=50e-15))
    expected = {"cin": 2e-12, "cdiv": 1.6e-12, "rin": 2.5e6, "ciin": 0.0, "cvg": 50e-15, "cvin": 0.0,
                "c1": 80e-12, "c2": 6.4e-12, "cm": 0.0, "c3": 80e-12, "cv1": 0.0, "cvm": 0.0, "cv3": 0.0}
    assert found.keys() == expected.keys()
    for key, value in expected.items():
        assert found[key] == pytest.approx(value, rel=1e-9, abs=1e-18), key


def test_input_without_rin_fails():
    groups, matrices = passive_matrices(rin=1e30)
    with pytest.raises(MeasureError, match="VCM"):
        modelbench.passives(OMEGA, groups, matrices)


def test_unmodelled_passive_coupling_fails():
    groups, matrices = passive_matrices()
    matrices["caps_nm"][("nm", "n1")] = 1j * OMEGA * 1e-12
    with pytest.raises(MeasureError, match="couples n1 to nm"):
        modelbench.passives(OMEGA, groups, matrices)


def test_passives_on_other_nets_fail():
    groups, matrices = passive_matrices()
    groups["caps_nm"] = groups["caps_nm"][:1]
    with pytest.raises(MeasureError, match="the passives sit on"):
        modelbench.passives(OMEGA, groups, matrices)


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


def test_sweeps_simulate_the_model_benchs_cells():
    cells = modelsweep.model_cells()
    assert "ind_float" in cells and "vcm_ref" in cells
    assert 'cell    = ["' + '", "'.join(cells) + '"]' in modelsweep.configuration()


def write_log(folder, lines):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_tables_from_runs(tmp_path):
    figures = [f"{key} = {value}" for key, value in zip(modelsweep.BAND_FIGURES, (0.99, 0.8, 41.0, 38.0, -6.3))]
    points = [modelsweep.point_name(temp, vdd) for temp in (-40.0, 27.0, 105.0) for vdd in (1.62, 1.8, 1.98)]
    write_log(tmp_path / "model_pvt/ss_27_180", ["trim_code = 13", *[f"{point}_{line}" for point in points
                                                                     for line in figures]])
    write_log(tmp_path / "model_codes/ff_27_180",
              [f"code{code}_{line}" for code in range(16) for line in figures])
    written = modelsweep.tables(tmp_path, tmp_path / "out", ["model_codes", "model_pvt"])
    pvt = (tmp_path / "out/pvt.csv").read_text().splitlines()
    assert len(pvt) == 10
    assert pvt[1] == "ss,-40.0,1.62,13,0.99,0.8,41.0,38.0,-6.3"
    assert pvt[9].startswith("ss,105.0,1.98,13,")
    assert len((tmp_path / "out/codes.csv").read_text().splitlines()) == 17
    assert [path.name for path in written] == ["codes.csv", "pvt.csv"]


def test_tables_fail_on_missing_runs_or_figures(tmp_path):
    with pytest.raises(MeasureError, match="no runs of model_im3"):
        modelsweep.tables(tmp_path, tmp_path / "out", ["model_im3"])
    write_log(tmp_path / "model_pvt/tt_27_180", ["trim_code = 8", "m40c_1v62_f0_mhz = 0.99"])
    with pytest.raises(KeyError):
        modelsweep.tables(tmp_path, tmp_path / "out", ["model_pvt"])
    write_log(tmp_path / "model_codes/tt_hot_180", ["code0_f0_mhz = 0.7"])
    with pytest.raises(MeasureError, match="PROCESS_TEMP_VDD"):
        modelsweep.tables(tmp_path, tmp_path / "out", ["model_codes"])


# ----------------------------------------------------------------------------
# Fixed-code drift
# ----------------------------------------------------------------------------

def test_point_names():
    assert [modelsweep.point_name(temp, 1.8) for temp in (-40.0, 27.0, 105.0)] == ["m40c_1v80", "27c_1v80", "105c_1v80"]
    assert modelsweep.point_name(27.0, 1.62) == "27c_1v62"


def grid(slope_per_volt=0.02, slope_per_kelvin=-0.0005):
    """f0 of 1 MHz at 27 C and 1.8 V, linear in supply and temperature."""
    return {(temp, vdd): 1.0 + slope_per_volt * (vdd - 1.8) + slope_per_kelvin * (temp - 27)
            for temp in (-40.0, 27.0, 105.0) for vdd in (1.62, 1.8, 1.98)}


def test_drift_lines_name_the_drift_benchs_figures():
    values = dict(line.split(" = ") for line in modelsweep.drift_lines(grid()))
    assert list(values) == list(modelsweep.DRIFT_FIGURES[1:])
    assert float(values["f0_1v98_mhz"]) == pytest.approx(1.0036)
    assert float(values["f0_m40c_mhz"]) == pytest.approx(1.0335)
    assert float(values["drift_supply_pct"]) == pytest.approx(0.72, rel=1e-3)
    assert float(values["drift_temp_pct"]) == pytest.approx(7.25, rel=1e-3)


def write_drift(folder, code, f0):
    write_log(folder, [f"trim_code = {code}", *modelsweep.drift_lines(f0)])


def test_side_by_side(tmp_path):
    for process, corner, code in (("tt", "tt", 8), ("ss", "slow", 13), ("ff", "fast", 2)):
        write_drift(tmp_path / "model" / f"{process}_27_180", code, grid())
        write_drift(tmp_path / "drift" / corner, code, grid(slope_per_volt=0.01))
    rows = modelsweep.drift_table(tmp_path / "model", tmp_path / "drift", tmp_path / "out/drift.csv")
    assert [row[0] for row in rows] == list(modelsweep.DRIFT_FIGURES)
    assert rows[0] == ["trim_code", 8.0, 8.0, 13.0, 13.0, 2.0, 2.0]
    supply = dict((row[0], row[1:]) for row in rows)["drift_supply_pct"]
    assert supply[0] == pytest.approx(0.72, rel=1e-3) and supply[1] == pytest.approx(0.36, rel=1e-3)
    lines = (tmp_path / "out/drift.csv").read_text().splitlines()
    assert lines[0] == "figure,tt_model,tt_transistors,ss_model,ss_transistors,ff_model,ff_transistors"


def test_side_by_side_fails_on_a_missing_run_or_figure(tmp_path):
    write_drift(tmp_path / "model/tt_27_180", 8, grid())
    with pytest.raises(MeasureError, match="no run at"):
        modelsweep.side_by_side(tmp_path / "model", tmp_path / "drift")
    for process, corner in (("ss", "slow"), ("ff", "fast")):
        write_drift(tmp_path / "model" / f"{process}_27_180", 8, grid())
        write_drift(tmp_path / "drift" / corner, 8, grid())
    write_log(tmp_path / "drift/tt", ["trim_code = 8", "drift_supply_pct = 0.5"])
    with pytest.raises(MeasureError, match="prints no f0_1v62_mhz"):
        modelsweep.side_by_side(tmp_path / "model", tmp_path / "drift")


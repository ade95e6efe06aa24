# ----------------------------------------------------------------------------
# filterbench.py
# Trimmed filter benches and the trim span
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError
from .ngspice import Session

ROOT = Path(__file__).resolve().parent.parent

# The bias carries the temperature and supply compensation, so f0 at a fixed
# code drifts about evenly either side of its value at 27 C and 1.8 V, and the
# trim aims at the middle of the band. The drift runs put the centre of the
# drift at 1.0007, 1.0006 and 0.9991 MHz at tt, ss and ff.
TARGET_HZ = 1.0e6
TRIM_VOLTS = 1.8
TRIM_TEMP = 27.0
TONE_VOLTS = 12.5e-3       # 25 mVpp from the source EMF
BLOCKER_VOLTS = 125e-3     # 250 mVpp beside the tone
BLOCKERS_HZ = (2e6, 2.125e6)
INPUT_OFFSETS = (-0.3, 0.3)  # source DC level against VCM
SETTLE_BAND = 0.01
WITNESS = ["@r.xwitness_r.rbody[temp]", "@m.xwitness_m.msky130_fd_pr__nfet_01v8_lvt[vth]", "v(vdd)"]
SUPPLY_TOLERANCE = 1e-3
# A new mismatch draw moves the witness threshold by millivolts. The same
# sample reads within a few nanovolts, as the operating point is solved anew.
VTH_TOLERANCE = 1e-6

# ----------------------------------------------------------------------------
# Testbench around the filter
# ----------------------------------------------------------------------------

# the trim pins follow the supply, through 10 kOhm, as CMOS levels would
FIXTURE = """\
.param vsup = {{vdd}}
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0

vsupply  vdd 0 dc {{vsup}} {supply}
xdut     vdd 0 in out vcm trim3 trim2 trim1 trim0 tonepass
vtrim3   pin3 0 dc {{b3*vsup}} {trim3}
vtrim2   pin2 0 dc {{b2*vsup}} {trim2}
vtrim1   pin1 0 dc {{b1*vsup}} {trim1}
vtrim0   pin0 0 dc {{b0*vsup}} {trim0}
rtrim3   pin3 trim3 10k
rtrim2   pin2 trim2 10k
rtrim1   pin1 trim1 10k
rtrim0   pin0 trim0 10k

* source EMF on VCM, 10 kOhm source resistance
{source}
rsource  emf in 10k
cload    out 0 2p

* witnesses of temperature and mismatch
xwitness_r  witness_r 0 0 sky130_fd_pr__res_high_po w=1 l=10
vwitness_r  witness_r 0 0.1
xwitness_m  witness_m witness_m 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w=1 nf=1
iwitness_m  0 witness_m 1u
"""

# The source of the small-signal benches holds VCM's DC level through an
# ideal low-pass of the bench, so a supply run sees a quiet source, as a
# transceiver's would be, and not one that rides on VCM's ripple.
QUIET_SOURCE = """\
vemf     emf srcref dc 0 ac 1
esrcref  srcbuf 0 vcm 0 1
rsrcref  srcbuf srcref 1meg
csrcref  srcref 0 1u"""

STEADY = {"supply": "", "trim3": "", "trim2": "", "trim1": "", "trim0": ""}
RAMP_SECONDS = 10e-6
RAMPED = ("function", "startup_input")

# A supply interruption: the filter runs at its operating point, then the
# supply and the set trim pins fall to zero in 1 us, stay there for each time
# in turn, and ramp back in 10 us.
FALL_AT = 1e-6
FALL_SECONDS = 1e-6
RESTART_OFF = (2e-6, 5e-6, 10e-6, 20e-6)
RESTART_RECORD = 50e-6      # after the start of the second ramp


def ramped(level):
    return f"pwl(0 0 {RAMP_SECONDS:g} {{{level}}})"


def interruption(off):
    """Times and levels, as fractions of the full level, of a supply cut for off seconds."""
    down = FALL_AT + FALL_SECONDS
    return [(0.0, 1.0), (FALL_AT, 1.0), (down, 0.0), (down + off, 0.0), (down + off + RAMP_SECONDS, 1.0)]


def interrupted(level, off):
    return "pwl(" + " ".join(f"{time:g} {{{fraction:g}*{level}}}" for time, fraction in interruption(off)) + ")"


def deck(bench, header, netlist, root):
    """The deck text of a bench: models and leaf cells from signoff, the filter from spice/."""
    ramps = {"supply": ramped("vsup"), **{f"trim{bit}": ramped(f"b{bit}*vsup") for bit in range(4)}}
    if bench == "function":
        waves = ramps
        # each tone is cancelled by its own negative copy, so both stop together at a zero crossing
        source = "\n".join([
            "vtone    emf1 vcm dc 0 ac 1 sin(0 {a} 1meg 40u)",
            "vtoneoff emf2 emf1 sin(0 {m} 1meg 80u)",
            "vjam     emf3 emf2 sin(0 {a} 2meg 40u)",
            "vjamoff  emf emf3 sin(0 {m} 2meg 80u)"]).format(a=TONE_VOLTS, m=-TONE_VOLTS)
    elif bench.startswith("im3"):
        waves = STEADY
        source = "\n".join([
            f"vtone1   emf1 vcm dc 0 ac 1 sin(0 {TONE_VOLTS} 0.95meg)",
            f"vtone2   emf emf1 sin(0 {TONE_VOLTS} 1.05meg)"])
    elif bench == "blocker":
        waves = STEADY
        source = "\n".join([
            f"vtone    emf1 vcm dc 0 ac 1 sin(0 {TONE_VOLTS} 1meg)",
            f"vblock1  emf2 emf1 sin(0 {BLOCKER_VOLTS} {BLOCKERS_HZ[0]:g})",
            f"vblock2  emf emf2 sin(0 0 {BLOCKERS_HZ[1]:g})"])
    elif bench == "startup_input":
        # IN is AC-coupled, so the search does not mind the source's level;
        # each start-up sets it at one end of the input range
        waves = ramps
        source = "vemf     emf 0 dc 0 ac 1"
    elif bench == "restart":
        # each interruption alters these waves to its own time off
        off = RESTART_OFF[0]
        waves = {"supply": interrupted("vsup", off), **{f"trim{bit}": interrupted(f"b{bit}*vsup", off) for bit in range(4)}}
        source = "vemf     emf 0 dc 0 ac 1"
    else:
        waves = STEADY
        source = QUIET_SOURCE
    return "\n".join([
        f"* tonepass {bench} bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/spice/tonepass.spice"',
        FIXTURE.format(source=source, **waves),
        ".end", ""])


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

def code_bits(code):
    return [f"alterparam b{bit} = {(code >> bit) & 1}" for bit in range(4)]


def code_levels(code, volts):
    return [f"alter vtrim{bit} dc = {((code >> bit) & 1) * volts:g}" for bit in range(4)]


class Trimmed:
    """A loaded filter whose trim code is chosen at 27 C and 1.8 V, then measured at its corner."""

    def __init__(self, session, folder, vdd, temp, ramped=False, sample=None):
        self.session, self.folder, self.vdd, self.temp = session, Path(folder), vdd, temp
        self.ramped = ramped
        self.sample = sample
        self.volts = vdd
        self.vth = None

    def witness(self, temp):
        values = self.session.values(["op", "print " + " ".join(WITNESS)])
        seen_temp, vth, supply = (values.get(name.lower()) for name in WITNESS)
        if seen_temp is None or vth is None or supply is None:
            raise MeasureError("the witnesses printed nothing")
        if not all(math.isfinite(value) for value in (seen_temp, vth, supply)):
            raise MeasureError(f"a witness is not finite: {seen_temp} C, {vth} V threshold, {supply} V supply")
        if abs(seen_temp - temp) > 0.01:
            raise MeasureError(f"the witness resistor reads {seen_temp:g} C where {temp:g} C was meant")
        if abs(supply - self.volts) > SUPPLY_TOLERANCE:
            raise MeasureError(f"the supply reads {supply:.6g} V where {self.volts:g} V was meant")
        # a reset that drew a new mismatch sample would move the witness threshold
        if self.vth is not None and abs(vth - self.vth.get(temp, vth)) > VTH_TOLERANCE:
            raise MeasureError(f"the witness threshold moved from {self.vth[temp]:.9g} to {vth:.9g} V: a new mismatch sample")
        self.vth = (self.vth or {}) | {temp: vth}
        return vth

    # A reset parses the whole deck again, which costs most of a run on the
    # full filter, so the search alters the sources' DC levels and the
    # temperature in place. Without temp the temperature stays as it was.
    def set_code(self, code, volts, temp=None):
        commands = code_levels(code, volts) + [f"alter vsupply dc = {volts:g}"]
        if temp is not None:
            commands.append(f"option temp = {temp:g}")
        self.session.send(commands)
        self.volts = volts

    # The ramps of the function bench take their levels from parameters, so
    # its measurement sets them and parses again, which restores the corner's
    # temperature.
    def reparse_at(self, code, volts):
        self.session.send(code_bits(code) + [f"alterparam vsup = {volts:g}", "reset"])
        self.volts = volts

    def response(self, name, points=100, sweep=None):
        path = self.folder / f"{name}.txt"
        self.session.send([f"ac {sweep or f'dec {points} 0.2meg 5meg'}", f"wrdata {path.name} v(out)"])
        data = measure.read_wrdata(path, 3)
        return data[:, 0], data[:, 1] + 1j * data[:, 2]

    def f0_at_trim(self, code):
        self.set_code(code, TRIM_VOLTS, TRIM_TEMP)
        self.witness(TRIM_TEMP)
        freq, response = self.response(f"search_code{code}")
        try:
            return measure.passband(freq, response).f0
        except MeasureError as error:
            raise MeasureError(f"code {code} at {TRIM_TEMP:g} C: {error}") from error

    def search(self):
        self.witness(self.temp)
        code, seen = measure.search_code(self.f0_at_trim, TARGET_HZ)
        if code != measure.nearest_code(seen, TARGET_HZ):
            raise MeasureError("the search and the nearest code disagree")
        return code, seen

    def span(self):
        self.witness(self.temp)
        return {code: self.f0_at_trim(code) for code in range(16)}

    def at_corner(self, code):
        if self.ramped:
            self.reparse_at(code, self.vdd)
        else:
            self.set_code(code, self.vdd, self.temp)
        self.witness(self.temp)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def stage_of(name):
    """The top-level instance that a noise generator sits in, or 'bench' for the fixture's own."""
    match = re.search(r"\bxdut\.(x[^.]+)", name)
    return match[1][1:] if match else "bench"


def noise_devices(summary):
    """The device-level names of ngspice's noise summary; every device also lists its generators."""
    names = [name for name in summary if name.startswith("onoise_total") and name != "onoise_total"]
    parents = [name for name in names if any(other.startswith(name + ".") or other.startswith(name + "_") for other in names)]
    return [name for name in parents if not any(name.startswith(other + ".") or name.startswith(other + "_")
                                                for other in parents if other != name)]


def noise_shares(filter_, summary, chunk=100):
    """Each stage's noise over 0.5 to 2 MHz, in V, from every device's own spectrum.

    ngspice's integrated summary gives nan for a generator whose density is exactly zero at
    some points (the body resistors of a device at zero current), so the spectra are
    integrated here instead.
    """
    devices = noise_devices(summary)
    if not devices:
        raise MeasureError("the noise summary names no device")
    shares = {}
    for start in range(0, len(devices), chunk):
        group = devices[start:start + chunk]
        path = filter_.folder / f"noise_devices{start // chunk}.txt"
        filter_.session.send([f"wrdata {path.name} " + " ".join(name.replace("onoise_total", "onoise", 1) for name in group)])
        data = measure.read_wrdata(path, 2 * len(group))
        for index, name in enumerate(group):
            value = measure.integrated_noise(data[:, 2 * index], data[:, 2 * index + 1])
            shares[stage_of(name)] = shares.get(stage_of(name), 0.0) + value ** 2
    return {stage: np.sqrt(power) for stage, power in shares.items()}


def run_ac(filter_, code):
    freq, response = filter_.response("ac", points=200)
    band = measure.passband(freq, response)
    noise_file = filter_.folder / "noise.txt"
    filter_.session.send(["noise v(out) vemf lin 301 0.5meg 2meg", "setplot previous",
                          f"wrdata {noise_file.name} onoise_spectrum"])
    data = measure.read_wrdata(noise_file, 2)
    midband = 10 ** (band.gain_db / 20)
    total = measure.integrated_noise(data[:, 0], data[:, 1])
    figures = {"f0_mhz": band.f0 / 1e6, "f_low_mhz": band.low / 1e6, "f_high_mhz": band.high / 1e6,
               "gain_db": band.gain_db, "ripple_db": band.ripple_db,
               "reject_500k_db": band.reject_500k_db, "reject_2m_db": band.reject_2m_db,
               "noise_uvrms": total / midband * 1e6}

    # supply to OUT with the source quiet
    filter_.session.send(["alter vemf ac = 0", "alter vsupply ac = 1"])
    freq, supply = filter_.response("supply", sweep="lin 151 0.5meg 2meg")
    filter_.session.send(["alter vsupply ac = 0", "alter vemf ac = 1"])
    figures["psrr_db"] = measure.supply_rejection_db(freq, supply, band.gain_db)

    # The source's DC level at both ends of the input range, on the nominal
    # run only: the mismatch samples share no row on it.
    if filter_.sample is None:
        for offset, end in zip(INPUT_OFFSETS, ("low", "high")):
            filter_.session.send([f"alter vemf dc = {offset:g}"])
            figures[f"input_{end}_gain_db"] = measure.passband(*filter_.response(f"input_{end}", points=200)).gain_db
        filter_.session.send(["alter vemf dc = 0"])
    return figures


def run_noise_shares(filter_, code):
    """The ac figures with each stage's share of the output noise, outside sign-off."""
    figures = run_ac(filter_, code)
    summary = filter_.session.values(["noise v(out) vemf lin 301 0.5meg 2meg 1", "print all", "setplot previous"])
    shares = noise_shares(filter_, summary)
    midband = 10 ** (figures["gain_db"] / 20)
    total = figures["noise_uvrms"] * midband / 1e6
    if abs(np.sqrt(sum(value ** 2 for value in shares.values())) - total) > 0.02 * total:
        raise MeasureError("the stage shares do not add up to the noise total")
    return figures | {f"noise_{stage}_uv": value / midband * 1e6 for stage, value in sorted(shares.items())}


def transient(filter_, name, step, stop, start, vectors):
    path = filter_.folder / f"{name}.txt"
    # the save list is dropped again, or a later op would hold only these vectors
    filter_.session.send([f"save {' '.join(vectors)}", f"tran {step} {stop} {start} {step}",
                          f"wrdata {path.name} {' '.join(vectors)}", "delete all"])
    data = measure.read_wrdata(path, 2 * len(vectors))
    return data[:, 0], [data[:, 2 * index + 1] for index in range(len(vectors))]


def run_im3(filter_, code, settle=40e-6, name="im3"):
    # a 20 us coherent record after the settling time
    stop = settle + 20e-6
    time, (out,) = transient(filter_, name, "4n", f"{stop:g}", f"{settle - 4e-6:g}", ["v(out)"])
    low = abs(measure.tone(time, out, 0.95e6, settle, stop))
    high = abs(measure.tone(time, out, 1.05e6, settle, stop))
    return {"im3_dbc": measure.im3_dbc(time, out, 0.95e6, 1.05e6, settle, stop),
            "tone_low_db": 20 * np.log10(low / TONE_VOLTS), "tone_high_db": 20 * np.log10(high / TONE_VOLTS)}


def run_blocker(filter_, code, settle=20e-6, record=8e-6):
    """Tone gain beside a 250 mVpp blocker, against the small-signal gain at the tone."""
    reference = filter_.session.values(["ac lin 1 1meg 1meg", "let tone_ac_db = db(v(out))", "print tone_ac_db"]).get("tone_ac_db")
    if reference is None or not math.isfinite(reference):
        raise MeasureError("the small-signal tone gain printed nothing")
    stop = settle + record
    time, (out,) = transient(filter_, "blocker", "4n", f"{stop:g}", f"{settle - 1e-6:g}", ["v(out)"])
    gain_db = 20 * np.log10(abs(measure.tone(time, out, 1e6, settle, stop)) / TONE_VOLTS)

    # the second blocker leaves a product at its distance from the tone, in band
    low, high = BLOCKERS_HZ
    filter_.session.send([f"alter @vblock1[sin] = [ 0 0 {low:g} ]", f"alter @vblock2[sin] = [ 0 {BLOCKER_VOLTS:g} {high:g} ]"])
    time, (out,) = transient(filter_, "blocker_product", "4n", f"{stop:g}", f"{settle - 1e-6:g}", ["v(out)"])
    tone = abs(measure.tone(time, out, 1e6, settle, stop))
    product = abs(measure.tone(time, out, high - 1e6, settle, stop))
    filter_.session.send([f"alter @vblock1[sin] = [ 0 {BLOCKER_VOLTS:g} {low:g} ]", f"alter @vblock2[sin] = [ 0 0 {high:g} ]"])
    return {"tone_ac_db": reference, "tone_blocked_db": gain_db, "blocker_shift_db": gain_db - reference,
            "tone_beside_product_db": 20 * np.log10(tone / TONE_VOLTS), "blocker_product_dbc": 20 * np.log10(product / tone)}


def run_im3_long(filter_, code):
    return run_im3(filter_, code, settle=80e-6)


def run_function(filter_, code):
    time, (out, vcm, vdd, current) = transient(
        filter_, "function", "10n", "110u", "0", ["v(out)", "v(vcm)", "v(vdd)", "i(vsupply)"])

    # quiet window from 30 us, once VCM and the ladder have settled
    vcm_settled = measure.settle_time(time, vcm, 0.0, 0.01, final=measure.average(time, vcm, 35e-6, 40e-6))
    if vcm_settled > 30e-6:
        raise MeasureError(f"VCM took {vcm_settled * 1e6:.1f} us to settle within 1 %, into the quiet window")
    power = measure.average(time, -vdd * current, 30e-6, 40e-6)
    quiet = measure.average(time, out, 30e-6, 40e-6)

    # burst from 40 to 80 us, ringdown 20 to 30 us after it
    gain = abs(measure.tone(time, out, 1e6, 60e-6, 80e-6)) / TONE_VOLTS
    jam = abs(measure.tone(time, out, 2e6, 60e-6, 80e-6)) / TONE_VOLTS

    # Each window is taken about its own mean, so a slow shift of the DC level
    # is printed apart as dc_shift_mv and not read as ringing.
    burst_level = measure.average(time, out, 60e-6, 80e-6)
    tail_level = measure.average(time, out, 100e-6, 110e-6)
    levels = np.where(time < 90e-6, burst_level, tail_level)
    return {"tone_gain_db": 20 * np.log10(gain), "jam_gain_db": 20 * np.log10(jam),
            "ringdown_db": measure.ringdown_db(time, out, levels, (60e-6, 80e-6), (100e-6, 110e-6)),
            "dc_shift_mv": (tail_level - quiet) * 1e3, "power_mw": power * 1e3,
            "vcm_settle_us": vcm_settled * 1e6, "out_dc_v": quiet}


# bias_trim's input and its eleven outputs, each by the cascode that carries it
TREE_OUTPUTS = ("vcm", "gin", "gs", "gl", "l1z", "l1x", "l2z", "l2x", "l3z", "l3x", "buf")
BIAS_CURRENTS = {"iref": "@m.xdut.xtrim.xmd0c.msky130_fd_pr__nfet_01v8_lvt[id]"} | {
    f"ib_{output}": f"@m.xdut.xtrim.xmt{output}c.msky130_fd_pr__pfet_01v8_lvt[id]" for output in TREE_OUTPUTS}
STARTUP_SIGNALS = {"vcm": "v(vcm)"} | BIAS_CURRENTS
STARTUP_SECONDS = 80e-6


def settled_at(time, signals, references, band=SETTLE_BAND, start=0.0):
    """Each signal's time from start until it stays within the band of its operating point, in s."""
    found = {}
    for name, signal in signals.items():
        reference = references[name]
        if not math.isfinite(reference) or reference == 0:
            raise MeasureError(f"{name} reads {reference:g} at the operating point")
        try:
            found[name] = measure.settle_time(time, signal, start, band, final=reference)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from error
    return found


def startup_references(filter_):
    """VCM and every bias current at the operating point of the corner and code."""
    vectors = list(STARTUP_SIGNALS.values())
    found = filter_.session.values(["op", "print " + " ".join(vectors)])
    missing = [name for name, vector in STARTUP_SIGNALS.items() if vector.lower() not in found]
    if missing:
        raise MeasureError(f"the operating point printed nothing for {', '.join(missing)}")
    return {name: found[vector.lower()] for name, vector in STARTUP_SIGNALS.items()}


def run_startup_input(filter_, code):
    """Start-up from the supply ramp with the source's DC level at each end of the input range.

    Every bias current and VCM are judged against their operating point at the corner, so
    a level that creeps back late counts until it is back inside the band.
    """
    vectors = list(STARTUP_SIGNALS.values())
    references = startup_references(filter_)

    figures = {"vcm_op_v": references["vcm"]}
    for offset, end in zip(INPUT_OFFSETS, ("low", "high")):
        level = references["vcm"] + offset
        filter_.session.send([f"alter vemf dc = {level:.6g}"])
        time, columns = transient(filter_, f"startup_{end}", "50n", f"{STARTUP_SECONDS:g}", "0", vectors)
        signals = dict(zip(STARTUP_SIGNALS, columns))
        settled = settled_at(time, signals, references)
        figures |= {f"source_{end}_v": level,
                    f"settle_{end}_vcm_us": settled["vcm"] * 1e6,
                    f"settle_{end}_currents_us": max(value for name, value in settled.items() if name != "vcm") * 1e6}
        figures[f"settle_{end}_us"] = max(settled.values()) * 1e6
    filter_.session.send(["alter vemf dc = 0"])
    figures["settle_us"] = max(figures["settle_low_us"], figures["settle_high_us"])
    return figures


# vcm_ref's start-up timer and its bypass line, printed beside each figure
TIMER = "v(xdut.vcm_timer)"
BYPASS = "v(xdut.vcm_bypass)"
# each interrupted source and the node that it drives
DRIVEN = {"vsupply": "v(vdd)", "vtrim3": "v(pin3)", "vtrim2": "v(pin2)", "vtrim1": "v(pin1)", "vtrim0": "v(pin0)"}


def driven_levels(code, volts):
    return {"vsupply": volts} | {f"vtrim{bit}": ((code >> bit) & 1) * volts for bit in range(4)}


def interruption_waves(code, volts, off):
    """The alter commands that cut the supply and the set trim pins for off seconds."""
    levels = driven_levels(code, volts)
    commands = []
    for source in DRIVEN:
        points = " ".join(f"{time:g} {fraction * levels[source]:g}" for time, fraction in interruption(off))
        commands.append(f"alter @{source}[pwl] = [ {points} ]")
    return commands


def run_restart(filter_, code):
    """Start-up after the supply was cut from the operating point, for each time off in turn.

    The source holds VCM's operating level through 10 kOhm. Each figure counts from the
    start of the second ramp until VCM and every bias current stay within 1 % of their
    operating point, and the run must hold that operating point until the fall.
    """
    signals_of = list(STARTUP_SIGNALS.values())
    references = startup_references(filter_)
    figures = {"vcm_op_v": references["vcm"]}
    filter_.session.send([f"alter vemf dc = {references['vcm']:.6g}"])
    levels = driven_levels(code, filter_.vdd)
    for off in RESTART_OFF:
        tag = f"off{off * 1e6:g}"
        ramp = FALL_AT + FALL_SECONDS + off
        filter_.session.send(interruption_waves(code, filter_.vdd, off))
        time, columns = transient(filter_, f"restart_{tag}", "50n", f"{ramp + RESTART_RECORD:g}", "0",
                                  signals_of + [TIMER, BYPASS] + list(DRIVEN.values()))
        signals = dict(zip(STARTUP_SIGNALS, columns))
        timer, bypass, *driven = columns[len(signals_of):]

        # the altered waves must be the ones that ran
        points = interruption(off)
        shape = np.interp(time, [point for point, _ in points], [level for _, level in points])
        for (source, node), wave in zip(DRIVEN.items(), driven):
            if np.max(np.abs(wave - levels[source] * shape)) > SUPPLY_TOLERANCE:
                raise MeasureError(f"{tag}: {node} does not follow the interruption that was meant")

        before = time <= FALL_AT
        for name, signal in signals.items():
            if np.any(np.abs(signal[before] - references[name]) > SETTLE_BAND * abs(references[name])):
                raise MeasureError(f"{tag}: {name} is not at its operating point before the fall")
        settled = settled_at(time, signals, references, start=ramp)
        high = (time[:-1] >= ramp) & (bypass[:-1] > filter_.vdd / 2)
        figures |= {f"settle_{tag}_us": max(settled.values()) * 1e6,
                    f"settle_{tag}_vcm_us": settled["vcm"] * 1e6,
                    f"settle_{tag}_currents_us": max(value for name, value in settled.items() if name != "vcm") * 1e6,
                    f"timer_{tag}_v": float(np.interp(ramp, time, timer)),
                    f"bypass_{tag}_us": float(np.sum(np.diff(time)[high])) * 1e6}
    filter_.session.send(["alter vemf dc = 0"])
    figures["settle_us"] = max(figures[f"settle_off{off * 1e6:g}_us"] for off in RESTART_OFF)
    return figures


BENCHES = {"ac": run_ac, "noise_shares": run_noise_shares, "im3": run_im3, "im3_long": run_im3_long,
           "function": run_function, "blocker": run_blocker, "startup_input": run_startup_input,
           "restart": run_restart}


def trimmed_bench(filter_, bench):
    code, seen = filter_.search()
    filter_.at_corner(code)
    figures = BENCHES[bench](filter_, code)

    # The search can fall either way between two codes of nearly equal
    # residual, so IM3 is also taken at the code on the target's far side.
    neighbour = measure.neighbour_code(code, seen[code], TARGET_HZ)
    if bench == "im3" and neighbour is not None:
        filter_.at_corner(neighbour)
        figures |= {"neighbour_code": neighbour, "im3_neighbour_dbc": run_im3(filter_, neighbour, name="im3_neighbour")["im3_dbc"]}
    lines = [f"search_code{searched}_mhz = {f0 / 1e6:.6g}" for searched, f0 in sorted(seen.items())]
    lines += [f"trim_code = {code}",
              f"trim_residual_pct = {measure.trim_residual_pct(seen[code], TARGET_HZ):.4g}"]
    return lines + [f"{name} = {value:.6g}" for name, value in figures.items()]


# Every code at 27 C and 1.8 V on the run's own process, passives and sample,
# with no measurement at the corner's temperature or supply.
def span_bench(filter_):
    seen = filter_.span()
    figures = measure.trim_span(seen)
    lines = [f"code{code}_mhz = {f0 / 1e6:.6g}" for code, f0 in sorted(seen.items())]
    return lines + [f"span_ratio = {figures['span_ratio']:.5g}", f"step_max_pct = {figures['step_max_pct']:.4g}"]


# The code chosen at 27 C and 1.8 V, held while the supply and then the
# temperature move over their ranges on the run's own process and passives.
DRIFT_SUPPLY = (1.62, 1.8, 1.98)
DRIFT_TEMPS = (-40.0, 27.0, 105.0)


def drift_bench(filter_):
    code, seen = filter_.search()
    supply, temps = {}, {}
    for volts in DRIFT_SUPPLY:
        filter_.set_code(code, volts, TRIM_TEMP)
        filter_.witness(TRIM_TEMP)
        supply[volts] = measure.passband(*filter_.response(f"drift_{volts:g}v")).f0
    for temp in DRIFT_TEMPS:
        filter_.set_code(code, TRIM_VOLTS, temp)
        filter_.witness(temp)
        temps[temp] = measure.passband(*filter_.response(f"drift_{temp:g}c")).f0
    lines = [f"trim_code = {code}"]
    lines += [f"f0_{volts:.2f}_mhz".replace(".", "v") + f" = {f0 / 1e6:.6g}" for volts, f0 in supply.items()]
    lines += [f"f0_{temp:+.0f}c_mhz".replace("+", "").replace("-", "m") + f" = {f0 / 1e6:.6g}" for temp, f0 in temps.items()]
    lines += [f"drift_supply_pct = {measure.spread_pct(supply, TRIM_VOLTS):.4g}",
              f"drift_temp_pct = {measure.spread_pct(temps, TRIM_TEMP):.4g}"]
    return lines


def signoff_environment():
    """Run folder, header, netlist, supply and temperature that signoff gives a command bench."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return folder, header, netlist, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])


def run_under_signoff(name, work, bench="ac"):
    """Load the filter deck of a bench and print what work(filter_, header, netlist, vdd) returns.

    The exit code is 2 outside signoff and 1 when a simulation or a measurement fails.
    """
    try:
        folder, header, netlist, vdd, temp = signoff_environment()
    except (KeyError, ValueError) as error:
        print(f"error: {name} runs under signoff, which sets {error}", file=sys.stderr)
        return 2
    path = folder / f"{name}.sp"
    path.write_text(deck(bench, header, netlist, ROOT))
    try:
        with Session(path, folder / f"{name}.log") as session:
            sample = os.environ.get("SIGNOFF_SEED") or None
            lines = work(Trimmed(session, folder, vdd, temp, ramped=bench in RAMPED, sample=sample), header, netlist, vdd)
    except MeasureError as error:
        print(f"error: {name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv):
    modes = [*BENCHES, "span", "drift"]
    if len(argv) != 2 or argv[1] not in modes:
        print(f"usage: python3 -m tonepass.filterbench {'|'.join(modes)}", file=sys.stderr)
        return 2
    bench = argv[1]

    def work(filter_, header, netlist, vdd):
        if bench == "span":
            return span_bench(filter_)
        if bench == "drift":
            return drift_bench(filter_)
        return trimmed_bench(filter_, bench)

    return run_under_signoff(bench, work, bench)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

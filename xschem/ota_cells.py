#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ota_cells.py
# Writes the ota_diso and ota_sido schematics
# ----------------------------------------------------------------------------

"""Write ota_diso and ota_sido as xschem text from repeated unit devices.

Every device is a row of nf=1 copies of its cell's unit finger, one NMOS
width and one PMOS width a cell, so the drawn core can interdigitate pairs,
tails and diodes.  Run from the project root after changing a size or count:

    python3 xschem/ota_cells.py
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from bias_cells import Sheet, banner  # noqa: E402

NLVT = "nfet_01v8_lvt"
NFET = "nfet_01v8"
PLVT = "pfet_01v8_lvt"
GENERATOR = "xschem/ota_cells.py"

# ----------------------------------------------------------------------------
# Size tables
# ----------------------------------------------------------------------------

# Widths and lengths in um, counts in copies of the unit finger.  The tails,
# the bias diode and the sink share one unit, so their ratios are counts.
# Tail B carries one unit more than pair B needs, because MCB returns one
# unit of current into pair B's source.
DISO = {
    "n_w": 2.5, "p_w": 2,
    "pair_l": 1, "tail_l": 2, "cascode_l": 0.5, "reference_l": 4,
    "mirror_l": 1, "pcascode_l": 0.5, "triode_l": 12,
    "pair_a": 2, "pair_b": 12,
    "diode": 6, "tail_a": 48, "tail_b": 4, "sink": 1, "reference": 4,
    "cascode": 4, "mirror": 2, "pcascode": 26, "replica": 2,
}

# Both halves share one tail A and one tail B, since their pairs see the same
# two gate voltages.
SIDO = {
    "n_w": 0.75, "p_w": 2,
    "pair_l": 1, "tail_l": 2, "cascode_l": 0.5, "reference_l": 4,
    "mirror_l": 1, "pcascode_l": 0.5, "triode_l": 11,
    "pair_a": 2, "pair_b": 12,
    "diode": 6, "tail_a": 48, "tail_b": 6, "sink": 1, "reference": 2,
    "cascode": 4, "mirror": 1, "pcascode": 13, "replica": 1,
}

# Notes beside each device, from the operating point at tt (ota_diso at
# 100 uS, ota_sido at 33 uS)
DISO_NOTES = {
    "MD": "bias diode, 0.31 uA a unit, gm/ID 22",
    "MTA": "tail A, 8 x MD, 14.7 uA, VDS 0.36",
    "MTB": "tail B, 3 units for pair B and 1 for MCB",
    "MN": "sink, 0.35 uA into the vcp replica",
    "MPT": "drop sets mirror VSD 0.33 V, VDSAT 0.26",
    "MPB": "copies cascode VSG 0.40 to 0.43",
    "MPU": "copy of MPT, 0.35 uA into MCB",
    "MCB1": "series stack, pair B VDS 0.16 V, 0.13 at slow",
    "MA1": "pair A, gm/ID 15.5, 7.4 uA a side",
    "MA2": "pair A",
    "MB1": "pair B, weak inversion, gm/ID 27",
    "MB2": "pair B, cancels pair A third order",
    "MCL": "gm/ID 21, VDS 0.39",
    "MCR": "VDS 0.30 with out at VCM",
    "MPL": "gm/ID 6.5, VSD 0.33, VDSAT 0.26",
    "MPR": "L = 1 keeps the phase near 5 mrad at 1 MHz",
    "MQL": "weak inversion, VDSAT 0.07, VSD 0.38",
    "MQR": "0.3 uA a unit",
}

SIDO_NOTES = {
    "MD": "bias diode, 0.28 uA a unit, gm/ID 18",
    "MTA": "tail A, 8 x MD, 12.8 uA",
    "MTB": "tail B, 5 units for pair B and 1 for MCB",
    "MN": "sink, 0.31 uA into the vcp replica",
    "MPT": "drop sets mirror VSD 0.31 V, VDSAT 0.25",
    "MPB": "copies cascode VSG 0.42",
    "MPU": "copy of MPT, 0.31 uA into MCB",
    "MCB1": "series stack, pair B VDS 0.18 V, 0.14 at slow",
}
for half_name in ("P", "N"):
    SIDO_NOTES.update({
        "MA1" + half_name: "pair A, gm/ID 13, 3.2 uA a side",
        "MA2" + half_name: "pair A",
        "MB1" + half_name: "pair B, weak inversion, gm/ID 26",
        "MB2" + half_name: "pair B, cancels pair A third order",
        "MCL" + half_name: "gm/ID 19, VDS 0.42",
        "MCR" + half_name: "VDS 0.32 with the output at VCM",
        "MPL" + half_name: "gm/ID 6.7, VSD 0.31, VDSAT 0.25",
        "MPR" + half_name: "L = 1 keeps the phase near 4 mrad at 1 MHz",
        "MQL" + half_name: "weak inversion, VDSAT 0.07, VSD 0.39",
        "MQR" + half_name: "0.27 uA a unit",
    })

# ----------------------------------------------------------------------------
# Device lists
# ----------------------------------------------------------------------------

# Each entry: name, model, W, L, copies, drain, gate, source.  Copies are in
# parallel except for the cascode reference, whose units are in series.


def half(size, suffix, inp, inn, out):
    """One linearised pair with its NMOS cascodes and PMOS mirror.

    Pair A (few units, large tail) and pair B (many units, small tail)
    cross-couple into nl and nr; inp drives the side whose current reaches out.
    """
    n, p = size["n_w"], size["p_w"]
    s = suffix.lower()
    nl, nr, dl, pl, pr = ("nl" + s, "nr" + s, "dl" + s, "pl" + s, "pr" + s)
    return [
        ("MA1" + suffix, NLVT, n, size["pair_l"], size["pair_a"], nl, inp, "sa"),
        ("MA2" + suffix, NLVT, n, size["pair_l"], size["pair_a"], nr, inn, "sa"),
        ("MB1" + suffix, NLVT, n, size["pair_l"], size["pair_b"], nr, inp, "sb"),
        ("MB2" + suffix, NLVT, n, size["pair_l"], size["pair_b"], nl, inn, "sb"),
        ("MCL" + suffix, NLVT, n, size["cascode_l"], size["cascode"], dl, "vcn", nl),
        ("MCR" + suffix, NLVT, n, size["cascode_l"], size["cascode"], out, "vcn", nr),
        ("MPL" + suffix, PLVT, p, size["mirror_l"], size["mirror"], pl, dl, "vdd"),
        ("MPR" + suffix, PLVT, p, size["mirror_l"], size["mirror"], pr, dl, "vdd"),
        ("MQL" + suffix, PLVT, p, size["pcascode_l"], size["pcascode"], dl, "vcp", pl),
        ("MQR" + suffix, PLVT, p, size["pcascode_l"], size["pcascode"], out, "vcp", pr),
    ]


def bias(size):
    """Bias diode, tails and the two cascode references.

    MPT and MPB carry the sink current, so vcp sits one cascode VSG plus
    the mirror's drop below vdd.  MPU repeats MPT into the series stack MCB,
    which stands on pair B's source, so the NMOS cascodes hold pair B's VDS
    whatever the input common mode.  MCB is nfet_01v8: its threshold step
    over the lvt cascodes keeps that VDS within 0.13 to 0.21 V over corners.
    """
    n, p = size["n_w"], size["p_w"]
    devices = [
        ("MD", NLVT, n, size["tail_l"], size["diode"], "ibias", "ibias", "vss"),
        ("MTA", NLVT, n, size["tail_l"], size["tail_a"], "sa", "ibias", "vss"),
        ("MTB", NLVT, n, size["tail_l"], size["tail_b"], "sb", "ibias", "vss"),
        ("MN", NLVT, n, size["tail_l"], size["sink"], "vcp", "ibias", "vss"),
        ("MPT", PLVT, p, size["triode_l"], 1, "vx", "vcp", "vdd"),
        ("MPB", PLVT, p, size["pcascode_l"], size["replica"], "vcp", "vcp", "vx"),
    ]
    devices.append(("MPU", PLVT, p, size["triode_l"], 1, "vcn", "vcp", "vdd"))
    count = size["reference"]
    for index in range(count):
        drain = "vcn" if index == 0 else f"vr{index}"
        source = "sb" if index == count - 1 else f"vr{index + 1}"
        name = f"MCB{index + 1}" if count > 1 else "MCB"
        devices.append((name, NFET, n, size["reference_l"], 1, drain, "vcn", source))
    return devices


def diso_devices(size=DISO):
    return bias(size) + half(size, "", "inp", "inn", "out")


def sido_devices(size=SIDO):
    # half P gives outp = +gm (in - ref), half N outn = -gm (in - ref)
    return (bias(size)
            + half(size, "P", "in", "ref", "outp")
            + half(size, "N", "ref", "in", "outn"))


# ----------------------------------------------------------------------------
# Sheets
# ----------------------------------------------------------------------------


def draw(sheet, devices, notes):
    sheet.lines[1] = sheet.lines[1].replace("xschem/bias_cells.py", GENERATOR)
    for row, (name, model, w, l, count, d, g, s) in enumerate(devices):
        sheet.row(name, count, model, 0, row * 200, w, l, d, g, s, note=notes.get(name, ""))


def ota_diso(size=DISO):
    sheet = Sheet("ota_diso", banner("ota_diso.sch", "Linearised differential-input, single-output OTA"))
    draw(sheet, diso_devices(size), DISO_NOTES)
    for net, direction in [("inp", "in"), ("inn", "in"), ("out", "out"), ("ibias", "in"),
                           ("vdd", "inout"), ("vss", "inout")]:
        sheet.port(net, direction)
    return sheet


def ota_sido(size=SIDO):
    sheet = Sheet("ota_sido", banner("ota_sido.sch", "Linearised single-input, differential-output OTA"))
    draw(sheet, sido_devices(size), SIDO_NOTES)
    for net, direction in [("in", "in"), ("ref", "in"), ("outp", "out"), ("outn", "out"),
                           ("ibias", "in"), ("vdd", "inout"), ("vss", "inout")]:
        sheet.port(net, direction)
    return sheet


def main():
    folder = os.path.dirname(os.path.abspath(__file__))
    cells = {"ota_diso": ota_diso, "ota_sido": ota_sido}
    for name in sys.argv[1:] or list(cells):
        cells[name]().write(folder)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias_cells.py
# Writes the bias, trim, VCM and buffer schematics
# ----------------------------------------------------------------------------

"""Write bias_core, bias_trim, vcm_ref and buffer as xschem text.

Every device terminal gets a lab_pin at its pin coordinate, so the sheets
carry no wires.  Run from the project root after changing a size or count:

    python3 xschem/bias_cells.py
"""

import os
import sys

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

FET_JUNCTIONS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" "
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" "
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
)

# Pin offsets from the instance origin at rotation 0
PINS = {
    "nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet": {"s": (20, -30), "d": (20, 30), "g": (-20, 0), "b": (20, 0)},
    "res": {"p": (0, -30), "m": (0, 30), "b": (-20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}

# ----------------------------------------------------------------------------
# Sheet
# ----------------------------------------------------------------------------


class Sheet:
    def __init__(self, name, title):
        self.name = name
        self.lines = []
        self.ports = []
        self.label = 0
        self.text(title, -400, -560, size=0.4)

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def pin(self, x, y, net, right):
        self.label += 1
        flip = 1 if right else 0
        self.lines.append(
            f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label} lab={net}}}"
        )

    def place(self, kind, symbol, x, y, attributes, nets, note):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for terminal, (dx, dy) in PINS[kind].items():
            self.pin(x + dx, y + dy, nets[terminal], right=dx >= 0)
        if note:
            self.text(note, x + 45, y - 22)

    def fet(self, name, model, x, y, w, l, nf, d, g, s, b=None, note=""):
        kind = "nfet" if model.startswith("n") else "pfet"
        if b is None:
            b = "vss" if kind == "nfet" else "vdd"
        attributes = (
            f"name={name} L={l} W={w} nf={nf} mult=1 {FET_JUNCTIONS} "
            f"model={model} spiceprefix=X"
        )
        self.place(kind, f"sky130_fd_pr/{model}.sym", x, y, attributes,
                   {"d": d, "g": g, "s": s, "b": b}, note)

    def row(self, name, count, model, x, y, w, l, d, g, s, note="", pitch=120):
        """Repeat one device so that every copy has the same geometry.

        The corner models shift a device by its total width, so a ratio made
        with nf drifts at ss and ff while a ratio of repeated copies holds.
        """
        for index in range(count):
            label = f"{name}_{index + 1}" if count > 1 else name
            self.fet(label, model, x + index * pitch, y, w, l, 1, d, g, s, note=note if index == 0 else "")

    def resistor(self, name, x, y, w, l, p, m, note=""):
        attributes = f"name={name} W={w} L={l} model=res_high_po spiceprefix=X mult=1"
        self.place("res", "sky130_fd_pr/res_high_po.sym", x, y, attributes,
                   {"p": p, "m": m, "b": "vss"}, note)

    def mim(self, name, x, y, w, l, top, bottom, note=""):
        attributes = f"name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X"
        self.place("mim", "sky130_fd_pr/cap_mim_m3_1.sym", x, y, attributes,
                   {"c0": top, "c1": bottom}, note)

    def wire_load(self, name, x, y, value, net, note="wire load estimate"):
        attributes = f"name={name} m=1 value={value} footprint=1206 device=\"ceramic capacitor\""
        self.place("capa", "devices/capa.sym", x, y, attributes,
                   {"p": net, "m": "vss"}, note)

    def port(self, net, direction):
        self.ports.append((net, direction))

    def write(self, folder):
        body = list(self.lines)
        symbol = {"in": "ipin", "out": "opin", "inout": "iopin"}
        for index, (net, direction) in enumerate(self.ports):
            self.label += 1
            body.append(
                f"C {{devices/{symbol[direction]}.sym}} -400 {-480 + 20 * index} 0 0 "
                f"{{name=p{self.label} lab={net}}}"
            )
        with open(os.path.join(folder, f"{self.name}.sch"), "w") as handle:
            handle.write(HEADER + "\n".join(body) + "\n")
        with open(os.path.join(folder, f"{self.name}.sym"), "w") as handle:
            handle.write(self.symbol())

    def symbol(self):
        left = [p for p in self.ports if p[1] == "in" or p[0] in ("vdd", "vss")]
        right = [p for p in self.ports if p not in left]
        rows = max(len(left), len(right))
        height = 20 * rows + 20
        top = -height // 2
        lines = [
            "v {xschem version=3.4.5 file_version=1.2}",
            "G {}",
            'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
            "V {}",
            "S {}",
            "E {}",
            f"L 4 -100 {top} 100 {top} {{}}",
            f"L 4 -100 {-top} 100 {-top} {{}}",
            f"L 4 -100 {top} -100 {-top} {{}}",
            f"L 4 100 {top} 100 {-top} {{}}",
            f"T {{@symname}} -60 {top - 30} 0 0 0.3 0.3 {{}}",
            f"T {{@name}} -60 {-top + 5} 0 0 0.2 0.2 {{}}",
        ]
        position = {}
        for index, port in enumerate(left):
            position[port] = (-120, top + 20 + 20 * index)
        for index, port in enumerate(right):
            position[port] = (120, top + 20 + 20 * index)
        for net, direction in self.ports:
            x, y = position[(net, direction)]
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={direction}}}")
        for net, direction in self.ports:
            x, y = position[(net, direction)]
            inner = -100 if x < 0 else 100
            lines.append(f"L 4 {x} {y} {inner} {y} {{}}")
            if x < 0:
                lines.append(f"T {{{net}}} -95 {y - 6} 0 0 0.15 0.15 {{}}")
            else:
                lines.append(f"T {{{net}}} 95 {y - 6} 0 1 0.15 0.15 {{}}")
        return "\n".join(lines) + "\n"


def banner(name, description):
    rule = "-" * 60
    return f"{rule}\n{name}\n{description}\n{rule}"


# ----------------------------------------------------------------------------
# bias_core
# ----------------------------------------------------------------------------


def bias_core():
    sheet = Sheet("bias_core", banner("bias_core.sch", "Constant-gm beta multiplier with start-up"))
    nlvt, plvt = "nfet_01v8_lvt", "pfet_01v8_lvt"

    # PMOS mirror
    sheet.fet("MP3", plvt, 0, -360, 4, 2, 2, "ps3", "pgate", "vdd", note="2 x 2/2, L = 2 for matching")
    sheet.fet("MP4", plvt, 360, -360, 4, 2, 2, "ps4", "pgate", "vdd", note="diode through its cascode")
    sheet.fet("MP5", plvt, 720, -360, 4, 2, 2, "ps5", "pgate", "vdd", note="output, 1:1")
    sheet.fet("MP3C", plvt, 0, -200, 4, 0.5, 2, "ncas", "pcas", "ps3", note="cascode, holds VSD of MP3")
    sheet.fet("MP4C", plvt, 360, -200, 4, 0.5, 2, "pgate", "pcas", "ps4", note="cascode")
    sheet.fet("MP5C", plvt, 720, -200, 4, 0.5, 2, "iout", "pcas", "ps5", note="cascode")

    # Cascode bias resistors
    sheet.resistor("RCN", 0, -40, 0.35, 60, "ncas", "ngate", note="about 60k, 0.14 V at tt")
    sheet.resistor("RCP", 360, -40, 0.35, 60, "pgate", "pcas", note="about 60k, 0.14 V at tt")

    # NMOS pair and resistor
    sheet.fet("MN1C", nlvt, 0, 120, 8, 0.5, 2, "ngate", "ncas", "nd1", note="cascode")
    sheet.fet("MN1", nlvt, 0, 280, 4, 1, 1, "nd1", "ngate", "vss", note="reference device, 4/1")
    sheet.fet("MN2C", nlvt, 360, 120, 32, 0.5, 8, "pcas", "ncas", "nd2", note="cascode, 4 x MN1C")
    sheet.row("MN2", 4, nlvt, 360, 280, 4, 1, "nd2", "ngate", "nr", note="K = 4, copies of MN1")
    sheet.resistor("R1", 360, 440, 1, 74, "nr", "vss", note="about 24k, sets gm = 1/R")

    # Start-up
    sheet.fet("MPS1", "pfet_01v8", 1080, -360, 0.42, 20, 1, "kick", "vss", "vdd", note="weak pull-up, under 1 uA")
    sheet.fet("MNS2", nlvt, 1080, 120, 4, 0.5, 1, "kick", "ngate", "vss", note="clears kick once running")
    sheet.fet("MNS3", "nfet_01v8", 1080, 280, 1, 0.5, 1, "pgate", "kick", "vss", note="pulls pgate low at zero current")

    # Wire loads
    sheet.wire_load("CW1", 1440, -200, "5f", "pgate")
    sheet.wire_load("CW2", 1440, 120, "5f", "ngate")
    sheet.wire_load("CW3", 1440, 440, "20f", "iout")

    sheet.port("iout", "out")
    sheet.port("vdd", "inout")
    sheet.port("vss", "inout")
    return sheet


# ----------------------------------------------------------------------------
# bias_trim
# ----------------------------------------------------------------------------

# Copies per switched stage (input, fixed output, switched output).  The
# ratios 15/14, 8/7, 17/13 and 12/7 stand for r, r^2, r^4 and r^8 with
# r = 1.07, about 4% of f0 a step at gm/ID near 12.
TRIM_STAGES = [
    (14, 14, 1),
    (7, 7, 1),
    (13, 13, 4),
    (7, 7, 5),
]
TREE_INPUT = 8          # copies in the last NMOS mirror, 1:1
TREE_REFERENCE = 32     # tree copies in the reference diode, 1/8 uA each

# Cascode bias resistors in um at W = 0.35, about 1k per um.  The drop must
# stay under the lvt threshold at ff and 105 C, where the current is largest,
# or the input cascode leaves saturation and the mirror ratio moves.
CASCODE_RESISTOR = [40, 40, 40, 40, 30, 30]

# Tree outputs in copies; one copy carries about 1/8 uA at code 8 and tt.
# Gs sits near 100 uS at 5 copies; the others keep the ladder's ratios to it
# (L1 and L3 gmz feed four OTA instances, gmx five).
TREE = [
    ("ib_gin", 7),
    ("ib_gs", 5),
    ("ib_gl", 5),
    ("ib_l1z", 20),
    ("ib_l1x", 14),
    ("ib_l2z", 10),
    ("ib_l2x", 2),
    ("ib_l3z", 20),
    ("ib_l3x", 14),
    ("ib_buf", 10),
]


def bias_trim():
    sheet = Sheet("bias_trim", banner("bias_trim.sch", "Geometric 4-bit trim and bias tree"))
    nlvt, plvt = "nfet_01v8_lvt", "pfet_01v8_lvt"
    unit_w, unit_l = 2, 4
    cascode_w, cascode_l = 8, 1
    tree_w, tree_l, tree_cascode_w = 4, 4, 16

    # Trim pin inverters
    for bit in range(4):
        x = bit * 400
        sheet.fet(f"MI{bit}P", "pfet_01v8", x, -400, 0.84, 0.15, 1, f"trim{bit}_b", f"trim{bit}", "vdd",
                  note="static levels")
        sheet.fet(f"MI{bit}N", "nfet_01v8", x, -240, 0.42, 0.15, 1, f"trim{bit}_b", f"trim{bit}", "vss")
        sheet.fet(f"MB{bit}P", "pfet_01v8", x + 200, -400, 0.84, 0.15, 1, f"trim{bit}_on", f"trim{bit}_b", "vdd")
        sheet.fet(f"MB{bit}N", "nfet_01v8", x + 200, -240, 0.42, 0.15, 1, f"trim{bit}_on", f"trim{bit}_b", "vss")

    # Switched mirror stages, NMOS and PMOS in turn, then the last NMOS mirror
    stages = TRIM_STAGES + [(TREE_INPUT, TREE_INPUT, 0)]
    y = 0
    for k, (n_in, n_out, n_extra) in enumerate(stages):
        cas = "iin" if k == 0 else f"cas{k}"
        gate, nxt = f"gate{k}", f"cas{k + 1}"
        resistor_l = CASCODE_RESISTOR[k]
        nmos = k % 2 == 0
        model = nlvt if nmos else plvt
        rail = "vss" if nmos else "vdd"
        sheet.text(f"Stage {k}", -300, y + 40, size=0.4)
        if nmos:
            sheet.resistor(f"RC{k}", 0, y + 60, 0.35, resistor_l, cas, gate, note="cascode bias")
        else:
            sheet.resistor(f"RC{k}", 0, y + 60, 0.35, resistor_l, gate, cas, note="cascode bias")
        sheet.fet(f"MD{k}C", model, 360, y + 60, n_in * cascode_w, cascode_l, n_in, gate, cas, f"mid{k}",
                  note="input cascode, W/L 16 x the copies")
        sheet.fet(f"MO{k}C", model, 720, y + 60, n_out * cascode_w, cascode_l, n_out, nxt, cas, f"out{k}",
                  note="output cascode")
        sheet.row(f"MD{k}", n_in, model, 0, y + 220, unit_w, unit_l, f"mid{k}", gate, rail,
                  note=f"input, {n_in} copies of 2/4")
        sheet.row(f"MO{k}", n_out, model, 0, y + 380, unit_w, unit_l, f"out{k}", gate, rail,
                  note=f"output, {n_out} copies")
        y += 540
        if n_extra == 0:
            continue

        # Switched copies, turned off at the gate
        switch = f"switch{k}"
        sheet.row(f"ME{k}", n_extra, model, 0, y, unit_w, unit_l, f"extra{k}", switch, rail,
                  note=f"switched, {n_extra} copies")
        sheet.fet(f"ME{k}C", model, 1080, y + 160, n_extra * cascode_w, cascode_l, n_extra, nxt, cas, f"extra{k}",
                  note="own cascode keeps the fixed copies at their density")
        sheet.fet(f"MS{k}N", nlvt, 0, y + 160, 0.42, 2, 1, gate, f"trim{k}_on", switch,
                  note="transmission gate, L = 2 for low leakage")
        sheet.fet(f"MS{k}P", plvt, 360, y + 160, 0.42, 2, 1, switch, f"trim{k}_b", gate)
        if nmos:
            sheet.fet(f"MS{k}O", "nfet_01v8", 720, y + 160, 0.42, 0.15, 1, switch, f"trim{k}_b", "vss",
                      note="off clamp")
        else:
            sheet.fet(f"MS{k}O", "pfet_01v8", 720, y + 160, 0.42, 0.15, 1, switch, f"trim{k}_on", "vdd",
                      note="off clamp")
        y += 340

    # Tree reference diode
    k = len(stages)
    cas, gate = f"cas{k}", f"gate{k}"
    sheet.text("Tree", -300, y + 40, size=0.4)
    sheet.resistor(f"RC{k}", 0, y + 60, 0.35, CASCODE_RESISTOR[k], gate, cas, note="cascode bias")
    sheet.fet(f"MD{k}C", plvt, 360, y + 60, TREE_REFERENCE * tree_cascode_w, cascode_l, TREE_REFERENCE, gate, cas,
              f"mid{k}", note="cascode")
    sheet.wire_load("CWGATE", 720, y + 60, "20f", gate)
    sheet.row(f"MD{k}", TREE_REFERENCE, plvt, 0, y + 220, tree_w, tree_l, f"mid{k}", gate, "vdd",
              note=f"reference, {TREE_REFERENCE} copies of 4/4")
    y += 380

    # Tree outputs
    for net, copies in TREE:
        name = net.split("_", 1)[1].upper()
        tail = f"tree_{name.lower()}"
        sheet.fet(f"MT{name}C", plvt, 0, y + 60, copies * tree_cascode_w, cascode_l, copies, net, cas, tail,
                  note=f"{net} cascode")
        sheet.wire_load(f"CW{name}", 0, y + 220, "20f", net)
        sheet.row(f"MT{name}", copies, plvt, 360, y + 60, tree_w, tree_l, tail, gate, "vdd",
                  note=f"{copies} copies")
        y += 360

    sheet.port("iin", "in")
    for bit in (3, 2, 1, 0):
        sheet.port(f"trim{bit}", "in")
    for net, _ in TREE:
        sheet.port(net, "out")
    sheet.port("vdd", "inout")
    sheet.port("vss", "inout")
    return sheet


# ----------------------------------------------------------------------------
# vcm_ref
# ----------------------------------------------------------------------------

DIVIDER_TOP = 9         # unit resistors from vdd to vcm
DIVIDER_BOTTOM = 11     # unit resistors from vcm to vss
DIVIDER_UNIT_L = 11.5   # um at W = 1, about 4.1k
DECOUPLING = 10         # MIM units of 50 x 50 um, 5 pF each


def vcm_ref():
    sheet = Sheet("vcm_ref", banner("vcm_ref.sch", "Resistive VCM reference at 0.55 VDD"))
    chain = ["vdd"] + [f"top{i}" for i in range(1, DIVIDER_TOP)] + ["vcm"]
    chain += [f"bottom{i}" for i in range(1, DIVIDER_BOTTOM)] + ["vss"]
    for index in range(len(chain) - 1):
        note = "equal units, 11 of 20 below vcm" if index == 0 else ""
        sheet.resistor(f"R{index + 1}", (index % 10) * 200, (index // 10) * 160, 1, DIVIDER_UNIT_L,
                       chain[index], chain[index + 1], note=note)
    for index in range(DECOUPLING):
        sheet.mim(f"C{index + 1}", index * 200, 480, 50, 50, "vcm", "vss",
                  note="50 pF in all" if index == 0 else "")

    sheet.port("vcm", "out")
    sheet.port("vdd", "inout")
    sheet.port("vss", "inout")
    return sheet


# ----------------------------------------------------------------------------
# buffer
# ----------------------------------------------------------------------------

BUFFER_BIAS = 1         # copies in the ibias diode
BUFFER_SINK = 27        # copies in the sink, 27 x ibias


def buffer():
    sheet = Sheet("buffer", banner("buffer.sch", "NMOS source follower output buffer"))
    nlvt = "nfet_01v8_lvt"
    sheet.fet("MF", nlvt, 0, -200, 40, 0.5, 8, "vdd", "in", "out", note="about 0.7 mS at 35 uA")
    sheet.row("MB", BUFFER_BIAS, nlvt, 0, 40, 4, 1, "ibias", "ibias", "vss", note="bias diode, copies of 4/1")
    sheet.row("MS", BUFFER_SINK, nlvt, 0, 200, 4, 1, "out", "sink", "vss", note="sink, 27 x ibias, about 34 uA")

    # The sink copies the bias noise 27 times straight into OUT, so its gate
    # is filtered, pole near 80 kHz.
    sheet.resistor("RF", 360, 40, 0.35, 200, "ibias", "sink", note="about 190k")
    sheet.mim("CF1", 720, 40, 50, 50, "sink", "vss", note="2 x 5 pF")
    sheet.mim("CF2", 1080, 40, 50, 50, "sink", "vss")
    sheet.wire_load("CW1", 360, -200, "10f", "out")

    sheet.port("in", "in")
    sheet.port("out", "out")
    sheet.port("ibias", "in")
    sheet.port("vdd", "inout")
    sheet.port("vss", "inout")
    return sheet


def main():
    folder = os.path.dirname(os.path.abspath(__file__))
    cells = {"bias_core": bias_core, "bias_trim": bias_trim, "vcm_ref": vcm_ref, "buffer": buffer}
    for name in sys.argv[1:] or list(cells):
        cells[name]().write(folder)


if __name__ == "__main__":
    main()

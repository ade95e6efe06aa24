# ----------------------------------------------------------------------------
# modelbench.py
# Block measurements, Verilog-A model and its agreement
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import filterbench, measure
from .measure import MeasureError
from .ngspice import ERRORS, Session

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice/tonepass.spice"
OSDI = ROOT / "build/model/tonepass.osdi"

# the signal nets of the top level that the model has as nodes
LADDER = ("in", "gin", "n1", "nm", "n3", "out")
BIAS_CELLS = ("bias_core", "bias_trim", "vcm_ref", "supply_reset")
STAGE_CELLS = ("ota_diso", "ind_ground", "ind_float", "buffer")
INDUCTORS = ("ind_ground", "ind_float")
BYPASS_PORT = 2            # vcm_ref's ports: vcm ibias bypass timer vdd vss

# block measurements: small-signal points, test current, third-order sweep
AC_POINTS = "ac dec 10 0.5meg 2meg"
TEST_AMPS = 1e-4
MIN_SIEMENS = 1e-12        # 1 TOhm, no resistor
SWEEP_VOLTS = 0.06
SWEEP_STEP = 0.005
SOURCE_OHMS = 10e3
LOAD_FARADS = 2e-12


# ----------------------------------------------------------------------------
# Stages of the top level
# ----------------------------------------------------------------------------

def top_lines(path=TOP):
    """The element lines of the tonepass subcircuit, continuations joined."""
    lines, inside = [], False
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "tonepass":
            inside = True
        elif words[0].lower().startswith(".ends") and inside:
            return lines
        elif inside and words[0].startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: a continuation opens the tonepass subcircuit")
            lines[-1] += " " + line.lstrip()[1:]
        elif inside:
            lines.append(" ".join(words))
    raise MeasureError(f"{path} holds no whole tonepass subcircuit")


def top_includes(path=TOP):
    """The files that the top level includes, so the block deck holds the same cells."""
    found = []
    for raw in Path(path).read_text().splitlines():
        words = raw.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".inc"):
            found.append((Path(path).parent / words[1].strip("'\"")).resolve())
    return found


class Stage:
    """One instance of the top level, its signal nets and VCM named apart from every other group's."""

    def __init__(self, line):
        words = line.split()
        self.name = words[0].lower()
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        self.params = [word for word in words[1:] if "=" in word]
        if self.name.startswith("x"):
            self.cell, self.nodes, self.value = nodes[-1], nodes[:-1], None
        elif self.name[0] in "cr" and len(nodes) == 3:
            self.cell, self.nodes, self.value = self.name[0], nodes[:2], nodes[2]
        else:
            raise MeasureError(f"the top-level line {line!r} is neither an instance nor a capacitor or resistor")
        self.passive = self.cell in ("c", "r") or self.cell.startswith(("sky130_fd_pr__cap", "sky130_fd_pr__res"))
        self.group = self.name

    def net(self, node):
        if node == "vss":
            return "0"
        if node == "vcm" and (self.cell == "vcm_ref" or (self.passive and not self.ladder)):
            return "vcm_level"
        if self.cell in BIAS_CELLS:
            return node
        return f"{self.group}_{node}" if node in LADDER + ("vcm",) else node

    @property
    def ladder(self):
        seen = []
        for node in self.nodes:
            if node in LADDER and node not in seen:
                seen.append(node)
        return seen

    @property
    def copies(self):
        """Parallel copies are instances of one cell on exactly the same nets and parameters."""
        return (self.cell, tuple(self.nodes), tuple(self.params))

    def text(self):
        nodes = [self.net(node) for node in self.nodes]
        if self.value is None:
            return " ".join([self.name, *nodes, self.cell, *self.params])
        return " ".join([self.name, *nodes, self.value, *self.params])


# Parallel copies of a stage share one group, so they are measured together
# on their own bias output and take one place in the model. Passives that
# share a signal net form one group, named after its first net, and a passive
# on VCM alone loads the reference.
def grouped(found):
    first = {}
    for stage in found:
        if not stage.passive and stage.cell not in BIAS_CELLS:
            stage.group = first.setdefault(stage.copies, stage).name
            if stage.group != stage.name and stage.cell in INDUCTORS:
                raise MeasureError(f"{stage.name} repeats {stage.group}, but an inductor's capacitor node "
                                   "takes one place in the model")

    owner = {}
    for stage in (stage for stage in found if stage.passive and stage.ladder):
        names = {owner[node] for node in stage.ladder if node in owner}
        name = min(names, key=list(owner.values()).index) if names else f"caps_{stage.ladder[0]}"
        for node, group in list(owner.items()):
            if group in names:
                owner[node] = name
        for node in stage.ladder:
            owner.setdefault(node, name)
    for stage in found:
        if stage.passive and stage.ladder:
            stage.group = owner[stage.ladder[0]]
    return found


# A switch that vcm_ref's bypass line drives is open once the reference has
# started, so neither the block deck nor the model holds it.
def startup_switches(found):
    bypass = {stage.nodes[BYPASS_PORT] for stage in found if stage.cell == "vcm_ref"}
    return [stage for stage in found if stage.cell.startswith("sky130_fd_pr__nfet")
            and len(stage.nodes) == 4 and stage.nodes[1] in bypass]


def stages(path=TOP):
    found = [Stage(line) for line in top_lines(path)]
    switches = startup_switches(found)
    found = [stage for stage in found if stage not in switches]
    unknown = [stage.name for stage in found
               if not stage.passive and stage.cell not in BIAS_CELLS + STAGE_CELLS]
    if unknown:
        raise MeasureError(f"the top level holds instances that the model has no place for: {', '.join(unknown)}")
    return grouped(found)


# ----------------------------------------------------------------------------
# Block deck
# ----------------------------------------------------------------------------

# A port is clamped to the ideal VCM by a source that can be excited, or fed
# a current where a clamp would hide what is measured (the buffer output, the
# reference). Each stage's own VCM is clamped too, but never excited, so its
# current shows the gate charge that the stage couples into VCM.
class Port:
    def __init__(self, group, node, net, kind="clamp"):
        self.group, self.node, self.net, self.kind = group, node, net, kind
        prefix = {"clamp": "vk_", "injected": "ik_", "reference": "vq_"}[kind]
        self.source = prefix + re.sub(r"[^a-z0-9]", "_", net)

    @property
    def injected(self):
        return self.kind == "injected"

    @property
    def excited(self):
        return self.kind != "reference"

    def line(self):
        if self.injected:
            return f"{self.source} 0 {self.net} dc 0 ac 0"
        if self.kind == "reference":
            return f"{self.source} {self.net} vcm dc 0"
        return f"{self.source} {self.net} vcm dc 0 ac 0"

    @property
    def vector(self):
        return f"v({self.net})" if self.injected else f"i({self.source})"

    # A test current moves its port by about as much as a clamp does. A unit
    # current would swing VCM by kilovolts, which reaches every other stage of
    # the round through vcm_ref's bias line and the tree.
    @property
    def drive(self):
        return TEST_AMPS if self.injected else 1.0


def ports_of(all_stages):
    """Every signal port of every group: signal nets, the inductors' capacitor nodes, the buffer output, VCM."""
    groups = {}

    def add(stage, node, net, kind="clamp"):
        ports = groups.setdefault(stage.group, [])
        if all(port.net != net for port in ports):
            ports.append(Port(stage.group, node, net, kind))

    for stage in all_stages:
        if stage.cell == "vcm_ref":
            groups["vcm"] = [Port("vcm", "vcm", "vcm_level", kind="injected")]
        if stage.cell in BIAS_CELLS or (stage.passive and not stage.ladder):
            continue
        for node in stage.ladder:
            if not (stage.cell == "buffer" and node == "out"):
                add(stage, node, stage.net(node))
        if stage.cell in INDUCTORS:
            add(stage, "z", f"{stage.name}.z")
        if stage.cell == "buffer":
            add(stage, "out", stage.net("out"), kind="injected")
        if "vcm" in stage.nodes:
            add(stage, "vcm", stage.net("vcm"), kind="reference")
    return groups


def block_deck(header, netlist, all_stages, groups, code, vdd):
    lines = [f"* tonepass model bench, block measurements at code {code}",
             f'.include "{header}"', f'.include "{netlist}"',
             *[f'.include "{path}"' for path in top_includes()], "",
             f"vsupply  vdd 0 dc {vdd:g}"]
    for bit in range(4):
        lines += [f"vtrim{bit}   pin{bit} 0 dc {((code >> bit) & 1) * vdd:g}", f"rtrim{bit}   pin{bit} trim{bit} 10k"]

    # an ideal VCM at the reference's level, so no stage's current returns through another
    lines.append("vvcm     vcm 0 dc 0.9")
    lines += [stage.text() for stage in all_stages]
    for ports in groups.values():
        lines += [port.line() for port in ports]

    # temperature witness, as in the filter benches
    lines += ["xwitness_r  witness_r 0 0 sky130_fd_pr__res_high_po w=1 l=10", "vwitness_r  witness_r 0 0.1"]
    return "\n".join(lines + [".end", ""])


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def complex_columns(data, count):
    if data.shape[1] != 3 * count:
        raise MeasureError(f"{data.shape[1]} columns where {3 * count} are expected")
    return data[:, 0], [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]


def admittances(session, folder, groups):
    """Y[group][(i, j)]: current drawn by the group from its port i per volt on port j, over frequency.

    A current into an injected port j gives, per ampere and in place of an admittance,
    the voltage at i (an impedance, or a voltage gain where i is injected and j is not).
    """
    excited_ports = {group: [port for port in ports if port.excited] for group, ports in groups.items()}
    rounds = max(len(ports) for ports in excited_ports.values())
    every = [port for ports in groups.values() for port in ports]
    matrices = {group: {} for group in groups}
    freq = None
    for excited in range(rounds):
        commands = [f"alter @{port.source}[acmag] = {port.drive if ports.index(port) == excited else 0:g}"
                    for ports in excited_ports.values() for port in ports]
        path = folder / f"blocks_round{excited}.txt"
        session.send(commands + [AC_POINTS, f"wrdata {path.name} " + " ".join(port.vector for port in every)])
        freq, columns = complex_columns(measure.read_wrdata(path, 3 * len(every)), len(every))
        values = dict(zip((port.net for port in every), columns))
        for group, ports in groups.items():
            if excited >= len(excited_ports[group]):
                continue
            drive = excited_ports[group][excited]
            for port in ports:
                value = values[port.net] if port.injected else -values[port.net]
                matrices[group][(port.node, drive.node)] = value / drive.drive
    return 2 * np.pi * freq, matrices


def cubic(session, folder, sweep, measured):
    """Coefficients 1 and 3 of the DC current through the measured sources against the sweep's volts."""
    path = folder / f"cubic_{sweep.source}.txt"
    session.send([f"dc {sweep.source} {-SWEEP_VOLTS:g} {SWEEP_VOLTS:g} {SWEEP_STEP:g}",
                  f"wrdata {path.name} " + " ".join(port.vector for port in measured)])
    data = measure.read_wrdata(path, 2 * len(measured))
    volts = data[:, 0]
    if volts.size < 11 or abs(volts[0] + SWEEP_VOLTS) > 1e-9 or abs(volts[-1] - SWEEP_VOLTS) > 1e-9:
        raise MeasureError(f"the sweep of {sweep.source} does not span +-{SWEEP_VOLTS:g} V")
    fits = []
    for index in range(len(measured)):
        current = data[:, 2 * index + 1] - np.interp(0.0, volts, data[:, 2 * index + 1])
        coefficients = np.polynomial.polynomial.polyfit(volts, current, 5)
        fits.append((coefficients[1], coefficients[3]))
    return fits


def conductance_and_capacitance(omega, admittance):
    return float(np.mean(admittance.real)), float(np.mean(admittance.imag / omega))


def transconductance(omega, admittance):
    """g and excess delay tau of g (1 - j omega tau), fitted over the points."""
    g = float(np.mean(admittance.real))
    if g == 0:
        raise MeasureError("a transconductance reads zero")
    tau = -float(np.sum(admittance.imag * omega) / (g * np.sum(omega ** 2)))
    return g, tau


def capacitor_node(omega, admittance):
    """gzo, cz and rz of a capacitor node, Y = gzo + omega^2 cz^2 rz + j omega cz."""
    basis = np.column_stack([np.ones_like(omega), omega ** 2])
    (conductance, loss), *_ = np.linalg.lstsq(basis, admittance.real, rcond=None)
    capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega ** 2))
    if capacitance <= 0:
        raise MeasureError(f"an inductor's capacitor node reads {capacitance:g} F")
    return float(conductance), capacitance, max(float(loss) / capacitance ** 2, 0.0)


def role(stage):
    """The model's name of a top-level stage, from its cell and signal nets."""
    ladder = tuple(stage.ladder)
    roles = {("ota_diso", ("gin", "n1")): "in", ("ota_diso", ("n1",)): "s", ("ota_diso", ("n3",)): "l",
             ("ind_ground", ("n1",)): "1", ("ind_float", ("n1", "nm")): "2", ("ind_ground", ("n3",)): "3",
             ("buffer", ("n3", "out")): "b"}
    if (stage.cell, ladder) not in roles:
        raise MeasureError(f"{stage.name} ({stage.cell} on {', '.join(ladder)}) has no place in the model")
    return roles[(stage.cell, ladder)]


# each stage's node capacitances in the model, by the top-level net and the model's node
CAPACITANCES = {"in": {"gin": ("cgin", "g"), "n1": ("coin", "1")},
                "s": {"n1": ("cs", "1")}, "l": {"n3": ("cl", "3")},
                "1": {"n1": ("cp1", "1"), "z": ("cz1", "z1")}, "3": {"n3": ("cp3", "3"), "z": ("cz3", "z3")},
                "2": {"n1": ("cp2", "1"), "nm": ("cn2", "m"), "z": ("cz2", "z2")}}

# the passives' capacitance to the supplies on each net, and the model's node
PASSIVES = {"in": ("ciin", "in"), "gin": ("cdiv", "g"), "n1": ("c1", "1"), "nm": ("cm", "m"), "n3": ("c3", "3")}

# the only passives between two nets that the model holds: Cin and C2
BRIDGES = {("in", "gin"), ("gin", "in"), ("nm", "n3"), ("n3", "nm")}


def parameters(session, folder, all_stages, groups, third_order=False):
    omega, matrices = admittances(session, folder, groups)
    found = {}
    roles = {}
    for stage in all_stages:
        if stage.cell in STAGE_CELLS:
            name = role(stage)
            if name in roles and roles[name].group != stage.group:
                raise MeasureError(f"{stage.name} and {roles[name].name} both take the model's place {name}")
            roles.setdefault(name, stage)
    missing = {"in", "s", "l", "1", "2", "3", "b"} - set(roles)
    if missing:
        raise MeasureError(f"the top level lacks the model's stages {', '.join(sorted(missing))}")

    def y(name, row, column):
        return matrices[roles[name].group][(row, column)]

    def port(name, node):
        return next(port for port in groups[roles[name].group] if port.node == node)

    # the third-order terms take a DC sweep each, so the agreement bench leaves them at zero
    def cubic_or_zero(sweep, measured):
        return cubic(session, folder, sweep, measured) if third_order else [(0.0, 0.0)] * len(measured)

    # Gin, every copy together, Gs, Gl
    found["gin"], found["tin"] = transconductance(omega, -y("in", "n1", "gin"))
    _, found["cgin"] = conductance_and_capacitance(omega, y("in", "gin", "gin"))
    found["goin"], found["coin"] = conductance_and_capacitance(omega, y("in", "n1", "n1"))
    (_, found["k3in"]), = cubic_or_zero(port("in", "gin"), [port("in", "n1")])
    for name in ("s", "l"):
        node = roles[name].ladder[0]
        found[f"g{name}"], found[f"c{name}"] = conductance_and_capacitance(omega, y(name, node, node))
        (_, k3), = cubic_or_zero(port(name, node), [port(name, node)])
        found[f"k3{name}"] = -k3

    # grounded inductors, ports p and z
    for index in ("1", "3"):
        node = roles[index].ladder[0]
        found[f"gz{index}"], found[f"tz{index}"] = transconductance(omega, -y(index, "z", node))
        found[f"gx{index}"], found[f"tx{index}"] = transconductance(omega, y(index, node, "z"))
        found[f"gp{index}"], found[f"cp{index}"] = conductance_and_capacitance(omega, y(index, node, node))
        found[f"gzo{index}"], found[f"cz{index}"], found[f"rz{index}"] = capacitor_node(omega, y(index, "z", "z"))
        (_, found[f"k3z{index}"]), = cubic_or_zero(port(index, node), [port(index, "z")])
        (_, k3), = cubic_or_zero(port(index, "z"), [port(index, node)])
        found[f"k3x{index}"] = -k3

    # floating inductor, ports p, n and z
    found["gz2"], found["tz2"] = transconductance(omega, (-y("2", "z", "n1") + y("2", "z", "nm")) / 2)
    found["gx2"], found["tx2"] = transconductance(omega, (y("2", "n1", "z") - y("2", "nm", "z")) / 2)
    _, found["cpn2"] = conductance_and_capacitance(omega, -y("2", "n1", "nm"))
    found["gp2"], found["cp2"] = conductance_and_capacitance(omega, y("2", "n1", "n1"))
    found["gn2"], found["cn2"] = conductance_and_capacitance(omega, y("2", "nm", "nm"))
    found["cp2"] -= found["cpn2"]
    found["cn2"] -= found["cpn2"]
    found["gzo2"], found["cz2"], found["rz2"] = capacitor_node(omega, y("2", "z", "z"))
    (_, found["k3z2"]), = cubic_or_zero(port("2", "n1"), [port("2", "z")])
    (_, into_p), (_, into_n) = cubic_or_zero(port("2", "z"), [port("2", "n1"), port("2", "nm")])
    found["k3x2"] = (into_n - into_p) / 2

    # gate capacitance to VCM, moved from each node's capacitance to the ground
    for key in ("cvin", "cvg", "cv1", "cvm", "cv3", "cvz1", "cvz2", "cvz3"):
        found[key] = 0.0
    for name, nodes in CAPACITANCES.items():
        for node, (key, model_node) in nodes.items():
            coupling = -float(np.mean(y(name, "vcm", node).imag / omega))
            found[key] -= coupling
            found[f"cv{model_node}"] += coupling

    # buffer: input clamped and a test current into OUT
    output = 1 / y("b", "out", "out")
    found["gb"], found["tb"] = transconductance(omega, y("b", "out", "n3") * output)
    found["gbo"] = float(np.mean(output.real)) - found["gb"]
    found["cbo"] = float(np.mean(output.imag / omega))
    _, found["cbi"] = conductance_and_capacitance(omega, y("b", "n3", "n3"))

    # reference output, a test current into VCM
    found["gvcm"], found["cvcm"] = conductance_and_capacitance(omega, 1 / matrices["vcm"][("vcm", "vcm")])

    # passives: the input network and the ladder capacitors
    for key, value in passives(omega, groups, matrices).items():
        found[key] = found[key] + value if key.startswith("cv") else value
    return found


def passives(omega, groups, matrices):
    """Cin, Cdiv, Rin and the ladder capacitors from the passive groups, which share no net."""
    caps = {key: value for group, matrix in matrices.items() if group.startswith("caps_")
            for key, value in matrix.items()}
    nets = [port.node for group, ports in groups.items() if group.startswith("caps_")
            for port in ports if port.excited]
    if sorted(nets) != sorted(PASSIVES):
        raise MeasureError(f"the passives sit on {', '.join(nets)}, where the model has them on {', '.join(PASSIVES)}")

    def capacitance(row, column):
        value = caps.get((row, column))
        return 0.0 if value is None else float(np.mean(value.imag / omega))

    for (row, column), value in caps.items():
        if row != column and "vcm" not in (row, column) and (row, column) not in BRIDGES:
            if np.max(np.abs(value)) > 1e-3 * np.max(np.abs(caps[(row, row)])):
                raise MeasureError(f"a passive couples {column} to {row}, where the model has no element")

    found = {"cin": -capacitance("gin", "in"), "c2": -capacitance("nm", "n3")}
    if found["cin"] <= 0 or found["c2"] <= 0:
        raise MeasureError(f"Cin reads {found['cin']:g} F and C2 {found['c2']:g} F")
    bridged = {"in": found["cin"], "gin": found["cin"], "nm": found["c2"], "n3": found["c2"], "n1": 0.0}
    for net, (key, model_node) in PASSIVES.items():
        coupling = -capacitance("vcm", net)
        found[key] = capacitance(net, net) - bridged[net] - coupling
        found[f"cv{model_node}"] = coupling

    # Rin is the only DC path from Gin's gates, to VCM
    into_vcm = caps.get(("vcm", "gin"))
    conductance = 0.0 if into_vcm is None else -float(np.mean(into_vcm.real))
    if conductance < MIN_SIEMENS:
        raise MeasureError("no resistor holds Gin's gates at VCM")
    found["rin"] = 1 / conductance
    return found


def inductances(found):
    return {f"l{index}_mh": found[f"cz{index}"] / (found[f"gx{index}"] * found[f"gz{index}"]) * 1e3
            for index in "123"}


WITNESS = ("v(vcm_level)", "v(vdd)", "@r.xwitness_r.rbody[temp]")


class Blocks:
    """The block deck at one trim code, parsed once and measured at any supply and temperature."""

    def __init__(self, header, netlist, code, vdd, folder):
        self.folder, self.code = Path(folder), code
        self.stages = stages()
        self.groups = ports_of(self.stages)
        path = self.folder / "blocks.sp"
        path.write_text(block_deck(header, netlist, self.stages, self.groups, code, vdd))
        self.session = Session(path, self.folder / "blocks.log")

        # The bias loop needs more than the default Newton iterations at each
        # point of a DC sweep. More at the operating point only delay the gmin
        # stepping that it needs anyway.
        self.session.send(["option itl2=400"])

    def measure(self, vdd, temp, code=None, third_order=False):
        """Every model parameter at the supply, temperature and trim code given, the deck's code by default."""
        code = self.code if code is None else code
        levels = [f"alter vtrim{bit} dc = {((code >> bit) & 1) * vdd:g}" for bit in range(4)]
        self.session.send([f"alter vsupply dc = {vdd:g}", *levels, f"option temp = {temp:g}"])
        values = self.session.values(["op", "print " + " ".join(WITNESS)])
        level, supply, seen_temp = (values.get(name) for name in WITNESS)
        if seen_temp is None or abs(seen_temp - temp) > 0.01:
            raise MeasureError(f"the block bench's witness resistor reads {seen_temp} C where {temp:g} C was meant")
        if supply is None or abs(supply - vdd) > 1e-3:
            raise MeasureError(f"the block bench's supply reads {supply} V where {vdd:g} V was meant")
        if level is None or not 0.3 < level < vdd - 0.3:
            raise MeasureError(f"vcm_ref reads {level} V in the block bench")
        self.session.send([f"alter vvcm dc = {level:.9g}"])
        found = parameters(self.session, self.folder, self.stages, self.groups, third_order)
        return found | {"vcm_v": level}

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def measure_blocks(header, netlist, code, vdd, temp, folder, third_order=False):
    """Every model parameter at one supply, temperature and trim code."""
    with Blocks(header, netlist, code, vdd, folder) as blocks:
        return blocks.measure(vdd, temp, third_order=third_order)


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

MODEL_KEYS = ["cin", "cdiv", "rin", "ciin", "gin", "tin", "k3in", "cgin", "goin", "coin",
              "gs", "k3s", "cs", "c1", "c2", "cm", "c3",
              *[f"{name}{index}" for index in "13" for name in
                ("gz", "tz", "k3z", "gx", "tx", "k3x", "cz", "rz", "gzo", "gp", "cp")],
              "gz2", "tz2", "k3z2", "gx2", "tx2", "k3x2", "cz2", "rz2", "gzo2", "gp2", "cp2", "gn2", "cn2", "cpn2",
              "gl", "k3l", "cl", "gb", "tb", "gbo", "cbo", "cbi",
              "gvcm", "cvcm", "cvin", "cvg", "cv1", "cvm", "cv3", "cvz1", "cvz2", "cvz3"]


def model_card(found, name="tonepass"):
    missing = [key for key in MODEL_KEYS if key not in found or not np.isfinite(found[key])]
    if missing:
        raise MeasureError(f"model parameters missing or not finite: {', '.join(missing)}")
    values = [f"+ {key} = {found[key]:.9g}" for key in MODEL_KEYS]
    return "\n".join([f".model {name} tonepass_model", *values])


# The source is referred to the supplies, as the ac bench's quiet source is,
# and not to the model's VCM.
def model_deck(found, analysis, vectors, data, source="vemf emf 0 dc 0 ac 1"):
    return "\n".join([
        "* tonepass model",
        model_card(found),
        source,
        f"rsource  emf in {SOURCE_OHMS:g}",
        f"cload    out 0 {LOAD_FARADS:g}",
        "nfilter  in out vcm tonepass",
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        analysis,
        f"wrdata {data} {vectors}",
        ".endc",
        ".end", ""])


def run_model(found, folder, name, analysis, vectors, columns, **keywords):
    """One batch run of the model; the wrdata record as an array."""
    if not OSDI.is_file():
        raise MeasureError(f"the compiled model {OSDI} is missing; run make model")
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    deck.write_text(model_deck(found, analysis, vectors, data.name, **keywords))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if ERRORS.search(line)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"model run {name}: {errors[0].strip() if errors else f'exit {result.returncode}'}")
    return measure.read_wrdata(data, columns)


def model_response(found, folder, name="model_ac"):
    data = run_model(found, folder, name, "ac dec 200 0.2meg 5meg", "v(out)", 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def agreement(filter_, header, netlist, vdd):
    code, seen = filter_.search()
    filter_.at_corner(code)
    freq, response = filter_.response("ac", points=200)
    transistors = measure.passband(freq, response)

    found = measure_blocks(header, netlist, code, vdd, filter_.temp, filter_.folder)
    (filter_.folder / "model_params.txt").write_text(
        "\n".join(f"{key} = {value:.9g}" for key, value in found.items()) + "\n")
    model = measure.passband(*model_response(found, filter_.folder))

    error_pct = 100 * (model.f0 / transistors.f0 - 1)
    lines = [f"trim_code = {code}",
             f"f0_error_pct = {abs(error_pct):.4g}",
             f"f0_signed_error_pct = {error_pct:.4g}",
             f"f0_mhz = {model.f0 / 1e6:.6g}",
             f"ripple_db = {model.ripple_db:.4g}",
             f"gain_db = {model.gain_db:.4g}",
             f"reject_500k_db = {model.reject_500k_db:.4g}",
             f"reject_2m_db = {model.reject_2m_db:.4g}",
             f"transistor_f0_mhz = {transistors.f0 / 1e6:.6g}",
             f"transistor_ripple_db = {transistors.ripple_db:.4g}",
             f"transistor_gain_db = {transistors.gain_db:.4g}"]
    lines += [f"{key} = {value:.5g}" for key, value in inductances(found).items()]
    return lines


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m tonepass.modelbench", file=sys.stderr)
        return 2
    return filterbench.run_under_signoff("model", agreement)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

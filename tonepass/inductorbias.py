# ----------------------------------------------------------------------------
# inductorbias.py
# Tree currents and VCM at each corner's code
# ----------------------------------------------------------------------------

import hashlib
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import filterbench
from .modelsweep import printed
from .measure import MeasureError
from .ngspice import Session

ROOT = filterbench.ROOT
TABLE = ROOT / "benches" / "inductor_bias.csv"
CONFIG = "signoff/extra/inductor_bias.toml"
CORNERS = ("tt", "slow", "fast", "ss_cold_high_supply", "ss_hot_low_supply")
SCHEMATICS = ("bias_core", "bias_trim", "vcm_ref")

# the three inductors' bias pins, in the table's order
OUTPUTS = ("l1z", "l1x", "l2z", "l2x", "l3z", "l3x")
COLUMNS = ("corner", "process", "vdd", "temp", "code", *(f"{output}_ua" for output in OUTPUTS), "vcm_v")

# The filter's VCM and vcm_ref's level in the bias deck must agree, or the
# bias deck is not at the filter's operating point.
VCM_TOLERANCE = 2e-3

# ----------------------------------------------------------------------------
# Bias deck
# ----------------------------------------------------------------------------

# Every tree output ends in the bias diodes that it feeds in the filter:
# units of 2.5/2 in ota_diso, 0.75/2 in ota_sido and 4/1 in the buffer.
# Output, unit width, length and units.
LOADS = {
    "gin": (2.5, 2, 12), "gs": (2.5, 2, 6),   "gl": (2.5, 2, 6),
    "l1z": (2.5, 2, 24), "l1x": (0.75, 2, 36),
    "l2z": (2.5, 2, 6),  "l2x": (0.75, 2, 6),
    "l3z": (2.5, 2, 24), "l3x": (0.75, 2, 36),
    "buf": (4, 1, 4),
}

BIAS_FIXTURE = """\
vsupply  vdd 0 dc {vdd}
vtrim3   pin3 0 dc 0
vtrim2   pin2 0 dc 0
vtrim1   pin1 0 dc 0
vtrim0   pin0 0 dc 0
rtrim3   pin3 trim3 10k
rtrim2   pin2 trim2 10k
rtrim1   pin1 trim1 10k
rtrim0   pin0 trim0 10k

xcore    iref vdd 0 bias_core
xtrim    iref trim3 trim2 trim1 trim0 ib_vcm ib_gin ib_gs ib_gl ib_l1z ib_l1x ib_l2z ib_l2x
+        ib_l3z ib_l3x ib_buf vdd 0 bias_trim
vs_vcm   ib_vcm feed 0
xvcm     vcm feed bypass timer vdd 0 vcm_ref
"""


def bias_deck(header, netlist, vdd):
    loads = []
    for output, (width, length, units) in LOADS.items():
        loads += [f"vs_{output}  ib_{output} b_{output} 0",
                  f"xload_{output}  b_{output} b_{output} 0 0 sky130_fd_pr__nfet_01v8_lvt "
                  f"w={width * units:g} l={length:g} nf={units}"]
    return "\n".join([
        "* bias tree and vcm_ref at one trim code",
        f'.include "{header}"',
        f'.include "{netlist}"',
        BIAS_FIXTURE.format(vdd=vdd),
        *loads,
        ".end", ""])


def bias_levels(folder, header, netlist, code, vdd):
    """Each inductor's bias current in uA and vcm_ref's level in V, at the code and the corner."""
    path = Path(folder) / "bias.sp"
    path.write_text(bias_deck(header, netlist, vdd))
    vectors = [f"i(vs_{output})" for output in OUTPUTS] + ["v(vcm)"]
    with Session(path, Path(folder) / "bias.log") as session:
        session.send(filterbench.code_levels(code, vdd))
        values = session.values(["op", "print " + " ".join(vectors)])
    missing = [vector for vector in vectors if vector not in values]
    if missing:
        raise MeasureError(f"the bias deck printed nothing for {', '.join(missing)}")
    levels = {f"{output}_ua": values[f"i(vs_{output})"] * 1e6 for output in OUTPUTS}
    for name, value in levels.items():
        if not 0.1 < value < 1000:
            raise MeasureError(f"{name} reads {value:g} uA in the bias deck")
    return levels | {"vcm_v": values["v(vcm)"]}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def corner_bench(filter_, header, netlist, vdd):
    """The filter's trim search, then the tree and vcm_ref at that code and the corner."""
    (filter_.folder / "schematics.txt").write_text(
        "".join(f"{name} {digest}\n" for name, digest in fingerprint().items()))
    code, seen = filter_.search()
    filter_.at_corner(code)
    filter_vcm = filter_.session.values(["print v(vcm)"]).get("v(vcm)")
    if filter_vcm is None:
        raise MeasureError("the filter's VCM printed nothing")
    levels = bias_levels(filter_.folder, header, netlist, code, vdd)
    if abs(levels["vcm_v"] - filter_vcm) > VCM_TOLERANCE:
        raise MeasureError(f"vcm_ref reads {levels['vcm_v']:.4f} V in the bias deck and "
                           f"{filter_vcm:.4f} V in the filter")
    lines = [f"search_code{searched}_mhz = {f0 / 1e6:.6g}" for searched, f0 in sorted(seen.items())]
    lines += [f"trim_code = {code}", f"filter_vcm_v = {filter_vcm:.6g}"]
    return lines + [f"{name} = {value:.6g}" for name, value in levels.items()]


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    code: int
    currents: dict     # uA by tree output
    vcm: float


def fingerprint(root=ROOT):
    """Short hashes of the bias schematics, which set the currents at a code, and the trim target,
    which chooses the code."""
    found = {name: hashlib.sha256((Path(root) / "xschem" / f"{name}.sch").read_bytes()).hexdigest()[:12]
             for name in SCHEMATICS}
    return found | {"target_hz": f"{filterbench.TARGET_HZ:.0f}"}


def corner_of(run, name, corners):
    """The table row of one corner from the run folder of signoff sim."""
    log = Path(run) / "spec" / "inductor_bias" / name / "command.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing; the run did not reach {name}")
    # another change to the bias schematics during the run would leave the table stale
    hashes = dict(line.split() for line in (Path(log).parent / "schematics.txt").read_text().splitlines())
    if hashes != fingerprint():
        raise MeasureError(f"the bias schematics changed after the run of {name} began")
    values = printed(log)
    needed = ["trim_code", "vcm_v", *(f"{output}_ua" for output in OUTPUTS)]
    missing = [key for key in needed if key not in values]
    if missing:
        raise MeasureError(f"{log} prints no {', '.join(missing)}")
    process, vdd, temp = corners[name]
    return Corner(name, process, vdd, temp, int(values["trim_code"]),
                  {output: values[f"{output}_ua"] for output in OUTPUTS}, values["vcm_v"])


def locked_corners(path=ROOT / "signoff" / "tonepass.limits.toml"):
    found = {}
    for corner in tomllib.loads(Path(path).read_text()).get("corner", []):
        found[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]))
    return found


def table_text(rows, hashes, run):
    lines = ["# " + "-" * 76,
             "# inductor_bias.csv",
             "# Tree currents and VCM at each corner's trim code",
             "# " + "-" * 76,
             "#",
             "# Generated by make inductor-bias, which runs",
             "#",
             f"#   signoff sim {CONFIG} inductor_bias",
             f"#       --corner {','.join(row.name for row in rows)}",
             f"#       --samples 0 --out {run}",
             "#   python3 -m tonepass.inductorbias table " + str(run),
             "#",
             "# Do not edit it by hand. The code is the filter's trim search at 27 C and",
             "# 1.8 V on the corner's process and passives, with the bias cells and OTAs",
             "# on their schematics and the inductors extracted. The currents are",
             "# bias_trim's outputs and the VCM is vcm_ref's level, both at that code and",
             "# the corner. Regenerate the table after any change to the bias cells or to",
             "# anything that moves f0.",
             "#",
             "# bias schematics: " + ", ".join(f"{name} {digest}" for name, digest in hashes.items()),
             "#"]
    cells = [list(COLUMNS)]
    for row in rows:
        cells.append([row.name, row.process, f"{row.vdd:g}", f"{row.temp:g}", str(row.code),
                      *(f"{row.currents[output]:.4f}" for output in OUTPUTS), f"{row.vcm:.5f}"])
    widths = [max(len(cell[index]) for cell in cells) for index in range(len(COLUMNS))]
    for cell in cells:
        lines.append(", ".join(value.ljust(width) for value, width in zip(cell, widths)).rstrip())
    return "\n".join(lines) + "\n"


def write_table(run, path=TABLE, names=CORNERS):
    corners = locked_corners()
    rows = [corner_of(run, name, corners) for name in names]
    Path(path).write_text(table_text(rows, fingerprint(), run))
    return rows


def read_table(path=TABLE):
    """Rows by corner name, and the schematic hashes that the table was made from."""
    rows, hashes = {}, {}
    header = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("# bias schematics:"):
            for item in line.split(":", 1)[1].split(","):
                name, digest = item.split()
                hashes[name] = digest
            continue
        if line.startswith("#") or not line.strip():
            continue
        cells = [cell.strip() for cell in line.split(",")]
        if header is None:
            header = cells
            if tuple(header) != COLUMNS:
                raise MeasureError(f"{path} has the columns {', '.join(header)}")
            continue
        if len(cells) != len(COLUMNS):
            raise MeasureError(f"{path}: a row of {len(cells)} cells, where {len(COLUMNS)} were meant")
        values = dict(zip(COLUMNS, cells))
        rows[values["corner"]] = Corner(
            values["corner"], values["process"], float(values["vdd"]), float(values["temp"]),
            int(values["code"]), {output: float(values[f"{output}_ua"]) for output in OUTPUTS},
            float(values["vcm_v"]))
    return rows, hashes


def corner_row(name, vdd, temp, path=TABLE, root=ROOT):
    """The table's row of a corner, checked against the run's supply and temperature and the schematics."""
    rows, hashes = read_table(path)
    if hashes != fingerprint(root):
        raise MeasureError(f"{Path(path).name} was made from other bias schematics; run make inductor-bias")
    if name not in rows:
        raise MeasureError(f"{Path(path).name} holds no row for the corner {name}")
    row = rows[name]
    if abs(row.vdd - vdd) > 1e-6 or abs(row.temp - temp) > 1e-6:
        raise MeasureError(f"the row of {name} is at {row.vdd:g} V and {row.temp:g} C, "
                           f"the run at {vdd:g} V and {temp:g} C")
    if not all(math.isfinite(value) and value > 0 for value in row.currents.values()):
        raise MeasureError(f"the row of {name} holds a current that is not positive")
    return row


def main(argv):
    if len(argv) == 2 and argv[1] == "bench":
        return filterbench.run_under_signoff("inductor_bias", corner_bench)
    if len(argv) == 3 and argv[1] == "table":
        try:
            write_table(argv[2])
        except MeasureError as error:
            print(f"error: inductor bias table: {error}", file=sys.stderr)
            return 1
        print(TABLE.read_text(), end="")
        return 0
    print("usage: python3 -m tonepass.inductorbias bench | table RUN_FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))

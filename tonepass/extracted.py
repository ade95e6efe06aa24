# ----------------------------------------------------------------------------
# extracted.py
# Parallel transistor units of an extracted cell merged
# ----------------------------------------------------------------------------

import re
import sys
from collections import OrderedDict
from pathlib import Path

from .measure import MeasureError

# Magic writes every unit of a drawn row as its own transistor, so the filter
# would simulate about 4,000 of them for the two grounded inductors against
# 500 on the schematic. Units on the same four nets with the same model and
# size are one device of mult units; the kit's mismatch scales with
# 1/sqrt(l w mult), as for the schematic's own multiplied devices. Junction
# areas and perimeters are averaged over the units, and every capacitor and
# every other device is kept as it was.
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZE = ("w", "l")
JUNCTION = ("ad", "as", "pd", "ps")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise MeasureError(f"{text!r} is no SPICE number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def parse(line):
    words = line.split()
    nodes, model, parameters = [], None, OrderedDict()
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        elif model is None and TRANSISTOR.match(word) and len(nodes) == 4:
            model = word
        else:
            nodes.append(word)
    return words[0], nodes, model, parameters


def merge(text):
    """The netlist with its parallel transistor units merged, and the counts before and after."""
    lines, groups = [], {}
    continued = [line for line in text.splitlines() if line.startswith("+")]
    if continued:
        raise MeasureError(f"a continuation line, which this merge does not read: {continued[0]}")
    for line in text.splitlines():
        if line[:1] not in ("X", "x"):
            lines.append(line)
            continue
        name, nodes, model, parameters = parse(line)
        if model is None or len(nodes) != 4:
            lines.append(line)
            continue
        if "m" in parameters or "mult" in parameters or parameters.get("nf", "1") != "1":
            raise MeasureError(f"{name} already carries fingers or a multiplier: {line}")
        if any(size not in parameters for size in SIZE):
            raise MeasureError(f"{name} has no w or l: {line}")
        drain, gate, source, bulk = nodes
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, *(number(parameters[size]) for size in SIZE))
        if key not in groups:
            groups[key] = []
            lines.append(key)
        groups[key].append((name, nodes, parameters))
    output, count = [], 0
    for line in lines:
        if isinstance(line, str):
            output.append(line)
            continue
        units = groups[line]
        name, nodes, parameters = units[0]
        merged = OrderedDict((key, value) for key, value in parameters.items() if key not in JUNCTION)
        # a unit drawn the other way round has its drain on the first unit's source
        swapped = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
        for key in JUNCTION:
            if key in parameters:
                values = [number(unit[2][key if unit[1][0] == nodes[0] else swapped[key]]) for unit in units]
                merged[key] = f"{sum(values) / len(values):.6g}"
        merged["mult"] = str(len(units))
        merged["m"] = str(len(units))
        output.append(" ".join([name, *nodes, line[0], *(f"{key}={value}" for key, value in merged.items())]))
        count += 1
    total = sum(len(units) for units in groups.values())
    return "\n".join(output) + "\n", total, count


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m tonepass.extracted EXTRACTED.spice MERGED.spice")
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        raise SystemExit(f"error: {source} is missing: run signoff extract first")
    try:
        text, before, after = merge(source.read_text())
    except MeasureError as error:
        raise SystemExit(f"error: {error}")
    target.write_text(f"* {source.name} with its parallel units merged by tonepass.extracted\n" + text)
    print(f"{source.name}: {before} transistors merged into {after}")


if __name__ == "__main__":
    main(sys.argv)

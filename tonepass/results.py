# ----------------------------------------------------------------------------
# results.py
# Results table of a sign-off run, for the README
# ----------------------------------------------------------------------------

import csv
import sys
import tomllib
from pathlib import Path

from .measure import MeasureError

CORNERS = ("tt", "slow", "fast", "ss_cold_high_supply", "ss_hot_low_supply")
PLACES = (*CORNERS, "slow mismatch", "fast mismatch")
MARKERS = {".md": ("<!-- results begin -->", "<!-- results end -->"),
           ".rst": (".. results begin", ".. results end")}

# Every bench that holds an inductor simulates its extracted layout, which
# the run's cells.spice holds, while signoff's values.csv names every netlist
# "schematic"; the table says what was simulated.
NETLIST = ("with the inductors ind_float and ind_ground extracted (capacitance only, parallel units merged) in the filter "
           "and every other block on its schematic")

# what each bench simulates
SOURCES = {"model": "model", "startup": "schematic, bias blocks and their loads"}
FILTER = "schematic, inductors extracted"


def limits(*paths):
    """Rows of the locked limits and of the project's own configuration, by name."""
    rows = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if row["name"] in rows:
                raise MeasureError(f"{path} repeats the row {row['name']}")
            rows[row["name"]] = row
    if not rows:
        raise MeasureError(f"{', '.join(map(str, paths))} hold no row")
    return rows


def margin(row, value):
    sides = [value - row["min"]] if "min" in row else []
    sides += [row["max"] - value] if "max" in row else []
    return min(sides)


def worst_by_corner(values_csv, rows):
    """{row: {corner or 'mismatch corner': worst value}} from signoff's values.csv."""
    path = Path(values_csv)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"{path} is missing or empty: run signoff first")
    found = {}
    with open(path, newline="") as stream:
        for entry in csv.DictReader(stream):
            if entry["row"] not in rows:
                raise MeasureError(f"{path} names the row {entry['row']}, which the limits do not hold")
            words = entry["where"].split()
            place = words[0] + (" mismatch" if "sample" in words else "")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: {entry['value']!r} of row {entry['row']} is no number") from None
            kept = found.setdefault(entry["row"], {})
            if place not in kept or margin(rows[entry["row"]], value) < margin(rows[entry["row"]], kept[place]):
                kept[place] = value
    return found


def bound_text(row):
    bound = " to ".join(f"{row[side]:g}" for side in ("min", "max") if side in row)
    bound = ("at least " if "max" not in row else "at most " if "min" not in row else "") + bound
    return bound + " (stretch)" * bool(row.get("stretch"))


def cells(found, name):
    return [f"{found[name][place]:.4g}" if place in found.get(name, {}) else "" for place in PLACES]


def table(found, rows, run, netlist):
    lines = [f"| Row | Limit | {' | '.join(PLACES)} | Unit | Source |", "|---" * (len(PLACES) + 4) + "|"]
    for name, row in rows.items():
        lines.append(f"| {name} | {bound_text(row)} | {' | '.join(cells(found, name))} | {row.get('unit', '')} "
                     f"| {source(row)} |")
    return "\n".join([f"Figures from `{run}`, {netlist}; an empty cell was not run or not measured.", "", *lines])


# The model bench's rows are the Verilog-A model's, the startup bench's the
# bias blocks' alone, and every other row the whole filter's.
def source(row):
    return SOURCES.get(row["figure"].split(".", 1)[0], FILTER)


def table_rst(found, rows, run, netlist):
    header = ["Row", "Limit", *PLACES, "Unit", "Source"]
    lines = [f"Figures from ``{run}``, {netlist}. The model rows are the Verilog-A model's, with its",
             "parameters measured on the same netlists. An empty cell was not run or not measured.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - " + "\n     - ".join(header)]
    for name, row in rows.items():
        entries = [name, bound_text(row), *cells(found, name), row.get("unit", ""), source(row)]
        lines.append("   * - " + "\n     - ".join(entries).replace("- \n", "-\n"))
    return "\n".join(lines)


def main(argv):
    if len(argv) < 4:
        print("usage: python3 -m tonepass.results VALUES_CSV README.md|DATASHEET.rst CONFIG_TOML...", file=sys.stderr)
        return 2
    values_csv, readme, configs = argv[1], argv[2], argv[3:]
    try:
        rows = limits(*configs)
        found = worst_by_corner(values_csv, rows)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    suffix = Path(readme).suffix
    if suffix not in MARKERS:
        print(f"error: {readme} is neither Markdown nor reStructuredText", file=sys.stderr)
        return 1
    begin, end = MARKERS[suffix]
    try:
        text = Path(readme).read_text()
    except OSError as error:
        print(f"error: cannot read {readme}: {error}", file=sys.stderr)
        return 1
    if begin not in text or end not in text:
        print(f"error: {readme} has no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(begin, 1)
    tail = rest.split(end, 1)[1]
    write = table if suffix == ".md" else table_rst
    body = write(found, rows, "signoff run signoff/tonepass.toml", NETLIST)
    separator = "\n" if suffix == ".md" else "\n\n"
    Path(readme).write_text(f"{head}{begin}{separator}{body}{separator}{end}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

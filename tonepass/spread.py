# ----------------------------------------------------------------------------
# spread.py
# Spread of a bench's figures over mismatch samples
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<number>\d+)$")


def read_run(folder):
    """Figures a run printed, or the error it stopped on."""
    # a deck bench prints into run.log, a command bench into command.log
    logs = [Path(folder) / name for name in ("command.log", "run.log")]
    found = [log for log in logs if log.is_file()]
    if not found:
        return {}, f"{Path(folder)} holds neither command.log nor run.log"
    log = found[0]
    figures, errors = {}, []
    for line in log.read_text(errors="replace").splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                errors.append(f"unparsed figure: {line}")
                continue
            if not np.isfinite(value):
                errors.append(f"non-finite figure: {line}")
            figures[match[1]] = value
        elif line.startswith("error:"):
            errors.append(line)
    if not figures and not errors:
        errors.append("the run printed no figure")
    return figures, "; ".join(errors) or None


def collect(bench_folder):
    """{corner: [(sample, figures, error)]} from a bench's run folders."""
    runs = {}
    for folder in sorted(Path(bench_folder).iterdir()):
        match = SAMPLE.match(folder.name)
        if not folder.is_dir() or not match:
            continue
        figures, error = read_run(folder)
        runs.setdefault(match["corner"], []).append((int(match["number"]), figures, error))
    if not runs:
        raise MeasureError(f"{bench_folder} holds no sample run")
    return {corner: sorted(samples) for corner, samples in runs.items()}


def summary(runs, names):
    """Table of count, min, mean, sigma and max per corner and figure, failures listed."""
    lines = ["| Corner | Figure | Samples | Min | Mean | Sigma | Max |", "|---|---|---|---|---|---|---|"]
    failures = []
    for corner, samples in sorted(runs.items()):
        for name in names:
            values = np.array([figures[name] for _, figures, error in samples if not error and name in figures])
            if values.size == 0:
                lines.append(f"| {corner} | {name} | 0 | | | | |")
                continue
            lines.append(f"| {corner} | {name} | {values.size} | {values.min():.4g} | {values.mean():.4g} "
                         f"| {values.std(ddof=1) if values.size > 1 else 0.0:.3g} | {values.max():.4g} |")
        failures += [f"- {corner} sample {number}: {error}" for number, _, error in samples if error]
    lines += ["", f"Failed runs: {len(failures)}", *failures]
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m tonepass.spread BENCH_FOLDER FIGURE...", file=sys.stderr)
        return 2
    try:
        print(summary(collect(argv[1]), argv[2:]))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

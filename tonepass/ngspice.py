# ----------------------------------------------------------------------------
# ngspice.py
# One ngspice process driven through its pipe
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from .measure import MeasureError

MARKER = "@@tonepass-done@@"

# lines that make a run worthless
ERRORS = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|no such vector|is not a valid .* line|Undefined parameter|"
    r"Unable to open input file|could not find a valid modelname|singular matrix|Too (few|many) parameters")


class SimulationError(MeasureError):
    pass


class Session:
    """A circuit loaded once; every command batch is answered before the next is sent."""

    def __init__(self, deck, log):
        self.deck = Path(deck)
        self.log = open(log, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", self.deck.name], cwd=self.deck.parent, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send(["set num_threads=1"])

    def send(self, commands):
        """Run the commands and return what ngspice printed. Any error line raises."""
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice has exited with code {self.process.returncode}")
        self.process.stdin.write("\n".join([*commands, f"echo {MARKER}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError("ngspice ended before it answered; see " + self.log.name)
            self.log.write(line)
            if MARKER in line and "echo" not in line:
                break
            lines.append(line.rstrip("\n"))
        self.log.flush()
        errors = [line for line in lines if ERRORS.search(line)]
        if errors:
            raise SimulationError(f"ngspice: {errors[0].strip()}")
        return lines

    def values(self, commands):
        """The 'name = number' lines that the commands print, as {name: float}."""
        found = {}
        for line in self.send(commands):
            match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    found[match[1].lower()] = float(match[2])
                except ValueError:
                    raise SimulationError(f"ngspice printed {line.strip()!r}, which is no number") from None
        return found

    def close(self):
        if self.process.poll() is None:
            # the elapsed time goes to the log for the bench time table
            try:
                self.send(["rusage"])
            except SimulationError:
                pass
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

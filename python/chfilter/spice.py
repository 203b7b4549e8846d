# ----------------------------------------------------------------------------
# spice.py  bench decks assembled and run for command benches
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")

# Faults in an ngspice log, lower case
FAULTS = ("timestep too small", "simulation(s) aborted", "error:", "mismatched xspice")

# ngspice-45 prints these notes when the DC operating point has failed and a
# transient one stands in for it. Its failure prints an error line instead.
FALLBACK = ("note: transient op started", "note: transient op finished successfully")


class SimulationError(RuntimeError):
    pass


def expand(path, root=ROOT):
    """Deck text with every project include inlined and $ROOT resolved."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and "$ROOT" in match.group(1):
            lines.extend(expand(match.group(1).replace("$ROOT", str(root)), root))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def signoff_deck(path, root=ROOT):
    """A bench deck with the sign-off models and cells of this corner."""
    lines = expand(path, root)
    header = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    return "\n".join(lines[:1] + header + lines[1:]) + "\n"


def check_log(name, log, fallback_allowed=False):
    """SimulationError where an ngspice log shows a failed or fallen-back run."""
    text = log.lower()
    for fault in FAULTS + (() if fallback_allowed else FALLBACK):
        if fault in text:
            raise SimulationError(f"{name}: ngspice reported '{fault}'")


def run(name, text, folder, fallback_allowed=False):
    """Runs one deck in its own folder and returns the figures it printed.

    A transient operating point in place of a failed DC one fails the run
    unless fallback_allowed is set, for a caller that checks every latch.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    check_log(name, log, fallback_allowed)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures

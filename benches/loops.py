#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loops.py  phase margin and noise of every OTA loop
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from chfilter import loops, noise  # noqa: E402

LOOP_DECK = ROOT / "benches" / "ota_loop.sp"
NOISE_DECK = ROOT / "benches" / "ota_noise.sp"
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(RuntimeError):
    pass


def deck(template, values):
    """Copy of a block deck with the signoff models and its parameters set."""
    lines = template.read_text().splitlines()
    found = set()
    out = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    for line in lines[1:]:
        match = re.match(r"^\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in values:
            name = match.group(1)
            line = f".param {name} = {values[name]:.6g}"
            found.add(name)
        out.append(line)
    missing = set(values) - found
    if missing:
        raise BenchError(f"{template.name} has no .param line for {sorted(missing)}")
    return "\n".join(out) + "\n"


def simulate(name, text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, name, run):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{run}: no {name} printed")
    return figures[name]


def run_loops(folder):
    results = []
    for loop in loops.loops():
        run = f"{loop.block}_{loop.phase}"
        values = {"cf": loop.cf, "cin": loop.cin, "cl": loop.cl, "k": loops.ota_scale(loop.block)}
        figures = simulate(run, deck(LOOP_DECK, values), folder)
        cm = need(figures, "cm_pm_deg", run)
        dm = need(figures, "dm_pm_deg", run) if loop.differential else None
        ugf = need(figures, "dm_ugf_mhz", run) * 1e6 if loop.differential else None
        results.append((loop, dm, cm, ugf))
    return results


def stability(folder):
    results = run_loops(folder)
    worst_dm = min(results, key=lambda r: r[1] if r[1] is not None else math.inf)
    worst_cm = min(results, key=lambda r: r[2])
    for loop, dm, cm, _ in results:
        text = f"{dm:6.1f}" if dm is not None else "   -  "
        print(f"# {loop.block:7s} {loop.phase:7s} beta {loop.beta:5.3f} dm {text} cm {cm:6.1f}")
    print(f"dm_margin_deg = {worst_dm[1]:.2f}")
    print(f"cm_margin_deg = {worst_cm[2]:.2f}")
    print(f"phase_margin_deg = {min(worst_dm[1], worst_cm[2]):.2f}")
    print(f"# least margin: {worst_dm[0].block} {worst_dm[0].phase} (dm), "
          f"{worst_cm[0].block} {worst_cm[0].phase} (cm)")


def ota_noise(folder):
    results = run_loops(folder)
    density = {}
    for block in loops.BLOCKS:
        figures = simulate(f"noise_{block}", deck(NOISE_DECK, {"k": loops.ota_scale(block)}), folder)
        value = need(figures, "in_noise_nv", f"noise_{block}") * 1e-9
        if value <= 0:
            raise BenchError(f"noise_{block}: input noise {value} is not positive")
        density[block] = value
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    ktc = noise.ktc_variance(noise.netlist_capacitors(ROOT / "cells"), temperature)
    amplifier = noise.ota_variance(results, density)
    total = math.sqrt(ktc + amplifier)
    print(f"ktc_uvrms = {math.sqrt(ktc)*1e6:.1f}")
    print(f"ota_uvrms = {math.sqrt(amplifier)*1e6:.1f}")
    print(f"out_uvrms = {total*1e6:.1f}")


def main(mode):
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / mode
    {"stability": stability, "noise": ota_noise}[mode](folder)


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (BenchError, KeyError, IndexError, OSError, ValueError) as error:
        print(f"loops: {error}", file=sys.stderr)
        sys.exit(1)

# ----------------------------------------------------------------------------
# noise.py  in-band output noise estimate from the netlists
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

from . import charges, netlist, sizing
from .counts import IMPLEMENTED, ORDER, SUMMER
from .response import PASSBAND_EDGE, SAMPLE_RATE

CELLS = Path(__file__).resolve().parents[2] / "cells"
FILES = {"fir_cell1": "cell1", "fir_cell2": "cell2", "fir_cell3": "cell3",
         "fir_cell4": "cell4", "den_cell": "cell5", "summer": "summer"}
# Phase at whose end the next block samples each output
OUTPUT_PHASE = {"cell1": 1, "cell2": 1, "cell3": 1, "cell4": 1, "cell5": 1, "summer": 3}
TRIM_CODE = 8
IN_BAND_LOW = 1e3          # lower end of the in-band density of the OTA deck
LARGEST = 5
DEVICE = re.compile(r"^onoise_(.+)\.(?:n?sg13_(?:lv|hv)_[np]mos|nr\d+)$")

# Node that each transfer leaves on the OTA output, named by the capacitor
# whose noise weight it shares.
NODE = {
    "numerator": {"phase4": "C11", "phase3": "C12", "phase2": "C13", "phase1": "C22"},
    "cell5": {"phase4": "C12", "phase2": "C13", "phase1": "C22"},
    "summer": {"phase3": "Cf"},
}


def netlist_capacitors(folder):
    """Capacitance per side of every capacitor, read from the cell netlists."""
    out = {}
    for stem, block in FILES.items():
        path = Path(folder) / f"{stem}.spice"
        text = path.read_text()
        caps = netlist.read_capacitors(text)
        if not caps:
            raise ValueError(f"{path}: no capacitors found")
        if block == "cell5":
            caps["C21"] *= (0.96 + TRIM_CODE * 0.08 / 15) / 0.96
        out[block] = caps
    return out


def netlist_schedules(folder=CELLS):
    """Phase schedule of every block, read from its switch gates."""
    out = {}
    for stem, block in FILES.items():
        path = Path(folder) / f"{stem}.spice"
        try:
            out[block] = charges.read_schedule(path.read_text())
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    return out


def band_share():
    return 2 * PASSBAND_EDGE / SAMPLE_RATE


def weights():
    """Mean squared in-band gain of each capacitor's voltage taken as a white sample.

    The OTA estimate weighs the noise left on each output node with these.
    """
    chain = sizing.Chain(IMPLEMENTED, ORDER)
    out = {name: sizing.noise_weights(IMPLEMENTED[name], chain, name) for name in ORDER + ("cell5",)}
    loop = float(np.mean(np.abs(chain.loop) ** 2))
    out["summer"] = {"Cn": (SUMMER["Cn"] / SUMMER["Cf"]) ** 2 * loop,
                     "Cd": (SUMMER["Cd"] / SUMMER["Cf"]) ** 2 * loop,
                     "Cf": loop}
    return out


def ktc_weights(capacitors, schedules=None):
    """In-band weight of every capacitor's kT/C, from charge steps of its block.

    A storage capacitor keeps its sampled charge into its next transfer, so
    its noise is shaped by its own cell, which a white sample misses.
    Without schedules, those of the committed netlists are taken.
    """
    schedules = schedules or netlist_schedules()
    chain = sizing.Chain(IMPLEMENTED, ORDER)
    out = {}
    for block, caps in capacitors.items():
        if block not in schedules:
            raise ValueError(f"{block}: no phase schedule")
        after = chain.loop if block == "summer" else chain.after(block)
        out[block] = charges.weights(caps, schedules[block], OUTPUT_PHASE[block],
                                     after, chain.freq, SAMPLE_RATE)
    return out


def ktc_variance(capacitors, temperature, schedules=None):
    """Differential in-band output variance from kT/C of every capacitor."""
    total = 0.0
    for block, gains in ktc_weights(capacitors, schedules).items():
        for cap, weight in gains.items():
            total += weight / capacitors[block][cap]
    return 2 * sizing.BOLTZMANN * temperature * band_share() * total


def ota_variance(results, white, inband):
    return sum(block_variances(results, white, inband).values())


def block_variances(results, white, inband):
    """In-band output variance from OTA noise sampled at the end of each transfer.

    The white floor of the input-referred density aliases: a loop with
    feedback factor beta and crossover fc leaves white^2 / beta^2 over a noise
    bandwidth of pi fc / 2 on the output, which folds into 0 to fs/2. The
    excess of the in-band density over that floor (flicker noise) lies below
    the passband edge already and adds without folding.
    """
    gains = weights()
    total = {}
    for loop, dm, _, crossover in results:
        if not loop.differential:
            continue
        kind = loop.block if loop.block in ("cell5", "summer") else "numerator"
        node = NODE[kind].get(loop.phase)
        if node is None:
            continue
        floor = white[loop.block]
        excess = max(inband[loop.block] ** 2 - floor ** 2, 0.0)
        aliased = floor ** 2 * math.pi / 2 * crossover * band_share()
        direct = excess * (PASSBAND_EDGE - IN_BAND_LOW)
        share = (aliased + direct) / loop.beta ** 2 * gains[loop.block][node]
        total[loop.block] = total.get(loop.block, 0.0) + share
    return total


# ----------------------------------------------------------------------------
# noise contributions of a .noise run
# ----------------------------------------------------------------------------

def read_raw(path):
    """Names and values of an ngspice ASCII raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise ValueError(f"{path}: no variable list")
    if header.get("Flags") != "real":
        raise ValueError(f"{path}: not a real ASCII plot")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: variable or point count missing") from None
    try:
        names = [lines[start + i].split("\t")[2] for i in range(count)]
        listed = lines[start + count] == "Values:"
    except IndexError:
        raise ValueError(f"{path}: variable list cut short") from None
    if not listed:
        raise ValueError(f"{path}: value list missing")
    fields = " ".join(lines[start + count + 1:]).split()
    if len(fields) != points * (count + 1):
        raise ValueError(f"{path}: {len(fields)} values, expected {points * (count + 1)}")
    values = np.array(fields, dtype=float).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: value not finite")
    return names, values


def device_noise(names, values):
    """Output noise power density of each device, one row per frequency.

    ngspice names a device's total onoise_<instance path>.<model>, and each
    of its generators with a suffix after the model name.
    """
    devices = {}
    for column, name in enumerate(names):
        match = DEVICE.match(name)
        if match:
            devices[match.group(1)] = values[:, column] ** 2
    if not devices:
        raise ValueError("no device noise vectors")
    return devices


def device_shares(names, values, frequency):
    """Share of the output noise power of every device at a frequency."""
    _, ranked = largest_contributions(names, values, frequency, count=None)
    return {name.split(".")[-1]: share for name, share in ranked}


def combined_shares(devices, variances):
    """Device shares of the summed OTA noise, each block weighted by its variance."""
    total = sum(variances.values())
    if not total > 0:
        raise ValueError("no OTA noise to share out")
    combined = {}
    for block, shares in devices.items():
        for name, share in shares.items():
            combined[name] = combined.get(name, 0.0) + share * variances.get(block, 0.0) / total
    return sorted(combined.items(), key=lambda item: -item[1])


def largest_contributions(names, values, frequency, count=5):
    """Share of the output noise power of the largest devices at a frequency."""
    scale = values[:, names.index("frequency")]
    row = int(np.argmin(np.abs(np.log(scale / frequency))))
    total = values[row, names.index("onoise_spectrum")] ** 2
    if not total > 0:
        raise ValueError("output noise is not positive")
    devices = device_noise(names, values)
    ranked = sorted(devices.items(), key=lambda item: -item[1][row])[:count]
    return float(scale[row]), [(name, float(power[row] / total)) for name, power in ranked]

# ----------------------------------------------------------------------------
# noise.py  in-band output noise estimate from the netlists
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

from . import netlist, sizing
from .counts import IMPLEMENTED, ORDER, SUMMER
from .response import PASSBAND_EDGE, SAMPLE_RATE

FILES = {"fir_cell1": "cell1", "fir_cell2": "cell2", "fir_cell3": "cell3",
         "fir_cell4": "cell4", "den_cell": "cell5", "summer": "summer"}
TRIM_CODE = 8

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


def band_share():
    return 2 * PASSBAND_EDGE / SAMPLE_RATE


def weights():
    chain = sizing.Chain(IMPLEMENTED, ORDER)
    out = {name: sizing.noise_weights(IMPLEMENTED[name], chain, name) for name in ORDER + ("cell5",)}
    loop = float(np.mean(np.abs(chain.loop) ** 2))
    out["summer"] = {"Cn": (SUMMER["Cn"] / SUMMER["Cf"]) ** 2 * loop,
                     "Cd": (SUMMER["Cd"] / SUMMER["Cf"]) ** 2 * loop,
                     "Cf": loop}
    return out


def ktc_variance(capacitors, temperature):
    """Differential in-band output variance from kT/C of every capacitor."""
    total = 0.0
    gains = weights()
    for block, caps in capacitors.items():
        for cap, value in caps.items():
            total += sizing.EVENTS[cap] * gains[block][cap] / value
    return 2 * sizing.BOLTZMANN * temperature * band_share() * total


def ota_variance(results, density):
    """In-band output variance from OTA noise sampled at the end of each transfer.

    A loop with feedback factor beta and crossover fc leaves e^2 / beta^2
    over a noise bandwidth of pi fc / 2 on the output, which folds white
    into 0 to fs/2.
    """
    gains = weights()
    total = 0.0
    for loop, dm, _, crossover in results:
        if not loop.differential:
            continue
        kind = loop.block if loop.block in ("cell5", "summer") else "numerator"
        node = NODE[kind].get(loop.phase)
        if node is None:
            continue
        sampled = density[loop.block] ** 2 / loop.beta ** 2 * math.pi / 2 * crossover
        total += sampled * band_share() * gains[loop.block][node]
    return total

# ----------------------------------------------------------------------------
# model.py  parameters and runs of the real-number filter model
# ----------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import counts, readout, response, sizing, tone, trim

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ("tb_model.sv", "filter_model.sv", "fir_cell.sv", "den_cell.sv", "summer.sv")

PHASE = response.PHASE * 1e9          # ns
GAP = 2.0                             # ns, as tb_model.sv
PHASE_HIGH = PHASE - GAP
SUMMER_HIGH = 2 * PHASE - GAP         # one transfer over phases 2 and 3
TAP_AMPLITUDE = 0.2                   # V differential, as the tap benches
RESIDUE_MAX = 0.2                     # settling residue per transfer
SETTLED_TAU = 1e-3                    # ns, stands for a transfer that settles fully

# Cell netlists and the model instances that they set
NETLISTS = {
    "cell1": "fir_cell1.spice",
    "cell2": "fir_cell2.spice",
    "cell3": "fir_cell3.spice",
    "cell4": "fir_cell4.spice",
    "cell5": "den_cell.spice",
    "summer": "summer.spice",
}
CMIM = re.compile(r"^XC(C\w+?)([pn])(?:_\w+)?\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u(?:\s+\$.*)?$")
# The gain bench prints the differential output (vod) or the swing per side,
# and held 0 where its own operating-point check failed.
GAIN_LINE = re.compile(r"^(vod|swing)\s+(\S+)\s+gain_db\s+(\S+)(?:\s+held\s+(\S+))?\s*$")

# Every OTA output of the model stays within the cells' swing limit at the
# distortion bench's full scale (0.486 V differential at most, start of the
# tone included). The curve must hold out to the first point at or past it on
# each side. Railed points beyond are dropped, and the end value holds there.
USED_SWING = 2 * sizing.SWING_LIMIT   # V differential


class ModelError(ValueError):
    """Parameters or a model run that are missing or garbled."""


# ----------------------------------------------------------------------------
# capacitors of the cell netlists
# ----------------------------------------------------------------------------

def capacitors(path):
    """Mean of both sides of every cap_cmim branch in a cell netlist (F).

    A branch is the sum of its unit plates, each valued as netlist.py sizes
    a square plate, area and edge terms. Every plate of a side must join the
    same two nodes.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such netlist")
    sides = {}
    for line in path.read_text().splitlines():
        match = CMIM.match(line.strip())
        if not match:
            continue
        name, side, plates = match.group(1), match.group(2), match.group(3, 4)
        width, length = float(match.group(5)) * 1e-6, float(match.group(6)) * 1e-6
        value = 1.5e-3 * width * length + 40e-12 * 2 * (width + length)
        entry = sides.setdefault(name, {}).setdefault(side, [plates, 0.0])
        if entry[0] != plates:
            raise ModelError(f"{path}: a plate of {name}{side} joins {plates}, the others {entry[0]}")
        entry[1] += value
    if not sides:
        raise ModelError(f"{path}: no cap_cmim branches")
    out = {}
    for name, found in sides.items():
        if set(found) != {"p", "n"}:
            raise ModelError(f"{path}: {name} has sides {sorted(found)}, expected p and n")
        out[name] = (found["p"][1] + found["n"][1]) / 2
    return out


# ----------------------------------------------------------------------------
# gain over swing
# ----------------------------------------------------------------------------

def gain_curve(log_text):
    """Differential output and OTA gain (dB) from the gain bench's log.

    A railed point (held 0) inside the used swing fails, one beyond it is
    left out.
    """
    points, railed = {}, set()
    for line in log_text.splitlines():
        match = GAIN_LINE.match(line.strip())
        if match:
            try:
                swing, gain = float(match.group(2)), float(match.group(3))
            except ValueError:
                raise ModelError(f"gain line '{line.strip()}' is not two numbers") from None
            if not (math.isfinite(swing) and math.isfinite(gain)):
                raise ModelError(f"gain line '{line.strip()}' is not finite")
            if match.group(4) not in (None, "0", "1"):
                raise ModelError(f"gain line '{line.strip()}' has held flag '{match.group(4)}'")
            swing = 2 * swing if match.group(1) == "swing" else swing
            points[swing] = gain
            if match.group(4) == "0":
                railed.add(swing)
    if len(points) < 5 or 0.0 not in points:
        raise ModelError(f"{len(points)} gain points, 5 or more with one at zero swing needed")

    # Interpolation inside the used swing reads every point up to the first
    # at or past its ends.
    before = [swing for swing in points if swing <= -USED_SWING + 1e-9]
    past = [swing for swing in points if swing >= USED_SWING - 1e-9]
    if not before or not past:
        raise ModelError(f"gain points from {min(points):+.2f} to {max(points):+.2f} V do not cover "
                         f"the used swing of +/-{USED_SWING:.2f} V")
    inside = sorted(swing for swing in railed if max(before) <= swing <= min(past))
    if inside:
        raise ModelError(f"gain bench railed (held 0) at {', '.join(f'{swing:+.2f}' for swing in inside)} V, "
                         f"inside the used swing of +/-{USED_SWING:.2f} V")
    points = {swing: gain for swing, gain in points.items() if swing not in railed}

    swing = np.array(sorted(points))
    gain = np.array([points[value] for value in swing])
    if points[0.0] < 40 or points[0.0] > 160:
        raise ModelError(f"gain at zero swing {points[0.0]:.1f} dB is not an OTA's")
    return swing, gain


def open_loop_gain(curve, swing):
    """Gain at an output swing, as ota_transfer.svh interpolates it."""
    if curve is None:
        return 1e10
    return 10 ** (np.interp(swing, curve[0], curve[1]) / 20)


def settled_output(ideal, beta, curve):
    """Output where output (1 + 1/(A beta)) meets the ideal, as ota_transfer.svh."""
    def loaded(value):
        return value * (1 + 1 / (open_loop_gain(curve, value) * beta))

    value = ideal
    for _ in range(2):
        value = ideal / (1 + 1 / (open_loop_gain(curve, value) * beta))
    if abs(loaded(value) - ideal) <= 1e-9 * abs(ideal):
        return value
    low, high = 0.0, ideal
    for _ in range(60):
        value = (low + high) / 2
        if abs(loaded(value)) < abs(ideal):
            low = value
        else:
            high = value
    return (low + high) / 2


def transfer(ideal, beta, start, duration, tau, curve):
    """One charge transfer, as ota_transfer.svh computes it."""
    settled = settled_output(ideal, beta, curve)
    return settled + (start - settled) * math.exp(-duration / tau)


# ----------------------------------------------------------------------------
# cell parameters and their small-signal taps
# ----------------------------------------------------------------------------

@dataclass
class CellParameters:
    name: str
    ratios: dict
    betas: dict
    tau: float = SETTLED_TAU
    curve: tuple = None
    fit: dict = field(default_factory=dict)

    @property
    def residue(self):
        high = SUMMER_HIGH if self.name == "summer" else PHASE_HIGH
        return math.exp(-high / self.tau)


def numerator_outputs(cell, inputs):
    """Phase-1 outputs of a numerator cell, one per sample (fir_cell.sv)."""
    r, b, tau, curve = cell.ratios, cell.betas, cell.tau, cell.curve
    out = v10 = v11 = v12 = v13 = v20 = v21 = 0.0
    held = []
    for x in inputs:
        out = transfer(r["C13_C22"] * v13 + r["C20_C22"] * v20 + r["C21_C22"] * v21, b[1], out,
                       PHASE_HIGH, tau, curve)
        held.append(out)
        v10 = x
        out = transfer(r["C12_C13"] * v12, b[2], out, PHASE_HIGH, tau, curve)
        v13 = out
        out = transfer(r["C11_C12"] * v11, b[3], out, PHASE_HIGH, tau, curve)
        v12 = v21 = out
        out = transfer(r["C10_C11"] * v10, b[4], out, PHASE_HIGH, tau, curve)
        v11 = v20 = out
    return np.array(held)


def pole_outputs(cell, inputs, code=8):
    """Phase-1 outputs D of the pole cell, one per sample (den_cell.sv)."""
    r, b, tau, curve = cell.ratios, cell.betas, cell.tau, cell.curve
    share = trim.code_factor(code)
    out = v12 = v13 = v21 = 0.0
    held = []
    for y in inputs:
        out = transfer(r["C13_C22"] * v13 + share * r["C21_C22"] * v21, b[1], out, PHASE_HIGH, tau, curve)
        held.append(out)
        out = transfer(r["C12_C13"] * v12, b[2], out, PHASE_HIGH, tau, curve)
        v13 = out
        out = transfer(r["C10_C12"] * y, b[4], 0.0, PHASE_HIGH, tau, curve)
        v12 = v21 = out
    return np.array(held)


def cell_taps(cell, count):
    """Small-signal taps and tail of a cell from a pulse of the tap benches' size."""
    pulse = np.zeros(count + 3)
    pulse[0] = TAP_AMPLITUDE
    if cell.name == "cell5":
        held = pole_outputs(cell, pulse)
    else:
        held = numerator_outputs(cell, pulse)
    return held[1:count + 2] / TAP_AMPLITUDE


# ----------------------------------------------------------------------------
# parameters from the netlists and the block runs
# ----------------------------------------------------------------------------

def ratio(values, top, bottom, cell):
    return cell.sign(top) * values[top] / values[bottom]


def betas(cell, values):
    """Feedback factor of each phase's transfer with the plate and input strays."""
    stray = sizing.VG_PARASITIC + sizing.plate_parasitic(values)
    out = {}
    for phase, (feedback, inputs) in sizing.transfers(cell).items():
        out[int(phase[-1])] = values[feedback] / (values[feedback] + sum(values[c] for c in inputs) + stray)
    return out


def netlist_cell(name, values):
    """Cell parameters as the netlist draws them, with an ideal OTA."""
    cell = counts.IMPLEMENTED[name]
    if name == "cell5":
        values = dict(values, C21=values["C21"] / trim.BANK_BOTTOM)
        ratios = {"C10_C12": ratio(values, "C10", "C12", cell), "C12_C13": ratio(values, "C12", "C13", cell),
                  "C13_C22": ratio(values, "C13", "C22", cell), "C21_C22": ratio(values, "C21", "C22", cell)}
    else:
        ratios = {"C10_C11": ratio(values, "C10", "C11", cell), "C11_C12": ratio(values, "C11", "C12", cell),
                  "C12_C13": ratio(values, "C12", "C13", cell), "C13_C22": ratio(values, "C13", "C22", cell),
                  "C20_C22": ratio(values, "C20", "C22", cell), "C21_C22": ratio(values, "C21", "C22", cell)}
    missing = [cap for cap in cell.units if cap not in values]
    if missing:
        raise ModelError(f"{name}: netlist lacks {missing}")
    return CellParameters(name, ratios, betas(cell, values))


def calibrated(cell, measured, tail, curve):
    """Cell parameters whose small-signal taps and tail equal the measured ones.

    The branches that feed the output in phase 1 (C13, C20 and C21 into C22)
    take up the tap errors, and one settling residue per transfer takes up
    the tail. A tail of the wrong sign for settling leaves the residue at 0.
    """
    from scipy.optimize import least_squares

    measured = np.asarray(measured, dtype=float)
    names = ["C21_C22", "C13_C22"] if cell.name == "cell5" else ["C20_C22", "C21_C22", "C13_C22"]
    target = np.concatenate([measured, [tail]])
    start = np.array([cell.ratios[name] for name in names])

    def trial(x):
        ratios = dict(cell.ratios, **dict(zip(names, x[:-1] * start)))
        tau = PHASE_HIGH / -math.log(x[-1]) if x[-1] > 0 else SETTLED_TAU
        return CellParameters(cell.name, ratios, cell.betas, tau, curve)

    def residual(x):
        return cell_taps(trial(x), len(measured)) - target

    x0 = np.concatenate([np.ones(len(names)), [1e-4]])
    result = least_squares(residual, x0, bounds=([0.5] * len(names) + [0.0], [1.5] * len(names) + [RESIDUE_MAX]),
                           xtol=1e-14, ftol=1e-14, gtol=1e-14)
    fitted = trial(result.x)
    taps_error = np.max(np.abs(result.fun[:-1] / measured))
    fitted.fit = {"tap_error": float(taps_error), "tail_left": float(result.fun[-1]),
                  "residue": float(result.x[-1])}
    if taps_error > 1e-6:
        raise ModelError(f"{cell.name}: model taps miss the measured ones by {taps_error:.2e}")
    return fitted


def summer_parameters(values, measured, tails, curve):
    """Summer ratios and reset residue from its taps and tails.

    Every transfer starts from the phase-1 reset, so settling is a pure gain
    error that the taps already hold. The tails, equal and opposite on X and
    D, are a share of the previous output carried past the reset.
    """
    measured, tails = np.asarray(measured, dtype=float), np.asarray(tails, dtype=float)
    if measured.shape != (2,) or not (measured[0] > 0 > measured[1]):
        raise ModelError(f"summer taps {measured} are not a positive X and a negative D tap")
    if tails.shape != (2,):
        raise ModelError(f"summer: {tails.size} tails, expected 2")
    stray = sizing.VG_PARASITIC + sizing.plate_parasitic(values)
    beta = values["Cf"] / (values["Cf"] + values["Cn"] + values["Cd"] + stray)
    factor = transfer(TAP_AMPLITUDE, beta, 0.0, SUMMER_HIGH, SETTLED_TAU, curve) / TAP_AMPLITUDE
    left = float(np.mean(tails / measured)) / factor
    ratios = {"CN_CF": measured[0] / factor, "CD_CF": -measured[1] / factor, "CARRY": left}
    cell = CellParameters("summer", ratios, {2: beta}, SETTLED_TAU, curve)
    cell.fit = {"tail_spread": float(np.ptp(tails / measured))}
    return cell


def parameters(block_taps, curve, cells_folder=ROOT / "cells"):
    """Every block's model parameters.

    block_taps maps each block to its measured (taps, tails).
    """
    out = {}
    for name, file_name in NETLISTS.items():
        if name not in block_taps:
            raise ModelError(f"no taps for {name}")
        measured, tails = block_taps[name]
        values = capacitors(Path(cells_folder) / file_name)
        if name == "summer":
            out[name] = summer_parameters(values, measured, tails, curve)
            continue
        if len(tails) != 1:
            raise ModelError(f"{name}: {len(tails)} tails, expected 1")
        out[name] = calibrated(netlist_cell(name, values), measured, tails[0], curve)
    return out


# ----------------------------------------------------------------------------
# parameter file and runs
# ----------------------------------------------------------------------------

def parameter_text(cells, curve_file):
    """defparam lines for tb_model.sv and the logic bench (filter instance)."""
    rule = "// " + "=" * 76
    lines = [rule, "// filter_parameters.svh  model parameters of one corner and sample", rule, ""]
    for name, cell in cells.items():
        instance = f"filter.{name}"
        lines.append(f"// {name}")
        for key, value in cell.ratios.items():
            lines.append(f"defparam {instance}.{key:<10} = {value:.12e};")
        for phase, value in sorted(cell.betas.items()):
            key = "BETA" if name == "summer" else f"BETA{phase}"
            lines.append(f"defparam {instance}.{key:<10} = {value:.12e};")
        lines.append(f"defparam {instance}.{'TAU':<10} = {cell.tau:.12e};")
        lines.append(f'defparam {instance}.{"GAIN_CURVE":<10} = "{curve_file}";')
        lines.append("")
    return "\n".join(lines)


def write_parameters(folder, cells, curve):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    curve_file = folder / "ota_gain.txt"
    curve_file.write_text("".join(f"{swing:.6f} {gain:.6f}\n" for swing, gain in zip(*curve)))
    (folder / "filter_parameters.svh").write_text(parameter_text(cells, curve_file))
    return folder


class Model:
    """The compiled model of one parameter folder."""

    def __init__(self, folder, measured=True):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise ModelError(f"{tool} not found")
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        if measured and not (self.folder / "filter_parameters.svh").is_file():
            raise ModelError(f"{self.folder}: no filter_parameters.svh")
        self.image = self.folder / "model.vvp"
        command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-I", str(self.folder), "-o", str(self.image)]
        command += ["-DMEASURED"] if measured else []
        command += [str(ROOT / "model" / source) for source in SOURCES]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"model compile failed:\n{result.stderr}")
        self.runs = 0

    def run(self, frequency, amplitude, samples, code=8, onset=None):
        """Output samples (time, value) of one tone run.

        onset is the (start, rise) of a raised-cosine envelope in seconds.
        """
        self.runs += 1
        path = self.folder / f"tone_{self.runs}.txt"
        command = ["vvp", "-n", str(self.image), f"+frequency={frequency:.9g}", f"+amplitude={amplitude:.9g}",
                   f"+samples={samples}", f"+trim={code}", f"+out={path}"]
        if onset is not None:
            command += [f"+onset={onset[0] * 1e9:.6f}", f"+rise={onset[1] * 1e9:.6f}"]
        result = subprocess.run(command, capture_output=True, text=True, cwd=self.folder)
        if result.returncode != 0 or "fatal" in result.stdout.lower() or not path.is_file():
            raise ModelError(f"model run failed:\n{result.stdout}{result.stderr}")
        table = tone.read_columns(path, 2)
        if len(table) != samples:
            raise ModelError(f"{len(table)} output samples, {samples} asked for")
        return table[:, 0], table[:, 1]

    def response(self, frequency, amplitude=TAP_AMPLITUDE, code=8, settle=200, count=200):
        """Complex gain at a tone, output over input phasor, both read as the benches do."""
        time, values = self.run(frequency, amplitude, settle + count, code)
        output = tone.tone(values[settle:], frequency, response.SAMPLE_RATE)
        return complex(output / readout.input_phasor(amplitude, frequency, 0.0, time[settle]))

    def trim_readings(self, code):
        return self.response(trim.EDGE, code=code), self.response(trim.REFERENCE, code=code)

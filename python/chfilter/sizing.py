# ----------------------------------------------------------------------------
# sizing.py  capacitor scaling, noise, swing and settling budget
# ----------------------------------------------------------------------------
import itertools
import math
from fractions import Fraction

import numpy as np

from . import netlist
from .counts import NAMES, SUMMER, TYPED, Cell
from .response import PASSBAND_EDGE, SAMPLE_RATE, feedback_poly, numerator_poly

BOLTZMANN = 1.380649e-23
NOISE_TEMP = 273.15 + 85
OUTPUT_PEAK = 0.15            # per side at 0.6 Vpp differential
SWING_LIMIT = 0.25            # per side, highest node allowed
BETA_MIN = 0.4
VG_PARASITIC = 0.1e-12        # per side, OTA input pair
STORAGE = {"C11", "C12", "C13", "C22", "Cf"}
SWITCH_JUNCTION = 0.5e-9      # drain capacitance of an off hv switch, F/m
SETTLE_TAU = 45e-9 / 8.5      # 0.02 % inside a 45 ns window
GM_PER_ID = 20.0
KTC_BUDGET = 200e-6
EDGE_PER_GAIN_ERROR = 0.03 / 1e-3   # dB of passband edge per unit gain error in the pole loop

GRID = np.linspace(0.0, PASSBAND_EDGE, 161)[1:]


def zinv(freq):
    return np.exp(-2j * np.pi * np.asarray(freq) / SAMPLE_RATE)


def poly(coefficients, freq):
    """Evaluate a polynomial in z^-1 on a frequency grid."""
    z = zinv(freq)
    return sum(c * z ** k for k, c in enumerate(coefficients))


# ----------------------------------------------------------------------------
# transfer functions to the output
# ----------------------------------------------------------------------------

class Chain:
    """Node transfer functions of the cascade, the summer and the pole loop."""

    def __init__(self, cells, order, summer=SUMMER, freq=GRID):
        self.cells, self.order, self.summer, self.freq = cells, order, summer, freq
        self.stage = {name: poly(numerator_poly(cells[name]), freq) for name in order}
        feedback = poly(feedback_poly(cells["cell5"]), freq)
        self.loop = 1.0 / (1.0 + summer["Cd"] / summer["Cf"] * feedback)
        self.feedback = feedback
        self.total = summer["Cn"] / summer["Cf"] * self.loop
        for name in order:
            self.total = self.total * self.stage[name]

    def before(self, name):
        """Filter input to the input of a cell."""
        out = np.ones_like(self.freq, dtype=complex)
        for other in self.order:
            if other == name:
                return out
            out = out * self.stage[other]
        if name == "cell5":
            return self.total
        raise KeyError(name)

    def after(self, name):
        """Output of a cell to the filter output."""
        if name == "cell5":
            return -self.summer["Cd"] / self.summer["Cf"] * self.loop
        out = self.summer["Cn"] / self.summer["Cf"] * self.loop
        for other in reversed(self.order):
            if other == name:
                return out
            out = out * self.stage[other]
        raise KeyError(name)


def node_gains(cell, chain, name):
    """Input-referred magnitude of every OTA output node of a cell."""
    units = cell.units
    into = chain.before(name)
    nodes = {
        "C12": units["C10"] / units["C12"] * into,
        "C13": units["C10"] / units["C13"] * into,
    }
    if not cell.is_denominator:
        nodes["C11"] = units["C10"] / units["C11"] * into
        nodes["out"] = chain.stage[name] * into
    else:
        nodes["out"] = chain.feedback * into
    return nodes


def swing(cells, order):
    """Peak voltage per side of each node with the output held at full scale."""
    chain = Chain(cells, order)
    scale = OUTPUT_PEAK / np.abs(chain.total)
    peaks = {}
    for name in list(order) + ["cell5"]:
        for node, gain in node_gains(cells[name], chain, name).items():
            peaks[f"{name}.{node}"] = float(np.max(np.abs(gain) * scale))
    return peaks


def edge_shift(gain_db, beta):
    """Passband-edge shift in dB from the pole loop's finite OTA gain.

    The static gain error of a transfer is 1 / (A beta), and each 0.1 % of it
    moves the passband edge about 0.03 dB.
    """
    return EDGE_PER_GAIN_ERROR / (10 ** (gain_db / 20) * beta)


# ----------------------------------------------------------------------------
# feedback factors
# ----------------------------------------------------------------------------

def transfers(cell):
    """Feedback capacitor and input capacitors of each phase's transfer."""
    units = cell.units
    if cell.is_denominator:
        return {
            "phase4": ("C12", ["C10"]),
            "phase1": ("C22", ["C13", "C21"]),
            "phase2": ("C13", ["C12"]),
        }
    return {
        "phase4": ("C11", ["C10"]),
        "phase3": ("C12", ["C11"]),
        "phase2": ("C13", ["C12"]),
        "phase1": ("C22", ["C13", "C20", "C21"]),
    }


def plate_parasitic(capacitors):
    """Plates, held capacitors and switch junctions on a virtual ground (F).

    A held capacitor keeps its top plate on the virtual ground with its
    bottom plate floating, so its bottom-plate capacitance hangs there too.
    """
    total = netlist.VG_WIRE
    for cap, value in capacitors.items():
        share = netlist.TOP_PLATE + (netlist.BOTTOM_PLATE if cap in STORAGE else 0.0)
        width = min(max(netlist.SWITCH_W_PER_F * value, netlist.SWITCH_W_MIN), netlist.SWITCH_W_MAX)
        total += share * value + width * SWITCH_JUNCTION
    return total


def betas(cell, unit, parasitic=VG_PARASITIC):
    """Feedback factor of each transfer with the OTA input and plate parasitics."""
    units = cell.units
    stray = parasitic + plate_parasitic({cap: count * unit for cap, count in units.items()})
    out = {}
    for phase, (feedback, inputs) in transfers(cell).items():
        total = units[feedback] + sum(units[c] for c in inputs) + stray / unit
        out[phase] = units[feedback] / total
    return out


# ----------------------------------------------------------------------------
# kT/C noise
# ----------------------------------------------------------------------------

def noise_weights(cell, chain, name):
    """Mean squared in-band gain from each capacitor's sampled voltage."""
    units = cell.units
    after = chain.after(name)
    z = zinv(chain.freq)
    if cell.is_denominator:
        into = chain.total
        gains = {
            "C10": chain.feedback * into / into * after,
            "C12": (units["C21"] + units["C12"] * z) / units["C22"] * after,
            "C13": units["C13"] / units["C22"] * after,
            "C21": units["C21"] / units["C22"] * after,
            "C22": after,
        }
        gains["C10"] = chain.feedback * after
    else:
        stage = chain.stage[name]
        gains = {
            "C10": stage * after,
            "C11": units["C11"] / units["C10"] * stage * after,
            "C12": (units["C21"] + units["C12"] * z) / units["C22"] * after,
            "C13": units["C13"] / units["C22"] * after,
            "C20": units["C20"] / units["C22"] * after,
            "C21": units["C21"] / units["C22"] * after,
            "C22": after,
        }
    return {cap: float(np.mean(np.abs(g) ** 2)) for cap, g in gains.items()}


# Sampling events per cycle: a capacitor that samples a voltage takes kT/C
# when it samples and again when it transfers, a storage or feedback
# capacitor only when it is emptied.
EVENTS = {"C10": 2, "C11": 1, "C12": 1, "C13": 1, "C20": 2, "C21": 2, "C22": 1,
          "Cn": 2, "Cd": 2, "Cf": 1}


def ktc_coefficient(weights, units):
    """Differential output variance times the unit capacitance (V^2 F).

    Both sides add, and the noise folds white over 0 to fs/2, of which the
    passband holds a share of 2 fe/fs.
    """
    band = 2 * PASSBAND_EDGE / SAMPLE_RATE
    total = sum(EVENTS[cap] * weights[cap] / units[cap] for cap in weights)
    return 2 * BOLTZMANN * NOISE_TEMP * band * total


def allocate_units(coefficients, areas, budget=KTC_BUDGET):
    """Unit capacitance per block for the least total capacitance.

    Minimising sum(area u) under sum(coefficient / u) = budget^2 gives u
    proportional to sqrt(coefficient / area).
    """
    root = {b: math.sqrt(coefficients[b] / areas[b]) for b in coefficients}
    scale = sum(math.sqrt(coefficients[b] * areas[b]) for b in coefficients) / budget ** 2
    return {b: root[b] * scale for b in coefficients}


# ----------------------------------------------------------------------------
# count search
# ----------------------------------------------------------------------------

def reduced(top, bottom):
    ratio = Fraction(top, bottom)
    return ratio.numerator, ratio.denominator


def candidates(typed, limit=8, c13_max=40):
    """Counts that keep the three ratios of a cell exactly."""
    u = typed.units
    r10, r22 = reduced(u["C10"], u["C22"])
    r21, r12 = reduced(u["C21"], u["C12"])
    pairs = [(r10, r22, r21, r12)]
    if not typed.is_denominator:
        r20, r11 = reduced(u["C20"], u["C11"])
    for a, c in itertools.product(range(1, limit + 1), repeat=2):
        for b in range(1, limit + 1) if not typed.is_denominator else [None]:
            for c13 in range(1, c13_max + 1):
                units = {"C10": a * r10, "C22": a * r22, "C12": c * r12,
                         "C21": c * r21, "C13": c13}
                if b is not None:
                    units["C11"] = b * r11
                    units["C20"] = b * r20
                yield Cell(typed.name, units, typed.crossed)


def choose_counts(typed=TYPED, order=("cell1", "cell3", "cell4", "cell2"), units=None):
    """Least total units per cell with every beta and node inside its limit.

    Swing is checked with the other cells at their typed counts, which is
    exact because a cell's internal nodes depend only on its own counts and
    on the cells before it, whose outputs do not change with scaling.
    """
    from .counts import UNIT
    units = units or UNIT
    chosen = {}
    for name in list(order) + ["cell5"]:
        best = None
        unit_guess = units[name]
        for cell in candidates(typed[name]):
            if min(betas(cell, unit_guess).values()) < BETA_MIN:
                continue
            trial = dict(typed, **{name: cell})
            chain = Chain(trial, order)
            scale = OUTPUT_PEAK / np.abs(chain.total)
            peak = max(float(np.max(np.abs(g) * scale))
                       for node, g in node_gains(cell, chain, name).items() if node != "out")
            if peak > SWING_LIMIT:
                continue
            area = sum(cell.units.values())
            key = (area, -min(betas(cell, unit_guess).values()))
            if best is None or key < best[0]:
                best = (key, cell)
        if best is None:
            raise ValueError(f"no counts meet beta and swing for {name}")
        chosen[name] = best[1]
    return chosen


# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------

def summer_coefficient(chain):
    loop = chain.loop
    weights = {
        "Cn": float(np.mean(np.abs(SUMMER["Cn"] / SUMMER["Cf"] * loop) ** 2)),
        "Cd": float(np.mean(np.abs(SUMMER["Cd"] / SUMMER["Cf"] * loop) ** 2)),
        "Cf": float(np.mean(np.abs(loop) ** 2)),
    }
    return ktc_coefficient(weights, SUMMER)


def budget(cells, order, summer_units=4):
    """Noise coefficient, area and unit of every block."""
    chain = Chain(cells, order)
    coefficients, areas = {}, {}
    for name in list(order) + ["cell5"]:
        cell = cells[name]
        coefficients[name] = ktc_coefficient(noise_weights(cell, chain, name), cell.units)
        areas[name] = sum(cell.units.values())
    summer_scaled = {k: v * summer_units for k, v in SUMMER.items()}
    loop_weights = {
        "Cn": float(np.mean(np.abs(chain.loop) ** 2)),
        "Cd": float(np.mean(np.abs(chain.loop) ** 2)),
        "Cf": float(np.mean(np.abs(chain.loop) ** 2)),
    }
    coefficients["summer"] = ktc_coefficient(loop_weights, summer_scaled)
    areas["summer"] = sum(summer_scaled.values())
    units = allocate_units(coefficients, areas)
    return coefficients, areas, units


OTA_SELF_LOAD = 0.4e-12       # output junctions, CMFB and wiring, per side
SUMMER_TAU = 110e-9 / 8.5     # the summer settles over two phases
BENCH_LOAD = 1e-12
CURRENT_PER_ID = 3.0          # tail and both folding branches


def output_loads(cells, order, units, summer_units=4):
    """Capacitance that samples each block's output, by phase, per side."""
    blocks = list(order)
    loads = {}
    for position, name in enumerate(blocks):
        cell, unit = cells[name], units[name]
        if position + 1 < len(blocks):
            following = blocks[position + 1]
            phase1 = cells[following].units["C10"] * units[following]
        else:
            phase1 = SUMMER["Cn"] * summer_units * units["summer"]
        loads[name] = {"phase1": phase1, "phase2": 0.0,
                       "phase3": cell.units["C21"] * unit,
                       "phase4": cell.units["C20"] * unit}
    den = cells["cell5"]
    loads["cell5"] = {"phase1": SUMMER["Cd"] * summer_units * units["summer"],
                      "phase2": 0.0, "phase4": den.units["C21"] * units["cell5"]}
    loads["summer"] = {"phase3": den.units["C10"] * units["cell5"] + BENCH_LOAD}
    return loads


def phase_table(cells, order, units, summer_units=4):
    """Feedback factor, effective load and settling gm of every transfer."""
    loads = output_loads(cells, order, units, summer_units)
    rows = []
    for name in list(order) + ["cell5"]:
        cell, unit = cells[name], units[name]
        for phase, (feedback, inputs) in transfers(cell).items():
            cfb = cell.units[feedback] * unit
            cin = sum(cell.units[c] for c in inputs) * unit + VG_PARASITIC
            beta = cfb / (cfb + cin)
            cload = loads[name][phase] + OTA_SELF_LOAD + cfb * cin / (cfb + cin)
            rows.append((name, phase, beta, cload, cload / (beta * SETTLE_TAU)))
    unit = units["summer"] * summer_units
    cin = (SUMMER["Cn"] + SUMMER["Cd"]) * unit + VG_PARASITIC
    cfb = SUMMER["Cf"] * unit
    beta = cfb / (cfb + cin)
    cload = loads["summer"]["phase3"] + OTA_SELF_LOAD + cfb * cin / (cfb + cin)
    rows.append(("summer", "phase2", beta, cload, cload / (beta * SUMMER_TAU)))
    return rows


def supply_current(rows):
    """OTA current at the least gm/Id budgeted for the input pairs."""
    need = {}
    for name, _, _, _, gm in rows:
        need[name] = max(need.get(name, 0.0), gm)
    return {name: CURRENT_PER_ID * gm / GM_PER_ID for name, gm in need.items()}, need


def optimise_units(cells, order, summer_units=4, budget_v=KTC_BUDGET):
    """Units per block for the least OTA current at the kT/C budget."""
    from scipy.optimize import minimize

    coefficients, areas, start = budget(cells, order, summer_units)
    blocks = list(start)

    def unpack(x):
        return {b: math.exp(v) for b, v in zip(blocks, x)}

    def current(x):
        return sum(supply_current(phase_table(cells, order, unpack(x), summer_units))[0].values())

    def margin(x):
        units = unpack(x)
        return budget_v ** 2 - sum(coefficients[b] / units[b] for b in blocks)

    x0 = [math.log(start[b]) for b in blocks]
    result = minimize(current, x0, method="SLSQP",
                      constraints=[{"type": "ineq", "fun": lambda x: margin(x) * 1e9}],
                      options={"maxiter": 200, "ftol": 1e-12})
    if not result.success:
        raise RuntimeError(f"unit optimisation failed: {result.message}")
    return unpack(result.x), coefficients, areas


def main():
    order = ("cell1", "cell3", "cell4", "cell2")
    cells = choose_counts()
    units, coefficients, areas = optimise_units(cells, order)
    print("block     counts (C10 C11 C12 C13 C20 C21 C22)     unit pF  side pF  min beta")
    total = 0.0
    for name in list(order) + ["cell5"]:
        cell = cells[name]
        counts = " ".join(f"{cell.units.get(c, 0):3d}" for c in NAMES)
        side = areas[name] * units[name]
        total += side
        print(f"{name:8s}  {counts}   {units[name]*1e12:7.3f}  {side*1e12:7.2f}  "
              f"{min(betas(cell, units[name]).values()):.3f}")
    side = areas["summer"] * units["summer"]
    total += side
    print(f"summer    Cn Cf Cd at 4 units                     {units['summer']*1e12:7.3f}  {side*1e12:7.2f}")
    noise = math.sqrt(sum(coefficients[b] / units[b] for b in units))
    print(f"kT/C in band at 85 C {noise*1e6:.1f} uVrms, {total*1e12:.1f} pF per side")
    rows = phase_table(cells, order, units)
    currents, _ = supply_current(rows)
    print("block     phase   beta   load pF  gm mS")
    for name, phase, beta, cload, gm in rows:
        print(f"{name:8s}  {phase}  {beta:.3f}  {cload*1e12:7.2f}  {gm*1e3:6.2f}")
    for name, current in currents.items():
        print(f"{name:8s}  OTA current {current*1e3:.3f} mA")
    print(f"OTA total {sum(currents.values())*1e3:.2f} mA")
    for node, peak in swing(cells, order).items():
        print(f"  {node:12s} {peak:.3f} V")


if __name__ == "__main__":
    main()

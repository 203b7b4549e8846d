# ----------------------------------------------------------------------------
# charges.py  charge-step noise transfer of a switched-capacitor cell
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass

import numpy as np

PHASES = (1, 2, 3, 4)
REFERENCES = ("vcmi", "vcmo")
SIDES = {"p": "n", "n": "p"}

PLATE = re.compile(r"^XC(\w+?)([pn])_\w+\s+(\S+)\s+(\S+)\s+cap_cmim\b", re.M)
SWITCH = re.compile(r"^XS\d+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_hv_nmos\b", re.M)
GATE = re.compile(r"^[hl]([1-4])$")
SIGNAL = re.compile(r"^([a-z]+)([pn])$")


@dataclass(frozen=True)
class Schedule:
    """Plate connections of every capacitor of one half circuit, by phase.

    links[cap][phase] is (top, bottom) for every phase in which both plates
    are connected. A top plate is on "vg" or "ref", a bottom plate on "out",
    "ref" or a named input. A capacitor with sign -1 is cross-coupled: its
    driven plate takes the other side of the signal.
    """
    links: dict
    signs: dict


@dataclass(frozen=True)
class Steps:
    """One sample of a cell as a linear map of charges, inputs and kT/C events.

    The charges at the start of the next sample are A q + B u + E w, and the
    output read at the end of the output phase is C q + D u + F w.
    """
    capacitors: tuple
    inputs: tuple
    events: tuple
    A: np.ndarray
    B: np.ndarray
    E: np.ndarray
    C: np.ndarray
    D: np.ndarray
    F: np.ndarray


# ----------------------------------------------------------------------------
# schedule from a cell netlist
# ----------------------------------------------------------------------------

def classify(node, side):
    """Plate-side view of a node: kind and sign for side p or n."""
    if node == f"vg{side}":
        return "vg", 1
    if node in REFERENCES:
        return "ref", 1
    match = SIGNAL.match(node)
    if match and not match.group(1).startswith("vg"):
        return match.group(1), 1 if match.group(2) == SIDES[side] else -1
    raise ValueError(f"node {node} is neither a virtual ground, a reference nor a signal")


def half_schedule(text, side):
    plates = {}
    for cap, plate_side, top, bottom in PLATE.findall(text):
        if plate_side != side:
            continue
        if plates.setdefault(cap, (top, bottom)) != (top, bottom):
            raise ValueError(f"{cap}{side}: plates on different nodes")
    if not plates:
        raise ValueError(f"no capacitors on side {side}")

    touching, tied = {}, set()
    for first, gate, second in SWITCH.findall(text):
        match = GATE.match(gate)
        if not match:
            continue
        phase = int(match.group(1))
        if {first, second} == {f"vg{side}", "vcmi"}:
            tied.add(phase)
        for node, other in ((first, second), (second, first)):
            touching.setdefault(node, {}).setdefault(phase, set()).add(other)

    def plate(node, phase):
        if node == f"vg{side}":
            return "vg", 1
        reached = touching.get(node, {}).get(phase, set())
        if len(reached) > 1:
            raise ValueError(f"plate {node} reaches {sorted(reached)} in phase {phase}")
        return classify(next(iter(reached)), side) if reached else None

    links, signs = {}, {}
    for cap, (top, bottom) in plates.items():
        links[cap], seen = {}, set()
        for phase in PHASES:
            upper, lower = plate(top, phase), plate(bottom, phase)
            if upper is None or lower is None:
                continue
            if upper[0] not in ("vg", "ref") or lower[0] == "vg":
                raise ValueError(f"{cap}{side}: plates reversed in phase {phase}")
            kind = "ref" if upper[0] == "vg" and phase in tied else upper[0]
            links[cap][phase] = (kind, lower[0])
            if lower[0] != "ref":
                seen.add(lower[1])
        if not links[cap]:
            raise ValueError(f"{cap}{side}: never switched")
        if len(seen) > 1:
            raise ValueError(f"{cap}{side}: driven plate takes both sides")
        signs[cap] = seen.pop() if seen else 1
    return Schedule(links, signs)


def read_schedule(text):
    """Phase schedule of a generated cell netlist, from its switch gates.

    Both sides are read and must mirror each other. Gates other than the
    phase lines (the wake-up reset) are left out.
    """
    schedule = half_schedule(text, "p")
    if half_schedule(text, "n") != schedule:
        raise ValueError("sides p and n are switched differently")
    return schedule


# ----------------------------------------------------------------------------
# charge steps
# ----------------------------------------------------------------------------

def step(capacitors, schedule, output_phase):
    """Linear map of one sample, stepping charge through the four phases.

    Every capacitor that is connected in a phase and is not the feedback
    capacitor takes an independent kT/C charge when its switches open at
    the end of that phase. A charge left on the virtual ground moves to the
    feedback capacitor, so it shifts the output that other capacitors
    sample at the same edge.
    """
    names = tuple(sorted(schedule.links))
    if set(capacitors) != set(names):
        missing = sorted(set(names) ^ set(capacitors))
        raise ValueError(f"capacitors and schedule differ: {', '.join(missing)}")
    for cap in names:
        value = capacitors[cap]
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{cap}: capacitance {value} is not positive")
    if output_phase not in PHASES:
        raise ValueError(f"output phase {output_phase} is not one of {PHASES}")

    inputs = tuple(sorted({bottom for cap in names for _, bottom in schedule.links[cap].values()}
                          - {"out", "ref"}))
    events = tuple((cap, phase) for phase in PHASES for cap in names
                   if phase in schedule.links[cap] and schedule.links[cap][phase] != ("vg", "out"))
    size = len(names) + len(inputs) + len(events)
    basis = np.eye(size)
    charge = {cap: basis[index] for index, cap in enumerate(names)}
    level = {name: basis[len(names) + index] for index, name in enumerate(inputs)}
    level["ref"] = np.zeros(size)
    noise = {event: basis[len(names) + len(inputs) + index] for index, event in enumerate(events)}
    output = None

    for phase in PHASES:
        linked = {cap: schedule.links[cap][phase] for cap in names if phase in schedule.links[cap]}
        virtual = [cap for cap, (top, _) in linked.items() if top == "vg"]
        feedback = [cap for cap in virtual if linked[cap][1] == "out"]
        voltage = None

        # transfer at the virtual ground
        if virtual:
            if not feedback:
                raise ValueError(f"phase {phase}: charge reaches the virtual ground with no feedback capacitor")
            if any(schedule.signs[cap] < 0 for cap in feedback):
                raise ValueError(f"phase {phase}: cross-coupled feedback capacitor")
            held = sum(charge[cap] for cap in virtual)
            for cap in virtual:
                if cap not in feedback:
                    bottom = linked[cap][1]
                    charge[cap] = -capacitors[cap] * schedule.signs[cap] * level[bottom] + noise[(cap, phase)]
            rest = held - sum(charge[cap] for cap in virtual if cap not in feedback)
            voltage = -rest / sum(capacitors[cap] for cap in feedback)
            for cap in feedback:
                charge[cap] = -capacitors[cap] * voltage

        # sampling and reset
        for cap, (top, bottom) in linked.items():
            if top != "ref":
                continue
            if bottom == "out":
                if voltage is None:
                    raise ValueError(f"phase {phase}: {cap} samples an output that no transfer drives")
                driven = voltage
            else:
                driven = level[bottom]
            charge[cap] = -capacitors[cap] * schedule.signs[cap] * driven + noise[(cap, phase)]

        if phase == output_phase:
            if voltage is None:
                raise ValueError(f"phase {phase}: output read while no transfer drives it")
            output = voltage

    state = np.array([charge[cap] for cap in names])
    first, second = len(names), len(names) + len(inputs)
    return Steps(names, inputs, events,
                 state[:, :first], state[:, first:second], state[:, second:],
                 output[:first], output[first:second], output[second:])


def radius(steps):
    """Largest pole magnitude of a cell's sample map."""
    if not len(steps.A):
        return 0.0
    return float(np.max(np.abs(np.linalg.eigvals(steps.A))))


def transfers(steps, freq, sample_rate):
    """Output per input volt and per kT/C coulomb of every event, on a grid.

    Returns two dictionaries of complex arrays over freq, keyed by input
    name and by (capacitor, phase).
    """
    if radius(steps) > 1 + 1e-9:
        raise ValueError(f"cell is unstable (pole at {radius(steps):.4f})")
    drive = np.hstack([steps.B, steps.E])
    direct = np.concatenate([steps.D, steps.F])
    size = len(steps.A)
    table = np.empty((len(freq), drive.shape[1]), dtype=complex)
    for row, frequency in enumerate(np.asarray(freq, dtype=float)):
        z = np.exp(2j * np.pi * frequency / sample_rate)
        system = z * np.eye(size) - steps.A
        if np.linalg.cond(system) > 1e12:
            raise ValueError(f"pole on the unit circle at {frequency:.6g} Hz")
        table[row] = steps.C @ np.linalg.solve(system, drive) + direct
    count = len(steps.inputs)
    signal = {name: table[:, index] for index, name in enumerate(steps.inputs)}
    noise = {event: table[:, count + index] for index, event in enumerate(steps.events)}
    return signal, noise


def event_spectra(capacitors, steps, after, freq, sample_rate):
    """Output variance density of every kT/C event, per unit kT, over freq.

    after is the transfer from the cell output to the filter output. Each
    event has a charge variance of kT C, so its output density per kT is
    C |H after|^2, in V^2 per kT over the two-sided band.
    """
    _, noise = transfers(steps, freq, sample_rate)
    return {event: capacitors[event[0]] * np.abs(gain * after) ** 2 for event, gain in noise.items()}


def weights(capacitors, schedule, output_phase, after, freq, sample_rate):
    """Mean squared in-band gain of every capacitor's kT/C, shaping included.

    A capacitor contributes weight kT/C to the output variance per unit
    in-band share, summed over its events, which is the form that the old
    event count times squared gain took for white samples.
    """
    steps = step(capacitors, schedule, output_phase)
    if radius(steps) >= 1 - 1e-9:
        raise ValueError("charge is never cleared from the cell, so its noise has no finite band")
    out = dict.fromkeys(steps.capacitors, 0.0)
    for (cap, _), density in event_spectra(capacitors, steps, after, freq, sample_rate).items():
        out[cap] += capacitors[cap] * float(np.mean(density))
    return out

# ----------------------------------------------------------------------------
# loops.py  feedback network of every OTA in every phase
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from . import netlist, sizing
from .counts import IMPLEMENTED, ORDER, SUMMER_IMPLEMENTED, UNIT

BLOCKS = ORDER + ("cell5", "summer")
NEXT = dict(zip(ORDER, ORDER[1:] + ("summer",)))
SUMMER_STAGE_LOAD = 1e-12     # next stage on the filter output


@dataclass(frozen=True)
class Loop:
    block: str
    phase: str
    cf: float                 # feedback capacitance per side
    cin: float                # virtual-ground capacitance to ground per side
    cl: float                 # load on each output
    differential: bool        # False where the outputs are shorted

    @property
    def beta(self):
        return self.cf / (self.cf + self.cin) if self.differential else 0.0


def capacitors(block):
    if block == "summer":
        return {cap: count * UNIT["summer"] for cap, count in SUMMER_IMPLEMENTED.items()}
    cell = IMPLEMENTED[block]
    return {cap: count * UNIT[block] for cap, count in cell.units.items()}


def schedule(block):
    """Feedback, input and output-sampling capacitors of each phase."""
    if block == "summer":
        return {"phase1": None,
                "phase2": ("Cf", ["Cn", "Cd"], ["next"]),
                "phase3": ("Cf", ["Cn", "Cd"], ["next"])}
    if block == "cell5":
        return {"phase4": ("C12", ["C10"], ["C21"]),
                "phase1": ("C22", ["C13", "C21"], ["next"]),
                "phase2": ("C13", ["C12"], []),
                "phase3": None}
    return {"phase4": ("C11", ["C10"], ["C20"]),
            "phase3": ("C12", ["C11"], ["C21"]),
            "phase2": ("C13", ["C12"], []),
            "phase1": ("C22", ["C13", "C20", "C21"], ["next"])}


def next_stage(block, phase):
    """Capacitance that the following block samples from this output.

    Cell 5 samples the summer over phases 2 and 3, and the output pin's
    next stage only in phase 3.
    """
    if block == "summer":
        pin = SUMMER_STAGE_LOAD if phase == "phase3" else 0.0
        return capacitors("cell5")["C10"] * (1 + netlist.BOTTOM_PLATE) + pin
    if block == "cell5":
        return capacitors("summer")["Cd"] * (1 + netlist.BOTTOM_PLATE)
    following = NEXT[block]
    cap = "Cn" if following == "summer" else "C10"
    return capacitors(following)[cap] * (1 + netlist.BOTTOM_PLATE)


def virtual_ground_parasitic(block):
    """Plates, held capacitors and switch junctions on each virtual ground."""
    return sizing.plate_parasitic(capacitors(block))


def loops():
    """Every OTA's loop in every phase, idle phases included."""
    out = []
    for block in BLOCKS:
        caps = capacitors(block)
        parasitic = virtual_ground_parasitic(block)
        for phase, entry in schedule(block).items():
            if entry is None:
                out.append(Loop(block, phase, 0.0, parasitic, netlist.OUT_WIRE, False))
                continue
            feedback, inputs, sampled = entry
            cf = caps[feedback]
            cin = sum(caps[c] for c in inputs) + parasitic
            cl = netlist.OUT_WIRE + netlist.BOTTOM_PLATE * cf
            for cap in sampled:
                cl += next_stage(block, phase) if cap == "next" else caps[cap] * (1 + netlist.BOTTOM_PLATE)
            out.append(Loop(block, phase, cf, cin, cl, True))
    # With rst asserted the outputs sit on vcmo and the CMFB node on its
    # bias, so neither loop exists and the reset phase adds no row.
    return out


def ota_scale(block):
    return netlist.OTA_SCALE[block]


def ota_compensation(block):
    return netlist.OTA_COMPENSATION.get(block, 1.0)


def ota_source(block):
    return netlist.OTA_SOURCE.get(block, 1.0)

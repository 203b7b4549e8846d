# ----------------------------------------------------------------------------
# netlist.py  types out the FIR cell and summer netlists
# ----------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

from .counts import IMPLEMENTED, SUMMER_IMPLEMENTED, UNIT

CMIM_DENSITY = 1.5e-3         # F/m2
CMIM_EDGE = 40e-12            # F/m of perimeter, from the kit model
# Plate estimates: Metal5 to substrate is 7.1 aF/um2 in the kit's extraction
# rules, 0.5 % of the MIM density, doubled here for fringe and routing.
BOTTOM_PLATE = 0.01           # share of C, estimate
TOP_PLATE = 0.005
SWITCH_LENGTH = 0.45e-6
SWITCH_W_PER_F = 2.0e6        # 2 um of switch per pF switched
SWITCH_W_MIN = 1.0e-6
SWITCH_W_MAX = 16.0e-6
DIFFUSION = 0.34e-6           # source and drain extension beside the gate
GATE_PER_W = 2.5e-9           # hv gate capacitance when on, F/m
DRIVER_LOAD = 0.3e-12         # load of one phase_driver at k=1
VG_WIRE = 20e-15
OUT_WIRE = 30e-15
PLATE_WIRE = 5e-15

# Drawn cells are simulated extracted, so their wire loads are left out.
DRAWN = {"den_cell"}

# Input-stage multiplier of the phase drivers inside a drawn cell, sized for
# its extracted wiring
DRAWN_DRIVER_INPUT = 4

# OTA width multiplier per block, the settling gm of the sizing table scaled
# to 4.3 mA of OTA current in all at 0.51 mA and 2.27 mS per unit of k
OTA_SCALE = {"cell1": 0.85, "cell3": 1.2, "cell4": 1.6, "cell2": 2.15,
             "cell5": 1.6, "summer": 1.05}

# Output compensation multiplier per block. The drawn cell 5 carries some
# 270 fF of wiring on each folding node, which left its idle-phase
# common-mode loop at 53 deg at fast_hot with 1.0 and 59 deg with 1.36.
OTA_COMPENSATION = {"cell5": 1.36}

# Output source current multiplier per block. The sources alone pull an
# output up while the OTA slews, and cell 1 takes the whole input, so a
# full-scale tone at the stopband edge stepped its output by 0.7 V a phase
# and slewed through most of each phase with the sources at 1.0.
OTA_SOURCE = {"cell1": 2.0}

OTHER = {"p": "n", "n": "p"}


class Block:
    """Accumulates the devices of one cell and the gate load of each phase."""

    def __init__(self, name, unit):
        self.name = name
        self.unit = unit
        self.lines = []
        self.gate_load = {}
        self.count = 0

    def section(self, title):
        self.lines += ["", f"* {title}"]

    def switch(self, node_a, node_b, phase, capacitance, note=""):
        width = min(max(SWITCH_W_PER_F * capacitance, SWITCH_W_MIN), SWITCH_W_MAX)
        width = round(width * 1e7) / 1e7
        self.count += 1
        area = width * DIFFUSION
        perimeter = 2 * (width + DIFFUSION)
        self.lines.append(
            f"XS{self.count} {node_a} {phase} {node_b} vss sg13_hv_nmos "
            f"w={width*1e6:.2f}u l={SWITCH_LENGTH*1e6:.2f}u ng=1 "
            f"as={area*1e12:.4f}p ad={area*1e12:.4f}p ps={perimeter*1e6:.3f}u pd={perimeter*1e6:.3f}u"
            + (f"  $ {note}" if note else ""))
        self.gate_load[phase] = self.gate_load.get(phase, 0.0) + width * GATE_PER_W

    def capacitor(self, name, plus, minus, value):
        """An array of unit plates, with one fractional plate for any remainder.

        Every plate of a block has the unit's size, so a ratio rests on the
        count alone and not on the edge term of differently sized plates.
        A drawn cell splits the remainder and any odd unit into two equal
        half plates instead, so that each side fills whole mirrored pairs of
        its common-centroid array.
        """
        count = int(round(value / self.unit, 9))
        remainder = value - count * self.unit
        if remainder < 1e-18:
            remainder = 0.0
        split = self.name in DRAWN and bool(count % 2 or remainder)
        if split:
            count -= count % 2
        side = plate_side(self.unit)
        for index in range(1, count + 1):
            self.lines.append(
                f"XC{name}_{index} {plus} {minus} cap_cmim w={side*1e6:.3f}u l={side*1e6:.3f}u")
        if split:
            rest = value - count * self.unit
            half = plate_side(rest / 2)
            for index in (1, 2):
                self.lines.append(
                    f"XC{name}_h{index} {plus} {minus} cap_cmim w={half*1e6:.3f}u l={half*1e6:.3f}u"
                    f"  $ {rest / 2 / self.unit:.3f} unit, {half_reason(rest / self.unit)}")
        elif remainder:
            fraction = plate_side(remainder)
            self.lines.append(
                f"XC{name}_f {plus} {minus} cap_cmim w={fraction*1e6:.3f}u l={fraction*1e6:.3f}u"
                f"  $ {remainder / self.unit:.3f} unit")
        self.lines.append(f"CB{name} {minus} vss {BOTTOM_PLATE*value*1e15:.2f}f  $ plate estimate")
        self.lines.append(f"CT{name} {plus} vss {TOP_PLATE*value*1e15:.2f}f  $ plate estimate")


def half_reason(rest):
    """What a pair of half plates stands in for, rest in units."""
    if abs(rest - 1) < 1e-9:
        return "half of the odd unit"
    if rest > 1:
        return f"half of the odd unit and the {rest - 1:.3f} remainder"
    return f"half of the {rest:.3f} remainder"


def plate_side(value):
    """Side of a square cap_cmim plate whose area and edge terms add up to value."""
    return (-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_DENSITY * value)) / (2 * CMIM_DENSITY)


def plate_value(width, length):
    """Capacitance of a cap_cmim plate, area and edge terms."""
    return CMIM_DENSITY * width * length + CMIM_EDGE * 2 * (width + length)


PLATE = re.compile(r"^XC(\w+?)([pn])_(\w+)\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u", re.M)


def read_plates(text):
    """Plates of each capacitor side in a generated netlist, as (name, side) to (w, l) lists."""
    out = {}
    for name, side, _, width, length in PLATE.findall(text):
        out.setdefault((name, side), []).append((float(width) * 1e-6, float(length) * 1e-6))
    return out


def read_capacitors(text):
    """Capacitance per side of every capacitor of a generated netlist (side p)."""
    return {name: sum(plate_value(w, l) for w, l in plates)
            for (name, side), plates in read_plates(text).items() if side == "p"}


# Plate switches open in two steps. Every switch on a top plate (to a
# virtual ground or to vcmi) takes the early line h of its phase, and every
# switch on a bottom plate (to a signal, an output or vcmo) takes the late
# line l, which falls 1.3 to 1.6 ns later. A capacitor's top plate is
# therefore open before its bottom switch injects its channel charge, so that
# charge cannot change what the capacitor holds. The late line is the early
# one through the two hv inverters of phase_delay.


def early(phase):
    return phase


def late(phase):
    return "l" + phase[1:]


def sampling_branch(block, cap, value, source, polarity, sample, dump):
    """A capacitor pair that samples a differential source and dumps it.

    The driven plate of side p takes source p when the polarity is +1, and
    source n when it is -1, which sets the sign of the branch. The source
    is sampled over every phase in sample, and held at the end of the last.
    """
    block.section(f"{cap} sampling branch, {value*1e15:.0f} fF per side")
    for side in "pn":
        taken = side if polarity > 0 else OTHER[side]
        top, bottom = f"{cap.lower()}t{side}", f"{cap.lower()}b{side}"
        block.capacitor(f"{cap}{side}", top, bottom, value)
        for phase in sample:
            block.switch(top, "vcmi", early(phase), value)
            block.switch(bottom, f"{source}{taken}", late(phase), value)
        for phase in dump:
            block.switch(top, f"vg{side}", early(phase), value)
    common_ground(block, cap, value, dump)


def common_ground(block, cap, value, phases):
    """Bottom plates of a dumping pair to the output common mode.

    A fixed reference, rather than a short between the two sides, keeps the
    common-mode charge of each transfer off the virtual grounds.
    """
    for phase in phases:
        for side in "pn":
            block.switch(f"{cap.lower()}b{side}", "vcmo", late(phase), value)


def storage_branch(block, cap, value, feedback, dump):
    """A capacitor that takes a charge as feedback and later dumps it."""
    block.section(f"{cap} storage, {value*1e15:.0f} fF per side")
    for side in "pn":
        top, bottom = f"{cap.lower()}t{side}", f"{cap.lower()}b{side}"
        block.capacitor(f"{cap}{side}", top, bottom, value)
        for phase in feedback + dump:
            block.switch(top, f"vg{side}", early(phase), value)
        for phase in feedback:
            block.switch(bottom, f"out{OTHER[side]}", late(phase), value)
    common_ground(block, cap, value, dump)


def feedback_branch(block, cap, value, feedback, reset):
    """The output feedback capacitor, emptied away from the virtual ground.

    Its top plate leaves the virtual ground while it is reset, because
    grounding its bottom plates there would dump its charge into the
    transfer that the OTA makes in that phase.
    """
    block.section(f"{cap} feedback, {value*1e15:.0f} fF per side")
    for side in "pn":
        top, bottom = f"{cap.lower()}t{side}", f"{cap.lower()}b{side}"
        block.capacitor(f"{cap}{side}", top, bottom, value)
        for phase in feedback:
            block.switch(top, f"vg{side}", early(phase), value)
            block.switch(bottom, f"out{OTHER[side]}", late(phase), value)
        for phase in reset:
            block.switch(top, "vcmi", early(phase), value)
    common_ground(block, cap, value, reset)


def polarity(cell, cap):
    # Each dump inverts, so a positive coefficient samples the opposite side.
    return -cell.sign(cap)


def driver_strength(block, line, wire=0.0):
    load = block.gate_load.get(line, 0.0) + wire
    return max(1, math.ceil(load / DRIVER_LOAD)), load


def driver_input(block):
    return f" kin={DRAWN_DRIVER_INPUT}" if block.name in DRAWN else ""


def drivers(block):
    """Local early and late phase drivers, sized by the gate load of each line."""
    block.section("phase drivers")
    for index in range(1, 5):
        strength, load = driver_strength(block, f"h{index}")
        block.lines.append(f"XD{index} ph{index} h{index} vdd vddh vss phase_driver k={strength}{driver_input(block)}"
                           f"  $ {load*1e15:.0f} fF of gates")
    block.section("late phase lines")
    for index in range(1, 5):
        strength, load = driver_strength(block, f"l{index}")
        block.lines.append(f"XE{index} h{index} l{index} vddh vss phase_delay k={strength}"
                           f"  $ {load*1e15:.0f} fF of gates")
    block.lines.append(f"XDR cmrst hr vdd vddh vss phase_driver k=1{driver_input(block)}")


def amplifier(block, ota_scale, compensation=1.0, source=1.0):
    block.section("amplifier")
    extra = f" kc={compensation}" if compensation != 1.0 else ""
    extra += f" ks={source}" if source != 1.0 else ""
    block.lines.append(f"XA vgp vgn outp outn ibias vcmi vcmo h1 h3 hr en vdd vss ota k={ota_scale}{extra}")
    block.section("common-mode reset of the virtual grounds")
    block.switch("vgp", "vcmi", "hr", 1e-12)
    block.switch("vgn", "vcmi", "hr", 1e-12)
    if block.name in DRAWN:
        return
    block.section("wire load estimates")
    for node, value in (("vgp", VG_WIRE), ("vgn", VG_WIRE), ("outp", OUT_WIRE), ("outn", OUT_WIRE)):
        block.lines.append(f"CW{node} {node} vss {value*1e15:.0f}f  $ estimate")


def numerator(name, file_name):
    cell, unit = IMPLEMENTED[name], UNIT[name]
    c = {cap: count * unit for cap, count in cell.units.items()}
    block = Block(file_name, unit)
    sampling_branch(block, "C10", c["C10"], "in", polarity(cell, "C10"), ["h1"], ["h4"])
    storage_branch(block, "C11", c["C11"], ["h4"], ["h3"])
    storage_branch(block, "C12", c["C12"], ["h3"], ["h2"])
    storage_branch(block, "C13", c["C13"], ["h2"], ["h1"])
    sampling_branch(block, "C20", c["C20"], "out", polarity(cell, "C20"), ["h4"], ["h1"])
    sampling_branch(block, "C21", c["C21"], "out", polarity(cell, "C21"), ["h3"], ["h1"])
    feedback_branch(block, "C22", c["C22"], ["h1"], ["h2"])
    amplifier(block, OTA_SCALE[name], source=OTA_SOURCE.get(name, 1.0))
    ports = "inp inn outp outn h1 h2 h3 h4 l1 l2 l3 l4 hr ibias vcmi vcmo en vdd vss"
    return block, ports


def denominator():
    cell, unit = IMPLEMENTED["cell5"], UNIT["cell5"]
    c = {cap: count * unit for cap, count in cell.units.items()}
    block = Block("den_cell", unit)
    # C10 loads the summer from the start of its transfer in phase 2. Taken
    # in phase 3 alone, its 9 pF pulled the summer output back toward vcmo
    # and left it 3.6 % short at the end of phase 3.
    sampling_branch(block, "C10", c["C10"], "in", polarity(cell, "C10"), ["h2", "h3"], ["h4"])
    storage_branch(block, "C12", c["C12"], ["h4"], ["h2"])
    storage_branch(block, "C13", c["C13"], ["h2"], ["h1"])
    # Fixed C21 sits at 96 % so that the bank spans -4 % to +4 %.
    sampling_branch(block, "C21", 0.96 * c["C21"], "out", polarity(cell, "C21"), ["h4"], ["h1"])
    block.section("C21 trim bank")
    for side in "pn":
        block.lines.append(f"XT{side} c21t{side} c21b{side} g0 g1 g2 g3 vss trim_bank c21={c['C21']:.4g}")
    feedback_branch(block, "C22", c["C22"], ["h1"], ["h2"])
    block.section("output rest while idle")
    block.switch("outp", "outn", "h3", 1e-12)
    amplifier(block, OTA_SCALE["cell5"], OTA_COMPENSATION["cell5"])
    drivers(block)
    block.section("trim bit drivers")
    block.lines += [f"XG{bit} trim{bit} g{bit} vdd vddh vss phase_driver k=1{driver_input(block)}" for bit in range(4)]
    ports = "inp inn outp outn ph1 ph2 ph3 ph4 cmrst trim0 trim1 trim2 trim3 ibias vcmi vcmo en vdd vddh vss"
    return block, ports


def summer():
    unit = UNIT["summer"]
    c = {cap: count * unit for cap, count in SUMMER_IMPLEMENTED.items()}
    block = Block("summer", unit)
    sampling_branch(block, "Cn", c["Cn"], "x", -1, ["h1"], ["h2", "h3"])
    sampling_branch(block, "Cd", c["Cd"], "d", +1, ["h1"], ["h2", "h3"])
    block.section(f"Cf feedback, {c['Cf']*1e15:.0f} fF per side")
    for side in "pn":
        block.capacitor(f"Cf{side}", f"vg{side}", f"cfb{side}", c["Cf"])
        for phase in ("h2", "h3"):
            block.switch(f"cfb{side}", f"out{OTHER[side]}", late(phase), c["Cf"])
    common_ground(block, "Cf", c["Cf"], ["h1"])
    block.section("reset while sampling")
    block.switch("vgp", "vcmi", "h1", c["Cf"])
    block.switch("vgn", "vcmi", "h1", c["Cf"])
    block.switch("outp", "outn", "h1", c["Cf"])
    amplifier(block, OTA_SCALE["summer"])
    ports = "xp xn dp dn outp outn h1 h2 h3 h4 l1 l2 l3 l4 hr ibias vcmi vcmo en vdd vss"
    return block, ports


def render(block, ports, description):
    rule = "*" + "-" * 77
    head = [rule, f"* {block.name}.spice  {description}", rule,
            "* Generated by python/chfilter/netlist.py from the unit counts; do not edit.",
            "", f".subckt {block.name} {ports}"]
    return "\n".join(head + block.lines + [".ends", ""])


def build():
    blocks = []
    for index, name in ((1, "cell1"), (2, "cell2"), (3, "cell3"), (4, "cell4")):
        block, ports = numerator(name, f"fir_cell{index}")
        blocks.append((block, ports, f"numerator FIR cell {index}"))
    block, ports = denominator()
    blocks.append((block, ports, "denominator FIR cell with C21 trim"))
    block, ports = summer()
    blocks.append((block, ports, "output summer of the pole loop"))
    return blocks


def shared_load(blocks):
    """Gate load that the shared drivers of the top level see, per line."""
    total = {}
    for block, _, _ in blocks:
        if block.name == "den_cell":
            continue
        for line, load in block.gate_load.items():
            total[line] = total.get(line, 0.0) + load
    return total


def main(argv=sys.argv[1:]):
    folder = Path(argv[0] if argv else "cells")
    for block, ports, description in build():
        (folder / f"{block.name}.spice").write_text(render(block, ports, description))
        print(f"{block.name}: {block.count} switches")
    for line, load in sorted(shared_load(build()).items()):
        print(f"shared {line}: {load*1e15:.0f} fF, k={max(1, math.ceil(load / DRIVER_LOAD))}")


if __name__ == "__main__":
    main()

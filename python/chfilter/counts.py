# ----------------------------------------------------------------------------
# counts.py  capacitor unit counts of the five FIR cells
# ----------------------------------------------------------------------------
from dataclasses import dataclass
from fractions import Fraction

NAMES = ("C10", "C11", "C12", "C13", "C20", "C21", "C22")


@dataclass(frozen=True)
class Cell:
    name: str
    units: dict
    crossed: frozenset = frozenset()

    def sign(self, cap):
        return -1 if cap in self.crossed else 1

    def ratio(self, top, bottom):
        return Fraction(self.units[top], self.units[bottom])

    def coefficients(self):
        """Signed ratios C10/C22, C20/C11 and C21/C12 that set the response."""
        gain = self.sign("C10") * self.ratio("C10", "C22")
        first = self.sign("C20") * self.ratio("C20", "C11") if "C11" in self.units else None
        second = self.sign("C21") * self.ratio("C21", "C12")
        return gain, first, second

    @property
    def is_denominator(self):
        return "C11" not in self.units


def _cell(name, c10, c11, c12, c13, c20, c21, c22, crossed=()):
    values = dict(zip(NAMES, (c10, c11, c12, c13, c20, c21, c22)))
    return Cell(name, {k: v for k, v in values.items() if v is not None}, frozenset(crossed))


# Typed-in counts per side
# Design of CMOS IIR switched-capacitor filters using FIR sections, Table 4.3.
# A single-ended pair (columns a and b) weighs half of one capacitor, so a
# fully differential cell takes half the listed count on a crossed branch.
TYPED = {
    "cell1": _cell("cell1", 5, 5, 5, 5, 1, 4, 8, crossed=("C10", "C20")),
    "cell2": _cell("cell2", 1, 1, 3, 1, 1, 5, 3),
    "cell3": _cell("cell3", 1, 1, 8, 1, 1, 9, 4),
    "cell4": _cell("cell4", 1, 1, 3, 1, 1, 2, 3),
    "cell5": _cell("cell5", 10, None, 10, 10, None, 7, 13, crossed=("C21",)),
}

SUMMER = {"Cn": 1, "Cd": 1, "Cf": 1}

# Implemented counts per side
# Each cell keeps its three ratios exactly. C13 and the pairs C10/C22,
# C11/C20 and C12/C21 are rescaled for a feedback factor of 0.4 or more in
# every transfer with the plate and switch parasitics of sizing.betas, and
# for swing.
# These are the least-area counts that sizing.choose_counts finds.
IMPLEMENTED = {
    "cell1": _cell("cell1", 5, 5, 5, 5, 1, 4, 8, crossed=("C10", "C20")),
    "cell2": _cell("cell2", 3, 3, 3, 3, 3, 5, 9),
    "cell3": _cell("cell3", 4, 4, 8, 6, 4, 9, 16),
    "cell4": _cell("cell4", 2, 2, 3, 3, 2, 2, 6),
    "cell5": _cell("cell5", 10, None, 10, 8, None, 7, 13, crossed=("C21",)),
}

# Summer counts, scaled from Cn = Cd = Cf = 1
SUMMER_IMPLEMENTED = {"Cn": 4, "Cd": 4, "Cf": 4}

# Unit capacitor per block (F), from sizing.optimise_units rounded to 10 fF
UNIT = {
    "cell1": 0.86e-12,
    "cell3": 0.58e-12,
    "cell4": 2.13e-12,
    "cell2": 2.01e-12,
    "cell5": 0.90e-12,
    "summer": 1.76e-12,
}

# Cascade order of the numerator cells (commutes, chosen for swing)
ORDER = ("cell1", "cell3", "cell4", "cell2")

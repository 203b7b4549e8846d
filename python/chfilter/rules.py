# ----------------------------------------------------------------------------
# rules.py  LU.b and wide-line spacing measured on a GDS
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV   = (1, 0)
CONT    = (6, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
METAL   = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
           "Metal5": (67, 0), "TopMetal2": (134, 0)}
TIE_REACH = 20.0          # um, LU.b
CIRCLE_POINTS = 64


class RulesError(RuntimeError):
    pass


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layers: tuple
    width: float          # beside a line wider than this
    run: float            # over a parallel run longer than this
    space: float          # the least space, um


SPACING = (
    SpacingRule("M1.wide",    ("Metal1",), 0.30, 1.0, 0.22),
    SpacingRule("Mn.wide",    ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    SpacingRule("Mx.wide10",  ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.60),
    SpacingRule("TM2.wide",   ("TopMetal2",), 5.0, 50.0, 5.0),
)


def load(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: not readable as a layout ({error})") from None
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise RulesError(f"{path}: no cell {cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RulesError(f"{path}: {len(tops)} top cells, name one")
        top = tops[0]
    return layout, top


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius):
    """Polygon inside a circle of this radius, in database units."""
    step = 2 * math.pi / CIRCLE_POINTS
    points = [db.Point(round(radius * math.cos(i * step)), round(radius * math.sin(i * step)))
              for i in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latch_up(layout, top):
    """N+ areas outside an NWell with any part beyond TIE_REACH of a substrate tie.

    A tie is P+ Activ outside an NWell that holds a contact. Returns the
    violating areas, the N+ area count and the tie count.
    """
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged().interacting(cont)
    reach = round(TIE_REACH / layout.dbu)
    covered = db.Region()
    for tie in ties.each():
        covered.insert(tie.minkowski_sum(circle(reach), False))
    beyond = (nplus - covered.merged()).merged()
    return nplus.interacting(beyond), nplus.count(), ties.count()


def wide_spacing(layout, top, rule, name):
    """Edge pairs closer than the rule beside a line wider than its width."""
    metal = region(layout, top, METAL[name])
    half = round(rule.width / 2 / layout.dbu)
    # Opening by half the width keeps only what is wider than the width. Mode 5
    # keeps the corners square, so a wide rectangle comes back whole.
    wide = metal.sized(-half, -half, 5).sized(half, half, 5) & metal
    if wide.is_empty():
        return db.EdgePairs()
    space, run = round(rule.space / layout.dbu), round(rule.run / layout.dbu) + 1
    # Wide parts against each other, then against the rest of the layer.
    pairs = wide.space_check(space, False, db.Metrics.Projection, None, run, None)
    pairs += wide.separation_check(metal - wide, space, False, db.Metrics.Projection, None, run, None)
    return pairs


def check(path, cell=None):
    """Counts of every rule on the layout, violations first."""
    layout, top = load(path, cell)
    beyond, nplus, ties = latch_up(layout, top)
    counts = {"LU.b": beyond.count()}
    for rule in SPACING:
        counts[rule.name] = sum(wide_spacing(layout, top, rule, name).count() for name in rule.layers)
    return counts, {"cell": top.name, "nplus": nplus, "ties": ties}


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        counts, facts = check(args.gds, args.cell)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(f"rules {facts['cell']}: {facts['nplus']} N+ areas outside NWell, {facts['ties']} substrate ties")
    for name, count in counts.items():
        print(f"rules {facts['cell']}: {name:10s} {count} violations")
    failed = sum(counts.values())
    print(f"rules {facts['cell']}: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

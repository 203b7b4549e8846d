# ----------------------------------------------------------------------------
# test_netlist.py  capacitor arrays and ratios of the generated cells
# ----------------------------------------------------------------------------
import re
from collections import Counter
from fractions import Fraction
from pathlib import Path

import pytest

from chfilter import netlist
from chfilter.counts import SUMMER, TYPED, UNIT

CELLS = Path(__file__).resolve().parents[2] / "cells"
FILES = {"fir_cell1": "cell1", "fir_cell2": "cell2", "fir_cell3": "cell3",
         "fir_cell4": "cell4", "den_cell": "cell5"}
TRIM_CODE = 8
TOLERANCE = 2e-4


def capacitors(text):
    caps = netlist.read_capacitors(text)
    bank = re.search(r"trim_bank c21=(\S+)", text)
    if bank:
        caps["C21"] += float(bank.group(1)) * TRIM_CODE * 0.08 / 15
    return caps


def coefficients(caps):
    out = {"C10/C22": caps["C10"] / caps["C22"], "C21/C12": caps["C21"] / caps["C12"]}
    if "C11" in caps:
        out["C20/C11"] = caps["C20"] / caps["C11"]
    return out


def typed_coefficients(cell, code=TRIM_CODE):
    out = {"C10/C22": float(cell.ratio("C10", "C22")), "C21/C12": float(cell.ratio("C21", "C12"))}
    if "C11" in cell.units:
        out["C20/C11"] = float(cell.ratio("C20", "C11"))
    else:
        out["C21/C12"] *= 0.96 + code * 0.08 / 15
    return out


def ratio_errors(text, cell):
    built, typed = coefficients(capacitors(text)), typed_coefficients(cell)
    return {key: built[key] / typed[key] - 1 for key in typed}


# ---------------------------------------------------------------- committed netlists

@pytest.mark.parametrize("stem", sorted(FILES))
def test_ratios_of_each_cell(stem):
    errors = ratio_errors((CELLS / f"{stem}.spice").read_text(), TYPED[FILES[stem]])
    assert all(abs(error) < TOLERANCE for error in errors.values()), errors


def test_summer_ratios():
    caps = capacitors((CELLS / "summer.spice").read_text())
    assert caps["Cn"] / caps["Cf"] == pytest.approx(SUMMER["Cn"] / SUMMER["Cf"], rel=TOLERANCE)
    assert caps["Cd"] / caps["Cf"] == pytest.approx(SUMMER["Cd"] / SUMMER["Cf"], rel=TOLERANCE)


@pytest.mark.parametrize("stem", sorted(FILES) + ["summer"])
def test_one_unit_size_per_block(stem):
    text = (CELLS / f"{stem}.spice").read_text()
    plates = re.findall(r"^XC(\w+?)([pn])_(\w+)\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s", text, re.M)
    assert len({width for _, _, index, width in plates if index.isdigit()}) == 1
    others = {}
    for name, side, index, width in plates:
        if not index.isdigit():
            others.setdefault((name, side), []).append((index[0], width))
    for key, found in others.items():
        assert [kind for kind, _ in found] in (["f"], ["h", "h"]), key
        assert len({width for _, width in found}) == 1, key


def test_drawn_sides_fill_mirrored_pairs():
    text = (CELLS / "den_cell.spice").read_text()
    unit = netlist.plate_value(*(2 * [netlist.plate_side(UNIT["cell5"])]))
    for (name, side), plates in netlist.read_plates(text).items():
        counts = Counter(plates)
        assert all(count % 2 == 0 for count in counts.values()), (name, side, counts)
    # half plates stand in for the 0.72 remainder of C21 and the odd unit of C22
    halves = {name: netlist.plate_value(*plates[-1]) for (name, side), plates in netlist.read_plates(text).items()
              if side == "p" and len(set(plates)) > 1}
    assert sorted(halves) == ["C21", "C22"]
    assert 2 * halves["C21"] == pytest.approx(0.72 * UNIT["cell5"], rel=TOLERANCE)
    assert 2 * halves["C22"] == pytest.approx(unit, rel=TOLERANCE)


@pytest.mark.parametrize("stem", sorted(FILES) + ["summer"])
def test_no_multiplier(stem):
    text = (CELLS / f"{stem}.spice").read_text()
    assert not re.search(r"\sm\s*=", text)


def test_committed_netlists_are_the_generator_output():
    for block, ports, description in netlist.build():
        assert (CELLS / f"{block.name}.spice").read_text() == netlist.render(block, ports, description)


# ---------------------------------------------------------------- the checks themselves

def test_a_missing_unit_is_found():
    text = (CELLS / "fir_cell3.spice").read_text()
    slipped = re.sub(r"^XCC12p_8 .*\n", "", text, flags=re.M)
    assert slipped != text
    errors = ratio_errors(slipped, TYPED["cell3"])
    assert errors["C21/C12"] == pytest.approx(Fraction(8, 7) - 1, rel=1e-3)


def test_a_swapped_pair_is_found():
    cell = TYPED["cell2"]
    text = (CELLS / "fir_cell2.spice").read_text()
    swapped = text.replace("XCC10p_", "XCTMPp_").replace("XCC22p_", "XCC10p_").replace("XCTMPp_", "XCC22p_")
    errors = ratio_errors(swapped, cell)
    assert abs(errors["C10/C22"]) > 0.5


def test_plate_value_against_hand_figure():
    # 10 um square: 150 fF of area and 1.6 fF of edge
    assert netlist.plate_value(10e-6, 10e-6) == pytest.approx(151.6e-15, rel=1e-6)
    assert netlist.plate_value(*(2 * [netlist.plate_side(900e-15)])) == pytest.approx(900e-15, rel=1e-9)


def test_netlist_without_capacitors_fails():
    with pytest.raises(KeyError):
        ratio_errors("* empty\n.subckt x a b\n.ends\n", TYPED["cell2"])

# ----------------------------------------------------------------------------
# test_cap_array.py  centroids of the drawn capacitor array
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

import den_cell  # noqa: E402
import netlist  # noqa: E402
import pya  # noqa: E402

from chfilter.netlist import plate_value  # noqa: E402

SIDES = [f"c{name}t{side}" for name in ("10", "12", "13", "21", "22") for side in "pn"]

# The script snaps each plate's place to 5 nm.
TOLERANCE = 0.01    # um


@pytest.fixture(scope="module")
def plates():
    """Top-plate net and MIM box of every plate of the array, as placed."""
    devices, _, _ = netlist.flatten(netlist.parse([ROOT / source for source in den_cell.SOURCES]), "den_cell")
    groups, _ = den_cell.array_groups(devices)
    layout = pya.Layout()
    layout.dbu = 0.001
    rows = den_cell.array_rows(den_cell.Kit(layout), groups)
    den_cell.stack(rows)
    return [(top, box.moved(pya.DVector(0, row.y))) for row in rows for top, _, box in row.plates]


def centroids(placed):
    """Capacitance-weighted centre of each side, by top-plate net."""
    sums = {}
    for net, box in placed:
        weight = plate_value(box.width() * 1e-6, box.height() * 1e-6)
        entry = sums.setdefault(net, [0.0, 0.0, 0.0])
        entry[0] += weight
        entry[1] += weight * box.center().x
        entry[2] += weight * box.center().y
    return {net: (x / weight, y / weight) for net, (weight, x, y) in sums.items()}


def off_centre(placed):
    """Sides whose centroid misses the centre of the array's frame."""
    frame = pya.DBox()
    for _, box in placed:
        frame += box
    centre = frame.center()
    out = {}
    for net, (x, y) in centroids(placed).items():
        if net != "vss" and math.hypot(x - centre.x, y - centre.y) > TOLERANCE:
            out[net] = (round(x - centre.x, 3), round(y - centre.y, 3))
    return out


# ---------------------------------------------------------------- the drawn array

def test_every_side_on_the_centre(plates):
    assert sorted(centroids(plates)) == sorted(SIDES + ["vss"])
    assert off_centre(plates) == {}


def test_rows_at_one_pitch(plates):
    bottoms = sorted({round(box.bottom, 3) for net, box in plates if net == "vss" and box.height() > 20})
    steps = {round(high - low, 3) for low, high in zip(bottoms, bottoms[1:])}
    assert len(steps) == 1, steps


def test_half_plates_in_pairs(plates):
    for net in ("c21tp", "c21tn", "c22tp", "c22tn"):
        sizes = sorted(round(box.width(), 3) for side, box in plates if side == net)
        small = [size for size in sizes if size < sizes[-1]]
        assert len(small) == 2 and small[0] == small[1], (net, sizes)


# ---------------------------------------------------------------- the check itself

def test_a_moved_plate_is_found(plates):
    moved = list(plates)
    index = next(i for i, (net, _) in enumerate(moved) if net == "c22tp")
    dummy = next(i for i, (net, box) in enumerate(moved) if net == "vss")
    (net, box), (other, spare) = moved[index], moved[dummy]
    moved[index], moved[dummy] = (net, spare), (other, box)
    assert "c22tp" in off_centre(moved)


def test_an_odd_count_is_refused():
    units = {("c22", side): [netlist.Device(f"xcc22{side}_{index}", "cmim", [f"c22t{side}", f"c22b{side}"],
                                            24.44, 24.44) for index in range(13)] for side in "pn"}
    dummy = netlist.Device("dummy", "cmim", ["vss", "vss"], 24.44, 24.44)
    with pytest.raises(den_cell.LayoutError):
        den_cell.centroid_array(units, dummy, 6)

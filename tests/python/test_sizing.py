# ----------------------------------------------------------------------------
# test_sizing.py  counts, feedback factors, swing and noise budget
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from chfilter import counts, netlist, sizing

ROOT = Path(__file__).resolve().parents[2]


def test_search_finds_the_committed_counts():
    chosen = sizing.choose_counts()
    for name, cell in chosen.items():
        assert cell.units == counts.IMPLEMENTED[name].units


def test_every_transfer_has_beta_of_0_4():
    for name in counts.ORDER + ("cell5",):
        betas = sizing.betas(counts.IMPLEMENTED[name], counts.UNIT[name])
        assert min(betas.values()) >= 0.4, (name, betas)


def test_typed_cell3_fails_beta():
    betas = sizing.betas(counts.TYPED["cell3"], 0.6e-12)
    assert betas["phase2"] < 0.12


def test_swing_of_every_node():
    peaks = sizing.swing(counts.IMPLEMENTED, counts.ORDER)
    assert max(peaks.values()) == pytest.approx(0.243, abs=0.002)
    assert max(peaks.values()) <= sizing.SWING_LIMIT


def test_order_1234_swings_higher():
    peaks = sizing.swing(counts.TYPED, ("cell1", "cell2", "cell3", "cell4"))
    assert max(peaks.values()) == pytest.approx(0.266, abs=0.002)


def test_committed_units_meet_ktc_budget():
    coefficients, _, _ = sizing.budget(counts.IMPLEMENTED, counts.ORDER)
    variance = sum(coefficients[b] / counts.UNIT[b] for b in coefficients)
    assert math.sqrt(variance) <= sizing.KTC_BUDGET * 1.01


def test_halving_units_breaks_budget():
    coefficients, _, _ = sizing.budget(counts.IMPLEMENTED, counts.ORDER)
    variance = sum(coefficients[b] / (0.5 * counts.UNIT[b]) for b in coefficients)
    assert math.sqrt(variance) > sizing.KTC_BUDGET * 1.3


def test_generated_cells_are_committed():
    for block, ports, description in netlist.build():
        text = netlist.render(block, ports, description)
        assert (ROOT / "cells" / f"{block.name}.spice").read_text() == text, block.name


def test_edge_shift_from_gain():
    # 1 / (A beta) of 0.1 % moves the edge 0.03 dB
    assert sizing.edge_shift(20 * math.log10(2500), 0.4) == pytest.approx(0.03, rel=1e-9)
    assert sizing.edge_shift(20 * math.log10(2500), 0.2) == pytest.approx(0.06, rel=1e-9)
    assert sizing.edge_shift(76 + 20 * math.log10(2), 0.4) == pytest.approx(sizing.edge_shift(76, 0.4) / 2)
    assert sizing.edge_shift(76, 0.4) > 0

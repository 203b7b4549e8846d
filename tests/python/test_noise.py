# ----------------------------------------------------------------------------
# test_noise.py  noise estimate and loop table
# ----------------------------------------------------------------------------
import math

import pytest

from chfilter import loops, noise, sizing

from .test_sizing import ROOT


def test_netlist_capacitors_match_counts():
    caps = noise.netlist_capacitors(ROOT / "cells")
    assert caps["cell2"]["C22"] == pytest.approx(9 * 2.01e-12, rel=1e-4)
    assert caps["cell1"]["C20"] == pytest.approx(0.86e-12, rel=1e-4)
    assert caps["summer"]["Cf"] == pytest.approx(4 * 1.76e-12, rel=1e-4)


def test_netlist_without_capacitors_fails(tmp_path):
    for stem in noise.FILES:
        (tmp_path / f"{stem}.spice").write_text(".subckt x a b\n.ends\n")
    with pytest.raises(ValueError):
        noise.netlist_capacitors(tmp_path)


def test_ktc_scales_with_temperature_and_capacitance():
    caps = noise.netlist_capacitors(ROOT / "cells")
    hot = noise.ktc_variance(caps, 358.15)
    assert math.sqrt(hot) == pytest.approx(200e-6, rel=0.02)
    cold = noise.ktc_variance(caps, 358.15 / 2)
    assert hot / cold == pytest.approx(2.0, rel=1e-9)
    halved = {b: {c: v / 2 for c, v in d.items()} for b, d in caps.items()}
    assert noise.ktc_variance(halved, 358.15) / hot == pytest.approx(2.0, rel=1e-9)


def test_ota_variance_known_answer():
    loop = loops.Loop("summer", "phase3", cf=1e-12, cin=1e-12, cl=1e-12, differential=True)
    density = {"summer": 10e-9}
    variance = noise.ota_variance([(loop, 60.0, 60.0, 10e6)], density)
    expected = (10e-9) ** 2 / 0.25 * math.pi / 2 * 10e6 * 0.4 * noise.weights()["summer"]["Cf"]
    assert variance == pytest.approx(expected, rel=1e-12)
    doubled = noise.ota_variance([(loop, 60.0, 60.0, 10e6)], {"summer": 20e-9})
    assert doubled / variance == pytest.approx(4.0, rel=1e-12)


def test_every_block_has_every_phase():
    table = loops.loops()
    for block in loops.BLOCKS:
        phases = {loop.phase for loop in table if loop.block == block}
        assert {"phase1", "phase2", "phase3"} <= phases
        assert ("phase4" in phases) == (block != "summer")


def test_loop_beta_follows_sizing():
    table = {(l.block, l.phase): l for l in loops.loops()}
    cell3 = table[("cell3", "phase2")]
    assert cell3.cf == pytest.approx(6 * 0.58e-12)
    assert 0.35 < cell3.beta < 0.45
    assert table[("cell5", "phase3")].differential is False


def test_cell_loops_keep_beta_of_0_4_with_parasitics():
    for loop in loops.loops():
        if loop.differential and loop.block != "summer":
            assert loop.beta >= 0.4, (loop.block, loop.phase, loop.beta)


def test_summer_beta_is_set_by_its_ratios():
    # Cn = Cd = Cf leaves the summer at most 1/3, which its two-phase
    # transfer pays for.
    summer = [l for l in loops.loops() if l.block == "summer" and l.differential]
    assert all(0.3 < l.beta < 1 / 3 for l in summer)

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
    weight = noise.weights()["summer"]["Cf"]
    results = [(loop, 60.0, 60.0, 10e6)]
    # white density alone: e^2 / beta^2 over pi fc / 2, an in-band share of 0.4
    variance = noise.ota_variance(results, {"summer": 10e-9}, {"summer": 10e-9})
    expected = (10e-9) ** 2 / 0.25 * math.pi / 2 * 10e6 * 0.4 * weight
    assert variance == pytest.approx(expected, rel=1e-12)
    doubled = noise.ota_variance(results, {"summer": 20e-9}, {"summer": 20e-9})
    assert doubled / variance == pytest.approx(4.0, rel=1e-12)


def test_ota_variance_adds_in_band_excess_without_folding():
    loop = loops.Loop("summer", "phase3", cf=1e-12, cin=1e-12, cl=1e-12, differential=True)
    weight = noise.weights()["summer"]["Cf"]
    results = [(loop, 60.0, 60.0, 10e6)]
    white = noise.ota_variance(results, {"summer": 10e-9}, {"summer": 10e-9})
    flicker = noise.ota_variance(results, {"summer": 10e-9}, {"summer": 30e-9})
    excess = ((30e-9) ** 2 - (10e-9) ** 2) * (800e3 - 1e3) / 0.25 * weight
    assert flicker - white == pytest.approx(excess, rel=1e-12)
    # an in-band density below the floor takes nothing away
    low = noise.ota_variance(results, {"summer": 10e-9}, {"summer": 5e-9})
    assert low == pytest.approx(white, rel=1e-12)


RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: {count}
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.xa.xinp.nsg13_lv_pmos\tvoltage-density
\t3\tonoise_n.xa.xinp.nsg13_lv_pmos_flicker\tvoltage-density
\t4\tonoise_n.xa.xsnkp.nsg13_hv_nmos\tvoltage-density
\t5\tonoise_n.xa.xrbpc.nr1\tvoltage-density
Values:
 0\t1e6
\t5e-9
\t4e-9
\t3e-9
\t1e-9
\t2e-9
 1\t1e7
\t5e-9
\t1e-9
\t0
\t4e-9
\t2e-9
"""


def test_read_raw_and_rank_contributions(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.format(count=6))
    names, values = noise.read_raw(path)
    assert names[2] == "onoise_n.xa.xinp.nsg13_lv_pmos"
    assert values[1, 0] == pytest.approx(1e7)
    # generators are left out, and the order follows the power at each point
    at, ranked = noise.largest_contributions(names, values, 1.2e6, count=2)
    assert at == pytest.approx(1e6)
    assert ranked == [("n.xa.xinp", pytest.approx(0.64)), ("n.xa.xrbpc", pytest.approx(0.16))]
    at, ranked = noise.largest_contributions(names, values, 9e6, count=2)
    assert ranked == [("n.xa.xsnkp", pytest.approx(0.64)), ("n.xa.xrbpc", pytest.approx(0.16))]


def test_read_raw_fails_on_garbled_files(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.format(count=7))
    with pytest.raises(ValueError):
        noise.read_raw(path)
    path.write_text(RAW.format(count=6).replace("Values:", "Data:"))
    with pytest.raises(ValueError):
        noise.read_raw(path)
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / "missing.raw")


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


def test_combined_shares_weigh_blocks_by_their_noise(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.format(count=6))
    names, values = noise.read_raw(path)
    shares = noise.device_shares(names, values, 1e6)
    assert shares == {"xinp": pytest.approx(0.64), "xsnkp": pytest.approx(0.04), "xrbpc": pytest.approx(0.16)}
    other = {"xinp": 0.1, "xsnkp": 0.9}
    ranked = noise.combined_shares({"cell1": shares, "cell2": other}, {"cell1": 3.0, "cell2": 1.0})
    assert ranked[0] == ("xinp", pytest.approx(0.75 * 0.64 + 0.25 * 0.1))
    assert dict(ranked)["xsnkp"] == pytest.approx(0.75 * 0.04 + 0.25 * 0.9)
    with pytest.raises(ValueError):
        noise.combined_shares({"cell1": shares}, {"cell1": 0.0})

# ----------------------------------------------------------------------------
# test_noise.py  noise estimate and loop table
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from chfilter import charges, loops, noise, sizing
from chfilter.charges import Schedule
from chfilter.response import SAMPLE_RATE

from .test_sizing import ROOT

FREQ = np.array([1e3, 100e3, 400e3, 800e3, 1.3e6])
ZINV = np.exp(-2j * np.pi * FREQ / SAMPLE_RATE)
KT = sizing.BOLTZMANN * 358.15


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
    assert math.sqrt(hot) == pytest.approx(185.8e-6, rel=0.002)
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


# ----------------------------------------------------------------------------
# charge steps against hand results
# ----------------------------------------------------------------------------

def integrator():
    # sample in phase 1, dump in phase 2, feedback held throughout
    links = {"Cs": {1: ("ref", "in"), 2: ("vg", "ref")},
             "Cf": {phase: ("vg", "out") for phase in charges.PHASES}}
    return Schedule(links, {"Cs": 1, "Cf": 1})


def storage_stage():
    # Cs samples and dumps into Cm, Cm dumps into Cf, Cf is reset in phase 4
    links = {"Cs": {1: ("ref", "in"), 2: ("vg", "ref")},
             "Cm": {2: ("vg", "out"), 3: ("vg", "ref")},
             "Cf": {3: ("vg", "out"), 4: ("ref", "ref")}}
    return Schedule(links, {"Cs": 1, "Cm": 1, "Cf": 1})


def test_integrator_transfers():
    caps = {"Cs": 1e-12, "Cf": 4e-12}
    steps = charges.step(caps, integrator(), 3)
    assert steps.events == (("Cs", 1), ("Cs", 2))
    signal, noise_gain = charges.transfers(steps, FREQ, SAMPLE_RATE)
    assert signal["in"] == pytest.approx(0.25 / (1 - ZINV), rel=1e-12)
    # the charge left on Cs at its dump stays off Cf
    assert noise_gain[("Cs", 1)] == pytest.approx(-1 / (4e-12 * (1 - ZINV)), rel=1e-12)
    assert noise_gain[("Cs", 2)] == pytest.approx(1 / (4e-12 * (1 - ZINV)), rel=1e-12)
    # an integrator holds its charge, so its in-band noise is unbounded
    with pytest.raises(ValueError):
        charges.weights(caps, integrator(), 3, 1.0, FREQ, SAMPLE_RATE)


def test_storage_noise_is_shaped_with_a_zero_at_dc():
    caps = {"Cs": 1e-12, "Cm": 2e-12, "Cf": 4e-12}
    steps = charges.step(caps, storage_stage(), 3)
    assert [event for event in steps.events if event[0] == "Cm"] == [("Cm", 3)]
    signal, noise_gain = charges.transfers(steps, FREQ, SAMPLE_RATE)
    assert signal["in"] == pytest.approx(np.full(len(FREQ), 0.25), rel=1e-12)
    assert noise_gain[("Cm", 3)] == pytest.approx((1 - ZINV) / 4e-12, rel=1e-12)
    assert abs(noise_gain[("Cm", 3)][0]) * 4e-12 < 2e-3
    assert abs(noise_gain[("Cs", 1)]) == pytest.approx(np.full(len(FREQ), 0.25e12), rel=1e-12)
    assert abs(noise_gain[("Cf", 4)]) == pytest.approx(np.full(len(FREQ), 0.25e12), rel=1e-12)


def test_weights_known_answer_and_factor_of_two():
    grid = sizing.GRID
    shaping = float(np.mean(np.abs(1 - np.exp(-2j * np.pi * grid / SAMPLE_RATE)) ** 2))
    caps = {"Cs": 1e-12, "Cm": 2e-12, "Cf": 4e-12}
    gains = charges.weights(caps, storage_stage(), 3, 1.0, grid, SAMPLE_RATE)
    assert gains["Cs"] == pytest.approx(2 * (1 / 4) ** 2, rel=1e-12)
    assert gains["Cm"] == pytest.approx((2 / 4) ** 2 * shaping, rel=1e-12)
    assert gains["Cf"] == pytest.approx(1.0, rel=1e-12)
    assert 0.45 < shaping < 0.52

    # 2C against C: weight four times, kT/C variance twice
    double = charges.weights(dict(caps, Cs=2e-12), storage_stage(), 3, 1.0, grid, SAMPLE_RATE)
    assert double["Cs"] / gains["Cs"] == pytest.approx(4.0, rel=1e-12)
    assert (double["Cs"] / 2e-12) / (gains["Cs"] / 1e-12) == pytest.approx(2.0, rel=1e-12)
    wide = charges.weights(dict(caps, Cf=8e-12), storage_stage(), 3, 1.0, grid, SAMPLE_RATE)
    assert wide["Cs"] / gains["Cs"] == pytest.approx(0.25, rel=1e-12)

    # output density of one event, per kT, over the band
    steps = charges.step(caps, storage_stage(), 3)
    spectra = charges.event_spectra(caps, steps, 2.0, FREQ, SAMPLE_RATE)
    expected = 2e-12 * np.abs(2 * (1 - ZINV) / 4e-12) ** 2
    assert spectra[("Cm", 3)] == pytest.approx(expected, rel=1e-12)


def netlist_steps(stem, block):
    schedule = charges.read_schedule((ROOT / "cells" / f"{stem}.spice").read_text())
    caps = noise.netlist_capacitors(ROOT / "cells")[block]
    steps = charges.step(caps, schedule, noise.OUTPUT_PHASE[block])
    return caps, schedule.signs, charges.transfers(steps, FREQ, SAMPLE_RATE)[1]


@pytest.mark.parametrize("stem,block", [("fir_cell1", "cell1"), ("fir_cell3", "cell3")])
def test_numerator_storage_noise_follows_the_cell_equation(stem, block):
    c, signs, gains = netlist_steps(stem, block)
    first = signs["C20"] * c["C20"] / c["C11"]
    second = signs["C21"] * c["C21"] / c["C12"]
    expected = {
        ("C13", 1): (1 - ZINV) / c["C22"],
        ("C12", 2): (second - (1 - ZINV)) / c["C22"],
        ("C11", 3): (first - (1 - ZINV) * (second + ZINV)) / c["C22"],
    }
    for event, hand in expected.items():
        assert np.abs(gains[event]) == pytest.approx(np.abs(hand), rel=1e-9), event
    assert abs(gains[("C13", 1)][0]) * c["C22"] < 2e-3
    assert np.abs(gains[("C22", 2)]) == pytest.approx(np.full(len(FREQ), 1 / c["C22"]), rel=1e-9)


def test_denominator_storage_noise_follows_the_cell_equation():
    c, signs, gains = netlist_steps("den_cell", "cell5")
    assert signs["C21"] == -1
    second = -c["C21"] / c["C12"]
    assert np.abs(gains[("C13", 1)]) == pytest.approx(np.abs((1 - ZINV) / c["C22"]), rel=1e-9)
    assert np.abs(gains[("C12", 2)]) == pytest.approx(np.abs((second - (1 - ZINV)) / c["C22"]), rel=1e-9)
    # C10 samples over phases 2 and 3, and only its last opening counts
    assert np.abs(gains[("C10", 2)]) == pytest.approx(np.zeros(len(FREQ)), abs=1e-3)


def test_netlist_signal_transfers_match_the_cell_equations():
    from chfilter.counts import IMPLEMENTED
    from chfilter.response import feedback_poly, numerator_poly

    schedules = noise.netlist_schedules(ROOT / "cells")
    caps = noise.netlist_capacitors(ROOT / "cells")
    for block in ("cell1", "cell2", "cell3", "cell4"):
        steps = charges.step(caps[block], schedules[block], 1)
        signal, _ = charges.transfers(steps, FREQ, SAMPLE_RATE)
        ideal = sizing.poly(numerator_poly(IMPLEMENTED[block]), FREQ)
        assert signal["in"] == pytest.approx(ideal, rel=1e-3), block
    steps = charges.step(caps["cell5"], schedules["cell5"], 1)
    signal, _ = charges.transfers(steps, FREQ, SAMPLE_RATE)
    # C21 sits 0.27 % above its count at trim code 8
    assert signal["in"] == pytest.approx(sizing.poly(feedback_poly(IMPLEMENTED["cell5"]), FREQ), rel=0.01)
    steps = charges.step(caps["summer"], schedules["summer"], 3)
    signal, _ = charges.transfers(steps, FREQ, SAMPLE_RATE)
    assert signal["x"] == pytest.approx(np.ones(len(FREQ)), rel=1e-3)
    assert signal["d"] == pytest.approx(-np.ones(len(FREQ)), rel=1e-3)


def test_white_capacitors_keep_their_old_weights():
    caps = noise.netlist_capacitors(ROOT / "cells")
    new = noise.ktc_weights(caps)
    old = noise.weights()
    for block, gains in new.items():
        for cap, weight in gains.items():
            white = sizing.EVENTS[cap] * old[block][cap]
            if cap in ("C11", "C12", "C13"):
                assert weight < white, (block, cap)
            elif block != "cell5":
                assert weight == pytest.approx(white, rel=1e-6), (block, cap)
            else:
                assert weight == pytest.approx(white, rel=0.01), (block, cap)


def test_ktc_figure_from_charge_steps():
    caps = noise.netlist_capacitors(ROOT / "cells")
    variance = noise.ktc_variance(caps, 358.15)
    gains = noise.ktc_weights(caps)
    by_hand = 2 * KT * 0.4 * sum(w / caps[b][c] for b, g in gains.items() for c, w in g.items())
    assert variance == pytest.approx(by_hand, rel=1e-12)
    assert math.sqrt(variance) == pytest.approx(185.8e-6, rel=0.002)


# ----------------------------------------------------------------------------
# garbled input
# ----------------------------------------------------------------------------

def test_capacitor_missing_from_the_schedule_fails():
    caps = {"Cs": 1e-12, "Cm": 2e-12, "Cf": 4e-12, "Cx": 1e-12}
    with pytest.raises(ValueError):
        charges.step(caps, storage_stage(), 3)
    with pytest.raises(ValueError):
        charges.step({"Cs": 1e-12, "Cf": 4e-12}, storage_stage(), 3)


@pytest.mark.parametrize("value", [-1e-12, 0.0, float("nan")])
def test_capacitance_that_is_not_positive_fails(value):
    with pytest.raises(ValueError):
        charges.step({"Cs": 1e-12, "Cm": value, "Cf": 4e-12}, storage_stage(), 3)


def test_dump_without_feedback_fails():
    links = {"Cs": {1: ("ref", "in"), 2: ("vg", "ref")},
             "Cf": {3: ("vg", "out"), 4: ("ref", "ref")}}
    with pytest.raises(ValueError):
        charges.step({"Cs": 1e-12, "Cf": 1e-12}, Schedule(links, {"Cs": 1, "Cf": 1}), 3)
    with pytest.raises(ValueError):
        charges.step({"Cs": 1e-12, "Cm": 2e-12, "Cf": 4e-12}, storage_stage(), 1)


def test_garbled_netlists_fail():
    text = (ROOT / "cells" / "fir_cell3.spice").read_text()
    lines = text.splitlines()
    # C20 without its switches
    unswitched = [line for line in lines if not (line.startswith("XS") and " c20" in line)]
    with pytest.raises(ValueError):
        charges.read_schedule("\n".join(unswitched))
    # C13 never dumped keeps its charge for ever
    dump = (["c13tp", "h1"], ["c13tn", "h1"])
    kept = [line for line in lines if not (line.startswith("XS") and line.split()[1:3] in dump)]
    schedule = charges.read_schedule("\n".join(kept))
    caps = noise.netlist_capacitors(ROOT / "cells")["cell3"]
    with pytest.raises(ValueError):
        charges.weights(caps, schedule, 1, 1.0, FREQ, SAMPLE_RATE)
    # one side switched on another phase
    with pytest.raises(ValueError):
        charges.read_schedule(text.replace("XS29 c13tn h1 vgn", "XS29 c13tn h3 vgn"))
    # a block without its schedule
    first = noise.netlist_schedules(ROOT / "cells")["cell1"]
    with pytest.raises(ValueError):
        noise.ktc_variance(noise.netlist_capacitors(ROOT / "cells"), 358.15, {"cell1": first})

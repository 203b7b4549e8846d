# ----------------------------------------------------------------------------
# test_model.py  model parameters, calibration and Icarus runs
# ----------------------------------------------------------------------------
import math
import sys

import numpy as np
import pytest

from chfilter import counts, model, readout, response, taps, tone, trim

from .test_sizing import ROOT

sys.path.insert(0, str(ROOT / "benches"))

TONES = (200e3, 800e3, 1.2e6)
CASES = ROOT / "tests" / "cases"


def flat(gain_db):
    return np.array([-1.0, 0.0, 1.0]), np.full(3, gain_db)


def cell_values(name):
    return model.capacitors(ROOT / "cells" / model.NETLISTS[name])


# ----------------------------------------------------------------------------
# netlists and gain curve
# ----------------------------------------------------------------------------

def test_capacitors_add_the_unit_plates_of_both_sides(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("XCC10p_1 a b cap_cmim w=10.000u l=10.000u\nXCC10p_2 a b cap_cmim w=10.000u l=10.000u\n"
                    "XCC10p_f a b cap_cmim w=5.000u l=5.000u  $ 0.250 unit\n"
                    "XCC10n_1 c d cap_cmim w=20.000u l=10.000u\nXCC10n_2 c d cap_cmim w=5.000u l=5.000u\n")
    # 151.6 fF per 10 um plate, 38.3 fF per 5 um plate, 306.4 fF for 20 um by 10 um
    assert model.capacitors(path)["C10"] == pytest.approx((2 * 151.6 + 38.3 + 306.4 + 38.3) / 2 * 1e-15, rel=1e-9)


def test_a_plate_on_other_nodes_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("XCC10p_1 a b cap_cmim w=10.000u l=10.000u\nXCC10p_2 a x cap_cmim w=10.000u l=10.000u\n"
                    "XCC10n_1 c d cap_cmim w=10.000u l=10.000u\n")
    with pytest.raises(model.ModelError):
        model.capacitors(path)


def test_a_branch_with_one_side_or_no_netlist_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("XCC10p a b cap_cmim w=10.000u l=10.000u\n")
    with pytest.raises(model.ModelError):
        model.capacitors(path)
    with pytest.raises(model.ModelError):
        model.capacitors(tmp_path / "missing.spice")


@pytest.mark.parametrize("name", ["cell1", "cell2", "cell3", "cell4", "cell5"])
def test_generated_netlists_give_the_implemented_ratios(name):
    cell = counts.IMPLEMENTED[name]
    drawn = model.netlist_cell(name, cell_values(name)).ratios
    for key, value in drawn.items():
        top, bottom = key.split("_")
        assert value == pytest.approx(cell.sign(top) * cell.units[top] / cell.units[bottom], rel=2e-4), key


def test_gain_curve_reads_the_bench_lines():
    log = "\n".join(f"vod {v:.1f} gain_db {76 - 10 * v * v:.4f}" for v in np.arange(-0.6, 0.61, 0.1))
    swing, gain = model.gain_curve("operating point check failed at target 0.6\n" + log)
    assert len(swing) == 13 and np.all(np.diff(swing) > 0)
    assert model.open_loop_gain((swing, gain), 0.5) == pytest.approx(10 ** (73.5 / 20), rel=1e-9)


@pytest.mark.parametrize("log", ["vod 0.1 gain_db 70\nvod 0.2 gain_db 70",
                                 "\n".join(f"vod {v} gain_db 70" for v in (-0.2, -0.1, 0.1, 0.2, 0.3)),
                                 "\n".join(f"vod {v} gain_db nan" for v in (-0.2, -0.1, 0, 0.1, 0.2)),
                                 "\n".join(f"vod {v} gain_db 7e1x" for v in (-0.2, -0.1, 0, 0.1, 0.2))])
def test_a_short_or_garbled_gain_curve_fails(log):
    with pytest.raises(model.ModelError):
        model.gain_curve(log)


def test_gain_curve_of_a_typical_run_leaves_out_its_railed_points_beyond_the_swing():
    swing, gain = model.gain_curve((CASES / "ota_gain_typical.log").read_text())
    assert list(swing) == pytest.approx(np.round(np.arange(-8, 9) * 0.1, 1))
    assert model.open_loop_gain((swing, gain), 0.0) == pytest.approx(10 ** (97.078 / 20), rel=1e-9)
    assert model.open_loop_gain((swing, gain), -0.5) == pytest.approx(10 ** (95.8954 / 20), rel=1e-9)


def test_gain_curve_railed_inside_the_swing_fails():
    with pytest.raises(model.ModelError, match=r"held 0\) at \+0.40 V"):
        model.gain_curve((CASES / "ota_gain_railed.log").read_text())


@pytest.mark.parametrize("line, refused", [("swing 0.25 gain_db 95.8954", True),
                                           ("swing -0.25 gain_db 95.8954", True),
                                           ("swing 0.3 gain_db 93.3338", False),
                                           ("swing -0.4 gain_db 32.3352", False)])
def test_the_used_swing_reaches_the_first_point_at_its_end(line, refused):
    text = (CASES / "ota_gain_typical.log").read_text()
    assert text.count(f"{line} held 1\n") == 1
    text = text.replace(f"{line} held 1\n", f"{line} held 0\n")
    if refused:
        with pytest.raises(model.ModelError, match="inside the used swing"):
            model.gain_curve(text)
    else:
        swing, _ = model.gain_curve(text)
        assert len(swing) == 16 and 2 * float(line.split()[1]) not in swing


@pytest.mark.parametrize("log", ["\n".join(f"vod {v} gain_db 70 held 2" for v in (-0.6, -0.3, 0, 0.3, 0.6)),
                                 "\n".join(f"vod {v} gain_db 70 held" for v in (-0.6, -0.3, 0, 0.3, 0.6)),
                                 "\n".join(f"vod {v} gain_db 70 held 1" for v in (-0.4, -0.2, 0, 0.2, 0.4))])
def test_a_garbled_held_flag_or_a_curve_short_of_the_swing_fails(log):
    with pytest.raises(model.ModelError):
        model.gain_curve(log)


def test_a_transfer_loses_its_gain_error_and_settling_residue():
    # 60 dB and beta 0.5 leave 1/501 short, and tau gives 1 % of the step.
    tau = model.PHASE_HIGH / math.log(100)
    value = model.transfer(0.1, 0.5, 0.0, model.PHASE_HIGH, tau, flat(60.0))
    assert value == pytest.approx(0.1 / (1 + 1 / 500) * 0.99, rel=1e-9)


# ----------------------------------------------------------------------------
# calibration
# ----------------------------------------------------------------------------

def perturbed(name, scale, residue, curve):
    cell = model.netlist_cell(name, cell_values(name))
    ratios = {key: value * scale.get(key, 1.0) for key, value in cell.ratios.items()}
    return model.CellParameters(name, ratios, cell.betas, model.PHASE_HIGH / -math.log(residue), curve)


@pytest.mark.parametrize("name, scale", [("cell3", {"C20_C22": 0.997, "C21_C22": 1.004, "C13_C22": 0.995}),
                                         ("cell5", {"C21_C22": 1.006, "C13_C22": 0.996})])
def test_calibration_recovers_a_known_cell(name, scale):
    curve = flat(70.0)
    true = perturbed(name, scale, 2e-3, curve)
    count = 2 if name == "cell5" else 3
    measured = model.cell_taps(true, count)
    fitted = model.calibrated(model.netlist_cell(name, cell_values(name)), measured[:count], measured[count], curve)
    for key, value in true.ratios.items():
        assert fitted.ratios[key] == pytest.approx(value, rel=1e-7), key
    assert fitted.residue == pytest.approx(2e-3, rel=1e-5)


def test_calibration_of_taps_twice_too_large_fails():
    cell = model.netlist_cell("cell4", cell_values("cell4"))
    measured = 2 * taps.ideal_taps()["cell4"]
    with pytest.raises(model.ModelError):
        model.calibrated(cell, measured, 0.0, flat(70.0))


def test_summer_takes_its_taps_and_the_carry_of_its_tails():
    summer = model.summer_parameters(cell_values("summer"), [0.99, -0.98], [-0.003 * 0.99, -0.003 * -0.98],
                                     None)
    assert summer.ratios["CN_CF"] == pytest.approx(0.99, rel=1e-9)
    assert summer.ratios["CD_CF"] == pytest.approx(0.98, rel=1e-9)
    assert summer.ratios["CARRY"] == pytest.approx(-0.003, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.summer_parameters(cell_values("summer"), [-0.99, 0.98], [0.0, 0.0], None)


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def test_the_model_with_its_defaults_is_the_ideal_filter_at_each_code(tmp_path):
    filter_model = model.Model(tmp_path, measured=False)
    for frequency in TONES:
        expected = complex(trim.part_response(frequency, code=8))
        assert filter_model.response(frequency) == pytest.approx(expected, rel=1e-6)
    for code in (0, 15):
        expected = complex(trim.part_response(trim.EDGE, code=code))
        assert filter_model.response(trim.EDGE, code=code) == pytest.approx(expected, rel=1e-6)


def test_the_model_read_as_the_edge_bench_reads_gives_its_steady_gain(tmp_path):
    # Raised-cosine onset at 0.75 us over 1 us, 20 samples read after 16,
    # the pole-pair transient fitted beside the tone
    filter_model = model.Model(tmp_path, measured=False)
    time, values = filter_model.run(trim.EDGE, 0.2, 40, onset=(0.75e-6, 1e-6))
    window = time > 0.75e-6 + 16 / response.SAMPLE_RATE
    output, _ = tone.fitted_tone(values[window][:20], trim.EDGE, response.SAMPLE_RATE, response.poles()[0])
    read = output / readout.input_phasor(0.2, trim.EDGE, 0.75e-6, time[window][0])
    assert read == pytest.approx(filter_model.response(trim.EDGE), rel=1e-4)
    assert np.max(np.abs(values[time < 0.75e-6])) == 0.0


def synthetic_taps():
    found = {}
    for index, (name, ideal) in enumerate(taps.ideal_taps().items()):
        measured = ideal * (1 - 0.003 - 0.001 * np.arange(len(ideal)) - 0.0005 * index)
        tails = [0.002 * measured[-1]] if name != "summer" else [-0.003 * measured[0], -0.003 * measured[1]]
        found[name] = (measured, np.array(tails))
    return found


def test_the_measured_model_gives_the_response_of_its_taps(tmp_path):
    block_taps = synthetic_taps()
    folder = model.write_parameters(tmp_path, model.parameters(block_taps, flat(76.0)), flat(76.0))
    filter_model = model.Model(folder)
    measured = {name: value[0] for name, value in block_taps.items()}
    tails = {name: value[1] for name, value in block_taps.items()}
    b, a = taps.transfer(measured, tails)
    for frequency in TONES:
        expected = complex(response.evaluate(b, a, frequency, response.OUTPUT_LAG))
        got = filter_model.response(frequency)
        assert 20 * np.log10(abs(got / expected)) == pytest.approx(0.0, abs=2e-3)
        assert np.degrees(np.angle(got / expected)) == pytest.approx(0.0, abs=0.02)


def test_a_model_without_its_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.Model(tmp_path)


# ----------------------------------------------------------------------------
# bench decks
# ----------------------------------------------------------------------------

@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_short_tap_decks_move_their_pulses_and_stop(signoff_env):
    import model_blocks

    text = model_blocks.short_tap_deck("tap_summer")
    assert ".param tdminus = {trun+2160n}" in text and "tran 0.1n 3.30u 0 2.5n uic" in text
    assert model_blocks.GAIN_SWEEP in model_blocks.gain_deck()


def test_a_deck_without_its_line_fails():
    import model_blocks
    from chfilter import spice

    with pytest.raises(spice.SimulationError):
        model_blocks.replace_once(model_blocks.TRAN, "x", "tran 0.1n 9u 0 0.5n uic\n", "tran")


def test_the_edge_deck_ties_each_trim_bit(signoff_env):
    import edge

    # Each bit's source rises with the core rail or stays at 0, behind its
    # pin model; codes 5 and 10 set opposite bits, so a swapped order fails.
    high, low = "pwl(0 0 50n {vdd})", "0"
    for code, levels in ((5, (high, low, high, low)), (10, (low, high, low, high))):
        lines = edge.edge_deck(code).splitlines()
        for bit, level in enumerate(levels):
            assert f"Vt{bit} trims{bit} 0 {level}" in lines
            assert f"XT{bit} trims{bit} trim{bit} chip_static" in lines
    with pytest.raises(ValueError):
        edge.edge_deck(16)


def test_a_transfer_past_the_gain_collapse_stops_where_a_beta_reaches_one():
    # The gain falls from 80 dB at 0.6 V to 0 dB at 1.0 V, where the output
    # can rise no further, so a 1.9 V ideal lands just under 1 V.
    curve = (np.array([-1.0, -0.6, 0.0, 0.6, 1.0]), np.array([0.0, 80.0, 80.0, 80.0, 0.0]))
    value = model.transfer(1.9, 1.0, 0.0, model.PHASE_HIGH, model.SETTLED_TAU, curve)
    assert 0.9 < value < 1.0
    assert value * (1 + 1 / model.open_loop_gain(curve, value)) == pytest.approx(1.9, rel=1e-9)
    assert model.transfer(-1.9, 1.0, 0.0, model.PHASE_HIGH, model.SETTLED_TAU, curve) == pytest.approx(-value)


def test_gain_curve_reads_the_swing_per_side():
    lines = "\n".join(f"swing {side} gain_db {90 - 40 * abs(side)} held 1"
                      for side in (-0.3, -0.15, 0, 0.15, 0.3))
    swing, gain = model.gain_curve(lines)
    assert list(swing) == [-0.6, -0.3, 0.0, 0.3, 0.6]
    assert gain[0] == 90 - 40 * 0.3


def test_the_gain_sweep_holds_points_about_the_servo_offset(signoff_env):
    # A mismatch sample leaves the servo 1.2 mV off every target; that offset
    # is taken at the zero target before the sweep, so it does not mark the
    # points as railed, while a railed output still misses by far more.
    import model_blocks

    text = model_blocks.gain_deck()
    assert text.index("set vos0") < text.index(model_blocks.GAIN_SWEEP)
    assert "abs(vod - $vt - $vos0) > 1e-3" in text

# ----------------------------------------------------------------------------
# test_response.py  ideal and implemented transfer functions
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from chfilter import counts, response

# Design of CMOS IIR switched-capacitor filters using FIR sections, Table 4.1
TABLE_NUMERATOR = [0.0247, 0.1059, 0.2322, 0.3225, 0.3006, 0.1836, 0.0632, 0.0040, -0.0046]
TABLE_DENOMINATOR = [1.0, -0.5348, 0.7669]

PASSBAND = np.linspace(0.0, response.PASSBAND_EDGE, 201)


def normalised_db(b, a, freq):
    h = response.evaluate(np.asarray(b), np.asarray(a), freq)
    return response.gain_db(h) - response.gain_db(response.evaluate(np.asarray(b), np.asarray(a), 0.0))


def test_shape_matches_cited_table():
    b, a = response.transfer(counts.TYPED)
    ours = normalised_db(b, a, PASSBAND)
    cited = normalised_db(TABLE_NUMERATOR, TABLE_DENOMINATOR, PASSBAND)
    assert np.max(np.abs(ours - cited)) < 0.25


def test_shape_test_catches_a_wrong_count():
    wrong = dict(counts.TYPED)
    units = dict(wrong["cell5"].units, C21=6)
    wrong["cell5"] = counts.Cell("cell5", units, wrong["cell5"].crossed)
    b, a = response.transfer(wrong)
    ours = normalised_db(b, a, PASSBAND)
    cited = normalised_db(TABLE_NUMERATOR, TABLE_DENOMINATOR, PASSBAND)
    assert np.max(np.abs(ours - cited)) > 0.25


def test_loop_denominator_and_poles():
    _, a = response.transfer(counts.TYPED)
    assert a == pytest.approx([1.0, -0.538, 0.769], abs=5e-4)
    poles = response.poles()
    assert np.all(np.abs(poles) < 1.0)
    assert np.abs(poles[0]) == pytest.approx(0.877, abs=1e-3)
    assert abs(np.angle(poles[0])) / np.pi == pytest.approx(0.401, abs=1e-3)


def test_ideal_gains():
    gains = response.gain_db(response.ideal([0.0, response.PASSBAND_EDGE, response.STOPBAND_EDGE]))
    assert gains[0] == pytest.approx(-3.23, abs=0.01)
    assert gains[1] == pytest.approx(-4.06, abs=0.01)
    assert gains[2] < -60


def test_ideal_is_inverting_and_lags_two_phases():
    h = response.ideal(1e3)
    assert h.real < 0
    plain = response.evaluate(*response.transfer(counts.TYPED), 200e3)
    lagged = response.ideal(200e3)
    shift = np.angle(lagged / plain)
    assert shift == pytest.approx(-2 * np.pi * 200e3 * 125e-9, abs=1e-9)


def test_implemented_counts_equal_ideal():
    freq = np.linspace(0, response.SAMPLE_RATE / 2, 401)
    ideal = response.evaluate(*response.transfer(counts.TYPED), freq)
    built = response.evaluate(*response.transfer(counts.IMPLEMENTED, counts.ORDER), freq)
    assert np.max(np.abs(built - ideal)) < 1e-12


def test_implemented_keeps_each_ratio():
    for name, typed in counts.TYPED.items():
        assert counts.IMPLEMENTED[name].coefficients() == typed.coefficients()

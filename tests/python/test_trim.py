# ----------------------------------------------------------------------------
# test_trim.py  C21 trim search on modelled parts
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from chfilter import response, trim
from chfilter.tone import RecordError

IDEAL_EDGE = complex(response.ideal(trim.EDGE))
IDEAL_REFERENCE = complex(response.ideal(trim.REFERENCE))

# C21 error and the code that undoes it most closely
PARTS = [(-0.02, 11), (0.015, 5)]


def part_readings(error, delay=0.0):
    def measure(code):
        return (
            complex(trim.part_response(trim.EDGE, error, code, delay)),
            complex(trim.part_response(trim.REFERENCE, error, code, delay)),
        )
    return measure


def gain_error_db(freq, error, code=None):
    part = response.gain_db(trim.part_response(freq, error, code))
    return float(part - response.gain_db(response.ideal(freq)))


def nearest_code(error):
    return min(trim.CODES, key=lambda code: abs((1 + error) * trim.code_factor(code) - 1))


def rotated(phasor, degrees):
    return phasor * np.exp(1j * np.radians(degrees))


# ----------------------------------------------------------------------------
# Bank and part model
# ----------------------------------------------------------------------------
def test_code_factor():
    assert trim.code_factor(0) == pytest.approx(0.96)
    assert trim.code_factor(8) == pytest.approx(1.0 + 0.04 / 15)
    assert trim.code_factor(15) == pytest.approx(1.04)
    for code in (-1, 16, 2.0, True):
        with pytest.raises(ValueError):
            trim.code_factor(code)


def test_part_model():
    freq = np.linspace(0.0, response.SAMPLE_RATE / 2, 41)
    assert np.allclose(trim.part_response(freq), response.ideal(freq), rtol=1e-12, atol=1e-15)

    # C21 up turns the edge phase back by about 1.4 degrees per percent
    shift = np.degrees(np.angle(trim.part_response(trim.EDGE, 0.01) / IDEAL_EDGE))
    assert shift == pytest.approx(-1.4, abs=0.05)

    # A code offsets an error of the same size the other way
    trimmed = trim.part_response(trim.EDGE, 1 / trim.code_factor(3) - 1, 3)
    assert trimmed == pytest.approx(IDEAL_EDGE, rel=1e-12)


def test_reference_phase_hardly_moves_with_code():
    def degrees(freq, code):
        return np.degrees(np.angle(trim.part_response(freq, 0.0, code) / response.ideal(freq)))

    reference = degrees(trim.REFERENCE, 0) - degrees(trim.REFERENCE, 15)
    edge = degrees(trim.EDGE, 0) - degrees(trim.EDGE, 15)
    assert reference == pytest.approx(0.134, abs=0.005)
    assert edge == pytest.approx(11.19, abs=0.05)
    assert trim.DELAY_RATIO * reference < 0.05 * edge


# ----------------------------------------------------------------------------
# Search on known parts
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("error, code", PARTS)
def test_trim_undoes_c21_error(error, code):
    assert nearest_code(error) == code
    result = trim.search(part_readings(error))
    assert result.code == code
    assert set(result.errors) == set(trim.CODES)

    # Edge gain hardly moves with C21, so 700 kHz is checked as well
    assert abs(gain_error_db(trim.EDGE, error, result.code)) < 0.02
    assert abs(gain_error_db(700e3, error, result.code)) < 0.03
    assert abs(gain_error_db(700e3, error)) > 0.15


@pytest.mark.parametrize("error, code", PARTS)
@pytest.mark.parametrize("delay", [0.0, 15e-9, 40e-9])
def test_path_delay_is_removed(error, code, delay):
    result = trim.search(part_readings(error, delay))
    plain = trim.search(part_readings(error))
    assert result.code == code
    for each in trim.CODES:
        assert result.errors[each] == pytest.approx(plain.errors[each], rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("error, code", PARTS)
def test_uncorrected_search_trims_out_the_delay(error, code):
    result = trim.search(part_readings(error, 15e-9), correct_delay=False)
    assert result.code <= code - 5
    assert abs(gain_error_db(700e3, error, result.code)) > 0.25


def test_delay_correction_known_answer():
    # Reference lags 1 degree, so 4 degrees of edge lag are the path
    reference = rotated(IDEAL_REFERENCE, -1)
    assert trim.edge_error(rotated(IDEAL_EDGE, -4), reference) == pytest.approx(0, abs=1e-15)

    two_degrees = abs(IDEAL_EDGE) * abs(1 - np.exp(1j * np.radians(2)))
    assert trim.edge_error(rotated(IDEAL_EDGE, -2), reference) == pytest.approx(two_degrees, rel=1e-9)
    assert trim.edge_error(rotated(IDEAL_EDGE, -6), reference) == pytest.approx(two_degrees, rel=1e-9)
    uncorrected = trim.edge_error(rotated(IDEAL_EDGE, -2), reference, correct_delay=False)
    assert uncorrected == pytest.approx(two_degrees, rel=1e-9)


# ----------------------------------------------------------------------------
# Best pick in both orders
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first, last", [(0.01, 0.02), (0.02, 0.01)])
def test_pick_in_both_orders(first, last):
    offsets = {3: first, 9: last, 6: 0.05}
    readings = {code: (IDEAL_EDGE + offset, IDEAL_REFERENCE) for code, offset in offsets.items()}
    result = trim.search(readings.__getitem__, codes=(3, 6, 9))
    assert result.code == (3 if first < last else 9)
    assert result.errors == pytest.approx(offsets, rel=1e-9)


def test_equal_errors_keep_the_first_code():
    readings = {3: (IDEAL_EDGE + 0.01, IDEAL_REFERENCE), 9: (IDEAL_EDGE - 0.01, IDEAL_REFERENCE)}
    assert trim.search(readings.__getitem__, codes=(3, 9)).code == 3
    assert trim.search(readings.__getitem__, codes=(9, 3)).code == 9


@pytest.mark.parametrize("error, code", PARTS)
def test_part_pick_in_both_orders(error, code):
    others = [each for each in trim.CODES if each != code]
    assert trim.search(part_readings(error), codes=[code] + others).code == code
    assert trim.search(part_readings(error), codes=others + [code]).code == code
    assert trim.search(part_readings(error), codes=others).code in (code - 1, code + 1)


# ----------------------------------------------------------------------------
# Garbled readings
# ----------------------------------------------------------------------------
GOOD = (IDEAL_EDGE, IDEAL_REFERENCE)


@pytest.mark.parametrize(
    "reading",
    [
        (complex(np.nan, 0.0), IDEAL_REFERENCE),
        (IDEAL_EDGE, complex(np.inf, 1.0)),
        ("-0.4-0.3j", IDEAL_REFERENCE),
        (IDEAL_EDGE, 0j),
        (0j, IDEAL_REFERENCE),
        (abs(IDEAL_EDGE), IDEAL_REFERENCE),
        (IDEAL_EDGE,),
        (IDEAL_EDGE, IDEAL_REFERENCE, IDEAL_REFERENCE),
        {"edge": IDEAL_EDGE},
        IDEAL_EDGE,
        None,
    ],
)
def test_garbled_reading_fails(reading):
    readings = dict.fromkeys(trim.CODES, GOOD)
    readings[7] = reading
    with pytest.raises(RecordError):
        trim.search(readings.__getitem__)


def test_missing_code_fails():
    readings = dict.fromkeys(trim.CODES, GOOD)
    del readings[12]
    with pytest.raises(RecordError):
        trim.search(readings.__getitem__)
    with pytest.raises(RecordError):
        trim.search(readings.get)


def test_mapping_reading_is_accepted():
    readings = dict.fromkeys(trim.CODES, {"edge": IDEAL_EDGE, "reference": IDEAL_REFERENCE})
    readings[4] = {"edge": IDEAL_EDGE * 1.1, "reference": IDEAL_REFERENCE}
    result = trim.search(readings.__getitem__, codes=(4, 5))
    assert result.code == 5
    assert result.errors[4] == pytest.approx(0.1 * abs(IDEAL_EDGE), rel=1e-9)


@pytest.mark.parametrize("codes", [(), (3, 3), (2, 16)])
def test_bad_code_list_fails(codes):
    with pytest.raises(ValueError):
        trim.search(lambda code: GOOD, codes=codes)

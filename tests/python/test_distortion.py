# ----------------------------------------------------------------------------
# test_distortion.py  THD of coherent tone records
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from chfilter import distortion, tone

RATE = 4e6
COUNT = 1200


def record(bin_, harmonics=None, amplitude=0.3):
    frequency = bin_ * RATE / COUNT
    n = np.arange(COUNT)
    signal = amplitude * np.cos(2 * np.pi * frequency * n / RATE)
    for order, share in (harmonics or {}).items():
        signal += amplitude * share * np.cos(2 * np.pi * order * frequency * n / RATE + 0.3)
    return signal, frequency


def test_known_harmonics_give_their_thd():
    samples, frequency = record(47, {2: 0.003, 3: 0.004})
    assert distortion.thd_dbc(samples, frequency, RATE) == pytest.approx(20 * math.log10(0.005), abs=1e-6)


def test_a_harmonic_twice_as_large_reads_6_db_higher():
    small = distortion.thd_dbc(*record(23, {3: 0.01}), RATE)
    large = distortion.thd_dbc(*record(23, {3: 0.02}), RATE)
    assert large - small == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_folded_harmonics_are_counted():
    # The fifth harmonic of 0.13 fs folds to 0.35 fs.
    samples, frequency = record(156, {5: 0.01})
    assert distortion.thd_dbc(samples, frequency, RATE) == pytest.approx(-40.0, abs=1e-6)


def test_a_harmonic_on_the_fundamental_is_left_out():
    # At fs/5 the fourth harmonic folds onto the fundamental.
    samples, frequency = record(240, {3: 0.01})
    assert distortion.thd_dbc(samples, frequency, RATE) == pytest.approx(-40.0, abs=1e-6)


def test_a_clean_tone_reads_far_below_the_limit():
    samples, frequency = record(80)
    assert distortion.thd_dbc(samples, frequency, RATE) < -200


def test_a_record_of_broken_periods_fails():
    samples, frequency = record(47, {3: 0.01})
    with pytest.raises(tone.RecordError):
        distortion.thd_dbc(samples[:-7], frequency, RATE)


def test_an_empty_or_silent_record_fails():
    with pytest.raises(tone.RecordError):
        distortion.thd_dbc([], 1e5, RATE)
    with pytest.raises(tone.RecordError):
        distortion.thd_dbc(np.zeros(COUNT), 47 * RATE / COUNT, RATE)


@pytest.mark.parametrize("results", [[("a", -70.0), ("b", -52.0)], [("b", -52.0), ("a", -70.0)]])
def test_the_worst_thd_is_the_highest_in_either_order(results):
    assert distortion.worst(results) == ("b", -52.0)


def test_no_or_garbled_results_fail():
    with pytest.raises(ValueError):
        distortion.worst([])
    with pytest.raises(ValueError):
        distortion.worst([("a", -60.0), ("b", float("nan"))])

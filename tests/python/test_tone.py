# ----------------------------------------------------------------------------
# test_tone.py  coherent tone reader on signals with known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from chfilter import tone

FS = 4e6


def cosine(amplitude, phase, frequency=200e3, count=40):
    n = np.arange(count)
    return amplitude * np.cos(2 * np.pi * frequency * n / FS + phase)


def test_amplitude_and_phase():
    value = tone.tone(cosine(0.3, 0.7), 200e3, FS)
    assert abs(value) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-9)


def test_factor_of_two_is_seen():
    small = abs(tone.tone(cosine(0.15, 0.0), 200e3, FS))
    large = abs(tone.tone(cosine(0.30, 0.0), 200e3, FS))
    assert large / small == pytest.approx(2.0, rel=1e-9)


def test_swapped_sign_is_seen():
    plain = tone.tone(cosine(0.2, 0.3), 200e3, FS)
    swapped = tone.tone(-cosine(0.2, 0.3), 200e3, FS)
    assert abs(np.angle(swapped / plain)) == pytest.approx(np.pi, abs=1e-9)


def test_other_tones_do_not_leak():
    mixed = cosine(0.2, 0.1) + cosine(0.05, 1.0, frequency=800e3)
    assert abs(tone.tone(mixed, 200e3, FS)) == pytest.approx(0.2, rel=1e-9)
    assert abs(tone.tone(mixed, 800e3, FS)) == pytest.approx(0.05, rel=1e-9)


def test_partial_period_fails():
    with pytest.raises(tone.RecordError):
        tone.tone(cosine(0.2, 0.0, count=30), 200e3, FS)


def test_garbled_samples_fail():
    samples = cosine(0.2, 0.0)
    samples[5] = np.nan
    with pytest.raises(tone.RecordError):
        tone.tone(samples, 200e3, FS)


def test_missing_record_fails(tmp_path):
    with pytest.raises(tone.RecordError):
        tone.read_columns(tmp_path / "none.dat", 3)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("0 1 2\n1e-9 1 2\n2e-9 x 2\n")
    with pytest.raises(tone.RecordError):
        tone.read_columns(path, 3)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("0 1 2\n1e-9 1\n")
    with pytest.raises(tone.RecordError):
        tone.read_columns(path, 3)


def test_falling_edges_are_not_rising_edges():
    time = np.linspace(0, 1e-6, 1001)
    strobe = np.where((time % 250e-9) < 100e-9, 1.2, 0.0)
    falls = tone.falling_edges(time, strobe, 0.6)
    assert falls[0] == pytest.approx(100e-9, abs=1.5e-9)
    assert np.diff(falls) == pytest.approx(250e-9, abs=1.5e-9)


# ----------------------------------------------------------------------------
# tone beside a pole pair
# ----------------------------------------------------------------------------

POLE = 0.9 * np.exp(0.4j * np.pi)


def tone_and_mode(amplitude, phase, frequency, mode=0.1, offset=0.02, count=20):
    n = np.arange(count)
    return (cosine(amplitude, phase, frequency, count)
            + (mode * POLE ** n).real + offset)


def test_fit_removes_a_mode_at_the_tone_frequency():
    samples = tone_and_mode(0.3, 0.7, 800e3)
    value, pole = tone.fitted_tone(samples, 800e3, FS, 0.88 * np.exp(0.41j * np.pi))
    assert abs(value) == pytest.approx(0.3, rel=1e-6)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-6)
    assert pole == pytest.approx(POLE, abs=1e-6)
    plain = tone.tone(samples, 800e3, FS)
    assert abs(abs(plain) - 0.3) > 0.01


def test_fit_sees_factor_of_two_and_sign():
    guess = 0.88 * np.exp(0.41j * np.pi)
    small, _ = tone.fitted_tone(tone_and_mode(0.15, 0.2, 200e3), 200e3, FS, guess)
    large, _ = tone.fitted_tone(tone_and_mode(0.30, 0.2, 200e3), 200e3, FS, guess)
    swapped, _ = tone.fitted_tone(tone_and_mode(-0.30, 0.2, 200e3), 200e3, FS, guess)
    assert abs(large / small) == pytest.approx(2.0, rel=1e-6)
    assert abs(np.angle(swapped / large)) == pytest.approx(np.pi, abs=1e-6)


def test_fit_refuses_what_is_not_a_tone_and_one_mode():
    samples = tone_and_mode(0.3, 0.0, 800e3) + cosine(0.05, 0.0, 1.4e6, count=20)
    with pytest.raises(tone.RecordError):
        tone.fitted_tone(samples, 800e3, FS, POLE)


def test_fit_refuses_short_or_garbled_samples():
    with pytest.raises(tone.RecordError):
        tone.fitted_tone(tone_and_mode(0.3, 0.0, 800e3, count=10), 800e3, FS, POLE)
    samples = tone_and_mode(0.3, 0.0, 800e3)
    samples[3] = np.inf
    with pytest.raises(tone.RecordError):
        tone.fitted_tone(samples, 800e3, FS, POLE)


def test_fit_reads_a_tone_beside_an_aliased_harmonic():
    samples = tone_and_mode(0.003, 0.4, 1.2e6, mode=0.001, count=40) + cosine(0.008, 1.0, 0.4e6, count=40)
    with pytest.raises(tone.RecordError):
        tone.fitted_tone(samples, 1.2e6, FS, POLE)
    value, _ = tone.fitted_tone(samples, 1.2e6, FS, POLE, others=(0.4e6,))
    assert abs(value) == pytest.approx(0.003, rel=1e-6)
    assert np.angle(value) == pytest.approx(0.4, abs=1e-6)


def test_fit_reads_the_aliased_harmonic_itself():
    harmonic = cosine(0.008, 1.0, 0.4e6, count=40)
    samples = tone_and_mode(0.003, 0.4, 1.2e6, mode=0.001, count=40) + harmonic
    values, _ = tone.fitted_tones(samples, 1.2e6, FS, POLE, others=(0.4e6, 2.0e6))
    assert abs(values[1.2e6]) == pytest.approx(0.003, rel=1e-6)
    assert abs(values[0.4e6]) == pytest.approx(0.008, rel=1e-6)
    assert np.angle(values[0.4e6]) == pytest.approx(1.0, abs=1e-6)
    assert abs(values[2.0e6]) < 1e-9
    doubled, _ = tone.fitted_tones(samples + harmonic, 1.2e6, FS, POLE, others=(0.4e6, 2.0e6))
    assert abs(doubled[0.4e6] / values[0.4e6]) == pytest.approx(2.0, rel=1e-6)
    samples[5] = np.nan
    with pytest.raises(tone.RecordError):
        tone.fitted_tones(samples, 1.2e6, FS, POLE, others=(0.4e6,))


# ----------------------------------------------------------------------------
# harmonics of the stopband tone, aliased
# ----------------------------------------------------------------------------

STOPBAND_ALIASES = (0.4e6, 0.8e6, 1.6e6, 2.0e6)


def test_aliases_of_the_stopband_tone_up_to_the_seventh_harmonic():
    assert tone.aliases(1.2e6, FS, range(2, 8)) == STOPBAND_ALIASES
    assert tone.aliases(1.2e6, FS, [3, 7]) == (0.4e6,)
    # the 10th harmonic lands at zero and joins the offset
    assert tone.aliases(1.2e6, FS, [10]) == ()


def test_a_harmonic_on_the_tone_itself_is_refused():
    with pytest.raises(tone.RecordError):
        tone.aliases(1e6, FS, [3])


@pytest.mark.parametrize("order", range(2, 8))
def test_fit_reads_the_stopband_tone_beside_each_harmonic(order):
    alias = tone.aliases(1.2e6, FS, [order])[0]
    # twenty times the tone, as a harmonic made inside the filter can be
    harmonic = cosine(0.004, 1.1, alias, count=40)
    samples = tone_and_mode(0.0002, -0.6, 1.2e6, mode=0.002, offset=-5e-4, count=40) + harmonic
    value, _ = tone.fitted_tone(samples, 1.2e6, FS, POLE, others=STOPBAND_ALIASES, residual_limit=0.25)
    assert abs(value) == pytest.approx(0.0002, rel=1e-6)
    assert np.angle(value) == pytest.approx(-0.6, abs=1e-5)
    others = tuple(f for f in STOPBAND_ALIASES if f != alias)
    with pytest.raises(tone.RecordError):
        tone.fitted_tone(samples, 1.2e6, FS, POLE, others=others, residual_limit=0.25)


def test_fit_beside_every_harmonic_sees_factor_of_two_and_sign():
    harmonics = sum(cosine(0.003 / k, 0.3 * k, f, count=40) for k, f in enumerate(STOPBAND_ALIASES, 1))
    read = {}
    for amplitude in (0.0001, 0.0002, -0.0002):
        samples = tone_and_mode(amplitude, 0.5, 1.2e6, mode=0.002, count=40) + harmonics
        read[amplitude], _ = tone.fitted_tone(samples, 1.2e6, FS, POLE, others=STOPBAND_ALIASES,
                                              residual_limit=0.25)
    assert abs(read[0.0002] / read[0.0001]) == pytest.approx(2.0, rel=1e-6)
    assert abs(np.angle(read[-0.0002] / read[0.0002])) == pytest.approx(np.pi, abs=1e-6)


def test_a_tone_outside_the_band_is_refused():
    samples = tone_and_mode(0.3, 0.0, 800e3, count=40)
    with pytest.raises(tone.RecordError):
        tone.fitted_tone(samples, 800e3, FS, POLE, others=(2.4e6,))
    with pytest.raises(tone.RecordError):
        tone.fitted_tone(samples, 2.0e6, FS, POLE)

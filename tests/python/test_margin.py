# ----------------------------------------------------------------------------
# test_margin.py  loop gain reading on loops with known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from chfilter import margin, tone

FREQ = np.logspace(5, 10, 401)


def two_pole(dc, first, second):
    s = 1j * FREQ
    return dc / ((1 + s / first) * (1 + s / second))


def test_blackman_recovers_the_loop_gain():
    loop = two_pole(1000, 1e4, 1e8)
    opened = 1e6 / (1 + 1j * FREQ / 1e3)
    closed = opened / (1 + loop)
    assert np.allclose(margin.loop_gain(closed, opened), loop)


def test_two_pole_margin_known_answer():
    # unity near 10 MHz with the second pole at 100 MHz: about 84 degrees
    loop = two_pole(1000, 1e4, 1e8)
    unity, phase_margin = margin.crossover(FREQ, loop)
    exact = np.sqrt(1e4 * 1e8 * 1000)
    unity_exact = 1e4 * 1000 / np.sqrt(1 + (9.95e6 / 1e8) ** 2)
    assert unity == pytest.approx(unity_exact, rel=0.02)
    assert phase_margin == pytest.approx(90 - np.degrees(np.arctan(unity / 1e8)), abs=0.3)
    assert exact > 0


def test_lower_second_pole_lowers_margin():
    _, wide = margin.crossover(FREQ, two_pole(1000, 1e4, 1e8))
    _, narrow = margin.crossover(FREQ, two_pole(1000, 1e4, 1e7))
    assert narrow < wide - 20
    assert narrow == pytest.approx(90 - np.degrees(np.arctan(7.86e6 / 1e7)), abs=1.0)


def test_loop_that_never_crosses_fails():
    with pytest.raises(tone.RecordError):
        margin.crossover(FREQ, two_pole(0.5, 1e4, 1e8))


def test_garbled_loop_record_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" frequency a b c d\n1e5 1 0 2 0\n1e6 x 0 2 0\n")
    with pytest.raises(tone.RecordError):
        margin.read_loop(path)
    with pytest.raises(tone.RecordError):
        margin.read_loop(tmp_path / "missing.dat")

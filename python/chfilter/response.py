# ----------------------------------------------------------------------------
# response.py  transfer functions of the cells and the whole filter
# ----------------------------------------------------------------------------
import numpy as np

from .counts import IMPLEMENTED, ORDER, SUMMER, TYPED

SAMPLE_RATE = 4e6
PHASE = 62.5e-9
PASSBAND_EDGE = 0.2 * SAMPLE_RATE
STOPBAND_EDGE = 0.3 * SAMPLE_RATE

# Output read at the end of phase 3, input sampled at the end of phase 1
OUTPUT_LAG = 2 * PHASE


def numerator_poly(cell):
    """G(z) of a numerator cell as coefficients of z^0, z^-1, ... (Eq. 4.1)."""
    gain, first, second = (float(x) for x in cell.coefficients())
    return gain * np.array([0.0, first, second, 1.0])


def feedback_poly(cell):
    """F(z) of the denominator cell (Eq. 4.2)."""
    gain, _, second = cell.coefficients()
    return float(gain) * np.array([0.0, float(second), 1.0])


def transfer(cells=None, order=ORDER, summer=SUMMER):
    """H(z) = (Cn/Cf) G1 G2 G3 G4 / (1 + (Cd/Cf) F) as (b, a) in z^-1."""
    cells = cells or IMPLEMENTED
    b = np.array([summer["Cn"] / summer["Cf"]])
    for name in order:
        b = np.convolve(b, numerator_poly(cells[name]))
    a = np.zeros(3)
    a[0] = 1.0
    a += summer["Cd"] / summer["Cf"] * feedback_poly(cells["cell5"])
    return b, a


def evaluate(b, a, freq, lag=0.0):
    """Complex response at freq (Hz), with an extra continuous lag (s)."""
    w = 2 * np.pi * np.asarray(freq, dtype=float) / SAMPLE_RATE
    zinv = np.exp(-1j * w)
    num = np.polyval(b[::-1], zinv)
    den = np.polyval(a[::-1], zinv)
    return num / den * np.exp(-2j * np.pi * np.asarray(freq) * lag)


def ideal(freq, cells=None):
    """The ideal response as the circuit delivers it, output lag included."""
    b, a = transfer(cells or TYPED)
    return evaluate(b, a, freq, OUTPUT_LAG)


def gain_db(response):
    return 20 * np.log10(np.abs(response))


def poles(cells=None):
    _, a = transfer(cells or TYPED)
    return np.roots(a)

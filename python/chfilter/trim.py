# ----------------------------------------------------------------------------
# trim.py  production trim of the C21 bank in cell 5
# ----------------------------------------------------------------------------
import math
from collections.abc import Mapping
from typing import NamedTuple

import numpy as np

from . import response
from .counts import IMPLEMENTED, SUMMER
from .tone import RecordError

# ----------------------------------------------------------------------------
# Trim bank and test tones
# ----------------------------------------------------------------------------
CODES = range(16)
BANK_BOTTOM = 0.96
BANK_SPAN = 0.08

EDGE = response.PASSBAND_EDGE             # fs/5, 800 kHz
REFERENCE = response.SAMPLE_RATE / 20     # fs/20, 200 kHz
DELAY_RATIO = EDGE / REFERENCE            # phase of a pure delay scales as f

# The fs/20 phase moves by -0.13 degrees over the whole bank (+0.066 at
# code 0, -0.068 at code 15 on a nominal part), against -11.2 degrees at the
# edge. Both errors vanish at the right C21, so the correction does not move
# the trim point. It only lowers the edge phase slope by about 5 %, which is
# harmless next to the 0.75 degree step of one code.


def code_factor(code):
    """C21 multiplier of a trim code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
        raise ValueError(f"trim code {code!r} is not an integer 0..15")
    return BANK_BOTTOM + int(code) * BANK_SPAN / (len(CODES) - 1)


def part_response(freq, error=0.0, code=None, delay=0.0, cells=None):
    """Filter response with C21 of cell 5 off by error and trimmed by code.

    The output lag of the circuit is included, and delay adds the lag of
    the tester signal path (s). Without a code the bank is left out.
    """
    cells = cells or IMPLEMENTED
    factor = (1.0 + error) * (1.0 if code is None else code_factor(code))
    b, _ = response.transfer(cells)

    # Denominator with the scaled C21
    gain, _, second = cells["cell5"].coefficients()
    loop = SUMMER["Cd"] / SUMMER["Cf"] * float(gain)
    a = np.array([1.0, 0.0, 0.0]) + loop * np.array([0.0, float(second) * factor, 1.0])

    return response.evaluate(b, a, freq, response.OUTPUT_LAG + delay)


# ----------------------------------------------------------------------------
# Reading checks
# ----------------------------------------------------------------------------
def _phasor(value, code, label):
    if not isinstance(value, (complex, np.complexfloating)):
        raise RecordError(f"code {code}: {label} reading {value!r} is not complex")
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise RecordError(f"code {code}: {label} reading is not finite")
    if value == 0:
        raise RecordError(f"code {code}: {label} reading is zero")
    return value


def _readings(measure, code):
    try:
        reading = measure(code)
    except (KeyError, IndexError):
        raise RecordError(f"code {code}: no reading") from None
    if reading is None:
        raise RecordError(f"code {code}: no reading")

    if isinstance(reading, Mapping):
        if set(reading) != {"edge", "reference"}:
            raise RecordError(f"code {code}: reading keys {sorted(map(str, reading))}")
        edge, reference = reading["edge"], reading["reference"]
    elif isinstance(reading, (tuple, list, np.ndarray)) and np.shape(reading) == (2,):
        edge, reference = reading
    else:
        raise RecordError(f"code {code}: reading {reading!r} is not an edge and reference pair")

    return _phasor(edge, code, "edge"), _phasor(reference, code, "reference")


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------
class Trim(NamedTuple):
    code: int
    errors: dict


def edge_error(edge, reference, correct_delay=True):
    """Distance of the edge reading from the ideal edge response."""
    if correct_delay:
        lag = np.angle(reference / response.ideal(REFERENCE))
        edge = edge * np.exp(-1j * DELAY_RATIO * lag)
    return float(abs(edge - response.ideal(EDGE)))


def search(measure, codes=CODES, correct_delay=True):
    """Code with the least edge error, and the error of every code tried.

    measure(code) returns the edge and fs/20 readings, each the output
    phasor over the input phasor, as a pair or as a mapping with the keys
    edge and reference.
    """
    codes = list(codes)
    if not codes:
        raise ValueError("no trim codes to try")
    if len(set(codes)) != len(codes):
        raise ValueError(f"trim codes repeat: {codes}")
    for code in codes:
        code_factor(code)

    errors = {}
    for code in codes:
        edge, reference = _readings(measure, code)
        errors[code] = edge_error(edge, reference, correct_delay)

    # First of equal errors wins, in the order the codes were given
    best = min(codes, key=errors.__getitem__)
    return Trim(int(best), errors)

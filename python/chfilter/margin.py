# ----------------------------------------------------------------------------
# margin.py  loop gain and phase margin from output impedances
# ----------------------------------------------------------------------------
import numpy as np

from .tone import RecordError, read_columns


def loop_gain(closed, opened):
    """Loop gain from the output impedance with the loop closed and opened.

    Blackman's relation gives Z_closed = Z_open / (1 + T) at a port whose
    shorting kills the loop, so T = Z_open / Z_closed - 1.
    """
    return np.asarray(opened) / np.asarray(closed) - 1.0


def crossover(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain.

    The last downward crossing of |T| = 1 counts, and the phase is
    interpolated in log frequency. A loop that never reaches unity is an
    error, because its margin would be undefined.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or not np.all(np.isfinite(gain)):
        raise RecordError("loop gain record empty or not finite")
    magnitude = np.abs(gain)
    falls = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if len(falls) == 0:
        raise RecordError("loop gain never crosses unity in the sweep")
    index = falls[-1]
    lo, hi = np.log(magnitude[index]), np.log(magnitude[index + 1])
    share = lo / (lo - hi)
    log_f = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
    phase = np.unwrap(np.angle(gain))
    at_cross = phase[index] + share * (phase[index + 1] - phase[index])
    # Margin from -180 degrees, with the DC phase of a negative-feedback
    # loop gain taken as zero.
    margin = 180.0 + np.degrees(at_cross - 2 * np.pi * np.round(phase[0] / (2 * np.pi)))
    return float(np.exp(log_f)), float(margin)


def read_loop(path):
    """Frequency and loop gain from a wrdata record of four impedance columns."""
    table = read_columns(path, 5, header="frequency")
    frequency = table[:, 0]
    closed = table[:, 1] + 1j * table[:, 2]
    opened = table[:, 3] + 1j * table[:, 4]
    if np.any(np.abs(closed) == 0):
        raise RecordError(f"{path}: zero closed-loop impedance")
    return frequency, loop_gain(closed, opened)

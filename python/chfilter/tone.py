# ----------------------------------------------------------------------------
# tone.py  coherent tone reading of sampled filter outputs
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record that is missing, short or garbled."""


def read_columns(path, columns, header=None):
    """Numeric table written by ngspice wrdata, one row per time point.

    With header given, the first line must start with that name and is
    skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if header is not None:
        if not lines or not lines[0].split() or lines[0].split()[0] != header:
            raise RecordError(f"{path}: header line missing")
        lines = [""] + lines[1:]
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(v) for v in values):
            raise RecordError(f"{path}:{number}: value not finite")
        rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: first column does not increase")
    return table


def falling_edges(time, strobe, threshold):
    """Times at which a logic strobe falls through the threshold."""
    above = strobe > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = strobe[index], strobe[index + 1]
    return t0 + (v0 - threshold) * (t1 - t0) / (v0 - v1)


def sample_at(time, values, instants):
    if len(instants) and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise RecordError("sampling instant outside the record")
    return np.interp(instants, time, values)


def tone(samples, frequency, sample_rate):
    """Complex amplitude A exp(j phi) of A cos(2 pi f n / fs + phi).

    The record must hold whole periods of the tone, so the reading is
    coherent and needs no window.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count == 0 or not np.all(np.isfinite(samples)):
        raise RecordError("empty or non-finite samples")
    periods = count * frequency / sample_rate
    if periods < 1 or abs(periods - round(periods)) > 1e-9:
        raise RecordError(f"{count} samples hold {periods:.4f} periods, not a whole number")
    n = np.arange(count)
    basis = np.exp(-2j * np.pi * frequency * n / sample_rate)
    return 2.0 * np.dot(samples, basis) / count


def aliases(frequency, sample_rate, orders):
    """Frequencies, from 0 to half the sample rate, at which the harmonics
    of the given orders land once sampled, each once, lowest first.

    A harmonic that lands at zero joins the offset and is left out. One that
    lands on the tone itself cannot be told from it, so that is refused.
    """
    out = set()
    for order in orders:
        alias = (order * frequency) % sample_rate
        alias = min(alias, sample_rate - alias)
        if np.isclose(alias, frequency, rtol=0, atol=1e-6 * sample_rate):
            raise RecordError(f"harmonic {order} of {frequency:g} Hz lands on the tone itself")
        if not np.isclose(alias, 0, rtol=0, atol=1e-6 * sample_rate):
            out.add(float(alias))
    return tuple(sorted(out))


def harmonics(samples, frequency, sample_rate, orders=range(2, 10)):
    """Amplitudes of the harmonics that lie below fs/2 or alias back."""
    out = {}
    for order in orders:
        alias = (order * frequency) % sample_rate
        alias = min(alias, sample_rate - alias)
        if alias == 0 or alias == sample_rate / 2:
            continue
        out[order] = abs(tone(samples, alias, sample_rate))
    return out


# ----------------------------------------------------------------------------
# tone beside a decaying pole pair
# ----------------------------------------------------------------------------

POLE_RADIUS_LIMIT = (0.3, 0.97)
FIT_RESIDUAL_LIMIT = 2e-3     # rms residual, relative to the tone amplitude


def _fit_basis(count, omegas, pole):
    """Columns: cosine and sine of each tone, the pole pair, the offset.

    A tone at half the sample rate has no sine part at the sample instants,
    so it takes one column only; the first tone keeps its two.
    """
    n = np.arange(count)
    mode = pole ** n
    columns = []
    for omega in omegas:
        columns.append(np.cos(omega * n))
        if not np.isclose(omega, np.pi):
            columns.append(-np.sin(omega * n))
    return np.column_stack(columns + [mode.real, -mode.imag, np.ones(count)])


def _fit_at(samples, omegas, pole):
    basis = _fit_basis(len(samples), omegas, pole)
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return solution, samples - basis @ solution


def fitted_tone(samples, frequency, sample_rate, pole_guess, others=(), residual_limit=FIT_RESIDUAL_LIMIT):
    """Complex amplitude of a tone read beside one decaying pole pair.

    After the input has become a steady tone, a two-pole filter's output is
    the steady tone, a pole-pair transient c p^n and an offset. Near the
    passband edge the tone sits at the pole angle, so a plain DFT of a short
    record keeps the transient; fitting it removes it. The pole is searched
    from pole_guess within POLE_RADIUS_LIMIT. Tones at the frequencies in
    others (harmonics that alias into the passband) are fitted alongside. The
    rms residual may reach residual_limit times the tone amplitude. Returns
    (amplitude, pole).
    """
    from scipy.optimize import least_squares

    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 12 or not np.all(np.isfinite(samples)):
        raise RecordError(f"{count} samples, or some not finite; at least 12 finite needed")
    omegas = [2 * np.pi * f / sample_rate for f in (frequency, *others)]
    if any(not 0 < omega <= np.pi for omega in omegas) or np.isclose(omegas[0], np.pi):
        raise RecordError("every tone must lie above zero and up to half the sample rate, the read one below it")
    if count < 2 * len(omegas) + 6:
        raise RecordError(f"{count} samples are too few for {len(omegas)} tones and a pole pair")

    def residual(polar):
        return _fit_at(samples, omegas, polar[0] * np.exp(1j * polar[1]))[1]

    low, high = POLE_RADIUS_LIMIT
    start = [min(max(abs(pole_guess), low + 1e-3), high - 1e-3), abs(np.angle(pole_guess))]
    result = least_squares(residual, start, bounds=([low, 0.0], [high, np.pi]), xtol=1e-12, ftol=1e-12)
    pole = result.x[0] * np.exp(1j * result.x[1])
    solution, error = _fit_at(samples, omegas, pole)
    amplitude = complex(solution[0], solution[1])
    if abs(amplitude) == 0 or np.sqrt(np.mean(error ** 2)) > residual_limit * abs(amplitude):
        raise RecordError("the samples are not a tone beside one pole pair (fit residual too large)")
    return amplitude, pole


def fitted_tones(samples, frequency, sample_rate, pole_guess, others=(), residual_limit=FIT_RESIDUAL_LIMIT):
    """Complex amplitudes of the read tone and of every other fitted tone.

    The fit is that of fitted_tone. Returns a dict from frequency to
    amplitude, the read tone included, and the pole. A tone at half the
    sample rate has a real amplitude only.
    """
    _, pole = fitted_tone(samples, frequency, sample_rate, pole_guess, others, residual_limit)
    frequencies = (frequency, *others)
    omegas = [2 * np.pi * f / sample_rate for f in frequencies]
    solution, _ = _fit_at(np.asarray(samples, dtype=float), omegas, pole)
    out, column = {}, 0
    for value, omega in zip(frequencies, omegas):
        if np.isclose(omega, np.pi):
            out[value] = complex(solution[column], 0.0)
            column += 1
        else:
            out[value] = complex(solution[column], solution[column + 1])
            column += 2
    return out, pole

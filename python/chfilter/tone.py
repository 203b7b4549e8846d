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

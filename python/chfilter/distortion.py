# ----------------------------------------------------------------------------
# distortion.py  harmonic distortion of coherent sampled tones
# ----------------------------------------------------------------------------
import math

from . import tone

ORDERS = range(2, 10)


def thd_dbc(samples, frequency, sample_rate, orders=ORDERS):
    """Total harmonic distortion of a coherent tone record, in dBc.

    Harmonics fold back below fs/2, and those that fold onto the same
    frequency are read there once. One that folds onto the fundamental, DC
    or fs/2 cannot be told apart there and is left out.
    """
    fundamental = abs(tone.tone(samples, frequency, sample_rate))
    if fundamental == 0:
        raise tone.RecordError("no fundamental in the record")
    aliases = set()
    for order in orders:
        alias = (order * frequency) % sample_rate
        alias = round(min(alias, sample_rate - alias), 6)
        if math.isclose(alias, frequency, rel_tol=1e-9) or alias == 0 or alias == sample_rate / 2:
            continue
        aliases.add(alias)
    measured = [abs(tone.tone(samples, alias, sample_rate)) for alias in sorted(aliases)]
    if not measured:
        raise tone.RecordError(f"every harmonic of {frequency:.6g} Hz folds onto the fundamental, DC or fs/2")
    total = math.sqrt(sum(value ** 2 for value in measured))
    # A perfectly clean record reads as the double-precision floor.
    return 20 * math.log10(max(total, 1e-15 * fundamental) / fundamental)


def worst(results):
    """The highest THD of (label, dBc) pairs, and its label."""
    results = list(results)
    if not results:
        raise ValueError("no THD results")
    for label, value in results:
        if not math.isfinite(value):
            raise ValueError(f"THD at {label} is not finite")
    return max(results, key=lambda item: item[1])

# ----------------------------------------------------------------------------
# wakeup.py  settling time of common modes and supply current
# ----------------------------------------------------------------------------
import numpy as np

from . import tone

SAMPLE_PERIOD = 250e-9
CM_TOLERANCE = 5e-3
CURRENT_TOLERANCE = 0.02


def sample_means(time, values, ends, span=SAMPLE_PERIOD):
    """Average of a waveform over the sample ending at each instant."""
    out = []
    for end in ends:
        inside = (time >= end - span) & (time <= end)
        if inside.sum() < 2:
            raise tone.RecordError(f"no points in the sample ending at {end:.4g} s")
        t, v = time[inside], values[inside]
        out.append(np.trapezoid(v, t) / (t[-1] - t[0]))
    return np.array(out)


def settled_from(instants, deviation, tolerance):
    """First instant after which the deviation stays within tolerance."""
    outside = np.nonzero(np.abs(deviation) > tolerance)[0]
    if len(outside) == 0:
        return instants[0]
    # Two whole samples must follow, or the last reading only agrees with itself.
    if outside[-1] + 1 > len(instants) - 8:
        raise tone.RecordError("never settles within the record")
    return instants[outside[-1] + 1]


def phase_instants(time, phases, vdd, after):
    """Falling edges of every phase after an instant, with the phase index."""
    instants, labels = [], []
    for index, phase in enumerate(phases):
        edges = tone.falling_edges(time, phase, vdd / 2)
        edges = edges[edges > after]
        instants.extend(edges)
        labels.extend([index] * len(edges))
    order = np.argsort(instants)
    instants, labels = np.array(instants)[order], np.array(labels)[order]
    if len(instants) < 16:
        raise tone.RecordError("the phases did not run after enable")
    return instants, labels


def wake_time(time, phases, common_modes, supply, vdd, enable_at):
    """Enable to common modes within 5 mV and one-sample current within 2 %.

    Common modes are read at the end of every phase and held against the
    last reading of the same phase. The supply current is averaged over the
    sample that ends at each of those instants and held against the last.
    """
    instants, labels = phase_instants(time, phases, vdd, enable_at + SAMPLE_PERIOD)
    settled = []
    for cm in common_modes:
        values = np.interp(instants, time, cm)
        final = np.array([values[labels == label][-1] for label in labels])
        settled.append(settled_from(instants, values - final, CM_TOLERANCE))
    current = sample_means(time, supply, instants)
    settled.append(settled_from(instants, current - current[-1], CURRENT_TOLERANCE * abs(current[-1])))
    return max(settled) - enable_at

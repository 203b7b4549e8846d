# ----------------------------------------------------------------------------
# celltone.py  stopband tone and its harmonic at the nodes of one block
# ----------------------------------------------------------------------------
import numpy as np

from . import response, tone

STOPBAND_TONE = 1.2e6
HARMONIC = 3
READ_START = 1.75e-6          # three samples after the reset and the onset
READ_COUNT = 10               # three periods of the tone, one of its alias

COLUMNS = ("time", "ph1", "ph2", "ph4", "source", "input", "sampled", "taken", "outp", "outn", "ivdd")

# The source and input are read as phase 1 opens the sampling switches, the
# sampled charge while C10 floats in phase 2, the first transfer (C10 into
# C11) as phase 4 ends and the held output as phase 1 ends. The output that
# the next stage takes is read across its C10 in phase 2, because an output
# still slewing as phase 1 ends moves on until that stage's switches open.
# reading           signal      strobe
READINGS = {
    "source":         ("source",  "ph1"),
    "input":          ("input",   "ph1"),
    "sampled":        ("sampled", "ph2"),
    "first_transfer": ("output",  "ph4"),
    "held_output":    ("output",  "ph1"),
    "taken":          ("taken",   "ph2"),
}


def harmonic(samples, frequency=STOPBAND_TONE, sample_rate=response.SAMPLE_RATE, order=HARMONIC):
    """Amplitudes of a coherent tone and of one harmonic where it aliases."""
    alias = tone.aliases(frequency, sample_rate, [order])
    if not alias:
        raise tone.RecordError(f"harmonic {order} of {frequency:g} Hz aliases to zero")
    fundamental = abs(tone.tone(samples, frequency, sample_rate))
    if fundamental == 0:
        raise tone.RecordError("no tone in the samples")
    return fundamental, abs(tone.tone(samples, alias[0], sample_rate))


def strobed(data, strobe, signal, vdd, start=READ_START, count=READ_COUNT):
    edges = tone.falling_edges(data["time"], data[strobe], vdd / 2)
    edges = edges[edges > start][:count]
    if len(edges) < count:
        raise tone.RecordError(f"{len(edges)} falls of {strobe} after {start:.3g} s, {count} needed")
    return tone.sample_at(data["time"], signal, edges)


def read_record(path, vdd):
    """Tone and harmonic amplitudes of every reading, in V, the output swing
    of each side and the mean core supply current over the read window."""
    table = tone.read_columns(path, len(COLUMNS))
    data = dict(zip(COLUMNS, table.T))
    data["output"] = data["outp"] - data["outn"]
    out = {}
    for name, (signal, strobe) in READINGS.items():
        out[name] = harmonic(strobed(data, strobe, data[signal], vdd))
    inside = data["time"] > READ_START
    if inside.sum() < 2:
        raise tone.RecordError("no points in the read window")
    swing = {side: (float(data[side][inside].min()), float(data[side][inside].max()))
             for side in ("outp", "outn")}
    time, current = data["time"][inside], -data["ivdd"][inside]
    supply = float(np.trapezoid(current, time) / (time[-1] - time[0]))
    return out, swing, supply

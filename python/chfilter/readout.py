# ----------------------------------------------------------------------------
# readout.py  figures of the whole-filter tone benches
# ----------------------------------------------------------------------------
import numpy as np

from . import response, tone

SAMPLE_PERIOD = 1.0 / response.SAMPLE_RATE
HOLD_DELAY = 5e-9             # read the next stage's held value after the strobe


class Record:
    """Output samples and rail currents of one whole-filter run."""

    COLUMNS = ("time", "sample", "ready", "loadp", "loadn", "ivdd", "ivddh")

    def __init__(self, path, vdd):
        table = tone.read_columns(path, len(self.COLUMNS))
        self.data = dict(zip(self.COLUMNS, table.T))
        self.vdd = vdd
        self.edges = tone.falling_edges(self.data["time"], self.data["sample"], vdd / 2)
        if len(self.edges) < 2:
            raise tone.RecordError("the sample strobe never toggled")
        self.check_strobe()

    def check_strobe(self):
        """Every strobe after ready comes 250 ns after the one before."""
        high = np.nonzero(self.data["ready"] > self.vdd / 2)[0]
        if len(high) == 0:
            raise tone.RecordError("ready never rose")
        edges = self.edges[self.edges > self.data["time"][high[0]]]
        periods = np.diff(edges)
        slips = np.nonzero(np.abs(periods - SAMPLE_PERIOD) > 1e-9)[0]
        if len(slips):
            first = slips[0]
            raise tone.RecordError(f"sample strobe period of {periods[first]*1e9:.1f} ns "
                                   f"at {edges[first + 1]*1e6:.3f} us")

    def window(self, start, count):
        """The first count strobe edges after start."""
        edges = self.edges[self.edges > start][:count]
        if len(edges) < count:
            raise tone.RecordError(f"{len(edges)} output samples after {start:.3g} s, {count} needed")
        return edges

    def output(self, edges):
        difference = self.data["loadp"] - self.data["loadn"]
        return tone.sample_at(self.data["time"], difference, edges + HOLD_DELAY)

    def mean_current(self, name, start, stop):
        """Average current drawn from a rail between two instants, in A."""
        time, current = self.data["time"], -self.data[name]
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 2:
            raise tone.RecordError(f"no {name} points between {start} and {stop}")
        t, i = time[inside], current[inside]
        return float(np.trapezoid(i, t) / (t[-1] - t[0]))


def input_phasor(amplitude, frequency, onset, instant):
    """Phasor of the bench tone A sin(2 pi f (t - onset)) seen at an instant."""
    return amplitude * np.exp(1j * (2 * np.pi * frequency * (instant - onset) - np.pi / 2))


def gain_error(record, frequency, amplitude, onset, start, count, others=(),
               residual_limit=tone.FIT_RESIDUAL_LIMIT):
    """Measured and ideal response at a tone, both as complex gains.

    The tone is read beside the decaying transient of the pole pair, so a
    short record after the onset gives the steady-state gain.
    """
    edges = record.window(start, count)
    guess = response.poles()[0]
    output, _ = tone.fitted_tone(record.output(edges), frequency, response.SAMPLE_RATE, guess,
                                 others, residual_limit)
    measured = output / input_phasor(amplitude, frequency, onset, edges[0])
    return measured, complex(response.ideal(frequency)), edges


def output_tones(record, frequency, start, count, others=(), residual_limit=tone.FIT_RESIDUAL_LIMIT):
    """Output amplitude of the read tone and of every fitted alias, in V,
    from the same fit as gain_error."""
    edges = record.window(start, count)
    values, _ = tone.fitted_tones(record.output(edges), frequency, response.SAMPLE_RATE, response.poles()[0],
                                  others, residual_limit)
    return {key: abs(value) for key, value in values.items()}

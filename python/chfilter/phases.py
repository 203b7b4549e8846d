# ----------------------------------------------------------------------------
# phases.py  phase timing, strobe period and supply current of the logic
# ----------------------------------------------------------------------------
import numpy as np

from . import readout, tone

STROBE_TOLERANCE = 1e-9       # a slip moves a strobe by a whole clock
IDLE_SETTLE = 200e-9          # after en falls, before the idle current is read


def crossings(time, values, threshold, rising):
    """Interpolated instants at which a waveform crosses a threshold."""
    above = values > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def transition_times(time, values, low, high, rising):
    """10 to 90 % (or the given levels) times of every complete edge."""
    start = crossings(time, values, low if rising else high, rising)
    stop = crossings(time, values, high if rising else low, rising)
    times = []
    for end in stop:
        before = start[start < end]
        if len(before):
            times.append(end - before[-1])
    return np.array(times)


def next_after(instants, candidates):
    """For each instant, the first candidate at or after it (nan if none)."""
    index = np.searchsorted(candidates, instants)
    result = np.full(len(instants), np.nan)
    inside = index < len(candidates)
    result[inside] = candidates[index[inside]]
    return result


class LogicRecord:
    """Phases, strobes and core current of one phase generator run."""

    COLUMNS = ("time", "clk", "en", "ph1", "ph2", "ph3", "ph4", "sample", "ready", "ivdd")

    def __init__(self, path, vdd):
        table = tone.read_columns(path, len(self.COLUMNS))
        self.data = dict(zip(self.COLUMNS, table.T))
        self.vdd = vdd
        time = self.data["time"]
        rises = crossings(time, self.data["ready"], vdd / 2, True)
        if len(rises) == 0:
            raise tone.RecordError("ready never rose")
        self.ready_at = rises[0]
        enable_falls = crossings(time, self.data["en"], vdd / 2, False)
        self.disabled_at = enable_falls[-1] if len(enable_falls) else None
        # A strobe cut short by the reset is no slip, so the window ends at en.
        falls = crossings(time, self.data["ready"], vdd / 2, False)
        ends = [time[-1], *falls[falls > self.ready_at][:1]]
        if self.disabled_at is not None and self.disabled_at > self.ready_at:
            ends.append(self.disabled_at)
        self.ready_until = min(ends)

    def _ready(self, instants):
        return instants[(instants > self.ready_at) & (instants < self.ready_until)]

    def strobes(self):
        """Falling edges of sample while ready is high."""
        edges = crossings(self.data["time"], self.data["sample"], self.vdd / 2, False)
        edges = self._ready(edges)
        if len(edges) < 3:
            raise tone.RecordError(f"{len(edges)} sample strobes after ready, 3 or more needed")
        return edges

    def strobe_slips(self):
        """Strobe periods after ready that differ from 250 ns."""
        periods = np.diff(self.strobes())
        return int(np.sum(np.abs(periods - readout.SAMPLE_PERIOD) > STROBE_TOLERANCE))

    def gaps(self):
        """Non-overlap gaps from each phase falling to the next rising, at vdd/2."""
        time, half = self.data["time"], self.vdd / 2
        names = ("ph1", "ph2", "ph3", "ph4")
        gaps = []
        for index, name in enumerate(names):
            following = names[(index + 1) % 4]
            falls = self._ready(crossings(time, self.data[name], half, False))
            rises = crossings(time, self.data[following], half, True)
            gap = next_after(falls, rises) - falls
            gaps.extend(gap[np.isfinite(gap) & (gap < readout.SAMPLE_PERIOD / 8)])
        if len(gaps) < 4:
            raise tone.RecordError("fewer than four phase gaps after ready")
        return np.array(gaps)

    def edge_times(self, names=("ph1", "ph2", "ph3", "ph4")):
        """Mean 10 to 90 % rise and fall times of the given lines after ready."""
        time, vdd = self.data["time"], self.vdd
        inside = (time > self.ready_at) & (time < self.ready_until)
        rises, falls = [], []
        for name in names:
            values = self.data[name][inside]
            rises.extend(transition_times(time[inside], values, 0.1 * vdd, 0.9 * vdd, True))
            falls.extend(transition_times(time[inside], values, 0.1 * vdd, 0.9 * vdd, False))
        if not rises or not falls:
            raise tone.RecordError(f"no complete edges of {', '.join(names)} after ready")
        return float(np.mean(rises)), float(np.mean(falls))

    def clock_to_fall(self):
        """Mean delay from a clock rise to the phase that falls on it, at vdd/2."""
        time, half = self.data["time"], self.vdd / 2
        clock = self._ready(crossings(time, self.data["clk"], half, True))
        falls = np.sort(np.concatenate([crossings(time, self.data[name], half, False)
                                        for name in ("ph1", "ph2", "ph3", "ph4")]))
        delay = next_after(clock, falls) - clock
        delay = delay[np.isfinite(delay) & (delay < readout.SAMPLE_PERIOD / 8)]
        if len(delay) == 0:
            raise tone.RecordError("no phase falls on a clock edge after ready")
        return float(np.mean(delay))

    def running_current(self):
        """Mean vdd current over whole strobe periods after ready, in A."""
        edges = self.strobes()
        return self._mean_current(edges[0], edges[-1])

    def idle_current(self):
        """Mean vdd current over whole clock periods with en low, in A."""
        if self.disabled_at is None:
            raise tone.RecordError("en never fell")
        clock = crossings(self.data["time"], self.data["clk"], self.vdd / 2, True)
        clock = clock[clock > self.disabled_at + IDLE_SETTLE]
        if len(clock) < 2:
            raise tone.RecordError("fewer than two clock edges in the idle window")
        return self._mean_current(clock[0], clock[-1])

    def _mean_current(self, start, stop):
        time, current = self.data["time"], -self.data["ivdd"]
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 2:
            raise tone.RecordError(f"no current points between {start:.4g} and {stop:.4g} s")
        t, i = time[inside], current[inside]
        return float(np.trapezoid(i, t) / (t[-1] - t[0]))


def strobes_after_ready(record):
    """Falling edges of sample in a whole-filter record once ready is high."""
    time, vdd = record.data["time"], record.vdd
    rises = crossings(time, record.data["ready"], vdd / 2, True)
    if len(rises) == 0:
        raise tone.RecordError("ready never rose")
    edges = record.edges[record.edges > rises[0]]
    if len(edges) < 2:
        raise tone.RecordError(f"{len(edges)} sample strobes after ready, 2 or more needed")
    return edges


def count_slips(edges):
    """Strobe periods that differ from 250 ns."""
    return int(np.sum(np.abs(np.diff(edges) - readout.SAMPLE_PERIOD) > STROBE_TOLERANCE))


def held_differences(first, second, window=10e-9):
    """Differences of the held outputs of two records, strobe by strobe.

    Each strobe after ready of the first record is paired with the strobe of
    the second that falls within window of it. Returns the strobe times of
    the first record, the held outputs of the first and the differences
    second minus first, in V.
    """
    edges = strobes_after_ready(first)
    other = strobes_after_ready(second)
    partner = next_after(edges - window, other)
    paired = np.isfinite(partner) & (np.abs(partner - edges) <= window)
    if paired.sum() < 2:
        raise tone.RecordError("fewer than two strobes pair up between the records")
    edges, partner = edges[paired], partner[paired]
    held = first.output(edges)
    return edges, held, second.output(partner) - held

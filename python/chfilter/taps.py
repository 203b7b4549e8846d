# ----------------------------------------------------------------------------
# taps.py  cell taps from pulse benches and the response they give
# ----------------------------------------------------------------------------
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import response, tone
from .counts import ORDER, SUMMER, TYPED

BLOCKS = ("cell1", "cell3", "cell4", "cell2", "cell5", "summer")
PASSBAND_TONE = response.SAMPLE_RATE / 20
EDGE_TONE = response.SAMPLE_RATE / 5
GARBLED = 0.5                 # a tap this far off its ratio is a broken run


class TapError(ValueError):
    """A tap set that is missing, garbled or not of this filter."""


# ----------------------------------------------------------------------------
# ideal taps
# ----------------------------------------------------------------------------

def ideal_taps():
    """Taps of every block from the typed-in counts.

    A numerator cell gives (C10/C22)(C20/C11, C21/C12, 1), the pole cell
    (C10/C22)(C21/C12, 1), and the summer Cn/Cf from X and -Cd/Cf from D.
    """
    taps = {}
    for name, cell in TYPED.items():
        gain, first, second = cell.coefficients()
        if cell.is_denominator:
            taps[name] = np.array([float(gain * second), float(gain)])
        else:
            taps[name] = np.array([float(gain * first), float(gain * second), float(gain)])
    taps["summer"] = np.array([SUMMER["Cn"] / SUMMER["Cf"], -SUMMER["Cd"] / SUMMER["Cf"]])
    return taps


def checked(taps):
    """Every block's taps as arrays, or TapError."""
    ideal = ideal_taps()
    out = {}
    for name in BLOCKS:
        if name not in taps:
            raise TapError(f"no taps for {name}")
        try:
            values = np.asarray(taps[name], dtype=float)
        except (TypeError, ValueError):
            raise TapError(f"{name}: taps are not numbers") from None
        if values.shape != ideal[name].shape:
            raise TapError(f"{name}: {values.size} taps, expected {ideal[name].size}")
        if not np.all(np.isfinite(values)):
            raise TapError(f"{name}: tap not finite")
        error = np.abs(values / ideal[name] - 1)
        if np.any(error > GARBLED):
            raise TapError(f"{name}: taps {values} are far from {ideal[name]}")
        out[name] = values
    unknown = set(taps) - set(BLOCKS)
    if unknown:
        raise TapError(f"unknown blocks {sorted(unknown)}")
    return out


# ----------------------------------------------------------------------------
# whole-filter response
# ----------------------------------------------------------------------------

def checked_tails(tails):
    """One tail per input of every block, zero where none was given."""
    out = {}
    for name in BLOCKS:
        inputs = 2 if name == "summer" else 1
        values = (tails or {}).get(name, np.zeros(inputs))
        try:
            values = np.asarray(values, dtype=float).reshape(inputs)
        except (TypeError, ValueError):
            raise TapError(f"{name}: tails are not {inputs} numbers") from None
        if not np.all(np.isfinite(values)) or np.any(np.abs(values) > GARBLED):
            raise TapError(f"{name}: tails {values} are garbled")
        out[name] = values
    return out


def transfer(taps, tails=None):
    """H(z) = X(z) G1 G3 G4 G2 / (1 - D(z) F) as (b, a) in z^-1.

    Each numerator cell is z^-1 (t0 + t1 z^-1 + t2 z^-2), the pole cell
    z^-1 (f0 + f1 z^-1), and the summer takes X from the cascade and D from
    the pole cell. A tail is the one further tap that a block leaves after
    its last, zero in the ideal.
    """
    taps, tails = checked(taps), checked_tails(tails)
    b = np.array([taps["summer"][0], tails["summer"][0]])
    for name in ORDER:
        b = np.convolve(b, np.concatenate([[0.0], taps[name], tails[name]]))
    loop = np.array([taps["summer"][1], tails["summer"][1]])
    feedback = np.concatenate([[0.0], taps["cell5"], tails["cell5"]])
    a = -np.convolve(loop, feedback)
    a[0] += 1.0
    return b, a


def errors_db(taps, tails=None):
    """Gain error against the ideal at fs/20 and at fs/5, in dB with sign."""
    b, a = transfer(taps, tails)
    ideal_b, ideal_a = transfer(ideal_taps())
    tones = np.array([PASSBAND_TONE, EDGE_TONE])
    ratio = response.evaluate(b, a, tones) / response.evaluate(ideal_b, ideal_a, tones)
    passband, edge = response.gain_db(ratio)
    return float(passband), float(edge)


def attribution(taps, tails=None):
    """Errors with all taps, and with each block's taps set to the ideal.

    Returns rows (block, passband, edge, passband share, edge share), the
    share being the part of the error that goes with that block's taps.
    """
    taps, tails = checked(taps), checked_tails(tails)
    ideal, ideal_tails = ideal_taps(), checked_tails(None)
    passband, edge = errors_db(taps, tails)
    rows = [("none", passband, edge, 0.0, 0.0)]
    for name in BLOCKS:
        trial = errors_db(dict(taps, **{name: ideal[name]}), dict(tails, **{name: ideal_tails[name]}))
        rows.append((name, trial[0], trial[1], passband - trial[0], edge - trial[1]))
    return rows


# ----------------------------------------------------------------------------
# pulse bench records
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    block: str
    sample_phase: int         # phase whose fall samples the inputs
    read_phase: int           # phase whose fall samples the output
    counts: tuple             # taps per input, its tail excluded


# The FIR cells sample in phase 1 and hold their output in phase 1, the pole
# cell samples Y in phase 3, and the summer's output is read in phase 3.
BENCHES = {
    "tap_cell1": Bench("cell1", 1, 1, (3,)),
    "tap_cell2": Bench("cell2", 1, 1, (3,)),
    "tap_cell3": Bench("cell3", 1, 1, (3,)),
    "tap_cell4": Bench("cell4", 1, 1, (3,)),
    "tap_cell5": Bench("cell5", 3, 1, (2,)),
    "tap_summer": Bench("summer", 1, 3, (1, 1)),
}
PHASE_COLUMNS = {1: 1, 3: 2}
FIT_START = 0.9e-6            # past the wake-up, before the first pulse
PULSE_LEVEL = 0.05            # V, the least input that counts as a pulse

# The typical tap runs of the model bench left 0.7e-6 to 11e-6 of the pulse
# in their fit residuals, and the pole cell 2.9e-4, the rest of its start
# transient at the first reading. The limit allows about seven times that
# for slower corners.
RESIDUAL_SHARE_MAX = 2e-3     # rms fit residual over the largest input


def fit_taps(time, sample_phase, read_phase, inputs, output, counts, threshold, start=FIT_START):
    """Taps of a pulse record by least squares.

    Inputs are read at the falls of sample_phase and the output at the
    falls of read_phase. Tap i of an input multiplies its value i readings
    before the first reading after it was sampled. A constant and a slope
    take up offset, pedestal and slow drift. Returns the taps of each input
    and the rms residual.
    """
    sampled = tone.falling_edges(time, sample_phase, threshold)
    read = tone.falling_edges(time, read_phase, threshold)
    read = read[read > start]
    if len(sampled) < 2 or len(read) < 2:
        raise tone.RecordError("the phases never toggled")
    values = [tone.sample_at(time, signal, sampled) for signal in inputs]
    latest = np.searchsorted(sampled, read) - 1
    keep = latest - (max(counts) - 1) >= 0
    latest, read = latest[keep], read[keep]

    columns = []
    for value, count in zip(values, counts):
        if not np.any(np.abs(value[latest]) > PULSE_LEVEL):
            raise tone.RecordError("an input holds no pulse in the read window")
        columns += [value[latest - lag] for lag in range(count)]
    columns += [np.ones_like(read), (read - read[0]) * response.SAMPLE_RATE]
    matrix = np.column_stack(columns)
    if len(read) < matrix.shape[1] + 2:
        raise tone.RecordError(f"{len(read)} readings for {matrix.shape[1]} unknowns")

    measured = tone.sample_at(time, output, read)
    solution, *_ = np.linalg.lstsq(matrix, measured, rcond=None)
    residual = measured - matrix @ solution
    taps = np.split(solution[:sum(counts)], np.cumsum(counts)[:-1])
    return taps, float(np.sqrt(np.mean(residual ** 2)))


def fit_record(path, bench_name, vdd, start):
    """Taps, tails, rms residual and the largest input of one record."""
    bench = BENCHES[bench_name]
    data = tone.read_columns(path, 3 + len(bench.counts) + 1)
    counts = tuple(count + 1 for count in bench.counts)
    fitted, residual = fit_taps(data[:, 0], data[:, PHASE_COLUMNS[bench.sample_phase]],
                                data[:, PHASE_COLUMNS[bench.read_phase]],
                                list(data[:, 3:-1].T), data[:, -1], counts, vdd / 2, start)
    taps = np.concatenate([values[:-1] for values in fitted])
    tails = np.array([values[-1] for values in fitted])
    return taps, tails, residual, float(np.max(np.abs(data[:, 3:-1])))


def read_bench(path, bench_name, vdd, start=FIT_START):
    """Taps and tails of one block from its record (time, ph1, ph3, inputs, out).

    Each input is fitted with one tap beyond its last, its tail. The fit
    takes the readings after start.
    """
    return fit_record(path, bench_name, vdd, start)[:3]


def read_settled(path, bench_name, vdd, start=FIT_START):
    """Taps, tails and residual share of a record whose fit leaves little out.

    The share is the rms residual over the largest input. Above
    RESIDUAL_SHARE_MAX the record is taken as stalled or unsettled.
    """
    taps, tails, residual, pulse = fit_record(path, bench_name, vdd, start)
    share = residual / pulse
    if not share <= RESIDUAL_SHARE_MAX:
        raise TapError(f"{bench_name}: fit residual {residual * 1e3:.3f} mV is {share:.2e} of the "
                       f"{pulse * 1e3:.0f} mV pulse, more than {RESIDUAL_SHARE_MAX:.0e}")
    return taps, tails, share


def relative_errors(block, taps):
    return np.asarray(taps) / ideal_taps()[block] - 1


# ----------------------------------------------------------------------------
# figures of finished runs
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^(tap|tail)(\d)\s*=\s*(\S+)$")


def figures_from_log(path):
    """Taps and tails that a bench's reader printed, in their order."""
    found = {"tap": {}, "tail": {}}
    path = Path(path)
    if not path.is_file():
        raise TapError(f"{path}: no such log")
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)][int(match.group(2))] = float(match.group(3))
    lists = []
    for kind in ("tap", "tail"):
        if not found[kind] or sorted(found[kind]) != list(range(len(found[kind]))):
            raise TapError(f"{path}: no complete {kind} list")
        lists.append([found[kind][index] for index in range(len(found[kind]))])
    return lists


def figures_from_runs(folders, corner):
    """Every block's taps and tails from signoff sim output folders."""
    taps, tails = {}, {}
    for bench_name, bench in BENCHES.items():
        logs = [Path(folder) / "spec" / bench_name / corner / "post.log" for folder in folders]
        logs = [log for log in logs if log.is_file()]
        if not logs:
            raise TapError(f"no {bench_name} run at {corner}")
        taps[bench.block], tails[bench.block] = figures_from_log(logs[0])
    return taps, tails


def main(argv):
    corner, folders = argv[0], argv[1:]
    rows = attribution(*figures_from_runs(folders, corner))
    print(f"{'ideal block':<12} {'fs/20 dB':>9} {'fs/5 dB':>9} {'fs/20 part':>11} {'fs/5 part':>10}")
    for name, passband, edge, passband_part, edge_part in rows:
        print(f"{name:<12} {passband:>9.4f} {edge:>9.4f} {passband_part:>11.4f} {edge_part:>10.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, IndexError) as error:
        print(f"taps: {error}", file=sys.stderr)
        sys.exit(1)

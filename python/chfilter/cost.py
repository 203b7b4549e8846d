# ----------------------------------------------------------------------------
# cost.py  CPU time of a sign-off run by bench
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

BANNER = "Circuit:"
CPU_LINE = re.compile(r"^run_cpu_s = ([0-9]+(?:\.[0-9]*)?)\s*$", re.M)
SKIPPED = ("command.log", "post.log")


class CostError(ValueError):
    """A run log without its CPU figure, or no runs at all."""


def run_seconds_text(text, name="log"):
    """CPU seconds that one ngspice log reports, or None for a log of no run."""
    if BANNER not in text:
        return None
    values = CPU_LINE.findall(text)
    if len(values) != 1:
        raise CostError(f"{name}: {len(values)} run_cpu_s lines, expected 1")
    return float(values[0])


def run_seconds(log):
    return run_seconds_text(Path(log).read_text(errors="replace"), log)


def by_group(folder):
    """CPU seconds and run count of each bench (spec/BENCH) and fault
    (faults/NAME) of a sign-off output folder."""
    folder = Path(folder)
    groups = [(f"{bench.name}", bench) for bench in sorted((folder / "spec").glob("*")) if bench.is_dir()]
    groups += [(f"fault {fault.name}", fault) for fault in sorted((folder / "faults").glob("*")) if fault.is_dir()]
    if not groups:
        raise CostError(f"{folder}: no bench or fault folders")
    table = {}
    for name, path in groups:
        seconds, runs = 0.0, 0
        for log in sorted(path.rglob("*.log")):
            if log.name in SKIPPED:
                continue
            value = run_seconds(log)
            if value is not None:
                seconds += value
                runs += 1
        table[name] = (seconds, runs)
    return table


def report(folders):
    rows = {}
    for folder in folders:
        for name, (seconds, runs) in by_group(folder).items():
            total, count = rows.get(name, (0.0, 0))
            rows[name] = (total + seconds, count + runs)
    total = sum(seconds for seconds, _ in rows.values())
    lines = [f"{'bench':<32} {'runs':>5} {'CPU-min':>9} {'share':>6}"]
    for name, (seconds, runs) in sorted(rows.items(), key=lambda item: -item[1][0]):
        share = seconds / total if total else 0.0
        lines.append(f"{name:<32} {runs:>5} {seconds / 60:>9.1f} {100 * share:>5.1f}%")
    lines.append(f"{'all simulations':<32} {sum(r for _, r in rows.values()):>5} {total / 60:>9.1f}")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        print(report(sys.argv[1:] or ["build/signoff/channel_filter", "build/signoff/den_cell"]))
    except (CostError, OSError) as error:
        print(f"cost: {error}", file=sys.stderr)
        sys.exit(1)

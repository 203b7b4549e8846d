# ----------------------------------------------------------------------------
# cost.py  CPU time of a sign-off run by bench
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

# ngspice starts its log with this line; netgen writes "Circuit:" inside lines
BANNER = re.compile(r"^Circuit: ", re.M)
CPU_LINE = re.compile(r"^run_cpu_s = ([0-9]+(?:\.[0-9]*)?)$")
CPU_FILE = "run_cpu.txt"
SKIPPED = ("command.log", "post.log")


class CostError(ValueError):
    """A run without its CPU figure, a garbled one, or no runs at all."""


def cpu_lines(text, name="run_cpu.txt"):
    """CPU seconds of each run that a run folder's CPU file lists, one a line
    (benches/run_cpu.py appends them)."""
    values = []
    for line in text.splitlines():
        match = CPU_LINE.fullmatch(line.strip())
        if not match:
            raise CostError(f"{name}: not a CPU line: {line!r}")
        values.append(float(match.group(1)))
    return values


def is_run_log(log):
    """An ngspice log, as against a command's or a reader's."""
    return log.name not in SKIPPED and bool(BANNER.search(Path(log).read_text(errors="replace")))


def by_group(folder):
    """CPU seconds and run count of each bench (spec/BENCH) and fault
    (faults/NAME) of a sign-off output folder. Every ngspice log of a group
    must have its CPU line."""
    folder = Path(folder)
    groups = [(f"{bench.name}", bench) for bench in sorted((folder / "spec").glob("*")) if bench.is_dir()]
    groups += [(f"fault {fault.name}", fault) for fault in sorted((folder / "faults").glob("*")) if fault.is_dir()]
    if not groups:
        raise CostError(f"{folder}: no bench or fault folders")
    table = {}
    for name, path in groups:
        values = []
        for cpu_file in sorted(path.rglob(CPU_FILE)):
            values += cpu_lines(cpu_file.read_text(errors="replace"), cpu_file)
        logs = sum(1 for log in path.rglob("*.log") if is_run_log(log))
        if logs != len(values):
            raise CostError(f"{name}: {logs} ngspice runs but {len(values)} CPU lines")
        table[name] = (sum(values), len(values))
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

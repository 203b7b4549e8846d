#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_cpu.py  CPU seconds of the calling ngspice run
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path


def stat(pid):
    """Command name and the fields after it of /proc/PID/stat."""
    text = Path(f"/proc/{pid}/stat").read_text()
    return text[text.index("(") + 1:text.rindex(")")], text[text.rindex(")") + 2:].split()


def ngspice_cpu(pid):
    """User and system seconds of the nearest ngspice process above pid."""
    while pid > 1:
        name, fields = stat(pid)
        if name == "ngspice":
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
    raise LookupError("no ngspice process above this one")


# The line goes to a file of its own in the run folder, one line a run: on
# ngspice's standard output it landed wherever ngspice's buffer had last been
# flushed, in the middle of a printed figure.
CPU_FILE = "run_cpu.txt"

if __name__ == "__main__":
    try:
        seconds = ngspice_cpu(os.getppid())
        with open(CPU_FILE, "a") as handle:
            handle.write(f"run_cpu_s = {seconds:.1f}\n")
    except (LookupError, OSError, ValueError) as error:
        print(f"run_cpu: {error}", file=sys.stderr)
        sys.exit(1)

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


if __name__ == "__main__":
    try:
        print(f"run_cpu_s = {ngspice_cpu(os.getppid()):.1f}")
    except (LookupError, OSError, ValueError) as error:
        print(f"run_cpu: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ==============================================================================
# ngspice_cpu.py  CPU time of the calling ngspice process
# ==============================================================================
"""Run from a deck's control section as `shell python3 .../ngspice_cpu.py`.
The ngspice build on this machine has no getrusage, so its own rusage command
prints wall time only."""

import os
import sys
from pathlib import Path

PROC = Path("/proc")
LABEL = "ngspice CPU time"


def stat_fields(pid, proc=PROC):
    """Command name and the fields after it of /proc/PID/stat (field 3 first)."""
    text = (proc / str(pid) / "stat").read_text()
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, text[text.rindex(")") + 2:].split()


def ngspice_seconds(pid, proc=PROC, ticks=None):
    """User and system time of the nearest ngspice among pid and its ancestors."""
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    while pid > 1:
        name, fields = stat_fields(pid, proc)
        if name == "ngspice":
            return (int(fields[11]) + int(fields[12])) / ticks
        pid = int(fields[1])
    raise LookupError("no ngspice process among the callers")


def main():
    try:
        seconds = ngspice_seconds(os.getppid())
    except (LookupError, OSError, ValueError) as error:
        sys.exit(f"ngspice_cpu: {error}")
    # ngspice leaves its progress line open when writing to a file
    print(f"\n{LABEL} {seconds:.2f} s", flush=True)


if __name__ == "__main__":
    main()

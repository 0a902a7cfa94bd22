#!/usr/bin/env python3
# ==============================================================================
# cpu_summary.py  Summed ngspice CPU time of the runs in a folder
# ==============================================================================
"""Reads the lines that scripts/ngspice_cpu.py leaves in the logs of each run
folder and prints the sum by bench and in all. A run folder holds run.log (a
deck) or command.log (a command bench, whose own ngspice logs sit beside it)."""

import re
import sys
from collections import defaultdict
from pathlib import Path

LABEL = "ngspice CPU time"
LINE = re.compile(re.escape(LABEL) + r" ([0-9]+(?:\.[0-9]*)?) s\s*$")
RUN_LOGS = ("run.log", "command.log")


class SummaryError(ValueError):
    """The folder gives no CPU time to sum."""


def run_seconds(folder):
    """CPU seconds of every ngspice run that printed one in the logs of a run
    folder, in file order."""
    seconds = []
    for log in sorted(folder.glob("*.log")):
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
            if LABEL not in line:
                continue
            match = LINE.search(line)
            if not match:
                raise SummaryError(f"{log}:{number}: unreadable CPU time line")
            seconds.append(float(match.group(1)))
    return seconds


def summary(top):
    """CPU seconds by bench, and the run folders that printed none."""
    top = Path(top)
    if not top.is_dir():
        raise SummaryError(f"{top}: no such folder")
    runs = sorted({log.parent for name in RUN_LOGS for log in top.rglob(name)})
    if not runs:
        raise SummaryError(f"{top}: no run folders")

    by_bench = defaultdict(float)
    untimed = []
    for run in runs:
        seconds = run_seconds(run)
        if seconds:
            by_bench[run.parent.name] += sum(seconds)
        else:
            untimed.append(run)
    if not by_bench:
        raise SummaryError(f"{top}: no run printed its CPU time")
    return dict(by_bench), untimed, len(runs)


def report(by_bench, untimed, runs):
    total = sum(by_bench.values())
    lines = [f"{'bench':<16s} {'CPU s':>10s}"]
    for bench, seconds in sorted(by_bench.items(), key=lambda item: -item[1]):
        lines.append(f"{bench:<16s} {seconds:10.1f}")
    lines.append(f"{LABEL}: {total:.0f} s ({total / 3600:.2f} h)"
                 f" in {runs - len(untimed)} of {runs} runs")
    if untimed:
        lines.append(f"runs that print no CPU time: {len(untimed)}")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cpu_summary.py FOLDER")
    try:
        print(report(*summary(sys.argv[1])))
    except SummaryError as error:
        sys.exit(f"cpu_summary: {error}")


if __name__ == "__main__":
    main()

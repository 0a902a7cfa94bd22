#!/usr/bin/env python3
# ==============================================================================
# convert.py  One transistor conversion in any mode, with progress
# ==============================================================================
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conversions import read_conversions  # noqa: E402
from ideal import RATIOS, line_code  # noqa: E402

RESET_CYCLES = 66
TAIL_CYCLES  = 4
POLL_SECONDS = 5
SHOW_SECONDS = 20
CYCLE_LINE   = re.compile(r"^gibis_cosim: dclk cycle (\d+)\s*$")


def total_cycles(osr, chop):
    """Cycles that the convert deck simulates in one mode."""
    if osr not in range(len(RATIOS)) or chop not in (0, 1):
        raise ValueError(f"no mode osr = {osr}, chop = {chop}")
    return RESET_CYCLES + (1 + chop) * RATIOS[osr] + TAIL_CYCLES


def last_cycle(text):
    """The last dclk cycle that the cosimulation reported, or None."""
    found = None
    for line in text.splitlines():
        match = CYCLE_LINE.match(line)
        if match:
            found = int(match.group(1))
    return found


def progress(out):
    logs = sorted(Path(out).glob("spec/convert/*/run.log"))
    cycles = [last_cycle(log.read_text(errors="replace")) for log in logs]
    cycles = [cycle for cycle in cycles if cycle is not None]
    return max(cycles) if cycles else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vin", type=float, default=0.4)
    parser.add_argument("--osr", type=int, default=1)
    parser.add_argument("--chop", type=int, default=0)
    parser.add_argument("--out", default="build/signoff/convert")
    args = parser.parse_args()
    total = total_cycles(args.osr, args.chop)

    command = ["signoff", "sim", "benches/convert.toml", "convert", "--corner", args.corner,
               "--at", f"vin={args.vin:g}", "--at", f"osr={args.osr}",
               "--at", f"chop={args.chop}", "--out", args.out]
    print(" ".join(command), flush=True)
    start = time.monotonic()
    shown = start
    run = subprocess.Popen(command)
    while run.poll() is None:
        time.sleep(POLL_SECONDS)
        now = time.monotonic()
        if now - shown >= SHOW_SECONDS:
            cycle = progress(args.out)
            reached = "starting" if cycle is None else f"cycle {cycle} of {total}"
            minutes, seconds = divmod(int(now - start), 60)
            print(f"[{minutes:02d}:{seconds:02d}] {reached}", flush=True)
            shown = now
    if run.returncode != 0:
        sys.exit(f"signoff sim failed with exit code {run.returncode}")

    folders = sorted(Path(args.out).glob(f"spec/convert/{args.corner}*"))
    if len(folders) != 1:
        sys.exit(f"{len(folders)} run folders of corner {args.corner} in {args.out}")
    for record in read_conversions(folders[0] / "conversions.txt"):
        line = float(line_code(args.vin, cycles=record.cycles))
        print(f"{record.mode}: code {record.code}, B {record.count},"
              f" exact {record.exact:.2f}, straight line {line:.2f}")


if __name__ == "__main__":
    main()

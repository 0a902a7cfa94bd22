#!/usr/bin/env python3
# ==============================================================================
# decimator_bench.py  Decimator self-checking bench and reset test
# ==============================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import ideal  # noqa: E402

RTL        = [ROOT / "rtl" / "gibis_sequencer.sv", ROOT / "rtl" / "gibis_decimator.sv"]
SELFCHECK  = ROOT / "verification" / "decimator_tb.sv"
RESET_TEST = ROOT / "verification" / "decimator_reset_tb.sv"
VECTORS    = "decimator_vectors.txt"

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
SEED           = 1
RANDOM_STREAMS = 48
MODEL_INPUTS   = (-1.0, -0.95, -0.6, -0.3, 0.0, 0.05, 0.4, 0.75, 0.95, 1.0)
# code boundaries 0/1 and 16382/16383, mid-scale and one below full scale
TARGET_COUNTS  = (1, 3264, 3265, 3266, 16320, 29373, 29374, 32639)
POWERUP_HOLD   = 3
RESET_HOLD     = 4
RESET_RUN      = 2 * ideal.CYCLES + 8

RESET_HIGH  = 0
RESET_LOW   = 1
RESET_PULSE = 2


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bit streams
# ------------------------------------------------------------------------------
def stream_for_count(target, last_bit=0):
    """A stream whose double sum is target: greedy over the weights 255 .. 1."""
    if not 0 <= target <= ideal.USED * (ideal.USED + 1) // 2:
        raise ValueError(f"no stream has B = {target}")
    bits = []
    remaining = target
    for weight in range(ideal.USED, 0, -1):
        take = int(weight <= remaining)
        bits.append(take)
        remaining -= take * weight
    bits.append(last_bit)
    return bits


def fixed_streams():
    ones = [1] * ideal.CYCLES
    zeros = [0] * ideal.CYCLES
    return [
        ones,
        zeros,
        ones[:-1] + [0],
        zeros[:-1] + [1],
        [1 - n % 2 for n in range(ideal.CYCLES)],
        [n % 2 for n in range(ideal.CYCLES)],
    ]


def model_streams():
    return [list(ideal.convert(u).bits) for u in MODEL_INPUTS]


def target_streams(rng):
    return [stream_for_count(target, int(rng.integers(2))) for target in TARGET_COUNTS]


def random_streams(rng):
    streams = []
    for _ in range(RANDOM_STREAMS):
        density = rng.uniform(0.0, 1.0)
        streams.append((rng.random(ideal.CYCLES) < density).astype(int).tolist())
    return streams


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------
class Schedule:
    """Reset level and decision of every cycle, in the order that they run."""

    def __init__(self, seed=SEED):
        self.rng = np.random.default_rng(seed)
        self.cycles = []

    def hold(self, cycles):
        for _ in range(cycles):
            self.cycles.append((RESET_LOW, int(self.rng.integers(2))))

    def stream(self, bits, first=RESET_HIGH, stop=None):
        bits = bits if stop is None else bits[:stop]
        for index, bit in enumerate(bits):
            self.cycles.append((first if index == 0 else RESET_HIGH, int(bit)))


def schedule(seed=SEED):
    plan = Schedule(seed)
    plan.hold(POWERUP_HOLD)
    for bits in fixed_streams() + model_streams() + target_streams(plan.rng):
        plan.stream(bits)

    # resets mid-conversion, at its last edge, just after it and as short
    # pulses that no dclk edge sees
    streams = random_streams(plan.rng)
    cut = plan.rng.random(ideal.CYCLES).round().astype(int).tolist()
    first = RESET_HIGH
    for index, bits in enumerate(streams):
        plan.stream(bits, first=first)
        first = RESET_HIGH
        if index == 4:
            plan.stream(cut, stop=100)
            plan.hold(3)
        elif index == 12:
            plan.stream(cut, stop=ideal.USED)
            plan.hold(1)
        elif index == 20:
            plan.hold(2)
        elif index == 28:
            plan.stream(cut, stop=37)
            first = RESET_PULSE
        elif index == 36:
            first = RESET_PULSE
    plan.hold(2)
    return plan.cycles


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------
class Reference:
    """Outputs that the decimator must show, with B and the code from the model."""

    def __init__(self):
        self.rst_n = False
        self.decisions = []
        self.count = 0
        self.valid = False
        self.new_result = False

    def outputs(self):
        intrst = int(not self.rst_n or not self.decisions)
        valid = int(self.valid and self.rst_n)
        return (intrst, valid, self.count, int(ideal.code(self.count)))

    def clear(self):
        self.decisions = []
        self.count = 0
        self.valid = False

    def cycle(self, reset, decision):
        after = self.outputs()
        result = int(self.new_result)
        self.new_result = False

        if reset in (RESET_LOW, RESET_PULSE):
            self.clear()
        self.rst_n = reset != RESET_LOW
        before = self.outputs()

        if self.rst_n:
            self.decisions.append(decision)
            if len(self.decisions) == ideal.CYCLES:
                self.count = int(ideal.double_sum(self.decisions))
                self.valid = True
                self.new_result = True
                self.decisions = []
        return after, before, result


def vectors(cycles):
    """One row per cycle: reset, decision, outputs after and before the edge,
    and 1 where a new conversion's result is compared."""
    reference = Reference()
    rows = []
    for reset, decision in cycles:
        after, before, result = reference.cycle(reset, decision)
        rows.append((reset, decision) + after + before + (result,))
    return rows


def write_vectors(path, rows, seed=SEED):
    lines = [f"# {path.name}  generated by scripts/decimator_bench.py (seed {seed})",
             "# reset decision | intrst valid count code after the edge"
             " | before the edge | result"]
    lines += [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def planned_conversions(rows):
    return sum(row[-1] for row in rows)


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Each name must be printed exactly once as a non-negative integer."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the simulator output")
    return found


def selfcheck_figures(text, cycles, conversions):
    figures = read_figures(text, ("cycles", "conversions", "failures"))
    if figures["cycles"] != cycles:
        raise BenchError(f"{figures['cycles']} cycles run of {cycles} planned")
    if figures["conversions"] != conversions:
        raise BenchError(f"{figures['conversions']} conversions compared"
                         f" of {conversions} planned")
    return figures


def reset_figures(text, hold=RESET_HOLD, run=RESET_RUN):
    figures = read_figures(text, ("samples", "unknowns"))
    planned = 4 * (hold + run)
    if figures["samples"] != planned:
        raise BenchError(f"{figures['samples']} reset-test samples of {planned} planned")
    return figures


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
def run(command, folder, log):
    if shutil.which(command[0]) is None and not Path(command[0]).is_file():
        raise BenchError(f"{command[0]} not found")
    done = subprocess.run([str(part) for part in command], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / log).write_text(done.stdout)
    if done.returncode != 0:
        tail = "\n".join(done.stdout.splitlines()[-10:])
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode}"
                         f" ({folder / log})\n{tail}")
    return done.stdout


def icarus(top, sources, folder, name, plusargs):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", image, "-s", top] + sources, folder,
        f"{name}_build.log")
    return run(["vvp", "-n", image] + plusargs, folder, f"{name}.log")


def verilator(top, sources, folder, name, plusargs):
    build = folder / f"{name}_obj"
    run(["verilator", "--binary", "--timing", "--timescale", "1ns/10ps",
         "--top-module", top,
         "--Mdir", build, "-o", top, "--build-jobs", "1"] + sources,
        folder, f"{name}_build.log")
    return run([build / top] + plusargs, folder, f"{name}.log")


def combine(selfchecks):
    """Failures add up over the simulators; the fewest compared conversions count."""
    if not selfchecks:
        raise BenchError("no self-check ran")
    return (sum(figures["failures"] for figures in selfchecks),
            min(figures["conversions"] for figures in selfchecks))


def mismatches(text, limit=20):
    lines = [line for line in text.splitlines() if line.startswith("mismatch ")]
    shown = lines[:limit]
    if len(lines) > limit:
        shown.append(f"... {len(lines) - limit} more mismatches")
    return shown


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def bench(folder):
    rows = vectors(schedule())
    plan = planned_conversions(rows)
    path = folder / VECTORS
    write_vectors(path, rows)

    selfchecks = []
    sources = RTL + [SELFCHECK]
    for simulator, runner in (("icarus", icarus), ("verilator", verilator)):
        text = runner("decimator_tb", sources, folder, f"{simulator}_selfcheck",
                      [f"+vectors={path}"])
        figures = selfcheck_figures(text, len(rows), plan)
        print(f"{simulator} self-check: {figures['failures']} failures,"
              f" {figures['conversions']} conversions, {figures['cycles']} cycles")
        for line in mismatches(text):
            print(f"  {line}")
        selfchecks.append(figures)
    failures, conversions = combine(selfchecks)

    text = icarus("decimator_reset_tb", RTL + [RESET_TEST], folder, "icarus_reset",
                  [f"+hold={RESET_HOLD}", f"+run={RESET_RUN}", f"+seed={SEED}"])
    reset = reset_figures(text)
    print(f"icarus reset test: {reset['unknowns']} unknown bits in {reset['samples']} samples")
    for line in text.splitlines():
        if line.startswith("unknown "):
            print(f"  {line}")

    print(f"failures = {failures}")
    print(f"unknowns = {reset['unknowns']}")
    print(f"conversions = {conversions}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "decimator" / "run"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench(folder.resolve())
    except BenchError as error:
        print(f"decimator_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

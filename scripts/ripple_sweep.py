#!/usr/bin/env python3
# ==============================================================================
# ripple_sweep.py  Code shift against the ripple edge time within the cycle
# ==============================================================================
"""`ripple_sweep.py edges` prints the edge times for signoff's --at, and
`ripple_sweep.py table FOLDER [SOURCE]` writes the table of the runs that
`signoff sim ... ripple --at ripple_edge=...` left in FOLDER."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conversions import read_conversions  # noqa: E402
from ideal import DIVISOR, SCALE  # noqa: E402
from crossings import CrossingError, read_extracted  # noqa: E402

TCLK_NS = 151.5
STEPS   = 12
SUFFIX  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
FOLDER  = re.compile(r"(?P<corner>.+)_ripple_edge_(?P<value>[-+0-9.eE]+)(?P<suffix>[fpnum]?)")


class SweepError(ValueError):
    """The runs do not make a whole sweep."""


@dataclass(frozen=True)
class Step:
    corner: str
    edge_ns: float
    clean: int
    rippled: int
    code_clean: int
    code_rippled: int

    @property
    def shift(self):
        return self.rippled - self.clean

    @property
    def shift_lsb(self):
        return self.shift * SCALE / DIVISOR

    @property
    def code_shift(self):
        return self.code_rippled - self.code_clean


# ------------------------------------------------------------------------------
# Edge times
# ------------------------------------------------------------------------------
def edges_ns():
    return [k * TCLK_NS / STEPS for k in range(STEPS)]


def at_values():
    """Edge times as signoff's --at takes them, in ns."""
    return ",".join(f"{edge:g}n" for edge in edges_ns())


def step_index(edge_ns):
    """k of an edge time k x tclk/12, or an error for any other time."""
    k = round(edge_ns * STEPS / TCLK_NS)
    if k not in range(STEPS) or abs(edge_ns - edges_ns()[k]) > 1e-6:
        raise SweepError(f"edge {edge_ns:g} ns is not a step of the sweep")
    return k


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def parse_folder(name):
    """Corner and edge time in ns of a run folder such as tt_ripple_edge_12.625n."""
    match = FOLDER.fullmatch(name)
    if not match:
        raise SweepError(f"{name}: not a ripple_edge run")
    seconds = float(match.group("value")) * SUFFIX[match.group("suffix")]
    return match.group("corner"), seconds * 1e9


def read_step(folder):
    folder = Path(folder)
    corner, edge = parse_folder(folder.name)
    records = read_conversions(folder / "conversions.txt")
    if len(records) != 2:
        raise SweepError(f"{folder}: {len(records)} whole conversions, expected 2")
    clean, rippled = records
    return Step(corner, edge, clean.count, rippled.count, clean.code, rippled.code)


def read_sweep(top):
    """Every step of the ripple runs under top, sorted by corner and edge. Each
    corner that appears must hold all twelve edges once."""
    folders = sorted(path.parent for path in Path(top).rglob("run.log")
                     if FOLDER.fullmatch(path.parent.name))
    if not folders:
        raise SweepError(f"{top}: no ripple_edge runs")
    steps = [read_step(folder) for folder in folders]

    by_corner = {}
    for step in steps:
        by_corner.setdefault(step.corner, []).append(step_index(step.edge_ns))
    for corner, found in by_corner.items():
        if sorted(found) != list(range(STEPS)):
            missing = sorted(set(range(STEPS)) - set(found))
            raise SweepError(f"{corner}: steps missing {missing} or repeated")
    return sorted(steps, key=lambda step: (step.corner, step.edge_ns))


def worst(steps):
    """The step with the largest shift of B, whatever its sign. Of equal
    shifts the earliest edge is kept."""
    steps = list(steps)
    if not steps:
        raise SweepError("no steps to choose from")
    return max(sorted(steps, key=lambda step: step.edge_ns), key=lambda step: abs(step.shift))


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def netlist(top):
    """Which cells the runs under top simulated from their extracted layout."""
    try:
        drawn = read_extracted(top)
    except CrossingError as error:
        raise SweepError(str(error)) from None
    if not drawn:
        return "schematic"
    return " and ".join(drawn) + " extracted, the other cells schematic"


def table(steps, source, cells="schematic"):
    lines = ["# Ripple edge sweep", "",
             f"Runs of benches/ripple.sp under `make ripple-sweep` ({cells}), {source}.",
             "Shift is B of the rippled conversion less B of the clean one.", ""]
    for corner in sorted({step.corner for step in steps}):
        rows = [step for step in steps if step.corner == corner]
        lines += [f"## {corner}", "",
                  "| k | Edge (ns) | B clean | B rippled | Shift (B) | Shift (LSB) | Code shift |",
                  "|---|---|---|---|---|---|---|"]
        for step in rows:
            lines.append(f"| {step_index(step.edge_ns)} | {step.edge_ns:.3f} | {step.clean}"
                         f" | {step.rippled} | {step.shift:+d} | {step.shift_lsb:+.3f}"
                         f" | {step.code_shift:+d} |")
        bad = worst(rows)
        cleans = sorted({step.clean for step in rows})
        lines += ["", f"Worst edge at {corner}: {bad.edge_ns:.3f} ns, shift {bad.shift:+d}"
                      f" ({bad.shift_lsb:+.3f} LSB).",
                  f"Clean B over the runs: {', '.join(map(str, cleans))}.", ""]
    return "\n".join(lines)


def main():
    if sys.argv[1:] == ["edges"]:
        print(at_values())
        return
    if len(sys.argv) not in (3, 4) or sys.argv[1] != "table":
        sys.exit("usage: ripple_sweep.py edges | table FOLDER [SOURCE]")
    source = sys.argv[3] if len(sys.argv) == 4 else "source not given"
    try:
        print(table(read_sweep(sys.argv[2]), source, netlist(sys.argv[2])))
    except (SweepError, ValueError) as error:
        sys.exit(f"ripple_sweep: {error}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ==============================================================================
# crossings.py  Worst corner crossing and the table of results
# ==============================================================================
"""Reads the block runs that make crossings leaves in one folder, a folder
CROSSING/BENCH for each run (signoff sim --out) beside the captured output
CROSSING/BENCH.txt.

    crossings.py worst FOLDER BENCHES CROSSING...
    crossings.py table FOLDER BENCHES WORST CROSSING...

BENCHES is a comma-separated list. The worst crossing is the one with the most
rows not met, and among those the one with the least op headroom."""

import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conversions import read_conversions  # noqa: E402
from ideal import line_code  # noqa: E402

HEADROOM_ROWS = ("op_margin", "op_margin_input_cm")
CONVERSION_VIN = 0.4
ROW_LINE = re.compile(r"^row (\w+), ([^:]+)(?::|$)")


class CrossingError(ValueError):
    """A run of the crossings cannot be read."""


@dataclass(frozen=True)
class Value:
    where: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Run:
    crossing: str
    bench: str
    values: dict
    verdicts: dict
    extracted: tuple

    def missed(self):
        return [row for row, verdict in self.verdicts.items()
                if not verdict.startswith("met")]


# ------------------------------------------------------------------------------
# Reading one run
# ------------------------------------------------------------------------------
def read_values(path):
    """Row name to its values, from a values.csv of signoff sim."""
    path = Path(path)
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        wanted = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not wanted <= set(reader.fieldnames):
            raise CrossingError(f"{path}: header is not row,where,value,unit,netlist")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise CrossingError(f"{path}:{number}: value {line['value']!r}") from None
            values.setdefault(line["row"], []).append(
                Value(line["where"], value, line["unit"], line["netlist"]))
    if not values:
        raise CrossingError(f"{path}: no values")
    return values


def read_verdicts(path):
    """Row name to the verdict that signoff sim printed for it."""
    path = Path(path)
    verdicts = {}
    for line in path.read_text().splitlines():
        match = ROW_LINE.match(line)
        if match:
            verdicts[match.group(1)] = match.group(2).strip()
    if not verdicts:
        raise CrossingError(f"{path}: no row verdicts")
    return verdicts


def read_extracted(folder):
    """Cells simulated from their extracted layout. signoff sim writes each
    cell's netlist as CELL.schematic.spice or, from a layout, CELL.spice."""
    names = sorted(path.name for path in Path(folder, "netlists").glob("*.spice"))
    if not names:
        raise CrossingError(f"{folder}: no netlists")
    return tuple(name[:-len(".spice")] for name in names
                 if not name.endswith(".schematic.spice"))


def read_run(folder, crossing, bench):
    folder = Path(folder)
    verdicts = read_verdicts(folder / crossing / f"{bench}.txt")
    extracted = read_extracted(folder / crossing / bench)
    values_path = folder / crossing / bench / "spec" / "values.csv"
    values = read_values(values_path) if values_path.exists() else {}
    missing = [row for row, verdict in verdicts.items()
               if verdict.startswith("met") and row not in values]
    if missing:
        raise CrossingError(f"{crossing} {bench}: met rows without values: {' '.join(missing)}")
    return Run(crossing, bench, values, verdicts, extracted)


# ------------------------------------------------------------------------------
# Worst crossing
# ------------------------------------------------------------------------------
def headroom(runs):
    """Least op headroom among the runs of one crossing, in mV. A headroom row
    that was judged but gave no value counts as no headroom at all."""
    judged = [row for run in runs for row in HEADROOM_ROWS if row in run.verdicts]
    if not judged:
        raise CrossingError(f"{runs[0].crossing if runs else '?'}: no op headroom rows")
    values = [entry.value for run in runs for row in HEADROOM_ROWS
              for entry in run.values.get(row, [])]
    if len(set(judged)) > len({row for run in runs for row in run.values
                               if row in HEADROOM_ROWS}):
        return float("-inf")
    return min(values)


def worst(runs_by_crossing):
    """Name of the crossing with the most rows missed, then the least headroom."""
    if not runs_by_crossing:
        raise CrossingError("no crossings")

    def badness(item):
        runs = item[1]
        return (sum(len(run.missed()) for run in runs), -headroom(runs))

    return max(runs_by_crossing.items(), key=badness)[0]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def figures(run):
    parts = []
    for row, entries in run.values.items():
        unit = f" {entries[0].unit}" if entries[0].unit else ""
        low = min(entry.value for entry in entries)
        high = max(entry.value for entry in entries)
        span = number(low) if low == high else f"{number(low)} to {number(high)}"
        parts.append(f"{row} {span}{unit}")
    return ", ".join(parts) if parts else "no values"


def verdict(run):
    missed = run.missed()
    if not missed:
        return "met"
    return "; ".join(f"{row} {run.verdicts[row]}" for row in missed)


def netlist(extracted):
    if not extracted:
        return "schematic"
    return "schematic, " + " and ".join(extracted) + " extracted"


def conversion_line(records, crossing, extracted):
    if len(records) != 1:
        raise CrossingError(f"{len(records)} whole conversions, expected 1")
    record = records[0]
    error = record.code - float(line_code(CONVERSION_VIN))
    return (f"| {crossing} | convert | code {record.code} at +{CONVERSION_VIN} V,"
            f" exact {record.exact:.2f}, {error:+.1f} LSB from the line"
            f" | {netlist(extracted)} | no row |")


def table(runs_by_crossing, conversion):
    lines = ["| Crossing | Bench | Figures | Netlist | Verdict |",
             "|---|---|---|---|---|"]
    for crossing, runs in runs_by_crossing.items():
        for run in runs:
            lines.append(f"| {crossing} | {run.bench} | {figures(run)} | {netlist(run.extracted)}"
                         f" | {verdict(run)} |")
    if conversion:
        lines.append(conversion)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def read_all(folder, benches, crossings):
    if not benches or not crossings:
        raise CrossingError("no benches or no crossings")
    return {crossing: [read_run(folder, crossing, bench) for bench in benches]
            for crossing in crossings}


def conversion_file(folder, crossing):
    found = sorted(Path(folder).glob(f"convert/spec/convert/{crossing}_vin_*/conversions.txt"))
    if len(found) != 1:
        raise CrossingError(f"{len(found)} conversion files for {crossing}")
    return found[0]


def main(argv):
    if len(argv) < 4 or argv[0] not in ("worst", "table"):
        sys.exit(__doc__)
    command, folder, benches = argv[0], argv[1], [b for b in argv[2].split(",") if b]
    if command == "worst":
        print(worst(read_all(folder, benches, argv[3:])))
        return
    if len(argv) < 5:
        sys.exit(__doc__)
    chosen, crossings = argv[3], argv[4:]
    if chosen not in crossings:
        raise CrossingError(f"{chosen} is not one of the crossings")
    records = read_conversions(conversion_file(folder, chosen))
    extracted = read_extracted(Path(folder, "convert"))
    print(table(read_all(folder, benches, crossings),
                conversion_line(records, chosen, extracted)))


if __name__ == "__main__":
    main(sys.argv[1:])

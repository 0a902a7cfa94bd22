#!/usr/bin/env python3
# ==============================================================================
# bitstream.py  Comparator decisions recorded from a transistor conversion
# ==============================================================================
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import conversions  # noqa: E402
import ideal  # noqa: E402
from conversions import WaveformError  # noqa: E402

# the bridges of gibis_adc switch at mid-supply
THRESHOLD = 0.9
CYCLES    = ideal.CYCLES
HEADER    = ("generator", "command", "corner", "source", "netlist", "counts", "codes")


class StreamError(ValueError):
    """The decision stream cannot be read or does not agree with its run."""


@dataclass(frozen=True)
class Stream:
    header: dict
    reset: tuple
    decisions: tuple

    @property
    def reset_edges(self):
        return self.reset.index(1)

    def conversions(self):
        """Decisions of each whole conversion after rst_n rises."""
        start = self.reset_edges
        whole = (len(self.decisions) - start) // CYCLES
        return [self.decisions[start + n * CYCLES:start + (n + 1) * CYCLES]
                for n in range(whole)]

    @property
    def counts(self):
        return [int(ideal.double_sum(np.array(bits)))
                for bits in self.conversions()]


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------
def crossings(time, values, threshold=THRESHOLD, rising=True):
    """Interpolated times at which values cross threshold."""
    high = values > threshold
    if rising:
        index = np.nonzero(~high[:-1] & high[1:])[0] + 1
    else:
        index = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    before, after = values[index - 1], values[index]
    fraction = (threshold - before) / (after - before)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def column(names, wanted):
    found = [index for index, vector in enumerate(names)
             if conversions.signal_name(vector) == wanted]
    if len(found) != 1:
        raise StreamError(f"{len(found)} columns named {wanted}")
    return found[0]


def sample(names, data, threshold=THRESHOLD):
    """rst_n and bit at every rising edge of dclk, and the shortest time from a
    change of bit to the next edge."""
    time = data[:, 0]
    dclk = data[:, column(names, "dclk")]
    bit = data[:, column(names, "bit")]
    reset = data[:, column(names, "rst_n")]

    edges = crossings(time, dclk, threshold)
    if len(edges) < CYCLES:
        raise StreamError(f"{len(edges)} dclk edges, fewer than a conversion")

    def level(values, when):
        return (np.interp(when, time, values) > threshold).astype(int)

    decisions = level(bit, edges)
    released = level(reset, edges)
    if released.max() == 0:
        raise StreamError("rst_n never rises at a dclk edge")
    first = int(np.argmax(released))
    if released[first:].min() == 0:
        raise StreamError("rst_n falls again after its release")

    changes = np.sort(np.concatenate([crossings(time, bit, threshold, True),
                                      crossings(time, bit, threshold, False)]))
    counted = edges[first:]
    previous = np.searchsorted(changes, counted) - 1
    leads = counted[previous >= 0] - changes[previous[previous >= 0]]
    lead = float(leads.min()) if len(leads) else float("nan")
    return tuple(int(r) for r in released), tuple(int(d) for d in decisions), lead


# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------
def write_stream(path, header, reset, decisions):
    lines = [f"# {key}: {header[key]}" for key in HEADER]
    lines.append("# counts and codes are those of each whole conversion after rst_n rises")
    lines.append("# one line per rising edge of dclk: rst_n, then the bit")
    lines += [f"{r} {d}" for r, d in zip(reset, decisions)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_stream(path):
    header, reset, decisions = {}, [], []
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("#"):
            match = re.fullmatch(r"# (\w+): (.+)", line)
            if match and match.group(1) in HEADER:
                header[match.group(1)] = match.group(2)
            continue
        fields = line.split()
        if fields == []:
            continue
        if len(fields) != 2 or any(field not in ("0", "1") for field in fields):
            raise StreamError(f"{path}:{number}: not two bits: {line!r}")
        reset.append(int(fields[0]))
        decisions.append(int(fields[1]))

    missing = [key for key in HEADER if key not in header]
    if missing:
        raise StreamError(f"{path}: header lacks {' '.join(missing)}")
    if 1 not in reset:
        raise StreamError(f"{path}: rst_n never rises")
    first = reset.index(1)
    if 0 in reset[first:]:
        raise StreamError(f"{path}: rst_n falls again after its release")

    stream = Stream(header=header, reset=tuple(reset), decisions=tuple(decisions))
    if not stream.conversions():
        raise StreamError(f"{path}: no whole conversion after rst_n rises")
    if recorded_counts(header) != stream.counts:
        raise StreamError(f"{path}: decisions give B {stream.counts}, the header"
                          f" says {recorded_counts(header)}")
    codes = [ideal.code(count) for count in stream.counts]
    if header["codes"].split() != [str(code) for code in codes]:
        raise StreamError(f"{path}: B {stream.counts} gives codes {codes}, the"
                          f" header says {header['codes']}")
    return stream


def recorded_counts(header):
    """B of each whole conversion, as the transistor run printed it."""
    fields = header["counts"].split()
    if not all(field.isdigit() for field in fields):
        raise StreamError(f"counts are not whole numbers: {header['counts']!r}")
    return [int(field) for field in fields]


# ------------------------------------------------------------------------------
# Recording
# ------------------------------------------------------------------------------
def netlist_of(cells):
    """Which cells of a signoff run are extracted, from the labels of cells.spice."""
    labels = re.findall(r"^\* (gibis_\w+)(, extracted.*)?$", Path(cells).read_text(),
                        re.MULTILINE)
    if not labels:
        raise StreamError(f"{cells}: no cell labels")
    extracted = [name for name, mark in labels if mark]
    if not extracted:
        return "every cell schematic"
    return f"{' '.join(extracted)} extracted, other cells schematic"


def record(run, output, command, source, corner):
    run = Path(run)
    names, data = conversions.read_wrdata(run / "edges.txt")
    reset, decisions, lead = sample(names, data)
    printed = conversions.read_conversions(run / "conversions.txt")

    start = reset.index(1)
    whole = (len(decisions) - start) // CYCLES
    counts = [int(ideal.double_sum(np.array(decisions[start + n * CYCLES:
                                                      start + (n + 1) * CYCLES])))
              for n in range(whole)]
    if len(printed) != whole:
        raise StreamError(f"{whole} whole conversions sampled, the run printed"
                          f" {len(printed)}")
    for number, (count, result) in enumerate(zip(counts, printed), start=1):
        if count != result.count or ideal.code(count) != result.code:
            raise StreamError(f"conversion {number}: decisions give B {count}"
                              f" (code {ideal.code(count)}), the run printed"
                              f" B {result.count} (code {result.code})")

    header = {
        "generator": "scripts/bitstream.py, generated file, do not edit",
        "command":   command,
        "corner":    corner,
        "source":    source,
        "netlist":   netlist_of(run / "cells.spice"),
        "counts":    " ".join(str(count) for count in counts),
        "codes":     " ".join(str(ideal.code(count)) for count in counts),
    }
    write_stream(output, header, reset, decisions)
    return counts, lead


def main():
    parser = argparse.ArgumentParser(description="record the comparator decisions")
    parser.add_argument("run", help="run folder of the bitstream bench")
    parser.add_argument("output")
    parser.add_argument("--command", required=True)
    parser.add_argument("--source", required=True)
    parser.add_argument("--corner", required=True)
    args = parser.parse_args()
    try:
        counts, lead = record(args.run, args.output, args.command, args.source,
                              args.corner)
    except (StreamError, WaveformError, OSError) as error:
        sys.exit(f"bitstream: {error}")
    for number, count in enumerate(counts, start=1):
        print(f"conversion {number}: B {count}, code {ideal.code(count)}")
    print(f"shortest lead of bit before dclk = {lead * 1e9:.2f} ns")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ==============================================================================
# conversion_post.py  Figures of the conversion benches
# ==============================================================================
"""Reads the conversions that a supply, ripple or modes deck wrote in its run
folder and prints their figures. Supply and ripple convert +0.4 V twice and
print the shift of the code and of B; the modes deck converts once in the
mode of its pins and reads its input from the sources that it saved; the
wakeup deck compares the first conversion after power-down with the next."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conversions import (WaveformError, code_shift, read_conversions,  # noqa: E402
                         read_wrdata, rising_edges, signal_name)
from ideal import line_code  # noqa: E402

VIN = 0.4
LABELS = {
    "supply": ("low", "high"),
    "ripple": ("clean", "rippled"),
}


def figures(bench, records):
    """Figures of one supply or ripple run from its two whole conversions."""
    if bench not in LABELS:
        raise ValueError(f"unknown bench {bench!r}")
    if len(records) != 2:
        raise ValueError(f"{len(records)} whole conversions, expected 2")
    first, second = records
    result = {"shift_lsb": abs(code_shift(first, second)),
              "shift_counts": abs(second.count - first.count)}
    if bench == "ripple":
        result["error_lsb"] = abs(float(first.code - line_code(VIN)))

    # the exact values show mismatch and drift that the integer codes hide
    for label, record in zip(LABELS[bench], records):
        result[f"exact_{label}"] = record.exact
    return result


def saved_columns(path, wanted):
    """Time and the named columns of a wrdata file, each of which must be there."""
    names, data = read_wrdata(path)
    columns = {signal_name(name): index for index, name in enumerate(names)}
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise WaveformError(f"{path}: missing columns: {' '.join(missing)}")
    return data[:, 0], [data[:, columns[name]] for name in wanted]


def input_voltage(path):
    """Differential input from the saved sources inp_src and inn_src, which
    must hold one value through the run."""
    _, (positive, negative) = saved_columns(path, ("inp_src", "inn_src"))
    difference = positive - negative
    if difference.max() - difference.min() > 1e-6:
        raise WaveformError(f"{path}: the input moves during the run")
    return float(difference[-1])


def mode_figures(records, vin):
    """Figures of the modes deck from its one whole conversion or pair."""
    if len(records) != 1:
        raise ValueError(f"{len(records)} whole conversions, expected 1")
    record = records[0]
    line = float(line_code(vin, cycles=record.cycles))
    return {"code": record.code, "count": record.count, "exact": record.exact,
            "line": line, "error_lsb": abs(record.code - line),
            "exact_error_lsb": record.exact - line}


def falling_edge(path, name):
    """Time at which the saved column name falls through half its peak."""
    time, (values,) = saved_columns(path, (name,))
    half = 0.5 * values.max()
    falls = rising_edges(time, -values, -half)
    if half <= 0 or falls.size != 1:
        raise WaveformError(f"{path}: {name} falls {falls.size} times, expected once")
    return float(falls[0])


def wakeup_figures(records, wake):
    """The first conversion after pd falls against the one that follows it."""
    if len(records) != 2:
        raise ValueError(f"{len(records)} whole conversions, expected 2")
    first, second = records
    if first.time <= wake:
        raise ValueError("the first conversion ends before pd falls")
    return {"shift_lsb": abs(second.code - first.code),
            "shift_counts": abs(second.count - first.count),
            "first_code_us": 1e6 * (first.time - wake),
            "exact_first": first.exact, "exact_next": second.exact}


def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else ""
    path = Path(os.environ["SIGNOFF_DIR"]) / "conversions.txt"
    records = read_conversions(path)
    if bench == "modes":
        values = mode_figures(records, input_voltage(path))
        print(f"mode: {records[0].mode}")
    elif bench == "wakeup":
        values = wakeup_figures(records, falling_edge(path, "pd"))
        for label, record in zip(("first", "next"), records):
            print(f"code {label}: {record.code}, B {record.count}")
    else:
        values = figures(bench, records)
        for label, record in zip(LABELS[bench], records):
            print(f"code {label}: {record.code}, B {record.count}")
    for name, value in values.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ==============================================================================
# conversion_post.py  Figures of the supply and ripple benches
# ==============================================================================
"""Reads the conversions that a supply or ripple deck wrote in its run folder
and prints shift_lsb (and error_lsb for ripple). Both decks convert +0.4 V."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conversions import code_shift, read_conversions  # noqa: E402
from ideal import line_code  # noqa: E402

VIN = 0.4
LABELS = {
    "supply": ("low", "high"),
    "ripple": ("clean", "rippled"),
}


def figures(bench, records):
    """Figures of one run from its two whole conversions, in order."""
    if bench not in LABELS:
        raise ValueError(f"unknown bench {bench!r}")
    if len(records) != 2:
        raise ValueError(f"{len(records)} whole conversions, expected 2")
    first, second = records
    result = {"shift_lsb": abs(code_shift(first, second))}
    if bench == "ripple":
        result["error_lsb"] = abs(float(first.code - line_code(VIN)))

    # the exact values show mismatch and drift that the integer codes hide
    for label, record in zip(LABELS[bench], records):
        result[f"exact_{label}"] = record.exact
    return result


def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else ""
    records = read_conversions(Path(os.environ["SIGNOFF_DIR"]) / "conversions.txt")
    values = figures(bench, records)
    for label, record in zip(LABELS[bench], records):
        print(f"code {label}: {record.code}")
    for name, value in values.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()

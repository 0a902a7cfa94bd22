#!/usr/bin/env python3
# ==============================================================================
# powerdown_post.py  Wake-up of the output common modes after power-down
# ==============================================================================
"""Reads the common-mode errors that the powerdown deck wrote in its run
folder (commons.txt) and prints the wake-up figures.

Each common mode kicks at every phase edge, so both are sampled once a cycle,
2 ns before phi2 falls, where both integrators have settled, from the first
phi2 after pd falls to the last. A wake-up time is the start of the last
unbroken run of samples with both errors inside the window, counted from the
fall of pd."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conversions import WaveformError, read_wrdata, rising_edges, signal_name  # noqa: E402

COLUMNS = ("err1", "err2", "phi2", "pd")
LEAD    = 2e-9
WINDOWS = (("wake_us", 2e-3), ("wake_5mv_us", 5e-3))


def columns(path):
    """Time and the named columns of the deck's file, each of which must be
    there once."""
    names, data = read_wrdata(path)
    found = {}
    for index, name in enumerate(names[1:], start=1):
        key = signal_name(name)
        if key in found:
            raise WaveformError(f"{path}: column {key} twice")
        found[key] = index
    missing = [name for name in COLUMNS if name not in found]
    if missing:
        raise WaveformError(f"{path}: missing columns: {' '.join(missing)}")
    return data[:, 0], {name: data[:, found[name]] for name in COLUMNS}


def pd_fall(time, pd):
    """The one time at which pd falls through half its peak."""
    half = 0.5 * pd.max()
    falls = rising_edges(time, -pd, -half)
    if half <= 0 or falls.size != 1:
        raise WaveformError(f"pd falls {falls.size} times, expected once")
    return float(falls[0])


def samples(time, values):
    """Sample times, 2 ns before each fall of phi2 after pd falls, and both
    errors there."""
    fall = pd_fall(time, values["pd"])
    phi2 = values["phi2"]
    ends = rising_edges(time, -phi2, -0.5 * phi2.max())
    times = ends[ends - LEAD > fall] - LEAD
    if times.size == 0:
        raise WaveformError("phi2 never falls after pd falls")
    errors = np.vstack([np.interp(times, time, values[name]) for name in ("err1", "err2")])
    return fall, times, errors


def settled_from(times, errors, window):
    """Start of the last unbroken run of samples with both errors within
    window, or None when the last sample is outside it."""
    worst = np.abs(errors).max(axis=0)
    inside = worst <= window
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    first = outside[-1] + 1 if outside.size else 0
    return float(times[first])


def figures(time, values):
    """End values and wake-up times: wake_us within 2 mV of vcmo, which the
    row judges, and wake_5mv_us within the startup bench's 5 mV. A window
    that the last sample misses gives no figure."""
    fall, times, errors = samples(time, values)
    result = {"cm1_end_mv": 1e3 * errors[0, -1], "cm2_end_mv": 1e3 * errors[1, -1]}
    for name, window in WINDOWS:
        settled = settled_from(times, errors, window)
        if settled is not None:
            result[name] = 1e6 * (settled - fall)
    return result


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "commons.txt"
    try:
        values = figures(*columns(path))
    except (OSError, WaveformError) as error:
        sys.exit(f"powerdown_post: {error}")
    for name, window in WINDOWS:
        if name not in values:
            print(f"note: a common mode ends more than {window * 1e3:.0f} mV from vcmo,"
                  f" so {name} is not given")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

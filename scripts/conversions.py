#!/usr/bin/env python3
# ==============================================================================
# conversions.py  Whole conversions read from ngspice wrdata output
# ==============================================================================
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ideal  # noqa: E402

HALF_CYCLE  = 75e-9

# A column whose largest value stays below this fraction of the largest logic
# level in the file never rose, so it reads low instead of being split at half
# of its own numerical noise.
QUIET_FRACTION = 0.1

# A file without the mode pins comes from a bench of the default mode.
MODE_PINS = ("osr1", "osr0", "chop")


class WaveformError(ValueError):
    """The file cannot give whole conversions."""


@dataclass(frozen=True)
class Conversion:
    time: float
    code: int
    count: int
    cycles: int = ideal.CYCLES
    pair: bool = False

    @property
    def exact(self):
        return float(ideal.exact_value(self.count, self.cycles, self.pair))

    @property
    def mode(self):
        return f"M = {self.cycles}" + (", offset cancelling" if self.pair else "")


def widths(cycles, pair):
    """Bits of code and count that a conversion of the mode can set."""
    _, largest, _ = ideal.code_limits(cycles)
    biggest = ideal.full_count(cycles) * (2 if pair else 1)
    return int(largest).bit_length(), int(biggest).bit_length()


# ------------------------------------------------------------------------------
# File reading
# ------------------------------------------------------------------------------
def read_wrdata(path):
    """Vector names and data of a wrdata file written with wr_singlescale and
    wr_vecnames. The first column is time."""
    path = Path(path)
    with path.open() as stream:
        lines = stream.read().splitlines()

    if not lines or not lines[0].split():
        raise WaveformError(f"{path}: no vector names on the first line")
    names = lines[0].split()
    if names[0].lower() != "time":
        raise WaveformError(f"{path}: first column is {names[0]!r}, not time")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} values,"
                                f" {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None

    if not rows:
        raise WaveformError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return names, data


def signal_name(vector):
    """intrst from v(xadc.intrst), V(XDUT:INTRST) or intrst."""
    match = re.fullmatch(r"[vV]\((.*)\)", vector)
    inner = match.group(1) if match else vector
    return re.split(r"[.:]", inner)[-1].lower()


def logic_columns(names):
    """Column index of intrst, valid, the mode pins and every codeN and countN."""
    found = {}
    for index, vector in enumerate(names[1:], start=1):
        name = signal_name(vector)
        if (name in ("intrst", "valid") + MODE_PINS
                or re.fullmatch(r"(code|count)\d+", name)):
            if name in found:
                raise WaveformError(f"two columns end in {name}")
            found[name] = index
    missing = [name for name in ("intrst", "valid") if name not in found]
    pins = [name for name in MODE_PINS if name in found]
    if pins and len(pins) != len(MODE_PINS):
        missing += [name for name in MODE_PINS if name not in found]
    if missing:
        raise WaveformError(f"missing columns: {' '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------
def rising_edges(time, values, threshold):
    """Times at which values cross threshold upwards, interpolated."""
    high = values > threshold
    index = np.nonzero(~high[:-1] & high[1:])[0] + 1
    before, after = values[index - 1], values[index]
    fraction = (threshold - before) / (after - before)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def conversions_from(names, data, half_cycle=HALF_CYCLE):
    """One record for each rising edge of intrst at which valid is high half a
    cycle later, with code and count read at that time."""
    columns = logic_columns(names)
    time = data[:, 0]
    peaks = {name: data[:, index].max() for name, index in columns.items()}
    largest = max(peaks.values())
    if largest <= 0.0:
        raise WaveformError("no logic level above 0 V in any column")
    thresholds = {name: peak / 2 if peak >= QUIET_FRACTION * largest else np.inf
                  for name, peak in peaks.items()}

    def level(name, when):
        value = np.interp(when, time, data[:, columns[name]])
        return int(value > thresholds[name])

    def word(prefix, width, when):
        absent = [f"{prefix}{bit}" for bit in range(width) if f"{prefix}{bit}" not in columns]
        if absent:
            raise WaveformError(f"missing columns: {' '.join(absent)}")
        return sum(level(f"{prefix}{bit}", when) << bit for bit in range(width))

    def mode(when):
        if "chop" not in columns:
            return ideal.CYCLES, False
        ratio = 2 * level("osr1", when) + level("osr0", when)
        return ideal.RATIOS[ratio], bool(level("chop", when))

    records = []
    intrst = data[:, columns["intrst"]]
    for edge in rising_edges(time, intrst, thresholds["intrst"]):
        when = edge + half_cycle
        if when > time[-1] or not level("valid", when):
            continue
        # the pins are read before the edge, in the conversion that ended
        cycles, pair = mode(edge - half_cycle)
        code_bits, count_bits = widths(cycles, pair)
        records.append(Conversion(time=float(edge),
                                  code=word("code", code_bits, when),
                                  count=word("count", count_bits, when),
                                  cycles=cycles, pair=pair))
    return records


def read_conversions(path, half_cycle=HALF_CYCLE):
    names, data = read_wrdata(path)
    records = conversions_from(names, data, half_cycle)
    if not records:
        raise WaveformError(f"{path}: no whole conversion")
    return records


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = list(errors)
    if not errors:
        raise ValueError("no errors to choose from")
    return max(errors, key=abs)


def code_shift(first, second):
    """Code of the second conversion less the code of the first, in LSB."""
    return second.code - first.code


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: conversions.py WRDATA_FILE")
    records = read_conversions(sys.argv[1])
    for record in records:
        print(f"{record.time * 1e6:10.3f} us  code {record.code:5d}"
              f"  count {record.count:6d}  exact {record.exact:9.2f}  ({record.mode})")
    print(f"conversions = {len(records)}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ==============================================================================
# ideal.py  Ideal second-order CIFF loop and CoI2 decimator
# ==============================================================================
from dataclasses import dataclass

import numpy as np

# ------------------------------------------------------------------------------
# Loop and decimator constants
# ------------------------------------------------------------------------------
GAIN      = 0.8
A1        = 0.25
A2        = 0.25
C1        = 8.0
C2        = 16.0
VREF      = 1.0
CYCLES    = 256
USED      = 255
SCALE     = 160
DIVISOR   = 255
OFFSET    = 2048
CODE_MAX  = 16383
MID_CODE  = 8192

# conversion length for each osr[1:0]
RATIOS    = (128, 256, 512, 1024)
PAIR_SCALE = 80


@dataclass(frozen=True)
class Conversion:
    """One ideal conversion at a DC input."""

    u: float
    bits: tuple
    x1: np.ndarray
    x2: np.ndarray
    count: int
    exact: float
    code: int


def loop(u, vref=VREF, cycles=CYCLES):
    """Bits and states of one conversion from reset.

    u may be a scalar or an array of inputs. The bits have shape (..., cycles)
    and each state (..., cycles + 1), because the integrators update once more
    after the last decision.
    """
    u = np.asarray(u, dtype=float)
    x1 = np.zeros(u.shape)
    x2 = np.zeros(u.shape)
    bits = np.zeros(u.shape + (cycles,), dtype=np.int64)
    states1 = np.zeros(u.shape + (cycles + 1,))
    states2 = np.zeros(u.shape + (cycles + 1,))

    for n in range(cycles):
        y = GAIN * u + C1 * x1 + C2 * x2
        v = np.where(y >= 0.0, 1.0, -1.0)
        bits[..., n] = (v > 0).astype(np.int64)
        x1, x2 = x1 + A1 * (GAIN * u - v * vref), x2 + A2 * x1
        states1[..., n + 1] = x1
        states2[..., n + 1] = x2

    return bits, states1, states2


def double_sum(bits, cycles=CYCLES):
    """B, the double sum of the first cycles - 1 bits (the last bit is not used)."""
    bits = np.asarray(bits)
    used = cycles - 1
    if cycles not in RATIOS:
        raise ValueError(f"{cycles} cycles is not a conversion length")
    if bits.shape[-1] < used:
        raise ValueError(f"{bits.shape[-1]} bits, a conversion needs {used}")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    weights = np.arange(used, 0, -1)
    return np.sum(bits[..., :used] * weights, axis=-1)


def full_count(cycles=CYCLES):
    """B of an all-ones stream, M (M - 1) / 2."""
    if cycles not in RATIOS:
        raise ValueError(f"{cycles} cycles is not a conversion length")
    return cycles * (cycles - 1) // 2


def pair_count(first, second, cycles=CYCLES):
    """Count of an offset-cancelling pair, B_A + (Bmax - B_B)."""
    return first + full_count(cycles) - second


def code_limits(cycles=CYCLES):
    """Offset 8 M, largest code 64 M - 1 and mid-scale 32 M of one ratio."""
    full_count(cycles)
    return 8 * cycles, 64 * cycles - 1, 32 * cycles


def exact_value(count, cycles=CYCLES, pair=False):
    """The code before rounding, k B / (M - 1) - 8 M with k = 160, or 80 for a pair."""
    scale = PAIR_SCALE if pair else SCALE
    offset, _, _ = code_limits(cycles)
    return np.asarray(count) * scale / (cycles - 1) - offset


def code(count, cycles=CYCLES, pair=False):
    """round(k B / (M - 1)) - 8 M limited to 0 .. 64 M - 1, in integers."""
    count = np.asarray(count, dtype=np.int64)
    if (count < 0).any():
        raise ValueError("B cannot be negative")
    scale = PAIR_SCALE if pair else SCALE
    offset, largest, _ = code_limits(cycles)

    # M - 1 is odd, so no quotient lies exactly on a half
    divisor = 2 * (cycles - 1)
    rounded = (2 * scale * count + cycles - 1) // divisor
    result = np.clip(rounded - offset, 0, largest)
    return int(result) if result.ndim == 0 else result


def line_code(u, vref=VREF, cycles=CYCLES):
    """The straight line through code 32 M at 0 V, one LSB = Vref / (32 M)."""
    _, _, middle = code_limits(cycles)
    return middle + middle * np.asarray(u, dtype=float) / vref


def convert(u, vref=VREF, cycles=CYCLES):
    bits, x1, x2 = loop(float(u), vref, cycles)
    count = int(double_sum(bits, cycles))
    return Conversion(u=float(u), bits=tuple(int(b) for b in bits),
                      x1=x1, x2=x2, count=count,
                      exact=float(exact_value(count, cycles)),
                      code=code(count, cycles))


@dataclass(frozen=True)
class Pair:
    """An offset-cancelling pair, the second conversion with the input exchanged."""

    u: float
    first: Conversion
    second: Conversion
    count: int
    exact: float
    code: int


def convert_pair(u, vref=VREF, cycles=CYCLES, offset=0.0):
    """offset is an input-referred offset that the exchange does not reverse."""
    first = convert(float(u) + offset, vref, cycles)
    second = convert(-float(u) + offset, vref, cycles)
    count = pair_count(first.count, second.count, cycles)
    return Pair(u=float(u), first=first, second=second, count=count,
                exact=float(exact_value(count, cycles, pair=True)),
                code=code(count, cycles, pair=True))


# ------------------------------------------------------------------------------
# Sweep over the input range
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Sweep:
    inputs: np.ndarray
    codes: np.ndarray
    exact: np.ndarray
    peak_x1: float
    peak_x2: float

    def error(self, span):
        """Largest |code - straight line| in LSB for |u| <= span."""
        inside = np.abs(self.inputs) <= span + 1e-9
        return float(np.max(np.abs(self.codes[inside]
                                   - line_code(self.inputs[inside]))))


def sweep(low=-1.0, high=1.0, points=4001, vref=VREF):
    inputs = np.linspace(low, high, points)
    bits, x1, x2 = loop(inputs, vref)
    counts = double_sum(bits)
    return Sweep(inputs=inputs, codes=code(counts), exact=exact_value(counts),
                 peak_x1=float(np.max(np.abs(x1))),
                 peak_x2=float(np.max(np.abs(x2))))


def main():
    for u in (0.4, 0.0, -0.6, 0.75):
        result = convert(u)
        print(f"input {u:+.3f} V: B {result.count}, exact {result.exact:.2f},"
              f" code {result.code}")

    result = sweep()
    print(f"peak_x1_v = {result.peak_x1:.3f}")
    print(f"peak_x2_v = {result.peak_x2:.3f}")
    print(f"error_lsb_0v8 = {result.error(0.8):.3f}")
    print(f"error_lsb_1v0 = {result.error(1.0):.3f}")


if __name__ == "__main__":
    main()

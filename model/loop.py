# ==============================================================================
# loop.py  Second-order CIFF loop with block non-idealities
# ==============================================================================
"""The loop of the architecture's section 2 written as charge conservation on
each summing node, with the static OTA transfer, incomplete settling and the
comparator's trip points measured at one corner.

Integrator 1 (differential volts, Cin samples u in phi1, Cin + Cz take the
reference in phi2, Cp on the summing node, Ct on the Cs1 top plates):

    Cf x' = Cf x + Cin u - (Cin + Cz) v Vref + Csum e(x') - (Cf + Cp) e(x)
    Csum  = Cf + Cp + Cin + Cz + Ct

where e(x) is the summing-node voltage that the OTA needs to hold output x,
taken from a DC sweep, and the output stays within that sweep. Integrator 2 is the same with Cs2 sampling x1 and
returning to vcmo. The settling error is applied to the step that the output
travels, which includes the feedthrough kick of the plates."""

from dataclasses import dataclass, replace
from pathlib import Path
import sys

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ideal  # noqa: E402

CYCLES = ideal.CYCLES
VREF   = ideal.VREF

# Newton steps on the static transfer; e(x) is at most a few percent of x
# inside the sweep, so three steps reach rounding error
NEWTON_STEPS = 3


@dataclass(frozen=True)
class Static:
    """Summing-node voltage against output swing, both differential."""

    swing: np.ndarray
    error: np.ndarray

    def __post_init__(self):
        swing = np.asarray(self.swing, dtype=float)
        error = np.asarray(self.error, dtype=float)
        if swing.ndim != 1 or swing.shape != error.shape or swing.size < 2:
            raise ValueError("a static transfer needs two equal columns of two points or more")
        if not (np.isfinite(swing).all() and np.isfinite(error).all()):
            raise ValueError("the static transfer holds a value that is not a number")
        if np.any(np.diff(swing) <= 0):
            raise ValueError("the static transfer's swing must rise strictly")

    def __call__(self, x):
        """e(x), extended by the slope of each end beyond the sweep."""
        swing, error = self.swing, self.error
        value = np.interp(x, swing, error)
        low_slope = (error[1] - error[0]) / (swing[1] - swing[0])
        high_slope = (error[-1] - error[-2]) / (swing[-1] - swing[-2])
        value = np.where(x < swing[0], error[0] + low_slope * (x - swing[0]), value)
        return np.where(x > swing[-1], error[-1] + high_slope * (x - swing[-1]), value)

    def slope(self, x):
        step = np.diff(self.swing)
        slopes = np.diff(self.error) / step
        index = np.clip(np.searchsorted(self.swing, x) - 1, 0, slopes.size - 1)
        return slopes[index]

    def gain_db(self, x):
        """Small-signal gain |dx/de| at swing x, in dB."""
        return 20 * np.log10(1.0 / np.abs(self.slope(x)))


def ideal_static():
    """No summing-node error, and a range that no state of the loop reaches."""
    return Static(swing=np.array([-100.0, 100.0]), error=np.zeros(2))


@dataclass(frozen=True)
class Settling:
    """Linear time constant, slew rate, plate kick and time of one phase."""

    tau: float = 0.0
    slew: float = np.inf
    kick: float = 0.0
    window: float = np.inf

    def error(self, step):
        """Output error at the end of the window for a wanted step."""
        step = np.asarray(step, dtype=float)
        if self.tau == 0.0 and np.isinf(self.slew):
            return np.zeros_like(step)

        # distance the output travels from its kicked start
        travel = step * (1.0 - self.kick)
        size = np.abs(travel)
        linear = size <= self.slew * self.tau
        slewing_time = size / self.slew - self.tau
        late = np.where(linear, 0.0, slewing_time)
        remaining = np.sign(travel) * np.where(
            linear, size * np.exp(-self.window / self.tau),
            self.slew * self.tau * np.exp(-(self.window - late) / self.tau))
        unfinished = np.sign(travel) * (size - self.slew * self.window)
        return np.where(~linear & (late >= self.window), unfinished, remaining)


@dataclass(frozen=True)
class Parameters:
    """Every quantity that the loop uses, in farads, volts and seconds."""

    cin1: float
    cz1: float
    cf1: float
    cp1: float
    ct1: float
    cs2: float
    cf2: float
    cp2: float
    ct2: float
    adder_g: float
    adder_x1: float
    adder_x2: float
    static1: Static
    static2: Static
    settle1: Settling
    settle2: Settling
    comparator_offset: float = 0.0
    comparator_hysteresis: float = 0.0
    ota1_offset: float = 0.0

    @property
    def g(self):
        return self.cin1 / (self.cin1 + self.cz1)

    @property
    def a1(self):
        return (self.cin1 + self.cz1) / self.cf1

    @property
    def a2(self):
        return self.cs2 / self.cf2

    @property
    def c1(self):
        return ideal.GAIN * self.adder_x1 / self.adder_g

    @property
    def c2(self):
        return ideal.GAIN * self.adder_x2 / self.adder_g


def ideal_parameters():
    """Unit counts of the design with a perfect OTA and comparator."""
    return Parameters(cin1=4.0, cz1=1.0, cf1=20.0, cp1=0.0, ct1=0.0,
                      cs2=1.0, cf2=4.0, cp2=0.0, ct2=0.0,
                      adder_g=1.0, adder_x1=10.0, adder_x2=20.0,
                      static1=ideal_static(), static2=ideal_static(),
                      settle1=Settling(), settle2=Settling())


def with_offset(params, volts):
    """The same loop with OTA1's input offset at volts, differential."""
    return replace(params, ota1_offset=float(volts))


def with_gain(params, gain_db):
    """The same loop with both OTAs at one flat gain, for checks."""
    slope = -10 ** (-gain_db / 20)
    flat = Static(swing=np.array([-100.0, 100.0]), error=np.array([-100 * slope, 100 * slope]))
    return replace(params, static1=flat, static2=flat)


# ------------------------------------------------------------------------------
# One integrator step
# ------------------------------------------------------------------------------
def _solve(known, gain, static):
    """x' = known + gain e(x'), by Newton from x' = known."""
    x = known + gain * static(known)
    for _ in range(NEWTON_STEPS):
        residue = x - known - gain * static(x)
        x = x - residue / (1.0 - gain * static.slope(x))
    return x


def _integrate(x, drive, cf, cp, csum, static, settle):
    """New state from the charge that the phase moves (drive, in volts of x)."""
    known = x + drive - ((cf + cp) / cf) * static(x)
    target = _solve(known, csum / cf, static)

    # The output is held within the range of the DC sweep, the most that the
    # OTA was seen to reach, because the static transfer is only extended
    # linearly beyond it and would let a broken loop grow without limit.
    return np.clip(target - settle.error(target - x), static.swing[0], static.swing[-1])


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------
def run(u, params, comparator_noise=None, cycles=CYCLES, vref=VREF):
    """Bits and states of conversions from reset at inputs u.

    comparator_noise, if given, is added to y and must have shape
    u.shape + (cycles,)."""
    u = np.asarray(u, dtype=float)
    p = params
    x1 = np.zeros(u.shape)
    x2 = np.zeros(u.shape)
    last = np.zeros(u.shape)
    bits = np.zeros(u.shape + (cycles,), dtype=np.int64)
    states1 = np.zeros(u.shape + (cycles + 1,))
    states2 = np.zeros(u.shape + (cycles + 1,))
    csum1 = p.cf1 + p.cp1 + p.cin1 + p.cz1 + p.ct1
    csum2 = p.cf2 + p.cp2 + p.cs2 + p.ct2
    g, a1, a2, c1, c2 = p.g, p.a1, p.a2, p.c1, p.c2

    # an input offset of OTA1 moves its summing node by the same amount at
    # every output, which the exchange of the input does not reverse
    static1 = p.static1
    if p.ota1_offset:
        static1 = Static(swing=p.static1.swing, error=p.static1.error + p.ota1_offset)

    for n in range(cycles):
        y = ideal.GAIN * u + c1 * x1 + c2 * x2
        if comparator_noise is not None:
            y = y + comparator_noise[..., n]

        # the trip point moves towards the last decision by half the hysteresis
        threshold = p.comparator_offset - 0.5 * p.comparator_hysteresis * last
        v = np.where(y - threshold >= 0.0, 1.0, -1.0)
        bits[..., n] = (v > 0).astype(np.int64)
        last = v

        x1_next = _integrate(x1, a1 * (g * u - v * vref), p.cf1, p.cp1, csum1,
                             static1, p.settle1)
        x2 = _integrate(x2, a2 * x1, p.cf2, p.cp2, csum2, p.static2, p.settle2)
        x1 = x1_next
        states1[..., n + 1] = x1
        states2[..., n + 1] = x2

    return bits, states1, states2


@dataclass(frozen=True)
class Sweep:
    inputs: np.ndarray
    counts: np.ndarray
    codes: np.ndarray
    exact: np.ndarray
    peak_x1: float
    peak_x2: float


def sweep(inputs, params, comparator_noise=None, cycles=CYCLES, pair=False):
    """Codes of whole conversions at the inputs, or of offset-cancelling
    pairs, whose second conversion sees the input exchanged.

    comparator_noise of a pair has shape inputs.shape + (2, cycles)."""
    inputs = np.asarray(inputs, dtype=float)
    if not pair:
        bits, x1, x2 = run(inputs, params, comparator_noise, cycles)
        counts = ideal.double_sum(bits, cycles)
        peak_x1, peak_x2 = np.max(np.abs(x1)), np.max(np.abs(x2))
    else:
        halves = []
        for index, sign in enumerate((1.0, -1.0)):
            noise = None if comparator_noise is None else comparator_noise[..., index, :]
            bits, x1, x2 = run(sign * inputs, params, noise, cycles)
            halves.append((ideal.double_sum(bits, cycles), np.max(np.abs(x1)), np.max(np.abs(x2))))
        counts = ideal.pair_count(halves[0][0], halves[1][0], cycles)
        peak_x1 = max(half[1] for half in halves)
        peak_x2 = max(half[2] for half in halves)
    return Sweep(inputs=inputs, counts=counts, codes=ideal.code(counts, cycles, pair),
                 exact=ideal.exact_value(counts, cycles, pair),
                 peak_x1=float(peak_x1), peak_x2=float(peak_x2))


def codes(inputs, params, cycles=CYCLES, pair=False):
    return sweep(inputs, params, cycles=cycles, pair=pair).codes

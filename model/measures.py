# ==============================================================================
# measures.py  INL, overload edge and block figures from waveforms
# ==============================================================================
"""INL is the largest |code - line| over the swept inputs, where the line is
the least-squares straight line through the codes against the input. The
codes are the rounded, limited codes of the decimator, so the figure holds the
rounding and the loop's own quantization error as well as the block errors."""

import numpy as np

from model.loop import Static


class MeasureError(ValueError):
    """A block result that cannot give its figure."""


def _finite(name, *arrays):
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.size == 0 or not np.isfinite(array).all():
            raise MeasureError(f"{name}: empty or not a number")


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------
def best_line(inputs, codes):
    """Slope and intercept of the least-squares line through the codes."""
    _finite("best line", inputs, codes)
    inputs = np.asarray(inputs, dtype=float)
    if inputs.size < 2 or np.ptp(inputs) == 0:
        raise MeasureError("best line: needs two distinct inputs")
    slope, intercept = np.polyfit(inputs, np.asarray(codes, dtype=float), 1)
    return slope, intercept


def inl(inputs, codes):
    """Largest |code - best line| in LSB, and the line."""
    slope, intercept = best_line(inputs, codes)
    error = np.asarray(codes, dtype=float) - (slope * np.asarray(inputs) + intercept)
    return float(np.max(np.abs(error))), (slope, intercept)


def overload_edge(inputs, exact, line, limit):
    """Smallest |u| at which |exact - line| passes limit LSB.

    The unrounded, unlimited value is used, so the code's own limit at full
    scale is not taken for overload. A sweep in which the error never passes
    the limit cannot give the edge."""
    _finite("overload edge", inputs, exact)
    inputs = np.asarray(inputs, dtype=float)
    slope, intercept = line
    error = np.abs(np.asarray(exact, dtype=float) - (slope * inputs + intercept))
    over = error > limit
    if not over.any():
        raise MeasureError(f"overload edge: the error stays within {limit} LSB"
                           f" up to {np.max(np.abs(inputs)):.3f} V")
    return float(np.min(np.abs(inputs[over])))


# ------------------------------------------------------------------------------
# Integrator blocks
# ------------------------------------------------------------------------------
def static_transfer(swing, error):
    """Static transfer from a DC sweep, sorted, with repeated swings dropped."""
    _finite("static transfer", swing, error)
    swing = np.asarray(swing, dtype=float)
    error = np.asarray(error, dtype=float)
    order = np.argsort(swing, kind="stable")
    swing, error = swing[order], error[order]
    keep = np.concatenate(([True], np.diff(swing) > 1e-9))
    if keep.sum() < 3:
        raise MeasureError("static transfer: fewer than three distinct swings")
    return Static(swing=swing[keep], error=error[keep])


def closed_loop_tau(frequency, summing):
    """Time constant from the summing-node response to a plate drive.

    The summing node is a virtual ground inside the loop's bandwidth and
    follows the capacitive divider outside it, so its response rises like a
    first-order high pass whose corner is the closed-loop bandwidth."""
    _finite("closed-loop response", frequency, summing)
    frequency = np.asarray(frequency, dtype=float)
    summing = np.abs(np.asarray(summing, dtype=float))
    top = int(np.argmax(summing))
    corner = summing[top] / np.sqrt(2)
    below = np.nonzero(summing[:top + 1] < corner)[0]
    if top == 0 or below.size == 0:
        raise MeasureError("closed-loop response: no rising corner in the sweep")
    k = below[-1]
    share = (np.log(corner) - np.log(summing[k])) / (np.log(summing[k + 1]) - np.log(summing[k]))
    f_corner = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
    return 1.0 / (2 * np.pi * f_corner)


def step_response(time, output, edge, end):
    """Slew rate, kick ratio and step of an output after a plate step at edge.

    The kick is the extreme excursion against the final direction after the
    edge, as a share of the step. The slew rate is the mean slope between 20 %
    and 80 % of the way from the kick to the value at end, which keeps the
    feedthrough of the plate edge and the linear tail out of it."""
    _finite("step response", time, output)
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time[0] > edge or time[-1] < end or end <= edge:
        raise MeasureError("step response: the waveform does not span the step")
    base = float(np.interp(edge, time, output))
    final = float(np.interp(end, time, output))
    step = final - base
    if step == 0:
        raise MeasureError("step response: the output did not move")
    after = (time >= edge) & (time <= end)
    t, x = time[after], output[after]
    travel = (x - base) / step
    turn = int(np.argmin(travel))
    kick = float(min(travel[turn], 0.0))
    progress = (x[turn:] - x[turn]) / (final - x[turn])
    reached = [np.nonzero(progress >= share)[0] for share in (0.2, 0.8)]
    if any(index.size == 0 for index in reached) or reached[1][0] <= reached[0][0]:
        raise MeasureError("step response: no slewing between the kick and the end")
    first, last = turn + reached[0][0], turn + reached[1][0]
    return float(abs(x[last] - x[first]) / (t[last] - t[first])), kick, step


def crossing(time, signal, level, rising, after):
    """First time after 'after' at which signal crosses level."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if edges.size == 0:
        raise MeasureError("no edge after %.4g s" % after)
    k = edges[0]
    share = (level - signal[k]) / (signal[k + 1] - signal[k])
    return float(time[k] + share * (time[k + 1] - time[k]))


def trip_points(levels, decisions):
    """Rising and falling trip points of a comparator on a staircase.

    levels are the inputs of successive decisions (0 or 1), first rising, then
    falling. Each trip point is the middle of the two levels around the first
    change of decision in its half."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    _finite("trip points", levels)
    if levels.size != decisions.size or levels.size < 4:
        raise MeasureError("trip points: levels and decisions differ in length")
    if not np.isin(decisions, (0, 1)).all():
        raise MeasureError("trip points: a decision is not 0 or 1")
    top = int(np.argmax(levels))
    points = []
    for part, want in ((slice(0, top + 1), 1), (slice(top, None), 0)):
        lv, dec = levels[part], decisions[part]
        if dec[0] == want:
            raise MeasureError("trip points: the staircase starts past the trip point")
        change = np.nonzero(dec == want)[0]
        if change.size == 0:
            raise MeasureError("trip points: the staircase never trips")
        k = change[0]
        points.append(0.5 * (lv[k - 1] + lv[k]))
    return points[0], points[1]

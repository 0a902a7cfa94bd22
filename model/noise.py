# ==============================================================================
# noise.py  Noise sources referred through the loop and decimator
# ==============================================================================
"""Input-referred noise of one conversion of M cycles. The double sum that the
decimator forms obeys, for noise n1 added to x1 and n2 added to x2 in cycle k,
with Bmax = M (M - 1) / 2,

    S = Bmax g u + sum (M - 1 - k) n1[k] / a1 + sum n2[k] / (a1 a2) - x2[M] / (a1 a2)

so a source is referred to u by the weights (M - 1 - k) / (Bmax a1 g) in the
first integrator and 1 / (Bmax a1 a2 g) in the second. A white source adds
its variance times the sum of the squared weights, and a coloured one adds
the integral of its spectrum times |W(f)|^2 of the same weights.

An offset-cancelling pair estimates u as half the difference of its two
conversions, the second of which sees -u and the same noise sources, so its
weights are W, then -W one conversion later, both halved. White noise falls
by sqrt(2), and noise slower than a conversion cancels like an offset."""

import numpy as np

from model import loop

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15


def weights_first(params, cycles=loop.CYCLES, pair=False):
    """Input-referred weight of a volt added to x1 in each cycle."""
    used = cycles - 1
    k = np.arange(cycles)
    weights = np.clip(used - k, 0, None) / (loop.ideal.full_count(cycles) * params.a1 * params.g)
    return paired(weights) if pair else weights


def weights_second(params, cycles=loop.CYCLES, pair=False):
    """Input-referred weight of a volt added to x2 in each cycle."""
    counts = loop.ideal.full_count(cycles)
    weights = np.full(cycles, 1.0 / (counts * params.a1 * params.a2 * params.g))
    return paired(weights) if pair else weights


def paired(weights):
    """Weights of an offset-cancelling pair from those of one conversion."""
    return 0.5 * np.concatenate((weights, -weights))


def white(sigma, weights):
    """rms at the input of a white per-cycle source of rms sigma."""
    return float(sigma * np.sqrt(np.sum(np.square(weights))))


def coloured(frequency, density, weights, period, low, high, points=4000):
    """rms at the input of a source with one-sided density (V/sqrt(Hz)).

    The density is interpolated in log-log between the given frequencies and
    integrated from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or not (np.isfinite(density).all() and (density > 0).all()):
        raise ValueError("a noise density needs positive values at two frequencies or more")
    if low < frequency[0] or high > frequency[-1] or low >= high:
        raise ValueError("the integration band lies outside the noise sweep")
    grid = np.geomspace(low, high, points)
    psd = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(density)))
    k = np.arange(weights.size)
    transfer = np.abs(np.exp(-2j * np.pi * np.outer(grid, k) * period) @ weights) ** 2
    return float(np.sqrt(np.trapezoid(psd * transfer, grid)))


def ktc_charge(capacitance, temp_c):
    """rms charge of one kT/C sampling event on one capacitor."""
    return float(np.sqrt(BOLTZMANN * (temp_c + KELVIN) * capacitance))


def ktc_first(params, temp_c, cycles=loop.CYCLES, pair=False):
    """Both phases on both sides of Cs1 (with its top-plate wiring)."""
    cs = params.cin1 + params.cz1 + params.ct1
    charge = 2 * ktc_charge(cs, temp_c)
    return white(charge / params.cf1, weights_first(params, cycles, pair))


def ktc_second(params, temp_c, cycles=loop.CYCLES, pair=False):
    """Both phases on both sides of Cs2."""
    cs = params.cs2 + params.ct2
    charge = 2 * ktc_charge(cs, temp_c)
    return white(charge / params.cf2, weights_second(params, cycles, pair))


def sampled_first(sigma_summing, params, cycles=loop.CYCLES, pair=False):
    """Summing-node noise of OTA1 held on Cs1 when phi2 ends, white."""
    share = (params.cin1 + params.cz1 + params.ct1) / params.cf1
    return white(sigma_summing * share, weights_first(params, cycles, pair))


def sampled_second(sigma_summing, params, cycles=loop.CYCLES, pair=False):
    share = (params.cs2 + params.ct2) / params.cf2
    return white(sigma_summing * share, weights_second(params, cycles, pair))


def comparator(params, sigma_y, inputs, draws, seed, cycles=loop.CYCLES, pair=False):
    """rms change of the exact code, in volts at the input, from noise of rms
    sigma_y at the quantizer, by seeded repeats of whole conversions."""
    inputs = np.asarray(inputs, dtype=float)
    clean = loop.sweep(inputs, params, cycles=cycles, pair=pair).exact
    repeated = np.repeat(inputs, draws)
    rng = np.random.default_rng(seed)
    shape = repeated.shape + ((2,) if pair else ()) + (cycles,)
    noise = rng.normal(0.0, sigma_y, size=shape)
    noisy = loop.sweep(repeated, params, comparator_noise=noise, cycles=cycles, pair=pair).exact
    change = noisy - np.repeat(clean, draws)
    _, _, middle = loop.ideal.code_limits(cycles)
    return float(np.sqrt(np.mean(np.square(change))) * loop.VREF / middle)

# ==============================================================================
# noise.py  Noise sources referred through the loop and decimator
# ==============================================================================
"""Input-referred noise of one conversion. The double sum that the decimator
forms obeys, for noise n1 added to x1 and n2 added to x2 in cycle k,

    S = 32640 g u + sum (255 - k) n1[k] / a1 + sum n2[k] / (a1 a2) - x2[256] / (a1 a2)

so a source is referred to u by the weights (255 - k) / (32640 a1 g) in the
first integrator and 1 / (32640 a1 a2 g) in the second. A white source adds
its variance times the sum of the squared weights, and a coloured one adds
the integral of its spectrum times |W(f)|^2 of the same weights."""

import numpy as np

from model import loop

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15
COUNTS    = 255 * 256 // 2


def weights_first(params):
    """Input-referred weight of a volt added to x1 in each cycle."""
    k = np.arange(loop.ideal.USED)
    return (loop.ideal.USED - k) / (COUNTS * params.a1 * params.g)


def weights_second(params):
    """Input-referred weight of a volt added to x2 in each cycle."""
    return np.full(loop.CYCLES, 1.0 / (COUNTS * params.a1 * params.a2 * params.g))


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


def ktc_first(params, temp_c):
    """Both phases on both sides of Cs1 (with its top-plate wiring)."""
    cs = params.cin1 + params.cz1 + params.ct1
    charge = 2 * ktc_charge(cs, temp_c)
    return white(charge / params.cf1, weights_first(params))


def ktc_second(params, temp_c):
    """Both phases on both sides of Cs2."""
    cs = params.cs2 + params.ct2
    charge = 2 * ktc_charge(cs, temp_c)
    return white(charge / params.cf2, weights_second(params))


def sampled_first(sigma_summing, params):
    """Summing-node noise of OTA1 held on Cs1 when phi2 ends, white."""
    share = (params.cin1 + params.cz1 + params.ct1) / params.cf1
    return white(sigma_summing * share, weights_first(params))


def sampled_second(sigma_summing, params):
    share = (params.cs2 + params.ct2) / params.cf2
    return white(sigma_summing * share, weights_second(params))


def comparator(params, sigma_y, inputs, draws, seed):
    """rms change of the exact code, in volts at the input, from noise of rms
    sigma_y at the quantizer, by seeded repeats of whole conversions."""
    inputs = np.asarray(inputs, dtype=float)
    clean = loop.sweep(inputs, params).exact
    repeated = np.repeat(inputs, draws)
    rng = np.random.default_rng(seed)
    noise = rng.normal(0.0, sigma_y, size=repeated.shape + (loop.CYCLES,))
    noisy = loop.sweep(repeated, params, comparator_noise=noise).exact
    change = noisy - np.repeat(clean, draws)
    lsb = loop.VREF / loop.ideal.MID_CODE
    return float(np.sqrt(np.mean(np.square(change))) * lsb)

#!/usr/bin/env python3

import math

import numpy as np

LEVEL = 0.95


class BootstrapError(Exception):
    pass


# HARMONIC PHASORS

def relative_phasors(spectrum):
    """Harmonics 2 and up of a spectrum as phasors relative to the fundamental.

    Harmonic k is turned back by k times the fundamental's phase and divided by the fundamental's
    amplitude, so a shift of the record in time leaves it unchanged and two records of the same
    tone can be added harmonic by harmonic.
    """
    spectrum = np.asarray(spectrum, dtype=complex)
    if spectrum.ndim != 1 or spectrum.size < 2 or not np.all(np.isfinite(spectrum)):
        raise BootstrapError("a spectrum needs a fundamental and at least one harmonic, all finite")
    fundamental = spectrum[0]
    if abs(fundamental) == 0:
        raise BootstrapError("no fundamental")
    turn = np.conj(fundamental) / abs(fundamental)
    orders = np.arange(2, spectrum.size + 1)
    return spectrum[1:] * turn ** orders / abs(fundamental)


def thd_db(phasors):
    """THD of rows of relative harmonic phasors, dB."""
    phasors = np.asarray(phasors, dtype=complex)
    power = np.sum(np.abs(phasors) ** 2, axis=-1)
    if np.any(power <= 0):
        raise BootstrapError("a row has no harmonic content")
    return 10 * np.log10(power)


# LINEAR MAP OF THE DRAWS

def fit_map(draws, phasors):
    """Harmonic phasors as an intercept plus a linear map of the draws, fitted by least squares.

    Returns (intercept, gains, residual), where gains has a row per draw and residual is the rms
    misfit over the rms of the phasors' spread about their mean, for each harmonic.
    """
    draws = np.asarray(draws, dtype=float)
    phasors = np.asarray(phasors, dtype=complex)
    if draws.ndim != 2 or phasors.ndim != 2 or draws.shape[0] != phasors.shape[0]:
        raise BootstrapError("draws and phasors need one row per sample")
    count, width = draws.shape
    if count < 2 * (width + 1):
        raise BootstrapError(f"{count} samples are too few to fit {width} draws")
    if not np.all(np.isfinite(draws)) or not np.all(np.isfinite(phasors)):
        raise BootstrapError("draws and phasors must be finite")
    scale = np.std(draws, axis=0)
    if np.any(scale <= 0):
        raise BootstrapError("a draw does not vary over the samples")
    basis = np.column_stack([np.ones(count), draws / scale]).astype(complex)
    solution, *_ = np.linalg.lstsq(basis, phasors, rcond=None)
    misfit = phasors - basis @ solution
    spread = np.sqrt(np.mean(np.abs(phasors - phasors.mean(axis=0)) ** 2, axis=0))
    residual = np.sqrt(np.mean(np.abs(misfit) ** 2, axis=0)) / np.where(spread > 0, spread, 1.0)
    return solution[0], solution[1:] / scale[:, None], residual


def apply_map(intercept, gains, draws):
    return intercept + np.asarray(draws, dtype=float) @ gains


# BOOTSTRAP

def resample(count, generator):
    if count < 3:
        raise BootstrapError("a bootstrap needs at least three block samples")
    return generator.integers(0, count, size=count)


def percentile_interval(values, level=LEVEL):
    """Order statistics that hold level of the values between them, taken outward.

    The values may hold infinities, as the amplitude search gives for an end outside its sweep.
    """
    values = np.sort(np.asarray(values, dtype=float))
    if values.size < 20 or np.any(np.isnan(values)):
        raise BootstrapError("an interval needs at least twenty replicates, none of them missing")
    tail = (1 - level) / 2
    low = values[max(0, math.floor(tail * (values.size - 1)))]
    high = values[min(values.size - 1, math.ceil((1 - tail) * (values.size - 1)))]
    return float(low), float(high)


def bootstrap(block_count, spreads_of, draw, shares_of, replicates, draws_per_replicate, seed):
    """Shares of each bootstrap replicate.

    Each replicate resamples the block samples with replacement, takes the spreads of that
    resample (spreads_of(index)), draws draws_per_replicate model samples from them
    (draw(spreads, count, generator)) and gives their shares (shares_of(draws)), one per amplitude.
    """
    if replicates < 20 or draws_per_replicate < 1:
        raise BootstrapError("at least twenty replicates and one draw each")
    generator = np.random.default_rng(seed)
    rows = []
    for _ in range(replicates):
        index = resample(block_count, generator)
        rows.append(np.asarray(shares_of(draw(spreads_of(index), draws_per_replicate, generator)), dtype=float))
    return np.array(rows)


# AMPLITUDE SEARCH

def largest_amplitude(amplitudes, shares, target):
    """Largest amplitude up to which the share stays at or above target.

    The shares are joined by straight lines, and the answer is the first point where that curve
    falls below target. It is -inf when the smallest amplitude misses target and +inf when no
    amplitude of the sweep does.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    shares = np.asarray(shares, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != shares.shape or amplitudes.size < 2:
        raise BootstrapError("the sweep needs a share at each of at least two amplitudes")
    if not np.all(np.isfinite(amplitudes)) or not np.all(np.isfinite(shares)):
        raise BootstrapError("amplitudes and shares must be finite")
    if np.any(np.diff(amplitudes) <= 0) or amplitudes[0] <= 0:
        raise BootstrapError("the amplitudes must be positive and rise")
    if np.any((shares < 0) | (shares > 1)) or not 0 < target < 1:
        raise BootstrapError("shares and target must be fractions")
    if shares[0] < target:
        return -math.inf
    below = np.nonzero(shares < target)[0]
    if below.size == 0:
        return math.inf
    upper = below[0]
    lower = upper - 1
    part = (shares[lower] - target) / (shares[lower] - shares[upper])
    return float(amplitudes[lower] + part * (amplitudes[upper] - amplitudes[lower]))

#!/usr/bin/env python3

import argparse
import concurrent.futures
import csv
import json
import math
import os
import shutil
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bootstrap  # noqa: E402
import measure  # noqa: E402
import run  # noqa: E402
from bootstrap import BootstrapError  # noqa: E402
from measure import MeasureError  # noqa: E402
from run import ModelError  # noqa: E402

# BLOCK FIGURES
COPY_ROWS = ["zp_p", "zp_n", "zn_p", "zn_n", "ix_peak"]  # copy errors in %, X current of the upper step in uA
STEP_ROW = "vi_step"                                      # V-I conveyor's error at the top of the swing less the bottom, mV
SWING_V = 0.5                                             # swing of nb about vcm at 1 V peak-to-peak
CHANGE_V = 0.45                                           # the copy bench's step of Y
SHARE_LOW, SHARE_HIGH = 0.02, 0.98                        # NMOS tail share fitted to the logistic
SHAPE_SPAN = 0.7                                          # V-I conveyor's error shape read over vcm +- this, V
SHAPE_WIDTHS = np.geomspace(2e-3, 1.0, 45)                # logistic widths tried on that shape, V
SHAPE_REACH = 0.3                                         # centres tried beyond the span, V
HANDOVER_EDGES = {"handover_lo_v": ("nmos_share_bottom", 0.1),  # hand-over deck's edges, with the share
                  "handover_hi_v": ("nmos_share_top", 0.9)}      # printed at that end of the swing

# DRAWS
# In the order of the bench's plusargs, with the spread that each pair or single draw comes from
DRAWS = ["first_zp_p", "first_zp_n", "second_zn_p", "second_zn_n", "driver_step", "converter_low_step",
         "converter_high_step"]
GROUPS = [("zp", ["first_zp_p", "first_zp_n"]), ("zn", ["second_zn_p", "second_zn_n"]), ("driver_step", ["driver_step"]),
          ("converter", ["converter_low_step", "converter_high_step"])]

# THD RUN
# As benches/thd.spice runs the transistors
THD_STOP = 3e-3
THD_PERIODS = 2
THD_EVERY = 5
TONE_HZ = 1e3
AMPLITUDE = 0.5
THD_LIMIT_DB = -50.0
HARMONICS = 9
Z_95 = 1.959963984540054
TARGET_SHARE = 0.99


class MismatchError(Exception):
    pass


# CLASS-AB LAW

def pmos_half(stage, iq):
    """Current of the X stage's PMOS half when the stage carries stage, under ip - in = stage, ip in = iq^2."""
    stage = np.asarray(stage, dtype=float)
    return 0.5 * (stage + np.sqrt(stage * stage + 4.0 * iq * iq))


def pmos_share(current, iq):
    """Share of a step of the stage current from zero to current that the PMOS half carries.

    The NMOS half carries the rest with its sign turned, so a copy error of the PMOS half dp and of
    the NMOS half dn gives dp u + dn (1 - u) on that step.
    """
    if current == 0 or not math.isfinite(current):
        raise MismatchError(f"a step of {current} A has no share")
    if not iq > 0:
        raise MismatchError(f"the quiescent current {iq} A is not positive")
    return float((pmos_half(current, iq) - pmos_half(0.0, iq)) / current)


def half_errors(error_high, error_low, current, iq):
    """Copy errors of the PMOS and NMOS halves from the errors of a step up and a step down by current.

    The copy bench steps Y by the same voltage either way, so the X current steps by +current and
    -current. Returns (dp, dn) in the unit of the errors.
    """
    share_high, share_low = pmos_share(current, iq), pmos_share(-current, iq)
    determinant = share_high - share_low
    if determinant < 1e-3:
        raise MismatchError("the two steps do not separate the halves")
    pmos = ((1 - share_low) * error_high - (1 - share_high) * error_low) / determinant
    nmos = (share_high * error_low - share_low * error_high) / determinant
    return pmos, nmos


# FOLLOWER

def logistic(level, centre, width):
    return 0.5 * (1.0 + np.tanh((np.asarray(level, dtype=float) - centre) / (2.0 * width)))


def handover(level, tail):
    """Centre and width of the logistic that the NMOS pair's tail current follows over the input."""
    level, tail = np.asarray(level, dtype=float), np.asarray(tail, dtype=float)
    if level.size != tail.size or level.size < 5 or not np.all(np.isfinite(tail)):
        raise MismatchError("the tail current is not a table over the input")
    if np.max(tail) <= 0:
        raise MismatchError("the NMOS pair never carries current")
    share = tail / np.max(tail)
    fit = (share > SHARE_LOW) & (share < SHARE_HIGH)
    if np.count_nonzero(fit) < 3:
        raise MismatchError("fewer than three points inside the hand-over")
    slope, intercept = np.polyfit(level[fit], np.log(share[fit] / (1 - share[fit])), 1)
    if slope <= 0:
        raise MismatchError("the NMOS pair's current does not rise with the input")
    return float(-intercept / slope), float(1 / slope)


def follower_error(folder):
    """(input, output error) from the follower deck's staircase."""
    table = measure.read_table(os.path.join(folder, "follower_dc.txt"))
    level = measure.column(table, "v(in)")
    return level, measure.column(table, "v(out)") - level


def converter_error(folder):
    """(Y, X-to-Y error) from the converter deck's staircase."""
    table = measure.read_table(os.path.join(folder, "converter_dc.txt"))
    level = measure.column(table, "v(y)")
    return level, measure.column(table, "v(x)") - level


def error_change(level, error, vcm, span=CHANGE_V):
    """Output error at vcm + span less that at vcm - span, V."""
    level, error = np.asarray(level, dtype=float), np.asarray(error, dtype=float)
    if level.size < 2 or np.any(np.diff(level) <= 0):
        raise MismatchError("the input must rise")
    if level[0] > vcm - span or level[-1] < vcm + span:
        raise MismatchError(f"the staircase does not reach vcm +- {span} V")
    return float(np.interp(vcm + span, level, error) - np.interp(vcm - span, level, error))


def step_fit(level, error, nominal, centre, width, vcm, swing=SWING_V):
    """Step of a sample's output error along the hand-over, fitted over the swing about vcm.

    The sample's error less the nominal one is fitted as a + b s(level) by least squares, with s the
    logistic share. Returns (b, rms residual), both in V.
    """
    level, error, nominal = (np.asarray(values, dtype=float) for values in (level, error, nominal))
    if not level.size == error.size == nominal.size:
        raise MismatchError("the sample and the nominal error are not on one grid")
    window = np.abs(level - vcm) <= swing + 1e-9
    if np.count_nonzero(window) < 5:
        raise MismatchError("fewer than five points in the swing")
    basis = np.column_stack([np.ones(np.count_nonzero(window)), logistic(level[window], centre, width)])
    difference = error[window] - nominal[window]
    (offset, step), *_ = np.linalg.lstsq(basis, difference, rcond=None)
    residual = difference - basis @ np.array([offset, step])
    return float(step), float(np.sqrt(np.mean(residual ** 2)))


def orthogonal(rows, basis):
    """rows with their parts along the columns of an orthonormal basis removed."""
    return rows - (rows @ basis) @ basis.T


def held_share(level, curves, basis, centres, widths):
    """Share of the curves' variance that a logistic share, beside the basis, holds at each centre
    (rows) and width (columns). The curves are taken with the basis already removed."""
    total = float(np.sum(curves ** 2))
    held = np.zeros((centres.size, widths.size))
    for column, width in enumerate(widths):
        shares = orthogonal(logistic(level[None, :], centres[:, None], width), basis)
        norms = np.sum(shares ** 2, axis=1)
        fits = norms > 1e-20 * level.size
        held[fits, column] = np.sum((shares[fits] @ curves.T) ** 2, axis=1) / norms[fits] / total
    return held


def logistic_fit(level, curves, fixed=(), reach=SHAPE_REACH, widths=SHAPE_WIDTHS):
    """Centre and width of the logistic share s that, beside a constant and the fixed shares, best
    fits every curve as a + b s(level) + ..., and the share of the curves' variance left by the
    others that it holds.

    Centres run in 4 mV steps from reach below the levels to reach above them, and two finer
    searches follow around the best. An answer on the edge of either coarse range has not been
    found, so it fails.
    """
    level, curves = np.asarray(level, dtype=float), np.atleast_2d(np.asarray(curves, dtype=float))
    if curves.shape[1] != level.size or level.size < 5 or not np.all(np.isfinite(curves)):
        raise MismatchError("the curves are not tables over the input")
    basis, _ = np.linalg.qr(np.column_stack([np.ones(level.size)] + [np.asarray(share) for share in fixed]))
    curves = orthogonal(curves, basis)
    if np.sum(curves ** 2) <= 1e-30 * curves.size:
        raise MismatchError("the curves are flat")
    centres = np.arange(level[0] - reach, level[-1] + reach + 2e-3, 4e-3)
    held = held_share(level, curves, basis, centres, widths)
    best_centre, best_width = np.unravel_index(np.argmax(held), held.shape)
    if best_centre in (0, centres.size - 1) or best_width in (0, widths.size - 1):
        raise MismatchError("no logistic inside the ranges tried fits the curves")

    # FINE SEARCHES
    centre, width = centres[best_centre], widths[best_width]
    for step, ratio in ((2e-4, widths[1] / widths[0]), (1e-5, 1.01)):
        centres = centre + np.arange(-20, 21) * step
        trial = np.geomspace(width / ratio, width * ratio, 41)
        held = held_share(level, curves, basis, centres, trial)
        best_centre, best_width = np.unravel_index(np.argmax(held), held.shape)
        centre, width = centres[best_centre], trial[best_width]
    return float(centre), float(width), float(held[best_centre, best_width])


def two_steps(level, curves, rounds=3):
    """Centres and widths of the two logistic steps that together best fit every curve, lower first.

    Each step is fitted in turn beside the other, starting from the one that fits best alone.
    """
    level = np.asarray(level, dtype=float)
    first = logistic_fit(level, curves)[:2]
    second = logistic_fit(level, curves, [logistic(level, *first)])[:2]
    for _ in range(rounds):
        first = logistic_fit(level, curves, [logistic(level, *second)])[:2]
        second = logistic_fit(level, curves, [logistic(level, *first)])[:2]
    low, high = sorted([first, second])
    if high[0] - low[0] < 2 * (low[1] + high[1]):
        raise MismatchError(f"the two steps at {low[0]:.3f} and {high[0]:.3f} V are not apart")
    return low, high


def step_basis(level, low, high):
    return np.column_stack([np.ones(np.size(level)), logistic(level, *low), logistic(level, *high)])


def converter_shape(folders, nominal, vcm, span=SHAPE_SPAN):
    """The V-I conveyor's error steps over its input, from its samples on the staircase.

    Each sample's error less the nominal one is read over vcm +- span. Its NMOS pair turns on at
    low Y and its PMOS pair turns off at high Y, and each changes the weights of the two pairs'
    offsets in the error, so the curves are fitted as an offset and two logistic steps with
    centres and widths shared by every sample. The span reaches past the swing, so that a step
    near its edge is still found. Returns (low, high, detail), with (centre, width) of each step,
    each sample's two steps and rms residual, and the share of the curves' variance about their
    offsets that the steps hold.
    """
    level, nominal_error = converter_error(nominal)
    window = np.abs(level - vcm) <= span + 1e-9
    if np.count_nonzero(window) < 9:
        raise MismatchError("fewer than nine points in the span")
    curves, samples = [], sorted(folders)
    for sample in samples:
        sample_level, error = converter_error(folders[sample])
        if sample_level.size != level.size or np.max(np.abs(sample_level - level)) > 1e-6:
            raise MismatchError(f"{folders[sample]}: the staircase differs from the nominal run's")
        curves.append(error[window] - nominal_error[window])
    if len(curves) < 3:
        raise MismatchError("the steps need at least three samples")
    curves = np.array(curves)
    low, high = two_steps(level[window], curves)
    basis = step_basis(level[window], low, high)
    fits, *_ = np.linalg.lstsq(basis, curves.T, rcond=None)
    residuals = curves.T - basis @ fits
    about_offsets = curves - curves.mean(axis=1, keepdims=True)
    return low, high, {
        "steps": {sample: (float(fits[1, k]), float(fits[2, k])) for k, sample in enumerate(samples)},
        "residuals": {sample: float(np.sqrt(np.mean(residuals[:, k] ** 2))) for k, sample in enumerate(samples)},
        "held": float(1 - np.sum(residuals ** 2) / np.sum(about_offsets ** 2)),
    }


def swing_change(low, high, vcm, swing=SWING_V):
    """Change of each step's share from the bottom of the swing to the top."""
    return [float(logistic(vcm + swing, *step) - logistic(vcm - swing, *step)) for step in (low, high)]


# SAMPLE TABLES

def read_samples(path, rows):
    """{row: {sample: value}} of the mismatch samples of a signoff values.csv."""
    if not os.path.isfile(path):
        raise MismatchError(f"missing {path}")
    found = {row: {} for row in rows}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            where = record.get("where", "")
            if record.get("row") in found and " sample " in where:
                try:
                    found[record["row"]][int(where.rsplit(" ", 1)[1])] = float(record["value"])
                except ValueError:
                    raise MismatchError(f"{path}: unreadable {record['row']} at {where}") from None
    for row, values in found.items():
        if not values:
            raise MismatchError(f"{path} has no samples of {row}")
        if not all(math.isfinite(value) for value in values.values()):
            raise MismatchError(f"{path}: a sample of {row} is not a number")
    return found


def sample_folders(bench_folder, corner):
    """{sample: folder} of a bench's mismatch runs at one corner, and the nominal run's folder."""
    prefix = f"{corner}_sample_"
    folders = {}
    for name in os.listdir(bench_folder):
        if name.startswith(prefix) and name[len(prefix):].isdigit():
            folders[int(name[len(prefix):])] = os.path.join(bench_folder, name)
    nominal = os.path.join(bench_folder, corner)
    if not folders or not os.path.isdir(nominal):
        raise MismatchError(f"{bench_folder} holds no samples and nominal run at {corner}")
    return folders, nominal


# SPREADS

def spread(values):
    values = np.asarray(list(values), dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise MismatchError("a spread needs at least three finite samples")
    return float(np.std(values, ddof=1))


def copy_spreads(copy, iq):
    """Covariance of the two halves' copy errors of each Z output over the samples, as fractions.

    copy is {row: {sample: value}} with the copy errors in percent and ix_peak in uA. Each half's
    error is taken about its mean over the samples, which holds the nominal part. The covariance is
    kept whole, because the even error of an output, which makes the second harmonic, depends on
    the correlation of its halves as well as on their spreads.
    """
    samples = sorted(set.intersection(*(set(copy[row]) for row in COPY_ROWS)))
    if len(samples) < 3:
        raise MismatchError("fewer than three samples with every copy figure")
    halves = {"zp_p": [], "zp_n": [], "zn_p": [], "zn_n": []}
    for sample in samples:
        current = copy["ix_peak"][sample] * 1e-6
        for output in ("zp", "zn"):
            pmos, nmos = half_errors(copy[f"{output}_p"][sample] / 100, copy[f"{output}_n"][sample] / 100, current, iq)
            halves[f"{output}_p"].append(pmos)
            halves[f"{output}_n"].append(nmos)
    result = {output: np.cov(halves[f"{output}_p"], halves[f"{output}_n"]).tolist() for output in ("zp", "zn")}
    means = {name: float(np.mean(values)) for name, values in halves.items()}
    return result, {"samples": samples, "halves": halves, "means": means}


def follower_spread(folders, nominal, centre, width, vcm):
    """Per-sample steps of the follower's error along the hand-over and their spread, V."""
    level, nominal_error = follower_error(nominal)
    steps, residuals = {}, {}
    for sample, folder in sorted(folders.items()):
        sample_level, error = follower_error(folder)
        if sample_level.size != level.size or np.max(np.abs(sample_level - level)) > 1e-6:
            raise MismatchError(f"{folder}: the staircase differs from the nominal run's")
        steps[sample], residuals[sample] = step_fit(level, error, nominal_error, centre, width, vcm)
    return spread(steps.values()), {"steps": steps, "residuals": residuals}


def block_samples(copy_detail, driver_steps, converter_steps):
    """The per-sample figures that set the spreads, as arrays over one list of samples.

    converter_steps holds each sample's (low, high) steps. A bootstrap resamples the block samples,
    so every bench must hold the same samples.
    """
    samples = list(copy_detail["samples"])
    for name, steps in (("follower", driver_steps), ("converter", converter_steps)):
        if sorted(steps) != samples:
            raise MismatchError(f"the {name} runs hold samples {sorted(steps)}, the copy runs {samples}")
    block = {name: np.asarray(values, dtype=float) for name, values in copy_detail["halves"].items()}
    block["driver_step"] = np.array([driver_steps[sample] for sample in samples])
    block["converter_low_step"] = np.array([converter_steps[sample][0] for sample in samples])
    block["converter_high_step"] = np.array([converter_steps[sample][1] for sample in samples])
    block["samples"] = samples
    return block


def spreads_of(block, index=None):
    """Spreads of the draws over the block samples, or over a resample of them given by index."""
    pick = np.arange(len(block["samples"])) if index is None else np.asarray(index)
    spreads = {output: np.cov(block[f"{output}_p"][pick], block[f"{output}_n"][pick]).tolist() for output in ("zp", "zn")}
    spreads["driver_step"] = spread(block["driver_step"][pick])
    spreads["converter"] = np.cov(block["converter_low_step"][pick], block["converter_high_step"][pick]).tolist()
    return spreads


# DRAWS

def draw(spreads, count, seed):
    """count rows of the model's draws (DRAWS), normal about zero.

    Each Z output's two halves are drawn together from their covariance, and each step from its
    sigma. seed is a number or a numpy generator.
    """
    if count < 1:
        raise MismatchError("at least one sample")
    generator = np.random.default_rng(seed)
    rows = np.zeros((count, len(DRAWS)))
    for name, columns in GROUPS:
        if name not in spreads:
            raise MismatchError(f"no spread for {name}")
        covariance = np.atleast_2d(np.asarray(spreads[name], dtype=float))
        if len(columns) == 1:
            covariance = covariance ** 2
        if covariance.shape != (len(columns), len(columns)) or not np.all(np.isfinite(covariance)):
            raise MismatchError(f"the spread of {name} is not a {len(columns)} by {len(columns)} table of numbers")
        if not np.allclose(covariance, covariance.T) or np.min(np.linalg.eigvalsh(covariance)) < -1e-12 * np.max(np.abs(covariance)):
            raise MismatchError(f"the spread of {name} is not a covariance")
        values = generator.multivariate_normal(np.zeros(len(columns)), covariance, size=count, method="eigh")
        rows[:, [DRAWS.index(column) for column in columns]] = values
    return rows


# STATISTICS

def wilson_interval(successes, trials, z=Z_95):
    """Wilson score interval of a binomial share."""
    if not isinstance(successes, (int, np.integer)) or not isinstance(trials, (int, np.integer)):
        raise MismatchError("counts must be whole numbers")
    if trials < 1 or not 0 <= successes <= trials:
        raise MismatchError(f"{successes} of {trials} is not a count")
    share = successes / trials
    centre = (share + z * z / (2 * trials)) / (1 + z * z / trials)
    half = z / (1 + z * z / trials) * math.sqrt(share * (1 - share) / trials + z * z / (4 * trials * trials))
    return max(0.0, centre - half), min(1.0, centre + half)


def thd_summary(values, limit=THD_LIMIT_DB):
    """Median, upper quartile (the worse quarter starts there), worst and the count at or below limit."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MismatchError("THD samples must be finite numbers, at least one")
    met = int(np.count_nonzero(values <= limit))
    return {"count": int(values.size), "median": float(np.median(values)),
            "upper_quartile": float(np.percentile(values, 75)), "worst": float(np.max(values)),
            "best": float(np.min(values)), "met": met, "interval": wilson_interval(met, int(values.size))}


# MODEL SAMPLES

def spectrum_of_record(path):
    """Complex harmonics of the model's vout record over its last periods, as measure.py reads the thd run."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MismatchError(f"{path}: {error}") from None
    if rows.shape[1] != 2 or rows.shape[0] < 16:
        raise MismatchError(f"{path}: expected rows of time and vout")
    try:
        return measure.harmonic_spectrum(rows[:, 0], rows[:, 1], TONE_HZ, periods=THD_PERIODS, harmonics=HARMONICS)
    except MeasureError as error:
        raise MismatchError(f"{path}: {error}") from None


def thd_of_record(path):
    """THD of the model's vout record over its last periods, and the harmonics' amplitudes."""
    amplitudes = np.abs(spectrum_of_record(path))
    try:
        return float(measure.thd_db(amplitudes)), amplitudes
    except MeasureError as error:
        raise MismatchError(f"{path}: {error}") from None


def transistor_phasors(spec, amplitudes, corner="tt"):
    """Relative harmonic phasors of the transistors' nominal thd runs at each input amplitude.

    The runs are those of the thd bench with --at amplitude=..., which names each run's folder
    after its peak input in volts.
    """
    bench = os.path.join(spec, "thd")
    if not os.path.isdir(bench):
        raise MismatchError(f"missing {bench}")
    prefix = f"{corner}_amplitude_"
    found = {}
    for name in os.listdir(bench):
        if name.startswith(prefix):
            try:
                found[float(name[len(prefix):])] = os.path.join(bench, name)
            except ValueError:
                raise MismatchError(f"{bench}/{name}: unreadable amplitude") from None
    rows = []
    for amplitude in amplitudes:
        folders = [folder for peak, folder in found.items() if abs(2 * peak - amplitude) < 1e-9]
        if len(folders) != 1:
            raise MismatchError(f"{bench} holds {len(folders)} nominal runs at {amplitude:g} Vpp, expected one")
        try:
            table = measure.read_table(os.path.join(folders[0], "thd.txt"))
            spectrum = measure.harmonic_spectrum(measure.column(table, "time"), measure.column(table, "v(vout)"),
                                                 TONE_HZ, periods=THD_PERIODS, harmonics=HARMONICS)
            rows.append(bootstrap.relative_phasors(spectrum))
        except (MeasureError, BootstrapError) as error:
            raise MismatchError(f"{folders[0]}: {error}") from None
    return np.array(rows)


def plusargs(values, handover=None):
    """The bench's plusargs of one sample's draws, and of the V-I conveyor's two hand-overs, given as
    ((centre, width) of the low one, (centre, width) of the high one)."""
    if len(values) != len(DRAWS) or not all(math.isfinite(value) for value in values):
        raise MismatchError(f"a sample needs {len(DRAWS)} finite draws")
    arguments = [f"+{name}={float(value)!r}" for name, value in zip(DRAWS, values)]
    if handover is not None:
        if np.shape(handover) != (2, 2):
            raise MismatchError(f"the hand-overs {handover} are not two pairs of centre and width")
        for side, (centre, width) in zip(("low", "high"), handover):
            centre, width = float(centre), float(width)
            if not math.isfinite(centre) or not width > 0:
                raise MismatchError(f"the {side} hand-over {centre, width} is not a centre and a positive width")
            arguments += [f"+converter_{side}_handover={centre!r}", f"+converter_{side}_width={width!r}"]
    return arguments


def model_phasors(image, folder, values, amplitude=2 * AMPLITUDE, handover=None):
    """Relative harmonic phasors of one model sample with the given draws, at a peak-to-peak input."""
    os.makedirs(folder, exist_ok=True)
    record = os.path.join(folder, "vout.txt")
    run.simulate(image, folder, ["+mode=thd", f"+out={record}", f"+amplitude={float(amplitude) / 2!r}",
                                 f"+tone={TONE_HZ!r}", f"+stop={THD_STOP!r}", f"+window={THD_PERIODS / TONE_HZ!r}",
                                 f"+every={THD_EVERY}"] + plusargs(values, handover), "thd.log")
    try:
        phasors = bootstrap.relative_phasors(spectrum_of_record(record))
    except BootstrapError as error:
        raise MismatchError(f"{record}: {error}") from None
    shutil.rmtree(folder)
    return phasors


def model_samples(parameters, spreads, count, seed, jobs, out, amplitudes=(2 * AMPLITUDE,), handover=None):
    """Relative harmonic phasors of the nominal model and of count samples drawn with seed, at each amplitude.

    Every amplitude runs the same draws. Returns (nominal, draws, phasors) with nominal a row per
    amplitude and phasors indexed by amplitude, then sample.
    """
    out = os.path.abspath(out)
    os.makedirs(out, exist_ok=True)
    shutil.copy(parameters, os.path.join(out, "parameters.svh"))
    image = run.build(out)
    draws = draw(spreads, count, seed)
    nominal, phasors = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for amplitude in amplitudes:
            place = os.path.join(out, f"{amplitude:g}vpp")
            nominal.append(model_phasors(image, os.path.join(place, "nominal"), np.zeros(len(DRAWS)), amplitude))
            phasors.append(list(pool.map(lambda k: model_phasors(image, os.path.join(place, f"sample_{k + 1}"), draws[k],
                                                                 amplitude, handover), range(count))))
    return np.array(nominal), draws, np.array(phasors)


# COMMANDS

def parameters_of(runs, corner):
    """The model bench's parameters.svh and its figures at the corner."""
    path = os.path.join(runs, "model", corner, "model", "parameters.svh")
    if not os.path.isfile(path):
        raise MismatchError(f"no model parameters at {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            words = line.replace(";", "").split()
            if len(words) == 5 and words[:2] == ["localparam", "real"]:
                values[words[2]] = float(words[4])
    return path, values


def handover_check(spec, corner, count):
    """The hand-over deck's change of the V-I conveyor's error over the swing on every sample, V,
    and where the NMOS pair carries 10 and 90 % of the two tails in its nominal run."""
    rows = read_samples(os.path.join(spec, "values.csv"), [STEP_ROW])[STEP_ROW]
    if len(rows) != count:
        raise MismatchError(f"{spec} holds {len(rows)} samples of {STEP_ROW}, the copy runs {count}")
    log = os.path.join(spec, "handover", corner, "run.log")
    if not os.path.isfile(log):
        raise MismatchError(f"missing {log}")
    with open(log) as handle:
        lines = handle.read().splitlines()
    edges, ends = [], {}
    for name, (end, threshold) in HANDOVER_EDGES.items():
        values = printed_values(lines, name)
        if values:
            edges.append(printed_number(log, name, values))
            continue
        # An edge past the sweep is not printed, and the share at that end of the swing must say so.
        share = printed_number(log, end, printed_values(lines, end))
        if (share - threshold) * (1 if name == "handover_hi_v" else -1) >= 0:
            raise MismatchError(f"{log}: {name} is missing, but {end} = {share:g} puts it inside the sweep")
        edges.append(None)
        ends[name] = (end, share)
    return {"steps": np.array([value * 1e-3 for value in rows.values()]), "edges": tuple(edges), "ends": ends}


def printed_values(lines, name):
    return [line.split("=", 1)[1].strip() for line in lines if line.split("=", 1)[0].strip() == name]


def printed_number(log, name, values):
    try:
        if len(values) != 1 or not math.isfinite(float(values[0])):
            raise ValueError
    except ValueError:
        raise MismatchError(f"{log}: {name} is not printed once as a number") from None
    return float(values[0])


def spreads_command(runs, mismatch, corner, handover=None):
    """Spreads of the draws and the block samples behind them, from the model bench's run and the
    mismatch runs at the corner, with the hand-over deck's run beside them when given."""
    _, parameters = parameters_of(runs, corner)
    for name in ("CONVEYOR_IQ", "FOLLOWER_HANDOVER", "FOLLOWER_HANDOVER_WIDTH", "VDD"):
        if name not in parameters:
            raise MismatchError(f"the model parameters lack {name}")
    vcm = parameters["VDD"] / 2
    rows = read_samples(os.path.join(mismatch, "values.csv"), COPY_ROWS)
    _, copy_detail = copy_spreads(rows, parameters["CONVEYOR_IQ"])
    folders, nominal = sample_folders(os.path.join(mismatch, "follower"), corner)
    _, follower_detail = follower_spread(
        folders, nominal, parameters["FOLLOWER_HANDOVER"], parameters["FOLLOWER_HANDOVER_WIDTH"], vcm)
    folders, nominal = sample_folders(os.path.join(mismatch, "converter"), corner)
    low, high, converter_detail = converter_shape(folders, nominal, vcm)
    block = block_samples(copy_detail, follower_detail["steps"], converter_detail["steps"])
    converter_detail.update(handover=(low, high), change=swing_change(low, high, vcm))
    if handover is not None:
        converter_detail["check"] = handover_check(handover, corner, len(block["samples"]))
    return {"spreads": spreads_of(block), "block": block, "copy": copy_detail, "follower": follower_detail,
            "converter": converter_detail, "parameters": parameters}


def print_spreads(found):
    spreads, parameters, converter = found["spreads"], found["parameters"], found["converter"]
    print(f"block_samples = {len(found['block']['samples'])}")
    print(f"iq_ua = {parameters['CONVEYOR_IQ'] * 1e6:.4f}")
    for output in ("zp", "zn"):
        covariance = np.asarray(spreads[output])
        sigma_p, sigma_n = np.sqrt(np.diag(covariance))
        even = math.sqrt(covariance[0, 0] + covariance[1, 1] - 2 * covariance[0, 1])
        print(f"{output}_p_sigma_pct = {100 * sigma_p:.4f}")
        print(f"{output}_n_sigma_pct = {100 * sigma_n:.4f}")
        print(f"{output}_halves_correlation = {covariance[0, 1] / (sigma_p * sigma_n):.3f}")
        print(f"{output}_even_sigma_pct = {100 * even:.4f}")
        print(f"{output}_p_mean_pct = {100 * found['copy']['means'][f'{output}_p']:.4f}")
        print(f"{output}_n_mean_pct = {100 * found['copy']['means'][f'{output}_n']:.4f}")
    print(f"driver_step_sigma_mv = {spreads['driver_step'] * 1e3:.4f}")
    print(f"driver_step_worst_residual_mv = {max(found['follower']['residuals'].values()) * 1e3:.4f}")
    print(f"handover_v = {parameters['FOLLOWER_HANDOVER']:.4f}")
    print(f"handover_width_v = {parameters['FOLLOWER_HANDOVER_WIDTH']:.4f}")
    (low_centre, low_width), (high_centre, high_width) = converter["handover"]
    covariance = np.asarray(spreads["converter"])
    sigma_low, sigma_high = np.sqrt(np.diag(covariance))
    change = np.array(converter["change"])
    print(f"converter_low_handover_v = {low_centre:.4f}")
    print(f"converter_low_width_v = {low_width:.4f}")
    print(f"converter_high_handover_v = {high_centre:.4f}")
    print(f"converter_high_width_v = {high_width:.4f}")
    print(f"converter_steps_held = {converter['held']:.4f}")
    print(f"converter_worst_residual_mv = {max(converter['residuals'].values()) * 1e3:.4f}")
    print(f"converter_low_step_sigma_mv = {sigma_low * 1e3:.4f}")
    print(f"converter_high_step_sigma_mv = {sigma_high * 1e3:.4f}")
    print(f"converter_steps_correlation = {covariance[0, 1] / (sigma_low * sigma_high):.3f}")
    print(f"converter_swing_sigma_mv = {math.sqrt(change @ covariance @ change) * 1e3:.4f}")
    if "check" in converter:
        check = converter["check"]
        print(f"handover_deck_swing_sigma_mv = {spread(check['steps']) * 1e3:.4f}")
        for (name, _), label, edge in zip(HANDOVER_EDGES.items(), ("10", "90"), check["edges"]):
            if edge is not None:
                print(f"handover_deck_nmos_{label}_pct_v = {edge:.4f}")
            else:
                end, share = check["ends"][name]
                print(f"handover_deck_nmos_{label}_pct: past the sweep ({end} {share:.3f})")


def print_summary(label, summary):
    low, high = summary["interval"]
    print(f"{label}: {summary['met']} of {summary['count']} at or below {THD_LIMIT_DB:g} dB "
          f"({100 * summary['met'] / summary['count']:.1f} %, 95 % Wilson interval {100 * low:.1f} to {100 * high:.1f} %)")
    print(f"{label}: median {summary['median']:.2f} dB, upper quartile {summary['upper_quartile']:.2f} dB, "
          f"worst {summary['worst']:.2f} dB, best {summary['best']:.2f} dB")


def amplitude_list(text):
    """Peak-to-peak inputs from a comma-separated list, rising, with 1 Vpp among them."""
    try:
        amplitudes = [float(word) for word in text.split(",")]
    except ValueError:
        raise MismatchError(f"unreadable amplitudes {text!r}") from None
    if not all(math.isfinite(value) and value > 0 for value in amplitudes) or np.any(np.diff(amplitudes) <= 0):
        raise MismatchError(f"the amplitudes {text!r} must be positive and rise")
    if not any(abs(value - 2 * AMPLITUDE) < 1e-9 for value in amplitudes):
        raise MismatchError(f"the amplitudes {text!r} must hold {2 * AMPLITUDE:g} Vpp")
    return amplitudes


def full_scale(amplitudes):
    return [k for k, value in enumerate(amplitudes) if abs(value - 2 * AMPLITUDE) < 1e-9][0]


def read_pool(path):
    try:
        with np.load(path) as pool:
            found = {name: pool[name] for name in ("amplitudes", "draws", "phasors", "nominal", "handover", "seed")}
    except (OSError, KeyError, ValueError) as error:
        raise MismatchError(f"{path}: {error}") from None
    count = found["draws"].shape[0]
    if (found["phasors"].shape != (found["amplitudes"].size, count, HARMONICS - 1) or found["handover"].shape != (2, 2)
            or found["nominal"].shape != (found["amplitudes"].size, HARMONICS - 1) or found["draws"].shape[1:] != (len(DRAWS),)):
        raise MismatchError(f"{path}: the tables do not agree in size")
    return found


# SAMPLES

def samples_command(args):
    start = time.monotonic()
    found = spreads_command(os.path.abspath(args.runs), os.path.abspath(args.mismatch), args.corner,
                            os.path.abspath(args.handover))
    print_spreads(found)
    amplitudes = amplitude_list(args.amplitudes)
    path, _ = parameters_of(os.path.abspath(args.runs), args.corner)
    handover = found["converter"]["handover"]
    nominal, draws, phasors = model_samples(path, found["spreads"], args.count, args.seed, args.jobs, args.out,
                                            amplitudes, handover)
    elapsed = time.monotonic() - start
    out = os.path.abspath(args.out)
    np.savez(os.path.join(out, "pool.npz"), amplitudes=np.array(amplitudes), draws=draws, phasors=phasors,
             nominal=nominal, handover=np.array(handover), seed=np.array(args.seed))
    full = full_scale(amplitudes)
    thd = bootstrap.thd_db(phasors[full])
    with open(os.path.join(out, "samples.csv"), "w") as handle:
        handle.write("sample," + ",".join(DRAWS) + ",thd_db,hd2_db,hd3_db\n")
        for k, (values, row) in enumerate(zip(draws, phasors[full])):
            figures = [thd[k]] + [20 * math.log10(abs(row[order - 2])) for order in (2, 3)]
            handle.write(f"{k + 1}," + ",".join(f"{value:.6e}" for value in values) + ","
                         + ",".join(f"{figure:.3f}" for figure in figures) + "\n")
    with open(os.path.join(out, "spreads.json"), "w") as handle:
        json.dump(dict(found["spreads"], converter_handover=np.asarray(handover).tolist()), handle, indent=1)
    print(f"nominal model at {amplitudes[full]:g} Vpp: THD {bootstrap.thd_db(nominal[full]):.2f} dB")
    print_summary(f"model alone at {amplitudes[full]:g} Vpp, {args.count} samples, seed {args.seed}", thd_summary(thd))
    runs = args.count * len(amplitudes)
    line = f"time: {elapsed:.0f} s for {runs} model runs ({elapsed / runs:.2f} s each, {args.jobs} jobs)"
    if args.transistor_sample_s:
        line += f", against {args.transistor_sample_s:.0f} s for one transistor sample"
    print(line)


# YIELD

def yield_command(args):
    start = time.monotonic()
    found = spreads_command(os.path.abspath(args.runs), os.path.abspath(args.mismatch), args.corner,
                            os.path.abspath(args.handover))
    pool = read_pool(os.path.abspath(args.pool))
    amplitudes = pool["amplitudes"].tolist()
    draws = pool["draws"]
    if not np.array_equal(draws, draw(found["spreads"], draws.shape[0], int(pool["seed"]))):
        raise MismatchError(f"{args.pool} was drawn from other spreads or another seed than these runs give")
    if not np.allclose(pool["handover"], found["converter"]["handover"], rtol=0, atol=1e-12):
        raise MismatchError(f"{args.pool} was run with another hand-over of the V-I conveyor")
    floor = transistor_phasors(os.path.abspath(args.floor), amplitudes, args.corner)
    # The transistors' nominal harmonics stand in for the model's, harmonic by harmonic, so that a
    # sample's second harmonic adds to the nominal one with its phase.
    shift = floor - pool["nominal"]
    full = full_scale(amplitudes)
    direct = np.array([bootstrap.thd_db(pool["phasors"][k] + shift[k]) for k in range(len(amplitudes))])
    direct_shares = np.mean(direct <= THD_LIMIT_DB, axis=1)
    count = draws.shape[0]

    for k, amplitude in enumerate(amplitudes):
        print(f"transistors' nominal THD at {amplitude:g} Vpp: {bootstrap.thd_db(floor[k]):.2f} dB "
              f"(HD2 {20 * math.log10(abs(floor[k][0])):.2f} dB, HD3 {20 * math.log10(abs(floor[k][1])):.2f} dB)")
    print_summary(f"model alone at {amplitudes[full]:g} Vpp", thd_summary(bootstrap.thd_db(pool["phasors"][full])))
    print_summary(f"model with the nominal harmonics at {amplitudes[full]:g} Vpp", thd_summary(direct[full]))

    # LINEAR MAP
    maps = []
    for k, amplitude in enumerate(amplitudes):
        intercept, gains, residual = bootstrap.fit_map(draws, pool["phasors"][k])
        maps.append((intercept, gains))
        mapped = bootstrap.thd_db(bootstrap.apply_map(intercept, gains, draws) + shift[k])
        difference = mapped - direct[k]
        flipped = int(np.count_nonzero((mapped <= THD_LIMIT_DB) != (direct[k] <= THD_LIMIT_DB)))
        print(f"linear map at {amplitude:g} Vpp: HD2 misfit {100 * residual[0]:.2f} % of its spread, THD against the model "
              f"{np.sqrt(np.mean(difference ** 2)):.3f} dB rms, {np.max(np.abs(difference)):.3f} dB worst, "
              f"{flipped} of {count} samples on the other side of {THD_LIMIT_DB:g} dB")

    def shares_of(values):
        return [np.mean(bootstrap.thd_db(bootstrap.apply_map(*maps[k], values) + shift[k]) <= THD_LIMIT_DB)
                for k in range(len(amplitudes))]

    # SHARES AND BOOTSTRAP
    shares = np.array(shares_of(draw(found["spreads"], args.point_draws, np.random.default_rng([args.seed, 0]))))
    block = found["block"]
    replicates = bootstrap.bootstrap(len(block["samples"]), lambda index: spreads_of(block, index), draw, shares_of,
                                     args.replicates, args.draws, args.seed)
    bands = [bootstrap.percentile_interval(replicates[:, k]) for k in range(len(amplitudes))]

    with open(os.path.join(os.path.abspath(args.out), "yield_curve.csv"), "w") as handle:
        handle.write("amplitude_vpp,share,low,high,model_share\n")
        for amplitude, share, (low, high), model_share in zip(amplitudes, shares, bands, direct_shares):
            handle.write(f"{amplitude:g},{share:.4f},{low:.4f},{high:.4f},{model_share:.4f}\n")

    low, high = bands[full]
    met = int(np.count_nonzero(direct[full] <= THD_LIMIT_DB))
    wilson = wilson_interval(met, count)
    print(f"yield at {amplitudes[full]:g} Vpp with the nominal harmonics: {100 * shares[full]:.1f} % of {args.point_draws} "
          f"draws through the map, 95 % bootstrap interval {100 * low:.1f} to {100 * high:.1f} % ({args.replicates} "
          f"resamples of the {len(block['samples'])} block samples, {args.draws} draws each, seed {args.seed}); "
          f"the model's own samples {met} of {count} ({100 * met / count:.1f} %, 95 % Wilson interval "
          f"{100 * wilson[0]:.1f} to {100 * wilson[1]:.1f} %)")
    for amplitude, share, (low, high), model_share in zip(amplitudes, shares, bands, direct_shares):
        print(f"share at or below {THD_LIMIT_DB:g} dB at {amplitude:g} Vpp: {100 * share:.1f} % (95 % bootstrap interval "
              f"{100 * low:.1f} to {100 * high:.1f} %), the model's own samples {100 * model_share:.1f} %")
    print(f"samples_per_amplitude = {count}")
    print(f"yield_share = {shares[full]:.4f}")
    print(f"yield_low = {bands[full][0]:.4f}")
    print(f"yield_high = {bands[full][1]:.4f}")
    if len(amplitudes) < 2:
        print("one amplitude, so no search for the largest")
    else:
        largest = bootstrap.largest_amplitude(amplitudes, shares, TARGET_SHARE)
        largest_band = bootstrap.percentile_interval(
            [bootstrap.largest_amplitude(amplitudes, row, TARGET_SHARE) for row in replicates])
        print(f"largest amplitude with {100 * TARGET_SHARE:g} % of samples at or below {THD_LIMIT_DB:g} dB: "
              f"{amplitude_text(largest, amplitudes)}, 95 % bootstrap interval "
              f"{amplitude_text(largest_band[0], amplitudes)} to {amplitude_text(largest_band[1], amplitudes)}")
        for name, value in (("amplitude_99_vpp", largest), ("amplitude_99_low_vpp", largest_band[0]),
                            ("amplitude_99_high_vpp", largest_band[1])):
            if math.isfinite(value):
                print(f"{name} = {value:.4f}")
    print(f"time: {time.monotonic() - start:.0f} s for the bootstrap")


def amplitude_text(value, amplitudes):
    if value == -math.inf:
        return f"below {amplitudes[0]:g} Vpp"
    if value == math.inf:
        return f"above {amplitudes[-1]:g} Vpp"
    return f"{value:.3f} Vpp"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch spreads, samples and THD statistics of the channel model.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, about in (("error-change", "post script of the follower bench: err_change_mv"),
                        ("converter-change", "post script of the converter bench: vi_err_change_mv")):
        change = commands.add_parser(name, help=about)
        change.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
        change.add_argument("--vdd", type=float,
                            default=float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None)
    samples = commands.add_parser("samples", help="harmonics of model samples drawn from the spreads, at each amplitude")
    estimate = commands.add_parser("yield", help="yield and the 99 % amplitude, with bootstrap intervals")
    for command in (samples, estimate):
        command.add_argument("--runs", required=True, help="spec folder of the model bench's run")
        command.add_argument("--mismatch", required=True, help="spec folder of benches/model/mismatch.toml's run")
        command.add_argument("--handover", required=True, help="spec folder of the hand-over deck's run on the schematic")
        command.add_argument("--corner", default="tt")
        command.add_argument("--out", required=True)
    samples.add_argument("--count", type=int, default=1000)
    samples.add_argument("--seed", type=int, default=1)
    samples.add_argument("--jobs", type=int, default=3)
    samples.add_argument("--amplitudes", default="1.0", help="peak-to-peak inputs, V, comma-separated")
    samples.add_argument("--transistor-sample-s", type=float, default=None,
                         help="time of one transistor thd sample, printed beside the model's")
    estimate.add_argument("--pool", required=True, help="pool.npz of the samples command")
    estimate.add_argument("--floor", required=True, help="spec folder of the thd bench's nominal runs at each amplitude")
    estimate.add_argument("--replicates", type=int, default=1000)
    estimate.add_argument("--draws", type=int, default=1000, help="model draws in each replicate")
    estimate.add_argument("--point-draws", type=int, default=100000, help="draws through the map for the shares")
    estimate.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        if args.command in ("error-change", "converter-change"):
            if not args.dir or args.vdd is None:
                raise MismatchError("no run folder or supply (SIGNOFF_DIR, SIGNOFF_VDD)")
            if args.command == "error-change":
                level, error = follower_error(args.dir)
                print(f"err_change_mv = {error_change(level, error, args.vdd / 2) * 1e3:.4f}")
            else:
                level, error = converter_error(args.dir)
                print(f"vi_err_change_mv = {error_change(level, error, args.vdd / 2, SWING_V) * 1e3:.4f}")
        elif args.command == "samples":
            samples_command(args)
        else:
            yield_command(args)
    except (MismatchError, BootstrapError, MeasureError, ModelError, OSError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

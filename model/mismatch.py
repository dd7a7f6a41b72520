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
import measure  # noqa: E402
import run  # noqa: E402
from measure import MeasureError  # noqa: E402
from run import ModelError  # noqa: E402

# BLOCK FIGURES
COPY_ROWS = ["zp_p", "zp_n", "zn_p", "zn_n", "ix_peak"]  # copy errors in %, X current of the upper step in uA
SWING_V = 0.5                                             # swing of nb about vcm at 1 V peak-to-peak
CHANGE_V = 0.45                                           # the copy bench's step of Y
SHARE_LOW, SHARE_HIGH = 0.02, 0.98                        # NMOS tail share fitted to the logistic

# DRAWS
# In the order of the bench's plusargs, with the spread that each pair or single draw comes from
DRAWS = ["first_zp_p", "first_zp_n", "second_zn_p", "second_zn_n", "driver_step"]
GROUPS = [("zp", ["first_zp_p", "first_zp_n"]), ("zn", ["second_zn_p", "second_zn_n"]), ("driver_step", ["driver_step"])]

# THD RUN
# As benches/thd.spice runs the transistors
THD_STOP = 3e-3
THD_PERIODS = 2
THD_EVERY = 5
TONE_HZ = 1e3
AMPLITUDE = 0.5
THD_LIMIT_DB = -50.0
Z_95 = 1.959963984540054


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
    return 1.0 / (1.0 + np.exp(-(np.asarray(level, dtype=float) - centre) / width))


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


# DRAWS

def draw(spreads, count, seed):
    """count rows of the model's draws (DRAWS), normal about zero.

    Each Z output's two halves are drawn together from their covariance, and the driver's step
    from its sigma.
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

def thd_of_record(path):
    """THD of the model's vout record over its last periods, as measure.py reads the thd run."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MismatchError(f"{path}: {error}") from None
    if rows.shape[1] != 2 or rows.shape[0] < 16:
        raise MismatchError(f"{path}: expected rows of time and vout")
    try:
        amplitudes = measure.harmonic_amplitudes(rows[:, 0], rows[:, 1], TONE_HZ, periods=THD_PERIODS)
        return float(measure.thd_db(amplitudes)), amplitudes
    except MeasureError as error:
        raise MismatchError(f"{path}: {error}") from None


def plusargs(values):
    if len(values) != len(DRAWS) or not all(math.isfinite(value) for value in values):
        raise MismatchError(f"a sample needs {len(DRAWS)} finite draws")
    return [f"+{name}={float(value)!r}" for name, value in zip(DRAWS, values)]


def model_thd(image, folder, values):
    """THD, HD2 and HD3 of one model sample with the given draws, dB."""
    os.makedirs(folder, exist_ok=True)
    record = os.path.join(folder, "vout.txt")
    run.simulate(image, folder, ["+mode=thd", f"+out={record}", f"+amplitude={AMPLITUDE!r}", f"+tone={TONE_HZ!r}",
                                 f"+stop={THD_STOP!r}", f"+window={THD_PERIODS / TONE_HZ!r}", f"+every={THD_EVERY}"]
                 + plusargs(values), "thd.log")
    thd, amplitudes = thd_of_record(record)
    shutil.rmtree(folder)
    return (thd, *(float(20 * np.log10(amplitudes[order - 1] / amplitudes[0])) for order in (2, 3)))


def model_samples(parameters, spreads, count, seed, jobs, out):
    """Rows of THD, HD2 and HD3 of count model samples drawn with seed, and the nominal model's."""
    out = os.path.abspath(out)
    os.makedirs(out, exist_ok=True)
    shutil.copy(parameters, os.path.join(out, "parameters.svh"))
    image = run.build(out)
    draws = draw(spreads, count, seed)
    nominal = model_thd(image, os.path.join(out, "nominal"), np.zeros(len(DRAWS)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        thds = list(pool.map(lambda k: model_thd(image, os.path.join(out, f"sample_{k + 1}"), draws[k]), range(count)))
    return nominal, draws, np.array(thds)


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


def spreads_command(runs, mismatch, corner):
    """Spreads of the draws from the model bench's run and the mismatch runs at the corner."""
    _, parameters = parameters_of(runs, corner)
    for name in ("CONVEYOR_IQ", "FOLLOWER_HANDOVER", "FOLLOWER_HANDOVER_WIDTH", "VDD"):
        if name not in parameters:
            raise MismatchError(f"the model parameters lack {name}")
    copy = read_samples(os.path.join(mismatch, "values.csv"), COPY_ROWS)
    spreads, copy_detail = copy_spreads(copy, parameters["CONVEYOR_IQ"])
    folders, nominal = sample_folders(os.path.join(mismatch, "follower"), corner)
    spreads["driver_step"], follower_detail = follower_spread(
        folders, nominal, parameters["FOLLOWER_HANDOVER"], parameters["FOLLOWER_HANDOVER_WIDTH"], parameters["VDD"] / 2)
    return spreads, copy_detail, follower_detail, parameters


def print_spreads(spreads, copy_detail, follower_detail, parameters):
    print(f"iq_ua = {parameters['CONVEYOR_IQ'] * 1e6:.4f}")
    for output in ("zp", "zn"):
        covariance = np.asarray(spreads[output])
        sigma_p, sigma_n = np.sqrt(np.diag(covariance))
        even = math.sqrt(covariance[0, 0] + covariance[1, 1] - 2 * covariance[0, 1])
        print(f"{output}_p_sigma_pct = {100 * sigma_p:.4f}")
        print(f"{output}_n_sigma_pct = {100 * sigma_n:.4f}")
        print(f"{output}_halves_correlation = {covariance[0, 1] / (sigma_p * sigma_n):.3f}")
        print(f"{output}_even_sigma_pct = {100 * even:.4f}")
        print(f"{output}_p_mean_pct = {100 * copy_detail['means'][f'{output}_p']:.4f}")
        print(f"{output}_n_mean_pct = {100 * copy_detail['means'][f'{output}_n']:.4f}")
    print(f"driver_step_sigma_mv = {spreads['driver_step'] * 1e3:.4f}")
    print(f"driver_step_worst_residual_mv = {max(follower_detail['residuals'].values()) * 1e3:.4f}")
    print(f"handover_v = {parameters['FOLLOWER_HANDOVER']:.4f}")
    print(f"handover_width_v = {parameters['FOLLOWER_HANDOVER_WIDTH']:.4f}")


def print_summary(label, summary):
    low, high = summary["interval"]
    print(f"{label}: {summary['met']} of {summary['count']} at or below {THD_LIMIT_DB:g} dB "
          f"({100 * summary['met'] / summary['count']:.1f} %, 95 % Wilson interval {100 * low:.1f} to {100 * high:.1f} %)")
    print(f"{label}: median {summary['median']:.2f} dB, upper quartile {summary['upper_quartile']:.2f} dB, "
          f"worst {summary['worst']:.2f} dB, best {summary['best']:.2f} dB")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch spreads, samples and THD statistics of the channel model.")
    commands = parser.add_subparsers(dest="command", required=True)
    change = commands.add_parser("error-change", help="post script of the follower bench: err_change_mv")
    change.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    change.add_argument("--vdd", type=float, default=float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None)
    samples = commands.add_parser("samples", help="THD of model samples drawn from the spreads")
    samples.add_argument("--runs", required=True, help="spec folder of the model bench's run")
    samples.add_argument("--mismatch", required=True, help="spec folder of benches/model/mismatch.toml's run")
    samples.add_argument("--corner", default="tt")
    samples.add_argument("--count", type=int, default=1000)
    samples.add_argument("--seed", type=int, default=1)
    samples.add_argument("--jobs", type=int, default=3)
    samples.add_argument("--out", required=True)
    samples.add_argument("--transistor-sample-s", type=float, default=None,
                         help="time of one transistor thd sample, printed beside the model's")
    args = parser.parse_args(argv)
    try:
        if args.command == "error-change":
            if not args.dir or args.vdd is None:
                raise MismatchError("no run folder or supply (SIGNOFF_DIR, SIGNOFF_VDD)")
            level, error = follower_error(args.dir)
            print(f"err_change_mv = {error_change(level, error, args.vdd / 2) * 1e3:.4f}")
            return 0
        start = time.monotonic()
        spreads, copy_detail, follower_detail, parameters = spreads_command(
            os.path.abspath(args.runs), os.path.abspath(args.mismatch), args.corner)
        print_spreads(spreads, copy_detail, follower_detail, parameters)
        path, _ = parameters_of(os.path.abspath(args.runs), args.corner)
        nominal, draws, thds = model_samples(path, spreads, args.count, args.seed, args.jobs, args.out)
        elapsed = time.monotonic() - start
        with open(os.path.join(os.path.abspath(args.out), "samples.csv"), "w") as handle:
            handle.write("sample," + ",".join(DRAWS) + ",thd_db,hd2_db,hd3_db\n")
            for k, (values, figures) in enumerate(zip(draws, thds)):
                handle.write(f"{k + 1}," + ",".join(f"{value:.6e}" for value in values) + ","
                             + ",".join(f"{figure:.3f}" for figure in figures) + "\n")
        with open(os.path.join(os.path.abspath(args.out), "spreads.json"), "w") as handle:
            json.dump(spreads, handle, indent=1)
        print(f"nominal model: THD {nominal[0]:.2f} dB")
        print_summary(f"model, {args.count} samples, seed {args.seed}", thd_summary(thds[:, 0]))
        line = f"time: {elapsed:.0f} s for {args.count} model samples ({elapsed / args.count:.2f} s each, {args.jobs} jobs)"
        if args.transistor_sample_s:
            line += f", against {args.transistor_sample_s:.0f} s for one transistor sample"
        print(line)
    except (MismatchError, MeasureError, ModelError, OSError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3

import argparse
import concurrent.futures
import math
import os
import shutil
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run  # noqa: E402
import spectrum  # noqa: E402
from run import ModelError  # noqa: E402
from spectrum import SpectrumError  # noqa: E402

STEP = 2.5e-7                 # 200 steps in each 50 us sampling period
SAMPLE_RATE = 20e3
TONE_HZ = 1e3
SAMPLES = 10000               # 0.5 s of held samples
SETTLE_STEPS = 8000           # 2 ms
SEED = 1
NOISE_TOP_HZ = 200e3
FULL_SCALE_VPP = 1.0
SWEEP_DB = np.arange(-80.0, 0.1, 10.0)


# NOISE

def extended_density(frequency, density, top=NOISE_TOP_HZ):
    """The noise bench's density, carried above its last point by a second-order roll-off.

    The bench stops just above 5 kHz. Above it, the noise of the conveyors and resistors falls
    with the filter, and the follower's own floor is well below it there.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    above = np.logspace(math.log10(frequency[-1]), math.log10(top), 60)[1:]
    return (np.concatenate((frequency, above)),
            np.concatenate((density, density[-1] * (frequency[-1] / above) ** 2)))


def write_noise(path, frequency, density, count, seed):
    values = spectrum.shaped_noise(frequency, density, STEP, count, seed)
    np.savetxt(path, values, fmt="%.6e")
    return float(np.sqrt(np.mean(values ** 2)))


# RECORDS

def prepare(runs, out):
    """Model image and noise density from a model and a noise run at one corner."""
    runs, out = os.path.abspath(runs), os.path.abspath(out)
    parameters = os.path.join(runs, "model", "tt", "model", "parameters.svh")
    if not os.path.isfile(parameters):
        raise ModelError(f"no model parameters at {parameters}")
    os.makedirs(out, exist_ok=True)
    shutil.copy(parameters, os.path.join(out, "parameters.svh"))
    image = run.build(out, step=STEP)
    frequency, density = spectrum.read_density(os.path.join(runs, "noise", "tt"))
    return image, extended_density(frequency, density)


def record(image, folder, amplitude, noise, seed=SEED):
    """Held samples of one long record, with the output noise injected from a seeded sequence."""
    os.makedirs(folder, exist_ok=True)
    count = SETTLE_STEPS + SAMPLES * int(round(1 / (SAMPLE_RATE * STEP)))
    noise_file = os.path.join(folder, "noise.txt")
    rms = write_noise(noise_file, *noise, count, seed)
    held = os.path.join(folder, "held.txt")
    run.simulate(image, folder, ["+mode=record", f"+out={held}", f"+amplitude={float(amplitude)!r}", f"+tone={TONE_HZ!r}",
                                 f"+settle={SETTLE_STEPS}", f"+samples={SAMPLES}", f"+noise={noise_file}"], "record.log")
    samples = np.loadtxt(held, ndmin=1)
    if samples.size != SAMPLES or not np.all(np.isfinite(samples)):
        raise ModelError(f"{held} holds {samples.size} samples, not {SAMPLES}")
    os.remove(noise_file)
    return samples, rms


def amplitude_peak(level_db):
    return FULL_SCALE_VPP / 2 * 10 ** (level_db / 20)


def spectrum_target(runs, out):
    out = os.path.abspath(out)
    image, noise = prepare(runs, out)
    samples, rms = record(image, os.path.join(out, "spectrum"), amplitude_peak(0.0), noise)
    figures = spectrum.spectrum_figures(samples, SAMPLE_RATE, TONE_HZ)
    spectrum.write_spectrum_csv(os.path.join(out, "spectrum.csv"), figures.frequency, figures.level_dbfs)
    return [("noise_injected_uv", rms * 1e6), ("thd_db", figures.thd_db), ("sfdr_db", figures.sfdr_db),
            ("snr_db", figures.snr_db), ("sndr_db", figures.sndr_db)]


def dynamic_range_target(runs, out, jobs):
    out = os.path.abspath(out)
    image, noise = prepare(runs, out)

    def one(level_db):
        folder = os.path.join(out, f"sweep_{int(round(-level_db))}")
        samples, _ = record(image, folder, amplitude_peak(level_db), noise)
        return spectrum.spectrum_figures(samples, SAMPLE_RATE, TONE_HZ).sndr_db

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        sndr = list(pool.map(one, SWEEP_DB))
    spectrum.write_sweep_csv(os.path.join(out, "sweep.csv"), SWEEP_DB, sndr)
    result = spectrum.dynamic_range(SWEEP_DB, sndr)
    lines = [(f"sndr_at_{int(round(-level))}_db_down", value) for level, value in zip(SWEEP_DB, sndr)]
    return lines + [("dynamic_range_db", result.dynamic_range_db), ("peak_sndr_db", result.peak_sndr_db),
                    ("peak_amplitude_db", result.peak_amplitude_db)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the channel model at typical.")
    parser.add_argument("target", choices=["spectrum", "dynamic-range"])
    parser.add_argument("--runs", required=True, help="spec folder of a model and noise run at tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        if args.target == "spectrum":
            lines = spectrum_target(args.runs, args.out)
        else:
            lines = dynamic_range_target(args.runs, args.out, args.jobs)
    except (ModelError, SpectrumError, OSError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

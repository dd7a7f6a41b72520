import math
import os
from dataclasses import dataclass

import numpy as np

FULL_SCALE_VPP = 1.0
WINDOW = (0.35875, 0.48829, 0.14128, 0.01168)  # 4-term Blackman-Harris
LOBE = 4  # main-lobe half-width of the window in bins
MIN_SAMPLES = 256
MIN_SWEEP_POINTS = 4
MIN_FIT_SNDR_DB = 3.0
FIT_TOLERANCE_DB = 1.0


class SpectrumError(Exception):
    pass


@dataclass
class Figures:
    thd_db: float
    sfdr_db: float
    snr_db: float
    sndr_db: float
    amplitude: float  # fundamental, V peak
    frequency: np.ndarray
    level_dbfs: np.ndarray


@dataclass
class DynamicRange:
    dynamic_range_db: float
    zero_sndr_db: float  # input level where the fit crosses 0 dB SNDR
    peak_sndr_db: float
    peak_amplitude_db: float
    fit_points: int


# INPUT CHECKS

def vector(values, name, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError(f"{name} is not a list of numbers") from None
    if array.ndim != 1:
        raise SpectrumError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise SpectrumError(f"{name} holds {array.size} values, fewer than {minimum}")
    if not np.all(np.isfinite(array)):
        raise SpectrumError(f"{name} holds a value that is not finite")
    return array


def positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SpectrumError(f"{name} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise SpectrumError(f"{name} must be positive and finite, not {value!r}")
    return number


def density_table(frequency, density):
    frequency = vector(frequency, "frequency")
    density = vector(density, "density")
    if frequency.size != density.size:
        raise SpectrumError("frequency and density differ in length")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SpectrumError("frequency must be positive and strictly rising")
    if np.any(density <= 0):
        raise SpectrumError("density must be positive")
    return frequency, density


# NOISE

def read_density(folder):
    """(frequency, density) from the density.txt of a noise run, in Hz and V/sqrt(Hz)."""
    path = os.path.join(folder, "density.txt")
    if not os.path.isfile(path):
        raise SpectrumError(f"missing table {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["frequency", "density"]:
        raise SpectrumError(f"{path} does not begin with the header 'frequency density'")
    rows = lines[1:]
    if any(len(row) != 2 for row in rows):
        raise SpectrumError(f"{path}: a row does not hold two values")
    try:
        values = np.array([[float(word) for word in row] for row in rows]).reshape(-1, 2)
    except ValueError as error:
        raise SpectrumError(f"{path}: unparsed number ({error})") from None
    try:
        return density_table(values[:, 0], values[:, 1])
    except SpectrumError as error:
        raise SpectrumError(f"{path}: {error}") from None


def density_at(frequency, density, at):
    """Density interpolated log-log inside the table, held below it and zero above it."""
    at = np.asarray(at, dtype=float)
    result = np.zeros_like(at)
    below = at < frequency[0]
    inside = (at >= frequency[0]) & (at <= frequency[-1])
    result[below] = density[0]
    result[inside] = np.exp(np.interp(np.log(at[inside]), np.log(frequency), np.log(density)))
    return result


def shaped_noise(frequency, density, step, count, seed):
    """A seeded Gaussian sequence whose one-sided density follows a table in V/sqrt(Hz).

    The table must already reach as high as the caller needs, because the density is zero above
    its top. The sequence has zero mean.
    """
    frequency, density = density_table(frequency, density)
    step = positive(step, "step")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
        raise SpectrumError(f"count must be an integer of at least 2, not {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise SpectrumError(f"seed must be an integer, not {seed!r}")

    count = int(count)
    generator = np.random.Generator(np.random.PCG64(int(seed)))
    bins = np.fft.rfftfreq(count, step)
    resolution = 1.0 / (count * step)
    power = density_at(frequency, density, bins) ** 2 * resolution
    power[0] = 0.0

    # Each inner bin carries its power in two Gaussian parts, and a Nyquist bin is real and
    # covers half a bin.
    sigma = count * np.sqrt(power / 4)
    spectrum = sigma * (generator.standard_normal(bins.size) + 1j * generator.standard_normal(bins.size))
    if count % 2 == 0:
        spectrum[-1] = count * math.sqrt(power[-1] / 2) * generator.standard_normal()
    return np.fft.irfft(spectrum, count)


# SPECTRUM

def alias(frequency, sample_rate):
    folded = math.fmod(frequency, sample_rate)
    return min(folded, sample_rate - folded)


def lobe(centre, size):
    return np.arange(max(centre - LOBE, 0), min(centre + LOBE, size - 1) + 1)


def spectrum_figures(samples, sample_rate, tone_hz, harmonics=9, full_scale_vpp=FULL_SCALE_VPP):
    """THD, SFDR, SNR and SNDR of a sampled tone from a Blackman-Harris windowed FFT.

    The tone and every harmonic up to the given order (aliased into the first Nyquist zone) take
    the bins of the window's main lobe. The level of every bin is returned in dB of a full-scale
    sine, scaled so that a tone on a bin centre reads its own amplitude.
    """
    samples = vector(samples, "samples", MIN_SAMPLES)
    sample_rate = positive(sample_rate, "sample rate")
    tone_hz = positive(tone_hz, "tone frequency")
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 2:
        raise SpectrumError(f"harmonics must be an integer of at least 2, not {harmonics!r}")
    if tone_hz >= sample_rate / 2:
        raise SpectrumError(f"tone at {tone_hz} Hz is not below half the sample rate")

    count = samples.size
    resolution = sample_rate / count
    size = count // 2 + 1
    tone_bin = int(round(tone_hz / resolution))
    if tone_bin <= 2 * LOBE or tone_bin + LOBE >= size - 1:
        raise SpectrumError(f"{count} samples are too few to part the tone from DC and Nyquist")

    phase = 2 * np.pi * np.arange(count) / count
    window = sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(WINDOW))
    transform = np.fft.rfft(samples * window)
    power = 2 * np.abs(transform) ** 2 / (count * np.sum(window ** 2))
    power[0] /= 2
    if count % 2 == 0:
        power[-1] /= 2

    claimed = np.zeros(size, dtype=bool)
    claimed[:LOBE + 1] = True
    fundamental_bins = lobe(tone_bin, size)
    claimed[fundamental_bins] = True
    fundamental = float(np.sum(power[fundamental_bins]))
    if fundamental <= 0:
        raise SpectrumError("the record holds no tone")

    # A harmonic that folds onto DC, the tone or an earlier harmonic keeps only its free bins.
    harmonic_powers = []
    for order in range(2, int(harmonics) + 1):
        bins = lobe(int(round(alias(order * tone_hz, sample_rate) / resolution)), size)
        bins = bins[~claimed[bins]]
        claimed[bins] = True
        harmonic_powers.append(float(np.sum(power[bins])))
    distortion = sum(harmonic_powers)

    # Noise in the claimed bins is filled in at the mean of the free bins, so that SNR
    # covers the whole band.
    free = ~claimed
    free[0] = False
    if not np.any(free):
        raise SpectrumError("no bins are left for noise")
    band_bins = size - 1
    noise = float(np.mean(power[free])) * band_bins

    # Spur outside the harmonics
    others = np.where(claimed, 0.0, power)
    spur_bins = lobe(int(np.argmax(others)), size)
    spur_bins = spur_bins[~claimed[spur_bins]]
    spur = max(harmonic_powers + [float(np.sum(power[spur_bins]))])

    def ratio_db(numerator, denominator):
        return 10 * math.log10(numerator / denominator) if denominator > 0 else math.inf

    amplitude = math.sqrt(2 * fundamental)
    peak = np.abs(transform) * 2 / np.sum(window)
    level = 20 * np.log10(np.maximum(peak, 1e-30) / (full_scale_vpp / 2))
    return Figures(
        thd_db=-ratio_db(fundamental, distortion),
        sfdr_db=ratio_db(fundamental, spur),
        snr_db=ratio_db(fundamental, noise),
        sndr_db=ratio_db(fundamental, noise + distortion),
        amplitude=amplitude,
        frequency=np.arange(size) * resolution,
        level_dbfs=level,
    )


# DYNAMIC RANGE

def dynamic_range(amplitude_db, sndr_db):
    """Dynamic range from an SNDR sweep against input level in dB of full scale.

    A line of slope 1 is fitted to the noise-limited points, which are the lowest points of at
    least 3 dB SNDR whose SNDR stays within 1 dB of that line. The level where it crosses 0 dB
    SNDR is taken against full scale (0 dB).
    """
    amplitude_db = vector(amplitude_db, "amplitude", MIN_SWEEP_POINTS)
    sndr_db = vector(sndr_db, "SNDR", MIN_SWEEP_POINTS)
    if amplitude_db.size != sndr_db.size:
        raise SpectrumError("amplitude and SNDR differ in length")
    if np.any(np.diff(amplitude_db) <= 0):
        raise SpectrumError("amplitude must rise strictly")

    peak = int(np.argmax(sndr_db))
    offset = sndr_db - amplitude_db
    candidates = [k for k in range(peak + 1) if sndr_db[k] >= MIN_FIT_SNDR_DB]
    kept = []
    for k in candidates:
        if kept and (k != kept[-1] + 1 or abs(offset[k] - offset[kept[0]]) > FIT_TOLERANCE_DB):
            break
        kept.append(k)
    if len(kept) < 2:
        raise SpectrumError("fewer than two noise-limited points to fit")

    intercept = float(np.mean(offset[kept]))
    return DynamicRange(
        dynamic_range_db=intercept,
        zero_sndr_db=-intercept,
        peak_sndr_db=float(sndr_db[peak]),
        peak_amplitude_db=float(amplitude_db[peak]),
        fit_points=len(kept),
    )


# FILES

def write_columns(path, header, first, second):
    first = vector(first, header[0])
    second = vector(second, header[1])
    if first.size != second.size:
        raise SpectrumError(f"{header[0]} and {header[1]} differ in length")
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for a, b in zip(first, second):
            handle.write(f"{a:.9g},{b:.6f}\n")


def write_spectrum_csv(path, frequency, level_dbfs):
    write_columns(path, ("frequency_hz", "level_dbfs"), frequency, level_dbfs)


def write_sweep_csv(path, amplitude_db, sndr_db):
    """Write an SNDR sweep, with the input amplitude in dB of 1 Vpp."""
    write_columns(path, ("amplitude_db", "sndr_db"), amplitude_db, sndr_db)

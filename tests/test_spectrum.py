import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import spectrum  # noqa: E402
from spectrum import SpectrumError  # noqa: E402

RATE = 20e3
COUNT = 10000


def tone(amplitude=0.5, frequency=1e3, count=COUNT, rate=RATE, parts=()):
    time = np.arange(count) / rate
    signal = amplitude * np.sin(2 * np.pi * frequency * time)
    for order, level_dbc in parts:
        signal += amplitude * 10 ** (level_dbc / 20) * np.cos(2 * np.pi * order * frequency * time + 0.3)
    return signal


def white(rms, count=COUNT, seed=5):
    return rms * np.random.Generator(np.random.PCG64(seed)).standard_normal(count)


# KNOWN ANSWERS

@pytest.mark.parametrize("frequency", [1e3, 1003.7])
@pytest.mark.parametrize("level_dbc", [-60.0, -40.0])
def test_thd_of_one_harmonic(frequency, level_dbc):
    figures = spectrum.spectrum_figures(tone(frequency=frequency, parts=[(3, level_dbc)]), RATE, frequency)
    assert figures.thd_db == pytest.approx(level_dbc, abs=0.2)


def test_thd_sums_harmonics_in_power():
    figures = spectrum.spectrum_figures(tone(parts=[(2, -50.0), (5, -50.0)]), RATE, 1e3)
    assert figures.thd_db == pytest.approx(-50 + 10 * math.log10(2), abs=0.2)


def test_harmonic_above_nyquist_is_folded_back():
    # The 9th harmonic of 1.5 kHz at 20 kS/s lands on 6.5 kHz, between the 4th and the 5th.
    time = np.arange(COUNT) / RATE
    signal = tone(frequency=1.5e3) + 0.5e-3 * np.sin(2 * np.pi * 6.5e3 * time)
    assert spectrum.spectrum_figures(signal, RATE, 1.5e3, harmonics=9).thd_db == pytest.approx(-60, abs=0.2)
    assert spectrum.spectrum_figures(signal, RATE, 1.5e3, harmonics=8).thd_db < -150


@pytest.mark.parametrize("amplitude", [0.5, 0.25])
def test_amplitude_and_level_of_the_tone(amplitude):
    figures = spectrum.spectrum_figures(tone(amplitude=amplitude, frequency=1003.7), RATE, 1003.7)
    assert figures.amplitude == pytest.approx(amplitude, rel=2e-3)
    coherent = spectrum.spectrum_figures(tone(amplitude=amplitude), RATE, 1e3)
    at_tone = int(np.argmin(np.abs(coherent.frequency - 1e3)))
    assert coherent.level_dbfs[at_tone] == pytest.approx(20 * math.log10(amplitude / 0.5), abs=0.01)
    assert coherent.frequency[1] == pytest.approx(RATE / COUNT)


def test_snr_of_white_noise():
    figures = spectrum.spectrum_figures(tone() + white(1e-3), RATE, 1e3)
    expected = 10 * math.log10(0.5 ** 2 / 2 / 1e-3 ** 2)
    assert figures.snr_db == pytest.approx(expected, abs=0.5)
    assert figures.sndr_db == pytest.approx(expected, abs=0.5)


def test_sndr_adds_noise_and_distortion():
    figures = spectrum.spectrum_figures(tone(parts=[(2, -40.0)]) + white(1e-3), RATE, 1e3)
    snr = 10 * math.log10(0.5 ** 2 / 2 / 1e-3 ** 2)
    assert figures.snr_db == pytest.approx(snr, abs=0.5)
    assert figures.sndr_db == pytest.approx(-10 * math.log10(10 ** (-snr / 10) + 1e-4), abs=0.3)


def test_dc_is_left_out():
    figures = spectrum.spectrum_figures(tone(parts=[(3, -60.0)]) + 0.3, RATE, 1e3)
    assert figures.thd_db == pytest.approx(-60, abs=0.2)
    assert figures.snr_db > 120


# WORST SPUR

@pytest.mark.parametrize("second, third", [(-50.0, -70.0), (-70.0, -50.0)])
def test_sfdr_takes_the_larger_harmonic_in_either_order(second, third):
    figures = spectrum.spectrum_figures(tone(parts=[(2, second), (3, third)]), RATE, 1e3)
    assert figures.sfdr_db == pytest.approx(50, abs=0.2)


def test_sfdr_sees_a_spur_between_harmonics():
    time = np.arange(COUNT) / RATE
    spur = 0.5 * 10 ** (-45 / 20) * np.sin(2 * np.pi * 3330 * time)
    figures = spectrum.spectrum_figures(tone(parts=[(2, -60.0)]) + spur, RATE, 1e3)
    assert figures.sfdr_db == pytest.approx(45, abs=0.2)
    assert figures.thd_db == pytest.approx(-60, abs=0.2)
    assert figures.snr_db == pytest.approx(45, abs=0.3)


# SHAPED NOISE

def power_law_power(low, high, density_low, slope):
    """Integral of (density_low (f / low)^slope)^2 from low to high."""
    exponent = 2 * slope + 1
    return density_low ** 2 * low * ((high / low) ** exponent - 1) / exponent


def test_flat_density_integrates_back():
    sequence = spectrum.shaped_noise([10.0, 5e3], [1e-6, 1e-6], 1e-5, 2 ** 18, seed=1)
    assert np.std(sequence) == pytest.approx(1e-6 * math.sqrt(5e3), rel=0.05)
    assert abs(np.mean(sequence)) < 1e-12


@pytest.mark.parametrize("slope", [-1.0, 0.5])
def test_sloped_density_integrates_back(slope):
    frequency = np.logspace(1, math.log10(5e3), 40)
    density = 2e-6 * (frequency / 10) ** slope
    expected = 2e-6 ** 2 * 10 + power_law_power(10, 5e3, 2e-6, slope)
    sequence = spectrum.shaped_noise(frequency, density, 1e-4, 2 ** 20, seed=2)
    assert np.mean(sequence ** 2) == pytest.approx(expected, rel=0.1)
    assert np.std(sequence) == pytest.approx(math.sqrt(expected), rel=0.05)


def test_density_is_held_below_the_table_and_zero_above():
    step, count = 1e-5, 2 ** 18
    sequence = spectrum.shaped_noise([1e3, 2e3], [1e-6, 1e-6], step, count, seed=3)
    assert np.std(sequence) == pytest.approx(1e-6 * math.sqrt(2e3), rel=0.05)
    bins = np.fft.rfftfreq(count, step)
    transform = np.abs(np.fft.rfft(sequence))
    assert np.max(transform[bins > 2e3]) < 1e-9 * np.max(transform)
    low = np.mean(transform[(bins > 100) & (bins < 900)] ** 2)
    high = np.mean(transform[(bins > 1100) & (bins < 1900)] ** 2)
    assert low == pytest.approx(high, rel=0.1)


def test_shaped_noise_follows_the_table_between_points():
    step, count = 1e-5, 2 ** 18
    sequence = spectrum.shaped_noise([10.0, 1e3, 5e3], [4e-6, 4e-6, 1e-6], step, count, seed=4)
    bins = np.fft.rfftfreq(count, step)
    power = np.abs(np.fft.rfft(sequence)) ** 2
    near_1k = np.mean(power[(bins > 950) & (bins < 1050)])
    near_4k = np.mean(power[(bins > 3900) & (bins < 4100)])
    expected = (4 * (4e3 / 1e3) ** (math.log(1 / 4) / math.log(5))) ** 2
    assert near_1k / near_4k == pytest.approx(16 / expected, rel=0.15)


def test_same_seed_same_sequence():
    first = spectrum.shaped_noise([10.0, 5e3], [1e-6, 1e-6], 1e-5, 4096, seed=7)
    again = spectrum.shaped_noise([10.0, 5e3], [1e-6, 1e-6], 1e-5, 4096, seed=7)
    other = spectrum.shaped_noise([10.0, 5e3], [1e-6, 1e-6], 1e-5, 4096, seed=8)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


@pytest.mark.parametrize("arguments", [
    ([10.0, 5e3], [1e-6], 1e-5, 4096, 1),
    ([5e3, 10.0], [1e-6, 1e-6], 1e-5, 4096, 1),
    ([10.0, 5e3], [1e-6, 0.0], 1e-5, 4096, 1),
    ([10.0, 5e3], [1e-6, float("nan")], 1e-5, 4096, 1),
    ([10.0, "x"], [1e-6, 1e-6], 1e-5, 4096, 1),
    ([10.0, 5e3], [1e-6, 1e-6], 0.0, 4096, 1),
    ([10.0, 5e3], [1e-6, 1e-6], 1e-5, 4096.5, 1),
    ([10.0, 5e3], [1e-6, 1e-6], 1e-5, 4096, None),
])
def test_shaped_noise_rejects_bad_input(arguments):
    with pytest.raises(SpectrumError):
        spectrum.shaped_noise(*arguments)


# SPECTRUM INPUT

@pytest.mark.parametrize("samples, tone_hz", [
    (tone(count=100), 1e3),
    (tone(), 10e3),
    (tone(), 12e3),
    (tone(), 0.0),
    (tone(), -1e3),
    (tone(), 4.0),
    (np.append(tone(), np.nan), 1e3),
    (np.vstack([tone(), tone()]), 1e3),
    (["a"] * 1000, 1e3),
])
def test_spectrum_rejects_bad_input(samples, tone_hz):
    with pytest.raises(SpectrumError):
        spectrum.spectrum_figures(samples, RATE, tone_hz)


def test_spectrum_rejects_a_silent_record():
    with pytest.raises(SpectrumError):
        spectrum.spectrum_figures(np.zeros(COUNT), RATE, 1e3)


# DYNAMIC RANGE

def sweep(dynamic_range_db, distortion_dbc_at_full_scale):
    """SNDR of a channel with fixed noise and second-order distortion, 5 dB steps from -80 dB."""
    amplitude = np.arange(-80.0, 0.1, 5.0)
    noise = 10 ** (-(amplitude + dynamic_range_db) / 10)
    distortion = 10 ** ((distortion_dbc_at_full_scale + amplitude) / 10)
    return amplitude, -10 * np.log10(noise + distortion)


def test_dynamic_range_of_a_noise_limited_sweep():
    amplitude, sndr = sweep(76.0, -200.0)
    result = spectrum.dynamic_range(amplitude, sndr)
    assert result.dynamic_range_db == pytest.approx(76.0, abs=0.05)
    assert result.zero_sndr_db == pytest.approx(-76.0, abs=0.05)
    assert result.peak_amplitude_db == 0.0
    assert result.peak_sndr_db == pytest.approx(76.0, abs=0.05)


def test_dynamic_range_ignores_the_distorted_top():
    amplitude, sndr = sweep(76.0, -60.0)
    result = spectrum.dynamic_range(amplitude, sndr)
    assert result.dynamic_range_db == pytest.approx(76.0, abs=0.3)
    assert result.peak_amplitude_db == -10.0
    assert result.peak_sndr_db == pytest.approx(float(np.max(sndr)))
    assert result.fit_points < amplitude.size - 2


def test_dynamic_range_leaves_out_points_near_0_db():
    amplitude, sndr = sweep(66.0, -200.0)
    sndr[0] = 2.0  # a tone buried in noise reads high
    assert spectrum.dynamic_range(amplitude, sndr).dynamic_range_db == pytest.approx(66.0, abs=0.05)


@pytest.mark.parametrize("sndr, peak_db", [
    ([10.0, 20.0, 30.0, 40.0, 50.0, 38.0, 25.0, 12.0], -30.0),
    ([10.0, 20.0, 30.0, 40.0, 50.0, 58.0, 66.0, 70.0], 0.0),
])
def test_peak_is_found_early_or_late(sndr, peak_db):
    result = spectrum.dynamic_range(np.arange(-70.0, 0.1, 10.0), sndr)
    assert result.peak_amplitude_db == peak_db
    assert result.peak_sndr_db == max(sndr)
    assert result.dynamic_range_db == pytest.approx(80.0)


@pytest.mark.parametrize("amplitude, sndr", [
    ([-60.0, -40.0, -50.0, -30.0], [10.0, 30.0, 20.0, 40.0]),
    ([-60.0, -50.0, -50.0, -30.0], [10.0, 20.0, 20.0, 40.0]),
    ([-60.0, -50.0, -40.0], [10.0, 20.0, 30.0]),
    ([-60.0, -50.0, -40.0, -30.0], [10.0, 20.0, 30.0]),
    ([-60.0, -50.0, -40.0, -30.0], [10.0, float("nan"), 30.0, 40.0]),
    ([-60.0, -50.0, "x", -30.0], [10.0, 20.0, 30.0, 40.0]),
    ([-60.0, -50.0, -40.0, -30.0], [-10.0, -5.0, 0.0, 2.0]),
    ([-60.0, -50.0, -40.0, -30.0], [10.0, 40.0, 20.0, 15.0]),
])
def test_dynamic_range_rejects_bad_sweeps(amplitude, sndr):
    with pytest.raises(SpectrumError):
        spectrum.dynamic_range(amplitude, sndr)


# FILES

def test_density_table_is_read(tmp_path):
    (tmp_path / "density.txt").write_text("frequency density\n1.0e+01 3.0e-06\n5.0e+03 1.0e-07\n")
    frequency, density = spectrum.read_density(str(tmp_path))
    assert list(frequency) == [10.0, 5e3]
    assert list(density) == [3e-6, 1e-7]


@pytest.mark.parametrize("text", [
    None,
    "",
    "frequency onoise_spectrum\n10 1e-6\n20 1e-6\n",
    "frequency density\n10 1e-6\n",
    "frequency density\n10 1e-6\n20\n",
    "frequency density\n10 1e-6\n20 x\n",
    "frequency density\n20 1e-6\n10 1e-6\n",
    "frequency density\n10 1e-6\n20 -1e-6\n",
    "frequency density\n10 1e-6\n20 nan\n",
])
def test_bad_density_table_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "density.txt").write_text(text)
    with pytest.raises(SpectrumError):
        spectrum.read_density(str(tmp_path))


def test_csv_files_have_their_headers(tmp_path):
    spectrum.write_spectrum_csv(tmp_path / "spectrum.csv", [0.0, 2.0, 4.0], [-120.0, -6.02, -130.5])
    spectrum.write_sweep_csv(tmp_path / "sweep.csv", [-80.0, -40.0, 0.0], [-4.0, 36.0, 59.9])
    assert (tmp_path / "spectrum.csv").read_text().splitlines() == [
        "frequency_hz,level_dbfs", "0,-120.000000", "2,-6.020000", "4,-130.500000"]
    assert (tmp_path / "sweep.csv").read_text().splitlines()[0] == "amplitude_db,sndr_db"
    assert (tmp_path / "sweep.csv").read_text().splitlines()[2] == "-40,36.000000"


@pytest.mark.parametrize("first, second", [([1.0, 2.0], [1.0]), ([1.0, 2.0], [1.0, float("inf")]), ([], [])])
def test_csv_writers_reject_bad_columns(tmp_path, first, second):
    with pytest.raises(SpectrumError):
        spectrum.write_spectrum_csv(tmp_path / "spectrum.csv", first, second)
    with pytest.raises(SpectrumError):
        spectrum.write_sweep_csv(tmp_path / "sweep.csv", first, second)

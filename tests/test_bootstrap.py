import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bootstrap  # noqa: E402
import measure  # noqa: E402
from bootstrap import BootstrapError  # noqa: E402


# HARMONIC PHASORS

def record(shift, second=(0.005, 0.7), third=(0.002, -1.1)):
    time = np.arange(0, 6001) * 0.5e-6
    phase = 2 * math.pi * 1e3 * (time + shift)
    signal = 0.9 + 0.5 * np.sin(phase + 0.3) + second[0] * np.sin(2 * phase + second[1]) \
        + third[0] * np.sin(3 * phase + third[1])
    return measure.harmonic_spectrum(time, signal, 1e3, periods=2, harmonics=4)


def test_relative_phasors_do_not_move_with_time():
    early, late = bootstrap.relative_phasors(record(0.0)), bootstrap.relative_phasors(record(0.13e-3))
    assert early == pytest.approx(late, abs=1e-6)
    assert abs(early[0]) == pytest.approx(0.01, rel=1e-3)
    assert abs(early[1]) == pytest.approx(0.004, rel=1e-3)
    # the second harmonic's phase against twice the fundamental's
    # sine phases: (0.7 - pi/2) - 2 (0.3 - pi/2)
    assert np.angle(early[0]) == pytest.approx(0.7 - 2 * 0.3 + math.pi / 2, abs=1e-3)


def test_phasors_of_two_records_add_with_their_signs():
    turned = bootstrap.relative_phasors(record(0.0, second=(0.005, 0.7 + math.pi)))
    same = bootstrap.relative_phasors(record(0.0))
    assert abs(turned[0] + same[0]) < 1e-6
    assert bootstrap.thd_db(2 * same) - bootstrap.thd_db(same) == pytest.approx(6.02, abs=0.01)


def test_relative_phasors_fail_without_a_fundamental():
    with pytest.raises(BootstrapError):
        bootstrap.relative_phasors([0.0, 0.1, 0.1])
    with pytest.raises(BootstrapError):
        bootstrap.relative_phasors([0.5])
    with pytest.raises(BootstrapError):
        bootstrap.relative_phasors([0.5, float("nan")])


def test_thd_of_phasor_rows():
    rows = np.array([[0.01, 0.0], [0.006j, -0.008]])
    assert bootstrap.thd_db(rows) == pytest.approx([-40.0, -40.0], abs=1e-9)
    with pytest.raises(BootstrapError):
        bootstrap.thd_db(np.zeros((1, 3)))


# LINEAR MAP

def test_fit_map_recovers_a_linear_map():
    generator = np.random.default_rng(2)
    draws = generator.normal(0, [0.01, 0.02, 1e-3], size=(200, 3))
    gains = np.array([[0.2 + 0.1j, 0.0], [-0.05j, 0.01], [1.5, -2.0j]])
    intercept = np.array([1e-4 + 2e-4j, -3e-5])
    intercept_found, gains_found, residual = bootstrap.fit_map(draws, intercept + draws @ gains)
    assert intercept_found == pytest.approx(intercept, abs=1e-12)
    assert gains_found == pytest.approx(gains, abs=1e-9)
    assert np.all(residual < 1e-9)
    # a square term is left over in the residual
    _, _, residual = bootstrap.fit_map(draws, intercept + draws @ gains + 40 * draws[:, [0]] ** 2)
    assert residual[0] > 0.05


def test_fit_map_fails_on_too_few_or_flat_draws():
    draws = np.random.default_rng(1).normal(size=(7, 3))
    with pytest.raises(BootstrapError):
        bootstrap.fit_map(draws, np.ones((7, 2)))
    draws = np.random.default_rng(1).normal(size=(40, 3))
    draws[:, 1] = 0.0
    with pytest.raises(BootstrapError):
        bootstrap.fit_map(draws, np.ones((40, 2)))
    with pytest.raises(BootstrapError):
        bootstrap.fit_map(np.ones((40, 3)), np.ones((39, 2)))


# BOOTSTRAP

def test_percentile_interval_takes_order_statistics_outward():
    values = np.arange(100.0)
    assert bootstrap.percentile_interval(values) == (2.0, 97.0)
    assert bootstrap.percentile_interval(values[::-1]) == (2.0, 97.0)
    with_ends = np.concatenate([[-math.inf] * 5, np.arange(95.0)])
    assert bootstrap.percentile_interval(with_ends)[0] == -math.inf


@pytest.mark.parametrize("values", [np.arange(10.0), np.append(np.arange(50.0), float("nan"))])
def test_percentile_interval_fails_on_few_or_missing_replicates(values):
    with pytest.raises(BootstrapError):
        bootstrap.percentile_interval(values)


def normal_case(blocks, replicates=400, draws=4000, limit=1.0):
    """A yield with a known answer: draws normal with the block samples' sigma, met within limit."""
    def shares_of(values):
        return [np.mean(np.abs(values) <= limit)]

    return bootstrap.bootstrap(len(blocks), lambda index: np.std(blocks[index], ddof=1),
                               lambda sigma, count, generator: generator.normal(0.0, sigma, count), shares_of,
                               replicates, draws, 9)[:, 0]


def standard_blocks(sigma=1.0):
    blocks = np.random.default_rng(4).standard_normal(30)
    return sigma * (blocks - blocks.mean()) / np.std(blocks, ddof=1)


def test_bootstrap_interval_of_a_known_yield():
    shares = normal_case(standard_blocks())
    low, high = bootstrap.percentile_interval(shares)
    # P(|x| <= 1) for x of sigma 1 is 68.3 %. Thirty block samples put the sigma within about
    # x0.77 to x1.25 (95 %), which is 57 to 81 % of yield.
    assert np.median(shares) == pytest.approx(0.683, abs=0.02)
    assert 0.52 < low < 0.63
    assert 0.75 < high < 0.86
    # the model's draws alone would give about +-1.4 % with 4000 draws
    assert high - low > 0.15


def test_bootstrap_follows_the_block_spread():
    # with the block samples at twice the sigma, the share is P(|x| <= 0.5) = 38.3 %
    shares = normal_case(standard_blocks(2.0))
    assert np.median(shares) == pytest.approx(0.383, abs=0.02)


def test_bootstrap_is_seeded_and_needs_replicates():
    blocks = standard_blocks()
    assert np.array_equal(normal_case(blocks, 30, 100), normal_case(blocks, 30, 100))
    with pytest.raises(BootstrapError):
        normal_case(blocks, 10, 100)
    with pytest.raises(BootstrapError):
        normal_case(blocks[:2], 30, 100)


# AMPLITUDE SEARCH

GRID = np.round(np.arange(1, 11) * 0.1, 10)


def test_largest_amplitude_on_a_straight_curve():
    assert bootstrap.largest_amplitude(GRID, 1 - 0.04 * GRID, 0.99) == pytest.approx(0.25, abs=1e-12)


def test_largest_amplitude_on_a_square_curve():
    # exactly sqrt(0.5) between the points; the straight line between 0.7 and 0.8 reads 0.7067
    found = bootstrap.largest_amplitude(GRID, 1 - 0.02 * GRID ** 2, 0.99)
    assert found == pytest.approx(math.sqrt(0.5), abs=1e-3)


def test_largest_amplitude_ends_and_first_crossing():
    assert bootstrap.largest_amplitude(GRID, np.full(10, 0.995), 0.99) == math.inf
    assert bootstrap.largest_amplitude(GRID, np.full(10, 0.98), 0.99) == -math.inf
    # a curve that dips below and comes back is taken at its first crossing
    shares = np.array([1.0, 0.995, 0.985, 0.995, 0.995, 0.98, 0.97, 0.96, 0.95, 0.94])
    assert bootstrap.largest_amplitude(GRID, shares, 0.99) == pytest.approx(0.25, abs=1e-12)


@pytest.mark.parametrize("amplitudes, shares", [
    (GRID[::-1], 1 - 0.04 * GRID[::-1]),
    (GRID, np.append(1 - 0.04 * GRID[:-1], float("nan"))),
    (GRID, 1.2 - 0.04 * GRID),
    (GRID[:5], 1 - 0.04 * GRID),
    (GRID[:1], [1.0]),
])
def test_largest_amplitude_fails_on_garbled_sweeps(amplitudes, shares):
    with pytest.raises(BootstrapError):
        bootstrap.largest_amplitude(amplitudes, shares, 0.99)

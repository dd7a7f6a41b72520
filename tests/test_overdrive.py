import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import overdrive  # noqa: E402
from measure import MeasureError  # noqa: E402


def decay(tau, start=3e-3, end=5e-3, step=1e-6, height=0.5, rest=0.02):
    time = np.arange(0, end + step / 2, step)
    signal = np.where(time < start, height, rest + height * np.exp(-(time - start) / tau))
    return time, signal


def test_settling_time_of_an_exponential():
    tau = 50e-6
    time, signal = decay(tau)
    seconds, settled = overdrive.settling_time(time, signal, 3e-3, 1e-3, 0.5e-3)
    assert settled
    assert seconds == pytest.approx(tau * math.log(0.5 / 1e-3), abs=2e-6)


def test_settling_time_doubles_with_tau():
    short, _ = overdrive.settling_time(*decay(40e-6), 3e-3, 1e-3, 0.5e-3)
    long, _ = overdrive.settling_time(*decay(80e-6), 3e-3, 1e-3, 0.5e-3)
    assert long == pytest.approx(2 * short, rel=0.02)


def test_settling_time_sees_a_negative_tail():
    time, signal = decay(50e-6)
    seconds, _ = overdrive.settling_time(time, -signal, 3e-3, 1e-3, 0.5e-3)
    assert seconds == pytest.approx(50e-6 * math.log(500), abs=2e-6)


def test_unsettled_record_is_flagged():
    time, signal = decay(1e-3)
    seconds, settled = overdrive.settling_time(time, signal, 3e-3, 1e-3, 0.5e-3)
    assert not settled


def test_supply_peak_and_rest_in_both_orders():
    time = np.linspace(0, 5e-3, 5001)
    current = np.full_like(time, -15e-6)
    current[(time > 2e-3) & (time < 2.1e-3)] = -40e-6
    current[(time > 3e-3) & (time < 3.1e-3)] = -25e-6
    resting, peak = overdrive.supply_figures(time, current, (0.5e-3, 1e-3), 1e-3)
    assert resting == pytest.approx(15e-6)
    assert peak == pytest.approx(40e-6)
    resting, peak = overdrive.supply_figures(time, current[::-1].copy(), (0.5e-3, 1e-3), 1e-3)
    assert peak == pytest.approx(40e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_startup_peak_is_the_largest_before_the_end(order):
    time = np.linspace(0, 1e-3, 1001)
    current = np.full_like(time, -15e-6)
    current[[12, 40][::order]] = [-45e-6, -30e-6][::order]
    # a larger draw after the power-up window is left out
    current[800] = -60e-6
    assert overdrive.startup_peak(time, current, 0.5e-3) == pytest.approx(45e-6)


def test_startup_peak_needs_the_power_up():
    time = np.linspace(1e-3, 2e-3, 101)
    with pytest.raises(MeasureError):
        overdrive.startup_peak(time, np.zeros(101), 0.5e-3)


def write_record(path, time, output, supply):
    with open(path, "w") as handle:
        handle.write("time v(vout) v(vcm) i(vdd)\n")
        for row in zip(time, output, np.full_like(time, 0.9), supply):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_missing_record_fails(tmp_path):
    time, signal = decay(50e-6)
    write_record(tmp_path / "overdrive_large.txt", time, signal + 0.9, np.full_like(time, -15e-6))
    with pytest.raises(MeasureError):
        overdrive.run(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    for name in ("large", "small"):
        (tmp_path / f"overdrive_{name}.txt").write_text("time v(vout) v(vcm) i(vdd)\n0 0.9 0.9 nope\n1 0.9 0.9 0\n2 1 1 1\n")
    with pytest.raises(MeasureError):
        overdrive.run(str(tmp_path))


def test_whole_run_prints_figures(tmp_path, capsys):
    time, signal = decay(50e-6)
    write_record(tmp_path / "overdrive_large.txt", time, signal + 0.9, np.full_like(time, -15e-6))
    write_record(tmp_path / "overdrive_small.txt", time, 0.25 * signal + 0.9, np.full_like(time, -15e-6))
    overdrive.run(str(tmp_path))
    printed = capsys.readouterr().out
    assert "recovery_us = " in printed and "idd_peak_ua = 15.000" in printed
    assert "idd_start_peak_ua = 15.000" in printed

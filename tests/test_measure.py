import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def second_order(frequency, f0, q):
    s = 2j * np.pi * np.asarray(frequency) / (2 * np.pi * f0)
    return 1 / (s * s + s / q + 1)


def butterworth_corner_ratio(q):
    a = 1 - 1 / (2 * q * q)
    return math.sqrt(a + math.sqrt(a * a + 1))


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_complex(path, frequency, vectors):
    names = ["frequency"]
    columns = [frequency]
    for name, values in vectors:
        names += [name, name]
        columns += [np.real(values), np.imag(values)]
    write_table(path, names, np.column_stack(columns))


# LOW-PASS SHAPE

@pytest.mark.parametrize("f0, q", [(4760.0, 0.7071), (3700.0, 0.80), (6330.0, 0.62)])
def test_lowpass_figures_known_response(f0, q):
    frequency = np.logspace(1, 5, 201)
    f3db, measured_q = measure.lowpass_figures(frequency, second_order(frequency, f0, q))
    assert f3db == pytest.approx(f0 * butterworth_corner_ratio(q), rel=2e-3)
    assert measured_q == pytest.approx(q, rel=2e-3)


def test_lowpass_gain_is_relative_to_100_hz():
    frequency = np.logspace(1, 5, 201)
    f3db, q = measure.lowpass_figures(frequency, 2.0 * second_order(frequency, 5000.0, 0.7071))
    assert f3db == pytest.approx(5000.0, rel=2e-3)
    assert q == pytest.approx(0.7071, rel=2e-3)


def test_lowpass_rejects_inverted_response():
    frequency = np.logspace(1, 5, 201)
    with pytest.raises(MeasureError):
        measure.lowpass_figures(frequency, -second_order(frequency, 5000.0, 0.7071))


def test_lowpass_rejects_sweep_that_stops_short():
    frequency = np.logspace(1, 3.5, 101)
    with pytest.raises(MeasureError):
        measure.lowpass_figures(frequency, second_order(frequency, 5000.0, 0.7071))


# DISTORTION

def test_thd_of_known_harmonics_on_uneven_steps():
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.3e-6, 1.0e-6, 6000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < 3e-3]
    time = np.append(time, 3e-3)
    signal = (0.9 + 0.5 * np.sin(2 * np.pi * 1e3 * time)
              + 0.005 * np.sin(2 * np.pi * 2e3 * time + 0.4)
              - 0.0025 * np.cos(2 * np.pi * 3e3 * time))
    amplitudes = measure.harmonic_amplitudes(time, signal, 1e3, periods=2)
    assert amplitudes[0] == pytest.approx(0.5, rel=1e-3)
    assert amplitudes[1] == pytest.approx(0.005, rel=2e-2)
    assert amplitudes[2] == pytest.approx(0.0025, rel=2e-2)
    expected = 20 * math.log10(math.hypot(0.005, 0.0025) / 0.5)
    assert measure.thd_db(amplitudes) == pytest.approx(expected, abs=0.1)


def test_thd_needs_whole_record():
    time = np.linspace(0, 1e-3, 2001)
    with pytest.raises(MeasureError):
        measure.harmonic_amplitudes(time, np.sin(2 * np.pi * 1e3 * time), 1e3, periods=2)


# LOOP GAIN

def test_tian_reproduces_return_ratio():
    frequency = np.logspace(1, 7, 301)
    s = 2j * np.pi * frequency
    gain = 1e3 / (1 + s / (2 * np.pi * 1e3))
    output_impedance = 50e3 / (1 + s * 50e3 * 1e-13)
    load = 1 / (1 / 446e3 + s * 2e-12)

    v_sense = -1 / (1 + gain + output_impedance / load)
    v_driver = v_sense + 1
    v_node = 1 / (1 / load + (gain + 1) / output_impedance)
    i_probe = -(gain + 1) * v_node / output_impedance

    loop_gain = measure.tian_loop_gain((v_driver, v_sense), i_probe)
    expected = gain * load / (load + output_impedance)
    assert np.allclose(loop_gain, expected, rtol=1e-9)


def two_pole_margin(a0, p1, p2):
    low, high = p1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = a0 / math.hypot(1, middle / p1) / math.hypot(1, middle / p2)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / p1) + math.atan(low / p2)), low


@pytest.mark.parametrize("p2", [1e6, 3e5])
def test_phase_margin_two_poles(p2):
    frequency = np.logspace(0, 9, 1801)
    s = 2j * np.pi * frequency
    loop_gain = 1e4 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * p2)))
    margin, unity = measure.phase_margin(frequency, loop_gain)
    expected_margin, expected_unity = two_pole_margin(1e4, 100, p2)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=1e-2)


def test_phase_margin_ignores_the_rise_of_an_outer_loop():
    frequency = np.logspace(1, 9, 1601)
    s = 2j * np.pi * frequency
    inner = 1e4 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 1e6)))
    shunt = (s / (2 * np.pi * 5e3)) ** 2 / (1 + s / (2 * np.pi * 5e3)) ** 2
    margin, unity = measure.phase_margin(frequency, inner * shunt)
    expected_margin, expected_unity = two_pole_margin(1e4, 100, 1e6)
    assert margin == pytest.approx(expected_margin, abs=1.0)
    assert unity == pytest.approx(expected_unity, rel=2e-2)


def bumpy_loop(first_phase, second_phase):
    frequency = np.logspace(3, 7, 9)
    magnitude = np.array([100, 10, 0.5, 0.5, 2, 4, 0.5, 0.1, 0.01])
    phase = np.array([-5, first_phase, first_phase, -120, -120, second_phase, second_phase, -170, -175])
    return frequency, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second, worst", [(-100, -150, 30), (-150, -100, 30)])
def test_phase_margin_takes_worst_crossing_in_either_order(first, second, worst):
    frequency, loop_gain = bumpy_loop(first, second)
    margin, _ = measure.phase_margin(frequency, loop_gain)
    assert margin == pytest.approx(worst, abs=0.01)


def test_phase_margin_of_positive_feedback_is_negative():
    frequency = np.logspace(1, 7, 61)
    s = 2j * np.pi * frequency
    loop_gain = 1e3 / (1 + s / (2 * np.pi * 1e3))
    margin, _ = measure.phase_margin(frequency, -loop_gain)
    assert margin == pytest.approx(-90, abs=1)


def test_phase_margin_needs_gain_above_one():
    frequency = np.logspace(1, 7, 61)
    s = 2j * np.pi * frequency
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, 0.1 / (1 + s / (2 * np.pi * 1e3)))


# SAMPLED OUTPUT

def clock_wave(period=50e-6, edge=10e-9, cycles=10):
    time, clock = [0.0], [1.8]
    for cycle in range(cycles):
        start = cycle * period
        for t, v in [(start + period / 2 - edge, 1.8), (start + period / 2, 0.0),
                     (start + period - edge, 0.0), (start + period, 1.8)]:
            time.append(t)
            clock.append(v)
    return np.array(time), np.array(clock)


def test_falling_edges_not_rising():
    time, clock = clock_wave()
    edges = measure.falling_edges(time, clock, 0.9)
    assert np.allclose(edges, 25e-6 - 5e-9 + 50e-6 * np.arange(10), atol=1e-10)


def test_held_samples_are_after_the_falling_edge():
    time, clock = clock_wave()
    dense = np.linspace(0, time[-1], 20001)
    clock_dense = np.interp(dense, time, clock)
    edges, samples = measure.held_samples(dense, dense, clock_dense, 0.9, 12.5e-6)
    assert np.allclose(samples, edges + 12.5e-6, atol=1e-8)
    assert np.allclose(edges[:3], [25e-6, 75e-6, 125e-6], atol=1e-7)


def test_alias_frequency():
    assert measure.alias_frequency(15e3, 20e3) == pytest.approx(5e3)
    assert measure.alias_frequency(1e3, 20e3) == pytest.approx(1e3)
    assert measure.alias_frequency(27e3, 20e3) == pytest.approx(7e3)


def test_channel_gain_and_alias(tmp_path):
    time = np.arange(0, 3e-3, 0.25e-6)
    clock = np.where((time % 50e-6) < 25e-6, 1.8, 0.0)
    hold = 0.9 + 0.2 * np.sin(2 * np.pi * 1e3 * time) + 0.02 * np.sin(2 * np.pi * 15e3 * time + 1.0)
    write_table(tmp_path / "channel.txt", ["time", "v(hold)", "v(clk)"], np.column_stack([time, hold, clock]))
    lines = run_capture(lambda: measure.run_channel(str(tmp_path)))
    assert lines["gain_db"] == pytest.approx(20 * math.log10(0.2 / 0.25), abs=0.01)
    assert lines["alias_db"] == pytest.approx(20.0, abs=0.05)


# NOISE

def test_thermal_noise_of_a_plain_resistor():
    frequency = np.logspace(1, math.log10(5e3), 101)
    part = measure.thermal_noise_squared(frequency, np.full(101, 1e6 + 0j), 1e6, 27.0, 10.0, 5e3)
    expected = 4 * 1.380649e-23 * 300.15 * 1e6 * (5e3 - 10)
    assert part == pytest.approx(expected, rel=1e-6)
    assert math.sqrt(part) == pytest.approx(9.09e-6, rel=5e-3)


def decade_grid(top):
    """The points of an ngspice "dec 20 10 top" sweep."""
    return 10 ** (1 + np.arange(int(math.floor(20 * (math.log10(top) - 1) + 1e-9)) + 1) / 20)


def noise_run(folder, spectrum_top=5.1e3):
    frequency = decade_grid(5.1e3)
    write_table(folder / "resistors.txt", ["index", "rone", "rtwo"], [[0, 1e6, 4e6]])
    write_complex(folder / "noise_rone.txt", frequency, [("v(vout)", np.full(frequency.size, 1e6 + 0j))])
    write_complex(folder / "noise_rtwo.txt", frequency, [("v(vout)", 2e6j * np.log10(frequency))])
    spectrum = decade_grid(spectrum_top)
    write_table(folder / "noise_spectrum.txt", ["frequency", "onoise_spectrum"],
                np.column_stack([spectrum, np.linspace(1e-7, 3e-7, spectrum.size)]))
    return spectrum


def test_band_edges_between_sweep_points():
    frequency = decade_grid(5.1e3)
    assert frequency[-1] == pytest.approx(5011.9, rel=1e-4)
    flat = measure.integrate_density(frequency, np.full(frequency.size, 2e-14), 10.0, 5e3)
    assert flat == pytest.approx(2e-14 * 4990, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.integrate_density(decade_grid(4.9e3), np.full(54, 2e-14), 10.0, 5e3)


def test_noise_adds_resistors_in_power(tmp_path):
    spectrum = noise_run(tmp_path)
    lines = run_capture(lambda: measure.run_noise(str(tmp_path), 27.0))
    kt = 4 * 1.380649e-23 * 300.15
    band = np.concatenate(([10.0], spectrum[(spectrum > 10) & (spectrum < 5e3)], [5e3]))
    transistors = np.trapezoid(np.interp(np.log(band), np.log(spectrum),
                                         np.linspace(1e-7, 3e-7, spectrum.size) ** 2), band)
    one = kt * 1e6 * (5e3 - 10)
    two = np.trapezoid(kt / 4e6 * (2e6 * np.log10(band)) ** 2, band)
    assert lines["noise_uv"] == pytest.approx(math.sqrt(transistors + one + two) * 1e6, rel=1e-3)
    assert lines["noise_spice_uv"] == pytest.approx(math.sqrt(transistors) * 1e6, abs=1e-3)


def test_density_adds_resistors_on_the_noise_points(tmp_path):
    spectrum = noise_run(tmp_path)
    run_capture(lambda: measure.run_noise(str(tmp_path), 70.0))
    table = measure.read_table(str(tmp_path / "density.txt"))
    assert list(table) == ["frequency", "density"]
    assert table["frequency"] == pytest.approx(spectrum, rel=1e-9)
    kt = 4 * 1.380649e-23 * 343.15
    resistors = kt * 1e6 + kt / 4e6 * (2e6 * np.log10(spectrum)) ** 2
    expected = np.sqrt(np.linspace(1e-7, 3e-7, spectrum.size) ** 2 + resistors)
    assert table["density"] == pytest.approx(expected, rel=1e-6)


def test_density_needs_transfers_that_cover_the_spectrum(tmp_path):
    noise_run(tmp_path, spectrum_top=5.7e3)
    with pytest.raises(MeasureError):
        run_capture(lambda: measure.run_noise(str(tmp_path), 27.0))
    os.remove(tmp_path / "noise_spectrum.txt")
    with pytest.raises(MeasureError):
        run_capture(lambda: measure.run_noise(str(tmp_path), 27.0))


def test_noise_needs_every_transfer(tmp_path):
    noise_run(tmp_path)
    os.remove(tmp_path / "noise_rtwo.txt")
    with pytest.raises(MeasureError):
        measure.run_noise(str(tmp_path), 27.0)


# TRACKING

def track_table(path, error_at_low, error_at_high, zp_gain, zn_gain):
    y = np.linspace(0.2, 1.6, 141)
    error = np.interp(y, [0.3, 0.9, 1.5], [error_at_low, 0.0, error_at_high]) + 0.4e-3
    x = y + error
    current = (x - 0.9) / 446e3
    write_table(path, ["v(y)", "v(x)", "i(vr0)", "i(vzp)", "i(vzn)"],
                np.column_stack([y, x, current, zp_gain * current + 1e-9, -zn_gain * current]))


@pytest.mark.parametrize("low, high", [(3e-3, -1e-3), (-1e-3, 3e-3)])
def test_track_error_takes_worst_end(tmp_path, low, high):
    track_table(tmp_path / "track.txt", low, high, 1.0, 1.0)
    lines = run_capture(lambda: measure.run_track(str(tmp_path)))
    assert lines["track_err_mv"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("low, high", [(-4e-3, 2e-3), (2e-3, -4e-3)])
def test_track_vi_takes_worst_end(tmp_path, low, high):
    y = np.linspace(0.2, 1.6, 141)
    x = y + np.interp(y, [0.3, 0.9, 1.5], [low, 0.0, high]) - 0.7e-3
    write_table(tmp_path / "track.txt", ["v(y)", "v(x)", "i(vr0)"], np.column_stack([y, x, (x - 0.9) / 446e3]))
    lines = run_capture(lambda: measure.run_track_vi(str(tmp_path)))
    assert lines["track_err_mv"] == pytest.approx(4.0, abs=0.01)
    assert set(lines) == {"track_err_mv"}


def test_track_vi_short_sweep_fails(tmp_path):
    y = np.linspace(0.5, 1.6, 111)
    write_table(tmp_path / "track.txt", ["v(y)", "v(x)", "i(vr0)"], np.column_stack([y, y, y / 446e3]))
    with pytest.raises(MeasureError):
        measure.run_track_vi(str(tmp_path))


def test_track_vi_needs_x(tmp_path):
    y = np.linspace(0.2, 1.6, 141)
    write_table(tmp_path / "track.txt", ["v(y)", "i(vr0)"], np.column_stack([y, y / 446e3]))
    with pytest.raises(MeasureError):
        measure.run_track_vi(str(tmp_path))


def test_track_current_gain_signs(tmp_path):
    track_table(tmp_path / "track.txt", 0.0, 0.0, 1.003, 0.996)
    lines = run_capture(lambda: measure.run_track(str(tmp_path)))
    assert lines["zp_gain_err_pct"] == pytest.approx(0.3, abs=0.01)
    assert lines["zn_gain_err_pct"] == pytest.approx(-0.4, abs=0.01)


# INPUTS

def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("frequency v(vout) v(vout)\n1 2 3\n2 x 4\n3 4 5\n")
    with pytest.raises(MeasureError):
        measure.read_table(str(path), complex_columns=True)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v(vout)\n0 1\n1e-6\n2e-6 3\n")
    with pytest.raises(MeasureError):
        measure.read_table(str(path))


def test_nan_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("time v(vout)\n0 1\n1e-6 nan\n2e-6 3\n")
    with pytest.raises(MeasureError):
        measure.read_table(str(path))


def test_command_exits_non_zero_without_data(tmp_path, capsys):
    assert measure.main(["ac", "--dir", str(tmp_path)]) == 1
    assert measure.main(["noise", "--dir", str(tmp_path), "--temp", "27"]) == 1
    os.environ.pop("SIGNOFF_DIR", None)
    assert measure.main(["thd"]) == 2


def run_capture(function):
    import contextlib
    import io
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        function()
    values = {}
    for line in buffer.getvalue().splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values

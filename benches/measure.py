#!/usr/bin/env python3

import argparse
import math
import os
import sys

import numpy as np

BOLTZMANN = 1.380649e-23


class MeasureError(Exception):
    pass


# TABLES

def read_table(path, complex_columns=False, min_rows=2):
    """Read a wrdata table (wr_singlescale, wr_vecnames) into a name -> array dict.

    With complex_columns, every vector after the scale takes two columns
    (real, imaginary) and comes back complex.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing table {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 1 + min_rows:
        raise MeasureError(f"{path} holds fewer than {min_rows} rows")
    header = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")

    table = {header[0]: rows[:, 0]}
    column = 1
    while column < len(header):
        name = header[column]
        if complex_columns:
            if column + 1 >= len(header) or header[column + 1] != name:
                raise MeasureError(f"{path}: {name} lacks its imaginary column")
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"vector {name} is not in the table")
    return table[name]


# LOW-PASS SHAPE

def interpolate_log(frequency, values, at):
    return np.interp(math.log10(at), np.log10(frequency), values)


def lowpass_figures(frequency, response, reference_hz=100.0):
    """Return (f3db_hz, q) of a low-pass response.

    The -3 dB point is taken against the gain at reference_hz. Q is the gain
    where the phase crosses -90 degrees over the gain at reference_hz.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 4 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise over at least four points")
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise MeasureError("the sweep does not reach the reference frequency")

    gain_db = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    reference_db = interpolate_log(frequency, gain_db, reference_hz)
    reference_phase = interpolate_log(frequency, phase, reference_hz)
    if abs(reference_phase) > 45:
        raise MeasureError(f"phase at {reference_hz} Hz is {reference_phase:.1f} degrees, not a low-pass")

    above = frequency > reference_hz
    f3db = crossing(frequency[above], gain_db[above] - reference_db, -3.0103, falling=True)
    f90 = crossing(frequency[above], phase[above], -90.0, falling=True)
    q_db = interpolate_log(frequency, gain_db, f90) - reference_db
    return f3db, 10 ** (q_db / 20)


def crossing(frequency, values, level, falling):
    """First frequency where values pass level, interpolated on log frequency."""
    for index in range(len(values) - 1):
        before, after = values[index] - level, values[index + 1] - level
        passed = before > 0 >= after if falling else before < 0 <= after
        if passed:
            share = before / (before - after)
            low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
            return 10 ** (low + share * (high - low))
    raise MeasureError(f"no crossing of {level} in the sweep")


# DISTORTION

def harmonic_amplitudes(time, signal, fundamental_hz, periods, harmonics=9, points_per_period=1000):
    """Amplitudes of harmonics 1..harmonics over the last whole periods of a transient."""
    return np.abs(harmonic_spectrum(time, signal, fundamental_hz, periods, harmonics, points_per_period))


def harmonic_spectrum(time, signal, fundamental_hz, periods, harmonics=9, points_per_period=1000):
    """Complex amplitudes of harmonics 1..harmonics over the last whole periods of a transient."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 16 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise over at least sixteen points")
    period = 1.0 / fundamental_hz
    start = time[-1] - periods * period
    if start < time[0] - 1e-12:
        raise MeasureError("the transient is shorter than the periods asked for")
    if np.max(np.diff(time[time >= start])) > period / 50:
        raise MeasureError("time steps are too coarse for the fundamental")

    count = periods * points_per_period
    uniform = start + np.arange(count) * (periods * period / count)
    spectrum = np.fft.rfft(np.interp(uniform, time, signal)) / count * 2
    bins = [k * periods for k in range(1, harmonics + 1)]
    if bins[-1] >= len(spectrum):
        raise MeasureError("too few points for the highest harmonic")
    return spectrum[bins]


def thd_db(amplitudes):
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return 20 * np.log10(math.sqrt(np.sum(np.square(amplitudes[1:]))) / fundamental)


# LOOP GAIN

def tian_loop_gain(voltage_run, current_run):
    """Loop gain from Tian's two injections at one break point.

    voltage_run: (v_driver, v_sense) with the series source on, where the
    source sits from the driving node to the sensing node.
    current_run: i_probe, the current through that source from driver to
    sense, with a unit current injected into the sensing node.
    Returns T, positive at low frequency for negative feedback.
    """
    v_driver, v_sense = (np.asarray(part, dtype=complex) for part in voltage_run)
    i_probe = np.asarray(current_run, dtype=complex)
    voltage_ratio = -v_driver / v_sense
    into_sense = 1 + i_probe

    # Middlebrook's (Tv Ti - 1)/(Tv + Ti + 2) with Ti = -i_probe/into_sense, multiplied out
    # so that a gate on the sensing side (no current) gives T = Tv, not 0/0.
    return (-voltage_ratio * i_probe - into_sense) / (voltage_ratio * into_sense - i_probe + 2 * into_sense)


def phase_margin(frequency, loop_gain):
    """Return (worst phase margin in degrees, frequency of that crossing).

    Every fall of |T| through one counts, and the phase there is taken in
    (-360, 0]. In the biquad the outer filter loop shunts a conveyor's break
    point below the filter's corner, so |T| rises from below one with a
    leading phase before the conveyor's own loop takes over. That rise belongs
    to the filter loop, whose shape the ac rows judge.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 4 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise over at least four points")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain is not finite")
    magnitude = np.abs(loop_gain)
    if magnitude.max() <= 1:
        raise MeasureError("loop gain never rises above one")

    worst = None
    log_magnitude = np.log10(magnitude)
    for index in range(len(frequency) - 1):
        if log_magnitude[index] > 0 >= log_magnitude[index + 1]:
            share = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
            low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
            crossing_hz = 10 ** (low + share * (high - low))
            crossing = loop_gain[index] + share * (loop_gain[index + 1] - loop_gain[index])
            phase = np.degrees(np.angle(crossing))
            margin = 180 + (phase - 360 if phase > 0 else phase)
            if worst is None or margin < worst[0]:
                worst = (margin, crossing_hz)
    if worst is None:
        raise MeasureError("loop gain never falls through one")
    return worst


# SAMPLED OUTPUT

def falling_edges(time, clock, threshold):
    """Times where the clock falls through threshold."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    above = clock > threshold
    indices = np.nonzero(above[:-1] & ~above[1:])[0]
    edges = []
    for index in indices:
        share = (clock[index] - threshold) / (clock[index] - clock[index + 1])
        edges.append(time[index] + share * (time[index + 1] - time[index]))
    return np.array(edges)


def held_samples(time, hold, clock, threshold, delay):
    """Hold-capacitor voltage a fixed delay after each falling clock edge."""
    edges = falling_edges(time, clock, threshold)
    edges = edges[edges + delay <= time[-1]]
    if edges.size < 8:
        raise MeasureError("fewer than eight held samples")
    return edges, np.interp(edges + delay, time, hold)


def sine_amplitudes(times, samples, frequencies):
    """Least-squares amplitudes of sines at the given frequencies, with an offset."""
    times = np.asarray(times, dtype=float)
    columns = [np.ones_like(times)]
    for frequency in frequencies:
        columns += [np.cos(2 * np.pi * frequency * times), np.sin(2 * np.pi * frequency * times)]
    basis = np.column_stack(columns)
    if basis.shape[0] < basis.shape[1] + 2:
        raise MeasureError("too few samples for the fit")
    solution, *_ = np.linalg.lstsq(basis, np.asarray(samples, dtype=float), rcond=None)
    return [math.hypot(solution[1 + 2 * k], solution[2 + 2 * k]) for k in range(len(frequencies))]


def alias_frequency(frequency, sample_rate):
    folded = math.fmod(frequency, sample_rate)
    return min(folded, sample_rate - folded)


# NOISE

def integrate_density(frequency, density_squared, low, high):
    """Integral of a power density over [low, high], trapezoids on the sweep's points.

    The density at each band edge is interpolated on log frequency, because a decade sweep
    rarely lands on the edges.
    """
    frequency = np.asarray(frequency, dtype=float)
    density_squared = np.asarray(density_squared, dtype=float)
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise MeasureError("the sweep does not cover the band")
    inside = (frequency > low) & (frequency < high)
    edges = np.interp(np.log([low, high]), np.log(frequency), density_squared)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([edges[0]], density_squared[inside], [edges[1]]))
    return float(np.trapezoid(values, points))


def thermal_noise_squared(frequency, transimpedance, resistance, temperature_c, low, high):
    """Output noise power of a resistor's thermal current 4kT/R through a transimpedance."""
    if resistance <= 0:
        raise MeasureError("resistance must be positive")
    kelvin = temperature_c + 273.15
    density = 4 * BOLTZMANN * kelvin / resistance * np.abs(transimpedance) ** 2
    return integrate_density(frequency, density, low, high)


# COMMANDS

def ac_figures(folder):
    table = read_table(os.path.join(folder, "ac.txt"), complex_columns=True)
    return lowpass_figures(column(table, "frequency").real, column(table, "v(vout)"))


def run_ac(folder):
    f3db, q = ac_figures(folder)
    print(f"f3db_khz = {f3db / 1e3:.4f}")
    print(f"q = {q:.4f}")


def run_thd(folder):
    table = read_table(os.path.join(folder, "thd.txt"))
    amplitudes = harmonic_amplitudes(column(table, "time"), column(table, "v(vout)"), 1e3, periods=2)
    print(f"thd_db = {thd_db(amplitudes):.2f}")
    for order in range(2, 4):
        print(f"hd{order}_db = {20 * np.log10(amplitudes[order - 1] / amplitudes[0]):.2f}")


LOOPS = [("input", "pm_deg"), ("first", "pm_deg"), ("second", "pm_deg"),
         ("driver", "follower_pm_deg"), ("vcm", "follower_pm_deg")]


def run_loop(folder):
    levels = ["low", "mid", "high"]
    for level in levels:
        for loop, figure in LOOPS:
            voltage = read_table(os.path.join(folder, f"loop_{loop}_{level}_v.txt"), complex_columns=True)
            current = read_table(os.path.join(folder, f"loop_{loop}_{level}_i.txt"), complex_columns=True)
            frequency = column(voltage, "frequency").real
            if not np.allclose(frequency, column(current, "frequency").real):
                raise MeasureError(f"{loop} {level}: the two runs differ in frequency")
            names = [name for name in voltage if name != "frequency"]
            if len(names) != 2:
                raise MeasureError(f"{loop} {level}: expected driver and sense voltages")
            current_names = [name for name in current if name != "frequency"]
            if len(current_names) != 1:
                raise MeasureError(f"{loop} {level}: expected one probe current")
            loop_gain = tian_loop_gain((voltage[names[0]], voltage[names[1]]), current[current_names[0]])
            margin, unity_hz = phase_margin(frequency, loop_gain)
            print(f"{figure} = {margin:.2f}")
            print(f"pm_{loop}_{level}_deg = {margin:.2f}")
            print(f"ugf_{loop}_{level}_khz = {unity_hz / 1e3:.2f}")


def channel_figures(folder, sample_rate=20e3, tone_hz=1e3, alias_tone_hz=15e3, amplitude=0.25, window=2e-3):
    table = read_table(os.path.join(folder, "channel.txt"))
    time = column(table, "time")
    clock = column(table, "v(clk)")
    threshold = 0.5 * (np.max(clock) + np.min(clock))
    edges, samples = held_samples(time, column(table, "v(hold)"), clock, threshold, 0.25 / sample_rate)
    keep = edges >= time[-1] - window
    if np.count_nonzero(keep) < 0.9 * window * sample_rate:
        raise MeasureError("too few held samples in the analysis window")
    alias_hz = alias_frequency(alias_tone_hz, sample_rate)
    wanted, folded = sine_amplitudes(edges[keep], samples[keep], [tone_hz, alias_hz])
    if folded <= 0 or wanted <= 0:
        raise MeasureError("a fitted tone has no amplitude")
    return {"gain_db": 20 * np.log10(wanted / amplitude), "alias_db": 20 * np.log10(wanted / folded),
            "held_samples": int(np.count_nonzero(keep))}


def run_channel(folder):
    figures = channel_figures(folder)
    print(f"gain_db = {figures['gain_db']:.3f}")
    print(f"alias_db = {figures['alias_db']:.2f}")
    print(f"held_samples = {figures['held_samples']}")


def resistor_transfers(folder):
    """(name, frequency, transimpedance, resistance) of every res_xhigh_po body in a noise run."""
    resistors = read_table(os.path.join(folder, "resistors.txt"), min_rows=1)
    names = [name for name in resistors if name != "index"]
    if not names:
        raise MeasureError("no resistor values")
    result = []
    for name in names:
        transfer = read_table(os.path.join(folder, f"noise_{name}.txt"), complex_columns=True)
        vectors = [key for key in transfer if key != "frequency"]
        if len(vectors) != 1:
            raise MeasureError(f"noise_{name}.txt must hold one transfer")
        result.append((name, column(transfer, "frequency").real, transfer[vectors[0]], float(resistors[name][-1])))
    return result


def write_density(folder, temperature_c, transfers):
    """Write density.txt, the total output density in V/sqrt(Hz) on the points of the .noise sweep.

    The .noise spectrum is added in power to 4kT/R of every res_xhigh_po body through its
    transimpedance. The AC sweeps of the bodies end on 5 kHz while .noise keeps to whole steps
    of its decade grid (the last is 4.47 kHz), so each transimpedance magnitude is interpolated
    on log frequency onto the .noise points. The table stops below 5 kHz, and a caller that
    needs the density higher up extends it.
    """
    spectrum = read_table(os.path.join(folder, "noise_spectrum.txt"))
    frequency = column(spectrum, "frequency")
    power = column(spectrum, "onoise_spectrum") ** 2
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise_spectrum.txt: frequency must be positive and rising")
    kelvin = temperature_c + 273.15
    for name, points, transimpedance, resistance in transfers:
        if points[0] <= 0 or np.any(np.diff(points) <= 0):
            raise MeasureError(f"noise_{name}.txt: frequency must be positive and rising")
        if points[0] > frequency[0] * (1 + 1e-9) or points[-1] < frequency[-1] * (1 - 1e-9):
            raise MeasureError(f"noise_{name}.txt does not cover the .noise sweep")
        if resistance <= 0:
            raise MeasureError(f"resistance of {name} must be positive")
        gain = np.interp(np.log(frequency), np.log(points), np.abs(transimpedance))
        power = power + 4 * BOLTZMANN * kelvin / resistance * gain ** 2
    with open(os.path.join(folder, "density.txt"), "w") as handle:
        handle.write("frequency density\n")
        for point, value in zip(frequency, np.sqrt(power)):
            handle.write(f"{point:.10e} {value:.10e}\n")


def run_noise(folder, temperature_c, low=10.0, high=5e3):
    spectrum = read_table(os.path.join(folder, "noise_spectrum.txt"))
    transistors = math.sqrt(integrate_density(column(spectrum, "frequency"),
                                              column(spectrum, "onoise_spectrum") ** 2, low, high))
    if transistors <= 0:
        raise MeasureError("no .noise figure")
    transfers = resistor_transfers(folder)
    power = transistors ** 2
    for name, frequency, transimpedance, resistance in transfers:
        part = thermal_noise_squared(frequency, transimpedance, resistance, temperature_c, low, high)
        print(f"noise_{name}_uv = {math.sqrt(part) * 1e6:.3f}")
        power += part
    print(f"noise_spice_uv = {transistors * 1e6:.3f}")
    print(f"noise_added_uv = {math.sqrt(power - transistors ** 2) * 1e6:.3f}")
    print(f"noise_uv = {math.sqrt(power) * 1e6:.3f}")
    write_density(folder, temperature_c, transfers)


def tracking_span(table, low, high):
    y = column(table, "v(y)")
    keep = (y >= low - 1e-6) & (y <= high + 1e-6)
    if not np.any(keep) or y[keep].min() > low + 1e-3 or y[keep].max() < high - 1e-3:
        raise MeasureError("the sweep does not cover the tracking range")
    return y, keep


def tracking_error(table, reference_v=0.9, low=0.3, high=1.5):
    """Largest change of X - Y across the range, against its value at the reference, in volts."""
    y, keep = tracking_span(table, low, high)
    error = column(table, "v(x)") - y
    return float(np.max(np.abs(error[keep] - np.interp(reference_v, y, error))))


def run_track_vi(folder):
    table = read_table(os.path.join(folder, "track.txt"))
    print(f"track_err_mv = {tracking_error(table) * 1e3:.3f}")


def run_track(folder, reference_v=0.9, low=0.3, high=1.5):
    table = read_table(os.path.join(folder, "track.txt"))
    y, keep = tracking_span(table, low, high)
    print(f"track_err_mv = {tracking_error(table, reference_v, low, high) * 1e3:.3f}")

    x_current = column(table, "i(vr0)")
    for output in ("zp", "zn"):
        z_current = column(table, f"i(v{output})")
        sign = 1 if output == "zp" else -1
        x_step = x_current[keep] - np.interp(reference_v, y, x_current)
        z_step = z_current[keep] - np.interp(reference_v, y, z_current)
        far = np.abs(x_step) > 0.2 * np.max(np.abs(x_step))
        gain = sign * z_step[far] / x_step[far]
        worst = gain[np.argmax(np.abs(gain - 1))]
        print(f"{output}_gain_err_pct = {(worst - 1) * 100:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the KOWSEF benches from the tables their decks write.")
    parser.add_argument("figure", choices=["ac", "thd", "loop", "channel", "noise", "track", "track_vi"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--temp", type=float, default=None)
    args = parser.parse_args(argv)
    if not args.dir:
        print("measure: no run folder (SIGNOFF_DIR or --dir)", file=sys.stderr)
        return 2
    try:
        if args.figure == "noise":
            temperature = args.temp
            if temperature is None:
                if "SIGNOFF_TEMP" not in os.environ:
                    raise MeasureError("no temperature (SIGNOFF_TEMP or --temp)")
                temperature = float(os.environ["SIGNOFF_TEMP"])
            run_noise(args.dir, temperature)
        else:
            {"ac": run_ac, "thd": run_thd, "loop": run_loop,
             "channel": run_channel, "track": run_track, "track_vi": run_track_vi}[args.figure](args.dir)
    except MeasureError as error:
        print(f"measure {args.figure}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3

import argparse
import csv
import math
import os
import re
import sys
import tomllib

SCRIPT = "doc/plots.py"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
CONFIGS = ["signoff/kowsef.limits.toml", "signoff/kowsef.toml"]
FIGURE_SIZE = (6.4, 4.0)  # 640 x 400 px at 100 dpi
FIGURE_DPI = 100
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class InputError(Exception):
    pass


# READERS

def open_text(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{path}:{line}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise InputError(f"{path}:{line}: not a finite number: {text!r}")
    return value


def read_columns(path, count, header=None):
    """Numeric table of exactly count columns. With header, the first line must be exactly that
    comma-separated header; without, one line of names may stand at the top."""
    lines = [(index + 1, line) for index, line in enumerate(open_text(path).splitlines()) if line.strip()]
    if header is not None:
        if not lines or lines[0][1].strip() != header:
            raise InputError(f"{path}: header is not {header!r}")
        lines = lines[1:]
        split = lambda line: line.split(",")
    else:
        split = str.split
        if lines and not re.match(r"^\s*[-+.\d]", lines[0][1]):
            lines = lines[1:]
    if not lines:
        raise InputError(f"{path}: no rows")
    columns = [[] for _ in range(count)]
    for line_number, line in lines:
        fields = [field.strip() for field in split(line)]
        if len(fields) != count:
            raise InputError(f"{path}:{line_number}: {len(fields)} columns, expected {count}")
        for column, field in zip(columns, fields):
            column.append(number(field, path, line_number))
    return columns


def rising(values, path):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise InputError(f"{path}: first column does not rise")


def read_ac(path):
    """Frequency (Hz) and gain (dB) from a wrdata table of v(vout) real and imaginary parts."""
    frequency, real, imaginary = read_columns(path, 3)
    rising(frequency, path)
    gain = []
    for line, (re_part, im_part) in enumerate(zip(real, imaginary)):
        magnitude = math.hypot(re_part, im_part)
        if magnitude == 0:
            raise InputError(f"{path}: zero gain in row {line + 1}")
        gain.append(20 * math.log10(magnitude))
    return frequency, gain


def read_density(path):
    """Frequency (Hz) and output noise density (V/sqrt(Hz))."""
    frequency, density = read_columns(path, 2)
    rising(frequency, path)
    if any(value < 0 for value in density):
        raise InputError(f"{path}: negative noise density")
    return frequency, density


def read_spectrum(path):
    frequency, level = read_columns(path, 2, header="frequency_hz,level_dbfs")
    rising(frequency, path)
    return frequency, level


def read_sweep(path):
    amplitude, sndr = read_columns(path, 2, header="amplitude_db,sndr_db")
    rising(amplitude, path)
    return amplitude, sndr


def read_yield_curve(path):
    """Amplitude (Vpp), share at or below the limit with its interval, and the share of the model's
    own samples, from make yield's curve."""
    amplitude, share, low, high, model = read_columns(path, 5, header="amplitude_vpp,share,low,high,model_share")
    rising(amplitude, path)
    if any(not 0 <= value <= 1 for value in share + low + high + model) or any(a > b for a, b in zip(low, high)):
        raise InputError(f"{path}: shares must be fractions, each interval low to high")
    return amplitude, share, low, high, model


def read_values(path):
    """Rows of a signoff values.csv as (row, where, value) tuples."""
    text = open_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header is None or header[:3] != ["row", "where", "value"]:
        raise InputError(f"{path}: header does not start with row,where,value")
    rows = []
    for line, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise InputError(f"{path}:{line}: {len(fields)} fields, expected {len(header)}")
        rows.append((fields[0], fields[1], number(fields[2], path, line)))
    return rows


def row_at(rows, name, where, path):
    found = [value for row, place, value in rows if row == name and place == where]
    if len(found) != 1:
        raise InputError(f"{path}: {len(found)} values of {name} at {where}, expected 1")
    return found[0]


def samples(rows, name, count, path):
    """The values of a mismatch row, which must be exactly samples 1 to count at tt."""
    found = {place: value for row, place, value in rows if row == name}
    expected = [f"tt sample {index}" for index in range(1, count + 1)]
    missing = [place for place in expected if place not in found]
    if missing or len(found) != count:
        raise InputError(f"{path}: {name} has {len(found)} samples, missing {', '.join(missing) or 'none'}")
    return [found[place] for place in expected]


def printed(path, name):
    """The one value printed as "name = number" in a run log."""
    values = []
    for line_number, line in enumerate(open_text(path).splitlines(), start=1):
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            values.append(number(match.group(2), path, line_number))
    if len(values) != 1:
        raise InputError(f"{path}: {name} printed {len(values)} times, expected once")
    return values[0]


def offset_samples(spec, count):
    """Each sample's offset, from the offset bench's run folders."""
    return [printed(os.path.join(spec, "offset", f"tt_sample_{index}", "run.log"), "offset_mv")
            for index in range(1, count + 1)]


def temperature_runs(folder):
    """Temperature (C) and the tempco figures of each run of the temperature sweep."""
    bench = os.path.join(folder, "spec", "tempco")
    if not os.path.isdir(bench):
        raise InputError(f"{bench}: missing")
    runs = []
    for name in sorted(os.listdir(bench)):
        match = re.fullmatch(r"tt_temp_(-?\d+(?:\.\d+)?)", name)
        if not match:
            continue
        log = os.path.join(bench, name, "command.log")
        runs.append((float(match.group(1)),) + tuple(printed(log, figure) for figure in ("f3db_khz", "q", "gain_db"))
                    + (name,))
    if len(runs) < 2:
        raise InputError(f"{bench}: {len(runs)} temperature runs, expected a sweep")
    runs.sort()
    return runs


def limits(root):
    """Each [[spec]] row's min and max, from the configuration."""
    bounds = {}
    for name in CONFIGS:
        path = os.path.join(root, name)
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise InputError(f"{path}: {error}") from None
        for row in config.get("spec", []):
            bounds[row["name"]] = (row.get("min"), row.get("max"))
    return bounds


def bound(bounds, row, side):
    value = bounds.get(row, (None, None))[0 if side == "min" else 1]
    if value is None:
        raise InputError(f"no {side} limit for {row} in {', '.join(CONFIGS)}")
    return value


def conveyor_view(spec, bench, run="tt"):
    """Whether the bench ran the extracted conveyor, from the cells signoff gave it."""
    text = open_text(os.path.join(spec, bench, run, "cells.spice"))
    return "extracted conveyor" if re.search(r"^\*\s*ccii, extracted", text, re.M) else "schematic conveyor"


# PLOTS

def figure(title, source):
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=FIGURE_DPI)
    axes.set_title(title, fontsize=10)
    fig.text(0.01, 0.01, f"{source}; drawn by {SCRIPT}", fontsize=7, color="0.3")
    axes.grid(True, which="both", linewidth=0.3)
    return fig, axes


def save(fig, folder, name):
    path = os.path.join(folder, name)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=FIGURE_DPI)
    import matplotlib.pyplot as plt
    plt.close(fig)
    print(f"wrote {path}")


def plot_response(spec, bounds, folder, label):
    curves = {corner: read_ac(os.path.join(spec, "ac", corner, "ac.txt")) for corner in CORNERS}
    low, high = bound(bounds, "lp_f3db", "min"), bound(bounds, "lp_f3db", "max")
    fig, axes = figure("Low-pass response at the four corners, gain not normalised",
                       f"{conveyor_view(spec, 'ac')} in the channel, ac bench, {label}")
    for corner, (frequency, gain) in curves.items():
        axes.semilogx(frequency, gain, label=corner, linewidth=1)
    axes.axvspan(low * 1e3, high * 1e3, color="tab:green", alpha=0.12,
                 label=f"-3 dB window {low:g} to {high:g} kHz")
    axes.axhline(-3, color="0.4", linewidth=0.6, linestyle="--")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain vin to vout (dB)")
    axes.set_ylim(-40, 5)
    axes.legend(fontsize=8, loc="lower left")
    save(fig, folder, "response.png")


def plot_offset(spec, rows, bounds, folder, label):
    values = offset_samples(spec, 30)
    path = os.path.join(spec, "values.csv")
    sigma = row_at(rows, "offset", "tt, sigma of 30 samples", path)
    limit = bound(bounds, "offset", "max")
    fig, axes = figure("Output offset, 30 fixed-seed mismatch samples at tt",
                       f"{conveyor_view(spec, 'offset', 'tt_sample_1')} in the channel, offset bench, {label}")
    axes.hist(values, bins=12, color="tab:blue", edgecolor="white")
    axes.yaxis.get_major_locator().set_params(integer=True)
    for sign in (-1, 1):
        axes.axvline(sign * limit, color="tab:red", linewidth=1,
                     label=f"sigma limit, {limit:g} mV" if sign > 0 else None)
        axes.axvline(sign * sigma, color="tab:blue", linewidth=1, linestyle="--",
                     label=f"sigma, {sigma:.2f} mV" if sign > 0 else None)
    axes.set_xlabel("Output offset (mV)")
    axes.set_ylabel("Samples")
    axes.legend(fontsize=8)
    save(fig, folder, "offset.png")


def plot_thd(spec, rows, bounds, folder, label):
    values = samples(rows, "thd_mismatch", 30, os.path.join(spec, "values.csv"))
    limit = bound(bounds, "thd_mismatch", "max")
    met = sum(value <= limit for value in values)
    fig, axes = figure(f"THD at 1 kHz, 1 Vpp, 30 fixed-seed mismatch samples at tt ({met} met)",
                       f"{conveyor_view(spec, 'thd', 'tt_sample_1')} in the channel, thd bench, {label}")
    axes.hist(values, bins=12, color="tab:blue", edgecolor="white")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.axvline(limit, color="tab:red", linewidth=1, label=f"limit, {limit:g} dB")
    axes.set_xlabel("THD (dB)")
    axes.set_ylabel("Samples")
    axes.legend(fontsize=8)
    save(fig, folder, "thd_mismatch.png")


def plot_density(spec, folder, label):
    frequency, density = read_density(os.path.join(spec, "noise", "tt", "density.txt"))
    fig, axes = figure("Output noise density at tt, res_xhigh_po noise added",
                       f"{conveyor_view(spec, 'noise')} in the channel, noise bench, {label}")
    axes.loglog(frequency, [value * 1e9 for value in density], linewidth=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/sqrt(Hz))")
    save(fig, folder, "noise_density.png")


def plot_temperature(temperature, bounds, folder):
    runs = temperature_runs(temperature)
    celsius = [run[0] for run in runs]
    import matplotlib.pyplot as plt
    fig, panels = plt.subplots(3, 1, sharex=True, figsize=FIGURE_SIZE, dpi=FIGURE_DPI)
    panels[0].set_title("Cutoff, Q and gain over temperature at tt, res_xhigh_po coefficient restored",
                        fontsize=10)
    view = conveyor_view(os.path.join(temperature, "spec"), "tempco", runs[0][4])
    fig.text(0.01, 0.01, f"{view} in the channel, tempco bench, make temperature run {temperature}; drawn by {SCRIPT}",
             fontsize=7, color="0.3")
    for panel, column, row, name in zip(panels, (1, 2, 3), ("lp_f3db_silicon", "lp_q_silicon", "channel_gain_silicon"),
                                        ("f3db (kHz)", "Q", "Gain (dB)")):
        panel.plot(celsius, [run[column] for run in runs], marker="o", markersize=3, linewidth=1)
        panel.set_ylabel(name, fontsize=8)
        panel.grid(True, linewidth=0.3)
        panel.tick_params(labelsize=8)
        for side in ("min", "max"):
            panel.axhline(bound(bounds, row, side), color="tab:red", linewidth=0.8)
    panels[-1].set_xlabel("Temperature (C)")
    save(fig, folder, "temperature.png")


def plot_spectrum(records, folder):
    frequency, level = read_spectrum(os.path.join(records, "spectrum.csv"))
    fig, axes = figure("Long-record output spectrum", f"model, {records}")
    axes.semilogx(frequency, level, linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Level (dBFS)")
    save(fig, folder, "spectrum.png")


def plot_sweep(records, folder):
    amplitude, sndr = read_sweep(os.path.join(records, "sweep.csv"))
    fig, axes = figure("SNDR against input amplitude", f"model, {records}")
    axes.plot(amplitude, sndr, marker="o", markersize=3, linewidth=1)
    axes.set_xlabel("Input amplitude (dB)")
    axes.set_ylabel("SNDR (dB)")
    save(fig, folder, "sweep.png")


def plot_yield(folder, out, label):
    amplitude, share, low, high, model = read_yield_curve(os.path.join(folder, "yield_curve.csv"))
    log = os.path.join(folder, "yield.txt")
    largest = printed(log, "amplitude_99_vpp")
    largest_low, largest_high = (printed(log, name) for name in ("amplitude_99_low_vpp", "amplitude_99_high_vpp"))
    count = printed(log, "samples_per_amplitude")
    fig, axes = figure("Share of mismatch samples at or below -50 dB THD, 1 kHz at tt",
                       f"model with mismatch, {count:g} samples at each amplitude, {label}")
    axes.fill_between(amplitude, [100 * value for value in low], [100 * value for value in high], color="tab:blue",
                      alpha=0.2, label="95 % bootstrap interval")
    axes.plot(amplitude, [100 * value for value in share], linewidth=1, label="share through the linear map")
    axes.plot(amplitude, [100 * value for value in model], linestyle="none", marker="o", markersize=3,
              label=f"share of the model's own {count:g} samples")
    axes.axhline(99, color="tab:red", linewidth=0.8, linestyle="--", label="99 %")
    axes.axvspan(largest_low, largest_high, color="tab:red", alpha=0.1)
    axes.axvline(largest, color="tab:red", linewidth=1, label=f"99 % up to {largest:.2f} Vpp")
    axes.set_xlabel("Input amplitude (Vpp)")
    axes.set_ylabel("Samples at or below -50 dB (%)")
    axes.set_ylim(0, 101)
    axes.legend(fontsize=8, loc="lower left")
    save(fig, out, "yield.png")


def temperature_table(temperature):
    lines = ["| Temperature (C) | f3db (kHz) | Q | Gain (dB) |", "|---|---|---|---|"]
    lines += [f"| {celsius:g} | {f3db:.4f} | {q:.4f} | {gain:.3f} |"
              for celsius, f3db, q, gain, _ in temperature_runs(temperature)]
    return "\n".join(lines)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots")
    parser.add_argument("spec", nargs="?", default="build/signoff/kowsef/spec")
    parser.add_argument("records", nargs="?", default="build/records")
    parser.add_argument("--temperature", default="build/temperature")
    parser.add_argument("--yield-run", default="build/yield", help="folder of make yield")
    parser.add_argument("--yield-label", help="how the yield caption names its run (default: its folder)")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--label", help="how the captions name the sign-off run (default: its spec folder)")
    parser.add_argument("--only", help="comma-separated plots: response offset thd density temperature spectrum sweep "
                                       "yield")
    parser.add_argument("--table", action="store_true", help="print the temperature sweep's table and draw nothing")
    args = parser.parse_args(argv)

    try:
        if args.table:
            print(temperature_table(args.temperature))
            return 0
        import matplotlib
        matplotlib.use("Agg")
        root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        bounds = limits(root)
        label = args.label or f"sign-off run {args.spec}"
        os.makedirs(args.out, exist_ok=True)
        plots = {
            "response": lambda: plot_response(args.spec, bounds, args.out, label),
            "offset": lambda: plot_offset(args.spec, rows(), bounds, args.out, label),
            "thd": lambda: plot_thd(args.spec, rows(), bounds, args.out, label),
            "density": lambda: plot_density(args.spec, args.out, label),
            "temperature": lambda: plot_temperature(args.temperature, bounds, args.out),
            "spectrum": lambda: plot_spectrum(args.records, args.out),
            "sweep": lambda: plot_sweep(args.records, args.out),
            "yield": lambda: plot_yield(args.yield_run, args.out, args.yield_label or f"make yield run {args.yield_run}"),
        }
        rows = lambda: read_values(os.path.join(args.spec, "values.csv"))
        chosen = args.only.split(",") if args.only else list(plots)
        unknown = [name for name in chosen if name not in plots]
        if unknown:
            raise InputError(f"unknown plot {', '.join(unknown)}")
        for name in chosen:
            plots[name]()
    except InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

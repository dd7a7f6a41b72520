#!/usr/bin/env python3

import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

SOURCES = [os.path.join(ROOT, "model", "kowsef.sv"), os.path.join(ROOT, "model", "bench.sv")]
STEP = 1e-7
SINE_AMPLITUDE = 0.05

PASSIVES = ["vdd", "r0", "r1", "r2", "rq", "c1", "c2", "ch", "switch_ron"]
CONVEYOR = ["rx", "lx", "cx_p", "cx_n", "alpha_p", "alpha_n", "rz_p", "rz_n", "cz_p", "cz_n", "cy", "y_low", "y_high",
            "iq"]
CONVERTER = ["rx", "lx", "y_low", "y_high"]
FOLLOWER = ["gain", "offset", "swing_low", "swing_high", "cin", "rout", "handover", "handover_width"]


class ModelError(Exception):
    pass


# PARAMETERS

def parameter_lines(passives, conveyor, follower, converter):
    """The localparam lines of parameters.svh. Every parameter must be given, and none more."""
    groups = [("", PASSIVES, passives), ("CONVEYOR_", CONVEYOR, conveyor), ("FOLLOWER_", FOLLOWER, follower),
              ("CONVERTER_", CONVERTER, converter)]
    lines = []
    for prefix, names, values in groups:
        missing = [name for name in names if name not in values]
        extra = [name for name in values if name not in names]
        if missing or extra:
            raise ModelError(f"{prefix or 'passive '}parameters: missing {missing}, unknown {extra}")
        for name in names:
            value = float(values[name])
            if not math.isfinite(value):
                raise ModelError(f"{prefix}{name} is {value}")
            lines.append(f"localparam real {prefix}{name.upper()} = {value:.10e};")
    return lines


def write_parameters(folder, passives, conveyor, follower, converter):
    path = os.path.join(folder, "parameters.svh")
    with open(path, "w") as handle:
        handle.write("\n".join(parameter_lines(passives, conveyor, follower, converter)) + "\n")
    return path


# ICARUS

def build(folder, step=STEP):
    folder = os.path.abspath(folder)
    image = os.path.join(folder, "model.vvp")
    command = ["iverilog", "-g2012", "-I", folder, f"-Pbench.STEP={step!r}", "-o", image] + SOURCES
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise ModelError(f"iverilog: {(result.stderr or result.stdout).strip()}")
    return image


def simulate(image, folder, arguments, log_name):
    log = os.path.join(folder, log_name)
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", image] + arguments, cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or "bench: done" not in text:
        raise ModelError(f"vvp {' '.join(arguments)} failed (see {log})")


def sine_response(image, folder, frequencies, amplitude=SINE_AMPLITUDE):
    """Complex response from vin to the held output at each frequency, switch held in track."""
    frequencies = np.asarray(frequencies, dtype=float)
    stimulus = os.path.join(folder, "frequencies.txt")
    answer = os.path.join(folder, "response.txt")
    with open(stimulus, "w") as handle:
        handle.write("".join(f"{frequency:.9e}\n" for frequency in frequencies))
    if os.path.exists(answer):
        os.remove(answer)
    simulate(image, folder, ["+mode=sine", f"+frequencies={stimulus}", f"+out={answer}",
                             f"+amplitude={float(amplitude)!r}"], "sine.log")
    return read_response(answer, frequencies)


def read_response(path, frequencies):
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if rows.shape != (len(frequencies), 3) or not np.all(np.isfinite(rows)):
        raise ModelError(f"{path}: expected {len(frequencies)} rows of frequency, in-phase and quadrature")
    if not np.allclose(rows[:, 0], frequencies, rtol=1e-6):
        raise ModelError(f"{path}: frequencies do not match the stimulus")
    return rows[:, 1] + 1j * rows[:, 2]


# CUTOFF

def refined_grid(coarse, f3db, f90, span=0.02, points=17):
    grid = [coarse]
    for centre in (f3db, f90):
        grid.append(centre * np.linspace(1 - span, 1 + span, points))
    return np.unique(np.round(np.concatenate(grid), 6))


def lowpass(image, folder):
    """-3 dB frequency and Q of the model, measured as the ac bench measures the transistors.

    A coarse sweep finds the -3 dB and -90 degree points, and a fine one around each of them
    gives the figures.
    """
    coarse = np.concatenate(([100.0], np.logspace(3, math.log10(2e4), 27)))
    coarse_response = sine_response(image, folder, coarse)
    f3db, _ = figures(coarse, coarse_response)
    phase = np.degrees(np.unwrap(np.angle(coarse_response)))
    try:
        f90 = measure.crossing(coarse, phase, -90.0, falling=True)
    except MeasureError as error:
        raise ModelError(f"model response: {error}") from None
    grid = refined_grid(coarse, f3db, f90)
    return figures(grid, sine_response(image, folder, grid))


def figures(frequency, response):
    try:
        return measure.lowpass_figures(frequency, response)
    except MeasureError as error:
        raise ModelError(f"model response: {error}") from None

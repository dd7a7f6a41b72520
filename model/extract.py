#!/usr/bin/env python3

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from measure import MeasureError, column, read_table  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mismatch  # noqa: E402

REFERENCE_HZ = 100.0
FIT_LOW_HZ = 1e3
FIT_HIGH_HZ = 20e3
TRACKING_SLOPE = 0.5
CONVEYOR_LEVEL = "v(y)"
FOLLOWER_LEVEL = "v(in)"
PRINTED = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)\s*$", re.IGNORECASE | re.MULTILINE)


# SMALL-SIGNAL FITS

def at_reference(table, name):
    frequency = column(table, "frequency").real
    if abs(frequency[0] - REFERENCE_HZ) > 1e-6 * REFERENCE_HZ:
        raise MeasureError(f"the sweep starts at {frequency[0]:g} Hz, not {REFERENCE_HZ:g} Hz")
    return column(table, name)[0]


def slope_on_omega(frequency, values):
    """Least-squares slope of values against angular frequency, through the origin, over the fit band."""
    band = (frequency >= FIT_LOW_HZ * (1 - 1e-9)) & (frequency <= FIT_HIGH_HZ * (1 + 1e-9))
    if np.count_nonzero(band) < 3:
        raise MeasureError(f"fewer than three points between {FIT_LOW_HZ:g} and {FIT_HIGH_HZ:g} Hz")
    omega = 2 * math.pi * frequency[band]
    return float(np.sum(omega * values[band]) / np.sum(omega * omega))


def tracking_range(level, follows, centre):
    """Edges of the span around centre over which follows rises at least TRACKING_SLOPE per volt of level.

    The edges fall on points of the sweep, so they are found to within one of its steps.
    """
    if level.size < 5 or np.any(np.diff(level) <= 0):
        raise MeasureError("the sweep must rise over at least five points")
    if not level[0] < centre < level[-1]:
        raise MeasureError(f"the sweep does not reach {centre:g} V")
    slope = np.gradient(follows, level)
    middle = int(np.argmin(np.abs(level - centre)))
    if slope[middle] < TRACKING_SLOPE:
        raise MeasureError(f"the output does not follow at {centre:g} V (slope {slope[middle]:.3f})")
    low = middle
    while low > 0 and slope[low - 1] >= TRACKING_SLOPE:
        low -= 1
    high = middle
    while high < level.size - 1 and slope[high + 1] >= TRACKING_SLOPE:
        high += 1
    return float(level[low]), float(level[high])


def positive(name, value):
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} comes out as {value:g}, which is not a positive number")
    return value


# CONVEYOR

def conveyor_parameters(folder, vcm):
    """X impedance and capacitance, Z current gains and output impedances, Y capacitance and tracking range.

    ZP copies the X current and ZN copies it inverted. The X capacitance is taken from the part of each
    Z current that leads the X current, so it holds every current that the X node copies to Z.
    """
    y_run = read_table(os.path.join(folder, "conveyor_y.txt"), complex_columns=True)
    frequency = column(y_run, "frequency").real
    omega = 2 * math.pi * frequency
    x, ix = column(y_run, "v(x)"), column(y_run, "i(vix)")
    zp, zn = column(y_run, "i(vzp)"), column(y_run, "i(vzn)")

    load = positive("X load resistance", float((at_reference(y_run, "v(x)") / at_reference(y_run, "i(vix)")).real))
    x_impedance = (1 - x) / ix
    rx = float(x_impedance[0].real)
    lx = slope_on_omega(frequency, x_impedance.imag)
    alpha_p = positive("ZP current gain", float((at_reference(y_run, "i(vzp)") / at_reference(y_run, "i(vix)")).real))
    alpha_n = positive("ZN current gain", float((-at_reference(y_run, "i(vzn)") / at_reference(y_run, "i(vix)")).real))
    cx_p = slope_on_omega(frequency, (zp / ix).imag / (alpha_p * (x / ix).real))
    cx_n = slope_on_omega(frequency, (-zn / ix).imag / (alpha_n * (x / ix).real))
    cy = slope_on_omega(frequency, -column(y_run, "i(vy)").imag)

    parameters = {"rx": rx, "lx": lx, "cx_p": cx_p, "cx_n": cx_n, "alpha_p": alpha_p, "alpha_n": alpha_n, "cy": cy,
                  "load": load}
    for pin in ("zp", "zn"):
        run = read_table(os.path.join(folder, f"conveyor_{pin}.txt"), complex_columns=True)
        current = column(run, f"i(v{pin})")
        parameters[f"rz_{pin[1]}"] = positive(f"{pin.upper()} output resistance", -1 / float(at_reference(run, f"i(v{pin})").real))
        parameters[f"cz_{pin[1]}"] = slope_on_omega(column(run, "frequency").real, -current.imag)

    dc = read_table(os.path.join(folder, "conveyor_dc.txt"))
    parameters["y_low"], parameters["y_high"] = tracking_range(column(dc, CONVEYOR_LEVEL), column(dc, "v(x)"), vcm)
    with open(os.path.join(folder, "run.log")) as handle:
        parameters["iq"] = quiescent_current(handle.read())
    return parameters


def converter_parameters(folder, vcm):
    """X impedance and tracking range of the V-I conveyor, which has no Z outputs."""
    y_run = read_table(os.path.join(folder, "converter_y.txt"), complex_columns=True)
    frequency = column(y_run, "frequency").real
    x_impedance = (1 - column(y_run, "v(x)")) / column(y_run, "i(vix)")
    positive("X load resistance", float((at_reference(y_run, "v(x)") / at_reference(y_run, "i(vix)")).real))
    parameters = {"rx": float(x_impedance[0].real), "lx": slope_on_omega(frequency, x_impedance.imag)}
    dc = read_table(os.path.join(folder, "converter_dc.txt"))
    parameters["y_low"], parameters["y_high"] = tracking_range(column(dc, CONVEYOR_LEVEL), column(dc, "v(x)"), vcm)
    return parameters


def quiescent_current(log_text):
    """Quiescent current of each half of the X stage, from the copies of the two halves at rest.

    The deck prints the PMOS half's copy on ZP and the NMOS half's mirrored copy on ZN. Their
    geometric mean is the IQ of the class-AB law ip in = IQ^2.
    """
    pmos = positive("PMOS half at rest", printed(log_text, "half_p"))
    nmos = positive("NMOS half at rest", printed(log_text, "half_n"))
    if not 0.5 < pmos / nmos < 2:
        raise MeasureError(f"the halves at rest differ too much ({pmos:g} and {nmos:g} A)")
    return math.sqrt(pmos * nmos)


# FOLLOWER AND SWITCH

def printed(text, name):
    values = [float(match.group(2)) for match in PRINTED.finditer(text) if match.group(1).lower() == name]
    if len(values) != 1:
        raise MeasureError(f"{name} is printed {len(values)} times, not once")
    return values[0]


def follower_parameters(folder, vcm):
    """Gain, offset, swing, input capacitance, output resistance, the hand-over and the switch resistance."""
    in_run = read_table(os.path.join(folder, "follower_in.txt"), complex_columns=True)
    out_run = read_table(os.path.join(folder, "follower_out.txt"), complex_columns=True)
    dc = read_table(os.path.join(folder, "follower_dc.txt"))
    level, out = column(dc, FOLLOWER_LEVEL), column(dc, "v(out)")
    low, high = tracking_range(level, out, vcm)
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    return {
        "gain": positive("follower gain", float(at_reference(in_run, "v(out)").real)),
        "offset": float(np.interp(vcm, level, out) - vcm),
        "swing_low": float(np.interp(low, level, out)),
        "swing_high": float(np.interp(high, level, out)),
        "cin": slope_on_omega(column(in_run, "frequency").real, -column(in_run, "i(vin)").imag),
        "rout": positive("follower output resistance", float(at_reference(out_run, "v(out)").real)),
        "switch_ron": positive("switch resistance", printed(log, "switch_ron")),
        **handover(dc),
    }


def handover(dc):
    """Centre and width of the input pairs' hand-over, from the NMOS pair's tail current on the staircase."""
    try:
        centre, width = mismatch.handover(column(dc, FOLLOWER_LEVEL), column(dc, "tail_n"))
    except mismatch.MismatchError as error:
        raise MeasureError(f"follower hand-over: {error}") from None
    return {"handover": centre, "handover_width": width}

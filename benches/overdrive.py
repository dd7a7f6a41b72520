#!/usr/bin/env python3

import argparse
import os
import sys

import numpy as np

from measure import MeasureError, column, read_table


def settling_time(time, signal, start, tolerance, rest_window):
    """Time after start until signal stays within tolerance of its resting level.

    The resting level is the mean over the last rest_window of the record.
    Returns (seconds, settled); settled is False when the signal is still
    outside the tolerance within the rest window itself.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 16 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise over at least sixteen points")
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    rest_start = time[-1] - rest_window
    if rest_start <= start:
        raise MeasureError("the record ends before the rest window")
    rest = float(np.mean(signal[time >= rest_start]))
    after = time >= start
    outside = np.nonzero(np.abs(signal[after] - rest) > tolerance)[0]
    if outside.size == 0:
        return 0.0, True
    last = time[after][outside[-1]]
    return last - start, last < rest_start


def supply_figures(time, supply_current, quiet, burst_start):
    """Mean supply current over the quiet interval and the peak from the burst on."""
    time = np.asarray(time, dtype=float)
    drawn = -np.asarray(supply_current, dtype=float)
    resting = (time >= quiet[0]) & (time <= quiet[1])
    if np.count_nonzero(resting) < 4:
        raise MeasureError("too few points before the burst")
    return float(np.mean(drawn[resting])), float(np.max(drawn[time >= burst_start]))


def startup_peak(time, supply_current, end):
    """Peak supply current from the start of the record, through the supply ramp, to end."""
    time = np.asarray(time, dtype=float)
    drawn = -np.asarray(supply_current, dtype=float)
    ramp = time <= end
    if np.count_nonzero(ramp) < 4:
        raise MeasureError("too few points in the power-up")
    return float(np.max(drawn[ramp]))


def run(folder, burst_end=3e-3, burst_start=1e-3, tolerance=1e-3, small_scale=0.25, rest_window=0.5e-3):
    figures = {}
    for name, scale in (("large", 1.0), ("small", small_scale)):
        table = read_table(os.path.join(folder, f"overdrive_{name}.txt"))
        time = column(table, "time")
        output = column(table, "v(vout)") - column(table, "v(vcm)")
        seconds, settled = settling_time(time, output, burst_end, tolerance * scale, rest_window)
        resting, peak = supply_figures(time, column(table, "i(vdd)"), (burst_start / 2, burst_start), burst_start)
        figures[name] = (seconds, settled, resting, peak)
        if name == "large":
            start = startup_peak(time, column(table, "i(vdd)"), burst_start / 2)

    seconds, settled, resting, peak = figures["large"]
    print(f"recovery_us = {seconds * 1e6:.1f}")
    print(f"recovered = {int(settled)}")
    print(f"linear_settling_us = {figures['small'][0] * 1e6:.1f}")
    print(f"idd_rest_ua = {resting * 1e6:.3f}")
    print(f"idd_peak_ua = {peak * 1e6:.3f}")
    print(f"idd_peak_small_ua = {figures['small'][3] * 1e6:.3f}")
    print(f"idd_start_peak_ua = {start * 1e6:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Recovery and supply current of the KOWSEF channel after a 2 Vpp burst.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        print("overdrive: no run folder (SIGNOFF_DIR or --dir)", file=sys.stderr)
        return 2
    try:
        run(args.dir)
    except MeasureError as error:
        print(f"overdrive: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3

import argparse
import math
import os
import re
import sys

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
LOGS = ["command.log", "post.log"]

CROSSINGS = ["ss_cold_low_rc", "ff_hot_low_rc", "ff_hot_high_rc", "ss_hot_low_rc"]
# (bench, figure, title, limit, worst of repeated values)
CROSSING_ROWS = [
    ("ccii_track", "track_err_mv", "Conveyor tracking error (mV)", "at most 5 (specification)", max),
    ("ccii_track", "zp_gain_err_pct", "ZP current-gain error (%)", "within 0.5 (target)", max),
    ("ccii_track", "zn_gain_err_pct", "ZN current-gain error (%)", "within 0.5 (target)", max),
    ("ccii_vi_track", "track_err_mv", "V-I conveyor tracking error (mV)", "at most 5 (specification)", max),
    ("ccii_loop", "pm_deg", "Conveyor phase margin, lowest (deg)", "at least 55 (specification)", min),
    ("ccii_loop", "gm_db", "Conveyor gain margin, lowest (dB)", "at least 6 (target)", min),
    ("bias_compliance", "sink_excess_mv", "Unit sink Vds over vdsat + 4kT/q (mV)", "above 0 (project)", min),
    ("bias_compliance", "source_excess_mv", "Unit source Vsd over vdsat + 4kT/q (mV)", "above 0 (project)", min),
    ("follower_dc", "track_uv", "Follower tracking, 0.3 to 1.5 V (uV)", "none", max),
    ("follower_loop", "follower_pm_deg", "Follower phase margin, lowest (deg)", "at least 55 (specification)", min),
    ("loop", "pm_deg", "Conveyor phase margin in the channel, lowest (deg)", "at least 55 (specification)", min),
    ("loop", "follower_pm_deg", "Follower phase margin in the channel, lowest (deg)", "at least 55 (specification)", min),
    ("tempco", "f3db_khz", "Low-pass -3 dB frequency (kHz)", "3.75 to 6.25 (specification)", max),
    ("tempco", "q", "Q", "0.62 to 0.80 (specification)", max),
    ("tempco", "gain_db", "Gain to the held sample at 1 kHz (dB)", "-0.5 to 0.5 (specification)", max),
]

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
OVERDRIVE_COLUMNS = [
    ("recovery_us", "Recovery (us)", max),
    ("recovered", "Recovered", min),
    ("linear_settling_us", "Settling at 0.5 Vpp (us)", max),
    ("idd_rest_ua", "Supply before (uA)", max),
    ("idd_peak_ua", "Supply peak (uA)", max),
    ("idd_peak_small_ua", "Supply peak at 0.5 Vpp (uA)", max),
    ("idd_start_peak_ua", "Supply peak at power-up (uA)", max),
]

MISSING = ("no run", "not printed")


def read_results(folder, benches, corners):
    """{(bench, corner): {figure: [values as printed]}} from the logs that each run left in the folder.

    A run prints its figures as "name = value" in command.log (command benches) or
    post.log (decks with a post script). A run without either is left out.
    """
    results = {}
    for bench in benches:
        for corner in corners:
            run = os.path.join(folder, bench, corner)
            logs = [os.path.join(run, name) for name in LOGS if os.path.isfile(os.path.join(run, name))]
            if not logs:
                continue
            figures = {}
            for log in logs:
                with open(log) as handle:
                    for line in handle:
                        match = FIGURE.match(line)
                        if match:
                            figures.setdefault(match.group(1), []).append(match.group(2))
            results[(bench, corner)] = figures
    return results


def cell(results, bench, corner, figure, worst):
    """The worst of the values that a run printed for a figure, to four significant digits.

    A figure that is printed more than once (one a loop or level) shows its worst value.
    A value that is not a finite number counts as missing.
    """
    if (bench, corner) not in results:
        return MISSING[0]
    if figure not in results[(bench, corner)]:
        return MISSING[1]
    try:
        values = [float(text) for text in results[(bench, corner)][figure]]
    except ValueError:
        return MISSING[1]
    if not all(math.isfinite(value) for value in values):
        return MISSING[1]
    return f"{worst(values):.4g}"


def crossings_table(results):
    lines = ["| Bench | Figure | Limit or target | " + " | ".join(CROSSINGS) + " |",
             "|---|---|---|" + "---|" * len(CROSSINGS)]
    for bench, figure, title, limit, worst in CROSSING_ROWS:
        cells = [cell(results, bench, corner, figure, worst) for corner in CROSSINGS]
        lines.append(f"| {bench} | {title} | {limit} | " + " | ".join(cells) + " |")
    return lines


def overdrive_table(results):
    lines = ["| Corner | " + " | ".join(title for _, title, _ in OVERDRIVE_COLUMNS) + " |",
             "|---|" + "---|" * len(OVERDRIVE_COLUMNS)]
    for corner in CORNERS:
        cells = [cell(results, "overdrive", corner, figure, worst) for figure, _, worst in OVERDRIVE_COLUMNS]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Markdown table of a record from the run folders of signoff sim.")
    parser.add_argument("record", choices=["crossings", "overdrive"])
    parser.add_argument("folder", help="the spec folder of the run, for example build/crossings/spec")
    args = parser.parse_args(argv)
    if args.record == "crossings":
        benches = sorted({row[0] for row in CROSSING_ROWS})
        results = read_results(args.folder, benches, CROSSINGS)
        table = crossings_table(results)
    else:
        results = read_results(args.folder, ["overdrive"], CORNERS)
        table = overdrive_table(results)
    if not results:
        print(f"records_table: no run in {args.folder}", file=sys.stderr)
        return 1
    print(f"Generated by `doc/records_table.py {args.record}` from `{args.folder}`.\n")
    print("\n".join(table))
    gaps = sum(text.strip() in MISSING for line in table[2:] for text in line.strip("| ").split(" | "))
    if gaps:
        print(f"records_table: {gaps} figures missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

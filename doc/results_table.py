#!/usr/bin/env python3
# Generator of the README's results table: python3 doc/results_table.py build/signoff/kowsef/spec/values.csv

import csv
import statistics
import sys
from collections import defaultdict

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]

# row, title, bench, limit, which corner figure is the worst, coefficient
ROWS = [
    ("lp_f3db", "Low-pass -3 dB frequency (kHz)", "ac", "3.75 to 6.25", "min", "dropped"),
    ("lp_f3db_silicon", "Low-pass -3 dB frequency (kHz)", "tempco", "3.75 to 6.25", "min", "restored"),
    ("lp_q", "Q", "ac", "0.62 to 0.80", "min", "dropped"),
    ("lp_q_silicon", "Q", "tempco", "0.62 to 0.80", "min", "restored"),
    ("thd", "THD, 1 kHz, 1 Vpp (dB)", "thd", "at most -50", "max", "dropped"),
    ("tracking", "Conveyor tracking error (mV)", "track", "at most 5", "max", "dropped"),
    ("conveyor_pm", "Conveyor phase margin, lowest (deg)", "loop", "at least 55", "min", "dropped"),
    ("follower_pm", "Follower phase margin, lowest (deg)", "loop", "at least 55", "min", "dropped"),
    ("noise", "Output noise, 10 Hz to 5 kHz (uV rms)", "noise", "at most 60", "max", "restored"),
    ("supply_current", "Supply current at rest (uA)", "idd", "at most 20", "max", "dropped"),
    ("supply_current_signal", "Supply current, 1 Vpp at 1 kHz (uA)", "thd", "at most 20", "max", "dropped"),
    ("channel_gain", "Gain to the held sample at 1 kHz (dB)", "channel", "-0.5 to 0.5", "max", "dropped"),
    ("channel_gain_silicon", "Gain to the held sample at 1 kHz (dB)", "tempco", "-0.5 to 0.5", "max", "restored"),
    ("channel_alias", "Rejection of 15 kHz folded to 5 kHz (dB)", "channel", "at least 13", "min", "dropped"),
    ("model_agreement", "Model -3 dB frequency against the transistors (%)", "model", "at most 3", "max", "dropped"),
]
# rows run at each supply of the corner, shown as the range over the supplies, after the filter shape
SHAPE_ROWS = 4
SUPPLY = [
    ("lp_f3db_supply", "Low-pass -3 dB frequency, 1.71 to 1.89 V (kHz)", "ac", "3.75 to 6.25", "dropped"),
    ("lp_f3db_silicon_supply", "Low-pass -3 dB frequency, 1.71 to 1.89 V (kHz)", "tempco", "3.75 to 6.25", "restored"),
    ("lp_q_supply", "Q, 1.71 to 1.89 V", "ac", "0.62 to 0.80", "dropped"),
    ("lp_q_silicon_supply", "Q, 1.71 to 1.89 V", "tempco", "0.62 to 0.80", "restored"),
]
SAMPLED = [
    ("offset", "Output offset sigma, 30 samples at tt (mV)", "offset", "at most 10"),
]
DISTRIBUTED = [
    ("thd_mismatch", "THD of 30 samples at tt (dB)", "thd", "at most -50 each"),
]


def read(path):
    values = defaultdict(lambda: defaultdict(list))
    with open(path) as handle:
        for record in csv.DictReader(handle):
            values[record["row"]][record["where"]].append(float(record["value"]))
    return values


def supply_lines(values):
    lines = []
    for row, title, bench, limit, coefficient in SUPPLY:
        cells = []
        for corner in CORNERS:
            found = [value for where, items in values[row].items() if where.split()[0] == corner for value in items]
            cells.append(f"{min(found):.4g} to {max(found):.4g}" if found else "")
        lines.append(f"| {title} | {bench} | {coefficient} | {limit} | " + " | ".join(cells) + " |")
    return lines


def table(values):
    lines = ["| Row | Bench | Coefficient | Limit | " + " | ".join(CORNERS) + " |",
             "|---|---|---|---|" + "---|" * len(CORNERS)]
    for number, (row, title, bench, limit, worst, coefficient) in enumerate(ROWS):
        if number == SHAPE_ROWS:
            lines += supply_lines(values)
        cells = []
        for corner in CORNERS:
            found = values[row].get(corner)
            if not found:
                cells.append("")
            else:
                cells.append(f"{(min if worst == 'min' else max)(found):.4g}")
        lines.append(f"| {title} | {bench} | {coefficient} | {limit} | " + " | ".join(cells) + " |")
    for row, title, bench, limit in SAMPLED:
        found = [value for items in values[row].values() for value in items]
        shown = f"{max(found):.4g}" if found else ""
        lines.append(f"| {title} | {bench} | dropped | {limit} | {shown} | | | |")
    for row, title, bench, limit in DISTRIBUTED:
        found = [value for items in values[row].values() for value in items]
        if found:
            met = sum(value <= -50 for value in found)
            shown = (f"worst {max(found):.4g}, median {statistics.median(found):.4g}, "
                     f"{met} of {len(found)} met")
        else:
            shown = ""
        lines.append(f"| {title} | {bench} | dropped | {limit} | {shown} | | | |")
    return lines


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kowsef/spec/values.csv"
    print("\n".join(table(read(path))))

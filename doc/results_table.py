#!/usr/bin/env python3

import csv
import sys
from collections import defaultdict

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
ROWS = [
    ("lp_f3db", "Low-pass -3 dB frequency (kHz)", "ac", "3.75 to 6.25", "min"),
    ("lp_q", "Q", "ac", "0.62 to 0.80", "min"),
    ("thd", "THD, 1 kHz, 1 Vpp (dB)", "thd", "at most -50", "max"),
    ("tracking", "Conveyor tracking error (mV)", "track", "at most 5", "max"),
    ("conveyor_pm", "Conveyor phase margin, lowest (deg)", "loop", "at least 55", "min"),
    ("follower_pm", "Follower phase margin, lowest (deg)", "loop", "at least 55", "min"),
    ("noise", "Output noise, 10 Hz to 5 kHz (uV rms)", "noise", "at most 60", "max"),
    ("supply_current", "Supply current (uA)", "idd", "at most 20", "max"),
    ("channel_gain", "Gain to the held sample at 1 kHz (dB)", "channel", "-0.5 to 0.5", "max"),
    ("channel_alias", "Rejection of 15 kHz folded to 5 kHz (dB)", "channel", "at least 13", "min"),
]
SAMPLED = [
    ("offset", "Output offset sigma, 30 samples at tt (mV)", "offset", "at most 10"),
    ("thd_mismatch", "THD, worst of 30 samples at tt (dB)", "thd", "at most -50"),
]


def main(path):
    values = defaultdict(lambda: defaultdict(list))
    with open(path) as handle:
        for record in csv.DictReader(handle):
            values[record["row"]][record["where"]].append(float(record["value"]))

    print("| Row | Bench | Limit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row, title, bench, limit, worst in ROWS:
        cells = []
        for corner in CORNERS:
            found = values[row].get(corner)
            if not found:
                cells.append("")
            elif len(found) == 1:
                cells.append(f"{found[0]:.4g}")
            else:
                cells.append(f"{(min if worst == 'min' else max)(found):.4g}")
        print(f"| {title} | {bench} | {limit} | " + " | ".join(cells) + " |")
    for row, title, bench, limit in SAMPLED:
        found = [value for where, items in values[row].items() for value in items]
        shown = f"{max(found):.4g}" if found else ""
        print(f"| {title} | {bench} | {limit} | {shown} | | | |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kowsef/spec/values.csv")

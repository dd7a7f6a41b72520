#!/usr/bin/env python3

import argparse
import csv
import os
import shutil
import statistics
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# (configuration, bench, rows)
RUNS = [
    ("benches/spread.toml", "copy", ["zp_p", "zp_n", "zp_even", "zn_even", "conveyor_supply"]),
    ("signoff/kowsef.toml", "thd", ["thd_mismatch"]),
]
NETLISTS = [("schematic", ["--schematic"]), ("extracted", [])]


class SpreadError(Exception):
    pass


def read_values(path, rows):
    """{row: {sample: value}} of the mismatch samples in a values.csv."""
    if not os.path.isfile(path):
        raise SpreadError(f"missing {path}")
    found = {row: {} for row in rows}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            where = record["where"]
            if record["row"] in found and " sample " in where:
                found[record["row"]][int(where.rsplit(" ", 1)[1])] = float(record["value"])
    for row, values in found.items():
        if not values:
            raise SpreadError(f"{path} has no samples of {row}")
    return found


def describe(values, limit=None):
    numbers = list(values.values())
    text = f"{statistics.median(numbers):.2f} | {statistics.pstdev(numbers):.2f} | {min(numbers):.2f} to {max(numbers):.2f}"
    if limit is not None:
        text += f" | {sum(number <= limit for number in numbers)} of {len(numbers)}"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch spread on the schematic and on the extracted conveyor")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "spread"))
    parser.add_argument("--signoff", default="signoff")
    arguments = parser.parse_args(argv)
    if shutil.which(arguments.signoff) is None:
        raise SpreadError(f"{arguments.signoff} is not installed")

    results = {}
    for configuration, bench, rows in RUNS:
        for netlist, options in NETLISTS:
            folder = os.path.join(arguments.out, f"{bench}_{netlist}")
            command = [arguments.signoff, "sim", configuration, bench, "--corner", "tt", "--samples",
                       str(arguments.samples), "-j", str(arguments.jobs), "--out", folder, *options]
            os.makedirs(arguments.out, exist_ok=True)
            with open(folder + ".log", "w") as log:
                subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            found = read_values(os.path.join(folder, "spec", "values.csv"), rows)
            for row, values in found.items():
                results[(row, netlist)] = values
            print(f"spread: {bench} on the {netlist} done", file=sys.stderr, flush=True)

    print("| Figure | Netlist | Median | Sigma | Range | At most -50 dB |")
    print("|---|---|---|---|---|---|")
    for _, _, rows in RUNS:
        for row in rows:
            for netlist, _ in NETLISTS:
                limit = -50.0 if row == "thd_mismatch" else None
                print(f"| {row} | {netlist} | {describe(results[(row, netlist)], limit)} |" + " |" * (limit is None))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        sys.exit(1)

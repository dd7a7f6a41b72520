#!/usr/bin/env python3

import argparse
import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import extract  # noqa: E402
import mismatch  # noqa: E402
from measure import MeasureError  # noqa: E402
from mismatch import MismatchError  # noqa: E402

TRANSISTOR_ROW = "thd_mismatch"
FIGURES = ["thd_db", "hd2_db", "hd3_db"]


# TABLES

def transistor_figures(spec, corner="tt"):
    """{sample: (THD, HD2, HD3)} of a thd run with samples, and the nominal run's, dB.

    THD is the row that signoff judged, and HD2 and HD3 come from the same run's post script.
    """
    judged = mismatch.read_samples(os.path.join(spec, "values.csv"), [TRANSISTOR_ROW])[TRANSISTOR_ROW]
    folders, nominal = mismatch.sample_folders(os.path.join(spec, "thd"), corner)
    if set(folders) != set(judged):
        raise MismatchError(f"{spec}: the run folders and values.csv hold other samples")
    found = {}
    for sample, folder in folders.items():
        figures = post_figures(folder)
        if abs(figures[0] - judged[sample]) > 0.01:
            raise MismatchError(f"{folder}: THD {figures[0]} in post.log against {judged[sample]} in values.csv")
        found[sample] = figures
    return found, post_figures(nominal)


def post_figures(folder):
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise MismatchError(f"missing {path}")
    with open(path) as handle:
        text = handle.read()
    try:
        return tuple(extract.printed(text, name) for name in FIGURES)
    except MeasureError as error:
        raise MismatchError(f"{path}: {error}") from None


def model_figures(samples_csv):
    """Rows of (THD, HD2, HD3) of the model samples in a samples.csv that model/mismatch.py wrote, dB."""
    if not os.path.isfile(samples_csv):
        raise MismatchError(f"missing {samples_csv}")
    rows = []
    with open(samples_csv) as handle:
        for record in csv.DictReader(handle):
            try:
                rows.append([float(record[name]) for name in FIGURES])
            except (KeyError, TypeError, ValueError):
                raise MismatchError(f"{samples_csv}: a row without its figures") from None
    rows = np.array(rows)
    if rows.size == 0 or not np.all(np.isfinite(rows)):
        raise MismatchError(f"{samples_csv} holds no finite samples")
    return rows


def with_floor(thd_db, floor_db):
    """THD with a nominal distortion of floor_db added in power, dB."""
    return 10 * np.log10(10 ** (np.asarray(thd_db, dtype=float) / 10) + 10 ** (floor_db / 10))


def table(rows):
    lines = ["| Samples | Count | Median (dB) | Upper quartile (dB) | Worst (dB) | At or below -50 dB | 95 % interval |",
             "|---|---|---|---|---|---|---|"]
    for label, summary in rows:
        low, high = summary["interval"]
        lines.append(f"| {label} | {summary['count']} | {summary['median']:.2f} | {summary['upper_quartile']:.2f} | "
                     f"{summary['worst']:.2f} | {summary['met']} | {100 * low:.0f} to {100 * high:.0f} % |")
    return "\n".join(lines)


# PLOT

def plot(path, transistor, model, floor_db, limit=mismatch.THD_LIMIT_DB):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.0), dpi=100, sharey=True)
    model_colour, transistor_colour = "tab:blue", "tab:red"
    curves = [
        (0, model[:, 0], f"model, {len(model)}", "-", model_colour),
        (0, with_floor(model[:, 0], floor_db), f"model + nominal {floor_db:.1f} dB", ":", model_colour),
        (0, transistor[:, 0], f"extracted, {len(transistor)}", "-", transistor_colour),
        (1, model[:, 1], f"model, {len(model)}", "-", model_colour),
        (1, transistor[:, 1], f"extracted, {len(transistor)}", "-", transistor_colour),
    ]
    for panel, values, label, style, colour in curves:
        ordered = np.sort(values)
        axes[panel].step(ordered, np.arange(1, ordered.size + 1) / ordered.size, style, where="post", label=label,
                         color=colour, linewidth=1.2)
    for panel, name in enumerate(("THD", "HD2")):
        axes[panel].axvline(limit, color="grey", linestyle="--", linewidth=0.8)
        axes[panel].set_xlabel(f"{name} at 1 kHz, 1 Vpp, tt (dB)")
        axes[panel].set_xlim(-75, -30)
        axes[panel].grid(alpha=0.3)
        axes[panel].legend(loc="upper left", fontsize=7)
    axes[0].set_ylabel("Share of samples at or below")
    axes[0].set_ylim(0, 1)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of the model's mismatch samples beside the transistors'.")
    parser.add_argument("--model", required=True, help="samples.csv of model/mismatch.py")
    parser.add_argument("--transistors", nargs="+", required=True, help="spec folders of thd runs with samples")
    parser.add_argument("--plot", help="PNG to draw")
    args = parser.parse_args(argv)
    try:
        model = model_figures(args.model)
        runs = [transistor_figures(spec) for spec in args.transistors]
        every = np.array([figures for samples, _ in runs for figures in samples.values()])
        floors = [nominal[0] for _, nominal in runs]
        if max(floors) - min(floors) > 0.01:
            raise MismatchError(f"the nominal runs differ ({floors})")
        floor = floors[0]
        rows = [(f"extracted, {spec}", mismatch.thd_summary([figures[0] for figures in samples.values()]))
                for spec, (samples, _) in zip(args.transistors, runs)]
        rows += [("extracted, all", mismatch.thd_summary(every[:, 0])),
                 ("model", mismatch.thd_summary(model[:, 0])),
                 (f"model with the nominal {floor:.2f} dB added in power", mismatch.thd_summary(with_floor(model[:, 0], floor)))]
        print(table(rows))
        print()
        print("HD2")
        print(table([("extracted, all", mismatch.thd_summary(every[:, 1])), ("model", mismatch.thd_summary(model[:, 1]))]))
        print()
        print("HD3")
        print(table([("extracted, all", mismatch.thd_summary(every[:, 2])), ("model", mismatch.thd_summary(model[:, 2]))]))
        if args.plot:
            plot(args.plot, every, model, floor)
    except (MismatchError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

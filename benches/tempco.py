#!/usr/bin/env python3

import argparse
import contextlib
import io
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The kit's res_xhigh_po body coefficients, about tnom = 25 C. tc1 depends on the sheet
# resistance of the corner.
TC1_BASE = -1.47e-3
TC1_PER_OHM = -5e-7
TC2 = 2.7e-6
TNOM = 25.0
SHEET_OHMS = {"typ": 2000.0, "high": 2300.0, "low": 1700.0}

MATERIAL = "res_xhigh_po"
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")
INLINE_COMMENT = re.compile(r"(^|\s)(\$|;|//)")
INCLUDE = re.compile(r"^\s*\.(include|inc)\s+(\S+)\s*$", re.IGNORECASE)
FAILED_RUN = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|no such vector|"
                        r"cannot open|could not find", re.IGNORECASE | re.MULTILINE)

PRINTED = re.compile(r"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(?![\w.])",
                     re.MULTILINE)

NOT_A_NUMBER = re.compile(r"^[ \t]*[A-Za-z_]\w*[ \t]*=[ \t]*[+-]?(?:nan|inf)\b", re.IGNORECASE | re.MULTILINE)

BENCHES = ["ac", "channel"]


class ScaleError(Exception):
    pass


class SimulationError(Exception):
    pass


# COEFFICIENT

def sheet_ohms(corner_res):
    if corner_res not in SHEET_OHMS:
        raise ScaleError(f"unknown resistor corner {corner_res!r}")
    return SHEET_OHMS[corner_res]


def length_factor(temperature_c, sheet):
    """Factor on a res_xhigh_po body length that restores the body's temperature coefficient."""
    tc1 = TC1_BASE + TC1_PER_OHM * sheet
    delta = temperature_c - TNOM
    return 1 + tc1 * delta + TC2 * delta * delta


# NETLIST SCALING

def split_comment(line):
    match = INLINE_COMMENT.search(line)
    if match is None:
        return line, ""
    return line[:match.start()], line[match.start():]


def statements(text):
    """Group physical lines into items: ("comment", [line]) or ("statement", [line, continuations...]).

    A '+' line continues the last statement, even across comment lines, as in ngspice.
    """
    items = []
    last_statement = None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            items.append(("comment", [line]))
        elif stripped.startswith("+"):
            if last_statement is None:
                raise ScaleError(f"continuation with nothing to continue: {line.strip()}")
            last_statement[1].append(line)
        else:
            last_statement = ("statement", [line])
            items.append(last_statement)
    return items


def scale_statement(lines, factor, where):
    """Return (new lines, scaled?) for one statement."""
    codes, comments = [], []
    for index, line in enumerate(lines):
        code, comment = split_comment(line)
        if index > 0:
            code = code.strip()[1:]
        codes.append(code.strip())
        if comment:
            comments.append(comment.strip())
    code = re.sub(r"\s*=\s*", "=", " ".join(part for part in codes if part))
    if MATERIAL not in code.lower():
        return lines, False

    tokens = code.split()
    if not tokens[0].lower().startswith("x"):
        raise ScaleError(f"{where}: {MATERIAL} named outside an instance: {code}")
    first_parameter = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
    if first_parameter < 2 or MATERIAL not in tokens[first_parameter - 1].lower():
        raise ScaleError(f"{where}: {MATERIAL} is not the model of {tokens[0]}: {code}")
    if any(MATERIAL in token.lower() for token in tokens[first_parameter:]):
        raise ScaleError(f"{where}: {MATERIAL} named in a parameter of {tokens[0]}")

    lengths = [k for k in range(first_parameter, len(tokens)) if tokens[k].split("=", 1)[0].lower() == "l"]
    if len(lengths) != 1:
        raise ScaleError(f"{where}: {tokens[0]} has {len(lengths)} length parameters, not one")
    key, value = tokens[lengths[0]].split("=", 1)
    number = NUMBER.match(value)
    if number is None or float(number.group(1)) <= 0:
        raise ScaleError(f"{where}: length of {tokens[0]} can't be read: {value!r}")
    tokens[lengths[0]] = f"{key}={float(number.group(1)) * factor:.9g}{number.group(2)}"

    line = " ".join(tokens)
    if comments:
        line += "  " + " ".join(comments)
    return [line], True


def scale_text(text, factor, where="netlist"):
    """Scale every res_xhigh_po body length in a netlist. Returns (text, instances scaled)."""
    out, count = [], 0
    for kind, lines in statements(text):
        if kind == "statement":
            lines, scaled = scale_statement(lines, factor, f"{where}: {lines[0].strip()[:40]}")
            count += scaled
        out.extend(lines)
    return "\n".join(out) + "\n", count


def resolve_include(path, including_file, root):
    if os.path.isabs(path):
        return path
    for base in (os.path.dirname(including_file), root):
        candidate = os.path.normpath(os.path.join(base, path))
        if os.path.isfile(candidate):
            return candidate
    raise ScaleError(f"{including_file}: include {path} not found")


def scale_tree(path, factor, out_folder, root=ROOT, copies=None):
    """Scale a project file and every project file it includes into out_folder.

    Includes that reach outside the project (the kit) are kept as they are.
    Returns (text of the scaled file, instances scaled over the tree).
    """
    if copies is None:
        copies = {}
    with open(path) as handle:
        text = handle.read()
    lines, total = [], 0
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            target = resolve_include(match.group(2).strip("\"'"), path, root)
            inside = os.path.commonpath([os.path.abspath(target), root]) == root
            if inside:
                if target not in copies:
                    relative = os.path.relpath(target, root)
                    copy = os.path.join(out_folder, relative)
                    copies[target] = copy
                    scaled, count = scale_tree(target, factor, out_folder, root, copies)
                    os.makedirs(os.path.dirname(copy), exist_ok=True)
                    with open(copy, "w") as handle:
                        handle.write(scaled)
                    total += count
                line = f".include {copies[target]}"
        lines.append(line)
    scaled, count = scale_text("\n".join(lines), factor, os.path.relpath(path, root))
    return scaled, total + count


# RUNS

def bench_deck(bench, header, netlist, factor, folder, source=None):
    """Write the bench's deck on scaled copies. Returns (deck path, instances scaled in the levels)."""
    if source is None:
        source = os.path.join(ROOT, "benches", f"{bench}.spice")
    scaled, count = scale_tree(source, factor, os.path.join(folder, "scaled"))
    title, _, body = scaled.partition("\n")
    deck = os.path.join(folder, f"{bench}.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return deck, count


def simulate(deck, folder):
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    failed = FAILED_RUN.search(text)
    if result.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit code {result.returncode}"
        raise SimulationError(f"{deck}: {reason} (see {log})")


def scaled_cells(run_folder, netlist, factor):
    """Write the cells with every res_xhigh_po length scaled. Returns (path, instances scaled)."""
    with open(netlist) as handle:
        cells, cell_count = scale_text(handle.read(), factor, os.path.basename(netlist))
    if cell_count == 0:
        raise ScaleError(f"{netlist} holds no {MATERIAL}, so nothing would be restored")
    scaled_netlist = os.path.join(run_folder, "cells.tempco.spice")
    with open(scaled_netlist, "w") as handle:
        handle.write(cells)
    return scaled_netlist, cell_count


def printed_figures(text):
    """Every "name = number" line that a deck printed, in order. A figure printed as nan fails."""
    unreadable = NOT_A_NUMBER.search(text)
    if unreadable:
        raise SimulationError(f"the deck printed {unreadable.group(0).strip()}")
    return [(match.group(1), float(match.group(2))) for match in PRINTED.finditer(text)]


def measured(post, folder, temperature_c):
    """What measure.py prints for the named figure from the tables in folder."""
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        code = measure.main([post, "--dir", folder, "--temp", str(temperature_c)])
    if code != 0:
        raise SimulationError(f"measure.py {post} found no figure in {folder}")
    return buffer.getvalue()


def run_deck(run_folder, header, netlist, temperature_c, corner_res, source, post=None):
    """Run one deck on scaled cells, and measure.py on its tables when post names a figure.

    Returns the printed figures, after the scaling figures.
    """
    factor = length_factor(temperature_c, sheet_ohms(corner_res))
    scaled_netlist, cell_count = scaled_cells(run_folder, netlist, factor)
    name = os.path.splitext(os.path.basename(source))[0]
    folder = os.path.join(run_folder, name)
    os.makedirs(folder, exist_ok=True)
    deck, count = bench_deck(name, header, scaled_netlist, factor, folder, source=source)
    simulate(deck, folder)
    if post:
        figures = printed_figures(measured(post, folder, temperature_c))
    else:
        with open(os.path.join(folder, "run.log")) as handle:
            figures = printed_figures(handle.read())
    if not figures:
        raise SimulationError(f"{deck} printed no figure")
    return [("xhigh_length_factor", factor), ("xhigh_cell_instances", cell_count),
            ("xhigh_deck_instances", count)] + figures


def run(run_folder, header, netlist, temperature_c, corner_res):
    factor = length_factor(temperature_c, sheet_ohms(corner_res))
    scaled_netlist, cell_count = scaled_cells(run_folder, netlist, factor)

    figures = {"xhigh_length_factor": factor, "xhigh_cell_instances": cell_count}
    for bench in BENCHES:
        folder = os.path.join(run_folder, bench)
        os.makedirs(folder, exist_ok=True)
        deck, count = bench_deck(bench, header, scaled_netlist, factor, folder)
        if count == 0:
            raise ScaleError(f"the {bench} bench's levels hold no {MATERIAL}")
        simulate(deck, folder)
        if bench == "ac":
            f3db, q = measure.ac_figures(folder)
            figures.update(f3db_khz=f3db / 1e3, q=q)
        else:
            figures.update(measure.channel_figures(folder))
    return figures


def add_run_arguments(parser):
    """The run folder, header, netlist, temperature and resistor corner, from signoff's environment."""
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--res", default=os.environ.get("SIGNOFF_RES"))


def run_temperature(args):
    """Check that every run input is given, and return the corner's temperature."""
    for name in ("dir", "header", "netlist", "res"):
        if not getattr(args, name):
            raise ScaleError(f"no {name} (SIGNOFF_{name.upper()} or --{name})")
    temperature = args.temp
    if temperature is None:
        if "SIGNOFF_TEMP" not in os.environ:
            raise ScaleError("no temperature (SIGNOFF_TEMP or --temp)")
        temperature = float(os.environ["SIGNOFF_TEMP"])
    return temperature


def main(argv=None):
    parser = argparse.ArgumentParser(description="ac and channel benches with the res_xhigh_po temperature coefficient restored.")
    add_run_arguments(parser)
    parser.add_argument("--deck", help="run this deck alone and print what it prints")
    parser.add_argument("--post", choices=["ac", "loop", "track", "track_vi"], help="figures of the --deck run from measure.py")
    args = parser.parse_args(argv)
    try:
        temperature = run_temperature(args)
        if args.post and not args.deck:
            raise ScaleError("--post needs --deck")
        paths = (os.path.abspath(args.dir), os.path.abspath(args.header), os.path.abspath(args.netlist))
        if args.deck:
            printed = run_deck(*paths, temperature, args.res, os.path.abspath(args.deck), args.post)
        else:
            figures = run(*paths, temperature, args.res)
    except (ScaleError, SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"tempco: {error}", file=sys.stderr)
        return 1
    if args.deck:
        for name, value in printed:
            print(f"{name} = {value:.6g}")
        return 0
    print(f"xhigh_length_factor = {figures['xhigh_length_factor']:.5f}")
    print(f"xhigh_cell_instances = {figures['xhigh_cell_instances']}")
    print(f"f3db_khz = {figures['f3db_khz']:.4f}")
    print(f"q = {figures['q']:.4f}")
    print(f"gain_db = {figures['gain_db']:.3f}")
    print(f"alias_db = {figures['alias_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

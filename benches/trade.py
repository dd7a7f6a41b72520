#!/usr/bin/env python3

import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LIMITS
THD_LIMIT_DB = -50.0
NOISE_LIMIT_UV = 60.0
SUPPLY_LIMIT_UA = 20.0
PM_LIMIT_DEG = 55.0
CUTOFF_WINDOW_KHZ = (3.75, 6.25)
Q_WINDOW = (0.62, 0.80)
HD2_TARGET_PCT = 0.08  # every one of 30 samples at -50 dB with 90 % confidence

# A sample whose supply current under signal leaves this range sits on a false DC solution
SANE_SUPPLY_UA = (1.0, 100.0)

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
NOISE_CORNERS = ["tt", "ss_hot"]

DEVICE = re.compile(r"^(X\w+)((?:\s+[^\s=$;]+)+?)\s+(sky130_fd_pr__\w+)((?:\s+\w+=\S+)*)(\s*[$;].*)?$")
NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class TradeError(Exception):
    pass


# DEVICE GROUPS
# The kit's models are binned in L, so a copy keeps the geometry of the X device that it copies.
# A W=100 L=5 copy of the W=50 L=2.5 pfet carries 9.4 % less current, so the ZN copies grow
# together with the X devices and every device sized as them. Cascodes keep their size.
COPIES = ["XMXP", "XMXN", "XMZPP", "XMZPN", "XMZNP", "XMZNN", "XMRA1", "XMRB1", "XMLP", "XMLN"]
MIRRORS = ["XMMNI", "XMMNO", "XMMPI", "XMMPO"]
ZN_PATH = ["XMXP", "XMXPC", "XMXN", "XMXNC", "XMZNP", "XMZNPC", "XMZNN", "XMZNNC", "XMMNI", "XMMNIC", "XMMNO",
           "XMMNOC", "XMMPI", "XMMPIC", "XMMPO", "XMMPOC"]

# 0.354 uA of X quiescent current at tt, against 0.176 uA at W = 55 and 0.98
QUIESCENT_X2 = {"XMRA2": ("width", 16), "XMRB2": ("width", 0.446)}


def scaled(names, factor):
    return {name: ("scale", factor) for name in names}


def merged(*parts):
    result = {}
    for part in parts:
        for name, change in part.items():
            if name in result:
                raise TradeError(f"{name} is changed twice")
            result[name] = change
    return result


# HALF IMPEDANCE AT NA
# R0 and R2 at half hold the gain. C2 doubled would hold the pole but needs 1/Rq = 1/Rq0 - 1/R0,
# which is negative, so C1 doubles and Rq halves, and every coefficient of the biquad holds.
# Rq is longer than half (77.2 against 90.8 um) because the second conveyor's compensation
# current on ZN lowers Q by half as much against half of R2.
HALF_R_LENGTH = 30.26
HALF_RQ_LENGTH = 77.2
HALF_IMPEDANCE = [
    ("vi.spice", "XR0", ("set", "L", HALF_R_LENGTH)),
    ("biquad.spice", "XR2", ("set", "L", HALF_R_LENGTH)),
    ("biquad.spice", "XRQ", ("set", "L", HALF_RQ_LENGTH)),
    ("biquad.spice", "XC1A", ("duplicate", "XC1E")),
    ("biquad.spice", "XC1B", ("duplicate", "XC1F")),
    ("biquad.spice", "XC1C", ("duplicate", "XC1G")),
    ("biquad.spice", "XC1D", ("duplicate", "XC1H")),
]


class Block:
    def __init__(self, label, file_name, instance, cell):
        self.label = label
        self.file_name = file_name
        self.instance = instance
        self.cell = cell


BLOCKS = {
    "vi": Block("V-I conveyor", "vi.spice", "XCONV", "ccii_vi"),
    "first": Block("first conveyor", "biquad.spice", "XCONV1", "ccii"),
    "second": Block("second conveyor", "biquad.spice", "XCONV2", "ccii"),
    "driver": Block("driver follower", "kowsef.spice", "XDRIVER", "follower"),
}


class Change:
    """Device changes of one block, with its mismatch off, or off in the devices listed in ideal."""

    def __init__(self, devices=None, mismatch=True, ideal=()):
        self.devices = devices or {}
        self.mismatch = mismatch
        self.ideal = list(ideal)

    def frees(self):
        return not self.mismatch or bool(self.ideal)


class Point:
    def __init__(self, name, label, blocks=None, passives=None):
        self.name = name
        self.label = label
        self.blocks = blocks or {}
        self.passives = passives or []
        unknown = [key for key in self.blocks if key not in BLOCKS]
        if unknown:
            raise TradeError(f"point {name}: unknown blocks {unknown}")

    def bound_of(self):
        """The block whose mismatch the point leaves out wholly, or None for a design point."""
        if self.passives or len(self.blocks) != 1:
            return None
        key, change = next(iter(self.blocks.items()))
        return key if not change.mismatch and not change.devices else None

    def frees(self):
        return any(change.frees() for change in self.blocks.values())


def second(devices=None, mismatch=True, ideal=()):
    return {"second": Change(devices, mismatch, ideal)}


def bound(block):
    return {block: Change(mismatch=False)}


# Design points change the second conveyor unless they name other blocks, and bound points leave
# the mismatch of one block out. A new point is one more entry.
POINTS = [
    Point("baseline", "Present channel, second conveyor written as the variant", second()),
    Point("copy4", "X devices and copies area x4 (W, L x2)", second(scaled(COPIES, 2))),
    Point("mirror4", "ZN mirrors area x4 (W, L x2)", second(scaled(MIRRORS, 2))),
    Point("both4", "Copies and mirrors area x4", second(scaled(COPIES + MIRRORS, 2))),
    Point("iq2", "Quiescent current x2 (XMRA2 W=16, XMRB2 W=0.446)", second(dict(QUIESCENT_X2))),
    Point("both4_iq2", "Copies and mirrors area x4, quiescent x2",
          second(merged(scaled(COPIES + MIRRORS, 2), QUIESCENT_X2))),
    Point("copy4_iq2", "X devices and copies area x4, quiescent x2",
          second(merged(scaled(COPIES, 2), QUIESCENT_X2))),
    Point("mirror4_iq2", "ZN mirrors area x4, quiescent x2", second(merged(scaled(MIRRORS, 2), QUIESCENT_X2))),
    Point("half_z", "R0, R2 x0.5, C1 x2, Rq 0.57 MOhm", second(), passives=HALF_IMPEDANCE),
    Point("zn_ideal", "Second conveyor's ZN path (X devices, ZN copies, mirrors, cascodes) without mismatch",
          second(ideal=ZN_PATH)),
    Point("vi_ideal", "V-I conveyor without mismatch", bound("vi")),
    Point("first_ideal", "First conveyor without mismatch", bound("first")),
    Point("second_ideal", "Second conveyor without mismatch", bound("second")),
    Point("driver_ideal", "Driver follower without mismatch", bound("driver")),
]
POINT_NAMES = [point.name for point in POINTS]


def bound_point(block, points=POINTS):
    for point in points:
        if point.bound_of() == block:
            return point
    return None


# NETLIST VARIANTS

def format_number(value):
    text = f"{value:.6g}"
    if "e" in text:
        raise TradeError(f"{value} is out of range for a size in um")
    return text


def parameters_of(text):
    pairs = re.findall(r"(\w+)=(\S+)", text)
    keys = [key.lower() for key, _ in pairs]
    if len(set(keys)) != len(keys):
        raise TradeError(f"a parameter repeats in {text.strip()!r}")
    return pairs


def number(value, where):
    if not NUMBER.match(value):
        raise TradeError(f"{where}: {value!r} is not a number")
    return float(value)


def resize_device(line, change):
    """A MOS line with ("scale", f) on W and L, or ("width", w) on W alone.

    Junction areas follow W, and perimeters grow by twice the change of W.
    """
    match = DEVICE.match(line)
    if not match:
        raise TradeError(f"not a kit device line: {line.strip()!r}")
    name, pins, model, text, _ = match.groups()
    if "fet" not in model:
        raise TradeError(f"{name} is a {model}, not a MOS device")
    kind, value = change
    if not isinstance(value, (int, float)) or value <= 0:
        raise TradeError(f"{name}: {kind} {value!r} is not a positive number")
    pairs = parameters_of(text)
    values = {key.lower(): number(raw, f"{name} {key}") for key, raw in pairs}
    for key in ("w", "l"):
        if key not in values:
            raise TradeError(f"{name} has no {key.upper()}")

    if kind == "scale":
        width, length = values["w"] * value, values["l"] * value
    elif kind == "width":
        width, length = value, values["l"]
    else:
        raise TradeError(f"{name}: unknown change {kind!r}")
    new = {"w": width, "l": length}
    for key in ("ad", "as"):
        if key in values:
            new[key] = values[key] * width / values["w"]
    for key in ("pd", "ps"):
        if key in values:
            new[key] = values[key] + 2 * (width - values["w"])

    settings = " ".join(f"{key}={format_number(new[key.lower()])}" if key.lower() in new else f"{key}={raw}"
                        for key, raw in pairs)
    return f"{name}{pins} {model} {settings}  $ trade: {kind} {format_number(value)}"


def ideal_subcircuit(lines, name, ideal):
    """Move the ideal devices into a subcircuit of their own with mismatch_factor at 0.

    Returns the conveyor's lines, with one instance in place of the first moved device, and the
    new subcircuit's lines.
    """
    kept, moved, ports, place = [], [], [], None
    for line in lines:
        first = line.split()[0] if line.split() else ""
        if first not in ideal:
            kept.append(line)
            continue
        match = DEVICE.match(line)
        if not match:
            raise TradeError(f"not a kit device line: {line.strip()!r}")
        for net in match.group(2).split():
            if net not in ports:
                ports.append(net)
        moved.append(line)
        if place is None:
            place = len(kept)
    found = [line.split()[0] for line in moved]
    missing = [device for device in ideal if found.count(device) != 1]
    if missing:
        raise TradeError(f"devices not found once in the conveyor: {missing}")
    kept.insert(place, f"XIDEAL {' '.join(ports)} {name}  $ trade: devices without mismatch")
    inner = [f".subckt {name} {' '.join(ports)}", ".param mismatch_factor=0"] + moved + [f".ends {name}"]
    return kept, inner


def cell_variant(text, cell, name, changes, mismatch=True, ideal=()):
    """The subcircuit cell renamed to name, with {device: change} applied.

    Without mismatch, the kit's mismatch_factor is 0 for every device of the variant, and the
    devices listed in ideal take it from a subcircuit of their own.
    """
    header = re.compile(rf"^\.subckt\s+{re.escape(cell)}\b", re.IGNORECASE | re.MULTILINE)
    ender = re.compile(rf"^\.ends(?:\s+{re.escape(cell)})?[ \t]*$", re.IGNORECASE | re.MULTILINE)
    if (len(header.findall(text)) != 1 or len(ender.findall(text)) != 1
            or len(re.findall(r"^\.subckt\s", text, re.IGNORECASE | re.MULTILINE)) != 1):
        raise TradeError(f"the netlist of {cell} needs one .subckt {cell} and one .ends, and no other subcircuit")
    lines, found = [], {}
    for line in text.splitlines():
        first = line.split()[0] if line.split() else ""
        if first in changes:
            found[first] = found.get(first, 0) + 1
            line = resize_device(line, changes[first])
        lines.append(line)
    missing = [device for device in changes if found.get(device) != 1]
    if missing:
        raise TradeError(f"devices not found once in {cell}: {missing}")
    inner = []
    if ideal:
        lines, inner = ideal_subcircuit(lines, f"{name}_ideal", ideal)
    result = header.sub(f".subckt {name}", "\n".join(lines) + "\n")
    if not mismatch:
        result = re.sub(rf"^(\.subckt {name}\b.*)$", r"\1\n.param mismatch_factor=0", result, count=1,
                        flags=re.MULTILINE)
    result = ender.sub(f".ends {name}", result)
    return result + "".join(line + "\n" for line in inner)


def one_instance(text, file_name, instance):
    found = re.findall(rf"^{re.escape(instance)}\s.*$", text, re.MULTILINE)
    if len(found) != 1:
        raise TradeError(f"{file_name} has {len(found)} lines for {instance}, not one")
    return found[0]


def use_variant(text, file_name, instance, cell, name):
    line = one_instance(text, file_name, instance)
    code, dollar, comment = line.partition("$")
    tokens = code.split()
    if tokens.count(cell) != 1 or tokens[-1] != cell:
        raise TradeError(f"{instance} does not end on the {cell} subcircuit: {line!r}")
    return text.replace(line, " ".join(tokens[:-1] + [name]) + (f"  ${comment}" if dollar else ""), 1)


def edit_passive(text, file_name, instance, edit):
    """("set", KEY, value) sets one parameter, and ("duplicate", NEW) repeats the line as NEW."""
    line = one_instance(text, file_name, instance)
    if edit[0] == "set":
        _, key, value = edit
        code = line.partition("$")[0]
        pattern = re.compile(rf"(\s{key}=)(\S+)", re.IGNORECASE)
        if len(pattern.findall(code)) != 1:
            raise TradeError(f"{file_name} {instance} has no single {key}")
        code = pattern.sub(lambda match: match.group(1) + format_number(value), code)
        return text.replace(line, f"{code.rstrip()}  $ trade: {key}={format_number(value)}", 1)
    if edit[0] == "duplicate":
        new_name = edit[1]
        if re.search(rf"^{re.escape(new_name)}\s", text, re.MULTILINE):
            raise TradeError(f"{file_name} already has {new_name}")
        return text.replace(line, line + "\n" + new_name + line[len(instance):], 1)
    raise TradeError(f"unknown passive edit {edit[0]!r}")


def variant_name(block):
    return f"trade_{block}"


def write_point(tree, point, root=ROOT):
    """Copy circuits, benches and signoff under tree, with the point's blocks as variants."""
    if os.path.isdir(tree):
        shutil.rmtree(tree)
    os.makedirs(tree)
    for part in ("circuits", "benches", "signoff"):
        shutil.copytree(os.path.join(root, part), os.path.join(tree, part))

    texts, originals = {}, {}

    def text_of(file_name):
        if file_name not in texts:
            with open(os.path.join(tree, "circuits", file_name)) as handle:
                texts[file_name] = originals[file_name] = handle.read()
        return texts[file_name]

    variants = {}
    for key, change in point.blocks.items():
        block, name = BLOCKS[key], variant_name(key)
        variants.setdefault(block.file_name, []).append(
            (block, cell_variant(text_of(f"{block.cell}.spice"), block.cell, name, change.devices, change.mismatch,
                                 change.ideal)))
        texts[block.file_name] = use_variant(text_of(block.file_name), block.file_name, block.instance,
                                             block.cell, name)
    for file_name, instance, edit in point.passives:
        if file_name not in ("biquad.spice", "vi.spice"):
            raise TradeError(f"passive edits are for biquad.spice and vi.spice, not {file_name}")
        texts[file_name] = edit_passive(text_of(file_name), file_name, instance, edit)
    for file_name, written in variants.items():
        for block, variant in written:
            texts[file_name] += (f"\n* {block.label.upper()} OF TRADE POINT {point.name.upper()}\n"
                                 f"* Generated by benches/trade.py from circuits/{block.cell}.spice.\n" + variant)

    for file_name, text in texts.items():
        if text == originals[file_name]:
            continue
        with open(os.path.join(tree, "circuits", file_name), "w") as handle:
            handle.write(text)


def tree_of(root=ROOT):
    """The last commit that changed the netlists, benches or configuration that a point copies,
    marked when the work tree differs from it. The trade script itself does not count."""
    paths = ["--", "circuits", "benches", "signoff", ":(exclude)benches/trade.py"]
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--abbrev=7"] + paths, cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"] + paths, cwd=root, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise TradeError(f"the commit of {root} can't be read: {error}")
    if not commit:
        raise TradeError(f"the commit of {root} can't be read")
    return commit + (" with changes" if changes else "")


# STATISTICS

def hd2_rms_pct(hd2_db):
    """Rms over the samples of the HD2 amplitude, in % of the fundamental."""
    values = list(hd2_db)
    if not values:
        raise TradeError("no HD2 values")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TradeError(f"HD2 value {value!r} is not a finite number")
    amplitudes = [100 * 10 ** (value / 20) for value in values]
    return math.sqrt(sum(amplitude ** 2 for amplitude in amplitudes) / len(amplitudes))


def on_false_solution(idd_signal_ua):
    return not SANE_SUPPLY_UA[0] <= idd_signal_ua <= SANE_SUPPLY_UA[1]


def mismatch_summary(samples, limit=THD_LIMIT_DB):
    """Figures of the thd_mismatch row from {sample: (thd_db, hd2_db, idd_signal_ua)}.

    A sample on a false DC solution has no distortion figure of the circuit, so it is named in
    "invalid" and left out of every count and statistic.
    """
    if not samples:
        raise TradeError("no samples")
    invalid = sorted(index for index, value in samples.items() if on_false_solution(value[2]))
    thd = {index: value[0] for index, value in samples.items() if index not in invalid}
    if not thd:
        raise TradeError("no sample has a valid operating point")
    worst = max(thd, key=lambda index: thd[index])
    return {
        "hd2_rms_pct": hd2_rms_pct(samples[index][1] for index in thd),
        "thd_worst_db": thd[worst],
        "worst_sample": worst,
        "thd_median_db": statistics.median(thd.values()),
        "met": sum(value <= limit for value in thd.values()),
        "samples": len(thd),
        "invalid": invalid,
    }


# RUN FOLDERS

def read_figures(path):
    """Every 'name = number' line of a log, as {name: [values in order]}."""
    if not os.path.isfile(path):
        raise TradeError(f"missing {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match and NUMBER.match(match.group(2)):
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def one_figure(path, name):
    values = read_figures(path).get(name)
    if not values:
        raise TradeError(f"{path} lacks {name}")
    return values[-1]


def read_samples(spec, samples):
    found = {}
    for sample in range(1, samples + 1):
        folder = os.path.join(spec, "thd", f"tt_sample_{sample}")
        post = os.path.join(folder, "post.log")
        found[sample] = (one_figure(post, "thd_db"), one_figure(post, "hd2_db"),
                         one_figure(os.path.join(folder, "run.log"), "idd_signal_ua"))
    return found


def lowest_margin(spec, corners):
    """(margin, corner, loop) of the lowest conveyor phase margin over the corners."""
    lowest = None
    for corner in corners:
        figures = read_figures(os.path.join(spec, "loop", corner, "post.log"))
        margins = {name: values[-1] for name, values in figures.items()
                   if re.match(r"^pm_(input|first|second)_(low|mid|high)_deg$", name)}
        if len(margins) != 9:
            raise TradeError(f"loop at {corner} gave {len(margins)} conveyor margins, not 9")
        for name, value in sorted(margins.items()):
            if lowest is None or value < lowest[0]:
                lowest = (value, corner, name[3:-4])
    return lowest


def read_corners(corners_spec, noise_spec):
    result = {"f3db_khz": {}, "q": {}, "thd_db": {}, "noise_uv": {}}
    for corner in CORNERS:
        ac = os.path.join(corners_spec, "ac", corner, "post.log")
        result["f3db_khz"][corner] = one_figure(ac, "f3db_khz")
        result["q"][corner] = one_figure(ac, "q")
        thd = os.path.join(corners_spec, "thd", corner)
        if on_false_solution(one_figure(os.path.join(thd, "run.log"), "idd_signal_ua")):
            raise TradeError(f"the nominal thd run at {corner} sits on a false DC solution")
        result["thd_db"][corner] = one_figure(os.path.join(thd, "post.log"), "thd_db")
    thd = os.path.join(corners_spec, "thd", "tt")
    result["hd2_db"] = one_figure(os.path.join(thd, "post.log"), "hd2_db")
    result["idd_signal_ua"] = one_figure(os.path.join(thd, "run.log"), "idd_signal_ua")
    result["pm"] = lowest_margin(corners_spec, CORNERS)
    for corner in NOISE_CORNERS:
        log = os.path.join(noise_spec, "noise", corner, "command.log")
        result["noise_uv"][corner] = one_figure(log, "noise_uv")
    return result


def read_point(folder, samples):
    tree = os.path.join(folder, "tree.txt")
    if not os.path.isfile(tree):
        raise TradeError(f"missing {tree}")
    with open(tree) as handle:
        commit = handle.read().strip()
    if not commit:
        raise TradeError(f"{tree} is empty")
    figures = mismatch_summary(read_samples(os.path.join(folder, "mismatch", "spec"), samples))
    figures.update(read_corners(os.path.join(folder, "corners", "spec"), os.path.join(folder, "noise", "spec")))
    figures["tree"] = commit
    return figures


# RUNS

def commands(folder, samples, jobs, signoff):
    base = [signoff, "sim", "signoff/kowsef.toml"]
    tail = ["--schematic", "-j", str(jobs)]
    return [
        ("mismatch", base + ["thd", "--corner", "tt", "--samples", str(samples)] + tail
         + ["--out", os.path.join(folder, "mismatch")]),
        ("noise", base + ["noise", "--corner", ",".join(NOISE_CORNERS), "--samples", "0"] + tail
         + ["--out", os.path.join(folder, "noise")]),
        ("corners", base + ["thd", "loop", "ac", "--corner", ",".join(CORNERS), "--samples", "0"] + tail
         + ["--out", os.path.join(folder, "corners")]),
    ]


def run_point(point, out, samples, jobs, signoff, present, reuse=False):
    """Run a point's three simulations and read them. present is the tree that they run on."""
    folder = os.path.abspath(os.path.join(out, point.name))
    if reuse:
        try:
            figures = read_point(folder, samples)
            if figures["tree"] == present:
                return figures
        except TradeError:
            pass
    os.makedirs(folder, exist_ok=True)
    for name in ("tree.txt", "tree", "mismatch", "noise", "corners"):
        path = os.path.join(folder, name)
        if os.path.isdir(path):
            shutil.rmtree(path)
        elif os.path.exists(path):
            os.remove(path)
    tree = os.path.join(folder, "tree")
    write_point(tree, point)
    for name, command in commands(folder, samples, jobs, signoff):
        started = time.time()
        with open(os.path.join(folder, f"{name}.log"), "w") as log:
            log.write(" ".join(command) + "\n")
            log.flush()
            subprocess.run(command, cwd=tree, stdout=log, stderr=subprocess.STDOUT)
        print(f"trade: {point.name} {name} took {time.time() - started:.0f} s", file=sys.stderr, flush=True)
    with open(os.path.join(folder, "tree.txt"), "w") as handle:
        handle.write(present + "\n")
    return read_point(folder, samples)


# TABLE

COLUMNS = ["Point", "Change", "Tree", "HD2 rms (%)", "Against baseline (dB)", "Block's share (%)",
           "Nominal HD2, tt (dB)", "THD worst (dB)", "THD median (dB)", "Met", "Noise tt / ss_hot (uV)",
           "Supply at full swing, tt (uA)", "Lowest conveyor margin (deg)", "Cutoff ss_hot / ff_cold (kHz)", "Span",
           "Q", "Nominal THD, worst (dB)", "Limits missed"]
LIMITS = ["Limit", "", "", f"{HD2_TARGET_PCT} for 30 of 30", "", "", "", f"{THD_LIMIT_DB:g}", "", "30 of 30",
          f"{NOISE_LIMIT_UV:g}", f"{SUPPLY_LIMIT_UA:g}", f"{PM_LIMIT_DEG:g}",
          f"{CUTOFF_WINDOW_KHZ[0]} to {CUTOFF_WINDOW_KHZ[1]}", f"{CUTOFF_WINDOW_KHZ[1] / CUTOFF_WINDOW_KHZ[0]:.4f}",
          f"{Q_WINDOW[0]} to {Q_WINDOW[1]}", f"{THD_LIMIT_DB:g}", ""]
ROTATION = ["rotation", "Attempt 7, X device and copy rotated at 30 kHz, on the design before the X-port change "
            "(recorded, not rerun). Needs a 60 kHz clock locked to the sampling clock, two new cells with "
            "32 switches, and a sequencer with its bench, flow and logic fault",
            "before the X-port change", "", "", "", "", "-43.7", "-54.1", "21 of 30", "58.1 / 56.2", "14.6 at rest", "68.0", "3.752 / 6.237", "1.6623",
            "", "-55.5 (ss_cold)", "thd_mismatch"]


def span(figures):
    return figures["f3db_khz"]["ff_cold"] / figures["f3db_khz"]["ss_hot"]


def missed(figures):
    """Limits that a point misses. The cutoff counts by its span, because C1 and C2 scaled together
    move both ends alike."""
    checks = [
        ("thd_mismatch", figures["met"] < figures["samples"]),
        ("noise", max(figures["noise_uv"].values()) > NOISE_LIMIT_UV),
        ("supply", figures["idd_signal_ua"] > SUPPLY_LIMIT_UA),
        ("margin", figures["pm"][0] < PM_LIMIT_DEG),
        ("cutoff span", span(figures) > CUTOFF_WINDOW_KHZ[1] / CUTOFF_WINDOW_KHZ[0]),
        ("Q", not all(Q_WINDOW[0] <= value <= Q_WINDOW[1] for value in figures["q"].values())),
        ("thd", max(figures["thd_db"].values()) > THD_LIMIT_DB),
    ]
    return [name for name, failed in checks if failed]


def met_cell(figures):
    cell = f"{figures['met']} of {figures['samples']}"
    invalid = figures["invalid"]
    if not invalid:
        return cell
    return f"{cell} (sample {', '.join(map(str, invalid))} on a false DC solution, left out)"


def share_pct(with_rms, without_rms):
    """The part of the HD2 rms that a block's mismatch carries, with the rest taken from the run
    without it and the two parts independent."""
    return math.sqrt(max(with_rms ** 2 - without_rms ** 2, 0.0))


def same_tree(first, second):
    return first is not None and second is not None and first["tree"] == second["tree"]


def point_share(point, results):
    """A bound's share of the baseline, or a design point's share of its own block, on one tree."""
    figures, baseline = results.get(point.name), results.get("baseline")
    if point.frees():
        if point.bound_of() is None and len(point.blocks) != 1:
            return None
        return share_pct(baseline["hd2_rms_pct"], figures["hd2_rms_pct"]) if same_tree(figures, baseline) else None
    if len(point.blocks) != 1:
        return None
    reference = bound_point(next(iter(point.blocks)))
    without = results.get(reference.name) if reference else None
    return share_pct(figures["hd2_rms_pct"], without["hd2_rms_pct"]) if same_tree(figures, without) else None


def table_cells(point, results):
    figures, baseline = results[point.name], results.get("baseline")
    if figures is None:
        return [point.name, point.label, "not run"] + [""] * (len(COLUMNS) - 3)
    against = ""
    if same_tree(figures, baseline):
        against = f"{20 * math.log10(figures['hd2_rms_pct'] / baseline['hd2_rms_pct']):+.1f}"
    share = point_share(point, results)
    worst_corner = max(figures["thd_db"], key=lambda corner: figures["thd_db"][corner])
    margin, margin_corner, loop = figures["pm"]
    return [
        point.name, point.label, figures["tree"], f"{figures['hd2_rms_pct']:.3f}", against,
        "" if share is None else f"{share:.3f}", f"{figures['hd2_db']:.1f}",
        f"{figures['thd_worst_db']:.1f} (sample {figures['worst_sample']})", f"{figures['thd_median_db']:.1f}",
        met_cell(figures), f"{figures['noise_uv']['tt']:.1f} / {figures['noise_uv']['ss_hot']:.1f}",
        f"{figures['idd_signal_ua']:.2f}", f"{margin:.1f} ({loop}, {margin_corner})",
        f"{figures['f3db_khz']['ss_hot']:.3f} / {figures['f3db_khz']['ff_cold']:.3f}", f"{span(figures):.4f}",
        f"{min(figures['q'].values()):.3f} to {max(figures['q'].values()):.3f}",
        f"{figures['thd_db'][worst_corner]:.1f} ({worst_corner})", ", ".join(missed(figures)) or "none",
    ]


def shares_line(results):
    """Each block's share of the baseline's HD2 rms and the rest, from the bounds on the baseline's tree."""
    baseline = results.get("baseline")
    if baseline is None:
        return None
    parts, squares = [], 0.0
    for key, block in BLOCKS.items():
        point = bound_point(key)
        figures = results.get(point.name) if point else None
        if not same_tree(figures, baseline):
            return None
        share = share_pct(baseline["hd2_rms_pct"], figures["hd2_rms_pct"])
        squares += share ** 2
        parts.append(f"{block.label} {share:.3f} %")
    rest = math.sqrt(max(baseline["hd2_rms_pct"] ** 2 - squares, 0.0))
    return (f"Shares of the baseline's HD2 rms of {baseline['hd2_rms_pct']:.3f} % on {baseline['tree']}: "
            f"{', '.join(parts)}, and {rest:.3f} % left for the other blocks and the cross terms.")


def table(points, results):
    rows = [COLUMNS, ["---"] * len(COLUMNS), LIMITS]
    rows += [table_cells(point, results) for point in points]
    rows.append(ROTATION)
    text = "\n".join("| " + " | ".join(row) + " |" for row in rows)
    line = shares_line(results)
    return text + ("\n\n" + line if line else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Points of the channel against thd_mismatch, noise, supply, margin "
                                                 "and cutoff, with bounds that leave one block's mismatch out")
    parser.add_argument("--points", default=",".join(POINT_NAMES), help="points to run, with commas between them")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "trade"))
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--reuse", action="store_true", help="read points whose runs are all there on this tree")
    parser.add_argument("--write-only", action="store_true", help="write the trees and run nothing")
    parser.add_argument("--table-only", action="store_true", help="run nothing and print the points found")
    arguments = parser.parse_args(argv)

    names = [name for name in arguments.points.split(",") if name]
    unknown = [name for name in names if name not in POINT_NAMES]
    if unknown or not names:
        raise TradeError(f"unknown points {unknown}" if unknown else "no points")
    if not 1 <= arguments.jobs <= 3:
        raise TradeError("between 1 and 3 ngspice jobs at once")
    chosen = [point for point in POINTS if point.name in names]
    if arguments.write_only:
        for point in chosen:
            write_point(os.path.join(arguments.out, point.name, "tree"), point)
        return 0

    results = {}
    if not arguments.table_only:
        if shutil.which(arguments.signoff) is None:
            raise TradeError(f"{arguments.signoff} is not installed")
        present = tree_of()
        for point in chosen:
            try:
                results[point.name] = run_point(point, arguments.out, arguments.samples, arguments.jobs,
                                                arguments.signoff, present, arguments.reuse)
            except TradeError as error:
                print(f"trade: {point.name}: {error}", file=sys.stderr, flush=True)
                results[point.name] = None
            print(f"trade: {point.name} done", file=sys.stderr, flush=True)

    # Points that were not chosen join the table from their last complete runs, with their tree.
    for point in POINTS:
        if point.name in results:
            continue
        try:
            results[point.name] = read_point(os.path.join(arguments.out, point.name), arguments.samples)
        except TradeError as error:
            if arguments.table_only and point in chosen and os.path.isdir(os.path.join(arguments.out, point.name)):
                print(f"trade: {point.name}: {error}", file=sys.stderr, flush=True)
    listed = [point for point in POINTS if point.name in results]
    if not listed:
        raise TradeError(f"no point has complete runs under {arguments.out}")
    print(table(listed, results))
    return 1 if any(results[point.name] is None for point in chosen if point.name in results) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TradeError as error:
        print(f"trade: {error}", file=sys.stderr)
        sys.exit(1)

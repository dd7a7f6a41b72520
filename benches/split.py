#!/usr/bin/env python3

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# DEVICE GROUPS
# Names of the conveyor's devices in each group. Cascodes go with the devices that they serve.
CONVEYOR_GROUPS = {
    "copies": ["XMXP", "XMXPC", "XMXN", "XMXNC", "XMZPP", "XMZPPC", "XMZPN", "XMZPNC",
               "XMZNP", "XMZNPC", "XMZNN", "XMZNNC"],
    "mirrors": ["XMMNI", "XMMNIC", "XMMNO", "XMMNOC", "XMMPI", "XMMPIC", "XMMPO", "XMMPOC"],
    "pairs": ["XMN1", "XMN2", "XMP1", "XMP2"],
}
CONVEYOR_SWITCHES = {"copies": "mmcopies", "mirrors": "mmmirrors", "pairs": "mmpairs"}
CONVEYOR_REST = "mmrest"

EVERY = {"vi.spice": {"XCONV": ["mmcopies", "mmmirrors", "mmpairs", "mmrest"]},
         "biquad.spice": {"XCONV1": ["mmcopies", "mmmirrors", "mmpairs", "mmrest"],
                          "XCONV2": ["mmcopies", "mmmirrors", "mmpairs", "mmrest"]},
         "kowsef.spice": {"XDRIVER": ["mmfollower"], "XVCM": ["mmfollower"]},
         "bias": "on", "vi": "on", "biquad": "on", "kowsef": "on"}

# Each group names the instance lines that take which switches. "all" switches every device on
# through the wrappers, and "plain" is the netlist as CI simulates it.
GROUPS = {
    "all": EVERY,
    "plain": None,
    "vi": {"vi.spice": {"XCONV": ["mmcopies", "mmmirrors", "mmpairs", "mmrest"]}},
    "conveyor1": {"biquad.spice": {"XCONV1": ["mmcopies", "mmmirrors", "mmpairs", "mmrest"]}},
    "conveyor2": {"biquad.spice": {"XCONV2": ["mmcopies", "mmmirrors", "mmpairs", "mmrest"]}},
    "driver": {"kowsef.spice": {"XDRIVER": ["mmfollower"]}},
    "copies": {"vi.spice": {"XCONV": ["mmcopies"]},
               "biquad.spice": {"XCONV1": ["mmcopies"], "XCONV2": ["mmcopies"]}},
    "mirrors": {"vi.spice": {"XCONV": ["mmmirrors"]},
                "biquad.spice": {"XCONV1": ["mmmirrors"], "XCONV2": ["mmmirrors"]}},
    "pairs": {"vi.spice": {"XCONV": ["mmpairs"]},
              "biquad.spice": {"XCONV1": ["mmpairs"], "XCONV2": ["mmpairs"]}},
    "passives": {"vi": "on", "biquad": "on"},
    "reference": {"bias": "on", "kowsef.spice": {"XVCM": ["mmfollower"]}},
}

DEVICE = re.compile(r"^(X\w+)((?:\s+[^\s=$;]+)+?)\s+(sky130_fd_pr__\w+)((?:\s+\w+=\S+)*)\s*([$;].*)?$")


class SplitError(Exception):
    pass


# NETLIST PATCHES
# The kit's devices read mismatch_factor where they are placed, so a wrapper that sets it from
# its own parameter switches one device's mismatch on or off. Every wrapped device still takes its
# random draw, so the draws of the others do not move. Under ngbehavior=hsa a wrapped device does
# not take the draw that the plain netlist gives it, so the groups are compared with "all", and
# "plain" (CI's samples) is another draw of the same statistics.

def wrap_devices(text, cell, switch_of):
    """Route every kit device of a subcircuit through a wrapper with a mismatch switch.

    switch_of(name) gives the subcircuit parameter that switches that device. Returns the new
    text and the wrappers that it needs, as {wrapper: (model, pins, parameters)}.
    """
    wrappers = {}
    lines = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if not match:
            lines.append(line)
            continue
        name, pins, model, parameters, _ = match.groups()
        pins = pins.split()
        pairs = re.findall(r"(\w+)=(\S+)", parameters)
        wrapper = f"{cell}_mismatch_{model.removeprefix('sky130_fd_pr__')}_{len(pins)}"
        known = wrappers.setdefault(wrapper, (model, len(pins), []))[2]
        for key, _ in pairs:
            if key not in known:
                known.append(key)
        settings = " ".join(f"{key}={value}" for key, value in pairs)
        lines.append(f"{name} {' '.join(pins)} {wrapper} {settings} factor={{{switch_of(name)}}}")
    return "\n".join(lines) + "\n", wrappers


def wrapper_text(wrappers):
    text = []
    for wrapper, (model, count, keys) in sorted(wrappers.items()):
        pins = " ".join(f"p{index}" for index in range(count))
        defaults = " ".join(f"{key}=1" for key in keys)
        passed = " ".join(f"{key}={{{key}}}" for key in keys)
        text += [f".subckt {wrapper} {pins} {defaults} factor=0",
                 ".param mismatch_factor={factor}",
                 f"XDEVICE {pins} {model} {passed}",
                 f".ends {wrapper}"]
    return "\n".join(text) + "\n"


def add_parameters(text, subcircuit, parameters):
    pattern = re.compile(rf"^(\.subckt {subcircuit}\b.*)$", re.MULTILINE)
    if not pattern.search(text):
        raise SplitError(f"no .subckt {subcircuit} line")
    return pattern.sub(lambda match: match.group(1) + " " + " ".join(f"{name}=0" for name in parameters), text, count=1)


def switch_off(text, subcircuit):
    """Set mismatch_factor to 0 inside a subcircuit, for its own devices and all below."""
    pattern = re.compile(rf"^(\.subckt {subcircuit}\b.*)$", re.MULTILINE)
    if not pattern.search(text):
        raise SplitError(f"no .subckt {subcircuit} line")
    return pattern.sub(lambda match: match.group(1) + "\n.param mismatch_factor=0", text, count=1)


def switch_on(text, file_name, instance, switches):
    pattern = re.compile(rf"^({instance}\s.*?)(\s+[$;].*)?$", re.MULTILINE)
    if not pattern.search(text):
        raise SplitError(f"{file_name} has no instance {instance}")
    settings = " ".join(f"{switch}=1" for switch in switches)
    return pattern.sub(lambda match: f"{match.group(1)} {settings}", text, count=1)


def conveyor_switch(name):
    for group, names in CONVEYOR_GROUPS.items():
        if name in names:
            return CONVEYOR_SWITCHES[group]
    return CONVEYOR_REST


def patch_circuits(folder, plan):
    """Rewrite the netlists in folder/circuits so that only the plan's devices have mismatch."""
    def path(name):
        return os.path.join(folder, "circuits", name)

    def read(name):
        with open(path(name)) as handle:
            return handle.read()

    def write(name, text):
        with open(path(name), "w") as handle:
            handle.write(text)

    texts = {name: read(name) for name in ("ccii.spice", "ccii_vi.spice", "follower.spice", "bias.spice",
                                           "vi.spice", "biquad.spice", "kowsef.spice")}

    # The V-I conveyor has no Z copies or mirrors, but takes the same switches as ccii.
    for cell in ("ccii", "ccii_vi"):
        conveyor, wrappers = wrap_devices(texts[f"{cell}.spice"], cell, conveyor_switch)
        conveyor = add_parameters(conveyor, cell, list(CONVEYOR_SWITCHES.values()) + [CONVEYOR_REST])
        texts[f"{cell}.spice"] = conveyor + wrapper_text(wrappers)

    follower, wrappers = wrap_devices(texts["follower.spice"], "follower", lambda name: "mmfollower")
    follower = add_parameters(follower, "follower", ["mmfollower"])
    texts["follower.spice"] = follower + wrapper_text(wrappers)

    # Devices placed straight in these subcircuits (bias, resistors, capacitors) keep their
    # mismatch only where the plan says "on".
    for name, subcircuit in (("bias.spice", "bias"), ("vi.spice", "vi"), ("biquad.spice", "biquad"),
                             ("kowsef.spice", "kowsef")):
        if plan.get(subcircuit) != "on":
            texts[name] = switch_off(texts[name], subcircuit)

    for name, instances in plan.items():
        if not name.endswith(".spice"):
            continue
        for instance, switches in instances.items():
            texts[name] = switch_on(texts[name], name, instance, switches)

    for name, text in texts.items():
        write(name, text)


# RUNS

def prepare(folder, plan):
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    for part in ("circuits", "benches", "signoff"):
        shutil.copytree(os.path.join(ROOT, part), os.path.join(folder, part))
    if plan is not None:
        patch_circuits(folder, plan)


def read_samples(run_folder, samples):
    """Return {sample: (thd_db, hd2_db)} from the post logs of the thd runs."""
    found = {}
    for sample in range(1, samples + 1):
        log = os.path.join(run_folder, "spec", "thd", f"tt_sample_{sample}", "post.log")
        if not os.path.isfile(log):
            raise SplitError(f"missing {log}")
        values = {}
        with open(log) as handle:
            for line in handle:
                match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
                if match:
                    values[match.group(1)] = float(match.group(2))
        if "thd_db" not in values or "hd2_db" not in values:
            raise SplitError(f"{log} lacks thd_db or hd2_db")
        found[sample] = (values["thd_db"], values["hd2_db"])
    return found


def run_group(name, plan, out, samples, jobs, signoff, reuse=False):
    folder = os.path.abspath(os.path.join(out, name))
    if reuse:
        try:
            return read_samples(os.path.join(folder, "run"), samples)
        except SplitError:
            pass
    prepare(os.path.join(folder, "tree"), plan)
    command = [signoff, "sim", "signoff/kowsef.toml", "thd", "--corner", "tt", "--schematic",
               "--samples", str(samples), "-j", str(jobs), "--out", os.path.join(folder, "run")]
    with open(os.path.join(folder, "sim.log"), "w") as log:
        subprocess.run(command, cwd=os.path.join(folder, "tree"), stdout=log, stderr=subprocess.STDOUT)
    return read_samples(os.path.join(folder, "run"), samples)


def summary(name, values, limit=-50.0):
    thd = [value[0] for value in values.values()]
    hd2 = [value[1] for value in values.values()]
    worst = max(values, key=lambda sample: values[sample][1])
    return (f"| {name} | {max(hd2):.1f} (sample {worst}) | {statistics.median(hd2):.1f} | "
            f"{max(thd):.1f} | {statistics.median(thd):.1f} | {sum(value <= limit for value in thd)} of {len(thd)} |")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Second harmonic at vout from the mismatch of one group at a time")
    parser.add_argument("--groups", default=",".join(GROUPS))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "split"))
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--reuse", action="store_true", help="read groups that already have all their samples")
    arguments = parser.parse_args(argv)

    names = arguments.groups.split(",")
    unknown = [name for name in names if name not in GROUPS]
    if unknown:
        raise SplitError(f"unknown groups {unknown}")
    if shutil.which(arguments.signoff) is None:
        raise SplitError(f"{arguments.signoff} is not installed")

    results = {}
    for name in names:
        results[name] = run_group(name, GROUPS[name], arguments.out, arguments.samples, arguments.jobs,
                                  arguments.signoff, arguments.reuse)
        print(f"split: {name} done", file=sys.stderr, flush=True)

    print("| Mismatch in | HD2 worst (dB) | HD2 median (dB) | THD worst (dB) | THD median (dB) | THD at most -50 dB |")
    print("|---|---|---|---|---|---|")
    for name in names:
        print(summary(name, results[name]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SplitError as error:
        print(f"split: {error}", file=sys.stderr)
        sys.exit(1)

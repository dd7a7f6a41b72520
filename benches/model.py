#!/usr/bin/env python3

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import extract  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import run  # noqa: E402
import tempco  # noqa: E402
from measure import MeasureError  # noqa: E402
from run import ModelError  # noqa: E402
from tempco import ScaleError, SimulationError  # noqa: E402

ROOT = tempco.ROOT
KIT = "sky130_fd_pr__"
REPLICA_VOLTS = 0.1
CAPACITOR_HZ = 1e3

# Each passive of the model, found by the subcircuit that holds it and the nodes that it joins.
ROLES = [
    ("vi", ("x", "iout"), "r0"),
    ("biquad", ("x1", "vcm"), "r1"),
    ("biquad", ("x2", "vcm"), "r2"),
    ("biquad", ("iin", "vcm"), "rq"),
    ("biquad", ("iin", "vss"), "c1"),
    ("biquad", ("vlp", "vss"), "c2"),
    ("sampler", ("hold", "vss"), "ch"),
]
CIRCUITS = ["circuits/vi.spice", "circuits/biquad.spice", "benches/sampler.spice"]


# DECKS

def deck_text(source, header, netlist, root=ROOT):
    """A project deck with the corner's header and cells in front and its project includes written out."""
    title, _, body = noise.expand(source, root).partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def run_deck(folder, name, text):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    tempco.simulate(deck, folder)
    return folder


# PASSIVES

def passive_instances(root=ROOT):
    """Every kit resistor and capacitor of the channel's levels, each with its role in the model."""
    text = "\n".join(noise.expand(os.path.join(root, path), root) for path in CIRCUITS)
    _, subcircuits = noise.parse(text)
    found = []
    for subcircuit, (_, statements) in subcircuits.items():
        for tokens in statements:
            first_parameter = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
            model = tokens[first_parameter - 1] if first_parameter >= 2 else ""
            if not model.startswith(KIT + "res") and not model.startswith(KIT + "cap"):
                continue
            ends = set(tokens[1:3])
            roles = [role for owner, nodes, role in ROLES if owner == subcircuit and ends == set(nodes)]
            if len(roles) != 1:
                raise ScaleError(f"{subcircuit}.{tokens[0]} ({model} on {' '.join(sorted(ends))}) has no place in the model")
            found.append((roles[0], tokens[0], model, tokens[1:first_parameter - 1], tokens[first_parameter:]))
    missing = {role for _, _, role in ROLES} - {role for role, *_ in found}
    if missing:
        raise ScaleError(f"no device for {', '.join(sorted(missing))} in {', '.join(CIRCUITS)}")
    return found


def passives_deck(instances, header):
    lines = ["Passives of the channel at the corner", f".include {header}"]
    control = ["op"]
    for k, (role, name, model, nodes, parameters) in enumerate(instances):
        if role.startswith("r"):
            body = " 0" if len(nodes) == 3 else ""
            lines += [f"V{k} p{k} 0 {REPLICA_VOLTS}", f"X{k} p{k} 0{body} {model} {' '.join(parameters)}"]
            control += [f"let passive{k} = -{REPLICA_VOLTS} / i(v{k})", f"print passive{k}"]
    control.append(f"ac lin 1 {CAPACITOR_HZ:g} {CAPACITOR_HZ:g}")
    for k, (role, name, model, nodes, parameters) in enumerate(instances):
        if role.startswith("c"):
            lines += [f"V{k} p{k} 0 dc 0 ac 1", f"X{k} p{k} 0 {model} {' '.join(parameters)}"]
            control += [f"let passive{k} = -imag(i(v{k})) / {2 * math.pi * CAPACITOR_HZ!r}", f"print passive{k}"]
    return "\n".join(lines + [".control", "set num_threads=1"] + control + [".endc", ".end"]) + "\n"


def passive_values(instances, log_text):
    values = {}
    for k, (role, *_rest) in enumerate(instances):
        value = extract.positive(f"{role} ({_rest[0]})", extract.printed(log_text, f"passive{k}"))
        if role.startswith("c"):
            values[role] = values.get(role, 0.0) + value
        elif role in values:
            raise ScaleError(f"two resistors for {role}")
        else:
            values[role] = value
    return values


# BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(description="Channel model at the corner against the transistors' ac bench.")
    tempco.add_run_arguments(parser)
    args = parser.parse_args(argv)
    try:
        tempco.run_temperature(args)
        if "SIGNOFF_VDD" not in os.environ:
            raise ScaleError("no supply (SIGNOFF_VDD)")
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = os.path.abspath(args.dir)
        header, netlist = os.path.abspath(args.header), os.path.abspath(args.netlist)

        instances = passive_instances()
        passives_folder = run_deck(os.path.join(folder, "passives"), "passives", passives_deck(instances, header))
        with open(os.path.join(passives_folder, "run.log")) as handle:
            passives = passive_values(instances, handle.read())

        blocks = {}
        for block in ("conveyor", "converter", "follower"):
            source = os.path.join(ROOT, "benches", "model", f"{block}.spice")
            blocks[block] = run_deck(os.path.join(folder, block), block, deck_text(source, header, netlist))
        conveyor = extract.conveyor_parameters(blocks["conveyor"], vdd / 2)
        conveyor.pop("load")
        converter = extract.converter_parameters(blocks["converter"], vdd / 2)
        follower = extract.follower_parameters(blocks["follower"], vdd / 2)
        passives.update(vdd=vdd, switch_ron=follower.pop("switch_ron"))

        model_folder = os.path.join(folder, "model")
        os.makedirs(model_folder, exist_ok=True)
        run.write_parameters(model_folder, passives, conveyor, follower, converter)
        model_f3db, model_q = run.lowpass(run.build(model_folder), model_folder)

        ac_folder = run_deck(os.path.join(folder, "ac"), "ac",
                             deck_text(os.path.join(ROOT, "benches", "ac.spice"), header, netlist))
        f3db, q = measure.ac_figures(ac_folder)
    except (ScaleError, SimulationError, MeasureError, ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model_f3db_khz = {model_f3db / 1e3:.4f}")
    print(f"transistor_f3db_khz = {f3db / 1e3:.4f}")
    print(f"model_q = {model_q:.4f}")
    print(f"transistor_q = {q:.4f}")
    print(f"fc_error_pct = {abs(model_f3db - f3db) / f3db * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

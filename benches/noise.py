#!/usr/bin/env python3

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import tempco  # noqa: E402
from measure import MeasureError  # noqa: E402
from tempco import ScaleError, SimulationError  # noqa: E402

ROOT = tempco.ROOT
DECK = os.path.join(ROOT, "benches", "noise.spice")
MATERIAL = tempco.MATERIAL
GROUND = {"0", "gnd"}
REPLICA_VOLTS = 0.1


class Resistor:
    def __init__(self, path, ends, model, parameters):
        self.path = path
        self.ends = ends
        self.model = model
        self.parameters = parameters

    @property
    def name(self):
        return self.path.replace(".", "_")


# NETLIST READING

def token_lists(text):
    """Statements of a netlist as lower-case token lists, comments dropped and continuations joined."""
    result = []
    for kind, lines in tempco.statements(text):
        if kind != "statement":
            continue
        codes = []
        for index, line in enumerate(lines):
            code = tempco.split_comment(line)[0].strip()
            codes.append(code[1:] if index > 0 else code)
        code = re.sub(r"\s*=\s*", "=", " ".join(codes)).lower()
        if code.split():
            result.append(code.split())
    return result


def expand(path, root=ROOT, seen=None):
    """Text of a project file with its project includes written out in place."""
    if seen is None:
        seen = set()
    with open(path) as handle:
        text = handle.read()
    lines = []
    for line in text.splitlines():
        match = tempco.INCLUDE.match(line)
        if match:
            target = tempco.resolve_include(match.group(2).strip("\"'"), path, root)
            inside = os.path.commonpath([os.path.abspath(target), root]) == root
            if not inside:
                lines.append(f".include {target}")
            elif target not in seen:
                seen.add(target)
                lines.append(expand(target, root, seen))
            continue
        lines.append(line)
    return "\n".join(lines)


def parse(text):
    """Return (top-level statements, {subcircuit: (ports, statements)})."""
    top, subcircuits, current, control = [], {}, None, False
    for tokens in token_lists(text):
        if tokens[0] in (".control", ".endc"):
            control = tokens[0] == ".control"
        elif control:
            continue
        elif tokens[0] == ".subckt":
            if current is not None:
                raise ScaleError(f"subcircuit {tokens[1]} opens inside {current[0]}")
            if len(tokens) < 2:
                raise ScaleError(".subckt without a name")
            current = (tokens[1], [token for token in tokens[2:] if "=" not in token], [])
        elif tokens[0] == ".ends":
            if current is None:
                raise ScaleError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(tokens)
        else:
            top.append(tokens)
    if current is not None:
        raise ScaleError(f"subcircuit {current[0]} has no .ends")
    return top, subcircuits


# ELABORATION

def xhigh_resistors(top, subcircuits):
    """Every res_xhigh_po instance in the hierarchy, with its ends as ngspice names them."""
    found = []

    def walk(statements, prefix, ports, stack):
        def node(name):
            if name in ports:
                return ports[name]
            if name in GROUND:
                return "0"
            return prefix + name

        for tokens in statements:
            if not tokens[0].startswith("x"):
                continue
            first_parameter = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
            if first_parameter < 2:
                raise ScaleError(f"{prefix}{tokens[0]} has no model or subcircuit")
            model = tokens[first_parameter - 1]
            nodes = [node(name) for name in tokens[1:first_parameter - 1]]
            path = prefix + tokens[0]
            if MATERIAL in model:
                if len(nodes) != 3:
                    raise ScaleError(f"{path}: {model} takes three nodes, not {len(nodes)}")
                found.append(Resistor(path, nodes[:2], model, tokens[first_parameter:]))
            elif model in subcircuits:
                inner_ports, body = subcircuits[model]
                if len(inner_ports) != len(nodes):
                    raise ScaleError(f"{path}: {len(nodes)} nodes on {model}, which has {len(inner_ports)} ports")
                if model in stack:
                    raise ScaleError(f"{path}: {model} instantiates itself")
                walk(body, path + ".", dict(zip(inner_ports, nodes)), stack + [model])
            elif any(MATERIAL in token for token in tokens[first_parameter:]):
                raise ScaleError(f"{path}: {MATERIAL} named in a parameter")

    walk(top, "", {}, [])
    return found


def replica_parameters(resistor, factor):
    """The resistor's parameters with its length scaled by the temperature factor."""
    lengths = [k for k, token in enumerate(resistor.parameters) if token.split("=", 1)[0] == "l"]
    if len(lengths) != 1:
        raise ScaleError(f"{resistor.path} has {len(lengths)} length parameters, not one")
    parameters = list(resistor.parameters)
    value = parameters[lengths[0]].split("=", 1)[1]
    number = tempco.NUMBER.match(value)
    if number is None or float(number.group(1)) <= 0:
        raise ScaleError(f"length of {resistor.path} can't be read: {value!r}")
    parameters[lengths[0]] = f"l={float(number.group(1)) * factor:.9g}{number.group(2)}"
    return parameters


# DECK

def resistor_lines(resistors, factor):
    """Injection sources and replicas for the netlist, and the commands for the control block."""
    netlist = ["* RESISTOR BODIES"]
    for k, resistor in enumerate(resistors):
        netlist.append(f"INOISE{k} {resistor.ends[0]} {resistor.ends[1]} dc 0 ac 0")
    for k, resistor in enumerate(resistors):
        netlist.append(f"VREPLICA{k} replica{k} 0 {REPLICA_VOLTS}")
        netlist.append(f"XREPLICA{k} replica{k} 0 0 {resistor.model} {' '.join(replica_parameters(resistor, factor))}")

    names = [resistor.name for resistor in resistors]
    control = ["* RESISTOR BODIES", "op"]
    for k in range(len(resistors)):
        control.append(f"let r{k} = -{REPLICA_VOLTS} / i(vreplica{k})")
    control.append(f"echo \"index {' '.join(names)}\" > resistors.txt")
    control.append("echo \"0 " + " ".join(f"$&r{k}" for k in range(len(resistors))) + "\" >> resistors.txt")
    control.append("save v(vout)")
    for k, name in enumerate(names):
        control += [f"alter @inoise{k}[acmag] = 1", "ac dec 20 10 5.1k",
                    f"wrdata noise_{name}.txt v(vout)", f"alter @inoise{k}[acmag] = 0"]
    return netlist, control


def write_deck(folder, header, netlist, temperature_c, corner_res, template=DECK, root=ROOT):
    """Write the noise deck on scaled cells with every res_xhigh_po body injected.

    Returns (deck path, resistors).
    """
    with open(netlist) as handle:
        cells = handle.read()
    bench = expand(template, root)
    top, subcircuits = parse(cells + "\n" + bench.partition("\n")[2])
    resistors = xhigh_resistors(top, subcircuits)
    if not resistors:
        raise ScaleError(f"no {MATERIAL} reaches the bench, so nothing would be added")

    factor = tempco.length_factor(temperature_c, tempco.sheet_ohms(corner_res))
    scaled_netlist, _ = tempco.scaled_cells(folder, netlist, factor)
    bench, _ = tempco.scale_text(bench, factor, os.path.relpath(template, root))
    netlist_lines, control_lines = resistor_lines(resistors, factor)
    lines = bench.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ScaleError(f"{template} needs one .control block")
    lines = (lines[:starts[0]] + netlist_lines + [""] + lines[starts[0]:ends[0]] + control_lines
             + lines[ends[0]:])

    title = lines[0]
    deck = os.path.join(folder, "noise.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {scaled_netlist}\n" + "\n".join(lines[1:]) + "\n")
    return deck, resistors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output noise with every res_xhigh_po body's thermal noise added.")
    tempco.add_run_arguments(parser)
    args = parser.parse_args(argv)
    try:
        temperature = tempco.run_temperature(args)
        folder = os.path.abspath(args.dir)
        deck, resistors = write_deck(folder, os.path.abspath(args.header), os.path.abspath(args.netlist),
                                     temperature, args.res)
        tempco.simulate(deck, folder)
        measure.run_noise(folder, temperature)
        print(f"xhigh_bodies = {len(resistors)}")
    except (ScaleError, SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The core flattened, with its device bodies moved from avss onto the substrate network's nodes."""

import re
from dataclasses import dataclass, field

from .spice import SpiceError

# model, group, body terminal (index among the nodes) and the nets that a body may come from
GROUPS = {
    "npn13g2": ("npn", 3, ("avss", "ring")),
    "sg13_hv_nmos": ("nmos", 3, ("avss",)),
    "rppd": ("rppd", 2, ("avss",)),
}
BODY_NODES = {group: f"substrate_{group}" for group, _, _ in GROUPS.values()}
TWO_TERMINALS = "rcld"


@dataclass
class Subcircuit:
    name: str
    ports: list
    parameters: list = field(default_factory=list)
    lines: list = field(default_factory=list)


def logical_lines(text):
    """Lines with continuations joined, comments dropped and everything in lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SpiceError(f"a continuation line opens the netlist: {stripped}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def parse(text):
    """Subcircuits by name and the lines outside any subcircuit."""
    subcircuits, outside, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise SpiceError(f"subcircuit {words[1]} is defined inside {current.name}")
            if len(words) < 2:
                raise SpiceError("a .subckt line has no name")
            head = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = Subcircuit(words[1], head, [word for word in words[2:] if "=" in word])
        elif words[0] == ".ends":
            if current is None:
                raise SpiceError(".ends without .subckt")
            if current.name in subcircuits:
                raise SpiceError(f"subcircuit {current.name} is defined twice")
            subcircuits[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
        else:
            outside.append(line)
    if current is not None:
        raise SpiceError(f"subcircuit {current.name} has no .ends")
    return subcircuits, outside


def split_instance(words):
    """Nodes, model and parameters of an X line."""
    head = []
    for word in words[1:]:
        if "=" in word:
            break
        head.append(word)
    if len(head) < 2:
        raise SpiceError(f"instance {words[0]} names no nodes or no subcircuit")
    return head[:-1], head[-1], words[1 + len(head):]


def flatten(subcircuits, name):
    """The leaf elements of a subcircuit, as word lists, with inner nets named after their instance."""
    if name not in subcircuits:
        raise SpiceError(f"the netlist defines no subcircuit {name}")
    leaves = []

    def walk(circuit, nets, prefix, path):
        if circuit.name in path:
            raise SpiceError(f"subcircuit {circuit.name} instantiates itself")

        def net(node):
            if node in nets:
                return nets[node]
            return node if node == "0" else prefix + node

        for line in circuit.lines:
            words = line.split()
            letter = words[0][0]
            renamed = letter + prefix + words[0][1:]
            if letter == "x":
                nodes, model, parameters = split_instance(words)
                child = subcircuits.get(model)
                if child is None:
                    leaves.append([renamed] + [net(node) for node in nodes] + [model] + parameters)
                    continue
                if parameters or child.parameters:
                    raise SpiceError(f"instance {words[0]} of {model} takes parameters, which the flattening can't carry")
                if len(nodes) != len(child.ports):
                    raise SpiceError(f"instance {words[0]} gives {len(nodes)} nodes to {model}, which has {len(child.ports)} ports")
                inner = dict(zip(child.ports, (net(node) for node in nodes)))
                walk(child, inner, f"{prefix}{words[0]}_", path + (circuit.name,))
            elif letter in TWO_TERMINALS:
                if len(words) < 3:
                    raise SpiceError(f"element {words[0]} has fewer than two nodes")
                leaves.append([renamed, net(words[1]), net(words[2])] + words[3:])
            elif letter == "m":
                if len(words) < 6:
                    raise SpiceError(f"MOSFET {words[0]} has fewer than four nodes")
                leaves.append([renamed] + [net(node) for node in words[1:5]] + words[5:])
            else:
                raise SpiceError(f"element {words[0]} in {circuit.name} is of a kind the flattening does not know")

    top = subcircuits[name]
    walk(top, {port: port for port in top.ports}, "", ())
    return leaves


def move_bodies(leaves):
    """Put each grouped device's body on its group's node; returns the count of each group.

    A group that comes out empty, or a body on a net that no group allows, is an error.
    """
    counts = {group: 0 for group, _, _ in GROUPS.values()}
    for words in leaves:
        if words[0][0] == "x":
            nodes, model, _ = split_instance(words)
        elif words[0][0] == "m":
            nodes, model = words[1:5], words[5] if len(words) > 5 else ""
        else:
            continue
        if model not in GROUPS:
            continue
        group, terminal, allowed = GROUPS[model]
        if len(nodes) <= terminal:
            raise SpiceError(f"{model} {words[0]} has {len(nodes)} nodes, too few for its body")
        body = nodes[terminal]
        if body not in allowed:
            raise SpiceError(f"the body of {model} {words[0]} is on {body}, not on {' or '.join(allowed)}")
        words[1 + terminal] = BODY_NODES[group]
        counts[group] += 1
    empty = [group for group, count in counts.items() if count == 0]
    if empty:
        models = [model for model, (group, _, _) in GROUPS.items() if group in empty]
        raise SpiceError(f"the core holds no {', no '.join(models)}, so a substrate contact group would float")
    return counts


def require_selft(leaves):
    """Fail on an npn13G2 that leaves the kit's self-heating on.

    Magic's netlist drops the schematic's selft=0, and make extract puts it back.
    Left on, it slows the substrate transient about 1.6 times and trips the kit's
    NaN guard on the thermal node, so a raw extraction is refused here.
    """
    for words in leaves:
        if words[0][0] != "x":
            continue
        _, model, parameters = split_instance(words)
        if model == "npn13g2" and not any(parameter.startswith("selft=") for parameter in parameters):
            raise SpiceError(f"npn13G2 {words[0]} sets no selft: use the netlist of make extract, which gives selft=0")


def expose(leaves, nets):
    """Rename inner nets of the flat core to global names, so a bench can reach them."""
    for inner, outer in nets.items():
        found = False
        for words in leaves:
            for index, word in enumerate(words[1:], start=1):
                if word == inner:
                    words[index] = outer
                    found = True
        if not found:
            raise SpiceError(f"the core has no net {inner} to bring out as {outer}")


def core_with_bodies(text, name="core", exposed=None):
    """The netlist with its core replaced by a flat one whose bodies sit on BODY_NODES.

    Returns the new text and the count of each group. The body nodes, and the
    inner nets that exposed maps to global names, are declared .global, so the
    levels above keep the core's own ports.
    """
    subcircuits, outside = parse(text)
    if name not in subcircuits:
        raise SpiceError(f"the netlist defines no subcircuit {name}")
    core = subcircuits[name]
    for port in ("avss", "ring"):
        if port not in core.ports:
            raise SpiceError(f"the core has no port {port}")
    leaves = flatten(subcircuits, name)
    require_selft(leaves)
    counts = move_bodies(leaves)
    exposed = exposed or {}
    expose(leaves, exposed)

    lines = [f".global {' '.join([*BODY_NODES.values(), *exposed.values()])}"] + outside
    for circuit in subcircuits.values():
        if circuit.name == name:
            body = [" ".join(words) for words in leaves]
        else:
            body = circuit.lines
        lines.append(f".subckt {circuit.name} {' '.join(circuit.ports + circuit.parameters)}")
        lines += body
        lines.append(f".ends {circuit.name}")
    return "\n".join(lines) + "\n", counts

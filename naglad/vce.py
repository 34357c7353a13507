"""Collector-emitter voltage of every HBT in a flattened ngspice netlist"""
import numpy as np

from naglad.measure import MeasureError

HBT_MODELS = ("npn13g2",)


def _logical_lines(text):
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def _instance(tokens):
    """Nodes and subcircuit name of an X line."""
    positional = [token for token in tokens[1:] if "=" not in token and token != "params:"]
    if len(positional) < 2:
        raise MeasureError(f"cannot read instance {' '.join(tokens)}")
    return positional[:-1], positional[-1]


def subcircuits_and_top(text):
    """({name: {"ports", "body"}}, top-level X lines) of a netlist, each line as tokens."""
    subcircuits, top, current = {}, [], None
    for line in _logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            current = subcircuits[tokens[1]] = {"ports": ports, "body": []}
        elif tokens[0] == ".ends":
            current = None
        elif tokens[0].startswith("x"):
            (current["body"] if current else top).append(tokens)
    return subcircuits, top


def instances(text, tops=None):
    """(instance path, subcircuit or model name, nets) of every instance reached from the top level.

    tops, when given, keeps only the top-level instances of those names.
    """
    subcircuits, top = subcircuits_and_top(text)
    found = []

    def walk(lines, path, netmap):
        for tokens in lines:
            nodes, name = _instance(tokens)
            nets = [netmap(node) for node in nodes]
            instance = f"{path}{tokens[0]}"
            found.append((instance, name, nets))
            if name in subcircuits:
                definition = subcircuits[name]
                if len(definition["ports"]) != len(nets):
                    raise MeasureError(f"{instance}: {len(nets)} nets for {len(definition['ports'])} ports of {name}")
                mapping = dict(zip(definition["ports"], nets))
                walk(definition["body"], instance + ".",
                     lambda node, mapping=mapping, prefix=instance + ".": mapping.get(node, node if node == "0" else prefix + node))

    walk([tokens for tokens in top if tops is None or tokens[0] in tops], "", lambda node: node)
    return found


def hbt_terminals(text, models=HBT_MODELS):
    """(instance path, collector net, emitter net) for every HBT reached from the top level."""
    found = [(path, nets[0], nets[2]) for path, name, nets in instances(text) if name in models]
    if not found:
        raise MeasureError("no HBT found in the netlist")
    return found


def _voltage(data, net):
    if net in ("0", "gnd"):
        return 0.0
    for key in (f"v({net})", net):
        for name, value in data.items():
            if name.lower() == key:
                return np.real(value)
    raise MeasureError(f"node {net} missing from the raw file")


def worst_vce(data, terminals):
    """Largest VCE over all HBTs and all points, with the instance that has it."""
    best = (-np.inf, None)
    for instance, collector, emitter in terminals:
        vce = float(np.max(np.asarray(_voltage(data, collector) - _voltage(data, emitter))))
        if vce > best[0]:
            best = (vce, instance)
    return best

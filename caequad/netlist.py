"""Device terminals of a hierarchical SPICE netlist"""

import re
from pathlib import Path

HBT = re.compile(r"npn13g2[lv]?$", re.I)
MOS = re.compile(r"sg13_(hv|lv)_(nmos|pmos)$", re.I)


def _cards(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s[$;].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(*texts):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in the texts."""
    found, current = {}, None
    for text in texts:
        for card in _cards(text):
            words = card.split()
            head = words[0].lower()
            if head == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current = found.setdefault(words[1].lower(), (ports, []))
            elif head == ".ends":
                current = None
            elif current is not None and head[0] == "x":
                plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
                current[1].append((words[0].lower(), plain[:-1], plain[-1].lower()))
    return found


def devices(table, top, instance, nodes, pattern, path=""):
    """(hierarchical name, top-level node names, model) of each device whose model matches pattern."""
    ports, children = table[top.lower()]
    if len(ports) != len(nodes):
        raise ValueError(f"{instance} gives {len(nodes)} nodes to {top}, which has {len(ports)} ports")
    mapping = dict(zip(ports, nodes))
    prefix = f"{path}{instance}."
    for name, child_nodes, model in children:
        resolved = [mapping.get(node, "0" if node.lower() in ("0", "gnd") and node not in mapping else prefix + node)
                    for node in child_nodes]
        if pattern.match(model):
            yield prefix + name, resolved, model
        elif model in table:
            yield from devices(table, model, name, resolved, pattern, prefix)


def read(*paths):
    return subcircuits(*(Path(path).read_text() for path in paths))

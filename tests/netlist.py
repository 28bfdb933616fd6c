# ------------------------------------------------------------------------------
# netlist.py : flattening of the project's SPICE subcircuits
# ------------------------------------------------------------------------------

import dataclasses
import pathlib
import re

SPICE = pathlib.Path(__file__).resolve().parent.parent / "spice"
TOP = "(top)"


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list  # (instance name, nodes, cell)


@dataclasses.dataclass
class Leaf:
    path: str
    cell: str
    pins: dict  # port name in lower case: flat net


def read(paths):
    """Subcircuits of SPICE files, keyed by lower-case name; instances outside every
    subcircuit go into one more, keyed TOP."""
    top = Subcircuit(TOP, [], [])
    found, current = {}, None
    for path in paths:
        text = pathlib.Path(path).read_text()
        text = re.sub(r"\n\+", " ", text)
        for line in text.split("\n"):
            line = line.split("$")[0].strip()
            if not line or line[0] == "*":
                continue
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = Subcircuit(words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], [])
                found[current.name] = current
            elif head == ".ends":
                current = None
            elif head[0] == "x":
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                (current or top).instances.append((head, nodes[:-1], nodes[-1]))
    if top.instances:
        found[TOP] = top
    return found


def flatten(circuits, top, leaves):
    """Instances of the cells named in leaves, anywhere below top, with flat net names."""
    result = []

    def walk(name, path, nets):
        for instance, nodes, cell in circuits[name].instances:
            here = f"{path}.{instance}" if path else instance
            if cell in circuits:
                ports = circuits[cell].ports
                if len(ports) != len(nodes):
                    raise ValueError(f"{here}: {len(nodes)} nodes for {len(ports)} ports of {cell}")
                pins = {port: nets.get(node, f"{path}.{node}" if path else node) for port, node in zip(ports, nodes)}
                if cell in leaves:
                    result.append(Leaf(here, cell, pins))
                else:
                    walk(cell, here, pins)

    walk(top, "", {port: port for port in circuits[top].ports})
    return result

"""A small SPICE reader: subcircuits, their instances, and flat node names as ngspice prints them."""

import dataclasses
import pathlib
import re


class NetlistError(ValueError):
    """A netlist that cannot be read into subcircuits."""


@dataclasses.dataclass
class Instance:
    name: str
    nodes: list
    model: str


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = dataclasses.field(default_factory=list)


def logical_lines(text):
    """Lines with comments stripped and '+' continuations joined."""
    lines = []
    for raw in text.split("\n"):
        line = re.split(r"\s[;$]|^[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read(paths):
    """{name in lower case: Subcircuit} from the given files."""
    found = {}
    for path in map(pathlib.Path, paths):
        if not path.is_file():
            raise NetlistError(f"{path}: no such file")
        inside = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if inside is not None:
                    raise NetlistError(f"{path}: nested .subckt {words[1]}")
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                inside = Subcircuit(words[1].lower(), [port.lower() for port in ports])
            elif head == ".ends":
                if inside is None:
                    raise NetlistError(f"{path}: .ends with no .subckt")
                found.setdefault(inside.name, inside)
                inside = None
            elif inside is not None and head[0] == "x":
                plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
                if not plain:
                    raise NetlistError(f"{path}: instance {words[0]} names no subcircuit")
                inside.instances.append(Instance(words[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower()))
        if inside is not None:
            raise NetlistError(f"{path}: .subckt {inside.name} has no .ends")
    return found


def devices(subcircuits, top, prefix, model, mapping=None, ground=("0", "gnd")):
    """Every instance of model under top, as (path, [flat node names]) in ngspice's naming."""
    cell = subcircuits.get(top.lower())
    if cell is None:
        raise NetlistError(f"no .subckt {top}")
    mapping = mapping or {}
    found = []
    for instance in cell.instances:
        flat = []
        for node in instance.nodes:
            if node in mapping:
                flat.append(mapping[node])
            elif node in ground:
                flat.append("0")
            else:
                flat.append(f"{prefix}.{node}" if prefix else node)
        path = f"{prefix}.{instance.name}" if prefix else instance.name
        if instance.model == model.lower():
            found.append((path, flat))
        elif instance.model in subcircuits:
            child = subcircuits[instance.model]
            if len(child.ports) != len(flat):
                raise NetlistError(f"{path}: {len(flat)} nodes for the {len(child.ports)} ports of {child.name}")
            found += devices(subcircuits, child.name, path, model, dict(zip(child.ports, flat)), ("0",))
    return found

"""A small SPICE reader: subcircuits, their instances and parameters, and flat names as ngspice prints them."""

import dataclasses
import math
import os
import pathlib
import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FUNCTIONS = {"ceil": math.ceil, "floor": math.floor, "min": min, "max": max, "sqrt": math.sqrt, "abs": abs}


class NetlistError(ValueError):
    """A netlist that cannot be read into subcircuits."""


@dataclasses.dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = dataclasses.field(default_factory=list)
    params: dict = dataclasses.field(default_factory=dict)
    body_params: dict = dataclasses.field(default_factory=dict)


TOP = "(top)"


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


def assignments(words):
    """key=value pairs of a card, keys in lower case; 'a = b' is joined first."""
    text = re.sub(r"\s*=\s*", "=", " ".join(words))
    return {key.lower(): value for key, value in re.findall(r"(\w+)=(\{[^}]*\}|'[^']*'|\S+)", text)}


def without_assignments(words):
    text = re.sub(r"\s*=\s*", "=", " ".join(words))
    text = re.sub(r"(\w+)=(\{[^}]*\}|'[^']*'|\S+)", " ", text)
    return [word for word in text.split() if word.lower() != "params:"]


def kit_file(name):
    """True for a file of the process kit, whose devices are leaves here."""
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    return name.startswith("$PDK_ROOT") or os.path.abspath(name).startswith(os.path.abspath(kit) + os.sep)


def read(paths, follow_includes=False, top=False):
    """{name in lower case: Subcircuit} from the given files.

    With follow_includes, .include lines are read too, relative to the file
    that names them. With top, instances outside any subcircuit are kept
    under the name TOP.
    """
    found = {}
    pending = [pathlib.Path(path) for path in paths]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        if not path.is_file():
            raise NetlistError(f"{path}: no such file")
        inside = None
        outside = found.setdefault(TOP, Subcircuit(TOP, [])) if top else None
        in_control = False
        for line in logical_lines(path.read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".control":
                in_control = True
            elif head == ".endc":
                in_control = False
            elif in_control:
                continue
            elif head == ".include" and follow_includes:
                if len(words) < 2:
                    raise NetlistError(f"{path}: .include names no file")
                included = words[1].strip("'\"")
                if not kit_file(included):
                    pending.append(path.parent / included)
            elif head == ".subckt":
                if inside is not None:
                    raise NetlistError(f"{path}: nested .subckt {words[1]}")
                ports = without_assignments(words[2:])
                inside = Subcircuit(words[1].lower(), [port.lower() for port in ports], params=assignments(words[2:]))
            elif head == ".ends":
                if inside is None:
                    raise NetlistError(f"{path}: .ends with no .subckt")
                found.setdefault(inside.name, inside)
                inside = None
            elif head == ".param" and (inside or outside) is not None:
                (inside or outside).body_params.update(assignments(words[1:]))
            elif head[0] == "x" and (inside or outside) is not None:
                plain = without_assignments(words[1:])
                if not plain:
                    raise NetlistError(f"{path}: instance {words[0]} names no subcircuit")
                (inside or outside).instances.append(
                    Instance(words[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower(),
                             assignments(words[1:])))
        if inside is not None:
            raise NetlistError(f"{path}: .subckt {inside.name} has no .ends")
    return found


def value(text, scope):
    """A SPICE number or {expression} in the given parameter scope."""
    body = text.strip().strip("{}'").strip()
    body = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[tgkmunpf])[a-z]*",
                  lambda match: f"({match.group(1)}*{SUFFIXES[match.group(2).lower()]!r})", body, flags=re.I)
    try:
        return float(eval(body, {"__builtins__": {}}, {**FUNCTIONS, **scope}))
    except Exception as problem:
        raise NetlistError(f"cannot evaluate {text!r}: {problem}") from None


def scope_of(cell, overrides, outer):
    """Parameters inside one instance of cell.

    The header's defaults give way to the instance's own values, which are
    evaluated in the scope of the level above; .param lines come last.
    """
    scope = {}
    for name, text in cell.params.items():
        scope[name] = value(overrides[name], outer) if name in overrides else value(text, scope)
    for name, text in cell.body_params.items():
        # a parameter that this reader cannot evaluate stays undefined, and only a use of it fails
        try:
            scope[name] = value(text, scope)
        except NetlistError:
            scope.pop(name, None)
    return scope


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


def parametrised(subcircuits, top, model, prefix="", scope=None):
    """Every instance of model under top, as (path, its own parameters evaluated)."""
    cell = subcircuits.get(top.lower())
    if cell is None:
        raise NetlistError(f"no .subckt {top}")
    if scope is None:
        scope = scope_of(cell, {}, {})
    found = []
    for instance in cell.instances:
        path = f"{prefix}.{instance.name}" if prefix else instance.name
        if instance.model == model.lower():
            try:
                found.append((path, {name: value(text, scope) for name, text in instance.params.items()}))
            except NetlistError as problem:
                raise NetlistError(f"{path}: {problem}") from None
        elif instance.model in subcircuits:
            child = subcircuits[instance.model]
            found += parametrised(subcircuits, child.name, model, path, scope_of(child, instance.params, scope))
    return found
